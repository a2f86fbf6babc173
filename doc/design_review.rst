Design review
=============

The Cultrim plan was reviewed before design work by readers who had no part in
it and saw only the specification and the plan. They worked concrete cases by
hand and reported faults they could show. A second reading of the plan added
three more cases (R1 to R3). This table keeps each case, how severe it is, the
fix or the reason for none, and the test or run that covers it now. A case
marked open is also a row of ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - Rneg of 3 Rm cannot be reached when each Colpitts device sits on its own
       sink: at the trimmed code the core has compressed to the loss, and a
       device on its own sink gives gm/Gm(A) of only 1.6 to 2.3 at 400 mV.
     - serious
     - Every core current comes from one TAIL, and the amplitude is limited by
       the pair of boost output devices. A large C1/C2 puts the trim point
       well up the tail range, where the small-signal Rneg is 4.12 Rm at tt,
       4.94 at ss_cold and 3.30 at ff_hot, and at least 3.06 at the supply
       and temperature ends of each process (all four blocks extracted,
       README results). The drawn core needed a smaller C2 to keep that
       margin (design notes, Core layout). The ff_hot figure is under the
       3.5 Rm targeted before drawing (open item ``rneg_margin``).
     - ``trim`` bench prints gm/Gm(A) at 280, 400 and 520 mV and
       ``rneg_ratio`` at the trimmed code at every corner, and
       ``rneg_end_ratio`` at the four ends (own row ``rneg_ends``).
   * - 2
     - A boost output device with its own bias expands, so CODE no longer sets
       the amplitude.
     - serious
     - Both boost cells sit on the DAC's TAIL.
     - ``df`` bench prints the log slope of Gm(A) at 400 mV, held to -0.7 or
       steeper at every corner by the own row ``boost_compression``.
   * - 3
     - Code 0 is dead or near its start threshold, so the first step is the
       whole amplitude.
     - serious
     - The DAC has a base of 9 units that is always on, and the range is 9 to
       24 units of 90 uA. Code 0 has an Rneg ratio of 1.56 at tt (117 mV),
       1.73 at ss_cold (111 mV) and 1.70 at ff_hot (172 mV), and the largest
       step is 46.7 mV at ff_hot (all four blocks extracted, steps bench of
       the README's run).
     - ``steps`` bench prints the AC Rneg ratio of every code and the largest
       step, at every corner.
   * - 4
     - A 300-cycle run measures its own preset, since the envelope relaxes
       with about 170 ns.
     - serious
     - Amplitude and reading are the asymptotes of an exponential fitted to the
       envelope. A run whose asymptote is more than 2% from its last 20 cycles,
       or whose fit is undecided, is repeated once, preset there.
     - ``tests/test_envelope.tcl`` (presets 30% low and high agree within 2%).
       ``make long`` at tt: the 300-cycle asymptote at code 8 lies 0.11% from
       the last 20 of 3000 cycles (schematic, about 10.7 uA into IREF,
       README). Not run at the other corners.
   * - 5
     - Two followers into one hold read the single-ended peak, half the
       amplitude.
     - serious
     - The reading is 2 (ATR - ATD) in the trim procedure and every bench.
       The followers are PMOS, so the hold node falls below the replica.
     - ``tests/test_trim.py`` (pins at half the amplitude); ``det`` bench.
   * - 6
     - Followers with their bulk on VSS read 12 to 27% low, which no replica
       cures.
     - serious
     - PMOS followers, each in its own n-well tied to its source, with a
       replica at a higher current density.
     - ``det`` bench at every corner at 280, 400 and 520 mV, and under
       mismatch.
   * - 7
     - The trim passes a dead resonator, because the search climbs to code 15
       and exits 0.
     - serious
     - The procedure fails on a target not bracketed within half a step and on
       a code-15 reading within 20 mV of the quiet reading.
     - ``tests/test_trim.py`` (flat and too-low curves must fail);
       ``make dead-trim`` runs the trim bench with Rm raised twentyfold and
       requires it to fail.
   * - 8
     - CI time has no margin.
     - moderate
     - One search in each trim run, with the supply and temperature points in
       the same run; the long benches load the buffer with the divider's
       input stage only.
     - The README lists each bench's time and the whole run's time.
   * - 9
     - The headroom budget leaves out SP's DC drop while oscillating.
     - moderate
     - The drop is in the budget.
     - ``top`` bench prints the pair's least drain-source voltage at every
       corner.
   * - R1
     - The bond wires and the core's capacitance form a mode near 8 GHz that
       could start before the resonator, hidden by preset runs.
     - serious
     - No fix needed so far: the core's Rneg falls above the carrier.
     - ``kick`` bench: the macro at code 15 starts from a 10 fC kick with no
       preset. The slowest mode at 20 to 40 ns must be the resonator's
       (own row ``kick_mode``, 2.3 to 2.5 GHz, every corner).
   * - R2
     - The Darlington driver cannot give the 0.85 coupling from XP - XN to the
       pair that the Rneg margin rests on.
     - serious
     - Confirmed. The AC transfer is 0.29 at tt (ideal-tail development run of
       the schematic, design notes), because Ma drives Cb and Mb's gate through
       its 1/gm. Stronger drivers raised it to 0.53 but
       lowered the Rneg ratio at the trim point (design notes). The margin is
       taken from the tail current at the trim point instead (case 1). The
       0.85 coupling itself is not reached.
     - ``trim`` bench ``rneg_ratio`` at every corner.
   * - R3
     - The detector bench omits the common-mode second harmonic that the core
       puts on XP and XN.
     - moderate
     - Confirmed at 280 mV on a clean source with 16 mV of second harmonic
       added (10 to 12% error). The trim bench compares each fitted reading
       with the fitted amplitude of the same whole-circuit run, which carries
       the core's own harmonic, and the worst is 2.04 to 2.10% (all four
       blocks extracted, README results). Case 13 extends this to every code from 280 to
       520 mV.
     - ``det`` bench ``err_h2_pct``; own row ``det_in_circuit``
       (``trim.det_err_pct`` at most 10, every corner).

