Design review
=============

The plan of the driver was reviewed before any design work by working concrete cases through it at the worst
corner. Each finding below was fixed in the plan before the first circuit was drawn. The last column names the
bench row or test that covers it, and whether that run covers it now or only once the part is built.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 16

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The input-pair gate capacitance on each feedback node, seen through Rin in parallel with Rf, makes a pole in
       the feedback factor. Near 1 pF per node it sits near 130 MHz and costs about 17 deg at fast_hot. A loop
       break at the gates or at the output hides it.
     - serious
     - Each feedback node is held to 1.1 pF with its wiring. The pair is sized by that limit and by offset. The
       loop is measured by double injection at the feedback nodes with every load kept, and the sizing script
       carries the pole.
     - ``loop_dm.pm_deg`` at every corner, the prediction report
   * - 2
     - A sink sized for 40 uA of feedback current cannot follow the first-stage slew at slow_cold with an output
       at 0.35 V (87.5 uA into the network, 7 uA into the divider). At 0.85 V and 1.08 V the second-stage PMOS
       falls into triode at 125 C and the full-scale gain collapses.
     - serious
     - Each sink carries 330 uA at typical, and the second-stage PMOS saturates at 0.18 V or less at slow_hot.
       The differential loop is also measured at full-scale input.
     - ``step.settle_ns``, ``step.gain_error_pct`` and ``loop_dm`` at full scale, every corner
   * - 3
     - An L-C break of the common-mode loop at vcmfb lets the test source drive the load gates, so the pole at
       vcmfb disappears and the margin reads 4 to 16 deg high.
     - serious
     - The common-mode loop is opened by double injection and never at vcmfb. It is opened at the OTA outputs,
       where the CMFB path and the common-mode path through the feedback network both start, because an opening
       at the DDA sense inputs leaves the path through the network closed (design notes).
     - ``loop_cm.pm_deg`` at every corner
   * - 4
     - Gain taken against the 50 Ohm source is 2 x 2000/2050, a 2.4 % error at every corner.
     - moderate
     - Gain and step amplitude are taken at the macro pins, and the source is scaled so that the pins see
       about ±0.25 V.
     - ``step.gain_error_pct``, the gain-error unit tests
   * - 5
     - In power-down each output follows the opposite input, so at zero input the wake bench shows no
       differential transient and passes whatever the loops do.
     - moderate
     - The wake bench holds +0.25 V at the input, and the band is 0.1 % of the final output.
     - ``wake.settle_ns`` at every corner
   * - 6
     - With a fixed share of the first-stage load, slow_cold has a second stable state with both outputs near
       0.1 V and the second stage off.
     - serious
     - The whole first-stage load is under CMFB control, and the wake bench adds a release with both outputs
       held at 0.1 V.
     - ``wake.recover_ns`` at every corner (project row ``wake_recovery``)
   * - 7
     - A long NMOS has a threshold near 0.2 V, so a tail with its gate at 0 V still passes 4 to 11 % of its bias
       at fast_hot, far above 2 uA.
     - serious
     - Every path from vdd to vss holds a short-channel device that is off in power-down. The gm/ID tables carry
       the off-current per um.
     - ``supply.ipd_ua`` at fast_hot
   * - 8
     - Each DDA gate is fed from tens of kOhm of divider with tens of fF on it, a pole near 80 MHz inside the
       common-mode loop.
     - moderate
     - A capacitor across the lower resistor of each divider keeps its ratio flat.
     - ``loop_cm.pm_deg`` at every corner
   * - 9
     - The worst case for gain and margin is slow devices with low-resistance passives at 125 C, which no corner
       held.
     - moderate
     - The fifth corner slow_hot_lowrc is run.
     - every row at slow_hot_lowrc
   * - 10
     - At 125 C every gm/ID falls by about a quarter and the open-loop gain drops below 60 dB.
     - serious
     - The first stage targets 44 dB at typical, and the gm/ID tables are built at -40, 27 and 125 C.
     - ``loop_dm.a0_db`` at every corner, the prediction report
   * - 11
     - A 7 uA branch at slow_cold charges about 3 pF of mirror gates on vbn too slowly for a 500 ns wake-up.
     - moderate
     - vbn is driven by a branch of at least 20 uA at slow_cold.
     - ``bias_start.release_ns`` and ``wake.settle_ns`` at slow_cold

