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
tap 20, plus the decision overhead t_o, which is the level shift from
tap 20 to the input of the decision flop and the flop's set-up time.

::

    t_decision(V) = 20 td_rise(V) + t_o(V)
    f(V) = 1 / (2 t_decision(V))

The tool measures the level shift on the sensor cell with the deck of
the line bench (Line bench, How the bench works). One run per corner
steps vsense through 0.75, 0.9 and 1.0 V and launches one edge at each
level. It measures the arrival at tap 20, where the tap crosses half of
vsense, and at the decision flop's input s20, where it crosses half of
vdd. The overhead at a level is the flop arrival less the tap arrival,
plus 0.2 ns for the set-up time of sample_dff. The 0.2 ns is an
estimate, not a simulation. Between the three levels the tool reads the
overhead linearly, and outside them it holds the value of the nearest
level.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Command
     - Does
   * - ``mistyrail size``
     - Measures the overhead on the sensor at the starting length and
       keeps it for the whole search. Simulates one stage at 0.75 and
       1.0 V at every corner, finds the scale of the line's delay that
       balances the two reach margins, and moves the length by that
       scale to the power 1/p. p starts at 2 and is then measured from
       the last two lengths. It stops when the length no longer moves on
       a 10 nm grid, or after three rounds. In ``mistyrail all`` it runs
       on the schematic netlists.
   * - ``mistyrail fit``
     - Sweeps one stage from 0.45 to 1.2 V in 50 mV steps at every corner
       and fits K and Vth to the rise and the fall delay by least squares
       of the relative error. It then measures the overhead on the
       sensor and writes it to overhead.csv. With ``--netlist
       extracted`` both use the netlists that ``mistyrail extract``
       wrote. With ``--from`` it fits an earlier sweep and simulates
       nothing but the optional chain.
   * - ``mistyrail predict``
     - Gives the reference frequencies for 0.75, 0.9 and 1.0 V from the
       rising fit and the overhead file, and finds the set point at a
       given frequency by bisection. It never reads the model outside
       0.45 to 1.2 V, and reports a corner as saturated or collapsed
       where the set point lies outside. It then runs the loop model at
       each clock (Loop model).
   * - ``mistyrail all``
     - Runs size, then netlist, layout and extract with the sized file,
       then fit on the extracted netlists, characterise and predict.

The sweep uses the deck of the stage delay bench. One stage under test
sits between a shaping stage and a load stage, as in the line, with
clear held at ground. Below 0.75 V the pulse and the time step are
stretched by ((0.75 - 0.3) / (V - 0.3))^2, because the extracted stage
slows to 153 ns at 0.45 V and ss_cold. An earlier check at that point
with a 0.9 ns step against 0.1 ns moved the delay by less than 0.05%.

The corners, their temperatures and vg come from the controller limits
file, and so do the reach limits of 1 and 4 MHz.

Stage length
------------

The stage length is 3.01 um. It was 3.02 um while size added a fixed
estimate of 1.2 ns for the overhead. ``mistyrail size``, started from
3.01 um, measured the overhead on the schematic sensor and kept the
length in one round, where the balance asked for 1.0004 times the
line's delay. The table gives the margins that it printed at 3.01 um,
from simulation of the schematic stage at both rail ends, with the
overhead that it measured.

The low margin is f(0.75 V) / 1 MHz - 1 and the high margin is
4 MHz / f(1.0 V) - 1. Each is the share by which the line's delay may
still grow or shrink before the reach row fails.

=======  =========  ==========  ==================  ========  ===========  =================
Corner   f(0.75 V)  Low margin  Overhead at 0.75 V  f(1.0 V)  High margin  Overhead at 1.0 V
=======  =========  ==========  ==================  ========  ===========  =================
tt_cold  1.8635     86.4%       5.83 ns             3.1050    28.8%        2.01 ns
tt_hot   1.3663     36.6%       4.19 ns             2.0070    99.3%        0.85 ns
ss_cold  1.5358     53.6%       11.47 ns            2.8179    42.0%        2.46 ns
ss_hot   1.1752     17.5%       5.89 ns             1.8265    119.0%       1.59 ns
ff_cold  2.2116     121.2%      3.74 ns             3.4061    17.4%        1.47 ns
ff_hot   1.5635     56.3%       2.63 ns             2.1840    83.1%        0.14 ns
=======  =========  ==========  ==================  ========  ===========  =================

