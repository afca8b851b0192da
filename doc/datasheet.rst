BABAD datasheet
===============

BABAD is a fully differential ADC driver of gain two on IHP SG13G2 sg13_lv devices. It drives 1 pF on each output
at an output common mode set by vocm, from a source at 0.75 V common mode, and powers down on ``pd``. A two-stage
Miller OTA with an NMOS input pair and a nulling resistor sits inside an rppd feedback network (Rin = 3 kOhm,
Rf = 6 kOhm per side, 10 and 20 of 30 identical 300 Ohm units). A differential difference pair holds the output
common mode, and a beta-multiplier bias generator feeds every block and opens every path from vdd to vss in
power-down. A small controller, ``babad_ctrl``,
turns the sensor chip's enable into ``pd`` and raises ``ready`` once the driver has had its wake-up time.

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
     - differential input, common mode 0.75 V, full scale ±0.25 V at the pins
   * - outp, outn
     - output
     - outp - outn = +2 (inp - inn), 1 pF each
   * - vocm
     - input
     - output common mode, 0.6 V; it feeds one divider (5 uA) and two cascode gates
   * - pd
     - input
     - power-down when high; restored to the vdd level inside, so it may come from a 1.08 V digital supply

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
   * - wake_cycles[4:0]
     - input
     - wake-up time in clock periods, static; 25 gives 500 ns, and 0 acts as 1
   * - pd
     - output
     - to the macro's pd pin
   * - ready
     - output
     - high while the driver is settled

Operation
---------

In operation the output common mode is held at vocm by the common-mode feedback and the differential output is
twice the input at the pins. With ``pd`` high the bias lines are clamped, every path from vdd to vss is opened by a
short-channel device, and the outputs float. Each output then follows the opposite input through Rf and Rin, so the
differential output in power-down is minus the input. After ``pd`` falls the bias starts in under 70 ns and the
output settles to 0.1 % of its final value in under 90 ns at every corner.

The controller samples ``en`` through two flip-flops. ``pd`` is a register and follows the synchronised enable,
inverted, so it falls on the third rising clock edge after ``en`` rises. A counter runs while ``pd`` is low and
``ready`` rises exactly ``wake_cycles`` periods after ``pd`` falls. When the synchronised enable falls, ``pd`` rises
and ``ready`` is cleared on the same edge. Nothing but the synchroniser reads ``en``, so an enable pulse either
passes it whole or is not seen at all.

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
   * - count[4:0]
     - 0
     - 0 while pd is high, else count + 1 until count + 1 reaches wake_cycles
   * - ready
     - 0
     - en_sync and not pd and count + 1 at least wake_cycles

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

