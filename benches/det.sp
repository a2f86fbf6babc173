Amplitude detector bench

* Source and tank impedance
.param f0=2.4e9 rsrc=1k cpad=80f
.param h2=0.016
* Pre-emphasis for the pole of rsrc with the pad and the detector (about 95 fF),
* so the node amplitude lands near the set amplitude and the harmonic deepens
* the negative peaks at the node rather than at the source.
.param wrc={2*3.14159265*f0*rsrc*95f}
.param gain1={sqrt(1+wrc*wrc)} gain2={sqrt(1+4*wrc*wrc)}
.param phase2={atan(2*wrc)-2*atan(wrc)}

* Staircase of envelope levels
* Three clean levels (400, 280 and 520 mV), then 280, 400 and 520 mV with the
* harmonic, each measured over its last 12 cycles. The down steps are the
* slow ones, because only the hold current recharges the hold, so the levels
* after a down step are the longest.
.param tramp=1n
.param tend1=50n tend2=110n tend3=155n tend4=215n tend5=260n tend6=305n
.csparam tend1=tend1 tend2=tend2 tend3=tend3 tend4=tend4 tend5=tend5 tend6=tend6
.csparam harmonic=h2 tramp=tramp f0=f0

* Supplies and bias
VDD VDD 0 {vdd}
VMEAS VDD VDDD 0
* one bias finger each, as in the tail DAC
IBP VBP 0 10u
XMBP VBP VBP VDD VDD sg13_lv_pmos w=8u l=1u ng=1
IBN VDD VBN 10u
XMBN VBN VBN 0 0 sg13_lv_nmos w=4u l=1u ng=1

* Resonator drive
VENV ENV 0 pwl(0 0.4 {tend1} 0.4 {tend1+tramp} 0.28 {tend2} 0.28 {tend2+tramp} 0.52
+ {tend3} 0.52 {tend3+tramp} 0.28 {tend4} 0.28 {tend4+tramp} 0.4 {tend5} 0.4 {tend5+tramp} 0.52)
VHARM HARM 0 pwl(0 0 {tend3} 0 {tend3+tramp} {h2})
BSP SP 0 V = v(VDD) + 0.5*gain1*v(ENV)*sin(2*3.14159265*f0*time) + gain2*v(HARM)*cos(4*3.14159265*f0*time + phase2)
BSN SN 0 V = v(VDD) - 0.5*gain1*v(ENV)*sin(2*3.14159265*f0*time) + gain2*v(HARM)*cos(4*3.14159265*f0*time + phase2)
* A source in each arm drives the tank nodes in antiphase for the tank load
VACP SPA SP dc 0 ac 0
VACN SNA SN dc 0 ac 0
RSP SPA XP {rsrc}
RSN SNA XN {rsrc}
CPP XP 0 {cpad}
CPN XN 0 {cpad}
* The detector's input currents, for its load on the tank
VIP XP XPD 0
VIN XN XND 0

* Test mode driver and tester
VTEST TESTS 0 {vdd}
RTEST TESTS TEST 1k
XDET VDDD 0 XPD XND TEST ATD ATR VBN VBP DETHOLD DETREP cultrim_det
RLD ATD 0 10meg
CLD ATD 0 5p
RLR ATR 0 10meg
CLR ATR 0 5p

* Test currents into the hold and the replica, off in the transient
IPROBEH 0 xdet.hold dc 0 ac 0
IPROBER 0 xdet.replica dc 0 ac 0

.control
set num_threads=1
save v(xp) v(xn) v(atd) v(atr) i(vmeas) i(vip) i(vin) v(xdet.hold) v(xdet.replica)

* Measure the steering loop's gain at the operating point
* A test current into the hold, then one into the replica, gives the two-node
* impedance matrix at 10 kHz. In its inverse, the terms off the diagonal are
* the pair's transconductances from the difference of the two nodes into the
* hold (ghr) and into the replica (grh), and each node's own conductance is
* its diagonal term plus its cross term. The loop, opened at the pair's input,
* returns ghr/Ghold + grh/Greplica, and the hold latches where that reaches 1.
alter iprobeh acmag=1
ac lin 1 10k 10k
set z11 = "$&v(xdet.hold)"
set z21 = "$&v(xdet.replica)"
alter iprobeh acmag=0
alter iprober acmag=1
ac lin 1 10k 10k
let z11 = real($z11)
let z21 = real($z21)
let z12 = real(v(xdet.hold))
let z22 = real(v(xdet.replica))
let zdet = z11*z22 - z12*z21
let ghr = -z12/zdet
let grh = -z21/zdet
let ghold = z22/zdet + ghr
let greplica = z11/zdet + grh
let loop_gain = ghr/ghold + grh/greplica
if (zdet gt 0) and (ghold gt 0) and (greplica gt 0)
  echo "loop_gain = $&loop_gain"
else
  echo "loop gain measurement failed"
end
echo "pair transconductance $&ghr and $&grh S, hold $&ghold S, replica $&greplica S"

