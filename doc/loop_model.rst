Loop model
==========

The loop model is the tool's own simulation of the closed loop. It
runs the converter period by period in Tcl, finds the limit cycle at
each corner, rail and load, and gives the mean output that
``mistyrail predict`` writes, the ripple, the inductor current, the
cycle lengths and the state from which every closed-loop run starts.
It is the first part of step 5 of the misty-rail architecture, section
Order of work. This report gives the model, its figures, its comparison with the
reference runs, a hand calculation and a run from the predicted state.


The model
---------

The model takes every input from a file that an earlier step writes.

=================  =========================================  ==================================
Input              Taken as                                   File
=================  =========================================  ==================================
decision delay     the fit of one stage times 20, scaled to   build/fit/ (fit.csv, overhead.csv)
                   the sensor's measured arrival at tap 20
                   at 0.75, 0.9 and 1.0 V, plus the level
                   shift and set-up
pulse duties       charge, discharge and floor duties of the  build/bench/ramp_compare.csv
                   ramp comparator bench plus its path skew
                   over the period, by supply and clock
dead times         both dead times of the dead time bench     build/bench/dead_time.csv
switches           PMOS and NMOS on-resistance                build/size/switches.csv
pulses per period  ``pulses_per_period``                      the sizing file
off-chip parts     4.7 uH with 0.1 ohm DCR, 10 uF with        the architecture
                   100 mOhm ESR, a current load
=================  =========================================  ==================================

Each period starts at a falling clock edge with the samples of taps 12
and 18 to 21 taken there. The modulator's rules pick the pulse of each
half period from those samples, the soft flop and the mode pins: the
soft path at max(charge, floor) while tap 12 was missed or the soft
flop is set, the pulse train of the decided kind while the window is
steady, and whole periods otherwise. The soft flop takes the rising
edge in the middle of the period. Each ramp cycle's duty is read at
the sensed output at the cycle's start. A rising command turns the
NMOS off at once and the PMOS on one dead time later, and a falling
command turns the PMOS off one dead time after the command and the
NMOS on after the other dead time. With both switches off, the body
diode that carries the current holds lx 0.7 V beyond its rail.

Between two switch events the inductor current and the capacitor
voltage follow the series circuit of the switch, the DCR, the ESR and
the capacitor with the load at the output node. The model moves them
with the exact exponential of that 2 by 2 system, and integrates the
output, the current's square and the line's progress by Simpson's rule
over each interval. The sensed output is the capacitor voltage plus
the ESR drop. The edge launched at the rising clock edge moves along
the line at the rate that the sensed output gives, and a tap counts as
passed when the progress by the falling edge, less the overhead, has
reached it.

An orbit starts at the sensor's set point with the inductor at the load,
runs 100 us and then 60 us more, both as whole periods, and takes its
figures over the whole limit cycles of the last 60 us. A discharge
onset is a period whose samples say discharge after one whose samples
said charge, as the closed-loop runner counts it. The orbit is settled
when the capacitor voltages at successive onsets agree within 2 mV.

Beside each orbit the tool prints the paper's equations. Equation 3
takes one whole reference period of charging, T (Vg - Vout) / L.
Equation 5 takes the orbit's mean charging phase T2 (the charge
periods of a cycle) and the charge duty D at the orbit's mean output,
T2 Vout / L (Vg D / Vout - 1). Equation 2 takes that current as
I'max, with t_loop the mean time from the output's last upward crossing
of the sensor's set point to the onset, and T' = T2 - t_loop.


Running it
----------

``make`` runs the model as the last part of ``mistyrail all``, after
``mistyrail characterise`` has run the ramp comparator and dead time
benches on the schematic at each corner's clocks for the three rails,
each rail's duties at its own clock. You run it alone with

::

    tclsh tool/mistyrail.tcl predict --sizing build/sizing.tcl

which writes these files.

======================  ======================================================
File                    Holds
======================  ======================================================
build/predict/          the clocks of 0.75, 0.9 and 1.0 V, the orbit's mean
predict.csv             output at each at 10 mA (vout columns) and the fitted
                        set points (setpoint columns)
build/predict/          one row for each corner, rail and load: clock, pulse
orbit.csv               count, set points, mean, offset, ripple, currents,
                        cycle lengths, the state at an onset and one period
                        before it, equations 3, 5 and 2 with t_loop and the
                        RMS currents
======================  ======================================================

build/predict/orbit.txt holds the printed table with the worst orbit of
offset, ripple and peak current.

