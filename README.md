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
 (BVD) ====[Lbw]====+------ XN ---------+        on one TAIL <----- dac (4-bit sink) <---+-- IREF, CODE[3:0]
                   Cpad                 +--> det: followers - replica --TEST--> ATD, ATR |
                                        +--> buf: CML ------------------> OUTP, OUTN ----+--> divider input
```

## Results

Every figure below comes from the schematic (ngspice 45, IHP SG13G2 models,
estimated wire loads, no layout extracted), in the `signoff run
signoff/cultrim.toml` of one `.ci/run` on a clean clone on 2026-12-22. Its
verdict was SIGNOFF OPEN: every row passed but startup and model_agree, whose
model is not built yet.
The rows marked own are the project's, added by the design review. A dash is a
row that this corner does not judge.

| Row | Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| rneg | trim.rneg_ratio (x Rm) | at least 3 | 4.01 | 4.27 | 3.63 |
| amp_step | steps.step_max_mv | at most 60 | 35.7 | 27.6 | 52.1 |
| amp_step_mismatch | carry.step_mv, 8 samples | at most 60 | 28.5 (worst) | - | - |
| detector | det.err_pct | at most 10 | 6.46 | 5.84 | 6.87 |
| detector_mismatch | det.err_pct, 10 samples | at most 10 | 8.90 (worst) | - | - |
| amplitude | trim.amp_err_pct (worst of four) | at most 30 | 21.7 | 20.4 | 28.7 |
| amp_trim_typical | trim.amp_trim_err_pct | at most 20 | 6.20 | - | - |
| power | trim.power_mw | at most 4.5 | 3.04 | - | - |
| dac_vsat | dac.vsat_mv | at most 150 | 124.9 | 110.5 | 145.7 |
| clock | top.div_ratio | 1.99 to 2.01 | 2.000 | 2.000 | 2.000 |
| startup | model.startup_us | at most 2 | not built | not built | not built |
| model_agree | model.amp_err_pct | at most 10 | not built | not built | not built |
| phase_noise (stretch) | pn.l_1mhz_dbc | at most -140 | not built | not built | not built |
| kick_mode (own) | kick.peak_ghz | 2.3 to 2.5 | 2.44 | 2.44 | 2.44 |
| det_in_circuit (own) | trim.det_err_pct | at most 10 | 5.72 | 5.11 | 7.82 |
| boost_compression (own) | df.log_slope_400 | at most -0.7 | -1.33 | -2.63 | -0.90 |

The trim search chose code 8 at tt, 12 at ss_cold and 4 at ff_hot (at
27 C and 1.2 V for each process). Other figures of the same run:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gm/Gm(A) of the core at 280, 400, 520 mV, code 8 (df) | 1.97, 2.98, 4.44 | 2.86, 5.64, 18.5 | 1.50, 1.98, 2.56 |
| Least drain-source voltage of the pair, code 8 (top), mV | 185 | 128 | 232 |
| Detector error with a 16 mV second harmonic (det err_h2_pct), % | 10.1, 1.4, 2.8 | 11.7, 3.2, 1.0 | 11.3, 1.3, 3.4 |
| Detector hold time constant (det hold_ns), ns | 13.5 | 12.9 | 13.9 |

The whole signoff run took 14 minutes on 8 cores, and all of `.ci/run` 15
minutes (97 CPU-minutes). One 300-cycle whole-circuit transient takes 27 to
33 s on one core. Each bench at one corner took, in the same run:

| Bench | Kind | Minutes |
|---|---|---|
| steps | Tcl command, 16 codes with AC | 10 to 14 |
| trim | Python command, search, four points and AC | 6.1 to 7.9 |
| df | deck, six drive levels | 2.1 |
| carry | Tcl command, codes 7 and 8, one sample | 1.6 to 1.8 |
| det | deck, six transients | 1.4 to 1.5 |
| top | deck, with the whole divider | 0.6 |
| kick | deck | 0.5 |
| dac | deck, DC | under 0.1 |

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

The reading is 2 (ATR - ATD) volts and equals the peak differential amplitude.
The hold node is below the replica, because the PMOS followers track the
negative peaks.

## Trimming a part

At 27 C and 1.2 V, read ATD and ATR once with the resonator stopped (the quiet
reading) and then at each code that the procedure asks for. Write the readings
to a file, one line a code, and run

    python3 trim/cultrim_trim.py --readings FILE

The file holds a line `quiet ATD ATR` and lines `CODE ATD ATR`, in volts. The
procedure binary-searches the code against 400 mV, keeps the nearer of the two
bracketing codes, and prints `code = N`. It exits non-zero on a missing or
garbled reading, on a target that the codes do not bracket within half a step,
and on a code-15 reading within 20 mV of the quiet reading (a dead resonator).

## Running it

You need ngspice, the IHP SG13G2 kit under `$PDK_ROOT` and `signoff`, the
project's sign-off tool, which this project does not contain. Only a run of
`signoff` whose last line is `SIGNOFF PASS` is signed off.

    make tt       # the whole circuit at tt: trim search, trim point and clock
    make check    # unit tests, signoff run on every configuration, open items

Both install Tcl and pytest where they are missing. `make check` is what CI
runs. Longer records that CI does not run:

    make long            # one 3000-cycle run against the 300-cycle asymptote
    make dead-trim       # the trim bench with a dead resonator must fail
    make simple-mirrors  # saturation voltage of three simple-mirror DACs

`make check` runs `make dead-trim` too. `make long` was run at tt only
(`signoff sim tests/long/long.toml long --corner tt`, schematic, 5.8 minutes).
At code 8 the 300-cycle asymptote was 423.2 mV and the last 20 of 3000 cycles
423.7 mV, 0.11% apart. It has not been run at ss_cold or ff_hot.

The codestep bench steps CODE from 7 to 8 and back on the running circuit,
through the tester's 1 kohm drivers, and prints the time that the reading
2 (ATR - ATD) takes to stand within 1% of its new level after each step
(`settle_up_ns`, `settle_down_ns`, `settle_ns`) and how far the carrier
falls meanwhile (`dip_pct`). Wait at least `settle_ns` after a code change
before you read ATD and ATR. It takes about 12 minutes a corner and has no
row yet.

`make simple-mirrors` is a record, not a check: it fails only when a run
gives no figure.

Open items, with their reasons, are listed in `signoff/pending`, which
`make check` prints.

## Layout of the project

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a block: core, boost cell, DAC, detector, buffer, top |
| bench | bench parts: BAW model and package, divider |
| benches | signoff benches (plain decks, and Tcl or Python command benches) |
| meas | the envelope fit, and the settling and carrier dip after a code step |
| trim | the production trim procedure |
| signoff | sign-off configuration, the specification's limits and the open items |
| tests | unit tests, their cases and the planted faults |
| doc | design notes, design review |
