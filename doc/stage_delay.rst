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
sg13_lv_pmos W 0.6 um and sg13_lv_nmos W 0.3 um, both at L 3.02 um, the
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
tt_cold  13.17   9.42   7.99
tt_hot   18.16   14.20  12.47
ss_cold  15.76   10.63  8.79
ss_hot   21.06   15.85  13.67
ff_cold  11.16   8.41   7.30
ff_hot   15.92   12.88  11.49
=======  ======  =====  =====

Rise and fall delay of one stage, in ns.

=======  ===========  ===========  ==========  ==========  ==========  ==========
Corner   0.75 V rise  0.75 V fall  0.9 V rise  0.9 V fall  1.0 V rise  1.0 V fall
=======  ===========  ===========  ==========  ==========  ==========  ==========
tt_cold  13.21        13.14        9.44        9.40        8.00        7.97
tt_hot   18.20        18.12        14.23       14.18       12.49       12.45
ss_cold  15.80        15.72        10.66       10.61       8.80        8.77
ss_hot   21.11        21.01        15.89       15.82       13.70       13.64
ff_cold  11.19        11.14        8.43        8.39        7.31        7.29
ff_hot   15.96        15.89        12.90       12.85       11.51       11.47
=======  ===========  ===========  ==========  ==========  ==========  ==========

The rise delay is 0.35 to 0.52% longer than the fall delay at every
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

=======  ==================  ==================  =================  =================  =================  =================
Corner   0.75 V schematic    0.75 V extracted    0.9 V schematic    0.9 V extracted    1.0 V schematic    1.0 V extracted
=======  ==================  ==================  =================  =================  =================  =================
tt_cold  13.17               13.70               9.42               9.75               7.99               8.25
tt_hot   18.16               18.81               14.20              14.67              12.47              12.86
ss_cold  15.76               16.49               10.63              11.06              8.79               9.12
ss_hot   21.06               21.92               15.85              16.44              13.67              14.15
ff_cold  11.16               11.54               8.41               8.67               7.30               7.52
ff_hot   15.92               16.41               12.88              13.25              11.49              11.81
=======  ==================  ==================  =================  =================  =================  =================

Rise and fall delay of one extracted stage, in ns.

=======  ===========  ===========  ==========  ==========  ==========  ==========
Corner   0.75 V rise  0.75 V fall  0.9 V rise  0.9 V fall  1.0 V rise  1.0 V fall
=======  ===========  ===========  ==========  ==========  ==========  ==========
tt_cold  13.74        13.65        9.78        9.73        8.27        8.23
tt_hot   18.85        18.76        14.70       14.64       12.89       12.84
ss_cold  16.54        16.43        11.09       11.03       9.14        9.09
ss_hot   21.97        21.86        16.48       16.40       14.18       14.12
ff_cold  11.57        11.51        8.69        8.65        7.53        7.50
ff_hot   16.45        16.37        13.27       13.22       11.83       11.79
=======  ===========  ===========  ==========  ==========  ==========  ==========

The extracted stage is 2.8 to 4.6% slower than the schematic one, least
at ff_hot and 1.0 V and most at ss_cold and 0.75 V. ss_hot stays the
slowest corner and ff_cold the fastest. At 0.75 V the extracted ss_cold
stage (16.49 ns) is slightly slower than ff_hot (16.41 ns), which
reverses the order of these two corners in the schematic table.

With ``--compare`` the extracted chain of 20 stages agrees with 20
extracted single stages as closely as the schematic chain does.

=======  ===============  ==========  =====
Corner   20 x stage (ns)  Chain (ns)  Ratio
=======  ===============  ==========  =====
tt_cold  195.1            195.2       1.001
tt_hot   293.3            293.5       1.001
=======  ===============  ==========  =====

Against the probe figures the extracted stage lies 4.5 to 5.8% above
them, where the schematic stage lies 1.1 to 1.7% above.

=======  ============  ============  =====  ===========  ===========  =====
Corner   Probe 0.75 V  Bench 0.75 V  Ratio  Probe 1.0 V  Bench 1.0 V  Ratio
=======  ============  ============  =====  ===========  ===========  =====
tt_27c   302           318.8         1.056  192          201.2        1.048
tt_cold  259           273.9         1.058  158          165.1        1.045
ss_hot   415           438.4         1.056  270          283.1        1.048
=======  ============  ============  =====  ===========  ===========  =====

