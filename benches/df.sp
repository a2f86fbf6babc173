Cultrim core describing function
.include ../cells/cultrim_core.spice
.include ../cells/cultrim.spice
.include ../bench/divider.spice
.param code=8
.param amp=0.4

* supplies, reference and drivers
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
Iref vddb iref 10u
Cref vddb iref 50f
Vcode0 drv0 0 {vdd * (code - 2 * floor(code / 2))}
Vcode1 drv1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vcode2 drv2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
Vcode3 drv3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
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

* Drive the resonator nodes hard at 2.4 GHz, half the amplitude a side
* The AC terms put 1 V across XP - XN for the coupling.
Vxp xp vddb dc 0 ac 0.5 sin(0 {amp/2} 2.4g)
Vxn xn vddb dc 0 ac 0.5 180 sin(0 {-amp/2} 2.4g)
Xtop vdd 0 xp xn iref code0 code1 code2 code3 test atd atr outp outn en boost cultrim
Xdiv outp outn vddb 0 div_input
Rtatd atd 0 10meg
Ctatd atd 0 5p
Rtatr atr 0 10meg
Ctatr atr 0 5p

.control
set num_threads=1
save vxp#branch vxn#branch xp xn xtop.xcore.xbp.gb xtop.xcore.xbn.gb
let pi = 3.14159265358979

* Drive at each level, in-phase fundamental current over the last 40 cycles
* A short transient integrates to zero instead of failing its measure, so
* the end time is checked as well.
let gms = unitvec(6)
let amps = vector(6)
let amps[0] = 0.01
let amps[1] = 0.28
let amps[2] = 0.36
let amps[3] = 0.40
let amps[4] = 0.44
let amps[5] = 0.52
let missing = 0
let index = 0
while index < 6
  let value = amps[index]
  alterparam amp = $&value
  reset
  tran 2p 80n 0 8p
  let drive = (i(vxp) - i(vxn)) * sin(2 * pi * 2.4e9 * time)
  let inphase = 1e30
  meas tran inphase integ drive from=63.333n to=80n
  let reached = time[length(time) - 1]
  if abs(inphase) > 1e20 | reached < 79.9e-9
    let missing = missing + 1
  end
  let gms[index] = inphase / (16.667e-9 / 2) / value
  let index = index + 1
end

* Gm(A) is negative while the core sustains, so the ratio takes magnitudes
if missing > 0
  echo "describing function failed: $&missing drive levels gave no fundamental current"
else
  let gm = abs(gms[0])
  let ratio280 = gm / abs(gms[1])
  let ratio400 = gm / abs(gms[3])
  let ratio520 = gm / abs(gms[5])
  let slope = (ln(abs(gms[4])) - ln(abs(gms[2]))) / (ln(0.44) - ln(0.36))
  let gm_ms = gm / 2 * 1e3
  let g400_ms = gms[3] / 2 * 1e3
  echo "gm_ms = $&gm_ms"
  echo "gm_ratio_280 = $&ratio280"
  echo "gm_ratio_400 = $&ratio400"
  echo "gm_ratio_520 = $&ratio520"
  echo "log_slope_400 = $&slope"
  echo "g400_ms = $&g400_ms"
end

* Coupling to the pair's gates at the operating point
* This runs after the transients, because a vector made after an analysis
* belongs to that analysis's plot and the loop's vectors must stay in const.
* Each sentinel stays where its analysis or device gives nothing.
ac lin 3 2.39g 2.41g
let transfer = mag((v(xtop.xcore.xbn.gb) - v(xtop.xcore.xbp.gb)) / (v(xp) - v(xn)))
let transfer_carrier = -1
meas ac transfer_carrier find transfer at=2.4g
let coupling = transfer_carrier
if coupling > 0
  echo "coupling = $&coupling"
else
  echo "coupling failed: no AC transfer at 2.4 GHz"
end

* Boost factor from the same operating point
* gm is the PSP operating-point value of each half's device, so the paths
* follow the schematic's instance names.
let gm1 = -1
let gmb = -1
let c1 = -1
let c2 = -1
let gm1 = (@n.xtop.xcore.xm1p.nsg13_lv_nmos[gm] + @n.xtop.xcore.xm1n.nsg13_lv_nmos[gm]) / 2
let gmb = (@n.xtop.xcore.xbp.xmb.nsg13_lv_nmos[gm] + @n.xtop.xcore.xbn.xmb.nsg13_lv_nmos[gm]) / 2
let c1 = @c.xtop.xcore.xc1p.c1[capacitance]
let c2 = @c.xtop.xcore.xc2p.c1[capacitance]
if coupling > 0 & gm1 > 0 & gmb > 0 & c1 > 0 & c2 > 0
  let gm3 = gmb * coupling
  let boost = 1 + (gm3 / gm1) * (1 + c1 / c2)
  let gm1_ms = gm1 * 1e3
  let gm3_ms = gm3 * 1e3
  echo "gm1_ms = $&gm1_ms"
  echo "gm3_ms = $&gm3_ms"
  echo "boost_factor = $&boost"
else
  echo "boost_factor failed: no coupling, gm or capacitor value from the operating point"
end
.endc
.end
