# Default sizes for the default rail
#
# Every size is in micrometres. The netlist and layout steps read this
# file in a safe interpreter that accepts only `set NAME NUMBER` lines,
# comments and blank lines.

# Delay stage, both inverters alike, length as mistyrail size picks it
set dl_l 3.01
set dl_wn 0.3
set dl_wp 0.6

# Clear device of the delay stage, the kit's smallest NMOS
set dl_clear_w 0.15
set dl_clear_l 0.13

# Sample flop, minimum length logic
set ff_l 0.13
set ff_wn 0.3
set ff_wp 0.6

# Level shifter, wide input NMOS against long, narrow loads
set ls_l 0.13
set ls_wn 0.3
set ls_wp 0.6
set ls_wn_input 1.0
set ls_wp_load 0.3
set ls_l_load 0.5
set ls_wn_clear 0.5

# Clear generator, a slow delay chain and a stronger output
set cg_l 0.13
set cg_l_delay 1.5
set cg_wn 0.3
set cg_wp 0.6
set cg_wp_nor 1.2
set cg_wn_drive 0.6
set cg_wp_drive 1.2

# Logic of the window, modulator and dead time
set lg_l 0.13
set lg_wn 0.3
set lg_wp 0.6
set lg_wn2 0.6
set lg_wp2 1.2
set lg_wp3 1.8

# Long inverters of the dead time's gate sense, which centre the path skew
set dt_l_sense 1.0

# Ramp comparators, pairs at minimum length, tails and loads long
set cmp_l 0.13
set cmp_wn_input 2
set cmp_wp_mirror 1
set cmp_wp_stage 2
set cmp_wp_input 4
set cmp_wn_mirror 0.5
set cmp_wn_stage 1
set cmp_l_tail 2
set cmp_wn_tail 2
set cmp_wn_load 2
set cmp_wp_tail 4
set cmp_wp_load 4

# First inverter of the NMOS comparators, its threshold set high
set cmp_wp_sense 1.2
set cmp_wn_sense 0.15

# Comparator bias, a long PMOS into the tail diode
set cmp_wp_bias 0.3
set cmp_l_bias 4

# Divider strings, wide and short for a few nA in weak inversion
set cmp_w_divider 100
set cmp_l_divider 0.13
set cmp_ng_divider 10
set cmp_w_floor 10
set cmp_ng_floor 1

# Capacitor across each divider stage, for equal division at the ramp frequency
set cmp_w_cap 4
set cmp_l_cap 4

# Power switches, fingers of 10 um at minimum length, as mistyrail size picks them
set sw_l 0.13
set sw_wp 1480
set sw_ngp 148
set sw_wn 470
set sw_ngn 47

# Ask the switch estimate for this many points of efficiency above the
# limit, to cover the switching and ripple losses that it leaves out
set sw_efficiency_margin 10

# Keep half the pulse train's charge drive, 0.1 Vout at the rail's low
# end, over the switches' and the inductor's drop at 20 mA
set sw_headroom_share 0.5

# Run one pulse of the ramp per reference period, or 2 or 4
set pulses_per_period 1

# PMOS gate driver, four stages 6.4 apart, as mistyrail size tapers it
set drv_p_wn1 0.30
set drv_p_wp1 0.60
set drv_p_ngn1 1
set drv_p_ngp1 1
set drv_p_wn2 1.91
set drv_p_wp2 3.82
set drv_p_ngn2 1
set drv_p_ngp2 1
set drv_p_wn3 12.16
set drv_p_wp3 24.33
set drv_p_ngn3 2
set drv_p_ngp3 3
set drv_p_wn4 77.44
set drv_p_wp4 154.88
set drv_p_ngn4 8
set drv_p_ngp4 16

# NMOS gate driver, four stages 4.8 apart, as mistyrail size tapers it
set drv_n_wn1 0.30
set drv_n_wp1 0.60
set drv_n_ngn1 1
set drv_n_ngp1 1
set drv_n_wn2 1.43
set drv_n_wp2 2.87
set drv_n_ngn2 1
set drv_n_ngp2 1
set drv_n_wn3 6.86
set drv_n_wp3 13.72
set drv_n_ngn3 1
set drv_n_ngp3 2
set drv_n_wn4 32.76
set drv_n_wp4 65.52
set drv_n_ngn4 4
set drv_n_ngp4 7