For the reach limits the extracted stage gives 20 x 21.92 = 438.4 ns at
ss_hot and 0.75 V, 12% below the 500 ns limit, and 20 x 7.52 = 150.4 ns
at ff_cold and 1.0 V, 20% above the 125 ns limit.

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
tt_cold  188.4            188.5       1.001
tt_hot   284.0            284.2       1.000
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
tt_27c   302           307.0         1.017  192          194.8        1.014
tt_cold  259           263.5         1.017  158          159.7        1.011
ss_hot   415           421.2         1.015  270          273.4        1.013
=======  ============  ============  =====  ===========  ===========  =====

Every bench figure lies 1.1 to 1.7% above the probe figure, because the
probe run used a stage at L 3 um without the clear device and both
changes since then slow the stage. The longer L of 3.02 um makes the 18
mean delays of the Results section 1.24 to 1.30% longer than those of
the fit sweep of the stage with the clear device at L 3 um. The clear
device itself lengthens the rise delay by 0.23% (ff_hot, 1.0 V) to
0.50% (ss_cold, 0.75 V) and the fall delay by 0.12 to 0.25%, 0.27% on
average over the 18 points, as the fit sweep at L 3 um shows against
the rise and fall table of the earlier run without the clear device,
whose rounding to 0.01 ns leaves each figure good to 0.07 points or
better. Together the two add 1.5 to 1.6%, which is how far each ratio
has moved since the earlier run, where every bench figure lay within
0.4% of the probe figure.

The reach limits of the same section ask for a 20-stage delay below
500 ns at 0.75 V and above 125 ns at 1.0 V at every corner. The bench
gives 421.2 ns at ss_hot and 0.75 V, 16% below the limit, where the
budget says 17%. It gives 146.0 ns at ff_cold and 1.0 V, 17% above the
limit, where the budget estimated 7 to 10%. These figures leave out the
delay of the sample flop and the level shift, which the set point
includes.

The runs that made these figures
--------------------------------

``make test`` ran the bench twice, on the schematic netlist and on the
extracted one, after ``tclsh tool/mistyrail.tcl all --jobs 8`` had sized
the stage and built its netlist and layout and ``signoff extract
signoff/controller.toml dl_stage sample_dff`` had extracted the layout.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Item
     - Value
   * - Schematic command
     - ``tclsh bench/stage_delay.tcl --jobs 8 --compare``, from the top
       of the repository with ``PDK_ROOT=/opt/pdk``
   * - Extracted command
     - ``tclsh bench/stage_delay.tcl --jobs 8 --compare --netlist
       extracted``, likewise
   * - Date, as printed by ``date`` at the start of ``make test``
     - Tue Dec 22 23:30:29 UTC 2026
   * - Simulator
     - ngspice-45
   * - Jobs
     - 8 ngspice processes at once, one thread each
   * - Schematic, 18-point table
     - 4.9 s of wall time, one run 1.2 to 2.4 s (median 1.9 s)
   * - Schematic, comparison with 5 runs
     - 46.0 s of wall time, of which the 20-stage chains took 43.1 s
       (tt_cold) and 46.0 s (tt_hot)
   * - Extracted, 18-point table
     - 3.3 s of wall time, one run 1.0 to 1.5 s (median 1.3 s)
   * - Extracted, comparison with 5 runs
     - 53.1 s of wall time, of which the 20-stage chains took 50.4 s
       (tt_cold) and 53.1 s (tt_hot)
   * - All four bench commands of ``make test``
     - 299 s of wall time, the two runs of the sample flop bench included

The runner prints no wall time for a whole command. The fit sweep below
ran on the same machine while ``make test`` ran, so these wall times may
be longer than on an idle machine.

The figures of the stage with the clear device at L 3 um come from
``tclsh tool/mistyrail.tcl fit --sizing FILE --build DIR --jobs 3``,
with a sizing file that sets dl_l to 3 um, started on Tue Dec 22
23:32:41 UTC 2026. It swept the stage with the deck of this bench at the
six corners from 0.45 to 1.2 V, 96 runs in 43.1 s of wall time, and this
report uses its rows at 0.75, 0.9 and 1.0 V.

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
at L 3 um only, not at 3.02 um. The sweep from 0.45 to 1.2 V belongs to
the Delay model report, and this bench ran no point below 0.75 V. The
1 um rows of the probe table were not run.
