Design notes
============

Each entry is a failure met while the design was built, with its cause
and the fix that was kept. Figures come from schematic runs with junction areas
and estimated wire loads, and each names the deck or bench that made it.

Oscillator
----------

V-to-I headroom
   An NMOS follower for the V-to-I needs its gate near vctrl plus 0.45 V, which
   is about 1.8 V at the top of the control window and above the 1.71 V supply
   of the slow corner. The pass device is a PMOS, driven by a rail-to-rail
   amplifier that forces vctrl across res_high_po.

Amplifier offset at the window ends
   With the outputs of the NMOS and PMOS input halves tied together, the
   amplifier could not reach the pass gate at the ends of the window (72 mV of
   error at 0.45 V). Each pair now folds into the other's loads, which brought
   the error down to 4.5 mV at tt and 13.5 mV at 0.45 V, ff and 125 C.

Mirror error of wide single fingers
   A mirror of one wide finger against narrow ones copied 18% high, and the
   error moved with the corner. Every mirror in the VCO uses fingers of equal
   width.

Weak ring sources at ff and -40 C
   Standard PMOS sources at L = 0.3 um carried 1.5 uA at ff -40 C against 47 uA
   at ss 125 C for the same gate drive. The ring PMOS sources are LVT devices at
   L = 0.7 um.

Band 0 compression when hot
   With the PMOS sources at 1.29 times the NMOS current, band 0 compressed at
   the hot corners and the band 0 to 1 overlap fell to 4.6% at ff 125 C 1.89 V.
   The PMOS sources now carry 0.68 of the NMOS current, which gives 17.7%.

Band 0 to 1 overlap at ss
   With exact 1 : 2 : 4 bank weights the band 0 to 1 overlap was 8 to 12% at
   ss. The smallest capacitor is trimmed to 0.85 unit, and a fixed 14 fF MIM on
   each ring node makes the bank spacing vary less over the capacitor corners.
   The code stays binary.

Charge of the filter bypass
   Opening the bypass of the VCO reference filter left about half of its
   channel charge on the filtered node, a step of -105 uV at tt that then
   relaxed through the 6 us filter, so the ring's current drifted for the first
   10 us of every run. A half-size switch on the filtered node alone, driven by
   the enable, now takes that charge back. In a deck of the bias block and vco_vi
   at tt (by hand, enable at 2 us, the ring diode as load), the step fell from
   -105 uV to -1.2 uV, and the node moved by 0.6 uV over the next 10 us.

Band overlap at the fast, high-passive crossing
   With the ring's bias split, band_overlap at ff_highrc (fast transistors,
   high passives, -40 C) fell to -3.8% on the extracted ring: bands 0 and 1
   met at -1.2% and bands 1 and 2 at -3.8% (osc bench by hand). High MIM
   capacitance widens the steps between the fast bands, and the split bias
   narrows each band's tuning range. The three corners and the other
   crossings hold 19.0% or more. Three attempts were made on copies, outside
   the product:

   ===  ===========================================================  ==============
   #    Change                                                       ff_highrc
   ===  ===========================================================  ==============
   1    Bank's LSB 0.85 to 0.68 unit and middle bit 2 to 1.66 units,  11.1%
        scaled by hand in the extracted netlist
   2    vco_vi alone: Rv about 7.7 kohm, offset source 1.08 of its   10.1%
        diode
   3    Both: the bank of attempt 1, Rv about 8.7 kohm, offset       19.3%
        source 1.19
   ===  ===========================================================  ==============

   The third holds every corner and crossing (range_low 467.2 MHz at ff and
   -40 C, range_high 1109.3 MHz at ss and -40 C, overlap 30.3% or more) and
   gives 9.86 ps of jitter at ss (model bench by hand on the copy). It has to
   be drawn (LSB MIMs 3.37 um a side, middle bit 5.35 um), extracted and run in
   the loop, and the model bench at ff must show the bandwidth under 3 MHz with
   the higher control gain.

