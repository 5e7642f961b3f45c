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

You size the delay line and the power switches, build every netlist and layout, extract them, fit the line on the extracted netlists, run the ramp comparator and dead time benches, and predict the set points and the loop's orbits for the default rail with

    make

and you run the unit tests and both sign-off runs with

    make test

`make` writes build/sizing.tcl, build/netlist/ (SPICE), build/layout/ (Magic .mag and GDS), build/extracted/, build/fit/, build/bench/ and build/predict/. `make test` also writes build/schematic/predict/ (below) and runs the controller's sign-off. Beside it, it runs the tcltest files in tests/, the cell benches on the schematic and the bitcell's sign-off, whose output it keeps in build/test/side.log and prints once they end. The line bench and the closed-loop benches of the converter run inside the controller's sign-off run. It prints the wall time of the benches and of each sign-off run, and ends with the cycle check and its own status. CI runs `.ci/run`, which installs the Debian packages, builds everything from source, calls `make test`, prints signoff/pending and stops itself after 60 minutes (CI bill, below).

The closed-loop benches regulate, step, heavy and reach close the loop on the controller's schematic at six corners in their short form. Each run starts from the loop model's orbit one clock period before a discharge onset and measures over its first two whole limit cycles, or one cycle at 2 mA before each load step of the step bench and two after it (Closed-loop benches in doc/). A run that reaches its cap with fewer cycles prints its figures over the span it has, and a goal on its cycle count fails it. The runs take the orbits and the predicted mean of build/schematic/predict/, which `make schematic-predict` writes from a fit of the schematic sensor at the clocks of build/predict/, because the schematic's line is 3 to 5% faster than the extracted one that the product's prediction takes.

Two sets of runs stay outside CI for their time. You run the cell benches on the extracted netlists with

    make benches-extracted

and the long reference runs of the closed-loop benches, 36 us of regulate, 20 us of heavy, 20 us at each band end and 15 us on each load of the step at six corners, with

    make -j6 reference

which writes each run's figures and cycle statistics to build/reference/RUN/figures.txt. You compare the loop model with them with

    tclsh bench/loop_compare.tcl build/schematic/predict/orbit.csv build/reference

and the short form of a sign-off run with them with

    tclsh bench/short_long.tcl build/signoff/controller/spec/values.csv build/reference --rows ripple,vout,controller_power,efficiency,band_low,band_high

which prints each row's short and long figure at every corner and fails where the row's margin does not exceed their difference. These options of `tclsh bench/converter.tcl BENCH` set up a run by hand.

| option | meaning | default |
|---|---|---|
| --corner NAME --folder DIR | run outside signoff on the schematic of build/netlist | under signoff |
| --settle US, --window US | fixed windows instead of the short form, settling time and one window for each load | the short form |
| --segment US | simulated time of one segment, whose state the next takes over | 2 in the short form, 5 with windows |
| --step NS, --reltol X, --method gear\|trap | step cap, reltol and integration | 0.5, 1e-4, gear |
| --pulses 1\|2\|4 | ramp pulses a period | the sizing file's |
| --start-scale X | inductor's starting current as a multiple of the loop model's | 1 |
| --prediction DIR | folder of predict.csv and orbit.csv, the clocks, the predicted mean and the start | build/predict |
| --start DIR | folder of the orbit.csv to start from, when it differs | the prediction's |
| --statistics | print the cycle statistics of every span | off |
| --reuse | judge the segments of an earlier run in the folder again | off |

## CI bill

CI runs everything that `make test` runs on a clean clone. .ci/run stops make and everything under it 60 minutes after its own start, and then fails with a message that names this bill. signoff runs with 18 slots (`SIGNOFF_JOBS` in the Makefile), more than the cores, because its fault run splits the slots evenly among the three faults, and 18 lets quarter_power_pmos run all six corners at once where 12 ran them in two rounds with cores idle. The line bench runs at nice 10, below the closed-loop benches, so that its many short runs fill the cores that the long runs leave and the faulted heavy keeps a core in the fault run. Each closed-loop segment counts its own processor time, so its cost figures hold however many runs share the cores.

