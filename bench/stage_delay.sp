* Stage delay bench
*
* A chain of dl_stage cells, all powered from vsense. A shaping stage
* turns the ideal source edge into a realistic input edge, the stages
* under test follow, and one more stage loads the last of them, as a
* stage sits in the 21-stage line. The bench measures the propagation
* delay from the input of the first stage under test to the output of
* the last, rising and falling, 50% to 50% of vsense. Every stage holds
* its clear input at ground, as the line does while an edge runs.
*
* The runner bench/stage_delay.tcl fills in every ${...} field below. The
* single-stage table has one stage under test, the comparison run 20.

* Select corner and temperature
.lib cornerMOSlv.lib ${section}
.temp ${temp}

* Include the expanded stage netlist
.include "${netlist}"

* Power the chain from the sensed output
vsense vsense 0 DC ${supply}

* Drive one clean pulse, long enough for the whole chain to settle
vdrive drive 0 PULSE(0 ${supply} 5n 1n 1n ${width}n ${period}n)

* Shape the input edge
xshape drive in 0 vsense 0 dl_stage

* Place the stages under test
${stages}

* Load the last stage under test
xload out tail 0 vsense 0 dl_stage

.control
* Run each ngspice on one thread, the runner runs several at once
set num_threads=1

* Simulate, steps of 0.1 ns or shorter from 0.75 V up
tran ${step}n ${stop}n

* Measure rise and fall delay
meas tran rise_delay trig v(in) val=${half} rise=1 targ v(out) val=${half} rise=1
meas tran fall_delay trig v(in) val=${half} fall=1 targ v(out) val=${half} fall=1

* Print the results between markers for the runner
echo stage_delay_results_begin
print rise_delay
print fall_delay
echo stage_delay_results_end
.endc

.end
