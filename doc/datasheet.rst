BABAD datasheet
===============

BABAD is a fully differential ADC driver of gain one, two or four on IHP SG13G2 sg13_lv devices. It drives 1 pF on
each output at an output common mode set by vocm, from a source at 0.75 V common mode, and powers down on ``pd``. A
two-stage Miller OTA with an NMOS input pair and a nulling resistor sits inside an rppd feedback ladder of 30
identical 300 Ohm units per side, from the input pin to the opposite output, and a PMOS pass device joins the tap of
the selected gain to the OTA input. A differential difference pair holds the output
common mode, and a beta-multiplier bias generator feeds every block and opens every path from vdd to vss in
power-down. A small controller, ``babad_ctrl``,
turns the sensor chip's enable into ``pd``, decodes the gain code into three tap selects and raises ``ready`` once
the driver has had its wake-up time.

Ports
-----

.. list-table:: Analog macro ``babad``
   :header-rows: 1

   * - port
     - direction
     - function
   * - vdd, vss
     - supply
     - 1.08 V to 1.32 V, vss is the substrate
   * - inp, inn
     - input
     - differential input, common mode 0.75 V, full scale ±0.5 V / g at the pins (±0.25 V at gain two)
   * - outp, outn
     - output
     - outp - outn = g (inp - inn) with g = 1, 2 or 4, 1 pF each
   * - vocm
     - input
     - output common mode, 0.6 V; it feeds one divider (5 uA) and two cascode gates
   * - pd
     - input
     - power-down when high; restored to the vdd level inside, so it may come from a 1.08 V digital supply
   * - sel1, sel2, sel4
     - input
     - gain select, exactly one high (two for one clock period during a change); restored to the vdd level inside

.. list-table:: Controller ``babad_ctrl`` (sg13g2 standard cells, digital supply 1.08 V to 1.32 V)
   :header-rows: 1

   * - port
     - direction
     - function
   * - clk
     - input
     - 50 MHz
   * - rst_n
     - input
     - asynchronous reset, active low
   * - en
     - input
     - enable from the sensor chip, asynchronous to clk
   * - gain[1:0]
     - input
     - gain code, synchronous to clk: 0 gain one, 1 gain two, 2 gain four, 3 keeps the last legal gain
   * - wake_cycles[4:0]
     - input
     - wake-up time in clock periods, static; 25 gives 500 ns, and 0 acts as 1
   * - pd
     - output
     - to the macro's pd pin
   * - sel1, sel2, sel4
     - output
     - tap selects of gains one, two and four; sel2 is high out of reset
   * - ready
     - output
     - high while the driver is settled

Operation
---------

In operation the output common mode is held at vocm by the common-mode feedback and the differential output is
the selected gain times the input at the pins. With ``pd`` high the bias lines are clamped, every path from vdd to vss is opened by a
short-channel device, and the outputs float. Each output then follows the opposite input through Rf and Rin, so the
differential output in power-down is minus the input. After ``pd`` falls the bias starts in under 70 ns and the
output settles to 0.1 % of its final value in under 90 ns at every corner at gain two. At gain four it settles more
slowly and takes longer than 90 ns at the slow corners, because its feedback factor is one fifth; the wake bench
runs at gain two alone.

The controller samples ``en`` through two flip-flops. ``pd`` is a register and follows the synchronised enable,
inverted, so it falls on the third rising clock edge after ``en`` rises. A counter runs while ``pd`` is low and
``ready`` rises exactly ``wake_cycles`` periods after ``pd`` falls. When the synchronised enable falls, ``pd`` rises
and ``ready`` is cleared on the same edge. Nothing but the synchroniser reads ``en``, so an enable pulse either
passes it whole or is not seen at all.

The gain code is registered while the synchronised enable is high and decoded into one select. A change makes before
it breaks. The new select rises on the edge after the code is registered, and the old one falls on the next edge
whatever ``pd`` does, so at least one select is high at every instant and two are high for exactly one period.
``ready`` is cleared on the edge at which the new select rises and set ``wake_cycles`` periods after the old one
falls. Code 3 changes nothing. In the wake and gain-change benches the selects of the synthesised controller drive the
macro's select pins.

.. list-table:: A gain change from gain two to gain four with ``pd`` low (code 2 applied before edge 0)
   :header-rows: 1

   * - rising edge
     - code register
     - sel2
     - sel4
     - ready
   * - before 0
     - 1
     - 1
     - 0
     - 1 once settled
   * - 0
     - 2
     - 1
     - 0
     - unchanged
   * - 1
     - 2
     - 1
     - 1
     - cleared
   * - 2
     - 2
     - 0
     - 1
     - 0, count starts
   * - 2 + wake_cycles
     - 2
     - 0
     - 1
     - set

A make waits while ``pd`` is high and on the edge at which ``pd`` rises, so power-down never holds two selects. In
power-down the selects keep their value and the code register holds. A code applied in power-down is registered on
the edge at which ``pd`` falls, its select rises on the next edge and the old one falls on the one after, and
``ready`` then counts from that fall. A make on the edge before ``pd`` rises has its break on the edge at which
``pd`` rises. Reset raises ``sel2`` at once and clears ``sel1`` and ``sel4`` through the register ``reset_done`` one
register delay later, so a select stays high while reset is entered as well.

.. list-table:: Registers of ``babad_ctrl``
   :header-rows: 1

   * - register
     - reset value
     - next value
   * - en_meta, en_sync
     - 0
     - en, then en_meta
   * - pd
     - 1
     - not en_sync
   * - code[1:0]
     - 1
     - gain while en_sync is high, else held
   * - target[2:0]
     - sel2
     - the decoded code at a make, else held
   * - sel1, sel2, sel4
     - sel2 (sel1 and sel4 cleared by reset_done)
     - target while two are high (break), the old select and the decoded code at a make, else held
   * - reset_done
     - 0
     - 1
   * - count[4:0]
     - 0
     - 0 while pd is high or two selects are high, else count + 1 until count + 1 reaches wake_cycles
   * - ready
     - 0
     - en_sync and not pd and one select high and no make and count + 1 at least wake_cycles

A make happens on an edge at which en_sync is high, pd is low, one select is high and the decoded code is legal
and differs from target.

Feedback ladder
---------------

Each side's ladder runs from the input pin to the opposite output, so the gain is set by a count of identical units
and the tap decides Rin and Rf. The selected pass device carries only the OTA's gate current, so its on-resistance
sets no gain error. Its channel noise adds at the OTA input, which sets the gain-two device's width. An 80 fF
capacitor across each Rf, from the OTA input to the opposite output, offsets the capacitance on the feedback node.

