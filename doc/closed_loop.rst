Closed-loop benches
===================

The closed-loop benches close the loop at transistor level on the
controller's schematic with the off-chip parts of the brief. They are
the regulate, step, heavy and reach benches of the misty-rail
architecture, section Sign-off. This report gives their design, the
reference runs at six corners, the 0.1 ns check, the checks of the
runner's own figures, the cost bill and the quarter_power_pmos fault.
Every figure comes from the runs of 2026-12-24 named in its section,
on the schematic netlists with the soft-path entry of design review
row 24 and one pulse per period.

The benches
-----------

bench/converter.sp holds the controller with a 4.7 uH inductor with
0.1 ohm DCR, a 10 uF capacitor with 100 mOhm ESR, a current load and
the 1.2 V supplies vg, vdd and vdrv. The runner bench/converter.tcl
takes the clock for 0.75, 0.9 or 1.0 V from ``mistyrail predict`` for
the corner, and runs the ramp from 0 V to Vg/1.1 at that clock, reset
at every falling clock edge. The sizing file's ``pulses_per_period``
(1, 2 or 4) sets the pulses a period, and ``--pulses`` overrides it.

A run goes in segments of 5 us. Each segment's deck carries its share
of the clock, ramp and load as PWL corners with its own start as time
zero, and ends by printing every node voltage at its last time point,
246 nodes with the inductor's. The deck models the inductor as a
gyrator, whose node il holds the current in A as a voltage, so that the
current is one of those nodes. The next segment starts without uic, so
ngspice solves an operating point with .ic holding every node, and the
kit's devices find their internal nodes there. Under uic those internal
nodes started at 0 V and pulled the comparators' divider taps hundreds
of mV off at every boundary (design review, row 40). When ngspice
stops on a too-small time step it still runs the rest of its control
block, so the runner goes on from the last good time point with the
step cap at 0.9, 0.8 and 0.7 of its value in turn, back to the full cap
at the next boundary. A stop repeats nothing, and a run fails after 12
stops or a segment that makes no progress.

Each run's first segment starts from an operating point held at the
loop model's state one period before a discharge onset, with the clock
low so that the line is clear (Loop model, Running it). The first
sample reads the empty line, and the modulator enters the soft path at
once, which gives the charge pulse that the state leads into, so no
run starts with whole-period charging. The reference runs of this
report were made before the loop model, and each started with uic from
the predicted output, the inductor at the load current and every
on-chip node at 0 V. The runner reads passed20 a quarter
period after every falling clock edge. A discharge onset is a discharge
decision after a charge decision, and a limit cycle runs from one onset
to the next. Efficiency is the output energy over the energy of all
three supplies less the rise of the energy stored in L and C.
Controller power is the power from vdd and from vsense.

With ``--statistics`` the runner judges every span between load steps
over whole limit cycles. A span is settled from the first onset after
which the capacitor voltages at successive onsets agree within 2 mV,
and its statistics run from there to its last onset. The window need is
the least number of whole cycles for which every run of that many
successive cycles has a mean within 1 mV and a ripple within 10% of the
whole span's, printed with the longest such run in us.

Running them
------------

``make closed-loop`` runs signoff/closed_loop.toml, controller.toml with
the four benches, the two conduction goals and the quarter_power_pmos
fault added, outside CI. ``make -j6 reference`` makes the runs of this
report, each in build/reference/BENCH_CORNER_TAG/. The tag main is the
deck's own setting (reltol 1e-4, 5 ns cap), cap01 a 0.1 ns cap and
start2 the inductor at twice its predicted current, which was the load
in the runs of this report. The tags reltol3cap1,
reltol3cap5, pulses2, pulses4 and whole still name the runs of the
earlier tolerance study and pulse-count trade, which were not run again
(Tolerance study). The README lists the runner's options.


Reference runs
--------------

