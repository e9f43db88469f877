Regulation
==========

pump5v regulates by pulse skipping at a fixed amplitude near one stage step.
The clock is 20 MHz and each flying capacitor is 3.6 pF (two MIMs), so f C is
that of the 40 MHz core. The soft-start rail VP is held at 1.45 V, and never
above (VOUT + N x 0.3 V) / (1 + N g), so that no packet overshoots its stage
output by more than about 0.3 V at any load. A comparator on the divider tap
decides at every pump edge whether the slot fires. A fired slot runs all six
phases, and a skipped slot holds the pump phase that fired last with every
switch off, so the branches fire strictly in turn. The two pump phases, and
each pair of gate phases that switches at the same instant, are shorted for
0.6 ns before their drivers take over, which recycles about half of their
charge. The point is ``specs/candidates/regulation_choice.toml``, and the
study's candidate skip_20mhz_recycled_1v45_follow.

With every part not yet designed at its budget, this scheme predicts a block
input current of 116.8 to 124.7 uA at 20 uA over the four locked corners and
the two crossings ff_high_hot and fs_high_hot, under the 130 uA the plan asks
for and the 150 uA of the input_current row. Every junction stays under
0.48 V in every part of the study's sequence, the overload to 100 uA
included. The price is that an overload beyond the pump's 31 to 38 uA takes
VOUT down to 0.2 to 1.5 V, and it comes back through the limit on VP like a
soft start, which takes longer than the 10 us the study gives it at five of
the six corners. The goal of 100 uA at tt is missed by 17 uA. The ripple at
20 uA is 14 to 18 mV, inside the 40 mV row and outside the 10 mV stretch goal.

The amplitude loop of the plan is the rival. At 40 MHz it draws 179 to 199 uA
for the block, and at 20 MHz with recycling and smaller drivers still 128 to
132 uA, over 130 uA at both crossings. It keeps the ripple at 2 to 3 mV and
the overshoot at a packet near I / (2 f C), 0.2 V.

The study bench
---------------

``benches/study/regulation.py`` runs the extracted pump5v_core of a candidate
under ideal control. It is not part of CI. The core is the netlist that
signoff's extraction gives for the candidate's own point (see Extracted cores
below), with the header, the phase drivers of kit devices, the well diodes of
the drawn pockets and the block's load of the core bench (Pump core, The core
bench): 20 pF, the tank from VOUT to VDD, the 5 MOhm divider and a current
sink. Only the control around it is behavioural, and it stays in this study:

* The slot logic is three XSPICE registers clocked at each pump edge. The run
  register follows the run request, the fire register the run request and the
  comparator, and the branch register toggles in every fired slot. A skipped
  slot therefore holds the pump phase that fired last, with its gate phases
  idle, and the branches fire strictly in turn.
* The comparator reads VOUT at the pump edge (no delay of its own). It fires a
  slot while VOUT is under 1.04 times the target in the amplitude loop, which
  is the overvoltage stop, and under the target itself in the skipping scheme.
  The target is 5.0 V x VREF / 1.2 V, so 4.95 V at ss and 5.05 V at ff.
* The soft start ramps a ceiling for VP at VDD / 20 us up to VDD less a stated
  dropout of 0.15 V. While the run request is low the ceiling tracks
  VOUT / (N + 1), so a restart begins where the amplitude matches the stage
  step.
* The amplitude loop sets VP = ki integral(error) + kp error under the
  ceiling, with ki = 2.5e5 /s and kp = 0.3. Its zero at ki / kp (0.83 Mrad/s)
  sits near the pump pole. The skipping scheme holds VP at a fixed level under
  the same ceiling, and in the choice also under (VOUT + N follow) /
  (1 + N g) with g = 0.976, the amplitude that overshoots each stage output by
  follow.
* The header keeps VIN on the rail until EN has been low for 10 us. Every EN
  low of the sequence is shorter.
* When CLK is missing for two periods, an internal oscillator on the same grid
  takes over. The run request is not dropped.
* Charge recycling shorts the two pump phases for 0.6 ns at each fired pump
  edge and each pair of gate phases that moves at the same instant, (PP1, PN2)
  and (PP2, PN1), for 0.6 ns at the start and the end of its window. The
  drivers of a pair are off while it is shorted. Each short is a transmission
  gate of an nfet_01v8 of 4 um and a pfet_01v8 of 8 um (L 0.15 um), driven
  from ideal inputs whose charge is counted.