Band-swap patch out of shape
   After the leaf got its two new ports, the band-swap fault's patch was given
   new context with five lines before the change and one after. git apply takes
   that, but GNU patch, which signoff uses, then looks for the hunk at the end of
   the file, so the fault did not run in CI (commit dd3f841). The patch now has
   three lines on each side, and both tools apply it.

Drawn ring
----------

Extracted ring too slow
   The first drawing ran at 876.9 MHz at ss and -40 C on band 0 against the
   1157.5 MHz of the schematic with wire loads (ring bench), below the
   1000 MHz of ring_top. The wiring and couplings put about 40 fF on each ring
   node against the 3.5 fF estimated. The fixed MIM load of each stage was
   removed, because the layout's own load now stands in its place, and n3 was
   moved onto metal 4 where it ran beside n1 and n2 on metal 3 (1.7 fF of
   coupling each, 1.5% of frequency). The extracted ring then gave 1049 MHz.

Band plan on the extracted ring
   On the extracted ring, range_high had 4.9% margin (1049 MHz at ss, -40 C)
   and range_low 13.9% (430.4 MHz at ff, 125 C). The V-to-I resistor was
   shortened by 5% and the offset source widened by 5%, which moved both ends
   by 3 to 4% to 1081.6 and 448.6 MHz (osc bench, signoff sim, extracted).

Well and metal rules
   The p switches' generated n-well ended 0.1 um short of their lower gate
   contacts, and 5 nm steps in metal 1 and metal 3 broke spacing and area rules.
   The drawn well now reaches past the contacts and the n-tap end, and the wires
   are sized to their via enclosures.

Random jitter
-------------

Flicker noise of the ring's bias path
   The first estimate on the extracted ring at ss was 73.3 ps against the 12 ps
   of the specification (model bench, signoff sim). The ring's bias diode
   (w = 2 um, l = 0.3 um, mirrored 22 times into each stage) gave 66.9 ps and the
   V-to-I's offset mirror after the reference filter 23.3 ps, both flicker. The
   reference filter only cleans what comes before it. Variants of the ring and
   vco_vi were simulated on the schematic with 40 fF on each ring node in place
   of the layout (model and osc benches by hand, outside the product):

   * Split starving sources, the fixed part on gate lines filtered at about
     10 kHz by 2 Mohm and 4 pF, control mirrors unchanged: 49.5 ps.
   * As before, with the control mirrors at L = 1 and the V-to-I at four
     times its current: no figure, because the divider run failed at the
     time step and the band overlap fell to 5.7 to 9.9%.
   * With control n sources 32/0.5 and the amplifier four times wider
     instead: 13.1 ps, and range_high fell to 998.1 MHz at ss and -40 C.
   * As before, with the copy at twice the pass, the control diode and p sink
     29/1 and the fixed parts at L = 0.5: 10.5 ps, or 12.6 ps once the common
     p line is counted as one source, with every range held.
   * As before, with the control diode and p sink 58/2 (about 140 uA), pass
     32/2, copy 64/2, both fixed lines filtered at 4 Mohm and 4 pF with a
     bypass and a half-size dummy each: 10.2 ps with the p line counted, with
     range_high 1072.4 MHz at ss and -40 C, range_low 437.1 MHz at ff and
     band_overlap 20.0% at worst. The bias draws about 0.84 mW more at tt.

   The last variant was drawn. The ring leaf keeps the split sources, the
   control diode, the p sink and the p diode. The fixed diodes, both 4 Mohm
   resistors, both 4 pF MIMs, the bypasses and their dummies sit in vco_vi,
   which is simulated as a schematic, and the filtered gate lines (vbnf, vbpf)
   enter the leaf as ports. A gate line is high impedance, so the layout only
   adds capacitance to it. The control n sources are drawn with 16 fingers of
   2 um instead of 32 fingers of 1 um, so a stage fits a column of 18.6 um.
   The long diode and p sink (29 fingers of 2/2 each) have a strip of their
   own under the band bank. The leaf measures 70.9 um by 51.7 um.

   On the extracted ring the model bench at ss gives 10.0 ps (signoff sim,
   24.1 CPU minutes, of which 18.9 for the jitter runs):

   .. list-table:: Jitter at ss by source (model bench, extracted ring)
      :header-rows: 1

      * - Source
        - ps rms
      * - ring devices through the ISF
        - 5.45
      * - ring bias diode
        - 5.06
      * - ring p line
        - 4.41
      * - V-to-I after the reference filter
        - 4.39
      * - R1
        - 1.85
      * - filtered fixed lines
        - 1.50
      * - charge pump
        - 0.92
      * - dividers, PFD and reference, bias of Icp, VCO reference
        - 0.43 together

