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
pq - p is fed back through G and shaped. The comparator and the trimmed delay line are
drawn, and every quantizer bench simulates them from their extracted netlists.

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

| Cell | Ports | Content | In the quantizer benches |
| --- | --- | --- | --- |
| licq_sum_amp | vdd vss en inp inn sump sumn outp outn outcm | Rin, NMOS pair with PMOS loads, CMFB error amplifier, resistor bias | schematic with wire estimates |
| licq_ladders | vdd vss hold p pb pq pqb sump sumn outp outn outcm cmpp cmpn | four F ladders, the DC paths of G, Rf with its lead capacitor, the common-mode sense, Ra and Ca, and the hold switches | schematic with wire estimates |
| licq_comparator | vdd vss en ready cmpp cmpn out hold | preamplifier, gain stages and inverters with no positive feedback; a start kick charges its bias until its detector reads the current, and hold stays high until its own bias and ready are up | extracted layout |
| licq_delay_line | vdd vss en ph0 in trim0 trim1 trim2 trim3 trim4 p pb ready | current-starved stages biased from a switched-capacitor reference on ph0, 5-bit binary MIM trim | extracted layout |
| licq_sampler | vdd vss en p ph0 ph1 ph2 ph3 ph4 pq pqb | phase buffers, five double-edge flip-flops, majority of five | schematic with wire estimates |
| licq | vdd vss en inp inn ph0 ph1 ph2 ph3 ph4 trim0 trim1 trim2 trim3 trim4 pq pqb p | top level, wiring only (`cells/licq.spice`) | |

The trim search is `rtl/licq_trim.sv`, run in ngspice through d_cosim by the wrapper
`rtl/licq_trim_cosim.sv`, and taken through the kit's stock OpenROAD flow on sky130hd by
`flow/trim_flow.sh` (154 cells on a 70 x 70 um die, routed at 400 MHz). The ladder values
come from `model/ladder_design.py`. The datasheet for a designer placing LICQ is
[doc/datasheet.md](doc/datasheet.md).

## Loop model

`model/licq_model.py` runs the loop in time on the sampler's 250 ps grid: the summing
amplifier as gain and one pole, A(s) and the four F ladders and two G paths as state space
from their fitted R and C, the comparator as trip points and a delay against the input
slope, the delay line as Td(code), and pq and pqb as the majority of the five latest
samples after their own rising and falling delays. A per-edge time error from the
comparator's .noise at its trip point is labelled an estimate. It steps 30 RC mismatch
draws as one batch, with the mismatch of res_high_po and cap_mim_m3_1 at the drawn sizes
taken from the kit's own SPICE models of those devices (their Pelgrom coefficients).

The model bench (`benches/loop_model.py`) fits every parameter at its corner from block
runs through signoff's header and netlist: the ladders and A(s) by AC (one R scale and one
C scale a ladder, fitted from two starting points that must agree), the amplifier with its
ladders by AC, the comparator on ramps of 2.5, 10 and 17.5 mV/ns and on slow ramps, its
.noise after a servo to the trip point, the delay line at codes 0, 16 and 31 and the
sampler's four output delays. It runs the whole quantizer once at zero input and code 16
for the agreement row, runs the model's own binary search of the code, and prints the
worst SNDR of the 30 draws at -6 dBFS, and the model's noise transfer function. The model
holds none of the transistor loop's harmonic distortion and books one sampler delay for
every sampling instant, so the SNDR of the transistor quantizer is lower than the model's,
limited in band by its second and third harmonics.
`make model-sweep` runs SNDR against input level and against the comparator's noise.

## Drawn blocks

Each drawn block is made by one Magic Tcl script from the kit's device generators
(`layout/licq_comparator.tcl`, `layout/licq_delay_line.tcl`), which reads its sizes from the
cell in `cells/`. `make layout` writes the GDS under `build/gds` and the plots below.

Figures are from the extracted layouts, from `signoff run` of each block's configuration in
the run of `bash .ci/run` on commit d7a20e8 in a fresh clone. Both verdicts are SIGNOFF PASS.

| Block | Size | DRC | LVS | Row at tt, ss_cold, ff_hot | Other figures at tt, ss_cold, ff_hot |
| --- | --- | --- | --- | --- | --- |
| licq_comparator | 162.7 x 49.5 um, 8059 um2 | 0 errors, KLayout and Magic | match | hysteresis 0.37, 0.67, 0.28 mV (at most 1) | delay at 10 mV/ns 0.51, 0.66, 0.44 ns; power 1.76, 1.26, 2.59 mW; coupling from out, dec, fin_p and fin_n onto cmpp and cmpn 0 fF |
| licq_delay_line | 197.5 x 146.4 um, 28925 um2 | 0 errors, KLayout and Magic | match | trim_span 44.2, 44.1, 44.4 % (at least 35); 37.0 % at ss, 1.71 V, -40 C with res and cap low | delay at codes 0, 16, 31: 0.68, 1.29, 1.86 ns at tt, 0.86, 1.61, 2.32 ns at ss_cold, 0.61, 1.18, 1.70 ns at ff_hot; ready 10.2, 11.0, 9.7 ns after en with en raised 0.8 ns ahead of a rising edge of ph0 at the sources; ready is a count of ph0 cycles after en and moves within one ph0 period (2.5 ns) with the phase of en against ph0 |

