Cultrim datasheet
=================

Cultrim is a 2.4 GHz reference-oscillator macro in IHP SG13G2 (sg13_lv MOS)
for the radio of a wearable chip. It sustains an off-chip thin-film BAW
resonator at 400 mV peak differential from a 1.14 to 1.26 V rail over -20 to
85 C, and you trim its amplitude once in production with a 4-bit code. The
sustaining amplifier is a gm-boosted differential Colpitts: two capacitively
coupled MOS Darlington cells on one tail, whose current a binary-weighted DAC
sets from the code. A source-follower peak detector with a matched replica
gives the tester its reading, and a CML buffer drives the radio's
divide-by-2.

.. code-block:: text

               bond wire + pad             +-------------------- cultrim --------------------+
     BAW  ====[Lbw]====+------ XP ---------+--> core: M1 followers, C1/C2, Darlington pair  |
    (BVD) ====[Lbw]====+------ XN ---------+        on one TAIL <----- dac (4-bit sink) <---+-- IREF, CODE[3:0]
                      Cpad                 +--> det: followers - replica --TEST--> ATD, ATR |
                                           +--> buf: CML ------------------> OUTP, OUTN ----+--> divider input

Every figure below names the run that made it and its source. "Extracted"
means the whole circuit with all four blocks (core, DAC, detector and
buffer) as their extracted layouts (capacitance only), and estimated wire
loads for the undrawn top level. "Schematic" means a block bench on the block's
schematic. "Model" means the Verilog-A model, whose parameters come from
runs of the extracted netlists at the same corner.

Ports
-----

============  ==========  =============================================================
Port          Direction   Description
============  ==========  =============================================================
VDD, VSS      supply      1.14 to 1.26 V
XP, XN        analog      resonator pads, DC at VDD through the core's bias resistors
IREF          input       10 uA sunk into an NMOS diode; with no current the macro is off
CODE0..CODE3  input       trim word, CMOS levels, static, CODE0 is the LSB
TEST          input       high routes the detector to ATD and ATR
ATD, ATR      analog out  detector hold node and replica, for a tester's 10 Mohm and 5 pF
OUTP, OUTN    output      CML clock into the divider's input stage
EN            input       high runs the macro, low powers it down
BOOST         input       high adds the DAC's boost group while EN is high; hold it low until the controller drives it
============  ==========  =============================================================

The reading is 2 (ATR - ATD) volts and equals the peak differential
amplitude at XP and XN.

Start-up control, in progress
-----------------------------

A start-up control will start the oscillator at a boost current and hand
over to CODE once the detector sees the amplitude rise. The enable and the
boost group are in the macro, and the comparator and the controller are
built and drawn or routed on their own, but neither is in the macro yet, so
you cannot use the mode today. Hold EN high and BOOST low to run the macro
as a trimmed oscillator.

With EN low the macro draws 0.67 uA at ff_hot (10 nA at tt) from VDD, apart
from IREF, which the chip supplies. Every source switch of the DAC, the
taps and the buffer's feed are open, and GATE and CASB stay biased from
IREF. After EN rises the tail current needs 1.6 to 3.2 us to settle within
1% (target 100 ns, open item ``enable_ready``), so wait at least 4 us
before you read the detector after power-up. BOOST high with EN adds 16
units of 90 uA on a sink gate line of their own, which raise the
small-signal Rneg about 1.3 times above code 15's.

The controller adds these pins when it joins the macro:

============  ==========  =============================================================
Pin           Direction   Description
============  ==========  =============================================================
EN            input       low powers the macro down and clears the controller at once
FAST          input       high starts in BOOST (code 15 and the boost group), low goes straight to RUN
CLK           input       16 to 64 MHz, gated off inside while EN is low
READY         output      high once the comparator has been high on two consecutive CLK edges
============  ==========  =============================================================

BOOST ends at once when the comparator crosses, with no CLK edge in the
path, or after 256 CLK cycles on a part that never crosses. In RUN the DAC
follows CODE with no clock, so you trim with FAST low as described below.
The mode's budgets are a start-up from EN in at most 0.5 us at every corner
with FAST high, the carrier after the handover within 110% and 80% of its
final value, and at most 1 uA with EN low. The routed controller alone
draws 1.50 uA with EN low and CLK at 64 MHz at ff and 85 C, so it will sit
behind a PMOS header that EN turns off. In the controller's logic testbench
(a behavioural envelope, not a circuit) the handover lets the amplitude peak
at 118% of 400 mV, so the comparator's threshold or the boost rate must
still change before the mode meets its carrier budget.

