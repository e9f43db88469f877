Pump core
=========

The pump core is N copies of the four-phase stage (Pump stage) in series, three
for ``specs/pump5v_point.toml``. The design point is the one the regulation
study chose (Regulation): 20 MHz, with each flying capacitor 3.6 pF of two
MIMs. Every stage runs on the same six phases, so
stage k hands its charge to stage k + 1 in the same half period in which its
own input switch refills from stage k - 1. The first stage's input, VIN, comes
from the soft-start rail through the enable-gated header, and the last stage
drives VOUT.

``aleps netlist`` writes the core's schematic,
``build/netlist/pump5v_core.spice``, as one instance per stage (XS1 to XS3, no
multiplier). The nets between the stages are V1 and V2.

.. list-table:: Ports of pump5v_core
   :header-rows: 1

   * - port
     - role
   * - VIN
     - input of stage 1, from the header
   * - VOUT
     - output of the last stage
   * - PH1, PH2
     - pump phases, bottom plates of the flying capacitors
   * - PN1, PN2
     - gate phases of the input switches
   * - PP1, PP2
     - gate phases of the output switches
   * - VSS
     - substrate

Layout
------

``aleps layout`` writes ``build/layout/pump5v_core.tcl`` with the stage count
taken from the design point. The script places the stage cell N times with no
gap, so the stages' IO tracks join stage k's OUT to stage k + 1's IN and the
seven rails run the length of the row on metal2 (the phases) and metal1
(VSS). Each stage keeps its own deep n-well pocket and n-well ring, with the
stage's MIMs between it and the next one. The core labels its ports on metal at the row
ends, and as probe nets every stage output (V1, V2) and every pump and gate
node (S1_X1 to S3_GP2) on a short piece of metal2 of its own over the stage's
track, so that the labels name nets of the top cell. After LVS signoff uses
the schematic's names, so the bench sees xs1_x1 to xs3_gp2, v1 and v2. The
wells need no labels, because each p-well is its stage's input and each
n-well its stage's output.

For the design point the row is 413.52 x 56.34 um, three stages of 137.84 um.

Substrate ring
--------------

A p+ substrate tap ring tied to VSS runs around the row. It holds the
substrate at VSS around the pump, so that substrate current from the wells
returns to VSS close to where it enters and does not lift the substrate
under the neighbouring circuits (in the block, the drivers and comparators).
Every deep n-well pocket and its n-well ring lie inside it.

The ring is 0.5 um of tap (psd) with a licon and mcon strip along each side,
li and metal1 over its whole length, and its inner edge 1.0 um outside the
row. On the bottom side the metal1 is widened into a strap that reaches the
stages' VSS rail, so the ring is VSS wherever the rail is. The contact
strips stop 0.8 um short of each corner, so that the strips of two sides
stay apart.

``aleps.layout.core.guard_ring`` gives the ring's outer box from the design
point, and the core script draws it there. For the design point it is
-1.5, -1.5 to 415.02, 57.84 um. The signoff run of this change
(``signoff run signoff/pump5v.toml -v``) reports
``pump5v_core.area_um2 = 24835``, 1,537 um2 more than the row alone, and
``pump5v_stage.area_um2 = 7728``, and passes drc, lvs and pex for the core as
well as for the stage.

