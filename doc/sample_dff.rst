Sample flop bench
=================

This bench checks that one sample_dff takes the value of d at the
falling clock edge, and it measures the flop's clock-to-q delay at the
six controller corners at 1.2 V. It runs the schematic netlist by
default and the netlist extracted from the layout on request. A second
mode measures the clock-to-q delay at tt_cold once more from the
waveform, without ngspice's measure command.

Set-up
------

The flop under test is sample_dff, the static master-slave flop of the
controller. Its master latch is open while clk is high and its slave
latch while clk is low, so q changes only after a falling edge.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Port
     - Use in the bench
   * - d
     - Data from a piecewise-linear source, 0.5 ns edges
   * - clk
     - 4 MHz clock from 0 V to vdd, 0.5 ns edges
   * - q
     - Output under test, loaded by the d input of a second flop
   * - vdd
     - 1.2 V from an ideal source
   * - vss
     - Ground

The deck bench/sample_dff.sp holds one flop under test and one flop as
load.

.. list-table::
   :header-rows: 1
   :widths: 15 25 60

   * - Instance
     - Nodes
     - Role
   * - vvdd
     - vdd
     - Supply at 1.2 V
   * - vclk
     - clk
     - Clock rising at 50 ns and falling at 175 ns, period 250 ns
   * - vd
     - d
     - Each bit 75 ns before its falling edge, its complement 25 ns after
   * - xdut
     - d, clk to q
     - Flop under test
   * - xload
     - q, clk to qload
     - Load of q, on the same clock

The data input carries the complement of each bit at every rising edge.
A flop that sampled on the rising edge would therefore read the
complement, and the bench would see five wrong bits. The bench reads q
5 ns before the next falling edge.

=====  ==================  ===  ==============
Edge   Falling edge (ns)   Bit  q read at (ns)
=====  ==================  ===  ==============
1      175                 1    420
2      425                 0    670
3      675                 1    920
4      925                 1    1170
5      1175                0    1420
=====  ==================  ===  ==============

A level of q above 90% of vdd (1.08 V) reads 1 and a level below 10%
(0.12 V) reads 0. A level in between is undecided. The runner fails the
run for an undecided level or a wrong bit, and it names the edge.

The clock-to-q fall delay runs from the clock crossing vdd / 2 at
falling edge 2 to q crossing vdd / 2 on its way down, where the flop
takes the 0 after the 1. The rise delay runs likewise from falling edge
3 to q rising, where the flop takes the 1 after the 0.

The six corners are those of the controller sign-off configuration, all
at vdd = 1.2 V.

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

The transient runs to 1450 ns with a step of 0.01 ns, as the deck sets
it. A step of 0.05 ns read the clock-to-q fall about 2.6% long (see
Results), so the deck uses the finer step at about five times the cost.

Running the bench
-----------------

You build the netlist first and then run the bench from the top of the
repository.

::

    tclsh tool/mistyrail.tcl netlist
    tclsh bench/sample_dff.tcl --compare

For the extracted netlist you draw the layout, extract it, and run the
bench on it.

::

    tclsh tool/mistyrail.tcl layout sample_dff
    signoff extract signoff/controller.toml sample_dff
    tclsh bench/sample_dff.tcl --netlist extracted --compare

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Option
     - Meaning
   * - ``--jobs N``
     - Runs up to N ngspice processes at once. The default is 4.
   * - ``--netlist schematic``
     - Simulates build/netlist/sample_dff.spice. This is the default.
   * - ``--netlist extracted``
     - Simulates build/extracted/sample_dff.spice, the flat netlist that
       Magic extracts with the wiring capacitance. The runner stops with
       a message that names ``signoff extract`` when the file is missing.
   * - ``--compare``
     - Also writes v(clk) and v(q) of the tt_cold run and checks the
       clock-to-q delays against them, as the section Second measurement
       of clock to q describes.

The runner needs ``PDK_ROOT`` and sets ``PDK=ihp-sg13g2`` for ngspice
itself. It gives each corner its own folder under build/bench/sample_dff/
(build/bench/sample_dff_extracted/ for the extracted netlist), with the
expanded deck, a copy of the kit's .spiceinit and the ngspice log. Each
ngspice process runs on one thread. The runner prints a line as each run
starts and ends, with the bits and both delays, then the table.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Output
     - Contents
   * - build/bench/sample_dff.csv
     - One row per corner, with the five levels of q in V, the bits and
       both delays in ns
   * - build/bench/sample_dff_table.rst
     - The bit table and the delay table of the Results section
   * - build/bench/sample_dff_compare.rst
     - The comparison table, written only with ``--compare``

The extracted netlist writes the same files with ``_extracted`` after
``sample_dff``.

The runner stops with a message and a non-zero exit when ngspice exits
with an error status, prints an error line, is killed, or leaves a log
without its closing results line. It also stops when a measurement is
missing, printed twice, garbled, or a delay is not positive, and on any
wrong or undecided bit. It then writes no table. The runner sets no
time limit on a run. A run that hangs is left for ngspice to end, and
you stop the runner yourself if you must.

You run the tests of the runner's checking code, which need no
simulator, with

::

    tclsh tests/sample_dff.test
    tclsh tests/ngspice.test

Results
-------

Every corner read the five bits right on both netlists.

