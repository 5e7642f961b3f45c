# Sizing file that lacks the flop sizes, for the netlist tests
set dl_l 3
set dl_wn 0.3
set dl_wp 0.6
