Stage delay bench
=================

This bench measures the propagation delay of one dl_stage as it sits in
the delay line, at the six controller corners and at 0.75, 0.9 and 1.0 V
on vsense. Its figures replace the probe figures of the misty-rail
architecture (section Budgets, Delay line), which were made at L 3 um
before the stage had its clear device. A second mode
simulates a chain of 20 stages once and checks it against 20 times the
single-stage delay. The bench runs the schematic netlist by default and
the netlist extracted from the layout on request.

Set-up
------

The stage under test is the schematic netlist of dl_stage that
``tclsh tool/mistyrail.tcl netlist`` writes. It has two inverters of
sg13_lv_pmos W 0.6 um and sg13_lv_nmos W 0.3 um, both at L 3.01 um, the
length that ``tclsh tool/mistyrail.tcl size`` picks to balance the two
reach margins. A clear NMOS of sg13_lv_nmos W 0.15 um and L 0.13 um runs
from out to vss. Every stage of the bench holds its clear input at
ground, so the clear device stays off and only loads the output, as in
the line while an edge runs. The bench chains the stage between two more
stages, so that it sees the input edge and the load that it has in the
21-stage line.

.. list-table::
   :header-rows: 1
   :widths: 15 25 60

   * - Instance
     - Nodes
     - Role
   * - vdrive
     - drive
     - Pulse from 0 V to vsense with 1 ns edges, starting at 5 ns
   * - xshape
     - drive in 0 vsense 0
     - Turns the ideal edge into the edge of a real stage
   * - xdut1
     - in out 0 vsense 0
     - Stage under test (xdut1 to xdut20 in the chain mode)
   * - xload
     - out tail 0 vsense 0
     - Loads the last stage under test like the next stage of the line

The nodes of each stage follow its ports in, out, clear, vsense and vss,
so every stage has clear on node 0. Every stage is powered from vsense
and grounded at node 0. The pulse
stays high for 60 ns per stage of the chain, which is about three times
the slowest stage delay found, so each output settles before the input
turns. The transient runs with steps of 0.1 ns or less. A single check
on the stage without the clear device, at tt and 27 C with 0.75 V and
steps of 0.01 ns, moved the delays by about 2 ps. For the fit sweep of
the Delay model report, which uses this deck, the runner stretches the
pulse and the time step by ((0.75 - 0.3) / (V - 0.3))^2 below 0.75 V.
The factor is 1 at 0.75 V and above, so it leaves the points of this
bench unchanged.

The rise delay runs from the first rising crossing of node in through
half of vsense to the first rising crossing of node out, and the fall
delay likewise on the falling edge. The table gives both and their mean.

The six corners are those of the controller sign-off configuration.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model section
     - Temperature
   * - tt_cold, tt_hot
     - mos_tt of cornerMOSlv.lib
     - -40 C, 125 C
   * - ss_cold, ss_hot
     - mos_ss
     - -40 C, 125 C
   * - ff_cold, ff_hot
     - mos_ff
     - -40 C, 125 C

Running the bench
-----------------

You build the netlist first and then run the bench from the top of the
repository.

::

    tclsh tool/mistyrail.tcl netlist
    tclsh bench/stage_delay.tcl --compare

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Option
     - Meaning
   * - ``--jobs N``
     - Runs up to N ngspice processes at once. The default is 4.
   * - ``--compare``
     - Also runs the 20-stage chain at tt_cold and tt_hot and the extra
       tt row at 27 C, checks the chain and prints the probe comparison.
   * - ``--netlist schematic``
     - Simulates build/netlist/dl_stage.spice. This is the default.
   * - ``--netlist extracted``
     - Simulates build/extracted/dl_stage.spice, the flat netlist that
       ``signoff extract signoff/controller.toml dl_stage`` writes from
       the layout, with the wiring capacitance. The runner stops with a
       message that names that command when the file is missing.

The runner needs ``PDK_ROOT`` and sets ``PDK=ihp-sg13g2`` for ngspice
itself. Each ngspice process runs on one thread. The runner expands the
deck template bench/stage_delay.sp for each point and gives each point
its own folder under build/bench/stage_delay/, with the deck, a copy of
the kit's .spiceinit and the ngspice log. The extracted netlist runs in
build/bench/stage_delay_extracted/ instead. It prints a line as each run
starts and ends, then the tables.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Output
     - Contents
   * - build/bench/stage_delay.csv
     - One row per corner and supply, with rise, fall and mean delay in ns
   * - build/bench/stage_delay_table.rst
     - The two tables of the Results section below
   * - build/bench/stage_delay_compare.rst
     - The two comparison tables, written only with ``--compare``

