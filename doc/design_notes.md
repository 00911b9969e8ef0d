# Design notes

Each entry is a failure met while designing LICQ, with its cause and the fix. Figures are
from the schematic at the corner named, from the runs named.

## Summing amplifier and ladders

- **A loop inside a cell cannot be probed.** Rf and the common-mode sense first sat inside
  licq_sum_amp, so both loops closed inside the cell and no bench could insert a loop-gain
  probe. Rf, its lead capacitor and the common-mode sense resistors were moved into
  licq_ladders, and the sense node became the port outcm. Both loops now pass through the
  amplifier's output ports, where amp_loop breaks them.
- **Copies of the probe coupled through shared sources.** The four probe copies of amp_loop
  shared the 500 Ohm input and 200 Ohm logic source resistors, so the common-mode injection
  reached the differential copy and the differential margin read 8.5 degrees at tt. Each copy
  now has its own source resistors, and the margin reads 114 degrees.
- **Common-mode margin of 31 degrees.** The first CMFB sensed through two 100 kOhm resistors
  into a gate, a pole near 300 MHz, behind a fast error pair. Sense capacitors of 40 fF across
  the resistors and a longer error pair (l = 0.5) gave 59 to 78 degrees over the three corners
  (amp_loop at tt, ss_cold, ff_hot).
- **Output common mode 70 mV low.** Only one half of the CMFB error pair had a diode load, and
  its tail current did not match what the load mirror needed, so the pair balanced with an
  offset. A twin diode on the other half and a tail of 11 um gave 1.00 V at tt, 0.94 V at
  ss_cold and 1.05 V at ff_hot.
- **A small hold switch left Ca charged at ss_cold.** The first transmission gates (2 um and
  4 um) sat near 1.0 V, where VTN + |VTP| leaves almost no overdrive at 1.71 V and -40 C, and
  measured about 70 kOhm there. Ca then held 95 mV through hold. One wide gate (40 um each
  way, about 4 kOhm at ss_cold, scaled from a 10 um gate that measured 14 to 17 kOhm
  between 0.9 and 1.0 V) now shorts cmpp to cmpn, and the Ra bypass switches
  were dropped. licq_ladders takes vdd for the gate's inverter.
- **Slow first half period at ss_cold and +0.75 FS.** Even the wide gate leaves a residue of
  Ca at ss_cold, so the first high phase of pq lasted 40.5 ns and settle_ns read 52.9 ns
  against 60 ns (startup, scratch run with the first delay line). Open for the corner work.

## Sampler

- **Output delay above its budget.** The sampler's delay from the sampling edge to pq is
  0.51 ns rising and 0.58 ns falling at tt, 0.84 and 0.87 ns at ss_cold (sampler_delay),
  against 0.35 ns at tt and 0.6 ns at ss_cold in the plan. The clock buffers, a
  transmission-gate flip-flop, three levels of MAJ3 gates and the output NOR add up. Only
  the share of G at the limit cycle enters Td, about a quarter of it, so this is left open
  for the corner work.

## Comparator

- **Inverter with a feedback resistor after the mirror stage.** Its loop gain was about 2, so
  the node wandered and the offset read -2.4 mV at ff_hot. Replaced.
- **PMOS common-source stage with a current-sink load.** The pull-down took 180 to 230 ps and
  the NAND after it 180 ps, and its resting level sat far from the NAND threshold (-2.5 mV
  offset). Replaced.
- **PMOS current sources at l = 0.5.** The pfet threshold rises steeply with length (w = 4
  gave 1.7 uA at l = 0.5 against 71 uA at l = 0.15, at VSG = 1.0 V), so the common-mode
  feedback saturated and the outputs sat at 0.1 V. Moved to l = 0.15.
- **Third stage tied to an inverter copy without feedback.** A 7 to 10% PMOS and NMOS current
  mismatch pulled the reference 35 mV, a 1.3 mV offset at ss_cold. Dropped.
- **Tail-less pair on an inverter-copy common mode.** At ss_cold the common mode of 0.67 V
  nearly cut the pair off, and the delay was 2.3 ns. Dropped.
- **Inverter copies with current sinks.** Offset was under 0.2 mV, but each stage slewed on
  25 to 40 uA and took 130 to 260 ps. Dropped for delay.
- **Decision inverter at its trip point at ss_cold.** VTN + |VTP| is close to 1.71 V there.
  A 150 uA single-ended stage, a larger decision inverter and no NAND after it fixed it.
