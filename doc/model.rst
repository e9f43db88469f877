Pump core model
===============

``aleps.model`` predicts what the pump core does at a corner without running
ngspice. It takes the design point, a corner of the specification (process,
VDD, temperature, resistor and capacitor corner, VREF) and the wiring
capacitance of the point's extracted core, and gives the open-loop levels, the
output resistance, the rail VP that an amplitude loop needs for 5 V, the
overshoot of one packet and the input current by part. Every figure is a hand
formula, so a change of clock, flying capacitor or driver width can be judged
before it is laid out and simulated.

.. code-block:: none

   aleps predict --point specs/pump5v_point.toml

prints every figure at every locked corner of ``signoff/pump5v.limits.toml``,
a column a corner (``--limits`` takes another file of ``[[corner]]`` tables).
For the design point at tt it gives g = 0.9858, V0 = 7.123 V, Rout =
19.95 kOhm, 6.698 V at 20 uA open loop, VP = 1.369 V in regulation and
153.9 uA of input current open loop, 145.0 uA in regulation.

The model
---------

The pump is three stages (N) at the clock f. Each pump node has its flying
capacitor and the wiring between its plates, C, and it is loaded by its other
wiring and the switches. At a corner:

.. list-table:: Figures and their formulas
   :header-rows: 1

   * - figure
     - formula
   * - flying capacitance
     - C = n c_a (s + d_w)^2 + C_own, for n MIMs of side s at the corner's
       c_a and d_w, with C_own the extracted wiring to the node's own phase
   * - stage gain
     - g = (C - C_anti) / (C + C_fixed + C_j + C_anti), the mean over the 2N
       pump nodes
   * - open-loop level
     - V0 = VDD (1 + N g), with VP = VDD
   * - output resistance
     - Rout = N / (2 f C)
   * - VOUT with a sink I_sink
     - (V0 - Rout I_sink) / (1 + Rout / 5 MOhm), with I_sink = 0 for the
       level with the divider alone and 20 uA for the loaded level
   * - target
     - VT = 5.0 V x VREF / 1.2 V
   * - regulated rail
     - VP = (VT + Rout I) / (1 + N g), with I = 20 uA + VT / 5 MOhm
   * - overshoot of one packet
     - I / (2 f C)
   * - input current
     - (N + 1) I + f VP C_rail + f VDD C_gate + f VDD C_drv

C_anti is the node's wiring to nets that move against it (the other pump
phase and the other branch's node), C_fixed the rest of its wiring and C_j the
switch junctions. The four parts of the input current are:

* Charge transfer, (N + 1) I. The rail feeds VIN and every bottom plate.
* The pump phases, f VP C_rail, with C_rail counted as in Regulation, Hand
  checks: 4 C between PH1 and PH2, C from each pump phase to fixed nets, 4 C
  from a pump phase to the other branch's nodes, g times each pump node's
  wiring and switch junctions, and the drains of the two pump drivers.
* The gate phases, f VDD C_gate. Each gate phase pays its wiring to fixed nets
  once a period. Two gate phases that move at different instants pay the
  wiring between them once each (2 C), and the pairs that move at the same
  instant in opposite directions, PN1 with PP2 and PN2 with PP1, pay 4 C. Each
  gate node adds its gate capacitor, with the wiring in parallel, in series
  with the node's own load (its wiring, and the gate oxide of its switch and
  of the clamp of the other branch). The drains of the four gate drivers are
  added.
* The driver inputs, f VDD C_drv, with C_drv the gate width of the two pump
  and four gate drivers of the point's ``[drive]`` at a figure per um.

The pump phases scale with VP and f, the gate phases and driver inputs with
VDD and f, and the transfer with neither. Open loop VP is VDD, which is what
the core bench runs. In regulation only VP and I change, so the gate phases
and the driver inputs are the same as open loop.

The own-phase wiring of a pump node is about 80 fF a MIM, which Pump core,
Hand check of the loaded output, takes to be counted twice by the extraction.
The model keeps it, because it predicts the simulation of the extracted
netlist. Without it the loaded level at tt would be about 22 mV lower.

The model holds no switch resistance, so Rout is the slow-switching limit,
and no header drop, well leakage, temperature, charge recycling or pulse
skipping.

Hand constants
--------------