Second review
-------------

These cases were found by reading the plan and the specification. Each held for the plan, and each was run on the
first circuit with the bench named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 16

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - A driver whose beta multiplier stays at zero current passes the wake-up and bias start-up rows, because its
       output and its bias are constant and so lie within their own final values.
     - serious
     - The final values of ``wake``, ``step`` and ``bias_start`` come from an active operating point at the same
       corner. A run that ends outside that band prints the whole record length, which fails the row, and an
       operating point that carries no bias current is refused.
     - ``wake.settle_ns``, ``wake.recover_ns``, ``bias_start`` rows; unit tests of a driver that never wakes and of
       a bias stuck at zero; at slow_cold the first bias cut settled at zero current in its operating point, which
       ``bias_start`` refused (design notes, start-up pull-up)
   * - 13
     - In power-down the source still reaches each output through Rin and Rf, and a long NMOS sink with its gate
       at 0 V drains it, while the power-down figure reads the vdd current alone.
     - serious
     - Each output sink has a short-channel footer that is off in power-down, and the power-down figure adds to the
       vdd current what every other source drives into the macro.
     - ``supply.ipd_ua`` at fast_hot, 1.82 uA with the pins counted
   * - 14
     - pd may come from a 1.08 V digital supply while vdd is 1.32 V, so a PMOS that pd should turn off keeps
       0.24 V of gate drive and leaks two orders of magnitude more.
     - serious
     - pd is restored to the vdd level at the input of the bias block, and only the restored signal is used
       inside. The supply bench holds power-down once with pd at vdd and once at 1.08 V.
     - ``supply.ipd_ua`` at fast_hot
   * - 15
     - No figure holds the output common mode at 0.6 V. A weaker common-mode loop even improves its phase margin.
     - serious
     - The common-mode error against vocm is reported at zero and at both full-scale inputs, and at the end of the
       wake-up limit, and held to 10 mV.
     - project rows ``output_cm_step`` and ``output_cm_wake``; the first CMFB left the output common mode 175 mV
       high at typical while gain, settling and both margins passed

Review of the revised plan
--------------------------

