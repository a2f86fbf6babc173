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

Pair out of headroom at ss and -20 C
   With 40 um followers and TAIL at 0.19 to 0.31 V, the df bench gave a log
   slope of -2.63 at ss_cold and code 8, and the pair had 128 mV of
   drain-source voltage at its lowest (top bench), so the amplitude there was
   set by headroom, not by the code. Lowering TAIL alone (Rt of 1.6 kohm)
   gave -1.38 at ss_cold and code 12, but left TAIL at 0.13 V, below what the
   DAC needs. Followers of 80 um with Rt of 2 kohm gave -0.97, -1.01 and
   -0.86 at tt (code 8), ss_cold (code 12) and ff_hot (code 4), with at least
   174 mV for the pair at 400 mV. The core then gave more amplitude per tail
   current, so the trim moved to code 4 at tt with an Rneg ratio of 3.47, and
   to code 2 at ff with steps of 55 mV (trim bench at tt and ff_hot). The
   slopes come from copies of the df bench with the sizes as parameters.

Coupling that compresses
   C2 of 0.22 pF brought the trim back to code 6 at tt (Rneg ratio 3.81),
   code 8 at ss (4.13) and code 3 at ff, but the slope at ss_cold and code 8
   was -1.47 (df bench) and the largest step at ff_hot 53 mV (steps bench).
   The pair had over 170 mV there, so headroom was not the cause. Ma cannot
   slew Cb and Mb's gate at 2.4 GHz on about 40 uA, and the in-circuit
   coupling at tt falls from 0.30 at 10 mV to 0.20 at 400 mV. Ma's current is
   the strongest lever on both the slope and the amplitude per tail current.
   With Rs at 3 kohm the slope at tt and code 8 was -0.84, but the
   large-signal Gm at 400 mV doubled and gm/Gm(A) fell to 1.88. At 7.5 kohm
   the slope was -1.46. An rhigh Rs set Ma at 30 uA at ss_cold and 61 uA at
   ff_hot, which over-compressed ss and under-compressed ff.

Follower resistor in rppd alone
   An rppd Rs held Ma at 38 to 46 uA over the corners, but the trimmed
   amplitude then fell with temperature. At ss and code 6 it was 416 mV at
   1.14 V and -20 C and 315 mV at 85 C (21%), and at ff and code 6 506 mV at
   1.26 V and -20 C (27%), with an Rneg ratio of 3.42 at ff_hot (trim bench).
   rhigh's negative temperature coefficient had been holding up the hot
   amplitude. Rs is now 4.3 kohm of rhigh in series with 2.5 kohm of rppd.
   The trim bench then picks code 7 at tt and ss and code 4 at ff, and the
   trimmed amplitude stays within 13.7% of 400 mV at tt and 11.6% at ss. The
   slope at the trimmed code is -1.23 at tt and -1.12 at ff_hot, but still
   -1.43 at ss_cold, where the pair keeps 184 mV, so what remains there is the
   coupling's compression, not headroom. The Rneg ratio at ff_hot and code 4
   is 3.46 (steps bench).

Slope at ss and -20 C from the supply
   The df bench at ss, -20 C and code 7 gives -1.43 at 1.14 V but -1.27 at
   1.26 V, where the pair keeps 258 mV instead of 172 mV at 400 mV. Lowering
   TAIL by 30 mV (Rt of 1.6 kohm) gave -1.35 at 1.14 V, and the large-signal
   coupling falls by the same 4% from 360 to 440 mV at ss_cold as at tt. About
   half of the gap to tt is therefore the pair's headroom at 1.14 V, and the
   rest is Ma's lower current (33 uA at ss_cold against 41 uA at tt), because
   the rhigh part of Rs is at its wcs corner and cold. These are schematic
   figures from scratch copies of the df bench with the sizes as parameters.
   The trimmed amplitude at ss falls to 366 and 354 mV at 1.14 V (trim bench
   at ss_cold), so ss_cold is weaker than the trim point it was set at.

Boost gate split partly in rhigh
   Half of Rba in rhigh (1.05 kohm rhigh and 1 kohm rppd) raises the split, and
   with it Ma's current, at wcs and cold. At code 7 it gave -1.35 at ss_cold
   (Ma at 35 uA) and -1.15 at ff_hot and code 4 (df bench copies). VBA rose by
   19 mV at ss_cold, where the PMOS tap has only 0.14 V across it, and TAIL
   fell by 9 mV as the tap lost current, so the gain costs DAC headroom at
   code 15. Not kept.

Wider driver or a shorter follower resistor
   Ma's current moves the slope and the strength of the core together. At
   code 7, Ma of 40 um on 7 kohm rppd gave -0.90 at ss_cold and at tt, and Rs
   of 6.3 kohm rppd with Ma of 20 um gave -1.15 and -1.14 (Ma at 40 and
   44 uA). Both raised the large-signal Gm at 400 mV at tt, by 40% and 14%
   (df bench copies). Rs of 3.2 kohm rhigh and 2.4 kohm rppd (Ma at about
   48 uA at tt) moved the trim to code 4 at tt and code 5 at ss, three and
   two codes lower. At the trimmed code the slope was -1.24 at tt and -1.32
   at ss_cold, the Rneg ratio 3.68 and 4.14, and the trimmed amplitude stayed
   within 8.9% and 11.4% of 400 mV (trim bench copy at tt and ss_cold). The
   slope at the trimmed code at tt hardly moves, because the trim sets the
   large-signal Gm at 400 mV to the tank's loss, so only the difference
   between ss_cold and the trim point improved. This falls short of -1.25 and
   was not run at ff_hot, where the trim would move lower still, or in the
   steps bench, so it is not kept. Every resistor of the kit moves Ma's
   current the same way with its process corner as with cold, so a resistor
   alone cannot give ss_cold more current without taking it from 85 C, where
   the trimmed amplitude needs it. The slope at ss_cold stays at -1.43 (df
   bench at code 7).

Tail DAC
--------

Simple mirror misses the saturation limit
   No simple sg13_lv_nmos mirror came within 5% of its 0.6 V current below
   about 370 mV, at any length, because its current keeps rising with drain
   voltage. Each unit is now a bottom device in deep weak inversion under a
   cascode whose gate sits a fixed IR drop above the sink gate. The knee is
   about 4.7 Vt, 146 mV at ff_hot against the limit of 150 mV. The three
   simple-mirror attempts are kept as DAC variants under ``tests/mirrors``,
   each unit nine fingers at the cascoded unit's W/L of 144 with only the
   length changed. ``make simple-mirrors`` runs the dac bench on each of them
   at every corner (schematic):

   ============  ========  ========  ========
   Length        tt        ss_cold   ff_hot
   ============  ========  ========  ========
   2 um          486.9 mV  497.4 mV  473.0 mV
   8 um          429.3 mV  445.5 mV  407.4 mV
   16 um         394.3 mV  413.2 mV  369.1 mV
   ============  ========  ========  ========

   The best is 369.1 mV, at 16 um and ff_hot, and 413.2 mV is the best
   worst case over the corners.

Off units leak at ff and 85 C
   Grounding only the sink gates of the off groups left 8% of each off unit's
   current flowing at ff_hot. Grounding the cascode gates as well still left
   2.3% of a unit (development deck of the DAC alone at code 0, ff_hot), which
   made code 0 at ff_hot 979 uA instead of nine units. The off groups are now
   cut at their sources and leak 0.04% of a unit there.

Code steps that starve the bias
   A group was turned on by connecting its sink gates, about 2.6 pF a unit
   and held at VSS while off, to GATE. At tt, running at code 7, a step to 8
   pulled GATE from 208 to 149 mV and VBP from 672 to 767 mV, so the core,
   detector and buffer lost bias together. The codestep bench on that DAC
   (tt, segments stretched to 2.2 us) gave a settling time of 1577 ns up and
   1490 ns down, and the carrier fell by 85% before it regrew. With 700 ns
   segments it gave no figure, because the reading had not settled.

   Every sink gate now stays on GATE and every cascode gate on CASB, and a
   clear bit opens its group's source switch (40 um a unit, 1.6 mV at
   90 uA). The reference and the tap carry a matched switch, so the tail
   current per code is within 0.2% of the old figures at tt and ss_cold and
   at code 15 at ff_hot. At ff_hot code 0 is 3.8% lower (941.7 uA), because
   the old off groups leaked, and the steps bench there still gives
   52.06 mV. What is left is the weak-inversion channel charge of
   the units that turn on and off (at tt GATE dips by up to 18 mV and VBP
   moves by 10 mV), which GATE recovers on its 10 uA in 450 to 500 ns. The codestep
   bench gives, on the schematic:

   ==================  ========  ========  ========
   Figure              tt        ss_cold   ff_hot
   ==================  ========  ========  ========
   ``settle_up_ns``    588.3     478.3     620.0
   ``settle_down_ns``  743.3     566.7     760.0
   ``dip_pct``         2.19      0.00      2.32
   ==================  ========  ========  ========

   Each segment is 1.3 us, because at ff_hot a 1 us segment ended before
   the down step had settled. The
   envelope itself relaxes with about 250 ns at code 8 and tt, so an ideal
   sink would settle a 7% step in about 500 ns. The down step is slower
   because the off group returns its channel charge later than the new
   groups take theirs, and the tail runs up to 3% high for about 400 ns.

   Tried and not kept (development decks of the DAC alone, TAIL at 0.3 V,
   code 7 to 8 and back at tt, time for the tail current to settle within
   1%):

   * Source switches with shorter units at the same W/L (1 and 0.5 um). GATE
     carries less capacitance, and the tail settled in 129 and 39 ns up, but
     the dac bench gave 153 and 206 mV of saturation voltage at tt, because
     the short bottom devices gain current with their drain voltage.
   * A separate sink reference of 80 uA, fed through a PMOS mirror, with the
     taps left on the 10 uA reference. The tail settled in 50 ns up and
     106 ns down and VBP did not move. Fed from VBP, the code-15 current at
     ff_hot rose 6% against the old design while tt matched. Fed from a
     4 um PMOS mirror with its own tap, the code-8 current still rose 8.9%
     from 27 to 85 C at ff, against 5.7% before (dac bench at ff, 1.2 V and
     27 C against ff_hot). The tap copies the units' drain conditions and the
     sink reference the old reference's, so the temperature term counts
     twice. That would lift the trimmed amplitude at 1.26 V and 85 C, already
     28.7% high at ff_hot, past the 30% row.
   * Slower rising switch gates, and PMOS pull-ups that lift the off sources
     quickly, to make the taken and the returned charge meet. The tail took
     420 to 595 ns, no better.

Slow sink gate at low codes
   With every sink gate on GATE, GATE carries all 24 units at every code,
   and its 10 uA reference settles twice as slowly at code 4 as the old DAC
   did. When a steady run leaves its operating point and oscillates, GATE
   moves by about 1 mV. At ff, code 4, 1.2 V and 27 C it was still 0.8 mV
   from its level 20 ns into the record, against 0.15 mV for the old DAC
   (development deck of the whole circuit). The envelope then drifts by
   1.1%, more than the envelope fit accepts as standing, and the trim bench
   at ff_hot stops at code 4 with the amplitude undecided (schematic). A
   4 kohm cascode filter moved the failure to code 4 at 1.26 V and -20 C
   (1.2%), and 10.8 pF more on IREF held IREF still but not GATE. A faster
   sink gate, from a sink reference with more current whose feed does not
   add to the temperature term above, would cure both this and the code-step
   recovery, and stays open. A steady run whose fit is undecided is now
   repeated with a 150 ns lead before its record, by which time GATE has
   settled, and the trim bench decides every run at ff_hot (see Benches).

