* modulator: high-side command from the decision, the window and the mode
*
* Selects the PMOS command hs (high turns the PMOS on) for the paper's
* three modes, with the soft path in every mode (architecture, The
* converter and Start-up and the soft path).
*
*   mode                    pt_enable  adaptive  hs
*   plain bang-bang         0          x         c
*   always-on pulse train   1          0         c ? charge : discharge
*   adaptive pulse train    1          1         pulse train if steady, else c
*   soft path, any mode     x          x         charge or floor
*
* c is the decision to charge, passed20 low. The soft flop is set by a
* sample in which tap 12 was not reached and cleared by one in which tap
* 18 was reached, soft_next = NOT passed12 OR (soft AND NOT passed18).
* It takes the rising clk_ref edge, half a period after the samples
* settle, and needs no power-on reset, because either state it wakes in
* is mended at the first edge that the rule decides.
*
* The soft path runs whenever soft_active = soft OR NOT passed12, so a
* sample that misses tap 12 enters it at once, not half a period later
* at the flop's edge (design review, row 24). passed12 is a flop output,
* so the selection does not glitch.
* Sizes are Tcl variables that `mistyrail netlist` fills in.

.subckt modulator passed12 passed18 passed20 steady charge discharge floor pt_enable adaptive clk_ref hs vdd vss

* charge decision, passed20 to c
XMP1 c passed20 vdd vdd sg13_lv_pmos w=${lg_wp}u l=${lg_l}u ng=1
XMN1 c passed20 vss vss sg13_lv_nmos w=${lg_wn}u l=${lg_l}u ng=1

* steady to steadyb
XMP2 steadyb steady vdd vdd sg13_lv_pmos w=${lg_wp}u l=${lg_l}u ng=1
XMN2 steadyb steady vss vss sg13_lv_nmos w=${lg_wn}u l=${lg_l}u ng=1

* passed18 to p18b
XMP3 p18b passed18 vdd vdd sg13_lv_pmos w=${lg_wp}u l=${lg_l}u ng=1
XMN3 p18b passed18 vss vss sg13_lv_nmos w=${lg_wn}u l=${lg_l}u ng=1

* clk_ref to clkb, so the soft flop takes the rising edge
XMP4 clkb clk_ref vdd vdd sg13_lv_pmos w=${lg_wp}u l=${lg_l}u ng=1
XMN4 clkb clk_ref vss vss sg13_lv_nmos w=${lg_wn}u l=${lg_l}u ng=1

* soft to sb
XMP5 sb soft vdd vdd sg13_lv_pmos w=${lg_wp}u l=${lg_l}u ng=1
XMN5 sb soft vss vss sg13_lv_nmos w=${lg_wn}u l=${lg_l}u ng=1

* charge to chargeb
XMP6 chargeb charge vdd vdd sg13_lv_pmos w=${lg_wp}u l=${lg_l}u ng=1
XMN6 chargeb charge vss vss sg13_lv_nmos w=${lg_wn}u l=${lg_l}u ng=1

* floor to floorb
XMP7 floorb floor vdd vdd sg13_lv_pmos w=${lg_wp}u l=${lg_l}u ng=1
XMN7 floorb floor vss vss sg13_lv_nmos w=${lg_wn}u l=${lg_l}u ng=1

* m1, low in adaptive mode outside the window
XMP8 m1 adaptive vdd vdd sg13_lv_pmos w=${lg_wp}u l=${lg_l}u ng=1
XMP9 m1 steadyb vdd vdd sg13_lv_pmos w=${lg_wp}u l=${lg_l}u ng=1
XMN8 m1 adaptive m1_n vss sg13_lv_nmos w=${lg_wn2}u l=${lg_l}u ng=1
XMN9 m1_n steadyb vss vss sg13_lv_nmos w=${lg_wn2}u l=${lg_l}u ng=1

