Pump stage
==========

A pump5v stage is a four-phase voltage doubler, chosen in Pump stage topology.
Each branch has a flying capacitor whose bottom plate is driven by its pump
phase (PH1 or PH2) and whose top plate is the pump node (X1 or X2). While a
node is low, its input switch MN1 or MN2 charges it from IN. While it is high,
its output switch MP1 or MP2 hands the charge on to OUT. Every switch gate is
the top plate of a small capacitor driven by a gate phase of its own (PN1,
PN2, PP1, PP2), and a clamp ties each gate node to its terminal while the
other branch's gate node is active. The isolated p-well sits on IN and the
n-well, with the deep n-well, on OUT.

``aleps netlist`` writes ``build/netlist/pump5v_stage.spice`` from
``specs/pump5v_point.toml``, one instance per finger. Its ports are IN, OUT,
PH1, PH2, PN1, PN2, PP1, PP2 and VSS. VSS only ties the substrate.

.. list-table:: Devices of one stage (``specs/pump5v_point.toml``)
   :header-rows: 1

   * - device
     - kind
     - size (W/L, um)
     - body
     - role
   * - MN1, MN2
     - nfet_g5v0d10v5
     - 10/0.5, 2 fingers of 5
     - IN
     - input switches, IN to X1 and X2, gates GN1 and GN2
   * - MP1, MP2
     - pfet_g5v0d10v5
     - 20/0.5, 4 fingers of 5
     - OUT
     - output switches, X1 and X2 to OUT, gates GP1 and GP2
   * - MCN1, MCN2
     - nfet_g5v0d10v5
     - 1/0.5
     - IN
     - clamp GN1 and GN2 to IN
   * - MCP1, MCP2
     - pfet_g5v0d10v5
     - 1/0.5
     - OUT
     - clamp GP1 and GP2 to OUT
   * - CF1, CF2
     - cap_mim_m3_1
     - two of 29.85 x 29.85 each (3.6 pF)
     - none
     - flying capacitors, top plate on X1 and X2
   * - CN1, CN2
     - cap_mim_m3_1
     - 12.1 x 12.1 (0.3 pF)
     - none
     - gate capacitors of MN1 and MN2, top plate on GN1 and GN2
   * - CP1, CP2
     - cap_mim_m3_1
     - 13.99 x 13.99 (0.4 pF)
     - none
     - gate capacitors of MP1 and MP2, top plate on GP1 and GP2

Layout
------

``aleps layout`` writes ``build/layout/pump5v_stage.tcl`` and
``pump5v_core.tcl``, and ``make layout`` runs Magic on both, which writes the
.mag tree and a GDS of each cell into the same folder. Transistors and MIMs
come from the kit's device generators (``magic::gencell``), with 5 um fingers
and gate contacts on top. Wells, taps, wiring and labels are painted by the
script.

The flying capacitors lie over the device row. From the bottom up the cell
holds a p+ substrate tie on a metal1 rail (VSS), the deep n-well pocket with
the device row under CF1 and CF2, the PH1 and PH2 rails, the four gate
capacitors in one row (CN1, CN2 on the left, CP2, CP1 on the right), and the
PN1, PN2, PP1 and PP2 rails. All seven rails run the full width, and IN and
OUT sit on the same metal2 track at the two side edges, so copies abut into a
row with joined rails.

The device row runs, left to right, a p-well tap, MCN1, MCN2, MN1 and MN2 in
the isolated p-well, then an n-well tap, MCP1, MCP2, MP1, MP2 and a second
n-well tap in the n-well. The n-well also forms the ring of the deep n-well.
Five metal2 tracks cross the row: IO (IN over the p-well, OUT over the
n-well), X1, X2, G1 (GN1, then GP1) and G2 (GN2, then GP2). Each source and
drain strip drops a via onto its track, and each gate row comes down on metal1
in the gap to the right of its device. The clamps are only 1 um wide, so the
strip on their terminal reaches the IO track on li below the device.

A 6.6 um channel between CF1 and CF2 carries every top plate down to the
device row. Each top plate leaves on a metal4 tab, runs on metal4 to its
column in the channel (X1 and X2 along the bottom of the cell, the gate nodes
through the band between the PH rails and the gate capacitors), and lands on
its track with a stacked via3 and via2. The p-well ends under the channel,
where the G1 and G2 tracks split between their GN and GP columns. The bottom
plates go up on metal3 to their phase rails. The channel and the gap above the
PH rails are sized by two MIM rules: a bottom plate keeps 1.2 um from other
metal3 (capm.2b_a), and a capacitor keeps 1.34 um from unrelated metal3
(capm.11).

