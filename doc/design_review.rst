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
     - ``make sampler-delay`` at the three corners; model_agreement row once the model
       exists.
   * - DR-7
     - A damping of exactly 1 is a double pole, which an RC ladder cannot make.
     - moderate
     - Two real poles at damping 1.1, natural frequency sqrt(0.8)/T. F keeps its double
       zero at DC and G = 1 - F is built from the same ladder.
     - ``model/ladder_design.py`` prints the poles of the chosen R and C. The AC run of
       F + G = 1 is not made yet.
   * - DR-8
     - A metastable flip-flop passes through the majority, and pq meets the capture flop
       inside its setup window.
     - moderate
     - Two-flop synchroniser on pq in the trim logic.
     - trim_bench row; the 1 ps sweep of p across a sampling instant is not made yet.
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
     - trim_bench row (Icarus); the transistor run with en pulsed is not made yet.
   * - DR-11
     - Clearing a bit above a count of 65 kept a code at 97 MHz.
     - moderate
     - The bit is cleared when the count exceeds 64.
     - trim_bench row at boundary periods; trimmed_frequency row.
   * - DR-12
     - A binary counter does not close timing at 400 MHz in the slow corner.
     - moderate
     - 7-bit LFSR and a registered compare.
     - trim_setup_slack row, not built yet.
   * - DR-13
     - The noise budget left out Ra and underrated the comparator jitter.
     - moderate
     - Jitter from .noise against the 10 mV/ns ramp, as an estimate.
     - sndr row, not built yet.
   * - DR-14
     - The in-band NTF is the floor 1/(1 + L), not s\ :sup:`2`.
     - moderate
     - The SNDR estimate is restated from the actual NTF.
     - sndr row and the model's NTF, not built yet.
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
     - dc_transfer averages m over every whole cycle from 80 ns, at least 160 ns of them,
       in a 300 ns run for each input. One slot is then under 0.35% of full scale, and the
       five inputs start at unrelated phases of their own runs.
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