The extracted netlist writes the same files with ``_extracted`` after
``stage_delay``.

The runner stops with a message and a non-zero exit when ngspice exits
with an error status, prints an error line, is killed, or leaves a log
without its closing results line. It also stops when a measurement is
missing, printed twice, garbled or not positive. It then writes no
table. The runner sets no time limit on a run. A run that hangs is left
for ngspice to end, and you stop the runner yourself if you must.

The parsing, the run folders and the pool of runs are shared with the
sample flop bench. You run their tests and those of this bench's own
code, which need no simulator, with

::

    tclsh tests/ngspice.test
    tclsh tests/stage_delay.test

Results
-------

Mean of the rise and fall delay of one stage, in ns.

=======  ======  =====  =====
Corner   0.75 V  0.9 V  1.0 V
=======  ======  =====  =====
tt_cold  13.09   9.36   7.94
tt_hot   18.05   14.11  12.39
ss_cold  15.66   10.57  8.73
ss_hot   20.93   15.75  13.58
ff_cold  11.09   8.36   7.25
ff_hot   15.82   12.79  11.42
=======  ======  =====  =====

Rise and fall delay of one stage, in ns.

=======  ===========  ===========  ==========  ==========  ==========  ==========
Corner   0.75 V rise  0.75 V fall  0.9 V rise  0.9 V fall  1.0 V rise  1.0 V fall
=======  ===========  ===========  ==========  ==========  ==========  ==========
tt_cold  13.12        13.06        9.38        9.34        7.95        7.92
tt_hot   18.09        18.01        14.14       14.08       12.41       12.37
ss_cold  15.70        15.62        10.59       10.54       8.75        8.71
ss_hot   20.98        20.88        15.79       15.72       13.61       13.56
ff_cold  11.12        11.07        8.37        8.34        7.27        7.24
ff_hot   15.86        15.79        12.82       12.77       11.44       11.40
=======  ===========  ===========  ==========  ==========  ==========  ==========

The rise delay is 0.35 to 0.53% longer than the fall delay at every
point. The two stay this close because each edge passes one rising and
one falling inverter output. Temperature moves the delay about as much
as process at 0.75 V and more at 1.0 V. At every supply ff_hot is slower
than ss_cold, so ss_hot is the slowest corner of the line and ff_cold
the fastest.

Extracted netlist
-----------------

With ``--netlist extracted`` the bench runs the netlist that Magic
extracts from the dl_stage layout. It holds the drawn source and drain
areas and 4.5 fF of wiring capacitance in all between the stage's nets,
which the schematic lacks. The stage is placed and loaded as before, and
each instance carries its own wiring. You extract the drawn layout and
run the bench on it with

::

    signoff extract signoff/controller.toml dl_stage
    tclsh bench/stage_delay.tcl --netlist extracted --compare

Mean of the rise and fall delay of one extracted stage, in ns, with the
schematic figures of the Results section beside them.

=======  ================  ================  ===============  ===============  ===============  ===============
Corner   0.75 V schematic  0.75 V extracted  0.9 V schematic  0.9 V extracted  1.0 V schematic  1.0 V extracted
=======  ================  ================  ===============  ===============  ===============  ===============
tt_cold  13.09             13.61             9.36             9.69             7.94             8.20
tt_hot   18.05             18.69             14.11            14.57            12.39            12.78
ss_cold  15.66             16.39             10.57            10.99            8.73             9.06
ss_hot   20.93             21.78             15.75            16.34            13.58            14.06
ff_cold  11.09             11.47             8.36             8.62             7.25             7.47
ff_hot   15.82             16.31             12.79            13.16            11.42            11.74
=======  ================  ================  ===============  ===============  ===============  ===============

Rise and fall delay of one extracted stage, in ns.