.. list-table:: Pins and probe labels
   :header-rows: 1

   * - net
     - layer
     - where
     - port
   * - IN
     - metal2
     - left edge, IO track
     - 1
   * - OUT
     - metal2
     - right edge, IO track
     - 2
   * - PH1, PH2
     - metal2
     - rails above the flying capacitors
     - 3, 4
   * - PN1, PN2, PP1, PP2
     - metal2
     - rails at the top, in that order upwards
     - 5 to 8
   * - VSS
     - metal1
     - bottom rail
     - 9
   * - X1, X2, GN1, GN2, GP1, GP2
     - metal2
     - their tracks
     - probe

The wells need no labels of their own, because the p-well is IN and the
n-well is OUT.

For ``specs/pump5v_point.toml`` the cell is 137.84 um wide and 56.34 um high,
with each flying capacitor two MIMs along the row (see Flying capacitors of
several MIMs below). The signoff run ``signoff run signoff/pump5v.toml -v``
of the change that moved the point reports ``pump5v_stage.area_um2 = 7728``
and passes drc, lvs and pex for the cell. The device row with its deep n-well
pocket lies under the inner MIMs. The first design point, at 40 MHz with
1.8 pF of one MIM, gave a cell of 71.42 x 56.34 um (4004.2 um2), of which the
MIMs took 2,720 um2 with their bottom plates.

Two traps were found on the way. A finger's middle strip is drawn 0.16 um wide
about the device's centre, and if Magic writes a generated device again after
reading it back (``writeall`` in the core script did), it rounds that contact
away and the strip floats in LVS, so the core script saves only its own cell.
And the generator draws a metal4 strip of the bottom plate up the right edge
of every MIM, so the top-plate tabs of CF1 and the CN capacitors, which leave
from the right part of their plates towards the channel, stay 1.78 um clear
of it.

The stage as a whole, in series, is described in Pump core.

Flying capacitors of several MIMs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The kit's MIM generator stops at 30 um a side, which is 1.818 pF. A larger
flying capacitor is drawn as the fewest equal MIMs in parallel that each fit,
and ``Stage.flying_mims`` gives their count and side. For example 3.6 pF is two
MIMs of 29.85 um, 2.7 pF two of 25.83 um and 5.4 pF three of 29.85 um. Note
that 1.82 pF already needs a 30.02 um square, so it is two MIMs of 21.18 um.
The netlist repeats the instance once a MIM (CF1_1, CF1_2, and so on, never a
multiplier) on the same nets, and the drawn capacitance of a flying capacitor
is the sum over its MIMs. A point whose flying capacitor would need a MIM under
2 um, or more than eight MIMs, is refused, because such a value is most likely
in the wrong unit.

The MIMs of one capacitor lie side by side along the row, from the channel
outwards, with 1.5 um between their bottom plates. That keeps a capacitor
1.7 um from the next bottom plate, over the 1.34 um of capm.11 and the 1.2 um
of capm.2b_a. Every top plate has its own metal4 tab down to the capacitor's
run along the bottom of the cell, which still drops in the channel, and every
bottom plate its own metal3 riser to the phase rail. The inner MIMs, the
channel and the device row move in from the cell edges by one MIM pitch for
each further MIM, so the cell grows in x only. The rails, the substrate tie
and the IO track run the full width as before. The gate capacitors keep to the
cell edges, so their runs in the band grow longer. With one MIM a capacitor the
layout script is the same, byte for byte, as before the split was added.

We checked the two lower-clock candidates of the regulation study, which keep
f C of the design point (``specs/candidates/four_phase_20mhz_3p6.toml`` and
``four_phase_27mhz_2p7.toml``). Each was copied over
``specs/pump5v_point.toml`` in a copy of the project, built with ``make install
&& make``, and run through ``signoff run signoff/pump5v.toml --only
drc,lvs,pex -j 4`` and ``aleps check-guard build/layout/pump5v_core.gds
pump5v_core --point specs/pump5v_point.toml``.

