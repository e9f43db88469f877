Pump core
=========

The pump core is N copies of the four-phase stage (Pump stage) in series, three
for ``specs/pump5v_point.toml``. Every stage runs on the same six phases, so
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
(VSS). Each stage keeps its own deep n-well pocket and n-well ring, about
38 um from the next one. The core labels its ports on metal at the row
ends, and as probe nets every stage output (V1, V2) and every pump and gate
node (S1_X1 to S3_GP2) on a short piece of metal2 of its own over the stage's
track, so that the labels name nets of the top cell. After LVS signoff uses
the schematic's names, so the bench sees xs1_x1 to xs3_gp2, v1 and v2. The
wells need no labels, because each p-well is its stage's input and each
n-well its stage's output.

For the design point the row is 214.26 x 56.34 um.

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
-1.5, -1.5 to 215.76, 57.84 um. The signoff run of this change
(``signoff run signoff/pump5v.toml -j 6``) reports
``pump5v_core.area_um2 = 12961``, 927 um2 more than the row alone, and passes
drc, lvs and pex for the core as well as for the stage.

The ring costs a little input current. In the extracted netlist of that run
the six phase nets have 5.9 fF more to VSS in total than without the ring
(0.3 to 1.5 fF each, not traced to the pieces of the ring they face), which at 1.8 V and 40 MHz is 0.42 uA. The core bench reads
186.52 uA at tt against 186.10 uA without the ring, and 172.7 to 200.3 uA
over the corners against 172.5 to 199.4 uA. The levels, forward biases, MIM
voltages, ripple, drift and t90 moved by less than 0.3 %, and each part of
the input current (VDD, rail, phase inputs) by at most 0.43 uA. The driver
edges moved by up to 2.5 % (0.005 ns of PN1's fall at tt). The Results
table keeps the run without the ring.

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

   ring: box -1.5 -1.5 215.76 57.84 um, width 0.5 um, 1608 contacts, tied to VSS, guards every device
   devices: 48 gates and 18 MIMs enclosed, 0 outside
   narrowest guard ring: 0.5 um (kit minimum tap width 0.15 um)
   gaps: none
   generator ring: box -1.5 -1.5 215.76 57.84 um, width 0.5 um
   guard ring: PASS

The counts agree with the design point: a stage has 16 gate fingers (two
2-finger NMOS, two 4-finger PMOS and four clamps) and six MIMs, so three
stages give 48 and 18.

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
longer load part: idle from the DC operating point with EN low, EN rising at
0.15 us with a 20 us soft start, the 20 uA load from 30.15 us, EN falling at
44.15 us, EN rising again at 45.15 us, and the stop at 52.15 us. The open-loop
output settles with a time constant of about 1.7 us at ss_low_hot (Rout near
25 kOhm on 60 pF and more). The chain study's 10 us of load left 5.45 mV
between the last two windows there on the extracted core (5.86 mV on the
schematic), over the 5 mV of the settled row. With 14 us it leaves 0.48 mV.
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

Extracted: the signoff run of this change (``signoff run signoff/pump5v.toml
-j 4``, four corners at once, one ngspice thread each). Schematic: ``signoff
sim signoff/pump5v.toml core --schematic -j 4`` of the same bench, run at the
same time. The
schematic has no drain and source areas, so the bench adds the chain study's
estimate (0.29 um of diffusion a finger end) there. Without it the schematic
run at ss_low_cold stops at 3.93 us with "timestep too small".

.. list-table:: pump5v_core, extracted / schematic
   :header-rows: 1

   * - figure
     - tt
     - ss_low_cold
     - ss_low_hot
     - ff_high_cold
   * - largest forward bias (V)
     - 0.242 / 0.267
     - 0.239 / 0.258
     - 0.244 / 0.261
     - 0.250 / 0.288
   * - of which at 20 uA (V)
     - 0.202 / 0.225
     - 0.206 / 0.222
     - 0.212 / 0.227
     - 0.202 / 0.238
   * - largest across a MIM (V)
     - 5.43 / 5.40
     - 4.89 / 4.85
     - 4.89 / 4.85
     - 5.98 / 5.95
   * - 1.8 V oxide of a driver (V)
     - 1.87 / 1.89
     - 1.69 / 1.70
     - 1.69 / 1.71
     - 2.06 / 2.09
   * - unloaded VOUT (V)
     - 7.046 / 7.077
     - 6.327 / 6.357
     - 6.318 / 6.347
     - 7.770 / 7.803
   * - VOUT at 20 uA, mean (V)
     - 6.629 / 6.647
     - 5.850 / 5.868
     - 5.810 / 5.830
     - 7.410 / 7.430
   * - ripple at 20 uA (mV)
     - 1.82 / 1.88
     - 1.84 / 1.91
     - 1.75 / 1.83
     - 2.10 / 2.14
   * - drift at 20 uA (mV)
     - 0.11 / 0.14
     - 0.30 / 0.35
     - 0.48 / 0.54
     - 0.03 / 0.04
   * - t90 (us)
     - 19.39 / 19.43
     - 19.59 / 19.62
     - 19.70 / 19.72
     - 19.20 / 19.24
   * - input current at 20 uA (uA)
     - 186.1 / 131.3
     - 172.5 / 125.8
     - 174.6 / 127.2
     - 199.4 / 141.2
   * - from VDD, rail, phase inputs (uA)
     - 50.2, 123.3, 12.6 / 18.8, 96.1, 16.5
     - 43.6, 118.3, 10.6 / 15.5, 94.1, 16.2
     - 44.9, 119.1, 10.5 / 16.8, 95.2, 15.3
     - 55.8, 128.1, 15.4 / 21.0, 97.6, 22.5
   * - least PMOS / NMOS switch drive (V)
     - 1.623, 1.567 / 1.685, 1.682
     - 1.458, 1.391 / 1.520, 1.507
     - 1.450, 1.390 / 1.514, 1.505
     - 1.796, 1.746 / 1.861, 1.861
   * - PH1 edge, rise and fall (ns)
     - 0.25, 0.15 / 0.10, 0.05
     - 0.30, 0.16 / 0.11, 0.06
     - 0.35, 0.21 / 0.13, 0.07
     - 0.19, 0.10 / 0.08, 0.05

The schematic figures agree with the chain study of Pump stage topology to
within its rounding, except three. The forward bias is about 0.02 V higher
here, because the well diodes now have the drawn pocket instead of the first
cell's estimate, and the ripple and drift at 20 uA are lower, because the
longer load part lets the output settle.

Extraction costs the pump little. The levels fall by 18 to 33 mV and the
switch drive by 0.06 to 0.12 V. The largest forward bias falls by 0.02 to 0.04
V, while the driver edges into the extracted rails are two to three times
slower. We did not separate the two. At ss_low_cold the least PMOS drive is
1.458 V, 0.21 V above the 1.151 V threshold plus 0.1 V of R1, and the least
NMOS drive 1.391 V, 0.36 V above its bound. The output at 20 uA stays 1.31 V
or more above the 4.5 V row open loop.

Hand check of the loaded output
-------------------------------

At tt the extracted core gives 7.046 V with only the divider (1.41 uA) and
6.629 V at 21.31 uA, so its output resistance is 0.417 V / 19.90 uA =
20.9 kOhm and its open-loop level V0 = 7.075 V. By hand, each pump node has
the 1.80 pF MIM plus 80 fF of extracted wiring to its own phase in parallel,
so C = 1.88 pF, and 47 fF to everything else (31 fF of switch junctions and
overlaps found in Pump stage topology, plus 16 fF of extracted wiring), so
g = 1.88 / 1.927 = 0.976. Then V0 = VDD (1 + N g) = 1.8 x 3.927 = 7.068 V and
Rout = N / (2 C f) = 3 / (2 x 1.88 pF x 40 MHz) = 19.9 kOhm, which give
7.040 V at 1.41 uA and 6.643 V at 21.31 uA, 6 and 14 mV from the simulation.
A factor of 2 in Rout would move the loaded level to 6.22 or 6.86 V, and a
stage with its phases swapped stops transferring, which takes at least its
own gain, g VDD = 1.76 V, off V0.

The 80 fF of wiring between a flying capacitor's plates is what Magic finds
between the top plate's metal4 and the bottom plate's metal3 over the MIM,
and the gate capacitors get 14 and 18 fF in the same way. The kit's Magic
technology file counts metal4 over metal3 at 84 aF/um2, and it keeps the capm
on a plane of its own outside the stack between metal3 and metal4, so nothing
shields the two there. The capm plate, tied to the metal4 by its via3, does
shield them in silicon, and the kit's MIM model already holds the capm to
metal3 capacitance. So we take the 80 fF to be counted twice. Without it
C = 1.80 pF and the hand calculation gives 6.620 V at 21.31 uA, so the
extracted loaded level reads about 25 mV high at tt. No row is near enough to
its limit for that to matter, so it is noted here and not listed.

Input current
-------------

The bench counts the charge of an ideal phase input only while its level rises
or stays high, which is what a CMOS pre-driver draws from its supply. The
Results table above counted every instant at which the source gave current,
and that also counted the ringing of the source's current in the trapezoidal
integration: in a 3 us run at tt the two counts were 12.4 and 7.9 uA. The
signoff run of this change (``make check``) gives 182.5 uA at tt and 169.3 to
194.2 uA over the corners, with phase inputs of 7.0 to 9.7 uA instead of 10.5
to 15.4 uA. The rail and VDD did not change. The Results table and the
comparison with the schematic below keep the old count.

The extracted core draws 47 to 58 uA more than the schematic, which puts it 22
to 49 uA over the 150 uA row before any regulator, comparator or clock buffer
is added. The rail gives 24 to 30 uA of it and VDD 28 to 35 uA, while the
phase inputs give 4 to 7 uA less. The wiring capacitance of the extracted
netlist (``build/extracted/pump5v_core.spice``) accounts for both by hand, at
1.8 V and 40 MHz:

* Each pump phase net has 55 fF to VSS (its three bottom plates and the
  rail), 24 fF to the other pump phase and about 20 fF to the stage
  terminals. With the two phases in antiphase that is about 18 uA from the
  rail. Each pump node has 16 fF of wiring beyond its MIM, about 7 uA more
  for the six.
* Each gate phase net has 55 to 63 fF of rail and bottom plate, to VSS and to
  the neighbouring gate phase rails, about 16 uA from VDD for the four, and
  each gate node 16 fF of wiring, about 13 uA for the twelve.

We tried the rails once. With 1.4 um between all six rails instead of 0.6 um
and the gate phase rails 0.5 um wide instead of 0.8 um, the coupling between
neighbouring phases fell by a third, but their capacitance to VSS, which is
mostly the gate capacitors' bottom plates, did not move. With the 10 us load
part of the bench's first version, the core then drew 181.1 uA at tt and 195.4
uA at ff_high_cold (``signoff sim signoff/pump5v.toml core --corner
tt,ff_high_cold``), against 186.0 and 199.3 uA with the rails as drawn, so 4.9
and 3.9 uA less, for 143 um2 more a stage. We kept the denser rails, because
the area row is as tight as this one once the tank is added. The gap is a
matter of the block's input current budget, which needs another look before
the drivers are designed. Listed in signoff/pending.

MIM stress
----------

core_mim_stress fails at tt and ff_high_cold with 5.43 and 5.98 V across
stage 3's PMOS gate capacitor (CP2). That capacitor sees VOUT less about
0.9 VDD (1.6 V at tt, 1.8 V at ff_high_cold), so it fails only because the
open-loop output runs at 7.0 to 7.8 V. In regulation at 5 V it would see 3.2
to 3.4 V.

It is in signoff/pending with its values.

Cost of the bench
-----------------

Each run simulates 52.15 us with one ngspice thread. In the extracted signoff
run the four corners took 188.3 s (tt), 215.4 s (ss_low_cold), 178.9 s
(ss_low_hot) and 192.2 s (ff_high_cold) of ngspice wall time, so the
extracted core costs 3.4 to 4.1 s a simulated microsecond. The schematic runs
took 156.6 to 165.4 s, 3.0 to 3.2 s a microsecond. Both ran at once, eight
ngspice threads on the eight cores of this machine. An earlier pair of runs
of the 48.15 us sequence, each on four cores alone, gave 3.4 to 3.6 s a
microsecond extracted and 2.4 to 2.5 s on the schematic, so extraction costs
20 to 40 % more. The whole spec check took 229 s of wall time on four cores.
On the two cores of CI we expect the four corners to take about 7 minutes,
which leaves room in the 60-minute budget for the block's two benches at
about this length.

Not run
-------

* Mismatch and the crossing corners.
* Wire resistance (pex extracts capacitance only). By hand a metal2 phase rail
  of 0.8 um at 0.125 Ohm a square is 28 Ohm from the row's left end to the
  middle of stage 3, an Elmore delay of about 0.1 ns with 1.88 pF a stage,
  against driver edges of 0.15 to 0.35 ns.
* The real drivers, rail regulator and comparators: the rail and the phase
  inputs are still ideal sources.
* The loaded start-up, unloaded and wind-down parts of the chain study, which
  the bench leaves out to fit CI. The chain study's largest figure, 0.397 V in
  its loaded start-up, has no extracted counterpart yet.