The ring costs a little input current. We measured this on the 40 MHz core of
one MIM a flying capacitor, before the point moved. In the extracted netlist of that run
the six phase nets have 5.9 fF more to VSS in total than without the ring
(0.3 to 1.5 fF each, not traced to the pieces of the ring they face), which at 1.8 V and 40 MHz is 0.42 uA. The core bench reads
186.52 uA at tt against 186.10 uA without the ring, and 172.7 to 200.3 uA
over the corners against 172.5 to 199.4 uA. The levels, forward biases, MIM
voltages, ripple, drift and t90 moved by less than 0.3 %, and each part of
the input current (VDD, rail, phase inputs) by at most 0.43 uA. The driver
edges moved by up to 2.5 % (0.005 ns of PN1's fall at tt).

The guard-ring check
~~~~~~~~~~~~~~~~~~~~

``aleps check-guard GDS CELL`` reads the GDS with KLayout and fails unless a
closed p+ substrate tap ring, contacted up to metal1 and connected to a VSS
label of the cell itself, holds every device (diffusion, poly and MIM) of
the cell. A p+ tap inside an n-well or a deep n-well is a well tap, not part
of a substrate ring. The ring must be at least the kit's minimum tap width,
0.15 um. The check prints each ring's box, width, contact count and net, the
gates and MIMs it holds, and any gap, and it fails on a file it cannot read.
One licon, mcon and metal1 stack on the ring is enough for the check, which
holds no contact pitch along the ring. With ``--point`` it also requires a
guard ring with the generator's box and width. ``make check`` runs it on the built core with the design point:

.. code-block:: none

   ring: box -1.5 -1.5 415.02 57.84 um, width 0.5 um, 2780 contacts, tied to VSS, guards every device
   devices: 48 gates and 24 MIMs enclosed, 0 outside
   narrowest guard ring: 0.5 um (kit minimum tap width 0.15 um)
   gaps: none
   generator ring: box -1.5 -1.5 415.02 57.84 um, width 0.5 um
   guard ring: PASS

The counts agree with the design point: a stage has 16 gate fingers (two
2-finger NMOS, two 4-finger PMOS and four clamps) and eight MIMs (two for
each flying capacitor and the four gate capacitors), so three stages give 48
and 24.

The fault missing_guard_ring (``tests/faults/missing_guard_ring.patch``)
takes the ring out of the core script. signoff plants it in a copy of the
project, rebuilds the layout with ``make layout`` and runs the check on the
rebuilt core, which must print
``guard ring: FAIL: no closed p+ substrate tap ring around pump5v_core``.

The core bench
--------------

``benches/core.py`` is a signoff command bench (``core`` in
``signoff/pump5v.toml``). signoff runs it once per corner on the extracted
core, and with ``--schematic`` on the schematic. It builds the chain study's
circuit around the netlist signoff gives it: the header, the phase drivers of
kit devices fed by ideal inputs, the ideal soft-start rail and the block's own
load at VOUT (20 pF, the 40 pF tank to VDD, the 5 MOhm divider and the 20 uA
sink in the loaded part). The two well diodes of each stage are added with
the drawn geometry from ``aleps.layout.stage.well_junctions`` (p-well
89.06 um2 and 39 um, deep n-well with its ring 342.99 um2 and 87.2 um),
because extraction gives no well junctions. Current senses sit only at VIN
and VOUT, since an extracted core has no place for the chain study's senses
between stages.

The sequence is the chain study's up to the end of its restart part, with a
longer load part. At 20 MHz it is idle from the DC operating point with EN
low, EN rising at 0.3 us (six periods) with a 20 us soft start, the 20 uA load
from 30.3 us, EN falling at 44.3 us, EN rising again at 45.3 us, and the stop
at 52.3 us. The open-loop output settles with a time constant of about 1.7 us
at ss_low_hot (Rout near 25 kOhm on 60 pF and more). On the 40 MHz core the
chain study's 10 us of load left 5.45 mV between the last two windows there,
over the 5 mV of the settled row, and 14 us left 0.48 mV. At the design point
the drift is 0.05 to 0.50 mV. signoff takes a figure that lies far under its
limit for one printed without its unit prefix, so the bench lists drift_mv in
``as_printed``.
The figures are those of the chain study, printed as name = value: the largest
forward bias of any junction (fwd_startup_v, fwd_load_v, fwd_restart_v,
fwd_max_v), the largest voltage across a MIM and across a 5 V and a 1.8 V gate
oxide, the unloaded and loaded levels with ripple and drift, t90, the input
current by supply, the charge through VOUT in a gap, the least switch drive,
the driver edges, and the simulated and wall time. The readable report goes to
``core_report.txt`` in the run folder.

The core's own rows in ``signoff/pump5v.toml`` hold the figures that have a
limit in the specification: core_well_forward (0.5 V), core_mim_stress (5 V),
core_vout_load (4.5 V), core_ripple (40 mV), core_input_current (150 uA),
core_settle (50 us) and core_load_settled (5 mV). The core runs open loop,
so the level, MIM and input current rows judge a pump that is not yet
regulated.

Results
-------

The extracted figures come from ``python3 benches/core_corners.py --corners
tt,ss_low_cold,ss_low_hot,ff_high_cold,ff_high_hot,fs_high_hot,ff_high_cold_lowcap
--netlist build/extracted/pump5v_core.spice --workers 7``, whose report is
``benches/results/core_corners.txt``. The runner gives the bench the models,
temperature and parameters of each corner in the form signoff writes them, and
``build/extracted/`` holds a copy of the netlists of the signoff run of this
change (``build/signoff/pump5v/netlists/``). At the four locked corners the
runner's figures are those of the signoff run, digit for digit at tt, which we
compared in full. The crossings run outside CI:

* ff_high_hot and fs_high_hot (1.98 V, 125 C) with the passives of the locked
  ff corner, low resistors and high capacitors, which draw the most current;
* ff_high_cold_lowcap (1.98 V, -40 C) with the passives of the ss corners,
  high resistors and low capacitors, so the strongest devices pump the
  smallest flying capacitors, which is worst for the junction rule.

The schematic figures come from the same command on
``build/netlist/pump5v_stage.spice build/netlist/pump5v_core.spice``
(``benches/results/core_corners_schematic.txt``). The schematic has no drain
and source areas, so the bench adds the chain study's estimate (0.29 um of
diffusion a finger end) there. Without it a schematic run at ss_low_cold of
the 40 MHz core stopped at 3.93 us with "timestep too small".

