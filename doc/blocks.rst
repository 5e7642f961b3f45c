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
three of them also on the extracted cells, and each runner fails on a
wrong or missing figure. No specification row is
judged here. The closed-loop benches that judge the converter rows are
in the Closed-loop benches report. The extracted runs are outside CI
since that report's change, and ``make benches-extracted`` runs them.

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
     - drawn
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

The adaptive pulse train, with pt_enable and adaptive high, is the
operating mode, and the specification's figures hold in it. The
closed-loop benches of the sign-off run in it. Plain bang-bang and the
always-on pulse train serve the comparison of the stretch rows
ripple_ratio and recovery_ratio. Plain bang-bang fails the ripple row
at ss_hot. A closed-loop run in that mode at 0.9 V, 1.4995 MHz and
10 mA, on the extracted sensor and blocks with the schematic switches
and top, gave 20.4 mV over a settled 40 us window against the row's
20 mV.

The soft flop takes the rising clk_ref edge, half a period after the
samples settle. It is set by a sample in which tap 12 was not reached
and cleared by one in which tap 18 was reached, so it needs no power-on
reset. The soft path runs while the flop is set or passed12 is low, so
a sample that misses tap 12 starts it at once instead of half a period
later (design review, row 24). passed12 is a flop output, so that
selection does not glitch. Start-up from 0 V, which shows whether the soft path carries the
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
conduction loss, the gate charge with the ramp at the highest clock,
4 MHz, times the sizing file's pulses a period (16 MHz before the ramp
moved to the clock), the body diode in two dead times per ramp period and the controller at its 60 uW limit. It
leaves out switching overlap and ripple current, which the margin
covers. The switches must also keep half of the pulse train's charge
drive, 0.1 Vout at the rail's low end of 0.75 V, over their own and the
inductor's drop at 20 mA at every corner (``sw_headroom_share``). On
efficiency alone size picked 890 and 280 um, which left 12.6 mV of
charge drive at ss_hot (review finding 23), and this rule binds
first. The default sizing holds what size picked, 1480 um of PMOS in 148
fingers and 470 um of NMOS in 47 fingers. With the ramp at 4 MHz the
lowest estimated efficiency is 94.76% at ss_hot (92.10% with the
earlier 16 MHz ramp), in the size step of a clean-clone CI run at
19:56 UTC, which picked the same switches because the headroom rule
binds. Each driver chain widens by
(W / 0.9 um)^(1/4) per stage, 6.4 for the PMOS and 4.8 for the NMOS.

Results
-------

These tables come from one run of each runner, ``tclsh
bench/NAME.tcl``, on Wed Dec 23 2026, on the schematic
netlists of the default sizing, and where the text says so with
``--netlist extracted`` on the extracted cells, with ngspice 45 and the
kit's cornerMOSlv.lib. Each runner writes its table to build/bench/.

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
combinations, 5 ns each. A sample with tap 12 not reached then runs
sixteen steps in the bang-bang mode before the next clock edge, which
show that the soft path starts at once, before the flop has taken the
sample (design review, row 24). The edge sets the flop, the same table
runs on the soft path, and two more edges show the flop held while tap
12 is passed but tap 18 is not, and cleared once tap 18 is passed. Each
of the 275 readings of hs matches the table at every corner, from both
power-up states. This run was made after the soft-path entry was added
to the modulator.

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
     - 275
     - 0
     - 1.197
     - 0.002
   * - tt_cold
     - high
     - 275
     - 0
     - 1.197
     - 0.002
   * - tt_hot
     - low
     - 275
     - 0
     - 1.189
     - 0.010
   * - tt_hot
     - high
     - 275
     - 0
     - 1.189
     - 0.010
   * - ss_cold
     - low
     - 275
     - 0
     - 1.190
     - 0.016
   * - ss_cold
     - high
     - 275
     - 0
     - 1.187
     - 0.016
   * - ss_hot
     - low
     - 275
     - 0
     - 1.182
     - 0.017
   * - ss_hot
     - high
     - 275
     - 0
     - 1.186
     - 0.017
   * - ff_cold
     - low
     - 275
     - 0
     - 1.186
     - 0.009
   * - ff_cold
     - high
     - 275
     - 0
     - 1.186
     - 0.009
   * - ff_hot
     - low
     - 275
     - 0
     - 1.197
     - 0.007
   * - ff_hot
     - high
     - 275
     - 0
     - 1.197
     - 0.007

