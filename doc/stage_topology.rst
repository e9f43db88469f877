Pump stage topology
===================

The pump5v stage is now a four-phase stage. Its switches are gated by boosted
nodes of their own instead of by the other pump node, its wells sit on the
stage terminals, and it starts and stops under a soft start of the pump
phases' amplitude and of the stage 1 input. We chose it over the cross-coupled
stage of the first cell because it is the only topology that keeps every
junction under 0.5 V forward at every locked corner through the whole
sequence of the chain study below, and because no charge flows back through
its switches between transfers. The chosen point is
``specs/candidates/four_phase_40mhz.toml``, which ``specs/pump5v_point.toml``
now repeats. The stage cell is drawn in this topology (Pump stage, Layout),
and the core of three stages is run on its extracted netlist in Pump core.

The four-phase stage
--------------------

Each branch has a flying capacitor, a pump node (X1 or X2), an input switch
from IN and an output switch to OUT. The input switch MN1 is gated by GN1, the
top plate of a small capacitor CN1 whose bottom plate is driven by the NMOS
gate phase PN1. The output switch MP1 is gated by GP1, the top plate of CP1,
driven by the PMOS gate phase PP1. Each gate node is clamped to its terminal
by a small device gated by the gate node of the other branch, so GN1 is
pulled to IN while GN2 is high and GP1 is pulled to OUT while GP2 is low.
The clamps restore the rest level of every gate node in every period and
hold it at the terminal while the pump amplitude is still small.

.. list-table:: Devices of one stage (``specs/candidates/four_phase_40mhz.toml``)
   :header-rows: 1

   * - device
     - kind
     - size (W/L, um)
     - body
     - role
   * - MN1, MN2
     - nfet_g5v0d10v5
     - 10/0.5, 2 fingers
     - IN
     - input switches, IN to X1 and X2
   * - MP1, MP2
     - pfet_g5v0d10v5
     - 20/0.5, 4 fingers
     - OUT
     - output switches, X1 and X2 to OUT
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
     - 29.85 x 29.85 (1.8 pF)
     - none
     - flying capacitors, bottom plate on PH1 and PH2
   * - CN1, CN2
     - cap_mim_m3_1
     - 12.1 x 12.1 (0.3 pF)
     - none
     - NMOS gate capacitors, bottom plate on PN1 and PN2
   * - CP1, CP2
     - cap_mim_m3_1
     - 13.99 x 13.99 (0.4 pF)
     - none
     - PMOS gate capacitors, bottom plate on PP1 and PP2

The isolated p-well of the NMOS devices is tied to IN and the n-well of the
PMOS devices to OUT, which also carries the deep n-well. No bulk selector is
needed. A pump node can only pass its terminal between a pump edge and the
switch that follows it, and that excursion is set by the charge of one
packet, so the wells never float.

A period has two windows. In window A, PH1 is high and PH2 low. PP1 falls
and PN2 rises a delay after the pump edges, so MP1 hands the charge of X1 to
OUT while MN2 refills X2 from IN, and both gate phases return a delay before
the next pump edge. Window B is the mirror image. Between windows every switch
is off, so a pump edge never meets a conducting switch and no charge can flow
from OUT back into a pump node.

.. list-table:: Phase timing (50 % points, ``[drive]`` of the point)
   :header-rows: 1

   * - event
     - time in the half period
   * - pump edges: PH1 rises and PH2 falls (window A), or the reverse
     - 0
   * - PP1 falls and PN2 rises (window A), or PP2 and PN1 (window B)
     - edge_delay, 1.5 ns
   * - the gate phases return
     - half period less edge_delay
   * - idle levels (EN low): PH1, PH2, PN1, PN2 low; PP1, PP2 high
     -

The gate phases run from VDD and swing fully from their first edge. The pump
phases run from a soft-start rail VP that ramps from 0 to VDD in the
``soft_start`` time (20 us) after EN rises, and stage 1 takes its input from
VP through the header, an EN-gated transmission gate with a pull-down that
holds the input at VSS while the pump is off. The whole chain therefore starts
from 0 V on every node and climbs with the rail, and every packet stays about
as small as in steady state. The pump drivers need pull-ups that conduct while
the rail is low, so the bench gives them a low-threshold PMOS
(pfet_01v8_lvt, 12/0.35 in two fingers) and a low-threshold NMOS follower on
the true phase (nfet_01v8_lvt, 6/0.15 in two fingers). The header's
transmission gate is also of low-threshold devices (10/0.35 and 20/0.35).

