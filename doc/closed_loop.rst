Closed-loop benches
===================

The closed-loop benches close the loop at transistor level on the
controller's schematic with the off-chip parts of the brief, and measure
the converter rows of the specification at the six corners. They are
the regulate, step, heavy and reach benches of the misty-rail
architecture, section Sign-off. This report gives their design, how you
run them, their figures, what they cost and the checks of their own
figures.

The benches
-----------

One deck, bench/converter.sp, holds the controller with a 4.7 uH
inductor with 0.1 ohm DCR, a 10 uF capacitor with 100 mOhm ESR, a
current load and the three 1.2 V supplies vg, vdd and vdrv. The runner
bench/converter.tcl writes it for each run and is the command of the
four signoff benches. It takes the clock for 0.75, 0.9 or 1.0 V from
``mistyrail predict`` for the corner that signoff names, and runs the
ramp from 0 V to Vg/1.1 at four times that clock, reset at every fourth
of the clock period.

.. list-table::
   :header-rows: 1
   :widths: 14 22 24 40

   * - Bench
     - Load
     - Simulated time
     - Figures
   * - regulate
     - 10 mA at the 0.9 V clock
     - 3 us to settle, then 12 us
     - ripple_mv, vout_error_mv, controller_power_uw, lx_max_v,
       lx_min_v
   * - heavy
     - 20 mA at the 0.9 V clock
     - 3 us to settle, then 10 us
     - efficiency_pct
   * - step
     - 2 mA, 20 mA from about 6 us, 2 mA from about 11 us
     - 16 us
     - recovery_rise_us, recovery_fall_us
   * - reach
     - 10 mA at the 0.75 V and at the 1.0 V clock
     - two runs, each 2 us to settle, then 8 us
     - vout_075_error_mv, vout_100_error_mv

Each run starts with uic from the predicted state. The inductor's IC is
the load current, .ic sets the output and the ESR node to the predicted
mean output, and every on-chip node starts at 0 V. clk_ref starts high
and falls 2 ns into the run, so the first sample reads the empty line
as a charge decision and no flop's wake-up state decides a whole
period.

The runner reads the decision, passed20, a quarter period after every
falling clock edge. A limit cycle starts at a discharge decision that
follows a charge decision. regulate, heavy and reach measure from the
first such start after the settling time to the last one, so their
windows hold whole limit cycles, and a run with fewer than one whole
cycle fails. The mean output is the time average over that window.
Efficiency is the output energy over the energy of all three supplies
less the rise of the energy stored in the inductor and the capacitor.
Controller power is the power from vdd and the power that vsense draws
from the output. Error figures are magnitudes, and the signed values are
printed as vout_signed_mv, vout_075_signed_mv and vout_100_signed_mv.
The step bench takes the mean over the 3 us before the step up as the
center of its 2% band. Each recovery is the time from the step to the
output's last return into the band, zero when the output never leaves
it, and the run fails when the output is still outside at the end.

Every bench prints the inductor current at the start of its window
beside the predicted current, the window's start and length, the
number of whole cycles, the number of retries and core_s_per_us, the
core-seconds per simulated microsecond.

Running them
------------

The benches cost too much for CI (Cost, below), so
signoff/closed_loop.toml holds them. It is controller.toml with the four
benches added, and you run it with::

    make closed-loop

which is ``signoff run signoff/closed_loop.toml --only spec``. CI runs
controller.toml, so the converter rows stay on the pending list. You can
run one bench at one corner by hand with the environment that signoff
sets, for example for the 0.1 ns check below::

    SIGNOFF_DIR=DIR SIGNOFF_HEADER=DIR/header.spice \
    SIGNOFF_NETLIST=DIR/netlist.spice SIGNOFF_CORNER=tt_hot SIGNOFF_VDD=1.2 \
    tclsh bench/converter.tcl regulate --settle 3 --window 8 --step 0.1

where header.spice holds the corner's ``.lib cornerMOSlv.lib`` and
``.temp`` lines and netlist.spice the netlists of build/netlist/.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Option
     - Meaning
   * - --step NS
     - step cap, 5 ns unless given
   * - --settle US, --window US
     - settling time and window of a one-load bench
   * - --start-scale X
     - the inductor's starting current as a multiple of the load
   * - --method gear|trap
     - integration method, Gear unless given