Ramp comparators and path skew
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The deck runs the comparators into the modulator in the always-on mode,
then the dead time, the drivers and the switches, with 20 mA drawn from
lx. The ramp runs at the clock, one pulse a period, from 0 V to 1.2 V /
1.1 with a 1 ns reset, at the 1 MHz and the 4 MHz clock. passed20 is
low for 2.4 periods and high after. A duty is the time from the
comparator output's rise to its fall over the period. A skew is the
delay from the ramp's upward crossing of the comparator's level to pg
rising, less the delay from its reset crossing to pg falling, so a
positive skew lengthens the PMOS pulse. The runner fails on a skew of
1.5 ns or more at a point that is not a listed miss, a duty more than
0.05 from its target, a discharge duty at or above the balance duty
Vout/Vg, a charge duty at or below it, or a floor duty outside 0.10 to
0.25.

The targets are 1.1 Vout/Vg for charge and 0.9 Vout/Vg for discharge.
Comparator current is the mean current of the block's vdd, three
comparators, the bias and the vdd divider. vsense current is the mean
current from vsense over the last 1.8 periods, the divider's current
and the comparator inputs' displacement current, so it can read
slightly negative.

The table comes from a copy of the runner with the skew limit raised to
50 ns, run at 18:28 UTC on the schematic with the soft-path entry, so
that every point ran. The runner itself stopped at its first skew miss
(tt_cold at 1 MHz, 2.51 ns), and the points that miss are now listed in
the runner as design review row 39 records them.

=======  =========  ===========  =============  ==============  ================  ==========  =========  ==================  =================  ==============  =================
Corner   Point      charge_duty  charge_target  discharge_duty  discharge_target  floor_duty  tap_ratio  compare_current_ua  vsense_current_na  charge_skew_ns  discharge_skew_ns
=======  =========  ===========  =============  ==============  ================  ==========  =========  ==================  =================  ==============  =================
tt_cold  v075_1mhz  0.691        0.688          0.580           0.563             0.150       0.8311     21.84               -0.44              2.513           2.655
tt_cold  v090_1mhz  0.829        0.825          0.696           0.675             0.150       0.8265     22.93               0.12               2.640           2.698
tt_cold  v100_1mhz  0.920        0.917          0.773           0.750             0.150       0.8241     23.50               0.45               2.789           2.739
tt_cold  v075_4mhz  0.695        0.688          0.586           0.563             0.171       0.8328     22.01               -2.17              0.946           1.103
tt_cold  v090_4mhz  0.833        0.825          0.702           0.675             0.171       0.8284     23.11               -0.20              0.989           1.132
tt_cold  v100_4mhz  0.925        0.917          0.779           0.750             0.171       0.8262     23.69               0.90               1.062           1.151
tt_hot   v075_1mhz  0.693        0.688          0.570           0.563             0.159       0.8182     16.92               292.62             4.345           4.158
tt_hot   v090_1mhz  0.831        0.825          0.682           0.675             0.159       0.8182     17.64               412.63             4.594           4.306
tt_hot   v100_1mhz  0.923        0.917          0.757           0.750             0.159       0.8182     18.03               513.43             4.868           4.434
tt_hot   v075_4mhz  0.700        0.688          0.581           0.563             0.166       0.8182     17.31               291.47             1.829           1.836
tt_hot   v090_4mhz  0.838        0.825          0.692           0.675             0.166       0.8182     18.02               412.59             1.818           1.828
tt_hot   v100_4mhz  0.930        0.917          0.766           0.750             0.166       0.8181     18.42               513.89             1.870           1.816
ss_cold  v075_1mhz  0.691        0.688          0.577           0.563             0.179       0.8296     18.34               -0.49              2.205           2.241
ss_cold  v090_1mhz  0.828        0.825          0.692           0.675             0.179       0.8243     19.30               0.01               2.349           2.424
ss_cold  v100_1mhz  0.920        0.917          0.769           0.750             0.179       0.8217     19.80               0.23               2.504           2.486
ss_cold  v075_4mhz  0.695        0.688          0.581           0.563             0.184       0.8297     18.54               -1.98              0.673           0.711
ss_cold  v090_4mhz  0.833        0.825          0.696           0.675             0.184       0.8244     19.51               0.02               0.764           0.881
ss_cold  v100_4mhz  0.924        0.917          0.773           0.750             0.184       0.8218     20.02               0.91               0.812           0.903
ss_hot   v075_1mhz  0.693        0.688          0.576           0.563             0.160       0.8182     13.93               41.82              4.026           3.979
ss_hot   v090_1mhz  0.831        0.825          0.687           0.675             0.160       0.8181     14.57               59.85              4.193           4.050
ss_hot   v100_1mhz  0.923        0.917          0.761           0.750             0.160       0.8180     14.90               75.01              4.440           4.147
ss_hot   v075_4mhz  0.700        0.688          0.582           0.563             0.137       0.8174     14.31               40.77              1.516           1.632
ss_hot   v090_4mhz  0.837        0.825          0.697           0.675             0.137       0.8173     14.96               60.05              1.527           1.608
ss_hot   v100_4mhz  0.929        0.917          0.773           0.750             0.136       0.8173     15.31               75.83              1.577           1.559
ff_cold  v075_1mhz  0.691        0.688          0.575           0.563             0.117       0.8193     25.72               1.51               2.693           2.735
ff_cold  v090_1mhz  0.829        0.825          0.691           0.675             0.117       0.8176     26.95               3.25               2.812           2.838
ff_cold  v100_1mhz  0.921        0.917          0.768           0.750             0.117       0.8171     27.60               4.69               2.936           2.895
ff_cold  v075_4mhz  0.696        0.688          0.585           0.563             0.132       0.8279     26.06               -0.45              1.137           1.290
ff_cold  v090_4mhz  0.833        0.825          0.700           0.675             0.132       0.8231     27.27               2.67               1.159           1.301
ff_cold  v100_4mhz  0.925        0.917          0.776           0.750             0.132       0.8208     27.92               4.80               1.197           1.237
ff_hot   v075_1mhz  0.693        0.688          0.568           0.563             0.157       0.8182     21.11               1453.07            4.386           4.232
ff_hot   v090_1mhz  0.831        0.825          0.681           0.675             0.157       0.8182     21.90               2029.28            4.685           4.404
ff_hot   v100_1mhz  0.923        0.917          0.756           0.750             0.157       0.8182     22.35               2508.21            4.962           4.532
ff_hot   v075_4mhz  0.700        0.688          0.577           0.563             0.164       0.8182     21.60               1451.70            1.901           1.925
ff_hot   v090_4mhz  0.838        0.825          0.689           0.675             0.164       0.8182     22.37               2028.95            1.941           1.942
ff_hot   v100_4mhz  0.929        0.917          0.763           0.750             0.163       0.8182     22.83               2508.41            1.976           1.867
=======  =========  ===========  =============  ==============  ================  ==========  =========  ==================  =================  ==============  =================

