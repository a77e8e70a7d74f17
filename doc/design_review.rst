Design review
=============

The Weylock architecture was reviewed before design work began, with only the
requirements and the architecture at hand, and each finding was worked through
a concrete failing case. A second set of cases came later from a reading of the
architecture and the specification, without simulation. The tables below keep each finding, its
severity, the fix taken and the test or run that covers it. A finding whose
covering part is not built yet says so, and that part stands in
``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A V-to-I transistor driven by vctrl gives the ring about half its
       typical current at ss, so band 0 cannot reach 1000 MHz after extraction.
     - Fatal
     - The V-to-I forces vctrl across res_high_po. Band plan set from the
       corners with wire loads on every schematic net.
     - osc bench at tt, ss and ff, each at -40 and 125 C (rows range_low,
       range_high, band_overlap)
   * - 2
     - The loop was sized on its open-loop crossover, and a beta multiplier
       leaves R1's spread in Icp R1, so bandwidth and peaking leave their window.
     - Serious
     - Icp is a fraction of vdd across res_high_po matched to R1. Loop values
       Icp 14 uA, R1 21.8 kOhm, C1 32 pF, C2 1.6 pF.
     - pump bench (pump gain at each corner); model rows bandwidth and
       peaking (not built yet)
   * - 3
     - At ss and 125 C neither an NMOS nor a PMOS input pair follows vctrl
       across the window, so the dummy node stops tracking.
     - Serious
     - Replica amplifier with a complementary LVT input pair.
     - pump bench at 0.25, 0.5 and 0.75 vdd and at 0.6 and 0.8 V, every
       corner (rows phase_offset, phase_offset_mismatch)
   * - 4
     - Independent lock windows miss a steady frequency error under 6%.
     - Serious
     - Back-to-back windows with accumulated slips.
     - not built yet (logic bench)
   * - 5
     - Choosing the band by its count at vmid keeps a band that cannot reach
       the target.
     - Serious
     - Linear V-to-I, boundary bands counted at both window ends.
     - not built yet (logic bench, model lock_time)
   * - 6
     - A counter whose clock stops keeps its last value.
     - Serious
     - Free-running Gray counters sampled in the reference domain.
     - not built yet (logic bench, reset test)
   * - 7
     - Counted calibration of 16 codes takes 13 to 30 million time points on
       transistors.
     - Serious
     - The transistor monitor bench measures ring periods from the prescaler
       output. The counted calibration runs in the model and logic bench.
     - monitor bench
   * - 8
     - An unfiltered bias reference adds 23 ps rms at ss.
     - Serious
     - The VCO's current reference is filtered below 40 kHz and bypassed
       while the VCO is disabled.
     - jitter row of the model (not built yet)
   * - 9
     - 20% frequency margin does not cover an extracted ring.
     - Serious
     - Wire loads on every schematic net and 30% margin at the slow corner.
     - osc bench; the drawn VCO is not built yet
   * - 10
     - A plain beta multiplier gives Icp from 0.56 to 1.87 of nominal at the
       crossings.
     - Minor
     - Covered by fix 2.
     - pump bench crossing runs
   * - 11
     - The PFD reset delay moves from 190 to 470 ps over the corners.
     - Minor
     - Reset pulse budget of 150 to 500 ps.
     - pump bench, which prints the reset pulse at every corner
   * - 12
     - Holding vctrl from a discharged C1 needs 41 uA through R1.
     - Minor
     - Hold driver sources 50 uA, and the first count waits 2 us.
     - hold drive of 50 uA checked on the pump's design decks, which are not
       in the repository; model lock_time (not built yet)
   * - 13
     - The buffer needs 2.0 mW, not 1.7.
     - Minor
     - Power budget of 6.9 mW against 14.
     - power row of the loop bench
   * - 14
     - One calibration count is 1 ps of delay.
     - Minor
     - The fit uses every code of the sweep.
     - unit tests of the calibration fit
   * - 15
     - Settling at a third of the loop gain may take a corner's loop run past
       30 minutes.
     - Minor
     - Run time recorded, split form where a corner projects past 25 minutes.
       The whole deck took 82 minutes of CPU at tt, so ss and ff wait for the
       split form.
     - loop bench run time in the datasheet; split form not built yet

Second set of cases
-------------------

These cases came from a reading of the architecture and the specification. Each was
checked against the first cut with the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - N is written before the first lock. The search has picked a band that
       cannot reach the new target, loss of lock is armed only after lock, and
       the loop hangs.
     - Serious
     - The search restarts on every write of N and whenever lock is not
       declared within 10 us of releasing hold. The slip total is cleared and
       loss of lock armed when lock is declared.
     - not built yet (logic bench cases: N written before lock, and no lock
       within 10 us)
   * - 2
     - Signed errors pass a one-sided limit however large they are, and a worst
       taken as the maximum keeps +40 ps over -300 ps.
     - Serious
     - phase_offset_ps, phase_error_ps and sigma_error_pct are magnitudes, and
       the worst over the window or runs is the largest magnitude.
       model_error_pct will follow the same rule.
     - unit test ``Edges.WorstMagnitudeInBothOrders``; pump, loop and monitor
       benches
   * - 3
     - Calibration by the ring period alone passes although the prescaler,
       which the chip counts, misses edges.
     - Serious
     - The monitor bench takes each code's period from the prescaler output
       over a full output period and fails unless it is 16 ring periods.
     - monitor bench at every corner
   * - 4
     - The step shrinks where the delay is short, so 16 codes around a 50%
       point moved by 150 ps cover too little of the distribution.
     - Serious
     - The DAC makes 1/iout linear in the code, so the delay step stays nearly
       even, and the sweep takes its code stride from the calibration so that
       16 codes cover at least 50 ps.
     - monitor bench (stride); ``make monitor-offsets`` runs the edge at -150,
       0 and +150 ps, outside CI because it triples the bench's run time
