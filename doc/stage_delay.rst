Stage delay bench
=================

This bench measures the propagation delay of one dl_stage as it sits in
the delay line, at the six controller corners and at 0.75, 0.9 and 1.0 V
on vsense. Its figures replace the probe figures for L = 3 um in the
misty-rail architecture (section Budgets, Delay line). A second mode
simulates a chain of 20 stages once and checks it against 20 times the
single-stage delay. The bench runs the schematic netlist by default and
the netlist extracted from the layout on request.

Set-up
------

The stage under test is the schematic netlist of dl_stage that
``tclsh tool/mistyrail.tcl netlist`` writes, two inverters of
sg13_lv_pmos W 0.6 um and sg13_lv_nmos W 0.3 um, both at L 3 um. The
bench chains it between two more stages, so that it sees the input edge
and the load that it has in the 21-stage line.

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
     - drive to in
     - Turns the ideal edge into the edge of a real stage
   * - xdut1
     - in to out
     - Stage under test (xdut1 to xdut20 in the chain mode)
   * - xload
     - out to tail
     - Loads the last stage under test like the next stage of the line

Every stage is powered from vsense and grounded at node 0. The pulse
stays high for 60 ns per stage of the chain, which is about three times
the slowest stage delay found, so each output settles before the input
turns. The transient runs with steps of 0.1 ns or less. A single check
at tt and 27 C with 0.75 V and steps of 0.01 ns moved the delays by
about 2 ps.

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
tt_cold  12.97   9.28   7.87
tt_hot   17.88   13.99  12.28
ss_cold  15.51   10.47  8.65
ss_hot   20.73   15.61  13.46
ff_cold  10.99   8.28   7.19
ff_hot   15.69   12.68  11.32
=======  ======  =====  =====

Rise and fall delay of one stage, in ns.

=======  ===========  ===========  ==========  ==========  ==========  ==========
Corner   0.75 V rise  0.75 V fall  0.9 V rise  0.9 V fall  1.0 V rise  1.0 V fall
=======  ===========  ===========  ==========  ==========  ==========  ==========
tt_cold  12.99        12.95        9.29        9.27        7.87        7.86
tt_hot   17.91        17.86        14.01       13.97       12.30       12.27
ss_cold  15.53        15.49        10.48       10.46       8.66        8.64
ss_hot   20.76        20.70        15.63       15.59       13.48       13.44
ff_cold  11.01        10.98        8.29        8.27        7.20        7.18
ff_hot   15.71        15.66        12.70       12.67       11.34       11.31
=======  ===========  ===========  ==========  ==========  ==========  ==========

Rise and fall differ by less than 0.5%, because each edge passes one
rising and one falling inverter output. Temperature moves the delay
about as much as process at 0.75 V and more at 1.0 V. At every supply
ff_hot is slower than ss_cold, so ss_hot is the slowest corner of the
line and ff_cold the fastest.

Extracted netlist
-----------------

With ``--netlist extracted`` the bench runs the netlist that Magic
extracts from the dl_stage layout. It holds the drawn source and drain
areas and 3.2 fF of wiring capacitance in all between the stage's nets,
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
tt_cold  12.97               13.42               9.28               9.56               7.87               8.09
tt_hot   17.88               18.43               13.99              14.38              12.28              12.62
ss_cold  15.51               16.14               10.47              10.84              8.65               8.94
ss_hot   20.73               21.47               15.61              16.11              13.46              13.87
ff_cold  10.99               11.31               8.28               8.50               7.19               7.37
ff_hot   15.69               16.10               12.68              13.00              11.32              11.59
=======  ==================  ==================  =================  =================  =================  =================

Rise and fall delay of one extracted stage, in ns.

=======  ===========  ===========  ==========  ==========  ==========  ==========
Corner   0.75 V rise  0.75 V fall  0.9 V rise  0.9 V fall  1.0 V rise  1.0 V fall
=======  ===========  ===========  ==========  ==========  ==========  ==========
tt_cold  13.43        13.40        9.57        9.55        8.10        8.08
tt_hot   18.46        18.41        14.40       14.36       12.63       12.60
ss_cold  16.16        16.12        10.85       10.82       8.95        8.92
ss_hot   21.50        21.44        16.13       16.09       13.89       13.86
ff_cold  11.33        11.30        8.51        8.49        7.38        7.37
ff_hot   16.12        16.07        13.01       12.98       11.61       11.58
=======  ===========  ===========  ==========  ==========  ==========  ==========

The extracted stage is 2.4 to 4.0% slower than the schematic one, least
at ff_hot and 1.0 V and most at ss_cold and 0.75 V. The order of the
corners is unchanged.

With ``--compare`` the extracted chain of 20 stages agrees with 20
extracted single stages as closely as the schematic chain does.

