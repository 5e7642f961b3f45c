Controller blocks
=================

The sensor decides once per reference period whether to charge or
discharge. The blocks in this report turn that decision into the gate
drive of the power switches. The window finds quasi-steady mode, the
ramp comparators make the pulse trains, the modulator picks the
high-side command for the mode, the dead time keeps the switches from
conducting together, and the gate drivers and the power switches follow
(misty-rail architecture, The converter and Controller blocks). The
controller top joins them with the sensor.

Each block has a short bench at the six corners of the controller
limits. The benches run on the schematic netlists that
``tclsh tool/mistyrail.tcl netlist`` writes from the default sizing, and
each runner fails on a wrong or missing figure. No specification row is
judged here. The closed-loop benches that judge the converter rows are
not built yet.

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 16 54 12 18

   * - Block
     - Function
     - Supply
     - Layout
   * - window
     - Three static XORs of the samples of taps 18/19, 19/20 and 20/21,
       and their OR, steady.
     - vdd
     - drawn
   * - ramp_compare
     - Three comparators against the ramp, each high while the ramp lies
       below its level. charge compares with vsense, discharge with 9/11
       of vsense and floor with 1/7 of vdd. Bias and dividers are MOS
       devices only.
     - vdd, vsense
     - schematic only
   * - modulator
     - The high-side command hs for the three modes, and the soft path
       with its flop.
     - vdd
     - drawn
   * - dead_time
     - Non-overlapping commands p_off and n_on. Each switch is let on
       only after the other switch's gate has left its on level.
     - vdd
     - drawn
   * - gate_driver
     - Two chains of four inverters, widening by a fixed factor from a
       0.9 um inverter to the switch's gate.
     - vdrv
     - drawn
   * - power_switch
     - PMOS from vg to lx and NMOS from lx to pgnd, in fingers of 10 um.
     - vg, pgnd
     - schematic only
   * - controller
     - The top netlist, with the pins of the architecture.
     - all
     - schematic only

Modes
-----

Two pins select the paper's three schemes. c is the decision to
charge, passed20 low. The soft flop holds the soft path.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 42

   * - Mode
     - pt_enable
     - adaptive
     - hs
   * - plain bang-bang
     - 0
     - any
     - c, whole periods
   * - always-on pulse train
     - 1
     - 0
     - charge pulse when c, discharge pulse otherwise
   * - adaptive pulse train
     - 1
     - 1
     - the pulse train when steady, whole periods otherwise
   * - soft path, in every mode
     - any
     - any
     - charge pulse or floor pulse, a duty of max(D_floor, Vout/Vramp)

The soft flop takes the rising clk_ref edge, half a period after the
samples settle. It is set by a sample in which tap 12 was not reached
and cleared by one in which tap 18 was reached, so it needs no power-on
reset. Start-up from 0 V, which shows whether the soft path carries the
converter, runs with the closed loop, so plan:soft_path stays on the
pending list.

Circuits
--------

**Comparators.** charge and discharge use an NMOS pair, whose input
range reaches the ramp's top of 1.09 V, and floor a PMOS pair, whose
range reaches 0 V. Each pair drives a current-mirror load, a
common-source stage and two inverters. The bias is a 4 um long PMOS with
its gate at vss into an NMOS diode, so no external current is needed.
When vsense is too low for the NMOS pair, both input devices are off and
the output rests low, so a starved comparator never asks for charge.

**Dividers.** The 9/11 level and the 1/7 level come from strings of
identical diode-connected PMOS, each in its own well with its bulk at
its source. At 70 to 90 mV per device they run in weak inversion at a
few nA, so the ramp's kickback through the comparator inputs would move
their taps. Each stage therefore has a PMOS capacitor across it, in the
same well, so the string divides alike at DC and at the ramp's
frequency. A capacitor from the tap to vss was tried first and dropped,
because its gate leakage pulled the tap about 10% low at the cold
corners. The vsense string is 100 um wide per device, so its current at
the cold corners stays well above the leakage of the comparator input.

**Skew.** The comparators answer the slow ramp crossing 1 to 2 ns later
than the ramp's reset, which lengthens the PMOS pulse. The dead time
holds the PMOS back after the NMOS gate falls, through four inverters,
two of them 1 um long, so the path skew is centred near zero.

**Switches and drivers.** ``mistyrail size`` simulates one 10 um finger
of each switch at every corner and picks the narrowest switches whose
estimated efficiency at 0.9 V and 20 mA reaches the efficiency row's
80% plus a margin of 10 points at every corner. The estimate counts the
conduction loss, the gate charge at a 16 MHz ramp, the body diode in two
dead times per ramp period and the controller at its 60 uW limit. It
leaves out switching overlap and ripple current, which the margin
covers. The default sizing holds what size picked, 890 um of PMOS in 89
fingers and 280 um of NMOS in 28 fingers, with a lowest estimated
efficiency of 90.03% at ss_hot. Each driver chain widens by
(W / 0.9 um)^(1/4) per stage, 5.6 for the PMOS and 4.2 for the NMOS.

