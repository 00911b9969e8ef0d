# Design notes

We keep here each failure met while designing LICQ, with its cause and our fix. Figures are
from the schematic at the corner named, from the runs named, unless a note says extracted.

## Summing amplifier and ladders

- **A loop inside a cell cannot be probed.** Rf and the common-mode sense first sat inside
  licq_sum_amp, so both loops closed inside the cell and no bench could insert a loop-gain
  probe. We moved Rf, its lead capacitor and the common-mode sense resistors into
  licq_ladders and made the sense node the port outcm. Both loops now pass through the
  amplifier's output ports, where amp_loop breaks them.
- **Copies of the probe coupled through shared sources.** The four probe copies of amp_loop
  shared the 500 Ohm input and 200 Ohm logic source resistors, so the common-mode injection
  reached the differential copy and the differential margin read 8.5 degrees at tt. We gave
  each copy its own source resistors, and the margin reads 114 degrees.
- **Common-mode margin of 31 degrees.** The first CMFB sensed through two 100 kOhm resistors
  into a gate, a pole near 300 MHz, behind a fast error pair. Sense capacitors of 40 fF across
  the resistors and a longer error pair (l = 0.5) gave 59 to 78 degrees over the three corners
  (amp_loop at tt, ss_cold, ff_hot).
- **Output common mode 70 mV low.** Only one half of the CMFB error pair had a diode load, and
  its tail current did not match what the load mirror needed, so the pair balanced with an
  offset. We added a twin diode on the other half and set the tail to 11 um, which gave
  1.00 V at tt, 0.94 V at ss_cold and 1.05 V at ff_hot.
- **A small hold switch left Ca charged at ss_cold.** The first transmission gates (2 um and
  4 um) sat near 1.0 V, where VTN + |VTP| leaves almost no overdrive at 1.71 V and -40 C, and
  measured about 70 kOhm there. Ca then held 95 mV through hold. One wide gate (40 um each
  way, about 4 kOhm at ss_cold, scaled from a 10 um gate that measured 14 to 17 kOhm
  between 0.9 and 1.0 V) now shorts cmpp to cmpn, and we dropped the Ra bypass switches.
  licq_ladders takes vdd for the gate's inverter.
- **Slow first half period at ss_cold and +0.75 FS.** Even the wide gate leaves a residue of
  Ca at ss_cold, so the first high phase of pq lasted 40.5 ns and settle_ns read 52.9 ns
  against 60 ns (startup, scratch run with the first delay line).

## Sampler

- **Output delay above its budget.** The sampler's delay from the sampling edge to pq is
  0.51 ns rising and 0.58 ns falling at tt, 0.84 and 0.87 ns at ss_cold (sampler_delay),
  against 0.35 ns at tt and 0.6 ns at ss_cold in the plan. The clock buffers, a
  transmission-gate flip-flop, three levels of MAJ3 gates and the output NOR add up. Only
  the share of G at the limit cycle enters Td, about a quarter of it, so we left it as it is
  and the model takes the measured delays.
- **G pulses 70 ps longer than the bitstream's.** The last MAJ3 gate drove the 10 um output
  NOR through two series PMOS of 1.68 um, so pq fell 66 ps later than it rose, and pqb,
  an inverter behind pq, added its own 7 ps. The G ladders see the mean edge of pq and pqb,
  which was 70 ps late on the falling side at tt (sampler_delay, g_skew_ps = -69.7). We gave
  that gate 1.26 um and 3.36 um devices, which brings the skew to -5 ps at tt, +27 ps at
  ss_cold and -5 ps at ff_hot and makes every edge faster (pq 0.52 and 0.52 ns at tt), for
  no change in the sampler's 0.42 mW.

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
- **Bench load lighter than the delay line.** The inv_2 load read 0.434 ns at tt. With
  stage a of the delay line (xreset, xswitch and its starved node) and the load_a gate pair
  in its place, the same schematic read 0.481 ns, 0.530 ns on the rising edge
  (comparator_delay, tt, schematic with the wire estimates, commit 23f6686).
- **Load resistors of one body a side.** One body each can only stand side by side. Two
  series halves of 5.05 um would have added a pair of heads, about 17% more resistance. Each
  load is now two series segments of 4.445 um, which give the 2.6 kOhm of the 10.1 um body
  within 0.2% at tt, ss_cold and ff_hot (scratch DC runs of the kit model), drawn in the
  order ABBA.
- **Guard-ring contacts on two sides.** Metal contacts on adjacent sides of a generated
  guard ring overlap at the corner and break the mcon width and spacing rules in both DRC
  decks. The rings carry contacts on one side only, the side that meets the rail, and a
  source on the body net is tied to the ring with its own mcon.
- **Layout painted over the last run.** Magic loaded licq_comparator.mag from build/gds and
  painted the new layout over it, which left an old via2 beside a new one (via2 spacing in
  both decks). The script deletes the cell file before it loads the cell.
- **One row with a track for every net.** The first drawn comparator was 430 um long and
  gave 15 to 25 fF of wiring on each stage node. The extracted delay was 1.21 ns against
  0.48 ns on the schematic at tt (comparator_delay, tt, extracted, commit 6dd9114). The
  layout now has two rows across one channel, with each load resistor standing over a drain
  stub of its own net, and measures 125 by 54 um (e8df1aa).
- **Pair drains beside tail strips.** With every finger the same way round, each drain
  strip ran beside two tail strips, and pre_p and pre_n carried 7.3 fF to tail1. Every other
  finger is now turned, so drains face drains of the same side, and the coupling is 4.7 and
  5.5 fF (extraction of 53310ac).
- **Hysteresis at ss_cold on the 0.2 mV/ns ramps.** The extracted comparator read
  1.13 mV against 0.72 mV on the schematic (comparator_delay, ss_cold, commit 53310ac).
  Coupling from out, dec, fin_p and fin_n onto the inputs extracts as zero, so nearly all
  of it is lag, the slope times the delay at small overdrive. Taking the internal
  crossings showed the decision stage, sense to dec, at 1.93 ns against 1.10 ns on the
  schematic. The bench also prints a 0.1 mV/ns pair (hysteresis_slow_mv), which read
  0.69 mV there and is the closer reading of the static hysteresis.
