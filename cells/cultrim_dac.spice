* Cultrim tail DAC

.subckt cultrim_dac VDD VSS IREF CODE0 CODE1 CODE2 CODE3 TAIL VBN VBP IBC

* Build the sink reference
* The sink is cascoded because a simple mirror of sg13_lv_nmos gains more
* than 5% from 0.15 to 0.6 V at every length. IREF is the cascode gate and
* sits one IR drop above the sink gate, which keeps each bottom device near
* 140 mV at every corner. The knee is then about 4.7 Vt, 145 mV at 85 C.
* 19 kohm rppd, 0.2 V at the bench reference, 1 um wide for its 10% spread
XRSHIFT IREF GATE VSS rppd w=1e-6 l=72e-6 m=1 b=0
* sink finger, 10 uA in deep weak inversion for the lowest knee
XREFBOT REFMID GATE VSS VSS sg13_lv_nmos w=32u l=2u ng=1
* cascode finger, 10 uA
XREFTOP GATE IREF REFMID VSS sg13_lv_nmos w=32u l=0.3u ng=2

* Decouple the bias lines
* 1.35 pF on IREF against TAIL ripple at twice the carrier
XCCAS IREF VSS cap_cmim w=30e-6 l=30e-6 m=1
* The cascode gates take IREF through an RC filter. TAIL jumps when the
* oscillation starts, and the cascodes' gate-drain capacitance would kick IREF,
* and with it the bias taps, for tens of nanoseconds.
XRCAS IREF CASB VSS rhigh w=0.5e-6 l=15e-6 m=1 b=0
XCCASB CASB VSS cap_cmim w=30e-6 l=30e-6 m=1
* 0.6 pF on each line to the other blocks
XCVBN VBN VSS cap_cmim w=20e-6 l=20e-6 m=1
XCVBP VDD VBP cap_cmim w=20e-6 l=20e-6 m=1

* Tap bias for the other blocks
* cascoded copy of the reference, 10 uA into the PMOS diode
XTAPBOT TAPMID GATE VSS VSS sg13_lv_nmos w=32u l=2u ng=1
XTAPTOP VBP IREF TAPMID VSS sg13_lv_nmos w=32u l=0.3u ng=2
* PMOS and NMOS reference fingers of the other blocks
XVBPDIODE VBP VBP VDD VDD sg13_lv_pmos w=8u l=1u ng=1
XVBNFEED VBN VBP VDD VDD sg13_lv_pmos w=8u l=1u ng=1
XVBNDIODE VBN VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=1
* 100 uA into the core bias network, ten PMOS fingers
XIBC IBC VBP VDD VDD sg13_lv_pmos w=80u l=1u ng=10

* Invert the code bits
* minimum-length gates, the code is static
XINV0P CODE0B CODE0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XINV0N CODE0B CODE0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XINV1P CODE1B CODE1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XINV1N CODE1B CODE1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XINV2P CODE2B CODE2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XINV2N CODE2B CODE2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XINV3P CODE3B CODE3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XINV3N CODE3B CODE3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* Switch the group gates
* A clear bit grounds both gates of its group. Grounding the sink gate alone
* leaves the off units leaking 8% of their current at ff and 85 C.
XTG0N GATE0 CODE0 GATE VSS sg13_lv_nmos w=1u l=0.13u ng=1
XTG0P GATE0 CODE0B GATE VDD sg13_lv_pmos w=1u l=0.13u ng=1
XPD0 GATE0 CODE0B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XTC0N CAS0 CODE0 CASB VSS sg13_lv_nmos w=1u l=0.13u ng=1
XTC0P CAS0 CODE0B CASB VDD sg13_lv_pmos w=1u l=0.13u ng=1
XCPD0 CAS0 CODE0B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

XTG1N GATE1 CODE1 GATE VSS sg13_lv_nmos w=1u l=0.13u ng=1
XTG1P GATE1 CODE1B GATE VDD sg13_lv_pmos w=1u l=0.13u ng=1
XPD1 GATE1 CODE1B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XTC1N CAS1 CODE1 CASB VSS sg13_lv_nmos w=1u l=0.13u ng=1
XTC1P CAS1 CODE1B CASB VDD sg13_lv_pmos w=1u l=0.13u ng=1
XCPD1 CAS1 CODE1B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

