Phase generator
===============

pump5v_clock turns CLK, EN and the comparator's FIRE into the six phases of the
pump core and the RUN signal of the stage 1 header. Its slot logic is that of
the regulation study (Regulation, The study bench): three registers on one
slot pulse, a window mask, tristate drivers and three recycling switches. All
its timing comes from one tapped RC delay line. It is written by ``aleps
netlist`` (``src/aleps/clock.py``) and drawn by ``aleps layout``
(``src/aleps/layout/clock.py``) from leaf cells of its own.

This is the second drawing of the cell. The first one (606 transistors,
10,480 um2) worked, but its own charge was larger than the pump's and its
extracted netlist made every clocked bench corner take a quarter of an hour
(Design review, T1 to T5). The lean cell keeps the ports, the slot scheme, the
idle levels and the mode behaviour of the first one.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - direction
     - function
   * - CLK
     - in
     - 20 MHz clock, 1.8 V, 45 to 55 % duty; a slot is half a period
   * - EN
     - in
     - run request, asynchronous
   * - FIRE
     - in
     - high fires the next slot; the skipping comparator's decision, latched at
       the CLK edge that ends a window and held through the slot
   * - RUN
     - out
     - enable of the stage 1 header
   * - PH1, PH2
     - out
     - pump phases, 0 to VP
   * - PN1, PN2, PP1, PP2
     - out
     - gate phases, 0 to VDD
   * - VP, VDD, VSS
     - supply
     - VP feeds only the pump phase drivers

Operation
---------

CLK is buffered and runs down a delay line of five RC stages. Each stage is a
resistor of high-resistance poly (sky130_fd_pr__res_xhigh_po_0p35) into a
receiver and a buffer, so every tap k gives a copy Y<k> in CLK's sense and its
complement X<k>. The receivers have a long, narrow NMOS (0.42/1.0 um) and a
minimum PMOS, which puts their threshold near mid-rail and keeps the crowbar
current of their slow inputs small. Every timing of the cell is the time from a
CLK edge to a tap.

.. list-table:: Taps after a CLK edge
   :header-rows: 1

   * - tap
     - event
   * - 0 (the buffered CLK)
     - the open gate window closes; its pair is shorted, both drivers off
   * - 1
     - the gate drivers pull the closed window to its idle levels
   * - 2
     - slot boundary: the registers take their next state; in a fired slot the
       pump pair is shorted, both pump drivers off
   * - 3
     - the pump drivers drive the new pump phases
   * - 4
     - the next gate window opens; its pair is shorted, both drivers off
   * - 5
     - the gate drivers drive the open window

Two XNOR gates, each a mux of two transmission gates between a pair of taps, make
the window masks: OPEN is high outside tap 0 to tap 5 (the window's drivers may be
on) and HALF outside tap 1 to tap 4 (its drivers may be not fully off). A mux has no
series stack whose inner node could float. The slot pulse P runs from tap 2 to tap
3; it is the OR of two NOR gates on the buffered copies of taps 2 and 3, one for the
pulse after a rising CLK edge (PR) and one for the pulse after a falling edge (PF).
A first version made P with a mux whose select was a slow receiver output, and at
ss_low_cold a third of the slot pulses were runts.

Each RC node carries the drains of two off devices to the rails, as an antenna diode
would. The kit's model of the high-resistance poly resistor has a spurious branch of
negative resistance some hundred volts out, and an RC node loaded only by gates fell
into it at ss_low_cold on the extracted cell, to -16 V in a transient and to
-2.6 MV in an operating point, with every integration method and solver tried.

.. list-table:: Registers, each a master and a slave latch
   :header-rows: 1

   * - register
     - clock
     - takes
     - meaning
   * - RQ
     - tap 4 rising (after a CLK falling edge)
     - EN
     - run request, cleared by IDLE
   * - F
     - P rising
     - FN = RQ and FIRE
     - the slot fires, cleared by IDLE
   * - P1
     - P rising
     - RQ and (FN ? not P1 : P1)
     - PH1 is high, cleared by IDLE
   * - P2
     - P rising
     - RQ and (FN ? P1 : P2)
     - PH2 is high, cleared by IDLE

