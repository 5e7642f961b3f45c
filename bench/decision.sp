* Decision run
*
* The sensor, open loop, with a vsense and clk_ref that the runner
* chooses for each case: vsense stepped once a period at 2 MHz, a dead
* or low line with every level shifter preset high, or a slow clock for
* the hold margin. The runner bench/decision.tcl fills in every ${...}
* field below, the measurements included.

* Select models, corner and temperature
${models}

* Include the sensor and its cells
${netlists}

* Power the controller side and the sensed output
vvdd vdd 0 DC 1.2
vvsense vsense 0 ${vsense}

* Drive the reference clock
vclk clk 0 ${clock}

* Integrate with Gear, as the line bench does
.option method=gear

* Place the sensor
xsensor clk passed12 passed18 passed19 passed20 passed21 vsense vdd 0 sensor

* Preset nodes for the case
${initial}

.control
* Run each ngspice on one thread, the runner runs several at once
set num_threads=1

* Simulate, steps of 0.2 ns or shorter
*
* Cap the step well below the line bench's 1 ns, because steps of 1 ns
* let a sample flop's master flip after it had closed, where 0.2 and
* 0.05 ns kept it.
tran 0.2n ${stop}

* Measure the case
${measures}

* Print the results between markers for the runner
echo decision_results_begin
${prints}
echo decision_results_end
.endc

.end
