# Default sizes for the default rail
#
# Every size is in micrometres. The netlist and layout steps read this
# file in a safe interpreter that accepts only `set NAME NUMBER` lines,
# comments and blank lines.

# Delay stage, both inverters alike (issue order step 2 re-sizes the length)
set dl_l 3
set dl_wn 0.3
set dl_wp 0.6

# Sample flop, minimum length logic
set ff_l 0.13
set ff_wn 0.3
set ff_wp 0.6
