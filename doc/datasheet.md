# LICQ datasheet

LICQ is the quantizer of a time-based continuous-time sigma-delta ADC in SKY130 at 1.8 V. It
turns a differential input of +-400 mV around 0.9 V into a single-bit stream pq, re-timed on
a 250 ps grid, around a 100 MHz limit cycle. The loop is a summing amplifier, a passive
low-pass A(s), a comparator with no positive feedback and a trimmed delay line. Two passive
ladders feed the delay-line output back through F(s) and the re-timed bitstream through
G(s) = 1 - F(s), so the time-quantization error is shaped to second order. A trim search on
ph0 sets the delay line's 5-bit code at start-up.

The comparator and the delay line are drawn, and every quantizer figure below simulates
them from their extracted layouts. The summing amplifier, the ladders and the sampler are
not drawn yet and are simulated from their schematics with estimated wire loads. We call
that combination the extracted core.

## Pins

| Pin | Direction | Level | Load or drive |
| --- | --- | --- | --- |
| vdd | supply | 1.71 to 1.89 V | 3.93 mW at tt and zero input, phase and enable drivers not included |
| vss | ground | 0 V | |
| en | input | CMOS, high enables, low while vdd comes up | gates of the enable inverters and switches in every block |
| inp, inn | analog input | 0.9 V common mode, +-400 mV differential full scale at 1.8 V | Rin of 10 kOhm (res_high_po) a side into the summing nodes; verified with 500 Ohm a side of source |
| ph0 to ph4 | input | CMOS, 400 MHz, 50% duty, ph(i+1) 500 ps after ph(i) | one clock buffer of the sampler each (inverter of 1 um n, 2 um p); ph0 also clocks the delay line's switched-capacitor reference (inverter of 1.68 um n, 3.36 um p); verified with sky130_fd_sc_hd__buf_4 drivers |
| trim0 to trim4 | input | CMOS, static while converting, trim4 is the MSB | gates of the trim plate switches in both delay stages, 2 x 0.5 um x 2^i of nfet for trim(i); verified through 1 kOhm and with sky130_fd_sc_hd__buf_1 drivers |
| pq | output | 0 to vdd | bitstream; drives a G ladder inside; verified with a sky130_fd_sc_hd__dfxtp_1 on ph0 and 10 fF |
| pqb | output | 0 to vdd | complement of pq; drives the other G ladder inside; no external load verified |
| p | output | 0 to vdd | delay-line output before re-timing, for observation; drives the F ladders and the sampler inside; no external load verified |

## Operating conditions

| Condition | Range |
| --- | --- |
| supply vdd | 1.71 to 1.89 V, 1.8 V typical |
| temperature | -40 to 85 C |
| corners verified | tt (1.8 V, 27 C); ss_cold (ss, 1.71 V, -40 C, res and cap high); ff_hot (ff, 1.89 V, 85 C, res and cap low) |
| input common mode | 0.9 V |
| input range verified | +-0.75 FS (+-300 mV differential at the source) |
| phases | 400 MHz, 50% duty, 100 ps edges (10 to 90%), 500 ps apart |
| trim code outside the search | held at 16 |

The trim search was also run at the crossings of these ranges (ss at 1.71 V and -40 C with
res and cap low, ff at 1.71 V and 85 C, ff at 1.89 V and 85 C with res and cap high) and
landed at codes 10, 15 and 14 (`make crossings` on 95c88dd, `doc/design_review.rst`).

## Normal operation

- **Enable.** With en low the bias currents are off, Ca is shorted, and p and pq are held
  low. When en rises, hold keeps Ca shorted until the comparator's bias and the delay
  line's ready are up, and the loop then starts from a known state. ready comes from a
  count of ph0 cycles after en, so the times of ready and of the fall of hold move within
  one ph0 period (2.5 ns) with the phase of en against ph0. In the startup bench, where
  en is raised 0.5 ns ahead of a rising edge of ph0 at the sources, hold falls 9.6 to
  11.0 ns after en over the corners. en must be low while vdd comes up, because only en
  low resets the delay line's sequencer and the trim logic. With en high through power-up
  the sequencer can start outside its count, and hold then never falls and the loop does
  not convert until en is pulsed low.