The closed-loop runner starts every run from the orbit of its corner,
rail and first load, one period before a discharge onset. The run's
first sample reads the empty line and gives a charge pulse on the soft
path, which is the pulse that the state leads into. The deck starts
from an operating point in which .ic holds the output, the capacitor
and the inductor current, with the clock low so that the line is
clear. The clock rises 0.5 ns in and falls at 2 ns. uic would leave
the divider taps off (design review, row 40). The runner prints the
capacitor voltage at every onset of its first window and whether
successive onsets agree within 2 mV. ``make schematic-predict`` runs
the model on a fit of the schematic sensor, into build/schematic/, at
the clocks of build/predict/, and the reference runs start from it.


Figures for the default rail
----------------------------

These figures come from ``make`` on a clean tree of commit 60d5988,
on the extracted sensor, at 0.9 V and 10 mA. The sensor's set point
is where the measured arrival puts the decision at half the period, and
it lies -4.9 to +0.7 mV from the fitted 0.9 V. The offset is the mean
less the sensor's set point.

=======  =======  =======  ======  ======  ==========  ==============  =====  =====  ======  =====
Corner   Sensor   Mean     Offset  Ripple  Peak/least  Cycle           Eq. 3  Eq. 5  t_loop  Eq. 2
         V        V        mV      mV      mA          us              mA     mA     us      mV
=======  =======  =======  ======  ======  ==========  ==============  =====  =====  ======  =====
tt_cold  0.89672  0.89644  -0.27   4.19    29.6/-10.1  1.60/1.89/2.40  25.8   18.2   0.19    0.94
tt_hot   0.89623  0.89589  -0.33   7.17    38.1/-22.2  2.37/2.91/3.56  38.4   32.3   0.32    2.81
ss_cold  0.90067  0.90044  -0.22   4.80    30.5/-13.2  1.80/2.20/2.70  28.7   22.6   0.24    1.47
ss_hot   0.89716  0.89673  -0.43   7.95    39.1/-25.5  2.67/3.41/4.00  43.0   37.6   0.36    3.84
ff_cold  0.89522  0.89514  -0.08   3.85    27.8/-8.9   1.42/2.02/2.49  23.0   19.4   0.21    1.06
ff_hot   0.89513  0.89492  -0.21   6.32    36.1/-18.5  2.14/2.65/3.21  34.7   28.6   0.29    2.20
=======  =======  =======  ======  ======  ==========  ==============  =====  =====  ======  =====

The limit cycle puts the mean 0.08 to 0.43 mV below the sensor's set
point at 10 mA, and at most 1.36 mV below it over every rail and load
(ss_hot at 0.75 V and 20 mA). The offset is small because the charge
and discharge pulses move the current at nearly the same rate, so the
cycle is almost symmetric about the set point. Equation 2 gives 0.9 to
3.8 mV against the model's 3.9 to 7.9 mV, since it leaves out the ESR,
which carries 2 to 4 mV of the current swing inside each pulse.
Equation 3 is what one whole period of charging would add, and
equation 5 lies 13 to 29% below it at these clocks.

At 0.75 V the sensor's set point lies 5.2 to 12.9 mV below 0.75 V and
at 1.0 V 3.6 to 15.8 mV above 1.0 V, both from the fit's residual at
the rails, so the model puts the band_low and band_high figures of the
extracted top at 5.9 to 13.1 mV and 3.3 to 15.6 mV.


Budget of the vout row
----------------------

The vout row holds the mean regulated output within 30 mV of the
tool's prediction. The prediction now holds the limit-cycle offset, so
what the row spends is the model's error. Against the regulate
reference runs (next section) the model on the schematic fit lands
0.1 to 2.4 mV above the simulated mean. Those reference runs simulate
the controller's schematic, whose line is 3 to 5% faster than the
extracted one (Stage delay bench, Extracted netlist), and the product's
prediction takes the extracted sensor, so against that prediction the
same runs would print 20.1 to 24.4 mV.

=======  =========  ===========  ==============  ===============  =================
Corner   Offset     Model error  Share of 30 mV  Schematic run    Share of 30 mV
         mV         mV           %               less prediction  %
                                                 mV
=======  =========  ===========  ==============  ===============  =================
tt_cold  -0.27      +2.2         7               -21.4            71
tt_hot   -0.33      +0.1         0               -24.4            81
ss_cold  -0.22      +1.8         6               -20.1            67
ss_hot   -0.43      +0.2         1               -23.9            80
ff_cold  -0.08      +2.4         8               -23.0            77
ff_hot   -0.21      +0.2         1               -24.1            80
=======  =========  ===========  ==============  ===============  =================