The plan was revised after the first circuit had run, with the gain repair, the offset, the controller and the
drawn core. These cases were found by hand calculation against the project's gm/ID tables and the measured
operating point, and by reading the plan and the netlists.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 16

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - A PMOS cascode on the first-stage loads does not fit at fast_hot. The load's VSG is 0.51 V there, where it
       runs at gm/ID 6.6 and saturates near 0.30 V, while the room between vdd and the first-stage output is
       0.374 V. At gm/ID 15 the load takes ten times its width and moves the vcmfb pole from 49 MHz to 17 MHz.
     - serious
     - No load cascode. The gain repair starts from a stage-by-stage gain table at the hot cases and a
       branch-by-branch power-down table at fast_hot, and each candidate is read at fast_hot and slow_hot_lowrc at
       full scale.
     - both tables in the design notes (``sweeps/analysis.toml``, benches ``stages`` and ``power_down``);
       ``loop_dm.a0_db`` at every corner and at the ff, 1.08 V, 125 C crossing (``make crossings``)
   * - 17
     - A larger input pair for offset runs at a lower VGS (47 mV lower at 2.5 times the width), so the tail node
       rises while the cascode gate holds the pair's drain. At slow_hot the pair is only 10 to 30 mV above
       saturation, so it would fall into triode, the state that once gave 42.5 dB.
     - serious
     - The pair grows only where the slow_hot_lowrc operating point keeps it 30 mV above saturation with the
       gain met. The pair is not grown. The offset stretch row is met on the drawn core (2.73 mV), whose fingers
       each take their own mismatch draw.
     - the stage table at slow_hot_lowrc (M1 20 mV above saturation at full scale); ``offset.vos_mv``
   * - 18
     - If ready were cleared by en directly, an en low pulse of 8 ns between two clock edges would clear ready
       while neither synchroniser flop sees it, so pd never moves and ready stays low with a settled driver. The
       controller was also to run only in Icarus, not inside the transistor runs.
     - serious
     - ready is a register, cleared on the edge at which the synchronised en raises pd and set by a saturating
       counter. The bench adds en pulses of 0.4, 1 and 1.6 clock periods of both polarities at several phases, and
       the wake bench takes pd from the synthesised controller at every corner.
     - ``logic.failures`` (0 on the clean controller, 110 with the off-by-one fault), ``reset.unknown_outputs``;
       ``wake.ready_margin_ns`` with the synthesised controller at every corner (at least 412 ns, slow_cold). A
       controller whose ready is cleared by en directly gave 100 failures in the testbench (a variant run once,
       not kept as a fault)
   * - 19
     - With the drawn OTA as the simulated netlist, a fault patch that changes only the schematic no longer reaches
       the simulation. A halved tail mirror cannot fail the model's bandwidth either, because the model is refitted
       to the faulted blocks.
     - serious
     - An OTA fault changes the schematic and the layout script alike, and its build remakes the layout. The model
       fault goes into a block that stays schematic and moves a parameter that the model takes from it.
     - the fault entry of the missing nulling resistor, which patches the schematic and the layout script and
       fails ``phase_margin_dm`` on the extracted core; the bias resistor at four times its length moves the
       model's gain-bandwidth from 120 to 38 MHz at slow_hot and fails ``model_gbw``. It leaves the model's
       closed-loop bandwidth at 27.5 MHz, above 20 MHz, because the faulted loop peaks (design notes)
   * - 20
     - A divider that biases a new PMOS cascode gate, opened only at vdd, still conducts about 22 uA at bcs and
       1.32 V in power-down.
     - moderate
     - Every new bias string is opened in power-down so that no path from vdd to vss conducts, and each new switch
       is sized for the power-down reserve. No new string was added.
     - ``supply.ipd_ua`` at fast_hot

Review of the drawn design and of the gain plan
-----------------------------------------------

