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
   seeds. Over 100 fixed seeds the two give 4.97 mV and 2.73 mV (``signoff sim signoff/babad.toml offset --corner
   typical --samples 100``, with and without ``--schematic``, 2026-12-25). Cause: the kit's mismatch library draws
   a length error of 2 nm sigma and a width error of 4 nm sigma once for each device instance, beside the
   threshold term that scales with area. The schematic draws each side of the input pair as one 16-finger device,
   so all 16 fingers share one length error; Magic extracts each finger as a device of its own, and each finger
   takes its own draw, which divides that term's variance by 16.

   ``make offset-trace`` (``sweeps/offset_trace.py``, outside CI) traced it device by device on the OTA schematic
   at typical, 2026-12-25: each multi-finger device made 2 nm longer alone, without mismatch, and the mismatch run
   over 100 seeds on the schematic and on the schematic split into one instance a finger.

   .. list-table::
      :header-rows: 1

      * - devices
        - fingers a side
        - offset for 2 nm longer, mV
        - length term as drawn, mV
        - split into fingers, mV
      * - input pair, XM1 and XM2
        - 16
        - 3.05
        - 4.31
        - 1.08
      * - first-stage load, XM7 and XM8
        - 24
        - 0.140
        - 0.198
        - 0.040
      * - first-stage cascode, XM3 and XM4
        - 48
        - 0.003
        - 0.004
        - 0.001
      * - second stage, its sink and sink cascode
        - 100, 42, 20
        - 0.002 at most
        - 0.003 at most
        - 0.001 at most
      * - tail and bias
        - 2 to 33
        - 0.000
        - 0.000
        - 0.000

   The pair's length error is 99.8 % of the variance the split removes (17.4 mV^2). Taking that out of the
   schematic's 4.97 mV leaves 2.70 mV; the split schematic gives 2.79 mV and the drawn core 2.73 mV, so the pair's
   shared length draw is the whole difference, within the sampling error of 100 seeds (about 0.2 mV). The width
   term was not traced on its own. The drawn core is the netlist that stands for silicon. Its 2.73 mV meets the
   stretch row, but the one-sided 95 % upper bound of that sigma, 3.09 mV (``offset_sigma_upper_mv``), lies above
   the 3 mV limit, so 100 seeds do not show the row met with 95 % confidence.

Open-loop gain at the hot corners
   The first cut gave 63.5 dB at typical but 57.2 dB at slow_hot_lowrc, 58.7 dB at slow_hot and 59.4 dB at
   fast_hot (``loop_dm``, OTA core extracted), against 60 dB. At ss and 125 C the NMOS stack (tail, pair, cascode)
   sits within 10 to 30 mV of saturation, and with the high output at 0.85 V and 1.08 V the second-stage PMOS drops
   into triode, which costs 2 to 3 dB at full scale. Each output also sees Rf to the virtual ground, which held the
   second stage near 27 dB even with ideal devices. The second-stage PMOS could not simply grow, because in
   power-down it leaks into the floating outputs, which was half of the power-down current.

   Eight attempts first resized the OTA alone (a0 at slow_hot / slow_hot_lowrc / fast_hot, in dB):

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

   None met every row. The repair that was kept combines three changes, each measured on its own first:

   * The feedback network is a ladder of 30 identical rppd units per side (300 Ohm, 8 um x 8.975 um), with Rin of
     10 units and Rf of 20 units. At 9 kOhm instead of 6 kOhm each output sees 167 uS through Rf instead of
     250 uS. The unit count lets taps for gains of four and one fall at 6 and 15 units.
   * Power-down current is moved to the second stage. The sink switches M15 and M16 are gone, because the short
     sink cascodes M13 and M14, whose gate is clamped in power-down, block the same path. The tail switch (M6, M25)
     and each DDA footer (MFA and MGA, MFB and MGB) are two short devices in series, which cuts the path through the
     cascodes from 252 to 125 nA and the path through the DDA pairs from 333 to 112 nA. The second stage then grows
     from 300/0.3 to 500/0.4, since at L = 0.4 um it leaks 1.31 nA/um against 1.68 nA/um at 0.3 um.
   * R10 is 33 um long instead of 29 um, which lifts the sink cascode gate and gives the low-side sink more room.

   The nulling resistors went from 1.6 to 2.2 um (319 Ohm at typical), which took the differential margin at
   fast_hot from 64.9 to 68.2 deg with the wider second stage. Rz gm2 is now 2.0 to 2.3 at typical, slow_hot,
   slow_hot_lowrc and fast_hot, and still tracks because both follow the rppd sheet and the constant-gm bias.

   Attempts on this route, each read with ``signoff sim`` on the schematics at full-scale output (a0 in dB; the
   last column has the OTA input raised to 0.72 V by a source common mode of 0.785 V in ``loop_dm``, as at gain
   four):

   ========= =============== ========= ========= =============== ===============
   attempt   slow_hot_lowrc  slow_hot  fast_hot  ff, 1.08 V,     slow_hot_lowrc,
                                                 125 C           input 0.72 V
   ========= =============== ========= ========= =============== ===============
   first cut 57.2            58.7      59.4      54.6            56.0
   1         58.8            60.4      61.5      56.1            57.5
   2         58.9            60.4      61.7      56.1            57.5
   3         60.6            61.8      61.3      56.7            59.4
   4         61.3            62.4      60.7      56.6            60.2
   5         60.8            62.1      61.9      57.2            59.6
   6         60.9            62.1      61.4      56.9            59.7
   7         61.5            62.7      61.9      57.8            60.4
   8, kept   61.1            62.3      62.1      57.6            59.9
   ========= =============== ========= ========= =============== ===============

   #. the ladder alone; the differential margin at fast_hot fell from 71.8 to 65.8 deg
   #. as 1, with the sink switches removed
   #. as 2, with the second stage at 450/0.3
   #. as 2, with the second stage at 600/0.3, which shrinks the load's room at fast_hot
   #. as 2, with the second stage at 500/0.4; margin 64.3 deg at fast_hot
   #. as 2, with the second stage at 470/0.3 and R10 at 37 um, which adds 32 uA at typical; this second stage
      without the stacked switches drew 2.41 uA in power-down
   #. stacked switches and the second stage at 540/0.4, which draws 1.91 uA in power-down
   #. stacked switches, the second stage at 500/0.4, Rz at 2.2 um, R10 at 33 um and the DDA tails at 43.7 um

   The kept design gives 1.80 uA in power-down at fast_hot (long holds, schematic), 1.40 mA at typical, a
   differential margin of 68.2 deg at fast_hot and 18.4 nV/rtHz at slow_hot on the schematics. The cascode gate at
   8/11 of vdd instead of 5/7 was tried on the kept design and changed no figure by more than 0.1 dB, so the
   divider stays. The ff, 1.08 V, 125 C crossing still misses (57.6 dB), because the high output leaves the second
   stage 28 mV above saturation and the pair is in triode there. With the OTA input at 0.72 V slow_hot_lowrc gives
   59.9 dB, so the gain-four row of the programmable gain starts 0.1 dB short.

