Weylock datasheet
=================

Weylock is an integer-N clock generator for a system on chip on SKY130 at 1.8 V. It
multiplies a 50 MHz reference by an even N from 10 to 20 and drives 500 to 1000 MHz into
0.5 pF. A built-in jitter monitor samples the feedback edge against a delayed reference once
per reference cycle and recovers the edge distribution after calibrating its own delay chain
as a ring.

Features
--------

* Output 500 to 1000 MHz in 100 MHz steps from a 50 MHz reference, N even from 10 to 20
* Three-stage current-starved ring with a 3-bit capacitor band bank, drawn and extracted
* Automatic band search, lock detection by cycle slips and restart on loss of lock
* Loop bandwidth 1.6 to 2.3 MHz at N=16 with at most 1.7 dB of peaking (model)
* Integrated jitter 9.81 ps rms at ss, 10 kHz to 25 MHz (estimate)
* Static phase error and reference spur within the specification's 150 ps and -35 dBc at
  every corner in the loop bench's settling run (behavioural oscillator and dividers, CI).
  The whole transistor deck read -11.1 ps at ss and +36.7 ps at ff in lock on the present
  circuits (make loop-locked at 509540e, by hand, no spur read) and spurs of -63.8 to
  -73.9 dBc where it locked on earlier circuits (make loop-whole, by hand). On the circuits
  of 0e77b13 it failed at a solver setting that was not converged: -183.0 ps and -58.4 dBc
  at ss, no lock at ff (Loop)
* 4.1 to 6.9 mW at 800 MHz with the monitor idle (transistors), 0.51 mW more for the logic in lock (routed logic)
* Jitter monitor with a 7-bit current-starved delay chain spanning 640 to 700 ps,
  self-ranging sweep and ring-mode calibration counted against the reference
* Register port of sixteen 8-bit addresses on the reference clock

Block diagram
-------------

::

   ref ──► pfd ──up/dn──► charge_pump ──► loop_filter ──vctrl──► vco_vi ──► vco ──► outbuf ──► clk_out
            ▲                  ▲                                                 │
            │                  └── hold, sel (presets from bias)                 ▼
            └──────────────────── fdiv ◄── divn (5 to 10) ◄── div2 ◄────────────┘

   monitor:  fdiv ──► fixed chain ──► latch data
             ref  ──► variable chain (mon_dac, code d) ──► latch clock ──► mon_q
             ring mode (mon_cal): variable chain closed into a ring ──► prescaler ──► mon_clk

   logic (ref_clk domain): start-up, band search, lock detect, monitor sweep, registers

The analog part (``circuits/weylock.spice`` with ``circuits/monitor.spice``) and the logic
(``rtl/weylock_logic.sv``) are joined by the control nets in the second table below.

Pins
----

.. list-table:: IP ports
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Description
   * - ref_clk
     - in
     - 1
     - 50 MHz reference, rising edge active, also the logic's clock
   * - rst_n
     - in
     - 1
     - Asynchronous reset, active low, released through two flip-flops
   * - reg_we, reg_addr, reg_wdata
     - in
     - 1, 4, 8
     - Register write, sampled on the rising ref_clk edge
   * - reg_rdata
     - out
     - 8
     - Register read data of reg_addr
   * - locked
     - out
     - 1
     - Lock flag of the cycle-slip detector
   * - clk_out
     - out
     - 1
     - Output clock, rated into 0.5 pF
   * - vdd, vss
     - supply
     -
     - 1.8 V +-5%

.. list-table:: Control nets between the logic and the analog part
   :header-rows: 1

   * - Net
     - From
     - Description
   * - vco_en
     - logic
     - Enables the ring
   * - hold, sel0, sel1
     - logic
     - Holds vctrl at the preset 0.25, 0.5 or 0.75 vdd that sel chooses, and keeps every
       filter of vco_vi bypassed until the band is chosen
   * - pfd_en
     - logic
     - Low holds the PFD in reset
   * - band0 to band2
     - logic
     - Band code, frequency falls as the code rises
   * - m0 to m3
     - logic
     - divn modulus N/2, 5 to 10
   * - mon_en, mon_cal, d0 to d6
     - logic
     - Monitor enable, ring mode and delay code
   * - fdiv
     - analog
     - Feedback clock, N times slower than clk_out
   * - mon_q, mon_clk
     - analog
     - Latch decision and prescaled ring clock of the monitor

Registers
---------

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Bits
     - Reset
   * - 0x0
     - N
     - R/W
     - [4:0] N, even from 10 to 20. Other values are ignored. A valid write restarts the search.
     - 0x10
   * - 0x1
     - MONITOR
     - R/W
     - Write: [0] 1 starts the monitor sweep, [1] 1 releases the presented point.
       Read: [0] point ready, [1] start held for the lock wait, [2] start refused before
       lock, [3] start refused while busy
     - 0x00
   * - 0x2
     - STATUS
     - R
     - [0] locked, [1] searching, [2] out_of_range, [3] cal_error, [4] range_flag,
       [5] monitor busy, [6] monitor done, [7] monitor aborted by a loss of lock
     - 0x00
   * - 0x3
     - BAND
     - R
     - [2:0] band code
     - 0x03
   * - 0x4
     - SLIPS
     - R
     - [7:0] slip total in two's complement, cleared when lock is declared or the search restarts
     - 0x00
   * - 0x5
     - RESTARTS
     - R
     - [7:0] restarts of the search, held at 255
     - 0x00
   * - 0x6
     - POINT
     - R
     - [3:0] index of the point presented or under way
     - 0x00
   * - 0x7
     - CODE
     - R
     - [6:0] delay code of the presented point, 0 when none is ready
     - 0x00
   * - 0x8
     - ONES
     - R
     - [7:0] ones counted at the presented point over 128 cycles, rising with CODE across
       a sweep, 0 when none is ready
     - 0x00
   * - 0x9, 0xA
     - CAL
     - R
     - [15:0] mon_clk edges counted at the presented point over 1024 reference cycles, low
       byte first, 0 when none is ready
     - 0x00

After reset the logic waits 2 us for the bias, holds vctrl at the middle preset for 2 us,
searches the band (about 10 us), releases hold and declares lock after four windows of 32
reference cycles with no slip. Writing N restarts the search, except during the bias wait. If
four attempts in a row end without lock, the search stops restarting and the loop stays in
acquisition until N is written again.

A sweep of the jitter monitor is taken only in lock. A start written before lock is refused,
and one written within 5.12 us of lock being declared is held until then. Each of the 16
points is presented in turn: you poll MONITOR until bit 0 is set, read POINT, CODE, ONES and
CAL, and write 1 to MONITOR bit 1 to take the next. After the last point STATUS reads done.
If lock falls during the sweep, the sweep stops with STATUS bit 7 set and done clear, and you
must discard its points. The next accepted start clears the error and refusal bits.

How figures are made
--------------------

