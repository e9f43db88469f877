Design review
=============

The plan for pump5v was changed for each of the eleven findings in "Design review of the pump5v
plan". For every finding we keep the case that failed, the fix we took and what in the repository
covers it today. Most of that coverage belongs to parts we have not built yet (the sizer, the
regulation loop, the benches, the fault runs and the tank), and those rows say so.

What exists now is small. The unit tests run with pytest. Every signoff run includes the locked
corners, ss_low_cold among them. The stage cell pump5v_stage and the core pump5v_core pass DRC, LVS
and extraction there, and the core bench runs the extracted core open loop from idle through
start-up, 20 uA, EN off and restart at every locked corner (Pump core). The chain study of Pump
stage topology runs three stages of each candidate on the schematic through a longer sequence,
outside CI. Most rows below cite one of the two. The core bench figures are from the signoff
run (``signoff run signoff/pump5v.toml -j 4``) that Pump core reports.

The plan's substrate ring around the pump is drawn around the core. The guard-ring check
(``aleps check-guard``, run by ``make check``) and the fault missing_guard_ring in
``signoff/pump5v.toml`` cover it (Pump core, Substrate ring). None of the findings below asks
for the ring, so no row names them.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss, 1.62 V and -40 C the gate drive left at the end of a transfer (about 1.14 V for
       1 pF at 30 MHz) falls below the pfet_g5v0d10v5 threshold (about 1.15 V), so the stages carry
       16 to 18 uA of the 21 uA needed and VOUT collapses.
     - serious
     - ss_low_cold is a locked corner. The sizer keeps the gate drive at least 0.1 V above
       threshold there and the current limit 2 f C (g VDD - \|Vth\|) at least 1.25 times the
       load at every corner.
     - ss_low_cold is in every signoff run, but only for DRC, LVS and extraction of the stage
       cell. The switch widths of the design point (nmos 10/0.5, pmos 25/0.5) come from the
       gate-drive calculation in Pump stage, Gate drive and switch widths
       (``benches/char/stage_gain.py``). With the MIM
       at its low corner they hold D 0.107 V above the pfet threshold, but the current limit
       is only 1.07 times load and divider. The chosen four-phase point of Pump stage topology
       holds both bounds in the chain study at ss_low_cold: its least switch drive is 0.27 V
       above the pfet threshold plus 0.1 V, and the chain gives 56 uA at 5.0 V, 2.0 times
       27.5 uA. In the core bench (Pump core, Results) the least drive at
       ss_low_cold is 1.458 V (PMOS) and 1.391 V (NMOS), 0.21 and 0.36 V above the bounds.
       Not built yet: the sizer and its unit test that rejects a point under either bound.
   * - R2
     - A bench started at the predicted level settles so slowly at ss_low_hot that it reads
       close to the prediction, so an output 0.1 V low or a halved flying capacitor passes.
     - serious
     - Benches start from the idle state, run a fixed time long enough for the slowest corner
       and print the drift between their last two windows, held to 5 mV. Every probed inner
       net is labelled in the top cell.
     - Not built yet: the startup and load benches with their settled rows, and the top cell.
   * - R3
     - Halving one of six flying capacitors costs only 0.15 to 0.2 V at ss_low_hot, which any
       margin for extraction hides, and regulation hides it at tt and ff.
     - serious
     - The pump regulates at every corner with a 1.25 current margin at ss_low_cold, where a
       halved branch takes a quarter of its stage's current limit away. The fault also fails
       LVS. If the patched build still meets vout_load, the case stays listed as a miss with
       clean and patched figures at every corner.
     - Not built yet: the halved_flying_cap fault entry.
   * - R4
     - With the tank between VOUT and VSS its MIM sees 5.05 V plus ripple at ff_high_cold,
       above the 5.0 V to which the kit's MIM model is valid.
     - serious
     - The tank returns to VDD, where it sees at most about 4 V.
     - Not built yet: the tank, and the mim_stress row of the startup bench.
   * - R5
     - One StrongARM clocked on CLK decides only once a period and acts a half period late,
       so at ff_high_cold three packets land in a row and the ripple on 30 pF is 40 mV, where
       the model predicted 18 mV.
     - serious
     - Two comparators sample on opposite CLK levels, and each decision is held in a latch
       that is transparent only while the phase it gates is idle. The sizer models the sampled
       loop cycle by cycle and sizes the tank (near 40 pF) from its worst case.
     - Not built yet: the regulation loop, the ripple row and prediction check, the loop model
       unit tests with the packet-to-load ratio on either side of 3, and the bench that ramps
       VOUT slowly through the target at ff_high_cold.
   * - R6
     - If the loop fails (a stuck comparator, an open divider or VREF at 1.35 V) the pump runs
       open loop to 6.5 V at tt and 7.3 V at ff, and no bench would notice because all of them
       feed an ideal VREF.
     - major
     - A weak pull-down on VREF stops the pump when VREF is missing, and the datasheet asks
       for VREF in range before EN rises. An independent overvoltage stop is not in this
       release and stays an open reliability item.
     - Not built yet: the startup run with VREF left open.
   * - R7
     - Pump nodes overshoot their stage outputs by about 0.8 V at every edge and stage inputs
       sit above their outputs at start-up, which forward-biases well junctions that
       extraction does not model.
     - major
     - Bulk-selection devices tie each n-well to the higher and each isolated p-well to the
       lower of its two pump nodes, and the benches print the largest forward bias.
     - The selectors are gone with the four-phase stage, whose wells sit on its terminals
       (S2 and Pump stage topology). For the cross-coupled stage the fix did not hold at
       start-up. The first-edge study in Pump stage, First edges from idle
       (``benches/study/first_edges.py``, one stage from idle, schematic with estimated well
       junctions) finds p+ in NW forward-biased by 0.90 to 1.14 V at the first PH1 rise at
       every corner, because the selectors conduct only once X1 - X2 passes their threshold.
       With 2 ns phase edges the later edges stay under 0.5 V after a few half periods, but
       the first edge does not. The chain study of the four-phase stage stays at or under
       0.397 V at every locked corner, the core bench (Pump core, Results) at or under 0.25 V from idle
       through restart. The well_forward rows stay listed in signoff/pending until the
       block's benches measure them. Not built yet: the crossing run at ff, 1.98 V and 125 C.
   * - R8
     - Three benches at three corners with 20 mismatch samples and the fault runs came to
       about 55 minutes of simulation on 2 cores before DRC, LVS and extraction.
     - major
     - Two benches, 10 mismatch samples and no fixed 10 ps step. Bench lengths are fixed only
       after the cost per simulated microsecond is measured on the extracted netlist.
     - Measured by the core bench (Pump core, Cost of the bench): 3.4 to 4.1 s
       of one ngspice thread a simulated microsecond on the extracted core, 20 to 40 % more
       than on the schematic, and 229 s for the four corners on four cores. Not built yet: the startup and load benches, whose lengths follow from it.
   * - R9
     - Under pulse skipping the pump fires in 36 % of half periods at ff_high_cold and the
       current limit caps start-up, so input current and t90 were predicted 10 to 25 % off,
       and 15 % of a voltage row says nothing about its margin.
     - major
     - Switching loss is scaled by the firing fraction and start-up is modelled with the
       current limit. The compare step also fails when a corner regulates where the
       prediction says it does not, or the other way round.
     - Not built yet: aleps compare and its unit tests.
   * - R10
     - At ff and 1.98 V a 5-stage pump reaches 10.9 V open loop, above the 10.5 V drain
       rating.
     - major
     - The sizer rejects a candidate whose open-loop node voltages exceed 10.5 V or whose
       MIMs would see more than 5.0 V in regulation.
     - Not built yet: the sizer unit test with a 5-stage point at 1.98 V.
   * - R11
     - The equations of section III.2 of "Monolithic DC-DC converter with fully integrated
       active devices using smart-power concepts" give 18.0 V unloaded and 13.15 V loaded for
       its worked example, while the 13.2 V in the requirements follows from the paper's quoted
       18.1 V.
     - minor
     - The test holds the loaded output within 0.1 V of 13.2 V and prints both 13.15 V and
       the 13.22 V that 18.1 V would give, without asserting on 18.1 V.
     - tests/test_classic.py, which also requires 13.09 V and 13.31 V to fail the check and
       13.11 V and 13.29 V to pass.