Phase margin left for the gain gates
   The programmable gain will add the selected gate and two off gates to each OTA input. ``loop_dm`` at fast_hot
   with 50 fF more from each OTA input to ground gives 65.8 deg against 67.7 deg without it on the schematics of the
   kept design, and 64.2 deg against 66.0 deg with the OTA core extracted (``signoff sim`` at fast_hot of a copy of
   the bench with the two capacitors added, with and without ``--schematic``, 2026-12-25). The gates' 0.05 pF
   therefore cost 1.9 deg and leave 4.2 deg above the 60 deg limit on the drawn core, and 1.2 deg above the 63 deg
   that the programmable gain aims at. Before the second stage was widened the same capacitors took the extracted
   core from 66.6 to 64.7 deg.

Open-loop gain over the input common mode
   The gain repair left 60.1 dB at slow_hot_lowrc with the OTA input at 0.72 V, where gain four will put it, and
   57.6 dB at ff, 1.08 V, 125 C (bcs). Each candidate below was read on the schematics with ``loop_dm`` at full
   scale at slow_hot_lowrc, fast_hot and that crossing, each with the OTA input at 0.675, 0.70 and 0.72 V (source
   common mode 0.7125, 0.75 and 0.78 V), with ``loop_cm`` at fast_hot, the output common-mode error of the step
   bench's operating points at the five corners and at the crossing, the wake bench at slow_cold and the supply
   bench at fast_hot. The runs were ``signoff sim`` of those benches with ``--schematic`` on netlist copies under
   build/ (2026-12-25), which are not kept. Gains are in dB. The common-mode error is the worst of zero and full
   scale at the five corners, and zero and full scale at the crossing.

   ========= ============== ============== ============== ====== ======== ============ ======== ========
   attempt   slow_hot_lowrc fast_hot       crossing       cm     cm error cm error at  wake-up  power-
             0.675/0.70/    0.675/0.70/    0.675/0.70/    margin five     the          slow_    down
             0.72 V         0.72 V         0.72 V         deg    corners  crossing mV  cold ns  uA
   ========= ============== ============== ============== ====== ======== ============ ======== ========
   before    62.0/61.1/60.1 62.2/62.1/61.9 58.6/57.6/56.4 64.4   7.8      -7.0/14.1    67.3     1.80
   1         62.9/62.0/61.1 61.7/61.5/61.3 58.5/57.5/56.5 65.0   10.1     -3.1/19.4    67.5     2.35
   2         62.7/62.0/61.2 61.7/61.5/61.4 58.6/57.7/56.9 65.0   12.5     -1.4/21.8    65.7     2.35
   3a        62.0/60.7/59.3 63.3/63.1/62.9 57.6/55.8/54.0 77.1   28.0     18.0/48.2    185      1.81
   3b        62.3/60.8/59.2 64.1/63.8/63.6 57.3/55.2/53.1 78.7   34.4     26.2/59.6    406      1.81
   3c        61.2/59.1/56.9 64.4/64.1/63.9 53.4/50.2/47.3 77.3   55.3     51.1/94.0    529      1.81
   4a        62.6/62.1/61.5 61.8/61.7/61.6 59.3/58.6/57.9 64.3   33.9     -30.1/-15.4  66.9     1.80
   4b        61.9/60.9/59.9 62.3/62.1/62.0 58.1/56.8/55.5 64.8   11.8     2.9/26.5     67.5     1.79
   4c        62.2/61.3/60.4 62.2/62.0/61.9 58.5/57.4/56.3 65.0   10.8     -3.7/17.4    67.3     1.79
   5         57.0/53.5/50.4 59.9/59.8/59.6 55.1/53.5/51.8 64.5   72.9     -2.5/39.3    66.7     1.80
   6a        62.1/61.2/60.3 61.5/61.3/61.2 58.3/57.3/56.2 64.6   9.2      -4.3/17.8    68.7     1.65
   6b, kept  62.5/61.7/60.8 61.5/61.4/61.2 58.5/57.5/56.5 64.8   8.1      -5.7/16.1    70.3     1.72
   6c        62.6/61.8/60.9 61.6/61.4/61.3 58.4/57.5/56.4 64.9   9.8      -3.5/18.9    not run  1.88
   6d        62.7/61.9/61.0 61.6/61.5/61.3 58.5/57.5/56.4 64.9   9.9      -3.3/19.1    not run  2.03
   ========= ============== ============== ============== ====== ======== ============ ======== ========

   #. The second stage at 700 um instead of 500 um. It gains 1 dB at the slow hot corners and loses 0.6 dB at
      fast_hot, where its lower VSG takes room from the load, and leaves the crossing as it was. Without a switch
      its off-current takes the power-down current to 2.35 uA.
   #. As 1, with the cascode gate at 3/4 of vdd instead of 5/7. The pair at the crossing leaves triode (from -6 to
      +24 mV above saturation at full scale) and the gain moves by 0.2 dB, so the pair's room is not what limits
      there.
   #. A split load: a fixed part of the first-stage load at L = 2 or 3 um, whose gate is a PMOS diode fed by a
      replica of the pair and tail at 1/16.5 scale on the OTA inputs (so no current enters the tail node), and a
      short part under CMFB control. The fixed share is 0.5 at L = 2 um (3a), 0.6 at 3 um (3b) and 0.7 at 3 um
      (3c). The first stage gains up to 2 dB at fast_hot and the common-mode margin rises to 77 to 79 deg. But the
      CMFB keeps only the short part's transconductance, so the replica's ratio error and the full-scale shift
      reach the outputs several times larger, 28 to 55 mV of common-mode error, which takes the high output's room
      and the gain with it. The fixed part's gate (up to 2.6 pF) is lifted by the replica's 14 uA at slow_cold, so
      the wake-up takes 185 to 529 ns. The second stable state of the review's sixth finding did not appear, but
      the route was left for the error and the wake-up.
   #. The DDA tail cascodes three and five times wider, since at ff and 125 C they sit 53 to 124 mV inside triode
      at full scale, where tail B carried 1.7 % less than tail A. With the tails left at 43.7 um (4a, three times
      wider) the output common mode moved 25 mV low and the gain rose. Once the tails were retrimmed to 42.0 um (4b
      three times, 4c five times wider) the zero-to-full-scale spread was back (15 to 24 mV at the crossing), so
      the spread does not come from the DDA, and in 4a only the lower output common mode helped.
   #. The OTA tail mirror and the DDA tails at L = 1 um, to follow the input common mode less. The mirror ratio to
      the bias cell's L = 0.5 um reference breaks over corners, and the common-mode error reached 73 mV.
   #. The second stage at 700 um behind a short PMOS source switch on each side (MS11 and MS12, gate pd), which is
      off in power-down and stacked on M11 there, so that the two together leak less than M11 alone. The switches
      were 200 um (6a), 400 um (6b), 600 um (6c) and 1000 um (6d); 900 um of second stage behind 600 um switches
      gave 2.17 uA and 60.6 dB at fast_hot and 0.72 V. 6b, with the DDA tails retrimmed from 43.7 to 43.8 um, is
      kept. Its switch drops 1.8 to 4.5 mV at full current, the worst gain at 0.72 V rises from 60.1 to 60.8 dB,
      and the power-down current falls from 1.80 to 1.72 uA.

   The crossing is not mended. What limits it is the full-scale shift of the output common mode, from -5.7 mV at
   zero input to +16.1 mV at full scale on the kept design. At the high output M11 is near triode, so its gate
   must fall further, the first-stage common mode falls with it, and the loads, with 51 to 57 uS of conductance at
   ff and 125 C, pass more current. The CMFB answers with a higher output common mode, which takes the same room
   from M11 (33 mV above saturation). Every change that lowers the loads' conductance either loads vcmfb (the load
   at L = 2 um took the common-mode margin to 32.9 deg) or takes authority from the CMFB (attempt 3). The line
   stays in ``signoff/pending`` with the kept design's 57.5 dB.

   The output common mode also follows the source common mode, by about 0.29 mV per mV at slow_hot_lowrc. At zero
   input it is -18.5, -7.3 and +0.9 mV at source common modes of 0.7125, 0.75 and 0.78 V before the repair, and
   within 2 mV of that on the kept design. The OTA tail's current moves with its drain, which follows the OTA
   input, while the DDA tails' drains follow vocm alone. At gain one that uses most of the 10 mV of the project's
   common-mode rows, which the programmable gain must meet.

   A smaller Miller capacitor (2.8 pF instead of 3.0 pF, which makes up for the wider M11's gate-drain
   capacitance) gave 2.0 dB more third-harmonic rejection at 5 MHz and slow_cold (68.9 against 66.9 dB), but
   took the differential margin at fast_hot from 67.8 to 65.6 deg on the schematics. Cc stays at 3.0 pF, because
   the gain gates will cost about 1.9 deg more.

