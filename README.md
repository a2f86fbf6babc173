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

RESULTS_TABLE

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

    make long       # one 3000-cycle run against the 300-cycle asymptote
    make dead-trim  # the trim bench with a dead resonator must fail

## Layout of the project

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a block: core, boost cell, DAC, detector, buffer, top |
| bench | bench parts: BAW model and package, divider |
| benches | signoff benches (plain decks, and Tcl or Python command benches) |
| meas | the envelope fit |
| trim | the production trim procedure |
| signoff | sign-off configuration, the specification's limits and the open items |
| tests | unit tests, their cases and the planted faults |
| doc | design notes, design review |
