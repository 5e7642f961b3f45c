* Modulator bench
*
* One modulator at vdd. The soft flop wakes in the state that the point
* sets, and the first rising clk_ref edge, with taps 12 and 18 passed,
* clears it. Every combination of the mode pins, steady and passed20
* then runs for 40 ns, with charge, discharge and floor stepping
* through their eight combinations, 5 ns each. A sample with tap 12
* not reached sets the flop, the same table runs on the soft path, and
* two more edges show the flop held until tap 18 is reached. hs is read
* 2 ns before the end of each step. The runner bench/modulator.tcl fills
* in every ${...} field.

* Select models, corner and temperature
${models}

* Include the modulator and its flop
${netlists}

* Supply
vvdd vdd 0 DC 1.2

* Inputs
${sources}

* Wake the soft flop's slave latch in a set state
.ic v(xdut.soft)=${soft_level} v(xdut.xsoft.s1)=${soft_complement}

* Modulator under test, loaded by a logic gate
xdut passed12 passed18 passed20 steady charge discharge floor pt_enable adaptive clk_ref hs vdd 0 modulator
xload hs 0 0 0 hsb vdd 0 window

.control
set num_threads=1

* Simulate
tran 0.5n ${stop}n

* Read hs at the end of each step
${measures}

echo modulator_results_begin
${prints}
echo modulator_results_end
.endc

.end