Review of the first whole circuit
---------------------------------

The first whole circuit, with every transistor row met on the schematic, was
read again against the specification, the plan and the netlists, with hand
analysis and a few simulations. Cases 10 to 18 are its findings. Every
figure below comes from the ``signoff run`` named in the README, unless the
entry names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 10
     - A code change on a running part shares each new group's sink gate
       charge with GATE, which takes the bias taps down with it. At tt a step
       from 7 to 8 collapsed the carrier by 85%, and the reading took about
       1.5 us to settle.
     - serious
     - Every sink gate stays on GATE and every cascode gate on CASB. A clear
       bit opens its group's source switch instead. The reading now settles
       in 817 ns at tt and 703 ns at ss_cold, but in 1012 ns after the step
       down at ff_hot (open), with a carrier dip of 1.0% at most (README
       results). The tester's wait per read is 1.2 us (README, Trimming a
       part).
     - ``codestep`` bench at every corner, own rows ``codestep_settle``
       (at most 1000 ns) and ``codestep_dip`` (at most 20%).
   * - 11
     - The dead-resonator test rested on a reading with the resonator
       stopped, which a tester cannot take, because code 0 oscillates and the
       detector needs IREF.
     - serious
     - The trim reads code 15 and code 0 first and fails when they lie
       within 20 mV of each other. The tester file holds only code lines.
     - ``tests/test_trim.py`` (flat curves in both orders must fail);
       ``make dead-trim`` runs the trim bench with Rm raised twentyfold and
       requires this failure.
   * - 12
     - The clock row passed on a resonator that the core cannot sustain,
       because it counted crossings within one decay time of the preset.
     - moderate
     - The top bench fits the envelope of XP - XN after the ring-down and
       prints ``div_ratio`` only when the fitted asymptote is at least
       200 mV.
     - ``make weak-clock`` runs the top bench with Rm at 5.6 ohm and
       requires the clock row to fail; ``tests/test_envelope.tcl`` tests the
       rule on synthetic carriers.
   * - 13
     - The in-circuit reading was judged only near the trim point, while the
       detector bench with a second harmonic read 10 to 12% off at 280 mV.
     - moderate
     - The steps bench prints the reading's error against the fitted
       amplitude of the same run at every code from 280 to 520 mV. A
       steering pair between the hold and the replica lifts the reading's
       slope to about 1 (design notes), and the worst error is now
       2.16% (ff_hot, README results).
     - Own row ``det_range`` (``steps.det_err_pct`` at most 10, every
       corner).
   * - 14
     - At ss_cold the core was limited by headroom, not by the tail (log
       slope of Gm at 400 mV of -2.63 at code 8).
     - moderate
     - Followers of 80 um, a lower TAIL and a smaller C2 give the pair
       176 mV at least (ss_cold, trimmed code, drawn core). The slope at the
       trimmed code is -1.48, -1.72 and -1.30 at tt, ss_cold and ff_hot on
       the drawn core (-1.27, -1.41 and -1.19 on the schematic before
       drawing), so tt and ss_cold miss the -1.3 bound after seven recorded
       attempts on the schematic and ten changes on the drawn core (open
       item ``boost_compression_min``, design notes).
     - The trim bench runs the describing function at its trimmed code and
       the corner's supply and temperature. Own row ``boost_compression``
       (``trim.log_slope_400`` from -1.3 to -0.7); ``trim.pair_vds_min_mv``
       is printed.
   * - 15
     - The DAC saturation voltage left 4 mV of margin at ff_hot for metal
       that extraction does not see.
     - moderate
     - Not reached: 146.4 mV at ff_hot against the 140 mV target. The
       units that would reach it double the sink gate capacitance and slow
       the code step (design notes). The drawn DAC carries its VSS and TAIL
       bands on Metal3 to TopMetal1. By hand they drop 2.11 mV for the mean
       column and 2.60 mV for the farthest at the ff_hot code-15 current
       (1.04 ohm at most), within the 3.6 mV that the extracted row leaves.
       Open item ``dac_vsat_margin``.
     - ``dac_vsat`` on the extracted DAC at every corner, in the DAC's own
       sign-off and in the whole circuit; the strap estimate in the design
       notes (Tail DAC layout).
   * - 16
     - The trim landed 4 to 8% high, because the detector read low in
       circuit.
     - moderate
     - The steering pair and a recentred replica put the in-circuit reading
       within 0.71% of the fitted amplitude at the trim point at every
       corner, with the detector repaired for mismatch (README results).
     - Own row ``det_in_circuit``; ``amp_trim_typical`` and ``amplitude``.
   * - 17
     - ``.ci/run`` stopped before any test with a PATH of the system's own
       folders, because pip refused the distribution's Python.
     - moderate
     - ``.ci/run`` installs python3-pytest from apt, and ``make setup``
       falls back to a virtual environment under ``build/``.
     - ``.ci/run`` on a clean clone with an empty HOME and that PATH.
   * - 18
     - The plan's coupling of 0.85 from XP - XN to the pair's gates cannot
       be met by the Darlington driver.
     - moderate
     - Withdrawn. The margin comes from C1/C2 and the tail at the trim
       point, and the coupling (0.30 to 0.31) and the boost factor
       1 + (gm3/gm1)(1 + C1/C2) (11.3 to 11.5 with C2 as drawn, about 3.6
       with its wiring) are printed so that the
       technique's share stays visible.
     - The trim bench prints ``coupling`` and ``boost_factor`` at its
       trimmed code at every corner.