The landed design, with the OTA core drawn and extracted, the model, the controller and its flow, was read for
faults in the layout and its extraction, in the benches and measurements, and in the model and the logic. Each
case was measured on a copy of the design as it stood. The revised plan for the gain repair and the programmable
gain was then worked through by hand and by two runs on the drawn core.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 16

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - The core's supply and ground rails were 1 um Metal1 with one pin each, and the sink and tail currents
       reached vss through two 0.8 um jumpers at about 1.16 mA/um at fast_hot, over the kit's 1 mA/um. The drop
       shifts the sink mirror, and a capacitance-only extraction cannot see it.
     - serious
     - Supply and ground run on upper metal, every segment within the kit's current density at fast_hot, with the
       current of each strap recorded.
     - the strap-current table in the design notes, from a fast_hot operating point of the kept design
   * - 22
     - The Miller branch used single cuts, each 9 to 20 Ohm against an Rz near 240 Ohm, which breaks the tracking
       of Rz with 1/gm2, unseen by the extraction.
     - serious
     - At least two by two cuts at every via in a current path and in the Miller branch.
     - the via-count table in the design notes; ``loop_dm.pm_deg`` at every corner
   * - 23
     - first_p sat beside the vcmfb gate bar in both load rows and first_n never did (20.65 against 8.42 fF to
       vcmfb, totals 7.4 % apart), which turns common mode into differential on the high-impedance nodes.
     - serious
     - The halves are mirrored with equal neighbours, and every node pair's extracted capacitance is within 2 %.
     - the extracted node-pair table in the design notes
   * - 24
     - The input pair ran ABBA four times over, so both edge fingers were vip, with one dummy at each end, and a
       pair_n riser crossed the vip strap. The offset from edge stress lies outside the mismatch run.
     - serious
     - ABBA BAAB with two dummies at each end, and the pins and risers of both sides mirrored.
     - ``offset.vos_mv`` on the drawn core; the node-pair table
   * - 25
     - The controller bench accepted ready up to one period late, so a controller with one more register stage
       before ready passed, and the reset test skipped edges 25 to 31.
     - serious
     - An independent cycle count is the bench's reference, so early and late by one period both fail, and the
       reset test checks every edge.
     - ``logic.failures``, whose reference counts edges from the last fall of pd or of a select and checks ready
       at every edge; ``reset.unknown_outputs`` at each of the 37 edges after release. A controller with one more
       register stage before ready gave 235 failures and one whose ready came a period early 1276 (variants run
       once, not kept as faults)
   * - 26
     - The supply bench left the controller out. On its own supply at fast_hot it drew 13.3 uA with the clock
       running and 1.22 uA with the clock stopped.
     - serious
     - The power-down row counts vdd and the pins, as the macro's supply. The controller's current on its own
       supply in power-down is printed beside it, with the clock running and stopped, and the datasheet gives
       both.
     - ``supply.digital_pd_ua`` and ``supply.digital_leak_ua`` at fast_hot, under the project's rows
       ``digital_pd_current`` and ``digital_leak_current`` (bound only at zero) and recorded as the goals
       ``digital_pd_ua`` and ``digital_leak_ua``; ``signoff sim`` prints them at every corner
   * - 27
     - The first power-down hold was still climbing inside its window (1.707, 1.810 and 1.828 uA at 2.0, 2.4 and
       2.5 us at fast_hot), so the figure came from the second hold alone.
     - moderate
     - Each hold is long enough to be flat, and a window that still moves by more than 1 % fails the bench.
     - ``supply.ipd_ua`` at fast_hot; the supply measurement's tests
   * - 28
     - An offset sigma from 30 samples has a standard error of 0.36 mV, more than the 0.27 mV margin of the
       stretch row.
     - moderate
     - 100 fixed-seed samples, with the 95 % upper bound of sigma printed beside it. Built: 2.73 mV on the drawn
       core, upper bound 3.09 mV, so the row is met by its figure but not with 95 % confidence; the gap to the
       schematic (4.97 mV) is traced to the input pair's shared length draw in the design notes.
     - row ``offset_100`` and goal ``offset_sigma_upper_mv`` in ``signoff run``; ``make offset-trace``
   * - 29
     - The model's wake-up was a first-order lag tuned to the 0.1 % point alone, 18.0 ns against 34.8 ns at the
       50 % point at typical.
     - moderate
     - A delay and a lag from continuous states, fitted to the 50 % and 0.1 % points. Built: six equal lags and
       one more, with the first stage following the output while the enable is partly on. The model bench gave
       33.6 ns against 33.6 ns at 50 % and 54.7 ns against 54.9 ns at 0.1 % at typical, and 48.7 against 48.6 ns
       and 79.8 against 79.7 ns at slow_cold.
     - ``model.wake_half_ns`` and ``model.wake_ns`` beside the transistors' figures in the ``model`` bench at
       every corner (printed, no row)
   * - 30
     - ``make typical`` ran its benches one after the other, 9 min 18 s on 8 cores.
     - moderate
     - The benches run side by side, one ngspice thread each. Built: ``make typical`` hands its benches to
       ``xargs`` with one job a core, and took 4 min 58 s on 8 cores (2026-12-25, after ``make all``). With the
       distortion bench added it took 5 min 58 s from a plain PATH and an empty HOME (2026-12-26).
     - ``make typical``
   * - 31
     - A capacitor across the OTA inputs at gain one only adds a pole to the feedback factor, 54.5 deg at 94 MHz
       falling to 20 deg at 0.5 pF.
     - serious
     - Gain one is stabilised by a switched resistor and capacitor in series across the OTA inputs, or by a
       Miller capacitance raised by half at gain one. Built: a switched resistor of 6 kOhm a side across the OTA
       inputs with no capacitor, because the capacitor's doublet left a slow tail (design notes). It lowers the
       feedback factor from 1/2 to 0.36 at every frequency.
     - ``gains.pm_deg_gain1`` at every corner (69.3 deg at slow_hot_lowrc, 70.6 deg at fast_hot) and
       ``gains.settle_ns_gain1`` (28.3 ns at slow_cold), both under project rows
   * - 32
     - The gain gates' capacitance on each OTA input takes gain two under 60 deg (61.3 deg at 0.1 pF, 57.3 deg at
       0.2 pF), while a 150 Ohm gate needs 0.15 to 0.3 pF.
     - serious
     - The three gates together add at most 0.05 pF to each OTA input, and the ladder's resistance is set with
       that budget.
     - ``loop_dm.pm_deg`` with the pass devices drawn in: 68.2 deg at fast_hot and 68.0 deg at slow_hot_lowrc
       (``signoff sim``, OTA core extracted, 2026-12-26). The gain-two device is a 100 um PMOS, the others 10 um,
       the ladder units are 5 um wide instead of 8 um, and an 80 fF capacitor across each Rf offsets the rest
       (design notes, "Gate capacitance against noise")
   * - 33
     - A 150 Ohm gate adds 3.85 nV/rtHz at the pins at gain two, which takes the noise to 18.4 to 18.8 nV/rtHz.
     - moderate
     - The ladder, the gate size and the noise are set together, with 19 nV/rtHz as the target at gain two.
     - ``noise.vin_nv`` at every corner: 18.82 nV/rtHz at slow_hot with the pass devices (``signoff sim``,
       2026-12-26); the PMOS's channel noise is that of about twice its on-resistance, which set its width
   * - 34
     - At gain four the OTA input sits at 0.72 V, where the first cut's gain fell from 57.2 to 56.0 dB at
       slow_hot_lowrc.
     - moderate
     - Every gain candidate is also read with the OTA input at 0.72 V, and a row will hold the gain at gain four.
     - the row ``open_loop_gain_input_720`` (``loop_dm`` with the source common mode at 0.78 V) at every corner;
       every attempt of the headroom repair was read there (design notes); with the programmable ladder the row
       ``open_loop_gain_gain4`` holds it at gain four itself (62.2 dB at slow_hot_lowrc in the CI run)
   * - 35
     - A gain change whose make coincides with the edge at which pd rises would hold both selects through the
       whole power-down.
     - moderate
     - A pending break completes on the next edge whatever pd does.
     - ``logic.failures``, with codes whose make would fall from two edges before to three edges after the edge at
       which pd rises, and a failure wherever two selects are high with pd high. A make waits on the edge at which
       pd rises as well, so a break can coincide with the rise of pd but never follow it

