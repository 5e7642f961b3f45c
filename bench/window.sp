* Window bench
*
* One window at vdd, with the four tap samples stepped through all
* sixteen patterns, 10 ns each. steady is read 2 ns before the end of
* each step. The runner bench/window.tcl fills in every ${...} field.

* Select models, corner and temperature
${models}

* Include the window
${netlists}

* Supply
vvdd vdd 0 DC 1.2

* Tap samples, bit 0 of the pattern on passed18
${sources}

* Window under test, loaded by a logic gate
xdut passed18 passed19 passed20 passed21 steady vdd 0 window
xload steady 0 0 0 steadyb vdd 0 window

.control
set num_threads=1

* Simulate
tran 0.05n 160n

* Read steady at the end of each step
${measures}

echo window_results_begin
${prints}
echo window_results_end
.endc

.end
