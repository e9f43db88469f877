Phase generator
===============

pump5v_clock turns CLK, EN and the comparator's FIRE into the six phases of the
pump core and the RUN signal of the stage 1 header. It holds the slot logic of
the regulation study (Regulation, The study bench) in kit devices, sets the
edge delay and the non-overlap with delay elements, drives the pump phases
from the rail VP and the gate phases from VDD, and shorts each pair of phases
that switch together for about 0.6 ns to recycle their charge. It is written
by ``aleps netlist`` (``src/aleps/clock.py``) and drawn by ``aleps layout``
(``src/aleps/layout/clock.py``).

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
     - high fires the next slot; the skipping comparator's output, tied to VDD
       in the benches of this page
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

CLK is buffered and delayed twice by a delay element, giving C1 and C2. A
short pulse at each edge of C1 clocks the slot registers, so every slot
boundary lies one delay after a CLK edge. The gate windows are closed from
each CLK edge until C2 follows it, which puts a pump edge in the middle of a
closed span of two delays.

.. list-table:: Registers
   :header-rows: 1

   * - register
     - clock
     - takes
     - meaning
   * - S1
     - C2 rising
     - EN
     - first stage of the synchroniser
   * - RQ
     - C2 falling
     - S1
     - run request, changes half a period before a CLK rising edge
   * - F
     - each C1 edge
     - RQ and FIRE
     - the slot fires
   * - P1, P2
     - each C1 edge
     - RQ and (P1 xor the new F)
     - which pump phase is high; both low while the run is off
   * - hold counter, 8 bits
     - C2, ripple
     - cleared while RQ is high
     - RUN stays high for 201 periods after RQ falls

A fired slot toggles P1 and P2 and opens the window of the pump phase that has
just risen: PP1 low and PN2 high while PH1 is high (window A), PP2 low and PN1
high while PH2 is high (window B). A skipped slot holds the pump phases and
opens no window, so every switch stays off and the branches still fire in
turn. RQ changes only at a C2 falling edge, so the phases start and stop at a
CLK rising edge, and the first slot after a start is window A. While RQ is
low, P1, P2 and F are cleared at the next slot boundary, which gives the idle
levels: PH1, PH2, PN1 and PN2 low, PP1 and PP2 high.

Two things do not follow the clock. EN low for longer than a chain of six
long-channel inverters clears RQ, P1, P2 and F at once. The chain takes 162 ns
at tt and 105 ns at ff_high_cold (the cell alone with lumped loads), and by then
the phases have already stopped in turn, so this only matters at power-up and
when CLK is missing, where it gives the registers a defined state. RUN is held
high by the counter for 201 periods (10.05 us) after RQ falls, as the
regulation study's header does, so that an EN low of 1 us leaves VIN on the
rail under a charged chain (Regulation, EN off and loss of CLK). The counter
counts down from zero and stops at 55, a value that no ripple of the count
passes through, so RUN cannot glitch. Its bits are clocked by buffered copies
of the bit before and take their own complement through two more inverters.
Without those, the count skipped at ff_high_cold and RUN was never released.
The counter is not cleared at power-up, so RUN may stay high for up to 10 us
after power-up with EN low. VP is then 0 V, and the header only ties VIN to it.

The pump phase drivers are an nfet_01v8 of 6 um to VSS, two fingers of
pfet_01v8_lvt (6/0.35 um) to VP in their own n-well on VP, and two fingers of
an nfet_01v8_lvt follower (3/0.15 um) from VP, as in the core bench. The gate
phase drivers have a last stage of 5 V devices (nfet_g5v0d10v5 of two 3 um
fingers and pfet_g5v0d10v5 of two 6 um fingers, L 0.5 um), because the gate
capacitors kick their outputs past the rails, and behind it a NAND and a NOR
of 1.8 V devices that can turn both devices off (Design review, S6). The
recycling switches of the gate pairs are 5 V devices for the same reason
(4/0.5 and 8/0.5 um), and the pump pair's are 1.8 V devices (4/0.15 and
8/0.15 um). A pair is shorted while its level and a copy delayed by two
inverters differ, and its drivers follow the delayed copy, so each driver is
off while its pair is shorted.

