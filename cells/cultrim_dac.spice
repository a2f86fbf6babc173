* Cultrim tail DAC

.subckt cultrim_dac VDD VSS IREF EN BOOST CODE0 CODE1 CODE2 CODE3 TAIL VBN VBP IBC

* Build the sink reference
* The sink is cascoded because a simple mirror of sg13_lv_nmos gains more
* than 5% from 0.15 to 0.6 V at every length. IREF is the cascode gate and
* sits one IR drop above the sink gate, which keeps each bottom device near
* 140 mV at every corner. The knee is then about 4.7 Vt, 145 mV at 85 C.
* 19 kohm rppd, 0.2 V at the bench reference, 1 um wide for its 10% spread
XRSHIFT IREF GATE VSS rppd w=1e-6 l=72e-6 m=1 b=0
* sink finger, 10 uA in deep weak inversion for the lowest knee
XREFBOT REFMID GATE REFSRC VSS sg13_lv_nmos w=32u l=2u ng=1
* cascode finger, 10 uA
XREFTOP GATE IREF REFMID VSS sg13_lv_nmos w=32u l=0.3u ng=2
* A ninth of a unit's source switch, always on, so that the reference sees
* the units' 1.6 mV drop and the ratio holds.
XREFSW REFSRC VDD VSS VSS sg13_lv_nmos w=4.4u l=0.13u ng=1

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
XTAPBOT TAPMID GATE TAPSRC VSS sg13_lv_nmos w=32u l=2u ng=1
XTAPTOP VBP IREF TAPMID VSS sg13_lv_nmos w=32u l=0.3u ng=2
* matched to the reference switch, and opened by EN low like the groups
XTAPSW TAPSRC ENI VSS VSS sg13_lv_nmos w=4.4u l=0.13u ng=1
* PMOS and NMOS reference fingers of the other blocks
XVBPDIODE VBP VBP VDD VDD sg13_lv_pmos w=8u l=1u ng=1
XVBNFEED VBN VBP VDD VDD sg13_lv_pmos w=8u l=1u ng=1
XVBNDIODE VBN VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=1
* 100 uA into the core bias network, ten PMOS fingers
XIBC IBC VBP VDD VDD sg13_lv_pmos w=80u l=1u ng=10
* With EN low the tap carries no current, and these two hold VBP at VDD and
* VBN at VSS, so that no PMOS or NMOS finger of the other blocks conducts.
* Minimum fingers: each only has to beat a tap's leakage.
XVBPOFF VBP ENI VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XVBNOFF VBN ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* Buffer the enable
* EN low opens every source switch, the base group's and the tap's too,
* while the reference keeps GATE and CASB biased from IREF, so that the
* units need no recharge of their gate lines when EN rises.
* minimum inverter, then one sized like a code bit's for the base switch gate
XENINVP ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XENINVN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XENBUFP ENI ENB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XENBUFN ENI ENB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* Buffer the code bits
* Every sink gate stays on its gate line and every cascode gate on CASB. A
* clear bit or EN low opens its group's source switch instead, because a sink
* gate switched to VSS shares about 2.6 pF a unit with GATE and takes the bias
* taps down with it.
* NAND of the bit and EN, its NMOS twice the inverter's width for the stack,
* then one inverter sized for the switch gate in a few ns
XNAND0PA CODE0B CODE0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XNAND0PB CODE0B EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XNAND0NA CODE0B CODE0 NAND0M VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNAND0NB NAND0M EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XBUF0P ON0 CODE0B VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XBUF0N ON0 CODE0B VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XNAND1PA CODE1B CODE1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XNAND1PB CODE1B EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XNAND1NA CODE1B CODE1 NAND1M VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNAND1NB NAND1M EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XBUF1P ON1 CODE1B VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XBUF1N ON1 CODE1B VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XNAND2PA CODE2B CODE2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XNAND2PB CODE2B EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XNAND2NA CODE2B CODE2 NAND2M VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNAND2NB NAND2M EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XBUF2P ON2 CODE2B VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XBUF2N ON2 CODE2B VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XNAND3PA CODE3B CODE3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XNAND3PB CODE3B EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XNAND3NA CODE3B CODE3 NAND3M VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNAND3NB NAND3M EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XBUF3P ON3 CODE3B VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XBUF3N ON3 CODE3B VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
* BOOST and EN, the same NAND, then an inverter like a code bit's
XNANDBPA BOOSTB BOOST VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XNANDBPB BOOSTB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XNANDBNA BOOSTB BOOST NANDBM VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNANDBNB NANDBM EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XBUFBP ONB BOOSTB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XBUFBN ONB BOOSTB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* Sink the base group, on while EN is high
* each unit is nine sink fingers in one device (90 uA), its own mismatch draw
XBASEU1 MIDB GATE SRCB VSS sg13_lv_nmos w=288u l=2u ng=9
XBASEU2 MIDB GATE SRCB VSS sg13_lv_nmos w=288u l=2u ng=9
XBASEU3 MIDB GATE SRCB VSS sg13_lv_nmos w=288u l=2u ng=9
XBASEU4 MIDB GATE SRCB VSS sg13_lv_nmos w=288u l=2u ng=9
XBASEU5 MIDB GATE SRCB VSS sg13_lv_nmos w=288u l=2u ng=9
XBASEU6 MIDB GATE SRCB VSS sg13_lv_nmos w=288u l=2u ng=9
XBASEU7 MIDB GATE SRCB VSS sg13_lv_nmos w=288u l=2u ng=9
XBASEU8 MIDB GATE SRCB VSS sg13_lv_nmos w=288u l=2u ng=9
XBASEU9 MIDB GATE SRCB VSS sg13_lv_nmos w=288u l=2u ng=9
* 40 um of switch a unit, 1.6 mV at 90 uA and 1.14 V of gate drive
XBASESW SRCB ENI VSS VSS sg13_lv_nmos w=360u l=0.13u ng=90
* cascode of each group at the reference density
XBASETOP TAIL CASB MIDB VSS sg13_lv_nmos w=2592u l=0.3u ng=162