The skew misses the 1.5 ns limit at 27 of the 36 points: at every
1 MHz point, 2.2 to 5.0 ns, and at the hot corners at 4 MHz, 1.52 to
1.98 ns. At the cold corners at 4 MHz it lies between 0.67 and 1.30 ns.
The comparators answer the slow crossing later as the ramp slows, and
the fixed delay of the dead time that centred the skew at the earlier
16 MHz ramp no longer cancels it (design review, row 39). As a share of
the period, the worst skew is 0.5% at 1 MHz and 0.8% at 4 MHz, against
the 7.5% by which the discharge pulse lies below the balance duty at
0.9 V. The comparator bias cannot fall with the slower ramp, because a
weaker comparator answers the slow crossing later still. Every
discharge duty lies below the balance duty, and the duties lie within
0.03 of their targets. The floor duty is 0.12 to 0.18 at 1 MHz and
0.13 to 0.18 at 4 MHz.

``tclsh bench/ramp_compare.tcl --netlist extracted`` runs the same deck
on the extracted ramp_compare, modulator, dead_time and gate_driver,
with the schematic switches. The table below is of the earlier deck,
with the ramp at 16 MHz and the modulator before the soft-path entry.
The extracted run has not been repeated at the 1 and 4 MHz clocks.

.. list-table::
   :header-rows: 1

   * - Corner
     - Vout (V)
     - Charge duty
     - Discharge duty
     - Floor duty
     - Current (uA)
     - Charge skew (ns)
     - Discharge skew (ns)
   * - tt_cold
     - 0.75
     - 0.707
     - 0.588
     - 0.187
     - 23.83
     - 0.014
     - -0.177
   * - tt_cold
     - 0.90
     - 0.842
     - 0.704
     - 0.186
     - 24.79
     - -0.091
     - -0.155
   * - tt_cold
     - 1.00
     - 0.935
     - 0.779
     - 0.187
     - 25.24
     - -0.058
     - -0.278
   * - tt_hot
     - 0.75
     - 0.722
     - 0.597
     - 0.167
     - 20.06
     - 0.574
     - 0.302
   * - tt_hot
     - 0.90
     - 0.856
     - 0.708
     - 0.168
     - 20.47
     - 0.343
     - 0.122
   * - tt_hot
     - 1.00
     - 0.959
     - 0.784
     - 0.170
     - 20.55
     - -0.057
     - 0.153
   * - ss_cold
     - 0.75
     - 0.704
     - 0.577
     - 0.188
     - 20.27
     - -0.383
     - -0.743
   * - ss_cold
     - 0.90
     - 0.840
     - 0.695
     - 0.188
     - 21.14
     - -0.416
     - -0.550
   * - ss_cold
     - 1.00
     - 0.936
     - 0.770
     - 0.189
     - 21.54
     - -0.144
     - -0.611
   * - ss_hot
     - 0.75
     - 0.717
     - 0.588
     - 0.171
     - 16.44
     - 0.074
     - -0.282
   * - ss_hot
     - 0.90
     - 0.851
     - 0.701
     - 0.172
     - 16.85
     - -0.120
     - -0.465
   * - ss_hot
     - 1.00
     - 0.963
     - 0.780
     - 0.175
     - 16.97
     - -0.591
     - -0.320
   * - ff_cold
     - 0.75
     - 0.709
     - 0.593
     - 0.177
     - 28.10
     - 0.273
     - 0.220
   * - ff_cold
     - 0.90
     - 0.844
     - 0.708
     - 0.176
     - 29.16
     - 0.153
     - 0.167
   * - ff_cold
     - 1.00
     - 0.934
     - 0.782
     - 0.177
     - 29.66
     - 0.030
     - -0.002
   * - ff_hot
     - 0.75
     - 0.724
     - 0.599
     - 0.178
     - 24.96
     - 0.922
     - 0.677
   * - ff_hot
     - 0.90
     - 0.858
     - 0.708
     - 0.179
     - 25.35
     - 0.661
     - 0.498
   * - ff_hot
     - 1.00
     - 0.955
     - 0.782
     - 0.181
     - 25.43
     - 0.276
     - 0.473

