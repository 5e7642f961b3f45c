Start-up runs
=============

The controller has no power-on reset. From 0 V the sensor's line is
dead, every sample misses tap 12, and the modulator runs the soft path
in every mode. The PMOS then runs the charge pulse train at a duty of
max(D_floor, Vout/Vramp), with D_floor about 0.15 from the floor
comparator against a divider of vdd, until the edge reaches tap 18
(misty-rail architecture, The converter, Start-up and the soft path).
These runs show what the schematic does from 0 V in each of the three
modes at tt_cold, ss_hot and ff_cold. They judge no row, and they run
outside CI for their cost.

The runs
--------

bench/startup.tcl runs the deck of the closed-loop benches with the
0.9 V clock of the corner from ``mistyrail predict``, a 10 mA load, and
every node, the output and the inductor current from 0 V under uic. It
goes in segments of 5 us as the closed-loop runner does (Closed-loop
benches, The benches). After each segment it asks whether the output
is steady. The last 20 us must lie within a band of 2% of the predicted
output, 18 mV, about their own mean, with the means of their two halves
no more than 2 mV apart. A steady run ends there, and any other ends at
its stop.

A run's row gives its state and figures.

============  ========================================================
Column        Meaning
============  ========================================================
state         settled when the final mean lies within 30 mV of the
              prediction, elsewhere when it lies farther (a stall or a
              false set point), running when the output never became
              steady
end us        simulated time at the run's end
settle us     the last time at which the output lay outside the band
              about the final mean
final V       mean of the steady span at the end
peak mA       greatest inductor current
least mA      least inductor current
lx V          greatest and least voltage of lx
core-s/us     core-seconds per simulated microsecond
stops         too-small time steps, each continued with a shorter cap
============  ========================================================

You run all nine with ``make -j9 startup``, or one with::

    tclsh bench/startup.tcl --corner tt_cold --mode bang --stop 60

``--reuse`` judges the kept segments of an earlier run in the folder
again without simulating. Folders written before commit 7fd5021 hold
the inductor current under another name and cannot be judged again.

Results
-------

The nine runs started between 01:37 and 02:02 UTC on 2026-12-24 on the
schematic netlists of commit 7fd5021, with ``make startup`` and a stop
of 60 us, while six to nine other simulations shared the machine's
eight cores.

========  =======  =========  ======  =========  =======  =======  ========  ============  =========  =====
Mode      Corner   State      End us  Settle us  Final V  Peak mA  Least mA  lx V          core-s/us  Stops
========  =======  =========  ======  =========  =======  =======  ========  ============  =========  =====
bang      tt_cold  elsewhere  55.0    20.38      0.1296   93.0     0.0       1.200/-0.813  23.1       1
always    tt_cold  elsewhere  55.0    20.38      0.1296   93.0     0.0       1.200/-0.813  22.1       2
adaptive  tt_cold  elsewhere  55.0    20.38      0.1296   93.0     0.0       1.200/-0.813  21.8       0
bang      ss_hot   running    60.0    none       none     91.5     0.0       1.200/-0.786  13.6       0
always    ss_hot   running    60.0    none       none     91.6     0.0       1.200/-0.786  13.2       1
adaptive  ss_hot   running    60.0    none       none     91.5     0.0       1.200/-0.786  13.4       0
bang      ff_cold  elsewhere  55.0    20.96      0.124    83.8     0.0       1.354/-0.780  23.5       0
always    ff_cold  elsewhere  55.0    20.96      0.124    83.8     0.0       1.354/-0.780  23.2       0
adaptive  ff_cold  elsewhere  55.0    20.96      0.124    83.8     0.0       1.356/-0.780  22.7       0
========  =======  =========  ======  =========  =======  =======  ========  ============  =========  =====

No run starts up. The three modes give the same run at each corner,
because the line stays dead and the soft path holds in every mode. The
output rises at about 6 to 7 mV/us for the first 10 us on an inductor
current of 50 to 90 mA, which peaks at 83.8 to 93.0 mA about 6 us in,
far below the nearly 1 A of the unguarded path. It then slows, and
stalls at 0.1296 V at tt_cold and 0.124 V at ff_cold, where the output
is steady from about 35 us. At ss_hot it reaches 0.158 V at 60 us and
still rises by about 0.03 mV/us. Over the last 10 us the mean of lx
equals the output within 0.5 mV and the inductor carries the 10 mA load
and little more, so the floor pulse alone holds the output there. This
is the gap of design review finding 22: the charge comparator starts to
work only at 0.3 to 0.45 V. The current never turns negative, lx stays
within 1.36 V above ground, and lx falls to -0.78 to -0.81 V in the
dead times. No false set point near the target appears, because the
output never gets near it.

Runs made on commit a4b9116, before the hand-over of the closed-loop
runner was mended, showed the output falling back from 36 mV after the
first segment boundary at tt_cold, to -10.7 mV. That was the runner's
fault (design review, row 40), and a 10 us run at tt_cold in one
segment and in four agreed within 2 uV (Closed-loop benches, Checks of
the benches' own figures).

What stays open
---------------

plan:startup and plan:soft_path stay on the pending list, because no
run settles. The soft path needs a charge comparator that works from
the floor level up (design review, finding 22) before start-up can be
shown, and the runs then need about 150 us each, against the 60 us run
here for their cost.