Timing
------

A CLK edge closes the open gate window at once. One delay later the slot pulse
moves the pump phases, and one more delay later the next window opens. The
delay element is four inverters of 0.42/0.65 um and 0.84/0.65 um devices, each
loaded by an nfet of 1 um by 1 um. In a window the recycling switch of the pair
shorts it for the two-inverter delay, then the drivers take over, so the gate
phase and the pump phase edges each start with a step to about half their
swing. A pump edge can therefore cross half the rail up to three times within
0.6 ns, and the gaps below are measured between settled levels rather than at
50 %.

.. list-table:: Phases at the core's pins, last 2 us at 20 uA (clocked bench, signoff run at f08cec4, extracted cells)
   :header-rows: 1

   * - figure
     - tt
     - ss_low_cold
     - ss_low_hot
     - ff_high_cold
   * - least time from a gate phase's return to a pump edge (ns)
     - 0.73
     - 0.84
     - 1.17
     - 0.46
   * - least time from a pump edge to a gate window (ns)
     - 2.06
     - 3.36
     - 3.39
     - 1.34
   * - shortest gate window (ns)
     - 19.5
     - 15.3
     - 16.6
     - 21.3
   * - mean edge delay, pump edge to window at 50 % (ns)
     - 5.29
     - 8.23
     - 7.67
     - 3.56
   * - mean non-overlap, window end to pump edge at 50 % (ns)
     - 2.44
     - 4.93
     - 3.51
     - 1.57
   * - least gate drive of an NMOS and a PMOS switch while on (V)
     - 1.11, 1.13
     - 0.97, 1.07
     - 0.91, 1.00
     - 1.59, 1.37

No switch conducts during a pump edge at any locked corner, and the least gap,
0.46 ns at ff_high_cold, holds the clock_clear_before row of 0.2 ns. The
windows are still 15.3 ns long at the slowest corner. The 50 % delays are 2.3
and 1.4 ns at tt on the schematic (mode-change runs) and 5.3 and 2.4 ns
extracted, because every stage of the delay element also drives its track
across the cell. The point's edge_delay and nonoverlap of 1.5 ns are therefore
exceeded at every corner but ff_high_cold. The schematic of the cell gives 0.22
to 0.35 ns and 0.57 to 1.27 ns for the two gaps at tt, ss_low_cold and
ff_high_cold (mode-change runs), so the layout's wiring is what makes the gaps
comfortable.

The gate window return to the pump edge is the time from the last gate phase
back within 10 % of its idle level to the first pump phase leaving 10 % of the
rail, and the pump edge to gate window is the time from the pump phases within
10 % of their new levels to the first gate phase leaving 10 % of its idle
level. The 50 % delays are the means of the same intervals at half the swing.
At 45 and 55 % duty the shortest window loses 2.1 to 2.5 ns, about half the
change of the slot. On the schematic of the cell the shortest window at 50 % is 20.2 ns
at tt and 15.1 ns at ss_low_cold with 45 % duty, and neither gap changes by
more than 0.05 ns between 45, 50 and 55 % (``benches/results/clock_modes.txt``).

