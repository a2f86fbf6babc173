* Cultrim core

.subckt cultrim_core XP XN TAIL VBA VDD VSS
* Colpitts followers, gates held at VDD
* 110 kohm, under 3% of the tank loss
XRgp XP VDD VSS rhigh w=0.5e-6 l=40e-6 m=1 b=0
XRgn XN VDD VSS rhigh w=0.5e-6 l=40e-6 m=1 b=0
* 2 um fingers. The gate-source drop sets SP, and with it the pair's
* drain-source headroom, which is least at ss and -20 C.
XM1p VDD XP SP VSS sg13_lv_nmos w=80u l=0.13u ng=40
XM1n VDD XN SN VSS sg13_lv_nmos w=80u l=0.13u ng=40
* C1 = 0.79 pF and C2 = 27 fF. The drawn pair and boost devices add about
* 95 fF from SP to TAIL, VDD, VSS and SN, so the drawn C2 is only what the
* extracted core needs on top. A large C1/C2 takes more tail current for the
* same amplitude, and the Rneg ratio at the trim point rises with it.
XC1p XP SP cap_cmim w=23e-6 l=23e-6 m=1
XC1n XN SN cap_cmim w=23e-6 l=23e-6 m=1
* C2 is drawn with VSS on its top plate, so that its bottom plate and C1's
* are one piece of Metal5 on SP
XC2p VSS SP cap_cmim w=4.2e-6 l=4.2e-6 m=1
XC2n VSS SN cap_cmim w=4.2e-6 l=4.2e-6 m=1

* boost cells, each driven from the opposite node
Xbp XN SP TAIL VBA VBB VDD VSS cultrim_boost
Xbn XP SN TAIL VBA VBB VDD VSS cultrim_boost

* Boost gate bias. VBA takes 100 uA from the DAC. The replica runs near Mb's
* density at the typical trim, so TAIL sits near one resistor drop above VSS,
* low enough for the pair's headroom and above the DAC's saturation voltage.
* The preset start pumps charge through Ca and Cb into VBA and VBB, so both
* are low-impedance nodes that settle in about 10 ns.
* 2 kohm sets Ma's gate 0.2 V above Mb's
XRba VBA VBB VSS rppd w=1e-6 l=7.5e-6 m=1 b=0
XMr VBB VBB rt VSS sg13_lv_nmos w=15u l=0.13u ng=2
* 2 kohm, TAIL 0.15 to 0.25 V over the corners and codes
XRt rt VSS VSS rppd w=1e-6 l=7.5e-6 m=1 b=0
.ends cultrim_core
