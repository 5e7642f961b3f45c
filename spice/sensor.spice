* sensor: the controller's delay-line sensor
*
* Each rising clk_ref edge is launched into the 21-stage line, and the
* falling edge half a period later samples taps 12 and 18 to 21 through
* their level shifters. Each passed output is high when the edge had
* reached its tap, so passed20 low is the decision to charge. Clear
* empties the line and resets the shifters from shortly after the
* sampling edge to the next rising edge (architecture, The converter).

.subckt sensor clk_ref passed12 passed18 passed19 passed20 passed21 vsense vdd vss

* line, launched by clk_ref
Xline clk_ref clear t12 t18 t19 t20 t21 vsense vss delay_line

* clear pulse
Xclear clk_ref clear vdd vss clear_gen

* level shifters, taps to the vdd domain
Xshift12 t12 clear s12 vsense vdd vss level_shift
Xshift18 t18 clear s18 vsense vdd vss level_shift
Xshift19 t19 clear s19 vsense vdd vss level_shift
Xshift20 t20 clear s20 vsense vdd vss level_shift
Xshift21 t21 clear s21 vsense vdd vss level_shift

* sample flops, clocked by the falling clk_ref edge
Xflop12 s12 clk_ref passed12 vdd vss sample_dff
Xflop18 s18 clk_ref passed18 vdd vss sample_dff
Xflop19 s19 clk_ref passed19 vdd vss sample_dff
Xflop20 s20 clk_ref passed20 vdd vss sample_dff
Xflop21 s21 clk_ref passed21 vdd vss sample_dff

.ends sensor
