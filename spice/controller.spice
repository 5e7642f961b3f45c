* controller: the delay-line buck controller and its power switches
*
* The sensor launches each rising clk_ref edge into the delay line
* powered from vsense and samples taps 12 and 18 to 21 at the falling
* edge. The window finds quasi-steady mode, the ramp comparators make
* the pulse trains, and the modulator picks the high-side command for
* the mode that pt_enable and adaptive select. Dead time, gate drivers
* from vdrv and the power switches follow (architecture, The converter).
* The inductor, output capacitor and load are off chip.

.subckt controller vg vdd vdrv vss pgnd lx vsense clk_ref ramp pt_enable adaptive

* delay-line sensor, samples of taps 12 and 18 to 21
Xsensor clk_ref passed12 passed18 passed19 passed20 passed21 vsense vdd vss sensor

* quasi-steady window
Xwindow passed18 passed19 passed20 passed21 steady vdd vss window

* pulse trains from the ramp
Xcompare ramp vsense charge discharge floor vdd vss ramp_compare

* high-side command
Xmodulator passed12 passed18 passed20 steady charge discharge floor pt_enable adaptive clk_ref hs vdd vss modulator

* non-overlapping commands
Xdead hs pg ng p_off n_on vdd vss dead_time

* gate drivers
Xdriver p_off n_on pg ng vdrv vss gate_driver

* power switches
Xswitch pg ng lx vg pgnd power_switch

.ends controller