.. list-table:: Ladder taps (units of 300 Ohm from the input pin, 30 a side)
   :header-rows: 1

   * - gain
     - code
     - select
     - tap
     - Rin, Rf
     - feedback factor
     - pass device
   * - 1
     - 0
     - sel1
     - 15 units
     - 4.5, 4.5 kOhm
     - 1/2, 0.36 with the gain-one resistor
     - PMOS 10 um / 0.13 um
   * - 2
     - 1 (reset)
     - sel2
     - 10 units
     - 3.0, 6.0 kOhm
     - 1/3
     - PMOS 100 um / 0.13 um
   * - 4
     - 2
     - sel4
     - 6 units
     - 1.8, 7.2 kOhm
     - 1/5
     - PMOS 10 um / 0.13 um

At gain one the loop gain would be half again that of gain two. A resistor of 6 kOhm a side, switched across the OTA
inputs by a 4 um PMOS on ``sel1``, lowers the feedback factor to 0.36 at every frequency, so gain one keeps the
compensation of gain two. Off gain one each side of it is held at vss by a 1 um NMOS, so no node floats. The selects
are restored to vdd by the same circuit as ``pd`` (a pass NMOS, a long keeper and two inverters), sized for their
off-current at ff and 125 C.

Conditions
----------

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - supply
     - temperature
     - rppd, cmim
   * - typical
     - tt
     - 1.2 V
     - 27 C
     - typical
   * - slow_cold
     - ss
     - 1.08 V
     - -40 C
     - wcs
   * - slow_hot
     - ss
     - 1.08 V
     - 125 C
     - wcs
   * - slow_hot_lowrc
     - ss
     - 1.08 V
     - 125 C
     - bcs
   * - fast_hot
     - ff
     - 1.32 V
     - 125 C
     - bcs

In the wake bench the controller runs on a digital supply of 1.08 V at every corner, so ``pd`` reaches the macro
1.08 V high while vdd is 1.2 V at typical and 1.32 V at fast_hot.

Operating point
---------------

The OTA input sits at (g x 0.75 + 0.6) / (g + 1) for a gain g, 0.70 V at gain two and 0.675 V and 0.72 V at the
gains one and four that the programmable gain will add. The pair and its cascode share the room between the tail
and the first-stage output, (vdd - VSG11) - (Vcm - VGS1), and the load keeps VSG11. The table gives that room at
full-scale output (+0.25 V at the pins) on the plus side, less the saturation voltages, from ``make analysis`` on
the schematics (2026-12-25). The second stage sits behind a short PMOS switch on each side (MS11, MS12), which is
off in power-down and drops 1.8 to 4.5 mV in operation.

.. list-table:: Room above saturation at full scale, mV (OTA input at 0.675 / 0.70 / 0.72 V)
   :header-rows: 1

   * - corner
     - pair and cascode together
     - load (VSG11 less its saturation voltage)
     - second stage M11 at 0.70 V
   * - typical
     - 297 / 274 / 255
     - 231 / 230 / 229
     - 221
   * - slow_cold
     - 253 / 228 / 208
     - 343 / 342 / 341
     - 132
   * - slow_hot
     - 116 / 92 / 74
     - 176 / 175 / 174
     - 54
   * - slow_hot_lowrc
     - 103 / 79 / 59
     - 178 / 176 / 175
     - 43
   * - fast_hot
     - 324 / 300 / 282
     - 72 / 70 / 69
     - 292
   * - ff, 1.08 V, 125 C, bcs (crossing)
     - 85 / 62 / 43
     - 78 / 77 / 76
     - 33

Results
-------

Every figure in this section is from one run of ``.ci/run`` on a fresh clone with an empty HOME and a plain PATH
(2026-12-26, ``signoff run`` on ``signoff/babad.toml`` and ``signoff/babad_ota.toml``, five corners, 30 and 100
fixed-seed mismatch samples for the offset). The OTA core is the extracted layout, with capacitance only, and the
CMFB, the bias generator and the feedback network are schematics, so a figure marked extracted is of the extracted
core in a schematic driver. The sign-off command labels these rows "on the schematic" because three blocks are
schematics. The model rows compare the Verilog-A model with that same driver. The limits are the specification's
except those marked as project rows.