Every skew lies between -0.74 and 0.92 ns after extraction. The charge
comparator answers more slowly on the extracted cell, so at 1.0 V, where
the PMOS is off for only 5.2 ns of the 62.5 ns period, the charge duty
reaches 0.955 to 0.963 at the hot corners and the comparator's off
pulse is about 2.5 ns wide. A few tenths of a nanosecond more delay would swallow
it, and the bench would then fail on the wrong edge. An earlier drawing
of ramp_compare, with the comparators' inner nodes on long metal3
tracks and 9 to 13 fF of wiring each, did fail here, with skews of 1.8
to 2.0 ns at tt_hot. The present one keeps each comparator's inner
nodes local, at 1.7 to 6.3 fF.

Dead time
~~~~~~~~~

The deck drives hs at the 1 MHz and the 4 MHz clock with a duty of
0.75, the duty at 0.9 V, into the dead time, the drivers and the
switches, with 20 mA drawn from lx. Each dead time is the shortest of
four edges. off to on runs from the PMOS turning off to the NMOS
turning on, and on to off from the NMOS turning off to the PMOS
turning on. The 50% columns use the crossings of vdrv / 2. The onset
columns use the points where a switch starts to conduct, pg 0.3 V below
vdrv and ng 0.3 V above vss. The runner fails on any dead time of zero
or less. The table comes from ``tclsh bench/dead_time.tcl`` at 18:24
UTC on the schematic. Both clocks give the same dead times within
1 ps, as the earlier 16 MHz run did.

=======  =====  ============  ============  ==================  ==================
Corner   Point  off_to_on_ns  on_to_off_ns  off_to_on_onset_ns  on_to_off_onset_ns
=======  =====  ============  ============  ==================  ==================
tt_cold  1mhz   0.354         1.136         0.295               1.090
tt_cold  4mhz   0.354         1.136         0.295               1.090
tt_hot   1mhz   0.374         1.477         0.302               1.417
tt_hot   4mhz   0.374         1.478         0.302               1.417
ss_cold  1mhz   0.437         1.301         0.369               1.251
ss_cold  4mhz   0.437         1.301         0.369               1.251
ss_hot   1mhz   0.466         1.673         0.379               1.610
ss_hot   4mhz   0.466         1.673         0.379               1.610
ff_cold  1mhz   0.284         1.003         0.237               0.958
ff_cold  4mhz   0.284         1.003         0.237               0.958
ff_hot   1mhz   0.305         1.312         0.250               1.252
ff_hot   4mhz   0.305         1.312         0.250               1.253
=======  =====  ============  ============  ==================  ==================

