Design review
=============

The Weylock architecture was reviewed before design work began, with only the
requirements and the architecture at hand, and each finding was worked through
a concrete failing case. A second set of cases came later from a reading of the
architecture and the specification, without simulation, and a third from a
review of the first transistor loop. The tables below keep each finding, its
severity, the fix taken and the test or run that covers it. A finding whose
fix is not built yet is marked open.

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
       corners, then centred again on the drawn ring's extraction.
     - osc bench on the extracted ring at tt, ss and ff, each at -40 and
       125 C (rows range_low, range_high, band_overlap), the ring bench of the
       drawn ring's own configuration (ring_top), and the osc bench at the
       four crossings by hand
   * - 2
     - The loop was sized on its open-loop crossover, and a beta multiplier
       leaves R1's spread in Icp R1, so bandwidth and peaking leave their window.
     - Serious
     - Icp is a fraction of vdd across res_high_po matched to R1. Loop values
       Icp 14 uA, R1 21.8 kOhm, C1 32 pF, C2 1.6 pF.
     - pump bench (pump gain at each corner and at the crossings); model
       rows bandwidth and peaking at every corner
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
     - logic bench cases ``loss_of_lock`` (steady 3% error) and
       ``n_changed_while_locked``
   * - 5
     - Choosing the band by its count at vmid keeps a band that cannot reach
       the target.
     - Serious
     - Linear V-to-I, boundary bands counted at both window ends.
     - logic bench cases ``band_edge_outer``, ``band_edge_inner``,
       ``between_bands``, ``beyond_fast`` and ``beyond_slow``; model row
       lock_time at every N and corner
   * - 6
     - A counter whose clock stops keeps its last value.
     - Serious
     - Free-running Gray counters sampled in the reference domain.
     - logic bench cases ``fdiv_stopped``, ``fdiv_fourfold`` and
       ``ring_stopped``; Icarus reset test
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
     - jitter row of the model bench at ss on the extracted ring, with each
       source's share printed. The filter alone did not meet it: the ring's
       bias mirrors after the filter gave 82.1 ps, and the ring's bias was
       split into a filtered fixed part and long control mirrors (10.0 ps,
       design notes, Random jitter)
   * - 9
     - 20% frequency margin does not cover an extracted ring.
     - Serious
     - Wire loads on every schematic net and 30% margin at the slow corner,
       then the band plan centred again on the extracted ring, which runs at
       0.62 to 0.65 of its schematic on band 0.
     - osc bench and ring bench on the extracted ring at every corner and
       both temperature ends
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
     - hold drive measured by the model bench at every corner; model row
       lock_time; pump bench row hold_error (vctrl within 10 mV of the preset
       2 us after hold and 1 us after a preset step, at every corner)
   * - 13
     - The buffer needs 2.0 mW, not 1.7.
     - Minor
     - Power budget of 6.9 mW against 14.
     - power row of the loop bench; goal total_power_mw, the loop bench's
       power at tt plus the flow bench's logic power, against 14 mW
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
       Every corner now uses the split form in CI.
     - loop bench run time in the datasheet and the README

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
     - logic bench cases ``n_before_lock`` and ``no_lock_timeout``
   * - 2
     - Signed errors pass a one-sided limit however large they are, and a worst
       taken as the maximum keeps +40 ps over -300 ps.
     - Serious
     - phase_offset_ps, phase_error_ps and sigma_error_pct are magnitudes, and
       the worst over the window or runs is the largest magnitude.
       model_error_pct follows the same rule.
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
     - monitor bench (stride); ``make monitor-offsets`` runs the edge at -150
       and +150 ps, outside CI because it triples the bench's run time, and was
       run at tt, ss, ff and ff_hot_low

Review of the first loop
------------------------

