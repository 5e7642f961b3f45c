* Power switch bench
*
* Two copies of the power_switch cell, one with its PMOS on and one with
* its NMOS on, each carrying the load current. A switch's on-resistance
* is its drop over that current. Each copy holds its other switch off.
*
* The runner bench/power_switch.tcl fills in every ${...} field below.

* Select corner and temperature
${models}

* Include the cell's netlist
${netlists}

* Turn the PMOS on and draw the load out of lx
vsupply_high vg_high 0 DC ${supply}
vgate_p_on pg_on 0 DC 0
vgate_n_off ng_off 0 DC 0
xhigh pg_on ng_off lx_high vg_high 0 power_switch
iload_high lx_high 0 DC ${load}

* Turn the NMOS on and push the load into lx
vsupply_low vg_low 0 DC ${supply}
vgate_p_off pg_off 0 DC ${supply}
vgate_n_on ng_on 0 DC ${drive}
xlow pg_off ng_on lx_low vg_low 0 power_switch
iload_low 0 lx_low DC ${load}

.control
* Run each ngspice on one thread, the runner runs several at once
set num_threads=1

op

* Divide each switch's drop by the load current
let rp_ohm = (v(vg_high) - v(lx_high)) / ${load}
let rn_ohm = v(lx_low) / ${load}

* Print the results between markers for the runner
echo power_switch_results_begin
print rp_ohm
print rn_ohm
echo power_switch_results_end
.endc

.end
