Closed-loop benches
===================

The closed-loop benches close the loop at transistor level on the
controller's schematic with the off-chip parts of the brief. They are
the regulate, step, heavy and reach benches of the misty-rail
architecture, section Sign-off, and they run in
``signoff run signoff/controller.toml`` in CI at six corners in their
short form. This guide gives the benches, the short form and its
comparison with the long runs, the integration setting, the cut
characterise step, the cost bill and the quarter_power_pmos fault.

The benches
-----------

bench/converter.sp holds the controller with a 4.7 uH inductor with
0.1 ohm DCR, a 10 uF capacitor with 100 mOhm ESR, a current load and
the 1.2 V supplies vg, vdd and vdrv. The runner bench/converter.tcl
takes the clock for 0.75, 0.9 or 1.0 V from ``mistyrail predict`` for
the corner and runs the ramp from 0 V to Vg/1.1 at that clock, reset
at every falling clock edge, one pulse a period.

A run goes in segments, 2 us each in the short form and 5 us with fixed
windows. Each segment carries its share of the clock, ramp and load as
PWL corners and prints every node voltage at its last time point. The
next segment starts from an operating point with .ic on all 246 nodes,
the inductor modelled as a gyrator whose node il holds its current
(design review, row 40). A too-small time step ends a segment at its
last good point, and the run goes on from there with the step cap at
0.9, 0.8 and 0.7 of its value in turn. A run fails after 12 stops.

In the short form a segment ends early where the runner expects the
phase's last onset to be read. It adds the cycles still due to the
phase's last onset, each as long as the phase's least cycle so far, or
with one onset so far the loop model's least cycle for that load, and
ends the segment 0.3 of a period after that, and at least one period
after its start. Where the onset has not
come by then, each further segment runs one such cycle until it comes,
so that a phase whose onsets stop, as under a fault, does not go on in
segments of one period. A
reading of the segment waveforms of the last CI run of commit 02bb481
on a clean clone, whose segments ended only at whole 2 us, found that
the runs went on for up to 2.0 us after reading the onset that ended a
phase, 40.6 us of the 320 us simulated in all. The node listing that
precedes each run starts with uic, since it reads no waveform and its
operating point cost 3 to 22 core-s.

Every run starts from an operating point held at the loop model's
state one clock period before a discharge onset, with the clock low so
that the line is clear. The runner reads passed20 a quarter period
after every falling clock edge. A discharge onset is a discharge
decision after a charge decision, and a limit cycle runs from one onset
to the next. Efficiency is the output energy over the energy of all
three supplies less the rise of the energy stored in L and C.
Controller power is the power from vdd and from vsense.

The short form
--------------

Each run holds one phase for each load. A phase counts whole limit
cycles from its first discharge onset and ends once it has counted
them, or at its cap in simulated time. The runner checks the count
after every segment. The step bench then steps the load at the next
falling clock edge and starts the next phase there.

===========  ==============  ===========  ==========  =============================
Bench        Loads, mA       Cycles       Caps, us    Figures
===========  ==============  ===========  ==========  =============================
regulate     10              2            14          ripple, vout, controller power,
                                                      lx extremes
heavy        20              2            10          efficiency, conduction losses
reach        10 at 0.75 V,   2 each       14 each     band_low, band_high
             10 at 1.0 V
step         2, 20, 2        1, 2, 2      9, 14, 14   recovery_rise, recovery_fall,
                                                      lx at 2 mA
===========  ==============  ===========  ==========  =============================

A run that reaches a cap with fewer cycles still prints its figures
over the span that it has, and prints the count as NAME_cycles (for
step, step_cycles, rise_cycles and fall_cycles). The [[goal]] entries
of controller.toml bound every count from below, so such a run fails
the goals check and never stops as a bench error. The step bench's
band center is the mean of its one cycle at 2 mA. A recovery that never
leaves the 2% band prints zero. The vout row compares the mean with the
loop model's mean for the schematic at the same clock, from
build/schematic/predict/, because the schematic's line is 3 to 5%
faster than the extracted one that the product's prediction takes
(design review, row 43).

You run one bench by hand, outside signoff, with

    tclsh bench/converter.tcl regulate --corner ss_hot --folder build/run \
      --prediction build/schematic/predict

and ``--settle 0 --window 30 --statistics`` turns it into a long run
with a fixed window and the cycle statistics of its settled span, as
``make reference`` runs them.

Short form at six corners
-------------------------