The comparator's input pair is common-centroid with dummies, its load resistors are drawn
as interdigitated segments and its inputs are shielded with vss metal. The delay line's
trim units are 3 um MIMs in a binary common-centroid array with a dummy ring, turned over
so that a switched-off unit hangs only its top plate on its switch, and its two stages are
drawn alike. The planted layout fault (one finger of the input pair wired to the other
side) is caught by LVS in the comparator's configuration.

![licq_comparator](doc/licq_comparator.png)

![licq_delay_line](doc/licq_delay_line.png)

## Results

Figures are from the runs of `bash .ci/run` on commits 87c6afa and 02ac519 in fresh clones
(`signoff run signoff/licq.toml`), which read the same, with the comparator and the delay line simulated from
their extracted layouts and the other three blocks from their schematics with wire
estimates. The model rows come from the loop model with the parameters that its bench
fitted to block runs of that extracted core at each corner, and the flow rows from the
routed and extracted trim logic. Worst is over the corners tt, ss_cold (ss, 1.71 V, -40 C,
res and cap high) and ff_hot (ff, 1.89 V, 85 C, res and cap low), and over the 10 mismatch
samples or the model's 30 RC mismatch draws where named. Margin is the distance from the
worst figure to the limit. The transistor figures equal those of the CI runs of d7a20e8
and fc0df44, because no circuit changed since.

| Row | Limit | Worst | Margin | Where | Range over the runs | Status |
| --- | --- | --- | --- | --- | --- | --- |
| function_tt, tracking at +-0.5 FS | at most 10 %FS | 2.24 %FS | 7.76 %FS | tt | 2.24 | met, extracted core |
| function, tracking at +-0.5 FS | at most 10 %FS | 3.80 %FS | 6.20 %FS | ff_hot | 1.36 to 3.80 | met, extracted core |
| function_mismatch, 10 samples | at most 10 %FS | 6.34 %FS | 3.66 %FS | tt sample 6 | 1.97 to 6.34 | met, extracted core |
| trimmed_frequency, after the search | 96 to 104 MHz | 98.75 MHz | 2.75 MHz | ss_cold | 98.75 to 100.0 (codes 17, 4, 24) | met, extracted core |
| trim_time, en to done | at most 1.2 us | 1.09 us | 0.11 us | ss_cold | 0.98 to 1.09 | met, extracted core |
| inl, five inputs within +-0.75 FS | at most 2 %FS | 0.45 %FS | 1.55 %FS | tt | 0.23 to 0.45 | met, extracted core |
| phase_margin, differential | at least 55 deg | 111.8 deg | 56.8 deg | ss_cold | 111.8 to 117.8 | met, extracted comparator |
| cm_phase_margin, common mode | at least 55 deg | 61.1 deg | 6.1 deg | ff_hot | 61.1 to 80.4 | met, extracted comparator |
| startup, at 0 and +-0.75 FS | at most 60 ns | nan | | tt, +0.75 FS | 16.5 to 55.6 at seven points, 128.3 at ff_hot and -0.75 FS | missed at two points, in signoff/pending |
| power, zero input | at most 7 mW | 3.93 mW | 3.07 mW | tt | 3.93 | met, extracted core |
| untrimmed_frequency, code 16 (stretch) | at most 10 % | 19.9 % | | ss_cold | 0.5 to 19.9 | missed, gates nothing |
| trim_bench, Icarus | 0 failures | 0 | | | | met |
| trim_reset, Icarus | 0 unknown outputs | 0 | | | | met |
| sndr, -6 dBFS in 2 MHz, worst of 30 draws | at least 40 dB | 57.2 dB | 17.2 dB | ss_cold | 57.2 to 61.5 (medians 58.0 to 64.3) | met, model |
| model_agreement, zero input, code 16 | at most 3 % | 0.95 % | 2.05 % | ss_cold | 0.13 to 0.95 (79.2 against 80.0 MHz at ss_cold) | met, model against extracted core |
| sndr_stretch (stretch) | at least 46 dB | 57.2 dB | 11.2 dB | ss_cold | 57.2 to 61.5 | met |
| trim_setup_slack, routed, 5% derate | at least 0 ns | 0.064 ns | 0.064 ns | ss_n40C_1v60 | 0.064 (ss), 1.821 (ff) | met, routed and extracted |
| trim_hold_slack, routed, 5% derate | at least 0 ns | 0.129 ns | 0.129 ns | ff_n40C_1v95 | 0.172 (ss), 0.129 (ff) | met, routed and extracted |
| trim_route | 0 violations | 0 | | | 0 routing DRC, 0 antenna | met |