This table prices each part of CI from the CI run of commit 7b67d84 on a clean clone with an empty HOME and all 8 cores, in which regulate, heavy and reach also ran at nice 5. The closed-loop figures and the faulted heavy runs are the processor time that each segment counts. The others are estimates from the wall time of their step and from single runs, within a few core-minutes.

| part | core-minutes | wall time on 8 cores |
|---|---|---|
| `mistyrail all`, with the ramp comparator and dead time benches at the rails' clocks | about 30 | 330 s |
| schematic fit and orbits | about 3 | 29 s |
| unit tests, cell benches and the bitcell's sign-off, beside the controller's sign-off | about 12 | 248 s, within the next rows |
| controller sign-off: line bench with its 80 mismatch samples | about 20 | within the next row |
| controller sign-off: regulate, heavy, reach and step at six corners | 233 (35.3, 30.5, 64.4, 102.6) | 2,158 s for all of spec |
| fault quarter_power_pmos, heavy at six corners | 43 | 561 s for all three faults |
| fault nineteen_stages, the line bench at its mismatch samples | about 18 | within the row above |
| fault quarter_power_pmos_switch_loss, DRC, LVS, extraction | about 4 | under 60 s |
| total | about 360 | 3,078 s of `make test` |

About 360 core-minutes fit in an hour on 8 cores, and the run measured here ended 522 s inside the hour. The speed of this machine varies by about a third from hour to hour. `mistyrail all` took 247 s in the CI run of commit 1cee20a and 330 s in this one, and the two CI runs of commit 02bb481, at such a slow hour, stopped at the hour with 275 core-minutes in their closed loop and the faulted heavy still in its second round. Since then the short-form segments end where the phase's last onset is expected (Closed-loop benches, The benches), which cut the simulated time from 320 to 304 us, the fault run takes all six faulted heavy runs at once, and the side tests run beside the controller's sign-off. The CI run of commit a77259f, with the same settings at a still slower hour, passed in 3,368 s of `make test` with 267 core-minutes in its closed loop, but there regulate and heavy at nice 5 held their slots until 1,500 s into the spec stage, and reach started only then and ended last, 2,484 s in. So the closed-loop benches now run at normal priority. The bill is over the 240 core-minutes that 4 cores hold in an hour, so on 4 cores .ci/run stops itself at 60 minutes and fails. No run on 4 cores was made. Nothing was given up to fit: every corner, row, fault and window of two whole cycles stays in CI. Trapezoidal integration failed its acceptance and would have saved about a tenth of the closed loop (Closed-loop benches, Integration setting).

## Benches

Each bench is an ngspice deck in bench/ with a tclsh runner that gives every run its own folder under build/bench/, with the kit's .spiceinit beside the deck and one ngspice thread. A runner stops with a message and a non-zero exit on any failed run or missing, garbled or out-of-range figure.