bench/startup.tcl runs the same deck from 0 V without .ic, in one of
the three modes.

Simulator stops
---------------

ngspice 45 with the kit's PSP models stopped on a too-small time step
about once in 7 us of simulated time at the default tolerances, at a
switching edge: a comparator's crossing, a ramp reset or a clock edge.
The node it named varied (out, the bias of the comparators, the first
line stage, the clear, a flop). The stop was the same on a rerun of the
same deck, and the following did not remove it.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Change
     - Result
   * - step cap 4, 4.5 or 1 ns
     - stops at other times
   * - trtol 10 or 15, itl4 50 or 100, newtrunc, gmin 1e-11 or 1e-9,
       cshunt 1e-17 or 1e-16, pivrel 0.1, pivtol 1e-18
     - stops, mostly at the same time
   * - the KLU solver
     - 4 stops in 12 runs, within their first 3.5 us
   * - abstol 1e-10
     - stops at 3 of the 6 corners of the regulate bench, within 3 us
   * - 10 pF from lx to ground
     - 2 stops in 6 runs, within 3 us
   * - the power PMOS as four instances, or both switches as 10 um
       instances
     - stops less often, but still 3 in 12 runs of 5 us
   * - trapezoidal integration with abstol 1e-10
     - 1 stop in 6 runs of 4 us, at tt_cold
   * - Gear with maxord 1 and abstol 1e-10
     - 1 stop in 6 runs of 4 us, at tt_cold
   * - Gear with reltol 1e-4 and abstol 1e-10
     - no stop in 6 runs of 4 us, one at each corner

The deck therefore runs Gear with reltol 1e-4 and abstol 1e-10. The
tighter reltol makes ngspice resolve each edge in smaller steps, which
costs about 2.5 times the time of the default. It does not remove the
stops. Over the runs of the Results section, about 250 us of simulated
time, ngspice stopped 10 times, at ss_cold, tt_cold, ff_cold and in the
faulted run at ss_hot, so the stops are rarer but still decide whether
a bench finishes. The runner still retries
a stop with the step cap at 0.9, 0.8 and 0.7 times its value, and
prints the number of retries. These trials ran as probe decks in a
scratch folder, and none of them is part of CI.

Results
-------

The figures below come from one run of ``signoff run
signoff/closed_loop.toml --only spec``, started at 10:35 on 2026-12-23
on the schematic netlists of commit d8d065f with the deck's tolerances
above, pinned to six cores. The windows of that run were 12 us for
regulate and, from a change made while it ran, 10 us for heavy, 3, 5
and 5 us for step and 8 us for each reach run. Regulate at ss_cold
stopped twice and then failed on a fault of the runner's retry
list, which is fixed since (tests/converter.test, retries-chain). A
hand run of regulate at ss_cold with the fixed runner stopped twice
more and was not finished. The sign-off run was stopped at 12:38,
before it finished, for the session's time, and each bench that it had
not finished is marked so.

**regulate**, 0.9 V clock, 10 mA.

.. list-table::
   :header-rows: 1
   :widths: 12 11 13 13 11 11 14 15

   * - Corner
     - Ripple, mV
     - Mean less prediction, mV
     - Controller power, uW
     - lx max, V
     - lx min, V
     - Window from, us, and cycles
     - core-s per us
   * - tt_cold
     - 3.36
     - -24.4
     - 33.5
     - 1.64
     - -0.74
     - 10.4, 2
     - 275
   * - tt_hot
     - 4.59
     - -27.3
     - 26.2
     - 1.61
     - -0.67
     - 9.5, 1
     - 138
   * - ss_cold
     - failed, see above
     -
     -
     -
     -
     -
     -
   * - ss_hot
     - 3.55
     - -26.8
     - 21.3
     - 1.63
     - -0.63
     - 6.7, 3
     - 129
   * - ff_cold
     - 3.56
     - -27.0
     - 39.6
     - 1.61
     - -0.71
     - 9.9, 2
     - 212
   * - ff_hot
     - 4.35
     - -28.7
     - 34.7
     - 1.54
     - -0.61
     - 8.0, 3
     - 148