Second review of the plan
-------------------------

A second reading of the plan and the specification gave two cases. We ran the shortest
simulation for each on one stage.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A branch refills only while the other phase is high, so when phase 2 is skipped and
       phase 1 fires again, phase 1 delivers little. A skipped slot with both phases low is
       worse, because both PMOS switches then conduct from OUT back into the pump nodes.
       ``benches/study/double_fire.py`` (ff_high_cold, OUT held 1 V above IN) gives
       1.40 pC a packet in normal running, -0.86 pC in the skipped slot and 0.41 pC from the
       repeated phase 1.
     - serious
     - The skip loop must let the branches fire only in turn, from one toggle fed by both
       comparators, and a skipped slot must hold the phase that fired last high instead of
       taking both phases low. The load bench must also run with unequal comparator offsets.
       These rules are in Regulation, Skipping in turn.
     - Not built yet: the regulation loop and the load bench. The case is listed under the
       ripple row in signoff/pending.
   * - S2
     - The bulk selectors conduct only once the pump nodes differ by about their threshold
       (1.1 V cold), so at the first phase edges from idle the wells are charged through the
       drain junctions, which forward-bias by 0.90 to 1.14 V.
     - serious
     - The stage is now the four-phase stage of Pump stage topology. Its wells sit on the
       stage terminals, the idle state is 0 V on every node, and the pump amplitude and the
       stage 1 input ramp up together from 0 V on a soft-start rail.
     - ``benches/study/chain.py`` (three stages, schematic with junctions and well diodes,
       every locked corner): at most 0.397 V forward in any part of the sequence for the
       chosen point, ``benches/study/results/four_phase_40mhz.txt``. The cross-coupled stage
       under the same soft start still reaches 0.755 V
       (``benches/study/results/cross_coupled.txt``). The redrawn core stays at or under
       0.25 V in the core bench (Pump core, Results), and the well_forward rows stay listed
       until the block's benches run.

