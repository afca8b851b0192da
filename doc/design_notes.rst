Design notes
============

Each entry is a design failure met while building the driver, with its cause and its fix. Every figure is from
ngspice on the netlisted schematics. Where an entry names a bench of the sign-off configuration, the figure is from
that bench; the others are from block testbenches run while sizing, which are not kept in the repository.

OTA
---

Plain NMOS pair
   The first stage gave about 29 dB instead of 44 dB. The intrinsic gain of an sg13_lv NMOS is only 20 to 30, even
   at L = 2 um. The pair was cascoded (M3, M4 at L = 1 um). It fits at 1.08 V because the pair's VGS in this kit is
   about 0.1 V lower than the plan assumed.

Footer under a mirror
   A switch below the tail mirror dropped 4 mV, which at gm/ID 18 cut the mirror current by 7 %. The power-down
   switches of the tail and the sinks sit above their mirrors, on the drain side.

Cascode gate from vdd less an IR drop
   The drop followed temperature while the headroom window followed vdd, and at slow_hot_lowrc the pair fell into
   triode with the gain at 42.5 dB. The cascode gate is now 5/7 of vdd from an rppd divider, and the pair runs at
   L = 0.15 um for a larger VGS.

Sink current low at its drain voltage
   At a drain voltage of 0.15 to 0.17 V a sink at L = 0.5 um carries about 15 % less than the 2.0 uA/um that vbn
   sets at 0.4 V. The sinks were widened to 210 um.

Falling slew at slow_cold
   With Cc = 3.6 pF and the tail at 0.6 of its typical current the falling slew was 19 V/us. Cc was reduced to
   3.0 pF and the tail widened to 165 um, which gives 24.2 V/us in the OTA bench, still under the 25 V/us target.

Cascode bias without a power-down device
   The path from vdd through the vbp mirror into the sink-cascode bias had no short device that is off in
   power-down. A header (M20, gate pd) was added and widened to 10 um, because at 2 um its 8 mV drop cut the
   weak-inversion mirror current by 17 %.

Flicker noise of the short pair
   At L = 0.15 um and 12 um2 per device, flicker noise dominates at 1 MHz (8.6 against 5.0 nV/rtHz of thermal noise
   per device, referred to the output). The OTA's own noise is 6.0 nV/rtHz at typical and up to 7.3 nV/rtHz hot,
   against a 6 nV/rtHz target. The driver's noise row still has margin.

Open-loop gain at the hot corners (open)
   The cascoded first stage and the second stage give 63.5 dB at typical but 57.2 dB at slow_hot_lowrc, 58.7 dB at
   slow_hot and 59.4 dB at fast_hot (``loop_dm``), against 60 dB. At ss and 125 C the NMOS stack (tail, pair,
   cascode) sits within 10 to 30 mV of saturation, and the only way to give it room is a lower second-stage VSG,
   which starves the load at fast_hot, where the load's source-drain voltage equals that VSG (about 0.36 V). With
   the high output at 0.85 V and 1.08 V the second-stage PMOS also drops into triode, which costs about 2 dB at full
   scale. The second-stage PMOS width cannot simply grow, because in power-down it leaks into the floating outputs
   and on through the feedback network, which is half of the power-down current and scales with its W/L. A PMOS
   cascode on the loads does not fit without a level shift before the second stage.

   Eight attempts were run with the sign-off benches on resized netlists (a0 at slow_hot / slow_hot_lowrc /
   fast_hot, in dB):

   #. load 180/1 with a matching diode: 59.3 / 58.1 / 60.3, common-mode margin 58.8 deg
   #. second stage 600/0.4: 60.6 / 59.4 / 59.1, power-down 2.43 uA
   #. as 2 with the load at L = 0.6 um: 59.9 / 59.1 / 59.8, power-down 2.43 uA
   #. load ratio 1.5, second stage 800/0.4, sink cascodes 300/0.13: 62.1 / 61.3 / 60.9, power-down 2.98 uA
   #. load ratio 1.33, second stage unchanged: 58.8 / 57.5 / 60.7
   #. as 5 with the second stage 800/0.4 behind a 600/0.13 source switch: 61.6 / 60.7 / 60.8, power-down 2.36 uA,
      because the switch's own off-current at ff and 125 C matches the leakage that it should block
   #. load ratio 1.33, second stage 500/0.5: 60.2 / 59.1 / 61.2, power-down 1.93 uA
   #. load ratio 1.2 (diode 100/1), tail 98.8/0.5, second stage 500/0.5: 60.3 / 59.2 / 61.5, power-down 1.93 uA,
      worst bandwidth 33 MHz, worst settling 51 ns, and without its nulling resistor the differential loop still
      kept 64 deg, so the resistor no longer mattered to the margin

   None meets every row, and the last one trades 0.11 uA of the power-down reserve and 19 MHz of bandwidth for the
   gain, so the first cut was kept. Less leakage elsewhere in power-down would let the second stage widen (attempt 4
   meets the gain), and a level-shifted second stage would make room for a cascoded load.

