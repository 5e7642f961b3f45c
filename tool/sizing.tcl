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
