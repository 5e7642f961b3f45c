# Sizing file that lacks the flop sizes, for the netlist tests
set dl_l 3
set dl_wn 0.3
set dl_wp 0.6
set dl_clear_w 0.15
set dl_clear_l 0.13