.. list-table:: Constants of ``aleps.model`` and ``aleps.parasitics``
   :header-rows: 1

   * - name
     - value
     - what it is, and where it comes from
   * - SWITCH_JUNCTIONS
     - 31 fF
     - switch junctions and overlaps on one pump node, read from the
       open-loop level of the chain study on the 40 MHz schematic (Pump
       stage topology)
   * - DRIVER_JUNCTIONS
     - 15 fF
     - drains of one pump phase driver (6 um NMOS, 12 um PMOS, 6 um
       follower), about 1 fF/um2 and 0.25 fF/um with 0.29 um of diffusion a
       side
   * - GATE_DRIVER_JUNCTIONS
     - 6 fF
     - drains of one gate phase driver (3 um NMOS, 6 um PMOS) at the same
       figures
   * - THICK_OXIDE
     - 2.96 fF/um2
     - 5 V gate oxide, epsrox 3.9 over toxe 11.6 to 11.75 nm of the kit's
       g5v0d10v5 models
   * - DRIVER_GATE
     - 1.7 fF/um
     - input of a phase driver per um of width: 8.3 fF/um2 of thin oxide
       (toxe 4.15 nm) over L = 0.15 um, and 0.25 fF/um of overlap at each
       side (cgso, cgdo of nfet_01v8)
   * - MIM_CORNERS
     - 2.00, 1.78, 2.23 fF/um2 and 0.15, 0.055, 0.245 um
     - sw_cap_mim_ca and sw_cap_mim_dw of the kit's
       ``parameters_cap_nom``, ``_low`` and ``_high`` at corner_factor 1, so
       a 29.85 um MIM is 1.800, 1.592 and 2.020 pF
   * - LOAD, DIVIDER, TARGET
     - 20 uA, 5 MOhm, 5.0 V at VREF = 1.2 V
     - the block's load and output of the specification

We fitted no constant on the runs compared below. The one constant that comes
from a simulation, the 31 fF, was read from the chain study on the 40 MHz
schematic, which is left out of the comparison. A test reads the kit's
MIM parameters and checks them against MIM_CORNERS.

The wiring data
---------------

``python -m aleps.parasitics NETLIST --point P --out FILE`` reads Magic's
capacitors between net pairs inside ``.subckt pump5v_core`` and writes a TOML
file of the wiring of each net, summed by what the other end of each pair is.
The hand checks of the regulation study read the netlist through the same
module.

.. list-table:: Tables of a data file (farad)
   :header-rows: 1

   * - table
     - keys
   * - ``[pump_phase.ph1]``, ``ph2``
     - fixed, pump_phase, own_nodes, other_branch_nodes
   * - ``[pump_node.xs1_x1]`` to ``xs3_x2``
     - fixed, own_phase, other_phase, own_branch_nodes, other_branch_nodes
   * - ``[gate_phase.pn1]`` to ``pp2``
     - fixed, own_nodes, and one key for each other gate phase
   * - ``[gate_node.xs1_gn1]`` to ``xs3_gp2``
     - fixed, own_phase

A net is fixed when it does not move with the net's own edges, so for a pump
phase the gate nets count as fixed and for a gate net the pump nets do. The
file starts with the command that wrote it and its netlist, and its
``[stage]`` table holds every stage size of the point with the flying
capacitor's MIM count and side. The script refuses a netlist whose stage
count, flying MIMs or gate MIMs differ from the point's. The model refuses a
data file whose stage differs from the point's in any size, and one with a
missing net or key, a negative or non-numeric value, or unreadable TOML.

Two data files are installed with the package. Without ``--data``, ``aleps
predict`` takes the one whose stage matches the point and fails when none
does.

.. list-table:: Committed data files
   :header-rows: 1

   * - file
     - point
     - netlist
   * - ``pump5v_core_20mhz.toml``
     - design point, 20 MHz, 3.6 pF of two MIMs
     - the signoff run of the design point (``build/extracted/``), the same
       netlist the core bench and the 20 MHz regulation study ran
   * - ``pump5v_core_40mhz.toml``
     - ``specs/candidates/four_phase_40mhz.toml``, 1.8 pF of one MIM
     - ``build/study/extracted/four_phase_40mhz/``, the netlist the 40 MHz
       regulation study ran

A stage of another size needs its extracted core, and the data go in with
``--data``.

Against simulation
------------------

``python3 benches/model_check.py --out benches/results/model_check.txt``
puts the model beside four sets of runs, figure by figure, and lists every
figure more than 15 % off. The runs are:

* the core bench of the design point at the four locked corners and the
  crossings ff_high_hot, fs_high_hot and ff_high_cold_lowcap
  (``benches/results/core_corners.txt``, Pump core, Results), with the 20 MHz
  data;
* the amplitude loop of the regulation study at 20 MHz, amplitude_20mhz at
  tt, ss_low_cold and fs_high_hot, with the 20 MHz data, and its gain G and
  resistance R from the plant fit of ``regulation_table.py``;