Without the sensor's measured arrival the fit alone left the model 4.5
to 10.5 mV above the regulate means, because the fit of one stage over
0.45 to 1.2 V lies 0.4 to 1.5% off the sweep at 0.9 V (design review,
row 44). The row is still judged on the schematic top, outside CI, and
stays on the pending list until the extracted top runs it.


Against the reference runs
--------------------------

The table compares the model on the schematic fit (``make
schematic-predict`` on commit 60d5988) with the settled spans of the
long reference runs of commit 7fd5021 (Closed-loop benches, Reference
runs), at the same clocks. At the 0.75 V clock three main runs never
settled, and their rows take the 35 us runs of the same commit
(reach075_CORNER_long). ``tclsh bench/loop_compare.tcl`` printed the
figures. Cycle lengths are least, mean and greatest. The targets are
10 mV on the mean and 20% on ripple and peak current.

=========  =======  ===================  ====  ============  ===  ===========  ===  ==============  ==============
Run        Corner   Mean, model / run V  mV    Ripple mV     %    Peak mA      %    Model cycle us  Run cycle us
=========  =======  ===================  ====  ============  ===  ===========  ===  ==============  ==============
regulate   tt_cold  0.87724 / 0.87500    +2.2  4.18 / 4.35   -4   29.1 / 28.6  +2   1.60/1.93/2.80  1.60/1.95/2.40
regulate   tt_hot   0.87163 / 0.87150    +0.1  7.15 / 6.60   +8   38.3 / 43.0  -11  2.37/2.82/3.56  2.37/2.80/3.56
regulate   ss_cold  0.88210 / 0.88034    +1.8  4.81 / 5.24   -8   30.6 / 43.6  -30  1.80/2.12/2.70  1.35/2.11/2.70
regulate   ss_hot   0.87302 / 0.87284    +0.2  7.70 / 7.68   +0   39.3 / 43.7  -10  2.67/3.26/4.00  2.67/3.22/4.00
regulate   ff_cold  0.87447 / 0.87210    +2.4  3.60 / 3.98   -10  25.6 / 27.5  -7   1.42/1.62/1.78  1.42/1.81/2.13
regulate   ff_hot   0.87105 / 0.87082    +0.2  6.34 / 7.35   -14  36.2 / 48.7  -26  2.14/2.62/3.21  2.14/2.90/3.74
heavy      tt_cold  0.87691 / 0.87489    +2.0  4.17 / 5.70   -27  37.6 / 61.4  -39  1.60/2.01/2.40  2.00/2.34/3.60
heavy      tt_hot   0.87108 / 0.87126    -0.2  6.76 / 7.19   -6   46.8 / 56.6  -17  1.78/2.97/4.16  1.78/3.07/3.56
heavy      ss_cold  0.88157 / 0.88018    +1.4  3.83 / 5.15   -26  36.6 / 53.9  -32  2.25/2.25/2.25  1.35/2.31/3.15
heavy      ss_hot   0.87285 / 0.87222    +0.6  7.09 / 7.34   -3   46.6 / 52.8  -12  2.00/3.41/4.00  2.00/3.33/4.00
heavy      ff_cold  0.87431 / 0.87198    +2.3  3.83 / 3.60   +7   37.0 / 35.3  +5   1.42/1.78/2.13  1.42/1.70/1.78
heavy      ff_hot   0.87072 / 0.87062    +0.1  6.22 / 6.90   -10  45.5 / 60.8  -25  2.14/2.58/3.74  2.67/3.03/4.28
reach_075  tt_cold  0.72252 / 0.72580    -3.3  5.79 / 7.45   -22  33.8 / 59.9  -44  1.16/2.13/2.90  4.64/4.64/4.64
reach_075  tt_hot   0.72226 / 0.72350    -1.2  8.36 / 7.52   +11  45.8 / 40.6  +13  1.54/2.96/4.62  1.54/2.31/3.08
reach_075  ss_cold  0.72419 / 0.72634    -2.1  6.45 / 6.98   -8   37.5 / 40.3  -7   2.13/2.27/2.84  1.42/2.23/3.55
reach_075  ss_hot   0.72396 / 0.72578    -1.8  9.68 / 10.20  -5   49.8 / 52.8  -6   1.80/3.54/5.40  4.50/4.50/4.50
reach_075  ff_cold  0.72007 / 0.72091    -0.8  4.88 / 4.59   +6   30.9 / 29.5  +5   0.97/1.82/2.43  1.46/1.76/1.94
reach_075  ff_hot   0.72047 / 0.72315    -2.7  7.41 / 8.83   -16  41.1 / 61.8  -34  1.34/2.56/4.02  5.36/5.36/5.36
reach_100  tt_cold  0.98749 / 0.98590    +1.6  3.49 / 3.51   -1   25.6 / 26.6  -4   1.32/1.89/2.30  1.32/1.69/1.98
reach_100  tt_hot   0.97592 / 0.97599    -0.1  6.52 / 5.76   +13  37.0 / 34.3  +8   2.06/2.98/4.11  3.08/3.34/3.60
reach_100  ss_cold  0.99491 / 0.99288    +2.0  3.76 / 4.34   -13  25.9 / 28.3  -8   1.44/1.83/2.15  1.44/2.10/2.51
reach_100  ss_hot   0.97560 / 0.97580    -0.2  6.40 / 6.58   -3   33.9 / 45.7  -26  2.27/2.99/3.40  2.27/3.03/3.97
reach_100  ff_cold  0.98707 / 0.98384    +3.2  3.07 / 3.21   -4   24.4 / 28.8  -15  1.50/1.95/2.10  1.50/1.65/1.80
reach_100  ff_hot   0.97640 / 0.97621    +0.2  5.58 / 6.00   -7   33.1 / 41.5  -20  1.88/2.63/3.30  3.77/3.77/3.77
=========  =======  ===================  ====  ============  ===  ===========  ===  ==============  ==============