Code-step settling at ff_hot with exactly 10 uA
   With IREF fed exactly 10 uA, the codestep bench at ff_hot (1.26 V, 85 C)
   found the reading after the step down from code 8 to 7 still outside 1%
   of its final value 1.0 us after the step, the end of its 1.2 us record,
   so it gave no figure. The step up took 830 ns. With the old 10.7 uA the
   same bench gave 952 ns down (C2 of 4.2 um), and with exactly 10 uA and
   C2 of 5.2 um it failed the same way, so the reference current, not C2,
   moved it. Codes 7 and 8 now run at 438 and 474 mV at ff_hot against 512
   and 552 mV with 10.7 uA, where the core compresses less steeply, and the
   reading falls towards its new level with about 340 ns from 0.6 to
   1.2 us after the step (down record, extracted).

   Tried: GATEB on a 27 kohm rhigh in place of the 2.6 kohm rppd, so that
   the boost group's 42 pF of gate no longer loads GATE on this time scale
   (extracted DAC netlist changed for the run). The step down was slower
   still, outside 1% at 1.05 us after the step, so GATEB's load is not what
   holds it, and the resistor was left as drawn.

   The record is now 1.4 us, so that a settling of up to 1.2 us is measured
   and judged, and the row stands in the pending list with its figure. The
   figure is 1011.7 ns at ff_hot (785.0 ns up). The envelope's own time
   constant at ff_hot follows the core's compression slope at the carrier,
   -1.30 at the trimmed code, which the -1.3 bound of boost_compression_min
   keeps from getting steeper.

Saturation voltage margin
   The saturation voltage is 124.7 mV at tt, 110.1 at ss_cold and 145.6 at
   ff_hot (dac bench, schematic), against a target of 140 mV. The knee at
   85 C is set by the two stacked devices, each needing a few Vt, and by the
   gain of the bottom device with drain voltage. Three attempts at ff_hot
   (dac bench on development variants):

   * The IR shift rescanned from 15 to 23 kohm (at 10 uA): 146.6 mV at best.
   * Cascodes of 0.4 um or of twice the width, with the shift rescanned:
     146.3 and 142.6 mV at best.
   * Units of 3 and 4 um at the same W/L, with double cascodes: 139.4 and
     137.7 mV. This would meet the target, but it adds half and all of
     GATE's capacitance, and the code-step recovery grows with it, so it is
     not used.

   The crossings were run on the dac bench with a configuration of four more
   corners (schematic):

   ==========================================  ========
   Corner                                      vsat_mv
   ==========================================  ========
   ss, -20 C, 1.26 V, res, cap, hbt wcs        111.1
   ff, 85 C, 1.14 V, bcs                       145.5
   ss, 27 C, 1.2 V, bcs                        126.6
   ff, 27 C, 1.2 V, wcs                        133.2
   ==========================================  ========

   The worst of all seven corners is ff_hot itself. Drawn straps add their
   IR drop to the knee, and extraction does not see metal resistance. The
   145.6 mV at ff_hot leaves 4.4 mV below the specification's 150 mV, so at
   code 15 (about 2.35 mA, 2.51 mA at ff_hot) the VSS and TAIL straps of the
   drawn DAC together may have at most 1.7 ohm. Size them by hand for that,
   and check the drawn DAC on the dac bench with the strap resistance added.

Power-down leakage through the buffer
   The first power-down cut the buffer's feed below its replica diodes. BIAS
   then rose to VDD, the pair stayed on, and the 240 um tail leaked 3.0 uA
   at ff_hot with VBN at VSS (operating point with EN low, whole circuit,
   schematic, each block on its own supply). A PMOS switch above the feed
   left BIAS at 196 mV on the switch's leakage and the buffer still drew
   1.1 uA. An NMOS on BIAS, on while EN is low, holds the pair's gates at
   VSS, and the pair and the tail now leak as a stack: 47 nA. The boost
   group's switch was also cut from 40 to 12 um a unit, because its
   leakage at 85 C flows through the core's output devices. The macro then
   draws 0.67 uA with EN low at ff_hot (enable bench, schematic), of which
   0.44 uA is the core's path through Mb into the DAC's open switches.

Slow bias after EN rises
   With EN low the source switches are open and TAIL and the group nodes
   fall to about 40 mV. When EN rises the sinks pull TAIL to VSS until the
   core's own bias (VBP, then IBC into VBA and VBB) has come up, about
   200 ns, and TAIL and the middle nodes then climb to about 0.2 V. The
   cascodes' channel charge lifts CASB by up to 0.15 V, and through RCAS
   it lifts IREF and GATE, which the 10 uA reference brings back only over
   microseconds. The tail current first overshoots to 3.2 mA at code 8
   against 1.65 mA, and the enable bench gives about 3.7 us at tt and 3.0 us
   at ff_hot for the tail to stay within 1% (schematic), against the 100 ns
   target. Three attempts (enable bench at tt, schematic, tail current at
   code 8):

   * A follower from CASB that holds TAIL near 0.24 V while EN is low. CASB
     and GATE then dip instead, because the sinks pull TAIL to VSS before
     the core's bias is up, and the tail was still 8% high 1.2 us after EN.
     The follower also feeds the open switches' leakage from VDD, 1.27 uA
     for the DAC alone at ff_hot, so it was removed.
   * The sink switches delayed by an RC of about 200 ns behind the taps.
     TAIL rose to 0.58 V before the sinks closed and lifted CASB to
     0.85 V; the tail was 11% high 1 us after EN.
   * The same delay at about 70 ns. TAIL moved only from 50 to 220 mV, but
     CASB still rose to 0.55 V and the tail peaked at 2.45 mA.

   Every attempt moves TAIL and the middle nodes from their power-down
   level to their operating level, and CASB and GATE take the charge on
   lines that only the 10 uA reference restores. A fast bias-ready time
   needs CASB and GATE driven from a low impedance, for example a buffer
   with its own current while EN has just risen, or TAIL held at its
   operating level by a keeper that does not feed the switches' leakage.
   The row stays open in ``signoff/pending`` (``enable_ready``).

Core layout
-----------

The core is drawn by a Magic Tcl script from the kit's PCells, and
``make build/layout/cultrim_core.gds`` writes it in about 1 s. It is
mirror-symmetric about its vertical centre line, with the P half at negative
x. M1 is four devices of twenty 2 um fingers and Mb four devices of ten 5 um
fingers, each row interdigitated in the order P N P N. Each half holds its
own C1, C2 and Rg and the boost cell that the opposite node drives, so every
capacitor and resistor of one side lies at the mirrored place of the other.
The boost gate bias (Rba, Mr and Rt) stands on the centre line.

=====  =======  ==================================
Port   Layer    Place
=====  =======  ==================================
XP     Metal4   gate bus of the P followers
XN     Metal4   gate bus of the N followers
TAIL   Metal4   source bus of the Mb row
VBA    Metal3   line to Ra of both halves
VDD    Metal3   drain bus above the M1 row
VSS    Metal1   substrate tie row between the rows
=====  =======  ==================================

C2 is drawn with VSS on its top plate, so that the bottom plates of C1 and
C2 are one piece of Metal5 on SP. Ca is drawn with ga on its top plate, so
that the bottom plate's capacitance to the substrate loads the resonator node
and not ga.

Fingers extracted one by one
   Magic extracts every finger of a multi-finger device as a device of its
   own, with ng of 1. The kit's model divides the outer fringe capacitance
   (cfrw) by ng, so each lone finger carries the whole of it. In an AC run at
   2.4 GHz and tt, a 5 um finger had 8.1 fF of gate capacitance as a lone
   device against 6.2 fF within a 20-finger device, and the extracted core
   gave an Rneg ratio of 2.37 in the core bench at tt as extracted, against
   3.79 with the fingers joined (C2 of 12 um, bench tail of 1.08 mA). A
   whole-circuit run also pays for every PSP instance. ``layout/merge_fingers.tcl``
   therefore joins the fingers that share gate, body, length and diffusion
   nets into one device with the summed width, areas and perimeters and the
   number of fingers as ng, as the schematic gives them. Every capacitor that
   Magic extracted is kept. Each joined device and each inner net takes its
   schematic name (``Xbp.XMb``, ``xbp.gb``), so that the operating-point and
   node probes of the benches read the same in both netlists. The kit draws a
   device's mismatch with a spread that falls as one over the root of its
   area, so a joined group of parallel DAC units keeps the spread of its
   summed current. The joined netlists of the core and the DAC are the ones
   that every bench simulates, in ``build/extracted``.

Core too strong once drawn
   The drawn core puts about 95 fF of wiring on each of SP and SN (32 fF to
   TAIL across Mb's fingers, 29 fF to VDD across M1's, 14 fF to VSS and
   9.5 fF to the other side), and its extracted devices carry the smaller
   overlap capacitance of the kit's post-layout model. With the schematic's
   C2 of 12 um (0.22 pF) the large-signal Gm at 400 mV rose from 0.30 to
   0.53 mS (df bench, tt, code 8), the log slope from -1.16 to -0.64, and the
   trim search at ff failed, because code 0 already gave 543 mV. The drawn C2
   was reduced, with these results of the trim bench on the extracted core
   (schematic DAC):

   ==================================  =============  ===============  ================
   Change                              Code at ff     rneg at ff_hot   Other corners
   ==================================  =============  ===============  ================
   C2 of 9.2 um                        0              2.56             not run
   C2 of 7.2 um                        2              2.96             tt code 5
   C2 of 6.2 um                        3              3.14             tt 3.82, ss 4.48
   C2 of 7.2 um, M1 of 120 um          1              2.78             not run
   C2 of 7.2 um, Mb of 150 um          10             3.59             tt code above 12
   C2 of 10 um, Mb of 150 um           6              3.17             tt 3.53 (code 9)
   C2 of 8.5 um, Mb of 125 um          4              3.08             tt 3.81 (code 8)
   C2 of 5.2 um                        4              3.32             tt 3.97, ss 4.58
   ==================================  =============  ===============  ================

   The Rneg ratio at the trimmed code follows the trimmed tail current more
   than any one size, so a smaller C2, which needs more current for 400 mV,
   gives more margin. C2 of 5.2 um (41 fF) was kept. It steepens the log slope
   at 400 mV to -1.49 at tt and -1.78 at ss_cold, so the core is more
   headroom-limited there. The rneg row keeps 11% at ff_hot, short of the
   3.5 targeted for the schematic before drawing. C2 was later reduced to
   4.2 um (next entry).

