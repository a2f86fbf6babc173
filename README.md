# Cultrim

Cultrim is a 2.4 GHz reference-oscillator macro for the radio of a wearable
chip, in IHP SG13G2 with sg13_lv MOS devices. It sustains an off-chip
thin-film bulk-acoustic resonator (BAW) at 400 mV peak differential from a
1.14 to 1.26 V rail over -20 to 85 C, and its amplitude is trimmed once in
production by a 4-bit code.

The sustaining amplifier is a gm-boosted differential Colpitts. Two
capacitively coupled MOS Darlington cells (output device five times the
driver) sit on one tail, whose current a binary-weighted DAC sets. All core
current comes out of that tail, so the code sets the amplitude. A
source-follower peak detector with a replica gives the tester its reading,
and a CML buffer drives the radio's divide-by-2.

```
            bond wire + pad             +-------------------- cultrim --------------------+
  BAW  ====[Lbw]====+------ XP ---------+--> core: M1 followers, C1/C2, Darlington pair  |
 (BVD) ====[Lbw]====+------ XN ---------+        on one TAIL <----- dac (4-bit sink) <---+-- IREF, CODE[3:0], EN, BOOST
                   Cpad                 +--> det: followers - replica --TEST--> ATD, ATR |
                                        +--> buf: CML ------------------> OUTP, OUTN ----+--> divider input
```

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives every figure
at every corner with its source and run, the amplitude before and after trim,
the carrier frequency and its pulling, the start-up, the model and the
phase-noise estimate.

## Results

The figures below come from the `signoff run` of one `.ci/run` on a clean
clone of commit dfa6532 on 2026-12-24, with an empty HOME and a PATH of the
system's own folders (ngspice 45, IHP SG13G2 models, OpenVAF). Every bench
feeds IREF exactly 10 uA from an ideal current source. In every
bench of the whole circuit all four blocks (core, DAC, detector and buffer)
are their extracted layouts (capacitance only, fingers joined), as is the
comparator in the comparator-load bench, and estimated wire loads stand in
for the undrawn top level, so signoff judges no row "on the schematic". The core, DAC, buffer, detector and comparator
configurations ended in SIGNOFF PASS. The whole circuit's ended in SIGNOFF
OPEN, with 23 of 25 rows met and the own rows enable_ready and
codestep_settle open in `signoff/pending`, and the controller's in SIGNOFF
OPEN on its own row ctl_off (Start-up control). The rows marked own are the project's, added by
the design reviews. A dash is a row that this corner does not judge.

