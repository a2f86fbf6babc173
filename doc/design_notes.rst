Design notes
============

Each entry is a design failure met while building Cultrim, with its cause and
the fix. Every figure here comes from a schematic run of ngspice 45 on the
IHP SG13G2 kit models at tt, unless the entry names another corner. Figures
called ideal-tail come from development decks of the core alone, with an ideal
tail current source and the bench resonator, which are not kept in the project.
Figures called clean-source come from a development copy of the ``det``
bench's runs without the harmonic, and figures called in-circuit from a
development command bench that calls ``steady::run`` at 27 C and 1.2 V with
the corner's process. Neither is kept in the project. The others come from
the project's benches, run by ``signoff sim``.

Core
----

Motional preset through ``.ic``
   An ``.ic`` on a node of the motional capacitor also sets XP, because the
   motional inductor is a short at the operating point, so XP started several
   volts away from VDD. The resonator model now presets the motional current
   instead: a current source across Lm carries the preset current at the
   operating point and opens at t = 0.

Low coupling from the resonator to the pair (first cut)
   With Ma at 40 uA and Rs of 6 kohm, the AC transfer from XP - XN to the
   differential gate voltage of the Mb pair was 0.30 at tt, against the 0.85
   that the plan needs. Ma's gate gets 0.92 of the swing, but the follower
   gain at 2.4 GHz is only 0.36, because 1/gm of Ma (about 800 ohm) drives
   Cb in series with Mb's gate. Raising Ma's current to 134 uA (Rs of
   1.3 kohm in rppd) lifted the coupling to 0.44, and tying Ma's bulk to its
   source lifted it to 0.49 to 0.53. The Rneg ratio at the trimmed tail did not
   follow: it fell from 2.59 to 2.14 to 2.30, because the stronger driver
   raised the amplitude per tail current (0.70 V at 0.75 mA) and moved the
   trim point down to 0.52 mA. The first cut keeps Ma at 40 uA with its bulk on
   VSS (ratio 2.59 at tt with an ideal tail). The rneg row is open, and
   the analysis stands in the design review table.

Ma's drain on SP
   With Ma's drain on SP, as first planned, SP swings down while Ma's source
   swings up (the two are driven from opposite resonator nodes), which leaves
   Ma with no drain-source voltage at the ss_cold headroom. Ma's drain is on
   VDD. Its current still comes out of TAIL through Rs.

Slow boost gate bias
   With 110 kohm gate resistors, the Mb gate bias settled with a 150 ns time
   constant after an amplitude change, longer than a 300-cycle run, which would
   add a second slow term to the envelope fit. Ra and Rb are now 44 and 22 kohm
   (10 and 30 ns), still far above the coupling capacitors' reactance.

Amplitude follows the supply
   With 20 um Colpitts followers, the trimmed amplitude at tt rose from 345 mV
   at 1.14 V to 511 mV at 1.26 V and 85 C (28% against the limit of 30%),
   because the followers' gate-source drop left the pair too little headroom
   and the swing was limited by voltage, not by the tail. Doubling the
   followers to 40 um raised SP by their smaller drop. An ideal-tail core run
   at 1.5 mA then moved from 0.39 V to 0.44 V over the same supply range, and
   C1/C2 went to 0.79/0.25 pF to keep the trim point near 1.5 mA.

Steps of 60 mV at ff_hot
   The ff process gives about 0.5 V of amplitude per mA of tail at 85 C,
   against about 0.3 V/mA at tt, so 110 uA units made steps of up to 60.4 mV
   at ff_hot. The unit is now 90 uA (nine fingers) with the same base of
   seven units, which still brackets the ss trim point near 1.9 mA.

Reading that drifts too little for a fit
   Near the trim point the reading often changed by only a few millivolts
   over the record, so its own fit could not fix a time constant. The reading
   follows the envelope through the 13 ns hold, so such a record is fitted
   with the envelope's time constant. A record that drifts by under 1% of its
   level, too slowly to fix any time constant, stands at its last 20 points,
   and so does a reading whose envelope stands still. Without the last rule
   the trim bench failed at ff_hot, 1.26 V and -20 C, where the reading drifted
   by 1.1% and the envelope by 0.9%. The rule assumes an envelope time
   constant not much longer than the record. Just above the start threshold
   the time constant exceeds a microsecond, and there a record that drifts by
   under 1% can still end short of its asymptote.

Tail DAC
--------

Simple mirror misses the saturation limit
   No simple sg13_lv_nmos mirror came within 5% of its 0.6 V current below
   about 300 mV, at any length, because its current keeps rising with drain
   voltage. Each unit is now a bottom device in deep weak inversion under a
   cascode whose gate sits a fixed IR drop above the sink gate. The knee is
   about 4.7 Vt, 146 mV at ff_hot against the limit of 150 mV.

Off units leak at ff and 85 C
   Grounding only the sink gates of the off groups left 8% of each off unit's
   current flowing at ff_hot. The switches now also ground the cascode gates.

Code steps that the reference cannot follow
   Switching the large sink gates shares charge with the reference, which
   recovers only on its 10 uA. A code step at the start of a run took about
   750 ns to settle, so every bench holds CODE at its DC level from the start.

