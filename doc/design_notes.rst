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

Offset of the schematic pair overstated
   The mismatch run gave 4.56 mV of offset sigma on the schematic and 2.73 mV on the drawn core, with the same 30
   seeds. The kit's model draws a length and width error of fixed size (2 nm and 4 nm) for each device instance,
   besides the threshold term that scales with area. The schematic pair is one 16-finger device per side, so every
   finger shares one length error, while the extracted netlist holds each finger as a device of its own with its
   own draw, which averages that term over 16 fingers. The same holds for every other multi-finger device of the
   OTA. Wiring capacitance does not move a dc offset, so that term is taken as the cause, but the difference was not
   traced device by device. The drawn core is the netlist that stands for silicon, and the stretch row is met there
   with 0.27 mV to spare, less than the standard error of a sigma taken from 30 samples (0.36 mV).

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

Open-loop gain, stage by stage
   The tables below are from ``signoff sim sweeps/analysis.toml stages --corner CORNER --schematic`` on the
   schematics of the first cut, wire estimates included. The loop stays closed and is excited by a current at the
   feedback nodes, as in ``loop_dm``, so the totals equal that bench's a0 to 0.01 dB. Full scale is +0.25 V at the
   pins, with the high output near 0.85 V on the plus side. Conductances are per side in uS. The rest at the output
   is gm11 over the second-stage gain less the two device terms, which is the feedback network (Rf to the virtual
   ground) and the CMFB sense dividers.

   ================ ======= ======= ======= =========== ============ ========= ======= ======= =======
   corner, input    first   second  total   load M7+M9  pair M1, M3  M11       sink    rest    gm11
                    dB      dB      dB      uS          uS           uS        uS      uS      mS
   ================ ======= ======= ======= =========== ============ ========= ======= ======= =======
   typical, zero    40.2    24.1    64.2    18.3        13.4         76        32      258     5.87
   typical, full    40.1    23.4    63.5    17.5        13.6         142       23      260     5.78
   slow_hot, zero   37.4    23.5    60.9    17.8        20.7         85        40      231     5.29
   slow_hot, full   37.2    21.5    58.7    16.7        22.8         264       27      233     5.20
   slow_hot_lowrc,  37.2    22.9    60.1    20.7        24.4         103       49      281     6.01
   zero
   slow_hot_lowrc,  36.8    20.5    57.2    19.3        28.2         360       34      290     5.90
   full
   fast_hot, zero   35.7    24.5    60.2    42.2        20.2         84        48      282     6.95
   fast_hot, full   35.6    23.8    59.4    38.3        20.6         138       35      283     6.89
   ff, 1.08 V,      34.3    23.5    57.9    39.6        28.7         114       49      282     6.68
   125 C, zero
   ff, 1.08 V,      33.9    20.7    54.6    35.1        32.5         423       34      300     6.56
   125 C, full
   ================ ======= ======= ======= =========== ============ ========= ======= ======= =======

   The devices of the plus side at full scale (vds less the model's vdss, gm and gds):

   ================ =============== =============== =============== =============== ===============
   corner           M1 pair         M3 cascode      M7 load         M11 second      M17 sink
   ================ =============== =============== =============== =============== ===============
   typical          130 mV, 3.49    102 mV, 3.49    274 mV, 1.70    209 mV, 6.44    17 mV, 7.13
                    mS, 330 uS      mS, 179 uS      mS, 17.5 uS     mS, 142 uS      mS, 502 uS
   slow_hot         29 mV, 3.22     13 mV, 2.80     229 mV, 1.48    40 mV, 5.63     7 mV, 5.96
                    mS, 413 uS      mS, 207 uS      mS, 16.7 uS     mS, 264 uS      mS, 532 uS
   slow_hot_lowrc   20 mV, 3.70     5 mV, 3.18      233 mV, 1.65    28 mV, 6.36     0 mV, 6.77
                    mS, 485 uS      mS, 249 uS      mS, 19.3 uS     mS, 360 uS      mS, 651 uS
   fast_hot         145 mV, 4.21    105 mV, 3.76    124 mV, 1.89    278 mV, 7.44    25 mV, 7.70
                    mS, 457 uS      mS, 217 uS      mS, 38.3 uS     mS, 138 uS      mS, 601 uS
   ff, 1.08 V,      -7 mV, 4.07     17 mV, 3.64     133 mV, 1.85    19 mV, 6.99     17 mV, 7.48
   125 C            mS, 624 uS      mS, 256 uS      mS, 35.1 uS     mS, 423 uS      mS, 612 uS
   ================ =============== =============== =============== =============== ===============

   What limits each stage:

   * Second stage, every corner: the feedback network. Rf to the virtual ground and the sense dividers take 230 to
     300 uS, against 76 to 114 uS of M11 and 32 to 49 uS of the cascoded sink at zero input, so even ideal devices
     would leave gm11 times 4 kOhm, about 27 dB. At full scale M11 of the high side comes within 19 to 40 mV of
     its saturation voltage at 1.08 V, its gds rises three to four times, and the stage loses 2 to 3 dB. That is
     the largest single loss at slow_hot, slow_hot_lowrc and the ff, 1.08 V, 125 C crossing.
   * First stage at ss and 125 C: the pair and its cascode. M1 and M3 sit 5 to 30 mV above their saturation
     voltage, so the cascode gives only 13 times instead of 20 and the pair side (22.8 to 28.2 uS) outweighs the
     load.
   * First stage at ff: the load. At fast_hot the room for M7 is 0.37 V and it runs at gm/gds 40 to 50, so the load
     (38 to 47 uS) takes twice the conductance of the pair side. A cascode on the load does not fit there (finding
     16 of the design review).

Power-down current, branch by branch
   From ``signoff sim sweeps/analysis.toml power_down --corner fast_hot --schematic`` on the same schematics. The
   macro is active for 1 us and then held in power-down, first with pd at vdd (1.32 V) and then at 1.08 V. Each
   device that meets vdd is read at the end of both holds. The two holds differ by at most 10 nA in any branch (the keeper M2 of the pd level restorer).
   The total from vdd is 1.823 uA.

   ======================================== ============ =============================================
   branch                                   current nA   set by
   ======================================== ============ =============================================
   second stage M11 + M12, into the outputs 1010         M11 and M12 themselves (300/0.3, gate at vdd),
                                                         about 0.8 uA leaves through Rf and Rin to the
                                                         input pins and the rest through the sinks
   vcmfb pull-up MPU into the DDA pairs     333          DDA footers MFA and MFB (36/0.13), whose drains
                                                         sit at 0.66 V while the pairs' gates follow the
                                                         outputs at 0.75 V
   first-stage pull-ups M9 + M10            252          the cascodes M3 and M4 (240/1), with the tail
                                                         switch M6 lifting their source to 0.17 V
   bias K = 8 mirror M25                    38           M25 itself (64.5/0.5)
   bias pdb inverter M8                     27           M8 itself (2/0.13)
   bias M15, M18                            16 + 16      M15 and M18 themselves
   OTA divider switch M19, sink bias M20    15 + 15      the switches themselves
   CMFB divider switches, three             28           the switches themselves (1/0.13)
   CMFB reference diode MDREF               10           MDREF itself
   bias M2, M4, M6, M23 and the rest        25           each device itself
   ======================================== ============ =============================================

   M11 and M12 are more than half of the current. Every added um of second-stage width costs about 1.7 nA at fast_hot,
   and the power-down reserve (0.18 uA) is worth about 100 um, a third of today's width. The next largest share is
   the vcmfb pull-up, whose path through the DDA pairs a stacked DDA footer would cut.

Crossings on the drawn core (open)
   ``make crossings`` was run once with the drawn OTA core extracted (the other blocks schematic), every bench but
   the mismatch run at the four crossings of ``sweeps/crossings.toml``, in 19 minutes on one core. Every row holds
   at ss, 1.08 V, -40 C with bcs passives, and at ff, 1.32 V with wcs passives at 125 C and at -40 C. The lowest
   common-mode margin is 61.1 deg at the ss, bcs, cold crossing. At ff, 1.08 V, 125 C with bcs passives two rows
   miss, as they did on the schematic: the open-loop gain is 54.6 dB and the output common-mode error 13.0 mV
   against the project's 10 mV. The gain loss is the one that the stage table above explains. The common-mode
   loop gain there is 44.5 dB, the lowest of the four crossings, and the cause of the error was not traced further.
   Both stay listed in ``signoff/pending``. The supply current, which the specification holds at typical alone, reads 1.83 mA at ff,
   1.32 V, 125 C with wcs passives and 2.11 mA at ff, 1.08 V, 125 C, and is recorded, not judged, there.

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

Layout
------

The OTA core is drawn by ``layout/babad_ota.tcl`` with the kit's Magic device generators. The entries below are
traps met while drawing it. Each was found by the kit's DRC deck or by the LVS match in ``signoff run
signoff/babad_ota.toml --only drc,lvs``.

Generator cells drawn at the origin
   The kit's MOS generator resets the box to the origin, so devices drawn in the top cell landed on each other.
   Each device is now a cell of its own, placed with ``getcell``.

Rows offset by the top contact
   With a top gate contact and no bottom one, the generator places the device 0.095 um below its cell origin, and
   straps drawn from the nominal row line missed the stripes. The strap bands are taken from that offset.

Notched gate bar (M2.b)
   The generator's Metal2 gate bar has notches between its via pads, and every strap drawn to it failed the Metal2
   space. The bar is filled over its whole span in the top cell.

Small pads (M1.d, M2.d)
   With separate gates the pair's gate pads and an unconnected rppd terminal pad fell below the minimum metal area.
   Both were grown.

Labels on generator metal
   A label on metal that belongs to a device cell does not make a port of the top cell, so vbp and vcmfb were
   missing in the LVS match. Every port label now sits on top-cell metal.

rppd without EXTBlock
   Magic writes rppd without the EXTBlock layer (111/0), so the kit's decks see no resistor there.
   ``layout/extblock.py`` adds it as the resistor's poly grown by 0.18 um, which is Magic's own output rule for that
   layer.

Schematics
----------

The four cells were first typed out from device tables as grids of labelled devices, and are now drawn by hand.
The netlists that xschem writes from the drawn cells were compared with those of the typed-out cells, sorted device
line by device line with every net and parameter: babad_fb (14 lines), babad_cmfb (40) and babad_bias (31) are
equal, and babad_ota (36) differs only by its five wire estimates, which the drawn core replaces. The closed-loop
bandwidth at typical moved from 72.65 MHz to 71.51 MHz on the OTA schematic without those estimates.

Wire name lost
   A wire's own ``lab`` attribute does not name its net in xschem 3.4.7, and the netlist came out with ``net1`` for
   ``first_p``, which the benches probe. Every named internal net carries a ``lab_wire`` label.

Pin order of the netlist
   ``*.PININFO`` follows the order of the pin instances in the schematic file while ``.subckt`` follows the symbol.
   The pin instances are kept in port order.

Kit expressions in the drawing
   xschem 3.4.7 cannot evaluate the value expressions of the kit's rppd and cmim symbols, so their raw formulas run
   across the neighbouring devices in every picture. The instances are left as the kit draws them, and
   ``tools/pictures.sh`` drops those two strings from the picture of the OTA.

Kit setting of the shell
   Run by hand with the machine's default kit setting, xschem loads another kit's paths and finds no device symbol.
   The Makefile sets ``PDK=ihp-sg13g2`` for every call.

Controller and model
--------------------

Model fault on the model's bandwidth
   The plan expected the beta multiplier's resistor at four times its length to cut every gm about fourfold and the
   model's closed-loop bandwidth below 20 MHz. The model bench with that patch (run on a copy of the project at
   every corner) gave 27.5 MHz at slow_hot and 31.2 MHz at slow_cold, and the transistors 27.2 and 31.0 MHz. The
   loaded gain-bandwidth fell from 120 to 38 MHz at slow_hot, but the lost phase margin peaks the closed loop and
   holds its -3 dB point up. Six to twelve times the length still gave 26 to 31 MHz. The fault is now judged on the
   model's gain-bandwidth, which a noise gain of three needs at 60 MHz or more for 20 MHz without peaking
   (project row ``model_gbw``; the clean design's lowest is 113 MHz at slow_cold).

Model bandwidth without the input capacitance
   The first model had no input capacitance and its closed-loop bandwidth came out about 8 % under the
   transistors'. The pair's gate capacitance on the feedback nodes adds a pole to the feedback factor (finding 1 of
   the plan's review). The bench now reads the differential input capacitance from the OTA's input current in the
   loop and gives it to the model, which brings the error under 2 % at every corner. The fit of gain, poles and zero
   also stops at the OTA's unity gain, where the loop closes.

Wake bench with the controller
   The first wake bench with the synthesised controller took 11.5 minutes at typical. ngspice holds the largest
   time step to the print step (0.1 ns) when no maximum is given, so each 1.4 us transient took 17800 points, each
   about seven times dearer than before because of the 45 standard cells. The bench now gives a maximum step of
   1 ns, releases reset at 5 ns and en at 23 ns, and ends at 650 ns, 80 ns after ready. It runs in 3.9 minutes at
   typical with the same wake-up figure (55.3 ns against 55.5 ns).

Reference point with the controller
   The wake bench takes its final value from an active operating point. With the controller in the deck, pd at dc
   comes from the registers, whose state an operating point does not fix. The reference is taken with the digital
   supply at zero, and the supply is restored for the transients, which start in reset. At that operating point
   pd floats to between 2 and 118 mV (118 mV at slow_cold, read in the CI run's op_ref.txt). The driver is fully
   active there: its output equals the model bench's own reference, taken with pd at 0 V from a source, to within
   1 nV at every corner of that run.

Pin order of Yosys's SPICE netlist
   Yosys's ``write_spice`` after ``read_liberty -lib`` lists each cell's pins in the Liberty's order and adds no
   supply pins, while the kit's standard-cell subcircuits take them in another order with VDD and VSS last, so its
   netlist does not fit the kit's subcircuits. ``tools/ctrl_spice.py`` reads the named connections of
   ``write_verilog -noattr -noexpr`` and writes each instance in the order of the kit's subcircuit line.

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

Power-down hold too short
   The supply bench held ``pd`` at vdd for 1.5 us and read the current over its last 200 ns. At fast_hot the
   current was still climbing there (1.707 uA at 2.0 us, 1.810 uA at 2.4 us), so the figure came from the second,
   flat hold. After ``pd`` rises, nodes left floating in the macro settle on leakage, within 10 us at fast_hot but
   over some 300 us at typical, where the current still moves by 1.5 % between 200 and 300 us. The first hold now
   lasts 500 us and the second 100 us, and the post script refuses a window whose last fifth differs from its
   first by more than 1 % of its mean. At -40 C about 0.1 nA still creeps by a few pA after 500 us, so a drift of
   10 pA is always allowed, and the sign-off command is told that a figure of 1e-4 uA there is printed as meant.
   With the OTA core extracted (``signoff sim signoff/babad.toml supply``) the holds give 1.808 uA and 1.818 uA at
   fast_hot. The controller's clock stops after 12 pulses, before the holds, so the bench with the controller runs
   in 45 s at fast_hot.

Power-up operating point
   The supply ramp starts at 0 V, where ngspice's operating point fell back to its transient method. The ramp now
   starts from discharged nodes, which is the power-up it stands for.

Sources with a dc value and a waveform
   ngspice starts a transient from the dc value of a source that has both, not from the waveform at time zero. The
   step, wake and bias_start benches set the dc value to the waveform's start before each transient.