Every figure in this section is from one run of ``.ci/run`` on a fresh clone with an empty HOME (2026-12-25,
``signoff run`` on ``signoff/babad.toml`` and ``signoff/babad_ota.toml``, five corners, 30 and 100 fixed-seed
mismatch samples for the offset). The OTA core is the extracted layout, with capacitance only, and the CMFB, the bias
generator and the feedback network are schematics, so a figure marked extracted is of the extracted core in a
schematic driver. The sign-off command labels these rows "on the schematic" because three blocks are schematics.
The model rows compare the Verilog-A model with that same driver. The limits are the specification's except those
marked as project rows.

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
     - 55.2 MHz
     - slow_cold
     - 35.2 MHz
   * - phase margin, differential loop
     - extracted
     - at least 60 deg
     - 66.6 deg
     - fast_hot
     - 6.6 deg
   * - phase margin, common-mode loop
     - extracted
     - at least 60 deg
     - 64.4 deg
     - fast_hot
     - 4.4 deg
   * - open-loop gain
     - extracted
     - at least 60 dB
     - 61.1 dB
     - slow_hot_lowrc
     - 1.1 dB
   * - settling to 0.1 %, -0.25 V to +0.25 V step
     - extracted
     - at most 80 ns
     - 28.6 ns
     - slow_cold
     - 51.4 ns
   * - static gain error at typical
     - extracted
     - at most 0.5 %
     - 0.12 %
     - typical
     - 0.38 %
   * - static gain error
     - extracted
     - at most 0.5 %
     - 0.22 %
     - fast_hot
     - 0.28 %
   * - wake-up to 0.1 %, pd from the controller
     - extracted
     - at most 500 ns
     - 83.0 ns
     - slow_hot
     - 417 ns
   * - input noise at 1 MHz
     - extracted
     - at most 20 nV/rtHz
     - 18.4 nV/rtHz
     - slow_hot
     - 1.6 nV/rtHz
   * - power-down current
     - extracted
     - at most 2 uA
     - 1.79 uA
     - fast_hot (alone)
     - 0.21 uA
   * - active supply current
     - extracted
     - at most 1.5 mA
     - 1.40 mA
     - typical (alone)
     - 0.10 mA
   * - bias start after power-down release
     - extracted
     - at most 500 ns
     - 67 ns
     - slow_hot
     - 433 ns
   * - bias start after a 10 us supply ramp
     - extracted
     - at most 500 ns
     - 0 ns (settled before the ramp ends)
     - every corner
     - 500 ns
   * - input offset sigma (stretch)
     - extracted
     - at most 3 mV
     - 2.73 mV (95 % upper bound 3.09 mV)
     - typical, 100 samples (2.61 mV over the first 30, the locked row)
     - 0.27 mV
   * - model bandwidth against the transistors
     - model and extracted
     - at most 15 %
     - 4.7 %
     - slow_hot
     - 10.3 %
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
     - 13.83 ns
     - slow Liberty
     - 13.83 ns
   * - controller hold slack, slow corner, 5 % derate
     - routed netlist
     - at least 0 ns
     - 0.40 ns
     - slow Liberty
     - 0.40 ns
   * - controller setup slack, fast corner, 5 % derate
     - routed netlist
     - at least 0 ns
     - 15.10 ns
     - fast Liberty
     - 15.10 ns
   * - controller hold slack, fast corner, 5 % derate
     - routed netlist
     - at least 0 ns
     - 0.17 ns
     - fast Liberty
     - 0.17 ns
   * - recovery with both outputs held at 0.1 V (project row)
     - extracted
     - at most 500 ns
     - 83.5 ns
     - slow_hot
     - 416 ns
   * - output common-mode error, step (project row)
     - extracted
     - at most 10 mV
     - 7.8 mV
     - slow_hot
     - 2.2 mV
   * - output common-mode error, 500 ns after release (project row)
     - extracted
     - at most 10 mV
     - 7.6 mV
     - slow_hot_lowrc
     - 2.4 mV
   * - settled output to ready, synthesised controller (project row)
     - extracted and standard cells
     - more than 0 ns
     - 416 ns
     - slow_hot
     - 416 ns
   * - model closed-loop bandwidth (project row)
     - model
     - at least 20 MHz
     - 56.2 MHz
     - slow_cold
     - 36.2 MHz
   * - model gain-bandwidth (project row)
     - model
     - at least 60 MHz
     - 113 MHz
     - slow_cold
     - 53 MHz
   * - controller on its digital supply, en low, clock running (project row, beside the power-down row)
     - standard cells
     - no limit (bound at 0)
     - 7.91 uA
     - fast_hot (alone)
     - recorded
   * - controller on its digital supply, en low, clock stopped (project row, beside the power-down row)
     - standard cells
     - no limit (bound at 0)
     - 0.99 uA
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
     - 79.9
     - 55.2
     - 60.2
     - 97.6
     - 118.3
   * - phase margin, differential, deg
     - >= 60
     - 71.0
     - 73.8
     - 73.3
     - 67.4
     - 66.6
   * - phase margin, common mode, deg
     - >= 60
     - 66.6
     - 68.9
     - 70.7
     - 65.1
     - 64.4
   * - open-loop gain, dB
     - >= 60
     - 67.3
     - 69.0
     - 62.3
     - 61.1
     - 62.1
   * - settling to 0.1 %, ns
     - <= 80
     - 17.1
     - 28.6
     - 23.5
     - 17.0
     - 13.9
   * - gain error, %
     - <= 0.5
     - 0.12
     - 0.10
     - 0.19
     - 0.21
     - 0.22
   * - wake-up to 0.1 %, ns
     - <= 500
     - 53.8
     - 75.8
     - 83.0
     - 72.4
     - 42.8
   * - input noise at 1 MHz, nV/rtHz
     - <= 20
     - 15.0
     - 13.9
     - 18.4
     - 17.1
     - 16.5
   * - bias start after release, ns
     - <= 500
     - 48
     - 63
     - 67
     - 60
     - 42
   * - bias start after a 10 us ramp, ns
     - <= 500
     - 0
     - 0
     - 0
     - 0
     - 0
   * - recovery from outputs at 0.1 V, ns
     - <= 500
     - 56.4
     - 79.4
     - 83.5
     - 75.0
     - 43.6
   * - output common-mode error, step, mV
     - <= 10
     - 6.0
     - 5.4
     - 7.8
     - 7.6
     - 4.5
   * - output common-mode error after wake-up, mV
     - <= 10
     - 6.0
     - 5.4
     - 1.9
     - 7.6
     - 3.1
   * - settled output to ready, ns
     - > 0
     - 443
     - 420
     - 416
     - 425
     - 456
   * - model bandwidth error, %
     - <= 15
     - 2.6
     - 1.8
     - 4.7
     - 2.4
     - 2.9
   * - model bandwidth, MHz
     - >= 20
     - 82.0
     - 56.2
     - 63.0
     - 99.8
     - 121.5
   * - model gain-bandwidth, MHz
     - >= 60
     - 148
     - 113
     - 119
     - 163
     - 191