Operating conditions
--------------------

The figures hold for these conditions, which the benches simulate.

=================================  =============================================
Condition                          Value
=================================  =============================================
Supply                             1.14 to 1.26 V
Temperature                        -20 to 85 C
Reference current into IREF        10 uA, from an ideal current source
Resonator (Butterworth-Van Dyke)   fs 2.400 GHz, Lm 139.2 nH, Cm 31.6 fF, Rm 1.40 ohm, Q 1500, C0 0.60 pF with 0.3 ohm
Package, each side                 1.0 nH bond wire (Q 40), 80 fF pad (Q 30)
Clock load                         the radio's CML divide-by-2, transistor level
Corners                            tt (1.2 V, 27 C), ss_cold (ss, 1.14 V, -20 C, slow passives), ff_hot (ff, 1.26 V, 85 C, fast passives)
=================================  =============================================

Trimming a part
---------------

You trim each part once, at 27 C and 1.2 V, on the running oscillator.
Power the part with 10 uA into IREF and TEST high, and drive CODE0 to CODE3
from the tester. After every change of CODE, wait 1.2 us before you read
ATD and ATR. The codestep bench steps the running circuit across the major
carry (7 to 8 and back) and finds the reading within 1% of its new value
within 817 ns at tt and 703 ns at ss_cold, and within 1012 ns after the step
down at ff_hot (1.26 V, 85 C), while the carrier dips by at most 1.0%
(Performance).

Read ATD and ATR at each code, write one line ``CODE ATD ATR`` a code, in
volts, and run::

    python3 trim/cultrim_trim.py --readings FILE

Where the tester can run a command, the procedure can step the part itself.
The command gets the code as its last argument, sets it, waits, and prints
``ATD ATR`` as its last line::

    python3 trim/cultrim_trim.py --reader "COMMAND"

The procedure reads code 15 and code 0 first, binary-searches the code
against a reading of 400 mV, keeps the nearer of the two bracketing codes,
and prints ``code = N``. It visits at most six codes. It exits non-zero on a
missing or garbled reading of a code that it visits, on a target that the
codes do not bracket within half a step, and on a code-15 reading within
20 mV of the code-0 reading (a dead resonator, which reads its offset at
every code).

Performance
-----------

