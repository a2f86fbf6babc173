Cultrim tail DAC sink

* Power the DAC and the reference source
VSUP vdd 0 {vdd}
VDDB vddb 0 {vdd}

* Push the reference into IREF
IIREF vddb iref 10u
CIREF vddb iref 50f

* Drive the code word, bit k of the rounded select level
VSEL sel 0 15
BCODE0 c0 0 V = {vdd} * (floor(V(sel) + 0.5) - 2 * floor((floor(V(sel) + 0.5)) / 2))
BCODE1 c1 0 V = {vdd} * (floor((floor(V(sel) + 0.5)) / 2) - 2 * floor((floor(V(sel) + 0.5)) / 4))
BCODE2 c2 0 V = {vdd} * (floor((floor(V(sel) + 0.5)) / 4) - 2 * floor((floor(V(sel) + 0.5)) / 8))
BCODE3 c3 0 V = {vdd} * (floor((floor(V(sel) + 0.5)) / 8) - 2 * floor((floor(V(sel) + 0.5)) / 16))
RCODE0 c0 code0 1k
RCODE1 c1 code1 1k
RCODE2 c2 code2 1k
RCODE3 c3 code3 1k
* EN high, BOOST low, each through 1 kohm
Ven drve 0 {vdd}
Ren drve en 1k
Rboost 0 boost 1k

* Hold TAIL
VTAIL tail 0 0.6

* Sink IBC into a diode in place of the core bias network
VIBC ibc ibcload 0
XIBCLOAD ibcload ibcload 0 0 sg13_lv_nmos w=4u l=1u ng=1

XDAC vdd 0 iref en boost code0 code1 code2 code3 tail vbn vbp ibc cultrim_dac

.control
set num_threads=1
save tail vtail#branch vibc#branch

* Check the saturation search on two curves of known answer, then use it
* Pass 0 is a knee 1 - exp(-V / 25 mV), within 5% from 25 mV ln 20 = 74.9 mV.
* Pass 1 starts 20% high, 1 + 0.2 exp(-V / 50 mV), within 5% from
* 50 mV ln 4 = 69.3 mV. Pass 2 is the sink at code 15.
let sweep = vector(601) / 1000
let current = 1 - exp(-sweep / 0.025)
let vsat_knee = -1
let vsat_high = -1
let pass = 0
while pass lt 3
  let n = length(current)
  let ratio = current / current[n - 1]
  let bad = abs(ratio - 1) gt 0.05
  let index = vector(n)
  let lastbad = vecmax(bad * (index + 1)) - 1
  let vsat = -1
  if (lastbad ge 0) & (lastbad lt n - 1) & (current[n - 1] gt 0)
    let level = 0.95
    if ratio[lastbad] gt 1
      let level = 1.05
    end
    let vsat = sweep[lastbad] + (level - ratio[lastbad]) * (sweep[lastbad + 1] - sweep[lastbad]) / (ratio[lastbad + 1] - ratio[lastbad])
  end
  if pass eq 0
    let vsat_knee = vsat
    echo "knee curve: saturation at $&vsat_knee V, 0.0749 V expected"
    let current = 1 + 0.2 * exp(-sweep / 0.05)
  end
  if pass eq 1
    let vsat_high = vsat
    echo "high start curve: saturation at $&vsat_high V, 0.0693 V expected"
    alter vsel dc = 15
    let sweep = 0
    dc vtail 0 0.6 1m
    let sweep = v(tail)
    let current = -i(vtail)
  end
  let pass = pass + 1
end

* Report the saturation voltage only when every check holds
let itail_full = current[length(current) - 1]
let itail_zero = current[0]
let known_ok = (abs(vsat_knee - 0.0749) lt 0.001) & (abs(vsat_high - 0.0693) lt 0.001)
let sweep_ok = (length(sweep) eq 601) & (abs(sweep[600] - 0.6) lt 1e-6)
let sink_ok = (itail_full gt 100e-6) & (itail_zero lt 0.05 * itail_full)
if known_ok & sweep_ok & sink_ok & (vsat gt 0)
  let vsat_mv = vsat * 1000
  echo "vsat_mv = $&vsat_mv"
else
  echo "no saturation voltage: known curves $&known_ok, sweep $&sweep_ok, sink $&sink_ok"
end

* Step through every code at 0.6 V
alter vtail dc = 0.6
dc vsel 0 15 1
let icode = -i(vtail)
let ibc = i(vibc)
if (length(icode) eq 16) & (icode[15] gt 100e-6)
  let itail_c0_ua = icode[0] * 1e6
  let itail_c7_ua = icode[7] * 1e6
  let itail_c8_ua = icode[8] * 1e6
  let itail_c15_ua = icode[15] * 1e6
  let step = icode[1,15] - icode[0,14]
  let step_min_ua = vecmin(step) * 1e6
  let step_max_ua = vecmax(step) * 1e6
  echo "itail_c0_ua = $&itail_c0_ua"
  echo "itail_c7_ua = $&itail_c7_ua"
  echo "itail_c8_ua = $&itail_c8_ua"
  echo "itail_c15_ua = $&itail_c15_ua"
  echo "step_min_ua = $&step_min_ua"
  echo "step_max_ua = $&step_max_ua"
  let ibc_ua = ibc[15] * 1e6
  if ibc_ua gt 1
    echo "ibc_ua = $&ibc_ua"
  end
else
  echo "no code sweep or no sink current"
end

* Measure the load on TAIL at twice the carrier, code 15 at 0.3 V
alter vsel dc = 15
alter vtail dc = 0.3
alter vtail ac = 1
ac lin 1 4.8e9 4.8e9
let ctail_ff = -imag(i(vtail)) / (2 * pi * 4.8e9) * 1e15
if ctail_ff gt 10
  echo "ctail_ff = $&ctail_ff"
else
  echo "no load on TAIL"
end
.endc

.end
