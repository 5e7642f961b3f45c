* level_shift: tap sample from the vsense domain to vdd, reset by clear
*
* A latch of two NMOS pull-downs and two cross-coupled PMOS loads. The
* tap pulls node a low through the wide input NMOS, which sets node b
* high, and out follows as the inverse of a. Clear at 1.2 V pulls b low
* and so resets the latch, because a shifter whose input and complement
* both sit near 0 V keeps whatever state it woke in (design review,
* finding 19). A tap therefore reads 1 only if it drove the shifter in
* the current period, and a dead line reads 0 with no static current.
* The PMOS loads are long and narrow, so a tap at 0.75 V overpowers them.
* Sizes are Tcl variables that `mistyrail netlist` fills in.

.subckt level_shift in clear out vsense vdd vss

* input inverter in the vsense domain, in to inb
XMP1 inb in vsense vsense sg13_lv_pmos w=${ls_wp}u l=${ls_l}u ng=1
XMN1 inb in vss vss sg13_lv_nmos w=${ls_wn}u l=${ls_l}u ng=1

* pull-downs, in on a and inb on b
XMN2 a in vss vss sg13_lv_nmos w=${ls_wn_input}u l=${ls_l}u ng=1
XMN3 b inb vss vss sg13_lv_nmos w=${ls_wn_input}u l=${ls_l}u ng=1

* cross-coupled loads
XMP2 a b vdd vdd sg13_lv_pmos w=${ls_wp_load}u l=${ls_l_load}u ng=1
XMP3 b a vdd vdd sg13_lv_pmos w=${ls_wp_load}u l=${ls_l_load}u ng=1

* reset device, clear on b
XMN4 b clear vss vss sg13_lv_nmos w=${ls_wn_clear}u l=${ls_l}u ng=1

* output inverter, a to out
XMP4 out a vdd vdd sg13_lv_pmos w=${ls_wp}u l=${ls_l}u ng=1
XMN5 out a vss vss sg13_lv_nmos w=${ls_wn}u l=${ls_l}u ng=1

.ends level_shift
