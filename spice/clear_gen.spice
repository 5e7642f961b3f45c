* clear_gen: clear pulse for the delay line and the level shifters
*
* clear = NOR(clk, clk delayed by four inverters), buffered by two
* inverters. It rises some gate delays after the falling clk edge, once
* the sample flops have closed on the line, and falls at once at the
* rising edge, so the line is empty when the next edge is launched
* (architecture, The converter). The buffer drives 21 clear devices and
* five shifter resets.
* Sizes are Tcl variables that `mistyrail netlist` fills in.

.subckt clear_gen clk clear vdd vss

* delay chain, clk to d4
XMP1 d1 clk vdd vdd sg13_lv_pmos w=${cg_wp}u l=${cg_l_delay}u ng=1
XMN1 d1 clk vss vss sg13_lv_nmos w=${cg_wn}u l=${cg_l_delay}u ng=1
XMP2 d2 d1 vdd vdd sg13_lv_pmos w=${cg_wp}u l=${cg_l_delay}u ng=1
XMN2 d2 d1 vss vss sg13_lv_nmos w=${cg_wn}u l=${cg_l_delay}u ng=1
XMP3 d3 d2 vdd vdd sg13_lv_pmos w=${cg_wp}u l=${cg_l_delay}u ng=1
XMN3 d3 d2 vss vss sg13_lv_nmos w=${cg_wn}u l=${cg_l_delay}u ng=1
XMP4 d4 d3 vdd vdd sg13_lv_pmos w=${cg_wp}u l=${cg_l_delay}u ng=1
XMN4 d4 d3 vss vss sg13_lv_nmos w=${cg_wn}u l=${cg_l_delay}u ng=1

* NOR of clk and d4, to nor
XMP5 p1 clk vdd vdd sg13_lv_pmos w=${cg_wp_nor}u l=${cg_l}u ng=1
XMP6 nor d4 p1 vdd sg13_lv_pmos w=${cg_wp_nor}u l=${cg_l}u ng=1
XMN5 nor clk vss vss sg13_lv_nmos w=${cg_wn}u l=${cg_l}u ng=1
XMN6 nor d4 vss vss sg13_lv_nmos w=${cg_wn}u l=${cg_l}u ng=1

* buffer, nor to clear
XMP7 nb nor vdd vdd sg13_lv_pmos w=${cg_wp}u l=${cg_l}u ng=1
XMN7 nb nor vss vss sg13_lv_nmos w=${cg_wn}u l=${cg_l}u ng=1
XMP8 clear nb vdd vdd sg13_lv_pmos w=${cg_wp_drive}u l=${cg_l}u ng=1
XMN8 clear nb vss vss sg13_lv_nmos w=${cg_wn_drive}u l=${cg_l}u ng=1

.ends clear_gen