- **Second-stage pair at w = 8.** Its Miller load of about 17 fF slowed the preamplifier to
  90 ps. Small stages at high current density brought it to 40 ps.
- **Mirror stage fed at a 1.4 V common mode.** At ff_hot the tail rose to 0.94 V and the pair
  left saturation. A 0.56 V drop in the third stage fixed it.
- **Bias detector at 60 kOhm.** The detect node sat at 0.66 V with the bias up, too near the
  0.8 V inverter threshold. Raised to 72 kOhm.
- **Bench ramps that never crossed the offset.** Slow ramps reaching +0.95 mV missed the
  +0.4 mV offset at ss_cold. Widened to +-3 mV.
- **Input capacitance read as a slope error.** The comparator's 37 fF adds to Ca, so the bench
  slopes read 3.7% low. The drive is scaled by 1.037.

## Delay line

- **Dump switch at the 1 V diode gate.** It moved only about 55% of the charge at ss_cold
  (VGS 0.76 V against a VT near 0.9 V with body effect). The units now dump into the diode
  drain, held near 0.35 V by an NMOS level shift.
- **Wide switched-capacitor switches (w = 4).** They pumped about 30% extra charge. The
  switches are minimum size, and the charge PMOS is w = 1 so the units still reach vdd at
  ss_cold (a 0.42 um one left them 0.17 V short, -12% current).
- **PMOS-mirror bias driver.** Channel-length modulation moved the current by +-5% over
  corners. Replaced by a passive RC from the diode gate.
- **Unprecharged filter.** It dragged the diode gate down and stalled the core at ss_cold,
  because only the 8 uA shift current pulls that gate up. The filter is precharged at start.
- **Floating clamp source after precharge.** It kept drawing charge from the filter for more
  than 50 ns. Its source is lifted to vdd when start ends.
- **CMOS inverter as ramp detector.** At ss_cold, where VTN + |VTP| is about 1.67 V against
  1.71 V, it added about 0.2 ns and a +26% spread. An NMOS detector that trips near VTN took
  the spread to +6%.
- **NOR output on the detector node.** Edges were 150 to 200 ps. A NAND and inverter give 40
  to 90 ps.
- **Detector loads with en low and in high.** They could draw static current, so they are
  gated with enable.
- **Block bench over 3 CPU minutes.** An eight-flop sequencer and separate non-overlap logic
  were cut to a three-flop Johnson count and a NOR3 clock generator.
- **Trim reach at ss_cold.** With nine starving fingers the delay line gave 1.14 ns at code 0
  and 1.74 ns at code 16 at tt, and the rest of the loop is about 1.2 ns at tt and 1.6 ns at
  ss_cold. The search then ended at code 0 and 91.3 MHz at ss_cold (trim, scratch run), below
  the 96 MHz bound. Fourteen fingers move the line to 0.85, 1.24 and 1.61 ns at codes 0, 16
  and 31 at tt (delay_line_codes), so ss_cold lands near code 0 and ff_hot near code 31.
- **Bench load drawn apart from the ladder cell.** delay_line_codes redrew the F ladder with
  its own sizes (RV-6). It now instantiates licq_ladders_f on p and on pb. signoff adds only
  the cells a deck names, so at first the run stopped on an unknown subcircuit. The deck
  includes cells/licq_ladders.spice, which signoff inlines. Under licq.toml it drops the
  listed licq_ladders and keeps licq_ladders_f, and under a configuration that lists only
  licq_delay_line both subcircuits stay, unused or not. Both were run at tt.
- **Trim span of 30%.** With nineteen fixed units and fourteen fingers the span was 30.3% at
  tt (delay_line_codes on the ladder cell, commit 242d74e), and 29.2% at ss_cold and 30.7% at
  ff_hot with the delays read at 46 ns. The node's own devices and the off banks add about six
  units to the nineteen fixed ones, and the detector and output logic about 0.2 ns (a fit of
  two sizings), against 31 trim units. One fixed unit and seven fingers give about 50% at
  every corner with the drawn array's loads added to the wire estimates (node 7.5 fF, each
  bottom plate 2.5 fF, the detector and driver nodes 2.5 fF). The ramp now carries more of the
  delay, so the line moves +5% at ss_cold at code 16 instead of +11.5%, which leaves ss_cold
  further from code 0. The search then stopped at codes 15, 7 and 20 at tt, ss_cold and
  ff_hot, at 101.52, 101.42 and 99.49 MHz, within 1.03 us (trim, commit 20f20f1).