Review of the idle-state change
-------------------------------

The plan's first fix for S2 held the pump nodes at VSS and the n-well at VDD while EN is low.
"Review of the idle-state change" in the plan's review gave five findings, and the stage was
chosen again by the chain study in Pump stage topology.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - With the pump nodes held at VSS and the n-well at VDD, each n-well selector sees
       VDD on its gate and conducts, so a diode hold of the n-well sits 0.50 to 0.93 V
       forward for as long as EN is low.
     - serious
     - The holds and the selectors are gone. The four-phase stage ties its wells to its
       terminals, and at idle every node is at 0 V (the header pulls the stage 1 input to
       VSS, the pump and NMOS gate phases idle low, the PMOS gate phases high).
     - The idle part of every chain-study run (``benches/study/results/four_phase_40mhz.txt``)
       and of the core bench (Pump core, Results): no junction forward at any corner.
   * - R13
     - Hold transistors in the substrate put an n+ drain on every pump node, and the pump
       nodes of stages 2 and 3 fall 0.61 to 0.93 V below VSS at the first falling edge.
     - serious
     - No stage device sits in the substrate. Every pump-node diffusion is in the stage's
       own p-well or n-well, and the chain study reports the substrate junctions.
     - The chain study's n+ in substrate kind, which only the drivers and the header have:
       at most 0.11 V, on a gate phase driver output. Substrate to deep n-well stays under
       0.04 V forward.
   * - R14
     - While both phases are low both PMOS switches of the cross-coupled stage conduct from
       OUT back into the pump nodes, which costs 1.1 V of open-loop level at ff_high_cold
       with 2 ns edges and stops regulation at ss_low_hot with 5 ns edges.
     - serious
     - The four-phase stage gates each switch with a phase of its own, so every switch is
       off across a pump edge and between windows.
     - The chain study's charge in a gap: +0.026 to +0.034 pC at stage 3 for the chosen
       point at 20 uA, against -0.46 to -1.71 pC for the cross-coupled stage. Through VOUT of
       the extracted core at least +0.021 pC in any gap (the core bench, Pump core, Results).
   * - R15
     - A packet is C (V0 - VOUT) / N. At ff_high_cold V0 is 7.1 to 7.4 V, so three to four
       packets land 51 to 83 mV on the planned tank, over the 40 mV row.
     - major
     - The tank is sized from the model's V0 at ff_high_cold. For the four-phase stage a
       full packet also forward-biases p+ in the n-well by about 0.9 V at ff_high_cold, so
       its regulation must set the amplitude through the soft-start rail instead of
       skipping at full amplitude (Pump stage topology, What regulation needs).
     - Not built yet: the regulation loop, the tank and the sizer. The chain study gives
       the open-loop level of the chosen point at ff_high_cold, 7.80 V.
   * - R16
     - Releasing the pump nodes one gate delay after EN falls lets both stage-3 pump nodes
       fall together, which puts 0.51 V on p+ at VOUT and holds a flying MIM at 4.74 V.
     - minor
     - When EN falls the soft-start rail ramps down at the soft-start slope with the phases
       running, and they stop at the period boundary after the rail reaches 0 V. A rise of
       EN on the way down ramps the rail up from where it is.
     - The chain study's EN off, restart and wind-down parts: at most 0.27 V forward at
       every corner for the chosen point. The EN off and restart parts of the core bench (Pump core, Results):
       at most 0.25 V.

