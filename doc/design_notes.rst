Design notes
============

Each entry is a design failure met while building Cultrim, with its cause and
the fix. Figures come from schematic runs of ngspice 45 on the IHP SG13G2 kit
models unless stated otherwise.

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