The power-down current counts the vdd current and the current that any other source drives into the macro through
its pins (inp, inn, vocm and ``pd``), worst of ``pd`` at vdd and at 1.08 V, and each hold lasts until the current
is flat. The controller is not part of that row. On its own digital supply of 1.08 V with ``en`` low it draws
7.91 uA with the 50 MHz clock running and 0.99 uA with the clock stopped at fast_hot, where the macro draws 1.79 uA
in the same run (``signoff sim signoff/babad.toml supply --corner fast_hot``, transistors, OTA core extracted,
2026-12-25). At typical the same bench gives 7.23 uA and 6.7 nA for the controller and 6.9 nA for the macro.

The 10 us supply ramp leaves the bias within 1 % of its operating current before the ramp ends, so that figure is
zero at every corner. The offset of 2.73 mV is the sigma of 100 fixed-seed samples on the drawn core; the
one-sided 95 % upper bound of that sigma is 3.09 mV, above the limit, so the stretch row is met by its figure but
not with 95 % confidence. The OTA schematic gives 4.97 mV over the same seeds because each side of its input pair
is one 16-finger device with one length draw, where the extraction gives each finger its own (the design notes
trace it device by device).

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
common mode at vocm. A first-order enable state with time constant ``wake_tau`` follows a smooth step of pd against
vdd/2 and scales the first stage and the output conductance, so the outputs float in power-down. OpenVAF handles
continuous-time behaviour only, so the model has no event function.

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
   * - wake_tau
     - s
     - enable time constant
   * - rout
     - Ohm
     - output resistance per side, 10 by default
   * - pd_width
     - V
     - width of the pd threshold, 20 mV by default

The command bench ``model`` (``python3 -m model.bench``) runs at every corner with the four leaf cells. It
simulates the transistor driver three times: the closed-loop AC response with two zero-volt sources between the
feedback nodes and the OTA inputs, so that the OTA's own transfer and input current are taken in the loop with every
load kept; the step of the step bench; and the first release of the wake bench with ``pd`` from a source. Gain,
poles and zero are fitted to the OTA's transfer from 100 Hz up to its unity gain (``model/fit.py``), and the input
capacitance is read at the closed-loop bandwidth. The slew rate and the enable time constant are then set so that
the model's own step and wake runs match the transistors' slope and wake-up within 2 %. The small-signal parameters
are never tuned to the closed-loop bandwidth, which the model then gives in the same network.