| Row | Figure | Limit | Netlist | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| rneg | trim.rneg_ratio (x Rm) | at least 3 | all four blocks extracted | 4.12 | 4.94 | 3.30 |
| rneg_ends (own) | trim.rneg_end_ratio, least of the four supply and temperature ends (x Rm) | at least 3 | all four blocks extracted | 3.47 | 3.99 | 3.06 |
| amp_step | steps.step_max_mv | at most 60 | all four blocks extracted | 37.3 | 28.6 | 46.7 |
| amp_step_mismatch | carry.step_mv, 8 samples | at most 60 | all four blocks extracted | 31.3 (worst) | - | - |
| detector | det.err_pct | at most 10 | detector extracted | 2.00 | 1.16 | 4.63 |
| detector_mismatch | det.err_pct, 10 samples | at most 10 | detector extracted | 5.08 (worst) | 4.28 (worst) | 8.77 (worst) |
| amplitude | trim.amp_err_pct (worst of four) | at most 30 | all four blocks extracted | 8.55 | 8.46 | 8.14 |
| amp_trim_typical | trim.amp_trim_err_pct | at most 20 | all four blocks extracted | 0.51 | - | - |
| power | trim.power_mw | at most 4.5 | all four blocks extracted | 3.07 | - | - |
| dac_vsat | dac.vsat_mv | at most 150 | DAC extracted | 122.8 | 106.2 | 146.4 |
| clock | top.div_ratio | 1.99 to 2.01 | all four blocks extracted | 2.000 | 2.000 | 2.000 |
| startup | model.startup_us | at most 2 | model | 0.72 | 0.62 | 0.85 |
| model_agree | model.amp_err_pct | at most 10 | model, all four blocks extracted | 0.89 | 0.52 | 5.37 |
| phase_noise (stretch) | pn.l_1mhz_dbc, estimate at the steady cycle | at most -140 | all four blocks extracted | -135.6 | -135.7 | -136.0 |
| kick_mode (own) | kick.peak_ghz | 2.3 to 2.5 | all four blocks extracted | 2.44 | 2.44 | 2.44 |
| det_in_circuit (own) | trim.det_err_pct | at most 10 | all four blocks extracted | 2.10 | 2.04 | 2.10 |
| det_range (own) | steps.det_err_pct, worst code | at most 10 | all four blocks extracted | 1.44 | 0.57 | 2.16 |
| boost_compression (own) | trim.log_slope_400 | at most -0.7 | all four blocks extracted | -1.48 | -1.72 | -1.30 |
| codestep_settle (own, open) | codestep.settle_ns | at most 1000 | all four blocks extracted | 816.7 | 703.3 | 1011.7, missed |
| codestep_dip (own) | codestep.dip_pct | at most 20 | all four blocks extracted | 0.88 | 0.00 | 1.04 |
| det_loop_gain (own) | det.loop_gain | at most 0.5 | detector extracted | 0.229 | 0.232 | 0.244 |
| det_loop_gain_mismatch (own) | det.loop_gain, 10 samples | at most 0.5 | detector extracted | 0.232 (worst) | 0.236 (worst) | 0.247 (worst) |
| boost_rneg (own) | steps.boost_rneg_gain, Rneg of the boost state over code 15's | at least 1 | all four blocks extracted | 1.372 | 1.337 | 1.347 |
| enable_off (own) | enable.idd_off_ua, EN low, without the controller | at most 1 | all four blocks extracted | 0.010 | 0.0002 | 0.667 |
| enable_ready (own, open) | enable.ready_ns, EN rising to the tail within 1%, code 8 | at most 100 | all four blocks extracted | 3213 | 1572 | 2617 |
| cmp_in_circuit (own) | cmpload.shift_pct, detector error with and without the comparator | at most 0.5 | all four blocks and the comparator extracted | 0.47 | - | - |
| core_rneg (own, core sign-off) | core.rneg_ratio (x Rm) | at least 3 | core extracted | 4.61 | 5.51 | 3.72 |
| dac_vsat (DAC sign-off) | dac.vsat_mv | at most 150 | DAC extracted | 122.8 | 106.2 | 146.4 |
| buf_swing (own, buffer sign-off) | buf.swing_mv | at least 160 | buffer and DAC extracted | 306.2 | 332.8 | 283.5 |
| det_err (own, detector sign-off) | det.err_pct | at most 10 | detector extracted | 2.00 | 1.16 | 4.63 |
| det_tank_load (own, detector sign-off) | det.tank_load_ff | at most 15.6 | detector extracted | 14.77 | 14.78 | 14.80 |

The trim search chose code 10 at tt, 13 at ss_cold and 6 at ff_hot (at 27 C
and 1.2 V for each process), and the same search on the model chose 9, 12 and
6. The trim bench's other figures are taken at that code and the corner's own
supply and temperature, in the same run:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Reading against the fitted amplitude at the trim point, % | -0.20 | -0.71 | +0.45 |
| gm/Gm(A) of the core at 280, 400, 520 mV (trim, describing function) | 2.08, 3.27, 5.11 | 2.49, 4.17, 7.23 | 1.76, 2.60, 3.84 |
| Coupling from XP - XN to the output devices' gates at 2.4 GHz | 0.302 | 0.295 | 0.303 |
| Boost factor 1 + (gm3/gm1)(1 + C1/C2) | 11.46 | 11.29 | 11.29 |
| Least drain-source voltage of the pair while oscillating, mV | 284 | 176 | 401 |
| Detector error with a 16 mV second harmonic at 280, 400, 520 mV (det err_h2_pct, extracted), % | 8.0, 6.5, 5.1 | 7.6, 6.8, 4.6 | 9.7, 5.8, 3.5 |
| Detector hold time constant (det hold_ns, extracted), ns | 15.1 | 14.6 | 15.0 |
| Small-signal Rneg ratio of code 15 and of the boost state (steps), x Rm | 5.07, 6.95 | 5.29, 7.07 | 5.04, 6.78 |
| Phase-noise estimate at rest, the upper bound (pn l_1mhz_rest_dbc), dBc/Hz | -135.4 | -135.5 | -135.8 |