The runs started between 00:02 and 01:53 UTC on 2026-12-24 on the
schematic netlists of commit 7fd5021, with six to nine simulations
sharing six to eight cores, so their core-seconds overstate a run
alone. Each starts from the predicted output with the inductor at the
load and runs with ``--settle 0 --statistics``. regulate and heavy run
30 us at the 0.9 V clock, reach 20 us at each band end, and step 15 us
on each load. These windows are shorter than the 40, 40, 30 and 20 us
of the earlier runs, to fit the runs into one working session. Each row
gives the settled span of a run: where it settled and the whole cycles
after it, the cycle lengths (least, mean, greatest), the spread of the
onset voltages, mean output, ripple, peak and least inductor current,
the share of PMOS turn-ons at negative current, lx extremes,
efficiency, controller power and the window need. The prediction is
0.9 V at every corner.

The runs of commit 718ea79 that this report held before reset the
comparators' divider taps at every 5 us boundary (design review,
row 40), so their figures are withdrawn. The new settled means lie
within 5 mV of the withdrawn ones, and the regulate ripple is lower at
every corner, 3.98 to 7.68 mV against 5.67 to 13.82 mV.

**regulate**, 10 mA.

=======  ===============  ===========  =========  ======  =========  =============  ====  ==========  ======  =======  ========  =========  =====
Run      From us, cycles  Cycle us     Spread mV  Mean V  Ripple mV  Peak/least mA  Neg.  lx V        Eff. %  Ctrl uW  Need, us  core-s/us  stops
=======  ===============  ===========  =========  ======  =========  =============  ====  ==========  ======  =======  ========  =========  =====
tt_cold  13.6, 8          1.6/1.9/2.4  0.4        0.8750  4.35       29/-12         0.51  1.72/-0.66  96.8    31.7     3, 6.0    41         1
tt_hot   8.3, 7           2.4/2.8/3.6  1.9        0.8715  6.60       43/-23         0.64  1.73/-0.67  94.6    24.7     3, 8.9    39         0
ss_cold  8.1, 10          1.3/2.1/2.7  2.3        0.8803  5.24       44/-15         0.55  1.82/-0.77  95.7    26.8     3, 6.7    39         1
ss_hot   8.0, 6           2.7/3.2/4.0  0.5        0.8728  7.68       44/-25         0.66  1.82/-0.71  93.8    20.1     4, 13.3   28         0
ff_cold  12.8, 9          1.4/1.8/2.1  0.3        0.8721  3.98       28/-8          0.50  1.64/-0.61  97.3    37.4     2, 4.3    61         1
ff_hot   9.1, 7           2.1/2.9/3.7  1.2        0.8708  7.35       49/-21         0.60  1.65/-0.65  95.2    32.9     4, 12.3   42         1
=======  ===============  ===========  =========  ======  =========  =============  ====  ==========  ======  =======  ========  =========  =====

**heavy**, 20 mA.

=======  ===============  ===========  =========  ======  =========  =============  ====  ==========  ======  =======  ========  =========  =====
Run      From us, cycles  Cycle us     Spread mV  Mean V  Ripple mV  Peak/least mA  Neg.  lx V        Eff. %  Ctrl uW  Need, us  core-s/us  stops
=======  ===============  ===========  =========  ======  =========  =============  ====  ==========  ======  =======  ========  =========  =====
tt_cold  12.0, 7          2.0/2.3/3.6  1.7        0.8749  5.70       61/-5          0.05  1.67/-0.77  95.5    31.7     7, 16.4   57         2
tt_hot   11.3, 6          1.8/3.1/3.6  1.1        0.8713  7.19       57/-11         0.19  1.63/-0.70  94.6    24.7     6, 18.4   37         0
ss_cold  10.3, 8          1.3/2.3/3.1  2.2        0.8802  5.15       54/-5          0.12  1.73/-0.79  95.1    26.8     5, 11.2   54         5
ss_hot   10.7, 5          2.0/3.3/4.0  0.9        0.8722  7.34       53/-15         0.36  1.74/-0.73  93.8    20.0     5, 16.7   32         1
ff_cold  14.6, 9          1.4/1.7/1.8  0.3        0.8720  3.60       35/2           0.00  1.20/-0.65  96.7    37.4     3, 5.3    56         1
ff_hot   11.2, 6          2.7/3.0/4.3  1.3        0.8706  6.90       61/-12         0.23  1.57/-0.69  95.1    32.9     6, 18.2   36         2
=======  ===============  ===========  =========  ======  =========  =============  ====  ==========  ======  =======  ========  =========  =====

