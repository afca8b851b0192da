BABAD datasheet
===============

BABAD is a fully differential ADC driver of gain two on IHP SG13G2 sg13_lv devices. It drives 1 pF on each output
at an output common mode set by vocm, from a source at 0.75 V common mode, and powers down on ``pd``.

Ports
-----

.. list-table::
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
     - power-down when high; restored to the vdd level inside, so it may come from a 1.08 V supply

Operation
---------

In operation the output common mode is held at vocm by the common-mode feedback and the differential output is
twice the input at the pins. With ``pd`` high the bias lines are clamped, every path from vdd to vss is opened by a
short-channel device, and the outputs float. Each output then follows the opposite input through Rf and Rin, so the
differential output in power-down is minus the input. After ``pd`` falls the bias starts in under 70 ns and the
output settles to 0.1 % of its final value in under 90 ns at every corner.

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

Results
-------

Every figure is from one run of ``.ci/run`` on a fresh clone (``signoff run`` on ``signoff/babad.toml`` and
``signoff/babad_ota.toml``, 2026-12-25). The OTA core is the extracted layout, with capacitance only, and the CMFB,
the bias generator and the feedback network are schematics. The limits are the specification's, except the last
three rows, which are the project's own.

.. list-table::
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
     - 73.5
     - 52.8
     - 56.8
     - 89.6
     - 105.2
   * - phase margin, differential, deg
     - >= 60
     - 73.5
     - 75.1
     - 75.2
     - 70.7
     - 70.5
   * - phase margin, common mode, deg
     - >= 60
     - 65.2
     - 67.5
     - 69.5
     - 64.1
     - 63.2
   * - open-loop gain, dB
     - >= 60
     - 63.5
     - 65.0
     - 58.7 (missed)
     - 57.2 (missed)
     - 59.4 (missed)
   * - settling to 0.1 %, ns
     - <= 80
     - 18.4
     - 27.8
     - 24.0
     - 16.2
     - 11.0
   * - gain error, %
     - <= 0.5
     - 0.19
     - 0.15
     - 0.29
     - 0.32
     - 0.30
   * - wake-up to 0.1 %, ns
     - <= 500
     - 56
     - 79
     - 86
     - 76
     - 46
   * - input noise at 1 MHz, nV/rtHz
     - <= 20
     - 13.2
     - 12.3
     - 16.2
     - 15.2
     - 14.5
   * - bias start after release, ns
     - <= 500
     - 48
     - 64
     - 67
     - 60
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
     - 59
     - 90
     - 88
     - 78
     - 46
   * - output common-mode error, step, mV
     - <= 10
     - 6.9
     - 6.4
     - 7.7
     - 8.2
     - 6.1
   * - output common-mode error after wake-up, mV
     - <= 10
     - 6.9
     - 6.4
     - 2.0
     - 8.2
     - 4.9

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - figure
   * - active supply current at typical
     - <= 1.5 mA
     - 1.36 mA
   * - power-down current at fast_hot
     - <= 2 uA
     - 1.82 uA, vdd current plus the current every other source drives into the macro, worst of pd at vdd and at 1.08 V
   * - input offset sigma, 30 mismatch samples at typical (stretch)
     - <= 3 mV
     - 2.73 mV (4.56 mV on the OTA schematic, whose multi-finger devices take one mismatch draw each)

The 10 us supply ramp leaves the bias within 1 % of its operating current before the ramp ends, so the figure is
zero at every corner.

Drawn core
----------

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - area of babad_ota
     - 12237 um2 (147 x 84 um)
   * - wiring capacitance added by the extraction
     - 932 fF in all, 132 fF on first_p and 123 fF on first_n, 93 fF on each output, 74 fF on vcmfb
   * - kit DRC deck, LVS match
     - no error, match
   * - largest distance from N+ to a substrate tie (LU.b, at most 20 um)
     - 5.6 um (``tools/rule_latchup.py``)
   * - worst wide-metal spacing margin
     - +0.02 um on Metal2 (``tools/rule_wide_metal.py``)

The CMFB, the bias generator and the feedback network are not drawn, so the area of the macro is not known yet.

.. image:: plots/layout.png

Crossings of the ranges
-----------------------

Outside the five corners the ranges of the specification also cross. ``make crossings`` runs every bench but the
mismatch run at four more corners (``sweeps/crossings.toml``). The figures below are from that run on 2026-12-25,
with the OTA core extracted and the other blocks schematic. It is a record and gates nothing.

.. list-table::
   :header-rows: 1

   * - figure
     - ss, 1.08 V, -40 C, bcs
     - ff, 1.32 V, 125 C, wcs
     - ff, 1.32 V, -40 C, wcs
     - ff, 1.08 V, 125 C, bcs
   * - bandwidth, MHz
     - 82.4
     - 66.0
     - 61.0
     - 95.6
   * - phase margin, differential, deg
     - 70.8
     - 75.5
     - 76.1
     - 71.2
   * - phase margin, common mode, deg
     - 61.1
     - 69.4
     - 68.0
     - 65.7
   * - open-loop gain, dB
     - 64.3
     - 60.1
     - 65.7
     - 54.6 (missed)
   * - settling, ns
     - 23.9
     - 20.5
     - 23.6
     - 12.6
   * - gain error, %
     - 0.17
     - 0.28
     - 0.15
     - 0.42
   * - wake-up, ns
     - 66
     - 56
     - 53
     - 74
   * - recovery from outputs at 0.1 V, ns
     - 75
     - 56
     - 56
     - 75
   * - output common-mode error, mV
     - 6.8
     - 5.4
     - 3.3
     - 13.0 (missed)
   * - noise, nV/rtHz
     - 11.5
     - 15.5
     - 11.8
     - 14.9
   * - bias start after release, ns
     - 66
     - 48
     - 42
     - 51
   * - power-down current, uA
     - 0.002
     - 1.82
     - 0.011
     - 1.74
   * - active supply current, mA (held at typical alone)
     - 1.01
     - 1.83
     - 1.07
     - 2.11

Fast devices at 1.08 V and 125 C are the worst case for the open-loop gain and the output common mode, which no
corner of the specification holds.

Plots
-----

The step, wake-up and loop plots are from ``make typical`` with the OTA core extracted, drawn by ``tools/plots.py``
(which needs matplotlib). The layout plot is drawn from the GDS by KLayout.

.. image:: plots/step.png
.. image:: plots/wake.png
.. image:: plots/loops.png

How each figure is taken
------------------------

Every bench drives the macro from a 50 Ohm source per side with edges of 1 ns (5 ns on ``pd``), loads each output
with 1 pF, and takes input figures at the pins. Final values of the step, wake and bias start-up benches come from
an active operating point at the same corner. A run that ends outside the band of that point reports the whole
record length, and an operating point that carries no bias current is refused.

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
     - .tran of a pd release with +0.25 V held at the pins, and again with both outputs held at 0.1 V until the
       release
   * - noise
     - .noise at 1 MHz with noiseless source resistors, divided by the gain from the pins at 1 MHz
   * - supply
     - .tran, active, then power-down with pd at vdd and with pd at 1.08 V
   * - bias_start
     - .tran of a bench mirror of vbn after a pd release and after a 10 us supply ramp from zero
   * - offset
     - .tran to a settled output at zero input, half the differential output, 30 mismatch samples