Hand check of the edge delay
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``python3 benches/clock_hand_check.py`` takes the saturation currents of the
element's devices at tt from an ngspice operating point (77.0 uA for the nfet,
31.1 uA for the pfet), the load of one stage by hand (13.75 fF: the next gate,
the overlap, 0.6 of the MOS load's oxide and 1.5 fF of wiring) and
t = 0.69 x 0.75 VDD C / I for each edge. That gives 1.16 ns for the element,
against 1.65 ns in ngspice for the element alone in the same run, a ratio of
0.70 (``benches/results/clock_hand_check.txt``). In the extracted cell the
element also drives its wiring and the next chain, so the delays of the table
above are longer again.

Mode changes
------------

``benches/clock_modes.py`` runs the schematic of the clock cell with the
extracted core at an ideal rail of 1.45 V (``benches/results/clock_modes.txt``,
run on the cell of db3b835). Times are the 50 % crossings after the CLK edge
that caused them, at tt.

.. list-table:: Start, EN rising mid-period
   :header-rows: 1

   * - event
     - CLK edge
     - after it (ns)
   * - RQ and RUN rise
     - the falling edge after EN is taken at a C2 rising edge
     - 5.0
   * - PH1 rises
     - the next rising edge
     - 3.9
   * - window A opens (PN2 rises, PP1 falls)
     - the same
     - 6.1
   * - window A closes (PN2 falls, PP1 rises)
     - the next falling edge
     - 1.4, 1.7
   * - PH1 falls, PH2 rises
     - the same
     - 3.5, 8.0
   * - window B opens (PP2 falls, PN1 rises)
     - the same
     - 5.8

The phases start at a CLK rising edge with window A in all four start runs, EN
a quarter and three quarters of a period after a rising edge, 1 ns before one,
and on the C2 edge itself. The short of the pump pair lifts the idle PH2 to
0.11 and 0.23 of the rail for under 1 ns at the first two edges, the first
just as window A opens. In the first run RUN falls at 0.275 us: the hold counter, not
cleared at power-up, runs out before EN is taken.

.. list-table:: Stop, EN falling in the middle of a window
   :header-rows: 1

   * - event
     - CLK edge
   * - EN is taken
     - the next C2 rising edge
   * - RQ falls
     - the C2 falling edge after it
   * - the last window closes, both pump phases go low
     - the next CLK rising edge
   * - RUN falls, the header opens
     - 201 periods later

The last window runs to its full width (20.9 to 21.0 ns at tt) and every phase
ends at its idle level. When the last fired slot was window A, the short of the
pump pair lifts PH2 to half the rail for under 1 ns as PH1 goes low, with every
switch off. No junction passes 0.26 V in the stop runs.

If CLK stops, high or low, with EN high, the window of the last slot stays
open: window A (PH1 high, PN2 high, PP1 low) in the run that holds CLK high,
window B in the one that holds it low. The conducting switches of every stage
see 0.001 V or less across them and pass nothing backward, and no junction
passes 0.01 V while CLK is away. VOUT falls 0.33 V in the 1 us at 20 uA. When
CLK returns the phases go on in turn from the next edge, and the first refill
puts stage 3's pump node 0.54 to 0.55 V below its input, over the 0.5 V rule.
The restart does not go through the soft start: the cell has no detector of a
missing CLK. The regulation study chose an internal oscillator that takes
over after two periods without CLK instead of a new soft start,
because a new soft start after 5 us without CLK forward-biased stage 3 by more
than 1 V (Regulation, EN off and loss of CLK). Both belong to the regulation's
limits and are not built here.

A skipped slot (FIRE low) holds the pump phase that fired last with every
switch off, and the branches go on in turn when FIRE returns (run skip3: slots
A B A, three held slots with PH1 high, then B A B).

The clocked bench
-----------------

The signoff bench ``clocked`` (``benches/clocked.py``) runs the extracted
pump5v_clock, the extracted pump5v_core, the header and the block's load
(20 pF, the 40 pF tank, 5 MOhm and 20 uA from the start) with only VDD, CLK,
EN, the rail VP and the load ideal. VP is the block's rail, 1.45 V, as the
regulation study chose. FIRE is tied to VDD, so every slot fires and the pump
runs open loop at the stage step of 1.45 V. The chain starts precharged to its
loaded level (VOUT 5.30 V, the stage outputs evenly between), with the rail at
its level. After 3.3 us of settling, the bench measures the last 2 us before EN
falls, holds EN low for 1 us and measures 3 us after it rises again. The
settling part starts from a guessed state, so its figures are printed but not
judged. ``--full`` runs the whole sequence instead, from idle through the soft
start, about three times as long. The core's netlist comes from
``signoff extract`` in ``build/extracted/``, and the bench refuses one that is
older than the core's layout. Where ngspice stops with a time step too small
it runs the deck again with Gear integration and says so in its report. The
trapezoidal rule stopped that way once, at ss_low_cold on an earlier version of
the cell in the full sequence; every run on this page used the trapezoidal rule
throughout, so the fallback has not run in a bench yet.

.. list-table:: Clocked bench at the locked corners (signoff run at f08cec4, extracted cells)
   :header-rows: 1

   * - figure
     - tt
     - ss_low_cold
     - ss_low_hot
     - ff_high_cold
   * - largest forward bias at 20 uA (V)
     - 0.458
     - 0.494
     - 0.341
     - 0.537
   * - largest forward bias, EN off and restart (V)
     - 0.459
     - 0.517
     - 0.499
     - 0.546
   * - largest forward bias while settling, not judged (V)
     - 0.746
     - 1.094
     - 0.346
     - 1.090
   * - largest voltage across a MIM (V)
     - 3.99
     - 3.88
     - 3.85
     - 4.06
   * - largest voltage across a 1.8 V oxide (V)
     - 2.066
     - 1.925
     - 1.864
     - 2.266
   * - largest voltage across a 5 V oxide (V)
     - 1.92
     - 1.80
     - 1.73
     - 2.09
   * - VOUT at 20 uA, mean and least (V)
     - 5.257, 5.253
     - 5.057, 5.032
     - 5.037, 5.022
     - 5.358, 5.355
   * - ripple at 20 uA (mV)
     - 6.5
     - 56.0
     - 32.5
     - 5.1
   * - least VOUT after the restart (V)
     - 4.906
     - 4.681
     - 4.672
     - 5.005
   * - ngspice, one thread, eight runs at once (s)
     - 1109
     - 1315
     - 1200
     - 1894

The precharge is a guess, so at the ss corners VOUT is still falling towards
its level in the 2 us window (81 and 46 mV between the last two windows), and
the ripple there is mostly that drift. The settling part, which is not judged,
forward-biases the core by up to 1.09 V in its first 0.1 us, while the header
and the pump nodes find their levels from the operating point.

Two rows are missed. The clock_well_forward row reaches 0.517 V at ss_low_cold,
on stage 3's pump node X1 over VOUT in the first transfer after the 1 us EN low,
the same mechanism as the regulation study's EN-off part (Regulation, EN off and
loss of CLK), and 0.537 to 0.546 V at ff_high_cold, on inner nodes of XOR gates
of the clock cell (xw_u2, xn_d1) kicked past the rails. The clock_oxide_lv row
reaches 2.066 V at tt and 2.266 V at ff_high_cold, on the second inverter of the
first delay element and on other small nodes of the logic. Each such node is a
weak output beside long parallel tracks of fast nets in the layout. No 1.8 V
device is on a gate phase output: the gate phase drivers' last stages and the
gate pairs' recycling switches are 5 V devices, and those see at most 2.09 V.
The 1.8 V devices on the pump phase outputs (the pump drivers and the pump
pair's recycling switch) see 1.90 V at tt and 2.05 V at ff_high_cold (the CI
run of 3cfe080, which added that figure), so at ff_high_cold they miss the row
too.

