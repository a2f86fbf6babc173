* Start-up comparator

.subckt cultrim_cmp VDD VSS HOLDOUT REPOUT VBN VBP OUT

* Level shift
* NMOS followers on both buffered nodes, so the detector sees only gates.
* The replica side drops a further I R, and the pair below trips where the
* hold side falls under it.
* 32 by 1 um, wide for a low gate-source voltage and area for matching; at
* 2 um long the delay grew
XMFOLLOWR VDD REPOUT SHIFTR VSS sg13_lv_nmos w=32u l=1u ng=4
XMFOLLOWH VDD HOLDOUT LOWH VSS sg13_lv_nmos w=32u l=1u ng=4

* Sink bias
* The I R shift takes its current from VBP, not VBN, because the VBN
* diode's own mismatch moved every sink together and was the largest term
* of the threshold's spread. VBN is left unconnected.
* two 10 uA fingers at the VBP diode's own 8 by 1 um, so that they copy it
* over the corners
XMREF1 SINKGATE VBP VDD VDD sg13_lv_pmos w=8u l=1u ng=1
XMREF2 SINKGATE VBP VDD VDD sg13_lv_pmos w=8u l=1u ng=1
* 4 um long for matching, in fingers of the sinks' own size, so that the
* ratio holds over the corners
XMDIODE1 SINKGATE SINKGATE VSS VSS sg13_lv_nmos w=8u l=4u ng=1
XMDIODE2 SINKGATE SINKGATE VSS VSS sg13_lv_nmos w=8u l=4u ng=1
XMDIODE3 SINKGATE SINKGATE VSS VSS sg13_lv_nmos w=8u l=4u ng=1
* four 6.7 uA copies of a diode finger a side, 4 um long for matching
XMSINKR1 LOWR SINKGATE VSS VSS sg13_lv_nmos w=8u l=4u ng=1
XMSINKR2 LOWR SINKGATE VSS VSS sg13_lv_nmos w=8u l=4u ng=1
XMSINKR3 LOWR SINKGATE VSS VSS sg13_lv_nmos w=8u l=4u ng=1
XMSINKR4 LOWR SINKGATE VSS VSS sg13_lv_nmos w=8u l=4u ng=1
XMSINKH1 LOWH SINKGATE VSS VSS sg13_lv_nmos w=8u l=4u ng=1
XMSINKH2 LOWH SINKGATE VSS VSS sg13_lv_nmos w=8u l=4u ng=1
XMSINKH3 LOWH SINKGATE VSS VSS sg13_lv_nmos w=8u l=4u ng=1
XMSINKH4 LOWH SINKGATE VSS VSS sg13_lv_nmos w=8u l=4u ng=1

* Threshold and hysteresis
* rppd for its low temperature coefficient; 2 um wide so that the kit's
* width error stays near 0.5%. The threshold rises with rppd at wcs.
XRSHIFT SHIFTR SHIFTMID VSS rppd w=2e-6 l=29.1e-6 m=1 b=0
* OUT high shorts this part, which lowers the threshold by about 25 mV
XRHYST SHIFTMID LOWR VSS rppd w=2e-6 l=4.5e-6 m=1 b=0
* wide, so that its on resistance stays well under the part it shorts
XMHYST SHIFTMID OUT LOWR VSS sg13_lv_nmos w=4u l=0.13u ng=1

* Input pair
* wells on the common source, so the pair has no body effect
* 16 by 1 um, weak inversion for gain, area for a sigma near 0.6 mV
XMPAIRH DRAINH LOWH TAIL TAIL sg13_lv_pmos w=16u l=1u ng=4
XMPAIRR DRAINR LOWR TAIL TAIL sg13_lv_pmos w=16u l=1u ng=4
* four 10 uA fingers, for a delay under 5 ns at 10 mV of input
XMTAIL1 TAIL VBP VDD VDD sg13_lv_pmos w=8u l=1u ng=1
XMTAIL2 TAIL VBP VDD VDD sg13_lv_pmos w=8u l=1u ng=1
XMTAIL3 TAIL VBP VDD VDD sg13_lv_pmos w=8u l=1u ng=1
XMTAIL4 TAIL VBP VDD VDD sg13_lv_pmos w=8u l=1u ng=1
* 2 um long for matching, because at 4 um the mirror's gate capacitance took
* the delay past 5 ns
XMLOADR DRAINR DRAINR VSS VSS sg13_lv_nmos w=4u l=2u ng=1
XMLOADH DRAINH DRAINR VSS VSS sg13_lv_nmos w=4u l=2u ng=1

* Gain stage and output
* small, because its gate loads the first stage's output
XMGAIN STAGE DRAINH VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1
* two 10 uA fingers
XMGAINLOAD1 STAGE VBP VDD VDD sg13_lv_pmos w=8u l=1u ng=1
XMGAINLOAD2 STAGE VBP VDD VDD sg13_lv_pmos w=8u l=1u ng=1
* minimum inverter
XMOUTN OUT STAGE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMOUTP OUT STAGE VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1

.ends cultrim_cmp