* the core bench of the 40 MHz point at the locked corners as it stood in
  Pump core, Results before the point moved to 20 MHz, with the 40 MHz data.
  Its phase inputs were counted at every instant the source gave current
  (Pump core, Input current), so only the tt total of the later count,
  182.5 uA, and the phase inputs it implies are compared. That run had no
  substrate ring, which the 40 MHz data hold (5.9 fF, about 0.4 uA);
* the amplitude loop at 40 MHz, amplitude_40mhz, at the four locked corners
  and ff_high_hot and fs_high_hot, with the 40 MHz data.

For the core bench the output resistance is read from the two levels as in
Pump core, Hand check of the loaded output. The overshoot is set beside the
largest forward bias in the steady 20 uA window, as Regulation, Hand checks
does.

.. list-table:: Model against simulation, difference in % of the simulated
   figure, least to greatest over the corners
   :header-rows: 1

   * - figure
     - core bench, 20 MHz (7 corners)
     - amplitude loop, 20 MHz (3)
     - core bench, 40 MHz (4)
     - amplitude loop, 40 MHz (6)
   * - VOUT with the divider alone
     - -0.1 to 0.0
     -
     - -0.3 to -0.1
     -
   * - VOUT at 20 uA, open loop
     - -0.2 to +0.7
     -
     - -0.2 to +0.9
     -
   * - VP at 20 uA
     -
     - -0.7 to -0.4
     -
     - -1.4 to -0.3
   * - gain from VP to VOUT
     -
     - -0.1 to +0.1
     -
     - -0.1 to +0.1
   * - output resistance
     - -8.8 to +1.0
     - -8.4 to -5.2
     - -12.1 to -1.1
     - -14.2 to -2.8
   * - input current
     - -6.3 to +3.3
     - +0.9 to +3.2
     - +3.9 (tt)
     - +0.8 to +5.2
   * - from the rail
     - -7.8 to +2.5
     - +1.5 to +2.2
     - +3.7 to +4.4
     - +2.5 to +3.8
   * - from VDD (gate phases)
     - -4.6 to +5.3
     - -0.7 to +5.3
     - +3.8 to +7.2
     - -2.8 to +6.6
   * - from the phase or driver inputs
     - -7.9 to +15.6
     - +0.8 to +19.9
     - -2.1 (tt)
     - +0.1 to +19.5
   * - overshoot against the steady forward bias
     -
     - -34.0 to -20.4
     -
     - -36.5 to -23.0

At tt the model gives 7.095 V with the divider alone and 6.698 V at 20 uA
against 7.102 and 6.692 V in the core bench, and 116.7 uA from the rail,
32.8 uA from VDD and 4.41 uA from the phase inputs against 114.1, 31.8 and
4.39 uA.

Misses
~~~~~~

.. list-table:: Figures more than 15 % off
   :header-rows: 1

   * - figure
     - run and corners
     - model / simulated
     - likely cause
   * - driver inputs
     - ss_low_cold: core bench, amplitude_20mhz, amplitude_40mhz
     - 3.97 / 3.43 uA (+15.6 %), 3.97 / 3.31 uA (+19.9 %), 7.93 / 6.64 uA
       (+19.5 %)
     - DRIVER_GATE counts the full oxide over the whole swing. At 1.62 V and
       -40 C the thresholds of the 1.8 V devices take a larger share of the
       swing, so the gates take less charge. The same figure holds within
       11 % at every other corner.
   * - overshoot against the steady forward bias
     - every corner of amplitude_20mhz and amplitude_40mhz
     - 0.125 to 0.157 / 0.190 to 0.210 V (-20 to -37 %)
     - I / (2 f C) is the slow-switching limit. A transfer that does not
       settle in its window starts higher, and the output switch's drop at
       the peak of the transfer adds to the forward bias. Rout reads 3 to
       14 % under the same runs, which points the same way. Regulation, Hand
       checks finds the same 34 to 35 % gap. Not traced further.

Two differences under 15 % have a known cause. The output resistance falls
short most at ss_low_hot (-12 and -14 % at 40 MHz), where the switch drive is
least (Pump core, Results). The rail at the two 125 C crossings reads 4 to 8 %
under the core bench, which is the current in the transistors at 125 C found
in Pump core, Beside the study's prediction.

Not run
-------

* The model against the pulse-skipping scheme or charge recycling, which it
  does not hold.
* A stage other than the two committed cores (for example the 27 MHz core of
  2.7 pF, which is extracted but has no data file).
* A wheel build to check that the data files install, since the machine has
  no ``wheel`` package. They are declared as package data and the editable
  install reads them.