From idle a fired slot sets P1 and leaves P2 low, every later fired slot swaps
them, and a skipped slot holds both, so the branches fire strictly in turn. RQ
changes at tap 4 after a CLK falling edge, so the first slot it reaches starts
at a CLK rising edge and opens window A. While RQ is low, F, P1 and P2 go low at
the next slot boundary, which gives the idle levels: PH1, PH2, PN1 and PN2 low,
PP1 and PP2 high. The latches are static, each a transmission gate into a store
and a feedback gate that closes the loop only while the latch is opaque, so the
input never fights the feedback. A first version held the store with a weak
inverter, which the input could not overwrite at ss_low_cold (Design review, C1).

F, P1 and P2 are clocked by P gated with an enable (FN or F, or RQ low) that a latch
takes while P is low, so the gated pulse is whole. While the pump skips slot after
slot, their clock inputs stand still. FIRE must be stable from tap 2 to tap 3 of a
slot, because the pump pair's short is taken from FN directly: the comparator's
decision, latched at the CLK edge that ends a window, is settled in time for that
(Design review, C7).

Window A (PN2 high, PP1 low) is open while F and P1 are high, B (PN1 high, PP2
low) while F and P2 are high. A NAND3 of F, the window's level and OPEN drives
the pull-up of the rising phase, a NAND3 with HALF its pull-down, and their
complements the opposite devices of the falling phase. While the two differ,
both drivers of the pair are off and a 5 V transmission gate shorts the pair.
The pump pair is shorted while P is high in a fired slot (SH = P and FN), with
both pump drivers off.

The pre-drivers taper from the logic to the last stages at a fan-out of about
four. The last stages are those of the first drawing: the pump phase drivers an
nfet_01v8 of 6 um to VSS, two fingers of pfet_01v8_lvt (6/0.35 um) in their own
n-well on VP and two fingers of an nfet_01v8_lvt follower (3/0.15 um) from VP,
and the gate phase drivers 5 V devices (nfet_g5v0d10v5 of two 3 um fingers,
pfet_g5v0d10v5 of two 6 um fingers, L 0.5 um), because the gate capacitors kick
their outputs past the rails (Design review, S6). The gate pairs' recycling
switches are 5 V devices (4/0.5 and 8/0.5 um), the pump pair's 1.8 V devices
(4/0.15 and 8/0.15 um).

Two timers stand still while the pump runs. The idle timer holds its node at VSS
while EN is high. While EN is low the node charges through a poly resistor, and
IDLE then clears RQ, F, P1 and P2, after the stop boundary, by which time the
phases have already stopped in turn. At power-up the node starts low and charges
the same way, which gives the registers a defined state. The hold timer holds its
node at VDD while RQ is high. After RQ falls, the half of each slot pulse after a
CLK rising edge (PR) opens a switch that lets a little of the node's charge out
through a second poly resistor, and RUN stays high until the node falls through an
inverter's threshold. The leak goes on after that, so the node does not stop at
the threshold, where a first version left the inverter and the RUN gate drawing up
to 76 uA while EN stayed low (Design review, C5).

Timing
------

A CLK edge closes the open gate window at once (OPEN falls at tap 0), the
drivers take the closed pair to its idle levels at tap 1, the pump pair is
shorted from tap 2 to tap 3 of a fired slot and driven after it, and the next
window is shorted from tap 4 and driven from tap 5. The delay line's lengths are
set for the extracted cell, whose wiring about doubles the capacitance of the RC
nodes, so the schematic's taps come about twice as early.