Input current
~~~~~~~~~~~~~

.. list-table:: Mean input current at 20 uA, every slot firing, VP = 1.45 V (uA, signoff run at f08cec4, extracted cells)
   :header-rows: 1

   * - supply
     - tt
     - ss_low_cold
     - ss_low_hot
     - ff_high_cold
   * - clock cell from VDD: logic, pre-drivers and gate phases
     - 133.9
     - 117.1
     - 123.1
     - 148.4
   * - clock cell from VP: pump phases
     - 79.4
     - 75.9
     - 76.7
     - 79.6
   * - stage 1 input through the header
     - 21.2
     - 19.2
     - 20.0
     - 21.1
   * - total
     - 234.3
     - 213.2
     - 220.3
     - 249.1

The pump phases and the chain take about what the regulation study's
every-slot figures give. The clock cell's own VDD current is the problem. Its
schematic draws 69.4 uA at tt with the core (mode-change runs, 1 us of running)
and the extracted cell 133.9 uA, so the wiring of the layout alone costs about
64 uA, about 2 pF switched once a period at 1.8 V. With pulse skipping the
pump phase part falls with the fired fraction, but the logic runs every slot,
so the block cannot meet the 150 uA of the input_current row with this cell.

Crossings
~~~~~~~~~

Outside CI the same bench ran at ff_high_hot, fs_high_hot and ss_low_cold with
high resistors and capacitors (ss_low_cold_highcap), on the cells of the
signoff run above, one run each with three runs and the CI run at once
(``benches/clocked.py`` with SIGNOFF_* set by hand, model headers as
``benches/core_corners.py`` writes them).