These figures come from ``signoff run signoff/controller.toml`` on the
benches of commit 07ae34d, started at 15:24 UTC on 2026-12-24 with
eight runs at a time on eight cores. Every window held the whole cycles
that its bench asks for, and the schematic item of each of the eight
rows passed.
The error columns are signed, the mean less the level.

=======  ======  ======  =====  ===========  =====  ===========  ======  ======  ========  =====
Corner   Ripple  Vout    Ctrl.  lx in        Eff.   Conduction   0.75 V  1.0 V   Recovery  lx at
         mV      error   uW     regulate, V  %      error P/N %  error   error   rise/     2 mA,
                 mV                                              mV      mV      fall us   V
=======  ======  ======  =====  ===========  =====  ===========  ======  ======  ========  =====
tt_cold  5.45    -1.88   31.7   1.76/-0.64   96.84  -1.3/-5.7    -25.1   -13.5   0/0       1.84
tt_hot   5.62    -0.83   24.7   1.69/-0.63   95.21  -0.3/-5.1    -27.1   -24.7   0/0       1.80
ss_cold  5.82    -1.42   26.9   1.86/-0.71   96.33  -1.0/-6.8    -23.8   -6.5    0/0       1.90
ss_hot   7.33    -0.82   20.1   1.83/-0.68   94.30  0.4/-6.0     -24.7   -24.6   0/0       1.87
ff_cold  6.17    -1.87   37.5   1.72/-0.60   97.85  -1.9/-4.2    -28.7   -15.3   0/0       1.75
ff_hot   7.46    -1.48   32.9   1.68/-0.60   96.12  -1.1/-4.2    -29.2   -25.0   0/0       1.71
=======  ======  ======  =====  ===========  =====  ===========  ======  ======  ========  =====

Against the specification the ripple is 5.45 to 7.46 mV (limit 20 mV),
the mean lies within 1.9 mV of the schematic's prediction (limit
30 mV), controller power is 20.1 to 37.5 uW (limit 60 uW) and
efficiency 94.3 to 97.9% (limit 80%). The output never leaves the 2%
band on the load steps, whose droop is 4.5 to 5.9 mV and overshoot 2.0
to 4.7 mV. At the 1.0 V clock the mean lies 6.5 to 25.0 mV below 1.0 V,
and at the 0.75 V clock 23.8 to 29.2 mV below 0.75 V, within the 30 mV
of band_low by 0.8 mV at ff_hot. That offset is the schematic's, whose
line is 3 to 5% faster than the extracted one that sets the clock
(design review, row 43), and the extracted top is to judge it. lx
reaches 1.68 to 1.90 V and -0.60 to -0.71 V, so the stretch rows
lx_high and lx_low fail until the zero-voltage turn-on (design review,
row 35).

The runs cost 32 to 54 core-s per simulated us, the slow corners least,
and stopped on a too-small time step 9 times in 24 runs, each time going
on with a shorter cap. regulate and heavy took 2 to 6 segments of 2 us,
reach 6 to 10 for both ends, and step 10 to 16, stops included.

Short against long
------------------

The long reference runs run the same benches at the same setting from
the same orbits, 36 us of regulate, 20 us of heavy and 20 us at each
band end, with ``--settle 0 --statistics``, and each gives the figures
of its settled span. They ran on the benches of commit 07ae34d at nice
19 beside the sign-off run, so their core-seconds overstate a run
alone. ``tclsh bench/short_long.tcl`` sets each row's short-form figure
beside the long one and checks that the margin, the short figure's
distance inside its bound, exceeds the difference.

=================  =======  =====  =====  ==========  ======
Row                Corner   Short  Long   Difference  Margin
=================  =======  =====  =====  ==========  ======
ripple, mV         tt_cold  5.45   4.45   1.00        14.55
ripple, mV         tt_hot   5.62   8.13   2.51        14.38
ripple, mV         ss_cold  5.82   6.03   0.21        14.18
vout, mV           tt_cold  1.88   2.16   0.28        28.12
vout, mV           tt_hot   0.83   0.82   0.01        29.17
vout, mV           ss_cold  1.42   1.69   0.27        28.58
controller, uW     tt_cold  31.75  31.77  0.03        28.25
controller, uW     tt_hot   24.74  24.73  0.02        35.26
controller, uW     ss_cold  26.85  26.89  0.04        33.15
efficiency, %      tt_cold  96.84  96.09  0.76        16.84
efficiency, %      ss_hot   94.30  94.00  0.30        14.30
efficiency, %      ff_hot   96.12  95.80  0.32        16.12
band_low, mV       tt_hot   27.08  26.83  0.25        2.92
band_high, mV      tt_hot   24.67  24.70  0.03        5.33
=================  =======  =====  =====  ==========  ======