.. list-table:: Candidates with split flying capacitors, three stages
   :header-rows: 1

   * - point
     - flying MIMs
     - stage (um)
     - pump5v_stage.area_um2
     - pump5v_core.area_um2
     - drc, lvs, pex
     - guard ring
   * - 40 MHz, 1.8 pF (first design point)
     - 1 of 29.85 um
     - 71.42 x 56.34
     - 4004.2
     - 12961
     - pass
     - pass
   * - 27 MHz, 2.7 pF
     - 2 of 25.83 um
     - 121.76 x 52.32
     - 6337
     - 20479
     - pass, both cells
     - pass
   * - 20 MHz, 3.6 pF (design point)
     - 2 of 29.85 um
     - 137.84 x 56.34
     - 7728
     - 24835
     - pass, both cells
     - pass

The guard ring holds 48 gates and 24 MIMs in both candidates. Their extracted
cores and headers are kept in ``build/study/extracted/four_phase_20mhz_3p6/``
and ``four_phase_27mhz_2p7/``. The regulation study chose the 20 MHz point,
which is now the design point, and Pump core gives its core bench. The 27 MHz
point was not run through the core bench or the spec rows.

Switch thresholds
-----------------

We sweep the drain current against gate voltage for a 10/0.5 device of each
kind at every locked corner, with the source and body at ground. The NMOS is
also swept with its body 3 V below the source, which is roughly what a
substrate body would give at the second stage. Two definitions are given. The
constant-current threshold is the gate voltage at 2 uA (0.1 uA x W/L). The
extrapolated threshold is the tangent at peak gm, less Vds/2, at 0.1 V, and
the tangent of the square root of Id at 1.6 V. They agree to about 50 mV, so
we use the constant-current value at 0.1 V, which is the region the switches
work in at the end of a transfer.

Run: ``python3 benches/char/switch_vth.py`` (deck
``benches/char/switch_vth.sp``), which writes ``benches/char/switch_vth.csv``.

.. list-table:: Threshold magnitude in volts, constant current / extrapolated
   :header-rows: 1

   * - corner
     - nfet, 0.1 V
     - nfet, 1.6 V
     - nfet, 0.1 V, Vsb 3 V
     - pfet, 0.1 V
     - pfet, 1.6 V
   * - tt (27 C)
     - 0.783 / 0.824
     - 0.716 / 0.743
     - 1.259 / 1.280
     - 0.977 / 0.952
     - 0.929 / 0.899
   * - ss_low_cold (-40 C)
     - 0.926 / 0.952
     - 0.870 / 0.885
     - 1.403 / 1.414
     - 1.151 / 1.126
     - 1.108 / 1.077
   * - ss_low_hot (125 C)
     - 0.700 / 0.753
     - 0.625 / 0.662
     - 1.222 / 1.249
     - 0.859 / 0.830
     - 0.806 / 0.778
   * - ff_high_cold (-40 C)
     - 0.823 / 0.853
     - 0.761 / 0.781
     - 1.261 / 1.274
     - 1.042 / 1.024
     - 0.994 / 0.968

The pfet at ss and -40 C carries 63.4 nA at 1.0 V and 4.62 uA at 1.2 V
(\|Vds\| = 0.1 V), which matches the figures in ALEPS architecture, Pump core.
The PMOS is the weak switch at every corner, so it sets the bound below.

The first, cross-coupled cell
-----------------------------

The first stage cell was a cross-coupled doubler: each switch was gated by the
other pump node, and four selectors tied the p-well to the lower and the
n-well to the higher pump node. Its point is
``specs/candidates/cross_coupled.toml`` (``tests/cases/cross_coupled_point.toml``
for the unit tests). Its layout had the two MIMs beside the device row and
measured 61.0 x 45.4 um (``pump5v_stage.area_um2 = 2773.4`` in the last
signoff run of that cell). The layout writer no longer draws it. The sections
below are its characterisation, which the chain study and the review rows
still cite.

Gate drive and switch widths of the first cell
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At the end of a transfer the gate drive of both switches is
D = g VDD - Iout / (2 f C), with g = C / (C + Ctop). We need D at least 0.1 V
above the pfet threshold at ss_low_cold, and the current limit
2 f C (g VDD - \|Vth\|) at least 1.25 x 22 uA = 27.5 uA. Iout in D is 21 uA (load
and divider). The limit counts the divider once more to stay on the safe side. The transfer time is the half period less the
non-overlap and one edge, 16.67 - 1.5 - 0.3 = 14.9 ns.

