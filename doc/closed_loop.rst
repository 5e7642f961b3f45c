Closed-loop benches
===================

The closed-loop benches close the loop at transistor level on the
controller's schematic with the off-chip parts of the brief. They are
the regulate, step, heavy and reach benches of the misty-rail
architecture, section Sign-off. This report gives their design, the
long reference runs at six corners, the tolerance study, the
pulse-count trade and the cost bill. Every figure comes from the runs
of 2026-12-23 named in its section, on the schematic netlists with the
soft-path entry of design review row 24 and one pulse per period.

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

Each run's first segment starts with uic from the predicted output, the
inductor at the load current and every on-chip node at 0 V. The first sample reads the
empty line, and the modulator enters the soft path at once, so no run
starts with whole-period charging. The runner reads passed20 a quarter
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
the four benches added, outside CI. ``make -j6 reference`` makes the
runs of this report, each in build/reference/BENCH_CORNER_TAG/. The tag
main is the deck's own setting (reltol 1e-4, 5 ns cap), cap01 a 0.1 ns
cap, reltol3cap1 and reltol3cap5 reltol 1e-3 with a 1 or 5 ns cap,
pulses2 and pulses4 more pulses a period, start2 the inductor at twice
the load, and whole a single segment. The README lists the runner's
options. bench/startup.tcl runs the same deck from 0 V in segments.

Reference runs
--------------

The runs started between 18:27 and 20:38 UTC on 2026-12-23 on the
schematic netlists of commit 718ea79, with eight to sixteen simulations
sharing eight cores, so their core-seconds overstate a run alone.
regulate and heavy run 40 us at the 0.9 V clock and reach 30 us at
each band end. Each
row gives the settled span of a run: where it settled and the whole
cycles after it, the cycle lengths (least, mean, greatest), the spread
of the onset voltages, mean output, ripple, peak and least inductor
current, the share of PMOS turn-ons at negative current, lx extremes,
efficiency, controller power and the window need. The prediction is
0.9 V at every corner.

**regulate**, 10 mA.

=======  ===============  ===========  =========  ======  =========  =============  ====  ==========  ======  =======  ========  =========  =====
Run      From us, cycles  Cycle us     Spread mV  Mean V  Ripple mV  Peak/least mA  Neg.  lx V        Eff. %  Ctrl uW  Need, us  core-s/us  stops
=======  ===============  ===========  =========  ======  =========  =============  ====  ==========  ======  =======  ========  =========  =====
tt_cold  35.5, 1          3.6/3.6/3.6  1.6        0.8733  7.19       35/-32         0.56  1.86/-0.69  94.7    31.4     1, 3.6    70         2
tt_hot   30.9, 2          2.4/3.9/5.3  2.0        0.8722  9.54       44/-32         0.69  1.79/-0.67  93.7    24.8     2, 7.7    56         1
ss_cold  8.1, 6           2.7/4.8/6.3  1.6        0.8755  13.82      51/-61         0.43  2.06/-0.79  88.4    25.2     3, 16.6   65         2
ss_hot   5.3, 10          1.3/3.1/4.7  3.4        0.8719  10.80      46/-36         0.60  1.88/-0.71  92.2    20.1     8, 26.0   38         0
ff_cold  12.1, 17         1.1/1.6/2.5  1.1        0.8719  5.67       32/-22         0.39  1.73/-0.63  97.0    37.4     9, 15.3   91         1
ff_hot   9.1, 10          1.1/3.0/4.8  1.6        0.8710  7.60       49/-25         0.56  1.67/-0.65  95.0    33.1     6, 17.6   59         4
=======  ===============  ===========  =========  ======  =========  =============  ====  ==========  ======  =======  ========  =========  =====

**heavy**, 20 mA.