* Sink group 1
XG1U1 MID1 GATE SRC1 VSS sg13_lv_nmos w=288u l=2u ng=9
XG1SW SRC1 ON0 VSS VSS sg13_lv_nmos w=40u l=0.13u ng=10
XG1TOP TAIL CASB MID1 VSS sg13_lv_nmos w=288u l=0.3u ng=18

* Sink group 2
XG2U1 MID2 GATE SRC2 VSS sg13_lv_nmos w=288u l=2u ng=9
XG2U2 MID2 GATE SRC2 VSS sg13_lv_nmos w=288u l=2u ng=9
XG2SW SRC2 ON1 VSS VSS sg13_lv_nmos w=80u l=0.13u ng=20
XG2TOP TAIL CASB MID2 VSS sg13_lv_nmos w=576u l=0.3u ng=36

* Sink group 4
XG4U1 MID4 GATE SRC4 VSS sg13_lv_nmos w=288u l=2u ng=9
XG4U2 MID4 GATE SRC4 VSS sg13_lv_nmos w=288u l=2u ng=9
XG4U3 MID4 GATE SRC4 VSS sg13_lv_nmos w=288u l=2u ng=9
XG4U4 MID4 GATE SRC4 VSS sg13_lv_nmos w=288u l=2u ng=9
XG4SW SRC4 ON2 VSS VSS sg13_lv_nmos w=160u l=0.13u ng=40
XG4TOP TAIL CASB MID4 VSS sg13_lv_nmos w=1152u l=0.3u ng=72

* Sink group 8
XG8U1 MID8 GATE SRC8 VSS sg13_lv_nmos w=288u l=2u ng=9
XG8U2 MID8 GATE SRC8 VSS sg13_lv_nmos w=288u l=2u ng=9
XG8U3 MID8 GATE SRC8 VSS sg13_lv_nmos w=288u l=2u ng=9
XG8U4 MID8 GATE SRC8 VSS sg13_lv_nmos w=288u l=2u ng=9
XG8U5 MID8 GATE SRC8 VSS sg13_lv_nmos w=288u l=2u ng=9
XG8U6 MID8 GATE SRC8 VSS sg13_lv_nmos w=288u l=2u ng=9
XG8U7 MID8 GATE SRC8 VSS sg13_lv_nmos w=288u l=2u ng=9
XG8U8 MID8 GATE SRC8 VSS sg13_lv_nmos w=288u l=2u ng=9
XG8SW SRC8 ON3 VSS VSS sg13_lv_nmos w=320u l=0.13u ng=80
XG8TOP TAIL CASB MID8 VSS sg13_lv_nmos w=2304u l=0.3u ng=144

* Sink the boost group, on while BOOST and EN are high
* Its sink gates sit on a line of their own, GATEB, which takes GATE's level
* through a resistor, so that the charge of its units turning on and off
* stays on GATEB and kicks neither GATE nor the code's groups.
* 2.6 kohm rppd, about 110 ns with the group's 42 pF of gate
XRGB GATE GATEB VSS rppd w=1e-6 l=10e-6 m=1 b=0
* 16 units of 90 uA, so that the boost state's Rneg lies above code 15's
XBSTU1 MIDBST GATEB SRCBST VSS sg13_lv_nmos w=288u l=2u ng=9
XBSTU2 MIDBST GATEB SRCBST VSS sg13_lv_nmos w=288u l=2u ng=9
XBSTU3 MIDBST GATEB SRCBST VSS sg13_lv_nmos w=288u l=2u ng=9
XBSTU4 MIDBST GATEB SRCBST VSS sg13_lv_nmos w=288u l=2u ng=9
XBSTU5 MIDBST GATEB SRCBST VSS sg13_lv_nmos w=288u l=2u ng=9
XBSTU6 MIDBST GATEB SRCBST VSS sg13_lv_nmos w=288u l=2u ng=9
XBSTU7 MIDBST GATEB SRCBST VSS sg13_lv_nmos w=288u l=2u ng=9
XBSTU8 MIDBST GATEB SRCBST VSS sg13_lv_nmos w=288u l=2u ng=9
XBSTU9 MIDBST GATEB SRCBST VSS sg13_lv_nmos w=288u l=2u ng=9
XBSTU10 MIDBST GATEB SRCBST VSS sg13_lv_nmos w=288u l=2u ng=9
XBSTU11 MIDBST GATEB SRCBST VSS sg13_lv_nmos w=288u l=2u ng=9
XBSTU12 MIDBST GATEB SRCBST VSS sg13_lv_nmos w=288u l=2u ng=9
XBSTU13 MIDBST GATEB SRCBST VSS sg13_lv_nmos w=288u l=2u ng=9
XBSTU14 MIDBST GATEB SRCBST VSS sg13_lv_nmos w=288u l=2u ng=9
XBSTU15 MIDBST GATEB SRCBST VSS sg13_lv_nmos w=288u l=2u ng=9
XBSTU16 MIDBST GATEB SRCBST VSS sg13_lv_nmos w=288u l=2u ng=9
* Three of a code unit's ten switch fingers a unit: the boost current need
* not be exact, and the switches leak in power-down
XBSTSW SRCBST ONB VSS VSS sg13_lv_nmos w=192u l=0.13u ng=48
XBSTTOP TAIL CASB MIDBST VSS sg13_lv_nmos w=4608u l=0.3u ng=288
.ends cultrim_dac