Ctop is found in two parts. An AC run drives PH1 and PH2 in antiphase at
10 MHz with every stage terminal at 2.4 V and the wells reverse-biased by
0.5 V, so every switch and selector is off and no drain-source path conducts.
The amplitude of X1 is then g for the off state, and it includes the Miller
doubling of the X1 to X2 coupling. An operating point of 10/0.5 devices then
gives the gate capacitance that a switch adds when it turns on (Cgg rises from
5.2 to 10.4 fF for the nfet and from 3.7 to 8.9 fF for the pfet at
ss_low_cold). One gate turns on at each edge, so we add half of the NMOS and
PMOS increments to Ctop.

The netlist writer gives no drain and source areas, which leaves the junction
capacitance and the junction diodes out of any schematic run. Our bench copy
adds them as the kit's schematic symbols do (0.29 um of diffusion a finger
end). Without them Ctop is about 20 fF lower for the earlier 20/40 um point.

The locked ss corners take the MIM low (1.33 pF for the drawn 1.5 pF) and
ff_high_cold takes it high (1.69 pF), so we give the figures at the corner's
passives and at nominal MIM.

Run: ``python3 benches/char/stage_gain.py`` (deck
``benches/char/stage_gain.sp``, after ``switch_vth.py``), which writes
``benches/char/stage_gain.csv``, and the same with ``--nominal-passives
--out benches/char/stage_gain_nominal.csv``. The time constant is C times the
switch resistance at 0.1 V drain-source voltage, scaled from the 10/0.5 sweep.

.. list-table:: Gate drive of the chosen point (nmos 10/2, pmos 25/5)
   :header-rows: 1

   * - corner
     - C (pF)
     - Ctop (fF)
     - g
     - D (V)
     - D - \|Vth,p\| (V)
     - limit (uA)
     - limit / 27.5 uA
     - PMOS tau at D (ns)
   * - tt
     - 1.500
     - 87
     - 0.946
     - 1.469
     - 0.492
     - 65.3
     - 2.37
     - 1.47
   * - ss_low_cold
     - 1.326
     - 86
     - 0.939
     - 1.258
     - 0.107
     - 29.5
     - 1.07
     - 5.54
   * - ss_low_cold, nominal MIM
     - 1.500
     - 86
     - 0.946
     - 1.299
     - 0.148
     - 34.3
     - 1.25
     - 4.32
   * - ss_low_hot
     - 1.326
     - 86
     - 0.939
     - 1.257
     - 0.398
     - 52.7
     - 1.92
     - 2.21
   * - ff_high_cold
     - 1.685
     - 87
     - 0.951
     - 1.675
     - 0.633
     - 85.0
     - 3.09
     - 0.97

The switches load their own pump node, so wider switches lower g and with it
D. The first design point (nmos 20/4, pmos 40/8) gave Ctop = 142 fF and
D - \|Vth\| = 0.048 V at ss_low_cold, 0.096 V with nominal MIM, and a current
limit of 24.8 uA, under the 27.5 uA needed. We ran the same script on copies
of the design point with other widths. At ss_low_cold with the corner's MIM
they gave the following.

.. list-table:: Width choice at ss_low_cold, MIM low
   :header-rows: 1

   * - nmos / pmos (um)
     - Ctop (fF)
     - D - \|Vth,p\| (V)
     - limit (uA)
     - transfer / tau
   * - 20 / 40 (first point)
     - 142
     - 0.048
     - 24.8
     - 2.05
   * - 10 / 50
     - 138
     - 0.053
     - 25.2
     - 2.74
   * - 10 / 40
     - 117
     - 0.074
     - 26.9
     - 2.94
   * - 10 / 30
     - 96
     - 0.096
     - 28.6
     - 2.86
   * - 10 / 25 (chosen)
     - 86
     - 0.107
     - 29.5
     - 2.68

We chose nmos 10 um in 2 fingers and pmos 25 um in 5 fingers, both at
L = 0.5 um. It is the only width pair we tried that holds the 0.1 V bound with
the MIM at its low corner, and the current limit is 7 % above the 27.5 uA.
With nominal MIM the margins are 0.148 V and 25 %. The NMOS time constant at
D is 1.3 ns, a quarter of the PMOS one, so it stays at two fingers.

