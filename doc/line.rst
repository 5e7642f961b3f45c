Line bench
==========

The sensor is the part of the controller that turns the output voltage
into a decision. Each rising edge of the reference clock is launched
into the 21-stage delay line, which runs from vsense. At the falling
edge, half a period later, five sample flops take taps 12 and 18 to 21
through level shifters. The loop settles where the edge reaches tap 20
exactly at the sampling edge. A clear pulse empties the line and resets
the shifters from shortly after the sampling edge to the next rising
edge, so the line never holds an edge from an earlier period
(Integrated Adaptive DC/DC Conversion with Adaptive Pulse-Train
Technique for Low-Ripple Fast-Response Regulation, section 2, and the
misty-rail architecture, The converter).

This report covers the line bench, which signs off the reach and set
point rows on the extracted sensor, the open-loop decision run, which
shows the cleared line's decision, and the nineteen_stages fault.

The sensor
----------

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Part
     - Function
   * - delay_line
     - 21 dl_stage cells from vsense. Stage k drives node k, and taps 12
       and 18 to 21 are brought out.
   * - level_shift
     - One per tap. The tap pulls one side of a cross-coupled latch in the
       vdd domain low through a wide NMOS. Clear pulls the other side low,
       so a tap reads 1 only if it drove its shifter in the current period.
   * - clear_gen
     - clear = NOR(clk_ref, clk_ref through four inverters of L 1.5 um),
       buffered. It rises a few ns after the falling clock edge, and the
       flop inputs are cleared 4.9 to 8.0 ns after it (Decision run, hold
       case). It falls at the rising edge.
   * - sample_dff
     - One per tap, clocked by clk_ref, sampling on the falling edge.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Port
     - Direction
     - Description
   * - clk_ref
     - input
     - reference clock at 1.2 V levels with a 50% duty cycle, launches
       the line at the rising edge and clocks the flops at the falling
       edge. The set point follows the high time, so a clock of duty D
       at f regulates where a 50% clock at f / (2D) does, and a 45%
       clock fails the vout row (Controller blocks, Controller top).
   * - passed12, passed18 to passed21
     - output
     - high when the edge had reached the tap by the falling clock edge.
       passed20 low is the decision to charge.
   * - vsense
     - supply
     - the sensed output, powers the line and the shifters' input
       inverters
   * - vdd, vss
     - supply
     - 1.2 V controller supply and ground

How the bench works
-------------------