.. list-table:: Model against the transistors (extracted core)
   :header-rows: 1

   * - figure
     - typical
     - slow_cold
     - slow_hot
     - slow_hot_lowrc
     - fast_hot
   * - a0, dB (zero input)
     - 67.9
     - 70.0
     - 64.6
     - 63.9
     - 63.0
   * - fp1, kHz
     - 59.5
     - 35.5
     - 70.6
     - 104.5
     - 135.1
   * - fp2, MHz
     - 6.5e3
     - 6.5e5
     - 8.2e22
     - 738
     - 1765
   * - fz, MHz
     - -356
     - -308
     - -291
     - -421
     - -417
   * - cin, fF
     - 72.8
     - 72.6
     - 72.8
     - 73.5
     - 74.5
   * - slew rate, V/us
     - 111
     - 60
     - 107
     - 156
     - 195
   * - wake_tau, ns
     - 49.7
     - 71.2
     - 79.5
     - 70.7
     - 38.0
   * - closed-loop bandwidth, model / transistors, MHz
     - 82.0 / 79.9
     - 56.2 / 55.2
     - 63.0 / 60.2
     - 99.8 / 97.5
     - 121.5 / 118.0
   * - bandwidth error, %
     - 2.6
     - 1.8
     - 4.7
     - 2.4
     - 2.9
   * - settling to 0.1 %, model / transistors, ns
     - 18.3 / 17.0
     - 31.4 / 28.6
     - 23.4 / 23.5
     - 16.3 / 17.0
     - 13.9 / 13.9
   * - wake-up to 0.1 %, model / transistors, ns
     - 54.0 / 54.9
     - 76.0 / 77.4
     - 84.6 / 84.2
     - 75.1 / 73.7
     - 44.3 / 44.1
   * - run time, model / transistors, s
     - 1.05 / 49.1
     - 1.10 / 38.6
     - 1.10 / 49.9
     - 1.05 / 39.5
     - 1.10 / 58.6

