Cultrim whole circuit clocking the divider, code 8
.include ../cells/cultrim_core.spice
.include ../cells/cultrim.spice
.include ../bench/resonator.spice
.include ../bench/divider.spice

* supplies, reference and drivers
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
Iref vddb iref 10u
Cref vddb iref 50f
Vcode0 drv0 0 0
Vcode1 drv1 0 0
Vcode2 drv2 0 0
Vcode3 drv3 0 {vdd}
Rcode0 drv0 code0 1k
Rcode1 drv1 code1 1k
Rcode2 drv2 code2 1k
Rcode3 drv3 code3 1k
Vtest drvt 0 {vdd}
Rtest drvt test 1k
* EN high, BOOST low, each through 1 kohm
Ven drve 0 {vdd}
Ren drve en 1k
Rboost 0 boost 1k

* macro, resonator preset near 400 mV, divider, tester
Xtop vdd 0 xp xn iref code0 code1 code2 code3 test atd atr outp outn en boost cultrim
Xpkg bp bn xp xn 0 cultrim_package
Xbaw bp bn cultrim_bvd ipre=3.9m
Xdiv outp outn qp qn vddb 0 div2
Rtatd atd 0 10meg
Ctatd atd 0 5p
Rtatr atr 0 10meg
Ctatr atr 0 5p

.control
set num_threads=1
save xp xn qp qn xtop.xcore.sp xtop.xcore.sn xtop.tail
tran 2p 125n 20n 8p

* Write the carrier for the envelope fit of the post script
let carrier = v(xp) - v(xn)
wrdata carrier.txt carrier

* periods over the last 40 ns
let divided = v(qp) - v(qn)
meas tran carrier1 when carrier=0 rise=1 td=80n
meas tran carrier2 when carrier=0 rise=101 td=80n
meas tran divided1 when divided=0 rise=1 td=80n
meas tran divided2 when divided=0 rise=41 td=80n
let ratio = ((divided2 - divided1) / 40) / ((carrier2 - carrier1) / 100)
echo "divided over carrier period: $&ratio"

* least drain-source voltage of the pair
let vdsp = v(xtop.xcore.sp) - v(xtop.tail)
let vdsn = v(xtop.xcore.sn) - v(xtop.tail)
meas tran vdspmin min vdsp from=100n to=125n
meas tran vdsnmin min vdsn from=100n to=125n
let vdsmin = 1e3 * min(vdspmin, vdsnmin)
echo "pair_vds_min_mv = $&vdsmin"
.endc
.end
