Weylock datasheet
=================

Weylock multiplies a 50 MHz reference by an even N from 10 to 20 and delivers 500 to
1000 MHz into 0.5 pF on SKY130 at 1.8 V. Its jitter monitor samples the feedback edge
against a delayed reference once per reference cycle and recovers the edge distribution
after calibrating its delay chain as a ring.

Every figure below names the run that made it and says what it comes from: the
schematic with junction areas and estimated wire loads, or the loop model fitted to
schematic block runs at the same corner. Nothing here is from an extracted layout,
because no block is drawn yet. "CI" is the ``signoff run`` of ``.ci/run`` on a clean
clone, and "by hand" a run of ``weylock-bench`` with the same model set as signoff's
corner. Random jitter is not given yet: its estimate from the ring's impulse sensitivity
and device noise waits for the drawn ring.

Conditions
----------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Passives
   * - tt
     - typical
     - 1.80 V
     - 27 C
     - nominal
   * - ss
     - slow
     - 1.71 V
     - 125 C
     - resistors and capacitors high
   * - ff
     - fast
     - 1.89 V
     - -40 C
     - resistors and capacitors low

The oscillator rows are held at both ends of the temperature range at each corner. The
crossings of the specification's ranges were run by hand, outside CI:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Passives
   * - ss_lowrc
     - slow
     - 1.71 V
     - 125 C
     - low
   * - ff_highrc
     - fast
     - 1.89 V
     - -40 C
     - high
   * - ss_cold
     - slow
     - 1.71 V
     - -40 C
     - high
   * - ff_hot_low
     - fast
     - 1.71 V
     - 125 C
     - low

Summary
-------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Run
   * - Lowest frequency (range_low)
     - at most 500 MHz
     - 308.0 / 330.2
     - 211.2 / 241.1
     - 457.1 / 461.9
     - osc bench, CI, at -40 / 125 C
   * - Highest frequency (range_high)
     - at least 1000 MHz
     - 1656.7 / 1878.8
     - 1157.2 / 1355.7
     - 2502.8 / 2534.6
     - osc bench, CI, at -40 / 125 C
   * - Band overlap (band_overlap)
     - at least 10%
     - 31.4 / 21.8
     - 31.1 / 16.8
     - 31.2 / 27.8
     - osc bench, CI, at -40 / 125 C
   * - Lock point (phase_offset)
     - at most 150 ps
     - 39.7 ps
     - 49.0 ps
     - 29.0 ps
     - pump bench, CI
   * - Lock point under mismatch
     - at most 150 ps
     - 29.8 to 60.8 ps (10 samples)
     - not run
     - not run
     - pump bench, CI, 10 samples
   * - Lock at N=16 (lock_typical, lock)
     - locked
     - locked, settled at 3.87 us
     - not run (split form)
     - not run (split form)
     - loop bench, CI
   * - Static phase error
     - at most 150 ps
     - 11.5 ps (feedback early)
     - not run
     - not run
     - loop bench, CI
   * - Reference spur
     - at most -35 dBc
     - -69.3 dBc
     - not run
     - not run
     - loop bench, CI
   * - Power at 800 MHz, monitor idle
     - at most 14 mW
     - 4.00 mW
     -
     -
     - loop bench, CI
   * - Monitor sigma error (monitor_sigma)
     - at most 20%
     - 9.1%
     - 7.6%
     - 17.5%
     - monitor bench, CI
   * - Monitor step (stretch)
     - at most 3 ps
     - 3.71 ps
     - 3.58 ps
     - 3.46 ps
     - monitor bench, CI

The loop rows at ss and ff, bandwidth, peaking, jitter, lock time and the model's
agreement with the transistors are open (``signoff/pending``). The CI run of
``signoff run`` repeats the rows above and its own figures are in the README.

Oscillator
----------

The VCO is a three-stage current-starved ring. Its V-to-I forces vctrl across
res_high_po with a rail-to-rail amplifier and a PMOS pass device, so the ring current
follows the resistor and not the transistors. A fixed offset from the bias block's
reference, filtered below 40 kHz and bypassed while the VCO is disabled, sets the lower
end of each band. Each stage carries a 3-bit MIM bank (0.85 : 2 : 4 units), and
frequency falls as the band code rises.

.. image:: tuning.png

Tuning curves at tt from the tuning bench (by hand). The dashed lines are the
control window, 0.25 vdd to 0.75 vdd.

.. list-table:: Bands at tt, 27 C (osc bench, by hand)
   :header-rows: 1

   * - Band
     - 0.45 V (MHz)
     - 1.35 V (MHz)
   * - 0
     - 1238.1
     - 1756.9
   * - 1
     - 929.0
     - 1357.6
   * - 2
     - 679.1
     - 1012.6
   * - 3
     - 572.9
     - 856.9
   * - 4
     - 464.7
     - 698.5
   * - 5
     - 412.1
     - 620.8
   * - 6
     - 353.9
     - 534.6
   * - 7
     - 322.9
     - 487.5

