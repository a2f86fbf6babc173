Start-up comparator bench

* Detector buffer impedance
* 1.2 to 1.54 kohm at the three corners (small-signal, detector at rest),
* the largest taken
.param rbuf=1.5k
.param overdrive=0.02
.csparam overdrive=overdrive

* Lowest trimmed reading of the corner, which the configuration gives
.csparam trimmed_mv=trimmed_mv

* Supplies and bias
VDD VDD 0 {vdd}
IBP VBP 0 10u
XMBP VBP VBP VDD VDD sg13_lv_pmos w=8u l=1u ng=1
IBN VDD VBN 10u
XMBN VBN VBN 0 0 sg13_lv_nmos w=4u l=1u ng=1

* Detector at rest for the replica level
XDET VDD 0 VDD VDD 0 ATD ATR VBN VBP DETHOLD DETREP cultrim_det

* Reading as a source
* The replica level is taken from the detector, and the hold node lies half
* the reading below it. Both arrive through the buffer impedance.
* The sweep moves 0.1 mV/ns, so a 5 ns delay reads 0.5 mV late at most.
VREAD READING 0 pwl(0 0.2 0.1u 0.2 1.7u 0.36 1.8u 0.36 3.4u 0.2 3.5u 0.2)
BREP REPSRC 0 V = v(DETREP)
BHOLD HOLDSRC 0 V = v(DETREP) - 0.5*v(READING)
RREP REPSRC REPIN {rbuf}
RHOLD HOLDSRC HOLDIN {rbuf}
VIREP REPIN REPOUT 0
VIHOLD HOLDIN HOLDOUT 0

* Comparator and a logic input as its load
XCMP VDD 0 HOLDOUT REPOUT VBN VBP OUT cultrim_cmp
CLOAD OUT 0 10f

.control
set num_threads=1
save v(out) v(reading) i(vihold) i(virep) v(holdout) v(repout)

* Measure the DC drawn from the buffered nodes
op
let idc_na = 1e9*(abs(i(vihold)) + abs(i(virep)))
echo "idc_na = $&idc_na"
echo "current into the hold input $&i(vihold) A, into the replica input $&i(virep) A"

* Sweep the reading up and down
tran 1n 3.5u 0 1n
let vhalf = 0.5*@vdd[dc]
let outmax = 0
let outmin = 0
let readrise = -1
let readfall = -1
meas tran outmax max v(out) > /dev/null
meas tran outmin min v(out) > /dev/null
meas tran readrise find v(reading) when v(out)=$&vhalf rise=1 > /dev/null
meas tran readfall find v(reading) when v(out)=$&vhalf fall=1 > /dev/null
let swing = (outmax gt 0.9*@vdd[dc]) and (outmin lt 0.1*@vdd[dc])
let threshold_mv = 1e3*readrise
let hysteresis_mv = 1e3*(readrise - readfall)
if swing and (readrise gt 0) and (readfall gt 0)
  echo "threshold_mv = $&threshold_mv"
  echo "hysteresis_mv = $&hysteresis_mv"
  let margin_mv = trimmed_mv - threshold_mv
  echo "margin_mv = $&margin_mv"
else
  echo "threshold measurement failed"
end
echo "output $&outmin to $&outmax V, reading at the rising crossing $&readrise V, at the falling $&readfall V"

* Step the reading across the rising threshold
* The reading rises from 200 mV to the overdrive below the threshold, so the
* output starts low, and then steps to the overdrive above it in 100 ps.
let below = readrise - overdrive
let above = readrise + overdrive
alter @vread[pwl] = [ 0 0.2 50n 0.2 100n $&below 200n $&below 200.1n $&above 300n $&above ]
set swept = ( $&swing $&readrise $&vhalf )
tran 10p 300n 0 10p
let swing = $swept[1]
let readrise = $swept[2]
let vhalf = $swept[3]
let tstep = 200.05e-9
let tcross = -1
let lowbefore = 1
meas tran lowbefore max v(out) from=150n to=200n > /dev/null
meas tran tcross when v(out)=$&vhalf rise=1 from=150n > /dev/null
let delay_ns = 1e9*(tcross - tstep)
if swing and (readrise gt 0) and (lowbefore lt 0.1*@vdd[dc]) and (tcross gt tstep)
  echo "delay_ns = $&delay_ns"
else
  echo "delay measurement failed"
end
echo "output before the step at most $&lowbefore V, crossing at $&tcross s"
.endc

.end