XTG2N GATE2 CODE2 GATE VSS sg13_lv_nmos w=1u l=0.13u ng=1
XTG2P GATE2 CODE2B GATE VDD sg13_lv_pmos w=1u l=0.13u ng=1
XPD2 GATE2 CODE2B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XTC2N CAS2 CODE2 CASB VSS sg13_lv_nmos w=1u l=0.13u ng=1
XTC2P CAS2 CODE2B CASB VDD sg13_lv_pmos w=1u l=0.13u ng=1
XCPD2 CAS2 CODE2B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

XTG3N GATE3 CODE3 GATE VSS sg13_lv_nmos w=1u l=0.13u ng=1
XTG3P GATE3 CODE3B GATE VDD sg13_lv_pmos w=1u l=0.13u ng=1
XPD3 GATE3 CODE3B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XTC3N CAS3 CODE3 CASB VSS sg13_lv_nmos w=1u l=0.13u ng=1
XTC3P CAS3 CODE3B CASB VDD sg13_lv_pmos w=1u l=0.13u ng=1
XCPD3 CAS3 CODE3B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* Sink the base group, always on
* each unit is nine sink fingers in one device (90 uA), its own mismatch draw
XBASEU1 MIDB GATE VSS VSS sg13_lv_nmos w=288u l=2u ng=9
XBASEU2 MIDB GATE VSS VSS sg13_lv_nmos w=288u l=2u ng=9
XBASEU3 MIDB GATE VSS VSS sg13_lv_nmos w=288u l=2u ng=9
XBASEU4 MIDB GATE VSS VSS sg13_lv_nmos w=288u l=2u ng=9
XBASEU5 MIDB GATE VSS VSS sg13_lv_nmos w=288u l=2u ng=9
XBASEU6 MIDB GATE VSS VSS sg13_lv_nmos w=288u l=2u ng=9
XBASEU7 MIDB GATE VSS VSS sg13_lv_nmos w=288u l=2u ng=9
XBASEU8 MIDB GATE VSS VSS sg13_lv_nmos w=288u l=2u ng=9
XBASEU9 MIDB GATE VSS VSS sg13_lv_nmos w=288u l=2u ng=9
* cascode of each group at the reference density
XBASETOP TAIL CASB MIDB VSS sg13_lv_nmos w=2592u l=0.3u ng=162

* Sink group 1
XG1U1 MID1 GATE0 VSS VSS sg13_lv_nmos w=288u l=2u ng=9
XG1TOP TAIL CAS0 MID1 VSS sg13_lv_nmos w=288u l=0.3u ng=18

* Sink group 2
XG2U1 MID2 GATE1 VSS VSS sg13_lv_nmos w=288u l=2u ng=9
XG2U2 MID2 GATE1 VSS VSS sg13_lv_nmos w=288u l=2u ng=9
XG2TOP TAIL CAS1 MID2 VSS sg13_lv_nmos w=576u l=0.3u ng=36

* Sink group 4
XG4U1 MID4 GATE2 VSS VSS sg13_lv_nmos w=288u l=2u ng=9
XG4U2 MID4 GATE2 VSS VSS sg13_lv_nmos w=288u l=2u ng=9
XG4U3 MID4 GATE2 VSS VSS sg13_lv_nmos w=288u l=2u ng=9
XG4U4 MID4 GATE2 VSS VSS sg13_lv_nmos w=288u l=2u ng=9
XG4TOP TAIL CAS2 MID4 VSS sg13_lv_nmos w=1152u l=0.3u ng=72

* Sink group 8
XG8U1 MID8 GATE3 VSS VSS sg13_lv_nmos w=288u l=2u ng=9
XG8U2 MID8 GATE3 VSS VSS sg13_lv_nmos w=288u l=2u ng=9
XG8U3 MID8 GATE3 VSS VSS sg13_lv_nmos w=288u l=2u ng=9
XG8U4 MID8 GATE3 VSS VSS sg13_lv_nmos w=288u l=2u ng=9
XG8U5 MID8 GATE3 VSS VSS sg13_lv_nmos w=288u l=2u ng=9
XG8U6 MID8 GATE3 VSS VSS sg13_lv_nmos w=288u l=2u ng=9
XG8U7 MID8 GATE3 VSS VSS sg13_lv_nmos w=288u l=2u ng=9
XG8U8 MID8 GATE3 VSS VSS sg13_lv_nmos w=288u l=2u ng=9
XG8TOP TAIL CAS3 MID8 VSS sg13_lv_nmos w=2304u l=0.3u ng=144

.ends cultrim_dac