When EN falls the rail ramps down at the same slope and the phases keep
running. The chain then hands its charge back towards the input, with every
stage output above its input, until the rail reaches 0 V. The phases stop at
the next period boundary after that and the header pulls the input to VSS.
If EN rises before the rail has reached 0 V, the rail ramps up again from
where it is. The drivers are built in the phase generator (Phase generator),
which stops the phases at a period boundary instead and holds the header on for
10 us, as the regulation study chose. The rail is not designed yet.

The chain study
---------------

``benches/study/chain.py`` with its deck ``benches/study/chain.sp`` runs three
stages in series with the header at every locked corner, one ngspice thread
each. Each stage is the schematic that ``aleps netlist`` writes from the
point, with drain and source junctions of 0.29 um of diffusion a finger end,
and with the p-well to deep n-well and deep n-well to substrate junctions as
diodes on the estimated pocket of the first cell (180 um2 and 750 um2). The
phases come from ideal inverter inputs with 0.1 ns edges through drivers of
kit devices, so the edges are what those drivers give into the real load at
each corner. The gate phase drivers are inverters of pfet_01v8 and nfet_01v8
(6/0.15 and 3/0.15 for the 40 MHz four-phase points, 2/0.15 and 1/0.15 for
the others). The load at VOUT is the block's own: 20 pF to VSS, the 40 pF
tank to VDD, 5 MOhm of divider, and a 20 uA sink that is switched on at the
load step and off again for the last two parts. The sink tapers to zero below 0.2 V,
so the idle state has a DC solution.

Every run starts from the DC operating point with EN low. The sequence is
fixed in periods of the pump clock, and the times below are those of the
40 MHz point.

.. list-table:: Sequence of the chain study
   :header-rows: 1

   * - part
     - from (us)
     - what happens
   * - idle
     - 0
     - EN low, DC operating point
   * - start-up
     - 0.15
     - EN rises, the rail ramps for 20 us, no DC load but the divider
   * - load
     - 30.15
     - the 20 uA sink turns on
   * - EN off
     - 40.15
     - EN falls, the rail ramps down
   * - restart
     - 41.15
     - EN rises 1 us later, the rail ramps up from where it is
   * - wind-down
     - 48.15
     - EN falls for good, the rail ramps to 0, the phases stop, 2 us idle
   * - loaded start-up
     - 70.18
     - EN rises with the 20 uA sink on, as the load bench will start
   * - unloaded
     - 100.18
     - the sink turns off
   * - unloaded wind-down
     - 110.18
     - EN falls with no load but the divider, so the chain hands its charge back
       and the rail sinks it; the phases stop, 2 us idle
   * - end
     - 132.20
     -

The study prints, for each part, the largest forward bias of every junction
kind with its node, its time and the phase edge before it, and the largest
voltage across any MIM, any 5 V gate oxide and any 1.8 V gate oxide. The kinds
are p+ in the n-well and n+ in the p-well of the stages, p-well to deep
n-well, substrate to deep n-well, n+ in the substrate and p+ in the n-wells of
the 1.8 V devices of the drivers and the header. It also prints the
open-loop level (mean VOUT over the last 2 us before the load step), the
loaded output (the last 2 us before EN falls) and the level at the end of the
loaded start-up, each with its drift from the 2 us before, the time from EN
rising to 90 % of the level at the end of each start-up, the current the rail
delivers while it ramps down in the unloaded wind-down (negative when it
sinks), the charge through
each stage output in every gap between windows, the mean current from VDD, from
the rail and into the gates of the last driver stages at 20 uA, the least
gate drive of the switches while they conduct and the edge times of the
drivers. A run of one point at four corners takes about 8 minutes of ngspice
and 3 minutes of measurement on four cores.

The study runs open loop. With no regulation the output climbs to the
open-loop level (6.4 to 7.8 V), so the MIM and gate-oxide figures of the
start-up, load and restart parts are those of an unregulated pump and say
nothing about the mim_stress row, which holds in regulation at 5.0 V.