The phase drivers are inverters fed from ideal inputs with 0.1 ns edges. The
pump phases switch at the slot boundary. The gate windows start 1.5 ns after
it and end 1.5 ns before the next one (edge_delay of the point), measured
between the 50 % points of the ideal driver inputs. So the gap between two
windows is 3 ns at the driver inputs, and the pump edge sits in its middle.

The sequence starts from the DC operating point with EN low. Every event lies
on a slot boundary, except EN, which moves half a slot later so that the
registers never sample it on an edge.

.. list-table:: Sequence of the study at 40 MHz (at 20 MHz every event is
   0.15 us later, since EN rises after six periods)
   :header-rows: 1

   * - part
     - from (us)
     - what happens
   * - start-up
     - 0.15
     - EN rises into 20 pF, the tank and the divider, no DC load
   * - 20 uA
     - 32.15
     - the sink steps to 20 uA
   * - release
     - 44.15
     - the sink steps to 0
   * - 100 uA
     - 52.15
     - the sink steps to 100 uA
   * - back to 20 uA
     - 57.15
     - the sink steps back to 20 uA
   * - EN off
     - 67.15
     - EN falls
   * - EN restart
     - 68.15
     - EN rises again
   * - CLK stopped
     - 88.15
     - CLK stops for 5 us with EN high
   * - CLK restart
     - 93.15
     - CLK returns, to the stop at 113.15 us

Each report gives for every part the largest forward bias of each junction
kind with its node, its time and where it fell in the slot schedule, the
largest voltage across a 5 V oxide, a 1.8 V
oxide and a MIM (the tank included), VOUT and VP least, greatest and mean,
and the least current the rail delivers over 0.25 us. Over the last 2 us of
the unloaded and the 20 uA parts it gives the mean, ripple and drift of VOUT
and the input current by supply: the rail, VDD, EN and the charge the ideal
driver inputs give while their level rises or stays high, which is what CMOS
pre-drivers would draw. It also gives t90 from EN rising, the start-up and
release peaks, and the recovery time after the release, the overload, EN off
and the CLK loss, which is the time after which VOUT stays within 1 % of the
target around its mean over the last 2 us of that span. The overload lasts from the step to 100 uA until VOUT has recovered.
``fwd_outside_overload_v`` is the largest forward bias of every other part and
``fwd_steady_v`` that of the last 2 us at 20 uA.

One run is one corner on one ngspice thread. A run of 113 us took 438 to
836 s with six to ten runs sharing the eight cores of this machine, 3.9 to
7.4 s a simulated microsecond. The 40 MHz and the recycled runs cost most.
That is up to twice the core bench's cost. In a 3 us trial at tt with an
early version of the study's deck, ngspice took 23,197 time points where the
core bench took 13,409, most of them around the edges of the behavioural
driver inputs. Every run
was made once and then measured again from its waveforms with ``--reuse``
after the last change to the measurement code, which checks that the deck is
the candidate's own. The reports are in
``benches/study/results/regulation_*.txt``, each headed by the command that
made it.

Extracted cores
---------------

Every candidate runs on the extracted core of its own point. The 40 MHz core
was the design point's while the study ran, from ``signoff run
signoff/pump5v.toml --only pex`` (``build/study/extracted/four_phase_40mhz/``
holds a copy). The 20 MHz core with
3.6 pF a flying capacitor was built from
``specs/candidates/four_phase_20mhz_3p6.toml`` in a copy of the project
(``make`` and ``signoff run signoff/pump5v.toml --only drc,lvs,pex``, Pump
stage, Flying capacitors of several MIMs), where both cells pass drc, lvs and
pex. That core is 24,835 um2 against 12,961 um2, since each flying capacitor
is two MIMs along the row. A 27 MHz core with 2.7 pF passed the same way at
20,479 um2, but we did not run it through the study. The drivers and the
recycling switches belong to the bench, so their sizes need no extraction.
The 20 MHz point is now the design point, and the extraction of its signoff
run is the same netlist, byte for byte, as the study's copy.

Candidates
----------

