# Default sizes for the default rail
#
# Every size is in micrometres. The netlist and layout steps read this
# file in a safe interpreter that accepts only `set NAME NUMBER` lines,
# comments and blank lines.

# Delay stage, both inverters alike, length as mistyrail size picks it
set dl_l 3.02
set dl_wn 0.3
set dl_wp 0.6

# Clear device of the delay stage, the kit's smallest NMOS
set dl_clear_w 0.15
set dl_clear_l 0.13

# Sample flop, minimum length logic
set ff_l 0.13
set ff_wn 0.3
set ff_wp 0.6
