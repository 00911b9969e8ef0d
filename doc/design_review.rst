Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and
the plan, and later read again against the specification. Each finding below names the
failing case, its severity, the fix and the test or run that covers it. Results are those
of the runs named in the last column; a run that has not been made yet says so.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - DR-1
     - The conversion, power and trim runs could end before their measurement windows
       closed at the slowest allowed limit cycle (72 MHz times 1 - x\ :sup:`2`).
     - serious
     - Every run is sized for the slowest allowed cycle: convert 200 ns, dc_transfer
       300 ns, startup 250 ns, power 260 ns, trim 1.35 us. A window that does not close
       prints nan, so its figure fails.
     - ``tests/test_measure.py`` (unclosed windows); the function, inl, power and
       trimmed_frequency rows at ss_cold.
   * - DR-2
     - A resistor reference left the delay line 20% fast at ff_hot, beyond the reach of
       the trim.
     - serious
     - The starving current comes from a switched-capacitor reference on ph0, so the
       stage delay follows a MIM ratio and the clock period.
     - ``make delay-line-codes``: codes 0, 16 and 31 at tt, ss_cold and ff_hot.
   * - DR-3
     - With wc/wa = 100 the comparator saw a ramp too slow to resolve in its budget.
     - serious
     - wc/wa = 25 (Ra 40 kOhm, Ca 1 pF), a ramp near 10 mV/ns, comparator budget 0.45 ns.
     - ``make comparator-delay``: delay at the zero-input and +-0.75 FS slopes at the
       three corners.
   * - DR-4
     - The summing node capacitance made the amplifier too slow at 55 degrees.
     - serious
     - A 25 fF lead capacitor across each Rf.
     - phase_margin row at every corner (amp_loop bench).
   * - DR-5
     - At ff_hot the tracking error exceeded a 5% bound once the source drop, supply and
       A(s) leak were counted.
     - serious
     - x is taken from the pin voltages, and the function rows bound the error at 10%
       of full scale. Linearity is held by the INL row.
     - function, function_tt and function_mismatch rows.
   * - DR-6
     - The model ignored the sampler's cell delays, which shift the limit cycle by 3.6%
       at ss_cold.
     - serious
     - The sampler's rising and falling output delays are measured at each corner for
       the model's G path.
     - ``make sampler-delay`` at the three corners; the model bench fits the four delays
       of pq and pqb at each corner, and model_agreement is met within 0.11, 0.95 and
       0.45% at tt, ss_cold and ff_hot (model bench, commit 04ac619).
   * - DR-7
     - A damping of exactly 1 is a double pole, which an RC ladder cannot make.
     - moderate
     - Two real poles at damping 1.1, natural frequency sqrt(0.8)/T. F keeps its double
       zero at DC and G = 1 - F is built from the same ladder.
     - ``model/ladder_design.py`` prints the poles of the chosen R and C. ``make ladder-ac``
       (below): F + G = 1 within 1 ppm at tt, ss_cold and ff_hot, damping 1.10. Met.
   * - DR-8
     - A metastable flip-flop passes through the majority, and pq meets the capture flop
       inside its setup window.
     - moderate
     - Two-flop synchroniser on pq in the trim logic.
     - trim_bench row; ``make sampler-sweep`` (below): no runt on pq at ss_cold, but a
       metastable flip-flop moves the pq edge up to 167 ps off its grid.
   * - DR-9
     - The Ca short was released while the biases were still rising, delaying the first
       edge at +0.75 FS.
     - moderate
     - hold stays high until the comparator's bias and the delay line's ready are up.
     - startup row at every corner and at +-0.75 FS, with bias_ns printed.
   * - DR-10
     - en pulsed low during a count gave a wrong code with done set.
     - moderate
     - en is synchronised and resets the search.
     - trim_bench row (Icarus); ``make trim-en-pulse`` (below): the search restarts and
       ends at code 17, 99.75 MHz, done high, error low. Met.
   * - DR-11
     - Clearing a bit above a count of 65 kept a code at 97 MHz.
     - moderate
     - The bit is cleared when the count exceeds 64.
     - trim_bench row at boundary periods; trimmed_frequency row.
   * - DR-12
     - A binary counter does not close timing at 400 MHz in the slow corner.
     - moderate
     - 7-bit LFSR and a registered compare.
     - trim_setup_slack row: 0.064 ns at ss_n40C_1v60 with a 5% derate, routed and
       extracted (trim_flow, commit fdda0c1 of the RTL). Met.
   * - DR-13
     - The noise budget left out Ra and underrated the comparator jitter.
     - moderate
     - Jitter from .noise against the 10 mV/ns ramp, as an estimate.
     - sndr row: the comparator's noise at its trip point reads 210, 133 and 272 uV rms at
       tt, ss_cold and ff_hot, 21, 13 and 27 ps at 10 mV/ns, and the worst of 30 draws is
       61.5, 57.0 and 60.0 dB (model bench, commit 04ac619). Met.
   * - DR-14
     - The in-band NTF is the floor 1/(1 + L), not s\ :sup:`2`.
     - moderate
     - The SNDR estimate is restated from the actual NTF.
     - The model bench prints its NTF: -29.1 dB at 0.5 MHz and -29.8 dB at 2 MHz at tt;
       sndr row met at every corner (model bench, commit 04ac619).
   * - DR-15
     - The CI time was undercounted.
     - moderate
     - Cost table corrected, and .ci/run prints each bench's CPU time.
     - CPU times printed by ``.ci/run``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - SR-1
     - pq moves on a 250 ps grid, so over four cycles at zero input one slot is 1.25% of
       full scale, and a fixed start phase repeats a lucky or unlucky INL reading.
     - serious
     - dc_transfer averages m over the whole cycles from the first rising edge of pq after
       80 ns until they first span 160 ns, in a run of at most 300 ns for each input, which
       stops there. One slot is then under 0.35% of full scale, and the five inputs start
       at unrelated phases of their own runs.
     - ``tests/test_measure.py`` (window span); inl row.
   * - SR-2
     - hold came from the comparator alone, which has no word of the delay line's bias,
       so Ca could be released before the delay line runs.
     - serious
     - licq_delay_line has a ready output taken from its own settled bias, and
       licq_comparator a ready input. hold falls only when both biases are up.
     - ``make comparator-delay`` (hold_ns), ``make delay-line-codes`` (ready_ns) and the
       startup row.