.. list-table:: Candidates of the study (``CANDIDATES`` in ``regulation.py``)
   :header-rows: 1

   * - candidate
     - clock, flying capacitor
     - scheme
     - what it tries
   * - amplitude_40mhz_first_control
     - 40 MHz, 1.8 pF
     - amplitude loop, integrator only (ki = 1.3e5 /s), soft start again on
       CLK loss, header opens with the run
     - the plan's probe, first attempt at the modes
   * - amplitude_40mhz
     - 40 MHz, 1.8 pF
     - amplitude loop with the final control
     - the baseline
   * - amplitude_20mhz
     - 20 MHz, 3.6 pF
     - amplitude loop
     - a lower clock with f C kept
   * - amplitude_20mhz_recycled
     - 20 MHz, 3.6 pF
     - amplitude loop, recycling
     - charge recycling
   * - amplitude_20mhz_recycled_lean
     - 20 MHz, 3.6 pF
     - amplitude loop, recycling, drivers at 0.7 and recycling switches at
       0.5 of their width
     - smaller drivers
   * - amplitude_20mhz_recycled_tank20
     - 20 MHz, 3.6 pF
     - amplitude loop, recycling, 20 pF tank
     - the tank
   * - amplitude_40mhz_3p6
     - 40 MHz, 3.6 pF
     - amplitude loop
     - twice the f C, against the overload
   * - skip_20mhz_recycled
     - 20 MHz, 3.6 pF
     - skipping at VP = 1.55 V, recycling
     - the rival scheme
   * - skip_20mhz_recycled_1v45
     - 20 MHz, 3.6 pF
     - skipping at VP = 1.45 V, recycling
     - a lower rail
   * - skip_20mhz_recycled_1v45_follow
     - 20 MHz, 3.6 pF
     - as skip_20mhz_recycled_1v45, with VP also under the stage step plus
       0.3 V (follow = 0.3)
     - the choice, against the overload
   * - skip_20mhz_recycled_1v45_follow_0v25
     - 20 MHz, 3.6 pF
     - the same with follow = 0.25 V
     - the margin of the choice

The gate capacitors and the switches stay as drawn. The gate-phase charge is
mostly that of the gate nodes and the rails (Pump core, Input current), and a
gate capacitor in series with its node passes nearly the node's charge
whatever its size, so a smaller gate capacitor saves little and costs gate
drive. The switches are sized for the transfer window, and at 20 MHz with
3.6 pF the window and the charge a transfer moves both double, so the same
switches settle as far as at 40 MHz. We therefore did not build a smaller
gate capacitor or switch. The smaller drivers, which the bench holds, are the
candidate amplitude_20mhz_recycled_lean.

Results
-------

The screening ran at tt, ss_low_cold and fs_high_hot, the 20 pF tank and the
3.6 pF core at 40 MHz at tt only, follow = 0.25 V at tt, ff_high_cold and
ss_low_hot, and the baseline, the choice, the skipping scheme at a fixed
1.45 V and 1.55 V and the lean amplitude loop at all six corners. The table
gives the block's input current, which is the core's (rail, VDD, EN
and driver inputs) plus the phase generator and pre-drivers at 10 uA scaled
from 40 MHz and 6 uA for the rail regulator, comparator, loop amplifier and
bias. It was made with ``python3 benches/study/regulation_table.py --summary
tt,ss_low_cold,ss_low_hot,ff_high_cold,ff_high_hot,fs_high_hot`` on the
reports in ``benches/study/results``.

.. list-table:: Block input current at 20 uA with the parts not yet designed at budget,
   and the worst of the other figures over the corners run
   :header-rows: 1

   * - candidate
     - block current at tt (uA)
     - block current at ss_low_cold (uA)
     - block current at ss_low_hot (uA)
     - block current at ff_high_cold (uA)
     - block current at ff_high_hot (uA)
     - block current at fs_high_hot (uA)
     - forward bias outside the overload (V)
     - forward bias at 20 uA, steady (V)
     - ripple at 20 uA (mV)
     - release peak (V)
   * - amplitude_40mhz_first_control
     - 186.2
     - 177.2
     - 179.9
     - 193.3
     - 198.2
     - 196.6
     - 1.173
     - 0.205
     - 24.7
     - 5.253
   * - amplitude_40mhz
     - 187.8
     - 179.4
     - 182.4
     - 194.3
     - 199.3
     - 197.9
     - 0.432
     - 0.210
     - 2.1
     - 5.185
   * - amplitude_20mhz
     - 152.6
     - 147.6
     - not run
     - not run
     - not run
     - 158.7
     - 0.429
     - 0.197
     - 3.2
     - 5.179
   * - amplitude_20mhz_recycled
     - 128.7
     - 129.0
     - not run
     - not run
     - not run
     - 133.4
     - 0.426
     - 0.197
     - 3.3
     - 5.179
   * - amplitude_20mhz_recycled_lean
     - 128.2
     - 129.7
     - 129.1
     - 128.2
     - 131.7
     - 130.8
     - 0.441
     - 0.201
     - 3.3
     - 5.189
   * - amplitude_20mhz_recycled_tank20
     - 128.8
     - not run
     - not run
     - not run
     - not run
     - not run
     - 0.536
     - 0.189
     - 4.8
     - 5.146
   * - amplitude_40mhz_3p6
     - 214.9
     - not run
     - not run
     - not run
     - not run
     - not run
     - 0.378
     - 0.156
     - 1.9
     - 5.107
   * - skip_20mhz_recycled
     - 109.7
     - 116.1
     - 117.5
     - 109.1
     - 117.0
     - 112.3
     - 0.509
     - 0.492
     - 26.1
     - 5.074
   * - skip_20mhz_recycled_1v45
     - 117.2
     - 118.2
     - 119.0
     - 116.8
     - 124.7
     - 121.7
     - 0.439
     - 0.353
     - 17.7
     - 5.065
   * - skip_20mhz_recycled_1v45_follow
     - 117.3
     - 118.2
     - 119.0
     - 116.8
     - 124.7
     - 121.7
     - 0.431
     - 0.353
     - 17.7
     - 5.065
   * - skip_20mhz_recycled_1v45_follow_0v25
     - 117.3
     - not run
     - 119.0
     - 116.8
     - not run
     - not run
     - 0.424
     - 0.353
     - 17.7
     - 5.065