* pmb, low when the pulse train runs
XMP10 pmb pt_enable vdd vdd sg13_lv_pmos w=${lg_wp}u l=${lg_l}u ng=1
XMP11 pmb m1 vdd vdd sg13_lv_pmos w=${lg_wp}u l=${lg_l}u ng=1
XMN10 pmb pt_enable pmb_n vss sg13_lv_nmos w=${lg_wn2}u l=${lg_l}u ng=1
XMN11 pmb_n m1 vss vss sg13_lv_nmos w=${lg_wn2}u l=${lg_l}u ng=1

* pmb to pm
XMP12 pm pmb vdd vdd sg13_lv_pmos w=${lg_wp}u l=${lg_l}u ng=1
XMN12 pm pmb vss vss sg13_lv_nmos w=${lg_wn}u l=${lg_l}u ng=1

* a1, charge pulse when charging
XMP13 a1 c vdd vdd sg13_lv_pmos w=${lg_wp}u l=${lg_l}u ng=1
XMP14 a1 charge vdd vdd sg13_lv_pmos w=${lg_wp}u l=${lg_l}u ng=1
XMN13 a1 c a1_n vss sg13_lv_nmos w=${lg_wn2}u l=${lg_l}u ng=1
XMN14 a1_n charge vss vss sg13_lv_nmos w=${lg_wn2}u l=${lg_l}u ng=1

* a2, discharge pulse when discharging
XMP15 a2 passed20 vdd vdd sg13_lv_pmos w=${lg_wp}u l=${lg_l}u ng=1
XMP16 a2 discharge vdd vdd sg13_lv_pmos w=${lg_wp}u l=${lg_l}u ng=1
XMN15 a2 passed20 a2_n vss sg13_lv_nmos w=${lg_wn2}u l=${lg_l}u ng=1
XMN16 a2_n discharge vss vss sg13_lv_nmos w=${lg_wn2}u l=${lg_l}u ng=1

* pulse, the selected pulse train
XMP17 pulse a1 vdd vdd sg13_lv_pmos w=${lg_wp}u l=${lg_l}u ng=1
XMP18 pulse a2 vdd vdd sg13_lv_pmos w=${lg_wp}u l=${lg_l}u ng=1
XMN17 pulse a1 pulse_n vss sg13_lv_nmos w=${lg_wn2}u l=${lg_l}u ng=1
XMN18 pulse_n a2 vss vss sg13_lv_nmos w=${lg_wn2}u l=${lg_l}u ng=1

* b1, pulse train mode
XMP19 b1 pm vdd vdd sg13_lv_pmos w=${lg_wp}u l=${lg_l}u ng=1
XMP20 b1 pulse vdd vdd sg13_lv_pmos w=${lg_wp}u l=${lg_l}u ng=1
XMN19 b1 pm b1_n vss sg13_lv_nmos w=${lg_wn2}u l=${lg_l}u ng=1
XMN20 b1_n pulse vss vss sg13_lv_nmos w=${lg_wn2}u l=${lg_l}u ng=1

* b2, whole periods
XMP21 b2 pmb vdd vdd sg13_lv_pmos w=${lg_wp}u l=${lg_l}u ng=1
XMP22 b2 c vdd vdd sg13_lv_pmos w=${lg_wp}u l=${lg_l}u ng=1
XMN21 b2 pmb b2_n vss sg13_lv_nmos w=${lg_wn2}u l=${lg_l}u ng=1
XMN22 b2_n c vss vss sg13_lv_nmos w=${lg_wn2}u l=${lg_l}u ng=1

* normal, the command of the paper's modes
XMP23 normal b1 vdd vdd sg13_lv_pmos w=${lg_wp}u l=${lg_l}u ng=1
XMP24 normal b2 vdd vdd sg13_lv_pmos w=${lg_wp}u l=${lg_l}u ng=1
XMN23 normal b1 normal_n vss sg13_lv_nmos w=${lg_wn2}u l=${lg_l}u ng=1
XMN24 normal_n b2 vss vss sg13_lv_nmos w=${lg_wn2}u l=${lg_l}u ng=1