.. list-table:: Every row, worst corner and margin
   :header-rows: 1

   * - row
     - source
     - limit
     - worst figure
     - corner
     - margin
   * - closed-loop -3 dB bandwidth
     - extracted
     - at least 20 MHz
     - 48.7 MHz
     - slow_cold
     - 28.7 MHz
   * - phase margin, differential loop
     - extracted
     - at least 60 deg
     - 68.2 deg
     - slow_hot_lowrc
     - 8.2 deg
   * - phase margin, common-mode loop
     - extracted
     - at least 60 deg
     - 64.7 deg
     - fast_hot
     - 4.7 deg
   * - open-loop gain
     - extracted
     - at least 60 dB
     - 61.4 dB
     - fast_hot
     - 1.4 dB
   * - open-loop gain, OTA input at 0.675 V (project row)
     - extracted
     - at least 60 dB
     - 61.6 dB
     - fast_hot
     - 1.6 dB
   * - open-loop gain, OTA input at 0.72 V (project row)
     - extracted
     - at least 60 dB
     - 60.9 dB
     - slow_hot_lowrc
     - 0.9 dB
   * - settling to 0.1 %, -0.25 V to +0.25 V step
     - extracted
     - at most 80 ns
     - 28.4 ns
     - slow_cold
     - 51.6 ns
   * - static gain error at typical
     - extracted
     - at most 0.5 %
     - 0.12 %
     - typical
     - 0.38 %
   * - static gain error
     - extracted
     - at most 0.5 %
     - 0.24 %
     - fast_hot
     - 0.26 %
   * - wake-up to 0.1 %, pd from the controller
     - extracted
     - at most 500 ns
     - 85.0 ns
     - slow_hot
     - 415.0 ns
   * - input noise at 1 MHz
     - extracted
     - at most 20 nV/rtHz
     - 18.8 nV/rtHz
     - slow_hot
     - 1.2 nV/rtHz
   * - third harmonic, full scale at 1 MHz (project row)
     - extracted
     - at least 80 dB below
     - 81.7 dB below
     - slow_hot_lowrc
     - 1.7 dB below
   * - third harmonic, full scale at 5 MHz (project row)
     - extracted
     - at least 66 dB below
     - 66.6 dB below
     - slow_cold
     - 0.6 dB below
   * - power-down current
     - extracted
     - at most 2 uA
     - 1.79 uA
     - fast_hot
     - 0.21 uA
   * - active supply current
     - extracted
     - at most 1.5 mA
     - 1.40 mA
     - typical
     - 0.10 mA
   * - bias start after power-down release
     - extracted
     - at most 500 ns
     - 69 ns
     - slow_hot
     - 431 ns
   * - bias start after a 10 us supply ramp
     - extracted
     - at most 500 ns
     - 0 ns
     - typical
     - 500 ns
   * - recovery with both outputs held at 0.1 V (project row)
     - extracted
     - at most 500 ns
     - 85.3 ns
     - slow_hot
     - 414.7 ns
   * - output common-mode error, step (project row)
     - extracted
     - at most 10 mV
     - 8.1 mV
     - slow_hot
     - 1.9 mV
   * - output common-mode error, 500 ns after release (project row)
     - extracted
     - at most 10 mV
     - 7.4 mV
     - slow_hot_lowrc
     - 2.6 mV
   * - settled output to ready, synthesised controller (project row)
     - extracted and standard cells
     - at least 0 ns
     - 415 ns
     - slow_hot
     - 415 ns
   * - gain change one to four and back, settling (project row)
     - extracted and standard cells
     - at most 80 ns
     - 61.0 ns
     - slow_cold
     - 19.0 ns
   * - gain change, settled output to ready (project row)
     - extracted and standard cells
     - at least 0 ns
     - 459 ns
     - slow_cold
     - 459 ns
   * - model bandwidth against the transistors
     - model and extracted
     - at most 15 %
     - 3.0 %
     - fast_hot
     - 12.0 %
   * - model bandwidth against the transistors, gain one (project row)
     - model and extracted
     - at most 15 %
     - 4.8 %
     - typical
     - 10.2 %
   * - model bandwidth against the transistors, gain four (project row)
     - model and extracted
     - at most 15 %
     - 1.2 %
     - fast_hot
     - 13.8 %
   * - model closed-loop bandwidth (project row)
     - model
     - at least 20 MHz
     - 49.7 MHz
     - slow_cold
     - 29.7 MHz
   * - model gain-bandwidth (project row)
     - model
     - at least 60 MHz
     - 110 MHz
     - slow_cold
     - 50 MHz
   * - input offset sigma (stretch)
     - extracted
     - at most 3 mV
     - 2.68 mV (95 % upper bound 3.04 mV)
     - typical, 100 samples (2.79 mV over the first 30, the locked row)
     - 0.32 mV
   * - controller bench failures
     - RTL in Icarus
     - 0
     - 0
     - no corner
     - met
   * - controller outputs unknown after reset
     - RTL in Icarus
     - 0
     - 0
     - no corner
     - met
   * - controller routing and DRC violations
     - stock flow
     - 0
     - 0
     - no corner
     - met
   * - controller setup slack, slow corner, 5 % derate
     - routed netlist
     - at least 0 ns
     - 14.17 ns
     - slow Liberty
     - 14.17 ns
   * - controller hold slack, slow corner, 5 % derate
     - routed netlist
     - at least 0 ns
     - 0.39 ns
     - slow Liberty
     - 0.39 ns
   * - controller setup slack, fast corner, 5 % derate
     - routed netlist
     - at least 0 ns
     - 15.23 ns
     - fast Liberty
     - 15.23 ns
   * - controller hold slack, fast corner, 5 % derate
     - routed netlist
     - at least 0 ns
     - 0.16 ns
     - fast Liberty
     - 0.16 ns
   * - controller on its digital supply, en low, clock running (project row, beside the power-down row)
     - standard cells
     - no limit (bound at 0)
     - 16.51 uA
     - fast_hot (alone)
     - recorded
   * - controller on its digital supply, en low, clock stopped (project row, beside the power-down row)
     - standard cells
     - no limit (bound at 0)
     - 2.08 uA
     - fast_hot (alone)
     - recorded

.. list-table:: Rows held at every corner
   :header-rows: 1

   * - row
     - limit
     - typical
     - slow_cold
     - slow_hot
     - slow_hot_lowrc
     - fast_hot
   * - bandwidth, MHz
     - >= 20
     - 67.8
     - 48.7
     - 52.4
     - 83.5
     - 95.3
   * - phase margin, differential, deg
     - >= 60
     - 72.5
     - 75.4
     - 74.9
     - 68.2
     - 68.2
   * - phase margin, common mode, deg
     - >= 60
     - 66.6
     - 68.8
     - 70.6
     - 65.1
     - 64.7
   * - open-loop gain, dB
     - >= 60
     - 67.8
     - 69.7
     - 62.9
     - 61.8
     - 61.4
   * - open-loop gain, OTA input at 0.675 V, dB
     - >= 60
     - 68.0
     - 70.1
     - 63.6
     - 62.6
     - 61.6
   * - open-loop gain, OTA input at 0.72 V, dB
     - >= 60
     - 67.6
     - 69.4
     - 62.2
     - 60.9
     - 61.3
   * - settling to 0.1 %, ns
     - <= 80
     - 21.7
     - 28.4
     - 22.7
     - 18.9
     - 16.1
   * - gain error, %
     - <= 0.5
     - 0.12
     - 0.09
     - 0.18
     - 0.20
     - 0.24
   * - wake-up to 0.1 %, ns
     - <= 500
     - 54.5
     - 78.1
     - 85.0
     - 73.4
     - 42.4
   * - input noise at 1 MHz, nV/rtHz
     - <= 20
     - 15.4
     - 14.5
     - 18.8
     - 17.6
     - 16.8
   * - third harmonic at 1 MHz, dB below the fundamental
     - >= 80
     - 93.9
     - 87.5
     - 82.5
     - 81.7
     - 91.9
   * - third harmonic at 5 MHz, dB below the fundamental
     - >= 66
     - 81.9
     - 66.6
     - 78.3
     - 71.4
     - 84.2
   * - bias start after release, ns
     - <= 500
     - 49
     - 66
     - 69
     - 62
     - 43
   * - bias start after a 10 us ramp, ns
     - <= 500
     - 0
     - 0
     - 0
     - 0
     - 0
   * - recovery from outputs at 0.1 V, ns
     - <= 500
     - 59.2
     - 83.5
     - 85.3
     - 77.7
     - 43.7
   * - output common-mode error, step, mV
     - <= 10
     - 6.6
     - 6.5
     - 8.1
     - 7.6
     - 3.0
   * - output common-mode error after wake-up, mV
     - <= 10
     - 6.6
     - 6.5
     - 1.6
     - 7.4
     - 1.5
   * - settled output to ready, ns
     - > 0
     - 441
     - 416
     - 415
     - 422
     - 456
   * - gain change, settling, ns
     - <= 80
     - 49.9
     - 61.0
     - 59.4
     - 46.9
     - 41.7
   * - gain change, settled output to ready, ns
     - > 0
     - 470
     - 459
     - 461
     - 473
     - 478
   * - model bandwidth error, %
     - <= 15
     - 2.8
     - 2.1
     - 2.9
     - 1.9
     - 3.0
   * - model bandwidth error at gain one, %
     - <= 15
     - 4.8
     - 4.5
     - 4.4
     - 3.0
     - 4.3
   * - model bandwidth error at gain four, %
     - <= 15
     - 0.0
     - 1.1
     - 0.8
     - 0.5
     - 1.2
   * - model bandwidth, MHz
     - >= 20
     - 69.6
     - 49.7
     - 53.8
     - 84.8
     - 98.0
   * - model gain-bandwidth, MHz
     - >= 60
     - 145
     - 110
     - 117
     - 159
     - 186