=======  ===============  ===========  =========  ======  =========  =============  ====  ==========  ======  =======  ========  =========  =====
Run      From us, cycles  Cycle us     Spread mV  Mean V  Ripple mV  Peak/least mA  Neg.  lx V        Eff. %  Ctrl uW  Need, us  core-s/us  stops
=======  ===============  ===========  =========  ======  =========  =============  ====  ==========  ======  =======  ========  =========  =====
tt_cold  12.0, 10         2.0/2.6/5.2  2.1        0.8740  8.96       58/-27         0.17  1.83/-0.77  95.2    31.4     9, 23.6   82         3
tt_hot   11.3, 9          1.8/3.2/4.2  1.6        0.8714  7.43       57/-15         0.23  1.67/-0.70  94.6    24.8     6, 20.2   67         1
ss_cold  10.3, 5          4.0/5.5/7.2  0.9        0.8758  12.93      56/-44         0.28  2.00/-0.80  92.6    25.3     5, 27.4   79         2
ss_hot   10.7, 7          1.3/3.3/6.7  2.1        0.8721  10.44      53/-38         0.27  1.89/-0.73  92.9    20.2     6, 20.0   65         2
ff_cold  12.1, 15         1.1/1.8/3.6  1.1        0.8717  7.11       52/-14         0.07  1.68/-0.72  96.4    37.4     15, 26.6  86         4
ff_hot   11.2, 8          2.7/3.3/4.3  1.3        0.8704  7.37       61/-12         0.29  1.57/-0.69  95.2    33.0     8, 26.2   69         0
=======  ===============  ===========  =========  ======  =========  =============  ====  ==========  ======  =======  ========  =========  =====

**reach**, 10 mA at the predicted 0.75 and 1.0 V clocks. The error is
the settled mean less the rail.

============  ===============  ===========  =========  ======  =========  =============  ====  ==========  ======  =======  ========  ========  =====
Run           From us, cycles  Cycle us     Spread mV  Mean V  Ripple mV  Peak/least mA  Neg.  lx V        Eff. %  Ctrl uW  Need, us  Error mV  stops
============  ===============  ===========  =========  ======  =========  =============  ====  ==========  ======  =======  ========  ========  =====
tt_cold 0.75  15.7, 3          2.3/3.7/6.4  2.3        0.7204  13.17      55/-52         0.56  1.96/-0.76  89.2    27.9     3, 11.0   -29.6     5
tt_cold 1.0   7.9, 10          1.3/2.0/2.6  2.5        0.9854  6.09       42/-20         0.29  1.79/-0.72  95.9    34.7     9, 18.1   -14.6     2
tt_hot 0.75   16.9, 3          3.1/3.9/4.6  0.6        0.7234  8.58       45/-32         0.87  1.79/-0.67  91.5    22.4     2, 8.5    -26.6     1
tt_hot 1.0    11.3, 4          3.1/3.9/5.1  2.3        0.9761  7.94       42/-22         0.42  1.72/-0.66  94.6    27.1     4, 15.4   -23.9     4
ss_cold 0.75  12.1, 2          7.1/8.2/9.2  1.2        0.7190  19.37      62/-82         0.52  2.11/-0.81  80.9    22.4     2, 16.3   -31.0     1
ss_cold 1.0   5.4, 9           2.2/2.5/2.9  1.0        0.9919  6.22       33/-26         0.36  1.90/-0.73  95.1    28.7     6, 15.1   -8.1      4
ss_hot 0.75   9.9, 8           1.8/2.5/4.5  0.7        0.7256  9.93       52/-35         0.91  1.88/-0.73  89.9    18.2     8, 19.8   -24.4     1
ss_hot 1.0    8.5, 6           2.3/3.2/4.0  1.1        0.9757  6.93       46/-25         0.44  1.82/-0.71  94.5    21.9     5, 17.0   -24.3     1
ff_cold 0.75  17.0, 6          1.0/1.9/2.9  0.5        0.7205  6.13       38/-22         0.70  1.73/-0.67  95.5    33.4     6, 11.2   -29.5     1
ff_cold 1.0   7.5, 14          1.2/1.5/2.1  0.6        0.9837  4.20       29/-10         0.25  1.65/-0.62  97.5    41.1     8, 13.2   -16.3     0
ff_hot 0.75   10.7, 8          1.3/2.3/3.4  2.4        0.7222  7.18       52/-23         0.86  1.66/-0.66  93.1    29.6     5, 11.4   -27.8     0
ff_hot 1.0    11.8, 6          1.9/2.7/3.3  0.6        0.9762  6.17       40/-17         0.43  1.61/-0.62  96.2    36.1     5, 13.2   -23.8     0
============  ===============  ===========  =========  ======  =========  =============  ====  ==========  ======  =======  ========  ========  =====