The boost factor takes C1 and C2 from the drawn capacitors, and the drawn C2
is only 27 fF, because the layout adds about 95 fF of wiring on SP. Counted
with that wiring, C1/C2 is about 6.5 and the factor about 3.6 at tt.

The crossings of the ranges are in doc/crossings.rst, and what is still open
is in `signoff/pending`.

That `.ci/run` took 38.9 minutes on 8 cores, against the 30 minutes that CI
aims at (open item `ci_time`): about 8 minutes for the tests, the layouts
and the six block configurations, and 30.9 minutes for the whole circuit's
rows, with the two planted-fault runs of the trim and top benches beside
them. Each bench at
one corner took, in the same run, with every corner and bench sharing the
cores (read from its run folder's first and last files):

| Bench | Kind | Minutes |
|---|---|---|
| trim | Python command, search, four points, AC at the corner and the four ends, and describing function | 12.8 to 13.1 |
| steps | Tcl command, 16 codes with AC, and the boost state's AC | 14.0 to 15.5 |
| codestep | Tcl command, codes 7 and 8, then a 1.48 us record of each step, two at a time | 8.8 to 9.8 |
| model | Tcl command, detector fit, trim on the model, start-up, one transistor run | 8.6 to 9.0 |
| pn | Tcl command, trim on the model, steady run, AC, .noise and a 144-cycle conductance run | 6.7 to 8.5 |
| carry | Tcl command, codes 7 and 8, one sample | 1.6 to 2.8 |
| cmpload | Tcl command, two steady runs at code 8, tt only | 1.4 |
| top | deck, with the whole divider | 0.7 to 0.8 |
| enable | Tcl command, one 6 us transient from power-down | 0.5 |
| kick | deck | 0.5 to 0.6 |
| det | deck, one staircase transient and an AC run | 0.3 to 0.4 |
| dac | deck, DC | under 0.1 |

The df and buf benches carry no row, so the signoff run leaves them out. The
trim bench runs the df deck itself at its trimmed code, and `make crossings`
runs both.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.26 V |
| XP, XN | analog | resonator pads, DC at VDD through the core's bias resistors |
| IREF | input | 10 uA sunk into an NMOS diode; with no current the macro is off |
| CODE0 to CODE3 | input | trim word, CMOS levels, static, CODE0 is the LSB |
| TEST | input | high routes the detector to ATD and ATR |
| ATD, ATR | analog out | detector hold node and replica |
| OUTP, OUTN | output | CML clock into the divider's input stage |
| EN | input | high runs the macro, low powers it down (CMOS level) |
| BOOST | input | high adds the DAC's boost group to the tail, while EN is high; driven by the start-up controller once it joins the macro, held low until then |

The reading is 2 (ATR - ATD) volts and equals the peak differential amplitude.
The hold node is below the replica, because the PMOS followers track the
negative peaks.

## Start-up control

The start-up control starts the oscillator at a boost current and hands
over to CODE as soon as the detector sees the amplitude rise, so that a part
starts in at most 0.5 us, tells the radio when its clock is ready, and
powers down to at most 1 uA. Its parts are built and judged on their own:
the enable and the boost group in the DAC and the buffer (rows of the whole
circuit), the comparator (`signoff/cmp.toml`, SIGNOFF PASS) and the
controller's logic (`signoff/ctl.toml`, SIGNOFF OPEN on its power-down
current). The comparator and the controller are not in the macro yet, so
BOOST is a pin until the controller drives it, and the mode's whole-circuit
rows (start-up from EN, the carrier after the handover, READY) have not
run. Each missing part and row stands in `signoff/pending`.

EN low opens every source switch of the DAC, the base group's too, and the
tap that feeds VBP, pulls VBP to VDD and VBN to VSS, and opens the buffer's
bias feed while an NMOS holds its gates at VSS. GATE and CASB stay on IREF,
whose current is the chip's. BOOST high, with EN, adds 16 cascoded units of
90 uA to TAIL on a sink gate line of their own (GATEB), which takes GATE's
level through 2.6 kohm so that switching the group does not kick GATE; its
Rneg lies about 1.3 times above code 15's (rows above). With EN low the
analog blocks draw 0.67 uA at ff_hot. The tail then takes 1.6 to 3.2 us
after EN rises to settle within 1%, against the 100 ns target, because TAIL
and the group nodes climb from their power-down level and the cascodes'
channel charge lifts CASB, IREF and GATE, which the 10 uA reference restores
only slowly (design notes, Tail DAC). The comparator, with its inputs on
HOLDOUT and REPOUT, moves the detector's error at the trim point by 0.47%.