Open-loop gain, stage by stage
   The tables below are from ``make analysis`` (``signoff sim sweeps/analysis.toml stages --corner CORNER
   --schematic --at source_cm=0.7125,0.75,0.78``, 2026-12-25) on the schematics of the kept design. The loop stays
   closed and is excited by a current at the feedback nodes, as in ``loop_dm``, so the totals equal that bench's
   a0 to 0.01 dB. Full scale is +0.25 V at the pins, with the high output near 0.85 V on the plus side.
   Conductances are per side in uS. The rest at the output is gm11 over the second-stage gain less the two device
   terms, which is the feedback network (Rf to the virtual ground) and the CMFB sense dividers. The first two
   tables have the OTA input at 0.70 V.

   ======================= ======== ========= ======== ======= ======= ====== ======= ======= =======
   case                    first dB second dB total dB load uS pair uS M11 uS sink uS rest uS gm11 mS
   ======================= ======== ========= ======== ======= ======= ====== ======= ======= =======
   typical, zero           39.7     28.6      68.3     20.4    12.9    59     30      184     7.38
   typical, full           39.7     28.0      67.7     19.8    13.0    110    22      158     7.31
   slow_cold, zero         42.3     28.2      70.6     12.7    7.8     55     18      169     6.25
   slow_cold, full         42.3     27.2      69.6     12.4    7.8     131    13      122     6.13
   slow_hot, zero          37.1     27.8      64.9     21.1    18.7    65     35      168     6.56
   slow_hot, full          37.0     25.9      62.9     20.1    19.2    195    26      109     6.49
   slow_hot_lowrc, zero    37.0     27.2      64.2     24.7    21.5    81     42      206     7.53
   slow_hot_lowrc, full    36.8     25.0      61.7     23.4    22.4    264    30      126     7.44
   fast_hot, zero          33.4     28.9      62.3     61.7    19.3    65     44      201     8.64
   fast_hot, full          33.3     28.1      61.4     56.6    19.5    106    33      200     8.59
   ff, 1.08 V, 125 C, zero 32.6     27.9      60.5     56.8    25.8    90     43      202     8.34
   ff, 1.08 V, 125 C, full 32.5     25.1      57.5     51.1    27.1    319    32      110     8.24
   ======================= ======== ========= ======== ======= ======= ====== ======= ======= =======

   The devices of the plus side at full scale (vds less the model's vdss, and gds):

   ================= ============== ============== ============== ============== ==============
   corner            M1 pair        M3 cascode     M7 load        M11 second     M17 sink
   ================= ============== ============== ============== ============== ==============
   typical           131 mV, 329 uS 142 mV, 172 uS 232 mV, 20 uS  221 mV, 110 uS 39 mV, 461 uS
   slow_cold         98 mV, 220 uS  130 mV, 131 uS 344 mV, 12 uS  132 mV, 131 uS 24 mV, 366 uS
   slow_hot          31 mV, 407 uS  61 mV, 175 uS  179 mV, 20 uS  54 mV, 195 uS  38 mV, 460 uS
   slow_hot_lowrc    23 mV, 478 uS  56 mV, 198 uS  181 mV, 23 uS  43 mV, 264 uS  33 mV, 539 uS
   fast_hot          146 mV, 455 uS 155 mV, 205 uS 73 mV, 57 uS   292 mV, 106 uS 58 mV, 534 uS
   ff, 1.08 V, 125 C -6 mV, 616 uS  67 mV, 214 uS  80 mV, 51 uS   33 mV, 319 uS  52 mV, 531 uS
   ================= ============== ============== ============== ============== ==============

   The room of the first stage at full scale, on the plus side, at the three input levels. The pair and cascode
   room is the drain-source voltage of M1 and M3 together less both saturation voltages, the load room is VSG11
   less the saturation voltage of the load M7, and the switch column is the drop across MS11.

   ================= ======= ================ ======== ============ ========= ========== ==========
   corner            input V pair, cascode mV VSG11 mV load room mV switch mV a0 zero dB a0 full dB
   ================= ======= ================ ======== ============ ========= ========== ==========
   typical           0.675   297              421      231          2.2       68.5       67.9
   typical           0.70    274              421      230          2.2       68.3       67.7
   typical           0.72    255              420      229          2.2       68.2       67.5
   slow_cold         0.675   253              481      343          1.8       70.8       69.9
   slow_cold         0.70    228              481      342          1.8       70.6       69.6
   slow_cold         0.72    208              481      341          1.8       70.4       69.3
   slow_hot          0.675   116              414      176          3.7       65.2       63.5
   slow_hot          0.70    92               414      175          3.7       64.9       62.9
   slow_hot          0.72    74               414      174          3.7       64.5       62.2
   slow_hot_lowrc    0.675   103              429      178          4.5       64.6       62.5
   slow_hot_lowrc    0.70    79               429      176          4.5       64.2       61.7
   slow_hot_lowrc    0.72    59               429      175          4.4       63.7       60.8
   fast_hot          0.675   324              335      72           2.8       62.6       61.5
   fast_hot          0.70    300              335      70           2.8       62.3       61.4
   fast_hot          0.72    282              335      69           2.8       62.1       61.2
   ff, 1.08 V, 125 C 0.675   85               337      78           3.3       61.0       58.5
   ff, 1.08 V, 125 C 0.70    62               338      77           3.3       60.5       57.5
   ff, 1.08 V, 125 C 0.72    43               338      76           3.3       60.1       56.5
   ================= ======= ================ ======== ============ ========= ========== ==========

   What limits each stage now:

   * Second stage at 1.08 V and 125 C: the high output leaves M11 33 to 54 mV above its saturation voltage, and its
     conductance rises three times from zero to full scale. It is still the largest single loss at slow_hot_lowrc
     and at the ff, 1.08 V, 125 C crossing.
   * First stage at ss and 125 C: the pair and its cascode, 59 to 116 mV together and less at the higher input, so
     the pair side (19 to 22 uS) equals the load.
   * First stage at ff: the load. At fast_hot M7 keeps 70 mV and takes 57 to 62 uS against 19 uS of the pair side,
     because the wider second stage runs at a lower VSG, which is the load's room.

Power-down current, branch by branch
   From ``make analysis`` (``signoff sim sweeps/analysis.toml power_down --corner fast_hot --schematic``,
   2026-12-25) on the same schematics. The macro is active for 1 us and then held in power-down for 10 us with pd
   at vdd (1.32 V) and for 10 us with pd at 1.08 V. Each device that meets vdd is read at the end of both holds.
   The stacked switches' middle nodes take several microseconds to settle, so a 1.5 us hold read the cascode path
   at a quarter of its final value. The two holds differ by at most 10 nA in any branch (the keeper M2 of the pd
   level restorer). The total from vdd is 1.724 uA, and 35 nA enters at each input pin.

   ======================================== ============ =============================================
   branch                                   current nA   set by
   ======================================== ============ =============================================
   second stage MS11 + MS12, into the       1208         the source switches stacked on M11 and M12
   outputs                                               (400/0.13 on 700/0.4); source_p settles 15 mV
                                                         below vdd. The outputs float and pass it on
                                                         through Rf and Rin to the input pins and the
                                                         sinks
   vcmfb pull-up MPU into the DDA pairs     112          the stacked DDA footers (36/0.13 twice), whose
                                                         middle node rises to 52 mV
   first-stage pull-ups M9 + M10            125          the cascodes M3 and M4 (240/1), with the
                                                         stacked tail switch lifting their source to
                                                         0.20 V
   bias K = 8 mirror M25                    38           M25 itself (64.5/0.5)
   bias pdb inverter M8                     27           M8 itself (2/0.13)
   bias M15, M18                            16 + 9       M15 and M18 themselves
   OTA divider switch M19, sink bias M20    15 + 15      the switches themselves
   CMFB divider switches, three             28           the switches themselves (1/0.13)
   bias M2, M4, M6, M23, CMFB MDREF         29           each device itself
   ======================================== ============ =============================================

   The second stage is still seven tenths of the current. Its 1400 um pass 0.86 nA/um behind the switches,
   against 1.31 nA/um for the 500 um without them, so the stack cuts the off-current per um by a third. The
   0.18 uA left to the 1.9 uA goal is for the three select level restorers of the programmable gain (about
   0.1 uA).

Crossings on the drawn core (open)
   The benches of ``make crossings`` were run on the kept design with the drawn OTA core extracted (the other
   blocks schematic), every bench but the mismatch run at the four crossings of ``sweeps/crossings.toml``, as 36
   single ``signoff sim sweeps/crossings.toml BENCH --corner CROSSING`` runs four at a time (2026-12-25). Every row
   holds at ss, 1.08 V, -40 C with bcs passives, and at ff, 1.32 V with wcs passives at 125 C and at -40 C; the
   lowest open-loop gain of those three is 62.8 dB and the lowest common-mode margin 62.3 deg, both at the corners
   named in the datasheet. At ff, 1.08 V, 125 C with bcs passives two rows still miss: the open-loop gain is
   57.6 dB (54.6 dB before the gain repair) and the output common-mode error 14.1 mV (13.0 mV before) against the
   project's 10 mV. The gain loss is the one that the stage table above explains: the high output leaves the
   second stage 28 mV above saturation and the pair is in triode. The common-mode loop gain there is 46.6 dB, the
   lowest of the four crossings, and the cause of the error was not traced further. Both stay listed in
   ``signoff/pending``. The supply current, which the specification holds at typical alone, reads 1.87 mA at ff,
   1.32 V, 125 C with wcs passives and 2.17 mA at ff, 1.08 V, 125 C, and is recorded, not judged, there.

Common-mode path through the feedback network
   The output common mode returns to the OTA inputs through Rf as well as through the CMFB. With the finite output
   impedance of the tail, that path is positive feedback with a loop gain near 25 at typical. With the loop opened
   at the DDA sense inputs, as first planned, the remaining loop is unstable and the measured loop gain is positive
   at low frequency (-4.6 at typical), so no phase margin can be read there. The common-mode loop is now opened at
   the OTA outputs, where both paths start.

Feedback network
----------------

The figures below are from ``signoff sim`` with the OTA core extracted and the other cells as schematics, on a
configuration under ``build/`` that points at copies of the feedback network's netlist (2026-12-26), unless an entry
names another run.

Gate capacitance against noise
   The three pass devices of each side add their capacitance to the OTA input, and the selected one adds its channel
   noise in series with it. Transmission gates of a 40 um PMOS and a 5 um NMOS at every tap, on the 8 um ladder
   units, took ``loop_dm`` at fast_hot from 66.0 to 59.4 deg. The NMOS has 0.38 V of gate drive at ss and 1.08 V
   and only adds capacitance there, so the pass devices are PMOS alone. A 40 um PMOS at gain two still gave
   19.49 nV/rtHz at slow_hot against the 19 nV/rtHz aim, because its channel noise at zero drain voltage is that of a
   resistor about twice its 230 Ohm on-resistance (a plain 230 Ohm resistor in its place gave 18.93 nV/rtHz and a
   440 Ohm one 19.46 nV/rtHz).

   Attempts, gain two, phase margin at fast_hot and noise at slow_hot:

   ===================================================== ========== ========== ============
   ladder and pass devices                                margin     noise      a0, fast_hot
                                                          deg        nV/rtHz    dB
   ===================================================== ========== ========== ============
   8 um units, no pass devices (the design before)        66.0       18.37      61.4
   8 um units, 40 um PMOS and 5 um NMOS at every tap      59.4
   5 um units, 40 um PMOS at every tap                    63.6       19.50      61.5
   4 um units, 40 um PMOS at gain two, 10 um elsewhere    66.5       19.49      61.5
   4 um units, 80 um PMOS at gain two, 10 um elsewhere    64.2       18.92      61.4
   T = 8.1 kOhm, 4 um units, 40 um PMOS at gain two       67.8       18.90      60.9
   T = 7.5 kOhm, 4 um units, 40 um PMOS at gain two       68.6       18.50      60.5
   kept: 5 um units, 100 um PMOS at gain two, 10 um       68.1       18.82      61.4
   elsewhere, 80 fF across each Rf
   ===================================================== ========== ========== ============

   A lower T buys both margin and noise, but at 7.5 kOhm it costs 1 dB of open-loop gain at fast_hot, which the
   0.72 V input row cannot spare (60.8 dB before at slow_hot_lowrc). T stays at 9 kOhm. The narrower units cut the
   ladder's own rppd capacitance, which cost 6 deg before, by about 2.3 times (66.0 to 69.8 deg with no pass
   devices). The lead capacitor across each Rf, from the OTA input to the opposite output, offsets the capacitance
   on the feedback node (80 fF gave 3.3 deg more than none at gain two, and 40 fF 1.8 deg), and its pole with Rf
   lies above 300 MHz. The kept row is from the real feedback network in ``signoff/babad.toml`` (``signoff sim`` of
   ``loop_dm`` and ``noise``, 2026-12-26).