Review of the drawn circuit
---------------------------

The circuit with the core and the DAC drawn, the model and the datasheet was
read again as a design, with a few runs (cases 19 to 23). The plan's
start-up control, which the specification leaves to later work, was then
reviewed on its own (cases 24 to 29), case 30 came from the model's
planted fault, and case 31 from the benches' reference current. Every figure comes from the ``signoff run`` named in the
README unless the entry names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 19
     - The detector missed 10% under mismatch at ff_hot (14.12%, 3 of 30
       values over 10%), because its followers and replica were near minimum
       area and its centring rested on the threshold roll-off between two
       lengths.
     - serious
     - Followers and replica at one length (first 7 by 0.3 um and 12.1 by
       0.3 um; in the second drawing, which meets the tank-load budget, 6 by
       0.15 um and 9.9 by 0.15 um behind 216 fF), with the steering pair
       degenerated by rppd around a PMOS. The worst of 10 samples on the
       extracted detector is given in the README; at the crossings it is
       4.68 to 7.95% (design notes, "Detector, second drawing").
     - Locked row ``detector_mismatch`` at every corner; ``make
       det-crossings`` (doc/crossings.rst).
   * - 20
     - Every whole-circuit row was signed off "met on the schematic", because
       the detector and the buffer were schematics.
     - serious
     - The buffer and the detector are drawn, each with its own
       configuration that ends in SIGNOFF PASS, and the whole circuit
       simulates all four blocks extracted. The first drawing of the
       detector loaded each tank node with about 23 fF; the second, with
       shorter followers and a smaller coupling capacitor, loads it with at
       most 14.8 fF against 15.6 fF, and its replica is centred on the whole
       circuit (trim point within 0.71% at every corner, README results).
       Its bias diodes now have their wells on their sources.
     - ``signoff/buf.toml``, ``signoff/det.toml`` (row ``det_tank_load``,
       ``tests/test_tank_load.tcl``); signoff's table status of the
       whole-circuit rows.
   * - 21
     - The detector's steering pair is a positive-feedback loop with no
       stability figure.
     - moderate
     - The det bench measures its loop gain in an AC run at the operating
       point (figures in the README, 0.21 to 0.24 at the corners and the
       crossings).
     - Own rows ``det_loop_gain`` and ``det_loop_gain_mismatch`` (at most
       0.5); ``tests/test_loop_gain.tcl`` on a pair of known gain.
   * - 22
     - The phase-noise estimate linearises the core at rest.
     - moderate
     - The pn bench prints an estimate with each core device's noise weighted
       by its conductance over the steady cycle, beside the rest-point figure
       as its upper bound. The devices' mean conductances stay within 16% of
       their rest values, so the two lie within 0.3 dB (-135.6 to -136.0
       dBc/Hz at the steady cycle, README results). The stretch row still misses.
     - ``pn`` bench at every corner; ``tests/test_leeson.tcl`` (known
       waveforms and contributions).
   * - 23
     - Figures in this table were stale against the README.
     - moderate
     - Cases 1, 3, 10, 13, 14, 16, 18 and R3 quote the run named in the
       README.
     - Reading this table against the README.
   * - 24
     - Start-up from EN cannot reach 0.5 us if EN discharges GATE.
     - serious
     - EN low opens every group's source switch (the base's too), the tap
       and the buffer's feed, pulls VBP to VDD and VBN to VSS, and leaves
       GATE and CASB on IREF. GATE is not discharged, but the tail still
       takes about 3 us to settle within 1% after EN rises, because TAIL and
       the group nodes climb from their power-down level and the cascodes'
       channel charge lifts CASB, IREF and GATE (three recorded attempts,
       design notes, Tail DAC).
     - Own rows ``enable_off`` and ``enable_ready`` (enable bench); open
       items ``enable_ready`` and ``startup_from_en``.
   * - 25
     - The handover over-drives the resonator.
     - serious
     - The controller ends BOOST at once on the comparator, through the
       reset pin of its register, with no CLK edge in the path. In the logic
       testbench's envelope the amplitude still peaks at 118% of 400 mV at a
       70% threshold, so the threshold or the boost rate must change. The
       boost group (16 units of 90 uA, on its own sink gate line GATEB that
       takes GATE's level through 2.6 kohm) is built and drawn; its Rneg
       lies above code 15's at every corner.
     - Logic testbench (``signoff/ctl.toml``, row ``ctl_logic``) with its
       planted fault, a handover that waits for a CLK edge; own row
       ``boost_rneg`` (steps bench); open item ``handover_carrier``.
   * - 26
     - A 90% threshold sits above good parts.
     - serious
     - The threshold is planned at about 70% of 400 mV; the comparator is
       not in the macro yet.
     - Open item ``ready_rule``.
   * - 27
     - Power-down misses 1 uA.
     - serious
     - EN switches the buffer's feed and holds its gates at VSS, and the
       analog blocks draw 0.67 uA at ff_hot with EN low. CLK enters the
       controller through the kit's clock-gate cell, which EN closes, but the
       routed controller still draws 1.50 uA at ff, 1.26 V and 85 C on the
       kit's cells: 0.64 uA of leakage and the clock-gate cell's own clock
       inverters. The controller must be power-gated by EN when it joins the
       top.
     - Own rows ``enable_off`` (enable bench) and ``ctl_off`` (flow bench,
       ``tests/ctl/test_offcurrent.tcl``); open item ``ctl_off``.
   * - 28
     - The comparator's threshold tap moves the tester's reading.
     - moderate
     - The comparator's own input stage draws no DC from the buffered hold
       and replica nodes.
     - Comparator bench (row ``cmp_idc``); own row ``cmp_in_circuit``, the
       detector's error at the trim point with and without the comparator
       on HOLDOUT and REPOUT (cmpload bench, ``tests/test_enable.tcl``).
   * - 29
     - CI time grows past its aim.
     - moderate
     - The det bench runs its amplitudes in one transient, and the
       controller's flow takes about 1.5 minutes. The whole-circuit start-ups
       from EN are not built yet.
     - ``.ci/run`` time on a clean clone (README).
   * - 30
     - No planted circuit slip moves a figure of the model past its limit.
     - moderate
     - Not found. Thirteen slips were drawn and run (Cb, C2, Ra, Mb, Rs and
       the detector's replica buffer). Those that slow the start-up leave a
       corner without a code, and code 0, the slowest, still starts in
       1.41 us at ff_hot. A fourteenth, an Rb twenty times too long that
       the describing function cannot see, moved model_agree to 8.72% at tt
       while ss_cold ran out of codes (design notes, Model). Open item
       ``fault_circuit_model``.
     - Model bench on each slip.
   * - 31
     - Exactly 10 uA into IREF: Rneg at trimmed code 2.91 Rm at ff,
       1.14 V, 85 C.
     - moderate
     - C2 of 4.2 um: at least 3.06 at every end; code step at ff_hot
       1012 ns (open).
     - Own rows ``rneg_ends``, ``codestep_settle``.