**reach**, 10 mA at the predicted 0.75 and 1.0 V clocks. The error is
the settled mean less the rail.

============  ===============  ==============  =========  ======  =========  =============  ====  ==========  ======  =======  ========  ========  =====
Run           From us, cycles  Cycle us        Spread mV  Mean V  Ripple mV  Peak/least mA  Neg.  lx V        Eff. %  Ctrl uW  Need, us  Error mV  stops
============  ===============  ==============  =========  ======  =========  =============  ====  ==========  ======  =======  ========  ========  =====
tt_cold 0.75  13.9, 1          4.6/4.6/4.6     1.6        0.7258  7.45       60/-25         0.62  1.82/-0.77  90.3    28.7     1, 4.6    -24.2     0
tt_cold 1.0   6.9, 7           1.3/1.7/2.0     0.3        0.9859  3.51       27/-7          0.22  1.68/-0.65  97.2    35.0     3, 4.9    -14.1     2
tt_hot 0.75   none, 2          3.9/8.5/13.1    30.5       0.7188  52.20      65/-171        0.55  1.98/-0.72  51.6    22.2     2, 16.9   -31.2     3
tt_hot 1.0    10.3, 2          3.1/3.3/3.6     0.2        0.9760  5.76       34/-18         0.46  1.69/-0.63  95.5    26.9     2, 6.7    -24.0     1
ss_cold 0.75  none, 2          3.6/8.9/14.2    27.3       0.7192  52.12      65/-171        0.52  2.16/-0.81  55.5    24.2     2, 17.8   -30.8     0
ss_cold 1.0   5.0, 7           1.4/2.1/2.5     0.9        0.9929  4.34       28/-12         0.34  1.79/-0.70  96.6    29.7     4, 9.3    -7.1      5
ss_hot 0.75   9.9, 2           4.5/4.5/4.5     0.4        0.7258  10.20      53/-34         0.90  1.87/-0.73  88.7    18.0     2, 9.0    -24.2     2
ss_hot 1.0    8.5, 3           2.3/3.0/4.0     1.0        0.9758  6.58       46/-20         0.56  1.78/-0.71  94.3    21.8     3, 9.1    -24.2     2
ff_cold 0.75  none, 1          15.0/15.0/15.0  33.1       0.7085  60.47      69/-184        0.46  2.07/-0.76  52.9    33.1     1, 15.0   -41.5     2
ff_cold 1.0   8.1, 6           1.5/1.7/1.8     0.9        0.9838  3.21       29/-4          0.15  1.61/-0.62  97.4    41.1     3, 5.4    -16.2     2
ff_hot 0.75   14.1, 1          5.4/5.4/5.4     1.0        0.7231  8.83       62/-30         0.75  1.70/-0.70  89.4    29.5     1, 5.4    -26.9     0
ff_hot 1.0    10.8, 2          3.8/3.8/3.8     1.2        0.9762  6.00       42/-19         0.44  1.63/-0.63  95.1    36.0     1, 3.8    -23.8     0
============  ===============  ==============  =========  ======  =========  =============  ====  ==========  ======  =======  ========  ========  =====

**step**, 2, 20 and 2 mA, 15 us each. The band's center is the mean of
the first 15 us, start transient included.

=======  =======  =======  ========  =============  =============  =========  =====
Corner   Rise us  Fall us  Center V  After rise mV  After fall mV  core-s/us  stops
=======  =======  =======  ========  =============  =============  =========  =====
tt_cold  0.00     0.00     0.8738    -1.2/3.2       -1.0/4.3       51         3
tt_hot   0.00     0.00     0.8747    -7.0/0.0       -6.3/0.8       34         2
ss_cold  0.00     0.00     0.8816    -5.5/0.9       -3.9/3.6       49         6
ss_hot   0.00     0.00     0.8754    -6.9/0.8       -5.7/3.3       31         2
ff_cold  0.00     0.00     0.8717    -2.9/2.0       -1.4/4.6       58         5
ff_hot   0.00     0.00     0.8737    -5.9/-0.4      -5.5/1.7       36         2
=======  =======  =======  ========  =============  =============  =========  =====