Halving the clock with f C kept saves 32 to 39 uA. At tt that is 19 uA of the
gate phases, 4 uA of the driver inputs, 5 uA of the pre-driver budget and
8 uA of the rail. The rail's parasitics fall by less than half, because the
3.6 pF core puts twice the bottom plates and longer rails on the pump phases
(354.6 fF to fixed nets against 189.7 fF, see Hand checks). Recycling saves
another 19 to 25 uA, at tt 15 uA of it on VDD (the gate phases) and 11 uA on
the rail, while the recycling switches' gates add 2 uA to the driver inputs.
Smaller drivers save at most 2.6 uA more, and at ss_low_cold they cost
0.7 uA. That leaves the amplitude loop at 128 to 132 uA, over 130 uA at both
crossings, and most of what is left is the 84 uA of charge transfer, which no
scheme changes. Skipping removes the parasitic charge of the slots that do not
fire, 33 to 45 % of them at 1.45 V, and brings the block to 117 to 125 uA.

The rail of the skipping scheme trades the junctions against the current. At
1.55 V the packets overshoot by 0.49 V at ff_high_cold in steady state and by
0.51 V when the internal oscillator takes over from CLK, against the 0.5 V
rule, while the block draws 109 to 118 uA. At 1.45 V the overshoot is at most
0.35 V in steady state and 0.44 V anywhere outside the overload, for 1.5 to
9.4 uA more. The limit that follows the stage step (see Overload) changes none
of these figures, since it lies above 1.45 V in regulation.

The tank changes neither the current nor the steady junctions, but it sets
how far VOUT droops while the pump stops. With 20 pF, the EN off of 1 us at
20 uA takes VOUT down 0.51 V, and the restart forward-biases stage 3's gate
node clamp by 0.536 V at tt, so the tank stays at 40 pF.