- **Phases.** The five phases must run whenever en is high. ph0 also clocks the delay
  line's bias reference, so the delay and the limit cycle follow the phase frequency.
- **Trim.** The trim logic (`rtl/licq_trim.sv`) runs its search on ph0 after every rise of
  en and drives trim0 to trim4. Outside the search the code must be held. The code holds
  the limit cycle within the trimmed_frequency row at the supply and temperature of the
  search only. A held code can leave 96 to 104 MHz when the supply or the temperature
  moves to the other end of its range, so a change of either needs a new search (en low,
  then high).
- **Bitstream.** A positive input (inp above inn) raises the share of ones in pq. The
  bitstream mean is m = 2 x (share of ones) - 1, and with x the differential pin voltage
  divided by 400 mV, m follows x within the tracking and INL rows below. The limit cycle
  slows away from zero input. At tt and code 16 the period is 10.0 ns at zero input and
  17.5 to 17.9 ns at +-0.75 FS (median period after 100 ns in the startup runs of the CI of
  fc0df44).

## Results

Every figure in this section comes from the CI run of commit fc0df44 (`bash .ci/run` in a
fresh clone, `signoff run signoff/licq.toml`, run folder `build/signoff/licq`), read from
its `spec/values.csv`. The startup row gave no value there, because one of its nine runs
read nan, so its figures are the ones each run printed in its own `post.log`. The run
column names the bench. The verdict of that run is SIGNOFF OPEN, with every failure in
`signoff/pending`.

The model rows (sndr, sndr_stretch, model_agreement) and the rows of the trim logic's
OpenROAD flow (trim_setup_slack, trim_hold_slack, trim_route) come from the CI run of commit
87c6afa, made in the same way, in which every transistor figure below read the same as in
the run of fc0df44. The CI run of 02ac519 read every figure of the table the same again. Both
verdicts are SIGNOFF OPEN with the startup row alone open.

| Row | Limit | tt | ss_cold | ff_hot | Worst | Margin | Source | Run |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| function_tt, tracking at +-0.5 FS | at most 10 %FS | 2.24 | | | 2.24 | 7.76 | extracted core | convert |
| function, tracking at +-0.5 FS | at most 10 %FS | 2.24 | 1.36 | 3.80 | 3.80 | 6.20 | extracted core | convert |
| function_mismatch, 10 samples at tt | at most 10 %FS | 1.97 to 6.34 | | | 6.34 (sample 6) | 3.66 | extracted core | convert |
| trimmed_frequency, after the search | 96 to 104 MHz | 99.77 (code 17) | 98.75 (code 4) | 100.00 (code 24) | 98.75 | 2.75 MHz | extracted core, RTL in d_cosim | trim |
| trim_time, en to done | at most 1.2 us | 1.018 | 1.090 | 0.978 | 1.090 | 0.110 us | extracted core, RTL in d_cosim | trim |
| inl, five inputs within +-0.75 FS | at most 2 %FS | 0.45 | 0.36 | 0.23 | 0.45 | 1.55 | extracted core | dc_transfer |
| phase_margin, differential | at least 55 deg | 114.8 | 111.8 | 117.8 | 111.8 | 56.8 | schematic, extracted comparator | amp_loop |
| cm_phase_margin, common mode | at least 55 deg | 63.8 | 80.4 | 61.1 | 61.1 | 6.1 | schematic, extracted comparator | amp_loop |
| startup, at 0 and +-0.75 FS | at most 60 ns | nan at +0.75 FS (33.4 at -0.75 FS, 17.3 at 0) | 55.6 at +0.75 FS (32.4, 22.2) | 128.3 at -0.75 FS (17.3, 16.5) | nan | missed | extracted core | startup |
| power, zero input | at most 7 mW | 3.93 | | | 3.93 | 3.07 | extracted core | power |
| untrimmed_frequency, code 16 (stretch) | at most 10 % | 0.52 | 19.92 | 13.44 | 19.92 | missed | extracted core, RTL in d_cosim | trim |
| trim_bench, failed checks | 0 | 0 | | | 0 | met | RTL in Icarus | trim_rtl |
| trim_reset, unknown outputs | 0 | 0 | | | 0 | met | RTL in Icarus | trim_rtl |
| sndr, -6 dBFS in 2 MHz, worst of 30 draws | at least 40 dB | 61.5 | 57.2 | 60.0 | 57.2 | 17.2 dB | model fitted to the extracted core | model (CI of 87c6afa) |
| sndr_stretch | at least 46 dB | 61.5 | 57.2 | 60.0 | 57.2 | 11.2 dB | model fitted to the extracted core | model (CI of 87c6afa) |
| model_agreement, zero input, code 16 | at most 3 % | 0.13 | 0.95 | 0.45 | 0.95 | 2.05 % | model against extracted core | model (CI of 87c6afa) |
| trim_setup_slack, 5% derate | at least 0 ns | 0.064 (ss_n40C_1v60), 1.821 (ff_n40C_1v95) | | | 0.064 | 0.064 ns | routed and extracted logic | trim_flow (CI of 87c6afa) |
| trim_hold_slack, 5% derate | at least 0 ns | 0.172 (ss_n40C_1v60), 0.129 (ff_n40C_1v95) | | | 0.129 | 0.129 ns | routed and extracted logic | trim_flow (CI of 87c6afa) |
| trim_route | 0 violations | 0 | | | 0 | met | routed logic | trim_flow (CI of 87c6afa) |

