Stage delay bench
=================

This bench measures the propagation delay of one dl_stage as it sits in
the delay line, at the six controller corners and at 0.75, 0.9 and 1.0 V
on vsense. Its figures replace the probe figures for L = 3 um in the
misty-rail architecture (section Budgets, Delay line). A second mode
simulates a chain of 20 stages once and checks it against 20 times the
single-stage delay.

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

The runner needs ``PDK_ROOT`` and sets ``PDK=ihp-sg13g2`` for ngspice
itself. Each ngspice process runs on one thread. The runner expands the
deck template bench/stage_delay.sp for each point and gives each point
its own folder under build/bench/stage_delay/, with the deck, a copy of
the kit's .spiceinit and the ngspice log. It prints a line as each run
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

The runner stops with a message and a non-zero exit when ngspice exits
with an error status, prints an error line, is killed, or leaves a log
without its closing results line. It also stops when a measurement is
missing, printed twice, garbled or not positive. It then writes no
table. You run the tests of this parsing and checking code, which need
no simulator, with

::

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

What was run and what was not
-----------------------------

The bench ran the schematic netlist of dl_stage only. It did not run
the layout-extracted netlist, so wiring capacitance is not in these
figures. It ran the nominal models of the six corners and the extra tt
row at 27 C, without mismatch and without the skewed corners sf and fs.
The supply was an ideal source at 0.75, 0.9 and 1.0 V, with no ripple.
The chain was run at 0.9 V only. The 1 um rows of the probe table were
not run.
