Cultrim core describing function, code 8
.include ../cells/cultrim_core.spice
.include ../cells/cultrim.spice
.include ../bench/divider.spice
.param amp=0.4

* supplies, reference and drivers
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
Iref vddb iref 10u
Rref vddb iref 1meg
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

* Drive the resonator nodes hard at 2.4 GHz, half the amplitude a side
Vxp xp vddb dc 0 sin(0 {amp/2} 2.4g)
Vxn xn vddb dc 0 sin(0 {-amp/2} 2.4g)
Xtop vdd 0 xp xn iref code0 code1 code2 code3 test atd atr outp outn cultrim
Xdiv outp outn vddb 0 div_input
Rtatd atd 0 10meg
Ctatd atd 0 5p
Rtatr atr 0 10meg
Ctatr atr 0 5p

.control
set num_threads=1
save vxp#branch vxn#branch
let pi = 3.14159265358979
let gms = unitvec(6)
let amps = vector(6)
let amps[0] = 0.01
let amps[1] = 0.28
let amps[2] = 0.36
let amps[3] = 0.40
let amps[4] = 0.44
let amps[5] = 0.52
let index = 0
while index < 6
  let value = amps[index]
  alterparam amp = $&value
  reset
  tran 2p 80n 0 8p
  * In-phase fundamental current that the core pushes into XP - XN, over 40 cycles
  let drive = (i(vxp) - i(vxn)) * sin(2 * pi * 2.4e9 * time)
  meas tran inphase integ drive from=63.333n to=80n
  let gms[index] = inphase / (16.667e-9 / 2) / value
  let index = index + 1
end

* Gm(A) is negative while the core sustains, so the ratio takes magnitudes
let gm = abs(gms[0])
let g280 = abs(gms[1])
let g400 = abs(gms[3])
let g520 = abs(gms[5])
let ratio280 = gm / g280
let ratio400 = gm / g400
let ratio520 = gm / g520
let slope = (ln(abs(gms[4])) - ln(abs(gms[2]))) / (ln(0.44) - ln(0.36))
let gm_ms = gm / 2 * 1e3
echo "gm_ms = $&gm_ms"
echo "gm_ratio_280 = $&ratio280"
echo "gm_ratio_400 = $&ratio400"
echo "gm_ratio_520 = $&ratio520"
echo "log_slope_400 = $&slope"
let g400_ms = gms[3] / 2 * 1e3
echo "g400_ms = $&g400_ms"
.endc
.end
