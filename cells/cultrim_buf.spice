* Cultrim clock buffer

.subckt cultrim_buf VDD VSS XP XN OUTP OUTN VBN EN

* Couple the resonator nodes
* 50 fF top plate on the tank, 9 fF in series with the gate
XCCP XP GP cap_cmim w=5.8e-6 l=5.8e-6 m=1
XCCN XN GN cap_cmim w=5.8e-6 l=5.8e-6 m=1

* Bias the gates
* A replica stack sets the gate level one pair Vgs above a tail finger Vgs,
* so the tail keeps about 0.3 V as the threshold moves.
* EN low opens the feed, the buffer's only path that VBN does not switch
* off, and BIAS falls to VSS, so that the pair and the tail are both off and
* leak as a stack. Minimum inverter for the switch's gate.
XENINVP ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XENINVN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* 4 um, about 10 mV at the feed's 8 uA
XFEEDSW FEED ENB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
* holds BIAS at VSS against the open feed's leakage, minimum finger
XBIASOFF BIAS ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* 27 kohm feed, 3 to 8 uA, a loose current is enough for a Vgs
XRFEED FEED BIAS VSS rhigh w=0.5e-6 l=9e-6 m=1 b=0
* pair replica near the pair current density
XREP BIAS BIAS REPSRC VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* tail finger as a diode
XREPTAIL REPSRC REPSRC VSS VSS sg13_lv_nmos w=4u l=1u ng=1
* 68 kohm to each gate, 50 MHz high-pass with the coupling cap
XRGP BIAS GP VSS rhigh w=0.5e-6 l=25e-6 m=1 b=0
XRGN BIAS GN VSS rhigh w=0.5e-6 l=25e-6 m=1 b=0

* Switch the tail current
* 2 um fingers keep the gate resistance low
XMP OUTN GP SRC VSS sg13_lv_nmos w=8u l=0.13u ng=4
XMN OUTP GN SRC VSS sg13_lv_nmos w=8u l=0.13u ng=4
* 530 ohm loads, about 300 mV swing on 600 uA
XRLP VDD OUTP VSS rppd w=2e-6 l=3.85e-6 m=1 b=0
XRLN VDD OUTN VSS rppd w=2e-6 l=3.85e-6 m=1 b=0

* Mirror 600 uA from VBN
* The 60 reference fingers are one device because separate instances triple
* the run time, and the tail current needs no matching.
XTAIL SRC VBN VSS VSS sg13_lv_nmos w=240u l=1u ng=60

.ends cultrim_buf