These cases came from a review of the first transistor loop, its benches and its
measurement code, in which the measurement library was run on synthetic cases that its
own tests had not used and the blocks were simulated at the corners and crossings.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - Sixteen codes at 3.7 ps cover plus or minus 28 ps, so the committed set
       of 32 displacements loses a sample and reads 14% low, a 20 ps sigma
       reads 30% low, and nothing warns.
     - Serious
     - The sweep ranges itself between both plateaus. A distribution cut off
       at either end is an error, and the mean is reported with the sigma.
     - unit tests ``Monitor.RecoversSigmaAndMeanAcrossTheRange`` (sigma 5, 10
       and 20 ps at -150, 0 and +150 ps), ``Monitor.RecoversASkewedSet``,
       ``Monitor.CommittedSetIsExact``, ``Monitor.TruncatedSweepFails`` and
       ``Monitor.SwappedDelaySignIsCaught``; the monitor bench's mean and
       slope checks at every corner
   * - 17
     - Garbled input gives numbers: a negative period from unsorted edges, a
       spur from a record with missing edges, a settled loop from a NaN.
     - Serious
     - Every measurement refuses unsorted, repeated or non-finite input, and
       the distribution refuses a fall beyond its counting noise.
     - a garbled-input unit test for each measurement (for example
       ``Edges.UnsortedEdgesGiveNoPeriod``, ``Spur.MissingEdgesGiveNoSpur``,
       ``Phase.NanInTheLockWindowIsNotSettled``,
       ``Monitor.GarbledDistributionFails``, ``StepCompare.GarbledInputFails``)
   * - 18
     - One quadratic over all codes misplaces the delay of a strongly curved
       chain by up to 10 ps.
     - Minor
     - Each code's delay is smoothed over its neighbours.
     - ``Monitor.InverseCurrentChain``, ``Monitor.InverseCurrentChainSweep``,
       ``Monitor.FitSmoothsCountingNoise``
   * - 19
     - The dividers were judged only inside the tt loop run at N=16.
     - Serious
     - Every modulus from 5 to 10 is counted at 1.3 times the highest band 0
       frequency of each corner.
     - model bench row divider_counts at every corner
   * - 20
     - The PFD reset pulse was printed as progress, so its budget held nothing.
     - Minor
     - Printed as a figure with a row of the project's own.
     - pump bench row pfd_reset_pulse at every corner and under mismatch
   * - 21
     - At fast corners the bias start-up leg stays partly on and feeds bp.
     - Minor
     - A pull-down of two core units on the start node turns the leg off.
     - bias bench (``make bias``) at ff, ss_cold and the other crossings
   * - 22
     - No bench drives hold or ramps the supply.
     - Minor
     - Rows for the hold error and a supply-ramp start.
     - pump bench row hold_error at every corner, and the hold deck by hand
       at ss_cold, the case of this finding; bias bench row bias_start (Icp
       2 us after a 1 us and a 1 ms supply ramp) at every corner
   * - 23
     - CI took over an hour, and the faults and corners would pass its limit.
     - Serious
     - Split loop run at every corner, KLU in every transient deck, the
       monitor's sampling beside its calibration, a CPU budget for each bench.
     - ``.ci/run`` prints its wall and CPU time, recorded in the README
   * - 24
     - Ten whole-deck cycles with the feedback 20 ps late cannot show the sign
       of the correction under a ring drift of 20 ps a cycle.
     - Fatal
     - Two runs, 100 ps late and early, judged on half the difference of
       their phase errors.
     - loop bench at every corner (half-difference of the late and early
       ten-cycle runs); unit test ``StepCompare.HalfDifferenceCancelsDrift``
   * - 25
     - A behavioural oscillator fitted on the window's ends has its Kvco 12%
       off, and a fit shared with the model agrees by construction.
     - Serious
     - The behavioural block follows the whole f(vctrl) curve, and the model
       is also compared with the transistor runs' correction per cycle.
     - loop bench row model_agreement at every corner; unit test
       ``StepCompare.TrueModelPassesAndHalfGainFails``
   * - 26
     - A distribution at 150 ps of static error has its far plateau past the
       chain's end at the fast, hot, low-supply crossing.
     - Serious
     - The chain spans at least 400 ps at every corner and crossing, and a
       plateau past its end is flagged out of range.
     - monitor bench row monitor_span at every corner; monitor bench at the
       four crossings by hand (span 466 ps or more); logic bench case
       ``plateau_past_end``; ``make monitor-offsets`` (the edge at -150 and
       +150 ps) at tt, ss, ff and ff_hot_low, by hand, every recovered sigma
       within 14% of 10 ps
   * - 27
     - The fdiv count sampled on the rising ref edge reads one count early or
       late at random, so lock takes many windows and the timeout fires.
     - Serious
     - The fdiv count is sampled on the falling edge of ref.
     - logic bench cases ``fdiv_displaced`` and ``fdiv_on_reference``
   * - 28
     - The ring's enable steps the filtered reference node, which drifts the
       free-running frequency by 0.1% over 10 us.
     - Minor
     - A half-size dummy switch of opposite phase cancels the charge.
     - vctrl drift over the lock window of ``make loop-whole`` at tt
       (+0.12 mV/us on the schematic, +0.125 mV/us on the extracted ring),
       and a deck of the bias block and vco_vi (step of -1.2 uV against
       -105 uV without the dummy)