**step**, 2, 20 and 2 mA, 20 us each. The band's center is the mean of
the first 20 us, and both recoveries are zero, because the output never
leaves the 2% band.

=======  =======  =======  ========  =============  =============  =========  =====
Corner   Rise us  Fall us  Center V  After rise mV  After fall mV  core-s/us  stops
=======  =======  =======  ========  =============  =============  =========  =====
tt_cold  0.00     0.00     0.8731    -2.4/3.7       -2.3/4.2       66         3
tt_hot   0.00     0.00     0.8741    -5.8/0.6       -5.6/4.2       49         2
ss_cold  0.00     0.00     0.8779    -7.7/4.7       -6.8/5.1       62         5
ss_hot   0.00     0.00     0.8743    -5.4/1.7       -7.6/4.2       36         3
ff_cold  0.00     0.00     0.8717    -4.4/2.6       -3.1/5.1       72         8
ff_hot   0.00     0.00     0.8733    -7.8/2.2       -5.7/2.8       45         2
=======  =======  =======  ========  =============  =============  =========  =====

==========  ===============  ===========  =========  ======  =========  =============  ====  ==========  ======  =======  ========
Run         From us, cycles  Cycle us     Spread mV  Mean V  Ripple mV  Peak/least mA  Neg.  lx V        Eff. %  Ctrl uW  Need, us
==========  ===============  ===========  =========  ======  =========  =============  ====  ==========  ======  =======  ========
tt_cold 2   9.6, 3           2.4/2.9/3.6  1.8        0.8736  8.74       48/-38         0.64  1.90/-0.74  79.1    31.4     3, 8.8
tt_cold 20  22.0, 9          0.8/2.0/3.6  1.1        0.8743  5.95       44/-17         0.13  1.77/-0.73  95.6    31.5     5, 11.6
tt_cold 2   41.9, 11         0.8/1.6/2.8  1.1        0.8747  5.88       26/-30         0.72  1.85/-0.65  88.2    31.5     7, 12.0
tt_hot 2    11.3, 3          2.4/2.8/3.0  0.4        0.8720  5.94       28/-28         0.86  1.76/-0.60  85.5    24.8     2, 5.3
tt_hot 20   20.8, 6          1.2/3.1/3.6  1.3        0.8714  6.38       45/-14         0.29  1.65/-0.67  94.9    24.8     3, 10.1
tt_hot 2    55.8, 1          2.4/2.4/2.4  1.4        0.8757  5.24       38/-21         0.75  1.72/-0.65  77.8    25.1     1, 2.4
ss_cold 2   6.7, 2           4.5/4.7/4.9  0.7        0.8754  11.05      43/-58         0.55  2.05/-0.77  63.0    25.2     2, 9.4
ss_cold 20  22.0, 3          4.5/5.8/7.2  0.5        0.8759  12.38      56/-43         0.31  2.00/-0.80  92.5    25.0     2, 13.0
ss_cold 2   41.4, 3          4.0/4.8/5.4  1.6        0.8759  11.94      44/-67         0.57  2.08/-0.77  61.0    25.1     2, 9.4
ss_hot 2    10.7, 2          3.3/4.0/4.7  1.0        0.8721  9.22       40/-49         0.92  1.92/-0.70  73.6    20.1     2, 8.0
ss_hot 20   20.7, 6          2.0/3.1/4.0  1.9        0.8723  6.79       45/-15         0.43  1.73/-0.71  94.2    20.1     3, 10.0
ss_hot 2    48.7, 3          2.0/3.3/4.7  1.6        0.8723  9.78       39/-52         0.87  1.93/-0.70  73.6    20.2     3, 10.0
ff_cold 2   12.8, 4          1.1/1.8/2.5  1.0        0.8724  5.99       29/-25         0.85  1.75/-0.62  90.7    37.5     4, 7.1
ff_cold 20  23.8, 10         0.7/1.7/3.9  2.1        0.8717  6.45       46/-16         0.10  1.70/-0.70  95.8    37.4     9, 16.0
ff_cold 2   40.5, 12         0.7/1.7/2.8  2.9        0.8722  8.13       36/-29         0.79  1.78/-0.65  90.0    37.4     11, 19.2
ff_hot 2    9.1, 2           3.7/5.1/6.4  0.6        0.8716  9.23       45/-38         0.75  1.74/-0.64  77.8    33.1     2, 10.2
ff_hot 20   24.6, 5          1.1/2.8/4.8  1.9        0.8710  8.05       51/-19         0.22  1.63/-0.66  95.0    33.1     4, 12.8
ff_hot 2    41.2, 7          2.1/2.8/4.8  1.1        0.8711  8.52       39/-35         0.83  1.73/-0.62  85.3    33.0     7, 19.2
==========  ===============  ===========  =========  ======  =========  =============  ====  ==========  ======  =======  ========