Chain study
-----------

The chain study found these cases in its own first decks. Each was fixed before the runs
that Pump stage topology reports.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S3
     - With the rail restarted from 0 V 1 us after EN fell, the four-phase chain runs
       backwards: VOUT falls from about 6.4 V to 0.99 V, and the stage 1 PMOS clamps lag
       their terminal by 0.54 to 0.72 V.
     - serious
     - The rail ramps down and up from where it is (the R16 fix).
     - The restart part of the chain study, 0.27 V at worst.
   * - S4
     - Pump drivers of regular-threshold devices on the rail leave the bottom plates
       floating below their threshold. The amplitude lags between 0.8 and 1.0 V of rail at
       ss_low_cold and catches up with 0.43 V forward, and ngspice stops near 0.6 V of rail.
     - major
     - Low-threshold pull-ups (pfet_01v8_lvt and an nfet_01v8_lvt follower) in the pump
       drivers. The driver block must keep such a driver.
     - The start-up part of the chain study, 0.25 V at worst.
   * - S5
     - A header of regular-threshold devices is weak in the middle of the ramp at
       ss_low_cold, and stage 1 puts 0.58 V (40 MHz) on n+ in its p-well in the loaded
       start-up.
     - serious
     - A header of low-threshold devices.
     - The loaded start-up part of the chain study, 0.397 V at worst.
   * - S6
     - The gate capacitors kick the gate phase driver outputs about 0.13 V past their rail,
       which puts 2.12 V across the 1.8 V gate oxide of a driver at ff_high_cold.
     - major
     - Closed for the gate phases in the phase generator. Its gate phase drivers' last
       stage and the gate pairs' recycling switches are 5 V devices, so no 1.8 V device is
       on PN1, PN2, PP1 or PP2, and those 5 V devices see at most 2.09 V at ff_high_cold.
       The 1.8 V devices on the pump phase outputs see 1.74 to 2.05 V over the locked
       corners and 2.11 V at ff_high_hot, over 1.98 V at both, which the clock_oxide_lv
       row holds (Phase generator, The clocked bench and Crossings).
     - The clocked bench's oxide figures. The core bench keeps its ideal drivers and its
       2.08 V (Pump core, Results). Small logic nodes inside the clock cell reach 2.27 V
       across a 1.8 V oxide, which is the clock_oxide_lv row, not S6.

Review of the four-phase stage
------------------------------

One reviewer with no part in the study read the specification, the plan and Pump stage
topology, and worked the commonest cases first. Every finding came with a worked case.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The study's input current counts only the last driver stages, fed by ideal inputs that
       take their gate charge back on every falling edge, from an ideal rail. With the last
       stages' gate charge, pre-drivers and comparators added, the 150 uA row at
       ff_high_cold keeps only about 20 uA for the rail regulator. Counted in the study,
       the gate charge is 22 uA there, and about 5 uA are left.
     - major
     - The study now counts the charge its ideal inputs give, as a pre-driver draws it, and
       Pump stage topology keeps an input current budget. What is left for the rail
       regulator is written into the input_current row of signoff/pending.
     - The chain study's input current (126 to 141 uA open loop at 20 uA for the chosen point).
       The core bench (Pump core, Input current) draws 172 to 199 uA, over the row before any
       regulator, because of the layout's wiring capacitance (Pump core, Input current); listed
       in signoff/pending. Not built yet: the drivers, the rail regulator and the load bench.
   * - F2
     - In the wind-down the 20 uA sink discharges the output about as fast as the rail
       ramps down, so the chain never carried charge back and the rail never sank any. After
       unloaded regulation the chain must return about 21 uA and the rail sink about 85 uA.
     - major
     - The study ends with an unloaded part and an unloaded wind-down, and prints the
       current the rail sinks.
     - The chain study's unloaded wind-down part: at most 0.22 V forward, the rail sinks
       82 to 102 uA at most (1 us means).
   * - F3
     - The loaded start-up margin scales with the output capacitance. With the 83 pF that the
       ripple budget may need, a 20 us ramp puts 47 uA through the chain, about 18 % more per
       packet, and about half of the margin goes.
     - major
     - The soft start is a slope at VOUT: the ramp lasts at least 20 us x (C_out / 60 pF).
     - Nothing yet. The chain study must run again with the tank that the regulation study
       fixes.
   * - F4
     - Pump stage topology called the 40 MHz point the only candidate under 0.5 V, where the
       30 MHz point also stays under it (0.485 V).
     - minor
     - Reworded: the four-phase stage is the only topology that passes, and 40 MHz has the
       wider margin.
     - Pump stage topology, Choice.
   * - F5
     - The loaded start-up of the cross-coupled stage at ss_low_cold stalls at 2.55 V, yet its
       t90 is given, which reads as a contradiction.
     - minor
     - A t90 refers to the level at the end of that start-up, and the document says so.
     - Pump stage topology, Results.

