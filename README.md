# BABAD

BABAD is a fully differential ADC driver macro on IHP SG13G2, built from sg13_lv devices. It takes a differential
signal at a source common mode of 0.75 V and drives the sampling input of the sensor chip's converter with one, two
or four times that signal at an output common mode of 0.6 V, into 1 pF on each output. A two-stage Miller OTA sits
inside a tapped rppd feedback ladder, a continuous-time common-mode feedback holds the outputs at vocm, and a
beta-multiplier bias generator feeds every block and shuts the macro down on `pd`.

```
              tapped rppd ladder, 30 units of 300 Ohm a side
 inp ──6u──┬──4u──┬──5u──┬─────15u───────── outn ─┐
           t4     t2     t1                        │
           └─P4───┴─P2───┴─P1── vxp                │
                                 │  ┌─────────────┐│
                                 └──┤+          +├┴── outp ── 1 pF
                                 ┌──┤-  babad_ota -├── outn ── 1 pF
                                 │  └──────▲──────┘
                                vxn        │ vcmfb   (mirror ladder from inn to outp)
                    babad_cmfb ◄──── outp, outn, vocm
 pd ──► babad_bias ──► vbn, vbp, pdr, pdb to every block
 clk, rst_n, en, gain[1:0], wake_cycles ──► babad_ctrl ──► pd, sel1, sel2, sel4, ready
```

Each side's ladder runs from the input pin to the opposite output, and a PMOS pass device joins the tap of the
selected gain to the OTA input, so the gain is a ratio of unit counts and the pass device carries only the OTA's
gate current. An 80 fF capacitor across each Rf offsets the pass devices' capacitance on the feedback node, and at
gain one a switched resistor across the OTA inputs lowers the feedback factor to that of gain two.

| gain[1:0] | gain | select | tap from the input pin | Rin, Rf |
|---|---|---|---|---|
| 0 | 1 | sel1 | 15 units | 4.5, 4.5 kOhm |
| 1 (reset) | 2 | sel2 | 10 units | 3.0, 6.0 kOhm |
| 2 | 4 | sel4 | 6 units | 1.8, 7.2 kOhm |
| 3 | last legal gain kept | | | |

A small controller, `babad_ctrl` (SystemVerilog on the sg13g2 standard cells), synchronises the sensor chip's
enable, drives `pd` from a register, and raises `ready` exactly `wake_cycles` clock periods (25 at 50 MHz, 500 ns)
after `pd` falls. It decodes the gain code into `sel1`, `sel2` and `sel4`, make before break: the new select rises
one period after the code is registered, the old one falls one period later, and `ready`, cleared at the make, rises
`wake_cycles` periods after the break. A Verilog-A model of the driver, compiled by OpenVAF, is fitted to the
transistor blocks at each corner.

The OTA core is drawn (`layout/babad_ota.tcl`, 203 x 91 um, 18532 um2) and every row of the driver runs on its
extracted netlist. The CMFB, the bias generator and the feedback network are xschem schematics.

## What sets it apart

The bias generator is a constant-gm beta multiplier whose resistor is rppd. The OTA's nulling resistor in series
with each Miller capacitor is the same rppd, so Rz tracks 1/gm2 over process and temperature (Rz gm2 stays near
1.3), which holds the compensation zero near the second pole and the phase margin between 66 and 74 deg at every
corner.

The common-mode feedback is a differential difference pair (DDA) whose inputs are level-shifted. Each of outp, outn
and vocm reaches its pair through an rppd divider to vdd, which halves the output swing and lifts the sensed level
to (v + vdd) / 2, about 0.84 V at 1.08 V. So an NMOS DDA keeps every pair within 0.125 V of balance at full-scale
output, at 1.08 V and at -40 C, where a plain NMOS or PMOS DDA would saturate. A capacitor across the lower half
of each divider keeps its ratio flat with frequency. The DDA's diode is the master of the OTA's whole first-stage
load, and its tails are cascoded from vocm so that their drains follow the OTA tail's drain over corners.

## Results

