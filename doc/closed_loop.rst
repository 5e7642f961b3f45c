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