Review of the regulation change
-------------------------------

One reviewer with no part in the plan read the specification and the plan after its
Pump core, Start-up and idle, Clocking and drivers, Regulation and Budgets sections were
rewritten for the four-phase stage ("Review of the regulation change" of the plan's
review). The regulation study (Regulation) covers each finding with its runs.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - With VP held, a load release lifts VOUT by the step times Rout before an integrating
       loop takes it back: 0.83 V from releasing 20 uA at 20 MHz with Rout near 42 kOhm,
       and over 6 V from releasing 100 uA at 40 MHz.
     - serious
     - A fast comparator stops the phases above the target, in window order.
     - The study's release part at every corner run. The chosen scheme skips at the target,
       so its release peak is its start-up peak, 4.96 to 5.07 V. The baseline amplitude loop
       with its stop at 1.04 times the target reaches 5.11 to 5.19 V.
   * - Q2
     - In regulation the junction overshoot of a transfer is I / (2 f C) at any VP, 0.69 V at
       100 uA and 40 MHz, and a restart with VP at its limit fires edges at up to g VDD.
     - major
     - f C has a floor of I / (0.8 V). Loss of CLK and a VP at its limit enter the soft start
       again. An overload to 100 uA is a stated excursion with recovery.
     - The study's 100 uA part. With VP fixed the overload reaches 0.66 to 0.92 V, and 0.535 V
       even with twice the f C (amplitude_40mhz_3p6). The choice holds VP under the stage
       step plus 0.3 V, which keeps every junction under 0.48 V at 100 uA while VOUT
       collapses, so the overload is now a collapse with recovery (Regulation, Overload). A soft start again on CLK loss gave 1.09 to 1.17 V at the first
       refill (amplitude_40mhz_first_control), so CLK loss hands over to an internal
       oscillator instead, and VOUT dips by at most 23 mV with the chosen scheme.
   * - Q3
     - At 20 MHz and ss_low_cold the core gives 28 uA with VP at 1.62 V, and every millivolt
       of rail dropout costs about 81 nA, so R1's 1.25 margin allows only 22 mV of dropout.
     - major
     - R1 is held with VP at VDD less the rail's dropout.
     - The study clamps VP at VDD less 0.15 V. With f C kept at 20 MHz and VP at 1.45 V the
       pump can give 36 uA at ss_low_cold by hand, 1.7 times load and divider, and VOUT holds
       4.94 V there at 20 uA (Regulation, The comparator, the rail and the loop).
   * - Q4
     - At the top of the plan's ranges and 20 MHz the block draws about 148 uA, and the
       5 uA line for the pre-drivers is too small.
     - major
     - The pre-drivers are budgeted at 10 uA at 40 MHz, scaled with f, and a scheme is
       chosen only with at most 130 uA at every corner.
     - The study's block input current at six corners (Regulation, Results): the choice
       draws 116.8 to 124.7 uA with that budget. Not built yet: the phase generator and
       pre-drivers.
   * - Q5
     - Ramping VP down with the phases running turns the chain into a step-down converter,
       and a series-pass regulator cannot sink the returned current.
     - major
     - The EN-off sequence is chosen with the real rail.
     - The phases stop in window order at EN low and the header holds VIN for 10 us. The rail
       then delivers at least -0.07 uA over any 0.25 us of the EN off part, so a series-pass
       regulator serves (Regulation, EN off and loss of CLK). Not run: a rail that cannot
       sink at all.
   * - Q6
     - Two block benches at four corners, mismatch and the halved-capacitor fault at four
       corners take 32 to 39 minutes on two cores.
     - minor
     - The block's cost a simulated microsecond is measured first, and the fault runs at
       ss_low_cold only.
     - The study logs each run's cost: 5.6 to 7.2 s a simulated microsecond at 40 MHz and
       4.3 to 4.5 s at 20 MHz with the chosen scheme, six to ten runs sharing eight cores.
       Not built yet: the block benches.

Review of the regulation study
------------------------------