Gain one's margin
   With no help, gain one crossed at 89 MHz with 52.7 deg at fast_hot (80 um pass device at gain two, 10 um at gain
   one). The lead capacitor alone gave 57.0 deg at 40 fF. An ideal 9 kOhm and 1 pF in series on each side, joined
   by a switch across the OTA inputs, gave 64.4 deg; with the kit's rppd, cmim and a 4 um NMOS switch 62.8 deg, and
   61.5 deg at slow_hot_lowrc. With the lead capacitor at 80 fF the same branch gives 66.0 deg at fast_hot, 64.7 deg
   at slow_hot_lowrc and 66.9 deg at slow_cold. 4.5 kOhm with 2 pF gave more margin at fast_hot (67.6 deg) but
   less at slow_cold (67.1 against 71.8 deg for 9 kOhm with 2 pF), and twice the capacitor area.

Floating node of gain one's branch
   The first gain-one branch was a 9 kOhm resistor and a 1 pF capacitor on each side, the two capacitors joined by an
   NMOS switch across the OTA inputs. Off gain one the node between each capacitor and the switch had no dc path, so
   its level was set by leakage (0.38 to 0.66 V depending on how the operating point was reached, so the gain-one
   run of the model bench differed by 29 % at slow_cold until both started from the same node voltages), and a
   release kicked it to -0.16 V. The branch now holds each side at vss through an NMOS off gain one and joins it to
   the OTA input through a PMOS at gain one, so every node has a dc path in every state.