Runs::

    python3 benches/study/chain.py --point specs/candidates/four_phase_40mhz.toml \
        --build build/study/chain_four_phase_40mhz --out benches/study/results/four_phase_40mhz.txt
    python3 benches/study/chain.py --point specs/candidates/four_phase.toml \
        --build build/study/chain_four_phase --out benches/study/results/four_phase.txt
    python3 benches/study/chain.py --point specs/candidates/four_phase_selectors.toml \
        --build build/study/chain_four_phase_selectors --out benches/study/results/four_phase_selectors.txt
    python3 benches/study/chain.py --point specs/candidates/cross_coupled.toml \
        --build build/study/chain_cross_coupled --out benches/study/results/cross_coupled.txt
    python3 benches/study/chain.py --point specs/candidates/four_phase_40mhz_small.toml \
        --build build/study/chain_four_phase_40mhz_small --out benches/study/results/four_phase_40mhz_small.txt

Each writes its full report into ``benches/study/results/``. Some reports were
measured with ``--reuse`` from the waveforms that a run of the same deck had
left, and their first line says so. The tables below are taken from those
reports.

Candidates
----------

.. list-table::
   :header-rows: 1

   * - candidate
     - point
     - stage
   * - (a) cross-coupled
     - ``cross_coupled.toml``
     - the signed-off stage (1.5 pF, 10 and 25 um switches, 2 um selectors) at
       30 MHz, with the same drivers, rail and header as the others
   * - (b) four-phase, 40 MHz
     - ``four_phase_40mhz.toml``
     - the stage above, chosen
   * - (b) four-phase, 30 MHz
     - ``four_phase.toml``
     - the same stage at 30 MHz
   * - (c) four-phase with bulk selection
     - ``four_phase_selectors.toml``
     - the 40 MHz four-phase stage with its wells on separate nets, tied by
       2/0.5 um selectors to the lower and the higher pump node as in (a)

Results
-------

The largest forward bias of any junction over the whole sequence and all
four corners, and where it is:

.. list-table:: Summary over the locked corners (reports in ``benches/study/results/``)
   :header-rows: 1

   * - candidate
     - largest forward bias (V)
     - where
     - charge in a gap, stage 3, 20 uA (pC)
     - input current at 20 uA (uA)
   * - (a) cross-coupled
     - 0.755
     - p+ in n-well, stage 2 X1, unloaded, ff_high_cold
     - -0.46 to -1.71
     - 136 to 231
   * - (b) four-phase, 40 MHz
     - 0.397
     - p+ in n-well, stage 3 X1, loaded start-up, ss_low_cold
     - +0.026 to +0.034
     - 126 to 141
   * - (b) four-phase, 30 MHz
     - 0.485
     - n+ in p-well, stage 2 X1, loaded start-up, ss_low_cold
     - +0.026 to +0.036
     - 109 to 121
   * - (c) four-phase with bulk selection
     - 0.900
     - p+ in n-well, stage 3 X2, start-up, ss_low_cold
     - +0.015 to +0.025
     - 122 to 136

The tables below give every figure a corner. A forward bias is the largest
of all junction kinds in that part. Negative gap charge flows from OUT back
into the stage. The input current is the mean over the last 2 us before EN
falls, with the pump open loop at the loaded output, and it counts only the
last driver stages, fed by ideal inputs from an ideal rail (see Input current
budget). A t90 is the time from EN rising to 90 % of the level at the end of
that start-up, so for a start-up that stalls it refers to the stalled
level. The 1.8 V gate-oxide figure of (b) at 40 MHz comes
from 6/0.15 and 3/0.15 gate phase drivers, and that of the others from
2/0.15 and 1/0.15.