=======  ===========  ===========  ==========  ==========  ==========  ==========
Corner   0.75 V rise  0.75 V fall  0.9 V rise  0.9 V fall  1.0 V rise  1.0 V fall
=======  ===========  ===========  ==========  ==========  ==========  ==========
tt_cold  13.65        13.57        9.72        9.67        8.22        8.18
tt_hot   18.73        18.64        14.60       14.54       12.81       12.76
ss_cold  16.44        16.33        11.02       10.96       9.08        9.04
ss_hot   21.84        21.73        16.37       16.30       14.09       14.03
ff_cold  11.50        11.44        8.64        8.60        7.48        7.45
ff_hot   16.35        16.26        13.19       13.13       11.76       11.71
=======  ===========  ===========  ==========  ==========  ==========  ==========

The extracted stage is 2.8 to 4.6% slower than the schematic one, least
at ff_hot and 1.0 V and most at ss_cold and 0.75 V. ss_hot stays the
slowest corner and ff_cold the fastest. At 0.75 V the extracted ss_cold
stage (16.39 ns) is slightly slower than ff_hot (16.31 ns), which
reverses the order of these two corners in the schematic table.

With ``--compare`` the extracted chain of 20 stages agrees with 20
extracted single stages as closely as the schematic chain does.

=======  ===============  ==========  =====
Corner   20 x stage (ns)  Chain (ns)  Ratio
=======  ===============  ==========  =====
tt_cold  193.9            194.0       1.001
tt_hot   291.5            291.6       1.000
=======  ===============  ==========  =====

Against the probe figures the extracted stage lies 3.8 to 5.1% above
them, where the schematic stage lies 0.4 to 1.1% above.

=======  ============  ============  =====  ===========  ===========  =====
Corner   Probe 0.75 V  Bench 0.75 V  Ratio  Probe 1.0 V  Bench 1.0 V  Ratio
=======  ============  ============  =====  ===========  ===========  =====
tt_27c   302           316.8         1.049  192          199.9        1.041
tt_cold  259           272.2         1.051  158          164.0        1.038
ss_hot   415           435.6         1.050  270          281.3        1.042
=======  ============  ============  =====  ===========  ===========  =====

For the reach limits the extracted stage gives 20 x 21.78 = 435.6 ns at
ss_hot and 0.75 V, 12.9% below the 500 ns limit, and 20 x 7.47 =
149.4 ns at ff_cold and 1.0 V, 19.5% above the 125 ns limit.

Chain of 20 stages
------------------

With ``--compare`` the bench runs the same deck with 20 stages under
test between the shaping stage and the load stage, at tt_cold and tt_hot
and 0.9 V. The runner compares the chain's mean delay with 20 times the
single-stage mean delay of the table and fails when the ratio is more
than 10% away from 1. That tolerance catches a chain or a stage that is
off by a factor of 2 and leaves room for small differences in edge shape.

=======  ===============  ==========  =====
Corner   20 x stage (ns)  Chain (ns)  Ratio
=======  ===============  ==========  =====
tt_cold  187.2            187.3       1.001
tt_hot   282.2            282.4       1.000
=======  ===============  ==========  =====

The chain agrees with 20 single stages within 0.1%, so the single-stage
table can stand for the line.

Comparison with the probe figures
---------------------------------

The architecture's probe run gave delays of 20 stages at L = 3 um (the
misty-rail architecture, section Budgets, Delay line). The table below
prints 20 times this bench's single-stage mean beside them. The tt row
at 27 C is not one of the six corners. The runner adds it only for this
comparison.

=======  ============  ============  =====  ===========  ===========  =====
Corner   Probe 0.75 V  Bench 0.75 V  Ratio  Probe 1.0 V  Bench 1.0 V  Ratio
=======  ============  ============  =====  ===========  ===========  =====
tt_27c   302           305.1         1.010  192          193.5        1.008
tt_cold  259           261.8         1.011  158          158.7        1.004
ss_hot   415           418.6         1.009  270          271.7        1.006
=======  ============  ============  =====  ===========  ===========  =====