Frequencies are in MHz. ss_hot limits the low end and ff_cold the high
end, with 17.5% and 17.4%. No load is needed, since one length meets
both limits with margin.

Size balances the margins on the schematic stage and the schematic
sensor, while fit and predict use the extracted netlists, and so does
the line bench of sign-off. The extracted stage is 2.8 to 4.6% slower
than the schematic one (Stage delay bench, Extracted netlist), so the
margins on the extracted sensor come out unbalanced. Sign-off's reach
rows on the extracted sensor gave 1.1249 MHz at ss_hot, 12.5% above
1 MHz, and 3.28066 MHz at ff_cold, 21.9% below 4 MHz (4 / 3.28066 - 1),
against 17.5% and 17.4% on the schematic. The low margin is thus the
smaller one. This is a known weakness of
the size step and is not fixed here. Balancing on the extracted sensor
would call for a shorter stage.

Decision overhead
-----------------

``mistyrail fit`` measured the overhead on the extracted sensor at the
six corners. The arrivals run from the launch edge's crossing of half
of vdd at clk_ref, and the overhead adds 0.2 ns of set-up to the flop
arrival less the tap arrival.

=======  ======  ===========  ===============  =============
Corner   vsense  Tap 20 (ns)  Flop input (ns)  Overhead (ns)
=======  ======  ===========  ===============  =============
tt_cold  0.75 V  273.87       280.17           6.50
tt_cold  0.9 V   195.29       198.19           3.11
tt_cold  1.0 V   165.43       167.08           1.85
tt_hot   0.75 V  375.38       379.66           4.48
tt_hot   0.9 V   293.08       294.89           2.00
tt_hot   1.0 V   257.40       258.24           1.03
ss_cold  0.75 V  329.86       341.87           12.21
ss_cold  0.9 V   221.66       225.08           3.62
ss_cold  1.0 V   182.98       185.31           2.53
ss_hot   0.75 V  437.72       444.28           6.77
ss_hot   0.9 V   328.57       331.61           3.24
ss_hot   1.0 V   283.22       284.96           1.94
ff_cold  0.75 V  230.94       235.26           4.52
ff_cold  0.9 V   173.84       175.98           2.34
ff_cold  1.0 V   150.99       152.21           1.42
ff_hot   0.75 V  327.39       329.91           2.73
ff_hot   0.9 V   264.61       265.45           1.03
ff_hot   1.0 V   236.33       236.44           0.31
=======  ======  ===========  ===============  =============

The overhead is 2.7 to 12.2 ns at 0.75 V and 0.3 to 2.5 ns at 1.0 V,
against the earlier estimate of 1.2 ns everywhere. At each supply it
is largest at ss_cold and smallest at ff_hot, and at each corner it
grows as the supply falls. At ff_hot and 1.0 V the flop input crosses
half of vdd only 0.11 ns after tap 20 crosses half of vsense. An
earlier run with steps of 1 ns had it 0.10 ns before, so the overhead
file allows small negative values. The overhead is at most 3.6% of the
decision delay, at ss_cold and 0.75 V.

The line bench of sign-off runs the same deck on the same extracted
sensor. The reference frequencies 1 / (2 (flop + 0.2 ns)) of this table
equal the lowest and highest values that sign-off printed for its reach
rows. The schematic sensor that size measured gives overheads up to
1.1 ns apart from these, for example 5.89 against 6.77 ns at ss_hot
and 0.75 V.

Tap 20 of the extracted sensor arrives 0.15 to 0.88% later than 20
times the rising delay of one extracted stage in the sweep, least at
ff_hot and 0.75 V and most at ff_cold and 1.0 V. In the sensor the taps carry their
wiring and the shifter inputs, and the arrival runs from clk_ref rather
than from the input of the first stage.

Fit
---

