* dead_time: non-overlapping PMOS and NMOS commands
*
* Turns the high-side command hs into p_off (high holds the PMOS off)
* and n_on (high turns the NMOS on) for the gate drivers. Each switch is
* let on only once the driver has taken the other switch's gate off:
* the PMOS when ng has fallen, the NMOS when pg has risen. The dead time
* is therefore the other driver's delay and two gates, near the driver
* skew (architecture, The converter), and no driver size can make the
* switches overlap.
*
*   p_on = hs AND NOT ng      p_off = NOT p_on
*   n_on = NOT hs AND pg
*
* Sizes are Tcl variables that `mistyrail netlist` fills in.

.subckt dead_time hs pg ng p_off n_on vdd vss

* command inverter, hs to hsb
XMP1 hsb hs vdd vdd sg13_lv_pmos w=${lg_wp}u l=${lg_l}u ng=1
XMN1 hsb hs vss vss sg13_lv_nmos w=${lg_wn}u l=${lg_l}u ng=1

* gate sense, ng to ngd through four inverters
*
* The two long inverters hold the PMOS back for the comparators' slower
* response to the slow ramp crossing than to the ramp's reset, so the
* path skew from ramp crossing to pg is centred on zero.
XMP2 ng1 ng vdd vdd sg13_lv_pmos w=${lg_wp}u l=${lg_l}u ng=1
XMN2 ng1 ng vss vss sg13_lv_nmos w=${lg_wn}u l=${lg_l}u ng=1
XMP3 ng2 ng1 vdd vdd sg13_lv_pmos w=${lg_wp}u l=${lg_l}u ng=1
XMN3 ng2 ng1 vss vss sg13_lv_nmos w=${lg_wn}u l=${lg_l}u ng=1
XMP10 ng3 ng2 vdd vdd sg13_lv_pmos w=${lg_wp}u l=${dt_l_sense}u ng=1
XMN10 ng3 ng2 vss vss sg13_lv_nmos w=${lg_wn}u l=${dt_l_sense}u ng=1
XMP11 ngd ng3 vdd vdd sg13_lv_pmos w=${lg_wp}u l=${dt_l_sense}u ng=1
XMN11 ngd ng3 vss vss sg13_lv_nmos w=${lg_wn}u l=${dt_l_sense}u ng=1

* gate sense, pg to pgb
XMP4 pgb pg vdd vdd sg13_lv_pmos w=${lg_wp}u l=${lg_l}u ng=1
XMN4 pgb pg vss vss sg13_lv_nmos w=${lg_wn}u l=${lg_l}u ng=1

* PMOS command, p_on = NOR(hsb, ngd)
XMP5 pm hsb vdd vdd sg13_lv_pmos w=${lg_wp2}u l=${lg_l}u ng=1
XMP6 p_on ngd pm vdd sg13_lv_pmos w=${lg_wp2}u l=${lg_l}u ng=1
XMN5 p_on hsb vss vss sg13_lv_nmos w=${lg_wn}u l=${lg_l}u ng=1
XMN6 p_on ngd vss vss sg13_lv_nmos w=${lg_wn}u l=${lg_l}u ng=1

* PMOS output inverter, p_on to p_off
XMP7 p_off p_on vdd vdd sg13_lv_pmos w=${lg_wp}u l=${lg_l}u ng=1
XMN7 p_off p_on vss vss sg13_lv_nmos w=${lg_wn}u l=${lg_l}u ng=1

* NMOS command, n_on = NOR(hs, pgb)
XMP8 nm hs vdd vdd sg13_lv_pmos w=${lg_wp2}u l=${lg_l}u ng=1
XMP9 n_on pgb nm vdd sg13_lv_pmos w=${lg_wp2}u l=${lg_l}u ng=1
XMN8 n_on hs vss vss sg13_lv_nmos w=${lg_wn}u l=${lg_l}u ng=1
XMN9 n_on pgb vss vss sg13_lv_nmos w=${lg_wn}u l=${lg_l}u ng=1

.ends dead_time