Divider (bench part)
--------------------

Divider would not divide
   With its clock near 0.6 V and 1.2 kohm loads, the divide-by-2 settled in a
   balanced state. Loads of 2 kohm and 8 um pairs give enough hold-loop gain,
   and the clock is AC-coupled through 200 fF.

Detector
--------

Followers loaded by the tester
   With the tester's 5 pF on the hold node, the followers needed about 10 uA
   each to settle within 15 ns, and the reading slope fell to 0.68 (26% error).
   The followers now run at about 1 uA each into the hold, and matched PMOS
   buffers drive the transmission gates and the test pins.

Followers out of saturation at ff_hot
   At ff_hot and 520 mV the hold node sat at 0.09 V. The follower gates are now
   biased from a chain that tracks the PMOS threshold (VDD less two diodes).

Replica buffer near its knee at ss_cold
   The replica buffer's current source sat near its knee (0.13 V) and the
   reading was 3% low. The hold-side source is cascoded from the replica node.

Error spread over corners
   The replica offset grew faster than absolute temperature and the error
   spread reached 9.5% over the corners. The followers are 0.14 um long and the
   replica 0.13 um, which centres the error at all three corners. This rests
   on the kit model's short-channel threshold. With every length at 0.13 um
   the worst error was 8.5 to 10%.

Replica mismatch
   A 1.6 um replica gave a reading sigma of 10 mV. A 7.2 um replica at 10 uA
   gives about 6 mV.

Second harmonic pumps the gates
   A 70 kohm gate resistor took 27 ns to settle the charge that the common-mode
   second harmonic pumps into the follower gates. The gate resistors are 23
   kohm (9 ns), which loads each tank node with about 27 kohm at tt.

Reading slope of 0.8
   In the whole circuit the reading was 4 to 7% low at the trim point (``trim``
   bench, all three corners), so every trim landed high. The error was not a
   fixed offset. On a clean source the reading rose by only 0.80 of the
   amplitude from 280 to 520 mV (clean-source, tt), so no replica density
   could centre it over the range. A follower in weak inversion reads short of
   its peak by about nVt ln(2 pi A / nVt), and at the followers' peak current
   nVt of the kit's PMOS is near 50 mV. Longer followers (0.28 um, 4.3 and
   8.6 um wide) left the slope at 0.80, so drain-induced barrier lowering is
   not the cause, and half the hold current raised it only to 0.82. A
   differential pair between HOLD and REPLICA now moves its tail current from
   the hold into the replica as the amplitude grows. The slope is 0.99 to 1.03
   (``det`` bench, all three corners).

Steering pair degenerated by rhigh
   With 29 kohm of rhigh between the pair's sources, the reading at 400 mV rose
   by 2.3% from 27 to 85 C (clean-source, tt process), because rhigh loses 13%
   over that span and the pair steers harder. rppd of the same value cut the
   drift to 0.9%.

Steering pair cut off at 520 mV
   With 3.3 uA tails, the side that feeds the hold was nearly off at 520 mV,
   and the slope above 400 mV fell to 0.91 to 0.93 (clean-source, all three
   corners). The tails are now 5 uA with 40 kohm between them. The pair's
   devices are 16 um wide for the least gate-source voltage, which still leaves
   the replica side's tail only 0.12 V at ss_cold.

Follower length with the steering pair
   With the followers at 0.14 um, the reading at 400 mV and 27 C was 7.4% high
   at ss and 4.6% at ff, against 5.5% at tt (clean-source, before the replica
   was recentred). At 0.13 um the order reversed (4.7% and 7.9%). At 0.135 um
   the three processes lie within 0.3%.

Core harmonic at the trim point
   The core puts a common-mode second harmonic of about 3 mV on XP and XN at
   the trim point (in-circuit, tt, code 8). It flattens the negative peaks that
   the followers track, and the steering pair amplifies its effect, so the
   whole circuit reads about 3.5% below the clean source near 420 mV. The
   replica (6.35 um) is therefore centred on the whole circuit, and the ``det``
   bench reads 3 to 8% high on its clean source. In-circuit, the reading is
   -0.7% at code 8 (423 mV), +2.0% at code 3 and +1.0% at code 14 at tt, -1.2%
   at code 12 at ss and +1.5% at code 4 at ff. The ``trim`` bench now picks
   codes 7, 11 and 3 at tt, ss_cold and ff_hot, where the reading is +0.5%,
   -1.3% and +1.1% off the fitted amplitude, and its ``det_err_pct`` is 1.29,
   2.33 and 1.06%.

Reading against a slow envelope
   Two codes in the ``steps`` bench read 3 to 5% off where the amplitude fit
   rests on a time constant far longer than the record. At ss_cold, code 13
   (370 mV) reads 3.5% low, because its envelope still rises with a 450 ns time
   constant while the reading settles in 30 ns, and the code above it fits
   lower (360 mV). At ff_hot, code 0 (310 mV) reads 4.7% high, because its
   reading drifts by under 1% and stands at its last 20 windows while the
   envelope still falls with a 190 ns time constant. The other codes in range
   read within 3.3% at ss_cold and 0.4% at ff_hot.