Note that `values.csv` labels every row of this run schematic, although the configuration
gives the comparator and the delay line their layouts and the run's notes list only the
other three blocks as simulated from their netlists. We take the source from the
configuration.

The startup row is missed at two of its nine points. At tt and +0.75 FS the periods after
100 ns run from 16.0 to 19.5 ns about a median of 17.5 ns, and at ff_hot and -0.75 FS from
13.0 to 14.7 ns about 14.5 ns. The 10% settling test therefore never holds at the first
point and holds only after 128.3 ns at the second. The row stands in `signoff/pending`.

The drawn blocks carry their own rows, judged on their extracted layouts in their own
configurations in the same CI run. Both verdicts are SIGNOFF PASS, with DRC and LVS clean.

| Row | Limit | tt | ss_cold | ff_hot | Worst | Margin | Source | Run |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| hysteresis of licq_comparator | at most 1 mV | 0.37 | 0.67 | 0.28 | 0.67 | 0.33 | extracted layout | comparator_delay in `signoff/licq_comparator.toml` |
| trim_span of licq_delay_line | at least 35 % | 44.2 | 44.1 | 44.4 | 37.0 (ss, 1.71 V, -40 C, res and cap low) | 2.0 | extracted layout | delay_line_codes in `signoff/licq_delay_line.toml` |

## Loop model

The SNDR rows come from the loop model (`model/licq_model.py`), whose bench fits every
parameter at its corner from block runs of the extracted core and checks the model's limit
cycle against one transistor run of the whole quantizer. The model holds none of the
transistor loop's harmonic distortion and books one sampler delay for every sampling
instant, so the SNDR of the transistor quantizer is lower than the model's, limited in
band by its second and third harmonics. The figures below are from the
model bench in the CI of 87c6afa.