One reviewer with no part in the study read the specification, the plan, Regulation and the
chosen point, and worked cases by hand from the study's reports with one single-thread
ngspice check (the gate capacitance of an nfet_01v8 at 1.45 V, 7.8 fF/um2). The claims it
checked and found to hold: the block input currents and savings, the junction figures
outside the overload, the ripple as one packet, a 20 mV comparator offset (83 mV on VOUT),
the release peak, a start-up with 20 uA (by hand 0.29 to 0.36 V and about 17 us), the rail in
a 1 us EN low, the MIM stress and the hand checks.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - With the phases stopped VOUT falls at 0.35 V/us at 20 uA, and the clamps on stage 3's
       output-switch gate nodes forward-bias by about the droop, 0.44 V after 1 us at the
       restart at fs_high_hot. An EN low of about 1.2 us passes 0.5 V, one of 3.4 us takes
       VOUT below V2, and one over 10 us lets the header pull VIN to VSS under a charged
       chain. Only a 1 us EN low was run, and the claim that a series-pass rail serves holds
       only for it.
     - serious
     - After EN falls, bring the chain down with the amplitude following the stage step (or a
       shunt on VP or a switched pull-down on VOUT) before the 0 V idle, and run EN lows of
       2, 5, 20 and 500 us at 0 and 20 uA.
     - Open. Regulation, EN off and loss of CLK, states the limit. Not run: any EN low but
       1 us.
   * - G2
     - With VP fixed the pump gives at most 31 uA (ss_low_hot) to 38 uA (ff_high_cold) at
       the target. Above that every slot fires, and the overshoot grows as I / (2 f C), so
       the junctions pass 0.5 V from about 55 uA at ss_low_cold and VOUT falls under 4.5 V
       from about 50 uA at ss_low_hot. The overshoot is set by V0 - VOUT, so by VP, and a VP
       ceiling that follows VOUT would bound every packet at any load.
     - serious
     - Keep VP under (VOUT + N x 0.3 V) / (1 + N g) in every state, and run the 100 uA step
       and steps to 40 and 60 uA, checking that the inner nodes follow VOUT down. State the
       regulated range in the datasheet.
     - Taken. The choice holds VP under (VOUT + N x 0.3 V) / (1 + N g)
       (skip_20mhz_recycled_1v45_follow): at most 0.48 V in every part, the 100 uA step
       included, at the same input current. VOUT falls to 0.2 to 1.5 V under 100 uA and is
       not back within 1 % 10 us after the load returns at five of six corners (Regulation,
       Overload). Not run: steps to 40 and 60 uA.
   * - G3
     - The ideal rail hides how tightly VP must be held: about -0.06 V (regulation lost at
       ss_low_hot) to +0.10 V (0.49 V steady overshoot at ff_high_cold). A fired slot draws
       3.8 pC, which sags 4,000 um2 of MOS capacitance (at most 31 pF) by 0.12 V, and a
       rail that cannot sink is left high after a release.
     - major
     - Write the window as a requirement on the rail regulator, give VP about 80 pF of MOS
       capacitance and a bleed, and run the study with a rail that cannot sink and has a
       finite loop speed.
     - Regulation, The comparator, the rail and the loop, states the window. Not run: a real
       rail.
   * - G4
     - The 130 uA margin rests on budget lines written for the 40 MHz amplitude loop. At
       1.98 V, 125 C and the low capacitor corner (not run) 11 % more slots fire, about
       3 uA more, and the slot registers (about 1 uA each at the 40 MHz slot rate), the
       comparator, the recycling pulses and the CLK-loss oscillator have no line.
     - major
     - Give each new part its own budget line at the slot rate, and run the low-capacitor
       crossing at 1.98 V and 125 C.
     - Open. Not run: that crossing; the budget lines are the plan's.
   * - G5
     - Skipping hides the halved flying capacitor at ss_low_cold: the pump keeps about
       28.7 uA against 21 uA, so VOUT stays at 4.94 V and vout_load cannot catch the fault,
       while the weak branch's packets overshoot about 0.43 V there and 0.46 to 0.53 V at
       ff_high_cold.
     - minor
     - Enter the fault as a listed miss with both figures once it is built, print the fired
       fraction in the load bench (0.64 against about 0.73), and run the fault once at
       ff_high_cold.
     - Open. The fault row aleps:fault:halved_flying_cap in signoff/pending says so. The
       study prints fired_fraction.
   * - G6
     - The pump's strength at ss_low_cold was given at nominal capacitance (36 uA, 1.7
       times) where the low capacitor corner gives 31 uA, 1.5 times; the cost of the lower
       rail is 1.5 to 9.4 uA, not 2 to 9; and the area was a sum where the row is a bounding
       box.
     - minor
     - Correct both figures and give the area as a bounding box.
     - Regulation, The comparator, the rail and the loop, and Area (about 56,000 um2 as a
       bounding box).