Bands 2 and 3 hold 800 MHz at tt, with 370 and 315 MHz/V over the window. Over the
corners and temperature ends, the band holding 800 MHz has 312 to 432 MHz/V (osc bench,
signoff sim of the same deck as CI). The ring runs faster when hot, by about 13% on band 0 from -40 to 125 C at
tt, so the loop model will need a fit at each temperature end.

The band plan of the Weylock architecture (Blocks) asks band 7 to bottom under 450 MHz at ff. It bottoms at 457 MHz at -40 C and
462 MHz at 125 C, still under the 500 MHz of the specification.

.. list-table:: Oscillator at the crossings (osc bench, by hand, at each crossing's own temperature)
   :header-rows: 1

   * - Crossing
     - Lowest (MHz)
     - Highest (MHz)
     - Smallest overlap
   * - ss_lowrc
     - 374.5
     - 1676.7
     - 19.6%
   * - ff_highrc
     - 279.8
     - 1909.8
     - 22.1%
   * - ss_cold
     - 211.2
     - 1157.1
     - 31.1%
   * - ff_hot_low
     - 428.3
     - 2216.2
     - 24.9%

Phase detector and charge pump
------------------------------

The PFD is a nine-NAND three-state detector whose reset passes through the 4-input NAND,
an enable gate and an inverter. The charge pump steers its currents between vctrl and a
dummy node that a replica amplifier with complementary LVT inputs holds at vctrl. Icp is a
quarter of vdd across six R1 segments, so Icp times R1 follows vdd.

.. list-table:: Lock point across the window at tt (pump bench, by hand)
   :header-rows: 1

   * - vctrl
     - Lock point (ps)
     - Pump gain (uA)
   * - 0.45 V (0.25 vdd)
     - -39.7
     - 16.3
   * - 0.6 V
     - -23.5
     - 17.0
   * - 0.8 V
     - -10.3
     - 17.8
   * - 0.9 V (0.5 vdd)
     - -7.9
     - 17.9
   * - 1.35 V (0.75 vdd)
     - +4.6
     - 16.4

A positive lock point means the feedback edge arrives late in lock. The pump gain is the
change of net charge per cycle for each second of phase offset. It exceeds the DC pump
current of 14 uA because the switch nodes deliver their charge on each pulse, and the loop
model takes this gain (1.22 to 1.27 times the DC current at every corner, model bench).

The reset pulse is the width of the shorter output pulse at lock, taken at all five points
of the window. The pump bench prints its shortest and longest value.

.. list-table:: PFD reset pulse and lock point (pump bench, by hand)
   :header-rows: 1

   * - Corner
     - Reset pulse (ps)
     - Worst lock point (ps)
     - Pump gain (uA)
   * - tt
     - 229.5 to 241.1
     - 39.7
     - 16.3 to 17.9
   * - ss
     - 294.9 to 308.1
     - 49.0
     -
   * - ff
     - 181.7 to 192.4
     - 29.0
     -
   * - ss_lowrc
     - 295.1 to 308.1
     - 42.3
     -
   * - ff_highrc
     - 181.6 to 192.4
     - 37.8
     -
   * - ss_cold
     - 308.0 to 319.2
     - 47.7
     - 11.96 (lowest)
   * - ff_hot_low
     - 219.3 to 229.6
     - 46.4
     - 22.10 (highest)

Bias
----

The beta multiplier starts through a weak pull-up on a start node that pulls the PMOS gate
line low. Once the core runs, a pull-down of two core units holds the start node near vss,
which turns the leg off at every corner and crossing. The bias bench (``make bias``) ramps
the supply in 1 us and averages over the last 1 us of a 5 us run.

.. list-table:: Bias after a 1 us supply ramp (bias bench, by hand)
   :header-rows: 1

   * - Corner
     - Start node (V)
     - Leg current
     - Icp (uA)
     - VCO reference (uA)
     - Start time (us)
   * - tt
     - 0.009
     - 0.12 pA
     - 13.98
     - 20.89
     - 1.20
   * - ff (1.89 V, -40 C)
     - 0.011
     - under 1 fA
     - 17.53
     - 26.18
     - 1.21
   * - ss_cold
     - 0.007
     - under 1 fA
     - 11.95
     - 17.85
     - 1.57
   * - ff_highrc
     - 0.015
     - 1 fA
     - 13.17
     - 19.66
     - 1.38

Before the pull-down was widened, the leg fed 0.80 uA into bp at ff_highrc, with the start
node at 0.52 V. At ss, ss_lowrc and ff_hot_low the start node rests at 8 mV or less and
Icp is 11.16, 14.83 and 14.67 uA.

Loop model
----------

The loop model is an event-driven simulator built around the Verilated logic. Reference
edges, their falling edges and fdiv edges are its events. Between events the loop filter is
solved exactly for the piecewise-constant pump current, and the VCO phase integrates the
measured f(vctrl) table of the selected band. Each corner's parameters come from the model
bench's own block runs at that corner: VCO frequency against vctrl for every band, pump
currents against vctrl scaled to the pump's charge gain, the PFD reset pulse, the
divider's delay and counts, and R1, C1 and C2 from an AC run of the filter. Bandwidth and
peaking come from the closed-loop phase transfer at the lock point of each band that holds
800 MHz, and the lock time from a run from reset through the band search, counted until
the lock flag is up and the phase error has settled within 5 ps.

MODEL_TABLE

Loop
----

.. image:: lock.png

LOCK_PLOT_TEXT

LOOP_TABLE

The whole transistor deck, every block with the idle monitor, was also run from a 1 ns
phase error to lock outside CI (``make loop-whole``, with KLU, at the circuits of the first
split-form commit, before the bias and monitor changes of this version).

.. list-table:: Whole transistor deck from a 1 ns phase error (make loop-whole, by hand)
   :header-rows: 1

   * - Corner
     - Run after enable
     - Settled within 5 ps
     - Locked
     - Static error
     - Spur
     - Power
     - CPU
   * - ff
     - 5 us
     - 2.31 us, then 2.68 us in lock
     - yes
     - 6.1 ps (feedback early)
     - -63.8 dBc
     - 4.89 mW
     - 46.5 min
   * - ss
     - 5 us
     - 4.07 us, then 0.92 us in lock
     - no, 0.08 us short of the 1 us lock window
     -
     -
     - 3.38 mW
     - 41.6 min
   * - ss
     - 7 us
     - 5.51 us, then 1.48 us in lock
     - yes
     - 25.4 ps (feedback early)
     - -72.1 dBc
     - 3.38 mW
     - 54.3 min

The run at ss missed the lock window by 0.08 us in 5 us, so ``make loop-whole`` now runs
7 us after the PFD is enabled. The settling point moved later in the longer run, because
vctrl drifts slowly for the whole run and the settling band is taken about the error of
the last 1 us. The drift follows the release of the VCO reference filter's bypass, which
the drawn ring's dummy switch is planned to cancel.

Jitter monitor
--------------

The monitor follows the single-latch macro of "Jitter and timing measurement with CMOS
circuits" (slides on the single latch circuit, its calibration and its size and power):
the reference is delayed by a variable chain into the clock of one latch whose data is
the monitored edge, and sweeping the delay traces out the cumulative distribution.

.. list-table:: Changes from the published macro
   :header-rows: 1

   * - Published macro (0.13 um, 1.2 V)
     - Weylock
     - Why
   * - Inverter delay elements on a separate variable supply
     - Differential cells with symmetric loads and replica bias, starved by a 7-bit
       res_high_po current DAC
     - A system on chip offers no separate supply for the chain, and the prototype's
       inverters were not immune to supply noise
   * - Differential edge-triggered latch
     - Sense-amplifier latch whose two outputs each drive an equal inverter into a NOR
       set-reset latch, sized for 1.8 V
     - Full-swing data could hold the sense amplifier half decided, and a set-reset latch
       straight on the sense nodes moved the threshold by 8 to 10 ps with the last decision
   * - Data taken straight to the latch
     - Data through a fixed chain of the same cells and converters, biased by a copy of
       the DAC at code 64
     - Places the sampling point near mid code at every corner, with the converter
       delays matched
   * - Calibration by converting the chain to a ring oscillator
     - The same, closed through copies of the clock path's converters, and counted
       through a TSPC divide-by-16 against the reference
     - A ring through a bare cell gave a step 9 to 38% away from the clock path's

The DAC is built from one resistor type, each unit worth eight codes, in series above
bit 3 and in parallel below it, so the bit weights hold over temperature. The monitor holds
41 kit resistors where the first cut held 258. A DC sweep of all 128 codes is monotonic at
every corner and crossing, with the DNL of 1/I within -0.27 and +0.21 codes.

The sweep ranges itself. A binary search finds the code where the undisplaced edge flips,
the plateaus of the displacement set are found with a widening stride, and 16 codes are
spread from plateau to plateau. A distribution cut off at either end, or a plateau past
the chain's end, is refused.

MONITOR_TABLE

.. list-table:: Span of the variable chain, code 0 to 127 (ring period at both ends, by hand)
   :header-rows: 1

   * - Corner
     - Span (ps)
   * - tt
     - 695
   * - ss
     - 687
   * - ff
     - 631
   * - ss_lowrc
     - 515
   * - ff_highrc
     - 840
   * - ss_cold
     - 986
   * - ff_hot_low
     - 466

The chain reaches 150 ps of static phase error on either side of the sampling point with
4 sigma of a 10 ps distribution beyond it wherever the span is 400 ps or more, which holds
at every corner and crossing. A distribution whose plateau lies past the chain's end is
flagged out of range and not measured.

The stretch step of 3 ps per code is not reached (5.0 to 5.3 ps at the corners). It
conflicts with the 400 ps span, which 127 steps of 3 ps cannot give.

Area of the published macro's chains and latch is 3200 um2. Weylock's area is not
reported yet, because no block is drawn.

Not characterised yet
---------------------

Integrated jitter waits for the drawn and extracted ring, and supply ripple for the ripple
bench. The logic has not been through the OpenROAD flow, so its timing and power are not
given. The monitor bench with the edge at -150 and +150 ps (``make monitor-offsets``)
has not been run.