- **Extracted delay over its budget.** The drawn comparator took 0.76, 0.92 and 0.63 ns
  at tt, ss_cold and ff_hot against 0.44, 0.56 and 0.36 ns on the schematic, where the
  plan allowed about 70 ps for wiring at ss_cold (comparator_delay in the sign-off run of
  commit 8461785, extracted, and the same bench with --schematic). Scratch runs of the
  schematic at ss_cold with capacitance added to one node at a time gave about 12 ps a
  femtofarad on dec, 9 on mid_p and mid_n, 6 on sense, fin_p and fin_n, and 3 on pre_p,
  pre_n and out. The extracted wiring is 8 fF on dec, 6 to 7 fF on the mid and fin nodes,
  12 fF on sense and 12 to 14 fF on the pre nodes, most of it inside the guard-ringed
  devices rather than in the channel, since a scratch layout with wider spacing of stubs
  and tracks moved the delay by 3 ps.
- **Decision stage too weak for the drawn dec node.** We doubled xdec_p, xdec_n and
  xdec_en and their replicas xtrip_p, xtrip_n and xtrip_en, the pfets as two fingers of
  4.2 um, so the 5 to 1 ratio and the trip level stay as they were. On the extracted
  comparator the 0.2 mV/ns hysteresis at ss_cold fell from 1.13 to 0.90 mV and the delay
  from 0.92 to 0.88 ns (0.76 to 0.71 ns at tt). On the schematic the offset moved from
  0.24, 0.48 and -0.26 mV to 0.19, 0.45 and -0.33 mV at tt, ss_cold and ff_hot, and the
  replica current raised the power from 1.08 to 1.14 mW at tt and from 1.49 to 1.68 mW at
  ff_hot. The extracted delay stays 0.29 to 0.34 ns over the schematic's, which is open
  for the loop budget.
- **Wire length in the drawn comparator.** Magic extracts about 0.17 fF a micrometre for
  a lone metal2 or metal3 wire, so the stubs through the fifteen-row channel were most of
  the wiring (40 um of wire on dec, 61 um on sense, in the layout of 1e24d98). We hung the
  lower row from the top of the pair, moved the slow nets into a channel of their own above
  the upper row and the tails into a row under the lower row. The delay at ss_cold fell
  from 0.881 to 0.795 ns (comparator_delay, ss_cold, extracted, commit 7792c8c).
- **Bias stubs through the decision stage.** Stubs of en, vdd and nbias coming down from
  the bias devices met the stubs of the decision stage coming up, and the script stopped.
  The bias devices now start past the end of the lower row, which makes the block longer.
- **Tail channel on a zero floor.** top_of started from 0, so the tail row, which lies
  below the origin, read as 0 and its channel landed in the lower rail. It starts from
  -1e9 now.
- **Sense node through 7 kOhm.** Stage timing at ss_cold put the largest share of the
  extra delay in the decision stage, whose input sense charged through the 7 kOhm return
  resistor and carried 11 to 13 fF of wiring besides the decision gates. We doubled tail4
  and the mirror, halved xse_r to 3.5 kOhm and turned the decision devices drain to drain.
  Delay 0.738 ns at ss_cold and 0.583 ns at tt (comparator_delay, extracted, commit
  acc7b7b). Tripling the sense current instead gained only 10 ps more in a scratch run,
  because sense then swings less and the decision stage slows.
- **Pair drains not shared.** The single-finger pair units gave each side four drains, 1.45
  um2 a finger against 0.725 in the schematic. The pair is now drawn as two-finger units
  with a shared drain. At l = 0.15 the generator puts every other gate contact at the top,
  so a poly bridge joins that finger to the bottom contact. With the decision stage and its
  replica at three times the first size, the delay was 0.713 ns at ss_cold and 0.561 ns at
  tt (comparator_delay, extracted, commit 5428a53).
- **Abutted pair units.** Units abutted on a shared source failed LVS with the drains of one
  side extracted on vss. We did not find the cause, so the units stand apart.
- **Floating footer finger.** At two fingers xdec_en has one gate contact at the bottom.
  With en routed below the row, the stub left the upper contact open, which showed as a
  metal3 area error and an LVS mismatch. Both contact rows are now joined on metal3.
- **Dummies on shorter strip metal.** With metal1 over 60% of each strip, which cuts the
  coupling between neighbouring strips by about a quarter (0.54 to 0.41 fF on a 3.5 um
  finger), the dummy ties ended below the strip metal and LVS found the dummies floating.
  The ties now reach 0.3 of the strip. With one half of each later stage beside the
  other's gate as well, the delay was 0.700 ns at ss_cold and 0.550 ns at tt
  (comparator_delay, extracted, commit 7bd5d7d).
- **Mirror routed under the lower row.** It took 1 fF of coupling off sense, but the delay
  rose by 2 ps at ss_cold and 5 ps at tt (comparator_delay, extracted, scratch), so we kept
  the mirror between the two signal rows.
- **Second and third stages on drawn nodes.** On the layout of 7bd5d7d the second stage took
  39 ps and the third 26 ps more than on the schematic at ss_cold, from only 3 to 4 fF a
  node, because the loads were 9.7 and 7.5 kOhm. Halving a load at twice the current loses
  gain and gained at most 6 ps. Twice the width and current with half the load on the second
  stage (gain kept) gave -39 ps, and 1.5 times on the third stage -18 ps more, in scratch
  runs. Delay 0.646 ns at ss_cold and 0.506 ns at tt (comparator_delay, extracted, commit
  6b5572a).
- **Change of the power split.** The comparator now takes 1.76 mW at tt (2.59 mW at ff_hot,
  schematic) against 1.2 mW in the plan's split. With the first comparator at 1.14 mW the
  whole quantizer measured 2.81 mW at tt, so it comes to about 3.4 mW, under the 7 mW
  limit.
- **Slower bias start.** nbias now drives 44 tail units and 37 fF of track, and hold falls
  19.9 ns after en at ss_cold against 17.9 ns before (hold_en_ns, comparator_delay,
  extracted). The startup row has 60 ns.