The table holds every row of the specification and the project's own rows at
the three corners. The figures come from the ``signoff run`` of one
``.ci/run`` on a clean clone of commit dfa6532 (CI run below), whose
verdicts were SIGNOFF PASS for the core, DAC, buffer, detector and
comparator, and SIGNOFF OPEN for the whole circuit (23 of 25 rows met, the
bias-ready time and the code-step settling at ff_hot open) and the
controller (its power-down current open). Every bench feeds IREF exactly
10 uA.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Source
     - tt
     - ss_cold
     - ff_hot
   * - rneg
     - small-signal Rneg over Rm at the trimmed code (trim bench)
     - at least 3
     - extracted
     - 4.12
     - 4.94
     - 3.30
   * - rneg_ends (own)
     - the same at the four supply and temperature ends of the process, least of four (trim)
     - at least 3
     - extracted
     - 3.47
     - 3.99
     - 3.06
   * - amp_step
     - largest step between adjacent codes, mV (steps)
     - at most 60
     - extracted
     - 37.3
     - 28.6
     - 46.7
   * - amp_step_mismatch
     - step across codes 7 and 8, 8 samples, mV (carry)
     - at most 60
     - extracted
     - 31.3 (worst)
     - \-
     - \-
   * - detector
     - reading against the true amplitude, worst of 280, 400, 520 mV, % (det)
     - at most 10
     - extracted detector
     - 2.00
     - 1.16
     - 4.63
   * - detector_mismatch
     - the same, 10 samples, % (det)
     - at most 10
     - extracted detector
     - 5.08 (worst)
     - 4.28 (worst)
     - 8.77 (worst)
   * - amplitude
     - worst of the four supply and temperature points after trim, % (trim)
     - at most 30
     - extracted
     - 8.55
     - 8.46
     - 8.14
   * - amp_trim_typical
     - at the trim point after trim, % (trim)
     - at most 20
     - extracted
     - 0.51
     - \-
     - \-
   * - power
     - supply power at the trimmed code, mW (trim)
     - at most 4.5
     - extracted
     - 3.07
     - \-
     - \-
   * - dac_vsat
     - tail sink saturation voltage, mV (dac)
     - at most 150
     - extracted DAC
     - 122.8
     - 106.2
     - 146.4
   * - clock
     - divider period over carrier period (top)
     - 1.99 to 2.01
     - extracted
     - 2.000
     - 2.000
     - 2.000
   * - startup
     - from 1 mV to 90% of the final amplitude, us (model)
     - at most 2
     - model
     - 0.72
     - 0.62
     - 0.85
   * - model_agree
     - model against one transistor run, steady amplitude, % (model)
     - at most 10
     - model and extracted
     - 0.89
     - 0.52
     - 5.37
   * - phase_noise (stretch)
     - Leeson estimate at 1 MHz offset, core's noise weighted over the steady cycle, dBc/Hz (pn)
     - at most -140
     - estimate from .noise, extracted
     - -135.6
     - -135.7
     - -136.0
   * - kick_mode (own)
     - slowest mode after a kick, GHz (kick)
     - 2.3 to 2.5
     - extracted
     - 2.44
     - 2.44
     - 2.44
   * - det_in_circuit (own)
     - reading against the fitted amplitude, trim runs, % (trim)
     - at most 10
     - extracted
     - 2.10
     - 2.04
     - 2.10
   * - det_range (own)
     - reading against the fitted amplitude, codes in 280 to 520 mV, % (steps)
     - at most 10
     - extracted
     - 1.44
     - 0.57
     - 2.16
   * - boost_compression (own)
     - log slope of the core's Gm at 400 mV (trim)
     - at most -0.7
     - extracted
     - -1.48
     - -1.72
     - -1.30
   * - codestep_settle (own, open)
     - reading within 1% after a step across the major carry, ns (codestep)
     - at most 1000
     - extracted
     - 816.7
     - 703.3
     - 1011.7 (missed)
   * - codestep_dip (own)
     - fall of the carrier at the step, % (codestep)
     - at most 20
     - extracted
     - 0.88
     - 0.00
     - 1.04
   * - det_loop_gain (own)
     - loop gain of the detector's steering pair (det)
     - at most 0.5
     - extracted detector
     - 0.229
     - 0.232
     - 0.244
   * - det_loop_gain_mismatch (own)
     - the same, 10 samples (det)
     - at most 0.5
     - extracted detector
     - 0.232 (worst)
     - 0.236 (worst)
     - 0.247 (worst)
   * - boost_rneg (own)
     - Rneg of the boost state over code 15's (steps)
     - at least 1
     - extracted
     - 1.372
     - 1.337
     - 1.347
   * - enable_off (own)
     - supply current with EN low, without the controller, uA (enable)
     - at most 1
     - extracted
     - 0.010
     - 0.0002
     - 0.667
   * - enable_ready (own, open)
     - EN rising to the tail current within 1%, code 8, ns (enable)
     - at most 100
     - extracted
     - 3213 (missed)
     - 1572 (missed)
     - 2617 (missed)
   * - cmp_in_circuit (own)
     - change of the detector's error at the trim point with the comparator on it, % (cmpload)
     - at most 0.5
     - extracted, with the comparator
     - 0.47
     - \-
     - \-
   * - core_rneg (own, core sign-off)
     - Rneg of the core alone on a bench tail, over Rm (core)
     - at least 3
     - extracted core
     - 4.61
     - 5.51
     - 3.72
   * - buf_swing (own, buffer sign-off)
     - swing of OUTP into the divider, mV peak to peak (buf)
     - at least 160
     - extracted buffer and DAC
     - 306.2
     - 332.8
     - 283.5
   * - det_err (own, detector sign-off)
     - reading against the true amplitude, worst of 280, 400, 520 mV, % (det)
     - at most 10
     - extracted detector
     - 2.00
     - 1.16
     - 4.63

The transistor trim chose code 10 at tt, 13 at ss_cold and 6 at ff_hot. The
model's own trim chose 9, 12 and 6.

Amplitude before and after trim
-------------------------------

Before trim, every part runs at code 8. After trim, it runs at the code that
the trim search chose at 27 C and 1.2 V for its process. The amplitude is the
steady peak differential amplitude at XP and XN, fitted to the envelope of a
300-cycle transistor run (extracted).

Code 8 comes from ``make untrimmed`` (the record ``build/untrimmed``, run
once on the circuit and benches of commit dfa6532, extracted), and the
trimmed code from the trim bench of the CI run of commit dfa6532.

==========  =====  ===========  ==========  =========  ==========  =========
Corner      Code   1.2 V, 27 C  1.14 V,     1.14 V,    1.26 V,     1.26 V,
                                -20 C       85 C       -20 C       85 C