Every margin that was compared exceeds its difference, so no window
was lengthened. The short ripple lies up to 2.5 mV below the long one,
because two cycles need not hold the deepest excursion of a span of 11
to 15, and the margin of 14 mV covers that. band_low has the least
margin, 2.9 mV at tt_hot against a difference of 0.25 mV. The long runs
did not all finish in this session. Of the 21 started, the seven in the
table did, and the comparison was not made for regulate at ss_hot,
ff_cold and ff_hot, heavy at tt_hot, ss_cold and ff_cold, reach at five
corners and step at any corner. The step's recoveries are zero in the
short form and were zero in every earlier long run (Appendix).

Integration setting
-------------------

The benches run Gear with a 0.5 ns step cap at reltol 1e-4, the
reference setting. A cheaper setting is accepted only where its long
runs of at least ten whole cycles at ss_hot, tt_cold and ff_hot agree
with the reference within 1 mV of mean, 10% of ripple and 5% of peak
current and of each cycle length, which ``converter::agree`` judges.
These 20 us regulate runs at tt_hot from the schematic's orbit set the
candidates beside the reference.

=============================  =======  =========  =======  =============
Setting                        Mean V   Ripple mV  Peak mA  core-s per us
=============================  =======  =========  =======  =============
Gear, 0.5 ns (reference)       0.87075  8.13       38.2     30
Gear, 5 ns                     0.87157  7.00       38.2     27
trapezoidal, 5 ns              0.87136  7.23       38.2     19
trapezoidal, 5 ns, trtol 20    0.87330  7.09       43.0     14
=============================  =======  =========  =======  =============

Both 5 ns settings miss the ripple bound at tt_hot, by 14% and 11%. The
36 us reference run at tt_hot, 11 settled cycles from 0.6 us, gave
0.87081 V, 8.130 mV and 38.20 mA, the same loop as the 20 us run.

Trapezoidal integration with the 0.5 ns cap, which keeps the cap and
changes only the method, failed the acceptance. These are 36 us
regulate runs of ``make reference`` (tags main and trap05) on the
benches of commit 5265b87, six at a time on eight cores, each over its
settled span.

=======  ============  ======  =======  ======  =====  ===================  ======
Corner   Setting       Cycles  Mean V   Ripple  Peak   Cycle least, mean,   core-s
                                        mV      mA     greatest, us         per us
=======  ============  ======  =======  ======  =====  ===================  ======
ss_hot   Gear          10      0.87233  7.766   37.99  2.668, 3.334, 4.001  40.8
ss_hot   trapezoidal   11      0.87208  7.506   37.80  2.668, 3.153, 4.001  36.3
ff_hot   Gear          12      0.86955  7.603   37.78  2.139, 2.941, 4.277  45.3
ff_hot   trapezoidal   11      0.86888  6.242   35.27  2.139, 2.673, 3.208  40.2
=======  ============  ======  =======  ======  =====  ===================  ======

At ss_hot the mean cycle came out 5.4% short against the 5% bound. At
ff_hot the ripple was 18% low, the peak current 6.6% low and the mean
and greatest cycles 9% and 25% short. The runs at tt_cold were stopped
before they finished, because two failed corners settle the matter.
Trapezoidal integration saved only 11% of Gear's processor time at the
0.5 ns cap, against 28% at 5 ns, so even an accepted trapezoidal
setting would cut the closed-loop part by a tenth, not a third. The reference
setting stays.

Characterise step at the rails' clocks
--------------------------------------

``mistyrail characterise`` now writes build/bench/clocks.csv, each
corner's clocks for 0.75, 0.9 and 1.0 V from the fit, and runs the
ramp comparator and dead time benches at those clocks, each rail at its
own, 18 runs of each instead of 36 and 12. The loop model reads each
supply's duties at its own clock. The 1 and 4 MHz points stay in the
block benches outside CI. Under the load of the reference runs the
ramp comparator bench took 717 s on two jobs, one run 47 to 127 s, and
the whole step 25.6 core-minutes, against 53 core-minutes for the 36
runs of the clean build before.