Review of the headroom and distortion plan
------------------------------------------

After the gain repair landed, the plan's sections on the operating point, the open-loop gain over the input
common mode, distortion and the budgets were revised and read once more by hand. Two of the findings were then
measured on the landed design, 36 by single changes to the schematic and 39 by a full-scale sine at 5 MHz.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 16

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 36
     - The pair and its cascode share the room between the tail and the first-stage output, (vdd - VSG11) -
       (Vcm - VGS1), and the cascode gate only divides it. At full scale the two had 56 mV together above
       saturation at slow_hot_lowrc and 38 mV at ff, 1.08 V, 125 C, about 20 mV less with the OTA input at
       0.72 V. A cascode gate 29 mV higher gave 57.60 dB at that crossing against 57.55 dB, a 700 um second stage
       57.55 dB, and the load with its CMFB master at L = 2 um 59.81 dB, at the cost of the common-mode margin
       (64.4 to 32.9 deg at fast_hot).
     - serious
     - The load's conductance is the lever at the crossing and is kept apart from the capacitance on vcmfb; the
       second stage is widened for the slow hot corners with its power-down leakage cut by a stacked switch; the
       full-scale loss is traced to its device; the margin table gains the pair-and-cascode room and VSG11 less
       the load's saturation voltage at 0.675, 0.70 and 0.72 V.
     - ``loop_dm`` at the three input levels (rows ``open_loop_gain_input_675`` and ``open_loop_gain_input_720``
       at every corner); the attempts and the margin and stage tables in the design notes. The crossing is not
       mended and stays listed
   * - 37
     - A replica branch that returns up to 10 uA through the tail node takes 2.9 % of the pair's current, and the
       output common mode follows the match of the CMFB tails to the OTA tail at about 1 mV per 0.1 %, so it
       would move by 12 to 29 mV.
     - serious
     - No DC current enters the tail node. A cascode gate that follows the input common mode senses the tail
       through a gate, or through a replica pair on the OTA inputs.
     - the kept design adds no branch at the tail node; the split-load attempt's replica pair sat on the OTA
       inputs and its output common-mode error is in the design notes; ``step.vcm_err_mv`` and
       ``wake.vcm_err_mv`` at every corner
   * - 38
     - A cascode gate node left to float in power-down costs the cascodes two decades of cut-off at ff and
       125 C, and one clamped to vss takes a 10 uA replica about 280 ns to lift again (400 ns at slow_cold).
     - serious
     - Every new bias node is clamped in power-down, and one that holds a large gate gets a release pull-up that
       acts only while its branch carries no current, so that it is within 50 mV of its level 40 ns after
       release at slow_cold. The wake bench saves that node.
     - the kept design adds no bias node: the new source switches take pd itself. ``supply.ipd_ua`` at fast_hot
       and ``wake.settle_ns`` at slow_cold
   * - 39
     - The pair carries Cc dVout/dt, a fraction of 0.22 to 0.26 of its bias current at 5 MHz and full scale, and
       its third-order term is cut only by the loop gain at 15 MHz, about 2.5. The estimate is -63 to -74 dBc,
       and a run gave -68.1 dBc at slow_cold.
     - serious
     - The 5 MHz row is set at -66 dBc with -70 dBc as the aim, and the stage equations print the 5 MHz third
       harmonic at every corner.
     - the ``distortion`` bench at every corner; the prediction report
   * - 40
     - ngspice's Fourier analysis resamples onto 200 points a period by linear interpolation, an error near
       -78 dB, and loose time-step tolerances add errors of the same order, so a bench read that way sees its own
       floor near -80 dBc.
     - serious
     - The bench sets reltol 1e-5 or tighter and a maximum step of a 2000th of the period or less, and reads the
       harmonics by a single-bin DFT on a fine uniform grid over whole periods. Its tests include a pure sine on
       uneven time points and a run with tolerances ten times tighter.
     - the ``distortion`` bench and its tests
   * - 41
     - A single pole near 23 MHz at slow_cold needs 48 ns to settle to 0.1 % at gain four before any slewing, so
       a 40 ns target cannot hold there.
     - moderate
     - The settling target is 40 ns at gains one and two and 60 ns at gain four; the 80 ns row stands at every
       gain.
     - not built yet: it comes with the programmable gain
   * - 42
     - A crossing that is mended leaves the pending list, and then no run watches it.
     - moderate
     - A mended crossing becomes a row of the project at its case, by the row's ``at`` key; a crossing that is
       not mended stays listed.
     - ff, 1.08 V, 125 C is not mended and stays in ``signoff/pending``; no crossing was mended in this round

Review of the datasheet at the programmable gain
------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 30 16

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 43
     - The 90 ns wake-up and ±0.25 V input full scale were given for every gain; gain four settles later and clips.
     - moderate
     - Both narrowed to gain two; full scale ±0.5 V / g.
     - none; wake bench at gain two