.. list-table:: tt
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - figure
     - (a) cross-coupled
     - (b) four-phase, 40 MHz
     - (b) four-phase, 30 MHz
     - (c) with selectors
   * - largest forward bias, idle (V)
     - 0.000
     - 0.000
     - 0.000
     - 0.000
   * - largest forward bias, start-up (V)
     - 0.508
     - 0.232
     - 0.287
     - 0.715
   * - largest forward bias, load (V)
     - 0.465
     - 0.207
     - 0.254
     - 0.190
   * - largest forward bias, EN off (V)
     - 0.465
     - 0.207
     - 0.254
     - 0.185
   * - largest forward bias, restart (V)
     - 0.474
     - 0.250
     - 0.294
     - 0.186
   * - largest forward bias, wind-down (V)
     - 0.465
     - 0.208
     - 0.257
     - 0.185
   * - largest forward bias, loaded start-up (V)
     - 0.509
     - 0.373
     - 0.470
     - 0.285
   * - largest forward bias, unloaded (V)
     - 0.467
     - 0.208
     - 0.256
     - 0.370
   * - largest forward bias, unloaded wind-down (V)
     - 0.407
     - 0.180
     - 0.238
     - 0.344
   * - worst junction
     - p+ in n-well at xs3.x1, loaded start-up
     - n+ in p-well at xs2.x2, loaded start-up
     - n+ in p-well at xs2.x1, loaded start-up
     - p+ in n-well at xs3.x2, start-up
   * - open-loop level (V)
     - 6.533
     - 7.077
     - 7.067
     - 7.037
   * - loaded output, 20 uA (V)
     - 6.063
     - 6.648
     - 6.522
     - 6.610
   * - charge in a gap, stage 3, 20 uA (pC)
     - -1.020
     - +0.030
     - +0.031
     - +0.022
   * - input current, 20 uA (uA): total = VDD + rail + phase inputs
     - 176.6 = 0.1 + 166.6 + 9.9
     - 131.2 = 18.8 + 96.0 + 16.4
     - 113.3 = 13.0 + 92.6 + 7.7
     - 128.3 = 17.0 + 100.9 + 10.3
   * - largest across a MIM (V)
     - 5.50
     - 5.40
     - 5.39
     - 5.36
   * - largest across a 5 V gate oxide (V)
     - 2.82
     - 1.87
     - 1.90
     - 2.41
   * - largest across a 1.8 V gate oxide (V)
     - 1.98
     - 1.92
     - 2.01
     - 2.04
   * - t90, start-up / loaded start-up (us)
     - 21.503 / 24.121
     - 19.429 / 19.556
     - 19.806 / 19.971
     - 19.415 / 19.554
   * - least switch drive, PMOS / NMOS (V)
     - 1.353 / 1.353
     - 1.685 / 1.682
     - 1.683 / 1.682
     - 1.687 / 1.682
   * - rail current in the unloaded wind-down, mean / least 1 us mean (uA)
     - 7.7 / -44.3
     - -77.3 / -91.8
     - -76.5 / -91.6
     - -74.0 / -90.8
   * - pump phase edge, rise / fall (ns)
     - 1.62 / 0.16
     - 0.10 / 0.05
     - 0.10 / 0.05
     - 0.12 / 0.06

.. list-table:: ss_low_cold
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - figure
     - (a) cross-coupled
     - (b) four-phase, 40 MHz
     - (b) four-phase, 30 MHz
     - (c) with selectors
   * - largest forward bias, idle (V)
     - 0.000
     - 0.000
     - 0.000
     - 0.000
   * - largest forward bias, start-up (V)
     - 0.587
     - 0.224
     - 0.274
     - 0.900
   * - largest forward bias, load (V)
     - 0.267
     - 0.209
     - 0.260
     - 0.142
   * - largest forward bias, EN off (V)
     - 0.267
     - 0.208
     - 0.260
     - 0.143
   * - largest forward bias, restart (V)
     - 0.267
     - 0.245
     - 0.294
     - 0.160
   * - largest forward bias, wind-down (V)
     - 0.450
     - 0.209
     - 0.263
     - 0.143
   * - largest forward bias, loaded start-up (V)
     - 0.422
     - 0.397
     - 0.485
     - 0.364
   * - largest forward bias, unloaded (V)
     - 0.269
     - 0.210
     - 0.263
     - 0.289
   * - largest forward bias, unloaded wind-down (V)
     - 0.261
     - 0.163
     - 0.206
     - 0.264
   * - worst junction
     - p+ in n-well at xs3.x2, start-up
     - p+ in n-well at xs3.x1, loaded start-up
     - n+ in p-well at xs2.x1, loaded start-up
     - p+ in n-well at xs3.x2, start-up
   * - open-loop level (V)
     - 5.696
     - 6.357
     - 6.343
     - 6.320
   * - loaded output, 20 uA (V)
     - 5.377
     - 5.870
     - 5.733
     - 5.832
   * - charge in a gap, stage 3, 20 uA (pC)
     - -0.464
     - +0.026
     - +0.026
     - +0.015
   * - input current, 20 uA (uA): total = VDD + rail + phase inputs
     - 135.6 = 0.1 + 123.7 + 11.8
     - 125.8 = 15.5 + 93.9 + 16.4
     - 109.0 = 10.7 + 90.5 + 7.8
     - 122.3 = 13.8 + 97.7 + 10.8
   * - largest across a MIM (V)
     - 4.78
     - 4.85
     - 4.84
     - 4.81
   * - largest across a 5 V gate oxide (V)
     - 3.59
     - 1.72
     - 1.75
     - 2.46
   * - largest across a 1.8 V gate oxide (V)
     - 1.75
     - 1.73
     - 1.79
     - 1.82
   * - t90, start-up / loaded start-up (us)
     - 26.824 / 27.803
     - 19.618 / 19.792
     - 20.025 / 20.243
     - 19.615 / 19.805
   * - least switch drive, PMOS / NMOS (V)
     - 1.247 / 1.247
     - 1.522 / 1.507
     - 1.515 / 1.507
     - 1.523 / 1.506
   * - rail current in the unloaded wind-down, mean / least 1 us mean (uA)
     - 8.7 / -33.2
     - -67.9 / -84.2
     - -67.1 / -81.5
     - -65.0 / -81.6
   * - pump phase edge, rise / fall (ns)
     - 1.19 / 0.14
     - 0.11 / 0.06
     - 0.11 / 0.06
     - 0.13 / 0.07

