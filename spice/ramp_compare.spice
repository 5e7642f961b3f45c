* ramp_compare: the three ramp comparators with their bias and dividers
*
* Each comparator output is high while the ramp lies below its level,
* so it is the PMOS pulse that the modulator selects.
*
*   output     level                         duty at steady state
*   charge     vsense                        Vout / Vramp, 1.1 Vout / Vg
*   discharge  9/11 of vsense                0.9 Vout / Vg
*   floor      1/7 of vdd                    D_floor, 1.1 / 7 = 0.157
*
* The bias is a long PMOS into an NMOS diode, from on-chip devices only.
* charge and discharge use an NMOS pair, whose range reaches the ramp's
* top, and floor a PMOS pair, whose range reaches 0 V. Each pair feeds a
* current-mirror load, a common-source stage and two inverters. When
* vsense is too low for the NMOS pair, both input devices are off and
* the output rests low, so a starved comparator never asks for charge.
* The dividers are strings of identical diode-connected PMOS, each in
* its own well with its bulk at its source. They run in weak inversion
* at a few nA, so the ramp's kickback through the comparator inputs
* would move their taps. Each stage therefore holds a PMOS capacitor
* across it, in the same well, so the string divides alike at DC and
* at the ramp's frequency. A capacitor from a tap to vss would not do:
* its gate leakage pulled the tap by 10% at the cold corners.
* Sizes are Tcl variables that `mistyrail netlist` fills in.

.subckt ramp_compare ramp vsense charge discharge floor vdd vss

* bias, nbias for NMOS tails and pbias for PMOS tails
XMB1 nbias vss vdd vdd sg13_lv_pmos w=${cmp_wp_bias}u l=${cmp_l_bias}u ng=1
XMB2 nbias nbias vss vss sg13_lv_nmos w=${cmp_wn_tail}u l=${cmp_l_tail}u ng=1
XMB3 pbias nbias vss vss sg13_lv_nmos w=${cmp_wn_tail}u l=${cmp_l_tail}u ng=1
XMB4 pbias pbias vdd vdd sg13_lv_pmos w=${cmp_wp_tail}u l=${cmp_l_tail}u ng=1

* divider, 9/11 of vsense at tap9
XMD11 tap10 tap10 vsense vsense sg13_lv_pmos w=${cmp_w_divider}u l=${cmp_l_divider}u ng=${cmp_ng_divider}
XMCD11 vsense tap10 vsense vsense sg13_lv_pmos w=${cmp_w_cap}u l=${cmp_l_cap}u ng=1
XMD10 tap9 tap9 tap10 tap10 sg13_lv_pmos w=${cmp_w_divider}u l=${cmp_l_divider}u ng=${cmp_ng_divider}
XMCD10 tap10 tap9 tap10 tap10 sg13_lv_pmos w=${cmp_w_cap}u l=${cmp_l_cap}u ng=1
XMD9 tap8 tap8 tap9 tap9 sg13_lv_pmos w=${cmp_w_divider}u l=${cmp_l_divider}u ng=${cmp_ng_divider}
XMCD9 tap9 tap8 tap9 tap9 sg13_lv_pmos w=${cmp_w_cap}u l=${cmp_l_cap}u ng=1
XMD8 tap7 tap7 tap8 tap8 sg13_lv_pmos w=${cmp_w_divider}u l=${cmp_l_divider}u ng=${cmp_ng_divider}
XMCD8 tap8 tap7 tap8 tap8 sg13_lv_pmos w=${cmp_w_cap}u l=${cmp_l_cap}u ng=1
XMD7 tap6 tap6 tap7 tap7 sg13_lv_pmos w=${cmp_w_divider}u l=${cmp_l_divider}u ng=${cmp_ng_divider}
XMCD7 tap7 tap6 tap7 tap7 sg13_lv_pmos w=${cmp_w_cap}u l=${cmp_l_cap}u ng=1
XMD6 tap5 tap5 tap6 tap6 sg13_lv_pmos w=${cmp_w_divider}u l=${cmp_l_divider}u ng=${cmp_ng_divider}
XMCD6 tap6 tap5 tap6 tap6 sg13_lv_pmos w=${cmp_w_cap}u l=${cmp_l_cap}u ng=1
XMD5 tap4 tap4 tap5 tap5 sg13_lv_pmos w=${cmp_w_divider}u l=${cmp_l_divider}u ng=${cmp_ng_divider}
XMCD5 tap5 tap4 tap5 tap5 sg13_lv_pmos w=${cmp_w_cap}u l=${cmp_l_cap}u ng=1
XMD4 tap3 tap3 tap4 tap4 sg13_lv_pmos w=${cmp_w_divider}u l=${cmp_l_divider}u ng=${cmp_ng_divider}
XMCD4 tap4 tap3 tap4 tap4 sg13_lv_pmos w=${cmp_w_cap}u l=${cmp_l_cap}u ng=1
XMD3 tap2 tap2 tap3 tap3 sg13_lv_pmos w=${cmp_w_divider}u l=${cmp_l_divider}u ng=${cmp_ng_divider}
XMCD3 tap3 tap2 tap3 tap3 sg13_lv_pmos w=${cmp_w_cap}u l=${cmp_l_cap}u ng=1
XMD2 tap1 tap1 tap2 tap2 sg13_lv_pmos w=${cmp_w_divider}u l=${cmp_l_divider}u ng=${cmp_ng_divider}
XMCD2 tap2 tap1 tap2 tap2 sg13_lv_pmos w=${cmp_w_cap}u l=${cmp_l_cap}u ng=1
XMD1 vss vss tap1 tap1 sg13_lv_pmos w=${cmp_w_divider}u l=${cmp_l_divider}u ng=${cmp_ng_divider}
XMCD1 tap1 vss tap1 tap1 sg13_lv_pmos w=${cmp_w_cap}u l=${cmp_l_cap}u ng=1