Note that the PMOS time constant at the end-of-transfer drive is 5.5 ns, so
the 14.9 ns transfer is only 2.7 time constants if the drive stayed at D. It
does not. The drive starts near g VDD + Iout / (2 f C) = 1.79 V, where the time
constant is 0.8 ns, and falls to D only as the packet is delivered. We have
not checked the residual charge of a transfer in a transient run. The margin
is thin, and it comes from the narrow switches, not from the capacitor. A
copy of the design point with 1.8 pF drawn (1.59 pF at the low corner) gives
D - \|Vth\| = 0.166 V, a limit of 36.9 uA (1.34 x 27.5 uA) and 3.7 time
constants at ss_low_cold with the same switches, for 1.2 x the MIM area.

First edges from idle
~~~~~~~~~~~~~~~~~~~~~

The selectors need a gate drive near their threshold (about 1.1 V for the pfet
when cold) before they conduct, so at the first edges the wells are held only
by capacitance and by the junctions themselves. We simulate one stage from its
DC operating point with both phases low (no initial conditions) through the
first 21 phase edges (350 ns). IN is tied to the VDD source, OUT has 20 pF and
250 kOhm to ground (20 uA at 5 V, which unlike a current source has a DC
solution at idle), and the phases are ideal, 0 to VDD at 30 MHz with 0.3 ns
edges and 1.5 ns non-overlap between the 50 % points. The MIMs follow the
corner's passives.

The schematic has no p-well to deep n-well or deep n-well to substrate
junction, so the bench adds them as diodes. PW to NW uses the kit's
parasitic_diode_pw2dn card on 15 x 12 um (180 um2, 54 um), and VSS to NW uses
the parasitic_diode_ps2dn card on 30 x 25 um (750 um2, 110 um) for the deep
n-well with its ring. We copied both cards into the deck without their series
resistance and breakdown terms. With the kit's subcircuits the PW to NW diode
reports about 10 uA of rounding noise and the run stalls its time step near
175 ns. The copied cards give the same current and capacitance as the kit's
at 0.6 V forward and 1 V reverse (ss, -40 C). Their reported current includes
the charging current of the junction capacitance.

We print the largest forward bias of each junction. For p+ in NW it is
max(X1, X2, OUT) - NW, for n+ in PW it is PW - min(X1, X2, IN), then PW - NW
and VSS - NW. The junction current of the switches and selectors comes from the
BSIM4 drain and source diodes of the bench copy.

Run: ``python3 benches/study/first_edges.py`` (deck
``benches/study/first_edges.sp``, results in ``build/study/first_edges/``).
Each corner takes about 5 s.

.. list-table:: Largest forward bias in volts, selectors 2/0.5 um
   :header-rows: 1

   * - corner
     - p+ in NW
     - n+ in PW
     - PW to NW
     - VSS to NW
     - p+ junction peak (mA)
     - after 20 edges
     - OUT at 350 ns (V)
   * - tt
     - 1.048
     - 0.555
     - 0.230
     - -0.765
     - 0.99
     - 0.71
     - 1.27
   * - ss_low_cold
     - 1.135
     - 0.637
     - 0.439
     - -0.332
     - 1.00
     - 0.38
     - 0.64
   * - ss_low_hot
     - 0.897
     - 0.515
     - 0.071
     - -0.004
     - 1.06
     - 0.65
     - 0.99
   * - ff_high_cold
     - 1.134
     - 0.694
     - 0.446
     - -0.481
     - 0.93
     - 0.76
     - 1.58

At every corner the worst junction is p+ in NW, at the first PH1 rise
(1.23 to 1.30 ns, edge 1). Nothing holds the pump nodes or the wells at idle,
so the DC operating point leaves them where leakage puts them. X1 and X2 sit
at 0.13 to 1.02 V, well below IN, OUT is at 0 V, NW is at 0.004 to 0.77 V, and
PW is up to 0.42 V above NW at the cold corners. The first edge lifts X1 by
about g VDD in 0.3 ns. MB3 only conducts once X1 - X2 passes its threshold, so
NW is charged through the drain junctions of MP1 and MB3 instead, about 1 mA
for a fraction of a nanosecond. The n+ junctions in PW also pass 0.5 V at the
first or second edge (0.52 to 0.69 V), and PW to NW comes within about 60 mV
of the limit at the cold corners, mostly at idle. The well diodes stay below
0.5 V forward, and their reported peaks (25 to 32 uA into PW to NW, 138 to
177 uA into VSS to NW) are charging current.