.. list-table:: Phases at the core's pins, 20 uA, every slot firing (clocked bench, signoff run at a31751b, extracted cells)
   :header-rows: 1

   * - figure
     - tt
     - ss_low_cold
     - ss_low_hot
     - ff_high_cold
   * - least time from a gate phase's return to a pump edge (ns)
     - 1.42
     - 2.48
     - 1.45
     - 1.50
   * - least time from a pump edge to a gate window (ns)
     - 2.92
     - 4.02
     - 3.65
     - 2.57
   * - shortest gate window (ns)
     - 15.98
     - 10.37
     - 14.89
     - 17.55
   * - mean edge delay, pump edge to window at 50 % (ns)
     - 6.15
     - 7.96
     - 7.39
     - 4.69
   * - mean non-overlap, window end to pump edge at 50 % (ns)
     - 3.37
     - 6.48
     - 4.49
     - 3.22
   * - least gate drive of an NMOS and a PMOS switch while on (V)
     - 1.09, 1.16
     - 0.89, 1.08
     - 0.51, 0.70
     - 1.71, 1.34
   * - pair moved while shorted, of its swing: gate pairs mean and least, pump pair mean
     - 0.44, 0.29, 0.38
     - 0.36, 0.20, 0.37
     - 0.40, 0.22, 0.40
     - 0.51, 0.42, 0.40

No switch conducts during a pump edge, and the gaps hold the 0.2 ns rows with a
margin of more than 1.2 ns at every corner. The shortest window is 10.37 ns at
ss_low_cold, only 0.37 ns over the clock_window row, because the receivers are
slowest there and the line is longer for one CLK edge than for the other. An
ideal pair of equal loads shorted to the end would move half its swing. The gate
pairs' 5 V switches move them 0.36 of their swing on average at ss_low_cold and
0.20 at the least, against 0.44 and 0.29 at tt, so at ss_low_cold they recycle
about four fifths of what they do at tt, not the half that the 54 nA of T5 might
suggest: they pass far more than that near the rails, where their gate drive is
full. The pump pair is shorted for the whole slot pulse, 0.9 to 1.9 ns, and its
pull-up overlaps the short by up to about 0.2 ns (Design review, C8).

The clocked bench
-----------------

The signoff bench ``clocked`` (``benches/clocked.py``) runs the extracted
pump5v_clock, the extracted pump5v_core, the header and the block's load (20 pF,
the 40 pF tank, 5 MOhm and 20 uA) with only VDD, CLK, EN, FIRE, the rail VP and
the load ideal, VP at the block's rail of 1.45 V. The chain starts precharged to
about its loaded level. After 2 us of settling, which is printed and not judged,
the bench measures 2 us with every slot firing, holds EN low for 1 us, runs 2 us
after it rises and ends with 0.5 us of FIRE low, every slot skipped, whose last
0.4 us give the logic floor. The run is 7.8 us. Its deck has ``.option xmu=0.45``:
pure trapezoidal integration rang on floating inner nodes of the cell's gates, up
to 38.8 V in a probe of the schematic, and xmu damps it at the same cost.

.. list-table:: Clocked bench at the locked corners (signoff run at a31751b, extracted cells)
   :header-rows: 1

   * - figure
     - tt
     - ss_low_cold
     - ss_low_hot
     - ff_high_cold
   * - largest forward bias at 20 uA, EN off and restart (V)
     - 0.29, 0.44
     - 0.41, 0.56
     - 0.48, 0.52
     - 0.33, 1.18
   * - largest forward bias of the clock cell's own junctions (V)
     - 0.41
     - 0.44
     - 0.33
     - 0.40
   * - largest voltage across a MIM (V)
     - 3.98
     - 3.87
     - 3.78
     - 4.05
   * - largest voltage across a 1.8 V oxide of the cell (V)
     - 2.73
     - 2.09
     - 2.72
     - 3.04
   * - the same on devices on a phase output (V)
     - 1.95
     - 1.71
     - 1.72
     - 2.08
   * - largest 1.8 V node past its rails (V)
     - 0.92
     - 0.46
     - 1.04
     - 0.96
   * - VOUT at 20 uA, mean (V)
     - 5.233
     - 4.983
     - 4.927
     - 5.343
   * - logic floor, clock cell from VDD with FIRE low (uA)
     - 13.60
     - 9.85
     - 11.10
     - 14.68
   * - ngspice, one thread, with other runs (s)
     - 652
     - 643
     - 567
     - 1720

