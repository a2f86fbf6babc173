* Cultrim tail DAC, simple mirror of 2 um

.subckt cultrim_dac VDD VSS IREF EN BOOST CODE0 CODE1 CODE2 CODE3 TAIL VBN VBP IBC

* Build the sink reference
* one 10 uA finger as a diode, at the units' density
XREF IREF IREF VSS VSS sg13_lv_nmos w=32u l=2u ng=1

* Decouple the bias lines
XCVBN VBN VSS cap_cmim w=20e-6 l=20e-6 m=1
XCVBP VDD VBP cap_cmim w=20e-6 l=20e-6 m=1

* Tap bias for the other blocks
XTAP VBP IREF VSS VSS sg13_lv_nmos w=32u l=2u ng=1
XVBPDIODE VBP VBP VDD VDD sg13_lv_pmos w=8u l=1u ng=1
XVBNFEED VBN VBP VDD VDD sg13_lv_pmos w=8u l=1u ng=1
XVBNDIODE VBN VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=1
XIBC IBC VBP VDD VDD sg13_lv_pmos w=80u l=1u ng=10

* Invert the code bits
XINV0P CODE0B CODE0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XINV0N CODE0B CODE0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XINV1P CODE1B CODE1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XINV1N CODE1B CODE1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XINV2P CODE2B CODE2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XINV2N CODE2B CODE2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XINV3P CODE3B CODE3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XINV3N CODE3B CODE3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* Switch the group gates, grounded when clear
XTG0N GATE0 CODE0 IREF VSS sg13_lv_nmos w=1u l=0.13u ng=1
XTG0P GATE0 CODE0B IREF VDD sg13_lv_pmos w=1u l=0.13u ng=1
XPD0 GATE0 CODE0B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XTG1N GATE1 CODE1 IREF VSS sg13_lv_nmos w=1u l=0.13u ng=1
XTG1P GATE1 CODE1B IREF VDD sg13_lv_pmos w=1u l=0.13u ng=1
XPD1 GATE1 CODE1B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XTG2N GATE2 CODE2 IREF VSS sg13_lv_nmos w=1u l=0.13u ng=1
XTG2P GATE2 CODE2B IREF VDD sg13_lv_pmos w=1u l=0.13u ng=1
XPD2 GATE2 CODE2B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XTG3N GATE3 CODE3 IREF VSS sg13_lv_nmos w=1u l=0.13u ng=1
XTG3P GATE3 CODE3B IREF VDD sg13_lv_pmos w=1u l=0.13u ng=1
XPD3 GATE3 CODE3B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* Sink the base group, always on
* nine fingers a unit (90 uA) at the cascoded unit's W/L of 144, so only
* the length differs from the cascoded design
XBASEU1 TAIL IREF VSS VSS sg13_lv_nmos w=288u l=2u ng=9
XBASEU2 TAIL IREF VSS VSS sg13_lv_nmos w=288u l=2u ng=9
XBASEU3 TAIL IREF VSS VSS sg13_lv_nmos w=288u l=2u ng=9
XBASEU4 TAIL IREF VSS VSS sg13_lv_nmos w=288u l=2u ng=9
XBASEU5 TAIL IREF VSS VSS sg13_lv_nmos w=288u l=2u ng=9
XBASEU6 TAIL IREF VSS VSS sg13_lv_nmos w=288u l=2u ng=9
XBASEU7 TAIL IREF VSS VSS sg13_lv_nmos w=288u l=2u ng=9
XBASEU8 TAIL IREF VSS VSS sg13_lv_nmos w=288u l=2u ng=9
XBASEU9 TAIL IREF VSS VSS sg13_lv_nmos w=288u l=2u ng=9

* Sink group 1
XG1U1 TAIL GATE0 VSS VSS sg13_lv_nmos w=288u l=2u ng=9

* Sink group 2
XG2U1 TAIL GATE1 VSS VSS sg13_lv_nmos w=288u l=2u ng=9
XG2U2 TAIL GATE1 VSS VSS sg13_lv_nmos w=288u l=2u ng=9

* Sink group 4
XG4U1 TAIL GATE2 VSS VSS sg13_lv_nmos w=288u l=2u ng=9
XG4U2 TAIL GATE2 VSS VSS sg13_lv_nmos w=288u l=2u ng=9
XG4U3 TAIL GATE2 VSS VSS sg13_lv_nmos w=288u l=2u ng=9
XG4U4 TAIL GATE2 VSS VSS sg13_lv_nmos w=288u l=2u ng=9

* Sink group 8
XG8U1 TAIL GATE3 VSS VSS sg13_lv_nmos w=288u l=2u ng=9
XG8U2 TAIL GATE3 VSS VSS sg13_lv_nmos w=288u l=2u ng=9
XG8U3 TAIL GATE3 VSS VSS sg13_lv_nmos w=288u l=2u ng=9
XG8U4 TAIL GATE3 VSS VSS sg13_lv_nmos w=288u l=2u ng=9
XG8U5 TAIL GATE3 VSS VSS sg13_lv_nmos w=288u l=2u ng=9
XG8U6 TAIL GATE3 VSS VSS sg13_lv_nmos w=288u l=2u ng=9
XG8U7 TAIL GATE3 VSS VSS sg13_lv_nmos w=288u l=2u ng=9
XG8U8 TAIL GATE3 VSS VSS sg13_lv_nmos w=288u l=2u ng=9

.ends cultrim_dac