- **A vdd drop beside a trip stub.** With the start kick added, the metal3 drop from the
  vdd head of xdet_r to the vdd line landed 0.2 um from a stub of trip, which DRC caught and
  the script's own stub check did not, since it covered terminal stubs alone. We moved the
  two lying resistors (xdet_r 0.4 um and xref_r 2.7 um past the right end of the upper row)
  and the script now checks every vdd drop against the stubs as well. The drawn geometry did
  not change. With xdet_r moved by -6, -2 to -1 or +1.6 um the script stops with the drop
  meeting a stub of trip, trip_foot or en_n (scratch runs).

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

### Drawn line

- **MIM units too close.** The first array stepped its units at 4.5 by 3.0 um. The kit's
  deck wants 1.2 um between bottom plates (capm.2b) and between a bottom plate and other
  metal3 (capm.2b_a), and Magic wants 1.34 um from a MIM to unrelated metal3 (capm.11). The
  units now step at 5.1 by 3.6 um, and the plate bars and landing islands keep 1.4 um
  (signoff run --only drc on layout commit d73bce3).
- **Stale cells read back.** The script found the previous run's licq_delay_line.mag in
  build/gds, loaded it and placed every device again on top of the old ones, and DRC
  reported hundreds of diffusion and contact errors. The script now deletes its own cells
  before it starts.
- **Via enclosures on narrow metal.** Via1 on the 0.23 um contact columns and via2 on
  0.14 um tracks broke Magic's one-direction overlap rules (via.5a, via2.4a). Every via
  now gets its own pad.
- **Wiring loads from edge spines.** The first routing joined every net that left a channel
  at the left or right edge of the block. node_a carried 108 fF of wiring and node_b 162 fF,
  the delays read 2.5, 3.0 and 3.3 ns at codes 0, 16 and 31, and ready never rose
  (delay_line_codes, tt, extracted, commit 16471ec). Stage b now sits under its own array,
  spines are placed beside their terminals after the tracks are packed, and the transistors
  sit on a 1.5 um slot grid on tap strips instead of guard rings.
- **Sequencer stalled on its clock wiring.** With metal1 tracks and metal2 spines between
  the transistors, the spines ran out of room and went up to 30 um from their terminals.
  The flop nodes carried 34 to 42 fF and count_d and count_n 45 and 57 fF, driven by the
  0.42 and 0.84 um inverters at 400 MHz, and ready never rose (delay_line_codes, tt,
  extracted, commit f77318e). Tracks moved to metal3 and spines to metal4, so a spine no
  longer has to clear the metal2 risers. The flop nodes came down to 13 to 16 fF and
  ready rose at 21.3 ns (commit b8eb031). count_d and count_n still carry about 45 fF.
- **Parasitics of the generator's MIM unit.** Extracted alone, one 2 by 2 um unit carries
  0.51 fF from top to bottom plate, 0.17 fF from top plate to substrate and 0.76 fF from
  bottom plate to substrate, beyond its 8 fF. With 32 units a stage node has about 22 fF of
  parasitics before any wiring, and the switched-off plates about 24 fF to ground, well
  above the 2.5 fF a node that the wire estimates assumed.
- **Bottom plates tied to vss through the banks.** A vss track under every array row ran
  next to the plate tracks. The dummy ring is now joined in metal3 and reaches vss at one
  corner, which took plate4 from 26 to 21 fF to vss.
- **Stage-to-stage wiring across the block.** With stage a under the left array and stage b
  under the right one, drive_a ran about 145 um and carried 53 fF, and drive_b 47 fF. The
  two arrays now sit side by side with their stages under them and the output drivers
  between, which gave 30 and 21 fF and moved trim_span from 33.0% to 34.0% at tt and from
  26.6% to 27.6% at ff_hot (delay_line_codes, extracted, commits 6a80c83 and d053ae0).
- **Count clocks spread over the flops.** The count inverters sat at the far end of the
  sequencer group, and each count clock spine was put at the mean of its gates, so short
  tracks were stretched to it. count_n carried 47 fF. The flops are now placed next to the
  count part of the sequencer, and a spine goes where it lengthens its tracks least, which
  took count_d and count_n to 31 fF each and the flop nodes to 10 to 16 fF (commits
  cb22f45 and ec476f2).
- **Sequencer at ss_cold.** On the extracted line at ss_cold, count_d swings only from 0 to
  1.16 V and count_n from 0.18 to 1.45 V, step1 never settles, ready never rises, and the
  bias stays in its start state, so no delay is read at code 16 (delay_line_codes, ss_cold,
  extracted, commit 65108bf). A scratch run with both count inverters four times wider gave
  full clock swing, but the flops still took several cycles for each step and ready did not
  rise within 30 ns. With the shorter clocks of commit ec476f2 count_d still reaches only
  1.50 V and count_n 1.57 V within a half period. We sized the count gate and both count
  inverters three times up and the flop outputs and done for their 15 to 40 fF of wiring.
  The count clocks then swung fully, but ready still came 16.3 ns after en at ss_cold and
  16.2 ns at tt (scratch runs on commit 10391bc with the sizes of 8cc68c2). The en buffer
  drove 75 fF and released the flops 1.5 ns after en, just before the first count edge, so
  that edge was lost. The en buffer is now three times larger, start lasts three cycles and
  ready rises at the fourth, which put ready at 10.3 ns at tt and 11.2 ns at ss_cold
  (scratch runs of delay_line_codes on the extracted line of commit 9f8fdc2).
- **Flop master too slow at ss_cold.** With the count clocks fixed, the master of each flop
  charged through 0.42 um gates and its inverter pulled down through two 0.42 um devices in
  series, so master_n was still at 0.6 V when the master closed, and each step took two or
  three cycles (ready at 22.6 ns, delay_line_codes, ss_cold, extracted, commit 8cc68c2). The transfer gates are
  now 0.84 um and the master inverter 1.26 um.
- **Negative delay printed.** When the line had not settled at ss_cold, delay_line_codes
  paired an input edge with an output edge from the cycle before and printed
  delay_code31_ns = -1.04 ns. The bench now measures in a control block, starts every edge
  measure at -1, and prints the delays and trim_span_pct only when all six edges fall
  between 0 and 4.9 ns and d0 < d16 < d31. An unreadable line leaves trim_span without a
  value, so the row fails (delay_line_codes, ss_cold, commit 10391bc).
