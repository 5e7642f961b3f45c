* power_switch: the synchronous buck's PMOS and NMOS switches
*
* The PMOS connects lx to vg and the NMOS connects lx to pgnd. Each is
* one instance split into fingers of 10 um or less with the ng
* parameter, at the kit's minimum length. `mistyrail size` picks the
* widths from the efficiency target at 0.9 V and 20 mA.
* Sizes are Tcl variables that `mistyrail netlist` fills in.

.subckt power_switch pg ng lx vg pgnd

* high side, vg to lx
XMP1 lx pg vg vg sg13_lv_pmos w=${sw_wp}u l=${sw_l}u ng=${sw_ngp}

* low side, lx to pgnd
XMN1 lx ng pgnd pgnd sg13_lv_nmos w=${sw_wn}u l=${sw_l}u ng=${sw_ngn}

.ends power_switch
