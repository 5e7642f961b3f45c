# Sizing file with a garbled fourth line, for the netlist tests
set dl_l 3
set dl_wn 0.3
set dl_wp = 0.6
set ff_l 0.13
set ff_wn 0.3
set ff_wp 0.6
