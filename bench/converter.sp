* Closed-loop converter bench
*
* The controller with the brief's off-chip parts: 4.7 uH with 0.1 ohm
* DCR, 10 uF with 100 mOhm ESR, a current load and the reference clock
* with its ramp at four times its frequency (architecture, The
* converter). The run starts with uic from the predicted state, the
* inductor's IC for its current and .ic for the output and the ESR node,
* and every on-chip node from 0 V.
*
* clk_ref starts high and falls 2 ns into the run, so the first sample
* reads the empty line (charge) and no flop's wake-up state decides a
* whole period. The ramp resets on every fourth of the clock period,
* in step with both clock edges.
*
* The runner bench/converter.tcl fills in every ${...} field below and
* reads the waveforms that wrdata writes.

* Select models, corner and temperature
${models}

* Include the controller and its cells
${netlists}

* Power the converter, the controller and the drivers
vvg vg 0 DC ${vg}
vvdd vdd 0 DC ${vg}
vvdrv vdrv 0 DC ${vg}

* Clock the line and reset the ramp four times per period
vclk clk_ref 0 PULSE(${vg} 0 2n 0.2n 0.2n ${low}n ${period}n)
vramp ramp 0 PULSE(0 ${ramp_top} 2n ${ramp_rise}n 1n 1p ${ramp_period}n)

* Select the mode
vpt pt_enable 0 DC ${pt_enable}
vadaptive adaptive 0 DC ${adaptive}

* Sense the output through a meter
vsense_meter out vsense DC 0

* Place the controller
xdut vg vdd vdrv 0 0 lx vsense clk_ref ramp pt_enable adaptive controller

* Add the off-chip inductor, output capacitor and load
l1 lx inductor_dcr 4.7u ic=${inductor_start}
rdcr inductor_dcr out 0.1
resr out esr 0.1
cout esr 0 10u
vload_meter out load DC 0
iload load 0 PWL(${load})

* Start the output and the capacitor from the predicted output
${initial}

* Integrate with Gear unless the runner asks for trapezoids
*
* Tighten reltol to 1e-4 and loosen abstol to 100 pA. At the defaults
* ngspice stopped on a too-small time step about once in 7 us of
* simulated time, at a switching edge, whatever the step cap, solver or
* retry. With these two the stops are rarer but remain, at about 2.5
* times the cost (doc/closed_loop.rst, Simulator stops).
.option method=${method} reltol=1e-4 abstol=1e-10

.control
* Run each ngspice on one thread, signoff runs several at once
set num_threads=1

* Simulate with the step capped near 5 ns
*
* ngspice's own control shortens the step at every switching edge.
tran ${step}n ${stop}n uic

* Write the waveforms for the runner
set wr_singlescale
set wr_vecnames
wrdata ${waves} v(out) v(esr) i(l1) v(lx) v(xdut.passed20) i(vvg) i(vvdd) i(vvdrv) i(vsense_meter) i(vload_meter)
echo converter_done
.endc

.end
