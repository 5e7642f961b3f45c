* sample_dff: static master-slave flop, samples d on the falling clock edge
*
* The master latch is transparent while clk is high and the slave while
* clk is low, so q takes the value of d at the falling edge of clk. In
* the controller, clk is the reference clock clk_ref.
* Both latches hold their state with a feedback inverter and a
* transmission gate, so the flop is static.
*
* Its input stage is meant to run behind a level shifter, from vdd at
* 1.2 V, because a tap that swings only to vsense (0.6 V at the low end
* of the range) would leave the PMOS of the first inverter half on and
* give a slow, supply-dependent decision with crowbar current.
* Sizes are Tcl variables that `mistyrail netlist` fills in.

.subckt sample_dff d clk q vdd vss

* clock buffer, clkn and clkp
XMP1 clkn clk vdd vdd sg13_lv_pmos w=${ff_wp}u l=${ff_l}u ng=1
XMN1 clkn clk vss vss sg13_lv_nmos w=${ff_wn}u l=${ff_l}u ng=1
XMP2 clkp clkn vdd vdd sg13_lv_pmos w=${ff_wp}u l=${ff_l}u ng=1
XMN2 clkp clkn vss vss sg13_lv_nmos w=${ff_wn}u l=${ff_l}u ng=1

* master input gate, open while clk is high
XMN3 d clkp m1 vss sg13_lv_nmos w=${ff_wn}u l=${ff_l}u ng=1
XMP3 d clkn m1 vdd sg13_lv_pmos w=${ff_wp}u l=${ff_l}u ng=1

* master inverter, m1 to m2
XMP4 m2 m1 vdd vdd sg13_lv_pmos w=${ff_wp}u l=${ff_l}u ng=1
XMN4 m2 m1 vss vss sg13_lv_nmos w=${ff_wn}u l=${ff_l}u ng=1

* master feedback inverter, m2 to m3
XMP5 m3 m2 vdd vdd sg13_lv_pmos w=${ff_wp}u l=${ff_l}u ng=1
XMN5 m3 m2 vss vss sg13_lv_nmos w=${ff_wn}u l=${ff_l}u ng=1

* master feedback gate, closed while clk is low
XMN6 m3 clkn m1 vss sg13_lv_nmos w=${ff_wn}u l=${ff_l}u ng=1
XMP6 m3 clkp m1 vdd sg13_lv_pmos w=${ff_wp}u l=${ff_l}u ng=1

* slave input gate, open while clk is low
XMN7 m2 clkn s1 vss sg13_lv_nmos w=${ff_wn}u l=${ff_l}u ng=1
XMP7 m2 clkp s1 vdd sg13_lv_pmos w=${ff_wp}u l=${ff_l}u ng=1

* output inverter, s1 to q
XMP8 q s1 vdd vdd sg13_lv_pmos w=${ff_wp}u l=${ff_l}u ng=1
XMN8 q s1 vss vss sg13_lv_nmos w=${ff_wn}u l=${ff_l}u ng=1

* slave feedback inverter, q to s2
XMP9 s2 q vdd vdd sg13_lv_pmos w=${ff_wp}u l=${ff_l}u ng=1
XMN9 s2 q vss vss sg13_lv_nmos w=${ff_wn}u l=${ff_l}u ng=1

* slave feedback gate, closed while clk is high
XMN10 s2 clkp s1 vss sg13_lv_nmos w=${ff_wn}u l=${ff_l}u ng=1
XMP10 s2 clkn s1 vdd sg13_lv_pmos w=${ff_wp}u l=${ff_l}u ng=1

.ends sample_dff