Runs for the serious findings
-----------------------------

Block runs are ``signoff sim signoff/licq.toml BENCH --corner tt,ss_cold,ff_hot`` on the
schematics of commit 3da0e1b (``make comparator-delay``, ``make delay-line-codes``,
``make sampler-delay``). The quantizer rows come from the sign-off run listed in the README.

.. list-table::
   :header-rows: 1
   :widths: 8 52 20 20

   * - ID
     - Run and figure
     - Result
     - Status
   * - DR-1
     - Unit tests of the measurement code with windows that do not close (26 tests pass).
       Rows at ss_cold in the sign-off run: function 1.80 %FS, inl 0.50 %FS,
       trimmed_frequency 100.0 MHz, startup 12.4 ns. Power runs at tt alone.
     - every window closed at ss_cold
     - met
   * - DR-2
     - Delay line at codes 0, 16, 31 (ns): tt 0.85, 1.24, 1.61; ss_cold 0.96, 1.38, 1.78;
       ff_hot 0.80, 1.18, 1.54. Code 16 against tt: +11% at ss_cold, -5% at ff_hot.
     - within the +27% and -18% reach
     - met
   * - DR-3
     - Comparator delay at 10 mV/ns (ns): tt 0.43, ss_cold 0.55, ff_hot 0.34. At
       2.5 mV/ns: 0.52, 0.82, 0.38. At 17.5 mV/ns: 0.40, 0.49, 0.32. Loaded by an inv_2,
       not yet by the delay line.
     - +28% and -21% against tt at 10 mV/ns, inside +-30%
     - met at 10 mV/ns; the slow slope at ss_cold is +57%
   * - DR-4
     - phase_margin with the 25 fF lead capacitor, sign-off run: 114.8, 111.8, 117.8 deg at
       tt, ss_cold, ff_hot. cm_phase_margin: 63.3, 80.4, 60.7 deg.
     - at least 55 deg
     - met
   * - DR-5
     - function rows with x from the pin voltages (x = 0.476 at +0.5 FS behind 500 Ohm),
       sign-off run: 1.46, 1.80, 4.05 %FS at tt, ss_cold, ff_hot, and at most 4.71 %FS over
       10 mismatch samples.
     - at most 10 %FS
     - met
   * - DR-6
     - Sampler, sampling edge to pq (ns, rising and falling): tt 0.51, 0.58; ss_cold 0.84,
       0.87; ff_hot 0.41, 0.47.
     - above the plan's 0.35 ns at tt
     - recorded for the model; speed open

