* BAW resonator and package

* Butterworth-Van Dyke model, fs = 2.400 GHz, Q = 1500
.subckt cultrim_bvd A B ipre=0
Lm A m1 139.2n
Cm m1 m2 31.6f
Rm m2 B 1.40
C0 A c0 0.60p
R0 c0 B 0.3
* Preset the motional current. The source circulates ipre through Lm at the
* operating point and opens at t = 0. An .ic on a node of Cm would also set
* XP, because Lm is a short at DC.
Ipre A m1 pwl(0 {ipre} 1p 0)
.ends cultrim_bvd

* Bond wire and pad of each side, Q = 40 and Q = 30 at 2.4 GHz
.subckt cultrim_package BP BN XP XN VSS
Lwp BP wp 1.0n
Rwp wp XP 0.38
Lwn BN wn 1.0n
Rwn wn XN 0.38
Cpp XP pp 80f
Rpp pp VSS 27.6
Cpn XN pn 80f
Rpn pn VSS 27.6
.ends cultrim_package

* Static branch alone, for the small-signal impedance seen by the motional branch
.subckt cultrim_bvd_static A B
C0 A c0 0.60p
R0 c0 B 0.3
.ends cultrim_bvd_static
