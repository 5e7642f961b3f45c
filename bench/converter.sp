* Closed-loop converter bench
*
* The controller with the brief's off-chip parts: 4.7 uH with 0.1 ohm
* DCR, 10 uF with 100 mOhm ESR, a current load and the reference clock
* with its ramp. The run starts from an operating point that .ic holds
* at the loop model's state one period before a discharge onset, the
* output, the capacitor and the inductor current. A start-up run starts
* every node from 0 V with uic instead.
*
* A long run goes in segments. Each segment's deck carries its share of
* the clock, ramp and load as PWL corners with its start as time zero,
* and starts from an operating point held at the node voltages and
* inductor current that the segment before it printed at its last time
* point.
*
* clk_ref falls 2 ns into the run, so the first sample reads the empty
* line, the soft path gives the charge pulse that the model's state
* leads into, and no flop's wake-up state decides a whole period. It
* starts low, so that the operating point holds the line clear, and
* rises 0.5 ns in. A start-up run's clock starts high. The ramp resets
* at every falling clock edge, and at every further share of the period
* when the tool runs more than one pulse.
*
* The runner bench/converter.tcl fills in every ${...} field below and
* reads the waveforms that wrdata writes and the state that print
* writes.

* Select models, corner and temperature
${models}

* Include the controller and its cells
${netlists}

* Power the converter, the controller and the drivers
vvg vg 0 DC ${vg}
vvdd vdd 0 DC ${vg}
vvdrv vdrv 0 DC ${vg}

* Clock the line and reset the ramp
vclk clk_ref 0 PWL(${clock})
vramp ramp 0 PWL(${ramp})

* Select the mode
vpt pt_enable 0 DC ${pt_enable}
vadaptive adaptive 0 DC ${adaptive}

* Sense the output through a meter
vsense_meter out vsense DC 0

* Place the controller
xdut vg vdd vdrv 0 0 lx vsense clk_ref ramp pt_enable adaptive controller

* Add the off-chip inductor, output capacitor and load
*
* Model the inductor as a gyrator whose node il holds the current in A
* as a voltage, so that .ic can hold it in an operating point. A later
* segment starts from such a point, because under uic the kit's devices
* start their internal nodes at 0 V and pull high-impedance nodes, such
* as the divider taps, hundreds of mV off (design review, row 40).
gl1 lx inductor_dcr il 0 1
gil 0 il lx inductor_dcr 1
cil il 0 4.7u
rdcr inductor_dcr out 0.1
resr out esr 0.1
cout esr 0 10u
vload_meter out load DC 0
iload load 0 PWL(${load})

* Start the nodes
${initial}

* Integrate with Gear unless the runner asks for trapezoids
*
* Loosen abstol to 100 pA. At the defaults ngspice stopped on a
* too-small time step about once in 7 us of simulated time, at a
* switching edge, whatever the step cap, solver or retry
* (doc/closed_loop.rst, Simulator stops).
.option method=${method} reltol=${reltol} abstol=1e-10

.control
* Run each ngspice on one thread, signoff runs several at once
set num_threads=1

* Simulate the segment with the step capped
*
* ngspice's own control shortens the step at every switching edge. A
* too-small time step ends the analysis and the block goes on, so the
* runner starts the next segment from the last time point. Every
* segment starts from an operating point, and only a start-up run's
* first one with uic.
tran ${step}n ${span}n ${start}

* Write the waveforms for the runner
set wr_singlescale
set wr_vecnames
wrdata ${waves} v(out) v(esr) v(il) v(lx) v(xdut.passed20) v(xdut.pg) i(vvg) i(vvdd) i(vvdrv) i(vsense_meter) i(vload_meter)

* Print the state at the last time point
set numdgt=12
let last = length(time) - 1
echo converter_state_begin
print time[last]
${state}
echo converter_state_end
echo converter_done
.endc

.end