* Measure the detector's load on each tank node at the operating point
* The capacitance is the imaginary part of the input admittance at f0, which
* the core's tank capacitors must absorb.
alter iprober acmag=0
alter vacp acmag=1
alter vacn acmag=1 acphase=180
ac lin 1 $&f0 $&f0
let yp = i(vip)/v(xp)
let yn = i(vin)/v(xn)
let tank_load_p_ff = 1e15*imag(yp)/(2*pi*f0)
let tank_load_n_ff = 1e15*imag(yn)/(2*pi*f0)
let tank_load_ff = tank_load_p_ff
if tank_load_n_ff gt tank_load_ff
  let tank_load_ff = tank_load_n_ff
end
if (tank_load_p_ff gt 0) and (tank_load_n_ff gt 0)
  echo "tank_load_ff = $&tank_load_ff"
else
  echo "tank load measurement failed"
end
echo "tank load on XP $&tank_load_p_ff fF, on XN $&tank_load_n_ff fF"
alter vacp acmag=0
alter vacn acmag=0

* Run the whole staircase at once
* A 10 ps step reads every figure within 0.05% of a 5 ps step.
tran 10p $&tend6 0 10p
let tlast = time[length(time)-1]
let complete = tlast ge tend6 - 1e-12
let vdiff = v(xp) - v(xn)
let vread = 2*(v(atr) - v(atd))
let vref = @vdd[dc]

* Measure each level over its last 12 cycles
compose ends values $&tend1 $&tend2 $&tend3 $&tend4 $&tend5 $&tend6
compose levels values 0.4 0.28 0.52 0.28 0.4 0.52
compose depths values 0 0 0 $&harmonic $&harmonic $&harmonic
let atdlevel = vector(6)
let window = 12/2.4e9
let k = 0
while k lt 6
  let tto = ends[k]
  let tfrom = tto - window
  let setting = levels[k]
  let depth = depths[k]
  let dmax = 0
  let dmin = 0
  let pmin = 0
  let nmin = 0
  let reading = 0
  let atdavg = 0
  meas tran dmax max vdiff from=$&tfrom to=$&tto > /dev/null
  meas tran dmin min vdiff from=$&tfrom to=$&tto > /dev/null
  meas tran pmin min v(xp) from=$&tfrom to=$&tto > /dev/null
  meas tran nmin min v(xn) from=$&tfrom to=$&tto > /dev/null
  meas tran reading avg vread from=$&tfrom to=$&tto > /dev/null
  meas tran atdavg avg v(atd) from=$&tfrom to=$&tto > /dev/null
  let atdlevel[k] = atdavg
  let actual = (dmax - dmin)/2

  * Check the stimulus at the pins: the level, and the harmonic deepening
  * each negative peak
  let deepp = vref - pmin - actual/2
  let deepn = vref - nmin - actual/2
  let depth_ok = (abs(deepp - depth) lt 0.004) and (abs(deepn - depth) lt 0.004)
  let level_ok = abs(actual - setting) lt 0.1*setting
  let valid = complete and (dmax gt 0) and (dmin lt 0) and (reading ne 0) and depth_ok and level_ok

  let err = 100*abs(reading - actual)/actual
  if valid
    if depth eq 0
      echo "err_pct = $&err"

      * Name each clean level too, for statistics over the samples
      if k eq 0
        echo "err_400_pct = $&err"
      end
      if k eq 1
        echo "err_280_pct = $&err"
      end
      if k eq 2
        echo "err_520_pct = $&err"
      end
    else
      echo "err_h2_pct = $&err"
    end
  else
    echo "measurement failed at $&setting V, harmonic $&depth V"
  end
  echo "true amplitude $&actual V, reading $&reading V, peaks deepened by $&deepp and $&deepn V"

  * Take the supply current on the first level
  if k eq 0
    let idet = 0
    meas tran idet avg i(vmeas) from=$&tfrom to=$&tto > /dev/null
    if complete and (idet ne 0)
      let idet_ua = 1e6*idet
      echo "idet_ua = $&idet_ua"
    end
  end
  let k = k + 1
end

* Time the reading at ATD on the first two steps
* The amplitude steps down at tend1 and up at tend2. Each is timed from the
* middle of its ramp to 63% of its change.
let atd0 = atdlevel[0]
let atd1 = atdlevel[1]
let atd2 = atdlevel[2]
let rise = atd1 - atd0
let fall = atd1 - atd2
let level1 = atd0 + 0.632*rise
let level2 = atd1 - 0.632*fall
let tstart1 = tend1 + tramp/2
let tstart2 = tend2 + tramp/2
let t63a = -1
let t63b = -1
meas tran t63a when v(atd)=$&level1 rise=1 from=$&tend1 to=$&tend2 > /dev/null
meas tran t63b when v(atd)=$&level2 fall=1 from=$&tend2 to=$&tend3 > /dev/null
let tau1 = t63a - tstart1
let tau2 = t63b - tstart2
let hold_ns = 1e9*tau1
if tau2 gt tau1
  let hold_ns = 1e9*tau2
end

* Check the known direction and size of each step: ATD falls as the amplitude
* rises, by about 0.4 V for each volt of differential amplitude
let valid = complete and (rise gt 0.03) and (rise lt 0.07) and (fall gt 0.06) and (fall lt 0.14)
let valid = valid and (tau1 gt 0) and (tau2 gt 0)
if valid
  echo "hold_ns = $&hold_ns"
else
  echo "step measurement failed"
end
echo "ATD levels $&atd0 $&atd1 $&atd2 V, time constants $&tau1 $&tau2 s"
.endc

.end