Every junction of the clock cell stays under 0.5 V. The core's junctions pass
0.5 V only in the restart after the 1 us EN low: on stage 3's pump nodes by up to
0.56 V at the ss corners, the mechanism of the regulation study's EN-off part
(Regulation, EN off and loss of CLK), and by 1.18 V on a gate node of stage 2 at
ff_high_cold, 1.3 us after the restart, whose cause we did not trace. These stay
in clock_well_forward's pending row.

Oxide and rails
~~~~~~~~~~~~~~~

The devices on the phase outputs stay under 1.98 V at tt and the ss corners
(2.08 V at ff_high_cold, where VDD is 1.98 V itself). The cell's largest 1.8 V
oxide and rail figures are on inner nodes of series gates: the node between two
devices of a NAND or NOR stack that are both off. When the last of them turns off,
its channel charge goes onto that small node and lifts it past the rail it was
left at, up to 1.04 V (xpr_s, the stack of the NOR that makes the slot pulse's
first half, at ss_low_hot and ff_high_cold; qph2u_s and qbs_s at the ss corners).
Three attempts moved these figures. Ordering the inputs of the mask gates so that
the early one sits at the rail took the NAND mask's inner node from 2.6 V across
an oxide to within the rails. Making the masks muxes, which have no stack, removed
them. The static slot pulse, which the runts of C1 and a lost third of the pulses
at ss_low_cold called for, brought two new stacks, and those set the figures now.
The clock_oxide_lv, clock_cell_oxide_lv and clock_excursion rows stay listed.
A mux on sharp copies of taps 2 and 3 would make the slot pulse without a stack,
and is the next step.

Logic floor
~~~~~~~~~~~

With FIRE low and EN high the delay line, the window masks and the slot pulse
still switch in every slot, and the gated clock keeps the slot registers still.
``python3 benches/clock_floor_check.py --netlist NETLIST --bench-ua FLOOR`` counts
C VDD f over those nets from the extracted netlist: on an earlier layout of this
cell (ss_low_hot, 1.62 V) 320 fF a period, 10.38 uA against 11.18 uA in the
bench, a ratio of 1.08. The receivers' crowbar current is not in the hand figure.
Wiring is about a third of the switched capacitance, and P, PB, OPEN and HALF,
which swing twice a period, about 40 %. The floor is 9.9 to 14.7 uA over the
locked corners, over the 8 uA of clock_floor. The first leaf layout gave
10.9 uA at tt, a gated clock for the slot registers with the pulse made of
static gates 11.4 uA, and the faster receivers that the window at ss_low_cold
needs 13.6 uA. Shorter local wiring of the delay line (the resistors lie in a row
of their own, so every RC node crosses the cell) and a slot pulse that swings once
a period would be the next steps.

Input current
~~~~~~~~~~~~~

With every slot firing the cell takes 65 to 82 uA from VDD (134 uA for the first
drawing at tt) and 64 to 79 uA from VP for the pump phases. Its fired-slot charge
beyond its floor, (VDD current less floor) over 40 million slots a second, is
1.50 pC at tt. The regulation study's ideal drivers take 0.61 pC from VDD a fired
slot at tt (9.9 uA of gate phases and 4.7 uA of driver inputs at a fired fraction
of 0.60), so the cell's excess is 0.89 pC against the 0.3 pC budget. On the
schematic, before the layout (T3), the same figures were 1.14 pC and 0.53 pC at tt.
``benches/block_current.py`` adds the study's core share, the floor, the fired
fraction times the excess and 6 uA for the regulation cells:

.. list-table:: Predicted block input current at 20 uA (``benches/results/block_current.txt``, from the signoff run at a31751b and the crossings below)
   :header-rows: 1

   * - corner
     - study's core share (uA)
     - floor (uA)
     - fired fraction
     - excess a fired slot (pC)
     - predicted block (uA)
   * - tt
     - 106.25
     - 13.60
     - 0.600
     - 0.89
     - 147.2
   * - ss_low_cold
     - 107.17
     - 9.85
     - 0.637
     - 0.81
     - 143.7
   * - ss_low_hot
     - 108.02
     - 11.10
     - 0.675
     - 0.88
     - 149.0
   * - ff_high_cold
     - 105.80
     - 14.68
     - 0.550
     - 1.01
     - 148.7
   * - ff_high_hot
     - 113.70
     - 29.10
     - 0.587
     - 1.08
     - 174.1
   * - fs_high_hot
     - 110.73
     - 22.62
     - 0.600
     - 1.26
     - 169.6

The target of 140 uA is missed at every corner, by 3.7 uA at ss_low_cold and by
34 uA at ff_high_hot, where leakage at 125 C and 1.98 V doubles the floor. The
174.1 uA at ff_high_hot and the 169.6 uA at fs_high_hot are over the specification's
150 uA row as well, while the locked corners stay 1.0 to 6.3 uA inside it. Three
attempts are recorded: the schematic of the first lean version predicted 130 uA at
tt (T3), its first layout 10.9 uA of floor, and the gated slot registers with the
static slot pulse 11.4 uA; the receivers that the window at ss_low_cold needs
brought the figures above. What is out of reach with this cell is the floor and
the excess together: at the plan's 8 uA and 0.3 pC the block would be about
130 uA at tt. The input_current row stays in signoff/pending.

Crossings
~~~~~~~~~

Outside CI the same bench ran at ff_high_hot, fs_high_hot and ss_low_cold with
low resistors and high capacitors (ss_low_cold_highcap), on the netlists of the
signoff run (``benches/core_corners.py --bench clocked``, report in
``benches/results/clocked_crossings.txt``, three runs at once).

.. list-table:: Clocked bench at the crossings
   :header-rows: 1

   * - figure
     - ff_high_hot
     - fs_high_hot
     - ss_low_cold_highcap
   * - least gate return to pump edge, pump edge to window (ns)
     - 0.99, 2.19
     - 1.45, 1.92
     - 0.93, 3.40
   * - shortest gate window (ns)
     - 18.25
     - 16.99
     - 14.01
   * - largest forward bias, judged parts; the clock cell's own (V)
     - 0.39; 0.35
     - 0.40; 0.36
     - 0.49; 0.44
   * - largest voltage across a 1.8 V oxide: devices on a phase output, the cell (V)
     - 2.10, 3.35
     - 2.11, 3.56
     - 1.73, 2.00
   * - largest 1.8 V node past its rails (V)
     - 1.30
     - 1.51
     - 0.44
   * - clock cell from VDD, every slot firing and floor (uA)
     - 108.4, 29.1
     - 102.8, 22.6
     - 67.0, 9.95

The gaps and windows hold at the crossings. The inner nodes of series gates go
further past the rails when hot.

Hand checks
~~~~~~~~~~~

``python3 benches/clock_hand_check.py`` takes each stage's resistance from the
kit's formula for the poly resistor (2000 Ohm a square over its effective width,
two heads, half its capacitance to the substrate at the far end), the receiver's
gate by hand and 0.15 ns for the receiver and the buffer, and compares the sum
with the schematic line in ngspice at tt: 0.74 to 1.03 a stage, 0.92 for tap 5
(``benches/results/clock_hand_check.txt``).

Timers
~~~~~~

``benches/clock_timers.py`` runs the extracted cell alone with lumped phase
loads, EN high and then low with CLK running (``benches/results/clock_timers.txt``).

.. list-table:: Timers after EN falls (extracted cell of the signoff run at a31751b)
   :header-rows: 1

   * - figure
     - tt
     - ss_low_cold
     - ss_low_hot
     - ff_high_cold
   * - last pump edge (ns)
     - 58.9
     - 37.0
     - 62.2
     - 57.2
   * - IDLE rises (ns)
     - 217
     - 216
     - 299
     - 166
   * - RUN falls (us, periods)
     - 4.70, 94
     - 5.39, 108
     - 4.71, 94
     - 4.70, 94