* divider, 1/7 of vdd at level1
XMF7 level6 level6 vdd vdd sg13_lv_pmos w=${cmp_w_floor}u l=${cmp_l_divider}u ng=${cmp_ng_floor}
XMCF7 vdd level6 vdd vdd sg13_lv_pmos w=${cmp_w_cap}u l=${cmp_l_cap}u ng=1
XMF6 level5 level5 level6 level6 sg13_lv_pmos w=${cmp_w_floor}u l=${cmp_l_divider}u ng=${cmp_ng_floor}
XMCF6 level6 level5 level6 level6 sg13_lv_pmos w=${cmp_w_cap}u l=${cmp_l_cap}u ng=1
XMF5 level4 level4 level5 level5 sg13_lv_pmos w=${cmp_w_floor}u l=${cmp_l_divider}u ng=${cmp_ng_floor}
XMCF5 level5 level4 level5 level5 sg13_lv_pmos w=${cmp_w_cap}u l=${cmp_l_cap}u ng=1
XMF4 level3 level3 level4 level4 sg13_lv_pmos w=${cmp_w_floor}u l=${cmp_l_divider}u ng=${cmp_ng_floor}
XMCF4 level4 level3 level4 level4 sg13_lv_pmos w=${cmp_w_cap}u l=${cmp_l_cap}u ng=1
XMF3 level2 level2 level3 level3 sg13_lv_pmos w=${cmp_w_floor}u l=${cmp_l_divider}u ng=${cmp_ng_floor}
XMCF3 level3 level2 level3 level3 sg13_lv_pmos w=${cmp_w_cap}u l=${cmp_l_cap}u ng=1
XMF2 level1 level1 level2 level2 sg13_lv_pmos w=${cmp_w_floor}u l=${cmp_l_divider}u ng=${cmp_ng_floor}
XMCF2 level2 level1 level2 level2 sg13_lv_pmos w=${cmp_w_cap}u l=${cmp_l_cap}u ng=1
XMF1 vss vss level1 level1 sg13_lv_pmos w=${cmp_w_floor}u l=${cmp_l_divider}u ng=${cmp_ng_floor}
XMCF1 level1 vss level1 level1 sg13_lv_pmos w=${cmp_w_cap}u l=${cmp_l_cap}u ng=1