========  ======  ======  ======  ======  ======
Corner    Edge 1  Edge 2  Edge 3  Edge 4  Edge 5
========  ======  ======  ======  ======  ======
expected  1       0       1       1       0
tt_cold   1       0       1       1       0
tt_hot    1       0       1       1       0
ss_cold   1       0       1       1       0
ss_hot    1       0       1       1       0
ff_cold   1       0       1       1       0
ff_hot    1       0       1       1       0
========  ======  ======  ======  ======  ======

Every 1 read at least 1.1999 V and every 0 at most 0.1 mV, on both
netlists, so no level came near the undecided band.

Clock-to-q delay, in ns.

=======  ===============  ===============  ===============  ===============
Corner   Schematic rise   Schematic fall   Extracted rise   Extracted fall
=======  ===============  ===============  ===============  ===============
tt_cold  0.2289           0.2553           0.3196           0.3721
tt_hot   0.2121           0.2374           0.3087           0.3590
ss_cold  0.2751           0.3119           0.3825           0.4541
ss_hot   0.2609           0.2959           0.3771           0.4463
ff_cold  0.1862           0.2041           0.2612           0.2986
ff_hot   0.1717           0.1895           0.2501           0.2863
=======  ===============  ===============  ===============  ===============

The wiring capacitance of the layout, 13.8 fF in all between the flop's
nets, makes the delay 40 to 51% longer than in the schematic. The fall
is slower than the rise at every corner. At 1.2 V the cold corner of
each process is slower than the hot one, so ss_cold is the slowest
corner and ff_hot the fastest. The slowest figure, 0.46 ns, is small
against the 125 ns between a falling edge and the next rising edge.

A check of the time step at tt_cold on the schematic netlist, run by
hand on a copy of the deck, gave 0.2314 ns rise and 0.2617 ns fall with
a step of 0.05 ns, 0.2289 and 0.2553 ns with the largest step limited to
0.01 ns, and 0.2286 and 0.2550 ns with 0.005 ns. The bench's step of
0.01 ns thus lies within 0.2% of the finest run, where 0.05 ns read the
fall 2.6% long.

Second measurement of clock to q
--------------------------------

With ``--compare`` the tt_cold deck also writes v(clk) and v(q) with
``wrdata`` in the same run. The runner reads that file, finds the
falling clock crossings and the next crossing of q through vdd / 2 by
linear interpolation between the written points, and fails when either
delay differs from ngspice's measurement by more than 5%. That tolerance
catches a factor of 2, a swapped edge or a wrong unit.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Arc
     - meas (ns)
     - Waveform (ns)
     - Ratio
     - Clock crossing (ns)
     - q crossing (ns)
   * - schematic
     - clk_to_q_rise
     - 0.2289
     - 0.2289
     - 1.00000
     - 675.2500
     - 675.4789
   * - schematic
     - clk_to_q_fall
     - 0.2553
     - 0.2553
     - 1.00000
     - 425.2500
     - 425.5053
   * - extracted
     - clk_to_q_rise
     - 0.3196
     - 0.3196
     - 1.00000
     - 675.2500
     - 675.5696
   * - extracted
     - clk_to_q_fall
     - 0.3721
     - 0.3721
     - 1.00000
     - 425.2500
     - 425.6221

The two measurements agree to the last printed digit. Both interpolate linearly between the same simulated
points, so the comparison checks the runner's edges, counts and units,
not the accuracy of the time step.

The run that made these figures
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Item
     - Value
   * - Layout and extraction
     - ``tclsh tool/mistyrail.tcl layout sample_dff``, then
       ``signoff extract signoff/controller.toml sample_dff``, from the
       top of the repository
   * - Schematic command
     - ``tclsh bench/sample_dff.tcl --jobs 7 --compare``, with
       ``PDK_ROOT=/opt/pdk``
   * - Extracted command
     - ``tclsh bench/sample_dff.tcl --jobs 7 --compare --netlist
       extracted``, with ``PDK_ROOT=/opt/pdk``
   * - Simulator
     - ngspice-45
   * - Date, as printed by ``date``
     - Tue Dec 22 22:08:16 UTC 2026 before the schematic run, and
       Tue Dec 22 22:09:14 UTC 2026 before the extracted run
   * - Jobs
     - 7 ngspice processes at once, one thread each
   * - Schematic, 6 runs
     - 57.0 s of wall time, one run 52.5 to 57.0 s (median 54.9 s),
       58.2 s for the whole command
   * - Extracted, 6 runs
     - 62.5 s of wall time, one run 58.5 to 62.5 s (median 60.8 s),
       63.5 s for the whole command

What was run and what was not
-----------------------------

The bench ran the schematic and the extracted netlist of sample_dff at
the six corners at 1.2 V, with the nominal models and without mismatch.
The wiring capacitance of the extracted netlist is Magic's nominal
figure at every corner. The bench did not scale it to the wcs and bcs
corners that the controller limits name for ss and ff. The supply and
the clock were ideal. The flop's input swung to 1.2 V, so the bench does
not cover a tap that swings only to vsense, which the controller puts
behind a level shifter. Setup and hold times were not measured. The step
check at 0.05, 0.01 and 0.005 ns was run once by hand on a copy of the
deck, at tt_cold on the schematic netlist only.

To see the bench fail, the runner was also run once on a scratch copy
of the schematic netlist whose latch gates had clkp and clkn exchanged,
so that the flop sampled on the rising edge. Both runs that started,
tt_cold and tt_hot, read 0 1 0 0 1 and failed with each edge named, the
runner started no further run, wrote no table and exited with status 1.