.. list-table:: ss_low_hot
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - figure
     - (a) cross-coupled
     - (b) four-phase, 40 MHz
     - (b) four-phase, 30 MHz
     - (c) with selectors
   * - largest forward bias, idle (V)
     - 0.000
     - 0.000
     - 0.000
     - 0.000
   * - largest forward bias, start-up (V)
     - 0.380
     - 0.225
     - 0.273
     - 0.472
   * - largest forward bias, load (V)
     - 0.358
     - 0.214
     - 0.261
     - 0.171
   * - largest forward bias, EN off (V)
     - 0.356
     - 0.214
     - 0.261
     - 0.172
   * - largest forward bias, restart (V)
     - 0.363
     - 0.248
     - 0.294
     - 0.173
   * - largest forward bias, wind-down (V)
     - 0.357
     - 0.215
     - 0.265
     - 0.172
   * - largest forward bias, loaded start-up (V)
     - 0.382
     - 0.388
     - 0.475
     - 0.319
   * - largest forward bias, unloaded (V)
     - 0.363
     - 0.215
     - 0.265
     - 0.292
   * - largest forward bias, unloaded wind-down (V)
     - 0.440
     - 0.156
     - 0.209
     - 0.268
   * - worst junction
     - p+ in n-well at xs3.x2, unloaded wind-down
     - p+ in n-well at xs3.x2, loaded start-up
     - p+ in n-well at xs1.x1, loaded start-up
     - p+ in n-well at xs3.x2, start-up
   * - open-loop level (V)
     - 5.833
     - 6.347
     - 6.335
     - 6.312
   * - loaded output, 20 uA (V)
     - 5.283
     - 5.832
     - 5.713
     - 5.795
   * - charge in a gap, stage 3, 20 uA (pC)
     - -0.629
     - +0.028
     - +0.028
     - +0.020
   * - input current, 20 uA (uA): total = VDD + rail + phase inputs
     - 145.5 = 0.1 + 137.7 + 7.7
     - 127.0 = 16.9 + 94.8 + 15.3
     - 110.1 = 11.6 + 91.3 + 7.2
     - 123.0 = 15.1 + 98.9 + 8.9
   * - largest across a MIM (V)
     - 4.81
     - 4.85
     - 4.84
     - 4.82
   * - largest across a 5 V gate oxide (V)
     - 2.25
     - 1.69
     - 1.73
     - 2.06
   * - largest across a 1.8 V gate oxide (V)
     - 1.79
     - 1.74
     - 1.81
     - 1.83
   * - t90, start-up / loaded start-up (us)
     - 22.187 / 25.708
     - 19.719 / 19.906
     - 20.073 / 20.305
     - 19.718 / 19.921
   * - least switch drive, PMOS / NMOS (V)
     - 1.181 / 1.181
     - 1.514 / 1.505
     - 1.505 / 1.502
     - 1.516 / 1.502
   * - rail current in the unloaded wind-down, mean / least 1 us mean (uA)
     - 4.3 / -34.6
     - -67.1 / -82.0
     - -66.4 / -81.5
     - -64.2 / -81.1
   * - pump phase edge, rise / fall (ns)
     - 2.01 / 0.21
     - 0.13 / 0.07
     - 0.13 / 0.07
     - 0.17 / 0.09