.. list-table:: pump5v_core at the design point, extracted / schematic
   :header-rows: 1

   * - figure
     - tt
     - ss_low_cold
     - ss_low_hot
     - ff_high_cold
     - ff_high_hot
     - fs_high_hot
     - ff_high_cold_lowcap
   * - largest forward bias (V)
     - 0.235 / 0.264
     - 0.233 / 0.256
     - 0.239 / 0.257
     - 0.238 / 0.285
     - 0.240 / 0.279
     - 0.239 / 0.260
     - 0.272 / 0.323
   * - of which at 20 uA (V)
     - 0.193 / 0.222
     - 0.199 / 0.220
     - 0.206 / 0.223
     - 0.191 / 0.235
     - 0.209 / 0.231
     - 0.201 / 0.211
     - 0.222 / 0.269
   * - largest across a MIM (V)
     - 5.53 / 5.45
     - 4.98 / 4.90
     - 4.98 / 4.90
     - 6.07 / 5.99
     - 6.07 / 5.99
     - 6.07 / 5.99
     - 6.10 / 6.00
   * - 1.8 V oxide of a driver (V)
     - 1.89 / 1.89
     - 1.70 / 1.70
     - 1.70 / 1.71
     - 2.08 / 2.09
     - 2.08 / 2.10
     - 2.08 / 2.10
     - 2.08 / 2.09
   * - unloaded VOUT (V)
     - 7.102 / 7.123
     - 6.381 / 6.402
     - 6.376 / 6.396
     - 7.824 / 7.846
     - 7.817 / 7.840
     - 7.815 / 7.837
     - 7.800 / 7.826
   * - VOUT at 20 uA, mean (V)
     - 6.692 / 6.700
     - 5.913 / 5.922
     - 5.886 / 5.897
     - 7.467 / 7.475
     - 7.445 / 7.457
     - 7.441 / 7.452
     - 7.358 / 7.361
   * - ripple at 20 uA (mV)
     - 3.42 / 3.57
     - 3.27 / 3.51
     - 3.01 / 3.16
     - 4.03 / 4.15
     - 3.32 / 3.39
     - 3.30 / 3.39
     - 4.64 / 4.89
   * - drift at 20 uA (mV)
     - 0.14 / 0.18
     - 0.36 / 0.42
     - 0.50 / 0.55
     - 0.05 / 0.07
     - 0.07 / 0.09
     - 0.08 / 0.09
     - 0.25 / 0.35
   * - t90 (us)
     - 19.43 / 19.46
     - 19.62 / 19.64
     - 19.70 / 19.71
     - 19.26 / 19.30
     - 19.31 / 19.33
     - 19.31 / 19.34
     - 19.51 / 19.58
   * - input current at 20 uA (uA)
     - 150.2 / 104.4
     - 141.5 / 100.6
     - 143.1 / 102.3
     - 157.8 / 107.2
     - 168.5 / 118.1
     - 172.4 / 122.1
     - 157.0 / 106.8
   * - from VDD, rail, phase inputs (uA)
     - 31.8, 114.1, 4.4 / 9.4, 90.8, 4.3
     - 27.8, 110.3, 3.4 / 7.7, 89.4, 3.4
     - 28.4, 110.8, 3.8 / 8.4, 90.1, 3.8
     - 35.3, 117.7, 4.8 / 10.5, 91.8, 4.8
     - 38.0, 125.3, 5.3 / 13.3, 99.7, 5.2
     - 36.5, 130.6, 5.3 / 11.8, 105.1, 5.2
     - 34.8, 117.4, 4.8 / 10.3, 91.7, 4.8
   * - least PMOS / NMOS switch drive (V)
     - 1.581, 1.505 / 1.682, 1.682
     - 1.417, 1.329 / 1.515, 1.506
     - 1.408, 1.329 / 1.506, 1.503
     - 1.757, 1.685 / 1.858, 1.861
     - 1.752, 1.683 / 1.852, 1.859
     - 1.752, 1.687 / 1.852, 1.864
     - 1.704, 1.615 / 1.827, 1.829
   * - PH1 edge, rise and fall (ns)
     - 0.37, 0.23 / 0.10, 0.05
     - 0.44, 0.25 / 0.11, 0.06
     - 0.52, 0.30 / 0.13, 0.07
     - 0.27, 0.16 / 0.08, 0.05
     - 0.34, 0.24 / 0.10, 0.06
     - 0.36, 0.25 / 0.10, 0.06
     - 0.27, 0.16 / 0.08, 0.05