IDLE now comes at least 100 ns after the last pump edge at every corner (C4). RUN
is held 94 to 108 periods, about half of the first drawing's 201 and of what the
header hold of the regulation study had: the hold is short by that much, and an EN
low between about 5 and 10 us finds the header open. After the hold the node goes on
to about 0.12 V at three corners; at tt it ended at 2.5 V in this run, above VDD,
which we did not trace.

Layout
------

``src/aleps/layout/clock.py`` places the cell's leaf cells in rows and routes
them, and ``src/aleps/layout/leaves.py`` draws each leaf once, painted from the
instance's own devices: logic rows 5.98 um high, flipped in turn so that
neighbours share their rails and wells, the pump drivers on their n-well on VP at
the end of the top logic row, a row of 5 V devices 7.82 um high, the capacitors
beside it and the resistors in a row of their own as vertical segments in series.
A maze router joins them on metal1 and metal2 only, so the tank can lie over the
cell. The six phase outputs end on metal2 at the right edge at the heights of the
core's phase rails. The cell holds 316 transistors in the schematic (373 drawn
fingers), seven resistors (26 segments) and two MOS capacitors, in 4,575 um2 with
558 fF of wiring, and passes drc, lvs and pex in the signoff run at a31751b.
The first drawing held 606 transistors in 10,480 um2 with 2,449 fF. ``make
layout`` also writes the schematic, because LVS reads it from build/netlist and a
stale one failed LVS once for no fault of the layout.

Simulation cost
---------------

``benches/solver_cost.py`` times the core bench and the first microsecond of the
clocked bench at tt, one ngspice thread, with and without KLU, on a machine shared
with other work (its load average is in each report).

.. list-table:: ngspice seconds a simulated microsecond at tt, one thread
   :header-rows: 1

   * - deck
     - default solver
     - KLU
   * - core alone (``benches/results/solver_cost_lean.txt``)
     - 2.80
     - 3.15
   * - core and the first clock cell (``benches/results/solver_cost.txt``)
     - 207
     - 91
   * - core and the lean clock cell (``benches/results/solver_cost_lean.txt``)
     - 69
     - 58

The core alone is about as fast either way; KLU took 0.91 to 1.12 of the default's
time in the runs we made, which the shared machine blurs. With the clock cell KLU
takes about half the time for the first cell and 0.83 of it for the lean one. The
lean cell makes core and clock about three times cheaper a microsecond at tt than
the first one, but 58 s is far from the plan's 10 s: the extracted cell has 431
transistors as drawn fingers and 26 segments of the kit's poly resistor, whose
voltage-dependent model cost about 40 % of the cell's time in a probe of an
earlier layout. In the signoff run at a31751b, with eight runs at once, the
clocked bench took 84, 82, 73 and 221 s a simulated microsecond at tt,
ss_low_cold, ss_low_hot and ff_high_cold, where at -40 C and 1.98 V the cell needed
about twice the Newton iterations a time point in a probe of the schematic. The bench is 7.8 us long, 2 us of
settling, 2 us measured, 1 us of EN low, 2 us of restart and 0.5 us of floor.

Open items
----------

* The logic floor (9.9 to 14.7 uA) and the fired-slot excess (0.89 pC at tt) are
  over their budgets, and with them the block's predicted input current.
* The inner nodes of series gates leave their rails by up to 1.04 V.
* The shortest window at ss_low_cold has 0.37 ns of margin.
* The 1.18 V forward bias in the restart at ff_high_cold is not traced.
* No detector of a missing CLK, so no internal oscillator and no re-entry of the
  soft start; the EN-off sequence beyond the hold (Design review, G1).
* The mode-change runs (``benches/clock_modes.py``) were not repeated on this cell.