Every mean lies within 3.3 mV of its run, and every regulate ripple
within 14%. Twelve figures miss their targets and stay listed: the peak
current of regulate at ss_cold and ff_hot, of heavy at ff_hot, of
reach_075 at ff_hot and of reach_100 at ss_hot and ff_hot, and both
ripple and peak current of heavy at tt_cold and ss_cold and of
reach_075 at tt_cold, whose run holds a single settled cycle.

The model's orbit repeats a few cycle lengths, while the simulated
cycles vary more and now and then hold one or two more charge periods,
which raise the peak current and the ripple. The model underestimates
the peak in every miss and never overestimates it by more than 13%.
Most misses lie at ff_hot and the cold corners, where the simulated
cycle lengths spread most. No factor was fitted to close
them (design review, row 45).


Equations 3 and 5 by hand
-------------------------

At ss_hot on the schematic fit, 0.9 V and 10 mA, the clock is
1.4995 MHz, so T = 666.9 ns. The model's orbit has a mean of
0.87302 V, a mean charging phase of 1.608 us and a charge duty of
0.8128 at that mean.

    Equation 3: 666.9 ns x (1.2 - 0.87302) V / 4.7 uH = 46.4 mA

    Equation 5: 1.608 us x 0.87302 V / 4.7 uH x (1.2 / 0.87302 x 0.8128 - 1)
    = 298.7 mA x 0.1172 = 35.0 mA

The tool prints 46.40 and 35.02 mA. The model's current spans -25.6 to
39.3 mA over a cycle and the reference run's -25.1 to 43.7 mA.
Equation 5 starts its rise at the 10 mA load and so points at a peak
near 45 mA, while a real charging phase starts below the load and
loses part of its drive in the ESR and the switches.


A run from the predicted state
------------------------------

regulate at ss_hot ran 18 us with ``--settle 0 --window 18
--statistics --prediction build/schematic/predict`` on the working
tree of commit 60d5988, in a run folder outside the repository, from
the schematic orbit's state one period before an onset, 0.871974 V
on the capacitor and 2.383 mA. The first onset came at the second
falling edge, 0.669 us in, with 0.87268 V on the capacitor against the
model's 0.87263 V, and every later onset agreed with the one before it
within 0.6 mV, so the run was settled from its first onset.

The reference runs call for 13.3 us of cycles at ss_hot (their window
need). Over the first four whole cycles, 14.0 us from the first onset,
the mean is 0.87260 V and the ripple 7.59 mV, against the reference
run's 0.87284 V and 7.68 mV, 0.24 mV and 1.2% apart. Over all five
cycles the runner printed 0.87270 V and 7.591 mV as the bench's own
window, against 7.7 to 42.9 mV over the windows that started at the
predicted output (Closed-loop benches). The run cost 28.9 core-s per
simulated us and did not stop.


What was not done
-----------------

The model reads each duty at the output at the start of its ramp
cycle, not at the crossing, and has no lx capacitance, no reverse
recovery and no flop that resolves late near the threshold. Its
comparator duties and dead times come from the schematic benches, not
the extracted ones. The RMS currents of orbit.csv were not compared
with the simulated switch losses, and the sizing still takes the DC
current (design review, row 41). Only one run started from the
predicted state, regulate at ss_hot, when this report was written. The
sign-off benches of controller.toml now start every run from the
schematic's orbits (Closed-loop benches).
