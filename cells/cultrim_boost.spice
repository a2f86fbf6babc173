* Cultrim boost cell

.subckt cultrim_boost IN OUT TAIL VBA VBB VDD VSS
* driver follower, coupled from the opposite resonator node
* 216 fF, about 0.9 of the swing onto Ma's gate
* Drawn with IN on the bottom plate. The plate's 1 fF to substrate costs
* several times more Rneg on ga than on the resonator node.
XCa ga IN cap_cmim w=12e-6 l=12e-6 m=1
* 9 kohm, settles in 2 ns after an amplitude change
XRa ga VBA VSS rhigh w=0.5e-6 l=3e-6 m=1 b=0
* Drain on VDD, so Ma stays saturated when SP swings down. Its bulk stays on
* VSS; a bulk tied to the source gave a lower Rneg ratio in the core bench.
XMa VDD ga ap VSS sg13_lv_nmos w=20u l=0.13u ng=4
* 6.8 kohm, about 40 uA of follower current from TAIL
* Split between rhigh and rppd. Ma's current sets how far the coupling
* compresses, and rhigh alone gave ff and 85 C too little compression.
XRs ap rs VSS rhigh w=0.5e-6 l=1.25e-6 m=1 b=0
XRsp rs TAIL VSS rppd w=0.5e-6 l=4.7e-6 m=1 b=0

* output device, N = 5, coupled from the driver's source
* 1.35 pF against about 0.15 pF of Mb gate
XCb ap gb cap_cmim w=30e-6 l=30e-6 m=1
* 4.8 kohm, settles in 7 ns after an amplitude change
XRb gb VBB VSS rhigh w=0.5e-6 l=1.5e-6 m=1 b=0
* five times Ma, moderate inversion at the trimmed tail
XMb OUT gb TAIL VSS sg13_lv_nmos w=100u l=0.13u ng=20
.ends cultrim_boost
