* window: quasi-steady detector over the samples of taps 18 to 21
*
* Three XORs compare adjacent samples (18/19, 19/20 and 20/21), and an
* OR of the three gives steady. steady is high when the edge had passed
* tap 18 but not tap 21 at the sampling edge, so the output is within
* about one stage of its target (architecture, The converter).
* Each XOR is a static complex gate, out = NOT(a.b + an.bn), fed by the
* shared input inverters.
* Sizes are Tcl variables that `mistyrail netlist` fills in.

.subckt window passed18 passed19 passed20 passed21 steady vdd vss

* input inverters, passedN to nN
XMP1 n18 passed18 vdd vdd sg13_lv_pmos w=${lg_wp}u l=${lg_l}u ng=1
XMN1 n18 passed18 vss vss sg13_lv_nmos w=${lg_wn}u l=${lg_l}u ng=1
XMP2 n19 passed19 vdd vdd sg13_lv_pmos w=${lg_wp}u l=${lg_l}u ng=1
XMN2 n19 passed19 vss vss sg13_lv_nmos w=${lg_wn}u l=${lg_l}u ng=1
XMP3 n20 passed20 vdd vdd sg13_lv_pmos w=${lg_wp}u l=${lg_l}u ng=1
XMN3 n20 passed20 vss vss sg13_lv_nmos w=${lg_wn}u l=${lg_l}u ng=1
XMP4 n21 passed21 vdd vdd sg13_lv_pmos w=${lg_wp}u l=${lg_l}u ng=1
XMN4 n21 passed21 vss vss sg13_lv_nmos w=${lg_wn}u l=${lg_l}u ng=1

* XOR of taps 18 and 19, to x1
XMP5 u1 passed18 vdd vdd sg13_lv_pmos w=${lg_wp2}u l=${lg_l}u ng=1
XMP6 u1 passed19 vdd vdd sg13_lv_pmos w=${lg_wp2}u l=${lg_l}u ng=1
XMP7 x1 n18 u1 vdd sg13_lv_pmos w=${lg_wp2}u l=${lg_l}u ng=1
XMP8 x1 n19 u1 vdd sg13_lv_pmos w=${lg_wp2}u l=${lg_l}u ng=1
XMN5 x1 passed18 d1 vss sg13_lv_nmos w=${lg_wn2}u l=${lg_l}u ng=1
XMN6 d1 passed19 vss vss sg13_lv_nmos w=${lg_wn2}u l=${lg_l}u ng=1
XMN7 x1 n18 e1 vss sg13_lv_nmos w=${lg_wn2}u l=${lg_l}u ng=1
XMN8 e1 n19 vss vss sg13_lv_nmos w=${lg_wn2}u l=${lg_l}u ng=1

* XOR of taps 19 and 20, to x2
XMP9 u2 passed19 vdd vdd sg13_lv_pmos w=${lg_wp2}u l=${lg_l}u ng=1
XMP10 u2 passed20 vdd vdd sg13_lv_pmos w=${lg_wp2}u l=${lg_l}u ng=1
XMP11 x2 n19 u2 vdd sg13_lv_pmos w=${lg_wp2}u l=${lg_l}u ng=1
XMP12 x2 n20 u2 vdd sg13_lv_pmos w=${lg_wp2}u l=${lg_l}u ng=1
XMN9 x2 passed19 d2 vss sg13_lv_nmos w=${lg_wn2}u l=${lg_l}u ng=1
XMN10 d2 passed20 vss vss sg13_lv_nmos w=${lg_wn2}u l=${lg_l}u ng=1
XMN11 x2 n19 e2 vss sg13_lv_nmos w=${lg_wn2}u l=${lg_l}u ng=1
XMN12 e2 n20 vss vss sg13_lv_nmos w=${lg_wn2}u l=${lg_l}u ng=1

* XOR of taps 20 and 21, to x3
XMP13 u3 passed20 vdd vdd sg13_lv_pmos w=${lg_wp2}u l=${lg_l}u ng=1
XMP14 u3 passed21 vdd vdd sg13_lv_pmos w=${lg_wp2}u l=${lg_l}u ng=1
XMP15 x3 n20 u3 vdd sg13_lv_pmos w=${lg_wp2}u l=${lg_l}u ng=1
XMP16 x3 n21 u3 vdd sg13_lv_pmos w=${lg_wp2}u l=${lg_l}u ng=1
XMN13 x3 passed20 d3 vss sg13_lv_nmos w=${lg_wn2}u l=${lg_l}u ng=1
XMN14 d3 passed21 vss vss sg13_lv_nmos w=${lg_wn2}u l=${lg_l}u ng=1
XMN15 x3 n20 e3 vss sg13_lv_nmos w=${lg_wn2}u l=${lg_l}u ng=1
XMN16 e3 n21 vss vss sg13_lv_nmos w=${lg_wn2}u l=${lg_l}u ng=1

* NOR of x1, x2 and x3, to any
XMP17 v1 x1 vdd vdd sg13_lv_pmos w=${lg_wp3}u l=${lg_l}u ng=1
XMP18 v2 x2 v1 vdd sg13_lv_pmos w=${lg_wp3}u l=${lg_l}u ng=1
XMP19 any x3 v2 vdd sg13_lv_pmos w=${lg_wp3}u l=${lg_l}u ng=1
XMN17 any x1 vss vss sg13_lv_nmos w=${lg_wn}u l=${lg_l}u ng=1
XMN18 any x2 vss vss sg13_lv_nmos w=${lg_wn}u l=${lg_l}u ng=1
XMN19 any x3 vss vss sg13_lv_nmos w=${lg_wn}u l=${lg_l}u ng=1

* output inverter, any to steady
XMP20 steady any vdd vdd sg13_lv_pmos w=${lg_wp}u l=${lg_l}u ng=1
XMN20 steady any vss vss sg13_lv_nmos w=${lg_wn}u l=${lg_l}u ng=1

.ends window
