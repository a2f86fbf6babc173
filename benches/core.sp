Cultrim core small-signal Rneg on a bench tail
.include ../cells/cultrim_core.spice
.include ../cells/cultrim_boost.spice
.include ../bench/resonator.spice

* supply
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}

* Sink the corner's trimmed tail current
* itail is the drawn DAC's current at the code that the whole circuit trims
* to at that corner. The parallel R and C stand for the DAC's output. 4.2 pF
* is the dac bench's ctail_ff at ff_hot (code 15, TAIL at 0.3 V, extracted),
* and 3.3 kohm the slope of the DAC's code-3 current at TAIL of 0.2 V, ff_hot.
Itail tail 0 {itail}
Rtail tail 0 3.3k
Ctail tail 0 4.2p

* Push IBC into VBA
Ibc vddb vba 100u

* core on the static branch and the package, AC current across the resonator pins
Xcore xp xn tail vba vdd 0 cultrim_core
Xpkg bp bn xp xn 0 cultrim_package
Xc0 bp bn cultrim_bvd_static
Iac bn bp dc 0 ac 1

.control
set num_threads=1
save bp bn tail vba xp xn

* Operating point, with TAIL above the DAC's knee
let tail_v = -1
op
let tail_v = v(tail)
if tail_v < 0.05 | tail_v > 0.6
  echo "core failed: TAIL at $&tail_v V at the operating point"
else
  let tail_mv = tail_v * 1e3
  echo "tail_mv = $&tail_mv"

  * Impedance across the resonator pins at 2.4 GHz
  let rneg = 1e30
  ac lin 3 2.39g 2.41g
  let zr = real(v(bp) - v(bn))
  meas ac rneg find zr at=2.4g
  if abs(rneg) > 1e20
    echo "core failed: no AC impedance at 2.4 GHz"
  else
    let rneg_ratio = -rneg / 1.40
    echo "rneg_ratio = $&rneg_ratio"
  end
end
.endc
.end
