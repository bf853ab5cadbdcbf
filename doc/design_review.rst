Design review
=============

The plan was reviewed before any circuit was drawn, by readers who had only the requirements and
the plan, and later by a second reading of the plan. Each fault below was shown with a failing
case; the table keeps the case, its severity, the fix and the run that covers it. Figures quoted
here come from the runs named in the last column; see the README's table of results.

First review (R1 to R9)
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - ir10k at tt with the pulse after ten idle periods: a per-sample cell offset of 0.2% of
       I_u drifts through the slowest mode (27 samples a decade), so a baseline taken before the
       pulse leaves about 50% NRMS; after reset or enable the same drift raises a false wake.
     - serious
     - The pulse-free twin of the same run is subtracted sample by sample; reset and en low
       close a clear switch across every hold pair. The 128-period wake mask is not built yet.
     - ir10k (twin subtraction); tcltest ``ir-drift-twin``; the mask's bench is pending
       (``bielet:ctrl_mask``).
   * - R2
     - Any die at tt: each loop gain rests on four independent bank outputs, so the loop sigma
       is 2 to 3.4% against a 0.1% budget.
     - serious
     - Each core takes one current into a local diode; a quad beside it sets mem1 A, mem1 B,
       mem2 A and the fb tap. The loop is still exposed to quad mismatch (see S1 below).
     - gain row (30 draws); the model's Monte Carlo is pending.
   * - R3
     - A mismatch draw at tt with no input: pair offsets of about 1.3% accumulate through
       A^-1 to 0.7 to 1.0 I_u at the output.
     - serious
     - The chopped realisation z[k] = (-1)^k x[k]: taps crossed by straps, the in-cell and
       out-cell crossed on alternate periods by ch_in and ch_out.
     - tcltest ``abc-chopped``; ir10k.
   * - R4
     - ss, 1.62 V, 0 C with vcm fixed at 0.55 V leaves the tail 0.07 to 0.24 V.
     - serious
     - lvt pairs (V_SG about 0.33 V at tt), vcm made in the bank from a replica, tails from
       long-L sources; the pair's cascodes sit on vcm.
     - loop and pedestal benches at ss_cold.
   * - R5
     - gain bench, 30 draws: weak-inversion tails of 120 um2 give 2.4% before the loads.
     - serious
     - Strong-inversion long-L tails in the bank and the quad; long-L load mirrors.
     - gain_sigma row.
   * - R6
     - S1's signal-dependent charge (only the NMOS conducts near vcm) is a gain error S2
       cannot cancel, about +0.09% a cell.
     - serious
     - The pedestal bench measures it at three levels.
     - pedestal bench.
   * - R7
     - powerup at ss_cold: a 20 pF gate line slewing from 40 nA needs 450 to 640 us.
     - serious
     - Currents distributed one per core into local diodes; start-up pull-down in the bank.
     - powerup row.
   * - R8
     - The CPU table left out the gain draws, the drawn core and the layout fault.
     - minor
     - Twin subtraction instead of a long idle; table redone.
     - CI's wall time, recorded in each closing note.
   * - R9
     - A 100 MOhm Norton source divides the input against the in-cell's 1.8 to 5 MOhm.
     - minor
     - Bench source 1 GOhm in parallel with 1 pF; in-cell at 2 I_u.
     - ir10k.