Results
-------

These tables come from one run of each runner, ``tclsh
bench/NAME.tcl``, on Wed Dec 23 2026, on the schematic
netlists of the default sizing, with ngspice 45 and the kit's
cornerMOSlv.lib. Each runner writes its table to build/bench/.

Window
~~~~~~

The deck steps the four samples through all sixteen patterns, 10 ns
each, and reads steady 2 ns before each step ends. Every pattern reads
as the three XORs and their OR give it, at every corner. The runner
also checks the extracted window with ``--netlist extracted``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Wrong
     - Lowest 1 (V)
     - Highest 0 (V)
   * - tt_cold
     - 0
     - 1.200
     - 0.000
   * - tt_hot
     - 0
     - 1.200
     - 0.000
   * - ss_cold
     - 0
     - 1.200
     - 0.000
   * - ss_hot
     - 0
     - 1.200
     - 0.000
   * - ff_cold
     - 0
     - 1.200
     - 0.000
   * - ff_hot
     - 0
     - 1.200
     - 0.000

Modulator
~~~~~~~~~

The soft flop wakes in the state that the point names. The first
rising clk_ref edge, with taps 12 and 18 passed, clears it. Each of the
sixteen states of pt_enable, adaptive, steady and passed20 then runs
while charge, discharge and floor step through their eight
combinations, 5 ns each. A sample with tap 12 not reached sets the
flop, the same table runs on the soft path, and two more edges show the
flop held while tap 12 is passed but tap 18 is not, and cleared once
tap 18 is passed. Each of the 259 readings of hs matches the table at
every corner, from both power-up states.

.. list-table::
   :header-rows: 1

   * - Corner
     - Woke
     - Steps
     - Wrong
     - Lowest 1 (V)
     - Highest 0 (V)
   * - tt_cold
     - low
     - 259
     - 0
     - 1.197
     - 0.001
   * - tt_cold
     - high
     - 259
     - 0
     - 1.192
     - 0.001
   * - tt_hot
     - low
     - 259
     - 0
     - 1.189
     - 0.010
   * - tt_hot
     - high
     - 259
     - 0
     - 1.189
     - 0.010
   * - ss_cold
     - low
     - 259
     - 0
     - 1.190
     - 0.016
   * - ss_cold
     - high
     - 259
     - 0
     - 1.187
     - 0.016
   * - ss_hot
     - low
     - 259
     - 0
     - 1.182
     - 0.017
   * - ss_hot
     - high
     - 259
     - 0
     - 1.186
     - 0.017
   * - ff_cold
     - low
     - 259
     - 0
     - 1.186
     - 0.009
   * - ff_cold
     - high
     - 259
     - 0
     - 1.186
     - 0.009
   * - ff_hot
     - low
     - 259
     - 0
     - 1.197
     - 0.007
   * - ff_hot
     - high
     - 259
     - 0
     - 1.197
     - 0.007

Ramp comparators and path skew
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The deck runs the comparators into the modulator in the always-on mode,
then the dead time, the drivers and the switches, with 20 mA drawn from
lx. The ramp runs at 16 MHz, four times the 4 MHz clock, from 0 V to
1.2 V / 1.1 with a 1 ns reset. passed20 is low for 150 ns and high
after. A duty is the time from the comparator output's rise to its fall
over the 62.5 ns period. A skew is the delay from the ramp's upward
crossing of the comparator's level to pg rising, less the delay from its
reset crossing to pg falling, so a positive skew lengthens the PMOS
pulse. The runner fails on a skew of 1.5 ns or more, a duty more than
0.05 from its target, a discharge duty at or above the balance duty
Vout/Vg, a charge duty at or below it, or a floor duty outside 0.10 to
0.25.

The targets are 1.1 Vout/Vg for charge and 0.9 Vout/Vg for discharge.
Comparator current is the mean current of the block's vdd, three
comparators, the bias and the vdd divider. vsense current is the mean
current from vsense over 112.5 ns, the divider's current and the
comparator inputs' displacement current, so it can read slightly
negative.