Open drain on the long diode
   The first extraction of the new leaf had one nfet more than the schematic,
   with an open drain. The n diode has an odd number of fingers, so its last
   strip is a drain, and it lay past the end of the gate bar that ties the
   drains to the gate. The gate bar now runs to the last strip.

Low end of the band plan at ff
   With the study's sizes the extracted ring bottomed at 461.1 MHz at ff and
   -40 C, 7.8% under range_low, while band 0 topped at 1092.9 MHz at ss and
   -40 C. The fixed current was lowered (offset source from 1.4 to 1.3 of its
   diode) and the control current raised (Rv from 10.5 to 9.8 kohm), which
   lowers the bands and widens each one. Band 0 now tops at 1088.7 MHz at ss
   and -40 C and band 7 bottoms at 448.4 MHz at ff and -40 C.

Band overlap at the ff_highrc crossing
   With the split ring bias the extracted ring misses band_overlap at the
   crossing of fast transistors with high passives (ff_highrc, -40 C, osc bench
   by hand). Bands 0 and 1 do not meet (-3.8%) and bands 1 and 2 overlap by
   4.4%, while every corner and the other crossings keep 19.0% or more. The
   control part now carries a smaller share of the ring current than before,
   so each band tunes over a narrower range, and the high MIM corner makes the
   steps between the top bands larger. A wider control share mends it only in
   part. With Rv at about 8.5 kohm and the offset source at 1.17 of its diode
   the overlap of bands 0 and 1 rose to 4.8%, because band 0 tunes over 1.41
   to 1 at this crossing against 1.50 to 1 for band 1, and the control noise
   grows with the control share. It has not been mended, and the crossing is
   on the pending list.

Fixed lines counted as currents
   The study counted the fixed part through the ring's gain to a current into
   the fixed diode, scaled by the larger of the two filter responses. That
   leaves out the thermal noise of both 4 Mohm resistors and the noise of the
   fixed p sink and p diode, and it treats the two lines as one. The jitter
   bench now takes .noise of each open line and of their difference, measures
   the ring's gain to a voltage step on each line, and combines the lines with
   their cross spectrum, which follows from the difference. Every device in
   vco_vi that reaches the lines is then counted once, and the common offset
   current keeps its correlation between the n and the p line.

Common p line counted node by node
   The jitter bench first counted the ring's p sink and p diode inside the ring
   nodes' noise, as if each node's share were independent, although the p line
   drives the three stages alike. The line is now held in the ring's .noise
   runs, and its own noise is carried through the ring's gain to a current into
   it, as the bias diode's is.

Phase-frequency detector and charge pump
----------------------------------------

Lock point moved by the simulator's tolerance
   At ngspice's default reltol of 1e-3 the measured lock point moved by up to
   25 ps. The pump bench runs at reltol 1e-4. Note that ``reset`` in an ngspice
   control block restores the default options, so the bench sets them in the
   netlist and runs one transient.

Lock point across the window
   The lock point drifted from -71 ps at the bottom of the window to +4 ps at
   the top, because the replica amplifier's offset near its rails charges the
   switch nodes. Longer amplifier devices halved it to -40 ps (pump bench, tt).