Review of the control plan
--------------------------

One reviewer with no part in the plan read the requirements, the locked limits and the plan
after its Regulation, Phase generator, Layout, Verification and Budgets sections were rewritten
for pulse skipping and a lean phase generator. It worked cases by hand from the plan's own
figures, ran single-thread ngspice checks of MOS capacitance and inverter overshoot, and
stopped at four faults and five minor points. The plan was revised for each.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - 80 thread-minutes of benches on two cores and 20 minutes of build and checks make
       exactly the 60 minutes of the specification, and a lean cell of 200 transistors,
       scaled from the first one, costs about 19 s a simulated microsecond, so CI would take
       about 76 minutes.
     - serious
     - CI is budgeted at 50 minutes on two cores, the block's cost is measured at all four
       corners before bench lengths are fixed, the modes bench runs outside CI, and the core
       or the clocked bench leaves CI if the block costs more than 10 s a microsecond.
     - The block's cost was measured at the four corners before the clocked bench's length
       was fixed at 7.8 us: 73 to 221 s a simulated microsecond with eight runs at once,
       58 s at tt with KLU and two other runs (Phase generator, Simulation cost), so the
       10 s of the plan is missed. The modes bench is outside CI. .ci/run took 38 min 41 s
       on two cores at 94009b4, under the 50 minutes, with both the core and the clocked
       bench in CI.
   * - T2
     - 80 pF of nfet_01v8 gate at 1.45 V needs 10,300 to 10,600 um2, so 9,000 um2 holds about
       54 pF and a fired slot's 3.8 pC pulls VP 70 mV down, outside G3's window.
     - major
     - The rail regulator is budgeted at 15,000 um2, the strip and the bounding box grow to
       match.
     - Open: the rail regulator is the next issue's cell; the plan's Layout and Budgets carry
       the new area.
   * - T3
     - The 135 uA target left 5.3 uA for the phase generator's fired slots, a fivefold cut from
       the first drawing.
     - major
     - The fired-slot excess gets its own budget, 0.3 pC a fired slot, the logic floor 8 uA,
       and the target is 140 uA predicted at every corner; the excess is measured on the
       schematic before the layout.
     - Open, measured. On the schematic before the layout the fired-slot excess was 0.53 pC at
       tt and the predicted block 130 uA there; on the extracted cell it is 0.89 pC and the
       prediction over 140 uA at every corner with figures (Phase generator, Input current).
       The pending row of input_current says so.
   * - T4
     - At ff_high_cold VDD is 1.98 V, so plain inverters driven by 40 ps edges already pass
       the 1.98 V oxide row by Miller feed-through.
     - major
     - The row is kept, with a second row holding every 1.8 V node within 0.1 V of its own
       rails; where the lean cell cannot hold either at ff_high_cold after three recorded
       attempts, the row stays listed with its best figure.
     - The row holds on the devices of the phase outputs at tt and the ss corners (1.71 to
       1.95 V) and reaches 2.08 V at ff_high_cold. The cell's own inner nodes of series gates
       take both rows past their limits at every corner (2.09 to 3.04 V, 0.46 to 1.04 V), with
       three recorded attempts and the analysis in Phase generator, Oxide and rails; the
       rows stay in signoff/pending.
   * - T5
     - Minor points: the pulse-skipping overshoot, Rout by hand, the core's area, the corner of
       the sizer's current bound, and the gate pairs' 5 V recycling switches, which at
       ss_low_cold pass 54 nA (NMOS) and 0.2 nA (PMOS) at 0.81 V of gate drive.
     - minor
     - The plan was corrected, and the lean cell measures the charge those switches recycle.
     - The clocked bench prints how far each pair moves while shorted: the gate pairs 0.36
       of their swing on average and 0.20 at the least at ss_low_cold, 0.44 and 0.29 at tt
       (Phase generator, Timing).

Review of the lean phase generator
----------------------------------