The power-down current counts the vdd current and the current that any other source drives into the macro through
its pins (inp, inn, vocm, ``pd`` and the three selects), worst of ``pd`` at vdd and at 1.08 V, and each hold lasts
until the current is flat. The controller is not part of that row. On its own digital supply of 1.08 V with ``en``
low it draws 16.51 uA with the 50 MHz clock running and 2.08 uA with the clock stopped at fast_hot, where the macro
draws 1.79 uA in the same run (transistors, OTA core extracted). The three select restorers take about 36 nA of the
macro's figure. Every bench runs with 1 TOhm from each node to ground (``rshunt``),
which lets the operating point converge and adds 0.1 to 0.2 nA to that current.

The 10 us supply ramp leaves the bias within 1 % of its operating current before the ramp ends, so that figure is
zero at every corner. The offset of 2.68 mV is the sigma of 100 fixed-seed samples on the drawn core; the
one-sided 95 % upper bound of that sigma is 3.04 mV, above the limit, so the stretch row is met by its figure but
not with 95 % confidence. The OTA schematic of the design before its second stage was widened gave 4.97 mV over the
same seeds, because each side of its input pair is one 16-finger device with one length draw, where the extraction
gives each finger its own (the design notes trace it device by device).

Distortion
----------

A full-scale differential sine (0.25 V peak at the pins, 0.5 V peak differential at the outputs) at 1 MHz and at
5 MHz, from the same run. The figures are in dB below the differential fundamental. No mismatch is drawn, so the
second harmonic is a floor of the simulation and not a figure of silicon, and it is printed only. The last row is
the input pair's share of the 5 MHz third harmonic from the stage equations (``make predict`` in the same run),
which leaves out the second stage and the high output's compression.

.. list-table:: Distortion at full scale, dB below the fundamental
   :header-rows: 1

   * - figure
     - typical
     - slow_cold
     - slow_hot
     - slow_hot_lowrc
     - fast_hot
   * - third harmonic, 1 MHz (row at least 80)
     - 93.9
     - 87.5
     - 82.5
     - 81.7
     - 91.9
   * - third harmonic, 5 MHz (row at least 66)
     - 81.9
     - 66.6
     - 78.3
     - 71.4
     - 84.2
   * - second harmonic, 1 MHz
     - 167.2
     - 160.8
     - 162.1
     - 164.6
     - 169.1
   * - second harmonic, 5 MHz
     - 136.0
     - 127.8
     - 133.9
     - 139.8
     - 146.7
   * - output common mode at twice the signal frequency, 1 MHz
     - 59.1
     - 50.8
     - 40.4
     - 36.6
     - 56.4
   * - output common mode at twice the signal frequency, 5 MHz
     - 54.8
     - 47.8
     - 42.0
     - 37.1
     - 57.7
   * - third harmonic at 5 MHz from the stage equations (pair alone)
     - 79.3
     - 70.1
     - 79.5
     - 90.0
     - 89.8

The plan's aims are 85 dB at 1 MHz and 70 dB at 5 MHz. The 1 MHz aim is missed at slow_hot and slow_hot_lowrc, where
the high output leaves the second stage 43 to 54 mV above saturation, and the 5 MHz aim at slow_cold, where the pair
carries the largest share of its current into the Miller capacitor. The output common mode moves at twice the signal
frequency by up to 1.5 % of the differential amplitude (36.6 dB below it at slow_hot_lowrc), which shows the high
output compressing.

Gain settings
-------------

The ``gains`` bench takes the closed-loop bandwidth, the differential loop, a full-scale step and the noise at gains
one and four, in one deck that switches the select sources between the two. Full scale is 0.5 V differential at the
outputs at every gain, so the input step is -0.5 V to +0.5 V at the pins at gain one and -0.125 V to +0.125 V at gain four.
Its rows and those of the model at each gain are the project's own. The figures are from the CI run of the Results
section, with the OTA core extracted and the other blocks schematic. Every row is met at every corner but the output
common mode, whose two rows stand open in ``signoff/pending``.

.. list-table:: Gain one
   :header-rows: 1

   * - figure
     - typical
     - slow_cold
     - slow_hot
     - slow_hot_lowrc
     - fast_hot
   * - closed-loop -3 dB bandwidth, MHz (row at least 20)
     - 70.4
     - 49.9
     - 54.9
     - 88.5
     - 101.8
   * - differential phase margin, deg (row at least 60)
     - 74.3
     - 76.2
     - 76.3
     - 69.3
     - 70.6
   * - open-loop gain with full-scale output, dB (row at least 60)
     - 67.2
     - 69.7
     - 62.9
     - 62.0
     - 60.6
   * - static gain error, % (row at most 0.5)
     - 0.13
     - 0.10
     - 0.19
     - 0.21
     - 0.26
   * - settling to 0.1 % of a full-scale step, ns (row at most 80)
     - 18.0
     - 28.3
     - 24.2
     - 18.8
     - 15.2
   * - input noise at 1 MHz, nV/rtHz (recorded)
     - 32.1
     - 33.3
     - 39.3
     - 37.7
     - 33.3
   * - output common-mode error, mV (row at most 10, open)
     - 18.8
     - 22.0
     - 19.9
     - 20.4
     - 12.8
   * - model bandwidth error, % (row at most 15)
     - 4.8
     - 4.5
     - 4.4
     - 3.0
     - 4.3