.. list-table:: The choice, skip_20mhz_recycled_1v45_follow, at six corners
   (``python3 benches/study/regulation_table.py
   benches/study/results/regulation_skip_20mhz_recycled_1v45_follow.txt``)
   :header-rows: 1

   * - figure
     - tt
     - ss_low_cold
     - ss_low_hot
     - ff_high_cold
     - ff_high_hot
     - fs_high_hot
   * - VP at 20 uA (V)
     - 1.450
     - 1.450
     - 1.450
     - 1.450
     - 1.450
     - 1.450
   * - VOUT at 20 uA, least (V)
     - 4.990
     - 4.940
     - 4.940
     - 5.040
     - 5.040
     - 5.040
   * - ripple at 20 uA (mV)
     - 16.34
     - 15.39
     - 14.41
     - 17.72
     - 16.00
     - 15.95
   * - drift at 20 uA (mV)
     - 0.04
     - 0.05
     - 0.20
     - 0.20
     - 0.10
     - 0.06
   * - core input current at 20 uA (uA)
     - 106.3
     - 107.2
     - 108.0
     - 105.8
     - 113.7
     - 110.7
   * - of which rail, VDD, driver inputs (uA)
     - 91.6, 9.9, 4.7
     - 92.4, 10.6, 4.1
     - 92.9, 10.5, 4.6
     - 90.8, 10.0, 5.0
     - 92.4, 15.6, 5.7
     - 92.9, 12.2, 5.7
   * - block input current at budget (uA)
     - 117.3
     - 118.2
     - 119.0
     - 116.8
     - 124.7
     - 121.7
   * - largest forward bias outside the overload (V)
     - 0.392
     - 0.381
     - 0.356
     - 0.389
     - 0.388
     - 0.431
   * - largest forward bias in the overload (V)
     - 0.423
     - 0.358
     - 0.351
     - 0.479
     - 0.366
     - 0.374
   * - largest forward bias at 20 uA (V)
     - 0.311
     - 0.289
     - 0.285
     - 0.353
     - 0.269
     - 0.279
   * - largest across a MIM (V)
     - 3.83
     - 3.79
     - 3.79
     - 3.86
     - 3.86
     - 3.86
   * - largest across a 1.8 V oxide (V)
     - 1.90
     - 1.70
     - 1.72
     - 2.08
     - 2.09
     - 2.09
   * - t90 (us)
     - 14.20
     - 15.75
     - 15.81
     - 12.93
     - 12.97
     - 13.01
   * - start-up peak (V)
     - 5.014
     - 4.963
     - 4.963
     - 5.065
     - 5.064
     - 5.064
   * - release peak (V)
     - 5.014
     - 4.963
     - 4.963
     - 5.065
     - 5.064
     - 5.064
   * - least VOUT at 100 uA (V)
     - 0.889
     - 0.236
     - 0.192
     - 1.522
     - 1.396
     - 1.337
   * - recovery after the release (us)
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - recovery after 100 uA (us)
     - not reached
     - not reached
     - not reached
     - 7.88
     - not reached
     - not reached
   * - recovery after EN off (us)
     - 5.38
     - 14.51
     - 14.93
     - 2.78
     - 2.86
     - 2.91
   * - recovery after CLK loss (us)
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
     - 0.00
   * - ngspice (s per simulated us)
     - 4.49
     - 4.46
     - 4.38
     - 4.46
     - 4.30
     - 4.25

The 1.8 V oxide of the gate phase drivers sees up to 2.09 V at ff, as in the
core bench (case S6), because the gate capacitors kick the driver outputs past
VDD. The phase generator's gate phase drivers have a last stage of 5 V devices
for that reason (Phase generator).

Area
~~~~

The 20 MHz core is 24,835 um2. With the plan's budgets for the phase
generator (3,000 um2), the rail regulator (4,000 um2), the loop parts
(3,000 um2), a 40 pF tank (20,000 um2) and the ring and spacing (5,000 um2),
the parts add up to about 59,800 um2 if no part of the tank lies over the
logic. The area row is a bounding box, though. The row with its ring is
416.5 um by 59.3 um (guard ring box -1.5, -1.5 to 415.02, 57.84 um). A 40 pF
tank is 22 MIMs of 1.82 pF on a 31.5 um pitch, which fits in two rows about
63 um high along the core. With the drivers and control under the tank, the
block is then about 424 um by 132 um, 56,000 um2, 7 % under the row, and no
MIM decoupling for VP can go under the tank. The probe in the plan drew the
same core in 19,759 um2, so the split MIMs of the stage can still be packed
closer.

The comparator, the rail and the loop
-------------------------------------

The chosen scheme has no linear loop around VOUT. Its parts are:

* A rail regulator that holds VP at 1.45 V, from VREF (1.45 V is 1.208 VREF),
  under the soft-start ceiling and under (VOUT + 0.9 V) / 3.93, which takes
  VOUT / 3.93 from a divider and an offset of 0.23 V. At ss_low_cold it must do so from 1.62 V, so
  its dropout at its peak current must stay under 0.17 V. It delivers 91 to
  93 uA on average at 20 uA, in pulses at each fired pump edge, so it needs
  its decoupling on VP.
* A comparator on the divider tap against VREF, so its threshold is the
  target itself. The study samples VOUT at the pump edge with no delay. A
  real comparator latched at the clock edge that ends a window has 1.5 ns, up
  to the pump edge, to decide. One latched half a slot earlier would add up
  to one packet to the ripple.
* The slot logic of the study (run, fire and branch registers), which the
  phase generator must build in kit devices.

