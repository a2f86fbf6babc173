* CML divide-by-2 of the radio

* Clock coupling and bias
* The clock is AC-coupled so that the clock pairs sit one gate-source drop
* below the latch pairs, which a DC-coupled CML clock can't reach.
.subckt div_clock_bias CKP CKN CLKP CLKN VDD VSS
* 200 fF coupling, about eight times the clock pair gate load
XCCP CKP CLKP cap_cmim w=11.5e-6 l=11.5e-6 m=1
XCCN CKN CLKN cap_cmim w=11.5e-6 l=11.5e-6 m=1
* clock level about 0.65 V from a diode on 20 uA
IBIAS VDD BIAS 20u
XBIAS BIAS BIAS VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
* 68 kohm, well above the coupling reactance
XRBP BIAS CLKP VSS rhigh w=0.5e-6 l=25e-6 m=1 b=0
XRBN BIAS CLKN VSS rhigh w=0.5e-6 l=25e-6 m=1 b=0
.ends div_clock_bias

* CML latch
* Tracks D when CLK is high and holds when it is low. The hold pair has a
* loop gain above 1 at half the tail current, so the divider free-runs near
* 2.6 GHz and divides a 2.4 GHz clock of 80 mV a side at every corner.
.subckt div_latch CLK CLKB DP DN QP QN VDD VSS
* 2 kohm loads, 600 mV swing on 300 uA
XRLP VDD QP VSS rppd w=2e-6 l=15e-6 m=1 b=0
XRLN VDD QN VSS rppd w=2e-6 l=15e-6 m=1 b=0
* track pair
XMTP QN DP TRACK VSS sg13_lv_nmos w=8u l=0.13u ng=4
XMTN QP DN TRACK VSS sg13_lv_nmos w=8u l=0.13u ng=4
* hold pair
XMHP QN QP HOLD VSS sg13_lv_nmos w=8u l=0.13u ng=4
XMHN QP QN HOLD VSS sg13_lv_nmos w=8u l=0.13u ng=4
* clock pair
XMCT TRACK CLK TAIL VSS sg13_lv_nmos w=8u l=0.13u ng=4
XMCH HOLD CLKB TAIL VSS sg13_lv_nmos w=8u l=0.13u ng=4
ITAIL TAIL VSS 300u
.ends div_latch

* Divider clock input stage
* the two clock pairs of div2 with their tails, and followers in place of the
* latch pairs above them
.subckt div_input CKP CKN VDD VSS
XBIAS CKP CKN CLKP CLKN VDD VSS div_clock_bias
XFMT VDD VDD TRACKM VSS sg13_lv_nmos w=8u l=0.13u ng=4
XFMH VDD VDD HOLDM VSS sg13_lv_nmos w=8u l=0.13u ng=4
XMCTM TRACKM CLKP TAILM VSS sg13_lv_nmos w=8u l=0.13u ng=4
XMCHM HOLDM CLKN TAILM VSS sg13_lv_nmos w=8u l=0.13u ng=4
ITAILM TAILM VSS 300u
XFST VDD VDD TRACKS VSS sg13_lv_nmos w=8u l=0.13u ng=4
XFSH VDD VDD HOLDS VSS sg13_lv_nmos w=8u l=0.13u ng=4
XMCTS TRACKS CLKN TAILS VSS sg13_lv_nmos w=8u l=0.13u ng=4
XMCHS HOLDS CLKP TAILS VSS sg13_lv_nmos w=8u l=0.13u ng=4
ITAILS TAILS VSS 300u
.ends div_input

* Divide-by-2
* master tracks on CKP high, slave on CKN high, slave output fed back crossed
.subckt div2 CKP CKN QP QN VDD VSS
XBIAS CKP CKN CLKP CLKN VDD VSS div_clock_bias
XMASTER CLKP CLKN QN QP MP MN VDD VSS div_latch
XSLAVE CLKN CLKP MP MN QP QN VDD VSS div_latch
.ends div2