.. list-table:: ff_high_cold
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - figure
     - (a) cross-coupled
     - (b) four-phase, 40 MHz
     - (b) four-phase, 30 MHz
     - (c) with selectors
   * - largest forward bias, idle (V)
     - 0.000
     - 0.000
     - 0.000
     - 0.000
   * - largest forward bias, start-up (V)
     - 0.751
     - 0.254
     - 0.316
     - 0.853
   * - largest forward bias, load (V)
     - 0.735
     - 0.216
     - 0.266
     - 0.208
   * - largest forward bias, EN off (V)
     - 0.600
     - 0.216
     - 0.266
     - 0.199
   * - largest forward bias, restart (V)
     - 0.612
     - 0.266
     - 0.311
     - 0.199
   * - largest forward bias, wind-down (V)
     - 0.600
     - 0.217
     - 0.268
     - 0.203
   * - largest forward bias, loaded start-up (V)
     - 0.655
     - 0.378
     - 0.479
     - 0.307
   * - largest forward bias, unloaded (V)
     - 0.755
     - 0.245
     - 0.286
     - 0.457
   * - largest forward bias, unloaded wind-down (V)
     - 0.733
     - 0.223
     - 0.276
     - 0.419
   * - worst junction
     - p+ in n-well at xs2.x1, unloaded
     - n+ in p-well at xs2.x1, loaded start-up
     - n+ in p-well at xs2.x1, loaded start-up
     - p+ in n-well at xs3.x2, start-up
   * - open-loop level (V)
     - 7.041
     - 7.803
     - 7.794
     - 7.754
   * - loaded output, 20 uA (V)
     - 6.790
     - 7.430
     - 7.309
     - 7.386
   * - charge in a gap, stage 3, 20 uA (pC)
     - -1.712
     - +0.034
     - +0.036
     - +0.025
   * - input current, 20 uA (uA): total = VDD + rail + phase inputs
     - 231.1 = 0.0 + 222.1 + 9.0
     - 140.8 = 21.0 + 97.6 + 22.2
     - 121.2 = 14.7 + 94.2 + 12.3
     - 135.8 = 19.2 + 103.5 + 13.1
   * - largest across a MIM (V)
     - 7.03
     - 5.95
     - 5.94
     - 5.90
   * - largest across a 5 V gate oxide (V)
     - 5.39
     - 2.06
     - 2.08
     - 2.66
   * - largest across a 1.8 V gate oxide (V)
     - 2.19
     - 2.12
     - 2.23
     - 2.25
   * - t90, start-up / loaded start-up (us)
     - 20.254 / 22.253
     - 19.242 / 19.341
     - 19.619 / 19.738
     - 19.219 / 19.318
   * - least switch drive, PMOS / NMOS (V)
     - 1.506 / 1.506
     - 1.861 / 1.861
     - 1.860 / 1.862
     - 1.861 / 1.860
   * - rail current in the unloaded wind-down, mean / least 1 us mean (uA)
     - 48.1 / 0.7
     - -87.0 / -102.2
     - -86.2 / -101.8
     - -83.4 / -101.5
   * - pump phase edge, rise / fall (ns)
     - 1.68 / 0.11
     - 0.08 / 0.05
     - 0.08 / 0.05
     - 0.10 / 0.05

Choice
------

We take the four-phase stage at 40 MHz, for these reasons.

* The four-phase stage is the only topology under 0.5 V forward on every
  junction at every locked corner in every part of the sequence, and at
  40 MHz it has the widest margin, 0.397 V at worst. The idle state is 0 V
  on every node, so the first edge starts from a defined level, which was case
  S2 of the first stage.
* Nothing flows back in a gap. The charge through a stage output between
  windows is 0.03 pC forward, the tail of the transfer under the returning
  gate phase, where the cross-coupled stage loses 0.46 to 1.71 pC a gap at
  stage 3 (R14).
* It needs no bulk selectors, so it has fewer devices and no floating well.
  Keeping the selectors, candidate (c), lets the wells lag the pump nodes
  while the amplitude is small and fails the start-up at three corners.
* The cross-coupled stage under the same soft start fails the junction rule
  at start-up at tt, ss_low_cold and ff_high_cold, draws 136 to 231 uA, and at
  ss_low_cold it does not even reach its level: the loaded start-up stalls at
  2.55 V, because its switches lose their gate drive at the low amplitude of
  the ramp. That is R1 again.