* soft_pulse, charge or floor pulse
XMP25 soft_pulse chargeb vdd vdd sg13_lv_pmos w=${lg_wp}u l=${lg_l}u ng=1
XMP26 soft_pulse floorb vdd vdd sg13_lv_pmos w=${lg_wp}u l=${lg_l}u ng=1
XMN25 soft_pulse chargeb soft_pulse_n vss sg13_lv_nmos w=${lg_wn2}u l=${lg_l}u ng=1
XMN26 soft_pulse_n floorb vss vss sg13_lv_nmos w=${lg_wn2}u l=${lg_l}u ng=1

* soft_active, soft path now or held
XMP37 soft_active sb vdd vdd sg13_lv_pmos w=${lg_wp}u l=${lg_l}u ng=1
XMP38 soft_active passed12 vdd vdd sg13_lv_pmos w=${lg_wp}u l=${lg_l}u ng=1
XMN37 soft_active sb soft_active_n vss sg13_lv_nmos w=${lg_wn2}u l=${lg_l}u ng=1
XMN38 soft_active_n passed12 vss vss sg13_lv_nmos w=${lg_wn2}u l=${lg_l}u ng=1

* soft_active to soft_idle
XMP39 soft_idle soft_active vdd vdd sg13_lv_pmos w=${lg_wp}u l=${lg_l}u ng=1
XMN39 soft_idle soft_active vss vss sg13_lv_nmos w=${lg_wn}u l=${lg_l}u ng=1

* h1, soft path
XMP27 h1 soft_active vdd vdd sg13_lv_pmos w=${lg_wp}u l=${lg_l}u ng=1
XMP28 h1 soft_pulse vdd vdd sg13_lv_pmos w=${lg_wp}u l=${lg_l}u ng=1
XMN27 h1 soft_active h1_n vss sg13_lv_nmos w=${lg_wn2}u l=${lg_l}u ng=1
XMN28 h1_n soft_pulse vss vss sg13_lv_nmos w=${lg_wn2}u l=${lg_l}u ng=1

* h2, paper's modes
XMP29 h2 soft_idle vdd vdd sg13_lv_pmos w=${lg_wp}u l=${lg_l}u ng=1
XMP30 h2 normal vdd vdd sg13_lv_pmos w=${lg_wp}u l=${lg_l}u ng=1
XMN29 h2 soft_idle h2_n vss sg13_lv_nmos w=${lg_wn2}u l=${lg_l}u ng=1
XMN30 h2_n normal vss vss sg13_lv_nmos w=${lg_wn2}u l=${lg_l}u ng=1

* hs, the high-side command
XMP31 hs h1 vdd vdd sg13_lv_pmos w=${lg_wp}u l=${lg_l}u ng=1
XMP32 hs h2 vdd vdd sg13_lv_pmos w=${lg_wp}u l=${lg_l}u ng=1
XMN31 hs h1 hs_n vss sg13_lv_nmos w=${lg_wn2}u l=${lg_l}u ng=1
XMN32 hs_n h2 vss vss sg13_lv_nmos w=${lg_wn2}u l=${lg_l}u ng=1

* k1, soft path held until tap 18
XMP33 k1 soft vdd vdd sg13_lv_pmos w=${lg_wp}u l=${lg_l}u ng=1
XMP34 k1 p18b vdd vdd sg13_lv_pmos w=${lg_wp}u l=${lg_l}u ng=1
XMN33 k1 soft k1_n vss sg13_lv_nmos w=${lg_wn2}u l=${lg_l}u ng=1
XMN34 k1_n p18b vss vss sg13_lv_nmos w=${lg_wn2}u l=${lg_l}u ng=1

* soft_next, soft path entered below tap 12
XMP35 soft_next passed12 vdd vdd sg13_lv_pmos w=${lg_wp}u l=${lg_l}u ng=1
XMP36 soft_next k1 vdd vdd sg13_lv_pmos w=${lg_wp}u l=${lg_l}u ng=1
XMN35 soft_next passed12 soft_next_n vss sg13_lv_nmos w=${lg_wn2}u l=${lg_l}u ng=1
XMN36 soft_next_n k1 vss vss sg13_lv_nmos w=${lg_wn2}u l=${lg_l}u ng=1

* soft flop, soft_next to soft at the rising clk_ref edge
Xsoft soft_next clkb soft vdd vss sample_dff

.ends modulator
