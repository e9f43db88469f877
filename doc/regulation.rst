Regulation
==========

The regulation loop is not built yet. This page holds the rules it must keep, found by
running one pump stage with a skipped phase before any of the loop exists.

Skipping in turn
----------------

Each branch of a stage refills from the stage input only while the other branch's phase is
high, because MN1 is gated by X2 and MN2 by X1. A branch that fires twice in a row therefore
has little charge to hand on. When both phases rest low for a whole half period, X1 and X2
both sit near the stage input, both PMOS gates are low, and charge flows from OUT back into
the pump nodes.

We ran one stage at ff_high_cold with IN at VDD, OUT held 1 V above it, ideal phases at
30 MHz, and phase 2 left out once after six normal periods. The charge delivered into OUT in
each half period was:

.. list-table:: Charge into OUT per half period (``python3 benches/study/double_fire.py``)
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

As a check by hand, a packet is about C (IN + g VDD - OUT). With C = 1.69 pF at the high
capacitor corner, g = 0.95 and VDD = 1.98 V this is 1.69 pF x 0.88 V = 1.49 pC, against
1.40 pC simulated, which also pays for the top-plate capacitance and an incomplete transfer.

The loop must therefore keep to these rules:

* Both comparators feed one toggle that remembers the phase fired last, so the branches fire
  strictly in turn.
* A skipped half period holds the phase that fired last high. The phases pass through the
  both-low state only for the non-overlap time of a transfer.
* The load bench also runs with unequal comparator offsets (10 mV apart), where the plan's
  independent gating would let one branch fire empty every period.

The case is listed under the ripple row in signoff/pending until the loop and its bench
exist.