The limits are 20 mV of ripple, 30 mV of output error and 60 uW of
controller power. Every finished corner meets them on the schematic,
but the output error of 24 to 29 mV is close to its limit. The mean
lies 24 to 29 mV below the prediction at every corner, because the tool
predicts from the extracted sensor, whose parasitics slow the line, and
the schematic's line reaches tap 20 sooner at the same clock. The
windows also start while the output is still moving down from the
predicted 0.9 V (the inductor current at the window's start is 20 to
47 mA against the load's 10 mA), so part of the error and of the ripple
is the end of that transient. The stretch rows lx_high (1.5 V) and
lx_low (-0.5 V) fail at every corner, at 1.54 to 1.64 V and -0.61 to
-0.74 V, from the dead times with the current through the body diodes
(design review, finding 5). The core-seconds are wall seconds of runs
that shared six cores with two more simulations, so they overstate a
run alone by about a third.

**step**, 2 to 20 to 2 mA.

.. list-table::
   :header-rows: 1
   :widths: 12 13 13 14 16 16 16

   * - Corner
     - Recovery after the rise, us
     - Recovery after the fall, us
     - Band center, V
     - Output after the rise less center, mV
     - Output after the fall less center, mV
     - core-s per us
   * - tt_cold
     - 0.0
     - 0.0
     - 0.8657
     - 0.4 to 10.6
     - 8.1 to 12.6
     - 154
   * - tt_hot
     - 0.0
     - 0.0
     - 0.8688
     - 1.0 to 5.1
     - 1.6 to 5.5
     - 103
   * - ss_cold
     - 0.0
     - 0.0
     - 0.8783
     - -0.1 to 3.3
     - 1.5 to 5.8
     - 146
   * - ss_hot
     - failed on a runner fault, since fixed
     -
     -
     -
     -
     -
   * - ff_cold
     - not finished
     -
     -
     -
     -
     -
   * - ff_hot
     - 0.0
     - 0.0
     - 0.8673
     - -1.3 to 5.9
     - 1.8 to 6.7
     - 122

The output never left the 2% band after either step at the four
finished corners, so both recoveries print zero, against the 40 us
limit. The output after each step stays above the band's center,
because the center is the mean over the 3 us before the step, while
the output still moves from its start. At ss_hot the run finished but
the runner failed on a stop time that the deck had rounded below the
last time point, a fault since fixed (tests/converter.test,
window-ends-clamped). At ff_cold the run stopped twice and was not
finished.

**heavy**, 0.9 V clock, 20 mA.

.. list-table::
   :header-rows: 1
   :widths: 12 14 16 14 18 10 16

   * - Corner
     - Efficiency, %
     - Output over input, %
     - Output power, mW
     - Window from, us, and length, us
     - Cycles
     - core-s per us
   * - tt_cold
     - stopped, not finished
     -
     -
     -
     -
     -
   * - tt_hot
     - 92.64
     - 78.6
     - 17.44
     - 10.1, 2.37
     - 1
     - 113
   * - ss_cold
     - 93.10
     - 81.4
     - 17.61
     - 10.3, 2.25
     - 1
     - 157
   * - ss_hot
     - failed, no whole limit cycle
     -
     -
     -
     -
     -
   * - ff_cold
     - not finished
     -
     -
     -
     -
     -
   * - ff_hot
     - not finished
     -
     -
     -
     -
     -

At tt_hot and ss_cold the window holds one limit cycle of about 2.3 us
while the output still falls from its start, and the capacitor's
energy falls with it. The stored-energy term is then 12 to 15% of the
input energy, so the balanced efficiency of 92.6 and 93.1% rests mostly
on that term, and the plain ratio of output to input power is 78.6 and
81.4%. Neither figure is a settled efficiency. At ss_hot the 10 us
window held no whole limit cycle and the bench failed, and tt_cold,
ff_cold and ff_hot did not finish.

**reach** did not run before the run was stopped, so band_low and
band_high are not measured on the closed loop.

Cost
----

The finished runs of the sign-off run above printed 103 to 275
core-seconds per simulated microsecond, the most at tt_cold and
ff_cold, whose clocks of 2.5 and 2.8 MHz put the most edges in each
microsecond. These are wall seconds of runs that shared six cores with
up to two more simulations, so a run alone costs about three quarters
of them. One set of the four benches at the six corners simulates
about 65 us a corner, about 390 us in all, and so costs about 11
core-hours, before any retry, fault or check. The whole CI run without
these benches took 3058 s on 2 cores (``taskset -c 0,1 bash .ci/run``
on a clean clone of commit d8d065f, with the other six cores loaded by
the sign-off run above), which leaves at most 18 core-minutes of
the 120 that a 60-minute 2-core run holds. The benches therefore stay out
of CI, and no window was shortened or corner dropped to fit them.

The cost is in the controller, not the switches. Each of the about
500 PSP devices of the schematic is evaluated at every Newton
iteration, the matrix load took 310 s of a 333 s run in one probe, and
each switching edge takes 60 to 100 time points. The tighter reltol of
the deck adds about 2.5 times. The bare power stage of the
architecture's probe cost 3.9 core-s per microsecond at the same step
cap.

Checks of the benches' own figures
----------------------------------

**Step cap.** The regulate deck at tt_hot ran twice with a 3 us
settling time and an 8 us window, once with the 5 ns cap and once with
a 0.1 ns cap, as hand runs of bench/converter.tcl. Neither window held
a whole limit cycle, so the runner failed both, and the figures below
are taken over the fixed span from 3 to 11.5 us with the runner's own
window arithmetic.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - 5 ns cap
     - 0.1 ns cap
     - Difference
     - Allowed
   * - mean output, V
     - 0.86899
     - 0.86834
     - 0.65 mV
     - 1 mV
   * - ripple, mV
     - 11.06
     - 9.05
     - 2.0 mV
     - 1 mV
   * - efficiency at 10 mA, %
     - 76.98
     - 78.53
     - 1.55 points
     - 0.5 point

The mean agrees, but ripple and efficiency do not. The two runs follow
each other to within 0.1 mV for the first 9 us and then part, so the
span holds the end of the settling transient at different phases. This
check is not met. A span of whole limit cycles after the output has
settled, which needs a longer run, is the next attempt.

**Start current.** The run at tt_hot that starts at twice the predicted
inductor current was not made, for the session's time.

**Two window placements.** The heavy run at ss_hot with a later window
was not made, for the session's time.

**Ripple by hand.** At ss_hot the regulate window holds three limit
cycles of 2.0 us, and the inductor current swings 31.3 mA peak to peak
in it. The ESR alone gives 0.1 ohm times 31.3 mA, 3.1 mV, and the
capacitor a triangle's 31.3 mA times 2.0 us over 8 times 10 uF, 0.78 mV.
The two are not in phase, so the output's ripple lies between 2.4 and
3.9 mV. The bench measured 3.55 mV, and 0.95 mV on the capacitor alone.
A wrong ESR or capacitor by a factor of 2 would move the hand range
outside the measured figure.

Fault quarter_power_pmos
------------------------

tests/faults/quarter_power_pmos.patch builds the power PMOS at a
quarter of the fingers and the width of the sizing file, 37 fingers and
370 um, in the netlist step. Its clean and faulted efficiency must be
measured side by side at every corner before its [[fault]] entry is
added (misty-rail architecture, Sign-off). Only ss_hot was run faulted,
as a hand run of the heavy bench on the faulted netlists. There the
inductor current stayed at 10 to 17 mA against the 20 mA load from
6 us on, the output fell about 0.7 mV per microsecond, every decision
was charge, and the bench failed with no whole limit cycle. The pulse
train's charge drive no longer covers the quarter switch's drop, which
is the headroom of design review finding 23. A failed run is no catch
for signoff, and five corners are not measured, so no entry is added
and plan:fault:quarter_power_pmos stays pending. The project's own check
of conduction loss against the prediction (finding 10) is not built
yet.

Start-up runs
-------------

bench/startup.tcl runs the converter deck from 0 V with no .ic and the
inductor at 0 A, in the mode that you give it, and prints the time into
the 2% band about the predicted output, the peak and least inductor
current, the lx extremes and the mean output over the last 2 us. The plan is a
run in each of the three modes at tt_cold, ss_hot and ff_cold.

None of these runs has been made. A start-up takes 100 to
150 us of simulated time by the architecture's estimate, and at the
cost measured below, about 100 core-seconds per simulated microsecond,
each run would take 3 to 4 core-hours, nine runs about 30. The time went
to the sign-off benches first. plan:startup and plan:soft_path stay on
the pending list, and design review finding 22 still says that the soft
path stalls between about 0.2 and 0.45 V at four corners.
