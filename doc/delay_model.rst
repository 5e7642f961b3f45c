Delay model
===========

The controller senses its output only through the delay of a line of
dl_stage cells powered from it. The sizing tool turns that delay into a
model, picks the stage length from it, and predicts the reference
frequency that places the set point at a given output. This report gives
the model's figures for the default rail and the runs that made them.

The model
---------

The tool uses the first-order delay model of the adaptive pulse-train
paper (Integrated Adaptive DC/DC Conversion with Adaptive Pulse-Train
Technique for Low-Ripple Fast-Response Regulation, section 2) for n
stages at output voltage V.

::

    td = 2 n K V / (V - Vth)^2

The loop settles where the decision delay equals half the reference
period. The decision delay is the arrival of the rising launch edge at
tap 20, plus the level shift and the flop's set-up time.

::

    t_decision(V) = 20 td_rise(V) + 1.2 ns
    f(V) = 1 / (2 t_decision(V))

The 1.2 ns is a first estimate, 1.0 ns for the level shifter driven from
a 0.75 V tap and 0.2 ns of set-up for sample_dff at 1.2 V. The line
bench of the sensor replaces it with measured figures.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Command
     - Does
   * - ``mistyrail size``
     - Simulates one stage at 0.75 and 1.0 V at every corner, finds the
       delay scale that balances the two reach margins, and moves the
       length by that scale to the power 1/p. p starts at 2 and is then
       measured from the last two lengths. It stops when the length no
       longer moves on a 10 nm grid, or after three rounds.
   * - ``mistyrail fit``
     - Sweeps one stage from 0.45 to 1.2 V in 50 mV steps at every corner
       and fits K and Vth to the rise and the fall delay by least squares
       of the relative error.
   * - ``mistyrail predict``
     - Gives the reference frequencies for 0.75, 0.9 and 1.0 V from the
       rising fit, and the set point at a given frequency. It never reads
       the model outside 0.45 to 1.2 V, and reports a corner as saturated
       or collapsed where the set point lies outside.

The sweep uses the deck of the stage delay bench. One stage under test
sits between a shaping stage and a load stage, as in the line, with
clear held at ground. Below 0.75 V the pulse and the time step are
stretched by ((0.75 - 0.3) / (V - 0.3))^2, because the stage slows to
137 ns at 0.45 V and ss_cold. A check at that point with a 0.9 ns step
against 0.1 ns moved the delay by less than 0.05%.

The corners, their temperatures and vg come from the controller limits
file, and so do the reach limits of 1 and 4 MHz.

Stage length
------------

``mistyrail size`` started from L 3 um and moved to 3.02 um in two
rounds. It measured the delay to grow as L to the power 1.911 between
the two lengths. Started from the committed 3.02 um, it keeps the length
in one round. The table gives the margins that it prints at 3.02 um,
from simulation of the stage at both rail ends.

The low margin is f(0.75 V) / 1 MHz - 1 and the high margin is
4 MHz / f(1.0 V) - 1. Each is the share by which the line's delay may
still grow or shrink before the reach row fails.

=======  =========  ==========  ========  ===========
Corner   f(0.75 V)  Low margin  f(1.0 V)  High margin
=======  =========  ==========  ========  ===========
tt_cold  1.8845     88.5%       3.1010    29.0%
tt_hot   1.3689     36.9%       1.9914    100.9%
ss_cold  1.5761     57.6%       2.8203    41.8%
ss_hot   1.1809     18.1%       1.8175    120.1%
ff_cold  2.2227     122.3%      3.3908    18.0%
ff_hot   1.5605     56.1%       2.1601    85.2%
=======  =========  ==========  ========  ===========

Frequencies are in MHz. ss_hot limits the low end and ff_cold the high
end, with 18.1% and 18.0%. No load is needed, since one length meets
both limits with margin.

Fit
---

K and Vth of each corner and edge at L 3.02 um, with the worst relative
residual over the sweep.

=======  ====  ========  =======  ==============
Corner   Edge  K (ns V)  Vth (V)  Worst residual
=======  ====  ========  =======  ==============
tt_cold  rise  2.1120    0.2692   7.59%
tt_cold  fall  2.1061    0.2687   7.64%
tt_hot   rise  4.6949    0.1329   2.72%
tt_hot   fall  4.6853    0.1322   2.75%
ss_cold  rise  1.9169    0.3322   10.22%
ss_cold  fall  1.9116    0.3317   10.24%
ss_hot   rise  4.5261    0.1869   2.52%
ss_hot   fall  4.5150    0.1863   2.55%
ff_cold  rise  2.3008    0.2041   5.95%
ff_cold  fall  2.2953    0.2036   6.01%
ff_hot   rise  4.9109    0.0762   2.78%
ff_hot   fall  4.9066    0.0750   2.78%
=======  ====  ========  =======  ==============

Rise and fall agree within 0.3% in K and 1.3 mV in Vth, so the choice of
edge hardly matters. The two-parameter model bends less than the
transistors do. At the cold corners the worst residual lies at 0.45 V,
where the devices run near threshold, and nearly as large a one at
1.2 V. At the hot corners
it stays under 3% over the whole sweep.

What counts for the prediction is the residual at the rails. The tool
prints it with the set-point error that it gives, ln(1 + r) over the
model's slope of ln(td) against V. A positive residual means that the
model is too slow and places the set point too high.