The controller (`rtl/cultrim_ctl.sv`) adds these pins to the macro:

| Pin | Direction | Description |
|---|---|---|
| EN | input | low powers the macro down and clears the controller at once |
| FAST | input | high starts in BOOST, low goes straight to RUN |
| CLK | input | 16 to 64 MHz from the chip, gated off while EN is low |
| READY | output | high once the comparator has been high on two consecutive CLK edges, until EN falls |

| State | Entered when | DAC code | Boost group |
|---|---|---|---|
| OFF | EN low | CODE | off |
| BOOST | EN high and FAST high, from the third CLK edge after EN rises | 15 | on |
| RUN | the comparator crosses (at once, with no clock edge), 256 CLK cycles in BOOST, or FAST low | CODE, through a multiplexer with no clock in the path | off |

In RUN the DAC follows CODE without CLK, so a tester trims the part as
before, with FAST low. The logic testbench (`tclsh tests/ctl/run.tcl`)
checks the states around a behavioural envelope at 16 and 64 MHz and with
CLK stopped, and fails on any unknown output after reset. The stock
OpenROAD flow (`tclsh flow/run.tcl`) routes the controller at 64 MHz and
runs the routed netlist on the kit's transistor-level cells in ngspice with
EN low, and `signoff run signoff/ctl.toml` gave, in the clean-clone run of
commit dfa6532:

| Row | Figure | Limit | Result |
|---|---|---|---|
| ctl_logic (own) | ctl.failures | at most 0 | 0 |
| ctl_slack (own) | flow.slack_ns, worst setup, hold, recovery and removal at the slow and fast corners, 5% derate | at least 0 | 0.104 (hold, fast corner) |
| ctl_violations (own) | flow.violations, routing, the kit's deck without its chip-level density rules, and ports | at most 0 | 0 |
| ctl_off (own, open) | flow.off_ua, EN low, CLK at 64 MHz, ff, 1.26 V, 85 C | at most 0.3 | 1.504 |
| planted fault | a handover that waits for a CLK edge (`tests/faults/ctl_clocked_handover.patch`) | must fail ctl_logic | caught, 8 failures |

The controller's cells leak 0.64 uA at that corner and the clock-gate
cell's own inverters switch with CLK, so the controller must sit behind a
PMOS header that EN turns off when it joins the top (0.063 uA in a
development deck).

The comparator (`cells/cultrim_cmp.spice`, drawn by
`layout/cultrim_cmp.tcl`) reads the detector's buffered hold and replica
nodes on the gates of two NMOS followers, so it draws no DC from them, and
trips where the reading rises through about 280 mV, 70% of the 400 mV
target. An rppd resistor carries a current from the comparator's own
reference on VBP, which sets the threshold, and OUT high shorts part of it
for the hysteresis. Its `cmp` bench drives both nodes through the detector
buffers' output impedance. On the extracted comparator, in the same run:

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| cmp.threshold_mv, as a reading | 250 to 320 | 282.4 | 308.1 | 257.4 |
| cmp.hysteresis_mv | 10 to 40 | 25.2 | 16.8 | 26.1 |
| cmp.delay_ns, at 20 mV of overdrive | at most 5 | 4.65 | 4.66 | 4.75 |
| cmp.idc_na, from HOLDOUT and REPOUT | at most 2 | 0.011 | 0.005 | 0.009 |
| cmp.margin_mv, lowest trimmed reading less the threshold, four points | at least 0 | 73.9 | 47.0 | 101.1 |
| threshold sigma, 10 samples | at most 10 | 5.31 | - | - |

The lowest trimmed readings (358.1, 358.7 and 359.7 mV) come from the trim
bench's four supply and temperature points in the CI run of commit dfa6532.

