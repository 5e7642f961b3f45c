* Switch finger bench
*
* One finger of each power switch, as `mistyrail size` simulates it at
* every corner before it picks the switch widths. The on-resistance is
* the drain voltage over the drain current at full gate drive and a
* small drain voltage. The gate charge is the integral of the gate
* source's current while the gate ramps from off to full drive, with
* the drain held at the output level.
*
* mistyrail size fills in every ${...} field below.

* Select corner and temperature
.lib cornerMOSlv.lib ${section}
.temp ${temp}

* Hold the NMOS on at a small drain voltage
vgate_n_on gate_n_on 0 DC ${drive}
vdrain_n_on drain_n_on 0 DC ${vds}
xn_on drain_n_on gate_n_on 0 0 sg13_lv_nmos w=${width}u l=${length}u ng=1

* Hold the PMOS on at a small drain voltage below its source
vsource_p source_p 0 DC ${drive}
vgate_p_on gate_p_on 0 DC 0
vdrain_p_on drain_p_on 0 DC ${drain_p}
xp_on drain_p_on gate_p_on source_p source_p sg13_lv_pmos w=${width}u l=${length}u ng=1

* Ramp the NMOS gate from 0 to the drive, drain at the output level
vgate_n_ramp gate_n_ramp 0 PWL(0 0 ${start}n 0 ${end}n ${drive})
vdrain_n_ramp drain_n_ramp 0 DC ${output}
xn_ramp drain_n_ramp gate_n_ramp 0 0 sg13_lv_nmos w=${width}u l=${length}u ng=1

* Ramp the PMOS gate from the drive to 0, drain at the output level
vgate_p_ramp gate_p_ramp 0 PWL(0 ${drive} ${start}n ${drive} ${end}n 0)
vdrain_p_ramp drain_p_ramp 0 DC ${output}
xp_ramp drain_p_ramp gate_p_ramp source_p source_p sg13_lv_pmos w=${width}u l=${length}u ng=1

.control
* Run each ngspice on one thread, the runner runs several at once
set num_threads=1

* Simulate past the ramp, so the gate charge settles
tran ${step}n ${stop}n

* Measure the on currents, which stay at their DC values
meas tran current_n find i(vdrain_n_on) at=${start}n
meas tran current_p find i(vdrain_p_on) at=${start}n

* Integrate the gate currents over the whole run
meas tran charge_n integ i(vgate_n_ramp) from=0 to=${stop}n
meas tran charge_p integ i(vgate_p_ramp) from=0 to=${stop}n

* Take magnitudes, whose signs follow each source's direction
let rp_finger = ${vds} / abs(current_p)
let rn_finger = ${vds} / abs(current_n)
let qp_finger = abs(charge_p)
let qn_finger = abs(charge_n)

* Print the results between markers for the runner
echo switch_finger_results_begin
print rp_finger
print rn_finger
print qp_finger
print qn_finger
echo switch_finger_results_end
.endc

.end