Gain one's doublet tail
   The capacitor's zero sat at 18 MHz, a fifth of gain one's crossover, and with a loop gain of about three there the
   doublet left an 8 to 16 % overshoot that decayed with a time constant of 7 to 14 ns. The step at gain one settled
   in 87.9 ns at slow_cold with half of full scale (``signoff sim`` of a copy of the step bench at gain one), and in
   75.3 ns with full scale in the gains bench, against the 80 ns row and the 40 ns target. A resistor alone of
   6 kOhm a side lowers the feedback factor from 1/2 to 0.36 at every frequency, so no doublet is left. It gives
   70.6 deg at fast_hot, 69.3 deg at slow_hot_lowrc and 76.7 deg at slow_cold at gain one, and 25.0 ns of settling
   at slow_cold with half of full scale (4.5 kOhm gave 72.6 deg at fast_hot and 26.6 ns). Its cost is the loop gain at
   low frequency, which falls to that of gain two, so the gain error and the input-referred noise and offset of gain
   one rise towards those of gain two.

Transient fallback at gain one (open)
   At typical every operating point of gain one is reached only through ngspice's transient fallback, after gmin and
   source stepping fail; gain two and gain four converge at every corner, and gain one at the four other corners.
   It happens in the ``gains`` bench and in a copy of ``loop_dm`` at gain one alike. More iterations (itl1 = 500) and
   50 gmin steps did not help, and with the gain-one branch left out two of four points still fell back. The
   circuit has no floating node at gain one, and the figures at typical lie between those of the neighbouring
   corners, but the cause is not found.

Select restorers' leakage
   The first select restorers copied the pd restorer of the bias generator, and at ff, 1.32 V and 125 C each leaked
   about 50 nA, which took the power-down current from 1.72 to 1.91 uA (``supply`` at fast_hot). A short NMOS leaks
   least in this kit, so the inverters keep L = 0.13 um on their NMOS with smaller widths and put their PMOS at
   0.26 um. Each restorer now leaks about 12 nA and the power-down current is 1.79 uA. Lengthening the NMOS to
   0.3 um raised one restorer's leakage from 49 to 119 nA.

Gap before each tap
   The first ladder generator left out the wire from the unit before each tap to the tap, so each ladder was four
   pieces. ``model/predict.py``'s string reader stopped at the open node; the generator now always joins a unit to
   the next.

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

Output common mode with the wider second stage
   With the resized OTA the output common mode at zero input sat 9.1 mV below vocm at slow_hot and 8.6 mV at
   slow_hot_lowrc, and 6 mV above it at full scale, on the schematics. The wider second stage runs at a lower VSG,
   so the first-stage outputs sit higher and the loads, with less room, carry less current at a given vcmfb, which
   the DDA must make up off balance. The error moves by about 17 mV per um of DDA tail width (41.5 um gave +31 mV
   and 46 um gave -45 mV at zero input), so the tails were trimmed from 43.8 to 43.7 um, which centres the zero and
   full-scale errors (7.8 mV at most on the schematics). That sensitivity means the output common mode follows the
   match of the DDA tails to the OTA tail to about 1 mV per 0.1 %.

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

Notch at the sink diode's cut block (M2.b)
   A two by two cut block centred on the 0.4 um Metal2 strap of the sink diode left a 0.16 um notch beside the
   strap. The block was moved so that its edge meets the strap's edge.