=======  ===============  ==========  =====
Corner   20 x stage (ns)  Chain (ns)  Ratio
=======  ===============  ==========  =====
tt_cold  191.2            191.3       1.001
tt_hot   287.7            287.8       1.000
=======  ===============  ==========  =====

Against the probe figures the extracted stage lies 2.4 to 3.6% above
them, where the schematic stage lay within 0.4%.

=======  ============  ============  =====  ===========  ===========  =====
Corner   Probe 0.75 V  Bench 0.75 V  Ratio  Probe 1.0 V  Bench 1.0 V  Ratio
=======  ============  ============  =====  ===========  ===========  =====
tt_27c   302           312.3         1.034  192          197.3        1.028
tt_cold  259           268.3         1.036  158          161.9        1.024
ss_hot   415           429.4         1.035  270          277.5        1.028
=======  ============  ============  =====  ===========  ===========  =====

For the reach limits the extracted stage gives 20 x 21.47 = 429.4 ns at
ss_hot and 0.75 V, 14% below the 500 ns limit, and 20 x 7.37 = 147.4 ns
at ff_cold and 1.0 V, 18% above the 125 ns limit.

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
tt_cold  185.5            185.7       1.001
tt_hot   279.7            279.9       1.000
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
tt_27c   302           302.3         1.001  192          191.8        0.999
tt_cold  259           259.4         1.002  158          157.3        0.996
ss_hot   415           414.7         0.999  270          269.2        0.997
=======  ============  ============  =====  ===========  ===========  =====

Every bench figure lies within 0.4% of the probe figure.

The reach limits of the same section ask for a 20-stage delay below
500 ns at 0.75 V and above 125 ns at 1.0 V at every corner. The bench
gives 414.7 ns at ss_hot and 0.75 V, 17% below the limit, as the budget
says. It gives 143.8 ns at ff_cold and 1.0 V, 15% above the limit, where
the budget estimated 7 to 10%. These figures leave out the delay of the
sample flop and the level shift, which the set point includes.

The run that made these figures
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Item
     - Value
   * - Command
     - ``tclsh bench/stage_delay.tcl --compare``, from the top of the
       repository with ``PDK_ROOT=/opt/pdk``
   * - Simulator
     - ngspice-45
   * - Date, as printed by ``date``
     - Tue Dec 22 21:42:11 UTC 2026
   * - Jobs
     - 4 ngspice processes at once, one thread each
   * - 18-point table
     - 4.6 s of wall time
   * - One single-stage run
     - 0.6 to 1.1 s of wall time, median 1.0 s
   * - Comparison, 5 runs
     - 29.0 s of wall time, of which the 20-stage chains took 26.1 s
       (tt_cold) and 28.9 s (tt_hot)
   * - Whole command
     - 33.6 s of wall time

An earlier run of the same command gave the same delays to the last
printed digit.

After the runner moved its shared parts to the common ngspice runner and
lost its time limit, the same command gave the same schematic figures to
the last printed digit. The extracted figures come from the runs below.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Item
     - Value
   * - Extraction
     - ``signoff extract signoff/controller.toml dl_stage``, from the top
       of the repository, on the layout that ``tclsh tool/mistyrail.tcl
       layout`` had drawn
   * - Schematic command
     - ``tclsh bench/stage_delay.tcl --compare``, with
       ``PDK_ROOT=/opt/pdk``
   * - Date, as printed by ``date``
     - Tue Dec 22 21:53:15 UTC 2026
   * - Schematic, 18-point table
     - 3.1 s of wall time, one run 0.5 to 0.9 s (median 0.6 s)
   * - Schematic, comparison with 5 runs
     - 23.4 s of wall time, 26.5 s for the whole command
   * - Extracted command
     - ``tclsh bench/stage_delay.tcl --netlist extracted --compare``,
       with ``PDK_ROOT=/opt/pdk``
   * - Date, as printed by ``date``
     - Tue Dec 22 21:57:37 UTC 2026
   * - Simulator
     - ngspice-45, 4 processes at once, one thread each
   * - Extracted, 18-point table
     - 3.5 s of wall time, one run 0.6 to 1.0 s (median 0.7 s)
   * - Extracted, comparison with 5 runs
     - 28.2 s of wall time, 31.8 s for the whole command

What was run and what was not
-----------------------------

The bench ran the schematic netlist of dl_stage and the netlist
extracted from its layout. The extracted wiring capacitance is Magic's
nominal figure at every corner. The bench did not scale it to the wcs
and bcs corners that the controller limits name for ss and ff. It ran
the nominal models of the six corners and the extra tt row at 27 C,
without mismatch and without the skewed corners sf and fs.
The supply was an ideal source at 0.75, 0.9 and 1.0 V, with no ripple.
The chain was run at 0.9 V only. The 1 um rows of the probe table were
not run.
