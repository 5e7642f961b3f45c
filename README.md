# misty-rail

misty-rail is a sizing tool for an adaptive-supply domain on IHP SG13G2 1.2 V CMOS. You give it a target rail, and it returns sized SPICE netlists, ngspice benches and Magic layouts for two blocks. The first is a delay-line regulation controller for a buck converter, after the adaptive pulse-train converter paper (Integrated Adaptive DC/DC Conversion with Adaptive Pulse-Train Technique for Low-Ripple Fast-Response Regulation, sections 2 and 3). The second is the 6T bitcell that the regulated rail feeds.

The tool is written in Tcl and runs under tclsh. It uses only the kit's low-voltage devices sg13_lv_nmos and sg13_lv_pmos.

## What you need

| tool | version | used for |
|---|---|---|
| ngspice | 45 | every bench, with the kit's models and its .spiceinit |
| Magic | 8.3 | layout generators, extraction |
| KLayout | 0.30, with the SG13G2 DRC and LVS decks | the kit's rule decks under sign-off |
| tclsh | 8.6, with tcllib | the tool, benches and tests |
| signoff | as installed | the project's sign-off command |
| IHP SG13G2 open kit | 0.3.0, under `PDK_ROOT` | models, Magic technology, rule decks |

`signoff` is the sign-off command of this project. It judges the layouts, netlists and benches against the locked specification, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on the pending list in signoff/pending.

## Building and testing

You build every netlist and layout for the default rail with

    make

and you run the unit tests and both sign-off runs with

    make test

`make` writes build/netlist/ (SPICE) and build/layout/ (Magic .mag and GDS). `make test` runs the tcltest files in tests/, extracts the drawn cells, runs the cell benches on the schematic and the extracted netlists, and ends with the verdict of each sign-off run. It prints the wall time of the benches and of each sign-off run. CI runs `.ci/run`, which installs the Debian packages, builds everything from source, calls `make test` and prints signoff/pending.

## Benches

Each bench is an ngspice deck in bench/ with a tclsh runner that gives every run its own folder under build/bench/, with the kit's .spiceinit beside the deck and one ngspice thread. A runner stops with a message and a non-zero exit on any failed run or missing, garbled or out-of-range figure.

| bench | measures | report |
|---|---|---|
| `tclsh bench/stage_delay.tcl [--compare] [--netlist extracted]` | delay of one dl_stage in the line, six corners, 0.75, 0.9 and 1.0 V, and a 20-stage chain against 20 single stages | Stage delay bench |
| `tclsh bench/sample_dff.tcl [--compare] [--netlist extracted]` | sampling on the falling edge and clock-to-q delay of sample_dff, six corners at 1.2 V, and a second measurement of clock to q from the waveform | Sample flop bench |

The reports are in doc/, together with the cells guide, the design review table and the false set point study.

## Cells

These cells are built so far. Sizes are in micrometres, from tool/sizing.tcl.

| cell | function | supply | devices |
|---|---|---|---|
| dl_stage | one non-inverting delay stage, two inverters | vsense | W 0.3 / 0.6, L 3 |
| sample_dff | static master-slave flop, samples on the falling clock edge | vdd | W 0.3 / 0.6, L 0.13 |

| cell | ports in order |
|---|---|
| dl_stage | in out vsense vss |
| sample_dff | d clk q vdd vss |

dl_stage is drawn so that stages abut in a row and share their rails, taps and well. The input enters on metal1 at the left edge and the output leaves at the same height on the right edge.

## The tool

    tclsh tool/mistyrail.tcl netlist [CELL ...]
    tclsh tool/mistyrail.tcl layout [CELL ...]
    tclsh tool/mistyrail.tcl all

| option | meaning | default |
|---|---|---|
| --sizing FILE | sizing file of `set NAME NUMBER` lines | tool/sizing.tcl |
| --kit NAME | process kit under PDK_ROOT | ihp-sg13g2 |
| --build DIR | output folder | build |

The tool prints its progress per cell. It stops with a message and a non-zero exit on a missing template or generator, an unknown cell, a garbled sizing file, a kit that is not on the machine, a missing Magic or any Magic error, including a Magic DRC error. It writes into a scratch folder and moves the results into place only after the whole step has succeeded, so a failed run leaves the earlier results as they were.

## Repository

| folder | contents |
|---|---|
| tool/ | the mistyrail command and the default sizing file |
| spice/ | hand-written SPICE templates, one file for each cell |
| layout/ | Magic Tcl generators, one file for each cell, and the shared drawing procedures |
| bench/ | ngspice decks and their tclsh runners |
| signoff/ | sign-off configurations, copies of the locked limits, the pending list |
| doc/ | design review table and study reports |
| tests/ | tcltest files, tests/cases/ for own inputs, tests/fixtures/ for files from elsewhere |
