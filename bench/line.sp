* Line bench
*
* The sensor with vsense stepped through three levels, one launch edge
* at each. clk_ref stays high after each launch until the edge has
* reached tap 20 and its level shifter, then low for 100 ns while clear
* empties the line and vsense moves to the next level. The bench
* measures, for each edge, the arrival at tap 20 (half of vsense) and at
* the decision flop's input s20 (half of vdd), from the launch edge's
* crossing of half of vdd.
*
* The runners bench/line.tcl (sign-off, one run per corner and sample)
* and the tool's fit (nominal corners) fill in every ${...} field below.

* Select models, corner and temperature
${models}

* Include the sensor and its cells
${netlists}

* Power the controller side and the sensed output
vvdd vdd 0 DC 1.2
vvsense vsense 0 PWL(${vsense})

* Launch one edge per level, the first at 100 ns
vclk clk 0 PWL(${clock})

* Integrate with Gear
*
* Trapezoidal integration stopped on a too-small step in the first
* stage at ss_hot, at the second launch edge. Keep rshunt out: with
* rshunt=1e12 a sample flop lost its state at a falling clock edge.
.option method=gear

* Place the sensor
xsensor clk passed12 passed18 passed19 passed20 passed21 vsense vdd 0 sensor

.control
* Run each ngspice on one thread, the runner runs several at once
set num_threads=1

* Simulate three levels, steps of 0.5 ns or shorter
*
* Steps of 1 ns read the arrival at the flop 0.3% late against 0.2 ns at
* a tt_hot sample, about 1.5 mV of set point, and 0.5 ns within 0.04%.
* ngspice stops on a too-small step in about one run of ten at 1 and at
* 0.5 ns alike, and the runner then retries with other settings.
tran 0.5n ${stop}n

* Measure the arrivals at tap 20 and at the flop input
meas tran tap_1 trig v(clk) val=0.6 rise=1 targ v(xsensor.t20) val=${half1} rise=1
meas tran tap_2 trig v(clk) val=0.6 rise=2 targ v(xsensor.t20) val=${half2} rise=2
meas tran tap_3 trig v(clk) val=0.6 rise=3 targ v(xsensor.t20) val=${half3} rise=3
meas tran flop_1 trig v(clk) val=0.6 rise=1 targ v(xsensor.s20) val=0.6 rise=1
meas tran flop_2 trig v(clk) val=0.6 rise=2 targ v(xsensor.s20) val=0.6 rise=2
meas tran flop_3 trig v(clk) val=0.6 rise=3 targ v(xsensor.s20) val=0.6 rise=3

* Print the results between markers for the runner
echo line_results_begin
print tap_1 tap_2 tap_3 flop_1 flop_2 flop_3
echo line_results_end
.endc

.end
