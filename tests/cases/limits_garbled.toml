# Limits file with a corner whose supply lacks its equals sign, for the model tests
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt_cold"
process = "tt"
vdd 1.2
temp = -40
