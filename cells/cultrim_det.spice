* Amplitude detector

.subckt cultrim_det VDD VSS XP XN TEST ATD ATR VBN VBP HOLDOUT REPOUT

* Gate bias
* The bias is VDD less two PMOS diodes, so it rests near VSS at the slow cold
* corner and rises at the fast hot corner. The rise keeps the hold node near
* 0.2 V there, which the followers need to stay in saturation, and the low
* bias at the slow corner leaves headroom for the replica buffer's source.
* 2.5 um diodes at 10 uA, two in series, for about 0.06 V at typical, each
* with its n-well on its own source so that no junction is forward-biased
XMBIASTOP BIASMID BIASMID VDD VDD sg13_lv_pmos w=2.5u l=1u ng=1
XMBIASBOT BIAS BIAS BIASMID BIASMID sg13_lv_pmos w=2.5u l=1u ng=1
* one 10 uA sink finger
XMBIASSINK BIAS VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=1
* 150 fF against the rhigh coupling of the three gates
XCBIAS BIAS VSS cap_cmim w=10e-6 l=10e-6 m=1

* Coupling to the tank
* 216 fF against about 7 fF of follower gate and 6 fF of drawn gate wiring,
* a 6% division that the replica's centring takes up; a larger capacitor
* raises the reading slope but loads the tank through its plates
* XP and XN are on the top plates, so that the bottom plates' capacitance to
* the substrate loads the gates and not the tank.
XCP XP GATEP cap_cmim w=12e-6 l=12e-6 m=1
XCN XN GATEN cap_cmim w=12e-6 l=12e-6 m=1
* about 23 kohm, which with the coupling cap gives the gates 5 ns to recover
* from charge pumped by the second harmonic
XRP GATEP BIAS VSS rhigh w=0.5e-6 l=8e-6 m=1 b=0
XRN GATEN BIAS VSS rhigh w=0.5e-6 l=8e-6 m=1 b=0

* Followers and hold
* The followers sit in an n-well tied to the hold node, so there is no body
* effect. Followers and replica share one length, and the centre of the
* reading is set by the replica's width.
* 6 by 0.15 um for a threshold sigma near 2.3 mV from the kit's 2.2 mV um;
* the short length halves the gate capacitance of a 0.3 um device, so the
* drawn detector loads each tank node with under 15 fF
* Followers and replica are drawn as two fingers each in a common-centroid
* row, each finger in its own well.
XMFP VSS GATEP HOLD HOLD sg13_lv_pmos w=6u l=0.15u ng=2
XMFN VSS GATEN HOLD HOLD sg13_lv_pmos w=6u l=0.15u ng=2
* five 10 uA fingers in series for about 2 uA, which keeps the followers near
* weak inversion, with the buffer gate as the hold capacitance
XMHOLD1 HOLDUP1 VBP VDD VDD sg13_lv_pmos w=8u l=1u ng=1
XMHOLD2 HOLDUP2 VBP HOLDUP1 VDD sg13_lv_pmos w=8u l=1u ng=1
XMHOLD3 HOLDUP3 VBP HOLDUP2 VDD sg13_lv_pmos w=8u l=1u ng=1
XMHOLD4 HOLDUP4 VBP HOLDUP3 VDD sg13_lv_pmos w=8u l=1u ng=1
XMHOLD5 HOLD VBP HOLDUP4 VDD sg13_lv_pmos w=8u l=1u ng=1

* Replica
* same rhigh as the followers, no signal
XRR GATER BIAS VSS rhigh w=0.5e-6 l=8e-6 m=1 b=0
* 9.9 um sets the centre of the reading for the whole circuit, with 10 uA
* from its source and 6 to 9 uA from the steering pair. Each 1 um moves the
* reading by about 3.5%.
XMR VSS GATER REPLICA REPLICA sg13_lv_pmos w=9.9u l=0.15u ng=2
* one 10 uA finger
XMREPLICA REPLICA VBP VDD VDD sg13_lv_pmos w=8u l=1u ng=1