| Figure | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| limit cycle at zero input and code 16, transistors | 100.89 MHz | 80.01 MHz | 113.75 MHz |
| the same, model | 100.77 MHz | 79.25 MHz | 114.26 MHz |
| code of the model's own search | 16 | 2 | 24 |
| SNDR at -6 dBFS, median and worst of 30 draws | 64.3, 61.5 dB | 58.0, 57.2 dB | 62.9, 60.0 dB |
| NTF at 2 MHz (CI of 02ac519, loop delay at the model's code) | -29.8 dB | -30.7 dB | -27.8 dB |
| summing amplifier with its ladders, gain and pole | 0.736, 348 MHz | 0.765, 296 MHz | 0.706, 417 MHz |
| A(s) pole | 3.74 MHz | 3.12 MHz | 4.62 MHz |
| comparator input noise at its trip point (estimate) | 210 uV rms | 133 uV rms | 272 uV rms |
| edge error at 10 mV/ns (estimate) | 21 ps | 13 ps | 27 ps |

The mismatch of the draws is that of res_high_po and cap_mim_m3_1 at the drawn sizes, from
the Pelgrom coefficients in the kit's own SPICE models of the two devices. The noise is an
estimate from .noise, because ngspice has no periodic noise analysis.

`make model-sweep` (on the model of 04ac619, tt, typical draw, at the code of the model's
search) gives the SNDR against input level in the plot below, 64.2 dB at -6 dBFS, 43.1 dB
at -30 dBFS and 11.1 dB at -60 dBFS, and against the comparator's noise: 65.6, 64.2, 64.5,
59.8 and 54.3 dB at 0, 1, 2, 4 and 8 times the estimate.

## Gain and supply

The feedback through G swings pq from vss to vdd, so the full scale of LICQ is proportional
to vdd. It is 400 mV at 1.8 V, about 380 mV at 1.71 V and about 420 mV at 1.89 V, about 5%
either way. The end-point slope of m against x in the dc_transfer runs (CI of fc0df44,
extracted core) shows it:

| Corner | vdd | Slope of m against x | Against tt | 1.8 V / vdd |
| --- | --- | --- | --- | --- |
| tt | 1.8 V | 0.975 | | |
| ss_cold | 1.71 V | 1.022 | +4.8% | +5.3% |
| ff_hot | 1.89 V | 0.926 | -5.0% | -4.8% |

The slopes follow 1.8 V / vdd within half a percent, so the supply accounts for nearly all
of the gain spread between these corners. At tt the slope is 2.5% below unity. A modulator
whose feedback DAC runs from the same vdd tracks the full scale, while a DAC on another
reference sees it as a gain error of the whole ADC.

## Power

The whole quantizer takes 3.93 mW at tt, 27 C and zero input (power bench, CI of fc0df44,
extracted core), over 10 whole limit cycles from 100 ns. The phase drivers, the enable
driver and the pq load run from another supply in that bench and are not included. Three
block benches print their own supply power at tt:

| Block | Power at tt | Bench conditions | Source | Run |
| --- | --- | --- | --- | --- |
| licq_comparator | 1.76 mW | alone on its supply, 100 MHz triangle input at 10 mV/ns, loaded by a delay-line input stage | extracted layout | comparator_delay in `signoff/licq_comparator.toml`, CI of fc0df44 |
| licq_delay_line with its reference | 1.10 mW, of which 0.15 mW is delivered into the F ladders by p and pb | code 16, 100 MHz input, loaded by both F ladders, 20 fF and the ready input | extracted layout | delay_line_codes in `signoff/licq_delay_line.toml`, CI of fc0df44 |
| licq_sampler with its phase buffers | 0.42 mW | p at 25 MHz, loaded by licq_ladders and a dfxtp_1; the figure also holds the bench's five buf_4 phase drivers, the p and en buffers and the dfxtp_1, which share its supply | schematic | `signoff sim signoff/licq.toml sampler_delay --corner tt` on 0e3f44c, whose cells equal those of fc0df44 |

The summing amplifier and the ladders have no bench that prints their power, so their share
is not listed. The block figures come from their own stimuli and do not add up to the
total.

## Area

| Block | Size | Area | Run |
| --- | --- | --- | --- |
| licq_comparator | 162.7 x 49.5 um | 8059 um2 | area_um2 of `signoff/licq_comparator.toml`, CI of fc0df44 |
| licq_delay_line | 197.5 x 146.4 um | 28925 um2 | area_um2 of `signoff/licq_delay_line.toml`, CI of fc0df44 |

licq_sum_amp, licq_ladders and licq_sampler are not drawn yet, so neither they nor the top
level have an area.

## Trim procedure

The search is the RTL of `rtl/licq_trim.sv`, a block beside LICQ with the inputs clk (ph0),
en and pq and the outputs code[4:0], done and error, where code[i] drives trim(i). In the
trim figures above it runs in d_cosim against the transistor quantizer and drives the trim
pins through sky130_fd_sc_hd__buf_1 cells. Taken through the kit's stock OpenROAD flow on
sky130hd (`flow/trim_flow.sh`), it is 154 cells on a 70 x 70 um die, routed with no
violation, with a worst setup slack of 0.064 ns at ss_n40C_1v60 and a worst hold slack of
0.129 ns at ff_n40C_1v95 against a 2.5 ns clock and a 5% derate. en and pq enter through
their own two-flop synchronisers, with a false path into the first flop of each only.

- A rise of en, synchronised to ph0, resets the search, so every rise of en restarts it.
- pq passes a two-flop synchroniser. After reset the search waits 8 rising edges of pq at
  code 16.
- The code is then set MSB first. For each bit the search skips one limit cycle, counts
  ph0 cycles over 16 limit cycles and clears the trial bit when the count exceeds 64, which
  means the loop is too slow. Code 0 is the shortest delay and the highest frequency.
- done rises after the fifth bit, 0.98 to 1.09 us after en over the corners (limit
  1.2 us). The untrimmed loop must run above 72 MHz for the search to finish in time.
- If pq holds still for 64 ph0 cycles, the search stops with error high and the code
  returns to 16.
- After done the code is held until en falls, which returns it to 16. When to search again
  is under Trim in Normal operation.

The search landed at codes 17, 4 and 24 at tt, ss_cold and ff_hot. Over ten mismatch
samples at ss_cold it landed at codes 3 and 4 (`make trim-mismatch` on d7a20e8,
`doc/design_review.rst`), so the slow corner with mismatch has no code to spare at the
lower end.

## Plots

The plots below are drawn by `scripts/datasheet.py` (`make datasheet`) from the run folder of
the CI of fc0df44 and from the run of `make model-sweep`, and from nothing else. The script
fails rather than draw a plot from a missing or unreadable file, and checks each transistor
figure it draws against the one the run recorded.

![Spectrum at -6 dBFS](datasheet_spectrum.png)

Spectrum of the bitstream for a -6 dBFS sine on bin 9 (549 kHz), 65,536-point Hann FFT at
4 GS/s, from the loop model with the parameters fitted at tt, typical draw, at the code of
the model's own search (`make model-sweep`). The in-band floor is the flat NTF floor, near
-29 dB below the unshaped error, and the limit cycle and its harmonics lie at 100 MHz and
above.

![SNDR against input level](datasheet_sndr_level.png)

SNDR in 2 MHz against input level, same model and draw. It peaks at -6 dBFS and falls at
0 dBFS, where the limit cycle slows and the pulses shorten towards the 250 ps grid.

![DC transfer and INL](datasheet_dc_transfer.png)

DC transfer at the three corners, extracted core, from the waveforms of the dc_transfer
bench (five runs a corner, CI of fc0df44). x is measured at the pins, so the end inputs
read about +-0.71 FS against +-0.75 FS at the source. The INL panel plots m less the line
through the end points, and its legend gives the inl row from `values.csv`.

![Start-up](datasheet_startup.png)

pq and hold against time at tt for the three inputs of the startup row, extracted core,
from the startup bench (CI of fc0df44). The dashed line is settle_ns after en. At +0.75 FS
the period keeps moving by more than 10% and settle_ns reads nan.

![Frequency against trim code](datasheet_trim.png)

Limit cycle at zero input against trim code at the three corners, extracted core with the
RTL search in d_cosim, from the waveforms of pq and the trim pins in the trim bench (CI of
fc0df44). Each point is the frequency over the whole cycles that the search holds one code,
skipping the first cycle after each change, so only the codes the search visits appear.
The stars are the trimmed_frequency row from `values.csv`, measured over 10 cycles after
done.

![licq_comparator layout](licq_comparator.png)

licq_comparator as drawn, from `build/gds/licq_comparator.gds` (`make layout`, from
`layout/licq_comparator.tcl` as of fc0df44).

![licq_delay_line layout](licq_delay_line.png)

licq_delay_line as drawn, from `build/gds/licq_delay_line.gds` (`make layout`, from
`layout/licq_delay_line.tcl` as of fc0df44).