Currents, cuts and matching of the drawn core
   The core measures 203.2 x 91.2 um (18532 um2), and its extraction in ``signoff run signoff/babad_ota.toml`` holds
   1482 fF of wiring. The second stage takes two well rows, 70 fingers of M11 or M12 in each, and the source switches
   MS11 and MS12 sit in a third row above, each over its own output device. Supply and ground run on Metal5. vdd has
   a rail over each of the two lower well ties and a sheet from the upper tie over the switch row, joined by three
   spines, with TopMetal1 over the sheet and the vdd port on it at the axis. vss has one rail over the sink row's
   ties and a tail rail below the pair. Each rail reaches its tie through a stack of two by two cuts at every level,
   and each switch reaches the sheet through cut arrays over the whole of its source band.

   The currents below are the fast_hot operating point at full-scale input, the larger side, from ``signoff sim
   sweeps/analysis.toml stages --corner fast_hot --schematic`` (M11 0.699 mA, which MS11 carries too, M7 0.282 mA, M5
   0.563 mA, M17 0.676 mA). Each strap is given the whole current of the branches that it can feed, which bounds its
   share. The kit's DC current density is 1 mA/um on Metal1, 2 mA/um on Metal2 to Metal5, 15 mA/um on TopMetal1, 0.4
   mA a cut on Via1 to Via4 and 1.4 mA a cut on TopVia1.

   =================================== ========= ======= ======== ======= =======
   strap                               layer     width   current  density limit
                                                 um      mA       mA/um   mA/um
   =================================== ========= ======= ======== ======= =======
   vdd sheet over the switch row       TopMetal1 7.1     1.40     0.20    15
   vdd sheet over the switch row       Metal5    6.72    1.40     0.21    2
   vdd rail over a lower tie (two)     Metal5    1.6     0.58     0.36    2
   vdd spine (three)                   Metal5    1.6     0.58     0.36    2
   vdd jumper between the well ties    Metal1    0.8     0.30     0.38    1
   well tie rail                       Metal1    1.0     0.30     0.30    1
   switch band, vdd or source_p        Metal2    2.07    0.70     0.34    2
   output row band, vop or source_p    Metal2    2.07    0.70     0.34    2
   source riser (eleven a side)        Metal3    1.2     0.70     0.58    2
   output riser, vop or von (two)      Metal3    0.8     0.70     0.87    2
   vss rail                            Metal5    1.6     0.96     0.60    2
   tail rail and its two spines        Metal5    1.0     0.56     0.56    2
   vss jumper between the pair ties    Metal1    0.8     0.28     0.35    1
   sink riser, sink_p or sink_n (two)  Metal3    0.8     0.68     0.85    2
   tail riser (one a side)             Metal3    0.8     0.56     0.70    2
   first-stage lane, pair riser        Metal3    0.8     0.28     0.35    2
   source stripe of M5, M17, M11 or    Metal1    0.26    0.034    0.13    1
   MS11
   =================================== ========= ======= ======== ======= =======

   Both switches draw the second-stage current from the sheet, which is given the current of both sides. The lower
   rails, the spines, the jumpers and the tie rails carry only the loads (0.563 mA, half of it in each row) and the
   sink bias (about 0.02 mA), and a vss rail segment carries one side's sink and half the tail.

   Every change of layer in a current path and in the Miller branch has two by two cuts or more, counted from the
   script and from the cut clusters of the GDS. The largest current through one block of four is 0.70 mA on the
   output risers, against 1.6 mA. The device generators contact each source and drain stripe with one column of
   Via1 cuts (two to five cuts), which carries at most 0.034 mA.

   ============================================ ==================================================================
   path                                         cuts
   ============================================ ==================================================================
   vdd, Metal1 to Metal5                        6 stacks on each of the three well ties, two by two at each of Via1
                                                to Via4
   vdd into MS11 or MS12                        96 TopVia1 cuts, 425 at each of Via4, Via3 and Via2 over the source
                                                band, 205 Via1 cuts on the 41 source stripes
   source_p, source_n                           11 risers a side with 15 Via2 cuts (3 by 5) at the switch and at
                                                each output row, 200 Via1 cuts on the switch's 40 drain stripes and
                                                180 on the 36 source stripes of each output row
   vss, Metal1 to Metal5                        30 stacks on the vss rail, 6 on the cascode and pair ties, 8 on the
                                                tail rail, two by two at each level
   vop, von to the Miller plate                 4 columns of 10 Via2 cuts (2 by 5) on the output rows, 2 blocks at
                                                Via2 on the sink cascode, 2 at Via3 and 2 at Via4 a side
   sink_p, sink_n                               4 blocks at Via2 a side
   first_p, first_n                             6 blocks at Via2 a side (two load rows, four cascode rows)
   pair_p, pair_n                               5 blocks at Via2 a side
   tail, tail_stack                             2 blocks at Via2, 1 at Via3 a side
   zero_p, zero_n (Rz to the Miller plate)      13 Via1 cuts at each resistor head, one block at each of Via2 to
                                                Via4, 2 x 2 TopVia1 cuts of 0.42 um into the plate
   sink-cascode bias and divider                one block at each of their eight changes of layer
   gates (no dc current)                        35 single Via2 cuts and 4 single Via3 cuts
   ============================================ ==================================================================

   Only capacitance is extracted, so the resistance of the switch path was estimated by hand from the kit's
   typical sheet and cut resistances (0.088 Ohm/sq on Metal2 to Metal5, 0.018 Ohm/sq on TopMetal1, 9 Ohm a cut on
   Via1 to Via4 and 2.2 Ohm on TopVia1). From the sheet over a switch to the sources of the lower output row the
   drawn wiring adds about 0.36 Ohm, or 0.25 mV at 0.70 mA against the switch's own 3 mV. Of that, 0.09 mV lies
   between the sheet and the switch's source stripes and 0.16 mV on source_p, mostly in the risers and their taps.
   The generators' contacts and Metal1 stripes add about 0.08 mV more. A feed on the axis adds about 0.1 mV on
   the two sheets to either switch, where Metal5 alone would give 0.6 mV.

   The two halves are mirrored about the axis and the input pair is drawn as ABBA BAAB ABBA BAAB with two dummies
   at each end. pd rises to the switch gates on both sides of the axis, so that first_p and first_n cross it
   alike. ``tools/pair_capacitance.py`` sums the extracted capacitance and the drain and source area on each net
   of a pair, and ``make matching`` fails where a pair differs by more than 2 %. On the extracted netlist of
   ``signoff run signoff/babad_ota.toml`` (capacitance only):

   ================== ============ ============ ======== ================ =======
   pair               wiring fF    wiring fF    differs  diffusion um2    differs
   ================== ============ ============ ======== ================ =======
   first_p, first_n   211.30       211.71       0.20 %   69.08 each       0
   zero_p, zero_n     11.46        11.55        0.82 %   none             0
   vop, von           175.39       175.98       0.34 %   152.00 each      0
   source_p, source_n 201.08       201.07       0.004 %  212.00 each      0
   pair_p, pair_n     65.02        65.23        0.31 %   66.80 each       0
   vip, vin           12.82        12.81        0.09 %   none             0
   ================== ============ ============ ======== ================ =======

   first_p and first_n carry 38 fF more than on the core with the 500 um second stage, and 24 fF of each now couples
   to source_p or source_n, whose stripes and band lie beside and over the gates of M11 or M12. The same run gives
   55.1 MHz of closed-loop bandwidth at slow_cold on the extracted core and catches the broken input-pair strap by
   LVS. The missing nulling resistor, patched into a scratch copy and run with ``signoff sim signoff/babad.toml
   loop_dm --corner fast_hot`` on its extracted core, takes the differential margin from 66.0 to 50.8 deg.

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

