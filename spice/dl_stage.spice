* dl_stage: one non-inverting delay stage of the delay line
*
* Two inverters in series, both powered from the sensed output vsense.
* The long channel sets the delay, so the stage delay tracks the output
* voltage as the adaptive pulse-train paper describes (section 2).
* A small NMOS from out to vss, gated by clear at 1.2 V levels, empties
* the stage after each sampling edge, so the line never holds an edge
* from an earlier period (architecture, The converter).
* Sizes are Tcl variables that `mistyrail netlist` fills in.

.subckt dl_stage in out clear vsense vss

* first inverter, in to mid
XMP1 mid in vsense vsense sg13_lv_pmos w=${dl_wp}u l=${dl_l}u ng=1
XMN1 mid in vss vss sg13_lv_nmos w=${dl_wn}u l=${dl_l}u ng=1

* second inverter, mid to out
XMP2 out mid vsense vsense sg13_lv_pmos w=${dl_wp}u l=${dl_l}u ng=1
XMN2 out mid vss vss sg13_lv_nmos w=${dl_wn}u l=${dl_l}u ng=1

* clear device, out to vss
XMN3 out clear vss vss sg13_lv_nmos w=${dl_clear_w}u l=${dl_clear_l}u ng=1

.ends dl_stage
