Cultrim start from a kick without preset, code 15
.include ../cells/cultrim_core.spice
.include ../cells/cultrim.spice
.include ../bench/resonator.spice
.include ../bench/divider.spice

* supplies, reference and drivers
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
Iref vddb iref 10u
Cref vddb iref 50f
Vcode0 drv0 0 {vdd}
Vcode1 drv1 0 {vdd}
Vcode2 drv2 0 {vdd}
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

* macro on the resonator at rest, 10 fC kick across the pads
Xtop vdd 0 xp xn iref code0 code1 code2 code3 test atd atr outp outn en boost cultrim
Xpkg bp bn xp xn 0 cultrim_package
Xbaw bp bn cultrim_bvd ipre=0
Ikick xn xp pwl(0 0 10p 1m 20p 0)
Xdiv outp outn vddb 0 div_input
Rtatd atd 0 10meg
Ctatd atd 0 5p
Rtatr atr 0 10meg
Ctatr atr 0 5p

.control
set num_threads=1
save xp xn
tran 1p 40n 20n 2p

* Every mode but the slowest has died out by 20 ns, so the spectrum's peak names it
let vd = v(xp) - v(xn)
meas tran early pp vd from=20n to=22n
meas tran late pp vd from=38n to=40n
let growth = late / early
echo "growth = $&growth"
linearize vd
fft vd
let magnitude = mag(vd)
meas sp peak max_at magnitude from=0.5g to=20g
let peak_ghz = peak / 1e9
echo "peak_ghz = $&peak_ghz"
.endc
.end