The budgets of the mode, which the whole circuit must meet once its parts
are in: start-up from EN with FAST high in at most 0.5 us at every corner,
the carrier after the handover within 110% and 80% of its final value,
READY within two CLK periods of the comparator's crossing and never on a
part whose carrier stays under 60% of 400 mV, and at most 1 uA with EN low.
In the testbench's envelope the handover lets the amplitude peak at 118% of
400 mV, so the comparator's threshold or the boost rate must still change.

## Trimming a part

You trim each part once, at 27 C and 1.2 V, on the running oscillator. Power
the part with 10 uA into IREF and TEST high, and drive CODE0 to CODE3 from the
tester. After every change of CODE, wait 1.2 us before you read ATD and
ATR. The codestep bench steps the running circuit across the major carry (7
to 8 and back) and finds the reading within 1% of its new value within
817 ns at tt and 703 ns at ss_cold, but only within 1012 ns after the step
down at ff_hot (1.26 V, 85 C), while the carrier dips by at most 1.0%
(Results). The own row codestep_settle holds that time to 1 us and is open
at ff_hot.

Read ATD and ATR at each code, write one line `CODE ATD ATR` a code, in
volts, and run

    python3 trim/cultrim_trim.py --readings FILE

The procedure reads code 15 and code 0 first, binary-searches the code
against a reading of 400 mV, keeps the nearer of the two bracketing codes,
and prints `code = N`. It visits at most six codes, so a file of all 16 codes
always serves. It exits non-zero on a missing or garbled reading of a code
that it visits, on a target that the codes do not bracket within half a step,
and on a code-15 reading within 20 mV of the code-0 reading (a dead
resonator, which reads its offset at every code).

## Layout

The core, the tail DAC, the buffer and the detector are drawn by short Magic
Tcl scripts from the kit's PCells (`layout/cultrim_core.tcl`,
`layout/cultrim_dac.tcl`, `layout/cultrim_buf.tcl`, `layout/cultrim_det.tcl`),
and every bench of the whole circuit simulates the extracted netlists of all
four, capacitance only. The top level is not drawn, and estimated wire loads stand in for its routes
(`cells/cultrim.spice`). Each drawn block has its own sign-off configuration,
whose DRC (the kit's KLayout deck), LVS and one row on that block alone must
pass:

| Block | Configuration | Row | Planted fault |
|---|---|---|---|
| core | signoff/core.toml | core_rneg, the core's Rneg ratio on a bench tail source | each boost cell driven from its own node (`tests/faults/boost_own_side.patch`), which core_rneg must catch |
| DAC | signoff/dac.toml | dac_vsat, the sink's saturation voltage | one group's column tapped onto another group's middle line (`tests/faults/dac_wrong_cascode.patch`), which LVS must catch |
| buffer | signoff/buf.toml | buf_swing, the swing of OUTP into the divider | none |
| detector | signoff/det.toml | det_err, the reading error on the det bench's clean source, and det_tank_load, the capacitance that it adds to each resonator node | none |

![Core layout](doc/cultrim_core_layout.png)

The core is mirror-symmetric about its centre line. The followers M1 (top
row) and the boost output devices Mb (second row) are interdigitated P N P N,
with C1 and C2 of each side at the sides and Cb below.

![Tail DAC layout](doc/cultrim_dac_layout.png)

The DAC's 24 units stand as columns in a common-centroid order between dummy
columns and rows, with the VSS band below and the TAIL band above. The
reference, the bias taps, the code buffers and the decoupling capacitors lie
below. Magic extracts no resistance, so the straps' drop (about 2.1 mV at
ff_hot against 3.6 mV of margin) is a hand estimate in the design notes.

![Buffer layout](doc/cultrim_buf_layout.png)

