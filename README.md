# LICQ

LICQ is a second-order noise-coupled oscillatory quantizer for a time-based continuous-time
sigma-delta ADC, in SKY130 at 1.8 V. It turns a differential input of +-400 mV around 0.9 V
into a single-bit stream around a 100 MHz limit cycle. A summing amplifier adds the input to
two feedback paths, a passive low-pass A(s) turns the sum into a triangle, and a
zero-hysteresis comparator and a trimmed delay line close the loop. The loop oscillates at
about 1/(4 Td) with Td near 2.5 ns. Five double-edge flip-flops on five 400 MHz phases
re-time the delay-line output p onto a 250 ps grid, and their majority is the bitstream pq.
The noise-coupling filters F(s) and G(s) = 1 - F(s) are passive RC ladders derived from
T(z) = 1/(1 - z^-1)^2 through Tustin's transformation, so the time-quantization error
pq - p is fed back through G and shaped.

```
inp,inn -Rin-> sum -> summing amp -> Ra,Ca (A) -> comparator -> delay line -+-> p
                ^  ^                               (hold)       trim[4:0]   |
                |  +---------- F ladder <----------------------------------+
                |                                                           |
                +------------- G ladder <--- sampler (5 DETFF, majority) <--+
                                                   ^ ph0..ph4     |
                                                                  +--> pq, pqb
```

## Blocks

| Cell | Ports | Content |
| --- | --- | --- |
| licq_sum_amp | vdd vss en inp inn sump sumn outp outn outcm | Rin, NMOS pair with PMOS loads, CMFB error amplifier, resistor bias |
| licq_ladders | vdd vss hold p pb pq pqb sump sumn outp outn outcm cmpp cmpn | four F ladders, the DC paths of G, Rf with its lead capacitor, the common-mode sense, Ra and Ca, and the hold switches |
| licq_comparator | vdd vss en ready cmpp cmpn out hold | preamplifier, gain stages and inverters with no positive feedback; hold stays high until its own bias and ready are up |
| licq_delay_line | vdd vss en ph0 in trim0 trim1 trim2 trim3 trim4 p pb ready | current-starved stages biased from a switched-capacitor reference on ph0, 5-bit binary MIM trim |
| licq_sampler | vdd vss en p ph0 ph1 ph2 ph3 ph4 pq pqb | phase buffers, five double-edge flip-flops, majority of five |
| licq | vdd vss en inp inn ph0 ph1 ph2 ph3 ph4 trim0 trim1 trim2 trim3 trim4 pq pqb p | top level, wiring only (`cells/licq.spice`) |

The trim search is `rtl/licq_trim.sv`, run in ngspice through d_cosim by the wrapper
`rtl/licq_trim_cosim.sv`. The ladder values come from `model/ladder_design.py`.

## Results

All figures below are from the schematics (no layout is drawn yet), from the run of
`bash .ci/run` on commit 3da0e1b in a fresh clone (`signoff run signoff/licq.toml`, verdict
SIGNOFF OPEN). Worst is over the corners tt, ss_cold (ss, 1.71 V, -40 C, res and cap high)
and ff_hot (ff, 1.89 V, 85 C, res and cap low), and over the 10 mismatch samples where named.

| Row | Limit | Worst | Where | Range over the runs | Status |
| --- | --- | --- | --- | --- | --- |
| function_tt, tracking at +-0.5 FS | at most 10 %FS | 1.46 %FS | tt | 1.46 | met |
| function, tracking at +-0.5 FS | at most 10 %FS | 4.05 %FS | ff_hot | 1.46 to 4.05 | met |
| function_mismatch, 10 samples | at most 10 %FS | 4.71 %FS | tt sample 10 | 1.83 to 4.71 | met |
| trimmed_frequency, after the search | 96 to 104 MHz | 99.78 MHz | ff_hot | 99.78 to 100.00 (codes 21, 4, 31) | met on the schematic; the extracted core is open |
| trim_time, en to done | at most 1.2 us | 1.04 us | ss_cold | 0.93 to 1.04 | met |
| inl, five inputs within +-0.75 FS | at most 2 %FS | 0.50 %FS | ss_cold | 0.19 to 0.50 | met |
| phase_margin, differential | at least 55 deg | 111.8 deg | ss_cold | 111.8 to 117.8 | met |
| cm_phase_margin, common mode | at least 55 deg | 60.7 deg | ff_hot | 60.7 to 80.4 | met |
| startup, at 0 and +-0.75 FS | at most 60 ns | 12.4 ns | ss_cold, -0.75 FS | 1.4 to 12.4 | met |
| power, zero input | at most 7 mW | 2.81 mW | tt | 2.81 | met |
| untrimmed_frequency, code 16 (stretch) | at most 10 % | 17.6 % | ff_hot | 5.1 to 17.6 | missed, gates nothing |
| trim_bench, Icarus | 0 failures | 0 | | | met |
| trim_reset, Icarus | 0 unknown outputs | 0 | | | met |
| sndr, model_agreement | | | | | open: no model yet |
| trim_setup_slack, trim_hold_slack, trim_route | | | | | open: no flow yet |

The startup figure counts from the rise of en. At tt and ff_hot pq already toggles while hold
is still high (hold falls 11.1 to 11.5 ns after en), so settle_ns reads under 2 ns there.
Both planted faults (G wired to the wrong summing node, the trim's slow flag one step early)
were caught in the same run.

## Use

Two commands do all set-up on a fresh machine with the EDA tools of this project's image
(ngspice 45 with XSPICE, Icarus Verilog, the SKY130 PDK under `$PDK_ROOT` and `signoff`):

- `make sim` runs the whole quantizer at the typical corner and prints its figures.
- `make test` runs the unit tests and `signoff run` on every configuration in `signoff/`.

`signoff` is the project's sign-off tool, which the project needs but does not contain. The
last line of a run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every failure stands in `signoff/pending`, which lists every figure, part and planted
fault that is not met or not built yet.

Block runs at the three corners, kept outside CI: `make comparator-delay`,
`make delay-line-codes` and `make sampler-delay`. `make trim-smoke` runs the trim search
through d_cosim around a behavioural loop. `.ci/run` installs what is missing, calls
`make test`, prints `signoff/pending` and the ngspice analysis time of each bench.