* Steering pair
* Alone, the reading rises by only 0.8 of the amplitude, because a follower
* in weak inversion reads short of its peak by nVt ln(2 pi A / nVt). The pair
* compares HOLD with REPLICA and moves its tail current from the hold into the
* replica as the amplitude grows, so the hold falls further and the replica
* rises. This is positive feedback, and the hold latches if its loop gain
* reaches 1. The gain is 0.23 to 0.25 at the operating point (det bench,
* loop_gain), which lifts the slope to 0.95 to 1. The hold gets about 4 uA
* from the pair with no signal, and less as the amplitude grows.
* 16 um by 0.4 um, weak inversion on 5 uA for the least headroom under the
* tails at ss and 1.14 V
XMSTEERH REPLICA HOLD STEERH STEERH sg13_lv_pmos w=16u l=0.4u ng=2
XMSTEERR HOLD REPLICA STEERR STEERR sg13_lv_pmos w=16u l=0.4u ng=2
* The degeneration sets the loop gain. rppd alone made the reading follow the
* resistor corner (2% low at wcs and 2% high at bcs), and a PMOS alone
* overturned it (7% high at ss_cold and low at ff_hot). Two 42 um rppd halves
* around a PMOS of about 6 kohm at tt, fully on with its gate at VSS, cancel
* the two, at the loop gain that the 0.15 um followers need.
* rhigh drifted the reading by 2.3% from 27 to 85 C through its temperature
* coefficient.
XRSTEERH STEERH DEGH VSS rppd w=1e-6 l=42e-6 m=1 b=0
XMSTEERDEG DEGH VSS DEGR VDD sg13_lv_pmos w=6.3u l=1.5u ng=1
XRSTEERR DEGR STEERR VSS rppd w=1e-6 l=42e-6 m=1 b=0
* two 10 uA fingers in series for each tail, about 5 uA
XMSTEERH1 STEERH1 VBP VDD VDD sg13_lv_pmos w=8u l=1u ng=1
XMSTEERH2 STEERH VBP STEERH1 VDD sg13_lv_pmos w=8u l=1u ng=1
XMSTEERR1 STEERR1 VBP VDD VDD sg13_lv_pmos w=8u l=1u ng=1
XMSTEERR2 STEERR VBP STEERR1 VDD sg13_lv_pmos w=8u l=1u ng=1

* Buffers to the test pins
* The tester's 5 pF cannot hang on the hold node, because the followers run
* at 1 uA each. Matched PMOS followers with their own wells carry both
* nodes to the pins and cancel their level shift.
* 120 um in 12 fingers, near weak inversion at 30 uA to save headroom, and
* 0.2 um to hold the drain-induced offset between the buffers near 1%
XMBUFD VSS HOLD HOLDOUT HOLDOUT sg13_lv_pmos w=120u l=0.2u ng=12
XMBUFR VSS REPLICA REPOUT REPOUT sg13_lv_pmos w=120u l=0.2u ng=12
* Cascode the hold buffer's current source from the replica node, so both
* sources see the same drain voltage and match at the slow cold corner.
* sized as the replica buffer
XMBUFC HOLDOUT REPLICA HOLDTOP HOLDTOP sg13_lv_pmos w=120u l=0.2u ng=12
* three 10 uA fingers each, for about 8 ns into the tester's 5 pF
XMBUFD1 HOLDTOP VBP VDD VDD sg13_lv_pmos w=8u l=1u ng=1
XMBUFD2 HOLDTOP VBP VDD VDD sg13_lv_pmos w=8u l=1u ng=1
XMBUFD3 HOLDTOP VBP VDD VDD sg13_lv_pmos w=8u l=1u ng=1
XMBUFR1 REPOUT VBP VDD VDD sg13_lv_pmos w=8u l=1u ng=1
XMBUFR2 REPOUT VBP VDD VDD sg13_lv_pmos w=8u l=1u ng=1
XMBUFR3 REPOUT VBP VDD VDD sg13_lv_pmos w=8u l=1u ng=1

* Test switches
* minimum inverter, TEST is static
* 1 um, because the drawn contact strips of a 0.5 um device are too short
* to take a Via2
XMTESTN TESTN TEST VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMTESTP TESTN TEST VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* 16 um pairs, a few hundred ohms against the tester's 5 pF
XMPASSDN HOLDOUT TEST ATD VSS sg13_lv_nmos w=16u l=0.13u ng=2
XMPASSDP HOLDOUT TESTN ATD VDD sg13_lv_pmos w=16u l=0.13u ng=2
XMPASSRN REPOUT TEST ATR VSS sg13_lv_nmos w=16u l=0.13u ng=2
XMPASSRP REPOUT TESTN ATR VDD sg13_lv_pmos w=16u l=0.13u ng=2

.ends cultrim_det