.. list-table:: Clocked bench at the crossings
   :header-rows: 1

   * - figure
     - ff_high_hot
     - fs_high_hot
     - ss_low_cold_highcap
   * - largest forward bias, judged parts (V)
     - 0.444
     - 0.444
     - 0.495
   * - largest voltage across a 1.8 V oxide (V)
     - 2.514
     - 2.640
     - 1.927
   * - the same on devices on a phase output (V)
     - 2.111
     - 2.042
     - 1.751
   * - least gate return to pump edge, pump edge to window (ns)
     - 0.42, 1.83
     - 0.69, 1.87
     - 0.99, 3.57
   * - shortest gate window (ns)
     - 20.4
     - 20.1
     - 15.6
   * - clock cell from VDD (uA)
     - 196.4
     - 177.5
     - 117.2
   * - total input current at 20 uA (uA)
     - 299.4
     - 278.6
     - 214.9

At 125 C and 1.98 V the logic nodes are kicked further, to 2.51 and 2.64 V
across a 1.8 V oxide, and the 1.8 V devices on the pump phase outputs (the
pump drivers and the pump pair's recycling switch) see 2.11 V. With VDD at
1.98 V and VP at 1.45 V, a pump phase or a gate node of those devices must then
leave its rails by 0.13 V; which one was not traced. The clock cell's VDD
current rises by 48 uA over ff_high_cold, and how much of that is leakage was
not split out.

Layout
------

``src/aleps/layout/clock.py`` places every transistor of the netlist in bands
by well: substrate NMOS bands, n-well PMOS bands on VDD, an n-well on VP for
the low-threshold pull-ups of the pump drivers, and groups for the 5 V devices
and the wide drivers. Each terminal has its own metal2 column with a stub to
its net's metal3 track, and nets that span bands are joined by metal4 trunks.
The generator tries band widths from 60 to 160 um and keeps the smallest area.
The six phase outputs end on metal2 at the right edge at the heights of the
core's phase rails, so a straight metal2 run across the core's substrate ring
joins each to its rail. The cell holds 606 transistors in 84.6 um by 124.0 um
(10,480 um2 as signoff measures it) and passes drc, lvs and pex in the signoff
run at f08cec4. It is taller than the core row (56.3 um) and 3.4 times the
plan's budget of 3,000 um2 for the phase generator, because every net runs on
its own track.

Open items
----------

* The clock cell's VDD current, 117 to 148 uA extracted, half of it wiring.
  A layout with short local wiring, and less logic toggling every slot (the
  delay elements, the slot pulse and the recycling delays), must bring it
  near the schematic's 69 uA before the block can meet its input current.
* The clock_oxide_lv and clock_well_forward rows, on small logic nodes that the
  layout's tracks kick past the rails, and on the first transfer after an EN
  low (signoff/pending).
* The cell is taller than the core row and 3.4 times the area budget.
* The edge delay and non-overlap are longer than the point's 1.5 ns at every
  corner but ff_high_cold, with 15.3 ns left for the window at ss_low_cold.
* No detector of a missing CLK, so no internal oscillator and no re-entry of
  the soft start; a 1 us CLK stop at 20 uA forward-biases stage 3 by 0.55 V at
  its restart. The EN-off sequence beyond the 10 us hold (Design review, G1).
* The full sequence (``--full``) was run only on earlier versions of the cell,
  not on this one, because it takes about 45 minutes a corner with the
  extracted cells.
* The block's benches at the crossings (aleps:crossings).