- **Switched-off plates on the stage node.** Each trim unit had its top plate on the stage
  node and its bottom plate on the switched plate, so a plate that is switched off still
  loaded the node through the unit in series with the bottom plate and its wiring. The
  plates carried 16 to 66 fF, and 20 fF of that ran between plate3 and plate4 under the
  rows, so the residue grew at code 16 and the upper span fell to 33.6% at tt and 27.7% at
  ff_hot (commit e94d8f3). We turned every unit over. The bottom plates are on the stage
  output, joined by the metal2 tracks under the rows, and the top plates leave on metal4
  lanes over the columns, metal5 over the dummy ring, and metal4 lanes in the column gaps.
  The plates then carried 11 to 41 fF and the span rose to 38.6% at tt and 33.1% at ff_hot
  (delay_line_codes, extracted, commit 10391bc).
- **Via4 on the MIM contact.** A via4 drawn as a 0.8 um square was not written to GDS,
  because Magic cuts via4 only in an area of at least 1.18 um, and a via4 over the MIM top
  plate broke the contact into pieces that failed via3.1 + 2 * via3.4. The lane via now
  sits in the row gap below the first unit, on its own 1.18 um metal4 pad.
- **Unit size.** With 2 um units the node, its wiring, the devices and the bottom plates
  weighed about 20 units against the 31 of the bank at tt and 28 at ff_hot (delays of
  delay_line_codes, extracted, commit 10391bc), so a faster line would only have lost span. The units are now 3 um squares with no fixed capacitor,
  and the reference units have the same size, so the delay still follows a ratio of like
  units.
- **Starving current limited by the switch.** With 22 starving copies behind the 4 um
  switch the tail rose to 0.78 V, and the switch, not the copies, set the ramp
  (delay_line_codes, tt, extracted, commit 8cc68c2).
- **Phase b lost at ss_cold.** The non-overlap delay of phase_a to late_a took 0.5 ns and
  the larger count gate slowed clock_n, so phase_b rose to only 0.43 V, the b units never
  charged, and the reference ran on half its charge (scratch run on commit 9f8fdc2). The
  ph0 buffers, the phase gates and their delay inverters are now twice as large. With both
  phases pumping, 40 starving copies drove the node so hard that the input edge and the
  fixed path set the delay, and the span fell to 10% at tt (scratch run with 40 copies,
  not committed).
- **Reference switches too small for the 3 um units.** At ss_cold the units swung only
  between 1.04 and 1.48 V, 0.2 V short of vdd and 0.8 V above the diode drain, so the
  reference current was about a third of its design value and code 16 read 2.2 ns against
  1.31 ns at tt (scratch runs on commit 8455e7f). The charge devices are now 2.5 um and the
  dump devices 2 um, which brought ss_cold to 1.27 times tt at code 16.
- **Code 0 held by the fixed path.** Code 0 stayed near 0.78 ns at tt whatever the
  starving current, because the switch turn-on, both detectors, the reset of the second
  stage and the output drivers take most of it. With the full reference current, 12 copies
  gave 1.12 ns at code 16 and a span of 30.3% at tt (scratch run with 12 copies, not
  committed). Code 16 must sit near
  1.35 ns or more for a 40% span. Seven copies gave 44% at all three corners with code 16
  at 1.50 ns at tt (scratch runs on commit d79cd3d), and the stage now has eight. The
  sign-off run of commit 7a9a83d gave 42.6%, 41.4% and 43.3% at tt, ss_cold and ff_hot,
  with code 16 at 1.37 ns at tt, still 0.17 ns longer than the quantizer wants.
- **Filter precharge too low.** With five clamp copies the delay right after ready was
  14% long at tt and 13% at ss_cold, and still 2% to 2.5% long at 30 ns (delay_line_codes,
  extracted, commit 624246b), because the clamp sat below the new diode level. Seven copies
  made it worse (15.7% at tt) and three gave 3.6% at tt and 9.5% at ss_cold on the
  schematic (scratch runs). With three copies the extracted line reads 7.7%, 6.6% and 2.0%
  after ready and 1.2% or less at 30 ns (sign-off run of commit 7a9a83d).
- **Falling edge past the end of the run.** At ss_cold the falling edge at code 31 came
  about 3.3 ns after the input fell at 57.8 ns, later than the 61 ns run, so the measure
  found the previous edge. The run now lasts 63 ns, which leaves room for any delay that
  the bench accepts.
- **Stale layout after a Magic error.** The layout target kept the previous GDS when the
  script failed, so a broken script still passed `test -s`. The target is now removed
  before Magic runs.
- **Empty shared row.** With the starving copies moved out of the stage rows, one shared
  pair held only NMOS devices, and the empty PMOS row gave Magic a box out of bounds and a
  crash. A pair now leaves out a row with no devices.

## Quantizer on the extracted core