Common-mode path through the feedback network
   The output common mode returns to the OTA inputs through Rf as well as through the CMFB. With the finite output
   impedance of the tail, that path is positive feedback with a loop gain near 25 at typical. With the loop opened
   at the DDA sense inputs, as first planned, the remaining loop is unstable and the measured loop gain is positive
   at low frequency (-4.6 at typical), so no phase margin can be read there. The common-mode loop is now opened at
   the OTA outputs, where both paths start.

Bias
----

Density moved with the supply
   The drain of the K = 8 device followed vdd, and the kit's long NMOS changes its current by 13 to 33 % over 0.4 V
   of drain voltage, so the vbn density moved 4 % between 1.08 V and 1.2 V. A self-biased cascode (M13, M14) now
   holds that drain. With equal cascodes the drain sat at 78 mV at fast_hot, so M13 is a quarter of M14.

Power-down rule in the cascode path
   The path from vdd through M15 and M13 into the clamp of vnc had no short device that is off in power-down. M16
   (gate pdr) was added.

Weak start-up injector
   The injector first fed vnc and then vcas, where its source left only about 0.55 V of gate drive at slow_cold,
   and release took 515 to 1060 ns with 1 pF on vbp. M20 now pulls vbp straight to vss. With M20 removed the core
   stays at zero current at slow_cold.

A separate vbp branch
   A vbp diode fed from an NMOS mirror at L = 0.5 um would have its mirror drain near 0.8 V against the vbn diode's
   0.33 V, a 35 % error. vbp is the core's own PMOS diode.

Start-up pull-up starved in the zero state
   The pull-up that arms the injector had its gate at vcas, which floats high while the core carries no current.
   At slow_cold the operating point then lay in the zero-current state (5.6 pA in the bench mirror), although the
   transient started. The pull-up gate is now at vss, so the injector is armed whenever the core is off and the
   zero-current state is no operating point of the cell.

Plain inverter on pd
   A short PMOS with 0.24 V of gate drive (pd at 1.08 V, vdd at 1.32 V) leaks 1.25 uA/um at fast_hot. pd enters
   through a pass NMOS with its gate at vdd and a weak PMOS keeper lifts the node to vdd.

Common-mode feedback
--------------------

Undegenerated DDA pairs
   At slow_cold and full-scale output the pairs steered almost fully and the tail currents rose with their drain
   voltage, which moved the output common mode by 37 mV and halved the sense gain. Each pair got two tail halves
   with an rppd resistor between the sources.

Narrow DDA footer
   A 4 um footer dropped 4 mV, which at gm/ID 17 to 20 cut the tail current by about 6 %. It was widened to 20 um.

Tail finger width
   Tail halves in 1.25 um fingers carried 27 % less than 3.125 um fingers at slow_cold. The mirror is exact only
   at equal finger width, so every vbn mirror uses the same finger width as its reference where the current
   matters.

Output common mode 175 mV high
   In the whole driver at typical the output common mode sat at 0.775 V. At DDA balance the first-stage loads
   carried about 10 % less than the pair needed, and the degenerated DDA gave only about 0.2 uA of load current per
   mV of output common mode, so the DDA had to sit far off balance. A first rework with lighter degeneration and
   trimmed tails met typical but left slow_hot and slow_hot_lowrc 36 to 38 mV high, because each DDA tail drain
   follows (vdd + vocm) / 2 and drops 60 mV at 1.08 V while the OTA tail drain does not. Each pair now has one tail
   cascoded from vocm at about the input pair's density, which holds its drain about 30 mV below the OTA tail drain
   at every corner, 0.74 kOhm of degeneration per side (0.43 uA/mV per load), and a 12-finger diode with a load
   ratio of 2, which lifts the vcmfb pole from 21 MHz to 49 MHz. The error is now 8.2 mV at most.

Load ratio of 3 and the common-mode margin
   With a load ratio of 3 the higher sense gain left the common-mode margin at 58.5 deg at fast_hot. The ratio of 2
   gives 63.2 deg.

Testbenches
-----------

Tian loop gain at an unstable inner loop
   The measurement refuses a loop gain that is negative at low frequency. This caught the common-mode break above,
   where the loop through the feedback network was left closed.

Power-down current counted twice
   The first supply bench added the magnitude of every pin current to the vdd current. In power-down the
   second-stage PMOS leak about 0.4 uA per side from vdd into the outputs and out through Rf and Rin into the
   source, so that current was counted at vdd and again at the inputs (2.38 uA at fast_hot). The figure now adds only
   what a source drives into the macro (1.56 uA at that point of the design).

Power-up operating point
   The supply ramp starts at 0 V, where ngspice's operating point fell back to its transient method. The ramp now
   starts from discharged nodes, which is the power-up it stands for.

Sources with a dc value and a waveform
   ngspice starts a transient from the dc value of a source that has both, not from the waveform at time zero. The
   step, wake and bias_start benches set the dc value to the waveform's start before each transient.