The PMOS waits for the NMOS gate through the long sense inverters, so
on to off is the longer dead time, 0.96 to 1.61 ns at the onsets. off
to on is the NMOS driver's reaction to pg alone, 0.24 to 0.38 ns. The
architecture's block table asks for about 1 ns each way. The long edge
is long on purpose, to cancel the comparators' slower answer to the
slow ramp crossing, and the short one is as short as the driver allows.
Neither overlaps at any corner.

``tclsh bench/dead_time.tcl --netlist extracted`` runs the same deck on
the extracted dead_time and gate_driver, with the schematic switches.
In its last run, at 16 MHz and not repeated at the clocks, every dead
time grows by 0.01 to 0.32 ns, the long one to 1.11 to
1.93 ns at the onsets, and none overlaps.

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
     - 1.2851
     - 1.3071
     - -1.68
     - 1.1596
     - 1.1905
     - -2.60
   * - tt_hot
     - 1.5243
     - 1.5430
     - -1.21
     - 1.5916
     - 1.6144
     - -1.41
   * - ss_cold
     - 1.4918
     - 1.5152
     - -1.55
     - 1.2014
     - 1.2405
     - -3.15
   * - ss_hot
     - 1.7905
     - 1.8086
     - -1.00
     - 1.6597
     - 1.6878
     - -1.67
   * - ff_cold
     - 1.0339
     - 1.0549
     - -1.99
     - 1.1540
     - 1.1777
     - -2.01
   * - ff_hot
     - 1.2108
     - 1.2297
     - -1.54
     - 1.5959
     - 1.6126
     - -1.03

Every on-resistance lies within 3.2% of its prediction. The PMOS is
1.03 to 1.79 ohm and the NMOS 1.15 to 1.66 ohm over the corners. The
prediction scales one simulated finger, and the bench simulates the
whole instance of 148 or 47 fingers, so the check catches a wrong
finger count, width or length in the netlist, but not the wiring
resistance of a layout, which the switches do not have yet.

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
     - reference clock, 1 to 4 MHz, with a 50% duty cycle. The line
       launches at the rising edge and the flops sample at the falling
       edge, so the set point follows the high time. A clock of duty D
       at frequency f regulates where a 50% clock at f / (2D) does. At
       0.9 V and ff_hot, the worst corner, each 1% of duty below 50%
       raises the set point by 15 mV and each 1% above lowers it by
       14 mV. The vout row's 30 mV therefore allows less than 2% of duty
       error there, before the loop's own error is counted. A 45% clock
       raises the set point by 45 to 82 mV over the six corners and
       fails the vout row.
       These figures come from ``mistyrail predict --frequency`` on the
       default rail's fit, at each corner's 0.9 V clock times 0.5 / D.
   * - ramp
     - input
     - external sawtooth, 0 V to vg / 1.1, at clk_ref, one pulse a period
       (pulses_per_period of the sizing file), reset at every falling
       clk_ref edge
   * - pt_enable
     - input
     - high enables the pulse train. Hold it high with adaptive for the
       adaptive pulse train, the operating mode (Modes).
   * - adaptive
     - input
     - high gates the pulse train with the window. Hold it high with
       pt_enable for the operating mode (Modes).

signoff/controller.toml lists the top and the blocks that are not drawn
with no layout, so signoff only notes them. Each is held to its
schematic by the rows' schematic items once the closed-loop benches
exist.

Not covered yet
---------------

- Mismatch is not run on the comparators. An input offset of 10 mV
  moves the slow crossing by 0.9% of the period at any clock, 2.3 ns at
  4 MHz.
- The path skew misses 1.5 ns at every 1 MHz point and at the hot
  corners at 4 MHz (design review, row 39).
- The switches are not laid out, so the extracted runs use their
  schematic, with no wiring resistance in the power path.
- At 1.0 V and 16 MHz the extracted charge comparator left an off
  pulse of only about 2.5 ns at the hot corners. At the clock the off
  pulse is 0.08 of a period of 250 ns or more, so this no longer binds,
  but the extracted bench has not been rerun at the clocks.
- The soft path stalls between about 0.2 and 0.45 V (design review,
  finding 22).
- The comparator current of 15.5 to 30 uA, 19 to 36 uW, is most of the
  controller's 60 uW budget. The vsense divider adds up to 2.5 uA at
  ff_hot. The regulate bench of the next step measures controller power.
- The efficiency estimate of size is not yet compared with a closed-loop
  simulation. The heavy bench of the next step does that.
- The skew is measured with 20 mA of positive inductor current only.