The bench is a sign-off command bench (``command = "tclsh
bench/line.tcl"``, ``cell = "sensor"``). signoff runs it once for each
corner and each mismatch sample, on the netlist that it extracts from
the sensor's layout, never on the controller top. One transient steps
vsense through 0.75, 0.9 and 1.0 V and launches one edge at each level.
clk_ref stays high after each launch for 1.15 times the decision delay
that the tool predicts for the corner and level, plus 20 ns, and low for
100 ns between launches while clear empties the line. A fast corner
therefore simulates less time than a slow one, about 0.9 us at tt_cold
against 1.6 us at ss_hot. The deck is bench/line.sp.

For each edge the bench measures the arrival at the input of the
decision flop (s20 at half of vdd) from the launch edge and adds 0.2 ns
for the flop's set-up time. That gives the decision delay at each
level.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - f_075_mhz, f_100_mhz
     - 1 / (2 x decision delay) at 0.75 and 1.0 V, the reference
       frequencies that place the set point there
   * - setpoint_error_mv
     - magnitude of the set point at the predicted 0.9 V frequency less
       0.9 V
   * - setpoint_signed_mv
     - the same with its sign, positive when the line is slower than
       predicted
   * - setpoint_v
     - the set point itself
   * - predicted_f_090_mhz
     - the tool's prediction for the corner, from build/predict/
   * - shift_075_ns, shift_090_ns, shift_100_ns
     - delay from tap 20 to the flop input at each level
   * - core_s_per_us
     - run time of the one-thread ngspice run per simulated microsecond
   * - retries
     - how many times the run was repeated after a too-small time step

The set point comes from a parabola of ln(decision delay) through the
three levels, solved for half the predicted period. The mismatch
samples use the prediction of their nominal corner.

ngspice stops on a too-small time step in about one run of ten, at
random corners and samples, with Gear or trapezoidal integration and
with steps of 1 or 0.5 ns alike. The runner then repeats the run with
trapezoidal integration, then with half the step, then with Gear at
half the step, and prints how many repeats it needed. In the runs of
two mismatch samples that stopped, the settings that finished gave
arrivals within 0.3% of each other.

Results
-------

The table gives the figures of the six nominal corners on the
extracted sensor. Frequencies are in MHz, the shift columns give the
delay from tap 20 to the flop input at 0.75, 0.9 and 1.0 V in ns, and
the set point error is signed.

=======  =========  ========  ==================  ===============  =================  =======
Corner   f(0.75 V)  f(1.0 V)  Predicted f(0.9 V)  Set point error  Shift              Retries
=======  =========  ========  ==================  ===============  =================  =======
tt_cold  1.78338    2.98899   2.50380             -3.35 mV         6.30, 2.91, 1.65   1
tt_hot   1.31628    1.93472   1.68480             -3.86 mV         4.28, 1.80, 0.83   0
ss_cold  1.46169    2.69527   2.22260             +0.63 mV         12.01, 3.42, 2.33  0
ss_hot   1.12490    1.75338   1.49950             -2.90 mV         6.57, 3.04, 1.74   0
ff_cold  2.12346    3.28066   2.81510             -4.90 mV         4.32, 2.14, 1.22   0
ff_hot   1.51464    2.11290   1.87020             -4.99 mV         2.53, 0.83, 0.11   0
=======  =========  ========  ==================  ===============  =================  =======

Every corner's set point lies within 5 mV of the prediction. The error
is negative at five corners, because the fit of the paper's model is
0.4 to 1.5% too slow at 0.9 V (Delay model, Fit).

Over the 40 mismatch samples at each tt corner the signed set point
error and the reference frequencies spread as follows.

=======  ==========  ============  =============  =============  ================  ================
Corner   Mean error  Lowest error  Highest error  Std deviation  f(0.75 V) lowest  f(1.0 V) highest
=======  ==========  ============  =============  =============  ================  ================
tt_cold  -3.50 mV    -5.20 mV      -1.86 mV       0.75 mV        1.7699 MHz        2.9905 MHz
tt_hot   -4.05 mV    -6.56 mV      -2.26 mV       1.00 mV        1.3126 MHz        1.9410 MHz
=======  ==========  ============  =============  =============  ================  ================

.. list-table::
   :header-rows: 1
   :widths: 25 25 50

   * - Row
     - Limit
     - Worst figure
   * - reach_low
     - at least 1 MHz
     - 1.1249 MHz at ss_hot
   * - reach_high
     - at most 4 MHz
     - 3.28066 MHz at ff_cold
   * - setpoint_mc
     - at most 30 mV on every sample
     - 6.559 mV at tt_hot, sample 9
   * - reach_low_mc
     - at least 1 MHz on every sample
     - 1.31257 MHz at tt_hot, sample 4
   * - reach_high_mc
     - at most 4 MHz on every sample
     - 2.99045 MHz at tt_cold, sample 15

All five rows pass, and they have left the pending list. Seven of the
86 runs needed one retry after a too-small time step, and none needed
more.

The reach rows pass with 12.5% of margin at ss_hot and 0.75 V and 22%
at ff_cold and 1.0 V. The size step balanced the margins on the
schematic stage, and the extracted stage is 3 to 5% slower, so the low
margin is the smaller one (Delay model, Stage length).

Check against a search
----------------------

``tclsh bench/line_search.tcl`` checks the three-point set point of
one run against a search on the supply. It reuses the run's header, so
it has the same mismatch, and its extracted netlist. At the predicted
0.9 V frequency it runs the sensor at eight constant supplies, reads
passed20 after the second sampling edge, and narrows the grid around
the supply where the flop turns from charge to discharge, in three
rounds. Each run uses steps of 0.2 ns.

At tt_hot, sample 1, with 1.68480 MHz, the search placed the turn
between 0.89626 and 0.89637 V, at 0.89631 V. The line bench gave
0.89643 V, 0.12 mV higher, within the 2 mV that the check asks for.

An earlier run of the line bench with steps of 1 ns gave 0.90004 V for
the same sample at the prediction of that time, 1.68830 MHz, where the
search found 0.89771 V, 2.3 mV apart. The arrival at the flop came out
0.3% late with 1 ns steps, so the bench now uses 0.5 ns.

Decision run
------------

``tclsh bench/decision.tcl --netlist extracted`` runs the extracted
sensor open loop in three cases. The deck is bench/decision.sp, with
steps of 0.2 ns, because steps of 1 ns let a flop's master flip after it
had closed. t20 is 20 times the rising stage delay of the fit's sweep
at each level.

**Step case.** vsense steps once a period at 2 MHz from 1.2 down to
0.45 V in 50 mV steps and back up, 31 periods at each of tt_cold and
tt_hot. The decision q is 1 (charge) when passed20 is low after the
sampling edge. It must be 1 where t20 exceeds half the period by more
than one stage and 0 where it falls short by more than one stage. It
was right at all 62 levels.

.. list-table::
   :header-rows: 1
   :widths: 15 25 25 35

   * - Corner
     - t20 span
     - Charge (q = 1)
     - Levels within one stage of T/2
   * - tt_cold
     - 0.26 T to 2.69 T
     - 0.75 V and below
     - 0.80 V, q = 0 both ways
   * - tt_hot
     - 0.42 T to 1.79 T
     - 1.00 V and below
     - 1.00 V with q = 1, 1.05 V with q = 0

No level near t20 = 1.5 T (0.50 V at both corners) read a false
discharge, and the result was the same going down and going up. The
span misses the 0.2 T and 3 T that the issue names at its ends. Below
vg, t20 stays above 0.26 T at tt_cold and 0.42 T at tt_hot, and at
0.45 V, the bottom of the fit's sweep, it reaches 2.69 T at tt_cold but
only 1.79 T at tt_hot.

**Dead case.** Every level shifter starts high (.ic on both latch
nodes), with vsense at 0, 0.3 and 0.5 V and the clock starting low, at
tt_cold and tt_hot. All five passed outputs read low after each of the
three sampling edges in all six runs, so the clear resets a shifter
that woke high, and a dead line reads as all zeros.

**Hold case.** At 1 MHz and 1.0 V, where tap 20 is reached at every
corner, the clock has 5 ns edges. The flop's master counts as closed
once clkp has fallen to 10% and clkn risen to 90% of vdd. The margin
runs from then to the clear's reset of the flop input s20 through half
of vdd, both from the falling clock edge.

=======  ===========  =============  =======  ========
Corner   Flop closed  Input cleared  Margin   passed20
=======  ===========  =============  =======  ========
tt_cold  0.829 ns     5.390 ns       4.56 ns  1.2 V
tt_hot   0.707 ns     7.255 ns       6.55 ns  1.2 V
ss_cold  1.086 ns     5.954 ns       4.87 ns  1.2 V
ss_hot   0.882 ns     7.996 ns       7.11 ns  1.2 V
ff_cold  0.656 ns     4.919 ns       4.26 ns  1.2 V
ff_hot   0.572 ns     6.674 ns       6.10 ns  1.2 V
=======  ===========  =============  =======  ========

The margin is positive at every corner, at least 4.26 ns at ff_cold,
and every flop kept its 1. With the clear generator's first delay chain
of L 0.5 um, a 5 ns clock edge at tt_cold let the clear reach the flop
before its master had closed, and a sample read 0 where it should have
read 1. The chain now has L 1.5 um.

Because the decision holds at every level, with no false set point and
with a dead line reading zeros, plan:line_clear has left the pending
list. The clock steps of plan:clock_steps remain.

The nineteen_stages fault
-------------------------

The fault is a patch under tests/faults/ that moves the decision tap,
with the window taps, from stage 20 to stage 19 in the netlist and the
layout. Its first lines say that it is a deliberate test bug. signoff
applies it to a copy, rebuilds the netlists and layouts there, keeps the
clean prediction, and runs the setpoint_mc row.

The table gives the signed set point error of the six nominal corners,
clean and with the patch, from the line bench on the extracted sensor.
The faulted corners came from ``signoff sim signoff/controller.toml
line --corner C --samples 0`` in a patched copy of the project with the
clean prediction.

=======  ==========  ==========  ==========
Corner   Clean       Faulted     Shift
=======  ==========  ==========  ==========
tt_cold  -3.35 mV    -28.79 mV   -25.4 mV
tt_hot   -3.86 mV    -37.15 mV   -33.3 mV
ss_cold  +0.63 mV    -21.33 mV   -22.0 mV
ss_hot   -2.90 mV    -31.57 mV   -28.7 mV
ff_cold  -4.90 mV    -33.75 mV   -28.9 mV
ff_hot   -4.99 mV    -43.22 mV   -38.2 mV
=======  ==========  ==========  ==========

One stage fewer moves the set point down by 22 to 38 mV, least at
ss_cold and most at ff_hot, as the design review of the architecture
estimated (finding 4). Against the 30 mV limit the nominal faulted
error is caught at tt_hot but not at tt_cold. The fault entry judges
setpoint_mc over the 80 samples of both tt corners, where every sample
must hold. signoff reported it caught, with 39.319 mV at tt_hot,
sample 15, and 41 of the 80 samples past 30 mV, from 25.754 mV up. All
40 tt_hot samples fail, and the tt_cold samples mostly pass, so the
catch rests on tt_hot.

The runs that made these figures
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Figures
     - Run
   * - Nominal corners, mismatch samples, rows and the fault's catch
     - ``make JOBS=6 all`` started Wed Dec 23 01:06:12 UTC 2026, then
       ``signoff run signoff/controller.toml -v`` with signoff 1.6c,
       started at 01:07:37 UTC. ngspice-45, PDK_ROOT=/opt/pdk. The spec
       group took 421 s of wall time for the 86 line runs, eight at a
       time on 8 cores beside other jobs, and the fault 367 s.
   * - Faulted nominal corners
     - ``signoff sim signoff/controller.toml line --corner C --samples 0``
       for each corner in a patched copy of that build, started Wed Dec
       23 01:11:45 UTC 2026
   * - Search
     - ``tclsh bench/line_search.tcl FOLDER --jobs 2`` on a copy of the
       run folder of tt_hot, sample 1, started Wed Dec 23 01:20:13 UTC
       2026. Three rounds took 143.5, 137.9 and 167.2 s of wall time.
   * - Decision run
     - ``tclsh bench/decision.tcl --jobs 6 --netlist extracted``,
       started Wed Dec 23 01:18:26 UTC 2026. The step case took 506.3 s
       of wall time, the dead case 72.4 s and the hold case 43.1 s. An
       earlier run on the schematic sensor, started at 00:57:22 UTC,
       also passed every level.

What was run and what was not
-----------------------------

The line bench ran on the netlist that signoff extracts from the
sensor's layout, with Magic's nominal wiring capacitance at every
corner, not scaled to wcs and bcs. Mismatch ran at the two tt corners
only, as the limits file asks. The 0.2 ns of flop set-up is an estimate,
which the search check bears out to 0.12 mV at one sample.
vsense was an ideal source with no ripple, and clk_ref an ideal pulse
with 1 ns edges. The decision run is not part of CI, because its step
case needs steps of 0.2 ns and takes about 15 core-minutes. The hold
case was run with 5 ns clock edges only. Clock steps, start-up from
0 V and the skewed corners were not run.

The line bench's cost per simulated microsecond was printed under load,
with eight runs at once on 8 cores and other jobs beside them, at 23
core-seconds on average. The figures of this report came from runs
that held the clock high for a fixed 560, 400 and 340 ns at every
corner. The windows from the prediction came after them, to save time
in CI. A check of the new windows at tt_cold and ss_hot, without
mismatch, gave the same frequencies to the five printed digits and set
points within 0.05 mV of the table above. Those two runs took 23 and
26 s on their own, the tt_cold one with one retry.