Every figure below names the run that made it and says what it comes from: the
schematic with junction areas and estimated wire loads, the extracted layout of the ring
oscillator, or the loop model fitted to block runs at the same corner. The ring
oscillator is the one block drawn, and every run that holds it simulates its extraction
beside the schematics of the other blocks. "CI" is the ``signoff run`` of ``.ci/run`` on a
clean clone, "signoff sim" a run of one bench through signoff by hand, and "by hand" a run
of ``weylock-bench`` with the same model set as signoff's corner. Random jitter is an
estimate from simulated sensitivities and device noise.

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
     - 289.8 / 307.5
     - 196.2 / 222.4
     - 432.1 / 431.3
     - osc bench, CI, at -40 / 125 C, extracted ring
   * - Highest frequency (range_high)
     - at least 1000 MHz
     - 1488.8 / 1719.0
     - 1061.9 / 1261.4
     - 2104.8 / 2301.8
     - osc bench, CI, at -40 / 125 C, extracted ring
   * - Band overlap (band_overlap)
     - at least 10%
     - 30.1 / 28.0
     - 32.5 / 25.6
     - 27.7 / 28.8
     - osc bench, CI, at -40 / 125 C, extracted ring
   * - Drawn ring's band 0 top (ring_top)
     - at least 1000 MHz
     - 1488.8 / 1719.0
     - 1061.9 / 1261.3
     - 2105.0 / 2301.6
     - ring bench of the ring's configuration, CI, at -40 / 125 C, extracted ring
   * - Lock at N=16 (lock_typical, lock)
     - locked
     - locked
     - locked
     - locked
     - loop bench, CI, settling run and ten-cycle whole-deck runs
   * - Static phase error
     - at most 150 ps
     - 20.8 ps
     - 26.0 ps
     - 13.8 ps
     - loop bench, CI, settling run: behavioural oscillator and dividers, with the ring's f(vctrl) curve measured on the extracted ring; the whole transistor deck read -11.1 ps at ss and +36.7 ps at ff in lock (make loop-locked at 509540e, by hand), 2.75 ps at tt on earlier circuits (make loop-whole at 403897c, by hand), and failed on the circuits of 0e77b13 at a solver setting that was not converged (-183.0 ps at ss, no lock at ff)
   * - Reference spur
     - at most -35 dBc
     - -95.6 dBc
     - -94.7 dBc
     - -90.9 dBc
     - loop bench, CI, settling run: behavioural oscillator and dividers; the whole transistor deck read -63.8 to -73.9 dBc from clk_out's edges where it locked on earlier circuits (make loop-whole, by hand), -58.4 dBc at ss on the circuits of 0e77b13 in a run that failed with -183.0 ps, and was not read on the present circuits
   * - Power at 800 MHz, monitor idle
     - at most 14 mW
     - 5.01 mW
     - 4.09 mW
     - 6.90 mW
     - loop bench, CI, ten-cycle runs of the whole deck with the monitor's inputs and the idle monitor's operating points, extracted ring (held at tt)
   * - Model against transistors
     - at most 20%
     - 11.6%
     - 11.0%
     - 10.0%
     - loop bench, CI, against the model
   * - Bandwidth at N=16
     - 0.6 to 3 MHz
     - 1.69 to 2.17 MHz
     - 2.21 MHz
     - 1.63 to 1.76 MHz
     - model bench, CI, model
   * - Peaking at N=16
     - at most 3 dB
     - 1.08 to 1.27 dB
     - 0.90 dB
     - 1.51 to 1.59 dB
     - model bench, CI, model
   * - Lock from reset
     - at most 30 us
     - 19.79 us
     - 21.93 us
     - 18.23 us
     - model bench, CI, model, worst N
   * - Divider miscounts
     - 0
     - 0
     - 0
     - 0
     - model bench, CI
   * - Integrated jitter at ss
     - at most 12 ps
     -
     - 9.81 ps
     -
     - model bench, CI, estimate from the extracted ring's ISF and .noise, n and p stacks apart
   * - Lock point (phase_offset)
     - at most 150 ps
     - 39.5 ps
     - 49.3 ps
     - 29.0 ps
     - pump bench, CI
   * - Lock point under mismatch
     - at most 150 ps
     - 19.4 to 59.9 ps
     -
     -
     - pump bench, CI, 10 samples at tt
   * - PFD reset pulse (project row)
     - 150 to 500 ps
     - 229.5 to 241.2 ps
     - 294.9 to 308.1 ps
     - 181.7 to 192.4 ps
     - pump bench, CI
   * - Hold error (project row)
     - at most 10 mV
     - 3.00 mV
     - 3.16 mV
     - 2.96 mV
     - pump bench, CI
   * - Bias start on supply ramps (project row)
     - at most 10%
     - 0.0005%
     - 0.0003%
     - 0.0006%
     - bias bench, CI
   * - Hold loop phase margin (project row)
     - at least 45 deg
     - 57.2 deg
     - 56.0 deg
     - 56.2 deg
     - pump bench, CI (the mismatch samples run the lock-point deck alone)
   * - Ring drift at the band search's counts (project row)
     - at most 0.5%
     - 1.1e-6%
     - 3.3e-6%
     - 1.0e-7%
     - start bench, CI, from a 1 us supply ramp
   * - Ring after a band change, plates from 0 V and vdd (project row)
     - at most 0.3%
     - 0.026%
     - 0.080%
     - 0.0069%
     - start bench, CI
   * - Monitor sigma error
     - at most 20%
     - 7.2%
     - 0.4%
     - 13.6%
     - monitor bench, CI, count search
   * - Monitor span (project row)
     - at least 400 ps
     - 703 ps
     - 698 ps
     - 642 ps
     - monitor bench, CI
   * - Monitor chain against supply (project row)
     - at most 0.05 ps/mV
     - 0.045
     - 0.029
     - 0.046
     - monitor bench, CI
   * - Monitor step (stretch)
     - at most 3 ps
     - 5.54 ps
     - 5.46 ps
     - 4.99 ps
     - monitor bench, CI, not met
   * - Supply ripple (stretch)
     - at most 30 ps
     - 332 ps
     - 437 ps
     - 228 ps
     - ripple bench, CI, one ripple period, not met
   * - Logic violations, setup and hold slack
     - 0, at least 0 ns
     - 0, 0.727 ns, 0.143 ns
     -
     -
     - flow bench, CI, sky130hd slow and fast with a 5% derate
   * - Logic power in lock
     - at most 14 mW
     - 0.509 mW
     -
     -
     - flow bench, CI, tt_025C_1v80, activity of the logic bench's lock_n16
   * - Logic power in lock (project row)
     - at most 1 mW
     - 0.509 mW
     -
     -
     - the same run
   * - Logic power in a sweep
     -
     - 1.189 mW
     -
     -
     - flow bench, CI, tt_025C_1v80, activity of the logic bench's monitor_sweep
   * - Total power, loop and logic (goal)
     - at most 14 mW
     - 5.52 mW
     -
     -
     - loop bench and flow bench, CI, at tt

The CI run is of commit cbdd48b on a clean clone, and every transistor figure above is the
same in the CI runs of 91c3e67 and eebbafd. The logic's figures come from the flow bench's
routed netlist with extracted parasitics. Figures of the loop model come from the model fitted to
the block runs of the same corner, and every run that holds the ring oscillator simulates
its extraction. Every other figure comes from the schematic.

Oscillator
----------

