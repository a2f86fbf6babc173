* Start-up comparator

.subckt cultrim_cmp VDD VSS HOLDOUT REPOUT VBN VBP OUT

* Level shift
* NMOS followers on both buffered nodes, so the detector sees only gates.
* The replica side drops a further I R, and the pair below trips where the
* hold side falls under it.
* 16 by 1 um for a threshold sigma near 1 mV at 40 uA
XMFOLLOWR VDD REPOUT SHIFTR VSS sg13_lv_nmos w=16u l=1u ng=2
XMFOLLOWH VDD HOLDOUT LOWH VSS sg13_lv_nmos w=16u l=1u ng=2
* Each sink finger's mismatch moves the replica side's I R, which made the
* sinks the largest term of the threshold's spread. Four fingers a side halve
* it against one.
XMSINKR1 LOWR VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=1
XMSINKR2 LOWR VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=1
XMSINKR3 LOWR VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=1
XMSINKR4 LOWR VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=1
XMSINKH1 LOWH VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=1
XMSINKH2 LOWH VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=1
XMSINKH3 LOWH VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=1
XMSINKH4 LOWH VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=1

* Threshold and hysteresis
* rppd for its low temperature coefficient; 2 um wide so that the kit's
* width error stays near 0.5%. The threshold rises with rppd at wcs.
XRSHIFT SHIFTR SHIFTMID VSS rppd w=2e-6 l=20.5e-6 m=1 b=0
* OUT high shorts this part, which lowers the threshold by about 20 mV
XRHYST SHIFTMID LOWR VSS rppd w=2e-6 l=3e-6 m=1 b=0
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