At each rail's own clock the new duties lie within 0.0014 of the old
ones read between 1 and 4 MHz, at six corners, three rails and all
three duties. Over the 54 orbits of ``mistyrail predict`` (six corners,
three rails, three loads) the mean moves by at most 0.46 mV, inside
the 0.5 mV asked. The ripple moves by up to 11.4%, and by more than the
2% asked at 19 of the 54 orbits, among them regulate's own at ss_hot
(2.55%) and tt_cold (2.00%). The model's orbit repeats a few cycle
lengths, and a duty change of 0.1% moves it to another pattern (design
review, rows 45 and 51), so the 2% bound is missed and listed there.
The schematic's orbits move by at most 0.37 mV of mean.

Checks of the benches' own figures
----------------------------------

**Ripple by hand.** In the short-form regulate run at ss_hot the
inductor current spans -27.35 to 35.19 mA over the window's two cycles
of 3.33 us on average. The ESR gives 0.1 ohm times 62.54 mA, 6.25 mV,
and the capacitor 62.54 mA times 3.33 us over 8 times 10 uF, 2.60 mV,
so the ripple lies between 6.25 and 8.86 mV. The run gives 7.33 mV, and
2.73 mV on the capacitor node alone against the 2.60 mV by hand. An ESR
off by a factor of 2 would put the hand range at 12.5 mV or more, and a
capacitor off by a factor of 2 would give 1.30 or 5.21 mV on the
capacitor node.

Fault quarter_power_pmos
------------------------

tests/faults/quarter_power_pmos.patch builds the power PMOS at a
quarter of its fingers and width. signoff's fault run re-runs heavy
alone on the faulted netlists. In the CI run of commit e501a08 the
faulted heavy made no whole limit cycle in its 10 us cap at five
corners and two at ff_cold, and the clean run's figures are those of
Short form at six corners.

=======  ===========  ============  ==============  ===============
Corner   Clean eff.   Faulted eff.  Faulted cycles  Faulted PMOS
         %            %                             loss over tool's
=======  ===========  ============  ==============  ===============
tt_cold  96.84        91.69         0               +320%
tt_hot   95.21        89.74         0               +328%
ss_cold  96.33        92.28         0               +326%
ss_hot   94.30        90.34         0               +340%
ff_cold  97.85        92.29         2               +314%
ff_hot   96.12        90.10         0               +320%
=======  ===========  ============  ==============  ===============

The efficiency row would not catch the fault by value, and while the
top has no layout the clean row fails too, so signoff reports that it
can catch nothing. controller:faults:quarter_power_pmos stays pending
with these figures. The entry quarter_power_pmos_switch_loss plants the
same patch and runs the power switch bench, which found the PMOS 319
to 339% over its predicted on-resistance at the corners that it
printed, and signoff counts that as a catch. The heavy bench's conduction errors, 320 to 340% against
the 25% that bench/cycle_check.tcl holds, would catch it a third way.

Cost
----

The README's CI bill gives the whole of CI. The closed-loop part, from
the processor time that every segment counts in the CI run of commit
7b67d84, was 35.3 core-minutes for regulate at six corners, 30.5 for
heavy, 64.4 for reach and 102.6 for step, with 42.9 for the faulted
heavy runs. A run cost 35 to 62 core-s per simulated us. The same
segment decks cost about 0.7 of their processor time in the CI runs of
commit 02bb481 when run again 8 or 12 at a time at a faster hour, so a
cost figure holds only for the hour that measured it.

Appendix: earlier long runs
---------------------------

The reference runs of commit 7fd5021 ran Gear with the 5 ns cap,
started with uic from the predicted output with the inductor at the
load, before the loop model's orbits, 30 us of regulate and heavy,
20 us at each band end (35 us at 0.75 V for three corners) and 15 us on
each load of the step, at six corners. This session's runs replace them
where they finished. Their settled spans gave these ranges over the six
corners.

==========  ==================================================
Bench       Settled spans at six corners
==========  ==================================================
regulate    ripple 3.98 to 7.68 mV, mean 0.8708 to 0.8803 V,
            controller 20.1 to 37.4 uW, lx 1.64 to 1.82 V
heavy       efficiency 93.8 to 96.7%, ripple 3.60 to 7.34 mV
reach       0.75 V: 23.7 to 29.1 mV below, 1.0 V: 7.1 to 24.2 mV
            below
step        recovery zero on both edges at six corners, droop 1.2
            to 7.0 mV, overshoot up to 4.6 mV about the center
==========  ==================================================