.. list-table::
   :header-rows: 1

   * - Corner
     - Vout (V)
     - Charge duty
     - Target
     - Discharge duty
     - Target
     - Floor duty
     - Tap ratio
     - Current (uA)
     - vsense (nA)
     - Charge skew (ns)
     - Discharge skew (ns)
   * - tt_cold
     - 0.75
     - 0.693
     - 0.688
     - 0.580
     - 0.563
     - 0.186
     - 0.8341
     - 22.99
     - -1.11
     - -0.036
     - -0.110
   * - tt_cold
     - 0.90
     - 0.828
     - 0.825
     - 0.695
     - 0.675
     - 0.185
     - 0.8298
     - 24.06
     - 6.65
     - -0.078
     - -0.081
   * - tt_cold
     - 1.00
     - 0.917
     - 0.917
     - 0.771
     - 0.750
     - 0.185
     - 0.8278
     - 24.61
     - 11.63
     - -0.135
     - -0.105
   * - tt_hot
     - 0.75
     - 0.706
     - 0.688
     - 0.584
     - 0.563
     - 0.150
     - 0.8177
     - 18.94
     - 292.42
     - 0.527
     - 0.229
   * - tt_hot
     - 0.90
     - 0.839
     - 0.825
     - 0.696
     - 0.675
     - 0.150
     - 0.8176
     - 19.49
     - 417.93
     - 0.335
     - 0.175
   * - tt_hot
     - 1.00
     - 0.928
     - 0.917
     - 0.768
     - 0.750
     - 0.151
     - 0.8176
     - 19.77
     - 521.93
     - 0.254
     - 0.074
   * - ss_cold
     - 0.75
     - 0.690
     - 0.688
     - 0.571
     - 0.563
     - 0.189
     - 0.8306
     - 19.46
     - -1.12
     - -0.309
     - -0.586
   * - ss_cold
     - 0.90
     - 0.826
     - 0.825
     - 0.687
     - 0.675
     - 0.189
     - 0.8254
     - 20.41
     - 7.16
     - -0.281
     - -0.351
   * - ss_cold
     - 1.00
     - 0.915
     - 0.917
     - 0.762
     - 0.750
     - 0.189
     - 0.8229
     - 20.90
     - 12.22
     - -0.347
     - -0.381
   * - ss_hot
     - 0.75
     - 0.703
     - 0.688
     - 0.577
     - 0.563
     - 0.154
     - 0.8194
     - 15.53
     - 41.21
     - 0.188
     - -0.173
   * - ss_hot
     - 0.90
     - 0.837
     - 0.825
     - 0.692
     - 0.675
     - 0.154
     - 0.8179
     - 16.06
     - 65.01
     - 0.071
     - -0.142
   * - ss_hot
     - 1.00
     - 0.927
     - 0.917
     - 0.766
     - 0.750
     - 0.156
     - 0.8173
     - 16.28
     - 84.04
     - 0.103
     - -0.263
   * - ff_cold
     - 0.75
     - 0.694
     - 0.688
     - 0.584
     - 0.563
     - 0.163
     - 0.8341
     - 27.23
     - 0.53
     - 0.168
     - 0.090
   * - ff_cold
     - 0.90
     - 0.829
     - 0.825
     - 0.699
     - 0.675
     - 0.162
     - 0.8294
     - 28.41
     - 8.85
     - 0.159
     - 0.145
   * - ff_cold
     - 1.00
     - 0.919
     - 0.917
     - 0.774
     - 0.750
     - 0.163
     - 0.8270
     - 29.04
     - 14.95
     - 0.132
     - 0.108
   * - ff_hot
     - 0.75
     - 0.706
     - 0.688
     - 0.584
     - 0.563
     - 0.172
     - 0.8182
     - 23.51
     - 1451.96
     - 0.620
     - 0.421
   * - ff_hot
     - 0.90
     - 0.840
     - 0.825
     - 0.692
     - 0.675
     - 0.172
     - 0.8182
     - 24.09
     - 2033.44
     - 0.578
     - 0.374
   * - ff_hot
     - 1.00
     - 0.929
     - 0.917
     - 0.765
     - 0.750
     - 0.173
     - 0.8181
     - 24.48
     - 2515.38
     - 0.479
     - 0.299

Every skew lies between -0.59 and 0.62 ns, inside the 1.5 ns limit at
every corner and level. Every discharge duty lies 0.02 to 0.03 above
its target and still 0.05 or more below the balance duty, so the
discharge pulse discharges. The tap ratio is 0.818 at the hot corners
and up to 0.834 at the cold ones, where the divider's current is
smallest. The floor duty is 0.15 to 0.19 at 16 MHz. It falls toward the
divider's 0.157 at slower ramps, where the comparator's delay is a
smaller part of the period.

Dead time
~~~~~~~~~