- **Bias still settling at 46 ns.** Cutting the bench to 56 ns left the code-16 delay 1.2%
  long at ss_cold, because the reference settles with a time constant near 10 ns there
  (scratch run to 120 ns). The delays are read from 51.2 ns, about 0.4% from final, and the
  run ends at 61 ns, about a CPU minute a corner.
- **Step of 3.5% from code 15 to 16.** With the widest plate switch at its share (8 um), the
  trim search at tt stopped at code 15 and 101.52 MHz after code 16 gave 98.05 MHz (trim, tt,
  commit 20f20f1). The off banks add their bottom-plate wiring and switch junctions in series,
  and the four smaller banks carry four wire loads against one, so switching bank 4 on moves
  the load about 0.8 of a code more than it should. The line gave 1.231 and 1.314 ns at codes
  15 and 16 (scratch run of delay_line_codes at those codes, tt), a step of 1.83 codes. A
  switch of 24 um adds the missing junction to bank 4 while it is off, and the step became
  0.97 of a code (same scratch run). It raises codes 0 to 15 by about 40 ps, and the search at
  tt then stopped at code 14 and 100.71 MHz, with 97.56 MHz at code 16 (trim, tt, commit
  e4252d0). At ss_cold the step from 7 to 8 is still 1.5 codes (0.965 and 1.035 ns, scratch
  run at those codes), because bank 3 keeps its share.
- **Trim run cut off at 30 minutes.** The first trim runs at tt and ss_cold of this sizing,
  two side by side while other runs shared the machine, took more than signoff's 30-minute
  limit and returned nothing. The same runs from a scratch copy of licq.toml with patience = 3
  took 38.3 and 35.0 CPU minutes. The trim bench of licq.toml has no minutes setting, so a
  loaded CI can lose it too.

## Trim logic

- **A testbench that never ended.** A state left at X made a wait hang, and vvp ran for ten
  CPU minutes. A 40 us watchdog now prints both figures and finishes.
- **False unknowns from $isunknown.** Icarus 13 returned 1 for fully known values of
  {code, done, error} and counted 5517 unknowns. The test is `(^{...}) === 1'bx`.
- **The sim_args path of d_cosim.** ngspice lowers the case of the path. A missing lower-case
  file hangs the run, and a stale one is loaded silently. The path stays lower case and the
  .vvp is rebuilt by `make rtl` before every sign-off.
- **Verilator library name.** vlnggen takes the library name only from a .v argument, so with
  .sv sources it wrote a hidden file named `.so`. Rename it after the build.
- **Stall window measured from the wrong edge.** Measured from reset release, the no-start
  case read 62.1 clocks and failed its 64 to 70 window. It is measured from the rise of en
  (64.1 clocks).

## Benches

- **Run time of the whole quantizer.** A 20 ps maximum step made a convert run cost 286 s at
  tt, twice its share of the plan. Without a maximum step it costs 143 s, and the figure
  moved by one 250 ps slot.
- **Time reversal in the Icarus shim.** At ss_cold ngspice rejected analog steps after
  d_cosim had advanced to a ph0 edge, backing up by about 9 ps. The shim reports an error
  when that exceeds one Verilog tick, which was 1 ps, and any ngspice error voids the run.
  The trim logic and its wrapper use a 100 ps precision, which the 2.5 ns clock allows, and
  the ss_cold run then completed with no error.
- **The plan's 230 ns power run cannot close at 72 MHz.** Ten whole cycles from 100 ns need
  up to 253 ns at the slowest allowed limit cycle. The run is 260 ns.
- **Five quantizers in one deck.** dc_transfer first held all five inputs in one deck. Every
  oscillator shortened the time step of all of them, and the run had not finished after 30
  CPU minutes at tt. Each input now runs alone (benches/dc_transfer.py), at about 150 s.
- **d_cosim slows the whole trim run.** ngspice reduces trtol to 1 for XSPICE devices, so the
  1.35 us trim run costs about 11 CPU minutes at tt, near its share of 32 minutes for three
  corners.

## CI time

- **Analysis times under full load.** In the sign-off run of commit 3da0e1b all eight
  hardware threads were busy, and ngspice's analysis time per run came out 2 to 3 times the
  time of the same run alone: convert 88.7 minutes for 13 runs (2.4 minutes each alone),
  trim 71.8 minutes for 3 (about 12 alone), dc_transfer 44.9 for 15 (2.5 alone), startup
  22.6 for 9. Alone, every bench is within twice its line of the plan's table. The whole
  run took 33 minutes of wall time for the rows and 5 for the planted faults.