Every figure below is from one run of `.ci/run` on a fresh clone with an empty HOME and a plain PATH (2026-12-26,
`signoff run` on both configurations, five corners, 30 and 100 fixed-seed mismatch samples for the offset). The OTA
core is the extracted layout (capacitance only) and the other three blocks are schematics, so every figure is of
the extracted core in a schematic driver. The worst corner is named, and the margin is the distance to the limit.

| row | limit | figure | margin | worst corner |
|---|---|---|---|---|
| closed-loop -3 dB bandwidth | at least 20 MHz | 48.7 MHz (67.8 at typical) | 28.7 MHz | slow_cold |
| phase margin, differential loop | at least 60 deg | 68.2 deg (72.5 at typical) | 8.2 deg | slow_hot_lowrc |
| phase margin, common-mode loop | at least 60 deg | 64.7 deg (66.6 at typical) | 4.7 deg | fast_hot |
| open-loop gain | at least 60 dB | 61.4 dB (67.8 at typical) | 1.4 dB | fast_hot |
| open-loop gain with the OTA input at 0.675 V, where gain one puts it (project row) | at least 60 dB | 61.6 dB | 1.6 dB | fast_hot |
| open-loop gain with the OTA input at 0.72 V, where gain four puts it (project row) | at least 60 dB | 60.9 dB | 0.9 dB | slow_hot_lowrc |
| settling to 0.1 %, -0.25 V to +0.25 V input step | at most 80 ns | 28.4 ns (21.7 at typical) | 51.6 ns | slow_cold |
| static gain error at typical | at most 0.5 % | 0.12 % | 0.38 % | typical |
| static gain error | at most 0.5 % | 0.24 % | 0.26 % | fast_hot |
| wake-up to 0.1 %, pd from the synthesised controller | at most 500 ns | 85.0 ns (54.5 at typical) | 415 ns | slow_hot |
| input noise at 1 MHz | at most 20 nV/rtHz | 18.8 nV/rtHz (15.4 at typical) | 1.2 nV/rtHz | slow_hot |
| third harmonic of a full-scale sine at 1 MHz (project row) | at least 80 dB below | 81.7 dB below (93.9 at typical) | 1.7 dB | slow_hot_lowrc |
| third harmonic of a full-scale sine at 5 MHz (project row) | at least 66 dB below | 66.6 dB below (81.9 at typical) | 0.6 dB | slow_cold |
| power-down current | at most 2 uA | 1.79 uA | 0.21 uA | fast_hot |
| active supply current | at most 1.5 mA | 1.40 mA | 0.10 mA | typical |
| bias start after power-down release | at most 500 ns | 69 ns | 431 ns | slow_hot |
| recovery with both outputs held at 0.1 V (project row) | at most 500 ns | 85.3 ns | 415 ns | slow_hot |
| output common-mode error, step (project row) | at most 10 mV | 8.1 mV | 1.9 mV | slow_hot |
| output common-mode error, 500 ns after release (project row) | at most 10 mV | 7.4 mV | 2.6 mV | slow_hot_lowrc |
| settled output to ready from the synthesised controller (project row) | at least 0 ns | 415 ns | 415 ns | slow_hot |
| gain change one to four and back, settling (project row) | at most 80 ns | 61.0 ns | 19.0 ns | slow_cold |
| gain change, settled output to ready (project row) | at least 0 ns | 459 ns | 459 ns | slow_cold |
| model bandwidth against the transistors | at most 15 % | 3.0 % | 12.0 % | fast_hot |
| model bandwidth against the transistors at gains one and four (project rows) | at most 15 % | 4.8 % and 1.2 % | 10.2 % | typical, fast_hot |
| model closed-loop bandwidth (project row) | at least 20 MHz | 49.7 MHz | 29.7 MHz | slow_cold |
| model gain-bandwidth (project row) | at least 60 MHz | 110 MHz | 50 MHz | slow_cold |
| input offset sigma (stretch), 100 samples | at most 3 mV | 2.68 mV (95 % upper bound 3.04 mV; 2.79 mV over the locked row's 30) | 0.32 mV | typical |
| controller testbench failures, unknown outputs after reset | 0 | 0 and 0 | met | no corner (Icarus) |
| controller after the stock flow: violations, setup and hold slack with a 5 % derate | 0, at least 0 ns | 0; setup 14.17 and 15.23 ns, hold 0.39 and 0.16 ns | met | slow and fast Liberty |
| controller on its digital supply in power-down, clock running and stopped (project rows, bound at zero only) | no limit | 16.51 uA and 2.08 uA | recorded | fast_hot |

The rows of gains one and four are the project's own and are judged by the `gains` bench in the same run. Every one
of them is met at the five corners (phase margin 69.3 deg at gain one and 80.8 deg at gain four, settling 28.3 and
55.2 ns, gain error 0.26 and 0.36 %, bandwidth 49.9 and 24.1 MHz, open-loop gain 60.6 and 62.2 dB, each at its worst
corner) but the output common mode, which sits up to 22.0 mV from vocm at gain one and 16.6 mV at gain four against
10 mV. Those two rows stand open in `signoff/pending`, so the driver's configuration ends in SIGNOFF OPEN. The
datasheet gives every figure at every gain and corner (Gain settings).

The configuration of the drawn core alone (`signoff/babad_ota.toml`) passes the kit's DRC deck with no error and the
LVS match, and holds the closed-loop bandwidth of the driver with the extracted core at 48.7 MHz at slow_cold
(SIGNOFF PASS). The extraction adds 1482 fF of wiring, and `make matching` finds every differential node pair of the
OTA within 1 % in extracted capacitance (design notes). The project's own rule scripts on the same GDS give 5.6 um
as the largest distance from N+ to a substrate tie (LU.b, 20 um) and a worst wide-metal margin of +0.02 um on
Metal2. All five planted faults are caught: a broken input-pair strap fails LVS; the missing nulling resistor,
patched into the schematic and the layout script, takes the differential margin to 50.8 deg at fast_hot; the bias
resistor at four times its length takes the model's gain-bandwidth to 39.2 MHz at slow_hot; and an off-by-one ready
count gives 318 failures and a select that breaks before it makes 553 in the controller testbench.

The whole CI run took 29 min 37 s on 8 cores, 24 min of it the driver's benches, of which the gain-change bench is
the longest (about 14 minutes a corner, five side by side). A first run of the same circuit took 32 min 19 s with one
bench of another run beside it for its first minutes, and gave every row the same figure. The configuration of the drawn core ends in SIGNOFF PASS
and that of the driver in SIGNOFF OPEN, with the two output common-mode rows of gains one and four open. Every row of
the specification is met at its five corners. The misses at the ff, 1.08 V, 125 C crossing, outside those corners,
stand in `signoff/pending` with their figures and the attempts made on them. Every part, cell and fault of the
specification is built. The offset stretch row is met on the drawn core by its figure, but the upper bound of its
sigma lies above the limit. The third harmonic at 5 MHz misses the plan's aim of -70 dBc at slow_cold (-66.6 dBc)
and meets the project's row of -66 dBc there by 0.6 dB. No mismatch is drawn in the distortion bench, so its second
harmonic is no figure of silicon.

The datasheet in `doc/datasheet.rst` has every figure at every corner, and `doc/design_review.rst` and
`doc/design_notes.rst` hold the review findings, the design failures met so far, the attempts on the open-loop gain
over the input common mode, and the stage gain, headroom and power-down tables of the kept design.

## Tools

The project needs the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`), ngspice 45 with OSDI, OpenVAF, xschem,
Magic, netgen, Yosys with read_slang, Icarus Verilog, OpenROAD-flow-scripts under `FLOW_HOME` (default
`/opt/orfs/flow`) with OpenROAD and OpenSTA, Python 3 with its venv module, and `signoff`, the project's sign-off
command. The Makefile makes `build/venv` from the `python3` on PATH, installs NumPy, pytest and the KLayout module
into it and puts it first on PATH, so every Python step and the benches' post scripts run from it. Only SIGNOFF
PASS, the last line that `signoff run` prints, is signed off. SIGNOFF OPEN means that everything that failed is on
the pending list.

Two commands do all the set-up on a fresh machine:

| command | what it does |
|---|---|
| `make typical` | netlists the cells, draws the OTA core and runs every bench of the whole driver at the typical corner side by side, JOBS at a time (default all cores) with one ngspice thread each, printing one line with its verdict and figures as each bench ends (16 min 27 s with `JOBS=2` on this machine, 2026-12-26); it exits non-zero while a row is missed at typical, as the gains bench's output common mode at gain one is (`signoff/pending`) |
| `make test` | builds everything from source (xschem netlists, the OTA layout, the controller's standard-cell netlist, the model's OSDI, gm/ID tables), measures LU.b and the wide-metal spacing on the layout, runs pytest, writes the prediction report, then runs `signoff run` on each configuration in `signoff/` and compares the extracted capacitance of the OTA's differential node pairs (`make matching`, at most 2 %) |

`.ci/run` installs what it uses and calls `make test`. `make crossings` runs the benches at four corners where the
ranges of the specification cross outside its five corners, as a record outside CI. It runs every bench there and
exits non-zero while a row is missed (the open-loop gain, output common mode and 1 MHz third harmonic at one crossing and the output common mode at gain one at all four, listed in `signoff/pending`). `make analysis` writes
the stage gain and power-down tables of the design notes, and `make offset-trace` the offset trace of the OTA
schematic there (the mismatch run on the schematic and on it split into one device a finger, and the offset for each
multi-finger device made 2 nm longer). `make predict` writes `build/predict/report.md`, the stage-equation
predictions of `model/predict.py` against the OTA schematic at typical with a 15 % goal, and the input pair's share
of the 5 MHz third harmonic at every corner. `make distortion-tolerance` runs the distortion bench at typical as
committed and with its reltol and maximum step ten times smaller, and fails if the third harmonic moves by 1 dB or
more. `make flow` runs the controller through the stock flow alone, as the flow bench does. `python3 tools/plots.py`
(with matplotlib) redraws the closed-loop, step, wake-up and loop plots in `doc/plots` from the run folders that
`signoff run` leaves, and `make pictures` (which installs rsvg-convert and ImageMagick where they are missing)
redraws the OTA and feedback-network schematics, the OTA layout and, after `make flow`, the routed controller.

## Files

| path | content |
|---|---|
| `spice/babad.spice` | top level, hand-written SPICE |
| `xschem/babad_*.sch`, `.sym` | the four leaf cells and the select restorer, drawn by hand, and the ladder `babad_ladder.sch`, typed out by `xschem/ladder.py` |
| `layout/babad_ota.tcl` | the Magic script that draws the OTA core, and `extblock.py`, which adds the rppd's EXTBlock to its GDS |
| `benches/*.sp` | one ngspice deck for each bench of the sign-off configuration |
| `meas/` | the measurements that the benches' post scripts make (settling, double injection, gain error, noise, start-up, harmonics) |
| `model/gmid.py`, `model/predict.py` | gm/ID tables from ngspice sweeps, and the stage-equation predictions |
| `model/babad.va`, `model/bench.py`, `model/fit.py` | the Verilog-A model, its command bench and its fit |
| `rtl/babad_ctrl.sv` | the controller |
| `benches/ctrl/` | the controller's self-checking testbench, its reset test, and the script that runs both in Icarus |
| `flow/` | the stock OpenROAD flow on the controller and the timing of its routed netlist at both corners |
| `tools/ctrl_spice.py` | writes the controller's Yosys netlist as a SPICE subcircuit of the kit's standard cells |
| `signoff/` | the configurations of the driver and of the drawn core, the locked limits and the pending list |
| `sweeps/` | the four crossing corners for `make crossings`, and the analysis benches for `make analysis` |
| `tools/rule_latchup.py`, `tools/rule_wide_metal.py` | the project's own measurement of LU.b and the wide-metal spacing, with their reading of the GDS in `tools/layout_rules.py` |
| `tools/pair_capacitance.py` | the extracted wiring capacitance and drain and source area of each differential node pair of the OTA core |
| `tests/` | pytest of the measurements, of rppd noise and of the rule scripts, and the planted faults |
