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
     - The common-mode loop is opened at the DDA sense inputs by double injection and never at vcmfb.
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