| bench | measures | report |
|---|---|---|
| `tclsh bench/stage_delay.tcl [--compare] [--netlist extracted]` | delay of one dl_stage in the line, six corners, 0.75, 0.9 and 1.0 V, and a 20-stage chain against 20 single stages | Stage delay bench |
| `tclsh bench/sample_dff.tcl [--compare] [--netlist extracted]` | sampling on the falling edge and clock-to-q delay of sample_dff, six corners at 1.2 V, and a second measurement of clock to q from the waveform | Sample flop bench |
| `tclsh bench/window.tcl [--netlist extracted]` | steady for all sixteen patterns of the samples of taps 18 to 21, six corners | Controller blocks |
| `tclsh bench/modulator.tcl` | hs against the truth table of the three modes and the soft path, with the soft path entered before the flop takes the sample, 275 steps from either power-up state of the soft flop, six corners | Controller blocks |
| `tclsh bench/ramp_compare.tcl [--netlist extracted] [--clocks FILE]` | charge, discharge and floor duties against their targets, comparator current and the path skew from ramp crossing to pg through modulator, dead time and drivers, at 0.75, 0.9 and 1.0 V with the ramp at the 1 and 4 MHz clocks, six corners, outside CI. With `--clocks`, as `make` runs it for the loop model, each rail at each corner's own clock from that file | Controller blocks |
| `tclsh bench/dead_time.tcl [--netlist extracted] [--clocks FILE]` | both dead times at the switch gates, at their 50% points and where each switch starts to conduct, at the 1 and 4 MHz clocks, six corners, failing on any overlap, outside CI. With `--clocks`, as `make` runs it for the loop model, at each corner's clocks for the three rails | Controller blocks |
| `tclsh bench/power_switch.tcl` | on-resistance of both switches of power_switch at 20 mA, six corners, against the prediction in build/size/switches.csv within 10% | Controller blocks |
| regulate, step, heavy and reach, in `signoff run signoff/controller.toml` | the closed loop on the controller's schematic with the inductor, capacitor and load of the brief, at the predicted clocks, in their short form in segments of at most 2 us, six corners, with the quarter_power_pmos fault | Closed-loop benches |
| `make -j6 reference` | the long reference runs of the same benches at six corners, with the cycle statistics of each run, the setting study and the pulse-count trade, outside CI | Closed-loop benches |
| `tclsh bench/short_long.tcl VALUES REFERENCE [--rows ROW,...]` | each converter row's short-form figure beside the long run's at six corners, failing where the row's margin does not exceed their difference | Closed-loop benches |
| `tclsh bench/loop_compare.tcl ORBITS REFERENCE` | the loop model's mean, ripple, peak current and cycle lengths against the settled spans of the reference runs, with every miss of 10 mV or 20% listed | Loop model |
| `tclsh bench/startup.tcl --corner C --mode M --stop US [--folder DIR] [--reuse]` | start-up from 0 V in one of the three modes, ending once the output is steady or at the stop, outside CI | Start-up runs |
| `make -j9 startup` | the nine start-up runs, three modes at tt_cold, ss_hot and ff_cold, 60 us at most, outside CI | Start-up runs |
| line, in `signoff run signoff/controller.toml` | reference frequencies for 0.75 and 1.0 V and the set point at the predicted 0.9 V frequency, on the extracted sensor, six corners and 40 mismatch samples at each tt corner | Line bench |
| `tclsh bench/decision.tcl --netlist extracted` | the sensor's decision open loop as vsense steps at 2 MHz, a dead line with its shifters preset high, and the hold margin of the clear, outside CI | Line bench |
| `tclsh bench/line_search.tcl RUN_FOLDER` | a search on the supply that checks the line bench's set point for one run, outside CI | Line bench |

The reports are in doc/, together with the cells guide, the delay model report, the design review table and the false set point study. The line bench prints its core-seconds per simulated microsecond as core_s_per_us.

## Cells

These cells are built so far. Sizes are in micrometres, from tool/sizing.tcl, where `mistyrail size` confirms the stage length and picks the switch and driver widths. All but two are drawn and pass DRC, LVS and extraction. power_switch and the controller top are schematics only, listed in signoff/controller.toml with no layout, and the closed-loop benches judge the top's schematic.

| cell | function | supply | devices |
|---|---|---|---|
| dl_stage | one non-inverting delay stage, two inverters and a clear NMOS | vsense | W 0.3 / 0.6, L 3.01, clear W 0.15, L 0.13 |
| sample_dff | static master-slave flop, samples on the falling clock edge | vdd | W 0.3 / 0.6, L 0.13 |
| level_shift | tap sample from vsense to vdd, reset by clear | vsense, vdd | input NMOS W 1.0, loads W 0.3 L 0.5 |
| clear_gen | clear pulse from shortly after the falling clock edge to the rising edge | vdd | delay chain L 1.5 |
| delay_line | 21 dl_stage with taps 12 and 18 to 21 | vsense | |
| sensor | line, clear generator, five level shifters and five sample flops | vsense, vdd | |
| window | three XORs of adjacent samples of taps 18 to 21 and their OR, steady | vdd | W 0.3 / 0.6, series W 0.6 / 1.2, L 0.13 |
| modulator | high-side command for the three modes, with the soft path and its flop | vdd | W 0.3 / 0.6, L 0.13, one sample_dff |
| dead_time | non-overlapping PMOS and NMOS commands from the switch gates | vdd | W 0.3 / 0.6, two sense inverters L 1.0 |
| ramp_compare | charge, discharge and floor comparators against the ramp, their bias and dividers | vdd, vsense | pairs L 0.13, tails L 2, dividers W 100 |
| gate_driver | two tapered chains of four inverters to the switch gates | vdrv | sized by `mistyrail size` |
| power_switch | PMOS vg to lx and NMOS lx to pgnd, in 10 um fingers, schematic only | vg, pgnd | sized by `mistyrail size` |
| controller | the top netlist of the controller with its pins, schematic only | all | |