The buffer is mirror-symmetric about its centre line. Each half holds one
pair device with its load above it and its coupling capacitor and gate
resistor at the outer side. The tail's four devices stand in two rows below
the pair, and the bias replica below them. The buffer's own configuration
biases VBN from the extracted DAC. Its drawn wiring adds about 1.3 fF to each
resonator node and takes about 9% off the bandwidth (design notes, "Buffer
layout").

![Detector layout](doc/cultrim_det_layout.png)

The detector's devices stand in rows, each in a guard ring of its own, so
every PMOS that the schematic ties to its source has its own well. The
followers and the replica share one common-centroid row between dummies,
the replica outermost so that the follower gate nets stay short, with the
coupling capacitors directly above it, and the two test buffers are
interdigitated. XP and XN are on the capacitors' top plates. The drawn
detector loads each resonator node with at most 14.8 fF, within the budget
of 15.6 fF (design notes, "Detector, second drawing").

Magic extracts every finger as a device of its own, which gives each finger
the kit model's whole outer fringe capacitance and costs run time.
`layout/merge_fingers.tcl` joins the fingers of each schematic device into one
device with ng fingers, keeps every extracted capacitor and gives devices and
inner nets their schematic names. The joined netlists are the ones simulated
(design notes, "Fingers extracted one by one").

    make layout      # GDS of the four blocks under build/layout
    make extracted   # their joined extracted netlists under build/extracted
    make pictures    # the four pictures above, under a virtual display

## Running it

You need ngspice, Magic, OpenVAF, the IHP SG13G2 kit under `$PDK_ROOT`
(/opt/pdk where it is not set) and
`signoff`, the project's sign-off tool, which this project does not
contain. Only a run of `signoff` whose last line is `SIGNOFF PASS` is signed
off.

    make tt       # the whole circuit at tt: trim search, trim point and clock
    make check    # unit tests, signoff run on every configuration, open items

`make tt` runs the trim bench and, beside it, the clock bench, each in its
own folder under build/tt. The trim bench runs its search, its four supply
and temperature points, its AC run and its describing function one after
another. Run side by side, they shortened `make tt` from 17.7 to 13.5
minutes (commit fe0039b), but put about 20 ngspice runs on 8 cores in CI,
where the steps bench then ran past its time-out, so that change was taken
back. One 300-cycle steady run with all four blocks extracted took 57
seconds alone at tt.

Both install Tcl, gnuplot and pytest where they are missing (pytest into a
virtual environment under build/ where the Python on PATH has none). `make
check` is what CI runs. It runs the unit tests, compiles the model, draws and
extracts the core, the DAC, the buffer and the detector, and runs `signoff run` on each
drawn block's configuration, with its planted fault where it has one. It then
runs the whole circuit's configuration beside two planted test bugs, each on
a copy of the project, and repeats each configuration's last line at the end:

    make dead-trim   # the trim bench with Rm raised twentyfold must fail
    make weak-clock  # the clock row with Rm raised fourfold must fail

Longer records that CI does not run:

    make long            # one 3000-cycle run against the 300-cycle asymptote
    make crossings       # the short benches at the crossings of the ranges
    make det-crossings   # the detector under 10 mismatch samples at each crossing
    make simple-mirrors  # saturation voltage of three simple-mirror DACs
    make untrimmed       # code 8 at the trim point and the four supply and temperature points
    make startup-record  # one whole-circuit start-up from rest at tt, beside the model's
    make plots           # the datasheet's plots from the last whole run and the record

`make long` was run at tt only, before the changes recorded in the design
notes for the DAC, the detector and the core (`signoff sim
tests/long/long.toml long --corner tt`, schematic, 5.8 minutes), with IREF
fed 10 uA and 1 Mohm beside the source, about 10.7 uA. At code 8
the 300-cycle asymptote was 423.2 mV and the last 20 of 3000 cycles 423.7 mV,
0.11% apart. It has not been run at ss_cold or ff_hot, nor on the present
circuit. `make crossings` and `make simple-mirrors` are records whose results
are in doc/crossings.rst and the design notes. `make simple-mirrors` fails
only when a run gives no figure. `make crossings` and `make det-crossings`
fail when a row misses at a crossing.

Open items, with their reasons, are listed in `signoff/pending`, which
`make check` prints.

## Layout of the project

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a block: core, boost cell, DAC, detector, buffer, top |
| layout | Magic scripts of the core, the DAC, the buffer and the detector, the finger merge, the pictures |
| bench | bench parts: BAW model and package, divider |
| benches | signoff benches (plain decks, and Tcl or Python command benches) |
| meas | the envelope fit, the settling and carrier dip after a code step, the model's parameter fits, the start-up time and Leeson's formula |
| model | the Verilog-A model of the macro's analog pins |
| trim | the production trim procedure |
| signoff | sign-off configuration, the specification's limits and the open items |
| tests | unit tests, their cases and the planted faults |
| doc | datasheet and its plot script, design notes, design review, crossings |
