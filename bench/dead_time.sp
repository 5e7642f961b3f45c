* Dead time bench
*
* The dead time drives the gate drivers and the power switches, with
* 20 mA drawn from lx, as the inductor draws it in steady state. hs is a
* pulse train at the clock, one pulse a period, with a duty of 0.75,
* the duty at 0.9 V. Each
* dead time is read at four edges, from the 50% crossings of pg and ng
* and from the points where a switch starts to conduct, pg 0.3 V below
* vdrv and ng 0.3 V above vss. The runner bench/dead_time.tcl fills in
* every ${...} field.

* Select models, corner and temperature
${models}

* Include the dead time, the drivers and the switches
${netlists}

* Supplies
vvdd vdd 0 DC 1.2
vvdrv vdrv 0 DC 1.2
vvg vg 0 DC 1.2

* High-side command, high for 0.75 of the period
vhs hs 0 PULSE(0 1.2 10n 0.2n 0.2n ${high}n ${period}n)

* Path under test
xdead hs pg ng p_off n_on vdd 0 dead_time
xdriver p_off n_on pg ng vdrv 0 gate_driver
xswitch pg ng lx vg 0 power_switch
iload lx 0 20m

.control
set num_threads=1

* Simulate
tran 0.05n ${stop}n

* Read the dead times at four edges of each kind
${measures}

echo dead_time_results_begin
${prints}
echo dead_time_results_end
.endc

.end