40 MHz instead of 30 MHz lowers the packet a half period by a quarter, and the
per-edge forward bias with it. At 30 MHz the loaded start-up leaves only 15 to
30 mV of margin (0.470 to 0.485 V). The price is 17 to 20 uA more input
current (gate drive, top-plate charge and the larger gate phase drivers),
126 to 141 uA open loop at 20 uA against the 150 uA row, which leaves little
for the rest of the block (see Input current budget).

The margin that is left is set by the loaded start-up: the 20 uA load and the
20 us ramp into 60 pF add up to about 40 uA through the chain, and the
forward bias at a pump edge grows with the packet. A slower ramp or larger
flying capacitors would widen it, against the settle row (t90 is 19.2 to
19.9 us now, of 50 us) and the area row. The soft start is therefore a slope
at VOUT, not a time: the ramp must last at least 20 us x (C_out / 60 pF). With
the 68 to 83 pF that the ripple budget may ask for (R15), a 20 us ramp would
put 47 uA through the chain, about 18 % more per packet, and by the 30 and
40 MHz runs above that would cost about half of the margin.

Gate drive and current limit at ss_low_cold
-------------------------------------------

The switch gates of the four-phase stage swing with their own capacitors, so
their drive does not fall as the packet is delivered. The chain study
measures it directly: the least gate drive of any switch while it conducts
(leaving out 1 ns at both ends of each window), in the 2 us before EN falls at
20 uA, with the MIM at its low corner.

.. list-table:: R1 for the chosen point at ss_low_cold (``four_phase_40mhz.txt``)
   :header-rows: 1

   * - figure
     - value
     - bound
   * - least PMOS drive
     - 1.522 V
     - \|Vth,p\| 1.151 V + 0.1 V, held by 0.271 V
   * - least NMOS drive
     - 1.507 V
     - Vth,n 0.926 V + 0.1 V, held by 0.481 V
   * - open-loop level with 1 uA and with 21 uA
     - 6.357 V and 5.870 V
     -
   * - output resistance of the chain
     - 24.4 kOhm
     -
   * - current the chain gives at 5.0 V
     - 56 uA
     - 1.25 x 22 uA = 27.5 uA, held 2.0 times

The thresholds are the constant-current ones at 0.1 V of Pump stage, Switch
thresholds. The current the chain gives at 5.0 V is (6.357 - 5.0) V over the
output resistance. It counts the real transfer window, because the
simulation runs with it (a half period less two gate delays, 9.5 ns).

We compared both levels with a hand calculation. The output resistance in the
slow-switching limit is N / (2 f C) = 3 / (2 x 40 MHz x 1.59 pF) = 23.6 kOhm
with the MIM at its low corner, against 24.4 kOhm simulated. The open-loop
level VDD (1 + N g) gives g = 0.981 from 6.388 V (the simulated level plus
the divider current times the output resistance), which means 31 fF on a pump
node besides the flying capacitor, about what the drain junctions and
overlaps of 10 and 20 um of switch add. The tt figures agree in the same way
(7.077 V and 21.5 kOhm against 20.8 kOhm at nominal MIM, g = 0.983). The rail current at 20 uA, 96 uA at tt, is the ideal
(N + 1) x 21 uA = 84 uA plus about 13 uA to charge 30 fF of top plate in six
branches at 40 MHz. The 18.8 uA from VDD is the gate phases, against 25 uA
estimated from the switch and clamp gates in series with their capacitors.

What regulation needs of each candidate
---------------------------------------

For the cross-coupled stage the skip loop must fire the branches strictly in
turn and hold the phase that fired last high through a skipped slot
(Regulation, Skipping in turn), and even then every gap costs charge.

For the four-phase stage a skipped half period costs nothing if its gate
phases skip together with its pump phase. But a packet at full amplitude
lifts a pump node above its stage output by the amplitude less the stage step
before the output switch turns on. At ff_high_cold in regulation the step is
about (5.0 - 1.98) / 3 = 1.0 V and the amplitude about 1.94 V, so pulse
skipping at full amplitude would put about 0.9 V on p+ in the n-well at every
fired edge, as the probe in the plan found (1.06 V). The regulation of this
stage must therefore hold the amplitude near what one stage step needs. The
soft-start rail VP is already the actuator for that: a loop that sets the rail
(the linear loop of the plan, or the hybrid with skipping for the fine
control) keeps every packet small, as the chain study does at every level of
the ramp. The gate phases then switch every cycle, which the 126 to 141 uA
above already contains. The rail must also sink current while it ramps down.