The deck drives hs at 16 MHz with a duty of 0.75, the duty at 0.9 V,
into the dead time, the drivers and the switches, with 20 mA drawn from
lx. Each dead time is the shortest of four edges. off to on runs from
the PMOS turning off to the NMOS turning on, and on to off from the NMOS
turning off to the PMOS turning on. The 50% columns use the crossings
of vdrv / 2. The onset columns use the points where a switch starts to
conduct, pg 0.3 V below vdrv and ng 0.3 V above vss. The runner fails
on any dead time of zero or less.

.. list-table::
   :header-rows: 1

   * - Corner
     - Off to on, 50% (ns)
     - On to off, 50% (ns)
     - Off to on, onset (ns)
     - On to off, onset (ns)
   * - tt_cold
     - 0.335
     - 1.119
     - 0.273
     - 1.080
   * - tt_hot
     - 0.353
     - 1.441
     - 0.279
     - 1.391
   * - ss_cold
     - 0.404
     - 1.274
     - 0.331
     - 1.224
   * - ss_hot
     - 0.433
     - 1.635
     - 0.345
     - 1.580
   * - ff_cold
     - 0.270
     - 0.980
     - 0.220
     - 0.943
   * - ff_hot
     - 0.285
     - 1.285
     - 0.229
     - 1.234

The PMOS waits for the NMOS gate through the long sense inverters, so
on to off is the longer dead time, 0.94 to 1.58 ns at the onsets. off
to on is the NMOS driver's reaction to pg alone, 0.22 to 0.35 ns. Both
are near the driver skew, as the architecture asks, and neither
overlaps at any corner.

Power switches
~~~~~~~~~~~~~~

The bench simulates power_switch as netlisted, once with the PMOS on
and 20 mA drawn from lx, once with the NMOS on and 20 mA driven into
it, and compares each on-resistance with the tool's prediction from one
finger, in build/size/switches.csv. It fails when either differs by more
than 10%.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rp (ohm)
     - Predicted
     - Error (%)
     - Rn (ohm)
     - Predicted
     - Error (%)
   * - tt_cold
     - 2.1632
     - 2.1736
     - -0.48
     - 1.9768
     - 1.9984
     - -1.08
   * - tt_hot
     - 2.5683
     - 2.5659
     - +0.09
     - 2.7204
     - 2.7100
     - +0.39
   * - ss_cold
     - 2.5205
     - 2.5196
     - +0.03
     - 2.0580
     - 2.0823
     - -1.16
   * - ss_hot
     - 3.0314
     - 3.0076
     - +0.79
     - 2.8554
     - 2.8331
     - +0.78
   * - ff_cold
     - 1.7356
     - 1.7541
     - -1.06
     - 1.9600
     - 1.9768
     - -0.85
   * - ff_hot
     - 2.0334
     - 2.0450
     - -0.57
     - 2.7158
     - 2.7068
     - +0.33

Every on-resistance lies within 1.2% of its prediction. The PMOS is
1.74 to 3.03 ohm and the NMOS 1.96 to 2.86 ohm over the corners.

Controller top
--------------

The controller netlist joins the sensor and the blocks above. Its pins
are those of the architecture.

.. list-table::
   :header-rows: 1
   :widths: 16 14 70

   * - Pin
     - Direction
     - Description
   * - vg
     - supply
     - converter input, 1.2 V, source of the PMOS switch
   * - vdd
     - supply
     - controller supply, 1.2 V
   * - vdrv
     - supply
     - gate-driver supply, 1.2 V
   * - vss
     - ground
     - controller ground
   * - pgnd
     - ground
     - power ground of the NMOS switch
   * - lx
     - output
     - switch node, to the off-chip inductor
   * - vsense
     - input
     - output sense, powers the delay line and feeds the comparators
   * - clk_ref
     - input
     - reference clock, 1 to 4 MHz
   * - ramp
     - input
     - external sawtooth, 0 V to vg / 1.1, at four times clk_ref
   * - pt_enable
     - input
     - high enables the pulse train
   * - adaptive
     - input
     - high gates the pulse train with the window

signoff/controller.toml lists the top and the blocks that are not drawn
with no layout, so signoff only notes them. Each is held to its
schematic by the rows' schematic items once the closed-loop benches
exist.

Not covered yet
---------------

- Mismatch is not run on the comparators. An input offset adds to the
  skew on the slow crossing, 0.57 ns for 10 mV at 16 MHz.
- The comparators, drivers and switches are not laid out, so no skew or
  dead time is measured after extraction.
- The comparator current of 15.5 to 29 uA, 19 to 35 uW, is most of the
  controller's 60 uW budget. The vsense divider adds up to 2.5 uA at
  ff_hot. The regulate bench of the next step measures controller power.
- The efficiency estimate of size is not yet compared with a closed-loop
  simulation. The heavy bench of the next step does that.
- The skew is measured with 20 mA of positive inductor current only.