Review of the drawn ring, the logic and the flow
------------------------------------------------

These cases came from a review of the landed design, from its netlists, the RTL, the flow
scripts, the measurement and model code and a clean-clone CI run, with short transistor
runs at ss with high passives. The revised plan (the start-up bypass rule, the sweep in
lock, the clock gates, the CPU budget and the regulated ring rail) was then read once more,
and its rail was tried in transistor runs at ss and -40 C. Rows marked open are not built
yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 29
     - The fixed-line bypasses are standard PMOS with the gate at 0 V, off at ss, -40 C,
       1.71 V. At enable vbnf sits at 0.07 V against 0.89 V and the ring runs at about
       45% of its settled frequency while the band search counts it.
     - Fatal
     - LVT NMOS bypasses with the gate at vdd, closed while the ring is disabled or
       hold is high, so they open with hold's release once the band is chosen. The
       dummies follow the same control.
     - start bench row start_drift at tt, ss and ff (CI), and by hand at ss_cold and
       ff_hot_low; operating points of vco_vi at every corner and crossing (largest
       closed resistance 11.3 kOhm, at ss_cold); unit tests ``BandSearch.*``,
       ``LargestDrift.*`` and ``LineShare.*``
   * - 30
     - The jitter bench weights one current into each ring node by one amplitude, so
       the n and p stacks, on in opposite halves of the cycle under an ISF of opposite
       signs, cancel.
     - Serious
     - Each stage's n and p transistors are summed apart from the .noise runs' device
       densities, weighted by the ISF on their own and added in power.
     - unit test ``Noise.StacksOnInOppositeHalvesAddInPower`` (the old weighting reads
       20.6 times low); jitter row at ss (CI); the trimmed estimate against the full one
       at ss by hand (``model-full`` at 1198dcc, 10.15 against 9.91 ps, 2.4%)
   * - 31
     - monitor_fsm has no lock input, so a sweep runs on through a loss of lock.
     - Serious
     - A start is refused before lock and while busy, and held until lock has lasted
       5.12 us. A loss of lock stops the sweep with a sticky aborted bit and done
       clear.
     - logic bench cases ``lock_lost_in_sweep`` (status 0x81 after relocking),
       ``monitor_before_lock`` and ``monitor_second_start`` (signoff sim at tt)
   * - 32
     - The logic's power is taken at the wrong fdiv rate, and 637 of its 854 flip-flops
       are clocked every cycle in the monitor.
     - Serious
     - Clock gates on the monitor, the band search and the sequencer, and points read
       one at a time with a handshake, so monitor_fsm keeps 117 flip-flop bits
       (Yosys before mapping). Power in lock and in a sweep.
     - flow bench ``power_mw`` 0.516 mW in lock and ``power_sweep_mw`` 1.169 mW in a
       sweep, from a gate-level replay of the logic bench's traces of lock_n16 and
       monitor_sweep (``signoff sim`` at 80a192c and CI of 91c3e67), against a project
       row of 1 mW
   * - 33
     - The flow writes report_check_types and check_setup but counts neither.
     - Serious
     - Both counted into violations at both corners from OpenSTA's counters and
       check_setup's lists, and a report that can't be read fails the bench.
     - ``tests/flow/checks_test.tcl`` (one unclocked flop, one loop, an output without
       a delay, a garbled message); flow bench progress lines (``signoff sim`` at
       80a192c and CI of 91c3e67, every count 0)
   * - 34
     - 20 mV at 10 MHz on the supply moves the output 267 to 510 ps.
     - Serious
     - A regulated ring rail.
     - open: the ripple bench's stretch row stays on the pending list. The ring bench
       prints ``supply_gain_mhz_per_v`` (CI of 340e24b), and the ripple bench runs by
       hand at 2 and 50 MHz (design notes, Supply gain before the rail)
   * - 35
     - The hold amplifier's loop has about 25 degrees of phase margin by estimate,
       and only its DC error is checked.
     - Serious
     - Sense switch four times wider and 3 pF on the hold amplifier's output. The loop
       gains of the hold and replica amplifiers are measured by AC runs with a Tian
       probe.
     - pump bench row hold_margin at tt, ss and ff and under mismatch (CI), and by hand
       at ss_cold (60.5 degrees); unit tests ``PhaseMargin.*``, ``TianProbe.*`` and
       ``AcTable.*``
   * - 36
     - At ss, 125 C and the window's top the V-to-I pass device is in triode, so the
       copy ratio reads 2.26 for 2.00.
     - Minor
     - Pass and copy at 144/2 and 288/2, with Rv and the offset source set again for
       the band plan.
     - operating point at 0.75 vdd in every osc run, printed with the pass's and
       copy's Vsd against Vdsat (CI at every corner and temperature end, and by hand at
       the four crossings; smallest margin 62 mV, at ff_hot_low)
   * - 37
     - The monitor's differentiation accepts end shares of 1/32 and 31/32, so a sweep
       that misses an extreme sample reads 14 to 21% low.
     - Minor
     - The first point must read exactly 0 and the last exactly 1.
     - unit test ``Monitor.SweepOneCountShortIsRefused``; monitor bench at every corner
   * - 38
     - The pump's tail comments give 1.5, 3 and 1 Icp where the self-cascode diode sets
       1.9, 3.75 and 1.25, and the notes give two figures for the ff_highrc overlap.
     - Minor
     - Comments give the width ratios and the currents of an operating point at tt.
       The notes give one figure for each corner and crossing.
     - reading (circuits/charge_pump.spice; design notes, Oscillator)
   * - 39
     - CI took 368 CPU minutes, and 720 on a busier machine.
     - Serious
     - Shorter model, monitor, loop and ripple benches.
     - ``.ci/run``'s CPU time in the README (CI of 6777fb6: 405.5 CPU minutes, 85 min
       32 s on 8 cores) and each bench's own CPU line; the 200-minute bound is not met
       yet and stands on the pending list
   * - 40
     - The vco_vi filters hold 18.9 mm of res_high_po, and the datasheet gives no area
       but the ring's.
     - Minor
     - The area of every block, estimated from its devices. res_xhigh_po was tried and
       not kept, because its ngspice model gives the body no thermal noise.
     - datasheet, Area (``build/bin/area``, unit tests ``DeviceArea.*`` and
       ``Subcircuits.*``); design notes, Start-up
   * - 41
     - The plan's regulated rail starves the V-to-I's pass device.
     - Fatal
     - The V-to-I stays on vdd.
     - open: the regulated rail is not built yet
   * - 42
     - The spread-spectrum modulator's error integrates to 49 to 73 ps at the normal
       bandwidth.
     - Serious
     - A narrower loop in that mode.
     - open: the mode is not built yet
   * - 43
     - The bench budgets summed past a two-core machine's share.
     - Serious
     - A budget for each bench.
     - ``.ci/run``'s CPU time in the README, as finding 39
   * - 44
     - A pump fault on a pump row would leave no circuit fault on the model.
     - Serious
     - The pump fault stays on the bandwidth row, and the model bench is trimmed.
     - fault ``tests/faults/pump_mirror_wide.patch`` failing spec:bandwidth (CI)
   * - 45
     - A 40 MHz/V supply gain still misses 30 ps in the loop.
     - Minor
     - A supply gain row of 35 MHz/V.
     - open: the regulated rail is not built yet
   * - 46
     - A sweep started at lock sees its edge move.
     - Minor
     - The sweep starts 5 us after lock.
     - logic bench case ``monitor_at_lock`` (the held start begins 5.15 us after
       lock is declared, signoff sim at tt)
   * - 47
     - The regulated rail costs the ring its range.
     - Serious
     - The ring redesigned for the rail.
     - open: the regulated rail is not built yet. The extracted ring's frequency,
       current and swing against a rail of its own are measured at ss, -40 C and at
       ff, 125 C (``make rail-sweep``; design notes, Supply gain of the ring)