==========  ===============  ===========  =========  ======  =========  =============  ====  ==========  ======  =======  ========  =========  =====
Run         From us, cycles  Cycle us     Spread mV  Mean V  Ripple mV  Peak/least mA  Neg.  lx V        Eff. %  Ctrl uW  Need, us  core-s/us  stops
==========  ===============  ===========  =========  ======  =========  =============  ====  ==========  ======  =======  ========  =========  =====
tt_cold 2   13.2, 1          2.0/2.0/2.0  0.2        0.8750  3.86       20/-18         1.00  1.78/-0.61  91.7    31.7     1, 2.0    51         3
tt_cold 20  15.2, 7          2.0/2.1/2.4  0.7        0.8748  4.42       38/-3          0.05  1.64/-0.71  96.1    31.7     4, 8.4    51         3
tt_cold 2   33.6, 5          1.6/2.0/2.4  0.4        0.8752  4.47       22/-19         0.88  1.78/-0.62  91.7    31.8     4, 8.0    51         3
tt_hot 2    11.3, 1          3.0/3.0/3.0  0.2        0.8720  5.89       28/-27         0.80  1.76/-0.60  85.1    24.7     1, 3.0    34         2
tt_hot 20   18.4, 4          1.8/2.8/3.6  1.1        0.8714  6.29       45/-10         0.16  1.62/-0.67  94.6    24.7     3, 9.5    34         2
tt_hot 2    31.5, 4          3.0/3.6/4.2  0.3        0.8717  7.10       31/-32         0.92  1.79/-0.62  83.3    24.7     2, 7.7    34         2
ss_cold 2   6.7, 3           2.2/2.4/2.7  1.5        0.8804  5.19       32/-22         0.75  1.87/-0.72  87.0    26.7     2, 4.9    49         6
ss_cold 20  18.9, 4          1.3/2.4/3.1  0.9        0.8801  4.97       44/-7          0.10  1.75/-0.77  95.3    26.8     3, 7.2    49         6
ss_cold 2   31.0, 7          1.8/2.1/3.1  0.8        0.8808  7.49       37/-28         0.84  1.91/-0.75  87.8    26.9     7, 14.4   49         6
ss_hot 2    8.0, 2           3.3/3.7/4.0  0.8        0.8736  7.80       40/-31         0.91  1.86/-0.70  78.8    20.1     2, 7.3    31         2
ss_hot 20   15.3, 4          3.3/3.8/4.0  0.4        0.8723  7.67       49/-14         0.39  1.73/-0.72  93.8    20.0     4, 15.3   31         2
ss_hot 2    30.7, 4          2.7/3.5/4.7  0.9        0.8737  8.98       45/-35         0.86  1.88/-0.71  79.0    20.1     4, 14.0   31         2
ff_cold 2   13.5, 1          1.8/1.8/1.8  0.0        0.8720  3.33       17/-15         0.80  1.68/-0.55  93.3    37.4     1, 1.8    58         5
ff_cold 20  15.3, 8          1.4/1.7/2.5  0.8        0.8718  4.91       41/-6          0.05  1.62/-0.68  96.6    37.4     8, 13.8   58         5
ff_cold 2   30.9, 6          1.4/2.2/3.9  0.4        0.8727  6.09       35/-24         0.86  1.75/-0.65  90.6    37.4     6, 13.1   58         5
ff_hot 2    9.1, 1           4.8/4.8/4.8  0.2        0.8714  7.89       45/-33         0.78  1.72/-0.64  76.9    32.9     1, 4.8    36         2
ff_hot 20   17.1, 6          1.6/2.3/2.7  0.7        0.8706  5.48       40/-6          0.15  1.52/-0.62  95.6    32.9     3, 8.0    36         2
ff_hot 2    31.0, 5          2.1/2.6/3.7  0.5        0.8712  7.13       40/-30         0.88  1.70/-0.62  85.6    32.9     5, 12.8   36         2
==========  ===============  ===========  =========  ======  =========  =============  ====  ==========  ======  =======  ========  =========  =====