.. list-table:: Gain four
   :header-rows: 1

   * - figure
     - typical
     - slow_cold
     - slow_hot
     - slow_hot_lowrc
     - fast_hot
   * - closed-loop -3 dB bandwidth, MHz (row at least 20)
     - 32.5
     - 24.1
     - 25.5
     - 37.9
     - 44.1
   * - differential phase margin, deg (row at least 60)
     - 83.9
     - 85.5
     - 85.3
     - 80.8
     - 81.4
   * - open-loop gain with full-scale output, dB (row at least 60)
     - 68.8
     - 70.7
     - 63.4
     - 62.2
     - 62.5
   * - static gain error, % (row at most 0.5)
     - 0.18
     - 0.14
     - 0.28
     - 0.31
     - 0.36
   * - settling to 0.1 % of a full-scale step, ns (row at most 80)
     - 39.4
     - 55.2
     - 50.2
     - 34.2
     - 28.3
   * - input noise at 1 MHz, nV/rtHz (recorded)
     - 13.9
     - 13.8
     - 17.1
     - 16.4
     - 14.6
   * - output common-mode error, mV (row at most 10, open)
     - 1.8
     - 4.0
     - 10.7
     - 16.6
     - 5.9
   * - model bandwidth error, % (row at most 15)
     - 0.0
     - 1.1
     - 0.8
     - 0.5
     - 1.2

At typical the operating points of gain one converge only through ngspice's transient fallback, which the sign-off
command notes for the bench; the figures there lie between those of the neighbouring corners. Gain one's step settles
without a slow tail, because its switched resistor lowers the feedback factor at every frequency (design notes,
"Gain one's doublet tail"). Its input-referred noise is the larger because the loop's noise gain is 2.75 against the
signal gain of one. The output common mode follows the OTA input's level, 0.675 V at gain one against 0.70 V at gain
two, so at gain one it sits 12.8 to 22.0 mV from vocm (design notes and ``signoff/pending``).

A gain change is timed by the ``gain_change`` bench: the synthesised controller releases the driver at gain one with
+0.125 V at the pins, changes the code to gain four at 701 ns and back at 1301 ns, and the bench times the output to
0.1 % of its held value from the rise of each new select. Between the make and the break both taps are joined for
one clock period, through their pass devices.

.. list-table:: Gain change, from the CI run
   :header-rows: 1

   * - figure
     - typical
     - slow_cold
     - slow_hot
     - slow_hot_lowrc
     - fast_hot
   * - settling after the slower change, ns (row at most 80)
     - 49.9
     - 61.0
     - 59.4
     - 46.9
     - 41.7
   * - settled output to ready, ns (row more than 0)
     - 470
     - 459
     - 461
     - 473
     - 478

Behavioural model
-----------------

``model/babad.va`` (module ``babad_amp``, compiled by OpenVAF to ``build/model/babad.osdi``) stands in for the OTA,
the CMFB and the bias generator as one fully differential amplifier, while the rppd feedback network, the 50 Ohm
sources and the 1 pF loads stay as they are. Its ports are vdd, vss, vip, vin, vop, von, vocm and pd. The
differential transfer from the inputs to vop - von is

.. math::

   A(s) = a_0 \frac{1 + s/\omega_z}{(1 + s/\omega_{p1})(1 + s/\omega_{p2})}

The first stage is a tanh of the input over v_sat = slew_rate / (2 pi a0 fp1), so the output moves at most at the
slew rate. Each output is driven through ``rout`` towards vocm plus or minus half the signal, which holds the output
common mode at vocm. The enable follows a smooth step of pd against vdd/2 through six equal first-order states, whose
time constants add up to ``wake_delay``, and one more state of time constant ``wake_lag``. It scales the first stage
and the output conductance, so the outputs float in power-down. While the enable is partly on, the first stage also
follows the output, so the output leaves its floating value at the enabled slew rate instead of jumping to vocm, and
the DC gain stays a0 at every enable level. OpenVAF handles continuous-time behaviour only, so the model has no event
function.

.. list-table:: Parameters
   :header-rows: 1

   * - parameter
     - unit
     - meaning
   * - a0
     - V/V
     - DC gain with the feedback network as load
   * - fp1, fp2
     - Hz
     - poles
   * - fz
     - Hz
     - zero, negative in the right half-plane
   * - cin
     - F
     - differential input capacitance
   * - slew_rate
     - V/s
     - slew rate of the differential output
   * - wake_delay
     - s
     - enable delay, the sum of the six equal time constants
   * - wake_lag
     - s
     - time constant of the enable after the delay
   * - rout
     - Ohm
     - output resistance per side, 10 by default
   * - pd_width
     - V
     - width of the pd threshold, 20 mV by default

The command bench ``model`` (``python3 -m model.bench``) runs at every corner with the four leaf cells. It
simulates the transistor driver five times: the closed-loop AC response at gain two with two zero-volt sources
between the feedback nodes and the OTA inputs, so that the OTA's own transfer and input current are taken in the
loop with every load kept; the closed-loop AC response at gains four and one; the step of the step bench; and the
first release of the wake bench with ``pd`` from a source. Gain, poles and zero are fitted to the OTA's transfer at
gain two from 100 Hz up to its unity gain (``model/fit.py``), and the input capacitance is read at the closed-loop
bandwidth. The slew rate is then set so that the model's own step matches the transistors' slope within 2 %, and the
enable delay and lag so that the model's own wake run matches the transistors' 50 % and 0.1 % points within 1 %
(Levenberg-Marquardt on the logarithms of both). The 50 % point is the time from the fall of pd to the differential
output half its way from its power-down value to its active value. The small-signal parameters are never tuned to
the closed-loop bandwidth, which the model then gives in the same ladder at each gain with that gain's select
driven. Every closed-loop run must show the gain of its select within 5 % at 100 Hz.

The first gain-one branch of the ladder left a node between two capacitors with no DC path but leakage, which set
it differently in the transistors' and the model's operating points (design notes). The branch now has a DC path in
every state. The transistors' op at gain one still starts from the ladder's nodes in the model's gain-one op and from
the other nodes of their own gain-four op, and an AC run whose op needed a transient fails the bench.

.. list-table:: Model against the transistors at each gain, and the wake-up points (extracted core, programmable ladder, CI run)
   :header-rows: 1

   * - figure
     - typical
     - slow_cold
     - slow_hot
     - slow_hot_lowrc
     - fast_hot
   * - closed-loop bandwidth at gain one, model / transistors, MHz
     - 73.8 / 70.4
     - 52.1 / 49.9
     - 57.3 / 54.8
     - 91.1 / 88.5
     - 106.2 / 101.8
   * - closed-loop bandwidth at gain two, model / transistors, MHz
     - 69.6 / 67.7
     - 49.7 / 48.6
     - 53.8 / 52.3
     - 84.8 / 83.2
     - 98.0 / 95.1
   * - closed-loop bandwidth at gain four, model / transistors, MHz
     - 32.5 / 32.5
     - 23.8 / 24.0
     - 25.7 / 25.5
     - 38.1 / 37.9
     - 44.6 / 44.1
   * - bandwidth error at gains one, two and four, %
     - 4.8, 2.8, 0.0
     - 4.5, 2.1, 1.1
     - 4.4, 2.9, 0.8
     - 3.0, 1.9, 0.5
     - 4.3, 3.0, 1.2
   * - wake_delay, wake_lag, ns
     - 24.3, 14.6
     - 34.6, 17.9
     - 50.9, 14.3
     - 41.7, 23.1
     - 31.8, 3.4
   * - wake-up to 50 %, model / transistors, ns
     - 33.7 / 33.6
     - 48.9 / 48.9
     - 52.9 / 52.8
     - 47.0 / 47.0
     - 29.5 / 30.2
   * - wake-up to 0.1 %, model / transistors, ns
     - 56.0 / 55.9
     - 79.9 / 79.9
     - 87.0 / 86.6
     - 74.9 / 75.0
     - 45.9 / 43.7
   * - runs of the wake fit
     - 4
     - 4
     - 5
     - 4
     - 15