Against the specification, on the schematic: the regulate ripple is 5.7
to 13.8 mV (limit 20 mV), the mean lies 24.5 to 29.0 mV below the
tool's 0.9 V (limit 30 mV), and controller power is 20.1 to 37.4 uW
(limit 60 uW), at every corner. The output never leaves the 2% band on
the load steps, so both recoveries are zero. At the band ends the mean
lies 24.4 to 31.0 mV below 0.75 V and 8.1 to 24.3 mV below 1.0 V, so
band_low misses its 30 mV at ss_cold by 1.0 mV, with 19.4 mV of
ripple and cycles of 7 to 9 us there. heavy gives 92.6 to 96.4% of
efficiency at 20 mA (limit 80%). The means lie low because the tool predicts from the extracted sensor (design review,
row 29), so these rows are judged on the extracted top. lx reaches
1.61 to 2.11 V and -0.60 to -0.81 V, and 7 to 92% of PMOS turn-ons
find the current negative, most at 2 mA, so the stretch rows lx_high
and lx_low fail everywhere (row 35).

The settling criterion is strict. At tt_cold and tt_hot regulate
settled only 36 and 31 us in, with one and two whole cycles left, so
their window needs of 3.6 and 7.7 us are measured on too few cycles.
Where ten or more cycles followed, the window need is 12 to 27 us.


Simulator stops
---------------

At reltol 1e-4 and the 5 ns cap the 24 main runs stopped 65 times in
about 1200 us, once in about 20 us, at every corner, each time on a
switching edge. The runs at the 0.1 ns cap did not stop in 80 us. Every
stop went on from its last good time point with a shorter cap, and no
run failed on a stop. All six step runs failed on two faults of the
runner after their simulation had ended: the first time point of a
segment lies 20 ps after its start, and a window's end came 1 fs past
the last point after a change of unit. Both are mended
(value-at-rounded-end and stitch-later-start in tests/converter.test),
and those runs were judged again from their segments with ``--reuse``.
The cause of the stops was not looked for further in this step.


Tolerance study
---------------

Each setting ran the regulate case for 40 us at tt_hot and ss_cold, and
``converter::agree`` judges it against the run at reltol 1e-4 and a
0.1 ns cap: mean and ripple within 1 mV, peak current and the cycle
lengths within 5%, over at least ten settled cycles in both.

