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
- **An NMOS hold switch would not close at ss_cold.** At a 1.0 V common mode its overdrive
  with body effect is near zero at 1.71 V. The hold switches are transmission gates, and
  licq_ladders takes vdd for them. While hold is high they also tie the amplifier outputs to
  both ends of Ra, so Ca starts at zero difference and already at the output common mode.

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
- **d_cosim slows the whole trim run.** ngspice reduces trtol to 1 for XSPICE devices, so the
  1.35 us trim run costs about 11 CPU minutes at tt, near its share of 32 minutes for three
  corners.