- **Start-up at ss_cold and +0.75 FS, first attempt.** With both drawn blocks extracted
  (eight starving copies, the comparator as signed off), startup read 68.9 ns at ss_cold
  and +0.75 FS against 60 ns, and 12.5 to 41.7 ns at every other corner and input
  (startup, three corners, extracted core, a scratch copy of commit 355112a with the delay
  line's layout key added, whose cells are those of 6ed7245).
  Two things add up. hold falls 20.5 ns after en at ss_cold, against 11.5 ns with the
  first comparator, because the faster comparator hangs twice the tail devices on nbias
  behind the same 49 kOhm reference, and the detector waits for 78 to 94% of the final
  current. Then the untrimmed cycle at code 16 runs near 76 MHz at ss_cold, so the first
  long period after the release of Ca takes about 48 ns to settle.
- **Start-up, second attempt.** We ran the comparator reference at 40 uA (two units,
  24.5 kOhm) to halve the charging time of nbias, and gave the delay line nine starving
  copies to bring ss_cold nearer 100 MHz at code 16. hold then fell 24.2 ns after en at
  ss_cold, later rather than earlier, because the 70 mV drop of the unchanged reference
  switch lowers the final current, and the detector's threshold near 94% at ss_cold then
  takes longer to reach. settle_ns read 145 ns at ss_cold and +0.75 FS and nan at ff_hot
  and -0.75 FS, where the cycle had not settled to four steady periods by 250 ns (startup,
  extracted core, commit eadb2f6). We went back to the signed-off sizes, and the startup
  row stands in signoff/pending. The next attempt should start the comparator's bias
  with a kick that ends when bias_ok rises, rather than lower the detector threshold.
- **ss_cold lands at code 0.** The extracted line is 1.37 ns at code 16 at tt and 1.78 ns
  at ss_cold, 30% slower, where the first schematic line was 11% slower. The search lands
  at code 15 at tt, 100.0 MHz, and at code 0 at ss_cold, 99.2 MHz (trim, extracted core,
  on the merge of the delay line at its commit ce8000f, whose cell differs from 6ed7245
  only in the start clamp, three copies against five). The row holds, but no code is left below
  ss_cold. Nine starving copies would move tt to about code 18 and ss_cold to about
  code 2, so the real fix is a line that moves less over the corners, which needs the
  reference's VGS term taken out again after the 3 um units.

- **Code margin, the fix.** We took the code-0 delay of the drawn line apart at ss_cold
  from the node waveforms of one edge (delay line alone, extracted netlist of 6ed7245,
  code 0, ss_cold and tt, scratch decks). The starved ramp was not what set it: eight or
  ten starving copies left code 0 within 1 ps at ss_cold. The edge waited instead for the
  detect load, which a NAND of minimum devices turns on only after the input edge, and at
  ss_cold it turned on after the ramp had crossed. The load NAND went to 1.26 um NMOS and
  0.84 um PMOS, the two drivers between the stages to twice their width, and, since the
  3 um units of the switched-capacitor reference reached only 1.60 V of 1.71 V at
  ss_cold, the charge switches to 4 um and the dump switches to 4 um. On the drawn,
  extracted line (licq_delay_line sign-off, before commit) code 0 fell from 0.78 to
  0.68 ns at tt and from 1.04 to 0.86 ns at ss_cold, and trim_span rose to 44.2, 44.1
  and 44.4 % at tt, ss_cold and ff_hot. From the frequency each corner needs, read off
  the trim runs of 6ed7245, the search should land near code 17 at tt, 4 at ss_cold and
  25 at ff_hot. The CI run of 95c88dd found codes 17, 4 and 24, and the crossings 10, 15
  and 14.
- **Start-up, third attempt.** The comparator's nbias carries the gates of 46 tail units,
  and xref_r's 20 uA needs about 19 ns to bring it to 0.85 V at ss_cold. A NAND of en and
  detect now turns on a long PMOS (0.5/0.5 um, about 40 uA) beside xref_r until the
  detector reads the current. On the comparator's schematic alone hold fell 5.9 ns after
  en at ss_cold against 11.8 ns without the kick, and nbias rose 10 mV over its settled
  level. In the quantizer the delay line's ready (11 ns at ss_cold) now sets when hold
  falls. A first try with two PMOS in series from vdd left the second one's well unjoined
  in the drawn cell (LVS), because the layout ties a PMOS ring through its source; the NAND
  keeps every PMOS source on vdd. With the kick and the redrawn line (startup, extracted
  core, before commit) hold fell 11.0, 10.1 and 9.6 ns after en at ss_cold, tt and ff_hot,
  and settle_ns read 32.4 to 55.4 ns at ss_cold and 17.3 to 47.8 ns at tt, but nan at
  ff_hot and +-0.75 FS. There the settled cycle is not the problem of the start: it slips
  by 10 to 11% of its period every few periods (13.0 to 13.2 ns against a median near
  14.6 ns), and the last slip leaves fewer than four periods before 250 ns. At zero input
  the same corner's periods stay within 3%. The redrawn line runs the untrimmed cycle at
  about 114 MHz at ff_hot, against 110 MHz before, which shortens the period at +-0.75 FS
  against the same slips. Seven starving copies (about 108 MHz at ff_hot) did not cure
  it: ff_hot settled only at 122 and 171 ns and ss_cold at -0.75 FS gave nan (same runs).
  We kept eight. The slips come from the loop itself, the shaped error of the 250 ps grid
  at a large input, so the next step belongs to the loop model, which can show how they
  scale with the input and the frequency.
- **Start-up with smooth phase edges.** With the phase sources of the CI time note below,
  and the circuit unchanged, the CI run of d7a20e8 read 16.5 ns at ff_hot and +0.75 FS,
  where the pulse phases gave nan, but 128.3 ns at ff_hot and -0.75 FS (nan with pulse
  phases) and nan at tt and +0.75 FS (47.8 ns with pulse phases). At +-0.75 FS every run shows the same picture: the
  period of the running cycle moves by 5 to 14% of its median from one period to the next
  (tt at +0.75 FS 16.0 to 19.5 ns, ss_cold at -0.75 FS 22.0 to 25.3 ns), and whether a run
  stays inside the 10% band for its last periods depends on edges a few ps apart. The
  definition's 10% band is about as wide as the loop's own period modulation there.
- **Start-up in the loop model.** The model, with the parameters that its bench fitted at
  ss_cold and ff_hot (model bench on the working tree of 04ac619, typical draw, code 16,
  as in the startup bench), shows the same modulation after it has settled. At ss_cold and
  +-0.75 FS the periods of pq run 22.75 to 25.0 ns about a median of 23.0 to 23.25 ns, up
  to 8.7% from it, and at ff_hot and +-0.75 FS 12.5 to 14.25 ns about 14.0 ns, up to 10.7%
  below it, with the comparator's noise estimate on. At zero input the spread is 4% at
  ss_cold and 2.9% at ff_hot, one grid slot. With the noise off, ff_hot at -0.75 FS runs
  at a steady 14.0 ns, and +0.75 FS still moves by 8.9%. The shaped error of the 250 ps
  grid, which the G path feeds back, moves the edges of the running cycle by several slots
  at a large input, so a band of 10% of the period is not a property of start-up there.
  This is the analysis behind keeping the startup row open with its best figures rather
  than trading the loop's shaping for it.

## Trim logic

- **A testbench that never ended.** A state left at X made a wait hang, and vvp ran for ten
  CPU minutes. We added a 40 us watchdog, which prints both figures and finishes.
- **False unknowns from $isunknown.** Icarus 13 returned 1 for fully known values of
  {code, done, error} and counted 5517 unknowns. We test `(^{...}) === 1'bx` instead.
- **The sim_args path of d_cosim.** ngspice lowers the case of the path. A missing lower-case
  file hangs the run, and a stale one is loaded silently. The trim bench first reached the
  .vvp through $ROOT, so a clone in a folder with capitals hung at every corner. The bench
  now gives a relative path from its run folder, which holds no capitals, and `make rtl`
  fails when the path, with $ROOT put in, holds capitals or does not reach the .vvp.
- **Verilator library name.** vlnggen takes the library name only from a .v argument, so with
  .sv sources it wrote a hidden file named `.so`. We rename it after the build.
- **Stall window measured from the wrong edge.** Measured from reset release, the no-start
  case read 62.1 clocks and failed its 64 to 70 window. We measure it from the rise of en
  (64.1 clocks).
- **A run folder at another depth.** The d_cosim path counts five folders up from the run
  folder, so a trim run under `signoff sim --out /tmp/...` found no .vvp. ngspice did not
  stop. It ran the whole 1.35 us with the code at 0 and done low, and the measure read
  nan, after 80 minutes under load. We run the trim bench only under build/signoff/, where
  `make rtl` checks the path. The code is 16 from reset, so the trim bench now stops at
  100 ns and writes no data when trim4 is low there. From /tmp the run failed 5 minutes
  after its start instead of 80.

## Trim logic flow

The trim logic goes through the stock ORFS flow on sky130hd (flow/trim_flow.sh), repaired
at ss_n40C_1v60 and ff_n40C_1v95 and timed again on the routed, extracted design with one
corner loaded a session. Failures below are from scratch runs of the working tree at the
slow corner unless named otherwise.

- **Decoded state into the code muxes (RV-12).** We mapped the RTL of 0e3f44c with Yosys
  and timed it in OpenSTA at ss_n40C_1v60 with a 5% derate and an ideal 2.5 ns clock, after
  OpenROAD's repair_design and repair_timing on the unplaced netlist. It missed by 1.00 ns
  (binary state flop, or2, o41a with a fanout of 8, a211o). A one-hot state and a
  registered stall override brought the same check to +0.02 ns (f7176b1).
- **Rise decode and a set flop.** The first routed run of f7176b1 missed setup by 0.40 ns,
  on the next state and Johnson counter through pq_rise and the 7-rise decode (and4b, or3,
  nor3b), and on the WAIT bit, a dfstp whose clock to Q is 1.45 to 1.50 ns there against
  0.83 to 0.89 ns for a dfrtp. Each rise is now judged a clock ahead, beside pq_rise, into
  tally and closing. The counter is no longer cleared after the wait, so the wait and
  every count end on the same decode. WAIT is the all-zero state and the LFSRs use XNOR
  feedback from a zero seed, so these registers reset to 0.
- **Register enables built by synthesis.** Written as transitions, the state got a
  register enable from the OR of every transition, and the next run missed by 0.44 ns. The
  next state is now one plain equation a bit.
- **Outputs held to 2 ns.** With a 0.5 ns output delay, code[4] missed by 0.29 ns from its
  set flop. The code, done and error change only at a decision, a whole limit cycle ahead
  of the next count, so the SDC holds them to the period alone.
- **Trial bit from a set flop.** The one-hot trial register reset to 10000, and its MSB
  left +0.03 ns into code[3]. trial is now decoded from a thermometer register of the bits
  already decided, which resets to 0.
- **Stall override behind a slow OR.** With the trial decode in front, the stalled
  register missed by 0.245 ns through an or3_4 of 0.97 ns (trim_flow, tt, signoff sim of
  the working tree). The stall match is now registered as the LFSR steps into its state,
  which keeps the error 64.1 and 66.0 clocks after pq stops in the testbench.
- **Threads cost CPU time.** With the flow's default of 8 threads the flow took 453 s of
  user time, and with one thread 250 to 276 s. About 160 s of that is pin access, run once
  in global and once in detailed routing (76 s alone on this design), which no setting
  of the flow skips.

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
  up to 253 ns at the slowest allowed limit cycle, so the run is 260 ns.
- **Several quantizers in one deck.** dc_transfer first held all five inputs in one deck.
  Every oscillator shortened the time step of all of them, and the run had not finished after
  30 CPU minutes at tt. Each input of dc_transfer and of convert now runs alone
  (benches/points.py), at about 150 s.
- **d_cosim slows the whole trim run.** ngspice reduces trtol to 1 for XSPICE devices, so the
  1.35 us trim run cost about 11 CPU minutes at tt. The run now stops 150 ns after done.
- **Start-up read from toggling under hold.** While hold is high the loop toggles near
  200 MHz on the residue across Ca, and settle_ns counted that as the limit cycle (1.4 to
  2 ns at tt and ff_hot). settle_ns now starts from the first rising edge of pq after hold
  falls from which every whole period is within 10% of the median of the last four, and
  reads nan if hold never falls.

## CI time

- **Analysis times under full load.** In the sign-off run of commit 3da0e1b all eight
  hardware threads were busy, and ngspice's analysis time per run came out 2 to 3 times the
  time of the same run alone: convert 88.7 minutes for 13 runs (2.4 minutes each alone),
  trim 71.8 minutes for 3 (about 12 alone), dc_transfer 44.9 for 15 (2.5 alone), startup
  22.6 for 9. The whole run took 33 minutes of wall time for the rows and 5 for the planted
  faults. We now run convert one input a run, stop the trim run after done and run the
  configurations side by side.
- **What the extraction costs.** Run alone, 120 ns of the startup deck at tt took 71 s of
  analysis on the schematic cells and 96 s with both blocks extracted, with the same count
  of time points (about 5,900); dropping every extracted capacitor under 0.1 fF changed
  nothing (scratch copies of the CI run of 6ed7245). The extraction costs about a third
  more a run; the rest of the slowing in CI is the load of eight runs at once. Neither
  KLU nor the gear method made a run faster. In that CI run dc_transfer ran its five
  inputs one after another inside one command, which reached the default 30-minute limit
  of a bench at its third input, so the command benches now carry minutes = 90.
- **Extracted core slows every quantizer run.** In the CI run of commit 6ed7245 a 250 ns
  startup run took 5 to 6 CPU minutes and a trim run over 26, under the load of the whole
  run, and the run had not ended 65 minutes after its start. We first put this down to
  the many small extracted capacitors; the measurement above shows that the extraction
  adds about a third a run and the load of the whole run the rest. convert's 10 mismatch
  samples and dc_transfer's five inputs a corner are the largest lines.
- **CI of the redrawn core.** The CI run of 95c88dd (fresh clone, empty HOME, 8 cores,
  `make crossings` beside it at low priority) took 76 minutes. Under that load convert took
  175.5 analysis minutes for its 26 runs, dc_transfer 115.8 for 15, trim 105.0 for 3 and
  startup 60.6 for 9, against 40, 35, 30 and 15 in the plan's table of minutes alone. With
  the load factor of about 2.9 measured above, convert is near 60 CPU minutes alone, one
  and a half times its line, and the rest within it or near it. The runs themselves are as
  short as the definitions allow, and the count of runs is set by the locked rows (three
  corners, three inputs, ten samples), so ci_time stays in signoff/pending.
- **Where the time of a run goes.** We profiled the first 40 ns of the startup deck at tt
  on the extracted core with `rusage all`. The circuit has 3446 equations and about 630
  MOSFETs (sampler 196, delay line 229 and comparator 104 of them extracted, the bench's
  cell buffers and flip-flop). It took 2130 time points and 4.5 Newton iterations a point,
  and 73% of the analysis went to loading the device matrix. ngspice already runs one
  thread a run under signoff, whose .spiceinit sets num_threads. The same run took 45.6 s
  beside one other run and 70.7 s beside four, so the slowing under load is shared memory
  and cache rather than threads. trtol=10 saved 6%, reltol=2e-3 11% (not taken, because
  it loosens every figure) and rshunt nothing.
- **Runs that stop when their window closes.** convert and dc_transfer now stop 1 ns after
  their window has closed instead of running to 200 and 300 ns (benches/point.sp). The
  window is unchanged: four whole cycles from the first rising edge of pq after 80 ns for
  convert, and for dc_transfer the whole cycles from that edge until they first span
  160 ns. A window that never closes still runs to the end and reads nan. At tt the
  convert run at -0.5 FS stopped at 140 ns, and function_tt (2.60 %FS) and the ten
  mismatch samples (2.01 to 6.43 %FS, worst sample 6) read exactly as in the CI run of
  95c88dd, which ran to 200 ns.

- **Phase sources without breakpoints.** In the 40 ns profile nine time points fell to each
  edge of the five phases. ngspice makes every corner of a pulse source a breakpoint and
  restarts its step at a tenth of the distance to the next one, and the five phases put an
  edge every 250 ps. The phases in benches/licq_bench.inc are now smooth edges of 100 ps
  (10 to 90%), the tanh of a sine crossing vdd/2 at the same instants, ahead of the same
  cell buffers. The 40 ns profile then took 858 time points, 4913 iterations and 26.3 s
  against 2130, 9652 and 54.7 s beside the same load. At tt convert read 2.24 %FS against
  2.60, and startup 33.4 and 17.3 ns at -0.3 FS and zero as before. At +0.3 FS (+0.75 FS)
  the cycle did not lock. Its periods wandered between 16.0 and 19.5 ns, where the run with
  pulse phases had locked at 17.50 ns (70 slots) from 120 ns, so settle_ns read nan there
  as well (scratch runs of the working tree).
- **CI with the stops and the smooth phases.** The CI run of d7a20e8 (fresh clone, empty
  HOME, 8 cores, nothing else running) took 34 minutes against 76 for 95c88dd, and 216.6
  analysis minutes under its load against 452: convert 58.2, dc_transfer 55.5, trim 54.4,
  startup 32.7, power 3.8 and the planted faults 4.7. Run alone afterwards, the convert run
  at tt and -0.5 FS took 106.8 s against 191.6 s in CI, and the startup run at tt and zero
  input 190.7 s against 223.7 s, so the load of the whole run costs 1.2 to 1.8 times.
  Nine startup runs alone then come to about 29 CPU minutes against the line of 15, under
  twice it. Scaled by the same factors, convert comes to 32 to 48 against 40 and trim to 30
  to 45 against 30. The trim runs were not timed alone.
- **CI on two cores.** A second fresh clone of d7a20e8 ran `.ci/run` under `taskset -c 0,1`,
  so signoff saw two cores. For its first hour `make trim-mismatch` ran on the other six.
  It passed with the same verdicts after 112.5 minutes (6750 s), against the limit of 120,
  with 222.6 analysis minutes: convert 65.0, dc_transfer 55.2, trim 45.5, startup 34.6.
  The model and flow benches of the plan (15 and 8 CPU minutes) are not built yet and would
  take it past 120 minutes, so ci_time stays open.
- **CI with the model and the flow.** The CI of 87c6afa (fresh clone, empty HOME, 8 cores)
  passed after 50 minutes (3000 s): 34 minutes for the sign-off runs and 14 for the planted
  faults, which run after them. The planted trim-bus fault reruns the model bench at the
  three corners, and that bench then ran its six block decks and the quantizer run one
  after another, about 8 minutes a corner. The bench now runs them three at a time, so a
  corner takes 3.4 minutes at tt alone with the same figures (0.127% agreement, 61.5 dB),
  and it gets a minutes setting like the other long benches. The CPU table counts 264.5
  analysis minutes for that run against 216.6 before, and it misses the model's
  delay-line, noise and AC runs (they printed no analysis time, which they now do), the
  model's own Python steps and the flow. At about that load two cores would need some
  140 minutes, over the limit of 120, so ci_time stays open.
- **The final CI of this round.** A fresh clone of 02ac519 ran `.ci/run` held to six cores
  (taskset 2-7), beside a second clone of the same commit held to the other two. It passed
  after 51 minutes (3054 s) with the same figures as 87c6afa: 43 minutes for the sign-off
  runs and 6 for the planted faults, against 14 before, now that the model bench runs
  three decks at a time. The CPU table, which now sees the model's block runs and the
  delay-line runs of the analog configuration, counts 303.0 analysis minutes. The clone on
  two cores passed with the same verdicts after 140.4 minutes (8422 s), over the limit of
  120, with 348.8 analysis minutes: on two cores the model bench's three decks at a time
  only share the same cores, and it was still running at 120 minutes. ci_time stays open.


## Datasheet

- **The trim code passes through other codes.** The five trim pins of the trim bench cross
  half supply up to 0.35 ns apart, so a change from 24 to 20 read 24, 16, 20 and one from
  16 to 8 read 16, 0, 8 (trim runs of the CI of fc0df44 at tt and ss_cold). A frequency at
  each code taken from every change of the code would have measured codes the search never
  held. `measure.code_frequencies` drops any code held for under 5 ns and joins what lies on
  either side.
- **A line plot over 60 kB.** The first DC transfer plot, 640 x 400 px from Agg, took 64.8 kB,
  because antialiased lines are written in full RGBA. `scripts/datasheet.py` now cuts each
  image down to a palette of 128 colours, and the three plots take 13 to 24 kB.


## Runs for the review findings

- **RG lost between analyses.** The ladder AC deck first read RG from the operating point
  and used it after `ac`, where every F and G came out empty. ngspice keeps a vector in the
  plot that made it, so the AC plot had no RG. We carry RG across in a shell variable.
- **A bracket too narrow for ss_cold.** The sampler sweep first bracketed the sampling
  instant of flop 0 at 150 ps either side of the ph0 edge at the sources, and flop 0 took
  the old level of p at both ends. Its data path (buf_4, two inverters, ten transmission
  gates on d) lags its clock path, so at ss_cold flop 0 takes p 188 ps (rising) and 223 ps
  (falling) ahead of that edge. The bracket is now 400 ps either side, and the run stops
  without data when it does not hold.
- **Loop variables lost between runs.** In the sweep's control loop a `let` after a `tran`
  made the vector in that run's plot, so the next run did not see it. Every loop vector is
  now made in the const plot before the first run.
- **A metastable flop moves pq off its grid (observation, sampler_sweep at ss_cold,
  schematic, commit 87c5b6d).** No run of the 1 ps sweep gave a runt. Near the instant,
  flop 0 is slow to resolve. Its delay from the ph0 edge grows from 485 ps 15 ps off the
  instant to 1.04 ns (rising p) and 1.22 ns (falling p) within 1 ps of it, 0.12 to 0.18 ns
  more each time the distance halves. The majority then waits for the flop, or for the next
  sample, so the pq edge falls between its two grid positions, up to 120 ps (rising) and
  167 ps (falling) from the nearer one. The two grid positions themselves lie 339 and
  368 ps apart at ss_cold, not 250 ps, because the delay to pq depends on which flip-flop
  completes the majority. The G ladders see both effects, and the model's G path, which
  takes one rising and one falling sampler delay, does not. We have not changed the sampler.


## Loop model

The model (`model/licq_model.py`) steps the loop on the sampler's 250 ps grid. The summing
amplifier is one pole, A(s) is Ra and Ca of each side, the four F ladders and the two DC
paths of G are state space from their fitted R and C, and every digital edge enters inside
its step through a table of step responses at 0.5 ps resolution. The comparator trips at
its measured rising and falling trip points and fires after a delay interpolated against
the input slope, the delay line adds Td(code) through codes 0, 16 and 31, and pq and pqb
follow the majority of the five latest samples after their own four fitted delays. The
comparator's input-referred noise from .noise moves each edge by the noise over the slope,
an estimate. The bench (`benches/loop_model.py`) fits all of it at its corner from block
runs and runs the whole quantizer once for the agreement.

- **A bench named like the package.** The first bench script, benches/model.py, shadowed
  the model package when Python put its own folder first on the path, so the import of
  model.fit failed. It is benches/loop_model.py.
- **wrdata names a complex vector twice.** The AC data of the ladders has a real and an
  imaginary column under the same name, so the first reader took the second name for a
  second vector. `fit.read_ac` pairs the columns and refuses a header that does not.
- **A servo across plots.** The first servo of the noise deck bisected the input with
  `op` in a control loop and kept its bounds with `let`. Each `op` opens a new plot, the
  bounds stayed in the old one, and the input railed at -10 mV with dec 0.96 V from its
  trip level. A DC sweep with `meas ... when v(xdut.dec)=v(xdut.trip)`, coarse and then
  in 2 uV steps, sets the input in one plot.
- **gmin stepping at every point.** With the whole extracted delay line on out, every
  point of the servo's DC sweep stepped gmin and the sweep ran for minutes. dec lies two
  inverters ahead of out, so 10 fF now stands for the line in that deck alone.
- **A figure read as an error.** The bench failed a run on any log line that began with
  "error", and delay_line_codes prints error_after_ready_pct. Only "error:" lines fail it.
- **Speed.** With five steps a slot and a queue of pending edges popped every step, 30
  draws of a 67,584-slot record took 132 s at tt. Edges are now booked into a ring by the
  step they fall in, and the loop takes one step a slot. The limit cycle of the typical
  draw read 97.806 MHz both ways with trial parameters, and the 30 draws took 40 s.
- **The planted fault of the model.** A resistor slip in the ladders (one G path sized
  as R3) moved the model's limit cycle by 5% and its SNDR by 1.4 dB. The model follows
  such a slip, because it fits every ladder from its own run, so neither sndr nor
  model_agreement fails. Losing the noise coupling altogether costs about 20 dB, which
  still leaves the SNDR near 40 dB, and no single sizing slip we tried in the model at tt
  (G path as R3, an F ladder's R3 as RG, Ra as Rf, C1 as C2) took it below 40 dB: 55.9 to
  64.1 dB against 65.5 dB, typical draw, with the fitted parameters changed by hand. The
  planted fault is therefore the trim bus reversed at the top level, which the block runs
  do not see and the transistor run does, so model_agreement fails.