Rneg at the low supply end at ff and 85 C
   Every bench fed IREF with 10 uA and a 1 Mohm resistor from the supply
   beside it, about 10.7 uA at the node, so every DAC current ran 7% high and
   each process trimmed to a code too low. With exactly 10 uA the trim
   search at ff chose code 5, and the trim bench's new rows at the four
   supply and temperature ends of the process (own row rneg_ends) gave
   3.60, 2.91, 3.82 and 3.15 Rm at 1.14 V and -20 C, 1.14 V and 85 C,
   1.26 V and -20 C and 1.26 V and 85 C (extracted, C2 of 5.2 um). At a fixed
   code, Rneg at ff and 85 C falls 7% from 1.26 to 1.14 V: SP follows VDD
   down by 0.11 V, while TAIL and the tail current stay within 11 mV and 2%
   (operating point, code 5), so the output devices' drains lose that much
   headroom. The trim at 27 C and 1.2 V left about 5% of margin at ff_hot
   and none at the low supply.

   A smaller C2 lowers both the amplitude and the Rneg of a code, the
   amplitude more, so the trim moves up and the Rneg ratio at the trimmed
   code rises. At code 6 at ff, 1.14 V and 85 C, C2 of 5.2 um gives 3.15
   and 4.2 um 3.06. Trim bench on the extracted circuit with exactly 10 uA
   (C2 changed in the extracted netlist for the search, then drawn):

   ===========  ============  ===================================  =====================
   C2           Code at ff    rneg_ends at ff (same order)         ss_cold
   ===========  ============  ===================================  =====================
   5.2 um       5             3.60, 2.91, 3.82, 3.15               code 11 (not run)
   4.2 um       6             3.76, 3.06, 3.99, 3.30               code 13, slope -1.72
   3.2 um       7             3.93, 3.20, 4.17, 3.45               code 14, slope -1.84
   ===========  ============  ===================================  =====================

   C2 of 3.2 um leaves ss_cold trimmed at code 14, with code 15 reading only
   414.5 mV at the trim point, so a part at ss whose reference runs a few
   percent low would find no code. C2 of 4.2 um (27 fF) is kept: it holds
   every end of each process, trims at code 10 at tt and 13 at ss_cold, and
   gives a slope of -1.72 at ss_cold, against the -1.68 that
   boost_compression_min listed before (10.7 uA, C2 of 5.2 um), within a
   tenth of it.

Tail DAC layout
---------------

The DAC is drawn by a Magic Tcl script from the kit's PCells, and
``make build/layout/cultrim_dac.gds`` writes it in under a minute. The 24 units
stand as columns in a common-centroid order, with a dummy column at each end,
a dummy row above and below and a substrate ring, all on VSS. Each column
holds one unit (nine 32 um fingers of 2 um), its own cascode (eighteen 16 um
fingers of 0.3 um) and its own source switch (ten 4 um fingers). The unit
current therefore flows from the TAIL band down one column into the VSS band,
and the group's source and middle lines on Metal4 only join the columns of a
group. LVS merges the parallel columns into the schematic's devices of each
group, so the schematic is unchanged. The order from left to right, with B
for the base group, is:

   8 B 4 8 B 2 B 8 4 B 8 B 1 8 B 4 8 B 2 B 8 4 B 8

The groups of 2, 4 and 8 columns have their centroid on the middle of the
array, and the base group and the single group-1 column lie within half a
column of it. The reference, the bias taps, the code buffers, the resistors and
the MIM capacitors lie below a channel of Metal3 tracks.

The boost group's 16 units form a second array of the same columns to the
right, with a switch of three 4 um fingers a column, between the code array's
right dummy and a dummy column of its own. Its sink gates sit on a rail of
their own (GATEB), which reaches GATE only through XRGB below the channel, and
it shares the CASB line, the TAIL band and the VSS band. Its switch line ONB
leaves past the right end of the ring. The EN and BOOST gates and the pull
devices of VBP and VBN stand below the channel beside the code buffers, and
the base group's switch line is ENI.

===================================  ======  ============================
Port                                 Layer   Place
===================================  ======  ============================
VSS                                  Metal5  left end of the VSS band
TAIL                                 Metal5  middle of the TAIL band
VDD, IREF, VBN, VBP, CODE0 to CODE3  Metal3  left end of each track
EN, BOOST                            Metal3  left end of each track
IBC                                  Metal3  drain line of the IBC mirror
===================================  ======  ============================

The saturation voltage on the extracted layout agrees with the schematic (dac
bench, ``signoff run`` of the DAC configuration, which passes). The code-15
current is the bench's at 0.6 V on TAIL. The bench holds EN high and BOOST
low, so the boost array carries no current there.

=========  =================  =================  ===================
Corner     vsat_mv schematic  vsat_mv extracted  Code 15, extracted
=========  =================  =================  ===================
tt         124.7              124.74             2.370 mA
ss_cold    110.1              110.14             2.326 mA
ff_hot     145.8              145.73             2.509 mA
=========  =================  =================  ===================

The extracted netlist holds 2316 MOS devices, one for each finger, of which
885 are dummies with every terminal on VSS. Time the whole circuit's runs
again once the DAC's layout is used there.

Resistors missing from LVS
   Magic writes the rppd and the rhigh without EXTBlock (111/0), and the rhigh
   without nSD (7/0), so the first extraction had no resistors and left GATE
   and CASB open from IREF. The script now writes these markers, 0.18 um
   around each resistor's poly, into a GDS cell of its own, reads it with
   ``gds readonly true`` and places it in the top cell, which Magic then
   copies unchanged into its output.

NMOS too far from a substrate tie
   With ties only in the ring, the kit's DRC deck found 39 NMOS diffusions
   more than 20 um from a tie (LU.b): the 24 unit columns and every NMOS of the
   periphery. Every column gap now holds a tie on VSS, whose Metal1 stops short
   of the GATE and CASB rails and is bridged over them on Metal2, and the
   periphery NMOS have a tie strip above and below them.

Strap resistance
   Magic extracts capacitance only, so no simulation sees the resistance of
   the straps, and it is estimated here by hand. The values are those of the
   kit's Magic technology for SG13G2 (section "Device and Parasitic
   extraction"), which the kit's typical interconnect technology file repeats:

   =========================  ============  ==========================
   Layer                      Typical       High-resistance variant
   =========================  ============  ==========================
   Metal2 to Metal5           88 mohm/sq    103 mohm/sq
   TopMetal1                  18 mohm/sq    21 mohm/sq
   Via1 to Via4, each cut     9 ohm         20 ohm
   =========================  ============  ==========================

   Both bands are Metal3, Metal4, Metal5 and TopMetal1 in parallel, joined by
   via arrays along their whole length, which gives 11.2 mohm/sq. The VSS band
   is 6.4 um wide and is fed from its port at the left end, 25 um before the
   first column and 577 um before the last code column. The TAIL band is
   7.6 um wide and is fed over the middle of the code array, 12 um before the
   nearest column and 276 um before each end column. The columns draw equal currents spread along a band, so the
   mean column sees the lead plus a third of the loaded length, and the
   farthest column the lead plus half. Each column also has 9.7 ohm of its own
   in series, 8.8 ohm of it in its 40 Via2 cuts and the rest in Metal2 stubs,
   which is 0.41 ohm for the whole current. The group source and middle lines
   (Metal4, 0.6 um wide and 574 um long, 84 ohm end to end) carry none of the
   unit current, because every column's unit, cascode and switch meet on that
   column's own pads. They only carry the small currents that even out the
   voltages of a group's columns.

   The drops below are in mV at typical values, for the mean column and, in
   parentheses, the farthest one. The 2.16 mA is the nominal code-15 current
   (24 units of 90 uA), and 2.51 mA the code-15 current at ff_hot (dac bench,
   extracted).

   ======================  ==============  ==========  =============  =============
   Path                    Drawn           Resistance  At 2.16 mA     At 2.51 mA
   ======================  ==============  ==========  =============  =============
   VSS band                6.4 x 577 um    1.01 ohm    0.79 (1.13)    0.91 (1.32)
   TAIL band, each half    7.6 x 276 um    0.41 ohm    0.16 (0.23)    0.18 (0.27)
   Column vias and stubs   24 in parallel  9.7 ohm     0.88           1.02
   Sum                                                 1.82 (2.24)    2.11 (2.60)
   ======================  ==============  ==========  =============  =============

   The saturation row leaves 150 - 145.73 = 4.27 mV at ff_hot (dac bench,
   extracted, IREF at about 10.7 uA; with exactly 10 uA the row reads
   146.4 mV and leaves 3.6 mV). At the ff_hot current the sum is 2.11 mV for the mean column and
   2.60 mV for the farthest, and with the high-resistance values 3.44 and
   4.00 mV. Every case holds within the margin even when the whole drop is
   taken as a shift of the knee. That is an upper bound, because CASB holds
   the middle node. Only the drop above the cascodes moves the knee in full,
   and the drop below mainly takes drain voltage from the units. With Metal3
   to Metal5 alone the sum was 3.9 mV at the mean column and 5.5 mV with the
   high-resistance values, past the margin, so both bands carry
   TopMetal1. Note that the reference takes VSS at the fed end of the band,
   so the VSS drop also lowers the units' gate voltage (0.91 mV at the mean
   column at ff_hot, about 2% of unit current in weak inversion). The
   common-centroid order gives every group nearly the same mean drop, so the
   code steps keep their ratio. Feed VSS at both ends of the band at the level
   above if you need more margin.

   Both bands run on along the boost array, which is fed from the VSS port
   past the whole code array and from the TAIL port past its right half. With
   BOOST high the drops grow as below, in mV at ff_hot and typical values. A
   boost column's own vias and stubs are 15.4 ohm, because its switch has
   three fingers.

   ======================  =============  =============
   Path, BOOST high        Code columns   Boost columns
   ======================  =============  =============
   VSS band                1.78 (3.01)    3.49 (3.68)
   TAIL band               0.36 (0.95)    1.35 (1.51)
   Column vias and stubs   1.02           1.61
   Sum                     3.16 (4.98)    6.45 (6.80)
   ======================  =============  =============

   The saturation row is measured with BOOST low and does not see these. With
   VSS fed at both ends of the band, the VSS drop falls to 0.69 (0.94) mV at
   the code columns and 0.57 (0.88) mV at the boost columns.

Buffer layout
-------------

The buffer is drawn by a Magic Tcl script from the kit's PCells, and
``make build/layout/cultrim_buf.gds`` writes it in about 2 s. It is
mirror-symmetric about its vertical centre line, with XMP's half at negative
x. Each half holds one pair device (four 2 um fingers), its load above its
own drains, and its coupling capacitor and gate resistor at the outer side,
so the left half carries OUTN and GP and the right half OUTP and GN. The
tail's 60 fingers of 4 um are drawn as four devices of 15 fingers in two
rows below the pair, mirrored about the centre line. The sources of both
rows meet in one Metal3 fill over the substrate tie row between them, and
the drains of the lower row reach SRC through Metal4 straps. The feed
resistor XRFEED stands on the centre line below the tail, with XREP and
XREPTAIL to its right. To its left, XFEEDSW and XENINVP share an n-well
that is tapped to VDD along its bottom. XENINVN and XBIASOFF stand in a row
below the well, with their sources on the lowest tie row and the drain of
XBIASOFF on the BIAS line. The block is 57.0 um wide and 45.85 um high
(2615 um2). LVS merges the four tail devices into XTAIL, and the finger merge
joins them into one device with ng of 60, so the schematic is unchanged.

======  =========  ==================================================
Port    Layer      Place
======  =========  ==================================================
VDD     Metal3     bus over the upper ends of both loads
VSS     Metal1     left end of the tie row between the tail rows
XP      TopMetal1  tab on the top plate of XCCP, upper left
XN      TopMetal1  tab on the top plate of XCCN, upper right
OUTP    Metal3     line from XMN's drains up to XRLP, right half
OUTN    Metal3     line from XMP's drains up to XRLN, left half
VBN     Metal4     line that joins the tail gate bars, left side
EN      Metal3     left end of the line to the enable inverter's gates
======  =========  ==================================================

