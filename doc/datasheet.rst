Weylock datasheet
=================

Weylock multiplies a 50 MHz reference by an even N from 10 to 20 and delivers 500 to
1000 MHz into 0.5 pF on SKY130 at 1.8 V. Its jitter monitor samples the feedback edge
against a delayed reference once per reference cycle and recovers the edge distribution
after calibrating its delay chain as a ring.

Every figure below is from a simulation of the schematic with junction areas and
estimated wire loads, and names the run that made it. Nothing here is from an extracted
layout, because no block is drawn yet, and nothing is from the loop model, which is not
built yet. "CI" is the ``signoff run`` of ``.ci/run`` on a clean clone, and "signoff sim"
a run of single benches with the same corner headers (passives high at ss, low at ff).
Runs named "by hand" used ``weylock-bench`` with the kit's section for the process and
nominal passives, which is the same as signoff's tt corner.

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

The oscillator rows are held at both ends of the temperature range at each corner.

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

Phase detector and charge pump
------------------------------

The PFD is a nine-NAND three-state detector whose reset passes through the 4-input NAND,
an enable gate and an inverter, which gives a reset pulse of 236 ps at tt (pump bench, by
hand, at 0.5 vdd). The
charge pump steers its currents between vctrl and a dummy node that a replica amplifier
with complementary LVT inputs holds at vctrl. Icp is a quarter of vdd across six R1
segments, so Icp times R1 follows vdd.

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
change of net charge per cycle for each picosecond of phase offset. It exceeds the DC
pump current of 14 uA because the switch nodes deliver their charge on each pulse. The
loop's bandwidth is set by this gain, which the loop model will take from this bench.

Loop
----

.. image:: lock.png

Lock at tt from the loop bench (by hand, before the 100 pS operating-point shunt was
added to the deck). The PFD is enabled with the feedback edge 1 ns late. The error
overshoots to -287 ps and settles within 5 ps of its final -23.3 ps at 3.47 us, then
holds for 1.52 us with the output at 800.0006 MHz. The behavioural loop with the loop values of the Weylock architecture (Loop) settles in
2.4 us. The slower tail follows a drift of vctrl of about 0.3 mV/us
that lasts the whole run, whose source is not traced yet. The VCO's reference filter,
with its 6 us time constant, is the first suspect.

In CI the same bench, with the shunt, settled within 5 ps at 3.87 us and held 1.12 us
in lock, with a static phase error of 11.5 ps (feedback early) and a spur of -69.3 dBc.
The whole transistor deck took 82 minutes of CPU at tt on a loaded machine by hand and
77 minutes in CI (0.8 to 1.1 s of CPU for each nanosecond). Every corner therefore projects past 30 minutes, and
the loop rows at ss and ff wait for the split form of the run.

Power at tt, 800 MHz, monitor idle, is 4.00 mW from the loop bench, against a budget of
6.9 mW and the specification's 14 mW. The block-level design decks, which are not in the
repository, gave VCO 1.70 mW, output buffer 1.87 mW, dividers 0.16 mW and bias, PFD and
pump 0.33 mW at tt. The monitor draws 16 nA while idle, and its 10 uA reference is
shunted to ground inside it.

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
     - Sense-amplifier latch with an SR latch after it and small clocked bypass devices,
       sized for 1.8 V
     - Full-swing data could hold the sense amplifier half decided for up to 19 ns
   * - Data taken straight to the latch
     - Data through a fixed chain of the same cells and converters, biased at mid code
     - Places the sampling point near mid code at every corner, with the converter
       delays matched
   * - Calibration by converting the chain to a ring oscillator
     - The same, closed through copies of the clock path's converters, and counted
       through a TSPC divide-by-16 against the reference
     - A ring through a bare cell gave a step 9 to 38% away from the clock path's

.. list-table:: Monitor figures (monitor bench, CI)
   :header-rows: 1

   * - Corner
     - 50% code
     - Step (ps/code)
     - Recovered sigma (ps)
     - Error
   * - tt
     - 71
     - 3.71
     - 9.09
     - 9.1%
   * - ss
     - 69
     - 3.58
     - 9.24
     - 7.6%
   * - ff
     - 74
     - 3.46
     - 8.25
     - 17.5%

The bench replays 32 displacements of sigma exactly 10 ps at each of 16 codes. The
recovered sigma is low at every corner, most at ff, where a few samples near the
threshold come out of order against their displacement. The monitor bench took about
40 to 50 minutes a corner in CI, with eight runs sharing the machine.

The stretch step of 3 ps per code is not reached, and conflicts with a span of 400 ps
over 127 steps, which needs 3.15 ps. The span is 500 ps at tt, exactly 400 ps at ss and
350 ps at ff, 1.71 V and 125 C, a crossing where the 400 ps of the Weylock architecture (Blocks) is missed. There the
chain still covers 150 ps of phase error on either side of the sampling point.

Area of the published macro's chains and latch is 3200 um2. Weylock's area is not
reported yet, because no block is drawn.

Not characterised yet
---------------------

Bandwidth, peaking, integrated jitter, lock time and supply ripple need the loop model
and the ripple bench. Each block was run at the crossings of slow transistors cold and
fast transistors hot at low supply on its own design decks (see the design notes), but
the crossing of passives against transistors was not run, and the drawn VCO does not
exist yet.
