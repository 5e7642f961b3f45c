False set point study
=====================

The delay-line loop has a false set point wherever the decision-tap
delay t20 equals 1.5 reference periods, because the sample flop cannot
tell the current edge from the one launched a period earlier (Design
review, findings 6 and 12). This study shows the mechanism with the
cells as they were built before the line clear was added, which empties
the line through one NMOS per stage after each sampling edge. It is an
open-loop run and judges no row.

Set-up
------

The deck bench/false_lock.sp chains 21 dl_stage cells at vsense = 0.75 V
and launches each rising edge of a 4 MHz reference into the first. A
sample_dff, clocked by the same reference at 1.2 V, samples tap 20 at
each falling edge, 125 ns after the launch. The flop's input comes
straight from the 0.75 V tap, without the controller's level shifter.
Models are the typical section of cornerMOSlv.lib at 27 C, and the
netlists are the schematics from ``tclsh tool/mistyrail.tcl netlist``.

You run it by hand from a folder that holds the deck, both expanded
netlists and the kit's .spiceinit::

    PDK=ihp-sg13g2 ngspice -b false_lock.sp

Result
------

The run of 2026-12-22 with ngspice-45 took 25 s of one core. It used
the earlier dl_stage at L 3 um without the clear device, and its figures
stay as that run gave them.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - first edge at tap 20
     - 300.9 ns after launch
   * - second edge at tap 20
     - 550.9 ns, one period later
   * - tap 20 at the falling edges at 625, 875 and 1125 ns
     - 0.75 V each time (high)
   * - q 115 ns after each of those edges
     - 1.2 V each time (edge passed)

The first arrival agrees with the 302.3 ns that the stage delay bench
gave for 20 stages at this supply and temperature, and with the
architecture's probe figure of 302 ns (Budgets, Delay line).
A rerun of the same deck on Tue Dec 22 2026 with the current stage
(L 3.02 um, clear held at ground in every stage) gave the first edge at
305.9 ns and the second at 555.9 ns, with tap 20 high and q at 1.2 V
after each of the three falling edges, as before.

At each sampling edge the edge launched 125 ns earlier is still 176 ns
away from tap 20, yet the tap is high with the edge launched one period
before. The flop therefore reports that the edge has passed, which
commands a discharge, although the output lies far below the 4 MHz set
point (t20 = 125 ns). A loop in this state falls until t20 = 1.5 T and
stays there. This is the case that the line clear must prevent in every
reference period, and it stands on the pending list under plan:startup
and plan:line_clear.