Against the specification, on the schematic and over settled spans,
the regulate ripple is 3.98 to 7.68 mV (limit 20 mV), the mean lies
19.7 to 29.2 mV below the tool's 0.9 V (limit 30 mV), and controller
power is 20.1 to 37.4 uW (limit 60 uW), at every corner. The output
never leaves the 2% band on the load steps, so both recoveries are
zero. At the 1.0 V clock the settled mean lies 7.1 to 24.2 mV below
1.0 V. At the 0.75 V clock the runs at tt_cold, ss_hot and ff_hot
settled 24.2 to 26.9 mV below 0.75 V. At tt_hot, ss_cold and ff_cold
the 20 us held only one or two cycles of up to 15 us after a start that
drove the current to -171 to -184 mA, and no settled span. The reach
runner, restricted to its 0.75 V run, then ran 35 us at those corners
from 02:43 on the same commit, and settled 17.7 to 19.9 us in.

=============  ===============  ===========  =========  ======  =========  =============  ====  ==========  ======  =======  ========  ========  =====
Run            From us, cycles  Cycle us     Spread mV  Mean V  Ripple mV  Peak/least mA  Neg.  lx V        Eff. %  Ctrl uW  Need, us  Error mV  stops
=============  ===============  ===========  =========  ======  =========  =============  ====  ==========  ======  =======  ========  ========  =====
tt_hot 0.75    17.7, 7          1.5/2.3/3.1  0.7        0.7235  7.52       41/-27         1.00  1.76/-0.66  92.5    22.3     5, 11.6   -26.5     3
ss_cold 0.75   18.5, 7          1.4/2.2/3.6  0.8        0.7263  6.98       40/-27         0.95  1.91/-0.76  93.4    24.6     5, 12.1   -23.7     0
ff_cold 0.75   19.9, 8          1.5/1.8/1.9  0.3        0.7209  4.59       30/-12         0.79  1.67/-0.62  96.2    33.5     2, 3.9    -29.1     2
=============  ===============  ===========  =========  ======  =========  =============  ====  ==========  ======  =======  ========  ========  =====

With them the settled mean lies 23.7 to 29.1 mV below 0.75 V at every
corner, inside the 30 mV of band_low. heavy gives
93.8 to 96.7% over the settled spans (limit 80%). lx reaches 1.20 to
2.16 V and -0.55 to -0.81 V, and up to every PMOS turn-on finds the
current negative at 2 mA, so the stretch rows lx_high and lx_low fail
(design review, row 35).

The window that the runner measures first starts at the run's start
and holds the start transient, in which the sensor discharges on whole
periods from the predicted 0.9 V down to the loop's own level. Over it
regulate gives 7.7 to 42.9 mV of ripple, and heavy 87.8 to 93.8%. The
sign-off benches' own windows start 3 us in and hold the same
transient, so as they stand they would fail the ripple row on a loop
that meets it (design review, rows 29 and 33). A regulate run at
ss_hot started from the loop model's orbit settled from its first
onset and gave 7.59 mV over the bench's own window (Loop model, A run
from the predicted state).


Simulator stops
---------------

At reltol 1e-4 and the 5 ns cap the 24 main runs stopped 54 times in
870 us, once in about 16 us, each time on a switching edge, and went on
from an operating point at the last good time point with a shorter
cap. No run failed on a stop. The 0.1 ns run at tt_hot did not stop in
30 us. The cause of the stops was not looked for further.


Tolerance study
---------------

The tolerance study and the pulse-count trade of the earlier report ran
on the old hand-over, and no setting was accepted there. Only the
0.1 ns cap at tt_hot was run again, as the cost check of the closed
loop asks. This table sets regulate at tt_hot with a 0.1 ns cap beside
the 5 ns cap of main, both over their settled spans.