Every bench figure lies 0.4 to 1.1% above the probe figure, because the
probe run used a stage at L 3 um without the clear device and both
changes since then slow the stage. The longer L of 3.01 um makes the 18
mean delays of the Results section 0.62 to 0.65% longer than those of
the fit sweep of the stage with the clear device at L 3 um. The clear
device itself lengthens the rise delay by 0.23% (ff_hot, 1.0 V) to
0.50% (ss_cold, 0.75 V) and the fall delay by 0.12 to 0.25%, 0.27% on
average over the 18 points, as the fit sweep at L 3 um shows against
the rise and fall table of the earlier run without the clear device,
whose rounding to 0.01 ns leaves each figure good to 0.07 points or
better. Together the two add 0.8 to 1.0%, which is how far each ratio
has moved since the earlier run, where every bench figure lay within
0.4% of the probe figure.

The reach limits of the same section ask for a 20-stage delay below
500 ns at 0.75 V and above 125 ns at 1.0 V at every corner. The bench
gives 418.6 ns at ss_hot and 0.75 V, 16% below the limit, where the
budget says 17%. It gives 145.0 ns at ff_cold and 1.0 V, 16% above the
limit, where the budget estimated 7 to 10%. These figures leave out the
delay of the level shift and the flop's set-up, which the set point
includes (Delay model, Decision overhead).

The runs that made these figures
--------------------------------

The bench ran twice, on the schematic netlist and on the extracted one,
with the netlist and the extracted netlist of dl_stage at L 3.01 um
that ``make JOBS=8 all`` had built. That command, started on Wed Dec 23
00:44:54 UTC 2026, sized the stage, wrote the netlists and layouts and
ran ``signoff extract`` on them.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Item
     - Value
   * - Schematic command
     - ``tclsh bench/stage_delay.tcl --jobs 4 --compare``, from the top
       of the repository with ``PDK_ROOT=/opt/pdk``, started Wed Dec 23
       00:59:52 UTC 2026
   * - Extracted command
     - ``tclsh bench/stage_delay.tcl --jobs 4 --compare --netlist
       extracted``, likewise, started Wed Dec 23 01:01:02 UTC 2026
   * - Simulator
     - ngspice-45
   * - Jobs
     - 4 ngspice processes at once, one thread each
   * - Schematic, 18-point table
     - 7.0 s of wall time, one run 1.0 to 1.7 s (median 1.5 s)
   * - Schematic, comparison with 5 runs
     - 61.9 s of wall time, of which the 20-stage chains took 58.3 s
       (tt_cold) and 61.9 s (tt_hot)
   * - Schematic, whole command
     - 69.0 s of wall time
   * - Extracted, 18-point table
     - 7.8 s of wall time, one run 1.3 to 1.8 s (median 1.7 s)
   * - Extracted, comparison with 5 runs
     - 56.4 s of wall time, of which the 20-stage chains took 54.2 s
       (tt_cold) and 56.4 s (tt_hot)
   * - Extracted, whole command
     - 64.3 s of wall time

The runner prints no wall time for a whole command, so the shell's
clock timed it. Other simulations ran on the same machine at the same
time, so these wall times may be longer than on an idle machine.

The figures of the stage with the clear device at L 3 um come from
``tclsh tool/mistyrail.tcl fit --sizing FILE --build DIR --jobs 3``,
with a sizing file that sets dl_l to 3 um, started on Tue Dec 22
23:32:41 UTC 2026. It swept the schematic stage with the deck of this
bench at the six corners from 0.45 to 1.2 V, 96 runs in 43.1 s of wall
time, and this report uses its rows at 0.75, 0.9 and 1.0 V.

The figures of the stage without the clear device at L 3 um came from
the earlier run of ``tclsh bench/stage_delay.tcl --compare`` on Tue Dec
22 21:42:11 UTC 2026.

What was run and what was not
-----------------------------

The bench ran the schematic netlist of dl_stage and the netlist
extracted from its layout, both with clear held at ground. It does not
show the clear device pulling the line down, nor the charge that a
clear pulse couples into the stage. The extracted wiring capacitance is
Magic's nominal figure at every corner. The bench did not scale it to
the wcs and bcs corners that the controller limits name for ss and ff.
It ran the nominal models of the six corners and the extra tt row at
27 C, without mismatch and without the skewed corners sf and fs. The
supply was an ideal source at 0.75, 0.9 and 1.0 V, with no ripple. The
chain was run at 0.9 V only. The effect of the clear device was measured
at L 3 um only, not at 3.01 um. The sweep from 0.45 to 1.2 V belongs to
the Delay model report, and this bench ran no point below 0.75 V. The
1 um rows of the probe table were not run.