Every junction stays at or under 0.272 V, the worst at the low-capacitor
crossing as expected, and the output at 20 uA stays 1.38 V or more above the
4.5 V row open loop. The least switch drive at ss_low_cold is 1.417 V PMOS and
1.329 V NMOS, against 1.458 and 1.391 V on the 40 MHz core, so the PMOS keeps
0.17 V over its 1.151 V threshold plus the 0.1 V of R1. The row is nearly
twice as long and every phase rail carries more wiring, so the phase edges
into the core are slower (at tt PH1 rises in 0.37 ns against 0.25 ns, PP1 in
0.46 ns against 0.36 ns). We did not trace the lower drive to the edges.
Ripple is higher than at 40 MHz (3.0 to 4.6 mV against 1.8 to 2.1 mV),
because the output droops for a half period of twice the length between
packets.

From schematic to extracted
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Extraction adds 41 to 51 uA to the input current, against 47 to 58 uA on the
40 MHz core. The rail gives 21 to 26 uA of it, VDD 20 to 25 uA, and the phase
inputs at most 0.14 uA. Per volt and per hertz the wiring costs more here,
because each pump phase now carries six bottom plates, but the clock is half,
so the sum falls. Extraction lowers the levels by 3 to 26 mV and the switch
drive by 0.10 to 0.21 V, makes the PH1 edges three to five times slower, and
lowers the largest forward bias by 0.02 to 0.05 V. We did not separate the
edges from the wiring's share of the forward bias.

Beside the study's prediction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The regulation study ran this extracted core under the amplitude loop
(amplitude_20mhz, Regulation) at tt, ss_low_cold and fs_high_hot, with every
slot firing as in this bench, but at VP near 1.38 V. From its unloaded and
20 uA windows the plant VOUT = G VP - R I gives V0 = G VDD and R. The rail
gives (N + 1) I for the transfer and a parasitic part that scales with VP,
and VDD and the phase inputs do not depend on VP. ``python3
benches/study/core_prediction.py --study
benches/study/results/regulation_amplitude_20mhz.txt --bench
benches/results/core_corners.txt --point specs/pump5v_point.toml`` makes
``benches/results/core_prediction.txt``:

.. list-table:: The study's prediction / core bench, extracted
   :header-rows: 1

   * - figure
     - tt
     - ss_low_cold
     - fs_high_hot
   * - unloaded VOUT (V)
     - 7.093 / 7.102
     - 6.377 / 6.381
     - 7.809 / 7.815
   * - VOUT at 20 uA, mean (V)
     - 6.674 / 6.692
     - 5.900 / 5.913
     - 7.420 / 7.441
   * - output resistance (kOhm)
     - 21.05 / 20.55
     - 24.00 / 23.53
     - 19.50 / 18.78
   * - input current at 20 uA (uA)
     - 149.7 / 150.2
     - 141.2 / 141.5
     - 159.3 / 172.4
   * - from the rail (uA)
     - 113.9 / 114.1
     - 110.1 / 110.3
     - 118.0 / 130.6 (10.7 % over)
   * - from VDD (uA)
     - 31.8 / 31.8
     - 27.8 / 27.8
     - 36.5 / 36.5
   * - from the phase inputs (uA)
     - 4.00 / 4.39
     - 3.31 / 3.43
     - 4.81 / 5.26

Everything agrees within 10 % except the rail at fs_high_hot, 12.7 uA over
the prediction. This miss does not come from the layout. The study and the
bench run the same extracted netlist, so no net gained capacitance between
the two. The schematic shows the same excess: its rail at fs_high_hot is
105.1 uA against 91.9 uA scaled from tt. Two probes on a copy of the
fs_high_hot deck located it further:

* without the six well diodes the rail still draws 130.6 uA;
* at 27 C, with everything else as at fs_high_hot, it draws 118.6 uA, which
  is the prediction.

So the excess is a current in the transistors at 125 C that grows with the
levels. The study saw little of it at VOUT = 5 V, and ff_high_hot has 7 uA of
it. We did not find which device carries it. No layout change was tried,
since the wiring is not its cause. The phase inputs read 4 to 10 % over the
study, which we did not trace.

Hand check of the loaded output
-------------------------------

At tt the extracted core gives 7.102 V with only the divider (1.42 uA) and
6.692 V at 21.34 uA, so its output resistance is 0.410 V / 19.92 uA =
20.55 kOhm and its open-loop level V0 = 7.131 V. By hand, each pump node has
its two 1.80 pF MIMs plus 160 fF of extracted wiring to its own phase in
parallel, so C = 3.76 pF, and 50 fF to everything else (31 fF of switch
junctions and overlaps found in Pump stage topology, plus 19 fF of extracted
wiring), so g = 3.76 / 3.81 = 0.987. Then V0 = VDD (1 + N g) = 1.8 x 3.960 =
7.128 V and Rout = N / (2 C f) = 3 / (2 x 3.76 pF x 20 MHz) = 19.95 kOhm,
which give 7.100 V at 1.42 uA and 6.703 V at 21.34 uA, 2 and 10 mV from the
simulation. A factor of 2 in Rout would move the loaded level to 6.28 or
6.92 V, and a stage with its phases swapped stops transferring, which takes
at least its own gain, g VDD = 1.78 V, off V0.

The 160 fF of wiring between a flying capacitor's plates is what Magic finds
between the top plate's metal4 and the bottom plate's metal3 over its two
MIMs, 80 fF each, and the gate capacitors get 14 and 18 fF in the same way.
The kit's Magic technology file counts metal4 over metal3 at 84 aF/um2, and it
keeps the capm on a plane of its own outside the stack between metal3 and
metal4, so nothing shields the two there. The capm plate, tied to the metal4
by its via3, does shield them in silicon, and the kit's MIM model already
holds the capm to metal3 capacitance. So we take the 160 fF to be counted
twice. Without it C = 3.60 pF, Rout = 20.83 kOhm and the hand calculation
gives 6.681 V at 21.34 uA, so the extracted loaded level reads about 22 mV
high at tt. No row is near enough to its limit for that to matter, so it is
noted here and not listed.

The model of Pump core model makes this hand check at every corner from the
extracted wiring (``aleps predict``). Against the core bench it gives the
levels within 0.7 %, the output resistance within 9 % and each part of the
input current within 8 %, except the phase inputs at ss_low_cold, 15.6 % over.