Pump bench start under mismatch
   Two of ten mismatch samples gave a pump gain of 3 to 4 uA where 16 was
   expected. Their operating point left the PFD with up asserted, and the first
   2.6 ns pulse put 36 fC into the filter, whose redistribution between C2 and
   C1 then upset the charge count. The bench now holds the PFD in reset until
   2 ns, and all ten samples give 30 to 61 ps.

Bias start-up at ss and -40 C
   With the start-up leg tied to the NMOS gate line the beta multiplier stayed
   off at ss -40 C. The start-up leg now pulls the PMOS gate line to vss.

Start-up leg left on at fast corners
   The start node's pull-down (w=2 l=1, half a core unit) could not sink the
   0.8 to 1.6 uA of the weak pull-up at fast and cold corners, so the leg kept
   feeding bp. With fast transistors and high passives (ff_highrc) the start
   node rested at 0.52 V and the leg fed 0.80 uA. The pull-down is now w=8 l=1,
   which holds the start node at 15 mV or less at every corner and crossing
   (bias bench, ``make bias``). Icp and the VCO reference at tt are unchanged.

Charge pump current against 14 uA
   Icp is a fraction of vdd across res_high_po matched to R1, so Icp times R1
   holds within 1.3% of its nominal at every corner and Icp itself follows 1/R.
   Against a fixed 14 uA the pump runs from -21% (ss) to +26% (ff -40 C). Up and
   down stay within 2.2% of each other and within 1.3% of the bias's own Icp.
   The loop gain is set by Icp R1, so this follows the design review and the
   fixed 10% budget of the Weylock architecture (Blocks) is not applied.