At 1.45 V the pump is strong enough at every corner. By hand it can deliver
2 f C (g VP - (VOUT - VP) / N), which at ss_low_cold (VOUT = 4.95 V and the
low capacitor corner, 3.2 pF) is 128 uA/V x 0.244 V = 31 uA, 1.5 times the
load and the divider. So R1 holds with its 1.25 margin with VP 0.17 V under
VDD. In the study the slots fire 0.55 to 0.67 of the time at 20 uA, so the
most the pump gives at the target is 21 uA divided by that fraction, 31 uA at
ss_low_hot to 38 uA at ff_high_cold. Above that every slot fires, VOUT falls
and the overshoot grows as I / (2 f C).

The rail must hold VP within about -0.06 V and +0.10 V of its setting, ripple
and transients included. At ss_low_hot 0.06 V less loses regulation at 20 uA,
and at ff_high_cold 0.10 V more brings the steady overshoot from 0.35 V to
0.49 V, as the rival at 1.55 V shows. A fired slot draws about 3.8 pC from
the rail and a skipped one nothing, and after a release the rail must not be
left high when the next slot fires. Made as 1.208 VREF, VP moves by 0.014 V
either way over the VREF range. The study's rail is ideal, so none of this is
run.

A load release needs nothing more, because the comparator stops the pump as
soon as VOUT passes the target: the release peak is the start-up peak, 4.96
to 5.07 V. The plan's fast overvoltage comparator of Q1 is therefore the
skipping comparator itself. An independent stop against a failed loop (R6)
remains an open reliability item.

For the amplitude loop, which the block would need if it ever moved back to
it, the pump is the plant. From the unloaded and 20 uA windows of the baseline
(``python3 benches/study/regulation_table.py
benches/study/results/regulation_amplitude_40mhz.txt``), VOUT = G VP - R I
with:

.. list-table:: Plant of the amplitude loop at 40 MHz, 1.8 pF and the 40 pF tank
   :header-rows: 1

   * - figure
     - tt
     - ss_low_cold
     - ss_low_hot
     - ff_high_cold
     - ff_high_hot
     - fs_high_hot
   * - gain from VP to VOUT (V/V)
     - 3.922
     - 3.918
     - 3.913
     - 3.928
     - 3.925
     - 3.925
   * - output resistance (kOhm)
     - 21.5
     - 24.4
     - 26.2
     - 18.4
     - 19.7
     - 20.2
   * - pump pole, R (20 pF + tank) (us)
     - 1.29
     - 1.47
     - 1.57
     - 1.10
     - 1.18
     - 1.21
   * - loop crossover (kHz)
     - 150
     - 139
     - 134
     - 164
     - 157
     - 155
   * - phase margin (degrees)
     - 88
     - 84
     - 82
     - 92
     - 90
     - 90

G agrees with the hand figure 1 + N g = 3.93, and R with the 20.9 kOhm of the
core bench at tt (Pump core, Hand check of the loaded output). The pump pole
is R times 20 pF and the tank, since the tank returns to VDD. With the study's
PI control the loop crosses over at 134 to 164 kHz with 82 to 92 degrees of
margin, so a real loop amplifier must give a zero near the pump pole, about
0.3 V/V of proportional gain and a crossover near 150 kHz at every corner. At
100 uA the rail runs into its ceiling and the loop is open, and the same
holds for any load beyond the pump's strength. The pole does not move with
the load to first order, because R is the switched-capacitor resistance
N / (2 f C).

EN off and loss of CLK
----------------------

When EN falls, the run register stops every phase at the next slot boundary,
in window order, so the last transfer completes and every switch is then off.
The header keeps VIN on the rail for 10 us, and the soft-start ceiling
tracks VOUT / (N + 1). VOUT decays with the load, 0.33 to 0.38 V in the 1 us
of the study at 20 uA, and when EN rises again the pump restarts at an amplitude
that matches the stage step. The rail never has to take charge back: the
least it delivers over 0.25 us in the EN off part is -0.07 to -0.02 uA, which
is only the ideal rail following the ceiling down. For an EN low of 1 us a
series-pass regulator, which cannot sink, therefore serves. With VP fixed
(skip_20mhz_recycled_1v45) VOUT recovers to within 1 % in 2.8 to 4.1 us. In
the choice the EN low comes while VOUT is still recovering from the overload
at tt and at the ss corners, so its restart took 5.4 to 14.9 us there, and
2.8 to 2.9 us at the three corners that had recovered. The figures below are
those of skip_20mhz_recycled_1v45, whose EN low starts from regulation.

Two attempts at the modes failed, both in amplitude_40mhz_first_control:

* With the header opening as soon as the run stops, VIN fell to VSS under a
  charged chain, and at the restart the stage 1 gate node GN1 sat 0.82 V
  below its p-well at tt. Keeping VIN on the rail through a short EN low
  removes that.
* With CLK loss treated as a new soft start, VOUT fell by 1.7 V in the 5 us
  without a clock at 20 uA, below the stage 2 output V2. The first refill
  after CLK returned then put stage 3's pump node near V2, 1.09 V above VOUT
  at tt and up to 1.17 V at ff_high_cold, whatever VP was. No soft start can
  help there. With an internal oscillator taking over after two periods
  without CLK, VOUT dips at most 23 mV below its least at 20 uA with the
  chosen scheme, and nothing else changes.

A longer EN low at load is not safe yet. During the EN off part the gate nodes
of stage 3's output switches stay at the old VOUT while VOUT droops at
0.35 V/us, so their clamp drains forward-bias by about the droop: 0.33 to
0.35 V after 1 us at 20 uA, and 0.44 V just after the restart at fs_high_hot.
By scaling, an EN low of about 1.2 us at fs_high_hot and 1.4 us at tt passes
0.5 V, and after about 3.4 us VOUT is below V2, the state of the failed CLK
attempt above. An EN low of over 10 us lets the header pull VIN to VSS under
a chain that is still charged, since with no load VOUT decays only through
the divider (300 us). The EN-off sequence therefore still needs a way to bring
the chain down, for example with the phases running at an amplitude that
follows the step until VOUT is low (Design review, G1). We did not run a
longer EN low.

Overload
--------

With VP fixed, a load of 100 uA forward-biases the junctions past 0.5 V in
every candidate, as Q2 predicts. The pump cannot deliver 100 uA at 5 V, VOUT
falls to 3.1 to 4.5 V, and every slot fires with V0 - VOUT across the chain,
so each transfer overshoots by I / (2 f C) with I near 100 uA or more. The
same holds while VOUT recovers after the load returns to 20 uA, which is why
the study counts the overload until VOUT is back within 1 % of the target.
More f C only scales that: twice the f C still leaves 0.535 V at tt.

The overshoot of a packet is g VP less the stage step, so it is set by VP and
VOUT, not by the load. Holding VP under (VOUT + N x 0.3 V) / (1 + N g) keeps
every packet near 0.3 V over its stage output at any load. At 5.0 V that limit
is 1.50 V, above the 1.45 V setting, so it changes nothing in regulation, and
the choice draws the same current as skip_20mhz_recycled_1v45 to 0.1 uA. Under
an overload the pump then gives about 2 f C x 0.3 V, 38 to 43 uA, VOUT
collapses and the inner nodes come down with it, and after the load returns
the limit brings VOUT back like a soft start.

.. list-table:: Largest forward bias in the overload and its recovery, four
   attempts
   :header-rows: 1

   * - attempt
     - what changes
     - forward bias (V)
     - least VOUT at 100 uA (V)
     - block input current at 20 uA (uA)
   * - 1, amplitude_40mhz
     - the amplitude loop at 40 MHz, f C 72 uA/V
     - 0.72 to 0.82
     - 3.23 to 4.43
     - 179 to 199
   * - 2, skip_20mhz_recycled_1v45
     - skipping at 20 MHz, f C 72 uA/V, VP fixed
     - 0.66 to 0.92
     - 3.29 to 3.93
     - 117 to 125
   * - 3, amplitude_40mhz_3p6
     - the 3.6 pF core at 40 MHz, f C 144 uA/V, tt only
     - 0.535
     - 4.48
     - 215
   * - 4, skip_20mhz_recycled_1v45_follow
     - as 2, with VP under the stage step plus 0.3 V
     - 0.35 to 0.48
     - 0.19 to 1.52
     - 117 to 125

In the choice the worst junction of the overload is 0.48 V at ff_high_cold,
a packet after the window opens, so the limit's 0.3 V leaves 0.02 V there.
With 0.25 V (skip_20mhz_recycled_1v45_follow_0v25, run at tt, ff_high_cold
and ss_low_hot) the overload stays under 0.43 V, at the same current, but
VOUT falls further, to 0.07 to 0.94 V, and comes back more slowly. The limit
therefore sets the overload's junctions against its recovery, and the rail
regulator's own error (about +0.10 V allowed) must be taken from the same
margin.