=====================  ======  =========  ======  ===========  =========
Run                    Mean V  Ripple mV  Eff. %  Cycle us     core-s/us
=====================  ======  =========  ======  ===========  =========
regulate_tt_hot_main   0.8715  6.60       94.63   2.4/2.8/3.6  39
regulate_tt_hot_cap01  0.8706  8.15       94.16   1.8/3.2/4.2  106
=====================  ======  =========  ======  ===========  =========

The mean agrees within 0.93 mV and efficiency within 0.47 points, as
asked, but the ripple differs by 1.55 mV against the 1 mV asked, over
seven and six settled cycles. The 5 ns cap stays, because the 0.1 ns
cap costs 2.7 times as much and the reference runs would not fit, and
the miss is listed under controller:spec:ripple. A cap between the two
is the next attempt.


Checks of the benches' own figures
----------------------------------

**Current swing by hand.** In heavy at tt_hot the settled PMOS pulses
last 445.2 ns on average, and the inductor current rises 27.95 mA in
each. (Vg - Vout) D T / L gives (1.2 - 0.8713) V times 445.2 ns over
4.7 uH, 31.1 mA, 11.4% above. At ss_hot 504.4 ns give 35.2 mA by hand
against 30.90 mA, 13.9% above. The drop across the PMOS and the
inductor's DCR makes up the rest, within the 20% asked.

**Ripple by hand.** In heavy at ss_hot the current spans 52.8 to
-15.2 mA over cycles of 3.33 us. The ESR gives 0.1 ohm times 68.0 mA,
6.8 mV, and the capacitor 68.0 mA times 3.33 us over 8 times 10 uF,
2.8 mV, so the ripple lies between 6.8 and 9.6 mV. The run gives
7.34 mV. An ESR off by a factor of 2 would move the range off it, but
a capacitor off by a factor of 2 would not, because its term is small.

**Capacitor by hand.** The faulted heavy run at ss_hot charges at every
sample from 10 to 30 us (Fault quarter_power_pmos), with the inductor
at 13.8 mA on average against the 20 mA load. The capacitor then falls
by 6.2 mA times 20 us over 10 uF, 12.4 mV, and the run's output falls
from 0.8681 to 0.8557 V, 12.4 mV. A capacitor off by a factor of 2
would give 6.2 or 24.8 mV.

**Start at twice the current.** regulate at tt_hot started with the
inductor at 20 mA (start2) and at 10 mA (main) settles to 0.8717 and
0.8715 V with 6.75 and 6.60 mV of ripple, within the 1 mV asked.

**Segmented against unbroken.** A start-up run at tt_cold in four
segments of 2.5 us and one of 10 us agreed within 2 uV on the output
over the whole run, and within 0.6 uA on the final inductor current.
heavy at tt_cold, from the predicted output, agreed within 1.1 uV and
2.4 uA over 10 us. Both pairs ran on the bench of commit 7fd5021. The
older probe of 1.2 us started from 0 V, where the dividers had not yet
charged, so it could not show the fault of the old hand-over (design
review, row 40).

**Two window placements.** heavy at ss_hot, split at its middle onset,
gives 93.90% over three cycles from 10.67 to 19.34 us and 93.65% over
two cycles from 19.34 to 27.34 us, computed with the runner's
window_figures on the kept segments. They differ by 0.25 points,
within the one point of design review finding 3.


Cost bill
---------

The main runs cost 28 to 61 core-s per simulated us, with six to nine
runs sharing six to eight cores, and the 0.1 ns cap 106. They settled 5
to 15 us after their start, and their window needs were 2 to 18 us after
it, so a sign-off run needs about a reference run's length: 30 us for
regulate and heavy, 40 for reach and 45 for step, 870 us at six
corners, and 180 us more for quarter_power_pmos. At 30 to 60 core-s per
us that is 9 to 18 core-hours. A stop costs one more ngspice start and
repeats nothing.