Review of the signed-off design
-------------------------------

These cases came from a review of the signed-off design: a power-up run of the bias, the
V-to-I and the extracted ring at ss and -40 C from a supply ramp and from an operating
point, a short deck of the same blocks with the ring running after hold's release at
several solver settings, and the CPU and wall time of a clean-clone CI run on a quiet
machine. The plan revised for them was read once more for findings 52 to 54.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 48
     - The bottom plate of an off-band bank capacitor floats behind its off switch. At
       ss, -40 C, band 0, the ring ran at 947.3 MHz 1.7 us after enable from a supply
       ramp and at 937.5 MHz from its operating point, 1.05% apart.
     - Serious
     - A minimum NMOS keeper from each plate to its own ring node, on while its bit is
       low, so an off plate sits at the node's average and swings clear of both
       junctions. Drawn beside each bank switch.
     - start bench row plate_drift (plates started at 0 V and at vdd, after the band
       search's wait) at tt, ss and ff (CI) and by hand at ss_cold; the power-up case
       from the ramp and from the operating point, by hand; osc bench ranges at every
       corner (CI) and by hand at the four crossings; LVS of ``signoff/vco.toml``
   * - 49
     - The budget was set for a two-core machine that CI does not use, and the monitor
       bench's time-out with its patience reached CI's 120 minutes.
     - Serious
     - The whole check ends within 60 minutes of wall time on a quiet 8-core machine.
       Every bench's minutes times the patience stays under 120 (the monitor bench
       45 minutes, 90 with the patience).
     - ``.ci/run``'s wall and CPU time in the README; ``signoff/weylock.toml``
   * - 50
     - The idle monitor is almost half of the whole transistor deck, and every device
       is evaluated at every step.
     - Serious
     - The whole decks of the loop and ripple benches hold the loop's seven blocks and
       the monitor's input buffers with the mux and control that load them.
     - the loop and ripple benches' CPU lines (CI); loop figures at tt before and after
       the change, by hand
   * - 51
     - The ring's fixed lines drift in a long transient by an amount that the solver
       sets, so the whole deck's -183 ps at ss and its failure to lock at ff prove
       nothing either way.
     - Serious
     - A short-deck study of the step and tolerances at ss and ff, the lines'
       capacitance weighed as a design lever, and the lighter whole deck run in lock at
       the chosen setting.
     - ``make line-drift`` runs at ss and ff, and ``make loop-locked`` at 20 ps and
       reltol 1e-6 (509540e, ss -11.10 ps and ff +36.66 ps over the last 1 us, no
       slip), recorded in the design notes (Fixed-line drift and the solver setting)
   * - 52
     - Benches share no results, so the loop bench could not add an idle current that
       the monitor bench prints.
     - Serious
     - The loop bench takes the idle monitor's share itself, from operating points of
       the whole monitor and of its inputs alone with the bias, at every corner.
     - loop bench row power at tt (CI), whose progress lines name both parts; unit tests
       ``LoopPower.*``
   * - 53
     - Carrying the ring's own state through the band search from the ramp costs at
       least 90 CPU minutes a corner.
     - Serious
     - The start bench keeps its form and adds short ring runs with every off-band plate
       at 0 V and at vdd. The full run from the ramp is a make target.
     - start bench row plate_drift (CI); ``make start-full`` at ss_cold, recorded in the
       design notes
   * - 54
     - The per-bench aims could not be met by the revision's cuts, and 30 minutes of
       wall time is out of reach at this scope.
     - Minor
     - Aims booked from measured costs. The 60-minute line holds, and the specification's
       30 minutes stays open in ``signoff/pending`` with the measured figure.
     - ``.ci/run``'s wall and CPU time in the README at every landing
   * - 55
     - The chain's delay and the latch's ones rise with the code, while monitor_fsm
       searched for them falling, so no sweep completed.
     - Serious
     - Sweep reversed: zeros below, ones above the 50% code.
     - monitor bench rows monitor_logic_points and monitor_logic_sigma
   * - 56
     - The datasheet gave the settling run's static error and spur, from a behavioural
       oscillator and dividers, as the chip's.
     - Minor
     - Features and results tables add the whole transistor deck's figures and runs.
     - datasheet Features, Loop and both results tables

Plan items held by the flow
---------------------------

Two numbers of the plan had no bench until the logic went through the OpenROAD flow.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Plan item
     - Covered by
   * - The fdiv counter is timed at 4 ns, because fdiv reaches 240 MHz in
       band 0 at the fast corner.
     - flow bench row setup_slack, whose worst path is the fdiv Gray counter
       at the slow corner with the 5% derate; ``flow/constraint.sdc``
   * - The power budget counts the logic at its flow estimate.
     - flow bench row logic_power and the goal total_power_mw with the loop
       bench's power at tt. The logic draws about ten times the 0.6 mW of the
       budget, and the total stays under 14 mW.
