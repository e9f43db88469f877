# The chosen four-phase point, fixed for the layout tests.

[pump]
stages = 3
frequency = 40e6

[stage]
topology = "four_phase"
flying_cap = 1.8e-12
nmos_width = 10.0
nmos_fingers = 2
nmos_length = 0.5
pmos_width = 20.0
pmos_fingers = 4
pmos_length = 0.5
gate_cap_n = 0.3e-12
gate_cap_p = 0.4e-12
clamp_width = 1.0
clamp_length = 0.5

[header]
switch_nmos_width = 10.0
switch_pmos_width = 20.0
pulldown_width = 2.0
inverter_width = 2.0
length = 0.35

[drive]
soft_start = 20e-6
edge_delay = 1.5e-9
nonoverlap = 1.5e-9
pump_driver_nmos = 6.0
pump_driver_pmos = 12.0
gate_driver_nmos = 3.0
gate_driver_pmos = 6.0