These figures are from the CI run of the Results section, with the OTA core extracted and the other blocks as
schematics. At fast_hot the wake fit ends at its limit of 15 runs with the 50 % point 2.4 % and the 0.1 % point 4.9 %
from the transistors', so the fit keeps its nearest result and says so. The two extra AC runs of the transistors
take about 5 s of the bench's minute.

The table below is from the CI run of the fixed gain-two network, whose model had a single enable lag of time
constant ``wake_tau`` tuned to the 0.1 % point.


.. list-table:: Model against the transistors (extracted core)
   :header-rows: 1

   * - figure
     - typical
     - slow_cold
     - slow_hot
     - slow_hot_lowrc
     - fast_hot
   * - a0, dB (zero input)
     - 68.3
     - 70.6
     - 64.9
     - 64.2
     - 62.3
   * - fp1, kHz
     - 55.4
     - 32.7
     - 66.7
     - 98.5
     - 142.3
   * - fp2, MHz
     - 2506
     - 4594
     - 6966
     - 609
     - 1240
   * - fz, MHz
     - -338
     - -290
     - -281
     - -387
     - -395
   * - cin, fF
     - 72.8
     - 72.6
     - 72.8
     - 73.4
     - 74.5
   * - slew rate, V/us
     - 107
     - 59
     - 107
     - 153
     - 175
   * - wake_tau, ns
     - 51.5
     - 74.6
     - 82.9
     - 73.3
     - 37.1
   * - closed-loop bandwidth, model / transistors, MHz
     - 82.4 / 80.1
     - 56.2 / 55.1
     - 62.4 / 60.7
     - 100.5 / 98.2
     - 121.5 / 118.2
   * - bandwidth error, %
     - 2.8
     - 2.0
     - 2.8
     - 2.3
     - 2.8
   * - settling to 0.1 %, model / transistors, ns
     - 18.4 / 17.0
     - 31.8 / 28.8
     - 23.5 / 23.4
     - 16.9 / 17.3
     - 14.6 / 14.1
   * - wake-up to 0.1 %, model / transistors, ns
     - 55.3 / 56.2
     - 78.2 / 79.7
     - 86.6 / 86.2
     - 76.0 / 75.5
     - 45.0 / 44.7
   * - run time, model / transistors, s
     - 1.00 / 33.5
     - 1.06 / 51.0
     - 0.80 / 35.2
     - 1.01 / 38.8
     - 0.86 / 38.2

The run times are the ngspice wall times of the AC, step and wake runs of each, measured in the same bench run (the
model's last runs, after the search for its slew rate and wake time). The model takes 2.1 % to 3.0 % of the
transistors' time. The model's settling is 10.4 % longer than the transistors' at slow_cold because only the
slope and the small-signal response are fitted, and no row holds the model's settling. At slow_hot the transistors'
step is limited by the loop's bandwidth rather than by slewing, and the model's slope stops short of theirs, so its
slew rate is left where the slope stops rising (design notes). At slow_cold and slow_hot the fit puts the second
pole far above the unity gain, where it does nothing, so the model there is one pole and the zero. The fitted a0 is
at zero input, where the open-loop gain row takes the worse of zero and full-scale input, so the two differ at the
hot corners.

The model fault of the sign-off configuration puts the beta multiplier's resistor at four times its length in the
bias schematic. It moves the fitted parameters (at slow_hot a0 from 64.9 dB to 55.0 dB, gain-bandwidth from 117 MHz
to 39.2 MHz, slew rate from 107 V/us to 23 V/us) and fails the model's gain-bandwidth row. The model's closed-loop
bandwidth stays at 25.5 MHz there, because the faulted loop peaks (design notes, Controller and model).

Predictions
-----------

``model/predict.py`` applies the stage equations to the gm/ID tables of ``model/gmid.py``, with every size read
from the netlists, and compares them with the OTA schematic at typical (``make predict`` in the same CI run). All
five figures are within the project's 15 % goal. The phase margin holds the second pole, the nulling zero, the pole at the cascode
source and the feedback factor of the rppd ladder with its own capacitance and the OTA's input capacitance (design
notes, Phase margin of the stage equations). The report also gives the input pair's share of the 5 MHz third
harmonic at every corner.

.. list-table::
   :header-rows: 1

   * - figure
     - predicted
     - schematic
     - error
   * - gain-bandwidth, MHz
     - 179.8
     - 164.4
     - +9.4 %
   * - phase margin, deg
     - 74.5
     - 72.0
     - +3.5 %
   * - open-loop gain, dB
     - 65.0
     - 67.7
     - -4.0 %
   * - slew rate, V/us
     - 54.2
     - 48.7
     - +11.2 %
   * - supply current, mA
     - 1.43
     - 1.40
     - +2.2 %

Area
----

.. list-table::
   :header-rows: 1

   * - block
     - area
     - source
   * - babad_ota, drawn core
     - 18532 um2 (203.2 x 91.2 um), 1482 fF of extracted wiring
     - Magic layout, kit DRC clean, LVS match
   * - babad_ctrl, placed and routed
     - 2052 um2 of cells (142 cells, 18 flip-flops) in a 100.8 x 102.1 um core, 19.9 % used; the die is
       141.1 x 147.4 um with the stock power ring
     - stock OpenROAD flow, one run of ``sh flow/run.sh`` on the controller with the gain selects
   * - babad_ctrl, netlist in the wake bench
     - 1662 um2 of cells (99 cells, 18 flip-flops)
     - Yosys on the typical Liberty (``make ctrl``)
   * - babad_cmfb, babad_bias, babad_fb
     - not drawn
     - schematic

The controller's core is set by the stock flow's power ring, which needs 100 um or more, not by its cells. The
macro's total area is not known until the CMFB, the bias generator and the feedback network are drawn.

