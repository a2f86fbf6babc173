* Cultrim top level

.subckt cultrim VDD VSS XP XN IREF CODE0 CODE1 CODE2 CODE3 TEST ATD ATR OUTP OUTN EN BOOST
* EN low powers the macro down; BOOST turns the DAC's boost group on, a pin
* until the start-up controller drives it
Xcore XP XN TAIL IBC VDD VSS cultrim_core
Xdac VDD VSS IREF EN BOOST CODE0 CODE1 CODE2 CODE3 TAIL VBN VBP IBC cultrim_dac
Xdet VDD VSS XP XN TEST ATD ATR VBN VBP HOLDOUT REPOUT cultrim_det
Xbuf VDD VSS XP XN OUTP OUTN VBN EN cultrim_buf

* Estimated wire loads of the top level, which is not drawn
* VBN runs from the DAC to the detector and the buffer, OUTP and OUTN from the
* buffer to the divider. The four blocks' own wiring is in their extracted
* netlists, which the whole-circuit runs use.
Cwvbn VBN VSS 10f
Cwoutp OUTP VSS 10f
Cwoutn OUTN VSS 10f
.ends cultrim
