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
