# Fixed design point for the unit tests; edits to the live point must not move them.

[pump]
stages = 3
frequency = 30e6

[stage]
topology = "cross_coupled"
flying_cap = 1.5e-12
nmos_width = 20.0
nmos_fingers = 4
nmos_length = 0.5
pmos_width = 40.0
pmos_fingers = 8
pmos_length = 0.5
selector_width = 2.0
selector_length = 0.5