One reviewer with no part in the cell read the plan, a first version of Phase generator and
the cell's schematic netlist, and worked cases through it with single-thread ngspice runs of
the schematic cell, most with lumped phase loads and some with the extracted core. It
stopped at five serious faults. The claims it checked and found to hold: a fired slot swaps
P1 and P2 and a skipped slot holds them with the windows closed (20 slots each at tt,
ff_high_cold and ss_low_hot, also with 1 ns CLK edges at 45 and 55 % duty), the first fired
slot after EN rises follows a CLK rising edge and opens window A (ten EN phases at two
corners, five within 0.5 ns of the synchroniser's sample), RQ resolves within 150 ps near
the sample, the stop at the slot boundary in window order, a slot pulse in every slot, and
the idle levels after a stop. The netlist it read had the first delay line and jam latches,
so the rows below say what changed since.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - At ss_low_cold a slave latch could not be written from 1 to 0 within the slot pulse:
       its store rose only to 0.78 V against the weak feedback, P1 stuck high, both windows
       opened together and a skipped slot reopened its window.
     - serious
     - Every latch holds its store through a feedback gate that is open only while the latch
       is opaque, so the input never fights it.
     - The clocked bench at the four locked corners fires every slot in turn and measures
       the gaps and windows on the extracted cells (signoff run at a31751b).
   * - C2
     - At ss_low_cold the window after a CLK rising edge never opened fully (PN2 at 64 % of
       VDD at 45 % duty), because the receivers' threshold off mid-rail added up along a line
       driven from its buffers: tap 5 at 17.8 ns after a rising edge and 10.3 ns after a
       falling one.
     - serious
     - The line is about half as long, set for the extracted cell. A line whose stages take
       the two edges in turn, each driven from the receiver before it, was tried and gave a
       7.2 ns window at ss_low_hot on the extracted cell, so it was not kept.
     - clock_window at ss_low_cold: 10.37 ns on the extracted cells (signoff run at
       a31751b), 0.37 ns over the row.
   * - C3
     - The hold timer let RUN fall 2.7 to 3.9 us after EN fell, against the 10 us the header
       hold had.
     - serious
     - The leak is opened once a period, by the half of the slot pulse after a rising CLK
       edge, through a longer resistor.
     - Partly. RUN falls 4.7 to 5.4 us (94 to 108 periods) after EN falls at the locked
       corners, on the extracted cell (``benches/results/clock_timers.txt``), about half of
       the 10 us; Phase generator, Timers, says so.
   * - C4
     - At ff_high_cold IDLE rose 56 ns after EN fell, before the stop boundary (up to 72 ns),
       cleared the registers while window B was open and moved PH2 inside that window, in
       three of ten EN phases.
     - serious
     - The idle node's capacitance is three times larger, so IDLE comes after the stop
       boundary at every corner.
     - IDLE rises 166 to 299 ns after EN falls and 104 ns or more after the last pump edge at
       the locked corners (``benches/results/clock_timers.txt``).
   * - C5
     - After the hold ran out, the hold node stopped at the inverter's threshold, because its
       leak was gated by the inverter's output; RUN sat between the rails and the inverter
       and the RUN gate drew up to 76 uA while EN stayed low.
     - serious
     - The leak is no longer gated by the hold's own output, so the node falls on to VSS.
     - The hold node ends near 0.12 V at three corners; at tt it ended at 2.5 V in the same
       run, which is not traced (``benches/results/clock_timers.txt``).
   * - C6
     - The pump edges into 11 pF take 3.7 to 15.5 ns from 10 to 90 %, longer than the span in
       which every gate phase is idle, though the core showed no reverse conduction at
       stage 3.
     - minor
     - The clocked bench measures the gaps on the extracted cells with the real core.
     - clock_clear_before and clock_clear_after hold by 1.2 ns or more at every locked
       corner (signoff run at a31751b).
   * - C7
     - The pump pair's short uses FN, so FIRE must be stable from tap 2 to tap 3 of a slot;
       a late FIRE shorted the pair in a skipped slot and dipped the held PH1 by 63 mV.
     - minor
     - The window is stated in Phase generator, for the comparator that comes next.
     - Phase generator, Operation. Not covered by a bench yet.
   * - C8
     - The pump pair is shorted for the whole slot pulse, 0.9 to 1.9 ns, not about 0.6 ns,
       and the pull-up overlaps the short by up to 225 ps.
     - minor
     - Stated; the recycled share of each pair is measured.
     - Phase generator, Timing, from the clocked bench.
   * - D1
     - Phase generator gave about 200 ns for the idle timer and about 200 periods for the
       hold, where the runs gave 56 to 99 ns and 53 to 79 periods.
     - minor
     - The timers were changed (C3, C4) and Phase generator gives the measured figures.
     - Partly. RUN falls 4.7 to 5.4 us (94 to 108 periods) after EN falls at the locked
       corners, on the extracted cell (``benches/results/clock_timers.txt``), about half of
       the 10 us; Phase generator, Timers, says so.
