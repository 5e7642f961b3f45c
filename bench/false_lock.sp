* False set point study
*
* Shows the hazard of the design review's findings 6 and 12 with the
* built cells, with every stage's clear held at ground. Twenty dl_stage cells at
* vsense = 0.75 V (tt, 27 C) delay each rising clock edge by about
* 302 ns, and a sample_dff clocked by the same 4 MHz reference samples
* tap 20 at each falling edge, 125 ns after the launch. The current edge
* has not arrived then, but the edge launched one period earlier is
* still high at the tap, so the flop reads "passed" (discharge) although
* the output is far below the 4 MHz set point. A loop in this state
* would settle at t20 = 1.5 T instead of t20 = T/2.
*
* The flop's input is driven straight from the 0.75 V tap, without the
* level shifter of the controller, which this study does not need.
* Run by hand from a folder that holds this deck, the two expanded
* netlists and the kit's .spiceinit, with PDK=ihp-sg13g2.

.lib cornerMOSlv.lib mos_tt
.temp 27
.include "dl_stage.spice"
.include "sample_dff.spice"

* Supplies
vsense vsense 0 DC 0.75
vvdd vdd 0 DC 1.2

* Reference clock at 4 MHz, and the same clock in the vsense domain
vclk clk 0 PULSE(0 1.2 0 0.5n 0.5n 124.5n 250n)
vlaunch t0 0 PULSE(0 0.75 0 0.5n 0.5n 124.5n 250n)

* Twenty stages to the decision tap
x1 t0 t1 0 vsense 0 dl_stage
x2 t1 t2 0 vsense 0 dl_stage
x3 t2 t3 0 vsense 0 dl_stage
x4 t3 t4 0 vsense 0 dl_stage
x5 t4 t5 0 vsense 0 dl_stage
x6 t5 t6 0 vsense 0 dl_stage
x7 t6 t7 0 vsense 0 dl_stage
x8 t7 t8 0 vsense 0 dl_stage
x9 t8 t9 0 vsense 0 dl_stage
x10 t9 t10 0 vsense 0 dl_stage
x11 t10 t11 0 vsense 0 dl_stage
x12 t11 t12 0 vsense 0 dl_stage
x13 t12 t13 0 vsense 0 dl_stage
x14 t13 t14 0 vsense 0 dl_stage
x15 t14 t15 0 vsense 0 dl_stage
x16 t15 t16 0 vsense 0 dl_stage
x17 t16 t17 0 vsense 0 dl_stage
x18 t17 t18 0 vsense 0 dl_stage
x19 t18 t19 0 vsense 0 dl_stage
x20 t19 t20 0 vsense 0 dl_stage
x21 t20 t21 0 vsense 0 dl_stage

* Flop on tap 20
xflop t20 clk q vdd 0 sample_dff

.control
set num_threads=1
tran 0.1n 1500n

* Arrival of the first two edges at tap 20
meas tran t20_first when v(t20)=0.375 rise=1
meas tran t20_second when v(t20)=0.375 rise=2

* Tap 20 and q at the sampling edges after the first arrival
meas tran tap_at_625 find v(t20) at=625n
meas tran tap_at_875 find v(t20) at=875n
meas tran tap_at_1125 find v(t20) at=1125n
meas tran q_after_625 find v(q) at=740n
meas tran q_after_875 find v(q) at=990n
meas tran q_after_1125 find v(q) at=1240n

echo false_lock_results_begin
print t20_first t20_second
print tap_at_625 tap_at_875 tap_at_1125
print q_after_625 q_after_875 q_after_1125
echo false_lock_results_end
.endc
.end
