* Ramp comparator bench
*
* The ramp comparators drive the modulator in the always-on pulse-train
* mode, and the modulator drives the dead time, the gate drivers and the
* power switches, with 20 mA drawn from lx. The ramp runs at the clock,
* one pulse a period, from 0 V to 1.2 V / 1.1 with a 1 ns reset.
* passed20 is low (charge) for the first 2.4 periods and high
* (discharge) after. The duties are read at the comparator outputs, and
* the skew from each ramp crossing of the comparator's level to pg, off
* edge less on edge, in the second ramp period of the charge phase and
* the first whole one of the discharge phase.
* The runner bench/ramp_compare.tcl fills in every ${...} field.

* Select models, corner and temperature
${models}

* Include the blocks of the path
${netlists}

* Supplies, the comparators on their own source
vvdd vdd 0 DC 1.2
vcompare compare_vdd 0 DC 1.2
vvdrv vdrv 0 DC 1.2
vvg vg 0 DC 1.2
vvsense vsense 0 DC ${vsense}

* Ramp at the clock, reset in 1 ns
*
* Give the top a width of 1 ps, because with a width of zero ngspice
* holds the top for the fall time and drops it at the period's end.
vramp ramp 0 PULSE(0 ${ramp_top} 0 ${ramp_rise}n 1n 1p ${period}n)

* Clock, and the decision, charge then discharge
vclk clk_ref 0 PULSE(0 1.2 0 0.2n 0.2n ${clock_high}n ${period}n)
vpassed20 passed20 0 PWL(0 0 ${switch}n 0 ${switch_end}n 1.2)
vhigh high 0 DC 1.2
vlow low 0 DC 0

* Path under test
xcompare ramp vsense charge discharge floor compare_vdd 0 ramp_compare
xmodulator high high passed20 high charge discharge floor high low clk_ref hs vdd 0 modulator
xdead hs pg ng p_off n_on vdd 0 dead_time
xdriver p_off n_on pg ng vdrv 0 gate_driver
xswitch pg ng lx vg 0 power_switch
iload lx 0 20m

.control
set num_threads=1

* Simulate
tran 0.1n ${stop}n

* Measure the duties in the second ramp period of the charge phase
meas tran charge_rise when v(charge)=0.6 rise=1 from=${period}n
meas tran charge_fall when v(charge)=0.6 fall=1 from=${period}n
meas tran floor_rise when v(floor)=0.6 rise=1 from=${period}n
meas tran floor_fall when v(floor)=0.6 fall=1 from=${period}n

* Measure the charge path, off edge then on edge
meas tran charge_cross_up when v(ramp)=v(vsense) rise=1 from=${period}n
meas tran charge_pg_rise when v(pg)=0.6 rise=1 from=charge_cross_up
meas tran charge_cross_down when v(ramp)=v(vsense) fall=1 from=charge_pg_rise
meas tran charge_pg_fall when v(pg)=0.6 fall=1 from=charge_cross_down

* Measure the discharge duty and path in its first whole period
meas tran discharge_rise when v(discharge)=0.6 rise=1 from=${discharge_from}n
meas tran discharge_fall when v(discharge)=0.6 fall=1 from=${discharge_from}n
meas tran discharge_cross_up when v(ramp)=v(xcompare.tap9) rise=1 from=${discharge_from}n
meas tran discharge_pg_rise when v(pg)=0.6 rise=1 from=discharge_cross_up
meas tran discharge_cross_down when v(ramp)=v(xcompare.tap9) fall=1 from=discharge_pg_rise
meas tran discharge_pg_fall when v(pg)=0.6 fall=1 from=discharge_cross_down

* Measure the tap and the supply currents over the discharge phase
meas tran tap9 avg v(xcompare.tap9) from=${discharge_from}n to=${stop}n
meas tran compare_current avg i(vcompare) from=${discharge_from}n to=${stop}n
meas tran vsense_current avg i(vvsense) from=${discharge_from}n to=${stop}n

echo ramp_compare_results_begin
print charge_rise charge_fall floor_rise floor_fall
print charge_cross_up charge_pg_rise charge_cross_down charge_pg_fall
print discharge_rise discharge_fall
print discharge_cross_up discharge_pg_rise discharge_cross_down discharge_pg_fall
print tap9 compare_current vsense_current
echo ramp_compare_results_end
.endc

.end