============================  ===============  ===========  =========  ======  =========  =============  ====  ==========  ======  =======  ========  =========  =====
Run                           From us, cycles  Cycle us     Spread mV  Mean V  Ripple mV  Peak/least mA  Neg.  lx V        Eff. %  Ctrl uW  Need, us  core-s/us  stops
============================  ===============  ===========  =========  ======  =========  =============  ====  ==========  ======  =======  ========  =========  =====
regulate_tt_hot_cap01         16.6, 6          1.8/3.2/4.7  2.1        0.8703  12.10      44/-24         0.57  1.74/-0.67  94.1    24.9     4, 14.8   124        0
regulate_tt_hot_main          30.9, 2          2.4/3.9/5.3  2.0        0.8722  9.54       44/-32         0.69  1.79/-0.67  93.7    24.8     2, 7.7    56         1
regulate_tt_hot_reltol3cap1   11.9, 9          1.2/3.0/5.3  2.8        0.8730  9.66       51/-29         0.59  1.77/-0.69  93.7    24.9     7, 20.8   43         1
regulate_tt_hot_reltol3cap5   36.2, 1          1.2/1.2/1.2  1.9        0.8790  3.99       10/-26         1.00  1.75/-0.46  96.8    24.9     1, 1.2    38         1
regulate_tt_hot_whole         8.3, 11          1.2/2.7/4.2  2.0        0.8717  8.15       42/-27         0.64  1.76/-0.66  94.5    24.8     6, 19.0   43         4
regulate_tt_hot_start2        10.7, 9          1.2/3.2/4.7  1.8        0.8719  8.19       39/-28         0.62  1.77/-0.65  94.5    24.8     6, 20.2   43         0
regulate_ss_cold_cap01        8.1, 6           2.7/4.8/6.3  1.5        0.8751  14.36      52/-62         0.42  2.07/-0.79  88.1    25.3     4, 19.3   128        0
regulate_ss_cold_main         8.1, 6           2.7/4.8/6.3  1.6        0.8755  13.82      51/-61         0.43  2.06/-0.79  88.4    25.2     3, 16.6   65         2
regulate_ss_cold_reltol3cap1  7.2, 6           2.7/4.8/6.3  1.3        0.8777  13.50      51/-61         0.41  2.05/-0.79  88.7    25.3     3, 15.7   56         3
regulate_ss_cold_reltol3cap5  8.1, 8           1.3/3.6/5.8  1.3        0.8820  12.11      49/-55         0.42  2.03/-0.78  91.3    25.3     5, 20.2   48         5
regulate_ss_hot_main          5.3, 10          1.3/3.1/4.7  3.4        0.8719  10.80      46/-36         0.60  1.88/-0.71  92.2    20.1     8, 26.0   38         0
regulate_ss_hot_pulses2       5.3, 13          1.3/2.6/4.7  1.9        0.8730  7.18       36/-20         0.41  1.78/-0.68  95.1    20.6     10, 28.7  67         3
regulate_ss_hot_pulses4       5.3, 12          1.3/2.6/3.3  1.5        0.8732  6.01       33/-9          0.28  1.67/-0.67  95.1    21.4     12, 31.3  103        1
============================  ===============  ===========  =========  ======  =========  =============  ====  ==========  ======  =======  ========  =========  =====

No setting is accepted. Every pair fails the ten-cycle condition: the
settled spans of 40 us hold 1 to 9 cycles at tt_hot and 6 to 8 at
ss_cold, because one onset step of more than 2 mV restarts the settling
count. At tt_hot every cheaper setting also misses on its figures. The
5 ns cap at reltol 1e-4 gives a mean 1.9 mV above the 0.1 ns run and
2.6 mV less ripple, reltol 1e-3 with a 1 ns cap 2.7 mV above, and
reltol 1e-3 with a 5 ns cap a different loop, 8.6 mV above with a
cycle of 1.2 us. At ss_cold the 5 ns cap agrees with the 0.1 ns run in
every figure, 0.4 mV on the mean, 0.5 mV on ripple, 2% on peak current
and within 1% on the cycle lengths, but over six cycles only. At
ss_cold reltol 1e-3 misses on the mean by 2.6 mV with a 1 ns cap and
by 6.9 mV with a 5 ns cap, with shorter cycles.
The decks keep reltol 1e-4 and the 5 ns cap, at 38 to 91 core-s per us
against about 125 for the 0.1 ns cap, with the tt_hot difference above
listed. A reference run long enough for ten settled cycles, about 80 us
at tt_hot, is the next attempt.


Pulse count at ss_hot
---------------------

