* Sample flop bench
*
* One sample_dff at vdd, clocked at 4 MHz, the highest reference
* frequency. The data input takes the bit to be sampled in the middle
* of each high clock phase and its complement 25 ns after the falling
* edge, so the complement is present at every rising edge. A flop that
* sampled on the rising edge would then show the complement when q is
* read 5 ns before the next falling edge. A second flop loads q.
*
* Bits sampled at the five falling edges: 1 0 1 1 0.
*
* The runner bench/sample_dff.tcl fills in every ${name} below.

* Select corner and temperature
.lib cornerMOSlv.lib ${section}
.temp ${temp}

* Include the expanded flop netlist
.include "${netlist}"

* Supply
vvdd vdd 0 DC ${supply}

* Clock, rising at 50 ns and falling at 175 ns, 250 ns period
vclk clk 0 PULSE(0 ${supply} 50n 0.5n 0.5n 124.5n 250n)

* Data, each bit 75 ns before its falling edge, its complement 25 ns after
vd d 0 PWL(0 0
+ 100n 0 100.5n ${supply} 200n ${supply} 200.5n 0
+ 350n 0 350.5n 0 450n 0 450.5n ${supply}
+ 600n ${supply} 600.5n ${supply} 700n ${supply} 700.5n 0
+ 850n 0 850.5n ${supply} 950n ${supply} 950.5n 0
+ 1100n 0 1100.5n 0 1200n 0 1200.5n ${supply})

* Flop under test and its load
xdut d clk q vdd 0 sample_dff
xload q clk qload vdd 0 sample_dff

.control
* Run each ngspice on one thread, the runner runs several at once
set num_threads=1

* Simulate
tran 0.01n 1450n

* Read q 5 ns before each next falling edge
meas tran q_1 find v(q) at=420n
meas tran q_2 find v(q) at=670n
meas tran q_3 find v(q) at=920n
meas tran q_4 find v(q) at=1170n
meas tran q_5 find v(q) at=1420n

* Measure clock to q at the second and third falling edges
meas tran clk_to_q_fall trig v(clk) val=${half} fall=2 targ v(q) val=${half} fall=1 td=400n
meas tran clk_to_q_rise trig v(clk) val=${half} fall=3 targ v(q) val=${half} rise=1 td=650n

* Print the results between markers for the runner
echo sample_dff_results_begin
print q_1 q_2 q_3 q_4 q_5
print clk_to_q_fall clk_to_q_rise
echo sample_dff_results_end
.endc

.end