The 2-core CI run of commit 3b5c07d, timed with ``taskset -c 0,1 bash
.ci/run`` on a clean clone while eight of these runs loaded the other
six cores, passed in 3294 s. Of that the schematic benches took 1727 s
and signoff/controller.toml 1400 s. The 306 s left in the 60 minutes
hold about 15 us of closed loop at 40 core-s per us on 2 cores, less
than a fiftieth of the bill, so the benches stay outside CI and their
rows stay pending.

The 2-core CI run of commit 95359ee, timed the same way on a clean
clone with the other cores idle, passed in 3411 s. The ramp comparator
and dead time benches now run in ``mistyrail characterise`` inside the
build, 1397 and 165 s of wall time in the run of commit b393df5, the
other schematic benches took 324 s and signoff/controller.toml 1385 s.
That leaves 189 s of the 60 minutes.


Fault quarter_power_pmos
------------------------

tests/faults/quarter_power_pmos.patch builds the power PMOS at a
quarter of its fingers and width, 370 um in 37 fingers. heavy ran at
every corner on the clean and the faulted netlists of commit 7fd5021,
with the reference runs' settings, 30 us from the predicted output. The
faulted copy keeps the clean build's sizing and prediction, as
signoff's fault run does, so the tool's on-resistance is the full
switch's.

At five corners the sensor asks for charge at every sample from about
10 us to the run's end, so the run holds one discharge onset and no
whole limit cycle, and the bench fails. At tt_cold, tt_hot, ss_cold and
ss_hot the faulted pulse train cannot carry 20 mA. From 10 to 30 us the
inductor averages 13.8 to 19.0 mA and the output falls by 1.8 to
12.4 mV. At ff_hot it averages 20.6 mA, and the output stays at
0.869 V, just below the level at which the line would pass tap 20.
Only at ff_cold does the faulted loop make a limit cycle, at 0.8717 V
with 2.6 mV of ripple, where the window gives 84.6% against the clean
89.7% and the settled span 91.1% against 96.7%. The [[fault]] entry
names spec:efficiency, and the runs show it failing at every corner,
five times because the bench finds no limit cycle and never because a
figure falls below 80%. The 80% bar alone would not catch the fault.

To set the corners side by side, the runner's window_figures and
conduction judged the kept segments of each run from 10 us to its end,
whole cycles or not, with the stored energy balanced. The tool's PMOS
loss is its on-resistance times the simulated current while the PMOS
is fully on.

=======  ==========  ==========  ============  =================  =================
Corner   Clean eff.  Faulted     Faulted mean  Clean PMOS loss,   Faulted PMOS loss,
         %           eff. %      V             uW, tool's uW      uW, tool's uW
=======  ==========  ==========  ============  =================  =================
tt_cold  93.94       90.18       0.8710        747, 746           1695, 402
tt_hot   93.69       90.41       0.8640        784, 782           1655, 388
ss_cold  94.83       91.25       0.8732        656, 658           1514, 355
ss_hot   93.50       90.79       0.8630        856, 850           1609, 366
ff_cold  94.86       90.67       0.8717        567, 570           1560, 376
ff_hot   94.12       88.88       0.8688        647, 649           1915, 455
=======  ==========  ==========  ============  =================  =================

The faulted efficiency stays at 88.9 to 91.3%, and the faulted PMOS
loses 4.2 to 4.4 times what the tool's on-resistance gives. Over the
heavy window the clean runs' conduction errors are 0.6 to 4.7% for the
PMOS and 0.2 to 7.2% for the NMOS, and the faulted ff_cold run's PMOS
error is 275%. The goals heavy.conduction_p_error_pct and
heavy.conduction_n_error_pct of signoff/closed_loop.toml hold both
errors within 25% (design review, row 10), so they would catch the
fault at ff_cold, the one corner at which the bench prints its
figures. signoff's own fault run, like every closed-loop run of
signoff, is outside CI and was not made, so the catch rests on these
runs.

The same spans show that the tool's sizing estimate, which takes the
load's DC current, gives 0.52 to 0.69 of the clean PMOS loss, because
the inductor's ripple current raises its RMS value (design review,
row 41).


Start-up
--------

The start-up runs from 0 V are in the Start-up runs report.