.. list-table:: Drawn core rules
   :header-rows: 1

   * - rule
     - figure
   * - largest distance from N+ to a substrate tie (LU.b, at most 20 um)
     - 5.6 um (``tools/rule_latchup.py``)
   * - worst wide-metal spacing margin
     - +0.02 um on Metal2 (``tools/rule_wide_metal.py``)

.. image:: plots/layout.png

.. image:: plots/ctrl_layout.png

Open rows
---------

``signoff/pending`` lists what the design misses. Every part, cell and fault of the specification is built.

* The crossing of fast devices at 1.08 V and 125 C with bcs passives (``make crossings``): open-loop gain 57.5 dB
  against 60 dB (58.5 and 56.5 dB with the OTA input at 0.675 and 0.72 V), output common-mode error 16.1 mV
  against the project's 10 mV, and a third harmonic at 1 MHz 78.9 dB below the fundamental against the project's
  80 dB. No corner of the specification holds that crossing. The design notes give the cause and the six attempts
  made on it.
* The output common mode at gain one, 12.8 to 22.0 mV from vocm at the five corners (22.0 mV at slow_cold), and at
  gain four with full-scale output, up to 16.6 mV (slow_hot_lowrc), against the project's 10 mV of gain two. The OTA
  input sits 25 mV lower at gain one and 20 mV higher at gain four, which moves the OTA tail mirror's current through
  its output conductance while the CMFB's tails, cascoded from vocm, stay. No repair has been tried yet. With these
  two rows open the driver's configuration ends in SIGNOFF OPEN.

Crossings of the ranges
-----------------------

Outside the five corners the ranges of the specification also cross. ``make crossings`` runs every bench but the
mismatch run at four more corners (``sweeps/crossings.toml``). The figures below are from ``JOBS=7 make crossings``
on 2026-12-26 with the programmable ladder, the OTA core extracted and the other blocks schematic. It is a record
and gates nothing.

.. list-table::
   :header-rows: 1

   * - figure
     - ss, 1.08 V, -40 C, bcs
     - ff, 1.32 V, 125 C, wcs
     - ff, 1.32 V, -40 C, wcs
     - ff, 1.08 V, 125 C, bcs
   * - bandwidth, MHz
     - 77.2
     - 59.6
     - 55.6
     - 88.2
   * - phase margin, differential, deg
     - 69.1
     - 75.5
     - 76.5
     - 68.7
   * - phase margin, common mode, deg
     - 62.4
     - 70.9
     - 69.6
     - 67.0
   * - open-loop gain, dB
     - 69.1
     - 62.3
     - 70.2
     - 57.6 (missed)
   * - open-loop gain, OTA input at 0.675 V, dB
     - 69.5
     - 62.4
     - 70.4
     - 58.5 (missed)
   * - open-loop gain, OTA input at 0.72 V, dB
     - 68.8
     - 62.1
     - 70.0
     - 56.5 (missed)
   * - settling, ns
     - 23.9
     - 19.0
     - 23.4
     - 17.4
   * - gain error, %
     - 0.10
     - 0.22
     - 0.09
     - 0.31
   * - wake-up, pd from the controller, ns
     - 65.5
     - 54.4
     - 52.0
     - 69.5
   * - recovery from outputs at 0.1 V, ns
     - 79.5
     - 53.8
     - 51.4
     - 69.9
   * - settled output to ready, ns
     - 420
     - 446
     - 448
     - 430
   * - output common-mode error after wake-up, mV
     - 7.1
     - 1.5
     - 2.2
     - 16.1 (missed)
   * - output common-mode error, step, mV
     - 7.1
     - 2.3
     - 2.2
     - 16.1 (missed)
   * - third harmonic at 1 MHz, dB below the fundamental
     - 88.4
     - 92.2
     - 98.6
     - 78.9 (missed)
   * - third harmonic at 5 MHz, dB below the fundamental
     - 80.2
     - 87.8
     - 72.1
     - 68.5
   * - gain change, settling, ns
     - 47.3
     - 53.0
     - 54.7
     - 45.2
   * - gain change, settled output to ready, ns
     - 473
     - 467
     - 465
     - 475
   * - gain one: phase margin, deg
     - 69.4
     - 77.9
     - 78.8
     - 70.7
   * - gain one: open-loop gain, dB
     - 69.2
     - 61.4
     - 69.3
     - 57.5 (missed)
   * - gain one: settling, ns
     - 24.9
     - 21.8
     - 25.4
     - 16.3
   * - gain one: output common-mode error, mV
     - 22.1 (missed)
     - 12.2 (missed)
     - 14.1 (missed)
     - 15.9 (missed)
   * - gain four: phase margin, deg
     - 81.2
     - 86.2
     - 86.6
     - 81.4
   * - gain four: open-loop gain, dB
     - 70.2
     - 63.3
     - 71.3
     - 57.9 (missed)
   * - gain four: settling, ns
     - 37.3
     - 42.7
     - 46.6
     - 32.3
   * - gain four: output common-mode error, mV
     - 2.9
     - 6.0
     - 6.1
     - 23.5 (missed)
   * - model bandwidth error, %
     - 1.8
     - 8.1
     - 7.5
     - 2.4
   * - noise, nV/rtHz
     - 13.5
     - 18.0
     - 13.7
     - 17.1
   * - bias start after release, ns
     - 63
     - 48
     - 42
     - 52
   * - power-down current, uA
     - 0.001088
     - 1.791
     - 0.007275
     - 1.683
   * - active supply current, mA (held at typical alone)
     - 1.05
     - 1.88
     - 1.10
     - 2.17

Fast devices at 1.08 V and 125 C are the worst case for the open-loop gain, the output common mode and the 1 MHz
third harmonic, which no corner of the specification holds, and the open-loop gain there misses at every gain. The
output common mode at gain one misses at every crossing, as at the five corners.

Plots
-----

The closed-loop, step, wake-up and loop plots are of the typical corner of the CI run above, drawn by
``tools/plots.py`` (which needs matplotlib) from the run folders that ``signoff run`` leaves. The layout plots are
drawn from the GDS by KLayout (``make pictures``) and by the stock flow.

.. image:: plots/closed_loop.png
.. image:: plots/step.png
.. image:: plots/wake.png
.. image:: plots/loops.png

How each figure is taken
------------------------

Every analog bench drives the macro from a 50 Ohm source per side with edges of 1 ns, loads each output with 1 pF,
and takes input figures at the pins. Final values of the step, wake and bias start-up benches come from an active
operating point at the same corner. A run that ends outside the band of that point reports the whole record length,
and an operating point that carries no bias current is refused.