Candidate (c) needs the same as the four-phase stage and fails at start-up
anyway.

Input current budget
--------------------

The study counts the current of the rail, of VDD for the gate phase drivers
and the charge its ideal inputs give to the gates of the last driver stages,
the way a pre-driver will draw it. It leaves out everything that is not built.
At ff_high_cold, the worst corner, the budget against the 150 uA row is this.

.. list-table:: Input current at 20 uA, ff_high_cold
   :header-rows: 1

   * - part
     - current (uA)
     - from
   * - rail, VDD of the gate phase drivers and the last driver stages' gates
     - 141 (21 + 98 + 22)
     - chain study, open loop at 7.43 V
   * - less: top plates and divider at the regulated level
     - -6
     - hand estimate: the rail settles near (5.0 V + 21 uA x 18.7 kOhm) / 3.94 =
       1.37 V, so the 13 uA of top-plate charge scales by 1.37 / 1.98, and
       the divider draws 1.0 instead of 1.5 uA, (N + 1) times
   * - pre-drivers and the phase generator
     - 5
     - estimate, not designed
   * - two comparators
     - 5
     - the plan's budget
   * - left for the rail regulator and its loop
     - 5
     -

So the row holds only if the rail regulator and its loop stay within about
5 uA at ff_high_cold, which is a thin margin. It is a requirement on the
regulation and driver blocks, and it is written into the input_current row of
signoff/pending. The largest item that is not the pump itself is the 22 uA of
gate charge of the last driver stages. We tried pump drivers of a third the
size (pfet_01v8_lvt 4/0.35 and nfet_01v8_lvt 2/0.15, each in two fingers,
``specs/candidates/four_phase_40mhz_small.toml``, report
``four_phase_40mhz_small.txt``). They save 7 to 10 uA (119 to 131 uA), but
their slower pull-up lets the amplitude lag the rail again and the loaded
start-up reaches 0.616 V at ss_low_cold and 0.585 V at ss_low_hot, so the
chosen point keeps the larger drivers. Smaller gate phase drivers and a lower
clock are the other levers, and each costs junction margin or 1.8 V oxide
margin, as the tables above show. The driver block has to find the balance.

How we got here
---------------

The first decks of this study showed four faults, each fixed in the point or
the bench before the runs above. Their reports were not kept.

* A rail restarted from 0 V 1 us after EN fell, with the output still
  charged, ran the chain backwards. VOUT fell from about 6.4 V to 0.99 V, and
  the 1 um PMOS clamps of stage 1 lagged their falling terminal by 0.54 to
  0.72 V. The rail now ramps down and up from where it is.
* Pump drivers of regular-threshold devices on the rail left the bottom
  plates floating while the rail was below their threshold. ngspice stopped
  with a time step too small near 0.6 V of rail, and with an NMOS follower
  added the amplitude lagged between 0.8 and 1.0 V of rail at ss_low_cold and
  then caught up with 0.43 V forward. Low-threshold pull-ups took that to
  0.27 V.
* A header of regular-threshold devices was weak in the middle of the ramp at
  ss_low_cold, so the stage 1 input sagged under each refill and stage 1 put
  0.64 V (30 MHz) and 0.58 V (40 MHz) on n+ in its p-well in the loaded
  start-up. The low-threshold header took that to 0.40 V.
* With 2/0.15 and 1/0.15 gate phase drivers the gate capacitors kicked the
  driver outputs 0.2 V outside their rail, 2.23 V across a 1.8 V gate oxide at
  ff_high_cold. 6/0.15 and 3/0.15 drivers bring that to 2.12 V.

Open items
----------

* The gate capacitors kick the gate phase outputs about 0.13 V past their
  rail. The phase generator drives them with 5 V devices for that reason
  (Phase generator).
* The rail VP is an ideal source. The rail's regulator, its soft start and its
  ability to sink current belong to the regulation.
  In the unloaded wind-down the rail sinks 82 to 102 uA at most (1 us means).
* The soft start is sized for 60 pF at VOUT. A larger tank needs a longer
  ramp in proportion, or the loaded start-up margin shrinks.
* Everything here is the schematic with estimated junctions and well diodes.
  The extracted core is the next step.
* The MIM figures of the open-loop runs exceed 5.0 V (5.4 to 5.95 V) because
  the output climbs to 6.4 to 7.8 V without regulation. They must be read
  again in the regulated block.
* Mismatch and the crossing corners were not run.