The VCO is a three-stage current-starved ring. Its V-to-I (leaf vco_vi) forces vctrl
across res_high_po with a rail-to-rail amplifier and a PMOS pass device, so the ring
current follows the resistor and not the transistors. Each stage's starving sources are
split in two. The control part mirrors the V-to-I's output through long devices. The fixed
part sets the lower end of each band from an offset current of the bias block's reference,
which is filtered below 40 kHz, and its two gate lines (vbnf, vbpf) are filtered again near
10 kHz by 4 Mohm and 4 pF in vco_vi. Every filter is bypassed while the VCO is disabled
or hold is high, so the band search counts a ring on settled lines (Start-up), and a
half-size dummy switch on each filtered node takes back the charge that its bypass leaves
as it opens. Each stage carries a 3-bit MIM bank (0.68 : 1.66 : 4.2 units), and
frequency falls as the band code rises.

The ring leaf (vco: the stages, bank capacitors and switches, the control mirrors and the
level restore) is drawn by ``layout/vco.tcl`` from the kit's device generators and
extracted for capacitance. Every bench that holds the vco simulates this extraction, and
vco_vi stays a schematic with wire loads.

.. image:: vco_layout.png

.. list-table:: Drawn ring (the ring's own configuration, CI)
   :header-rows: 1

   * - Item
     - Value
   * - Size
     - 70.90 um x 51.70 um, 3665.9 um\ :sup:`2`
   * - DRC (KLayout deck and Magic's full rules)
     - 0 errors
   * - LVS (Magic extraction against circuits/vco.spice, Netgen)
     - match
   * - Extracted wiring capacitance
     - 518.0 fF
   * - Ports
     - ibias, vbnf, vbpf, band0, band1, band2, en, out, vdd, vss

The drawn ring runs well below its schematic on band 0, where the bank is off and the
wiring is a large share of each node's load, and close to it on band 7. The ratios below
are of the extracted ring to the schematic without wire loads, on the ring bench (band 0
at the top of the control window, band 7 at its foot). They were taken on the leaf before
its starving sources were split, and they have not been repeated on the present leaf.

.. list-table:: Extracted against schematic frequency (ring bench, signoff sim, by hand)
   :header-rows: 1

   * - Corner
     - Band 0 top, extracted (MHz)
     - Band 0 top, schematic (MHz)
     - Ratio
     - Band 7 foot, ratio
   * - tt, -40 C
     - 1502.5
     - 2343.4
     - 0.641
     - 0.901
   * - tt, 125 C
     - 1628.3
     - 2614.8
     - 0.623
     - 0.899
   * - ss, -40 C
     - 1081.6
     - 1700.5
     - 0.636
     - 0.875
   * - ss, 125 C
     - 1224.7
     - 1977.0
     - 0.619
     - 0.889
   * - ff, -40 C
     - 2085.8
     - 3209.2
     - 0.650
     - 0.913
   * - ff, 125 C
     - 2130.8
     - 3371.1
     - 0.632
     - 0.903

The bank was redrawn for the fast, high-passive crossing, with its capacitors at 3.37,
5.35 and 8.6 um a side, and the band plan was centred again with a larger control share:
the offset source runs at 1.02 times its diode and Rv is about 7.6 kohm. The V-to-I's
pass and copy are 144/2 and 288/2, so that both stay in saturation at the window's top at
every corner and crossing (62 mV of margin at worst, ff_hot_low, and a copy ratio of 2.06
to 2.10 for 2.00). Each off-band capacitor's bottom plate has a keeper to its own ring
node (Start-up), which with its metal 4 route slows band 0 by about 4% and band 7 by 1.1 to
1.5%. Band 0 tops at 1061.9 MHz at ss and -40 C (6.2% over range_high, 10.9% before the
keepers) and band 7 bottoms at 432.1 MHz at ff and -40 C (13.6% under range_low), with 25.6%
overlap at worst over the three corners (osc bench, CI, extracted).

.. list-table:: Oscillator at the corners (osc bench, CI of eebbafd, extracted ring with the plate keepers)
   :header-rows: 1

   * - Corner
     - Lowest (MHz)
     - Highest (MHz)
     - Smallest overlap
   * - tt, -40 C
     - 289.8
     - 1488.8
     - 30.1%
   * - tt, 125 C
     - 307.5
     - 1719.0
     - 28.0%
   * - ss, -40 C
     - 196.2
     - 1061.9
     - 32.5%
   * - ss, 125 C
     - 222.4
     - 1261.4
     - 25.6%
   * - ff, -40 C
     - 432.1
     - 2104.8
     - 27.7%
   * - ff, 125 C
     - 431.3
     - 2301.8
     - 28.8%

.. list-table:: Oscillator at the crossings (osc bench, by hand at 0becd79, extracted ring with the plate keepers, at each crossing's own temperature)
   :header-rows: 1

   * - Crossing
     - Lowest (MHz)
     - Highest (MHz)
     - Smallest overlap
   * - ss_lowrc
     - 341.1
     - 1423.4
     - 19.8%
   * - ff_highrc
     - 271.4
     - 1770.6
     - 28.0%
   * - ss_cold
     - 196.2
     - 1061.9
     - 32.5%
   * - ff_hot_low
     - 397.8
     - 1933.5
     - 25.1%

On the former bank (0.85 : 2 : 4 units at 3.78, 5.89 and 8.38 um) bands 1 and 2 missed
each other by 3.8% at ff_highrc (fast transistors, high passives, -40 C), because the split
ring bias gives each band a narrower tuning range while the high MIM corner widens the
steps between the fast bands.

.. image:: tuning.png

Tuning curves at tt from the tuning bench (by hand). The dashed lines are the
control window, 0.25 vdd to 0.75 vdd.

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

Hold drives vctrl to the preset that sel chooses. A hold amplifier, on only while hold is
high, compares vctrl with the preset and drives the replica amplifier's input, so the
replica's output resistance and the hold switch's drop sit inside its loop. The pump bench
starts three copies from discharged filters, asserts hold at each preset and then steps to
another, as the band search does.

.. list-table:: Hold error, largest distance of vctrl from its preset 2 us after hold and 1 us after a preset step (pump bench)
   :header-rows: 1

   * - Corner
     - Hold error
     - Run
   * - tt
     - 3.00 mV
     - CI
   * - ss
     - 3.16 mV
     - CI
   * - ff
     - 2.96 mV
     - CI
   * - ss_cold
     - 3.00 mV
     - by hand, the case of finding 22 of the design review
   * - tt, 10 mismatch samples
     - 2.9 to 4.7 mV
     - CI

Before the hold amplifier the same bench read 32.0, 43.9, 21.4 and 43.0 mV, because the
replica acted like about 3 kOhm in series with vctrl while C1 charged through R1.

The hold loop runs from vctrl through the sense switch and the hold amplifier to the
replica's input, and through the replica and the hold switch back to vctrl. The pump bench
breaks each amplifier loop at its feedback gates with a Tian probe in an AC run, on its
own copy of the charge pump with those gates brought out, and takes the phase margin at
every unity crossing. It measures nine loops: the hold loop, the replica loop with hold
low and the replica loop with hold high, each at the three presets, with the bias, the
loop filter and the pump's switches as loads. hold_margin_deg is the smallest margin.

.. list-table:: Smallest phase margin of the hold and replica loops (pump bench)
   :header-rows: 1

   * - Corner
     - hold_margin_deg
     - Run
   * - tt
     - 57.2
     - CI
   * - ss
     - 56.0
     - CI
   * - ff
     - 56.2
     - CI
   * - tt, 10 mismatch samples
     - 56.9 to 57.9
     - CI
   * - ss_cold
     - 60.5
     - by hand
   * - ss_lowrc, ff_highrc, ff_hot_low
     - 53.2, 59.8, 53.2
     - AC deck by hand

The hold loop had 40.7 to 47.1 degrees before its sense switch was made four times wider
and its output capacitor raised from 2 to 3 pF (design notes, Charge pump amplifier
stability). The replica loops have 68.9 degrees or more.

Bias
----

The beta multiplier starts through a weak pull-up on a start node that pulls the PMOS gate
line low. Once the core runs, a pull-down of two core units holds the start node near vss,
which turns the leg off at every corner and crossing. The bias bench (``make bias``) takes
Icp at the full supply from an operating point, then ramps the supply from zero in 1 us and
in 1 ms, and compares Icp 2 us after each ramp ends (the logic's bias wait) with it. A
bias that stays in its zero-current state fails the run.

.. list-table:: Bias start on supply ramps (bias bench, CI)
   :header-rows: 1

   * - Corner
     - Icp at full supply (uA)
     - Largest error after a 1 us or 1 ms ramp
     - Start time, 1 us ramp (us)
   * - tt
     - 13.98
     - 0.0005%
     - 1.20
   * - ss
     - 11.16
     - 0.0003%
     - 1.12
   * - ff
     - 17.53
     - 0.0006%
     - 1.21

At ss_cold, the case of finding 22 of the design review, the error is 0.00006% and the
start time 1.57 us (bias bench, by hand).

.. list-table:: Bias at the end of a 5 us run after a 1 us supply ramp (earlier form of the bias bench, by hand)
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

Start-up
--------

After reset the logic waits 2 us for the bias, enables the ring, asserts hold at the
middle preset and waits 2 us more before the band search counts (Weylock logic, Start-up and lock). The
three filters of vco_vi (the reference node vbo and the fixed gate lines vbnf and vbpf)
are bypassed while vco_en is low or hold is high, so every count of the search sees the
lines at their DC levels, and the bypasses open with hold's release once the band is
chosen. A restart of the search asserts hold again and closes them on lines that are
already settled. The line bypasses are LVT NMOS devices with the gate at vdd, which
conduct at mid-rail at every corner and crossing (11.3 kOhm at most, at ss_cold, from an
operating point of vco_vi), and each has a half-size dummy of opposite phase that takes
back its channel charge at release (a step of 0.03 mV or less on the lines).

The start bench (``make start``) ramps the supply over 1 us and drives the enable, hold
and presets of bias, vco_vi and the extracted ring at the logic's own times. One long run
with the ring stopped gives the filtered lines at the middle of each of the seven counts
of the band search, and two short runs of the ring at each count's band and preset, one
from those lines and one from their settled levels, give the frequency that the count
sees against the settled one. The lines move over microseconds and a ring period is about
a nanosecond, so the ring's frequency at each count is set by the lines' state at that
moment. start_drift_pct is the largest difference, and a bias or line that stays off
fails the run.

.. list-table:: Ring frequency at the band search's counts against the settled ring (start bench)
   :header-rows: 1

   * - Corner
     - start_drift_pct
     - Run
   * - tt
     - 1.3e-7%
     - CI
   * - ss
     - 3.5e-6%
     - CI
   * - ff
     - 1.4e-5%
     - CI
   * - ss_cold
     - 2.3e-7%
     - by hand, with the filters on res_xhigh_po (design notes, Start-up)
   * - ff_hot_low
     - 9.8e-6%
     - by hand, with the filters on res_xhigh_po

Every band capacitor's bottom plate has a keeper, a minimum NMOS to its own ring node
that is on while the capacitor's bit is low. An off plate then sits at the node's average,
0.63 to 0.77 V at ss_cold, and swings clear of both junctions, whatever the power-up or the
last band change left on it. The start bench runs the ring three times at the count after
a band change that leaves the most capacitance off, with the lines at their DC levels:
with the plates where the operating point leaves them, with every off plate at 0 V and
with every off plate at vdd. Each run is measured over 10 ns from the end of the logic's
120 ns wait after the band change, and plate_drift_pct is the larger difference of the
two plate runs from the first.

.. list-table:: Ring after a band change with the off plates at 0 V and at vdd (start bench)
   :header-rows: 1

   * - Corner
     - plate_drift_pct
     - Run
   * - tt
     - 0.026%
     - CI
   * - ss
     - 0.080%
     - CI
   * - ff
     - 0.0069%
     - CI
   * - ss_cold
     - 0.081%
     - by hand at 3f0a4c4 (without keepers 2.70%)

``make start-full`` carries bias, vco_vi and the running extracted ring from the supply
ramp through the whole band search, with nothing set from an operating point. At ss_cold it
chose the same bands as the start bench, and every count window was within 0.011% of the
ring's settled frequency (by hand at 3f0a4c4, 36.95 CPU minutes). ``make start-power`` runs
the power-up case at band 0 and the middle preset with hold high from reset, once from a
1 us supply ramp and once from an operating point. At ss_cold the ring ran at 894.272 and
894.280 MHz 1.7 us after enable, 0.0009% apart, where the ring without keepers read 948.8
and 939.0 MHz, 1.04% apart (by hand, extracted ring).

With the former bypasses (single standard PMOS devices released with the ring's enable)
the same bench read 3.79% at ss and 0.146% at ff_hot_low, and at tt, ff and ss_cold the
ring stopped at the fourth count, on lines that were still charging through 4 Mohm
(at ss_cold vbnf sat at 0.15 V against 0.89 V at the first count).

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

.. list-table:: Loop model at N=16 and lock from reset (model bench, CI, model)
   :header-rows: 1

   * - Corner
     - Bands holding 800 MHz
     - Bandwidth (MHz)
     - Peaking (dB)
     - Lock time, N = 10 to 20 (us)
   * - tt
     - 2, 3
     - 1.66, 2.01
     - 1.28, 1.13
     - 17.7 to 19.5
   * - ss
     - 1
     - 1.86
     - 0.99
     - 19.7 to 22.7
   * - ff
     - 3, 4, 5
     - 2.27, 1.58, 1.64
     - 1.27, 1.62, 1.59
     - 16.3 to 17.6

At tt the fitted filter is R1 21.80 kOhm, C1 32.00 pF and C2 1.599 pF, the pump's DC
currents are 13.92 uA (up) and 14.00 uA (down) against a charge gain of 17.40 uA, the PFD
reset pulse is 233 ps, the divider delay 271 ps, the held presets are 0.453, 0.900 and
1.347 V, and the hold driver sources 149 uA (model bench, CI). The lock flag comes up 16.3
to 19.5 us after reset at every corner and N. The lock time also waits for the phase error to settle within 5 ps, which
takes up to 3.4 us longer at ss. Every modulus from 5 to 10 counts right at 1.3 times the
highest band 0 frequency of each corner (model bench, CI).

.. image:: lock_reset.png

Lock from reset at N=16 and tt in the model with the logic (model bench, CI). After the
2 us bias wait, hold sets vctrl to the middle preset, the binary search steps the band
code, the two boundary bands are counted at the low and the high preset, and hold is
released into acquisition.

With the charge pump's output mirror four times too wide, the model bench gives 5.48 to 7.68 MHz
over the corners and bands, and the bandwidth row fails (planted fault, CI).

Loop
----

.. image:: lock.png

The phase step at tt from the loop bench (CI). The upper plot is the settling run:
transistor PFD, charge pump, loop filter and bias around the behavioural oscillator and
divider fitted to the extracted ring, with the PFD enabled and the feedback 1 ns late.
The lower plot is half the difference of the whole transistor deck's ten-cycle runs with
the feedback 100 ps late and 100 ps early, against the model's for the same step.

Every corner runs the split form of the loop in CI. The settling run keeps the transistor
PFD, charge pump, loop filter and bias and replaces the VCO and dividers by a behavioural
block on the whole measured f(vctrl) curve of the band. The whole transistor deck, with
the loop's blocks and the monitor's input buffers, then runs ten reference cycles from the
settling run's end state with the feedback 100 ps late and 100 ps early, side by side, and
half the difference of their phase errors must shrink in every cycle with the right sign.

.. list-table:: Split loop run at N=16 (loop bench, CI of eebbafd)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Run
   * - Band and first error
     - band 2, 1001 ps late
     - band 1, 1014 ps late
     - band 4, 992 ps late
     - settling run
   * - Settled within 5 ps, then in lock
     - 2.05 us, 1.84 us
     - 2.63 us, 1.72 us
     - 1.77 us, 1.66 us
     - settling run
   * - Static phase error
     - 20.8 ps
     - 26.0 ps
     - 13.8 ps
     - settling run
   * - Reference spur
     - -95.6 dBc
     - -94.7 dBc
     - -90.9 dBc
     - settling run, behavioural oscillator's phase
   * - Half-difference after ten cycles, from 100 ps
     - -0.6 ps
     - -1.1 ps
     - 10.9 ps
     - ten-cycle whole-deck runs, extracted ring
   * - Power, monitor idle
     - 5.01 mW
     - 4.09 mW
     - 6.90 mW
     - ten-cycle whole-deck runs with the monitor's inputs, and the idle monitor's operating points (0.0008, 0.0012 and 0.0008 mW)
   * - Model error (settling, ten-cycle)
     - 11.6% (11.6, 5.0)
     - 11.0% (11.0, 3.5)
     - 10.0% (10.0, 6.2)
     - both against the model
   * - CPU minutes (blocks, settling, whole deck)
     - 2.1, 4.2, 4.3
     - 2.0, 4.5, 4.1
     - 2.5, 3.5, 4.7
     - CI of eebbafd on 8 cores; the whole deck's open-loop run is counted apart (0.6, 0.6, 0.7)

The settling run's reference spur leaves out the transistor ring's and dividers' coupling
onto vctrl and the ring, which its behavioural block does not have, and reads far below
the whole transistor deck's: 22 to 27 dB below the whole-deck runs that locked at the same
corner on earlier circuits (below). The half-difference of the
ten-cycle runs must shrink in every cycle with a change of the sign that removes the first
error. At tt and ss it reaches zero within the ten cycles and ends 0.6 and 1.1 ps past it,
where the model ends at 4.3 and 5.4 ps (loop bench, CI of eebbafd). The drift of the ring between the oscillator sweep and the whole
deck cancels in the half-difference.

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
vctrl drifted slowly for the whole run and the settling band is taken about the error of
the last 1 us. The drift followed the release of the VCO reference filter's bypass.

With the bypass's dummy switch in place, the whole deck was run again at tt on the
schematic with wire loads (``make loop-whole`` at commit 8e71fad, by hand, 65.6 CPU
minutes). It settled within 5 ps at 3.09 us after a 1004.7 ps start and then held lock for
3.90 us at 799.9985 MHz, with a static error of 1.52 ps (feedback early), a spur of
-69.8 dBc and 4.00 mW. vctrl moved by -0.13 mV/us from 1 to 2 us after enable and by
+0.12 mV/us over the lock window. The runs at ss before the dummy switch fell by 1.93 mV/us
from 1 to 2 us and by 0.48 mV/us from 4 to 5 us (the same phase traces, read again).

On the extracted ring, the whole deck at tt (``make loop-whole`` at commit 403897c, by
hand, 107.9 CPU minutes on one core) settled within 5 ps at 3.53 us after a 1001.2 ps start
and then held lock for 3.46 us at 799.9983 MHz. Its static error was 2.75 ps (feedback
late), its spur -73.9 dBc and its power 4.15 mW, and vctrl moved by +0.125 mV/us over the
lock window.

On the final circuits (``make loop-whole`` at 0e77b13, by hand, ss and ff) the whole deck
failed. At ss it held lock at 800.0008 MHz with a static error of -183.0 ps, over the
150 ps of the specification, and at ff it had not locked by the end of its 7 us. The
ring's fixed lines drift once their bypasses open with the ring running, by an amount that
the solver sets. On a short deck at ss they moved +2.8 and -3.2 mV in 0.68 us at the loop's
20 ps step and reltol 1e-3, and under 0.1 mV at reltol 1e-6, where halving the step and
tightening reltol tenfold moved the drift by 0.002 and 0.06 mV (``make line-drift``, by
hand). Those failed runs therefore prove nothing either way. The figures and the runs are
in the design notes (Whole transistor loop on the final circuits, and Fixed-line drift and
the solver setting). The split loop bench's rows above do not see this drift, because its
settling run holds the behavioural ring and its ten-cycle runs cancel the common drift.

At 20 ps and reltol 1e-6, where the drift converges, the lighter whole deck (``make
loop-locked`` at 509540e, by hand, 2 us from the split bench's locked state with hold
released at its start) held lock at both corners with no slip. Its static error over the
last 1 us was -11.10 ps at ss (799.9820 MHz, 130.5 CPU minutes) and +36.66 ps at ff
(799.9882 MHz, 173.1 CPU minutes), within the specification's 150 ps.

Random jitter
-------------

Random jitter is an estimate at ss from simulated sensitivities and device noise, never
from a transient run, whose devices are noiseless. The model bench takes the ring at the
lock point of the corner's band and kicks each ring node of the extracted ring (n1, n2,
n3) with 8 charges of 2 fC spread over the cycle, 3.618 cycles apart, one transient a node,
to get the impulse sensitivity function. At 12 points of the cycle it holds the ring nodes
at their voltages and runs .noise, keeping every transistor's own noise density, so that
the n and p transistors of each stage are summed apart. The ring's white noise is weighted
by the mean square of the sensitivity times the noise over the cycle. The flicker of each
stage's n stack and of its p stack is weighted by the square of its own cycle mean of
sensitivity times noise, and the stacks are added in power, because they conduct in
opposite halves of the cycle where the sensitivity has opposite signs. The full plan (24
kicks a node) reads 10.15 ps at ss on the current circuits, by hand at 1198dcc
(``weylock-bench model-full``), and the trimmed plan 9.91 ps on the same ring, 2.4% lower
(design notes, Model bench time and ring flicker, and Jitter against the full plan). The other sources are taken by .noise at
their operating points and carried to the output with their transfers in the loop
model: the VCO reference and filter, the V-to-I after the filter and the ring's own bias
diode through the ring's gain to its bias current, the filtered fixed lines through the
ring's gain to a voltage on each line with their cross spectrum, all high-passed by the
loop; the charge
pump weighted by its on-time, R1, the bias block's Icp, and the PFD, divider and
reference edges as noise voltage over slew, low-passed with the gain N. Every source is
integrated from 10 kHz to 25 MHz at 800 MHz. Half the kick charge gave half the timing
shift within 3% (by hand, on the schematic).

.. image:: phase_noise.png

.. list-table:: Jitter by source at ss, 800 MHz, 10 kHz to 25 MHz (model bench, CI of eebbafd, extracted ring, estimate)
   :header-rows: 1

   * - Source
     - ps rms
     - Budget (ps rms)
   * - Ring n stacks through the ISF (flicker alone 3.24, white of both stacks 4.12)
     - 4.67
     - 6 with the ring's bias
   * - Ring p stacks through the ISF (flicker alone 0.46)
     - 2.42
     -
   * - Ring bias diode (the control n mirror)
     - 4.63
     -
   * - Ring p line (control p sink and p diode, common to the stages)
     - 3.80
     -
   * - Filtered fixed lines (everything in vco_vi that reaches vbnf and vbpf)
     - 1.25
     -
   * - V-to-I after the reference filter
     - 5.08
     - 3 with the reference
   * - VCO reference and its filter, through the V-to-I
     - 0.02
     -
   * - Charge pump
     - 1.04
     - 3 with R1 and bias
   * - R1
     - 2.02
     -
   * - Bias block, Icp
     - 0.04
     -
   * - PFD and reference edges
     - 0.15
     - 3 with the dividers
   * - Dividers
     - 0.25
     -
   * - Total
     - 9.81
     - 12 (specification)

The estimate meets the specification's 12 ps with 2.2 ps to spare. The ring's starving
sources are split into a fixed part, whose gate lines are filtered near 10 kHz in vco_vi,
and a control part with long, high-current mirrors (control diode and p sink 58/2, V-to-I
pass 144/2 and copy 288/2). The ring bias and the V-to-I each still exceed their budget
lines, and the total holds because the other sources are small. The n stacks carry most
of the ring's flicker, so sensing the stacks apart raised the ring's flicker weight only
1.3 times on this ring, where a synthetic ISF of the same shape reads 20 times low with
one amplitude for the node. The phase noise is -93.6 dBc/Hz at 1 MHz (CI of eebbafd). The impulse
sensitivity peaks at 2.72, 3.32 and 2.76 ps/fC on n1, n2 and n3, with cycle means of
-0.26, -0.24 and -0.11 ps/fC. The ring runs 1.97 MHz faster for each uA into its control
diode and 1.49 MHz slower for each uA into its p line, 919 MHz faster for each volt on vbnf
and 606 MHz slower for each volt on vbpf.

With the loop's power at ss (4.09 mW, loop bench, CI of eebbafd), the PLL figure of merit
10 log10((sigma_t / 1 s)^2 (P / 1 mW)) is -214.0 dB.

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

Each code bit adds delay to the reference's path into the latch clock, and the latch reads
one when the feedback edge arrives ahead of that clock, so ONES rises with CODE. The sweep
ranges itself. A binary search finds the highest code whose count of ones is below 64, a
widening stride then finds the all-zeros code below it and the all-ones code above it, and
the 16 points are spread from the first to the second. The end points keep the counts that
found them (0 and 128), and the 14 inner points are counted again. When the plateaus lie
fewer than 15 codes apart, neighbouring points share a code. A plateau past the chain's end
sets STATUS range_flag, and no point is presented.

.. list-table:: Monitor figures (monitor bench: tt, ss and ff in the CI run of 39a6c08, the crossings by hand at fbcf196, schematic)
   :header-rows: 1

   * - Corner
     - Span (ps)
     - Step (ps/code)
     - Recovered sigma (ps)
     - Mean error (ps)
     - Sigma error
     - Logic's sweep, sigma error
     - CPU minutes
   * - tt
     - 703
     - 5.54
     - 10.72
     - -2.1
     - 7.2%
     - 1.9%
     - 8.0
   * - ss
     - 698
     - 5.46
     - 9.96
     - +0.9
     - 0.4%
     - 1.4%
     - 8.1
   * - ff
     - 642
     - 4.99
     - 11.36
     - -0.1
     - 13.6%
     - 1.1%
     - 9.2
   * - ss_lowrc
     - 517
     - 4.00
     - 10.61
     - -0.6
     - 6.1%
     - 2.5%
     - 7.8
   * - ff_highrc
     - 859
     - 6.75
     - 10.76
     - -9.5
     - 7.6%
     - 2.7%
     - 8.7
   * - ss_cold
     - 969
     - 7.85
     - 10.92
     - -0.2
     - 9.2%
     - 2.6%
     - 8.5
   * - ff_hot_low
     - 476
     -
     -
     -
     - refused
     - not reached
     - 8.0

The bench holds 32 displacements of sigma exactly 10 ps, and at each of 16 codes its
sampling run finds the count of ones by bisection over them in rank order, 7 or 8 latch
decisions a code, beside the calibration. The span is half the difference of the ring's
periods at codes 0 and 127. The column of the logic's sweep comes from its own sweep in the loop
model, around a monitor with the chain's delay and ring period at every code and the latch's
threshold from the same run, fed the same 32 displacements in turn. It presented 16 points
with STATUS done in every run that reached it, on 8 to 14 distinct codes, because the
logic repeats a code where the plateaus lie fewer than 15 codes apart.

At ff_hot_low the bench stops without figures. Its count search read one of the 32 edges as
a one at code 59, the first code of its sweep, where its plateau probe had read the earliest
edge as a zero, so the distribution starts a count off its plateau and is refused. This is
not traced yet and is listed in ``signoff/pending``. The earlier figures at that crossing
(8.30 ps, 17.0%) came from a bench before the count search.

The chain reaches 150 ps of static phase error on either side of the sampling point with
4 sigma of a 10 ps distribution beyond it wherever the span is 400 ps or more, which holds
at every corner and crossing. A distribution whose plateau lies past the chain's end is
flagged out of range and not measured.

The stretch step of 3 ps per code is not reached (5.0 to 5.5 ps at the corners). It
conflicts with the 400 ps span, which 127 steps of 3 ps cannot give.

.. image:: monitor.png

The plot shows the monitor's cumulative points at its 16 codes against the committed set
of 32 displacements, on one axis of displacement from the undisplaced edge, with the
Gaussian that the recovered mean and sigma give (monitor bench at tt, CI).

.. list-table:: Edge moved by -150 and +150 ps (weylock-bench monitor-offsets, by hand, at fbcf196)
   :header-rows: 1

   * - Corner
     - Sigma at -150 ps
     - Sigma at +150 ps
     - Step (ps/code)
     - Worst error
     - Logic's sweep, worst error
     - CPU minutes
   * - tt
     - 10.42 ps
     - 11.77 ps
     - 5.60, 5.37
     - 17.7%
     - 1.4%
     - 14.1
   * - ss
     - 9.97 ps
     - 10.52 ps
     - 5.48, 5.28
     - 5.2%
     - 1.5%
     - 13.9
   * - ff
     - 10.83 ps
     - 10.67 ps
     - 5.03, 5.03
     - 8.3%
     - 1.7%
     - 14.9
   * - ff_hot_low
     - refused
     -
     -
     -
     - not reached
     - 7.3

At tt, ss and ff every offset run recovers the 10 ps set within the specification's 20%,
with the mean within 3.2 ps of its place, and the logic's sweep within 1.7%. At ff_hot_low
the run at -150 ps stops as the centred one does, on a last code that read 31 of the 32
edges.

Supply sensitivity
~~~~~~~~~~~~~~~~~~

The monitor bench also moves the monitor's supply 18 mV below and above the corner's, with
the bias block held, and prints the variable chain's delay change at code 64. The cells'
tail current is set by a replica loop in mon_bias: a quarter copy of a cell's input device
and tail carries the mirrored DAC current with its tail node moving as the cells' do, and a
follower drives vbn until the copy carries exactly that current.

.. list-table:: Chain delay change per mV of supply at code 64 (monitor bench)
   :header-rows: 1

   * - Corner
     - ps/mV
     - Run
   * - tt
     - 0.045
     - monitor bench, CI
   * - ss
     - 0.029
     - monitor bench, CI
   * - ff
     - 0.046
     - monitor bench, CI
   * - ss_lowrc
     - 0.058
     - monitor bench by hand at fbcf196, missed
   * - ff_highrc
     - 0.047
     - monitor bench by hand at fbcf196
   * - ss_cold
     - 0.276
     - monitor bench by hand at fbcf196, missed

The chain misses the project's 0.05 ps/mV at ss_lowrc and ss_cold, which the replica loop
was not checked at. Both are listed in ``signoff/pending``.

Comparison with the published macro
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The published macro's figures are quoted as printed in "Jitter and timing measurement
with CMOS circuits", with the subject of the slide that carries each one. Weylock's
figures come from its schematics (the monitor is not drawn), in runs by hand at the
commit given.

.. list-table:: Published macro (0.13 um, 1.2 V) and Weylock monitor (SKY130, 1.8 V)
   :header-rows: 1

   * - Item
     - Published macro
     - Slide
     - Weylock
     - Weylock run
   * - Timing floor
     - 0.4 ps, the reference compared with itself
     - Resolution test (compare reference to itself), and resolution bandwidth ("0.4 ps
       corresponds to ~ 850 GHz bandwidth")
     - Self-noise 5.94 ps rms at tt, 7.09 at ss and 5.04 at ff (estimate)
     - ``make monitor-noise``, tt at ae9acbf, ss and ff at 52e597f, .noise at bias
       points
   * - Delay per mV of the chain's supply
     - About 0.5 ps/mV
     - Delay calibration, sample measurement (delay against vdd_var)
     - 0.045 ps/mV for the variable chain at code 64, 0.30 ps/mV from ref to the latch
       clock
     - ``make monitor-supply``, 509540e, tt
   * - Power
     - P ~1.2 mW at 1.2 V and f=200 MHz, for the reference chain, delay chain, latch
       and i/o test point together
     - Size and power
     - 0.97 mW sampling and 1.15 mW calibrating at tt, at 1.8 V with a 50 MHz reference.
       The logic draws 0.68 mW more in a sweep than in lock (Logic).
     - ``make monitor-power``, 9ff8fdf, tt
   * - Area
     - 3200 um\ :sup:`2` for the delay chains and latch, 3200 um\ :sup:`2` for the
       counter
     - Size and power
     - 1434 um\ :sup:`2` for the chains, converters and latch, 3420 um\ :sup:`2` for
       the DACs, replica bias and control, and 197 um\ :sup:`2` for the prescaler
       (estimate from the devices)
     - ``build/bin/area circuits monitor vco 3665.9``, ae9acbf

Self-noise
   Transient devices are noiseless, so no bench measures the monitor's own timing noise,
   and the figure is an estimate from .noise at bias points. Each stage of both paths
   (input gate and inverters, the drivers and mux, the five cells, the output converter)
   is held at its switching point with its inputs on ideal sources, at the 50% code that
   the coarse search finds. The noise voltage of its output from its own devices,
   integrated from 1 kHz to 100 GHz, is divided by the output's slope where it crosses
   that point in the monitor bench's edges, and the stages are added in power. The
   latch's noise is referred to its input with both data inputs at mid-rail and taken
   over the data edge's slope. The chains' bias lines join through the clock lead's gain
   to each line, measured by moving each line 2 mV either way, so that their correlation
   is kept. Noise below 1 kHz is slower than a whole sweep with its calibration and only
   moves the mean.

   .. list-table:: Self-noise estimate (``make monitor-noise``, tt at ae9acbf, ss and ff at 52e597f, schematic)
      :header-rows: 1

      * - Corner
        - 50% code
        - Stages (ps rms)
        - Bias lines (ps rms)
        - Total (ps rms)
        - 10 ps reads high by
        - CPU minutes
      * - tt
        - 74
        - 4.30
        - 4.08
        - 5.94
        - 16.3%
        - 4.37
      * - ss
        - 69
        - 5.90
        - 3.86
        - 7.09
        - 22.6%
        - 3.38
      * - ff
        - 80
        - 3.34
        - 3.75
        - 5.04
        - 12.0%
        - 4.92

   The ten cells carry most of the stages' part, 0.9 to 2.0 ps each, because each
   crosses its balance point at only 2 to 4 V/ns with 3 to 5 mV rms of its own noise
   there. Of the totals, 1.2 to 2.0 ps (stages) and 1.35 to 1.54 ps (lines) lie below
   1 MHz. Self-noise adds in power to the spread that the monitor reads, so a sigma s
   reads as the square root of s squared plus the self-noise squared. A self-noise above
   3 ps rms makes a 10 ps reading more than 4% high, and the estimate here makes it 12
   to 23% high on top of the bench's own error. Readings of the order of the self-noise
   are therefore upper bounds, and a larger reading can be corrected by subtracting the
   self-noise in power, within the accuracy of this estimate. The design notes (Jitter
   monitor, Self-noise of the chains) give the cause.

Supply sensitivity
   The published chain's delay was set by its own supply (vdd_var), so its 0.5 ps/mV is
   both its control gain and its sensitivity to that supply. Weylock's chain is set by
   its DAC current, and its delay moves about a tenth as much with the common supply.
   The converters at both ends of the reference path add most of the 0.30 ps/mV from ref
   to the latch clock. The data path holds the same converters, but the clock lead's own
   sensitivity was not measured.

Power and area
   The power bench (``make monitor-power``) puts the monitor on a supply of its own in
   the monitor bench's conditions, at code 64 with edges on ref and fdiv every 20 ns,
   and averages over five reference cycles after two. The figure is the monitor's
   supply plus the imon leg of the bias block (18.9 uW at tt). The ref and fdiv drivers
   and the logic's input loads are left out (4.7 uW at tt). In calibration the ring, its
   converters and the prescaler run as well.

   .. list-table:: Active monitor power (``make monitor-power``, 9ff8fdf, schematic)
      :header-rows: 1

      * - Corner
        - Sampling (mW)
        - Calibrating (mW)
        - Between edges while sampling (mW)
        - CPU minutes
      * - tt
        - 0.97
        - 1.15
        - 0.83
        - 1.49
      * - ss
        - 0.78
        - 0.92
        - 0.66
        - 1.53
      * - ff
        - 1.23
        - 1.46
        - 1.09
        - 1.67

   Most of the power flows between edges, in the tails of the cells and converters and
   in the bias loops, so it hardly depends on the reference rate. The published 1.2 mW
   at 200 MHz includes its test point's i/o, and the two are of the same order.

   The published chain took its control voltage (vdd_var) from outside the macro, while
   Weylock's DACs and replica bias are on chip and counted apart in the table. Weylock's counters are part of
   the logic, whose placed area (Logic) is not split by module.

The chain is starved by a current DAC and built of differential cells with replica bias,
where the published macro moved a separate supply under inverters, because a system on
chip offers no such supply and the delay must not follow the common one. The latch is a
sense amplifier sized for 1.8 V with a set-reset stage behind equal inverters, so that a
full-swing input cannot hold it half decided. Calibration closes the chain into a ring
through the clock path's own converters and counts it through a TSPC divide-by-16 against
the reference, so the delay per code comes from the same path that the sweep uses. The
step, range and accuracy on a known set are given under Monitor figures above.

Supply ripple
-------------

The ripple bench (``make ripple``) starts the whole transistor deck in lock at N=16 and
runs it for one period of a 10 MHz sine of 20 mV amplitude (40 mV peak to peak) on the
IP's supply behind 1 ohm, and 5 ns more for the ring's lag behind it. The reference drivers keep a clean supply.
A second run from the same open-loop state has no ripple, and both are identical until the
ripple starts with the PFD's enable, so the difference of their output edge times is the
ripple's time-interval error, free of the start's drift. dj_pp_ps is its peak-to-peak.

.. list-table:: Deterministic jitter for 20 mV at 10 MHz on the supply (ripple bench)
   :header-rows: 1

   * - Corner
     - dj_pp_ps
     - Run
   * - tt
     - 332
     - ripple bench, CI of eebbafd
   * - ss
     - 437
     - ripple bench, CI of eebbafd
   * - ff
     - 228
     - ripple bench, CI of eebbafd

The stretch row of 30 ps is missed by eight to fifteen times. The ring's frequency moves
with its supply by about 300 MHz/V at 10 MHz, as much as its control gain, and the 1.6 MHz
loop cannot follow a 10 MHz disturbance. Runs of the oscillator deck by hand at tt, on
the ring before its bias was split, with the ripple on one block's supply at a time, gave
258 ps of edge shift for the drawn ring alone, 203 ps for vco_vi alone (lagging by about 110 degrees) and 4 ps for the bias,
output buffer and div2 together. A regulated supply for the ring and its V-to-I, or about
eight times less supply gain in both, would be needed. You should therefore supply the
ring from a clean, regulated rail.

Logic
-----

The logic was taken through the stock OpenROAD flow on sky130hd by ``flow/run`` (``make
flow``), with timing repaired at ss_100C_1v60 and ff_n40C_1v95 together and a 5% derate.
The behavioural clock gates of the RTL become the kit's sky130_fd_sc_hd__dlclkp_1 cells
(``flow/clock_gate.v``) on the monitor, the band search and the sequencer. The routed
design is read once at each corner with its extracted parasitics, and twice at tt_025C_1v80
for power.

Power is taken in lock at N=16, with ref_clk and fdiv at 50 MHz, and during a monitor
sweep. The activity comes from the logic bench. Its traces of cases lock_n16 and
monitor_sweep run from reset, and their ports are replayed on the routed netlist in Icarus
with the kit's functional models. The replay must give the RTL's outputs before every
rising reference edge. OpenSTA then reads the replay's dump, in which every instance output
and port carries its own activity, over the window in lock (from lock to 20 us after it)
or over the sweep (mon_en high, about 433 us).

.. list-table:: Logic after routing (flow bench, CI of cbdd48b)
   :header-rows: 1

   * - Figure
     - Value
   * - Routing DRC and antenna violations
     - 0
   * - Slew, capacitance and fanout violators, slow and fast
     - 0
   * - Unclocked register pins, unconstrained endpoints and combinational loops, slow and fast
     - 0
   * - Setup slack, slow / fast
     - 0.727 ns / 2.833 ns
   * - Hold slack, slow / fast
     - 0.364 ns / 0.143 ns
   * - Power in lock, tt
     - 0.509 mW (clock trees 58%, flip-flops 35%, other gates 7%)
   * - Power in a sweep, tt
     - 1.189 mW
   * - Drivers with activity from the replay, lock and sweep
     - 3168 of 3168
   * - Flip-flops, clock gates, synthesised area
     - 339, 3, 24493 um\ :sup:`2`
   * - Run time
     - 18.5 CPU minutes (10.7 minutes on two cores, by hand at 80a192c), about 12 CPU
       seconds of them in the traces, the replay and the power runs

The worst setup path is the fdiv Gray counter at its 4 ns period at the slow corner, and
the worst hold path the reset release into the registers that sample the mon_clk counter,
at the fast corner. In lock only the reset synchronizer, the lock detector, the fdiv
counter and the registers are clocked, and the logic draws about half of the 1 mW that the
architecture's budget holds for it. A sweep adds 0.68 mW, about equally in the monitor's
clock tree and in its flip-flops. The total with the loop's power at tt is 5.52 mW against
14 mW.

Area
----

Only the ring leaf is drawn. The area of every other block is an estimate from its own
kit devices (``build/bin/area circuits weylock vco 3665.9``, from ``src/tools/area.cpp``),
not a layout. Resistors and MIM capacitors count at their footprint with the kit's
spacings, because they are drawn in dense arrays. Transistor footprints (fingers with
their contacted diffusion) are multiplied by 3.06, the ratio in the drawn ring of the
area that its MIMs leave to its transistors' footprint, so taps, wells and wiring count
as densely as in the one block that is drawn.

.. list-table:: Area by block (estimate from the devices, except the drawn ring)
   :header-rows: 1

   * - Block
     - Transistors (um\ :sup:`2` footprint)
     - Resistors and capacitors (um\ :sup:`2`)
     - Area (um\ :sup:`2`)
   * - vco (drawn, extracted)
     - 1057
     - 436
     - 3666
   * - vco_vi
     - 1559
     - 28207
     - 32971
   * - charge_pump
     - 6224
     - 2104
     - 21122
   * - loop_filter
     - 0
     - 17545
     - 17545
   * - bias
     - 1350
     - 1751
     - 5876
   * - pfd, div2, divn, outbuf
     - 439
     - 0
     - 1342
   * - Monitor (10 mon_cell, 2 mon_bias, mon_dac, mon_dac_fixed, mon_latch and the converters, mux, control and prescaler)
     - 774
     - 2715
     - 5081
   * - Analog total
     -
     -
     - 87602
   * - Logic (flow bench, placed standard cells)
     -
     -
     - 49211

The filters set the analog area. The two 4 Mohm line filters of vco_vi and its 1 Mohm
reference filter hold 18.9 mm of res_high_po and about 14 pF of MIM, and the loop filter's
C1 and C2 are 33.6 pF. The kit's higher-sheet resistor (res_xhigh_po) would save about
11,000 um\ :sup:`2` in vco_vi, but its ngspice model gives the body no thermal noise, so
the jitter estimate could not count it (design notes, Start-up).