================  ================  ================  ================
Corner            0.75 V            0.9 V             1.0 V
================  ================  ================  ================
tt_cold           +3.76%, +13.0 mV  +1.18%, +5.7 mV   -1.17%, -6.8 mV
tt_hot            +1.60%, +8.3 mV   +0.93%, +6.2 mV   -0.04%, -0.3 mV
ss_cold           +4.25%, +12.0 mV  +0.40%, +1.7 mV   -2.36%, -12.0 mV
ss_hot            +1.42%, +6.3 mV   +0.85%, +5.0 mV   -0.03%, -0.2 mV
ff_cold           +3.53%, +14.9 mV  +1.50%, +8.4 mV   -0.66%, -4.4 mV
ff_hot            +1.67%, +10.2 mV  +0.97%, +7.3 mV   -0.03%, -0.2 mV
================  ================  ================  ================

At 0.9 V, where the setpoint_mc row is judged, the model's own error is
at most 8.4 mV (ff_cold), which leaves about 21 mV of the 30 mV limit for
mismatch, the level shift and the flop.

Chain comparison
----------------

``mistyrail fit --compare`` simulates a chain of 20 stages at tt_hot and
checks the fitted t20 against it within 10%, which catches a factor of 2
in K or a wrong stage count.

======  ==========  =========  =====
vsense  Fitted t20  Chain t20  Ratio
======  ==========  =========  =====
0.75 V  369.9 ns    363.7 ns   1.017
0.9 V   287.2 ns    284.3 ns   1.010
1.0 V   249.8 ns    249.7 ns   1.000
======  ==========  =========  =====

The ratios repeat the single-stage residuals at tt_hot (+1.6, +0.9 and
0.0%), so 20 single stages stand for the chain, as the stage delay bench
found.

Predicted frequencies and set points
------------------------------------

``mistyrail predict`` gives these reference frequencies, in MHz, from the
rising fit. They differ from the size table by the fit's residual at the
rails, because size reads the simulated delays directly.

=======  =========  ========  ========  ==================  ====================
Corner   f(0.75 V)  f(0.9 V)  f(1.0 V)  Set point at 1 MHz  Set point at 4 MHz
=======  =========  ========  ========  ==================  ====================
tt_cold  1.8166     2.6008    3.1375    0.5835 V            1.1581 V
tt_hot   1.3475     1.7335    1.9922    0.6135 V            saturated
ss_cold  1.5122     2.3229    2.8879    0.6478 V            1.1911 V
ss_hot   1.1644     1.5547    1.8180    0.6858 V            saturated
ff_cold  2.1475     2.9029    3.4132    0.5112 V            1.1142 V
ff_hot   1.5349     1.9103    2.1607    0.5355 V            saturated
=======  =========  ========  ========  ==================  ====================

At 4 MHz the hot corners would need more than vg, so predict reports
them as saturated and exits non-zero. At 1 MHz every corner has a set
point inside the fitted range, the lowest 0.51 V at ff_cold. That point
lies below the rail floor of 0.75 V, and no bench has yet shown the
level shifter working there. From 1.1 to 1.2 V the cold corners' model
is 3 to 8% too fast. By the same conversion as above, the set points of
1.1 to 1.2 V at 4 MHz then lie about 25 to 60 mV too low.

The runs that made these figures
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Figures
     - Run
   * - Margins, fit, residuals, frequencies
     - ``make test`` from a clean build folder, which runs
       ``tclsh tool/mistyrail.tcl all --jobs 8``, started Tue Dec 22
       23:30:29 UTC 2026, ngspice-45, PDK_ROOT=/opt/pdk. Size took 3.5 s
       of wall time for 12 runs, the sweep 22.6 s for 96 runs.
   * - Set-point errors at the rails
     - ``tclsh tool/mistyrail.tcl fit --from build/fit/sweep.csv`` on the
       sweep of that run, after the tool gained that column
   * - Chain comparison
     - ``tclsh tool/mistyrail.tcl fit --compare --sizing build/sizing.tcl
       --from build/fit/sweep.csv --jobs 3``, started Tue Dec 22 23:30:28
       UTC 2026 on the sweep of an identical earlier ``make``. The three
       chains took 65.5 s of wall time.
   * - Set points
     - ``tclsh tool/mistyrail.tcl predict --frequency F --fit
       build/fit/fit.csv`` for F of 1, 1.5 and 4 MHz, on Tue Dec 22
       23:36:58 UTC 2026
   * - Search from 3 um
     - ``tclsh tool/mistyrail.tcl size --sizing FILE --jobs 4`` with a
       copy of tool/sizing.tcl that sets dl_l to 3 um, on Tue Dec 22
       23:41:44 UTC 2026

What was run and what was not
-----------------------------

Every figure comes from the schematic netlist of dl_stage with its clear
device, at the nominal models of the six corners. The extracted stage is
2.8 to 4.6% slower (Stage delay bench), which the tool does not model. The
1.2 ns of level shift and set-up is an estimate, not a simulation. No
mismatch was run, and the line's taps carry no level shifter load yet.
The chain was compared at tt_hot only. The fit is of the paper's model
as written, and a model with more parameters was not tried.