==========  =====  ===========  ==========  =========  ==========  =========
tt          8      346.5        339.4       312.8      363.5       347.6
tt          10     402.0        378.6       365.8      418.1       403.8
ss_cold     8      300.8        291.2       264.6      321.8       297.3
ss_cold     13     409.9        379.7       366.2      428.5       411.3
ff_hot      8      465.1        459.6       432.3      486.9       473.8
ff_hot      6      396.8        373.9       367.4      415.7       404.0
==========  =====  ===========  ==========  =========  ==========  =========

All figures are mV. Before trim the slow process runs 34% below 400 mV at
1.14 V and 85 C and the fast process 22% above it at 1.26 V and -20 C, and
after trim every point lies within 8.6% of 400 mV.

Oscillation frequency
---------------------

The resonator's series frequency is 2.400 GHz, and the oscillator runs above
it, where the motional branch resonates with C0, the pads and the core's
input capacitance. Your frequency plan starts from the carrier at the
trimmed code below, taken from the zero crossings of the second half of each
steady run. These are transient runs with an 8 ps largest step, so the
absolute frequency carries the integration's own error, which is the same in
every run of one corner. The pulling figures compare runs of one corner.

From the trim bench of the CI run of commit dfa6532 (extracted). Pulling against supply and
temperature is the spread of the four points over the trim point, and
pulling against code the spread over all 16 codes of the steps bench at the
corner's own supply and temperature.

==========  =====  ====================  ======================  =================
Corner      Code   Carrier at the trim   Supply and temperature  All 16 codes
                   point (MHz)           (ppm)                   (ppm)
==========  =====  ====================  ======================  =================
tt          10     2441.903              -47 to +34              17
ss_cold     13     2441.384              -67 to +51              14
ff_hot      6      2442.583              -31 to +20              40
==========  =====  ====================  ======================  =================

The carrier lies 41 to 43 MHz (1.7 to 1.8%) above the resonator's series
frequency. The small-signal run of the pn bench puts it at 2444.3 MHz at tt.

Start-up
--------

The radio powers the macro up with the resonator at rest. The start-up row
judges the model, started from a 1 mV motional preset at the trimmed code and
the corner's own supply and temperature, from rest to 90% of its final
amplitude.

From the model bench of the CI run of commit dfa6532, at the model's own
trimmed code. The model's parameters at that code and the corner's own
supply and temperature are in the next section. One transistor run from
rest at tt (``make startup-record``, the record ``build/startup``, run once
on the circuit and benches of commit dfa6532, all four blocks extracted)
reached 90% in 0.58 us at code 9, the model's trimmed code, and settled at
367.0 mV. The model, at 0.72 us, starts about 23% slower than the
transistors.

==========  =====  =============  ====================
Corner      Code   Start-up (us)  Final amplitude (mV)
==========  =====  =============  ====================
tt          9      0.72           380.5
ss_cold     12     0.62           371.4
ff_hot      6      0.85           416.8
==========  =====  =============  ====================

.. image:: plot_startup.png

Model
-----

The model (``model/cultrim.va``, compiled by OpenVAF) stands for the macro's
analog pins. The sustaining amplifier is a differential transconductor
i = -Ilim tanh(G0 v / Ilim), driven through a band-pass at 2.4 GHz because
the core has no gain at DC, with its input capacitance Cin across XP and XN
and the core's gate resistors to VDD. The detector is an exponential
follower into an RC hold, whose reading is voff + 2 gdet nut ln I0(A / 2 nut)
at amplitude A once settled.

The model bench takes its parameters at the run's corner from the extracted
whole circuit: G0 and Cin from an AC run at the code, and Ilim from a
describing-function run at the model's own amplitude. It fits nut, gdet and
voff to a detector run at rest and at 280, 400 and 520 mV, and the hold time
constant to a step. It then trims on the model with the production
procedure at 27 C and 1.2 V, starts the model from rest at the trimmed code,
and compares its steady amplitude with one transistor run at the same code
and conditions.

From the model bench of the CI run of commit dfa6532, at the model's trimmed code and the
corner's own supply and temperature.

==========  =====  ========  =========  ========  ===========  ===============
Corner      Code   G0 (mS)   Ilim (uA)  Cin (fF)  Model (mV)   Transistors (mV)
==========  =====  ========  =========  ========  ===========  ===============
tt          9      0.764     74.7       174.8     380.5        377.2
ss_cold     12     0.940     73.5       185.7     371.4        369.5
ff_hot      6      0.637     81.0       160.7     416.8        395.5
==========  =====  ========  =========  ========  ===========  ===============

