# BABAD

BABAD is a fully differential ADC driver macro on IHP SG13G2, built from sg13_lv devices. It takes a differential
signal at a source common mode of 0.75 V and drives the sampling input of the sensor chip's converter with twice
that signal at an output common mode of 0.6 V, into 1 pF on each output. A two-stage Miller OTA sits inside an
rppd feedback network of gain two, a continuous-time common-mode feedback holds the outputs at vocm, and a
beta-multiplier bias generator feeds every block and shuts the macro down on `pd`.

```
              Rin = 2 kOhm        Rf = 4 kOhm
 inp ───────────/\/\────┬──────────/\/\──────────── outn ─┐
                      vxp                                  │
                        │     ┌──────────────┐             │
                        └─────┤+            +├──── outp ───┼── 1 pF
                        ┌─────┤-  babad_ota -├──── outn ───┼── 1 pF
                        │     └──────▲───────┘             │
                      vxn            │ vcmfb               │
 inn ───────────/\/\────┴──────────/\/\──────────── outp ──┘
                                     │
                    babad_cmfb ◄──── outp, outn, vocm
 pd ──► babad_bias ──► vbn, vbp, pdr, pdb to every block
```

The OTA core is drawn (`layout/babad_ota.tcl`, 147 x 84 um, 12237 um2) and every row of the driver runs on its
extracted netlist. The CMFB, the bias generator and the feedback network are xschem schematics.

## What sets it apart

The bias generator is a constant-gm beta multiplier whose resistor is rppd. The OTA's nulling resistor in series
with each Miller capacitor is the same rppd, so Rz tracks 1/gm2 over process and temperature (Rz gm2 stays near
1.3), which holds the compensation zero near the second pole and the phase margin between 70 and 76 deg at every
corner.

The common-mode feedback is a differential difference pair (DDA) whose inputs are level-shifted. Each of outp, outn
and vocm reaches its pair through an rppd divider to vdd, which halves the output swing and lifts the sensed level
to (v + vdd) / 2, about 0.84 V at 1.08 V. So an NMOS DDA keeps every pair within 0.125 V of balance at full-scale
output, at 1.08 V and at -40 C, where a plain NMOS or PMOS DDA would saturate. A capacitor across the lower half
of each divider keeps its ratio flat with frequency. The DDA's diode is the master of the OTA's whole first-stage
load, and its tails are cascoded from vocm so that their drains follow the OTA tail's drain over corners.

## Results

Every figure below is from one run of `.ci/run` on a fresh clone with an empty HOME (2026-12-25, `signoff run` on
both configurations, five corners, 30 fixed-seed mismatch samples for the offset). The OTA core is the extracted
layout (capacitance only) and the other three blocks are schematics, so every figure is of the extracted core in a
schematic driver. The worst corner is named, and the margin is the distance to the limit.

| row | limit | figure | margin | worst corner |
|---|---|---|---|---|
| closed-loop -3 dB bandwidth | at least 20 MHz | 52.8 MHz (73.5 at typical) | 32.8 MHz | slow_cold |
| phase margin, differential loop | at least 60 deg | 70.5 deg (73.5 at typical) | 10.5 deg | fast_hot |
| phase margin, common-mode loop | at least 60 deg | 63.2 deg (65.2 at typical) | 3.2 deg | fast_hot |
| open-loop gain | at least 60 dB | **57.2 dB, not met** (63.5 at typical) | -2.8 dB | slow_hot_lowrc |
| settling to 0.1 %, -0.25 V to +0.25 V input step | at most 80 ns | 27.8 ns (18.4 at typical) | 52.2 ns | slow_cold |
| static gain error at typical | at most 0.5 % | 0.19 % | 0.31 % | typical |
| static gain error | at most 0.5 % | 0.32 % | 0.18 % | slow_hot_lowrc |
| wake-up to 0.1 % | at most 500 ns | 86 ns (56 at typical) | 414 ns | slow_hot |
| input noise at 1 MHz | at most 20 nV/rtHz | 16.2 nV/rtHz (13.2 at typical) | 3.8 nV/rtHz | slow_hot |
| power-down current | at most 2 uA | 1.82 uA | 0.18 uA | fast_hot |
| active supply current | at most 1.5 mA | 1.36 mA | 0.14 mA | typical |
| bias start after power-down release | at most 500 ns | 67 ns | 433 ns | slow_hot |
| bias start after a 10 us supply ramp | at most 500 ns | 0 ns (settled before the ramp ends) | 500 ns | every corner |
| input offset sigma (stretch) | at most 3 mV | 2.73 mV | 0.27 mV | typical |
| recovery with both outputs held at 0.1 V (project row) | at most 500 ns | 90 ns | 410 ns | slow_cold |
| output common-mode error, step (project row) | at most 10 mV | 8.2 mV | 1.8 mV | slow_hot_lowrc |
| output common-mode error, 500 ns after release (project row) | at most 10 mV | 8.2 mV | 1.8 mV | slow_hot_lowrc |