VOUT comes back at about (2 f C x follow - 21 uA) / 60 pF, 0.3 to 0.4 V/us
by hand, so from 0.2 to 1.5 V it needs 10 to 17 us. In the study the load
returns 10 us before EN falls, and VOUT was back within 1 % by then only at
ff_high_cold (7.9 us). At ff_high_hot and fs_high_hot it reached the target
in the last 2 us, at tt it had reached 4.35 V and at the ss corners 2.65 to
2.71 V. The recovery itself is clean: no junction passes 0.47 V at any corner
while it lasts.

Hand checks
-----------

``benches/study/hand_checks.py`` counts the capacitance the rail charges from
the extracted netlist and compares it, and the overshoot, with the study at tt
(``benches/study/results/hand_checks_*.txt``). A net that swings by VP against
a fixed one costs C VP a period, two nets in antiphase cost 4 C VP, and a pump
node's wiring and switch junctions (31 fF a node, Pump stage topology) swing
by g VP. The pump drivers' drains add about 15 fF a phase.

.. list-table:: Hand checks at tt
   :header-rows: 1

   * - figure
     - amplitude_40mhz, by hand
     - simulated
     - skip_20mhz_recycled_1v45_follow, by hand
     - simulated
   * - rail current above 4 Iout (uA)
     - 33.4
     - 29.4
     - 7.95
     - 7.25
   * - overshoot at 21 uA (V)
     - 0.146, I / (2 f C)
     - 0.197
     - 0.232, g VP - (VOUT - VP) / N
     - 0.310
   * - fraction of slots fired
     - 1
     - 1
     - 0.631, I / (2 f C x overshoot)
     - 0.600

For the skipping scheme the rail's parasitics are 25.2 uA by hand for every
slot, times the fired fraction and times one half for recycling. The rail
checks agree within 14 %. The simulated overshoot is 34 to 35 % over the hand
figure in both schemes, which the simple formulas do not explain. A factor of
2 in C, or a recycling that did not work, would show in both checks.

Skipping in turn
----------------

Each branch of a stage refills from the stage input only while the other
branch transfers. A branch that fires twice in a row therefore has little
charge to hand on, so a skipping scheme must keep the branches strictly in
turn. With the four-phase stage a skipped slot costs nothing if its gate phases
skip with its pump phase, which the study's slot registers do: a skipped slot
holds the pump phase that fired last and leaves every switch off.

The rule was found on the first, cross-coupled stage. We ran one such stage at
ff_high_cold with IN at VDD, OUT held 1 V above it, ideal phases at 30 MHz, and
phase 2 left out once after six normal periods. The charge delivered into OUT
in each half period was:

.. list-table:: Charge into OUT per half period, cross-coupled stage
   (``python3 benches/study/double_fire.py``)
   :header-rows: 1

   * - half period
     - phase fired
     - charge (pC)
   * - 2 to 12
     - alternating
     - 1.403
   * - 13
     - none, both phases low
     - -0.857
   * - 14
     - 1 again
     - 0.412
   * - 15, 16
     - 2, 1
     - 1.399, 1.403

As a check by hand, a packet is about C (IN + g VDD - OUT). With C = 1.69 pF at
the high capacitor corner, g = 0.95 and VDD = 1.98 V this is 1.69 pF x 0.88 V
= 1.49 pC, against 1.40 pC simulated, which also pays for the top-plate
capacitance and an incomplete transfer.

Not run
-------

* The 27 MHz core with 2.7 pF, which is extracted but not studied.
* The skipping scheme with a 20 pF tank, which would save 10,000 um2. Its
  ripple would be about 24 mV by scaling, and its droop during an EN low
  twice as large.
* A series-pass rail that cannot sink and has a finite loop speed, a real
  comparator with its delay and offset, the rail regulator's dropout and its
  decoupling (Design review, G3). The rail, the comparator and the registers
  are ideal.
* An EN low other than 1 us, in particular one longer than about 1.2 us at
  20 uA and one longer than the 10 us after which the header opens (Design
  review, G1).
* Loads between the pump's 31 to 38 uA and 100 uA, for example steps to 40
  and 60 uA, and a recovery from 100 uA given more than 10 us.
* The crossing at 1.98 V and 125 C with the low capacitor corner, where about
  11 % more slots fire (Design review, G4), VREF left open (R6), mismatch, and
  the crossings other than ff_high_hot and fs_high_hot.
* The halved flying capacitor fault, which skipping is expected to hide at
  ss_low_cold (Design review, G5).
* Smaller gate capacitors and switches (see Candidates).
* A rail that tracks the fired fraction rather than holding 1.45 V, which
  would keep the overshoot of a packet at I / (2 f C) divided by that
  fraction at every corner.