| cell | ports in order |
|---|---|
| dl_stage | in out clear vsense vss |
| sample_dff | d clk q vdd vss |
| level_shift | in clear out vsense vdd vss |
| clear_gen | clk clear vdd vss |
| delay_line | in clear tap12 tap18 tap19 tap20 tap21 vsense vss |
| sensor | clk_ref passed12 passed18 passed19 passed20 passed21 vsense vdd vss |
| window | passed18 passed19 passed20 passed21 steady vdd vss |
| modulator | passed12 passed18 passed20 steady charge discharge floor pt_enable adaptive clk_ref hs vdd vss |
| dead_time | hs pg ng p_off n_on vdd vss |
| ramp_compare | ramp vsense charge discharge floor vdd vss |
| gate_driver | p_off n_on pg ng vdrv vss |
| power_switch | pg ng lx vg pgnd |
| controller | vg vdd vdrv vss pgnd lx vsense clk_ref ramp pt_enable adaptive |

dl_stage is drawn so that stages abut in a row and share their rails, taps, well and clear line. The input enters on metal1 at the left edge and the output leaves at the same height on the right edge. Clear is at 1.2 V levels and pulls the output to vss. In the sensor, each passed output is high when the launch edge had reached its tap by the falling clock edge, so passed20 low is the decision to charge. The cells guide in doc/ gives the floor plans and port places.

## The tool

The tool first sizes the delay line and writes the netlists and layouts, then extracts them, fits the line on the extracted netlists, measures the comparator duties and dead times with their benches, and predicts the set points and the loop's orbits.

    tclsh tool/mistyrail.tcl size [--vmin 0.75] [--vmax 1.0]
    tclsh tool/mistyrail.tcl netlist [CELL ...]
    tclsh tool/mistyrail.tcl layout [CELL ...]
    tclsh tool/mistyrail.tcl extract [CELL ...]
    tclsh tool/mistyrail.tcl fit [--netlist extracted] [--from SWEEP] [--compare]
    tclsh tool/mistyrail.tcl characterise
    tclsh tool/mistyrail.tcl predict [--frequency MHZ] [--corner NAME] [--clocks FILE]
    tclsh tool/mistyrail.tcl all

| command | does | writes |
|---|---|---|
| size | measures the level shift and set-up on the sensor, then picks the stage length that balances the two reach margins, from simulations of one stage at both rail ends, then sizes the power switches and their drivers | build/sizing.tcl, build/size/ (margins.txt, switches.csv, switches.txt) |
| netlist | expands the SPICE templates with the sizes | build/netlist/ |
| layout | runs the Magic generators, subcells first | build/layout/ |
| extract | runs `signoff extract` on the drawn cells | build/extracted/ |
| fit | sweeps one stage from 0.45 to 1.2 V at every corner, fits K and Vth of td = 2nKV/(V - Vth)^2 to each edge, and measures the level shift and set-up on the sensor | build/fit/ (sweep.csv, fit.csv, fit.txt, overhead.csv) |
| characterise | writes each corner's clocks for 0.75, 0.9 and 1.0 V from the fit, and runs the ramp comparator and dead time benches on the schematic at those clocks, each rail at its own | build/bench/clocks.csv, build/bench/ramp_compare.csv, build/bench/dead_time.csv |
| predict | reference frequencies for 0.75, 0.9 and 1.0 V at every corner, the loop model's orbit at each of them at 2, 10 and 20 mA, with the paper's equations 3, 5 and 2 beside it, the mean output at 10 mA, and the set point at a given frequency | build/predict/ (predict.csv, orbit.csv, orbit.txt) |
| all | size, then netlist, layout and extract with the sized file, then fit on the extracted netlists, characterise and predict | all of the above |