Prediction with a fixed feedback network
   ``model/predict.py`` held Rin and Rf as constants of 2 and 4 kOhm, so after the gain repair it predicted the
   open-loop gain and the feedback pole of a network that no longer exists: 62.0 dB and 683 MHz, and a phase margin
   of 87.3 deg against 72.4 deg on the schematic (``make predict`` in ``.ci/run``, 2026-12-25). It now reads both
   from the feedback ladder's netlist (3002 and 6004 Ohm), which gives 64.0 dB against 67.3 dB and a feedback pole
   of 455 MHz. The phase margin was still predicted at 84.9 deg, 17.2 % high against the project's 15 % goal,
   which the next entry traces.

Phase margin of the stage equations
   ``loop_dm`` was run at typical on the schematics with one change at a time in copies of the OTA and ladder
   netlists under ``build/`` (``signoff sim`` on a configuration there that points at the copies). Without a change
   the full-scale case gives 72.43 deg at a crossover of 50.4 MHz.

   ============================================================ ========== ==========
   change on both sides                                          margin     shift
                                                                 deg        deg
   ============================================================ ========== ==========
   0.64 pF more on pair_p (the cascode source, about 0.74 pF)    69.82      -2.61
   0.32 pF less on pair_p                                        73.77      +1.34
   1.15 pF more on first_p (M11's gate and the drains there)     68.64      -3.79
   0.1 pF more on vxp                                            69.07      -3.36
   70 fF less on vxp (half its wire and OTA input)               74.90      +2.47
   ladder units as plain 300.2 Ohm resistors                     78.42      +5.99
   0.1 pF more on zero_p                                         72.58      +0.15
   80 fF more on sink_p (doubled)                                72.41      -0.02
   0.1 pF more on vop                                            72.06      -0.37
   ============================================================ ========== ==========

   No single pole holds the missing 12.5 deg. The pole at the cascode source, M3's gm and body term (3.8 mS)
   against that node, lies near 950 MHz and costs about 3 deg. The larger share is on the feedback node. The rppd
   capacitance spread along the ladder costs 6 deg, where the equations held an estimated 0.15 pF, and the OTA input
   puts 121 fF on each feedback node (from ``loop_dm``'s input current) against 25 fF in the equations. The gm/ID
   tables' Cgg leaves out the gate overlap, which PSP reports apart, and the pair's 34 fF of gate-drain overlap is
   multiplied by the inverted gain of the cascode source.

   The tables now carry the source capacitance, both gate overlaps and gmb/gm, and ``model/predict.py`` adds three
   stage equations read from the netlists: the cascode-source pole (with the junctions from the netlist's areas),
   the OTA input capacitance with its overlap and Miller share, and the feedback factor of the ladder with each
   rppd unit's area and perimeter capacitance from the kit's model and the ladder's wire capacitor. ``make
   predict`` now gives 74.1 deg against 72.4 deg (+2.3 %). Of the 10.8 deg it takes off, the cascode pole accounts
   for 4.1 deg, the input capacitance for 5.4 deg and the ladder's own capacitance for 1.3 deg beyond the estimate
   it replaces. The gain-bandwidth moves with the cascode pole from 182.0 to 177.6 MHz (+6.6 % against 166.7 MHz).
   The tail and sink currents now come from the beta multiplier solved on the tables, 1.999 uA/um on vbn against
   the 2.0 uA/um constant they replace, which moves the slew rate and the supply current by less than 0.1 %. The
   tables' overlap is that of one 10 um finger (0.62 fF/um), while the OTA's 5 um fingers give 0.43 fF/um, so the
   equations put 163 fF on each input and 0.82 pF on the cascode source and err towards a lower margin.

Model slope short of the transistors' at slow_hot
   With the 700 um second stage the model bench stopped at slow_hot in the CI run of 2026-12-25 ("the figure does
   not move with the parameter"). The transistors' step rose at 91.6 V/us there, while the model's slope stopped
   at 89.0 V/us however high its slew rate was set, because at slow_hot the step is limited by the loop's bandwidth
   and not by slewing, and the model's small-signal step is about 3 % slower. The fit of the slew rate now accepts
   the point where the model's slope stops rising short of the transistors', and fails as before where the slope
   never moves at all. At slow_hot the model then takes 106.9 V/us and settles in 23.5 ns against the
   transistors' 23.4 ns (``signoff sim signoff/babad.toml model --corner slow_hot``, OTA core extracted).

Model wake-up of a single lag
   The model's enable was one first-order lag whose time constant was tuned to the 0.1 % point of the wake-up.
   With the programmable ladder it reached the 50 % point 13.2 ns after the release against the transistors'
   33.5 ns (wake runs of the model bench at typical). The transistors' output moves by about 1 % in the first
   17 ns and then rises from 5 % to 98 % within 25 ns. The enable is now a delay of six equal first-order states
   and one lag, fitted to both points. Runs of the model's wake deck at typical settled the form. With the enable
   only scaling the first stage and the output conductance, the outputs jumped to vocm (a third of the way up) as
   soon as the enable passed about 0.1 %, and near a 50 % point of 33.5 ns the time from 50 % to 0.1 % stayed at
   26 ns or more with four and with eight states, against the transistors' 21.2 ns. The first stage now follows
   the output while the enable is partly on, so the output leaves its floating value at the enabled slew rate.
   With that, four states still gave at least 22.8 ns from 50 % to 0.1 %, while six states reach 21.2 ns with a lag
   of about 13 ns (and eight with about 16 ns). At a fixed 50 % point the time from 50 % to 0.1 % first falls and
   then rises with the lag, so the fit starts from a lag of 0.38 times the 50 % point, on the rising side.

Transistor op at gain one
   The model bench's first runs at gain one gave a bandwidth error of 29.4 % at slow_cold (54.1 MHz for the model
   against 76.7 MHz) and 6.1 % at typical. Neither the input capacitance nor the feedback factor was the cause. The
   transistors' op at gain one failed gmin and source stepping and was reached by a transient op of about 20 s,
   which left the channel of the ladder's gain-one switch, a node between two capacitors, at 0.66 V. The model's
   op, reached by Newton, put it at 0.38 V, where the switch conducts. Held at the same voltage in both through
   1 MOhm (a diagnostic edit of the netlist), the error was 5.1 % at 0.38 V (54.1 against 51.5 MHz) and 4.7 % at
   0.66 V (80.1 against 76.6 MHz). The transistors' op now starts from the ladder's nodes in the model's gain-one
   op and from the other nodes of their own gain-four op, which Newton solves in about 2 s with the channel at
   0.38 V (51.5 MHz, 5.1 %).

Wake-up tail at fast_hot
   The model bench's wake-up at fast_hot does not come within 0.1 % in its 400 ns record, for the transistors
   (7.5 mV over the final value 47 ns after the release, 0.87 mV 397 ns after it) or for the model (4.4 mV and
   0.85 mV). The tail comes from the ladder, which both share. The nodes between the series capacitors of the
   gain-one branch float while its switch is off. On the plus side the node is kicked to -0.16 V when vxp falls
   from 0.88 V in power-down to 0.70 V, and it returns through leakage. The wake bench at fast_hot gives 579.5 ns against the
   specification's 500 ns, and a ready margin of -79.6 ns (``signoff sim signoff/babad.toml wake --corner
   fast_hot``, OTA core extracted, run once). The branch now holds each side at vss off gain one and has no
   capacitor (Feedback network, "Floating node of gain one's branch"), and the CI run gives 42.4 ns at fast_hot, and
   the model bench's 0.1 % points there 45.9 ns for the model against 43.7 ns for the transistors.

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

Operating point lost at slow_cold
   With the 30-unit ladder the operating point at slow_cold no longer converged by Newton iteration, gmin stepping
   or source stepping, and ngspice fell back to a transient operating point, which takes each source's value at
   time zero. The step bench's three operating points then all came out at the low end of the step, and the bench
   stopped with no amplitude. The same netlist with ideal 300 Ohm resistors converged, so the cause is the 60 rppd
   instances, whose iterations ran to voltages past the model's limit. The step now sits in series sources that are
   zero at dc and at time zero, and the bias start-up bench sets pd low in its waveform for its reference point, so
   both benches see the intended levels whichever method finds the operating point.

   The supply bench, which also holds the synthesised controller, then failed at slow_cold even in the transient
   operating point, whose default 100 ns steps stalled on the pd restorer node of the bias cell. The bench now sets
   the transient operating point to 1 ns steps over 2 us. The steps before it are unchanged, so the other corners,
   where the ordinary operating point converges, are not touched. At slow_cold the bench gives 0.871 mA active
   and flat windows (``signoff sim signoff/babad.toml supply --corner slow_cold --schematic``).

Operating point of the common-mode loop bench
   In the CI run of 2026-12-25 with the redrawn core, ``loop_cm`` at slow_hot_lowrc spent 22 minutes of its
   26-minute run in true gmin stepping, with singular-matrix warnings at the rppd nodes of the feedback ladder and
   of the cascode divider, before source stepping found the operating point. With ``rshunt`` at 1 TOhm the bench
   runs in 6 s, and its margins at the five corners are the same to 0.01 deg with and without it (``signoff sim
   signoff/babad.toml loop_cm``, OTA core extracted). The next CI run stalled the same way on one mismatch sample
   of the offset run, so ``rshunt`` is now in the sign-off configuration's options for every bench. It adds 0.1 to
   0.2 nA to the power-down current (1.7236 against 1.7235 uA at fast_hot, 0.60 against 0.37 nA at slow_cold, on
   the schematics) and left the common-mode margins within 0.04 deg and the third harmonic within 0.01 dB.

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

Goals on bench figures
   The controller's digital-supply currents were recorded as goals on ``supply.digital_pd_ua`` and
   ``supply.digital_leak_ua``. ``signoff sim`` prints those, but the first whole ``signoff run`` (``.ci/run``,
   2026-12-25) failed its goals check: a goal reads only the run's figures, and those are the rows, so a bench
   figure that no row names is not one. Each current now has a row of the project's own at fast_hot,
   ``digital_pd_current`` and ``digital_leak_current``, whose only bound is zero, since the specification sets no
   limit there, and the goals ``digital_pd_ua`` and ``digital_leak_ua`` record those rows. At fast_hot they read
   7.91 uA and 0.99 uA (``signoff sim signoff/babad.toml supply --corner fast_hot``, OTA core extracted).

Power-up operating point
   The supply ramp starts at 0 V, where ngspice's operating point fell back to its transient method. The ramp now
   starts from discharged nodes, which is the power-up it stands for.

Sources with a dc value and a waveform
   ngspice starts a transient from the dc value of a source that has both, not from the waveform at time zero. The
   step, wake and bias_start benches set the dc value to the waveform's start before each transient.

Distortion read at the simulator's own accuracy
   ngspice's Fourier analysis resamples onto 200 points a period by linear interpolation, and the configuration's
   reltol of 1e-4 allows errors of the same order, so a bench read that way finds its own floor near -80 dBc. The
   distortion bench sets reltol to 1e-5 and a maximum step of a 2000th of the period (0.5 ns at 1 MHz, 0.1 ns at
   5 MHz) in its own control block, and ``meas/core.py`` reads the harmonics by a single-bin DFT over whole periods
   on a uniform grid of 4096 points a period, interpolated by cubics from ngspice's points. It refuses a window
   that misses a whole number of periods by more than 1e-7 of a period and points more than a 1000th of a period
   apart. ``make distortion-tolerance`` runs the bench at typical as committed and with reltol and the maximum
   step both ten times smaller (reltol 1e-6, 0.05 ns and 0.01 ns). The third harmonic read 93.5122 and 93.5127 dB
   below the fundamental at 1 MHz and 83.3537 and 83.3533 dB at 5 MHz, a move of less than 0.001 dB against the
   1 dB that the target allows (OTA core extracted, 14 min 16 s for both runs).

   At reltol 1e-5 the operating point of the wider second stage failed at slow_cold by gmin stepping, source
   stepping and the transient method alike (a netlist copy with unscaled junction areas), while it converged at
   reltol 1e-4. ``rshunt`` at 1 TOhm, a conductance from every node to ground, carries it through, and the
   sign-off configuration now sets it for every bench (Operating point of the common-mode loop bench, below). With
   and without it the schematics gave the same third harmonic to 0.01 dB at slow_cold and slow_hot_lowrc
   (``signoff sim signoff/babad.toml distortion --schematic``, 2026-12-25).

   The sine starts from the operating point at phase zero, so the loops first see a step in slope. The table gives
   the third harmonic read over one period that starts later and later in a record of 2.5 us before the window at
   typical and 1.5 us at slow_cold (``signoff sim signoff/babad.toml distortion --corner typical --at
   settle=2.5u`` and ``--corner slow_cold --at settle=1.5u``, OTA core extracted). The output comes within 1 uV of
   its periodic state 30 ns after the start at typical and 50 ns at slow_cold. The bench keeps 0.5 us before the
   window, and the post script prints where the levels stop moving by more than 0.1 dB (``settled_1mhz_ns`` and
   ``settled_5mhz_ns``, 10 to 30 ns at the five corners) and refuses a run in which they still move after half of
   that time. Each corner takes 72 to 119 s for both frequencies on one ngspice thread.

   .. list-table:: Third harmonic (dBc) against the start of a one-period window
      :header-rows: 1

      * - start
        - typical, 1 MHz
        - typical, 5 MHz
        - slow_cold, 1 MHz
        - slow_cold, 5 MHz
      * - 0 ns
        - -79.6
        - -53.9
        - -73.9
        - -48.9
      * - 10 ns
        - -93.44
        - -84.23
        - -86.38
        - -70.64
      * - 20 ns
        - -93.51
        - -83.35
        - -87.08
        - -67.69
      * - 50 ns
        - -93.51
        - -83.35
        - -87.10
        - -67.67
      * - 500 ns and later
        - -93.51
        - -83.35
        - -87.10
        - -67.67