Hold error after a preset step
   With the replica amplifier driving vctrl through the hold switch, vctrl was
   still 32 mV short of the high preset at tt 1 us after the band search's step
   from the low preset. C1 charges through R1 for about 0.7 us, and the driver
   acted like 3 kOhm in series with vctrl: the replica's input error and the
   hold switch's drop. A hold amplifier (1 icp in each half, 2 pF on its output)
   now compares vctrl with the preset while hold is high and drives the
   replica's input, so both sit inside its loop. What remains is the hold
   amplifier's own offset near the window ends, with the drains of each pair
   about 0.3 V apart. Long pairs and loads (l = 4) brought it from 5 to 3 mV.
   Eight mismatch samples of the hold deck at tt gave 2.7 to 3.9 mV.

   At ss_cold the replica's n half runs short of input range near the high
   preset (1.28 V), so after the step from the low preset the hold amplifier's
   output climbs to 1.53 V and vctrl overshoots by 6 mV about 0.8 us after the
   step. The figure 1 us after the step (2.4 mV) falls after that swing, and
   the error stays under 10 mV from 0.5 us after the step onwards.

   Its output was first parked at dummy while hold was low. That loaded dummy
   with the 2 pF capacitor and the idle amplifier's output current, and the lock
   point at 0.25 vdd moved from -39.7 to -45.8 ps at tt (-42.7 ps with the
   amplifier's output mirrors taken out). The output now floats while hold is
   low and is pulled in within 0.5 us of hold rising.

   ========  ==================  ==================  ===================  ===================
   Corner    hold_error before   hold_error after    phase_offset before  phase_offset after
   ========  ==================  ==================  ===================  ===================
   tt        31.98 mV            2.97 mV             39.71 ps             39.71 ps
   ss        43.87 mV            3.11 mV             48.99 ps             49.67 ps
   ff        21.41 mV            2.95 mV             29.04 ps             29.04 ps
   ss_cold   42.97 mV            3.19 mV             47.72 ps             47.73 ps
   ========  ==================  ==================  ===================  ===================

   The table's figures are from the pump bench, where the reset pulse did not
   move. The other figures are from the hold deck run by hand.

Dividers
--------

False edge from a TSPC output
   A TSPC output stage dips at each clock edge while it holds a one, which
   would give the PFD a false rising edge on fb. The output register of divn is
   a C2MOS stage.

Prescaler at low frequency when hot
   With four TSPC stages the fourth miscounted at ff, 1.71 V and 125 C with
   100 MHz in, because its dynamic nodes leak while it is clocked at 12.5 MHz.
   Stages 3 and 4 are static master-slave flip-flops.

Simulator stall on two pulse sources
   ngspice stopped with "timestep too small" at the breakpoints of two
   unrelated pulse sources and at pulse times with fractions of a picosecond.
   The divider testbench uses one clock source and whole-picosecond edges.

Divider run ending on a clock edge
   On the extracted ring the model bench's divider run at ss failed with a
   time step of 1e-23 s at the very end of the modulus-8 run, because its
   stop time was a whole number of clock periods and fell on a source
   breakpoint. The runs now end a quarter period later.

Jitter monitor
--------------

Ring step against clock-path step
   A ring that closed through a delay cell gave a step 9 to 38% away from the
   clock path's step at the corners, because a cell's delay depends on its input
   slope and the cells do not settle inside a ring half-period. The ring now
   closes through the clock converter and a copy of the reference converter, so
   it holds exactly the parts of the clock path. The error is 1.4% or less.

Latch stall
   With full-swing data the sense-amplifier latch could stay half decided for 11
   to 19 ns. Small clocked bypass devices were added, and it resolves in under
   0.5 ns.

Mirror ratios
   A single wide PMOS mirrored 1.87 times a 1 um device where 6 was meant. The
   monitor's mirrors use repeated fingers.

Span at hot crossings with low passives
   The first DAC gave the chain a span of 318 ps at ff_hot_low and 349 ps at
   ss_lowrc, because low res_high_po at high temperature gives the largest DAC
   current and the smallest delay per code. A code step of 1.45 kOhm (from
   1.0) brings the smallest span to 466 ps (ring period at codes 0 and 127).

DAC segments of unequal length
   Resistors of unequal length did not keep their ratio over temperature,
   because the kit's head and body resistance move differently. Every DAC
   segment is now one resistor type, in series above bit 3 and in parallel
   below it, and the monitor holds 41 kit resistors instead of 258.

Latch hysteresis
   With the set-reset latch straight on the sense nodes, the previous decision
   moved the threshold by 8 to 10 ps at ff_hot_low, and a 10 ps sigma came out
   as 6.8 ps. Each sense node now drives an equal inverter into a NOR latch, so
   both see the same load whatever the stored bit, and the bench recovers
   10.08 ps there.

Latch aperture
   The latch takes data up to 23 to 58 ps after the clock's mid-swing crossing,
   depending on the corner, so the clock-to-data timing cannot place the mean
   on its own. The bench checks the recovered mean against the code where the
   undisplaced edge flips in the coarse search.

Chain delay against the supply
   The variable chain at code 64 moved 0.136 ps/mV at tt, 0.130 at ss and
   0.126 at ff, where 0.05 is allowed (make monitor-supply). Each cell's tail
   node follows the supply through the input pair, and the cell current rose
   0.47% over the 36 mV. In an operating-point deck of the monitor at tt (by
   hand), 0.29% of it came from the output resistance of the l = 1 tails, 0.07%
   from the PMOS mirror in mon_bias and 0.10% from the DAC, whose output node
   also followed the supply. In the same deck, tails at l = 4 still left 0.26%
   and a self-cascoded tail 0.24%, so neither went to the bench.

   mon_bias now sets vbn in a loop. A quarter copy of a cell's input device and
   tail carries the mirrored DAC current with its tail node moving as the cells'
   do, and a follower drives vbn from the top of the copy until the copy carries
   exactly that current. Both mirror drains sit at levels tied to vss, and a
   native cascode keeps the DAC output level off the supply. mon_cell is
   unchanged.

   ==========  ===========================================  ======  ======  ======
   Attempt     mon_bias                                     tt      ss      ff
   ==========  ===========================================  ======  ======  ======
   First cut   diode-connected tail unit                    0.1356  0.1302  0.1256
   1           loop with an LVT follower, mp1 cascoded      0.0590  0.0613  0.0557
   2           native follower, native cascode on the DAC   0.0450  0.0310  0.0462
   ==========  ===========================================  ======  ======  ======

   Figures are ps/mV from the monitor supply run. The second attempt is kept,
   and it gives 0.0294 ps/mV at ff_hot_low. The first left mp2 only 0.3 to
   0.4 V, so its current still followed the supply, and it did nothing for the
   DAC. The follower's 200 fF sets the loop's dominant pole. After a 32-code
   step at 30 ns, vbn was 0.1 mV from its final value 30 ns later at tt and
   5.6 mV at ss, against 1.0 and 3.5 mV with the diode, and 130 fF overshot.

   ===========  ===============  ===========  ===========  ==============
   Corner       sigma_error_pct  step_ps      span_ps      CPU minutes
   ===========  ===============  ===========  ===========  ==============
   tt           12.6             5.54         702          24.0
   ff_hot_low   17.0             3.70         476          24.7
   ===========  ===============  ===========  ===========  ==============

   These are from the monitor bench by hand with the second attempt. Both sigma
   errors are larger than the 4.1% and 0.8% of the centred edge at an earlier
   commit, and the tt figure is close to the 13.1% of the offset runs made
   before this change. A replay of the same 16 codes at ff_hot_low with the
   first cut of mon_bias flipped the same displacements in the same order, with
   the edge about four codes earlier, so the larger error there has not been
   traced to the bias.

Loop bench
----------

Device bypass
   ngspice's device bypass (``.options bypass=1``) made the transistor loop run
   40% faster, but the VCO then ran at 1150 MHz where the plain run gave
   895 MHz. The option is not used.

Operating point at ff and -40 C
   The loop deck's operating point failed at ff -40 C, and ngspice's transient
   fallback dropped the initial condition on vctrl, so the loop started at
   0.35 V instead of its 0.87 V preset and ran at 603 MHz. A 100 pS shunt on
   every node (``rshunt=1e10``) lets the operating point converge with the
   preset held. Its 90 pA on vctrl is worth 0.1 ps of phase. The loop bench
   now fails when vctrl does not start at its preset.

Slow settling tail
   The transistor loop at tt settled within 5 ps at 3.47 us where the
   behavioural loop settles in 2.4 us, and vctrl drifts by about 0.3 mV/us for
   the whole run. The drift is not traced yet. A run of 3.8 us after the PFD
   was enabled would have left only 0.3 us in lock, so the bench runs 5 us.

Behavioural integrator in the operating point
   In the settling run of the split form, the behavioural oscillator's phase
   node charged through the 100 pS shunts to hundreds of cycles during the
   operating point, so the first fdiv edge came 7.5 ns early. The integrator's
   source is off in the operating point, and the bench refuses a start more
   than 0.001 cycle off its set phase.

Whole deck short of the lock window at ss
   Run from a 1 ns error, the whole transistor deck at ss settled within 5 ps
   at 4.07 us, which left 0.92 us of the 1 us lock window in a 5 us run. The
   whole-deck run now lasts 7 us, and locked at ss with a static error of
   25.4 ps.

Oscillator sweep during start-up
   The ring runs 0.2 to 1.2% slower in the whole deck than the oscillator sweep
   says at the same vctrl, because the sweep's 25 ns runs measure partly during
   the ring's start-up. The drift of up to 235 ps a cycle that this gives in the
   ten-cycle runs cancels in their half-difference.

Run time of the whole transistor loop
   The idle monitor doubles the device count of the loop deck and about triples
   the cost of each time point, because every device is evaluated at every
   point. A nanosecond of the whole deck costs 0.8 to 1.1 s of CPU at tt on a
   loaded machine, so the run is kept to the open-loop start, 3.8 us of settling
   and 1 us in lock.

Logic
-----

Sampling edge of the fdiv count
   With the fdiv count sampled on the rising ref edge, the closed-loop case with
   fdiv edges placed at random within 20 ps of ref still passed, because lock is
   declared while the phase still comes in from one side. The logic bench gained
   a case with fdiv forced onto the ref edges within 20 ps (``fdiv_on_reference``),
   which restarts the search with the rising-edge sampling and locks with the
   falling-edge sampling that the logic uses.

Monitor end points off the plateau
   Counting the first plateau code again after the search left it one count off
   the plateau about half the time (127 of 128). The two end points keep the
   counts that found the plateaus.

Logic power against its budget
   The routed logic draws 6.17 mW at tt with ref_clk at 50 MHz and fdiv at
   200 MHz (flow bench), about ten times the 0.6 mW that the architecture's
   budget held for it. Its 854 flip-flops, the gates between them and the two
   clock trees take about a third each. The total with the loop's power at tt
   still meets the 14 mW of the specification, so the logic was not reworked.

Supply ripple
-------------

Ripple through the ring's supply
   The ripple bench's first runs, on the ring before its bias was split, gave
   258 to 309 ps peak to peak for 20 mV at 10 MHz against the stretch row's
   30 ps. Open-loop runs of the oscillator deck at tt with the ripple on one
   block's supply at a time gave 258 ps for the drawn ring alone, 203 ps for
   vco_vi alone (about 110 degrees behind) and 4 ps for the bias, output buffer
   and div2 together. The ring moves about 300 MHz/V with its supply at 10 MHz,
   as much as with its control, and the 1.6 MHz loop cannot follow. The ring
   and its V-to-I need a regulated supply or about eight times less supply gain.
   Neither was tried, and the row is a stretch row. With the split ring bias
   the bench reads 408, 510 and 267 ps at tt, ss and ff (CI).

Loop model
----------

Register writes lost after reset
   The logic releases its reset through two flip-flops, so a write of N on the
   first two reference edges was dropped and every run locked at N=16. The model
   waits for the synchronizer before the first write.

Reference edges drifting in the model
   Reference edge times built by repeated addition drifted far enough to move a
   register write across an edge. Each edge time is now computed from its index.

Loop locked beyond the window
   With no rail limit in the model, a target beyond every band still locked with
   vctrl at 2.2 V or -0.16 V. The pump currents now fall to zero at the rails,
   and the out-of-range flag is checked by the logic bench.

Loop and ripple bench run time
------------------------------

Settling run length
   The settling run lasted 5 us after the PFD was enabled, so at tt it held
   the loop in lock for 2.6 us where its figures need 1 us. It now runs for
   the time that the loop model takes to settle within 5 ps from the same
   start, plus 0.6 us and the 1 us lock window. A run that has neither slipped
   nor settled and then held 1 us in lock by its end is run again for the full
   5 us, so the length never decides a figure. The model settled at 2.38,
   2.86 and 1.80 us at tt, ss and ff, and the transistor PFD and pump at 2.35,
   2.73 and 1.63 us (loop bench, commit 1af5cbb), so no run was repeated.

Maximum step of the settling run
   A larger maximum step was tried on the settling deck at tt by hand, over the
   first 1.2 us. At 40 ps the run took 37% of the CPU time of the 20 ps run,
   but single cycles moved by up to 8.5 ps, and at 100 ps the first error moved
   by 29 ps. Both would blur the 5 ps settling band, so the run keeps 20 ps.

Start of the ten-cycle runs
   The open-loop run that places the ten-cycle runs lasted 70 ns and looked for
   a feedback edge from 40 ns on. As in the ripple bench, it now lasts 55 ns
   and takes the first feedback edge after 30 ns. The half-difference still
   starts at 100.2 ps at tt, and its common drift cancels as before.

Whole-deck cost
   Three changes were tried on the open-loop whole deck at tt by hand. A 40 ps
   maximum step saved 18% of the CPU time, but the ring ran 0.2% slower than at
   20 ps. Looser tolerances (``abstol=1e-10``, ``vntol=1e-5``) saved nothing.
   Without the idle monitor the first 12 ns took a third less CPU time, but the
   monitor belongs in the whole deck. None of them is used, so a nanosecond of
   the whole deck still costs about 1.3 s of CPU at tt in CI. The two ten-cycle
   runs alone hold 406 ns of it, and the ripple pair 306 to 346 ns.

Band fit of the ripple bench
   ``fit_band`` measured the chosen band at nine points across the window. It
   now measures the two points either side of the middle and sweeps the other
   six only when those three miss 800 MHz. The open-loop run then corrects the
   preset as before.

Ripple run length
   The ripple pair ran ten reference cycles, two periods of the 10 MHz ripple.
   It now runs six, one whole ripple period and the ring's lag behind it. Over
   six cycles ``dj_pp_ps`` reads 342 ps at tt, against 408 ps over ten in CI.
   The edge difference runs from -266 to +76 ps, and the quiet run's own TIE
   is 27 ps peak to peak. The cause of the lower reading has not been traced,
   and the stretch row misses 30 ps either way.

Results
   The figures before are from CI at commit dd3f841. The figures after are
   from ``signoff sim`` at commit 1af5cbb on the shared machine, which was
   loaded with about ten other runs, so its CPU minutes are high. Both benches
   simulate the extracted ring, and the settling run's behavioural oscillator
   is fitted to it. The block runs did not change, and they took 1.8 times
   their CI time at tt and ss and 2.0 times at ff. The last column divides the
   minutes after the change by that factor.

   ===============  =========  =========  =========  =========  =========  =========
   Loop figure      tt before  tt after   ss before  ss after   ff before  ff after
   ===============  =========  =========  =========  =========  =========  =========
   locked           1          1          1          1          1          1
   phase_error_ps   13.0       13.66      22.0       22.73      9.3        9.44
   spur_dbc         -94.4      -97.50     -95.4      -97.69     -92.5      -93.38
   power_mw         5.00       5.00       4.03       4.03       6.30       6.30
   model_error_pct  10.9       10.86      10.6       10.64      10.4       10.40
   ===============  =========  =========  =========  =========  =========  =========

   The settling run's comparison gives model_error_pct at every corner, and
   the ten-cycle runs give 5.72%, 3.20% and 2.12% at tt, ss and ff against
   6.7%, 3.7% and 4.1% before. The static error and the spur now come from a
   lock window that ends 1.6 to 1.8 us after settling instead of 2.2 to
   3.4 us.

   ==========  ============  ==========  ===========  ==============
   Corner      Part          CI before   After        After, scaled
   ==========  ============  ==========  ===========  ==============
   tt          blocks        7.1         12.87        7.1
   tt          settling run  7.3         9.93         5.5
   tt          whole deck    12.2        17.31        9.6
   ss          blocks        5.7         10.13        5.7
   ss          settling run  7.0         10.36        5.8
   ss          whole deck    10.0        16.59        9.3
   ff          blocks        10.2        20.71        10.2
   ff          settling run  7.4         8.39         4.1
   ff          whole deck    14.2        17.57        8.7
   tt          ripple        14.1-14.6   16.75        9.3
   ==========  ============  ==========  ===========  ==============

   The ripple bench's band sweep took 3.25 CPU minutes and its open-loop run
   and pair 13.50. Neither bench meets its budget of 12 and 3 CPU minutes.
   Scaled, the loop bench takes 22.2, 20.8 and 23.0 CPU minutes at tt, ss and
   ff against 26.5, 22.7 and 31.8 before. It needs 4 to 6 minutes for a
   settling run that must settle and then hold 1 us at a 20 ps step, and about
   9 for 406 ns of ten-cycle runs on the whole deck. A start shared by the two
   ten-cycle runs would need ngspice to save and reload the deck's state, and
   it was not tried. The ripple bench gave no figure at ss, where it ran past
   signoff's time-out, and was not run at ff. At ss the band's middle runs at
   845 MHz, so the three points missed 800 MHz and the band was swept across
   the window.
