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

The design is first-cut transistors: all four analog blocks are schematics, and the OTA core is not drawn yet.

## What sets it apart

The bias generator is a constant-gm beta multiplier whose resistor is rppd. The OTA's nulling resistor in series
with each Miller capacitor is the same rppd, so Rz tracks 1/gm2 over process and temperature (Rz gm2 stays near
1.3), which holds the compensation zero near the second pole and the phase margin between 71 and 76 deg at every
corner.

The common-mode feedback is a differential difference pair (DDA) whose inputs are level-shifted. Each of outp, outn
and vocm reaches its pair through an rppd divider to vdd, which halves the output swing and lifts the sensed level
to (v + vdd) / 2, about 0.84 V at 1.08 V. So an NMOS DDA keeps every pair within 0.125 V of balance at full-scale
output, at 1.08 V and at -40 C, where a plain NMOS or PMOS DDA would saturate. A capacitor across the lower half
of each divider keeps its ratio flat with frequency. The DDA's diode is the master of the OTA's whole first-stage
load, and its tails are cascoded from vocm so that their drains follow the OTA tail's drain over corners.

## Results

Every figure below is from the schematic netlists, from one run of `signoff run signoff/babad.toml` on these
sources (2026-12-25, five corners, 30 fixed-seed mismatch samples for the offset). The worst corner is named.

| row | limit | figure | worst corner |
|---|---|---|---|
| closed-loop -3 dB bandwidth | at least 20 MHz | 52.2 MHz (72.7 at typical) | slow_cold |
| phase margin, differential loop | at least 60 deg | 71.1 deg (74.0 at typical) | fast_hot |
| phase margin, common-mode loop | at least 60 deg | 63.2 deg (65.4 at typical) | fast_hot |
| open-loop gain | at least 60 dB | **57.2 dB, not met** (63.5 at typical) | slow_hot_lowrc |
| settling to 0.1 %, -0.25 V to +0.25 V input step | at most 80 ns | 28.8 ns (19.0 at typical) | slow_cold |
| static gain error at typical | at most 0.5 % | 0.19 % | typical |
| static gain error | at most 0.5 % | 0.32 % | slow_hot_lowrc |
| wake-up to 0.1 % | at most 500 ns | 77 ns (51 at typical) | slow_hot |
| input noise at 1 MHz | at most 20 nV/rtHz | 16.2 nV/rtHz (13.2 at typical) | slow_hot |
| power-down current | at most 2 uA | 1.82 uA | fast_hot |
| active supply current | at most 1.5 mA | 1.36 mA | typical |
| bias start after power-down release | at most 500 ns | 68 ns | slow_cold |
| bias start after a 10 us supply ramp | at most 500 ns | 0 ns (settled before the ramp ends) | every corner |
| input offset sigma (stretch) | at most 3 mV | **4.56 mV, not met** | typical |
| recovery with both outputs held at 0.1 V (project row) | at most 500 ns | 82 ns | slow_cold |
| output common-mode error, step (project row) | at most 10 mV | 8.2 mV | slow_hot_lowrc |
| output common-mode error, 500 ns after release (project row) | at most 10 mV | 8.2 mV | slow_hot_lowrc |

At the typical corner the driver amplifies by 1.996 at low frequency, settles in 19 ns, wakes in 51 ns and its bias
starts in 48 ns (`make typical`, schematic). The specification takes the bandwidth, both phase margins and the noise
on the extracted OTA core. Those rows run on the OTA schematic until the core is drawn. The open-loop gain misses at
the three hot corners and the offset stretch row misses at typical. Both stand in `signoff/pending` with their
figures, as does every part not built yet (the Verilog-A model, the controller, the layout).

The datasheet in `doc/datasheet.rst` has every figure at every corner, and `doc/design_review.rst` and
`doc/design_notes.rst` hold the review findings and the design failures met so far.

## Tools

The project needs the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`), ngspice 45 with OSDI, xschem, Python 3
with NumPy and pytest, and `signoff`, the project's sign-off command. Only SIGNOFF PASS, the last line that
`signoff run` prints, is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Two commands do all the set-up on a fresh machine:

| command | what it does |
|---|---|
| `make typical` | netlists the cells and runs every bench of the whole driver at the typical corner, printing its figures |
| `make test` | builds everything from source (schematics from their device tables, xschem netlists, gm/ID tables), runs pytest, writes the prediction report, then runs `signoff run` on each configuration in `signoff/` |

`.ci/run` installs what it uses and calls `make test`. `make crossings` runs the benches at four corners where the
ranges of the specification cross outside its five corners, as a record outside CI. It runs every bench there and exits non-zero while
a row is missed (one is, listed in `signoff/pending`). `make predict` writes `build/predict/report.md`, the
stage-equation predictions of `model/predict.py` against the schematic at typical with a 15 % goal. `python3
tools/plots.py` redraws the plots in `doc/plots` from the runs that `make typical` leaves.

## Files

| path | content |
|---|---|
| `spice/babad.spice` | top level, hand-written SPICE |
| `xschem/babad_*.sch`, `.sym` | the four leaf cells, typed out by `xschem/generate/*.py` from their device tables |
| `benches/*.sp` | one ngspice deck for each bench of the sign-off configuration |
| `meas/` | the measurements that the benches' post scripts make (settling, double injection, gain error, noise, start-up) |
| `model/gmid.py`, `model/predict.py` | gm/ID tables from ngspice sweeps, and the stage-equation predictions |
| `signoff/` | the configuration, the locked limits and the pending list |
| `sweeps/crossings.toml` | the four crossing corners for `make crossings` |
| `tests/` | pytest of the measurements and of rppd noise, and the planted fault |