Review of the first circuit
---------------------------

The first circuit was read netlist by netlist and run again from a fresh clone. RV-1 to
RV-11 and RV-15 came from those runs and files, RV-12 to RV-14 concern the model and the
flow. Each repair below names the test or run that covers it and its result.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 22 12

   * - ID
     - Failing case
     - Repair
     - Test or run and result
     - Status
   * - RV-1
     - settle_ns counted the toggling under hold as the limit cycle.
     - settle_ns runs from en to the first rising edge of pq after hold falls from which
       every whole period to 250 ns is within 10% of the median of the last four; nan if
       hold never falls or fewer than four periods follow.
     - ``tests/test_measure.py``: fast toggling under hold then a settling record (48 ns
       expected and read), hold that never falls (nan), a stopped cycle and too few
       settled periods (both refused). startup row, extracted core: on 6ed7245 ss_cold
       at +0.75 FS read 68.9 ns against 60 ns. With the comparator's start kick hold falls
       11.0 ns after en at ss_cold. With smooth phase edges in the benches (CI run of
       d7a20e8) seven points read 16.5 to 55.6 ns, but at +-0.75 FS the running cycle's
       period moves by up to 10 to 14% of its median, so tt at +0.75 FS reads nan and
       ff_hot at -0.75 FS 128.3 ns. With pulse phases (CI run of 95c88dd) ff_hot read nan
       at both -0.75 and +0.75 FS and tt was met. Three attempts in doc/design_notes.md.
     - measurement done; row missed at two points, in signoff/pending
   * - RV-2
     - The search ended at code 31 at ff_hot and 4 at ss_cold, and the line spanned only
       -31% and +30% about code 16.
     - The trim units are 3 um MIMs turned over (bottom plate on the stage node, top plate
       on the switch), with no fixed unit and eight starving copies, and the line is
       centred on its own extraction. delay_line_codes prints trim_span_pct and refuses a
       delay it cannot read.
     - On 6ed7245 the search landed at code 0 at ss_cold. The detect load, the drivers
       between the stages and the reference switches were then sized up (doc/design_notes.md,
       "Code margin, the fix"). trim_span on the extracted line 44.2, 44.1 and 44.4% at tt,
       ss_cold and ff_hot, 37.0% at ss, 1.71 V, -40 C with res and cap low; the search lands
       at code 17 at tt, 4 at ss_cold and 24 at ff_hot on the extracted core, 99.8, 98.8
       and 100.0 MHz (CI run of d7a20e8), and at codes 3 and 4 over ten mismatch samples at
       ss_cold (``make trim-mismatch``, below).
     - met at the three corners, the crossings and the mismatch samples, with no code to
       spare at ss_cold with mismatch
   * - RV-3
     - The comparator bench loaded out with an inv_2.
     - comparator_delay loads out with licq_delay_line_stage itself and a copy of the
       load_a gate pair at its own sizes.
     - comparator_delay, schematic, tt: 0.434 ns with the inv_2, 0.481 ns with the stage
       (commit 23f6686 of the comparator work).
     - done
   * - RV-4
     - CI took 34 to 40 minutes before the layouts were added.
     - convert runs one input a run, the trim run stops 150 ns after done and has its own
       90-minute setting, block benches with no row stay out of CI (signoff runs no bench
       that no row uses), the configurations run side by side, and ``.ci/run`` prints the
       wall time and the CPU minutes of each line of the plan.
     - ``bash .ci/run`` of 95c88dd from a fresh clone on this 8-core machine took 76 minutes
       of wall time and 452 analysis minutes under load. convert and dc_transfer now stop
       once their window closes, and the phase sources have no breakpoints
       (doc/design_notes.md, "CI time"). ``bash .ci/run`` of d7a20e8 from a fresh clone,
       with nothing else running: 34 minutes (2056 s). The CPU table (analysis minutes
       under that load, against the plan's minutes alone): convert 58.2 for 26 runs (40),
       dc_transfer 55.5 for 15 (35), trim 54.4 for 3 (30), startup 32.7 for 9 (15), power
       3.8 (2), planted faults 4.7 (15), block benches and analog configurations 7.2 (15),
       amp_loop 0.1 (1), 216.6 in all (176). Alone, the convert run at tt and -0.5 FS took
       106.8 s against 191.6 s in the CI run, and the startup run at tt and zero input
       190.7 s against 223.7 s. The same commit held to two cores with taskset: 112.5
       minutes (6750 s) and 222.6 analysis minutes. With the model bench, its planted
       fault and the flow, ``bash .ci/run`` of 87c6afa took 50 minutes (3000 s) on 8 cores,
       and of 02ac519, whose model bench runs three decks at a time, 51 minutes (3054 s)
       held to six cores, with 303.0 analysis minutes counted, and 140.4 minutes (8422 s)
       held to two.
     - missed: 51 minutes against the aim of 30, and 140.4 on two cores against 120 (see
       signoff/pending)
   * - RV-5
     - This document did not render.
     - The two result rows pasted into the first table were dropped there; they stand in
       the results table.
     - ``tests/test_docs.py`` renders it with docutils and fails on any warning (it failed
       before the repair).
     - done
   * - RV-6
     - delay_line_codes redrew the F ladder with other sizes.
     - The bench instantiates licq_ladders_f for both F ladders.
     - delay_line_codes at the three corners, trim_span row.
     - done
   * - RV-7
     - The gain of LICQ follows vdd through the pq swing.
     - Stated in doc/datasheet.md (gain and supply).
     - dc_transfer slopes 0.975, 1.022 and 0.926 at tt, ss_cold and ff_hot (CI of fc0df44,
       extracted core), within half a percent of 1.8 V over vdd.
     - done
   * - RV-8
     - The revised budget still came to about 41 minutes of wall time.
     - As RV-4; the trim run is the one run over 8 CPU minutes alone, with an explicit
       minutes setting.
     - As RV-4.
     - missed; CI time in signoff/pending
   * - RV-9
     - The drawn core's wiring was expected to cost about 3 codes at ss_cold and dilute the
       span.
     - The comparator was drawn twice and its late stages sped up, and the delay line was
       drawn, extracted and re-centred on its extracted loads rather than on estimates.
     - The extracted comparator is 0.51, 0.66 and 0.44 ns at tt, ss_cold and ff_hot, against
       0.43, 0.55 and 0.34 ns for the first schematic; the extracted line spans over 44% at
       every corner, and the search lands at codes 17, 4 and 24 (CI run of 95c88dd).
     - done
   * - RV-10
     - Coupling from the rail-to-rail side onto an input is hysteresis.
     - The inputs are shielded with vss metal up to the pair's gates, out and dec leave on
       the far side, the row bounds the magnitude, and the bench prints the extracted
       coupling from out, dec, fin_p and fin_n onto cmpp and cmpn (``licq/coupling.py``,
       with its tests).
     - hysteresis on the extracted comparator 0.37, 0.67 and 0.28 mV at tt, ss_cold and
       ff_hot; coupling from out, dec, fin_p and fin_n onto cmpp and cmpn 0 fF at every
       corner (CI runs of 6ed7245 and, with the start kick, 95c88dd).
     - met
   * - RV-11
     - ngspice lowers the case of the d_cosim path, so a clone in a folder with capitals
       hung.
     - The trim bench reaches the .vvp by a lower-case path relative to its run folder,
       and ``make rtl`` fails if the path, with $ROOT put in, holds capitals or does not
       reach the .vvp.
     - The trim bench at tt from a clone under /tmp/CapTest/Licq: search_us 0.973,
       freq_mhz 99.80, final code 21, no error (schematic, commit 4caa8d9).
       ``make rtl`` in the same clone fails with the $ROOT path.
     - done
   * - RV-12
     - The trim logic's decode and stall override may not close at ss_n40C_1v60.
     - One-hot state tested on single registers, rises of pq judged a clock ahead, the next
       state as plain logic, the stall match and override registered, and no register of
       the search resetting to 1. Checked with Yosys and OpenSTA at ss_n40C_1v60 before the
       flow: -1.00 ns before, +0.02 ns after.
     - trim_setup_slack 0.064 ns at ss_n40C_1v60, trim_hold_slack 0.129 ns at ff_n40C_1v95,
       trim_route 0 (trim_flow, routed and extracted, RTL of fdda0c1); the transistor trim
       run at tt on the same RTL lands at code 17, 99.77 MHz, 1.018 us, as before.
     - done
   * - RV-13
     - .noise off the trip point reads a collapsed gain.
     - The model bench sweeps the input in 200 uV and then 2 uV steps, sets it where dec
       meets the level of the shorted copy of its inverter, and fails unless dec sits within
       0.2 V of that level.
     - model bench: dec within 0.3 mV of its trip level at every corner, gain to dec 884,
       2142 and 406 at tt, ss_cold and ff_hot (commit 04ac619).
     - done
   * - RV-14
     - A free fit of the F ladder is not unique.
     - Each of the four ladders is fitted as one R scale and one C scale on the drawn
       values, from its simulated admittance, starting from two points that must agree
       within 0.1%.
     - model bench: scales 1.004 and 0.997 at tt with an rms misfit of 0.02%, the same
       from both starts at every corner (commit 04ac619); ``tests/test_model_fit.py``
       recovers known scales and a doubled capacitor.
     - done
   * - RV-15
     - The sampler's rising and falling output delays differ, which the G ladders see and
       the bitstream does not.
     - sampler_delay prints the rising and falling delays of pq and pqb and their mean
       skew as G sees it. The last MAJ3 gate, which drives the output NOR, has 1.26 um and
       3.36 um devices.
     - sampler_delay, schematic: G skew -69.7 ps at tt before; after, -5.1 ps at tt,
       +26.6 ps at ss_cold, -5.1 ps at ff_hot, pq 0.52 and 0.52 ns at tt, sampler power
       0.42 mW at tt unchanged.
     - done
   * - RV-16
     - The datasheet omitted en low at power-up, ready's dependence on the phase of en, the
       held code's supply and temperature range, and the distortion the model leaves out.
     - Stated in the datasheet and README.
     - None, documents only.
     - done

Crossings
---------

``make crossings`` ran each block's shortest bench and the trim bench once at the crossings
of the specification's ranges, on the extracted core of commit 95c88dd
(``benches/crossings.toml``, whose time-outs were then tripled, in the working tree of that
commit, beside its CI run at low priority). The slow and cold crossing is the ss_cold corner itself. An earlier round on
6ed7245 found the drawn line at 32.4% span at ss, 1.71 V, -40 C with res and cap low; the
redrawn line is kept at that crossing as a fourth corner of the locked trim_span row in
``signoff/licq_delay_line.toml``.

.. list-table::
   :header-rows: 1
   :widths: 22 20 38 20

   * - Crossing
     - Block bench
     - Figures
     - Result
   * - ss, 1.71 V, -40 C, res and cap low
     - amp_loop
     - phase margin 109.2 deg, common-mode 90.6 deg
     - works, rows met
   * - ss, 1.71 V, -40 C, res and cap low
     - comparator_delay
     - delay 0.64 ns, hysteresis 0.71 mV, hold falls 9.7 ns after en
     - works, row met
   * - ss, 1.71 V, -40 C, res and cap low
     - delay_line_codes
     - 0.86, 1.41, 1.93 ns at codes 0, 16, 31; ready 11.0 ns
     - trim_span 36.5%, met (32.4% on 6ed7245)
   * - ss, 1.71 V, -40 C, res and cap low
     - sampler_delay
     - pq 0.88 ns rising, 0.86 ns falling, G skew +24 ps
     - works
   * - ss, 1.71 V, -40 C, res and cap low
     - trim
     - code 10, 100.0 MHz, search 1.02 us, untrimmed 91.4 MHz at code 16
     - met, code 10 is 10 codes from the lower end
   * - ff, 1.71 V, 85 C
     - amp_loop
     - phase margin 118.5 deg, common-mode 65.1 deg
     - works, rows met
   * - ff, 1.71 V, 85 C
     - comparator_delay
     - delay 0.51 ns, hysteresis 0.34 mV, hold falls 7.2 ns after en
     - works, row met
   * - ff, 1.71 V, 85 C
     - delay_line_codes
     - 0.66, 1.30, 1.90 ns at codes 0, 16, 31; ready 10.0 ns
     - trim_span 46.1%, met
   * - ff, 1.71 V, 85 C
     - sampler_delay
     - pq 0.49 ns rising, 0.50 ns falling, G skew +1 ps
     - works
   * - ff, 1.71 V, 85 C
     - trim
     - code 15, 100.0 MHz, search 0.96 us, untrimmed 97.9 MHz at code 16
     - met, code 15
   * - ff, 1.89 V, 85 C, res and cap high
     - amp_loop
     - phase margin 119.6 deg, common-mode 59.0 deg
     - works, rows met
   * - ff, 1.89 V, 85 C, res and cap high
     - comparator_delay
     - delay 0.49 ns, hysteresis 0.30 mV, hold falls 6.1 ns after en
     - works, row met
   * - ff, 1.89 V, 85 C, res and cap high
     - delay_line_codes
     - 0.59, 1.28, 1.94 ns at codes 0, 16, 31; ready 9.7 ns
     - trim_span 51.0%, met
   * - ff, 1.89 V, 85 C, res and cap high
     - sampler_delay
     - pq 0.42 ns rising, 0.43 ns falling, G skew -6 ps
     - works
   * - ff, 1.89 V, 85 C, res and cap high
     - trim
     - code 14, 100.2 MHz, search 0.97 us, untrimmed 97.3 MHz at code 16
     - met, code 14

The ss_cold trim run in the same round landed at code 4, 100.0 MHz, as in the CI run. Every
trim code at the corners and crossings lies between 4 and 24, so at least 4 codes from
either end.

Trim codes over mismatch
------------------------

``make trim-mismatch`` runs the trim bench on the extracted core at ss_cold, where the code
lies nearest an end, for ten fixed-seed mismatch samples (``benches/trim_mismatch.toml``,
row trim_code_margin, codes 3 to 28). It was run once on the benches of commit cbba9f2,
with pulse phase sources, and once on commit d7a20e8, with the smooth phase edges that CI
now uses.

.. list-table::
   :header-rows: 1
   :widths: 20 14 14 14 38

   * - Run
     - Final code
     - Frequency
     - Search
     - Result
   * - ss_cold, no mismatch, cbba9f2
     - 4
     - 100.0 MHz
     - 1.083 us
     - met
   * - ss_cold, samples 1 to 10, cbba9f2
     - 3 (eight samples), 4 (sample 5), 5 (sample 9)
     - 98.8 to 103.1 MHz
     - 1.065 to 1.088 us
     - met, with no code to spare
   * - ss_cold, no mismatch, d7a20e8
     - 4
     - 98.8 MHz
     - 1.090 us
     - met
   * - ss_cold, samples 1 to 10, d7a20e8
     - 3 (eight samples), 4 (samples 7 and 9)
     - 99.1 to 101.7 MHz
     - 1.070 to 1.095 us
     - met, with no code to spare: eight samples land exactly 3 codes from the end

Runs for the review findings
----------------------------

Three runs answer the findings DR-7, DR-8 and DR-10. Each is a make target that runs one
bench of ``benches/review_runs.toml`` through ``signoff sim``, once, outside CI.

- ``make ladder-ac`` drives one copy of licq_ladders on p and pb and another on pq and pqb,
  each port through 300 Ohm, with the summing nodes held at vdd/2. F and G are the
  summing-node currents per volt at the port times RG, the DC path of the same side read
  from the operating point. G is driven with pqb opposite to pq.
- ``make sampler-sweep`` finds the sampling instants of flop 0 at the ph0 rising edge for a
  rising and a falling p by bisection, then moves both edges of p across them in 31 steps
  of 1 ps. A runt is a pq pulse that leaves a rail region (within 10% of vdd of a rail) and
  returns to it without reaching the other, or a full-swing pulse shorter than one 250 ps
  slot between its crossings of vdd/2.
- ``make trim-en-pulse`` is the trim bench with en low from 330 to 410 ns, inside the
  count of the second search step. Its figures are those of the search after the second
  rise of en.

.. list-table::
   :header-rows: 1
   :widths: 14 10 22 54

   * - Run
     - Corner
     - Command and commit
     - Result
   * - DR-7, ladder AC, schematic
     - tt
     - ``make ladder-ac``, 87c5b6d
     - RG 44.93 kOhm. Largest abs(F + G - 1) from 100 kHz to 1 GHz 0.32 ppm, its phase under
       1e-13 deg, alike on both sides. F rises 39.9 dB from 100 kHz to 1 MHz (double zero),
       crosses 90 deg at 14.22 MHz with damping 1.099, and is 0.773 at 100 MHz, where G is
       0.353. Met.
   * - DR-7, ladder AC, schematic
     - ss_cold
     - ``make ladder-ac``, 87c5b6d
     - RG 48.09 kOhm, abs(F + G - 1) at most 0.91 ppm, natural frequency 11.74 MHz, damping
       1.099, F 0.780 and G 0.315 at 100 MHz. Met.
   * - DR-7, ladder AC, schematic
     - ff_hot
     - ``make ladder-ac``, 87c5b6d
     - RG 40.95 kOhm, abs(F + G - 1) at most 0.76 ppm, natural frequency 17.79 MHz, damping
       1.098, F 0.762 and G 0.409 at 100 MHz. Met.
   * - DR-8, sampler sweep, schematic
     - ss_cold
     - ``make sampler-sweep``, 87c5b6d
     - Flop 0 takes p 188 ps (rising) and 223 ps (falling) ahead of the ph0 edge at the
       sources. No runt in 31 runs. The flop's delay from the ph0 edge grows from 485 ps
       15 ps off the instant to 1.04 ns (rising p) and 1.22 ns (falling p) within 1 ps. The
       majority then waits for it, so the pq edge lands between its two grid positions,
       up to 120 ps (rising) and 167 ps (falling) from the nearer one. The grid positions
       themselves lie 339 and 368 ps apart, not 250 ps. No runt; the off-grid pq edges are
       recorded in doc/design_notes.md.
   * - DR-10, trim with en pulsed, extracted core
     - tt
     - ``make trim-en-pulse``, cfadfc8
     - en fell 69.7 ns after the code became 24, about 49 ns into the count. The code
       returned to 16 during the pulse and done stayed low. After en rose the search ended
       at code 17, 99.75 MHz, 1.025 us after en, done high, error low (the trim bench in
       the CI run of d7a20e8: code 17, 99.8 MHz). Met. 26 CPU minutes.