The largest bias after 20 edges is also above 0.5 V at tt, ss_low_hot and
ff_high_cold. This is the per-edge overshoot of R7 in the design review of
the pump5v plan, while OUT is still far below its working level. At
ss_low_cold it falls under 0.5 V only from the eleventh half period (about
170 ns).

We tried the cheap fix in the bench copy (``--selector-width``). The selector
length is already the minimum for these devices.

.. list-table:: Largest forward bias in volts against selector width
   :header-rows: 1

   * - selectors (um)
     - tt
     - ss_low_cold
     - ss_low_hot
     - ff_high_cold
   * - 2 (first edge / after 20 edges)
     - 1.048 / 0.71
     - 1.135 / 0.38
     - 0.897 / 0.65
     - 1.134 / 0.76
   * - 10
     - 1.034 / 0.62
     - 1.127 / 0.36
     - 0.884 / 0.65
     - 1.124 / 0.55
   * - 20
     - 1.029 / 0.48
     - 1.122 / 0.29
     - 0.877 / 0.54
     - 1.114 / 0.39

Wider selectors bring the repeated overshoot down to 0.29 to 0.54 V from the
third half period on, but leave the first edge at 0.88 to 1.13 V. They also cost gate
drive. With 10 um selectors Ctop rises to 119 fF and D - \|Vth\| at ss_low_cold
falls to 0.071 V, and with 20 um it is 161 fF and 0.029 V (stage_gain.py on
copies of the design point). Widening cannot meet both R1 and the well_forward
row with 1.5 pF.

The drivers are not built yet, and ideal 0.3 ns edges are steeper than an
inverter chain will give into 1.5 pF. We ran the study again with 2 ns edges
(``python3 benches/study/first_edges.py --edge 2e-9``), selectors still 2 um.

.. list-table:: Largest forward bias in volts with 2 ns phase edges
   :header-rows: 1

   * - corner
     - first edge
     - from the 10th half period
   * - tt
     - 0.961
     - 0.35
   * - ss_low_cold
     - 1.066
     - 0.25 to 0.37
   * - ss_low_hot
     - 0.789
     - 0.37 to 0.38
   * - ff_high_cold
     - 1.064
     - 0.31 to 0.32

Slower edges give the selectors time to follow, so the repeated overshoot
falls under 0.5 V after two to seven half periods. The first edge is still
near 1 V, because at idle the wells sit well below where the first lift puts
the pump node. This is case S2 of the design review table.

A soft start does not cure it either. We ramped the phase amplitude from 0 to
VDD over 3 us, with 2 ns edges and 2 um selectors
(``python3 benches/study/first_edges.py --edge 2e-9 --ramp 3e-6 --stop 4e-6
--corners tt,ss_low_hot``). While the swing of X1 - X2 is below the selector
threshold, the wells follow the pump nodes only through the drain junctions,
and the forward bias grows with the amplitude until those small junctions
conduct. It peaked at 0.655 V at tt and 0.461 V at ss_low_hot, about 1.1 us
into the ramp, and fell to about 0.36 V once the selectors took over. We did
not run the cold corners with the ramp, because a first try of the same deck
stalled its time step at 1.53 us at both of them.

So the three cheap attempts (wider selectors, slower edges, a soft start) all
leave a junction above 0.5 V at start-up. Selectors that conduct at a few
hundred millivolts, or wells held above the pump nodes from the start, are
what is left, and both change the stage.

The first-edge bias is set by the threshold of the selectors and by the idle
level of the wells, so we think it needs a change of topology. We have not
made or simulated any of these.

* Hold NW at idle at or above VDD, for instance with a second selector pair
  that ties NW also to the higher of IN and OUT, so that the first lift of X1
  to about g VDD (1.53 V at 1.62 V) stays below the well. PW would be held at
  or below the lower of IN and X in the same way.
* Use thin-oxide low-threshold selectors, which conduct at a few hundred
  millivolts of X1 - X2. Their gate and drain see at most g VDD (about 1.9 V at
  ff_high_cold), which is at the limit of the 1.8 V devices.
* Precharge the pump nodes to IN while EN is low, so that the first edge
  starts from the working levels.

The stage has since been chosen again. Pump stage topology describes the
four-phase stage that replaces this one and the chain study behind the choice.

Not run
-------

* A transient of one transfer at ss_low_cold with the first cell's widths, so
  its residual charge is estimated, not measured.
* Mismatch and the crossing corners, on either cell.
* The first-edge study on a chain of the first cell, which the chain study of
  Pump stage topology replaced.