K and Vth of each corner and edge of the extracted stage at L 3.01 um,
with the worst relative residual over the sweep.

=======  ====  ========  =======  ==============
Corner   Edge  K (ns V)  Vth (V)  Worst residual
=======  ====  ========  =======  ==============
tt_cold  rise  2.1397    0.2740   7.68%
tt_cold  fall  2.1345    0.2733   7.69%
tt_hot   rise  4.7647    0.1372   2.72%
tt_hot   fall  4.7565    0.1363   2.74%
ss_cold  rise  1.9472    0.3372   9.79%
ss_cold  fall  1.9425    0.3364   9.85%
ss_hot   rise  4.6001    0.1918   2.53%
ss_hot   fall  4.5906    0.1910   2.55%
ff_cold  rise  2.3294    0.2083   6.01%
ff_cold  fall  2.3238    0.2075   6.05%
ff_hot   rise  4.9770    0.0798   2.78%
ff_hot   fall  4.9730    0.0784   2.77%
=======  ====  ========  =======  ==============

Rise and fall agree within 0.3% in K and 1.4 mV in Vth, so the choice of
edge hardly matters. The two-parameter model bends less than the
transistors do. At the cold corners the worst residual lies at 0.45 V,
where the devices run near threshold, and nearly as large a one at
1.2 V. At the hot corners it stays under 3% over the whole sweep.

What counts for the prediction is the residual at the rails. The tool
prints it with the set-point error that it gives, ln(1 + r) over the
model's slope of ln(td) against V. A positive residual means that the
model is too slow and places the set point too high.

================  ================  ================  ================
Corner            0.75 V            0.9 V             1.0 V
================  ================  ================  ================
tt_cold           +3.79%, +13.0 mV  +1.15%, +5.5 mV   -1.23%, -7.0 mV
tt_hot            +1.60%, +8.2 mV   +0.92%, +6.1 mV   -0.04%, -0.3 mV
ss_cold           +4.28%, +11.9 mV  +0.40%, +1.6 mV   -2.39%, -12.0 mV
ss_hot            +1.42%, +6.3 mV   +0.84%, +4.9 mV   -0.04%, -0.2 mV
ff_cold           +3.54%, +14.7 mV  +1.48%, +8.3 mV   -0.68%, -4.5 mV
ff_hot            +1.67%, +10.1 mV  +0.97%, +7.3 mV   -0.03%, -0.3 mV
================  ================  ================  ================

At 0.9 V, where the setpoint_mc row is judged, the model's own error is
at most 8.3 mV (ff_cold). There the fit's residual and the later
arrival of the sensor's tap 20 nearly cancel, so predict's f(0.9 V)
lies within 0.9% of the frequency that the overhead runs give for
0.9 V at every corner.

Chain comparison
----------------

``mistyrail fit --compare`` simulates a chain of 20 stages at tt_hot and
checks the fitted t20 against it within 10%, which catches a factor of 2
in K or a wrong stage count. With ``--netlist extracted`` the chain is
made of the extracted stage.

======  ==========  =========  =====
vsense  Fitted t20  Chain t20  Ratio
======  ==========  =========  =====
0.75 V  380.6 ns    374.3 ns   1.017
0.9 V   294.8 ns    291.9 ns   1.010
1.0 V   256.0 ns    255.9 ns   1.000
======  ==========  =========  =====

The ratios repeat the single-stage residuals at tt_hot (+1.6, +0.9 and
0.0%), so 20 single stages stand for the chain, as the stage delay bench
found.

Predicted frequencies and set points
------------------------------------

``mistyrail predict`` gives these reference frequencies, in MHz, from the
rising fit of the extracted stage and the overhead of the extracted
sensor. They lie below the size table, mainly because the extracted
stage is slower than the schematic one. At the rails they also carry
the fit's residual and leave out the later arrival of the sensor's
tap 20, so predict gives 1.1119 MHz at ss_hot and 0.75 V where
sign-off's reach row gives 1.1249 MHz, and 3.3317 MHz at ff_cold and
1.0 V where it gives 3.28066 MHz.

