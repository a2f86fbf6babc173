Cultrim clock buffer into the divider

* Power the buffer on its own supply
VBUF vddbuf 0 {vdd}
VDIV vdddiv 0 {vdd}

* Bias VBN from the tail DAC at code 0, TAIL held
VDDB vddb 0 {vdd}
IIREF vddb iref 10u
CIREF vddb iref 50f
RCODE0 0 code0 1k
RCODE1 0 code1 1k
RCODE2 0 code2 1k
RCODE3 0 code3 1k
* EN high, BOOST low, each through 1 kohm
Ven drve 0 {vdd}
Ren drve en 1k
Rboost 0 boost 1k
VTAIL tail 0 0.3
VIBC ibc 0 0.6
XDAC vddb 0 iref en boost code0 code1 code2 code3 tail vbn vbp ibc cultrim_dac

* Drive the resonator nodes, 400 mV peak differential at 2.4 GHz
* Each side comes through a bond wire of Q 40 onto a pad of Q 30.
VXP sp 0 dc {vdd} ac 0.5 sin({vdd} 0.2 2.4g 0 0 0)
VXN sn 0 dc {vdd} ac 0.5 180 sin({vdd} -0.2 2.4g 0 0 0)
LBWP sp bwp 1n
RBWP bwp padp 0.38
LBWN sn bwn 1n
RBWN bwn padn 0.38
CPADP padp padlossp 80f
RPADP padlossp 0 27.6
CPADN padn padlossn 80f
RPADN padlossn 0 27.6
VIXP padp xp 0
VIXN padn xn 0

XBUF vddbuf 0 xp xn outp outn vbn en cultrim_buf

* Load the buffer with the divider and 10 fF of wire a side
CWIREP outp 0 10f
CWIREN outn 0 10f
XDIV outp outn qp qn vdddiv 0 div2
.include ../bench/divider.spice

* Start the divider off balance
.ic v(qp)={vdd} v(qn)={vdd - 0.3}

.control
set num_threads=1
save xp xn outp outn qp qn vixp#branch vbuf#branch

* Measure the load on each resonator node
ac lin 1 2.4g 2.4g
let cin_ff = imag(i(vixp) / v(xp)) / (2 * pi * 2.4e9) * 1e15
if cin_ff gt 1
  echo "cin_ff = $&cin_ff"
else
  echo "no load on the resonator node"
end

* Measure the small-signal bandwidth from pins to outputs
ac dec 20 100meg 30g
let gain = abs(v(outp) - v(outn)) / abs(v(xp) - v(xn))
let gain_peak = -1
let corner = -1
meas ac gain_peak max gain
let gain_corner = gain_peak / sqrt(2)
meas ac corner when gain=gain_corner fall=last
if (gain_peak gt 0.5) & (corner gt 1e9)
  let bw_ghz = corner / 1e9
  echo "bw_ghz = $&bw_ghz"
else
  echo "no bandwidth: peak gain $&gain_peak"
end

* Run 45 clock cycles and measure the last 15
tran 2p 18.75n
let t0 = 12.5e-9
let clock = v(outp) - v(outn)
let divided = v(qp) - v(qn)
let clock_start = -1
let clock_end = -1
let divided_start = -1
let divided_end = -1
meas tran clock_start when clock=0 rise=1 td=12.5n
meas tran clock_end when clock=0 rise=11 td=12.5n
meas tran divided_start when divided=0 rise=1 td=12.5n
meas tran divided_end when divided=0 rise=6 td=12.5n
let out_max = 0
let out_min = 0
let supply = 0
meas tran out_max max v(outp) from=12.5n to=18.75n
meas tran out_min min v(outp) from=12.5n to=18.75n
meas tran supply avg vbuf#branch from=12.5n to=18.75n

* Report only what the known clock period confirms
let clock_period = (clock_end - clock_start) / 10
let divided_period = (divided_end - divided_start) / 5
let clock_ok = (clock_start gt t0) & (clock_end gt clock_start) & (abs(clock_period * 2.4e9 - 1) lt 0.01)
if clock_ok
  let swing_mv = (out_max - out_min) * 1000
  let ibuf_ma = -supply * 1000
  echo "swing_mv = $&swing_mv"
  echo "ibuf_ma = $&ibuf_ma"
else
  echo "no clock at the buffer output: period $&clock_period s"
end
if clock_ok & (divided_start gt t0) & (divided_end gt divided_start)
  let div_ratio = divided_period / clock_period
  echo "div_ratio = $&div_ratio"
else
  echo "no divider output"
end
.endc

.end