The rail's parasitic current follows from the extracted wiring in the way of
Regulation, Hand checks (the pump phases to fixed nets and to each other, the
pump nodes' wiring, the switch and driver junctions): 868.6 fF a volt, of
which 354.6 fF is the pump phases to fixed nets. At 1.8 V and 20 MHz that is
31.3 uA, against 114.08 - 4 x 21.34 = 28.7 uA in the bench at tt, 9 % apart.

Input current
-------------

The bench counts the charge of an ideal phase input only while its level rises
or stays high, which is what a CMOS pre-driver draws from its supply. At the
design point the core draws 141.5 to 157.8 uA at the locked corners and up to
172.4 uA at the crossings, so core_input_current fails at tt by 0.25 uA, at
ff_high_cold and at every crossing. The 40 MHz core drew 169.3 to
194.2 uA in the same count. At tt the rail gives 85.3 uA of charge transfer
and 28.7 uA of parasitics, VDD 31.8 uA for the gate phases and the phase
inputs 4.4 uA.

This is the open-loop pump at VP = VDD with every slot firing and no
recycling, which the block does not run. In the regulation study the same
core at VP = 1.45 V, with pulse skipping and recycling, drew 105.8 to
113.7 uA. The row stays in signoff/pending until the block's own input
current row replaces it.

The extra of the layout over the schematic is the wiring of the phase rails,
the bottom plates and the gate nodes, as on the 40 MHz core (Regulation, Hand
checks). On the 40 MHz core we tried the rails once. With 1.4 um between all
six rails instead of 0.6 um and the gate phase rails 0.5 um wide instead of
0.8 um, the coupling between neighbouring phases fell by a third, but their
capacitance to VSS, which is mostly the gate capacitors' bottom plates, did
not move. The core then drew 4.9 uA less at tt and 3.9 uA less at
ff_high_cold (``signoff sim signoff/pump5v.toml core --corner
tt,ff_high_cold`` with the first, 10 us load part), for 143 um2 more a stage.
We kept the denser rails, because the area row is as tight as this one once
the tank is added. At 20 MHz the same change would save about half as much,
which would bring tt under 150 uA but not ff_high_cold. It was not built at
this point.

MIM stress
----------

core_mim_stress fails at tt, ff_high_cold and the crossings with 5.53 to
6.10 V across stage 3's PMOS gate capacitor (CP2). That capacitor sees VOUT
less about 0.9 VDD (1.6 V at tt, 1.8 V at ff_high_cold), so it fails only
because the open-loop output runs at 7.1 to 7.8 V. In regulation at 5 V it
would see 3.2 to 3.4 V, and the regulation study gives at most 3.86 V across
any MIM over its whole sequence.

It is in signoff/pending with its values.

Chain study at the design point
-------------------------------

The chain study of Pump stage topology ran three schematic stages of the
design point through its whole sequence, loaded start-up and wind-down
included (``python3 benches/study/chain.py --point specs/pump5v_point.toml
--build build/study/chain_pump5v_point --workers 4 --out
benches/study/results/pump5v_point.txt``, 3.6 minutes for the four corners at
once). The largest forward bias is
0.379 V at tt, 0.391 V at ss_low_cold, 0.387 V at ss_low_hot and 0.387 V at
ff_high_cold, each an n+ to p-well junction of stage 2 in the loaded start-up,
against 0.373 to 0.397 V for the 40 MHz point. The largest MIM voltage is
4.90 to 5.99 V open loop. The loaded start-up has no extracted counterpart
yet.

Cost of the bench
-----------------

Each run simulates 52.3 us with one ngspice thread. With seven runs at once
on the eight cores of this machine, the extracted corners took 82.0 to 89.1 s,
1.57 to 1.70 s a simulated microsecond, and the schematic corners 65.8 to
76.9 s. The 40 MHz core cost 3.4 to 4.1 s a microsecond, so halving the clock
more than halves the cost. The signoff run of this change ran the spec check,
four corners at once, in 94 s.

Not run
-------

* Mismatch.
* Wire resistance (pex extracts capacitance only). By hand a metal2 phase rail
  of 0.8 um at 0.125 Ohm a square is about 54 Ohm from the row's left end to
  the middle of stage 3 of the longer row, an Elmore delay of about 0.4 ns with
  3.76 pF a stage, against driver edges of 0.27 to 0.52 ns. That is no longer
  small against the 3 ns gap between windows, and needs an RC extraction
  before the drivers are placed.
* The real drivers, rail regulator and comparators: the rail and the phase
  inputs are still ideal sources.
* The loaded start-up, unloaded and wind-down parts of the chain study, which
  the bench leaves out to fit CI. The chain study's largest figure, 0.391 V in
  its loaded start-up, has no extracted counterpart yet.