* charge comparator, ramp against vsense, NMOS pair
XMA1 ca ramp ctail vss sg13_lv_nmos w=${cmp_wn_input}u l=${cmp_l}u ng=1
XMA2 cb vsense ctail vss sg13_lv_nmos w=${cmp_wn_input}u l=${cmp_l}u ng=1
XMA3 ca ca vdd vdd sg13_lv_pmos w=${cmp_wp_mirror}u l=${cmp_l}u ng=1
XMA4 cb ca vdd vdd sg13_lv_pmos w=${cmp_wp_mirror}u l=${cmp_l}u ng=1
XMA5 ctail nbias vss vss sg13_lv_nmos w=${cmp_wn_tail}u l=${cmp_l_tail}u ng=1
XMA6 cc cb vdd vdd sg13_lv_pmos w=${cmp_wp_stage}u l=${cmp_l}u ng=1
XMA7 cc nbias vss vss sg13_lv_nmos w=${cmp_wn_load}u l=${cmp_l_tail}u ng=1
XMA8 cd cc vdd vdd sg13_lv_pmos w=${cmp_wp_sense}u l=${lg_l}u ng=1
XMA9 cd cc vss vss sg13_lv_nmos w=${cmp_wn_sense}u l=${lg_l}u ng=1
XMA10 charge cd vdd vdd sg13_lv_pmos w=${lg_wp}u l=${lg_l}u ng=1
XMA11 charge cd vss vss sg13_lv_nmos w=${lg_wn}u l=${lg_l}u ng=1

* discharge comparator, ramp against tap9, NMOS pair
XMB5 da ramp dtail vss sg13_lv_nmos w=${cmp_wn_input}u l=${cmp_l}u ng=1
XMB6 db tap9 dtail vss sg13_lv_nmos w=${cmp_wn_input}u l=${cmp_l}u ng=1
XMB7 da da vdd vdd sg13_lv_pmos w=${cmp_wp_mirror}u l=${cmp_l}u ng=1
XMB8 db da vdd vdd sg13_lv_pmos w=${cmp_wp_mirror}u l=${cmp_l}u ng=1
XMB9 dtail nbias vss vss sg13_lv_nmos w=${cmp_wn_tail}u l=${cmp_l_tail}u ng=1
XMB10 dc db vdd vdd sg13_lv_pmos w=${cmp_wp_stage}u l=${cmp_l}u ng=1
XMB11 dc nbias vss vss sg13_lv_nmos w=${cmp_wn_load}u l=${cmp_l_tail}u ng=1
XMB12 dd dc vdd vdd sg13_lv_pmos w=${cmp_wp_sense}u l=${lg_l}u ng=1
XMB13 dd dc vss vss sg13_lv_nmos w=${cmp_wn_sense}u l=${lg_l}u ng=1
XMB14 discharge dd vdd vdd sg13_lv_pmos w=${lg_wp}u l=${lg_l}u ng=1
XMB15 discharge dd vss vss sg13_lv_nmos w=${lg_wn}u l=${lg_l}u ng=1

* floor comparator, ramp against level1, PMOS pair
XMF8 fa ramp ftail vdd sg13_lv_pmos w=${cmp_wp_input}u l=${cmp_l}u ng=1
XMF9 fb level1 ftail vdd sg13_lv_pmos w=${cmp_wp_input}u l=${cmp_l}u ng=1
XMF10 fa fa vss vss sg13_lv_nmos w=${cmp_wn_mirror}u l=${cmp_l}u ng=1
XMF11 fb fa vss vss sg13_lv_nmos w=${cmp_wn_mirror}u l=${cmp_l}u ng=1
XMF12 ftail pbias vdd vdd sg13_lv_pmos w=${cmp_wp_tail}u l=${cmp_l_tail}u ng=1
XMF13 fc fb vss vss sg13_lv_nmos w=${cmp_wn_stage}u l=${cmp_l}u ng=1
XMF14 fc pbias vdd vdd sg13_lv_pmos w=${cmp_wp_load}u l=${cmp_l_tail}u ng=1
XMF15 fd fc vdd vdd sg13_lv_pmos w=${lg_wp}u l=${lg_l}u ng=1
XMF16 fd fc vss vss sg13_lv_nmos w=${lg_wn}u l=${lg_l}u ng=1
XMF17 floor fd vdd vdd sg13_lv_pmos w=${lg_wp}u l=${lg_l}u ng=1
XMF18 floor fd vss vss sg13_lv_nmos w=${lg_wn}u l=${lg_l}u ng=1

.ends ramp_compare