regulate at ss_hot ran with one, two and four pulses a period, 40 us
each at reltol 1e-4 and the 5 ns cap.

============  =========  ======  ============  ====  ==========  =========
Pulses        Ripple mV  Mean V  Peak/least    Neg.  lx max V    core-s/us
============  =========  ======  ============  ====  ==========  =========
1             10.80      0.8719  46/-36 mA     0.60  1.88        38
2             7.18       0.8730  36/-20 mA     0.41  1.78        67
4             6.01       0.8732  33/-9 mA      0.28  1.67        103
============  =========  ======  ============  ====  ==========  =========

Four pulses nearly halve the ripple and the share of turn-ons at
negative current, at 2.7 times the cost. One pulse stays the default,
as the architecture decides, and the ripple row holds with it at every
corner.
The architecture's averaged model gave 16.0, 12.5 and 11.1 mV, and its
schematic run at reltol 1e-4 gave 7.3 mV over 12 us, against 10.8 mV
here over ten settled cycles.


Checks of the benches' own figures
----------------------------------

**Current swing by hand.** At tt_hot the settled PMOS pulses last
432.8 ns on average and the inductor current rises 28.86 mA in each.
(Vg - Vout) D T / L gives (1.2 - 0.8722) V times 432.8 ns over 4.7 uH,
30.2 mA, 4.4% above. At ss_hot 497.3 ns give 34.7 mA by hand against
32.41 mA, 6.6% above. The switches' and inductor's drop of about 30 mV
makes up the rest, within the 20% asked.

**Ripple by hand.** At ss_hot the current spans 46.0 to -36.4 mA over
cycles of 3.13 us. The ESR gives 0.1 ohm times 82.4 mA, 8.2 mV, and
the capacitor 82.4 mA times 3.13 us over 8 times 10 uF, 3.2 mV, so the
ripple lies between 8.2 and 11.5 mV. The run gives 10.8 mV. An ESR or
capacitor off by a factor of 2 would move the range off it.

**Start at twice the current.** start2 and whole at tt_hot differ only
in the starting current, 20 against 10 mA. They settle to 0.8719 and
0.8717 V with 8.19 and 8.15 mV of ripple, within 1 mV.

**Segmented against unbroken.** A 1.2 us probe at tt_hot in four
segments ended within 1 uV of the output and 5 uA of the inductor
current of an unbroken run. Over 40 us main (5 us segments) and whole
(one segment apart from four stops) part as the tolerance study's runs
do. Their settled means agree within 0.5 mV, but their ripples are 9.54
and 8.15 mV over two and eleven cycles, so the ten-cycle agreement is
not shown.

**Two window placements.** heavy at ss_hot, split at its middle onset,
gives 92.40% over four cycles and 93.88% over the next three, computed
with the runner's window_figures. They differ by 1.5 points, more than
the one point of design review finding 3, so this check is not met.


Cost bill
---------

The runs settled 5 to 36 us after their start from the predicted
output, and their window needs were 2 to 31 us, so a sign-off run needs
about a reference run's length: 40 us for regulate and heavy, 60 us for
reach and for step, 1200 us at six corners. quarter_power_pmos re-runs
heavy at six corners (240 us) and the modes bench needs about 200 us at
tt_hot. At 30 to 90 core-s per us that is 1640 us and 14 to 41
core-hours. A stop costs one more ngspice start and repeats nothing.
A 60-minute CI on 2 cores holds 120 core-minutes, of which the CI
without closed-loop benches takes about 49. The other 71 hold about
140 us at 30 core-s per us, less than a tenth of the bill, so the
benches stay outside CI and their rows stay pending.


Fault quarter_power_pmos and start-up
-------------------------------------

tests/faults/quarter_power_pmos.patch builds the power PMOS at a
quarter of its fingers. Its clean and faulted efficiency are not yet
measured side by side at every corner, so no [[fault]] entry is added
and plan:fault:quarter_power_pmos stays pending. bench/startup.tcl now
runs in segments, but no start-up from 0 V was run, so plan:startup and
plan:soft_path stay pending.
