Amplitude detector bench

* Source and tank impedance
.param f0=2.4e9 rsrc=1k cpad=80f
.param amp=0.4 amp2=0.4 amp3=0.4 h2=0
.param tstep1=80n tstep2=160n tramp=1n
* Pre-emphasis for the pole of rsrc with the pad and the detector (about 85 fF),
* so the node amplitude lands near the set amplitude and the harmonic deepens
* the negative peaks at the node rather than at the source.
.param wrc={2*3.14159265*f0*rsrc*85f}
.param gain1={sqrt(1+wrc*wrc)} gain2={sqrt(1+4*wrc*wrc)}
.param phase2={atan(2*wrc)-2*atan(wrc)}

* Supplies and bias
VDD VDD 0 {vdd}
VMEAS VDD VDDD 0
* one bias finger each, as in the tail DAC
IBP VBP 0 10u
XMBP VBP VBP VDD VDD sg13_lv_pmos w=8u l=1u ng=1
IBN VDD VBN 10u
XMBN VBN VBN 0 0 sg13_lv_nmos w=4u l=1u ng=1

* Resonator drive
VENV ENV 0 pwl(0 {amp} {tstep1} {amp} {tstep1+tramp} {amp2} {tstep2} {amp2} {tstep2+tramp} {amp3})
BSP SP 0 V = v(VDD) + 0.5*gain1*v(ENV)*sin(2*3.14159265*f0*time) + gain2*h2*cos(4*3.14159265*f0*time + phase2)
BSN SN 0 V = v(VDD) - 0.5*gain1*v(ENV)*sin(2*3.14159265*f0*time) + gain2*h2*cos(4*3.14159265*f0*time + phase2)
RSP SP XP {rsrc}
RSN SN XN {rsrc}
CPP XP 0 {cpad}
CPN XN 0 {cpad}

* Test mode driver and tester
VTEST TESTS 0 {vdd}
RTEST TESTS TEST 1k
XDET VDDD 0 XP XN TEST ATD ATR VBN VBP cultrim_det
RLD ATD 0 10meg
CLD ATD 0 5p
RLR ATR 0 10meg
CLR ATR 0 5p

.control
set num_threads=1
save v(xp) v(xn) v(atd) v(atr) i(vmeas)

* Run each amplitude with and without the second harmonic. The harmonic pumps
* charge into the follower gates, which takes longer to settle.
foreach harmonic 0 0.016
  if $harmonic eq 0
    set tstop = 80n
    set tfrom = 60n
  else
    set tstop = 120n
    set tfrom = 100n
  end
  foreach setting 0.28 0.4 0.52
    alterparam amp=$setting
    alterparam amp2=$setting
    alterparam amp3=$setting
    alterparam h2=$harmonic
    reset
    tran 5p $tstop 0 5p

    * Check that the run reached its end
    let tlast = time[length(time)-1]
    let complete = tlast ge $tstop - 1e-12

    * Measure the true amplitude and the reading over the last 48 cycles
    let vdiff = v(xp) - v(xn)
    let vread = 2*(v(atr) - v(atd))
    meas tran dmax max vdiff from=$tfrom to=$tstop > /dev/null
    meas tran dmin min vdiff from=$tfrom to=$tstop > /dev/null
    meas tran pmin min v(xp) from=$tfrom to=$tstop > /dev/null
    meas tran nmin min v(xn) from=$tfrom to=$tstop > /dev/null
    meas tran reading avg vread from=$tfrom to=$tstop > /dev/null
    meas tran idet avg i(vmeas) from=$tfrom to=$tstop > /dev/null
    let actual = (dmax - dmin)/2
    let valid = complete and (dmax gt 0) and (dmin lt 0) and (reading ne 0)

    * Check the stimulus at the pins: the harmonic deepens each negative peak
    let vref = @vdd[dc]
    let deepp = vref - pmin - actual/2
    let deepn = vref - nmin - actual/2
    let depth_ok = (abs(deepp - $harmonic) lt 0.004) and (abs(deepn - $harmonic) lt 0.004)
    let valid = valid and depth_ok

    let err = 100*abs(reading - actual)/actual
    if valid
      if $harmonic eq 0
        echo "err_pct = $&err"
      else
        echo "err_h2_pct = $&err"
      end
    else
      echo "measurement failed at $setting V, harmonic $harmonic V"
    end
    if complete and (idet ne 0) and ($harmonic eq 0) and ($setting eq 0.4)
      let idet_ua = 1e6*idet
      echo "idet_ua = $&idet_ua"
    end
    echo "true amplitude $&actual V, reading $&reading V, peaks deepened by $&deepp and $&deepn V"
  end
end

* Step the amplitude down then up and time the reading at ATD
alterparam amp=0.4
alterparam amp2=0.28
alterparam amp3=0.52
alterparam h2=0
reset
tran 5p 240n 0 5p
let tlast = time[length(time)-1]
meas tran atd0 avg v(atd) from=60n to=80n > /dev/null
meas tran atd1 avg v(atd) from=140n to=160n > /dev/null
meas tran atd2 avg v(atd) from=220n to=240n > /dev/null
let tstart1 = 80e-9 + 0.5e-9
let tstart2 = 160e-9 + 0.5e-9

* Time each step from the middle of its ramp to 63% of its change
let rise = atd1 - atd0
let fall = atd1 - atd2
let level1 = atd0 + 0.632*rise
let level2 = atd1 - 0.632*fall
meas tran t63a when v(atd)=level1 rise=1 from=80n to=160n > /dev/null
meas tran t63b when v(atd)=level2 fall=1 from=160n to=240n > /dev/null
let tau1 = t63a - tstart1
let tau2 = t63b - tstart2
let hold_ns = 1e9*tau1
if tau2 gt tau1
  let hold_ns = 1e9*tau2
end

* Check the known direction and size of each step: ATD falls as the amplitude
* rises, by about 0.4 V for each volt of differential amplitude
let valid = (tlast ge 240e-9 - 1e-12) and (rise gt 0.03) and (rise lt 0.07) and (fall gt 0.06) and (fall lt 0.14)
let valid = valid and (tau1 gt 0) and (tau2 gt 0)
if valid
  echo "hold_ns = $&hold_ns"
else
  echo "step measurement failed"
end
echo "ATD steps $&atd0 $&atd1 $&atd2 V, time constants $&tau1 $&tau2 s"
.endc

.end