The detector fit at the trim point gives nut of 47.6 to 48.7 mV, a gain of
1.13 to 1.17 and an offset of 113.9 to 124.7 mV, with a hold time constant of
15.2 to 16.6 ns. The fit leaves at most 2.5 mV of reading. At ff_hot the
model runs 5.4% above the transistors at code 6.

Phase noise
-----------

ngspice has no periodic noise analysis, and its devices make no noise in a
transient. The pn bench therefore gives two Leeson estimates (D. B. Leeson,
"A simple model of feedback oscillator noise spectrum", Proc. IEEE, 1966)
from a ``.noise`` run at the DC operating point at the trimmed code: the
noise factor of everything that the motional branch sees, the loaded Q and
the carrier power from a steady run. The flicker corner is left out. The
estimate at rest takes every device at its operating point, and bounds the
other from above. The estimate at the steady cycle, which the stretch row
judges, weights each core transistor's noise by its mean gm over the cycle
against its gm at rest, and each boost cell's resistors by the mean of their
output device's gm squared, from one run at the steady amplitude. Those
weights come out near 1 (0.84 to 0.89 for the drivers, 0.98 to 1.0 for the
followers and output devices), so the two estimates lie within 0.3 dB.

From the pn bench of the CI run of commit dfa6532, at the model's trimmed
code. The figure misses the stretch row by 4.0 to 4.5 dB, which gates
nothing.

==========  =====  =============  =============  ========  ========  ==========  ===========
Corner      Code   F at rest      F over the     Loaded Q  Carrier   L(1 MHz)    L(1 MHz)
                   (dB)           cycle (dB)               power     at rest     over the
                                                           (uW)      (dBc/Hz)    cycle
                                                                                 (dBc/Hz)
==========  =====  =============  =============  ========  ========  ==========  ===========
tt          9      14.48          14.30          1186      16.5      -135.4      -135.6
ss_cold     12     15.19          14.91          1188      16.7      -135.5      -135.7
ff_hot      6      13.81          13.70          1183      18.8      -135.8      -136.0
==========  =====  =============  =============  ========  ========  ==========  ===========

The bench first checks that rhigh and rppd make their thermal noise in
``.noise`` (both within 0.1% of 4kTR at every corner).

Plots
-----

Every plot is drawn by ``doc/plots.tcl`` with gnuplot (``make plots``) from
the outputs of the CI run of commit dfa6532 and of ``make startup-record``
on the circuit and benches of that commit.

.. image:: plot_amplitude.png

.. image:: plot_rneg.png

.. image:: plot_detector.png

The core, the tail DAC, the buffer and the detector as drawn (``make pictures``):

.. image:: cultrim_core_layout.png

.. image:: cultrim_dac_layout.png

.. image:: cultrim_buf_layout.png

.. image:: cultrim_det_layout.png

What was not run, and open items
--------------------------------

These were not run for this datasheet: ``make long`` on the present
circuit, ``make crossings`` since the detector's repair (``make
det-crossings`` was run on the detector's second drawing), the start-up
record at ss_cold and ff_hot, and any mismatch run of the model. The
crossings record fed IREF 10 uA with 1 Mohm beside the source, about
10.7 uA at the node, so its tail currents run about 7% above those of the
present benches. These items stay open in
``signoff/pending``:

- ``fault_circuit_model``: no planted circuit slip has yet been found that
  moves a model figure past its limit while the model's trim still finds a
  code at every corner (fourteen slips are recorded in the design notes).
- ``phase_noise_stretch``: the Leeson estimate at the steady cycle reads
  -135.6 to -136.0 dBc/Hz against the stretch -140 dBc/Hz.
- ``dac_simple_mirrors``: each DAC unit is cascoded, because no simple mirror
  of the kit reaches 150 mV.
- ``dac_vsat_margin``, ``rneg_margin`` and ``boost_compression_min``: margins
  that the drawn blocks leave short of the targets set before drawing.
- ``enable_ready``: the tail settles 1.6 to 3.2 us after EN rises, against
  100 ns.
- ``codestep_settle``: after the step down at ff_hot the reading settles
  within 1% in 1012 ns, against 1000 ns.
- ``ctl_off``: the controller alone draws 1.50 uA with EN low at ff and
  85 C until it sits behind its header.
- ``startup_from_en``, ``handover_carrier``, ``ready_rule`` and
  ``model_controller``: the mode's whole-circuit rows, not built yet.
- ``ctl_density``: chip-level density rules that the controller block
  cannot judge alone.
- ``ci_time``: CI took 38.9 minutes against its 30-minute aim.