The configuration of the drawn core alone (`signoff/babad_ota.toml`) passes the kit's DRC deck with no error and
the LVS match, and holds the closed-loop bandwidth of the driver with the extracted core at 52.8 MHz at slow_cold
(SIGNOFF PASS). The extraction adds 932 fF of wiring. The project's own rule scripts on the same GDS give 5.6 um as
the largest distance from N+ to a substrate tie (LU.b, 20 um) and a worst wide-metal margin of +0.02 um on Metal2.
Both planted faults are caught: a broken input-pair strap fails LVS, and the missing nulling resistor, patched into
the schematic and the layout script, takes the differential margin to 56.9 deg at fast_hot.

The whole CI run took 4 min 30 s on 8 cores. The open-loop gain misses at the three hot corners and stands in
`signoff/pending` with its figures and attempts, as does every part not built yet (the Verilog-A model, the
controller) and the misses at the ff, 1.08 V, 125 C crossing. The offset stretch row is met on the drawn core with
30 samples, where the schematic gave 4.56 mV (the design notes say why).

The datasheet in `doc/datasheet.rst` has every figure at every corner, and `doc/design_review.rst` and
`doc/design_notes.rst` hold the review findings, the design failures met so far, and the stage gain and power-down
tables behind the open gain row.

## Tools

The project needs the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`), ngspice 45 with OSDI, xschem, Magic,
netgen, Python 3 with NumPy, pytest and the KLayout module, and `signoff`, the project's sign-off command. Only SIGNOFF PASS, the last line that
`signoff run` prints, is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Two commands do all the set-up on a fresh machine:

| command | what it does |
|---|---|
| `make typical` | netlists the cells, draws the OTA core and runs every bench of the whole driver at the typical corner, printing its figures |
| `make test` | builds everything from source (xschem netlists, the OTA layout, gm/ID tables), measures LU.b and the wide-metal spacing on the layout, runs pytest, writes the prediction report, then runs `signoff run` on each configuration in `signoff/` |

`.ci/run` installs what it uses and calls `make test`. `make crossings` runs the benches at four corners where the
ranges of the specification cross outside its five corners, as a record outside CI. It runs every bench there and exits non-zero while
a row is missed (two are, at one crossing, listed in `signoff/pending`). `make analysis` writes the stage gain and
power-down tables of the design notes. `make predict` writes `build/predict/report.md`, the
stage-equation predictions of `model/predict.py` against the schematic at typical with a 15 % goal (OTA
schematic). `python3
tools/plots.py` (with matplotlib) redraws the step, wake-up and loop plots in `doc/plots` from the runs that `make
typical` leaves, and `make pictures` (with rsvg-convert and ImageMagick) redraws the OTA schematic and layout
pictures.

## Files

| path | content |
|---|---|
| `spice/babad.spice` | top level, hand-written SPICE |
| `xschem/babad_*.sch`, `.sym` | the four leaf cells, drawn by hand |
| `layout/babad_ota.tcl` | the Magic script that draws the OTA core, and `extblock.py`, which adds the rppd's EXTBlock to its GDS |
| `benches/*.sp` | one ngspice deck for each bench of the sign-off configuration |
| `meas/` | the measurements that the benches' post scripts make (settling, double injection, gain error, noise, start-up) |
| `model/gmid.py`, `model/predict.py` | gm/ID tables from ngspice sweeps, and the stage-equation predictions |
| `signoff/` | the configurations of the driver and of the drawn core, the locked limits and the pending list |
| `sweeps/` | the four crossing corners for `make crossings`, and the analysis benches for `make analysis` |
| `tools/rule_latchup.py`, `tools/rule_wide_metal.py` | the project's own measurement of LU.b and the wide-metal spacing, with their reading of the GDS in `tools/layout_rules.py` |
| `tests/` | pytest of the measurements, of rppd noise and of the rule scripts, and the planted faults |