.. list-table::
   :header-rows: 1

   * - bench
     - method
   * - closed_loop
     - .ac, -3 dB of (outp - outn) / (inp - inn) against its low-frequency value
   * - loop_dm
     - double injection between the feedback network and the OTA inputs, differential, at zero and at full-scale
       input; the lower margin and the lower gain, the gain as (outp - outn) over the OTA input in the closed loop
   * - loop_cm
     - double injection at the OTA outputs, common mode; the output common mode returns both through the CMFB and
       through the feedback network, and both paths start there
   * - step
     - .tran of a -0.25 V to +0.25 V step at the pins; settling from the start of the input edge to the last exit
       from 0.1 % of the final value; gain error from operating points at both ends
   * - wake
     - .tran with +0.25 V held at the pins and ``pd`` from the synthesised controller (Yosys netlist of sg13g2
       standard cells, clock of 50 MHz with 0.2 ns edges through a clock buffer, reset released at 5 ns, ``en``
       raised at 23 ns), then again with both outputs held at 0.1 V until the release; wake-up from the fall of
       ``pd``, and the ready margin from the settled output to the rise of ``ready`` at the worse release. The
       final value comes from an operating point with the digital supply at zero, where ``pd`` floats to
       118 mV or less and the output equals that of an operating point with ``pd`` at 0 V
   * - noise
     - .noise at 1 MHz with noiseless source resistors, divided by the gain from the pins at 1 MHz
   * - gains
     - the closed_loop, loop_dm, step and noise methods at gains one and four in one deck, with the top level drawn
       out as in loop_dm and its injection sources at zero outside the loop runs. Full scale at the pins is
       0.5 V / g differential, behind 50 Ohm sources raised by (Rin + 50) / Rin with Rin = 9 kOhm / (g + 1); the
       gain error is against g, and a closed-loop gain more than 10 % from g fails the run
   * - distortion
     - .tran of a full-scale sine from the operating point at phase zero, 0.128125 V peak per side around 0.75 V
       behind the 50 Ohm sources (about 0.5 V peak differential at the outputs), at 1 MHz and at 5 MHz, with
       reltol 1e-5 and a maximum step of a 2000th of the period set in the deck. After a lead-in of 0.5 us, one
       period at 1 MHz and two at 5 MHz are read by a single-bin DFT on a uniform grid interpolated from
       ngspice's points. The rows take the third harmonic's distance below the fundamental in dB, so 80 dB is
       -80 dBc. The second harmonic and the output common mode at twice the signal frequency, against the
       differential fundamental, are printed only. No mismatch is drawn, so the second harmonic is a floor of the
       simulation and not a figure of silicon
   * - supply
     - .tran, active, then power-down with ``pd`` at vdd for 500 us and at 1.08 V for 100 us, each read over the
       end of its hold. A window fails when the mean of its last fifth differs from that of its first by more
       than 1 % of its mean, or 10 pA where that is larger. The controller sits beside the macro with ``en`` low,
       its clock buffer and ``ready`` load on a supply of their own, and its current is averaged over ten whole
       clock periods and, with the clock stopped, over the end of the second hold
   * - bias_start
     - .tran of a bench mirror of vbn after a pd release and after a 10 us supply ramp from zero
   * - offset
     - .tran to a settled output at zero input, half the differential output, 30 mismatch samples for the locked
       row and 100 for the project's row ``offset_100``, whose sigma gives the 95 % upper bound
   * - model
     - the transistor and model runs of the behavioural model section, in one command at each corner
   * - logic
     - Icarus run of the self-checking testbench below, three copies side by side
   * - reset
     - Icarus run of six controllers from the unknown power-up state, inputs at x, 0 or 1 in reset, and en low or
       high and a gain code of 0, 2 or 3 after release; counts every output at x or z, before the first edge, in
       reset and at each of the 37 edges after release
   * - flow
     - the stock OpenROAD flow on the controller at 50 MHz (CORNERS = slow fast, 5 % derate in the constraints),
       then OpenSTA on the routed netlist and its parasitics with one Liberty at a time (slow 1.08 V 125 C, fast
       1.32 V -40 C); violations are the detailed-route DRC entries plus the antenna nets after repair

.. list-table:: Controller testbench copies
   :header-rows: 1

   * - copy
     - wake_cycles
     - modelled settling after pd falls
     - modelled settling after a select changes
   * - the specification's wake-up
     - 25
     - 500 ns
     - 500 ns
   * - slowest transistor wake-up (slow_hot)
     - 5
     - 86 ns
     - 86 ns
   * - setting of 0
     - 0
     - 20 ns
     - 20 ns

.. list-table:: Failures the controller testbench counts
   :header-rows: 1

   * - check
     - counted when
   * - ready against the count
     - at any edge, ready differs from the bench's own count, which is high exactly when pd is low, one select is
       high and wake_cycles edges (at least one) have passed since the last fall of pd or of a select
   * - ready against the driver
     - ready rises before the modelled output has settled
   * - no select
     - no select is high, at any instant
   * - make before break
     - a select rises on the edge at which another falls, two rise on one edge, three are high, two are high for
       more than one period, the new select falls at the break, or a select rises while pd is high
   * - two selects in power-down
     - two selects are high while pd is high, seen at the falling clock edge
   * - reset
     - pd is not high, ready not low or the selects other than sel2 alone in reset, and for four edges after
       release with en low (and code 0 applied) and two with en high; also reset with ready high, in the middle of
       a count, at gain four and during a change
   * - en pulses
     - pulses of 0.4, 1 and 1.6 periods, high from low and low from high, starting 0, 0.1, 5, 10, 15 and 19.9 ns
       after an edge: pd either stays still, and ready with it, or makes one excursion that matches the edges that
       could sample the pulse, two edges later
   * - en falling during the count
     - en falls half a period after pd fell, in the middle of the count and at the last moment that can still stop
       ready: pd must rise three edges after en falls and ready must not rise
   * - gain codes
     - codes 3, 0, 3, 2, 3, 1, 1, 2, 0, 1 in turn with the driver settled, which covers the six changes between
       legal codes, the illegal code at each select and a repeated code: the old select alone is high after the
       edge that registers the code, both after the next edge and the new one alone after the one after that; code
       3 and a repeated code move nothing
   * - a change during the count
     - a new code half a period after pd fell, in the middle of the count, and where its make falls on the edge
       before or on the edge at which ready would rise
   * - a change in power-down
     - a code applied while pd is high: the select keeps its value in power-down and the new one rises on the
       first edge with pd low; with code 3 applied after it, the select stays
   * - a change near the rise of pd
     - codes whose make would fall from two edges before to three edges after the edge at which pd rises: a make
       before that edge completes, one on or after it waits for the next fall of pd
   * - a code at every edge
     - fifteen codes on consecutive edges, then the last one held: the select settles to the decoded code