=======  =========  ========  ========  ==================  ====================
Corner   f(0.75 V)  f(0.9 V)  f(1.0 V)  Set point at 1 MHz  Set point at 4 MHz
=======  =========  ========  ========  ==================  ====================
tt_cold  1.7249     2.5038    3.0441    0.5954 V            1.1794 V
tt_hot   1.2984     1.6848    1.9453    0.6290 V            saturated
ss_cold  1.4081     2.2226    2.7801    0.6625 V            saturated
ss_hot   1.1119     1.4995    1.7627    0.7045 V            saturated
ff_cold  2.0604     2.8151    3.3317    0.5214 V            1.1322 V
ff_hot   1.4921     1.8702    2.1241    0.5483 V            saturated
=======  =========  ========  ========  ==================  ====================

At 4 MHz every corner but tt_cold and ff_cold would need more than the
top of the fitted range at 1.2 V, so predict reports them as saturated
and exits non-zero. At 1 MHz every corner has a set point inside the
fitted range, the lowest 0.52 V at ff_cold. All six lie below the rail
floor of 0.75 V. The overhead was not measured there, so predict holds
its 0.75 V value. From 1.1 to 1.2 V the cold corners' model is 3 to 8%
too fast. By the same conversion as above, the fit alone places the
set points at 4 MHz of tt_cold and ff_cold about 45 and 30 mV too low.

The runs that made these figures
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Figures
     - Run
   * - Margins, overhead, fit, residuals, frequencies
     - ``make JOBS=6 all``, which runs ``tclsh tool/mistyrail.tcl all
       --jobs 6``, started Wed Dec 23 01:06:12 UTC 2026, ngspice-45,
       PDK_ROOT=/opt/pdk, with the sensor deck at steps of 0.5 ns. Size
       took 25.1 s of wall time for the 6 sensor runs and 2.1 s for 12
       stage runs. Fit took 17.1 s for the 96 runs of the sweep and
       31.4 s for the 6 sensor runs. The whole command took 85.7 s.
   * - Reach rows on the extracted sensor
     - ``signoff run signoff/controller.toml -v`` with signoff 1.6c,
       started right after that command on Wed Dec 23 01:07:37 UTC 2026
       on its build folder
   * - Chain comparison
     - ``tclsh tool/mistyrail.tcl fit --netlist extracted --compare
       --from build/fit/sweep.csv --sizing build/sizing.tcl --build DIR
       --jobs 3`` on an identical sweep of an earlier run, started Wed
       Dec 23 00:58:02 UTC 2026. That version of fit read the extracted
       netlist from the folder that ``--build`` names, so
       build/extracted/dl_stage.spice was first copied to
       DIR/extracted/. fit now reads it from build/extracted/, where
       signoff writes it. The three chains took 56.3 s of wall time.
   * - Set points
     - ``tclsh tool/mistyrail.tcl predict --frequency F --build DIR
       --fit build/fit/fit.csv --overhead build/fit/overhead.csv`` for
       F of 1 and 4 MHz, on Wed Dec 23 01:20:30 UTC 2026

What was run and what was not
-----------------------------

The fit, the overhead and the predictions come from the extracted
netlists of dl_stage and the sensor, at the nominal models of the six
corners. Their wiring capacitance is Magic's nominal figure, not scaled
to the wcs and bcs corners that the limits file names. Size ran on the
schematic netlists only. The overhead was measured at 0.75, 0.9 and
1.0 V only, and the 0.2 ns of set-up is an estimate, not a simulation.
The fit and predict ran no mismatch. The chain was compared at tt_hot
only. The fit is of the paper's model as written, and a model with more
parameters was not tried.

A run of ``mistyrail size`` started from 3.02 um, on Wed Dec 23
01:20:30 UTC 2026, measured the overhead there, asked for 0.9936 times
the line's delay, moved to 3.01 um, measured the delay to grow as L to
the power 1.915 between the two lengths, and kept 3.01 um with
margins of 17.4% and 17.5%. An earlier version of size stopped on that
start, because the overhead at ff_hot and 1.0 V came out at -0.0004 ns
and its overhead check refused any negative value.