The run times are the ngspice wall times of the AC, step and wake runs of each, measured in the same bench run (the
model's last runs, after the search for its slew rate and wake time). The model takes 1.9 % to 2.9 % of the
transistors' time. The model's settling is up to 10 % longer than the transistors' at slow_cold because only the
slope and the small-signal response are fitted, and no row holds the model's settling. At typical, slow_cold and
slow_hot the fit puts the second pole far above the unity gain, where it does nothing, so the model there is one
pole and the zero. The fitted a0 is at zero
input, where the open-loop gain row takes the worse of zero and full-scale input, so the two differ at the hot
corners.

The model fault of the sign-off configuration puts the beta multiplier's resistor at four times its length in the
bias schematic. It moves the fitted parameters (at slow_hot a0 from 64.6 dB to 55.1 dB, gain-bandwidth from 119 MHz
to 40.1 MHz, slew rate from 107 V/us to 24 V/us) and fails the model's gain-bandwidth row. The model's closed-loop
bandwidth stays at 25.8 MHz there, because the faulted loop peaks (design notes, Controller and model).

Predictions
-----------

``model/predict.py`` applies the stage equations to the gm/ID tables of ``model/gmid.py``, with every size read
from the netlists, and compares them with the OTA schematic at typical (``make predict``). All five figures are
within the project's 15 % goal. The phase margin holds the second pole, the nulling zero, the pole at the cascode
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
     - 177.6
     - 166.7
     - +6.6 %
   * - phase margin, deg
     - 74.1
     - 72.4
     - +2.3 %
   * - open-loop gain, dB
     - 64.0
     - 67.3
     - -4.9 %
   * - slew rate, V/us
     - 54.2
     - 49.9
     - +8.5 %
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
     - 998 um2 of cells (68 cells) in a 100.8 x 102.1 um core, 9.7 % used; the die is 141.1 x 147.4 um with the
       stock power ring
     - stock OpenROAD flow, flow bench
   * - babad_ctrl, netlist in the wake bench
     - 784 um2 of cells (45 cells, 9 flip-flops)
     - Yosys on the typical Liberty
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

* The crossing of fast devices at 1.08 V and 125 C with bcs passives (``make crossings``): open-loop gain 57.6 dB
  against 60 dB and output common-mode error 14.1 mV against the project's 10 mV. No corner of the specification
  holds that crossing; the design notes give the cause of the gain loss.

Crossings of the ranges
-----------------------

Outside the five corners the ranges of the specification also cross. ``make crossings`` runs every bench but the
mismatch run at four more corners (``sweeps/crossings.toml``). The figures below are from those benches run on
2026-12-25 as single ``signoff sim sweeps/crossings.toml BENCH --corner CROSSING`` commands, four at a time, with
the OTA core extracted and the other blocks schematic. It is a record and gates nothing.

.. list-table::
   :header-rows: 1

   * - figure
     - ss, 1.08 V, -40 C, bcs
     - ff, 1.32 V, 125 C, wcs
     - ff, 1.32 V, -40 C, wcs
     - ff, 1.08 V, 125 C, bcs
   * - bandwidth, MHz
     - 88.9
     - 72.0
     - 65.3
     - 106.1
   * - phase margin, differential, deg
     - 68.3
     - 73.1
     - 74.3
     - 67.6
   * - phase margin, common mode, deg
     - 62.3
     - 70.8
     - 69.5
     - 66.7
   * - open-loop gain, dB
     - 68.4
     - 62.8
     - 69.6
     - 57.6 (missed)
   * - settling, ns
     - 22.4
     - 19.9
     - 23.8
     - 15.2
   * - gain error, %
     - 0.11
     - 0.20
     - 0.10
     - 0.30
   * - wake-up, pd from the controller, ns
     - 63.5
     - 53.8
     - 50.9
     - 69.2
   * - recovery from outputs at 0.1 V, ns
     - 74.7
     - 53.3
     - 49.3
     - 69.7
   * - settled output to ready, ns
     - 425
     - 446
     - 449
     - 430
   * - output common-mode error after wake-up, mV
     - 6.1
     - 2.9
     - 1.6
     - 14.1 (missed)
   * - model bandwidth error, %
     - 1.9
     - 8.4
     - 6.1
     - 2.6
   * - output common-mode error, step, mV
     - 6.1
     - 3.6
     - 1.6
     - 14.1 (missed)
   * - noise, nV/rtHz
     - 13.0
     - 17.8
     - 13.5
     - 16.8
   * - bias start after release, ns
     - 60
     - 47
     - 41
     - 51
   * - power-down current, uA
     - 0.0001
     - 1.79
     - 0.004
     - 1.71
   * - active supply current, mA (held at typical alone)
     - 1.05
     - 1.87
     - 1.10
     - 2.17

Fast devices at 1.08 V and 125 C are the worst case for the open-loop gain and the output common mode, which no
corner of the specification holds.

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
     - Icarus run of six controllers from the unknown power-up state, inputs at x, 0 or 1 in reset and en low or
       high after release; counts pd and ready at x or z after release
   * - flow
     - the stock OpenROAD flow on the controller at 50 MHz (CORNERS = slow fast, 5 % derate in the constraints),
       then OpenSTA on the routed netlist and its parasitics with one Liberty at a time (slow 1.08 V 125 C, fast
       1.32 V -40 C); violations are the detailed-route DRC entries plus the antenna nets after repair

.. list-table:: Controller testbench copies
   :header-rows: 1

   * - copy
     - wake_cycles
     - modelled settling time
   * - the specification's wake-up
     - 25
     - 500 ns
   * - slowest transistor wake-up (slow_hot)
     - 5
     - 86 ns
   * - setting of 0
     - 0
     - 20 ns

.. list-table:: Failures the controller testbench counts
   :header-rows: 1

   * - check
     - counted when
   * - ready against pd
     - ready is high while pd is high, seen at the falling clock edge
   * - ready against the driver
     - ready rises before the modelled output has settled
   * - ready late
     - ready is still low more than wake_cycles + 1 periods after pd fell
   * - ready cleared
     - ready falls on an edge at which pd does not rise
   * - reset
     - pd is not high or ready not low in reset, and for four edges after release with en low and two with en high;
       also reset with ready high and in the middle of a count
   * - en pulses
     - pulses of 0.4, 1 and 1.6 periods, high from low and low from high, starting 0, 0.1, 5, 10, 15 and 19.9 ns
       after an edge: pd either stays still, and ready with it, or makes one excursion that matches the edges that
       could sample the pulse, two edges later
   * - en falling during the count
     - en falls half a period after pd fell, in the middle of the count and at the last moment that can still stop
       ready: pd must rise three edges after en falls and ready must not rise