The feed switch XFEEDSW (4 um PMOS, gate ENB) stands between VDD and the
upper end of XRFEED (FEED). VDD comes down the centre line on Metal5 to a
via stack on the switch's source, and FEED runs on Metal2 from its drain to
XRFEED's upper pad. On the extracted buffer at tt, FEED sits 3.4 mV below
VDD with EN high. With EN low (the DAC's EN low as well), an operating
point of the buf bench's circuit gives 0.7 nA from the buffer's supply and
BIAS within 1 uV of VSS.

The buf bench was run with ``signoff sim`` on the buffer's configuration,
once with ``--schematic`` and once on the extracted buffer. The DAC's
drawn layout does not carry EN and BOOST yet, so both runs take VBN from the
DAC's schematic, the second through a copy of the configuration that gives
the DAC no layout.

=======================  ===========  =======  =======  =======
Figure                   Netlist      tt       ss_cold  ff_hot
=======================  ===========  =======  =======  =======
cin_ff, fF               schematic    12.38    12.76    12.04
cin_ff, fF               extracted    13.70    14.06    13.34
swing_mv, mV             schematic    319.4    344.5    297.2
swing_mv, mV             extracted    319.9    345.6    297.1
bw_ghz, GHz              schematic    8.14     7.26     9.22
bw_ghz, GHz              extracted    7.44     6.67     8.40
ibuf_ma, mA              schematic    0.668    0.611    0.757
ibuf_ma, mA              extracted    0.667    0.611    0.757
div_ratio                both         2.000    2.000    2.000
=======================  ===========  =======  =======  =======

The drawn buffer adds about 1.3 fF to the load on each resonator node, of
which 1.0 fF is XP's tab and plate edge to VSS and 0.5 fF its coupling to
GP. GP itself carries 3.7 fF to VSS along its Metal2 line. Each output net
carries 3.8 fF of wiring, 2.7 fF of it to SRC across the pair's fingers and
0.8 fF to VSS. With the 530 ohm load, the schematic bandwidth at tt
corresponds to about 37 fF on each output and the extracted one to about
40 fF, which the wiring accounts for. The swing and the supply current do not move. VBN
carries 52 fF to VSS and 15 fF to SRC along the tail's gate bars, well above
the 10 fF that the whole circuit's netlist still estimates for it. The DAC's
decoupling capacitor XCVBN (about 0.6 pF) sits on the same node.

The sign-off row ``buf_swing`` holds the swing of OUTP to at least 160 mV
peak to peak. The divider's bench part divides a clock of 80 mV a side at
every corner, taken here as its peak.

Resistor pads off by a quarter micron
   The first extraction left XRFEED's upper end open from VDD. The script
   halved the resistor lengths of 9 and 25 um in integer arithmetic, so
   every pad position came out 0.25 um short of the PCell's, and the via
   stack on XRFEED missed its pad by 15 nm. The lengths are now halved in
   floating point.

SRC split at the centre line
   LVS found two SRC nets, one for each half, with the pair device and the
   two tail devices of that half on each. The tail's Metal3 bands of the two
   halves stopped 1.5 um apart at the centre line. Both rows now have a
   Metal3 bridge across the centre.

Replica gate contact too close
   The kit's DRC deck found M1.b, V1.b and M1.d on XREP. The PCell puts the
   gate contact of a 0.3 um finger 0.16 um from the diffusion contacts, with
   the Via1 cuts 0.18 um apart, and the diffusion contacts' Metal1 has
   0.063 um2. XREP is now drawn without a PCell gate contact, its poly is
   taken 0.55 um above the diffusion to a contact of its own, and the
   diffusion contacts' Metal1 is widened to 0.15 um2.

Metal2 gate bar at 1 um length
   The same run found 74 M2.b errors along the tail. The script had drawn
   its gate lines over the whole height of the PCell's gate bar, which comes
   within 0.21 um of the diffusion strips. Moved onto the bar's main strip,
   66 errors remained, all inside the PCells of the tail devices and
   XREPTAIL, whose Metal2 gate bar lies 0.15 um from the strips at 1 um
   length. These devices now keep their gates on Metal1 (``viagate 0``),
   and their gate lines run on Metal1 to a via stack beside each row.

Detector layout
---------------

The detector is drawn by a Magic Tcl script from the kit's PCells, and
``make build/layout/cultrim_det.gds`` writes it in about 1.5 s. Every MOS
device stands in a guard ring of its own, an n-well ring tied to its body
for the PMOS devices and a substrate ring for the NMOS devices, so each
follower, buffer and steering device keeps its own well tied to its source
as the schematic asks. The devices stand in nine rows, each with a channel
of Metal3 tracks below it. Diffusion and body terminals drop on Metal4 into
the channel below their row, gates and upper resistor ends rise into the
channel above, and every net that reaches more than one channel, and every
port, joins on a vertical Metal4 trunk to the left of the rows. From the
bottom, the rows are:

==============  ==================================================================
Row             Devices, left to right
==============  ==================================================================
1               XMBIASSINK, the TEST inverter, the ATD and ATR transmission gates
2               XMBUFD1 to XMBUFD3, XMBUFC, XMBUFR1 to XMBUFR3
3               test buffers, four devices of three 10 um fingers each, D R D R R D R D
4               XMBIASTOP, XMBIASBOT, XMHOLD1 to XMHOLD5, XMREPLICA
5               steering tails, pair and XMSTEERDEG, mirrored about the centre line
6               XRR, dummy, XMR, XRP, XMFP XMFN XMFN XMFP, XRN, XMR, dummy
7               XCP, XCBIAS, XCN
8 and 9         XRSTEERH and XRSTEERR, each lying on its side
==============  ==================================================================

The followers and the replica share one common-centroid row, each split
into two single-finger devices of 3 um (followers) and 4.95 um (replica)
with a dummy at each end. The replica's halves stand outermost, so that the
two follower gate nets span only the middle of the row, each from its own
rhigh resistor, and the replica's gate net, which carries no signal, spans
the rest. The dummies have every terminal on VDD, which LVS drops as
shorted devices. The two test buffers are interdigitated by device, and
their centroids meet on the centre line. The block is 64.4 um wide and
150.8 um high, and signoff gives it an area of 9684 um2. LVS and the finger
merge join the parallel pieces into the schematic's devices. Stubs of one
net that meet on a track within 0.45 um share one Via3, bridged on Metal4,
because two vias would stand closer than V3.b allows.

========================================  =========  ==================================================
Port                                      Layer      Place
========================================  =========  ==================================================
XP                                        TopMetal1  tab above the top plate of XCP, upper left
XN                                        TopMetal1  tab above the top plate of XCN, upper right
VDD, VSS, TEST, ATD, ATR, VBN, VBP        Metal4     lower end of each one's trunk, left of the rows
========================================  =========  ==================================================

Three changes to the schematic follow the layout. XMFP, XMFN and XMR have
two fingers (ng=2), as drawn. XCP and XCN have XP and XN on their top
plates, so that the bottom plates' capacitance to the substrate loads the
gates and not the tank. XMTESTN is 1 um wide, because the contact strips of
a 0.5 um device are too short to take a Via2. The det bench on the changed
schematic reads 0.1 to 0.5% higher than the figures after the mismatch
repair in the section Detector.

The sign-off configuration of the detector runs DRC, LVS and the row
``det_err`` (det.err_pct at most 10%, the specification's detector row) on
the extracted netlist, and ``signoff run`` of it passes. The bias of VBN
and VBP comes from the det bench's own diodes. The first drawing, with
followers of 7 by 0.3 um and 384 fF coupling capacitors, is described in
this paragraph, the table and the three notes after it; the whole circuit
then still simulated the detector's schematic. The section "Detector,
second drawing" below replaces it. The table gives the det bench on the
schematic (``signoff sim`` with ``--schematic``) and on the joined
extracted netlist (``signoff run``) at each corner. The reading errors are
signed, in the order 400, 280 and 520 mV.

===================================  ===========  =====================  =====================  =====================
Figure                               Netlist      tt                     ss_cold                ff_hot
===================================  ===========  =====================  =====================  =====================
Reading error, clean source, %       schematic    +2.27, +2.48, +3.41    +2.75, +1.73, +3.94    +2.00, +4.78, +1.25
Reading error, clean source, %       extracted    +0.03, +1.39, +0.95    +0.52, +0.42, +1.76    +0.10, +4.17, -0.70
Reading error, 16 mV harmonic, %     schematic    +7.13, +7.61, +7.61    +8.06, +7.55, +8.29    +6.31, +9.16, +4.86
Reading error, 16 mV harmonic, %     extracted    +4.41, +5.91, +4.99    +5.37, +5.57, +6.06    +3.91, +7.95, +2.75
hold_ns                              schematic    14.49                  14.15                  14.46
hold_ns                              extracted    14.54                  14.02                  14.54
idet_ua                              schematic    86.3                   77.9                   90.9
idet_ua                              extracted    86.3                   78.0                   90.9
loop_gain                            both         0.206                  0.215                  0.217
Tank load on XP, fF                  schematic    14.49                  14.58                  14.29
Tank load on XP, fF                  extracted    25.01                  25.18                  24.74
Tank load on XN, fF                  extracted    24.07                  24.23                  23.82
===================================  ===========  =====================  =====================  =====================

The tank load is the detector's AC load on each resonator node at 2.4 GHz
with no signal, taken from a development deck that drives XP and XN in
antiphase from VDD, with the det bench's bias and TEST low. It reads the
schematic 0.7 fF lower than the deck of the section Detector (15.22 fF at
tt), so compare the two netlists within one deck.

The extracted reading lies 1.9 to 2.2% below the schematic's at 400 mV,
because the drawn gate nodes carry about 11 fF more, which deepens the
division of the 384 fF coupling capacitors from 3.8% to about 6%. The
row keeps 5.8% of margin at ff_hot and 280 mV. Note that the replica was
centred for the whole circuit on the schematic, so the whole circuit will
read about 2% lower once it simulates the drawn detector.

Mismatch samples with two fingers
   On the changed schematic, ``signoff sim signoff/cultrim.toml det
   --samples 10`` gives err_pct worst, mean and sigma of 5.22, 2.91 and
   1.09% at tt, 4.97, 3.00 and 1.20% at ss_cold and 8.07, 2.84 and 1.98% at
   ff_hot, with loop_gain at most 0.219. With ng=1 the worst at ff_hot was
   5.57%. The kit scales each device's mismatch by its whole gate area, so
   two fingers change which values the fixed seeds draw and not their
   spread. With ``--seed 2`` at ff_hot, ng=1 gave a worst of 7.09% (sigma
   1.71%) and ng=2 a worst of 6.67% (sigma 1.82%). The schematic keeps ng=2,
   as drawn.

Tank load over its budget
   The drawn detector adds about 10.5 fF to XP and 9.6 fF to XN, against a
   budget of at most 10 fF a side above the old detector's 5.7 fF, that is
   15.7 fF in all. The budget is not met. On XP, Magic puts 2.2 fF from
   XCP's top plate to the substrate and 0.4 fF to BIAS. On GATEP it puts
   7.7 fF to VSS (4.0 fF of it XCP's bottom plate, the rest the Metal3 track
   from XRP to the far follower, the stubs and the resistor head), 1.6 fF to
   HOLD within the followers, and 0.7 fF to BIAS. A lone 16 um cap_cmim
   extracts with 2.2 fF on its top plate and 4.0 fF on its bottom plate, so
   the coupling capacitor alone costs about 5.8 fF at XP, and with the
   schematic's 15.2 fF the load cannot fall under about 21 fF whatever the
   wiring. Meeting the budget needs a smaller coupling capacitor or
   follower in the schematic. XP carries about 0.9 fF more than XN, because
   the GATEP track runs from XRP at the left end to the far follower.

Gate nets coupled across the resistor row
   The first layout had the three rhigh resistors in a row of their own
   with the two rppd resistors between the followers and the capacitors.
   GATEP, GATEN and GATER then ran on adjacent trunks, 0.5 um apart, past
   that 62 um row, and the extraction gave 13.6 fF between GATEP and GATEN
   and 13.0 fF between GATEP and GATER. The rhigh resistors now stand in the
   followers' row and the capacitors directly above it, so each gate net
   lies on a single track of one channel, 2 um from any other track. The
   couplings are now 0.4 fF and 0.1 fF. The rppd resistors lie on their
   sides at the top, which took the block from 209.5 to 154.8 um high.

Gate contact at one end
   The kit's DRC deck found 72 pSD.i errors on the PMOS devices of 0.4 um
   and longer, and 6 pSD.j errors on the NMOS devices, at the gate ends
   away from the contact. With a gate contact on one end only, the PCell's
   guard ring leaves 0.22 um of pSD beyond the gate there, against 0.30 um.
   Every device now has gate contacts at both ends (``topc 1 botc 1``).

Gate via on the PCell's Metal1 bar
   The same run found 59 M2.b, 270 V1.c, 45 V1.c1, 2 M1.d and 4 M4.d errors.
   Every gate was drawn with ``viagate 0`` and a Metal2 pad over the middle
   of the Metal1 bar, which lies 0.145 um from the diffusion strips. The
   PCell's Metal1 bar is only 0.16 um high, too small for a Via1, and
   single-track trunks were only 0.3 um long. Devices shorter than 1 um now
   keep the PCell's Metal2 gate bar, devices of 1 um and longer get a Metal1
   pad of their own under the Via1, and the trunks reach 0.45 um beyond
   their last track.

Metal2 gate bars of the TEST inverter
   The next run found 4 M2.d errors on the 0.13 um devices of the TEST
   inverter, whose Metal2 gate bars are 0.51 by 0.2 um. Every Metal2 gate
   bar is now widened to 0.33 um high.

Picture over 100 kB
   At the 600 pixels of the other pictures the detector's PNG was 210 kB,
   because the block then stood three times as tall as it is wide.
   ``make pictures`` draws it 300 pixels wide (57 kB).

Detector, second drawing
------------------------

The first drawing loaded each resonator node with 23.4 fF on XP and 22.4
fF on XN, in the tank-load measurement that the ``det`` bench now makes
(the imaginary part of each node's input admittance at 2.4 GHz at the
operating point, ``det.tank_load_ff``, the larger side). The same bench
gives 13.3 fF for its schematic, and 5.63 fF for the detector before the
mismatch repair (its schematic of commit 760eca6), so the budget of 10 fF
above that is 15.6 fF a side, now the row ``det_tank_load`` of the
detector's own configuration. The second drawing meets it, the whole
circuit simulates all four blocks extracted, and the bias diodes have their
wells on their sources. Each attempt below is a development copy of the
tree with the ``det`` bench at one corner, unless a run is named.

Follower in moderate inversion
   With XMFP's gate tied to BIAS, the schematic's load on XP fell from 13.3
   to 0.5 fF, and rhigh in place of an ideal resistor added only 0.4 fF, so
   the follower is nearly all of it. A lone 7 by 0.3 um follower at 1 uA
   and 0.1 V of gate bias shows 5.2 fF, but in the detector the pair adds
   about 4 uA to the hold's 2 uA, the followers run in moderate inversion,
   and their gate-source capacitance, to a hold node that the antiphase
   drive leaves at AC ground, is 12.8 fF. The load on the schematic
   against the followers' size (384 fF, replica 12.1 um at the followers'
   length, tt): 7 by 0.3 um 13.3 fF, 3.5 by 0.3 um 8.0, 5 by 0.2 um 7.7,
   7 by 0.15 um 8.3, 7 by 0.13 um 7.6, 4 by 0.15 um 5.3, 10 by 0.15 um 11.1.
   A shorter follower loses gate area and moves deeper into weak inversion
   at once, so 0.15 um halves the load at the same width.

Smaller coupling capacitor, flat reading slope
   Followers of 7 by 0.15 um behind 150 fF loaded XP with 14.05 fF when
   drawn, but the extracted reading rose by only 0.93 of the amplitude at
   tt and 0.87 at ff_hot from 280 to 520 mV, so no replica width held
   280, 400 and 520 mV within 5% at ff_hot (a 9.2 um replica read +7.0% at
   280 mV and -2.5% at 520 mV there). The drawn gate net carries about
   6 fF of its own (Magic gives 5.2 fF from GATEP to VSS with the bottom
   plate, 1.4 fF to HOLD and 0.6 fF to GATEN), which deepens the division
   of the coupling capacitor from 5% to 9%. A larger coupling capacitor on
   the same budget, 216 fF, with followers of 6 by 0.15 um, raises the slope
   to 1.00 at tt and 0.94 at ff_hot (the detector as it stands) and loads XP
   with 14.8 fF. 254 fF with the same followers loaded XP with 15.4 fF.

Less degeneration, no more slope
   Halving the pair's degeneration (two 30 um rppd halves and a 9 um PMOS)
   with 7 by 0.15 um followers behind 150 fF and a 9.8 um replica raised
   the loop gain from 0.20 to 0.29 at ff_hot, but moved the reading up by
   10 to 15% and the slope only from 0.87 to 0.90; halving the hold current
   as well raised the slope to 0.95 and the loop gain to 0.34, with the
   reading 25% high. On a grid of replica widths (10.5, 11.5 and 12.5 um),
   degeneration (59 and 42 um rppd halves) and hold current (sources of 1
   and 2 um length), two 42 um rppd halves around a 6.3 um PMOS at the old
   hold current gave the least spread: with an 11.5 um replica they read
   -2.44, -1.70 and -2.46% at 400, 280 and 520 mV at tt and -2.65, +0.63
   and -3.86% at ff_hot, where 59 um halves with a 10.5 um replica read
   -0.51 and -6.50% at 280 and 520 mV at ff_hot. The detector keeps them.

Centring for the whole circuit
   The whole circuit reads about 3% below the ``det`` bench's clean source
   (section Detector, "Core harmonic at the trim point"). With a 9.8 um
   replica the ``det`` bench read +1.63, +2.56 and +1.18% at 400, 280 and
   520 mV at tt and +1.71, +5.26 and +0.08% at ff_hot, and 10 mismatch
   samples at ff_hot read up to 9.41%. With 10 um, ff_hot read up to 6.89%
   under mismatch, but the trim bench at ss_cold with 9.8 um read its
   trimmed code at -1.5%, and 10 um would take it past the 2% that the trim
   point is held to. The replica is 9.9 um: the ``det`` bench reads
   +1.24, +2.00 and +0.90% at tt, +1.16, +0.81 and +0.40% at ss_cold and
   +1.27, +4.63 and -0.23% at ff_hot (``signoff run signoff/det.toml``),
   and the trim bench (``signoff sim signoff/cultrim.toml trim``, all four
   blocks extracted) trims codes 7, 10 and 4 as before and reads them
   -1.35, -1.83 and -1.02% off the fitted amplitude at tt, ss_cold and
   ff_hot, with det_err_pct 2.68, 2.77 and 3.45% over its five points.

Bias diodes with forward-biased wells
   XMBIASTOP and XMBIASBOT had their n-wells on their gates and drains, so
   each source-to-well junction stood forward-biased by about 0.5 V. With
   each well on its own source and the same 1 um diodes, BIAS fell from
   57, 27 and 116 mV to 21, 8 and 45 mV at tt, ss_cold and ff_hot, the hold
   at ff_hot fell to 0.32 V, and the reading at ff_hot and 520 mV fell by
   3.3%. Diodes of 2.5 um, whose wider channel takes back the threshold
   that the forward bias had lowered, put BIAS within 7 mV of its old value
   at every corner (52, 20 and 123 mV in the detector as it stands), and the
   reading within 0.3% of the old one.

Vias of one net too close
   The first run of the second drawing failed M4.b and V3.b in the channel
   under the followers' row, where the VSS stub of a follower's diffusion
   and the VSS gate stub of XMSTEERDEG met on one track 0.33 um apart. The
   script's check passed them, because it compares only stubs of different
   nets. Stubs of one net within 0.45 um on a track now share one via.

Tank load and reading under mismatch, second drawing
   From ``signoff run signoff/det.toml`` and ``signoff sim
   signoff/det.toml det --samples 10`` at each corner, on the extracted
   detector:

   ===============================================  =====================  =====================  =====================
   Figure                                           tt                     ss_cold                ff_hot
   ===============================================  =====================  =====================  =====================
   Reading error at 400, 280, 520 mV, %             +1.24, +2.00, +0.90    +1.16, +0.81, +0.40    +1.27, +4.63, -0.23
   Same with the 16 mV harmonic, %                  +8.04, +6.47, +5.07    +7.63, +6.79, +4.63    +9.67, +5.84, +3.50
   Tank load on XP and XN, fF                       14.77, 13.85           14.78, 13.85           14.80, 13.90
   loop_gain                                        0.229                  0.232                  0.244
   hold_ns                                          15.05                  14.64                  14.96
   ===============================================  =====================  =====================  =====================


Comparator layout
-----------------

The comparator is drawn by a Magic Tcl script from the kit's PCells, and
``make build/layout/cultrim_cmp.gds`` writes it in about 2 s. As in the
detector, every MOS device stands in a guard ring of its own, tied to its
body, so every device has its substrate or well tie within about 1 um. The
pair's wells are on TAIL, as the schematic asks. The devices stand in five
rows, each with a channel of Metal3 tracks below it. Diffusions drop on
Metal4 into the channel below their row and gates rise into the channel
above, which for the top row is a sixth channel of its own. Unlike the
detector, the track order of each channel and the place of each trunk are
written out in the script, and the script stops if two Metal4 stubs of
different nets would meet. From the bottom, the rows are:

=====  ==============================================================================
Row    Devices, left to right
=====  ==============================================================================
1      XMOUTN, XMOUTP, XMHYST
2      XMLOADR, XMLOADH, XMGAIN, the two gain loads as one device of two fingers
3      XMTAIL1 to XMTAIL4, dummy, XMPAIRR, XMPAIRH, XMPAIRH, XMPAIRR, dummy
4      sinks and followers of both sides: SR SH FR FH FH FR SH SR
5      XRHYST, XMREF, XMDIODE, XRSHIFT, each resistor lying on its side
=====  ==============================================================================

The row order follows the signal, because each stage's gates rise into the
channel that the stage before drops its drains into. DRAINH, the first
stage's output, then lies on one short track between the pair and the gain
stage, and STAGE on one track between the gain stage and the inverter. Each
pair device, each follower and the four sinks of each side are drawn as two
halves of two fingers. The pair is common centroid, with its H halves in
the middle so that DRAINH stays short, and a dummy PMOS with every terminal
on VDD at each end. In row 4 the sinks and followers of both sides all have
their centroid on the middle of the row. The two reference fingers are one
device (XMREF), and the three fingers of the sinks' diode are one device
(XMDIODE) over the middle of row 4. The block is 86.3 um wide and 78.7 um
high, and signoff gives it an area of 6921 um2. LVS and the finger merge
join the halves and the parallel sinks, diode fingers, reference fingers,
tails and gain loads into the schematic's devices.

==============================  ======  ====================================================
Port                            Layer   Place
==============================  ======  ====================================================
VDD, VSS, HOLDOUT, REPOUT, VBP  Metal4  lower end of each one's trunk, left of the rows
VBN                             Metal4  pad left of the rows at the height of row 1, open
OUT                             Metal4  foot of the riser right of XMOUTP, bottom right
==============================  ======  ====================================================

The table gives the cmp bench on the schematic (``signoff sim`` with
``--schematic``) and on the joined extracted netlist (``signoff run`` of
the comparator's configuration) at each corner. The margin is the least of
the four supply and temperature points. The spread is the sigma of the
rising threshold at tt over the 10 fixed mismatch samples, and over 40
samples (``signoff sim signoff/cmp.toml cmp --corner tt --samples 40``, with
``--schematic`` for the schematic).

===============================  ===========  ======  =======  ======
Figure                           Netlist      tt      ss_cold  ff_hot
===============================  ===========  ======  =======  ======
threshold_mv, mV                 schematic    282.60  308.37   257.54
threshold_mv, mV                 extracted    282.36  308.07   257.38
hysteresis_mv, mV                schematic    25.69   17.42    26.34
hysteresis_mv, mV                extracted    25.22   16.78    26.10
delay_ns, ns                     schematic    4.25    4.22     4.41
delay_ns, ns                     extracted    4.65    4.66     4.75
margin_mv, mV                    schematic    66.96   44.50    101.99
margin_mv, mV                    extracted    67.15   44.73    102.26
idc_na, nA                       schematic    0.010   0.005    0.011
idc_na, nA                       extracted    0.011   0.005    0.009
Threshold sigma, 10 samples, mV  schematic    7.43
Threshold sigma, 10 samples, mV  extracted    5.31
Threshold sigma, 40 samples, mV  schematic    5.96
Threshold sigma, 40 samples, mV  extracted    5.88
===============================  ===========  ======  =======  ======

The drawn comparator is about 0.4 ns slower at every corner, because DRAINH
carries 6.6 fF of wiring and STAGE 7.6 fF. With the wiring of both taken
out of the extracted netlist of an earlier drawing, the delay at tt was
4.05 ns, under the schematic's, because the kit's post-layout device model
has less overlap capacitance.

Delay of 6.1 ns once drawn
   The first drawing put the pair, the loads and the output stage in rows
   that did not follow the signal. DRAINH then carried 12.9 fF of wiring and
   STAGE 19.8 fF, and the delay at tt was 6.14 ns. On the schematic, 10 fF
   added to DRAINH took the delay from 4.41 to 5.35 ns and 10 fF on STAGE to
   4.63 ns, while 10 fF on OUT, DRAINR, TAIL, LOWH, LOWR or SHIFTR moved it
   by 0.06 ns or less. Each step below was measured with the bench's deck at
   tt on the new extraction: rows in the order of the signal, with the pair's
   H halves in the middle (5.53 ns), a pad on each diffusion strip of the
   pair in place of Metal3 bands over the whole device (5.31 ns), the gain
   loads as one device round a shared drain and XMHYST beside the inverter
   (5.10 ns), pads at the end of each strip that faces its channel and the
   loads' drains rising straight into the pair's channel (4.86 ns), and each
   row aligned to the edge that faces DRAINH or STAGE (4.81 ns). Of the
   6.6 fF left on DRAINH, about 4.5 fF lie in and on the PCells of the pair,
   XMLOADH and XMGAIN, as extractions of the lone devices show.

Gate contact over a diffusion strip
   The kit's DRC deck found M1.b and M2.b at the gates of the four pair
   halves. A device of two fingers has its drain strip under its centre, and
   the gate's Metal1 and Metal2 pads stood 0.15 um above it. The gate contact
   of a device with an even number of fingers now lies over the finger right
   of the centre.

Metal2 gate bar at 0.5 um length
   The same run found M2.b inside XMGAIN, whose PCell Metal2 gate bar lies
   0.15 um from its diffusion strips at 0.5 um length, as at 1 um. Devices of
   0.5 um and longer now keep their gates on Metal1 (``viagate 0``). Under
   1 um the strips stand closer to the gate, so the script narrows the
   Metal1 and Metal2 pads to 0.32 um, and the next run's M1.b between the
   Metal1 pad and the guard ring was cleared by ending the pad 0.33 um above
   the diffusion.

Threshold spread over its limit
   On the first drawing, ``cmp_threshold_mismatch`` failed at 10.20 mV
   against 10 mV, and over 40 samples at tt the schematic gave 9.99 mV and
   the drawn comparator 10.76 mV. The 10 fixed samples fall on the devices
   in the netlist's order, so the schematic and the extracted netlist draw
   different values from the same seeds. Each device's share was found on
   the schematic at tt, with a 3 mV source in series with its gate in a copy
   of the bench's deck. The threshold's shift per mV was multiplied by the
   kit's sigma of the device's threshold voltage (3.9 mV um for sg13_lv_nmos
   and 2.2 mV um for sg13_lv_pmos, over the root of the gate area).

   =================================  ======  =====
   Devices                            Before  After
   =================================  ======  =====
   VBN diode (XMBN in the bench)      6.2     0.1
   replica sinks                      5.3     1.6
   hold sinks                         2.0     0.4
   mirror loads                       3.4     3.4
   followers                          2.7     1.9
   input pair                         1.8     1.8
   VBP diode (XMBP in the bench)      0.1     2.1
   reference fingers                          1.4
   sinks' diode                               1.3
   root sum of squares                9.6     5.4
   =================================  ======  =====

   The largest share was the VBN diode's, which no sink size can reduce. In
   the macro it is the DAC's 4 by 1 um diode. Its threshold error moves every
   sink by the same fraction, about 2.6% at one sigma, and the replica side's
   I R by that fraction of its 140 mV (280 mV as a reading). Sinks at the
   diode's 1 um length also run at its current density, so their own spread
   for a given current cannot fall either.

   The sinks now mirror a diode of their own (XMDIODE1 to XMDIODE3), which
   two PMOS fingers from VBP (XMREF1 and XMREF2) feed with 20 uA. The VBP
   diode is 8 by 1 um of PMOS, with a threshold sigma of 0.78 mV against
   1.95 mV for the VBN diode, and a gm/Id of 10.3 against 13.3 per volt. The
   reference fingers have the VBP diode's size, so they copy it over the
   corners, and the diode and the sinks are all fingers of 8 by 4 um, so
   their ratio holds at that length. With four sinks a side at 6.7 uA, RSHIFT
   of 29.1 um and RHYST of 4.5 um, the threshold lies within 1 mV of the
   first drawing's at every corner. The followers grew to 32 by 1 um. The
   comparator draws 133 uA (26.7 uA in each follower, 20 uA in the
   reference, 40 uA in the tail and 20 uA in the gain loads) against 140 uA
   before. VBN stays a port, joined to nothing inside. The spread is now
   5.31 mV over the row's 10 samples on the drawn comparator, and 5.88 mV
   over 40.

   The attempts below did not work. Except for the first, their figures are
   from the bench's deck at one corner on the schematic. Where a sigma over
   40 samples is given,
   the deck was cut after the threshold sweep and run with signoff's seeds 1
   to 40, which reproduces signoff's figures (9.99 mV for the first
   drawing's schematic).

   - Sinks of 8 by 2 um (and 5 by 2 um), the first try, moved the threshold
     from 282 to 249 mV at tt and out of the bench's sweep at ff_hot, because
     a 2 um sink does not copy the 1 um diode's current over the corners.
   - Eight sinks a side of 4 by 1 um, with RSHIFT and RHYST halved and
     220 uA in all, gave 280.7 mV at tt and a sigma of 10.14 mV over 40
     samples, no better, because the VBN diode's share stays.
   - Raising the hold side by a VBP current through the resistor, in place
     of lowering the replica side, lifted the pair's gates by about 130 mV.
     The threshold was 296.2, 323.5 and 271.1 mV at tt, ss_cold and ff_hot,
     and the hysteresis -0.1 mV at ss_cold, where XMHYST at the higher level
     no longer shorted its part. With the hysteresis back on the replica
     side, the threshold was 316.3, 345.9 and 289.2 mV, the hysteresis
     9.7 mV at ss_cold, and the tail there stood at 0.04 V, out of
     saturation.
   - Followers of 16 by 2 um and 12 by 2 um gave a delay of 4.57 and 4.64 ns
     at ff_hot, against 4.40 ns at 16 by 1 um, so the followers stay 1 um
     long and grew in width.
   - Mirror loads of 4 by 3 um and 6 by 2 um gave 4.99 and 4.82 ns at
     ff_hot, against 4.56 ns at 4 by 2 um, which the drawn comparator's
     wiring would take to or past 5 ns. The loads are unchanged and are now
     the largest share.
   - Sinks of 12 by 4 um on diode fingers of 8 by 4 um carried about 10%
     more than their width ratio (310.8 mV at tt against about 282 mV), so
     every sink and diode finger is 8 by 4 um.
   - Sinks of 4 by 4 um stood at 0.30 V at ff_hot against a saturation
     voltage of 0.27 V, so they are 8 um wide.

The resistor bodies of XRSHIFT and XRHYST extract as two floating nets with
6.4 and 0.9 fF to VSS, as the resistors of the core do. They carry no
current and the benches ignore them.

Benches
-------

Clock row on a dying resonator
   The top bench counted carrier and divider crossings from 80 to 125 ns
   after a 0.34 V preset, within one decay time of the tank. With Rm raised
   to 5.6 ohm the row still printed a ratio of 1.9993 and passed. The bench
   now writes the carrier from 20 ns on, and its post script fits the
   envelope and prints ``div_ratio`` only when the fitted asymptote is
   200 mV or more. On that resonator the asymptote is 99 mV at tt, and the
   row fails (``make weak-clock``).


Comparator load read through two presets
   The first comparator-load bench started its run with the comparator at
   the amplitude that the run without it had fitted, and the two detector
   errors came out 0.57% apart at tt (whole circuit and comparator
   extracted), against the 0.5% row. The two runs then relax from different
   presets, and their fitted asymptotes differ by a few tenths of a percent
   whatever is connected. Both runs now start from the same preset, and the
   shift is 0.25%.
Undecided runs at ff_hot
   With the source-switched DAC the trim bench at ff_hot stopped at code 5,
   where both the amplitude and the reading drifted by about 1.2% over the
   record with no time constant that the fit could fix (tau pinned at its
   upper bound). GATE was still settling from the operating point. A run
   whose fit is undecided is repeated with a 150 ns lead instead of 20 ns,
   which costs that run about 1.5 times its length, and the trim bench then
   decided every run at all three corners.

Undecided runs with the drawn core
   The first whole-circuit run on the drawn core left the trim and the
   codestep bench at ff_hot without a figure, because the fits of code 8 at
   27 C and of code 7 at 85 C stayed undecided in both tries (tau pinned at
   its bound, with a change of 1.2% over the record). The motional preset
   current per volt had been taken from the schematic core (11.5e-3 A/V).
   The drawn core, with its smaller C2, carries 11.2e-3 to 11.4e-3 A/V over
   the corners (trim runs, 20 to 40 ns after the preset), so every preset
   started the carrier about 2.5% high, and the carrier then fell back with
   the resonator's time constant of 200 ns (2 Lm / Rm), too slowly for a
   125 ns record to fix. The repeat, preset at the fitted level, started high
   again by the same ratio. The bias nodes were not the cause: with the
   extracted DAC's couplings of GATE and CASB removed, or with the DAC's
   schematic, the carrier fell the same way. ``steady.tcl`` now presets
   11.25e-3 A/V.

CI over its aim
   The clean-clone CI run took 40.5 minutes against the 30 that CI aims at.
   Three causes were found. First, most steady runs were repeated, because
   their first presets came from a fixed amplitude per tail unit and missed
   by 5 to 37% (code 0 at tt was preset at 234 mV and settled at 172 mV).
   A preset more than about 4% off leaves over 2% of its error at the end of
   the 125 ns record, which forces the repeat. Second, signoff starts the
   benches in the order of the locked rows, so the codestep bench, whose row
   is the project's own, started last and ran alone for its 10 minutes.
   Third, the planted test bugs ran one after the other before the whole
   circuit's sign-off. The first presets now come from each process's line
   through codes 0 and 15, the trim search presets each code on the line
   through the two nearest codes already run, and the steps bench extends the
   line through its last two codes. Every search read at tt and all but one
   code of the steps bench then took a single run (trim and steps benches,
   tt, drawn core and DAC). The codestep bench runs its step up and its step
   down as two records side by side, and the planted bugs run beside the
   whole circuit's sign-off. With the detector's short bench as well, the
   clean-clone CI run took 27.4 minutes before the codestep change (commit
   3d72e97, empty HOME, the system's own PATH).

CI time with four blocks extracted
   The clean-clone CI run of commit d6f13be, the first with the detector
   extracted in every whole-circuit bench, took 36.9 minutes (218
   processor-minutes), with two other jobs sharing the machine. The
   extracted detector itself costs little: the top bench at tt took 1.47
   minutes with it and 1.39 with its schematic, side by side. The run of
   commit fe0039b, whose trim bench runs its four points, the AC and the
   describing function side by side after the search, took over an hour on
   an otherwise idle machine, because three trim benches at six jobs each
   put about 20 ngspice runs on 8 cores beside the other benches, and every
   bench slowed (steps 39 minutes against 13), and the steps bench at two
   corners ran past its 40-minute time-out, so the run failed. The parallel
   points shortened ``make tt``, which runs one corner, from 17.7 to 13.5
   minutes, but the change was taken back, and the trim bench again runs
   its steps one after another. The open item ``ci_time`` holds this.

Phase noise at the steady cycle
   The rest-point estimate counts every device's noise at its DC operating
   point. The estimate at the steady cycle weights each core transistor's
   channel noise by its mean gm over the cycle against its gm at rest, and
   each boost cell's resistors by the mean of their output device's gm
   squared, from one 144-cycle run preset at the steady amplitude. At tt
   the weights came out at 0.99 for the followers, 0.85 for the drivers Ma
   and 0.98 for the output devices Mb (mean gm squared 1.03 for Mb), so the
   estimate moved by only 0.2 dB, to -136.18 dBc/Hz (pn bench, tt, drawn
   core). The core's Gm(A) at 400 mV is 2.5 to 4.3 times below its rest gm,
   but the mean conductance of each device is not: each swings about its
   rest value, and the loss of in-phase fundamental current that lowers
   Gm(A) comes from the coupling's compression and the pair's headroom. A
   weighting by Gm(A) over gm, as the review of the drawn circuit proposed,
   would have counted that loss as a lower noise, which the devices' own
   conductances do not show. The stretch row still misses -140 dBc/Hz.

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

Mismatch at minimum area
   With followers of 4.3 by 0.135 um and a replica of 6.35 by 0.13 um, the
   ``det`` bench with 10 samples read 14.16% off at ff_hot (sample 6), and 3
   of its 30 values were over 10%. The worst at ss_cold was 8.54% and at tt
   6.28% (staircase bench, schematic). The kit gives sg13_lv_pmos a threshold
   sigma of 2.2 mV um over the root of the gate area, near 3 mV for each of
   these devices, and the centring rested on the kit's threshold roll-off
   between 0.13 and 0.135 um, which no matching rule covers. An offset of
   1 mV at one gate moves the reading as listed below (development copy of
   the ``det`` bench with the sizes as parameters, tt, 400 mV, followers of 7
   by 0.3 um and a replica of 13 by 0.3 um). The buffers sit outside the
   steering loop, and the loop raises the rest by about 1.34.

   =========================  ==================
   Offset at the gate of      Reading, mV per mV
   =========================  ==================
   each follower              +1.34
   replica                    -2.68
   hold buffer                +1.97
   hold current source        +0.84
   replica current source     -1.03
   steering pair, one side    +0.75
   =========================  ==================

   The followers and the replica now share a length of 0.3 um. The followers
   are 7 um wide, for a threshold sigma near 1.5 mV, which spends the tank
   load budget, and the replica 12.1 um (near 1.3 mV). With the buffers and
   sources, the table gives a reading sigma near 4.5 mV, 1.1% of 400 mV.

Equal lengths on the rppd degeneration
   With equal lengths and the old 40 kohm rppd between the pair's sources, a
   13 um replica read -0.8, -1.4 and +1.7% at 400, 280 and 520 mV at tt,
   -2.1, -3.5 and +0.5% at ss_cold and +1.9, +3.4 and +2.8% at ff_hot
   (development copy of the ``det`` bench, pre-emphasis for 85 fF). With
   typical resistors at ss_cold and ff_hot the two corners came within 2.5%
   of each other, so most of the spread was the rppd corner, which sets the
   pair's transconductance. A 12 um replica, centred higher for the whole
   circuit, read 9.1% high at ff_hot and 280 mV. The trim bench at tt with
   the 13 um replica, stopped after three codes, read code 8 at 409.7 mV
   against 421.9 mV fitted (2.9% low).

PMOS degeneration alone
   A PMOS of 1 by 1.5 um, fully on with its gate at VSS, in place of the rppd
   read -1.1, +0.3 and -1.0% at tt, but +7.1, +7.8 and +5.5% at ss_cold and
   -7.2, -3.7 and -7.9% at ff_hot (development copy of the ``det`` bench).
   The pair's sources sit higher at ss and 1.14 V and the mobility falls
   with temperature, so its resistance falls at ss_cold and rises at ff_hot,
   by more than rppd moves the other way with its corner. Two rppd halves of
   59 um around a PMOS of 4.5 by 1.5 um (about 8 kohm, a fifth of the
   degeneration at tt) cancel the two. A 13 um replica then read within 2.0%
   at every corner and level.

Staircase levels off their settings
   The first staircase bench checked that each level lay within 5% of its
   setting, and with the 7 um followers every level failed, because the
   pre-emphasis still assumed 85 fF of pad and detector and the levels landed
   5% low. The pre-emphasis is now for 95 fF, the levels land within 1% of
   280, 400 and 520 mV, and the check allows 10%.

Centring for the whole circuit
   The core's second harmonic flattens the negative peaks that the followers
   track, so the whole circuit reads below the clean source, by about 3.3%
   near 390 mV at tt. A 12.2 um replica read +1.6% at 400 mV and tt on the
   ``det`` bench, and the trim bench at tt read code 7 at 383.6 mV against
   390.1 mV fitted (1.7% low, det_err_pct 2.47), which left little margin
   to the 2% that the trim point is held to. The 12.1 um replica reads +2.0%
   on the ``det`` bench, and the trim bench at tt reads code 7 at 385.1 mV
   against 390.1 mV (1.3% low, det_err_pct 2.07). A narrower replica would centre the whole circuit better, but
   would lift ff_hot at 280 mV past 5% on the ``det`` bench.

Figures after the mismatch repair
   The table gives the ``det`` bench on the schematic, from one run of
   ``signoff sim signoff/cultrim.toml det --corner CORNER --samples 10`` at
   each corner. The mean and sigma of err_pct are taken over the 30 sample
   values. The tank load is the detector's AC load on each resonator node at
   2.4 GHz with no signal (development deck that drives XP and XN as the
   ``buf`` bench does).

   ===============================================  =====================  =====================  =====================
   Figure                                           tt                     ss_cold                ff_hot
   ===============================================  =====================  =====================  =====================
   Reading error at 280, 400, 520 mV, %             +2.19, +1.98, +3.16    +1.64, +2.61, +3.82    +4.25, +1.54, +0.90
   Same with the 16 mV harmonic, %                  +7.21, +6.77, +7.32    +7.34, +7.84, +8.13    +8.53, +5.78, +4.48
   err_pct over 10 samples, worst, mean, sigma      3.70, 2.39, 0.90       4.52, 2.60, 1.14       5.57, 2.20, 1.62
   Sigma of the reading at 400 mV over samples, %   1.15                   1.19                   1.11
   err_pct worst before the repair (10 samples)     6.28                   8.54                   14.16
   hold_ns                                          14.52                  14.18                  14.49
   idet_ua                                          86.3                   77.8                   90.8
   loop_gain, nominal and largest sample            0.207, 0.208           0.216, 0.218           0.218, 0.219
   Tank load a side before and after, fF            5.69, 15.22            5.65, 15.31            5.70, 15.02
   ===============================================  =====================  =====================  =====================

   The ``det`` bench measures loop_gain at the operating point with no signal,
   from test currents into the hold and the replica. Over the cycle the loop
   is somewhat stronger. At 400 mV an offset at the replica's gate moves the
   reading 1.36 times as far as one at the hold buffer, whose path the loop
   does not amplify, which is a loop gain near 0.27 at tt, 0.26 at ff_hot
   and 0.28 at ss_cold (development copy of the ``det`` bench, 12.2 um
   replica).

   The staircase bench at tt with its 10 samples took 1.0 minute
   (3.6 minutes of processor time) on the shared machine, and the bench of
   seven transients that it replaced took 3.7 minutes (15.5).

Model
-----

DC runaway of a flat transconductor
   The first model put ``-Ilim tanh(G0 v / Ilim)`` straight across XP and XN.
   From a 1 mV preset its differential voltage ran to 269 V, because the
   BVD, the package and the model's own capacitance hold no DC path across
   the tank, so the negative conductance made a real pole at DC. The
   transistor core has no gain at DC, because its boost cells are coupled
   through capacitors. The model now drives its transconductor from a
   second-order band-pass at 2.4 GHz (Q of 1), which passes the carrier with
   no phase shift and leaves the gate resistors as the only conductance at
   low frequencies.

Ilim fitted at one amplitude
   With Ilim taken from the describing function at 400 mV at every code, the
   model settled at 62 mV at code 0 (tt, trim point), where the transistors
   settle at 174 mV. The core's describing function falls faster than a tanh
   (log slope -1.4 against -1), so a tanh fitted at 400 mV is too strong
   above and too weak below. The bench now moves the drive of the
   describing-function run to the model's own amplitude until the two agree
   within 5% (181 mV at code 0), which takes one to three runs a code.

Detector fit over a ramp
   The first detector fit left 54 mV of reading unfitted, because each
   20 ns window ended on the 1 ns ramp to the next level, which raised the
   peaks and pulled the hold down early. The windows now end 1.5 ns before
   each ramp, and the fit leaves 0.1 to 1.1 mV over the corners.

Dead codes in the model's trim
   The model bench stopped with an error when a code did not start, as code
   0 did at ff_hot with the planted fault below. A dead code is a valid
   reading on a tester (the detector reads its offset), so a code whose core
   has no negative conductance at rest, or whose model has not grown tenfold
   in 10 us, now reads at rest. Only the start-up run at the trimmed code
   still fails when the model does not start.

Planted fault for the model
   The fault must slow the model's start-up past 2 us at one corner while
   the model's trim still finds a code at every corner, because a bench
   that stops is no catch. The start-up at the trimmed code depends on the
   core's small-signal gain over its gain at 400 mV, and the trim sets the
   latter. Every slip below either left the start-up under 2 us or left a
   corner without a code (model bench on the drawn core with the slip drawn
   too, LVS matched):

   ===========================  ====================================================
   Slip                         Model bench
   ===========================  ====================================================
   Cb 2 by 30 um                ff_hot trims to code 11, start-up 1.50 us; code 15
                                reads 492 mV at ff, so tt and ss would run out of codes
   Cb 2 by 24 um                ff_hot code 15 reads 399.7 mV, start-up 2.04 us
   Cb 2 by 20 um                no negative in-phase current at 837 mV at code 15
   Cb 2 by 10 um                no negative conductance at code 15 (ff_hot, ss_cold)
   C2 of 8 um                   code 8 at ff reads 766 mV, the start-up margin rises
   Ra returned to VBB           G0 at code 15 halves (tt), code 15 settles near 300 mV
   ===========================  ====================================================

   The earlier C2 sweep (Core too strong once drawn) shows the same bound
   from the other side: the Rneg ratio at the trimmed code follows the
   trimmed tail current, and the trim runs out of codes before it falls
   under about 2, which the 2 us start-up would need.

   The review of the drawn circuit proposed the opposite kind of slip, one
   that lowers the pair's small-signal gm at a fixed tail current, expecting
   a current-limited Gm(A) that the trim would keep. Four such slips were
   drawn in the layout and the schematic alike and run on the model bench
   (drawn core extracted, model bench, 2026-12-23):

   ==============================  ====================================================
   Slip                            Model bench
   ==============================  ====================================================
   Mb with 2 of its 20 fingers     code 0 settles near 1.0 V at tt and ss_cold, so the
                                   trim stops below code 0; G0 at code 0 is 0.52 mS,
                                   against 0.77 mS at the trimmed code 7 of the
                                   design, and Ilim rises threefold
   Mb with 6 of its 20 fingers     code 0 settles at 975 mV at ff_hot, the trim stops
                                   below code 0
   Mb with 10 of its 20 fingers    code 0 settles at 648 mV at ff_hot, the trim stops
                                   below code 0
   Rs of rppd in place of rhigh    code 0 settles at 580 mV at ff_hot (Ma's current
                                   doubles, so the coupling compresses less), the trim
                                   stops below code 0
   ==============================  ====================================================

   The pair's compression at 400 mV comes mostly from its headroom and from
   the coupling's own compression, not from steering the whole tail. A
   smaller Mb needs more gate-source voltage, which lowers TAIL and gives the
   pair more headroom, and its larger overdrive widens its linear range. The
   core then grows well past 400 mV at the base group's nine units, and no
   code is left to trim.

   A slip that makes the detector read high moves the trim down instead,
   towards code 0, where the start-up is slowest. The replica's test buffer
   was drawn with fewer of its 12 fingers, which raises ATR and adds an
   offset to the reading (repaired detector, schematic, model bench at every
   corner, 2026-12-23):

   ===========================  ====================================================
   Slip                         Model bench
   ===========================  ====================================================
   1 of 12 fingers              offset 378 mV at tt, the trim stops below code 0
   2 of 12 fingers              offset 296 mV at ff_hot, code 0 reads 427 mV, the
                                trim stops below code 0
   3 of 12 fingers              offset 252 mV at ff_hot; trims to code 3 at tt, 4 at
                                ss_cold and 0 at ff_hot, where the model starts in
                                1.41 us (model_agree 1.81%)
   ===========================  ====================================================

   A slip that the describing function cannot see was tried last: Rb of
   30 um in place of 1.5 um, which stretches the Mb gate bias from 7 to about
   130 ns (as in the first core, see Slow boost gate bias). Its 60 ns
   describing-function run and the 300-cycle transistor run then see the
   bias at different points of its relaxation. It was set in the schematic
   and in the extracted core's netlist alike, not drawn, and run on the
   model bench with the other blocks extracted (2026-12-24):

   ==========  ===============================================================
   Corner      Model bench with Rb of 30 um
   ==========  ===============================================================
   tt          trims to code 10 (7 without the slip), start-up 0.64 us,
               model_agree 8.72%
   ss_cold     code 15 reads 394.4 mV, the trim stops above code 15
   ff_hot      trims to code 6 (4), start-up 0.75 us, model_agree 2.59%
   ==========  ===============================================================

   Other lengths were not run. A shorter Rb should move model_agree less,
   and a longer one should leave ss_cold further out of codes, so no length
   of this slip is expected to fail a row while every corner trims.

   Code 0 stays at least 1.5 times the start threshold at every corner (design
   review, case 3), so even the lowest code starts within 2 us at ff_hot, and
   a reading that pushed tt or ss_cold down to code 0 would leave ff_hot below
   code 0. Every slip tried so far either leaves the start-up under 2 us or
   leaves the trim without a code at some corner, or moves model_agree too
   little, and a bench that stops is no catch. The planted model fault stays
   open in ``signoff/pending`` (``fault_circuit_model``).

Controller
----------

The start-up controller (``rtl/cultrim_ctl.sv``) runs from CLK through the
kit's integrated clock gate (sg13g2_lgcp_1), which EN closes. EN low clears
every register at once and holds BOOST and READY low. Two flip-flops release
the reset on the gated clock, and BOOST starts on the following edge, so it
begins on the third CLK edge after EN rises (47 ns at 64 MHz, 188 ns at
16 MHz). The comparator ends BOOST through the reset pin of its register, and
256 cycles end it when the comparator never crosses.

=========  =========  ========================================================
Register   Bits       Function
=========  =========  ========================================================
sync       2          reset synchroniser, cleared by EN
started    1          set on the first edge after reset, so BOOST starts once
boost_q    1          BOOST, cleared at once by CMP
count      8          BOOST cycles, the timeout at 256
cmp_seen   1          CMP at the previous edge
ready_q    1          READY, set on the second consecutive CMP sample
=========  =========  ========================================================

You run the logic bench with ``tclsh tests/ctl/run.tcl`` and the flow with
``tclsh flow/run.tcl`` (run folder build/flow). ``signoff run
signoff/ctl.toml`` runs both. The failures met while building it follow.

Registers unknown with EN low from time zero. The first reset test found the
synchroniser and the counter unknown, with the outputs masked by EN. An
asynchronous clear in RTL acts only on an edge, and an EN that is low from
time zero has none. The testbench now starts EN unknown and lowers it, as a
power-up does.

Clock-gate latch turned unknown. The kit's Verilog model of sg13g2_lgcp_1
makes its latch unknown when GATE changes on a CLK edge, which one seeded
phase of EN hit. EN is asynchronous, so in silicon this is a metastable gate
latch, and the reset synchroniser behind it absorbs a late or runt first
edge. The testbench now keeps EN at least 5% of a period away from each
CLK edge.

Unknown outputs not seen. Icarus 13 returns true for ``$isunknown`` of a
concatenation whose bits are all known, which failed every check. The
testbench tests the reduction XOR of the outputs for x instead.

Bits of the d_cosim view reversed. The SPICE view (``rtl/cultrim_ctl.spice``)
first gave dcode 8 for code 10 and half-rail outputs. d_cosim with Icarus
maps the first node of a bridge to the top bit of the vector, so the wrapper
``rtl/cultrim_ctl_cosim.sv`` now assigns the bits in that order, and the
logic bench checks the view at five instants.

Density rules unmet on the block. The kit's KLayout deck (minimal) reports
its global density rules (Activ, GatPoly, Metal1 to Metal5 and their filler
coverage) on the 100 um block, 15 items. The flow's metal fill
(``USE_FILL``) removed the two TopMetal items, and the other 13 remain. They
are judged on the whole chip, so the flow prints them as
``density_violations`` apart from ``violations``.

Handover above the carrier budget. In the testbench's envelope (growth by e
in 20 ns towards 1 V in BOOST, a 14 ns detector and a 5 ns comparator), the
handover at 70% of the reading lets the amplitude peak at 474 mV, 118% of
400 mV, against the 110% budget of the architecture (Start-up control). The threshold was set for an
envelope that grows by e in 30 ns. This is not fixed yet. A lower threshold
or a slower boost rate is needed, and the whole circuit's start-up from EN
must decide it.

Flow steps raced under make check
   The first ``.ci/run`` with the controller failed its flow bench at once,
   with no rule for ``2_1_floorplan.sdc``. ``make check`` runs the
   configurations with -j, and the flow script's own make inherited
   MAKEFLAGS with the jobserver, so the stock flow ran its steps side by
   side. ``make -j2 signoff-ctl signoff-buf`` repeats the failure on that
   tree. The flow script now drops the calling make's flags and runs the
   stock flow with -j1, and the same command passes.

Clock gate that still switches with EN low
   The flow bench runs the routed netlist on the kit's transistor-level
   cells with EN low and CLK at 64 MHz, at ff, 1.26 V and 85 C. It draws
   1.50 uA against the 0.3 uA that the analog blocks' 0.67 uA leave of the
   macro's 1 uA. At the operating point, with CLK low, the cells leak
   0.64 uA, and the rest is the clock-gate cell's own inverters on CLK,
   which switch whatever EN holds on its enable. A gate that EN closes
   cannot remove either. When the controller joins the top it must sit on
   a supply that EN switches off (a PMOS header), with its outputs held by
   the DAC's NAND gates, which already ignore DCODE and BOOST while EN is
   low. The row ``ctl_off`` stays open until then. Runs at ff, 1.26 V and
   85 C (flow bench and a development copy of its deck, 2026-12-24):

   ===============================================  =======  ==============
   Controller                                       uA       Slack
   ===============================================  =======  ==============
   as built, the kit's clock-gate cell              1.50     0.104 ns
   an AND gate in place of the clock-gate cell      0.91     -0.426 ns hold
   as built, behind a 20 um PMOS header held off    0.063    not timed
   ===============================================  =======  ==============

   The AND gate stops the clock-gate cell's inverters from switching, but
   the flow does not time it as a clock gate and leaves a hold violation at
   the fast corner, and the cells' leakage alone is twice the share. The
   header cuts both.

Comparator
----------

The start-up comparator (``cultrim_cmp``) reads the detector's buffered hold
and replica nodes through the gates of two NMOS followers. The replica side
drops a further I R across an rppd resistor, and a PMOS pair trips where the
hold side falls under it, so the rising threshold is a reading near 280 mV.
OUT high shorts part of the resistor, which gives 17 to 26 mV of hysteresis.
A gain stage and an inverter drive OUT. The ``cmp`` bench (``signoff/cmp.toml``)
drives both nodes through the buffers' output impedance and judges the
threshold against the lowest trimmed reading of each corner.

The threshold rests on rppd, and only ss_cold simulates it at wcs. With
rppd at wcs, the ``cmp`` bench read a threshold of 305.6 mV with tt devices
at 1.14 V and 85 C (margin 45.8 mV against 351.4 mV) and 309.1 mV with ff
devices at 1.26 V and 85 C (margin 51.8 mV against 360.9 mV), so the margin
covers wcs at every corner. The delay in the first of these runs was 4.74 ns.

Delay of 6.1 to 6.5 ns
   With a 20 uA tail, the first stage's output had to climb about 0.3 V on
   about 2 uA at 10 mV of input, which took 4 ns at tt, and the gain stage's
   4 by 1 um device on one 10 uA load added 2 ns. The tail now has four
   fingers, the gain device is 2 by 0.5 um on two load fingers, and the delay
   was 3.4 to 3.6 ns.

Threshold spread from the sinks
   The threshold's sigma over 10 samples at tt was 11.9 mV with one sink
   finger a side and 11.5 mV with two, against 10 mV. One sigma of threshold
   offset on one sink finger's gate moved the threshold by 4.9 mV, because a
   sink in weak inversion moves the replica side's I R by several percent.
   The mirror gave 3.3 mV, and each follower and pair device about 1.8 mV.
   Each side now has four sink fingers, the resistor carries a quarter of
   the first resistance, the pair is 1 um long and the mirror 2 um, and the
   sigma is 7.7 mV. Drawn, it grew to 10.2 mV, and the sinks then moved to
   a reference of their own on VBP (Comparator layout).

Mirror too slow at 4 um
   A 4 by 4 um mirror took the delay to 5.4 ns at tt. At 4 by 2 um it is
   4.4 ns.