| option | meaning | default |
|---|---|---|
| --sizing FILE | sizing file of `set NAME NUMBER` lines | tool/sizing.tcl, and build/sizing.tcl after size in `all` |
| --kit NAME | process kit under PDK_ROOT | ihp-sg13g2 |
| --build DIR | output folder | build |
| --limits FILE | limits file that names the corners and the reach limits | signoff/controller.limits.toml |
| --jobs N | ngspice runs at once, one thread each | 4 |
| --vmin V, --vmax V | rail ends that size balances | 0.75 and 1.0 |
| --netlist KIND | schematic, or extracted for the netlists that extract wrote | schematic, extracted in `all` |
| --from FILE | fit an earlier sweep instead of simulating | none |
| --compare | also check the fitted t20 at tt_hot against a 20-stage chain, within 10% | off |
| --fit FILE, --overhead FILE | fit and overhead files that predict reads | build/fit/fit.csv, build/fit/overhead.csv |
| --duties FILE, --dead-times FILE | the ramp comparator and dead time benches' tables that the loop model reads | build/bench/ramp_compare.csv, build/bench/dead_time.csv |
| --switches FILE | switch resistances that the loop model reads | build/size/switches.csv |
| --clocks FILE | take every corner's clocks from the f columns of another predict.csv | predict's own |
| --frequency MHZ | reference frequency of the set point | none |
| --corner NAME | predict one corner only | every corner |

The corners and the reach limits (1 and 4 MHz) come from the limits file. The decision delay is 20 stages of the rising edge plus the level shift, measured on the sensor with the line bench's deck, and an estimate of 0.2 ns for the flop's set-up time. predict never reads the model outside its fitted range or above vg. When a corner has no set point there, it prints the corner as saturated or collapsed and exits non-zero. The delay model report in doc/ gives the figures of the default rail.

predict then runs the loop model at each corner, rail and load, and writes the mean output at 10 mA, the regulate bench's load, as the vout columns of predict.csv. orbit.csv holds every orbit's mean, ripple, peak and least inductor current, cycle lengths, the state at a discharge onset and one period before it, from which the closed-loop runs start, and the paper's equations beside them. The loop model report in doc/ describes the model and compares it with the reference runs.

size then simulates one 10 um finger of each power switch at every corner, for its on-resistance at full gate drive and its gate charge with the drain at 0.9 V. It estimates the efficiency at 0.9 V and 20 mA from the conduction, gate, body-diode and controller losses, with the ramp at the highest clock, 4 MHz, times `pulses_per_period` of the sizing file, and the controller at its 60 uW limit. It splits the fingers between the switches in the ratio that minimises the conduction loss at the worst corner, and takes the narrowest switches that reach the efficiency row's minimum plus the margin `sw_efficiency_margin` of the sizing file at every corner, and that keep the share `sw_headroom_share` of the pulse train's charge drive, 0.1 Vout at `--vmin`, over the switches' and inductor's drop at 20 mA. Each gate driver chain then widens by the same factor in each of its four stages, from a 0.9 um inverter to its switch. The power switch bench checks the predicted on-resistances.

The tool prints its progress per step and per cell. It stops with a message and a non-zero exit on a missing template or generator, an unknown cell or corner, a garbled sizing, sweep, fit, overhead, comparator, dead time, switch or limits file, comparator duties that cannot move the output both ways, a clock at which the loop model finds no limit cycle, a kit that is not on the machine, a missing Magic or any Magic error, including a Magic DRC error, a failed simulation, a length at which a reach limit fails, and an efficiency target that no switch width reaches. It writes into a scratch folder and moves the results into place only after the whole step has succeeded, so a failed run leaves the earlier results as they were.

## Repository

| folder | contents |
|---|---|
| tool/ | the mistyrail command, its delay model, loop model and simulation steps, and the default sizing file |
| spice/ | hand-written SPICE templates, one file for each cell |
| layout/ | Magic Tcl generators, one file for each cell, and the shared drawing procedures |
| bench/ | ngspice decks and their tclsh runners |
| signoff/ | sign-off configurations, copies of the locked limits, the pending list |
| doc/ | design review table and study reports |
| tests/ | tcltest files, tests/cases/ for own inputs, tests/fixtures/ for files from elsewhere |
