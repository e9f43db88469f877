# Fixed four-phase design point for the unit tests; edits to the live points must not move them.

[pump]
stages = 3
frequency = 30e6

[stage]
topology = "four_phase"
flying_cap = 1.6e-12
nmos_width = 12.0
nmos_fingers = 3
nmos_length = 0.5
pmos_width = 30.0
pmos_fingers = 5
pmos_length = 0.5
gate_cap_n = 0.25e-12
gate_cap_p = 0.5e-12
clamp_width = 1.5
clamp_length = 0.6

[header]
switch_nmos_width = 8.0
switch_pmos_width = 16.0
pulldown_width = 1.5
inverter_width = 3.0
length = 0.15

[drive]
soft_start = 10e-6
edge_delay = 1e-9
nonoverlap = 2e-9
pump_driver_nmos = 5.0
pump_driver_pmos = 10.0
gate_driver_nmos = 0.8
gate_driver_pmos = 1.6
