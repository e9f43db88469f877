# The first signed-off cross-coupled point, fixed for the unit tests.

[pump]
stages = 3
frequency = 30e6

[stage]
topology = "cross_coupled"
flying_cap = 1.5e-12
nmos_width = 10.0
nmos_fingers = 2
nmos_length = 0.5
pmos_width = 25.0
pmos_fingers = 5
pmos_length = 0.5
selector_width = 2.0
selector_length = 0.5
