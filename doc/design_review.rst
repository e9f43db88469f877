Design review
=============

The plan for pump5v was changed for each of the eleven findings in "Design review of the pump5v
plan". For every finding we keep the case that failed, the fix we took and what in the repository
covers it today. Most of that coverage belongs to parts we have not built yet (the sizer, the
regulation loop, the benches, the fault runs and the tank), and those rows say so.

What exists now is small. The classic unit tests run with pytest. Every signoff run includes the
locked corners, ss_low_cold among them, but the stage cell pump5v_stage gets only DRC, LVS and
extraction there, so no bench has exercised any corner yet. The stage notes in Pump stage work
out the switch widths against the gate-drive bound at ss_low_cold from an ngspice threshold run.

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
       is only 1.07 times load and divider, under the 1.25 the fix asks for. The provisional
       1.5 pF is too small for that, and the shortfall is listed under vout_load in
       signoff/pending. Not built yet: the sizer and its unit test that rejects a point under
       either bound.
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
     - The fix does not hold at start-up. The first-edge study in Pump stage, First edges from idle
       (``benches/study/first_edges.py``, one stage from idle, schematic with estimated well
       junctions) finds p+ in NW forward-biased by 0.90 to 1.14 V at the first PH1 rise at
       every corner, because the selectors conduct only once X1 - X2 passes their threshold.
       With 2 ns phase edges the later edges stay under 0.5 V after a few half periods, but
       the first edge does not. The case is still open and listed under the well_forward rows
       in signoff/pending. Not built yet: the well_forward rows of the benches and the
       crossing run at ff, 1.98 V and 125 C.
   * - R8
     - Three benches at three corners with 20 mismatch samples and the fault runs came to
       about 55 minutes of simulation on 2 cores before DRC, LVS and extraction.
     - major
     - Two benches, 10 mismatch samples and no fixed 10 ps step. Bench lengths are fixed only
       after the cost per simulated microsecond is measured on the extracted netlist.
     - Not built yet: the benches with their time logs, and the measured cost.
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
     - None yet. Wider selectors and slower phase edges remove the repeated overshoot but not
       the first edge, and a 3 us soft start of the phase amplitude still leaves 0.655 V at
       tt. Thin-oxide low-threshold selectors or wells held above the pump nodes from the
       start are the candidates left, each a change of the stage that needs its own design
       review.
     - ``benches/study/first_edges.py`` on the schematic, figures in Pump stage, First edges from idle. Still
       open, listed under the well_forward rows in signoff/pending.