The search lands at code 17 at tt, 4 at ss_cold and 24 at ff_hot on the extracted core, so
tt is within 3 codes of 16 and every corner is at least 3 codes from either end. At the
crossings of the specification's ranges it lands at codes 10, 15 and 14, and over ten
mismatch samples at ss_cold at codes 3 and 4 (`make trim-mismatch` on d7a20e8,
`doc/design_review.rst`), so the slow corner with mismatch has no code to spare. The
startup row is met at ss_cold (55.6 ns at worst, hold falls 11.0 ns after en with the
comparator's start kick, at the benches' phase of en against ph0) and at five of the six
other points. At +-0.75 FS the running cycle's period moves by up to 10 to 14% of its
median, so settle_ns reads nan at tt and +0.75 FS and 128.3 ns at ff_hot and -0.75 FS. It stands
in `signoff/pending` with its three recorded attempts. The loop model, with the parameters
fitted at ss_cold and ff_hot, moves its period by up to 8.7 and 10.7% at +-0.75 FS in the
same way, so the 10% band of the row is about the loop's own modulation there
(`doc/design_notes.md`).

The model's noise transfer function is -29.8, -30.7 and -27.8 dB at 2 MHz at tt, ss_cold
and ff_hot (02ac519, where the NTF takes the loop delay at the model's own code), the floor 1/(1 + A E k) of the loop. The comparator's input-referred noise at
its trip point, from .noise, is 210, 133 and 272 uV rms, which the model turns into an edge
error of about 21, 13 and 27 ps at 10 mV/ns (an estimate). The model's own search lands at
codes 16, 2 and 24, against 17, 4 and 24 for the RTL on the transistors.

The four planted faults are caught in the same run: G wired to the wrong summing node
(function_tt), the trim bus reversed at the top level, which the transistor run of the model
bench sees and the block runs do not (model_agreement, 24 to 26% off), the trim's slow flag
one step early (trim_bench), and one finger of the comparator's input pair wired to the
other side (LVS of the comparator's configuration).

## Use

Two commands do all set-up on a fresh machine with the EDA tools of this project's image
(ngspice 45 with XSPICE, Icarus Verilog, Magic, netgen, KLayout, Yosys, OpenROAD with the
OpenROAD flow scripts under `$FLOW_HOME`, the SKY130 PDK under `$PDK_ROOT` and `signoff`).
The Python packages (numpy, scipy, control, matplotlib, pytest, docutils) are installed into
`build/venv` by the Makefile:

- `make sim` draws both blocks and runs the whole quantizer at the typical corner.
- `make test` runs the unit tests and `signoff run` on every configuration in `signoff/`,
  side by side.

`signoff` is the project's sign-off tool, which the project needs but does not contain. The
last line of a run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every failure stands in `signoff/pending`, which lists every figure, part and planted
fault that is not met or not built yet.

| Configuration | Kind | What it judges |
| --- | --- | --- |
| `signoff/licq.toml` | models | every row of the quantizer on transistors with the drawn blocks extracted, the loop model's SNDR and its agreement with the transistors, the trim logic's testbench and its routed flow |
| `signoff/licq_comparator.toml` | analog | DRC, LVS and the residual hysteresis of the drawn comparator |
| `signoff/licq_delay_line.toml` | analog | DRC, LVS and the trim span of the drawn delay line |

Runs kept outside CI: `make comparator-delay`, `make delay-line-codes` and
`make sampler-delay` run the block benches at the three corners, `make crossings` runs each
block's shortest bench and the trim bench at the crossings of the specification's ranges
(`benches/crossings.toml`), `make trim-mismatch` runs the trim bench over ten mismatch
samples at ss_cold (`benches/trim_mismatch.toml`), and `make trim-smoke` runs the trim
search through d_cosim around a behavioural loop. `make ladder-ac`, `make sampler-sweep` and
`make trim-en-pulse` are the runs of the review findings DR-7, DR-8 and DR-10
(`benches/review_runs.toml`, results in `doc/design_review.rst`). `make flow` runs the trim
logic's flow alone, `make model-sweep` the model's sweeps at tt, and `make datasheet` draws
the datasheet's plots from finished runs of `signoff/licq.toml` and of the model sweep. `.ci/run` installs what is missing, calls `make test`, prints
`signoff/pending`, its wall time and the CPU minutes of each line of the plan.
