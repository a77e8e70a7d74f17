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
   high passives, -40 C) fell to -3.8% on the extracted ring (osc bench by
   hand). Band 0 ran from 1338.8 to 1844.7 MHz and band 1 from 919.2 to
   1323.3 MHz, so they did not meet (-3.8%), and bands 1 and 2 overlapped by
   4.4%. High MIM capacitance widens the steps between the fast bands, and the
   split bias gives the control part a smaller share of the ring current, so
   each band tunes over a narrower range (band 0 over 1.38 to 1). The three
   corners and the other crossings held 19.0% or more. Three attempts were
   made on copies, outside the product:

   ===  ===============================================================  ==========
   #    Change                                                           ff_highrc
   ===  ===============================================================  ==========
   1    Bank's LSB 0.85 to 0.68 unit and middle bit 2 to 1.66 units,     11.1%
        scaled by hand in the extracted netlist
   2    vco_vi alone: Rv about 7.7 kohm, offset source 1.08 of its       10.1%
        diode
   3    Both: the bank of attempt 1, Rv about 8.7 kohm, offset           19.3%
        source 1.19
   ===  ===============================================================  ==========

   The third attempt was then drawn (LSB MIMs 3.37 um a side, middle bit
   5.35 um) with the wider V-to-I of a later note. On the extracted ring bands
   0 to 2 then overlapped by 16.6% or more at ff_highrc. The wider V-to-I no
   longer copies high at the window's top, though, and the band plan's ends
   moved to 1102.8 MHz at ss and -40 C and 468.9 MHz at ff and -40 C, only
   6.2% under range_low (osc deck by hand at those ends). The bias was then
   moved further towards the control part (Rv about 7.6 kohm, offset source
   1.02 of its diode), and the top bit grew from 8.38 to 8.60 um a side (4.2
   units), which lowers bands 4 to 7. A top bit of 8.80 um with Rv about
   7.9 kohm and the offset at 1.10 was drawn first. It reached 440.1 MHz at ff
   and -40 C, but bands 3 and 4 overlapped by only 7.4% at ss_lowrc, where the
   slow, hot ring tunes over the narrowest range (osc bench by hand). The kept
   drawing gives the figures below (osc bench on the extracted ring, signoff
   sim at the corners and by hand at the crossings). Note that ss_cold is the
   same condition as ss at -40 C.

   ===========  ==========  ===========  ===========  =================
   Run          f_low_mhz   f_high_mhz   overlap_pct  Gain at 800 MHz
   ===========  ==========  ===========  ===========  =================
   tt, -40 C    293.6       1559.7       29.2         380 MHz/V
   tt, 125 C    311.8       1803.6       26.6         438 MHz/V
   ss, -40 C    198.4       1108.7       31.7         427 MHz/V
   ss, 125 C    225.1       1320.9       24.4         394 MHz/V
   ff, -40 C    438.5       2208.7       26.6         352 MHz/V
   ff, 125 C    438.0       2412.4       27.3         387 MHz/V
   ss_lowrc     346.3       1485.1       18.4         353 MHz/V
   ff_highrc    274.7       1872.7       23.8         400 MHz/V
   ff_hot_low   403.9       2025.7       23.6         467 MHz/V
   ===========  ==========  ===========  ===========  =================

   The gain is that of the first band that holds 800 MHz. The smallest overlap
   is that of bands 3 and 4 at ss_lowrc, and at ff_highrc bands 0 and 1 now
   overlap by 23.8%. The ring_top row of the drawn ring reads 1108.7 MHz at ss
   and -40 C (signoff run of the ring's configuration, which also passed DRC,
   LVS and the missing-via fault). With the band-swap fault applied to a copy,
   codes 1 and 2 overlap by -124% at tt and 125 C (osc deck by hand), so the
   band_overlap row still catches it.

Band plan margins
   Before this change range_high had 8.9% margin (1088.7 MHz at ss and -40 C)
   and range_low 10.3% (448.4 MHz at ff and -40 C). Now range_high has 10.9%
   (1108.7 MHz) and range_low 12.4% (438.0 MHz at ff and 125 C). The aim was
   15% at both ends, which was not reached. A larger control share widens both ends, but it also raises the
   oscillator's gain at 800 MHz, which now reaches 467 MHz/V at ff_hot_low
   against 315 MHz/V at ff_highrc before, and the loop's bandwidth follows that
   gain. A larger top bit lowers band 7, but at ss_lowrc it cost the overlap
   of bands 3 and 4 first (7.4% at 8.80 um). On this drawing the model bench
   at ff gives 1.81 MHz of bandwidth and 1.48 dB of peaking in band 4
   (334 MHz/V at its lock point) and 1.63 MHz and 1.59 dB in band 5 (signoff
   sim, model). The model bench at tt and ss and the jitter estimate were not
   rerun.

V-to-I pass device at the window's top
   At the top of the control window (0.75 vdd) the pass device of vco_vi keeps
   only a quarter of vdd across it, 0.43 V at 1.71 V. At 32/2 it needed more
   than that when hot, so it ran in triode and the copy, whose drain sits near
   0.85 V, carried more than twice its current. The gain of the V-to-I then
   rose at the top preset. Pass and copy are now 144/2 and 288/2 (4 um
   fingers), which keeps both saturated at every corner and crossing. Their
   length is kept, so the flicker noise of their current does not rise. The
   figures come from an operating point of vco_vi with bias and the ring at
   the window's top, which the osc bench now prints at each run. The figures
   before the change come from the same operating point by hand at commit
   4c794ba, with the enable high.

   ===========  =================  ===========  =================  ===========
   Run          Pass Vsd / Vdsat   Copy ratio   Pass Vsd / Vdsat   Copy ratio
                before (V)         before       after (V)          after
   ===========  =================  ===========  =================  ===========
   tt, -40 C    0.450 / 0.418      2.127        0.448 / 0.236      2.065
   tt, 125 C    0.451 / 0.585      2.298        0.447 / 0.330      2.084
   ss, -40 C    0.429 / 0.373      2.112        0.426 / 0.207      2.062
   ss, 125 C    0.429 / 0.527      2.260        0.425 / 0.295      2.079
   ff, -40 C    0.473 / 0.476      2.151        0.470 / 0.273      2.067
   ff, 125 C    0.473 / 0.660      2.356        0.468 / 0.375      2.092
   ss_lowrc     0.430 / 0.606      2.357        0.426 / 0.334      2.086
   ff_highrc    0.472 / 0.421      2.119        0.469 / 0.242      2.070
   ff_hot_low   0.429 / 0.644      2.421        0.424 / 0.362      2.104
   ===========  =================  ===========  =================  ===========

   The least headroom is 62 mV at ff_hot_low. The V-to-I's own loop (vres
   against vctrl, an AC run by hand at the window's top) closes at 38 to
   89 MHz with at most 1.4 dB of peaking over the same runs, against 40 to
   113 MHz and 1.1 dB before, because the wider pair loads the amplifier's
   output. The copy's drain sits 0.8 to 1.0 V below vdd, so it keeps at least
   0.4 V more than the pass, and what remains of the excess over 2.00 comes
   from the unequal drain voltages of the two devices, not from triode.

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

MIM spacing in the bank
   The top bit's capacitor sits 0.4 um higher than before, over the rows of the
   n sources, where only metal 1 and metal 2 run. With its old top edge, a top
   bit of 8.80 um a side came 1.28 um from the metal 3 plate of the middle bit
   below it, against the 1.34 um of rule capm.11 (DRC of the ring's
   configuration).

Well and metal rules
   The p switches' generated n-well ended 0.1 um short of their lower gate
   contacts, and 5 nm steps in metal 1 and metal 3 broke spacing and area rules.
   The drawn well now reaches past the contacts and the n-tap end, and the wires
   are sized to their via enclosures.

Floating plates of the off-band capacitors
   An off bank switch left its capacitor's bottom plate to leakage, so the plate kept
   whatever level the power-up or the last band change had given it, and the ring's
   frequency moved with that level. At ss, -40 C, band 0 and vctrl 0.855 V, a ring started
   from the supply ramp ran 1.05% away from the same ring started from its operating
   point, which is twice the start bench's 0.5%. A keeper (nfet, 0.42/0.15 um) now ties
   each bottom plate to its own ring node while its band bit is low, with its gate on the
   inverted bit (band0b to band2b, from three small inverters). The node averages near
   mid-rail, so the off plate swings about that level and clears both junctions. In a
   schematic run by hand at ss_cold (4da69db) with the nine plates started at 0 V, at
   1.71 V and at the operating point, the ring read 1515.0 MHz within 0.02% from 60 ns on,
   and the plates swung from 0.01 to 1.58 V about means of 0.73 to 0.75 V.

   The keeper returns to its own ring node and not to a supply, because across the keeper
   the plate follows the node through its capacitor, so the node sees only the plate's own
   parasitic. In the layout each keeper sits to the right of its switch, and the inverters
   sit at the left end of the band rows with vdd brought down on metal 2. The ring side
   reaches the stage's metal 4 spine on metal 4 through the gaps between the capacitors.
   Vias to metal 3 in those gaps failed DRC, because metal 3 must keep 1.2 um from a
   bottom plate (capm.2b_a) and 1.34 um from a MIM (capm.11), and every bottom plate also
   runs on metal 4 along its capacitor's right edge. The vias therefore stand beyond the
   switches, and the metal 4 route adds 2.9 fF to each ring node (n1 from 40.6 to 43.5 fF,
   all wiring from 518.0 to 555.0 fF). The ring keeps its size of 70.90 um by 51.70 um.

   The keepers cost 4.2% of band 0's top at ss and -40 C (1108.6 to 1061.9 MHz, ring and
   osc benches on the extracted ring), which leaves range_high 6.2% of margin instead of
   10.9%. The same extraction with the nine keepers deleted ran at 1076.5 MHz, and with the
   keepers held off and their plate sides grounded at 1065.6 MHz (osc bench by hand). So
   the metal 4 route takes 2.9%, the keepers' own junctions and gates on the ring
   nodes 1.0% and the
   plates' parasitics 0.3%. The osc bench on the extracted ring, before the keepers
   (4ab8388) and with them (0becd79), read:

   ==========  =======================  =======================  ===============
   Corner      Lowest (at most 500)     Highest (at least 1000)  Overlap (10%)
   ==========  =======================  =======================  ===============
   tt          311.7 to 307.5 MHz       1559.5 to 1488.8 MHz     26.7 to 28.0%
   ss          225.1 to 222.4 MHz       1108.6 to 1061.9 MHz     24.4 to 25.6%
   ff          438.6 to 432.1 MHz       2208.5 to 2104.8 MHz     26.5 to 27.7%
   ss_lowrc    346.4 to 341.1 MHz       1485.0 to 1423.4 MHz     18.3 to 19.8%
   ff_highrc   274.5 to 271.4 MHz       1872.2 to 1770.6 MHz     23.9 to 28.0%
   ss_cold     198.4 to 196.2 MHz       1108.6 to 1061.9 MHz     31.7 to 32.5%
   ff_hot_low  403.9 to 397.8 MHz       2025.6 to 1933.5 MHz     23.5 to 25.1%
   ==========  =======================  =======================  ===============

   The tt, ss and ff rows are the worst of -40 and 125 C (``signoff sim`` of the osc
   bench), and the four crossings ran by hand at one temperature each. The lowest
   frequency keeps 13.6% of margin (ff, -40 C) and the overlap 9.8 points (ss_lowrc).

   An on-band capacitor sees no measurable load from its keeper. With every bit high
   (band 7) the keepers are off, and moving their plate sides from the plates to ground
   changed band 7 by at most 0.04% at either end of the window (304.3 and 481.2 MHz at tt
   and 27 C, 196.2 and 313.4 MHz at ss_cold, osc bench by hand). Band 7 is still 1.1 to
   1.5% below the ring before the keepers (308.3 and 487.5 MHz at tt), because the metal 4
   route and the keepers' junctions load the ring node in every band.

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

Self-noise of the chains
   The monitor's own timing noise (``make monitor-noise``, an estimate from
   .noise with each stage of both paths held at its switching point) is 5.0 to
   7.1 ps rms over the three corners, where the published macro compared its
   reference with itself at about 0.4 ps. It adds in power to every reading, so
   a 10 ps sigma reads 12 to 23% high on top of the bench's own error, which
   the noiseless transient bench cannot show. Two parts carry it. Each of the
   ten cells has 3 to 5 mV rms of its own noise at its balance point and
   crosses it at only 2 to 4 V/ns (a differential edge of 370 ps from 20 to
   80% at tt), which gives 0.9 to 2.0 ps a cell. The bias lines of both
   chains carry white noise up to about 20 MHz, where the loops in mon_bias
   roll off, and at tt the clock lead moves 5.9 ps/mV with vbnv and 5.5 ps/mV
   with vbnf, so the lines give 3.8 to 4.1 ps.

   Not fixed yet, and listed in signoff/pending as monitor_self_noise. At a fixed delay
   a cell's timing noise falls with the square root of its width and current
   scaled together, which raises the chains' power by the same factor. A
   filter that holds each line below 1 MHz would leave only the lines' noise
   below 1 MHz (1.35 to 1.54 ps over the corners), but the sweep would then
   have to wait out a longer settling after each code step. The input gates,
   converters and latch add about 1.3 ps at tt whatever is done to the cells.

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

Ten-cycle runs crossing zero at ss
   In the CI run of 89c8645, on the redrawn ring, the loop bench at ss read
   locked = 0 although both ten-cycle runs counted sixteen output cycles in every
   reference cycle and the settling run locked. The half-difference of the late
   and early runs fell 100.0, 94.7, 83.8, 70.6, 57.0, 43.9, 32.1, 21.0, 11.6, 3.5
   and -2.8 ps, against the model's 100.0 to 0.3 ps (5.82% apart at worst). The
   larger control share of the redrawn ring gives 470 MHz/V at the ss lock point
   (band 1, 0.59 V) and a bandwidth of 2.44 MHz in the model, where the former ring
   gave 1.86 MHz, so the type-II loop reaches zero within ten reference cycles and
   the last error lies 2.8 ps past it. The check required every error to keep the
   sign of the first, which no loop near the top of the specification's bandwidth
   window can show in ten cycles. It now requires what the Weylock architecture
   (Model and benches) states: the error shrinks in magnitude every cycle, and
   every cycle's change has the sign that removes the first error. A reversed or
   dead pump still fails, and so does a loop whose error grows again after the
   crossing. A loop that crosses zero several cycles before the end still fails
   too, because its error then moves away from zero on the other side. Unit test
   ``StepCompare.CrossingZeroNeedsASmallerError``.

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
   The routed logic drew 6.17 mW at tt with fdiv timed at 200 MHz, where lock
   runs it at 50 MHz, and with every data input toggling 0.1 times a reference
   cycle (flow bench), about ten times the budget. Its 854 flip-flops, the gates
   between them and the two clock trees took about a third each, and 637 of the
   flip-flops sat in monitor_fsm, clocked every cycle whether the monitor ran or
   not. With the clock gates and the smaller point store the routed logic holds
   339 flip-flops, and the flow now takes its power from the logic bench's own
   activity in lock and in a sweep (Activity from the RTL's names). It draws
   0.516 mW in lock and 1.169 mW in a sweep (``signoff sim signoff/weylock.toml
   flow`` at 80a192c, routed netlist with its extracted parasitics at
   tt_025C_1v80). The clock trees take 58% of the lock figure, the flip-flops 35%
   and the gates between them 7%. The old settings give 1.04 mW on the same
   netlist, and 0.84 mW with fdiv at 50 MHz.

Activity from the RTL's names
   OpenSTA's ``read_vcd`` looks up each variable of a trace as a pin of the
   netlist. The logic bench's Verilator trace names the RTL's signals
   (``TOP.weylock_logic.detector.count``), while the routed netlist names each
   flip-flop after its register (``detector.count[3]$_DFF_PN0_``) and every
   other net by number. Read onto the routed netlist of 80a192c, the trace of
   lock_n16 annotated the 48 port pins and none of the 3,237 instance outputs,
   so every register's activity would have come from OpenSTA's propagation.

   The flow therefore replays the bench's traced ports on ``6_final.v`` in
   Icarus with the kit's functional models (``flow/replay_tb.v``) and reads that
   dump, in which every instance output is named as the netlist names it. The
   replay compares the netlist's outputs with the trace's before every rising
   reference edge, and a single difference fails the bench (1,889 edges in lock
   and 22,832 in the sweep, none differing). The dump holds only the drivers, and
   OpenSTA gives each load its driver's activity. On a synthesised netlist this
   gave the same power as a dump of every pin. A netlist can't be started in the
   RTL's state, so both traces now run from reset, and ``replay-stimulus`` finds
   the window in lock (from the rise of locked to the trace's end) or of the
   sweep (mon_en high in lock). The traces, the replay and both power runs add
   about 12 CPU seconds to the flow.

Flip-flop delay in the gate-level replay
   The replay compiled the kit's functional models with UNIT_DELAY=#1, which gives
   every flip-flop 1 ns from clock to output and every gate none. The model places
   fdiv and mon_clk edges anywhere against ref outside lock, and an edge that comes
   less than 1 ns ahead of the ref edge that samples its Gray counter was counted a
   cycle later on the netlist than in the RTL. Where that cycle closes a window,
   the two disagree from then on. The traces of the logic bench around the
   regenerated tt parameter set met it in both cases (``signoff run`` in a clean
   clone at 39a6c08): the netlist declared lock at 17.15 us, two windows before the
   RTL, with 64 mismatches in the lock replay, and the sweep replay of the same
   traces had 65. The replay now gives each flip-flop 1 ps, and both traces replay
   with no mismatch (by hand on the same routed netlist).

Sweep through a loss of lock
   monitor_fsm had no lock input. In the case of the design review (finding 31),
   lock was declared at 16.4 us, a sweep started at 18.4 us and fdiv ran 3% fast
   during point 4. Lock fell, the search relocked at 193.9 us, and STATUS read
   done and locked while points 4 and 5 read 64 and 72 ones for about 93 and 85.
   The monitor now takes a start only in lock, holds it until lock has lasted
   5.12 us, and stops with a sticky aborted bit and done clear when lock falls.
   The logic bench case ``lock_lost_in_sweep`` reads status 0x81 after relocking,
   and the next accepted start clears the bit.

Sweep searched against the chain's sense
   Each set bit of mon_dac turns off the bypass of its resistor segment, so the
   DAC's current falls and the variable chain's delay rises with the code (half
   the ring period is 1.18 ns at code 0 and 1.88 ns at code 127 in the monitor
   bench's span runs at tt). The latch
   reads one for a feedback edge ahead of its clock, so its ones rise with the
   code too. monitor_fsm was written for a delay that falls with the code. Its
   binary search kept a code whose ones exceeded 64 and then looked for the
   128-ones plateau below it, so on the transistor monitor it ended at code 0
   with range_flag set and never presented a point. The monitor bench had passed
   because its own coarse search compared every probe with the one at code 0,
   whatever the sense, and the logic bench ran the sweep around the model's
   synthetic chain, which fell with the code. No bench tied the logic's sense to
   the circuit's.

   The monitor bench now also runs the logic's sweep in the loop model, around a
   monitor made from its own transistor runs at the corner: the chain's delay and
   ring period at every code, and the latch's threshold where the coarse search
   saw the undisplaced edge turn over. The latch gets the 32 displacements in
   turn. With the logic as it was, this read no point at tt (STATUS 0x11,
   ``signoff sim`` of the monitor bench at 9d94992), and the logic bench around
   a rising synthetic chain failed 5 of its 31 cases. The sweep now searches for
   the all-zeros code below the 50% code and the all-ones code above it, the
   monitor bench reads the circuit with that sense and fails on the other, and
   the model's synthetic chain rises with the code. At tt the logic's sweep then
   presented 16 points and recovered 9.81 ps, 1.9% from the set's 10 ps, with
   the transistor figures unchanged (``signoff sim`` at fbcf196).

   The 16 points fell on 10 distinct codes at tt, because the logic spreads its
   points over the codes between the plateaus, 9 at tt, and repeats a code where
   they are fewer than 15. The bench's own transistor sweep widens its range to
   16 distinct codes instead.

Restarts beyond every band
   With a target that no band reaches even at the rail, the timeout restarted the
   search about every 22 us without end, so RESTARTS climbed to 255. The sequencer
   now stops after four attempts in a row time out and leaves the loop in
   acquisition with out_of_range set (logic bench, ``out_of_range_restarts``).

Asynchronous reset behind a clock gate
   With monitor_fsm and band_search on gated clocks, the Verilated logic read
   BAND 0 after reset where Icarus read 3. Verilator applies an asynchronous reset
   only on an edge, the model's rst_n started low, and the gated blocks see no
   clock edge in reset. The binding in src/model/logic.cpp now clocks the logic
   out of reset once when it is built, so the loop's first reset is an edge.

Point store
   The 16-point store took 496 flip-flops, all clocked every reference cycle.
   Each point is now presented on the registers as soon as it is calibrated, and
   the sweep waits until the reader releases it, so the sweep keeps only the
   registers that it counts with. Read with Yosys (``read_slang``, ``proc`` and
   ``opt``, before mapping), monitor_fsm falls from 633 to 117 flip-flop bits and
   the whole logic from 850 to 337, with three latches for the clock gates. The
   monitor, the band search and the sequencer are gated while idle, so in lock
   their clocks stop.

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

Charge pump amplifier stability
-------------------------------

Hold loop phase margin
   The hold loop runs from hfb through the hold amplifier to hin, through the
   input switch and the replica amplifier to dummy, through the hold switch to
   vctrl and back through the sense switch to hfb. Only its DC error was
   checked. The pump bench now measures the loop gain of the hold and replica
   amplifiers in one AC deck (hold loop deck) and prints the smallest phase
   margin as hold_margin_deg, which must be 45 degrees or more.

   Each loop is broken at its feedback gates (the hold pair's gates on hfb, the
   replica pair's gates on dummy) by a Tian probe, a series voltage source and a
   shunt current source that are both zero at DC, so the operating point is
   kept. The voltage run and the current run together give the loop gain with
   the loading of both sides. The bench writes its own copy of the charge pump
   subcircuit with those gates brought out as ports, so the circuit holds no
   ideal element. Nine loops are measured, three at each preset:

   ===============================  =============================================
   Loop                             Setting
   ===============================  =============================================
   Hold loop                        hold high, the preset selected
   Replica loop, hold low           vctrl held at the preset at DC by a 1 MH
                                    inductor
   Replica loop, hold high          hold loop opened for AC by a 1 MH inductor
                                    and a 1 F capacitor at the hold pair's gates
   ===============================  =============================================

   The loads are the real bias, loop filter and pump switches. The sweep runs
   from 1 kHz to 1 GHz at 20 points a decade, and the margin of a loop is taken
   at its worst unity crossing. With KLU the deck gave the same AC results to
   within 1e-8 but took 34 s of CPU against 14 s without it (tt, busy machine),
   so it runs with the default solver. Its operating point needs ngspice's gmin
   stepping, which converges at every corner.

   The hold loop crossed over at 3.5 to 10 MHz. Its worst margin at a corner or
   crossing was 40.7 to 49.8 degrees, at the middle or high preset, and the
   replica loops had 68.9 degrees or more. Above 1 MHz the phase fell in the
   hold amplifier's own mirrors, in the replica, in the hold switch and most
   steeply in the sense switch, whose resistance drives the hold pair's large
   gates. A larger capacitor on hin alone helped less with each step and slowed
   the hold error after a preset step. The sense switch is now four times wider
   (w = 4 and 8) and hin carries 3 pF.

   ======================================  ==========  ==========  ==========
   Attempt (hold loop deck by hand)        ss_cold     ss_lowrc    ff
   ======================================  ==========  ==========  ==========
   Before, 2 pF                            40.7        42.2        44.4
   4 pF                                    57.1        51.6        57.7
   5 pF                                    not run     53.8        59.7
   6 pF                                    62.7        not run     60.8
   Sense switch four times wider, 2 pF     52.6        48.5        48.8
   Same, hold switch twice as wide         55.6        50.0        49.9
   Sense switch four times wider, 3 pF     60.5        53.2        56.2
   ======================================  ==========  ==========  ==========

   With 5 pF the pump bench at ss_cold gave hold_error 11.41 mV, 1 us after the
   step from the low to the high preset, because the slower hold amplifier
   lagged the falling current into C1. The kept design gives 3.00 mV there.

   ==========  ==============  =============  =============  =============
   Corner      hold_margin     hold_margin    hold_error     phase_offset
               before          after          after          after
   ==========  ==============  =============  =============  =============
   tt          47.1            57.2           3.00 mV        39.69 ps
   ss          46.7            56.0           3.16 mV        49.58 ps
   ff          44.4            56.2           2.96 mV        29.05 ps
   ss_cold     40.7            60.5           3.00 mV        47.72 ps
   ss_lowrc    42.2            53.2
   ff_highrc   49.8            59.8
   ff_hot_low  44.7            53.2
   ==========  ==============  =============  =============  =============

   Margins are in degrees. The before figures, and the after figures of the
   three crossings, are from the hold loop deck run by hand. The other after
   figures are from the pump bench run by hand
   (``build/bin/weylock-bench pump --corner ss_cold`` and likewise), where the
   reset pulse did not move. All come from schematics with junction areas and
   estimated wire loads.

   Ten mismatch samples at tt (``signoff sim`` of the pump bench, commit
   ca270cc) gave hold_margin 56.9 to 57.9 degrees, hold_error 2.94 to 4.74 mV,
   phase_offset 19.4 to 60.8 ps and a reset pulse of 224.6 to 252.2 ps. The
   same eleven runs took 2753 CPU s against 2483 s before on a busy machine,
   11% more, of which the hold loop deck takes about 14 s a run.

Tail currents of the replica and hold amplifiers
   The n tails copy the self-cascode diode (96 um over 24 um, both l = 4), which
   sets the current of a single l = 4 device about 19.2 um wide, so by width
   they carry 1.9, 3.75 and 1.25 Icp, not the 1.5, 3 and 1 Icp their comments
   gave. An operating point at tt (hold high, middle preset, Icp 13.98 uA)
   gives the following currents, and the comments now carry both figures.

   ==========================  ==========  ==========
   Tail                        Current     Icp
   ==========================  ==========  ==========
   Replica, n (xmtn)           28.1 uA     2.01
   Replica, n boost (xmtnb)    56.2 uA     4.02
   Hold, n (xmhtn)             15.4 uA     1.10
   Replica, p (xmtp)           20.5 uA     1.47
   Replica, p boost (xmtpb)    40.7 uA     2.91
   Hold, p (xmhtp)             10.8 uA     0.77
   ==========================  ==========  ==========

   The hold tails sit behind their switches, which take part of their drain
   voltage, so they carry less than their widths set.

Start-up
--------

The start bench (``make start``, ``build/bin/weylock-bench start --corner C``) ramps the
supply over 1 us and drives the enable, hold and control presets of bias, vco_vi and
the drawn ring at the times of rtl/startup_seq.sv and rtl/band_search.sv. One long run
with the ring stopped gives the filtered lines (vbnf, vbpf and the reference node vbo)
at the middle of each of the seven counts. Two short runs of the running ring follow
at each count's band and preset, one started with the lines as the long run left
them and one with the lines at their DC levels, and start_drift_pct is the largest
difference of the two frequencies. The search is followed count by count from the
frequencies that it would have counted at N=16. The bench fails when ivco is under
half its settled value at the first count, when a line has not covered half of its
distance from its rail by the last count, or when the ring stops in a short run.
The frequencies and drifts below come from that bench by hand on the extracted
ring with the schematics of bias and vco_vi, and the resistances from operating
points of bias, vco_vi and the ring's schematic.

Fixed-line bypasses off at the cold, slow corner
   The bypasses of the 4 Mohm line filters were single standard PMOS devices with
   the gate at 0 V, passing lines at 0.7 to 1.0 V. An operating point of vco_vi gave
   1.85 Mohm (vbnf) and 97 Mohm (vbpf) at ss_cold, and 85 and 64 kohm even at tt,
   where the PMOS also limited the current that charges the line. They were
   released with the ring's enable, so the lines were still settling through
   4 Mohm during the band search. With those switches the start bench failed at
   tt, ff and ss_cold and read 3.79% at ss and 0.146% at ff_hot_low (table below).
   At tt vbnf sat at 0.61 V against 0.876 V at the first count, the ring ran at
   281 MHz against 560 MHz settled, and at the first count on the low preset
   (band 1, 0.45 V) the ring stopped. ff stopped at the same count after
   reading 361 MHz against 789 MHz at the first one. At ss_cold vbnf was at
   0.15 V at the first count and 0.39 V at the last, against 0.89 V.

   Each line bypass is now an LVT NMOS of 2 um with its gate at vdd, which
   conducts at mid-rail at every corner, and the reference filter keeps its
   standard NMOS. All three stay closed while en is low or hold is high (a NOR
   of enb and hold in vco_vi, whose new port hold is the top level's hold net),
   so they open with hold's release once the band is chosen. Every restart of
   the search asserts hold again and closes them on lines that are already at
   their DC levels. The benches that start in lock tie hold low and see the
   filters as in lock. The half-size dummies now follow the same control, with
   the opposite phase.

   .. list-table:: Closed bypass resistance, operating point of vco_vi with en and hold high (kohm)
      :header-rows: 1

      * - Corner
        - vbnf, before
        - vbpf, before
        - vbnf
        - vbpf
        - vbo
      * - tt
        - 84.6
        - 63.7
        - 1.47
        - 1.69
        - 2.09
      * - ss
        - 34.8
        - 28.6
        - 3.42
        - 4.30
        - 3.57
      * - ff
        - 255
        - 84.9
        - 0.68
        - 0.90
        - 1.13
      * - ss_lowrc
        - 26.2
        - 46.8
        - 4.88
        - 2.63
        - 3.89
      * - ff_highrc
        - 476
        - 38.7
        - 0.60
        - 1.27
        - 1.08
      * - ss_cold
        - 1851
        - 96683
        - 11.3
        - 1.15
        - 7.72
      * - ff_hot_low
        - 16.0
        - 10.3
        - 1.58
        - 2.91
        - 2.10

   With hold low the open bypasses read above 5e15 ohm at every corner
   (ff_hot_low lowest). The lines' step at release, 0.2 us after hold falls in
   the long run, is -0.008 to -0.028 mV on vbnf and vbpf and at most 0.003 mV on
   vbo at the five corners in the table below, so the dummies still cancel the
   charge.

Ring start kick in the short runs
   A first version of the bench ran the settled case with hold low and the
   count's case with hold high. The ring's start kicks vbnf up and vbpf down by
   about 4 mV, which an open 4 Mohm filter keeps for the whole 15 ns run while a
   closed bypass returns it within about 7 ns at tt. The two cases then differed
   by 0.10 to 0.16% at tt on lines that were exactly settled. Both cases now keep
   hold high, so the kick is the same in both.

Filter resistors on the high-sheet poly
   The three filter resistors were tried on res_xhigh_po (1255, 1255 and 314 um
   at 0.69 um against 8.4, 8.4 and 2.1 mm of res_high_po), which keeps their
   values at tt within 0.1% and would save 11,090 um2 of resistor body. The
   attempt was not kept. The kit's res_xhigh_po body is an expression of its own
   voltage, which ngspice simulates without thermal noise and without the card's
   temperature coefficient (-1.47e-3/K). A .noise run of vco_vi at ss gave
   242 nV/rtHz on vbnf at 10 kHz against 319 nV/rtHz with res_high_po, and
   10.5 against 22.4 nV/rtHz at 100 kHz, although the physical noise is the same
   because the values are. The jitter estimate would then miss part of the
   fixed lines' share (1.035 ps against 1.50 ps at ss, model bench by hand), and
   the filter poles at the hot and cold corners would not be the silicon's. The
   filters stay on res_high_po, so the noise estimate does not allow the
   high-sheet resistor here. The start figures below were taken with
   res_xhigh_po, and the bypass resistances do not depend on it.

.. list-table:: start_drift_pct, start bench by hand (extracted ring, schematic bias and vco_vi)
   :header-rows: 1

   * - Corner
     - Former bypasses
     - New bypasses (res_xhigh_po filters)
     - CPU minutes
   * - tt
     - fails, ring stops at count 3
     - 7e-8%
     - 1.70
   * - ss
     - 3.79%
     - 2e-6%
     - 2.00
   * - ff
     - fails, ring stops at count 3
     - 9e-8%
     - 3.05
   * - ss_cold
     - fails, vbnf at 0.44 of its level at release
     - 2e-7%
     - 2.81
   * - ff_hot_low
     - 0.146%
     - 1e-5%
     - 1.70

The CPU minutes are of the runs with the new bypasses, taken on a machine with a
load average near 12 on 8 cores. After the change the lines sit at their DC
levels within 0.1 uV at every count, and the search chose band 2 (tt), 1 (ss),
4 (ff), 0 (ss_cold) and 3 (ff_hot_low).

Model bench time and ring flicker
---------------------------------

Ring flicker counted by stack
   The jitter bench sensed one current into each held ring node and weighted
   its flicker by one amplitude over the cycle. The n and p stacks conduct in
   opposite halves of the cycle, where the ISF has opposite signs, so their
   independent flicker could cancel in the weighted mean. Each ring .noise run
   now keeps every transistor's own density, and the ring's n and p
   transistors are summed in power apart. The bench stops if the two sums miss
   the node's whole density by more than 1%. Each stack's flicker is weighted
   by the node's ISF on its own and the stacks are added in power. In the unit
   test, two sources on for half a cycle each under an ISF whose mean is -0.1
   of its swing give the sum of the two halves, where one amplitude for the
   node reads 20.6 times low.

   On the extracted ring at ss the n stacks carry most of the flicker, and the
   split raises the ring's flicker weight only 1.3 times against one
   amplitude, so this ring had not been hiding much. The untrimmed estimate is
   10.17 ps against the 12 ps of the specification (``weylock-bench model-full
   --corner ss`` by hand on the extracted ring, an estimate from simulated
   sensitivities and .noise):

   .. list-table:: Jitter at ss by source, untrimmed (model bench, extracted ring)
      :header-rows: 1

      * - Source
        - ps rms
      * - ring n stacks through the ISF
        - 5.10
      * - ring bias diode
        - 5.06
      * - ring p line
        - 4.40
      * - V-to-I after the reference filter
        - 4.39
      * - ring p stacks through the ISF
        - 2.55
      * - R1
        - 1.85
      * - filtered fixed lines
        - 1.50
      * - charge pump
        - 0.92
      * - dividers, PFD and reference, bias of Icp, VCO reference
        - 0.28 together

Model bench within its CPU budget
   The pump-mirror fault reruns the whole model bench at every corner, so the
   bench must stay short: at most 6 CPU minutes at tt and ff and 10 at ss with
   the jitter runs. Before this change CI measured 7.6, 27.8 and 9.9 minutes.
   The oscillator runs took about three quarters of the block runs and the
   kick and gain runs of the ring most of the jitter runs, both at about 2 CPU
   seconds a simulated nanosecond of the extracted ring. The following were
   cut:

   * Block runs: each band is still run at the window's ends and middle, which
     the band search counts, but a band that holds 800 MHz gets only the four
     points of the 0.05 vdd grid nearest its lock point instead of all ten.
     Kvco at the lock point depends only on those, and these points alone
     from the tt tables before the change gave the same Kvco. The runs are
     18 ns long instead of 25 ns, with the frequency read from the ring's own
     output over the last 12 ns. Read from div2's output (335b9bf), the lowest
     band at ss had only one period in that window, so the run failed.
   * Kicks: 8 a node instead of 24, 3.618 instead of 4.618 cycles apart, after
     12 ns instead of 30 ns. The kicked edges settle within 0.07 ps of their
     final shift 1.5 cycles after a kick. Taking the first kicks of the
     untrimmed runs, 8 a node moved the ring's white weight by -4% and its n
     stack flicker by +4%, while 6 or 7 moved them by 13 to 26%. Six or eight
     bias points instead of 12 moved the n stack flicker by 5 to 15%, so all 12
     were kept.
   * Gains: one ngspice process, windows of 10 to 18 ns instead of 35 to 60 ns,
     and each gain taken from a shared unstepped run and a +step run. The
     shorter window moved the gains by 0.3% at most.
   * Ring .noise at five points a decade, and ngspice's plots dropped after
     every run, since each keeps all device densities (5 GB over 36 runs).

   .. list-table:: Model bench before and after (signoff sim unless noted, shared machine)
      :header-rows: 1

      * - Run
        - CPU minutes
        - Figures
      * - tt before, 4c794ba
        - 14.83
        - bandwidth 1.665 and 2.011 MHz, peaking 1.280 and 1.132 dB, lock 17.73 to 19.47 us, no miscount
      * - tt after, 335b9bf
        - 9.14
        - bandwidth 1.667 and 2.010 MHz, peaking 1.279 and 1.133 dB, lock 17.91 to 19.47 us, no miscount
      * - tt after, 2b6ad3e
        - 10.81
        - bandwidth 1.654 and 2.003 MHz, peaking 1.285 and 1.135 dB, lock 17.89 to 19.43 us, no miscount
      * - ss untrimmed, ``weylock-bench model-full`` by hand
        - 58.00, of which 46.59 jitter runs
        - jitter 10.17 ps, bandwidth 1.859 MHz, peaking 0.994 dB, lock 19.71 to 22.69 us
      * - ss after, 2b6ad3e
        - 24.53, of which 14.34 jitter runs
        - jitter 9.99 ps, bandwidth 1.865 MHz, peaking 0.992 dB, lock 18.71 to 22.09 us
      * - ff after, 2b6ad3e
        - 10.56
        - bandwidth 2.274, 1.584 and 1.634 MHz, peaking 1.267, 1.624 and 1.589 dB, lock 16.71 to 17.63 us, no miscount

   These runs shared the machine with other work, which inflates CPU time. The
   tt run before the change took 14.83 minutes here against 7.6 in CI, so the
   figures above read about twice CI's. Scaled by that ratio the bench comes to
   about 5.5 at tt, 5.4 at ff and 12.6 at ss, so ss is still over its 10
   minutes until CI measures it. The trimmed estimate at ss is 1.7% under the
   untrimmed one, within the 5% allowed. The untrimmed run was made before the
   block runs were cut, and ``weylock-bench model-full --corner ss`` repeats
   its jitter plan on the current block runs.

   A further cut was not tried for lack of time. The gain steps could ride on
   the kicked runs after their last kick, which would save the separate gain
   runs, about 3 of the 14.3 minutes of jitter runs at ss.

Monitor bench run time
----------------------

Where the time goes
   The step of a monitor deck at reltol 1e-4 is set by the edges in the two
   chains and not by the maximum step, and each time point costs about four
   Newton iterations over the whole monitor. In a replay deck of six
   reference cycles at tt (by hand), a cycle took about 230 time points:
   about 110 for the rising edges, 110 for the falling ones and the rest
   between them, and a 4 ns maximum step in place of 1 ns saved only 3% of
   them. A ring period in a calibration run took about 120 points. The CI run
   of dd3f841 took 26.7, 24.1 and 30.1 CPU minutes at tt, ss and ff.

Supply run
   The two supply runs stepped at 5 ps for 80 ns, 16,053 points each, most of
   them between edges. The first edge after the operating point gave the same
   chain delay as the later three within 0.03 ps (1059.48 ps against 1059.45
   to 1059.51 ps at tt, 18 mV low), so each run now holds one reference edge
   at 2 ns and ends at 8 ns (1,614 points).

Calibration runs
   From the operating point the prescaler's first rising edge comes 0.5 ns
   after the ring's first edge (2.92 ns at tt), and the prescaler period that
   starts there matched the next two within 0.01%. Each calibration run now
   takes its whole prescaler period from that edge and ends 17.5 guessed ring
   periods after cal rises, where it ran for 2.1 prescaler periods after
   10 ns. A run that shows no whole prescaler period is repeated over 34 ring
   periods, so every code still gets the 16-ring-period check. The span runs
   at codes 0 and 127 fell from 13,425 to 6,660 points.

   In the CI run of 89c8645 all 16 sweep codes at ss and at ff showed no whole
   prescaler period in the short run and ran again over 34 periods. The
   prescaler has no reset and starts from its operating point, whose state
   differs from corner to corner, so its first rising edge can come up to 16
   ring periods after the ring starts. Every calibration run now lasts 34
   guessed ring periods from the start of the ring, as long as the repeats
   were, and the short run with its repeat was removed. The bench at tt after
   this change (signoff sim at commit e6c53ec, by hand, beside a CI run)
   read sigma_error_pct 5.93, step_ps 5.53, span_ps 701.7 and supply_ps_per_mv
   0.0448 in 42.2 CPU minutes, against 5.82, 5.53, 701.8 and 0.0448 with the
   short runs. At ss and ff the repeats of the CI run are the same decks as the
   new runs, so their figures carry over.

Plateau search
   The plateau search first probes the two ends of 16 codes about the coarse
   search's code, each from its own operating point and side by side, because
   a sweep of 16 adjacent codes needs no other code. This took 1,763 points at
   tt. The widening search by strides (about 40 probe cycles and a refinement)
   is kept for a distribution wider than 16 codes.

Coarse search with fewer cycles
   A coarse search of two reference cycles from the operating point at a 1 ns
   maximum step, where the bench runs three at 200 ps, ended at code 72
   instead of 74 at tt. The replay then recovered 10.93 ps at a step of
   5.41 ps, but its mean sat 9.67 ps from the turnover, past the mean check's
   1.5 codes (tt, by hand), so the coarse search was left as it was.

Shorter sample period
   A replay deck at code 64 (tt, by hand) with the reference at 5 ns and at
   3 ns took 10% and 33% fewer Newton iterations a cycle than at 20 ns,
   because the rising and falling edges then overlap. Over the first few
   cycles the clock lead over the data edge moved by about 25 ps, which would
   move the turnover away from the coarse search and need settling cycles at
   every code. The sample replay keeps its 20 ns period. A loosened transient
   tolerance (trtol 25) moved the clock path by 10 to 27 ps and was not used.

Sweep ends off the plateaus
   The differentiation took a first point at one count and a last point at
   all but one count as plateaus, so a sweep that missed the set's earliest or
   latest edge read 14 to 21% low with no error. The replay is noiseless, so
   the first point must now read exactly zero and the last exactly one, while
   a fall of one count inside the sweep is still taken as counting noise. The
   sweep's end codes are the codes that the plateau search probed with the
   set's earliest and latest displacement.

Figures
   The table compares the CI run of dd3f841 with the bench at tt by hand after
   this change (schematic, on a machine loaded with about twelve other
   simulations, so its CPU minutes are high). The ss and ff rows were not run
   again. The recovered mean sat 0.72 ps from the turnover, and the clock lead
   moved 1.002 times the calibrated delay. The lower sigma error comes with a
   sweep of codes 66 to 81, where the CI run swept 65 to 80, and it was not
   traced further.

   ==================  ===============  =======  =======  ================  ===========
   Run                 sigma_error_pct  step_ps  span_ps  supply_ps_per_mv  CPU minutes
   ==================  ===============  =======  =======  ================  ===========
   tt, CI of dd3f841   12.6             5.54     702      0.045             26.7
   tt, this change     5.82             5.53     701.8    0.0448            43.6
   ==================  ===============  =======  =======  ================  ===========

   Counted from the ngspice logs, the bench now simulates about 173,000 time
   points at tt against about 262,000 before (cal and plateau counts before
   are estimated from their run lengths), so it should take about 18 CPU
   minutes a corner on the CI machine. The sample replay of 528 cycles
   (116,021 points) is two thirds of that, and the calibration (37,670
   points) most of the rest. Neither can shrink much while the latch
   decisions need reltol 1e-4 and all 512 decisions are replayed, so the bench
   does not reach its budget of 8 CPU minutes a corner.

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

Pump, osc and start bench run time
----------------------------------

Where the time goes
   The decks of the CI run of 0473702 were run again by hand at tt with
   ngspice's ``rusage``. The pump bench's lock-point deck took 7,416 time
   points and 27,244 Newton iterations over its 245 ns, 91% of the bench's
   CPU time. Its hold and hold-loop decks took 6.6 and 14.4 s. Each
   of the osc bench's 16 runs held about 1,320 points over its 25 ns, because
   the 20 ps maximum step and not the ring's edges set the step. A
   start-bench count took two runs of 766 points each. The machine ran eight
   to fourteen other simulations throughout, and the CPU time of one deck
   moved by up to two times with that load, so the figures before and after
   in this section are compared on decks run side by side.

Pump bench
   After the feedback switches between early and late, the charge a cycle
   still creeps by about 1% a cycle (0.918 to 0.980 fC over six late cycles
   at 0.25 vdd, tt). From the CI waveforms, one measured cycle after one
   settling cycle each way gives a lock point within 0.9 ps of four after
   two, always smaller in magnitude. The bench now runs two cycles each way,
   85 ns in place of 245 ns. The reset pulses and the hold runs did not move,
   and the pump gain, a progress line, reads about 3% lower.

Mismatch samples
   A sample is judged on ``phase_offset_ps`` alone, and signoff tells the
   bench that it runs one by setting ``SIGNOFF_SEED``. A sample now stops
   after the lock-point deck, which is the deck that gave its figure before,
   and the hold and hold-loop decks run at the corners only. The hold
   margin's spread over the ten samples (56.9 to 57.9 deg in the CI run of
   0473702) is then no longer measured.

   A sample still takes 0.8 to 1.2 CPU minutes on this machine, against a
   budget of 0.5. Less would need the settling cycle left out, and the first
   cycle after the PFD's release reads the lock point about 2 ps (5%) low at
   tt, so the bench keeps it.

Osc bench
   Each run now steps the band bits through the eight bands at one end of
   the window, so the two ends take two runs in one ngspice process in place
   of 16. A band is measured over whole pairs of ring periods, because div2
   loads alternate periods differently (929 and 932 ps for band 0 at the
   foot of the window, tt and -40 C). Its window starts 3 ns after its step,
   and the first band's window starts 12 ns into the run. Each band first
   gets 8 ns, and the bands that show no whole pair there are run again
   with 17 ns each in a second process. The V-to-I's operating point at the
   window's top now runs in the first process.

   With 1.5 ns after each step and the first window at 7.5 ns, band 0 at the
   foot of the window and band 4 at its top read 0.25% and 0.27% fast at ss
   and 125 C. There the ring settles within 0.1% only 11 ns after its start,
   and 2.5 ns after the step to band 4, where all three bits switch. The
   longer times above fixed both. A larger maximum step saved little: at
   40 ps the runs of the fast bands still took 80 to 90% of their Newton
   iterations and read 0.1 to 0.4% slow. Static runs cut to 15 ns read up to
   0.25% fast at ss and 125 C and left the slow bands at full length.

   With the fault ``vco_band_bits_swapped`` on the extracted ring the bench
   by hand at tt and 27 C read an overlap of -115.1%.

Start bench
   The maximum step of a count's ring runs went from 20 to 30 ps. Both runs
   of a count take the same steps, so the drift, their difference, keeps its
   resolution, while the ring runs 0.1 to 0.25% slow in both (757.50 against
   758.19 MHz at count 0, ff). At 40 ps the ring ran up to 0.7% slow, and at
   count 0 at ff the two runs took different steps and read 0.025% apart.
   Two rings side by side in one deck, with one shared step, took as many
   Newton iterations as the two runs, but 35.7 s of CPU against 15.0 s for
   the two runs at the same 40 ps step (count 1, ff), and were not kept. The band search took the same bands as in CI at
   every corner.

Results
   The figures before are from the CI run of 0473702. The figures after are
   from ``signoff sim`` with ``-j 1`` on this branch (pump at ace8a29, osc at
   455f8fe, start at b7447f2), on the extracted ring beside the schematics of
   the other blocks. CPU minutes are the benches' own "took" lines, on the
   machine loaded as above, and the CI run of 0473702 printed none for the
   pump and osc benches. Run side by side by hand, the lock-point deck of CI
   at tt took 2.36 CPU minutes and the new one 0.81, the osc decks of CI at
   tt and -40 C 2.63 and the new ones 1.59, and count 1 of the start bench
   at ff 18.1 s before and 14.8 s after.

   ============  ===============  ==================  ==============  ===============  ===========
   Run           phase_offset_ps  reset_pulse_ps      hold_error_mv   hold_margin_deg  CPU minutes
   ============  ===============  ==================  ==============  ===============  ===========
   tt            39.69 / 39.48    229.5-241.2 / same  3.00 / 3.00     57.19 / 57.19    - / 1.46
   ss            49.58 / 49.25    294.9-308.1 / same  3.16 / 3.16     55.98 / 55.98    - / 1.36
   ff            29.05 / 28.99    181.7-192.4 / same  2.96 / 2.96     56.24 / 56.24    - / 1.39
   tt, sample 1  52.22 / 51.64    229.5-243.9 / same  2.94 / not run  57.92 / not run  - / 1.21
   tt, sample 2  35.76 / 35.61    232.1-239.8 / same  3.65 / not run  57.52 / not run  - / 1.14
   ============  ===============  ==================  ==============  ===============  ===========

   The osc rows are the worst of -40 and 125 C. No band moved by more than
   0.12% (band 2 at the foot of the window, ff and 125 C), and most by less
   than 0.05%. The V-to-I's operating point read as before.

   ======  ===============  ================  =============  ==========================
   Corner  range_low (MHz)  range_high (MHz)  overlap (%)    CPU minutes, -40 and 125 C
   ======  ===============  ================  =============  ==========================
   tt      311.7 / 311.7    1559.6 / 1559.5   26.62 / 26.66  2.07, 1.47
   ss      225.1 / 225.1    1108.7 / 1108.6   24.45 / 24.43  2.33, 1.56
   ff      438.2 / 438.6    2208.8 / 2208.5   26.67 / 26.52  1.98, 1.75
   ======  ===============  ================  =============  ==========================

   ======  ===============  ===========
   Corner  start_drift_pct  CPU minutes
   ======  ===============  ===========
   tt      1.3e-7 / 1.6e-6  2.12 / 1.65
   ss      3.5e-6 / 3.1e-6  2.30 / 1.11
   ff      1.4e-5 / 8.3e-6  3.17 / 2.43
   ======  ===============  ===========

   The pump's corner runs meet their budget of 1.5 CPU minutes even on this
   machine, and its samples miss 0.5. The osc bench takes about 60% of its
   CPU time before and misses its budget of 1.2 CPU minutes a temperature
   end on this machine, and the start bench 75 to 80% and misses 1.5 at ff.
   Both are bound by the Newton iterations of the extracted ring at the steps
   kept here.

Ripple bench run time
---------------------

The ripple bench took 14.5, 15.7 and 18.1 CPU minutes at tt, ss and ff in the
CI run of 0473702, against a budget of 3 (4 at most). Its band sweep took 3 to
4 of them and its open-loop run and pair of whole-deck runs 11 to 15. Every
figure below is from the extracted ring with the other blocks' schematics.

Band search
   The bench no longer sweeps all eight bands. Short runs of the oscillator deck
   (15 ns, timed on clk_out from 7 ns, or from 3 ns for a band below about 400
   MHz) measure bands 2 and 3 mid-window, then walk one band at a time until two
   neighbours hold 800 MHz between them, and all eight are measured if the bands
   are out of order. The chosen band's curve is then measured one grid point at a
   time outwards from the middle until 800 MHz is held. This took 3, 6 and 4 ring
   runs at tt, ss and ff, where the sweep took 10, 16 and 10. The runs keep the
   whole deck's 20 ps maximum step, because at 50 ps band 4 at ff ran 0.42% slower
   (757.2 against 760.4 MHz), which would have moved the preset past the open-loop
   run's 0.2% correction. At ss the short runs read the band 0.25% faster than the
   sweep's 25 ns runs did, so the open-loop run moved the preset once (796.8 to
   799.96 MHz).

One start for both runs
   Both runs of the pair used to simulate the ring's start from its enable,
   34 ns of the whole deck each, and the open-loop run did it a third time.
   The open-loop run now saves every node and writes a binary raw file, and
   both runs start from its node voltages at the last time point 1 ns before
   the PFD enable, given as ``.ic`` lines. The bench's own drivers (the
   reference, enables and supply sources) are left to the operating point, the
   enable source of the ring is held high, and the filter's two nodes go in as
   the preset. The open-loop reference makes one pulse at 10 ns, which times
   its driver, and then stays low, so that the pair's reference can start from
   any later state. The open-loop run lasts 40 ns instead of 55 ns. Where it
   holds no feedback edge after 30 ns, the next one is predicted from the last
   one and the ring's frequency from 27 ns on. The runs still agree exactly
   before the PFD enable. The MOSFET body nodes are not in the state, so both
   runs take the same small step at their start, which their difference
   removes. The operating point of the pair now converges at once, where at ff
   the open-loop run's own operating point still fails gmin stepping and takes
   about 6,300 iterations (58 of its 63 s by hand on the loaded machine).

Compared span
   The edges were compared over six reference cycles (120 ns). They are now
   compared over one ripple period and 5 ns of the ring's lag (85 edges from
   the PFD enable), and the runs count five reference cycles. Over the CI
   pairs of 0473702 the 85 edges read the same figures as the 97 (333.62,
   449.41 and 230.33 ps), with the largest displacement at edges 79 to 82, so
   the ring's lag is about 2.5 ns. Over exactly one period (81 edges) they read
   332.66, 446.53 and 230.33 ps.

Maximum step
   The CI pair of 0473702 at ff was run again by hand at a 50 ps maximum step.
   It reads 234.81 ps against 230.33 ps at 20 ps, but single edges of the
   difference move by -44.9 to +16.8 ps, and the difference jumps by up to
   54.7 ps from one edge to the next against 4.4 ps at 20 ps. That is noise of
   the size of the 30 ps row, which the regulated ring must be judged
   against, so the pair keeps 20 ps. Over 60 ns of the whole deck at tt, 35 ps
   and 50 ps saved 24% and 31% of the Newton iterations (9,598 and 8,724
   against 12,709), because the ring's edges, not the maximum step, set most
   time points.

Results
   The figures before are from the CI run of 0473702, where eight benches ran
   side by side. The figures after are from ``signoff sim signoff/weylock.toml
   ripple --corner C -j 1``, run once at each corner one after the other (tt
   and ss at 7d6e900, ff at ece3365, which only also deletes a raw file) on the
   shared machine at a load average of 8 to 12 on 8 cores. The CPU minutes are
   the bench's own lines, before and after the change. The whole deck's part
   holds the open-loop run and the pair.

   ======  ========  ========  ===========  ============  ============
   Corner  dj_pp_ps  dj_pp_ps  Band search  Whole deck    Whole bench
           before    after     CPU min      CPU min       CPU min
   ======  ========  ========  ===========  ============  ============
   tt      333.62    334.56    3.54 / 0.34  10.91 / 6.31  14.45 / 6.65
   ss      449.41    444.27    4.08 / 0.79  11.60 / 8.40  15.68 / 9.19
   ff      230.33    227.72    2.95 / 0.56  15.18 / 8.34  18.13 / 8.89
   ======  ========  ========  ===========  ============  ============

   Of the whole deck's part after the change, the open-loop run took 1.24,
   2.88 and 1.92 CPU minutes and the pair 5.07, 5.52 and 6.42. At ss the
   open-loop run ran twice to move the preset, and at ff its operating point
   failed gmin stepping and took source stepping. The figure moves by +0.9, -5.1 and
   -2.6 ps. The edge difference runs from -258.1 to +76.4 ps at tt (CI -258.8
   to +74.9), -355.3 to +89.0 ps at ss (CI -353.8 to +95.7) and -166.7 to
   +61.1 ps at ff (CI -165.5 to +64.8). At ss the moved preset starts the
   quiet run nearer lock, and its own TIE falls from 44.2 to 24.5 ps peak to
   peak. The stretch row of 30 ps is missed as before.

Budget not met
   The bench takes 6.7 to 9.2 CPU minutes a corner on the loaded machine,
   about 4.5 to 7.5 on a quiet one, against its budget of 3 (4 at most). The
   pair alone is 218 ns of the whole deck at a 20 ps step, which is about
   4.2 CPU minutes at 22 ms a time point on a quiet machine. A shorter span
   would no longer hold one whole ripple period and the ring's lag, and a
   larger step gives edge noise of the size of the row, so neither is used.
   The idle monitor, 72% of the deck's CPU, stays in the deck. What is left to
   gain is the open-loop run (40 ns and its operating point) and 3 to 6 ring
   runs, together 1.6 to 3.7 CPU minutes here.

Model bench run time, second pass
---------------------------------

Where the time went
   In the CI run of 0473702 the model bench took 8.14, 21.98 and 10.63 CPU
   minutes at tt, ss and ff, of which 15.21 were the jitter runs at ss. The
   budget is 4 minutes at tt and ff and 10 at ss on a quiet machine, because
   the pump-mirror fault reruns the bench at every corner. An oscillator run
   of the extracted ring costs about 8 CPU seconds for 18 ns, nearly all in
   device evaluation at the 20 ps step, so joining runs into one process or
   one deck saves only the 3 s of expansion that the bench already shares.

Oscillator runs
   The runs stop at 13 ns instead of 18 ns, and the frequency is taken over
   the whole periods from 6 ns on. The ring's period still creeps by about
   1% between 5 and 9 ns after enable at ss, so the window cannot start
   earlier. The lowest bands at ss (band 6 and 7 at the window's bottom) have
   only their first whole period before 13 ns, and that period is then taken.
   Read this way from the CI waveforms of 0473702, the tables moved by 0.11%
   at most at tt, 0.28% at ss and 0.04% at ff against the 18 ns runs.

Divider runs
   The step is capped at a twentieth of the clock period instead of a
   fiftieth. At ss, caps of a 25th and a 10th gave the same counts, period
   ratios within 1e-5 and the same 349 ps delay in 0.7 and 0.5 of the CPU
   time.

Kick runs
   The kicks run at reltol 1e-4 instead of 1e-5. On the 8 kicks of n1 at ss
   the shifts moved by 0.034 ps at most, where a doubled maximum step moved
   them by up to 0.41 ps. The gain runs keep 1e-5: at 1e-4 the ring's gain
   to its p line moved by 7%, and five copies of the ring in one deck at 1e-4
   moved the bias gain by 7% and took more time than five runs.

Tried and not kept
   The pump's DC sweep with itl2 raised to 200 skipped gmin stepping and saved
   13%. KLU on the same sweep took six times longer. Two points a decade in
   the ring's .noise runs saved 20% of that 1.5-minute run, and six kicks a
   node instead of eight had moved the ring's weights by 13 to 26% in an
   earlier trial, so eight were kept.

Jitter against the full plan
   The full plan (``weylock-bench model-full --corner ss`` by hand at
   1198dcc, estimate from simulated sensitivities and .noise on the extracted
   ring) gives 10.15 ps on the current circuits. Its process stopped after its
   gain runs, so its bias, pump and edge noise runs and the estimate were
   finished by the same commit's bench on the same run folder, reusing the
   runs that had ended. Its kick runs took 26.8 CPU minutes. The trimmed plan
   gives 9.91 ps after this change, 2.4% under the full plan, and 10.04 ps
   before it (CI), 1.2% under.

.. list-table:: Model bench before (CI run of 0473702) and after (signoff sim at c5814bf, one core, load average 11 to 13 on 8 cores)
   :header-rows: 1

   * - Run
     - CPU minutes
     - Figures
   * - tt before
     - 8.14
     - bandwidth 2.282 and 1.754 MHz, peaking 1.046 and 1.236 dB, lock 17.85 to 19.95 us, no miscount
   * - tt after
     - 5.08 (oscillator 3.15, divider 0.99)
     - bandwidth 2.270 and 1.753 MHz, peaking 1.049 and 1.237 dB, lock 18.11 to 20.01 us, no miscount
   * - ss before
     - 21.98, of which 15.21 jitter runs
     - bandwidth 2.442 MHz, peaking 0.857 dB, lock 20.23 to 22.29 us, no miscount, jitter 10.04 ps
   * - ss after
     - 15.05, of which 8.98 jitter runs (kicks 4.64)
     - bandwidth 2.425 MHz, peaking 0.859 dB, lock 20.29 to 22.31 us, no miscount, jitter 9.91 ps
   * - ff before
     - 10.63
     - bandwidth 1.809 and 1.636 MHz, peaking 1.479 and 1.587 dB, lock 16.95 to 18.23 us, no miscount
   * - ff after
     - 5.62 (oscillator 3.55, divider 0.98)
     - bandwidth 1.812 and 1.637 MHz, peaking 1.477 and 1.587 dB, lock 16.81 to 18.23 us, no miscount
   * - tt after, pump-mirror fault
     - 4.81
     - bandwidth 6.94 and 5.82 MHz, so the bandwidth row fails, peaking 2.31 and 1.61 dB, lock 17.99 to 18.91 us

The bench is still over its budget at ss. What is left there is the
oscillator runs (3.65 CPU minutes for 28 runs), the kick runs (4.64) and the
gain and ring noise runs (3.41), each set by the extracted ring's device
evaluation at a step that its figure needs. These runs shared the machine
with a load average of 11 to 13 on 8 cores, so a quiet machine will likely
take less CPU time.

Monitor bench CPU budget
------------------------

Cost of a replay cycle
   A replay deck of 16 reference cycles at ff (by hand, on the shared machine)
   took 311 time points a cycle, 26% of them rejected, and 1,275 Newton
   iterations at about 2.7 ms each, 77% of it in device evaluation. The 528
   cycles of the sample replay therefore need about 670,000 iterations, about
   30 CPU minutes, where the budget of 6 CPU minutes a corner holds about
   150,000 for the whole bench.

Prescaler start in the calibration runs
   The prescaler has no reset, so each calibration run lasted 34 ring periods
   to hold one whole prescaler period from any starting state. The runs now
   hold its four toggle stages high through the operating point (``.ic``), so
   the ring's first rising edge ripples through all four and raises mon_clk at
   2.73 ns at ff, where the free operating point gave 13.5 ns. A run lasts
   18.5 guessed ring periods, and a code that still shows no whole period is
   run again over 34. Every code keeps its check of 16 ring periods. At code 72
   the prescaler period gave 2.68933 ns against 2.68834 ns from the later
   window of a 34-period run, and the step over codes 72 to 87 came out 0.26%
   smaller (ff, by hand). The span runs use the same start.

Code bits set by alter
   The coarse search and the calibration runs changed the code with
   ``alterparam`` and ``reset``, which expand the kit's models again for every
   run (27 runs a corner, 2 to 3 s of parsing and expansion each at ff). The code bits are now
   plain sources that the control block sets with ``alter`` in one expanded
   circuit. The coarse search still ends at code 80 and the plateaus at codes
   72 and 87 at ff, as in CI.

Two lanes
   The replay held one core for about 30 minutes at ff in CI, over the 20
   allowed for any bench. Calibration and replay now run in two lanes of eight
   codes, with one ngspice process at a time in each. The upper half's replay
   starts from its own operating point, as the first code does, and the first
   cycle of each block settles it. At ff each replay lane took 14 minutes of
   wall time on the loaded machine.

Tried and not used
   Each change below was run at ff by hand and compared with the same deck at
   the bench's settings.

   ==============================  ====================  ========================  =============================================
   Change                          Deck                  Newton iterations         Result
   ==============================  ====================  ========================  =============================================
   Replay period 5 ns, not 20 ns   17 cycles, code 79    20,334 against 22,620     clock lead over the data edge moved from
                                                                                   -31 to +10 ps, every decision read one
   Replay at reltol 1e-3           16 cycles, code 72    18,128 against 20,399     half the time points, 8.5 iterations each
   Replay with gear                16 cycles, code 72    26,661 against 20,399     more time points
   Replay with bypass=1            17 cycles, code 79    32,662 in 55% of the CPU  clock and data crossings lost
   Calibration at reltol 1e-3      codes 72 and 87       7,384 against 15,120      periods 0.71% and 0.79% longer, step 2.2%
                                                                                   larger
   Calibration tmax 20 a period    code 72               15,346 against 15,120     no fewer time points, period moved 0.09%
   Calibration tmax 10 a period    code 72               15,533 against 15,120     no fewer time points, period moved 0.12%
   ==============================  ====================  ========================  =============================================

   A faster replay does not sample at the delays of the 50 MHz sweep. At 5 ns
   the clock lead over the data edge settled 41 ps away from its value at
   20 ns, so the period stays 20 ns.

Sample count
   The recovered sigma of a fixed set depends on where the code grid falls.
   For the committed 32-edge set on a grid of 4.9 to 5.6 ps with a random
   offset, the error has a mean of +1.2% and a standard deviation of 1.9%
   (largest 5.2%), from a short simulation of the binning alone. In identical
   replay cycles the latch clock's crossing moved by 1.45 ps rms and the data
   edge by 1.28 ps rms (ff, 16 cycles at code 79), so each decision carries
   about 2 ps rms of numerical jitter. With 2 ps of jitter the error's standard
   deviation is 4.4% for the 32-edge set and 6.3% for 16-edge sets, whose 99th
   percentile reaches 17%. With ss at 13.6% in CI, 16 edges would leave no
   clear margin to 20%, so the set keeps its 32 edges.

Figures
   The table compares the CI run of 0473702 with ``signoff sim`` at commit
   b47ceee (schematic), run at ff, tt and ss one after the other on the shared
   machine. Its load average was 11 to 13 during the ff and tt runs and 7 to
   10 during the ss run, so those CPU minutes are high, ff and tt most. In the
   CI run at ss and ff every short calibration run was repeated over 34 ring
   periods, and in these runs none was repeated.

   ======  ===========  ===============  =======  =======  ================  ===========
   Corner  Run          sigma_error_pct  step_ps  span_ps  supply_ps_per_mv  CPU minutes
   ======  ===========  ===============  =======  =======  ================  ===========
   tt      CI, 0473702  5.82             5.53     701.8    0.0448            34.8
   tt      b47ceee      1.73             5.54     702.5    0.0448            32.5
   ss      CI, 0473702  13.59            5.42     695.3    0.0293            44.5
   ss      b47ceee      13.52            5.46     697.6    0.0293            24.0
   ff      CI, 0473702  4.09             5.03     642.5    0.0463            50.1
   ff      b47ceee      2.30             4.99     641.9    0.0463            35.1
   ======  ===========  ===============  =======  =======  ================  ===========

   A second run at ff, with the load average at 7 to 9, gave the same figures
   in 27.5 CPU minutes.

   Every corner swept the same codes as in CI, and the clock lead moved 0.998,
   0.985 and 1.005 times the calibrated delay at tt, ss and ff. The recovered
   sigma fell from 10.58 to 10.17 ps at tt and rose from 9.59 to 9.77 ps at ff.
   The upper half of the replay now starts from its own operating point, and
   the calibration window starts with the ring instead of up to 16 ring
   periods later. Both changes came in one commit, and which of them moved
   sigma was not traced. The three changes were checked one at a time on the
   decks named above, not as separate bench runs.

   The bench does not meet its budget of 6 CPU minutes a corner (8 at most).
   The sample replay is about two thirds of what is left, and each measured
   way to shrink it either moves the latch decisions (a faster period, reltol
   1e-3) or leaves the sigma figure without a clear margin at ss (fewer
   edges). At ff the 16 calibration runs alone take about 240,000 Newton
   iterations, more than the whole budget holds, and the replay about 670,000.

Monitor bench count search
--------------------------

The sample replay no longer reads every edge of the displacement set at every
code. The count of ones at a code is the number of edges that the latch reads
as one, and the latch's decision is monotone in the data edge's offset, so in
rank order (earliest edge first) the readings step once from one to zero. The
bench finds that step by bisection. Each lane runs rounds of replay, and a
round holds, for every code of the lane that is still undecided, one settling
cycle and up to three edges that split the open range of counts evenly. The
33 possible counts take three rounds of 3, 3 and 1 or 2 readings, so a code
needs 10 or 11 cycles where it needed 33. Every reading is still a decision of
the transistor latch in the bench's deck at the 20 ns period, and the deck is
built by the same replay code as before.

The search probes only inside the open range, so it never reads a zero below a
one. The count is still defined for such readings: ranks below the lowest zero
count as ones, ranks above the highest one as zeros, every rank between must
have been read, and the count is the lowest zero's rank plus the ones read
between. That is the count that reading every edge would give. A count that
is still undecided, an unknown edge or an edge read both ways stops the bench.

Settling from rest
   Each round starts from its own operating point. In the first run of the
   search at ss the data path's first edge after the operating point came about
   20 ps late and its second about 10 ps early, and the earliest edge read one
   at codes 61 and 63 (ones 1 0 1 0 2 3 5 11 20 24 28 32 32 32 32 32). The
   bench stopped with "the sweep does not reach both plateaus" after 21.8 CPU
   minutes. The first run at tt, also without it, gave a sigma_error_pct of
   4.74 in 15.9 CPU minutes (load average 4.9 to 5.6). The first code of each
   round now settles for three cycles, which adds 12 cycles a run.

Clock lead check
   The check's lead at a code was the mean over its 32 cycles, whose
   displacements average to zero. The search reads early edges at low codes and
   late ones at high codes, and within a code the data crossing moved a little
   with the displacement. In the first run at tt the mean displacement read was
   -9.5 ps at the lowest codes and +7.9 ps at the highest, and the mean lead of
   the cycles read moved 0.961 times the calibrated delay. Each code's lead is
   now taken at the undisplaced edge, from a fit with one slope against the
   displacement common to all codes, which gave 0.979 on the same cycles (a
   common slope of -0.064 ps per ps). For the whole set the fit gives the plain
   mean. The tolerance stays 5%.

Spread of the recovered sigma
   The same short simulation of the binning as under "Sample count" (grid of
   4.9 to 5.6 ps with a random offset, 3,000 trials, 2 ps rms of independent
   jitter a decision) gives an error of +3.0% with a standard deviation of 4.3%
   for reading all 32 edges, and +1.5% with 4.9% for the search (99th
   percentile 12.9% and 13.3%). With 3 ps of jitter the figures are +5.3% and
   5.3% against +3.0% and 6.4%, and 0.17% against 0.54% of the trials pass 20%.
   These are estimates of the binning and the jitter alone.

Figures
   The table compares the runs of b47ceee under "Monitor bench CPU budget"
   with ``build/bin/weylock-bench monitor --corner C`` at the commit that
   brings in the search (schematic). The ss and ff runs ran side by side, and
   tt ran alone, after them. The load average was 5.2 to 8.6 during the ss
   and ff runs and 3.8 to 6.0 during the tt run, where the runs of b47ceee saw
   7 to 13, so their CPU minutes are not a like-for-like comparison. A run now
   replays 172 to 174 cycles, against 528.

   ======  =======  ===============  =======  =======  ================  ==========  ===========
   Corner  Run      sigma_error_pct  step_ps  span_ps  supply_ps_per_mv  Sweep       CPU minutes
   ======  =======  ===============  =======  =======  ================  ==========  ===========
   tt      b47ceee  1.73             5.54     702.5    0.0448                        32.5
   tt      search   7.16             5.54     702.5    0.0448            66 to 81    21.4
   ss      b47ceee  13.52            5.46     697.6    0.0293                        24.0
   ss      search   0.42             5.46     697.6    0.0293            61 to 76    18.6
   ff      b47ceee  2.30             4.99     641.9    0.0463            72 to 87    35.1
   ff      search   13.60            4.99     641.9    0.0463            72 to 87    21.2
   ======  =======  ===============  =======  =======  ================  ==========  ===========

   The coarse search, the plateau search, the calibration and the span and
   supply runs are unchanged, and step, span and supply came out as before to
   every digit shown, so the sweeps used the same codes (the earlier notes
   record only ff's). The ones at each code were 0 0 1 1 2 3 6 14 25 29 29 30
   32 32 32 32 (tt), 0 0 0 1 2 3 3 11 16 27 28 32 32 32 32 32 (ss) and 0 0 1 1
   2 3 10 12 16 25 29 29 32 32 32 32 (ff). The clock lead moved 0.971, 1.012
   and 0.999 times the calibrated delay, against 0.998, 0.985 and 1.005.

Edge offsets
   ``build/bin/weylock-bench monitor-offsets --corner tt`` by hand at 4c2d216
   (schematic, load average 5 to 10 on 8 cores) ran the search with the edge
   at -150 and +150 ps. It recovered 10.42 ps (4.2%) over codes 38 to 53 and
   11.77 ps (17.7%) over codes 95 to 110, with ones of 0 0 0 1 1 3 4 6 19 25 30
   29 32 32 32 32 and 0 0 1 1 2 4 10 15 17 26 29 31 32 32 32 32. The clock lead
   moved 1.023 and 0.986 times the calibrated delay. The run took 42.4 CPU
   minutes. The +150 ps figure is the nearest to the 20% limit of any run of
   the search so far, inside the 99th percentile of the binning estimate with
   3 ps of jitter a decision. The offsets were not run at ss or ff.

   Every figure stays inside its limit. The sigma error at ss fell from 13.52%
   to 0.42%, so ss is no longer the corner closest to the 20% limit. At ff it
   rose from 2.30% to 13.60%, which is past the 99th percentile of the
   simulation above at 2 ps of jitter and inside it at 3 ps. ff now has the
   least margin, 6.4 points. A single run per corner cannot tell how much of
   the change comes from the search and how much from the sampling luck of one
   run, because both methods scatter by about 4 to 6% a run.

   Of the 1,286 CPU seconds of the tt run, the calibration decks took about
   581 s (both lanes, from their run times), the search rounds 428 s, the span
   runs and the first coarse search 222 s, and the plateau probes and the
   supply run the rest. The bench therefore still does not meet
   its budget of 6 CPU minutes a corner (8 at most), and the calibration is
   now its largest part.

Calibration at every other code (not used)
   Each run's calibration was fitted again offline with only every other
   swept code (8 of 16). The delays at the swept codes moved by at most 0.29,
   0.38 and 0.55 ps (tt, ss, ff), the step by -0.65%, -0.59% and -0.10%, and
   sigma_error_pct by +0.05, -0.37 and -0.12 points. That would halve the
   calibration's CPU time, but the check of 16 ring periods a prescaler period
   would cover only the calibrated half of the sweep, so it is not used. It
   was not run as a bench.

Loop bench CPU time
-------------------

In the CI run of 0473702 the loop bench took 36.5, 33.3 and 37.1 CPU minutes at tt,
ss and ff, against a budget of 10 a corner on a quiet machine (12 at most). At ff the
block runs took 10.33, the settling run 7.85 and the whole deck 18.95 (its open-loop
run and the two ten-cycle runs side by side).

Block runs of the loop alone
   The loop bench ran the model bench's block runs, although the loop reads only one
   band and the divider's delay. CI's ff decks, run again by hand on the shared
   machine, took 99.6 CPU s for the divider at every modulus and its delay, 50.2 s for
   the pump at DC, 21.7 s for the PFD, 0.2 s for the filter and about 12 s for each of
   the 30 oscillator runs. The loop bench now runs its own block runs. Every band is
   run at the window's two ends (16 runs), which place it and give the model's
   parameter check two points a band. The band that the model picks from those is then
   run at mid-window and at those of the four grid points nearest its lock point that
   it has not run yet (4 runs at tt and ff). If the finer table moves the pick, the
   new band is swept the same way. The divider runs
   only its delay at 800 MHz, because its counts at every modulus are a row of the
   model bench. The pump, filter and PFD runs are unchanged, and the picked band's
   table is built from the same points and fits as in the model bench.

   At ff the presets, the filter, the charge gain, the reset pulse, the divider delay,
   the picked band (4) and its six points came out exactly as in CI, and the settling
   run's comparison with the model gave the same 10.26%. The block runs took 5.48 CPU
   minutes against 10.33.

Settling run margin
   The settling run lasts the model's settling time, 0.6 us and the 1 us lock window.
   In CI the transistor PFD and pump settled between 0.12 us before the model and 5 ns
   after it, so a margin of 0.3 us was tried (commit ea2b609). At ff the run lasted
   3.14 us instead of 3.44 us and took 7.07 CPU minutes against 7.85. The shorter run
   hands the whole deck a slightly different vctrl and C1, and the half-difference
   moved by up to 1.0 ps in a cycle (ff, cycle 9: 16.4 ps against 15.4 ps). At ss it
   read 100.3, 94.7 ... 10.5, 2.5 and -4.1 ps against 3.5 and -2.8 ps in CI, so the
   last error lay further past zero than the one before it, and the corner read
   locked = 0. The model's half-difference at ss ends at 7.1 and 0.3 ps, so the loop
   is close to crossing zero within the ten cycles there, and the check has about 1 ps
   of room. The margin is back at 0.6 us.

Maximum step of the settling run, again
   CI's ff settling deck was run by hand at larger maximum steps and compared cycle by
   cycle with CI's run at 20 ps.

   ============  ===========  ===========  ============  ==============  =============
   Maximum step  Time points  CPU minutes  Static error  Largest change  Last cycle
                                                         of a cycle      outside 5 ps
   ============  ===========  ===========  ============  ==============  =============
   20 ps         176048       7.85 (CI)    -9.75 ps                      87
   50 ps         73466        4.06         -12.43 ps     17.6 ps         76
   100 ps        40409        2.51         -11.48 ps     40.7 ps         105
   ============  ===========  ===========  ============  ==============  =============

   The static error moved by 1.7 to 2.7 ps, and the pull-in cycles that the model is
   compared with moved by up to 4% of the 1 ns step, so the run keeps 20 ps.

Maximum step of the ten-cycle runs
   CI's ff ten-cycle decks were run by hand at a 40 ps maximum step. Each run kept 7763
   time points against 12891, but 1488 steps were rejected and Newton took 5.6
   iterations a point (51432 in all), about as many iterations as at 20 ps, where a
   whole-deck run takes about 4 a point. Each run took 8.2 CPU minutes on the shared
   machine against about 8.5 in CI. The ring ran slower, so the common drift ended at +267 ps instead of
   -176 ps, and the half-difference read 96.1, 90.6, 84.8 ... 14.4 ps against 100.0,
   92.5, 81.7 ... 10.2 ps. The runs keep 20 ps.

Results
   The figures before are from CI at commit 0473702. The other columns are from
   ``signoff sim signoff/weylock.toml loop --corner C -j 1``, one corner after the
   other on the shared machine, with a load average of 9 to 12 on its 8 cores: the
   0.3 us margin at commit ea2b609 (ff, tt, ss) and the kept design at commit ca79b16
   (ss). All simulate the extracted ring, and the settling run's behavioural
   oscillator is fitted to it. At ea2b609 every corner's block runs gave exactly CI's
   presets, filter, charge gain, reset pulse, divider delay, band, preset and gain, so
   at ca79b16 the settling run and the whole deck of tt and ff are CI's decks. They
   were not run again there.

   ===============  =========  =========  =========  =========  =========  =========  =========
   Loop figure      tt CI      tt 0.3 us  ss CI      ss 0.3 us  ss kept    ff CI      ff 0.3 us
   ===============  =========  =========  =========  =========  =========  =========  =========
   locked           1          1          1          0          1          1          1
   phase_error_ps   16.77      17.30      32.24      33.00      32.24      9.76       10.12
   spur_dbc         -95.00     -97.74     -92.35     -92.54     -92.35     -91.53     -93.48
   power_mw         5.446      5.446      3.970      3.970      3.970      6.780      6.780
   model_error_pct  10.65      10.65      11.52      11.52      11.52      10.26      10.26
   ===============  =========  =========  =========  =========  =========  =========  =========

   The settling run's comparison sets model_error_pct at every corner. The ten-cycle
   runs against the model gave 4.64%, 5.82% and 5.84% at tt, ss and ff in CI, 4.84%,
   5.23% and 6.55% with the 0.3 us margin, and 5.82% at ss with the kept design.

   ===============================  =========  =========  =========  =========  =========  =========  =========
   CPU minutes                      tt CI      tt 0.3 us  ss CI      ss 0.3 us  ss kept    ff CI      ff 0.3 us
   ===============================  =========  =========  =========  =========  =========  =========  =========
   Block runs                       9.75       4.65       7.93       3.34       4.19       10.33      5.48
   Settling run                     9.42       7.46       10.00      7.51       7.87       7.85       7.07
   Open-loop and ten-cycle runs     17.32      12.05      15.37      13.61      11.29      18.95      16.21
   Bench                            36.49      24.16      33.30      24.47      23.35      37.13      28.77
   ===============================  =========  =========  =========  =========  =========  =========  =========

   The open-loop run took 1.20, 1.34 and 1.83 CPU minutes at tt, ss and ff with the
   0.3 us margin. Whole-deck decks of the same length took 16.21 CPU minutes at ff against 18.95
   in CI, so the machine was less loaded than in CI by about that factor.

Budget not met
   The bench misses its budget of 10 CPU minutes a corner. The kept design took 23.35
   CPU minutes at ss on the shared machine, and at tt and ff its block runs took 4.65
   and 5.48 beside CI's settling and whole-deck runs. The whole deck alone takes about
   the whole budget. Its open-loop run and two ten-cycle runs hold about 539 ns, of
   which each ten-cycle run repeats the first 38 ns, because the divider's first rising
   edge comes 37.8 to 38.9 ns after the start at every corner (CI's open-loop runs). At
   tt they hold about 28000 time points, which take about 10.3 CPU minutes at the whole
   deck's 22 ms a time point on a quiet machine, and the settling run and the block
   runs come on top. A 40 ps maximum step saves no Newton iterations, and the idle
   monitor stays in the deck. What would still save time was not tried: a start shared
   by the open-loop run and both ten-cycle runs, which needs ngspice to save and
   restore the whole deck's state, a settling run whose behavioural fdiv edge keeps its
   timing at a larger step, and block runs that step the band bits inside one
   transient.

Loop bench ten-cycle runs from one state
----------------------------------------

The two ten-cycle runs of the whole deck now start from one state of its open-loop
run, as the ripple bench's pair does (see "Ripple bench run time", "One start for
both runs"). The open-loop run saves every node, makes one reference pulse at 10 ns
and writes a binary raw file. Both ten-cycle runs start from its node voltages at its
last time point 1 ns before the PFD enable, which is 6 ns before the first feedback
edge they need, and bring their own reference. They no longer repeat the ring's start
and the first 32 to 33 ns of the whole deck, and their operating point, held by the
``.ic`` lines, converges at once. Each run now holds 209 ns of the whole deck instead
of 241 to 242 ns. The idle monitor stays in the deck. Both benches now share the
open-loop run that keeps its state, the reading of the state from the raw file and
the deck started from it, and the ripple bench's decks are the same as before. Its
run at tt after the change (``build/bin/weylock-bench ripple --corner tt``, commit
1ccd0e1, 9.36 CPU minutes) read dj_pp_ps = 334.56 ps with the edge difference from
-258.14 to +76.43 ps, as at 7d6e900. Its ss and ff runs were not repeated.

Time points
   A ten-cycle run keeps 51 to 53 time points a nanosecond, so its time points fall
   in proportion to its length. At ff a run now keeps 11136 to 11156, where CI's run
   kept 12891 (see "Maximum step of the ten-cycle runs" above). With the open-loop
   run, the whole deck's part holds 24058, 24571 and 25214 time points at ss, tt
   and ff, against about 27300, 28000 and 28700 from the start, 12% fewer. Saving
   every node costs about 9% of the open-loop run: its tt deck, run again by hand
   (``ngspice -b``) beside the ff bench, took 121.7 CPU s with the raw file and
   111.5 s without it.

Results
   The figures before are from the CI run of 0473702. The figures after are from
   ``build/bin/weylock-bench loop --corner C`` with the code of commit 1ccd0e1
   (one comment was added after the runs), run by hand at ss, tt and ff one after
   the other on the shared machine, with a load average of 3.4 to 8.6 on its 8
   cores. All simulate the extracted ring, and the settling run's behavioural
   oscillator is fitted to it. The settling run's figures came out exactly as in CI
   at every corner, so only the ten-cycle runs and power_mw come from changed decks.
   CI's half-difference ended at 3.5 and -2.8 ps at ss and at 10.2 ps at ff. Its
   last two cycles at tt are not in these notes.

   ======================  =======  =======  =======  =======  =======  =======
   Loop figure             tt CI    tt now   ss CI    ss now   ff CI    ff now
   ======================  =======  =======  =======  =======  =======  =======
   locked                  1        1        1        1        1        1
   phase_error_ps          16.77    16.77    32.24    32.24    9.76     9.76
   spur_dbc                -95.00   -95.00   -92.35   -92.35   -91.53   -91.53
   power_mw                5.446    5.446    3.970    3.970    6.780    6.780
   model_error_pct         10.65    10.65    11.52    11.52    10.26    10.26
   Ten-cycle runs, %       4.64     4.72     5.82     6.06     5.84     6.57
   Last two half-          n/a      18.7     3.5      3.7      n/a      16.4
   differences, ps         n/a      13.7     -2.8     -2.5     10.2     10.8
   ======================  =======  =======  =======  =======  =======  =======

   Every corner locks, and at ss the half-difference still ends nearer zero than
   the cycle before it. The ten-cycle comparison moved by 0.1 to 0.7 points and
   stays under the settling run's, which sets model_error_pct at every corner.

   The CPU minutes before are the hand runs of "Loop bench CPU time" at a load
   average of 9 to 12: ss as kept, and tt and ff with the 0.3 us margin, whose
   settling runs were 0.3 us shorter than those kept. CI took 36.49, 33.30 and
   37.13.

   ============================  =======  =======  =======  =======  =======  =======
   CPU minutes                   tt       tt now   ss       ss now   ff       ff now
                                 before            before            before
   ============================  =======  =======  =======  =======  =======  =======
   Block runs                    4.65     4.18     4.19     4.15     5.48     6.07
   Settling run                  7.46     9.27     7.87     7.94     7.07     8.03
   Open-loop and ten-cycle runs  12.05    13.61    11.29    13.85    16.21    15.83
   Bench                         24.16    27.05    23.35    25.95    28.77    29.93
   Process tree, user and sys    n/a      27.08    n/a      25.98    n/a      29.97
   ============================  =======  =======  =======  =======  =======  =======

   The CPU minutes are user and system time of the whole process tree, with the
   bench's own lines for its parts. The open-loop run took 2.32, 1.81 and 1.81
   CPU minutes at ss, tt and ff against 1.34, 1.20 and 1.83 before. On a machine
   this loaded the CPU time of a time point moves by more than the saving (32.6 ms
   in the ten-cycle runs at tt against 22 ms on a quiet machine), so the time
   points are the firmer measure. The bench still misses its
   budget of 10 CPU minutes a corner, and the settling run alone takes 8 to 9 of
   them.

Maximum step of the settling run and the fdiv edge
   The behavioural oscillator's fdiv edge was timed in the ss settling deck of the
   run above, against the edges of its own integrated phase. The deck was run again
   by hand (``ngspice -b``) at a 50 ps maximum step, once as it is and once with
   ``sharp=30`` on the oscillator's instance. At a 20 ps maximum step
   the stage's delay was 147.1 ps with a standard deviation of 0.29 ps (1.17 ps
   from least to most). At 50 ps it was 147.4 ps with 4.54 ps (14.0 ps), so a larger
   step does spoil the edge's timing. With a shaping edge four times slower
   (``sharp=30``) it kept 1.21 ps (6.5 ps) at 50 ps, and the stage's delay grew to
   190.2 ps, which would also move the first error by 48 ps unless the bench's
   guess of that delay moved with it. The static error, however, moved from
   -32.22 ps at 20 ps to -39.10 ps at 50 ps with the edge as it is and to -39.59 ps
   with the slower edge. At ss the shift of about 7 ps therefore comes from the
   transistor part of the deck at the larger step, not from the timing of the fdiv
   edge. This was not run at ff, where the shift at 50 ps was 2.7 ps. Both 50 ps
   runs took 3.5 to 3.7 CPU minutes against 7.94. The settling run keeps 20 ps and
   ``sharp=120``. The static errors above are the mean phase error over the last 50
   reference cycles, read by a script from the runs' waveforms. It reads the 20 ps
   run at -32.22 ps against the bench's -32.24 ps.

Model bench oscillator runs, stepped bands
------------------------------------------

The osc bench now steps the band bits through the eight bands inside one
transient an end (see "Pump, osc and start bench run time"). The same steps
were tried on the model bench's 24 coarse oscillator runs and then left out,
because on the extracted ring they cost as much as the single runs.

Why it does not pay here
   The oscillator runs cost about 0.4 CPU seconds a simulated nanosecond at
   the 20 ps maximum step (0.38 for band 0 and 0.32 for band 7 in 13 ns runs
   at ss), so their cost follows the simulated time and not the number of
   runs. A maximum step of 40 ps took 10 to 25% less time and moved band 0
   at the foot by 0.4%, so the step stays. The single runs are 13 ns
   each, 312 ns for the coarse set at one corner. A stepped run needs 12 ns
   for the ring to settle after enable, 3 ns after each band step, and a
   window of three periods for each band to be sure of a whole pair of ring
   periods. At ss the slow bands need 10 to 16 ns windows at the foot of the
   control window, where the single runs had taken one period. The trial ran
   the foot first with windows of three periods at floors 15% under the ss
   frequencies, then the middle and top in one process with windows of three
   periods at the foot's frequencies, and single runs for any band whose
   window held no whole pair. That is 316 ns at ss, against 312 ns.

Trial at ss
   Both were run by hand (``weylock-bench model --corner ss`` at 151130e,
   the trial as an uncommitted change on it, extracted ring, load average 4
   to 7 on 8 cores) and stopped after the oscillator stage. The oscillator
   stage took 2.36 CPU minutes for the single runs and 2.38 for the stepped
   runs. The fine runs (4 at ss) were the same single runs in both.

   The stepped runs read the settled frequency, which the single runs miss.
   Read from 6 ns on, a single run still carries the start-up creep. In the
   CI waveforms of 0473702, band 0 at the foot reads 942.0 MHz over 6 to
   13 ns and 936.1 to 936.4 MHz over whole pairs from 12 or 14 ns to 18 ns.
   The stepped run gave 936.7 MHz.

.. list-table:: Coarse oscillator table at ss (model bench, extracted ring), single runs at 151130e against the stepped trial, MHz
   :header-rows: 1

   * - Band
     - Foot (0.4275 V)
     - Middle (0.855 V)
     - Top (1.2825 V)
   * - 0
     - 942.0 / 936.7 (-0.57%)
     - 1168.1 / 1165.7 (-0.21%)
     - 1321.6 / 1320.5 (-0.08%)
   * - 1
     - 717.5 / 713.6 (-0.53%)
     - 911.2 / 908.9 (-0.25%)
     - 1052.4 / 1050.8 (-0.15%)
   * - 2
     - 521.5 / 519.2 (-0.44%)
     - 672.0 / 671.2 (-0.12%)
     - 791.3 / 790.7 (-0.08%)
   * - 3
     - 441.6 / 440.2 (-0.33%)
     - 571.8 / 570.7 (-0.19%)
     - 676.9 / 676.8 (-0.02%)
   * - 4
     - 309.0 / 308.9 (-0.03%)
     - 403.1 / 402.7 (-0.09%)
     - 482.9 / 482.5 (-0.08%)
   * - 5
     - 278.9 / 278.9 (+0.01%)
     - 363.9 / 363.6 (-0.08%)
     - 436.6 / 436.5 (-0.04%)
   * - 6
     - 244.5 / 243.9 (-0.22%)
     - 317.8 / 318.0 (+0.07%)
     - 382.5 / 382.5 (-0.01%)
   * - 7
     - 225.6 / 225.1 (-0.20%)
     - 293.4 / 293.7 (+0.09%)
     - 353.5 / 353.5 (+0.01%)

The middle points of the single runs come from the 13 ns reading of the CI
waveforms of 0473702, whose band ends match the bench at 151130e to 0.1 MHz.
The change reaches 0.57%, more than the few tenths of a percent that the
bench may move, and it would leave each band's fine points on the old
reading beside settled coarse points. The bench's loop figures were not run
with the trial.

Fine runs
   A step of vctrl in one run does not settle in a usable time. The deck
   feeds vctrl through 21.8 kOhm and 1.6 pF (35 ns) ahead of the V-to-I's own
   filter. In a run by hand at ss (band 1, the deck of the model bench, vctrl
   stepped from 0.5985 to 0.684 V at 14 ns), the ring went from 801.2 MHz to
   826.8 MHz 35 ns after the step and was still rising, against 843.1 MHz in
   a single run at 0.684 V. The same run read 804.7 MHz from 7.6 ns and
   801.2 to 801.7 MHz from 12.6 to 15 ns at 0.5985 V, so the fine points also
   carry about 0.4% of start-up creep.

Logic flow run time
-------------------

The flow bench (``flow/run``, sky130hd) took 2,429 CPU seconds (40.5 minutes, user time)
in a run by hand at 1198dcc with ``NUM_CORES=1``, on the shared machine with a load average
of 7 to 12 on 8 cores. Its aim is 20 CPU minutes with the logic bench. Pin access runs
twice, once ahead of global routing and again in detailed routing, for about 6 to 9 CPU
minutes each, and each iteration of the detailed router took about 5 to 6 minutes. The
routed block holds 17,891 instances with its fill and tap cells, 854 flip-flops and 3,645
other logic cells, and 496 of the flip-flops are the monitor's point store.

Two changes were run by hand at the same commit and not kept. A core utilisation of 55%
with a placement density of 0.70 took longer than the committed 40% and 0.60. Synthesis
with ABC gave a netlist only 6% smaller in area than ``-noabc``. Routing sets most of the flow's
time, so the lever is a smaller logic: the smaller point store and the clock gates of the
logic in lock (Weylock architecture, Logic), which are not built yet.

Whole transistor loop on the final circuits
-------------------------------------------

``build/bin/weylock-bench loop-whole --corner ss`` and ``--corner ff`` ran by hand at
0e77b13 (extracted ring, whole deck with the idle monitor, from a 1 ns phase error, one
core each at nice 10, beside the CI run of 6777fb6). Both failed the lock that the split
loop bench passes.

* ss: settled within 5 ps at 5.63 us and held 1.36 us, output 800.0008 MHz, but with a
  static error of -183.0 ps (feedback early, against the specification's 150 ps), a spur
  of -58.4 dBc and 3.94 mW. vctrl fell by 2.6 to 3.0 mV/us from 4 us to the end. 199.4 CPU
  minutes.
* ff: settled within 5 ps only at 6.99 us, so it held no lock window (locked = 0), with
  vctrl falling by 9.7 mV/us at the end. 6.63 mW, 241.4 CPU minutes.

Drift of the fixed lines
   The deck ties hold low, so the fixed-line bypasses open when the ring starts at 2 ns.
   A short deck by hand at ss (the start bench's deck, band 1 at 0.5964 V, ring running
   from 1 ns and hold falling at 300 ns, 30 ps maximum step) showed the ring speeding up
   from 797.3 MHz before the release to 802.3 MHz 1 us after it, with vbnf rising by
   2.6 mV/us and vbpf falling by 1.9 mV/us. With the ring stopped the lines stayed within
   0.02 mV. While the bypasses are closed the running ring already moves vbnf by 0.19 mV
   from its operating point. The drift depends on the step: from 320 to 700 ns the ring
   moved by 1.66 MHz at 30 ps (trapezoidal), 1.36 MHz at 30 ps with gear and 0.80 MHz at
   10 ps, and vbnf by 0.78, 0.57 and 0.09 mV. So at least part of it is numerical, from
   the ring's coupling onto the 4 Mohm lines at the loop's step, and part may be real (the
   note after follows it down to a 5 ps step). The split loop bench cannot see it, because
   its settling run holds a behavioural ring and its ten-cycle runs cancel a common drift.

Drift of the fixed lines against the time step
   A deck of the same form was run by hand at 468ba2b: CI's ss start deck of band 1
   (``start_count1``, CI of 6777fb6, 125 C) with vctrl at 0.5964 V, the ring enabled at
   1 ns, hold falling at 300 ns and the run ending at 700 ns, trapezoidal, once at the
   loop's 20 ps maximum step and once at 5 ps, one core each at nice 10. Its ring ran at
   582 MHz (rises 200 to 240), not at the 797 MHz of the deck before, so the two decks'
   figures are kept apart. From 320 to 700 ns:

   ==============  ============  ============  ============  ====================
   Deck            Maximum step  vbnf change   vbpf change   Ring period
   ==============  ============  ============  ============  ====================
   note before     30 ps         +0.78 mV      (not kept)    (not kept)
   note before     10 ps         +0.09 mV      (not kept)    (not kept)
   this note       20 ps         +0.323 mV     -0.516 mV     1.7173 ns
   this note       5 ps          +0.014 mV     -0.002 mV     1.7145 ns
   ==============  ============  ============  ============  ====================

   In each deck the change falls a little faster than the square of the step (8.7 times
   for a third of the step, 23 times for a quarter) and goes toward zero, so the drift is
   an error of the integration at the loop's step, not a current of the circuit: a gate
   line that feeds a ring in periodic steady state carries no mean current. The whole deck
   at ss and ff ran at the 20 ps step, so its vctrl followed a ring that sped up by this
   error, and the type-II loop held the static error that pumps the filter along that
   ramp: 2.6 mV/us on the filter's 33.6 pF needs about 90 nA, which the pump gives at
   about 100 ps of offset (its gain of about 17 uA a cycle at tt, pump bench), on top of
   the lock point (-183 ps in all at ss). The circuit is unchanged. The whole deck at a
   5 ps step would take about four times the 199 to 241 CPU minutes of the runs at 20 ps,
   and it was not run. The split loop bench is not touched by it: its settling run holds
   the behavioural ring, and its ten-cycle runs last 200 ns with the common drift
   cancelled.

Whole deck without the idle monitor
-----------------------------------

The whole decks of the loop and ripple benches, and of ``make loop-whole``, include
``benches/monitor_inputs.spice`` where they included ``circuits/monitor.spice``. It
defines a ``monitor`` with the ports of the real one that holds only the parts on ref,
fdiv and imon: the mon_s2d on the reference and the one on fdiv with the monitor's
enable, the two mon_mux that they drive, and mon_ctrl, which gives the muxes calb and
shunts imon while the monitor is idle. That is 45 of the monitor's 337 MOSFETs. The
other 292 and the DACs' 41 resistors are left out. Instances and nets keep the
monitor's names. The IP's top level is still ``circuits/weylock.spice`` with
``circuits/monitor.spice``, and the datasheet's area and every other bench use it.

The loop bench adds the idle monitor's power itself. Two operating points at the
corner's supply (``benches/monitor_idle.sp``), each with the bias feeding imon and its
other current outputs sunk, hold the whole monitor and the inputs alone, with enable,
calibration and code low and ref and fdiv static. Their supply power differs by the
part that the whole deck leaves out, and power_mw is the mean of the two ten-cycle
runs plus that difference. Both operating points take about 0.04 CPU minutes, so they
run at every corner.

The ring in every run below is the drawn ring's extraction. The layout at 4da69db does
not yet hold that commit's band keepers, so ``make extract`` stops on the mismatch and
``make loop`` cannot run. The extraction was written by ``signoff extract
signoff/vco.toml vco`` against the schematic of 4ab8388, which matches the same
layout, and the benches ran as ``build/bin/weylock-bench BENCH --corner tt``, the
command that ``make loop`` runs after the extraction. The other blocks are
schematics. The machine's load average was 4 to 6 on 8 cores.

Cost of the idle monitor
   The late ten-cycle deck of the loop bench at tt (4da69db, 209 ns from the open-loop
   state at 32.928 ns, 20 ps maximum step) was run by hand as it is and with the
   monitor's inputs in place of the monitor, the removed nodes' ``.ic`` lines dropped,
   side by side at nice 10. The transient CPU time is ngspice's own.

   ==============  =========  ===========  =================  =============  ==============
   Deck            Equations  Time points  Newton iterations  Transient      CPU s per
                                                              CPU s          simulated ns
   ==============  =========  ===========  =================  =============  ==============
   Whole monitor   5949       11324        44507              141.8          0.679
   Monitor inputs  4286       11324        44507              91.2           0.436
   ==============  =========  ===========  =================  =============  ==============

   The idle monitor takes 36% of the deck's CPU time and changes nothing else. The fdiv
   and clk_out edges of the two runs agree within 1.8 and 3.3 fs, and their supply power
   from 20 ns to the end is 5.4439 and 5.4431 mW.

Operating point of the sampler
   The first operating point of the whole monitor read 0.1857 mW at tt against
   0.1457 mW for its inputs, while the two transient decks above differ by 0.85 uW.
   The operating point leaves the sampler's set-reset latch balanced near mid-rail (qb
   at 0.86 V), where it draws 33 to 58 uW over the corners, while every transient
   finds it in one of its stable states. A ``.nodeset`` on q held it at tt but not at
   ss or ff. The deck now pulls q up through 1 kOhm, which sets the latch and carries
   under 1 nA once it is set.

   ======  =============  ===========  ==============  ========
   Corner  Whole monitor  Inputs       Idle monitor    CPU s
           and bias, mW   and bias,    share, uW
                          mW
   ======  =============  ===========  ==============  ========
   tt      0.14660        0.14575      0.847           2.1
   ss      0.11907        0.11788      1.196           2.1
   ff      0.18516        0.18440      0.763           2.7
   ======  =============  ===========  ==============  ========

   These are the bench's two decks run by hand at the commit that keeps the pull-up.
   The bench run after the change (below) used the ``.nodeset``, which gave the same
   whole monitor at tt to 9 digits and an idle share 0.3 nW larger.

Loop bench at tt
   Before is commit 4da69db and after is commit 8d5e22b, one run each.

   =================================  ============  ============
   Figure or CPU line                 Before        After
   =================================  ============  ============
   locked                             1             1
   phase_error_ps                     16.7704       16.7704
   spur_dbc                           -95.0015      -95.0015
   power_mw                           5.44589       5.44589
   Late and early runs, mW            5.452, 5.439  5.452, 5.439
   Idle monitor, mW                   in the deck   0.0008
   model_error_pct                    10.6521       10.6521
   Ten-cycle runs against the model   4.72%         4.73%
   Block runs, CPU min                1.99          2.06
   Settling run, CPU min              4.01          4.55
   Open-loop run, CPU min             0.83          0.55
   Open-loop and ten-cycle runs, min  6.64          3.88
   Idle monitor, CPU min              none          0.03
   Bench, CPU min                     12.64         10.53
   Process tree, user and sys, min    12.66         10.54
   Wall time                          9 min 47 s    8 min 53 s
   =================================  ============  ============

   The half-difference of the late and early runs read 100.4, 94.7, 85.6 ... 18.7 and
   13.7 ps in both. The settling run's deck did not change, so its 0.54 CPU minutes
   more show the machine's spread. The ten-cycle runs fell from 5.81 to 3.33 CPU
   minutes, and the bench now spends 4.55 of its 10.53 minutes in the settling run.

Ripple bench at tt
   The bench ran after the change (8d5e22b) and once more with the whole monitor
   included again, which gives the decks of 4da69db.

   ===============================  ==================  ==================
   Figure or CPU line               Whole monitor       Monitor inputs
   ===============================  ==================  ==================
   dj_pp_ps                         334.564             333.786
   Edge difference, ps              -258.14 to +76.43   -258.40 to +75.38
   Open-loop output, MHz            798.518             798.523
   Band search, CPU min             0.21                0.18
   Open-loop run, CPU min           0.49                0.37
   Open-loop and pair, CPU min      3.28                1.99
   Bench, CPU min                   3.49                2.18
   ===============================  ==================  ==================

   The whole monitor's reading matches the 334.56 ps recorded at 1ccd0e1 and CI's
   335 ps at 6777fb6, where the bench took 10.9 CPU minutes on CI's loaded machine. dj_pp_ps moved by 0.78 ps, where the loop bench moved by
   nothing, so it was traced. The lighter pair started by hand from the whole deck's own
   open-loop state read 334.611 ps (-258.12 to +76.50 ps), so the removed devices
   themselves move it by 0.05 ps. The rest comes from the start. At the open-loop run's
   operating point the balanced sampler draws 22 uA, and behind the ripple bench's
   1 Ohm supply that leaves vdd 22 uV lower and vbpf 18.6 uV lower than in the lighter
   deck. The fixed lines filter that for microseconds, so at the pair's start vbpf still
   differs by 4.4 uV and vbnf by 2.8 uV, and the quiet run's mean period is 1251.5620 ps
   against 1251.5547 ps. The loop bench's supply is 1 mOhm, where the same current moves
   vdd by 22 nV. A 0.32 pF capacitor on vdd in the lighter pair (the whole monitor's
   extra supply capacitance near 1 GHz in an AC run) read 333.224 ps, so the move is
   not a load on the supply either.

Not run
   ``make loop-whole`` uses the lighter deck but was not run, and neither bench ran at
   ss or ff. ``signoff sim`` was not run, because the ring's extraction stops on the
   missing keepers as ``make extract`` does.

Off-band plates at start-up
---------------------------

Every off-band capacitor's bottom plate has a keeper to its own ring node (Drawn ring,
Floating plates of the off-band capacitors). The start bench checks that the ring's
frequency after a band change no longer depends on where the plates start, and two runs
by hand cover the whole band search from the ramp and the power-up case.

Plate runs of the start bench
   After the counts, the start bench takes the count after a band change whose band
   leaves the most bank capacitance off (the lowest such band) and runs the ring there
   three times, with the lines at their DC levels: once with the plates where the
   operating point leaves them, once with every off plate at 0 V (as a switch leaves it
   when its bit falls) and once with them at vdd. The plates are set by ``.ic`` on the
   nets ``bank<stage><bit>`` of ``xvco``. Each run is measured from 120 ns after the
   ring starts, which is the logic's wait after a band change (BAND_SETTLE, 6 reference
   cycles), over 10 ns of the count window. ``plate_drift_pct`` is the larger difference
   of the two plate runs from the first run, and the row plate_drift holds it to 0.3% at
   every corner.

   The first run is needed because the ring's start kicks the lines and they relax
   through the closed bypasses over about 300 ns at ss_cold. On the extracted ring
   without keepers at ss_cold, band 2 at 0.855 V read 565.95 MHz from 5 to 15 ns,
   563.70 MHz from 121 to 131 ns and 563.31 MHz from 300 to 310 ns, and at band 0 at
   0.427 V the count's own settled run read 745.06 MHz against 741.06 MHz in the
   reference run from 121 ns. Against the count's own settled run the plate runs would
   read about 0.5% of drift that has nothing to do with the plates.

   The plate runs were developed on the schematic (``WEYLOCK_NETLIST=schematic``) until
   the drawn keepers landed (0becd79). On the schematic at ss_cold they read 0.039%
   (bench at 68902a1).

Cost
   Each plate run lasts 131 ns, and the three go to one count only, because the plates
   weigh most where the most capacitance is off. Runs at every count after a band
   change would take four to five times as long.

Plate runs, results
   ``build/bin/weylock-bench start --corner C`` (what ``make start`` runs) at 3f0a4c4,
   extracted ring with keepers and the schematics of bias and vco_vi, one run at a time
   on a machine with other helpers' runs beside it:

   =========  ===============  ===============  =====  ====================  ===========
   Corner     start_drift_pct  plate_drift_pct  Band   Worst start           CPU minutes
   =========  ===============  ===============  =====  ====================  ===========
   tt         1.1e-6           0.026            2      0 V                   1.88
   ss         3.3e-6           0.080            1      0 V                   1.67
   ff         1.0e-7           0.0069           2      0 V                   3.32
   ss_cold    1.5e-6           0.081            0      vdd                   1.73
   =========  ===============  ===============  =====  ====================  ===========

   ``signoff sim signoff/weylock.toml start --corner tt`` (and ss and ff) on this branch
   read the same two figures at each corner, and the rows were met (1.50 CPU minutes at
   ss). The counts alone took 0.92, 0.78, 1.26 and 0.86 CPU minutes of the runs by hand,
   so the plate runs add 0.9 to 2.1. The bench meets its aim of about 3 CPU minutes at
   tt, ss and ss_cold here and misses it at ff, where the faster ring needs more steps a
   ns. CI's load took the counts alone to 2.1 to 2.7, so there it is likely to reach 4
   to 7. The bench at 3eed2c1 on the extraction without keepers read plate_drift_pct =
   2.70 at ss_cold (band 0 at 0.427 V, 761.07 against 741.06 MHz with the plates from
   vdd), so the runs see a plate that is left to leakage. The schematic without keepers
   (4ab8388) read 2.50 at ss_cold.

Full run from the ramp
   ``make start-full`` (``build/bin/weylock-bench start-full --corner C``) first runs the
   start bench's counts, which give the bands that the search chooses. It then settles
   the ring at each count's band and preset for 400 ns with the lines at their DC
   levels and takes its frequency from 300 to 400 ns. One run then carries bias, vco_vi
   and the running extracted ring from the 1 us supply ramp to the end of the last
   count, with the enable, hold, presets and band bits at the logic's times and at the
   count runs' 30 ps maximum step. Nothing inside the run is set from an operating
   point. Every count window of that run is counted as the logic counts it, and the run
   fails if those counts would choose another band. It prints each window's frequency
   against the settled one and ``full_drift_pct``, the largest difference.

   At ss_cold at 3f0a4c4 (extracted ring with keepers) the full run chose band 0 through
   the same bands as the start bench (4, 2, 1, 0, 1, 1, 0), and every count window was
   within 0.011% of its settled frequency:

   =====  ====  =======  ==============  ===============  ==========  =======================
   Count  Band  vctrl    Full run (MHz)  Settled (MHz)    Difference  Off plates, mean (V)
   =====  ====  =======  ==============  ===============  ==========  =======================
   0      4     0.855 V  342.938         342.952          -0.004%     0.689 to 0.760
   1      2     0.855 V  548.088         548.123          -0.006%     0.667 to 0.768
   2      1     0.855 V  717.365         717.444          -0.011%     0.677 to 0.768
   3      0     0.427 V  704.021         704.077          -0.008%     0.630 to 0.749
   4      1     0.427 V  558.810         558.844          -0.006%     0.659 to 0.753
   5      1     1.282 V  855.715         855.794          -0.009%     0.678 to 0.767
   6      0     1.282 V  1056.403        1056.473         -0.007%     0.647 to 0.767
   =====  ====  =======  ==============  ===============  ==========  =======================

   The run took 36.95 CPU minutes on one core at nice 10: 1.0 for the counts, 6.0 for
   the settled runs and about 30 for the 14.7 us of the whole run, 11.7 us of it with
   the ring running. That is about 0.15 CPU s a simulated ns of the running ring, and
   the run took well under the 90 CPU minutes that the design review estimated from
   the whole loop deck's rate (finding 53).

Short runs read the ring fast
   The short runs of the start bench measure from 5 to 15 ns after the ring starts,
   while the lines still carry the start's kick. At ss_cold they read 0.32 to 0.60%
   above the settled runs (344.795 against 342.952 MHz at count 0, 1060.346 against
   1056.473 MHz at count 6), so count 1 read 22 of 32 edges where the full run counted
   21, with the same decision. start_drift_pct compares two short runs with the same
   kick and is not affected. A ring that ran a count near a band boundary could be
   counted one edge high, so the margin of a band chosen by the short runs should be
   read with that in mind.

Power-up from the ramp and from the operating point
   ``make start-power`` (``build/bin/weylock-bench start-power --corner C``) holds band 0
   at the middle preset with hold high from reset, and runs bias, vco_vi and the
   extracted ring once from a 1 us supply ramp and once from the operating point at the
   full supply. The enable rises at the logic's time (2 us after reset, 3 us into the
   run) in both. It prints the ring's frequency over 20 ns about 1.7 us after the enable
   and the off plates' mean levels over the 10 ns before 2 us after it. Both runs by
   hand at ss_cold (ss, -40 C, 1.71 V, vctrl 0.855 V):

   ==========================  ==============  ==============  ==========  =========================
   Ring                        From the ramp   From the op     Difference  Plates at 2 us (V)
   ==========================  ==============  ==============  ==========  =========================
   Extracted, with keepers     894.272 MHz     894.280 MHz     0.0009%     0.651 to 0.761 / 0.652 to 0.767
   Extracted, without keepers  948.784 MHz     938.980 MHz     1.04%       0.646 to 0.766 / 0.212 to 0.750
   Schematic, with keepers     1513.996 MHz    1513.995 MHz    0.00006%    0.658 to 0.783 / 0.658 to 0.785
   ==========================  ==============  ==============  ==========  =========================

   The extracted runs with keepers are at 3f0a4c4, and the schematic runs at 3eed2c1. The
   runs without keepers used the extraction of the layout at 4da69db, which draws none,
   with the bench at 3eed2c1, and reproduces the 947.3 and 937.5 MHz
   that showed the fault. Without keepers the plates of stages 1 and 3 stayed at 0.21 to
   0.34 V after the operating point. With them every plate sits within 6 mV of the same
   level in both runs. The two runs took 16.9 CPU minutes, most of it in the 2 us of
   the running ring, because the whole run keeps the 30 ps maximum step.

   With keepers the extracted ring ran 1.8 to 5.0% slower at the start bench's counts at
   ss_cold (1060.35 against 1108.05 MHz at band 0 and 1.282 V, 344.80 against 351.25 MHz
   at band 4 and 0.855 V). On the schematic the keepers cost 0.8 to 1.4% at the same
   corner (1277.72 MHz at band 1 and 1.282 V against 1293.38 MHz at 4ab8388). The osc
   bench's ranges with the keepers, and the share of the metal 4 route in that loss, are
   in "Floating plates of the off-band capacitors" under the drawn ring.

Fixed-line drift and the solver setting
---------------------------------------

The ring's fixed gate lines vbnf and vbpf each sit on about 4 pF behind a 4 Mohm filter,
and the running ring kicks charge into them through its sources' gates every cycle. That
charge returns within the cycle, so any net error of the solver stays on the line. The
line-drift bench measures how far the lines move in a short deck at one solver setting::

   make line-drift CORNER=ss BAND=0 VCTRL=0.855 STEP=20e-12 RELTOL=1e-6

The deck (``benches/line_drift.sp``) holds bias, vco_vi and the extracted ring with the
output buffer's and div2's input gates. The control voltage sits behind R1, the ring is
enabled at 1 ns and hold falls at 300 ns, which opens the line filters. The bench prints
the lines' change from 0.4 to 1.08 us (``vbnf_drift_mv`` and ``vbpf_drift_mv``), their
step over the release (from 290 to 400 ns), the ring's frequency at both ends and the run's
CPU minutes per simulated ns. ``STEP``, ``RELTOL``, ``ABSTOL``, ``CHGTOL``, ``VNTOL`` and
``METHOD`` set the solver (20e-12, 1e-3, 1e-12, 1e-14, 1e-6 and trap by default), and
``EXTRA`` adds a capacitor of that value from vbnf to ground and from vbpf to vdd. Give
the values as plain numbers. Each setting runs in its own folder under
``build/run/line-drift/``, so two settings can run side by side.

Every line carries a ripple at the ring's rate, 0.95 mV (vbnf) and 1.4 mV (vbpf) peak to
peak at ss and about 1.75 and 1.8 mV at ff. The bench therefore reads each line as its
mean over the whole ring periods of the 20 ns before each time. A reading at a single
instant carries up to about 0.7 mV of that ripple, which lands on the drift at random as
the ring's phase at the two times moves with the setting. The drift figures of the design
review's finding 51 and of the note Drift of the fixed lines against the time step were
read from waveforms by hand, and any of them under about 1 mV that was read at single
instants shows neither convergence nor its lack.

Extracted ring of these runs
   At 4da69db the ring's schematic holds the band capacitors' keepers, which the layout
   does not draw yet, so ``make extract`` fails its comparison. The runs below use the
   layout of 4da69db (``layout/vco.tcl``, unchanged since 4ab8388) extracted and
   compared against the schematic of 4ab8388, the ring without keepers, by putting that
   schematic in place for ``signoff extract signoff/vco.toml vco`` and restoring it
   afterwards.

Convergence at ss and ff
   The runs were made by hand with ``make line-drift`` from be0d3c1 to c5ad097, whose
   deck is the same, one core each at nice 10, on the extracted ring. At ss (1.71 V,
   125 C, high passives) the deck is band 0 at 0.855 V, where the ring runs at 1168 MHz. At
   ff (1.89 V, -40 C, low passives) it is band 4 at 1.08 V, where the ring runs at 799.1
   to 799.5 MHz. Runs before c5ad097 read the lines at single instants, and their
   waveforms were read again over whole periods as the bench now reads them.

   ======  ============  ======  ======  ===========  ===========  ===========
   Corner  Maximum step  reltol  vntol   vbnf drift   vbpf drift   CPU min/ns
   ======  ============  ======  ======  ===========  ===========  ===========
   ss      20 ps         1e-3    1e-6    +2.827 mV    -3.224 mV    0.0027
   ss      20 ps         1e-5    1e-6    +0.067 mV    -0.126 mV    0.0093
   ss      10 ps         1e-5    1e-6    +0.429 mV    -0.308 mV    0.0090
   ss      20 ps         1e-6    1e-6    +0.079 mV    -0.039 mV    0.0180
   ss      10 ps         1e-6    1e-6    +0.077 mV    -0.037 mV    0.0178
   ss      20 ps         1e-7    1e-7    +0.017 mV    -0.005 mV    0.0381
   ff      20 ps         1e-5    1e-6    +0.026 mV    -0.161 mV    0.0094
   ff      10 ps         1e-5    1e-6    +0.109 mV    -0.140 mV    0.0089
   ff      20 ps         1e-6    1e-6    +0.016 mV    -0.086 mV    0.0164
   ff      10 ps         1e-6    1e-6    +0.014 mV    -0.084 mV    0.0157
   ff      20 ps         1e-7    1e-7    +0.027 mV    -0.017 mV    0.0331
   ======  ============  ======  ======  ===========  ===========  ===========

   Every run kept abstol at 1e-12, chgtol at 1e-14 and the trapezoidal method. The
   reltol 1e-7 runs tightened vntol with it, because at 1e-6 the voltage test of a 0.8 V
   node (0.8 uV) already meets vntol's 1 uV.

   At ss, 20 ps and reltol 1e-6 is converged by the review's test. Halving the step
   moved the drift by 0.002 mV on each line, and reltol 1e-7 moved it by 0.062 and
   0.034 mV. The drift there is under 0.1 mV on each line, so the circuit's own drift is below
   what the deck resolves. The drift at the loop's default (20 ps, reltol 1e-3) is the
   solver's: +2.8 and -3.2 mV, falling to a few hundredths of a mV as reltol tightens.
   The maximum step matters little once reltol is tight.

   The ring itself still sped up after the release in the converged runs, from 1168.3 to
   1170.5 MHz at ss (0.19% in 0.68 us, at 10 ps with reltol 1e-6 and at 20 ps with 1e-7
   alike) and from 799.4 to 799.6 MHz at ff. The fixed lines hold still there, so this
   comes from another slow node of the deck (the reference filter's vbo, which the deck
   does not save, is the likely one) and is the circuit's, not the solver's.

   At ff, reltol 1e-6 to 1e-7 moved the drift by 0.011 and 0.069 mV, and 1e-5 to 1e-6
   by 0.010 and 0.075 mV. The halved step at ff (10 ps, reltol 1e-6, run later with
   the bench at 5d11ea4 and the same deck and extraction, 17.0 CPU minutes) moved it by 0.002 mV on
   each line, so 20 ps and reltol 1e-6 passes both halves of the test at ff too. The
   reltol 1e-7 run at ff was read both by the bench and by the script that read the
   earlier runs again, and the two agree to 0.001 mV.

Line capacitance as the lever
   More capacitance on each line divides the charge error by the same factor. Deck-level
   capacitors at the filter outputs (the node beside the ring, since the extraction
   carries no wire resistance), at ss, 20 ps and reltol 1e-3, run at be0d3c1 and read
   again over whole periods:

   =========  ===========  ===========  ==================  ==========
   Added      vbnf drift   vbpf drift   Ripple (n, p p-p)   CPU min/ns
   =========  ===========  ===========  ==================  ==========
   none       +2.827 mV    -3.224 mV    0.95, 1.41 mV       0.0027
   20 pF      +0.625 mV    -0.738 mV    0.21, 0.30 mV       0.0031
   40 pF      +0.349 mV    -0.413 mV    0.12, 0.17 mV       0.0030
   =========  ===========  ===========  ==================  ==========

   The drift falls about as the total capacitance rises (4.5 and 8 times for 6 and 11
   times the capacitance), so at the loop's default setting even 40 pF leaves a drift of
   0.35 to 0.41 mV, four to eleven times what reltol 1e-6 leaves on the bare lines. The
   added capacitance at the converged setting was not run.

   ========  ==========================  ==================  =============  =====  ===========
   Added     MOS capacitance (8 fF/um2)  MIM (2 fF/um2)      Filter corner  kT/C   Release tau
   ========  ==========================  ==================  =============  =====  ===========
   none      (today 4 pF of MIM)         2,025 um2 a line    9.9 kHz        37 uV  16 us
   20 pF     2,500 um2 a line            10,000 um2 a line   1.7 kHz        15 uV  95 us
   40 pF     5,000 um2 a line            20,000 um2 a line   0.9 kHz        11 uV  174 us
   ========  ==========================  ==================  =============  =====  ===========

   Areas are for each of the two lines. The corner and time constant use the filter's
   3.96 Mohm at typical (8400/0.69 squares of res_high_po), and kT/C is at 125 C. The
   resistor's thermal noise (295 nV/rtHz at 125 C) is flat below the corner and falls as
   1/f above it, so a lower corner lowers the lines' noise at every offset above the new
   corner by the ratio of the capacitances and leaves it unchanged below. vbnf is held
   by a diode-connected NMOS and vbpf by a diode-connected PMOS, so a MOS capacitor of
   the same type is in inversion at every corner, but with little overdrive, and its
   capacitance per area must be checked at ss and -40 C before 8 fF/um2 is taken. A MIM
   capacitor can sit above the ring's devices, so its area need not add to the block.

   At hold's release the bypasses leave a step on each line, which the dummies cancel to
   within 0.06 mV at reltol 1e-6 (ss, bare lines). A larger capacitance makes that step
   smaller by the ratio of the capacitances and its decay slower by the same ratio, so
   the integrated phase that the loop must absorb is unchanged. At 40 pF the lines take
   174 us to settle a residual step, which is longer than the 30 us lock time, but the
   step is then about 11 times smaller than today's.

   The solver setting is the cheaper lever. 20 ps at reltol 1e-6 costs 6.7 times the CPU
   of reltol 1e-3 on the short deck, while 40 pF more on each line would cost about
   10,000 um2 of MOS capacitance or 40,000 um2 of MIM for both lines and still leave a
   drift at the default setting.

Whole deck in lock at the converged setting
   ``make loop-locked CORNER=ss STEP=20e-12 RELTOL=1e-6`` (and ``CORNER=ff``) runs the
   lighter whole deck, with the monitor's input buffers in place of the idle monitor
   (merged from 8d5e22b), on the extracted ring above. The split bench's block runs and
   behavioural settling run give the locked state (vctrl, C1 and the final phase error).
   The whole deck then runs open loop for 55 ns from that state, with the ring enabled at
   2 ns and hold low, so the line filters open with the ring's start. The closed-loop
   run starts from the open-loop node state on a feedback edge with the settling run's
   final error, and runs 2 us. The bench prints the static error as the mean phase error
   over the last 1 us, its spread, the output frequency, the drift of vctrl and any
   slips. It ran at c5ad097 (ss) and e94759e (ff), whose code is the same, one core each
   at nice 10.

   ======  ====  =========  ===============  ==================  ==================
   Corner  Band  vctrl      Settling error   Open loop, CPU min  Block and settling
   ======  ====  =========  ===============  ==================  ==================
   ss      1     0.5919 V   -32.24 ps        798.488 MHz, 3.31   6.70 CPU min
   ff      4     1.0622 V   -9.76 ps         800.610 MHz, 3.56   5.60 CPU min
   ======  ====  =========  ===============  ==================  ==================

   The open-loop runs took 0.060 (ss) and 0.065 (ff) CPU minutes per simulated ns, 3.3
   and 4.0 times the short deck at the same setting. The closed-loop runs advance by
   about 21.7 (ss) and 16.9 (ff) ns of simulated time a CPU minute, so their 2.03 us
   take about 94 and 120 CPU minutes. When these notes were written they had reached
   1.46 us (ss, 67 CPU minutes) and 0.45 us (ff, 27 CPU minutes). Both were then ended
   with the session that had started them, before the closed loop had ended, so they
   left no static error. ngspice writes the closed-loop waveform only at the end of the
   run, and the bench then leaves ``loop_locked.txt`` and ``phase_error.csv`` in
   ``build/run/loop-locked/<setting>/<corner>/`` and prints ``static_error_ps``,
   ``slips``, ``output_mhz`` and ``vctrl_drift_mv_per_us``. A run like these must be
   started where it can run for two hours undisturbed.

   The runs were started again at 20 ps and reltol 1e-5, at about half the CPU, on the
   extracted ring with keepers (bench at eebbafd, by hand, one core each at nice 10),
   because the short deck moves by 0.012 and 0.087 mV (ss) and 0.010 and 0.075 mV (ff)
   between reltol 1e-5 and 1e-6. The halved step at reltol 1e-5, run beside them (the two
   10 ps rows of the table, bench at 5d11ea4), then moved the drift by 0.36 and 0.18 mV
   at ss and by 0.08 and 0.02 mV at ff, so reltol 1e-5 fails the step half of the test at
   ss and 20 ps with reltol 1e-6 stays the setting. At ss the run at 1e-5 ended: from the
   settling run's -25.80 ps the whole deck held lock for 2 us with no slip, a static
   error of -15.44 ps over the last 1 us (-27.46 to -7.29 ps), 799.9833 MHz and vctrl
   drifting 0.288 mV/us, in 55.9 CPU minutes (47.6 of them in the closed loop, 0.024 CPU
   minutes a simulated ns). That setting is not converged at ss, so the figure is not
   taken for the row. The run at ff was still running when this session ended.

   Both corners were then run again at 20 ps and reltol 1e-6 from start to end (bench at
   509540e, by hand, one core each at nice 10, on the extracted ring with keepers). Both
   held lock for 2 us with no slip, within the specification's 150 ps.

   ======  ====  ===============  ===============================  ============  ===========  =====================
   Corner  Band  Start of run     Static error, last 1 us          Output        vctrl drift  CPU min (closed loop)
   ======  ====  ===============  ===============================  ============  ===========  =====================
   ss      1     -25.70 ps        -11.10 ps (-24.07 to -2.35 ps)   799.9820 MHz  0.396 mV/us  130.5 (121.4)
   ff      4     -13.32 ps        +36.66 ps (+27.39 to +39.99 ps)  799.9882 MHz  1.658 mV/us  173.1 (163.5)
   ======  ====  ===============  ===============================  ============  ===========  =====================

   Positive means the feedback is late. Releasing hold kicks the phase at both corners
   (-85.1 ps at ss and -55.3 ps at ff, 0.2 us into the run), and the loop's slow pole then
   carries it back. At ss the error was -24.1, -11.9 and -4.7 ps at 1.0, 1.4 and 1.8 us, so
   the mean over the last 1 us still holds part of that tail, and the output's 22 ppm
   below 800 MHz is the same tail read as a frequency. At ff the error came to rest at
   +39.8 to +40.0 ps from 1.8 us, about 54 ps later than the settling run's -13.8 ps,
   where the behavioural ring stands in for the transistor ring and dividers. vctrl still
   rose by 1.66 mV/us at ff at the end, so something in the ring still settled there
   after the line bypasses opened. It was not traced. The closed loop cost 0.061 (ss) and
   0.082 (ff) CPU minutes a simulated ns. At reltol 1e-5 ss had read -15.44 ps, 4.3 ps
   from the converged run.

   Not run: the added capacitance at the converged setting, and
   the short deck at ss in the band that the loop locks in (band 1 near 0.59 V), since
   the ss deck of finding 51 runs band 0 at 1168 MHz.

Supply gain of the ring
-----------------------

The ring is to move to a regulated rail, vring, that carries its three stages, its p
sources and the p lines' diodes, while the V-to-I stays on vdd and feeds the ring's n diode.
The rail sweep measures how the extracted ring's frequency, current and swing follow such a
rail, with nothing else changed::

   make rail-sweep CORNER=ss_cold

``scripts/rail-sweep`` runs ``benches/rail_sweep.sp``, which holds bias, vco_vi and the
ring that ``make extract`` left in ``build/extracted``, with the input gates of the output
buffer and div2 on out. The script writes a copy of the extraction into
``build/run/rail-sweep/<corner>/`` by one rule. A pfet with its drain or source on sp1, sp2
or sp3 takes vring for every vdd terminal, which moves the 90 fingers of the p sources, the
42 of the p switches and the enable device. A pfet with its drain or source on vbp (the
control p line's diode, 6 fingers) takes vring_diode. The copy of vco_vi moves
Xfixed_p_diode and XCfixed_p to vring_diode as well, because the fixed p sources would turn
off if their gate line stayed referred to vdd. vring and vring_diode are two sources at the
same level, so the ring's own current reads apart from the diodes' current. The level
restore, the band inverters and every extracted capacitance stay on vdd, which makes no
difference on a DC rail. The bodies of the moved pfets go to vring with them.

``CORNER`` is ``ss_cold`` (ss, high passives, -40 C, 1.71 V) or ``ff_hot`` (ff, low
passives, 125 C, 1.89 V), and ``BANDS`` chooses the bands (all eight unless you give it).
vring steps from 1.3 V to the supply by 0.1 V, and vctrl sits behind R1 at 0.25 and 0.75
of vdd. Each point is a 42 ns transient from its operating point, with the ring enabled at
1 ns, and is read over the whole periods of out after 16 ns. The frequency comes from the
rising edges of out, the current is the mean current from vring, and the swing is the
maximum less the minimum of each ring node, averaged over n1, n2 and n3. The script prints
its tables and leaves them in the run folder (``rail_sweep.csv``, ``rail_split.csv`` for
each step and ``vdsat.csv``).

Splitting the gain
   With f proportional to I / (C Vswing), the gain splits as

   d ln f / d ln vring = d ln I / d ln vring - d ln Vswing / d ln vring + rest.

   The mean current from the rail is the charge that the ring nodes take each period, so
   the split holds by charge balance, and the rest is the nodes' capacitance moving with
   voltage and the crossover current. The split shows how much of the gain the current
   carries, and the sources' drain voltages show why the current moves. The script reads
   those in the transient as n2 crosses the middle of the rail. A rising n2 gives the
   control and fixed p sources' Vsd (vring less sp2), a falling n2 the n sources' Vds
   (sn2), each averaged over the periods. A minimum over the period would tell nothing,
   because every source drops out of saturation at the end of each edge, when its node
   reaches the rail and its current stops. The saturation voltages come from an operating
   point of band 0 at the window's top with the ring stopped (en low), which holds the
   sources' gate bias. Stage 2 is read because its n stack has no enable device.

Results at ss and -40 C
   ``scripts/rail-sweep ss_cold`` (what ``make rail-sweep CORNER=ss_cold`` runs) at
   955ce46, on the extracted ring with the schematics of bias and vco_vi, every band, one
   core at nice 10 (704 s of ngspice). f, I and swing are given at 1.3 V and at the supply.
   The exponents (d ln X / d ln vring) and the gain in MHz/V are those of the top step,
   from 1.6 to 1.71 V, and the exponent of f is that of I less that of the swing plus the
   rest.

   ====  =========  =============  ============  ==========  =====  ====  ====  =====  =====
   Band  vctrl (V)  f (MHz)        I (mA)        Swing (V)   MHz/V  f     I     Swing  Rest
   ====  =========  =============  ============  ==========  =====  ====  ====  =====  =====
   0     0.427      438.7, 708.2   0.228, 0.444  1.36, 1.63  555    1.36  1.92  0.61   +0.05
   0     1.282      554.5, 1062.2  0.290, 0.692  1.37, 1.67  957    1.57  2.28  0.68   -0.03
   1     0.427      362.8, 562.5   0.224, 0.431  1.34, 1.64  379    1.16  1.86  0.71   +0.01
   1     1.282      461.5, 859.7   0.287, 0.676  1.35, 1.67  706    1.42  2.22  0.75   -0.04
   2     0.427      285.4, 425.9   0.221, 0.418  1.32, 1.66  243    0.98  1.79  0.80   -0.01
   2     1.282      365.5, 662.6   0.283, 0.660  1.33, 1.68  492    1.28  2.16  0.83   -0.05
   3     0.427      251.4, 368.3   0.219, 0.411  1.32, 1.66  193    0.90  1.76  0.84   -0.02
   3     1.282      322.9, 576.6   0.282, 0.652  1.32, 1.68  405    1.21  2.13  0.86   -0.06
   4     0.427      185.4, 263.8   0.216, 0.399  1.31, 1.68  118    0.76  1.69  0.89   -0.04
   4     1.282      239.6, 418.8   0.279, 0.638  1.31, 1.68  269    1.10  2.07  0.91   -0.06
   5     0.427      170.3, 240.2   0.216, 0.396  1.31, 1.68  103    0.73  1.67  0.90   -0.04
   5     1.282      220.2, 382.1   0.278, 0.633  1.30, 1.68  239    1.07  2.05  0.92   -0.05
   6     0.427      151.1, 211.3   0.215, 0.392  1.30, 1.68  86     0.69  1.66  0.92   -0.05
   6     1.282      195.8, 337.2   0.277, 0.628  1.30, 1.69  204    1.04  2.03  0.94   -0.06
   7     0.427      141.0, 196.2   0.214, 0.390  1.30, 1.68  77     0.67  1.64  0.93   -0.05
   7     1.282      182.9, 313.4   0.277, 0.626  1.30, 1.69  186    1.02  2.01  0.94   -0.06
   ====  =========  =============  ============  ==========  =====  ====  ====  =====  =====

   At 1.71 V the top band reads 1062.2 MHz and band 7 at the window's foot 196.2 MHz,
   within 0.03% of the osc bench's 1061.9 and 196.2 MHz with the ring on vdd. At 1.5 and 1.4 V the top band reads 845.8 and
   710.7 MHz, against 874 and 742 MHz in the review's run, whose deck is not in the
   project. The difference was not traced. The current here leaves out the p lines'
   diodes, which is why it is lower than the review's 0.99 mA at 1.71 V.

   In every band the current's exponent (1.6 to 2.3) is larger than the frequency's, and
   the swing takes back 0.6 to 0.9 of it. The swing's exponent is lowest in the fast
   bands, whose nodes overshoot ground by up to 70 mV and, at the low rails, the rail
   itself. The rest stays within 0.06. The current's share grows as the rail falls. Over the whole span from 1.3 to 1.71 V the top band
   splits as 2.37 = 3.17 - 0.73 - 0.07.

Headroom at the top band, ss and -40 C
   Band 0 at 0.75 of vdd, from the same run. The p and n Vdsat columns give the control
   source first and then the fixed one. The sink is the n device that feeds the control p
   line's diode, and vbp Vsg is that diode's gate drive, which the control p sources share.

   =========  =======  ======  =========  =====  ============  =====  ============  ===============  =======
   vring (V)  f (MHz)  I (mA)  Swing (V)  p Vsd  p Vdsat       n Vds  n Vdsat       Sink Vds, Vdsat  vbp Vsg
   =========  =======  ======  =========  =====  ============  =====  ============  ===============  =======
   1.30       554.5    0.290   1.368      0.126  0.444, 0.271  0.089  0.153, 0.137  0.112, 0.209     1.188
   1.40       710.7    0.397   1.450      0.164  0.483, 0.273  0.121  0.153, 0.137  0.158, 0.209     1.242
   1.50       845.8    0.500   1.528      0.201  0.508, 0.275  0.158  0.153, 0.137  0.225, 0.209     1.275
   1.60       957.0    0.595   1.598      0.239  0.516, 0.276  0.197  0.153, 0.137  0.314, 0.209     1.286
   1.71       1062.2   0.692   1.673      0.280  0.520, 0.277  0.240  0.153, 0.137  0.419, 0.209     1.291
   =========  =======  ======  =========  =====  ============  =====  ============  ===============  =======

   The n sources leave saturation at mid-swing just below 1.5 V (0.158 V against
   0.153 V). The sink leaves saturation at about the same rail (0.225 V against 0.209 V at
   1.5 V, 0.158 V at 1.4 V), and below it the control p line loses gate drive, from
   1.291 V at 1.71 V to 1.188 V at 1.3 V. The control p sources are below their Vdsat at
   mid-swing at every rail of the sweep, 0.280 V against 0.520 V even at 1.71 V, and the
   fixed p sources reach theirs only at 1.71 V. At mid-swing the switches take the rest of
   the half rail, about 0.58 V on the p side and 0.62 V on the n side at 1.71 V.

Results at ff and 125 C
   ``scripts/rail-sweep ff_hot`` at 955ce46, as above, every band (923 s of ngspice). The
   exponents and the gain are those of the top step, from 1.8 to 1.89 V.

   ====  =========  ==============  ============  ==========  =====  =====  ====  =====  =====
   Band  vctrl (V)  f (MHz)         I (mA)        Swing (V)   MHz/V  f      I     Swing  Rest
   ====  =========  ==============  ============  ==========  =====  =====  ====  =====  =====
   0     0.472      1030.5, 1645.4  0.508, 1.104  1.19, 1.51  786    0.90   1.78  0.57   -0.31
   0     1.417      1233.7, 2297.6  0.626, 1.547  1.22, 1.58  1531   1.27   2.03  0.65   -0.11
   1     0.472      886.2, 1313.8   0.501, 1.071  1.19, 1.54  386    0.55   1.72  0.67   -0.50
   1     1.417      1074.3, 1938.8  0.620, 1.524  1.22, 1.59  1177   1.15   2.01  0.67   -0.19
   2     0.472      711.9, 962.1    0.492, 1.025  1.20, 1.60  64     0.12   1.61  0.81   -0.68
   2     1.417      877.2, 1504.3   0.613, 1.486  1.22, 1.61  732    0.92   1.96  0.72   -0.32
   3     0.472      639.9, 829.7    0.488, 1.002  1.20, 1.62  -16    -0.03  1.56  0.86   -0.74
   3     1.417      793.3, 1314.9   0.609, 1.463  1.22, 1.62  537    0.77   1.92  0.76   -0.39
   4     0.472      474.2, 575.0    0.479, 0.954  1.22, 1.67  -74    -0.24  1.46  0.92   -0.77
   4     1.417      596.9, 932.8    0.603, 1.414  1.23, 1.66  255    0.51   1.82  0.84   -0.47
   5     0.472      440.8, 526.4    0.477, 0.942  1.22, 1.68  -78    -0.27  1.44  0.93   -0.78
   5     1.417      556.1, 853.8    0.601, 1.399  1.23, 1.67  204    0.45   1.79  0.86   -0.49
   6     0.472      393.4, 462.0    0.474, 0.926  1.22, 1.69  -76    -0.30  1.41  0.94   -0.77
   6     1.417      498.1, 749.9    0.598, 1.380  1.23, 1.68  152    0.38   1.76  0.88   -0.50
   7     0.472      370.7, 431.4    0.472, 0.918  1.23, 1.70  -75    -0.32  1.40  0.95   -0.77
   7     1.417      470.1, 699.7    0.597, 1.370  1.23, 1.69  127    0.34   1.74  0.89   -0.51
   ====  =========  ==============  ============  ==========  =====  =====  ====  =====  =====

   Here too the current's exponent (1.4 to 2.0) is larger than the frequency's, but the
   rest is large and negative (-0.11 to -0.78), most of all at the window's foot in the
   slow bands. There the mean current rises faster than the nodes' charge, so crossover or
   leakage current grows with the rail, which was not traced further. At the window's foot
   bands 3 to 7 run slower as the rail rises over the top steps (-16 to -78 MHz/V), and
   band 7 peaks at 440.1 MHz at 1.7 V. The nodes stop 0.15 to 0.26 V short of vring at
   1.89 V and reach ground.

Headroom at the top band, ff and 125 C
   Band 0 at 0.75 of vdd, from the same run, read as at ss.

   =========  =======  ======  =========  =====  ============  =====  ============  ===============  =======
   vring (V)  f (MHz)  I (mA)  Swing (V)  p Vsd  p Vdsat       n Vds  n Vdsat       Sink Vds, Vdsat  vbp Vsg
   =========  =======  ======  =========  =====  ============  =====  ============  ===============  =======
   1.30       1233.7   0.626   1.217      0.244  0.797, 0.533  0.107  0.295, 0.258  0.217, 0.359     1.083
   1.40       1436.8   0.771   1.286      0.273  0.831, 0.535  0.129  0.295, 0.258  0.269, 0.359     1.131
   1.50       1634.6   0.924   1.352      0.302  0.856, 0.537  0.152  0.295, 0.258  0.333, 0.359     1.167
   1.60       1821.9   1.082   1.414      0.335  0.869, 0.539  0.176  0.295, 0.258  0.413, 0.359     1.187
   1.70       1996.8   1.241   1.473      0.369  0.875, 0.541  0.200  0.295, 0.258  0.504, 0.359     1.196
   1.80       2159.8   1.401   1.530      0.406  0.879, 0.542  0.226  0.295, 0.258  0.599, 0.359     1.201
   1.89       2297.6   1.547   1.579      0.440  0.881, 0.543  0.250  0.295, 0.258  0.686, 0.359     1.204
   =========  =======  ======  =========  =====  ============  =====  ============  ===============  =======

   Every source is below its Vdsat at mid-swing at every rail up to 1.89 V. At the supply
   the n sources see 0.250 V against 0.295 and 0.258 V, and the p sources 0.440 V against
   0.881 and 0.543 V. The sink leaves saturation between 1.6 and 1.5 V (0.413 V and
   0.333 V against 0.359 V).

What it means for the rail
   Between the supply and 1.5 V the top band loses 20% at ss and -40 C (1062.2 to
   845.8 MHz) and 29% at ff and 125 C (2297.6 to 1634.6 MHz), and in every band at both
   corners the current's exponent is larger than the frequency's. The n sources and the p
   line's sink stay saturated at mid-swing only above about 1.5 V at ss and -40 C, the sink
   needs about 1.6 V at ff and 125 C, and the control p sources are short of saturation at
   every rail of the sweep, so the top band's gain from vring grows as the rail falls (957,
   1111 and 1351 MHz/V over the steps that end at 1.71, 1.6 and 1.5 V at ss). On this ring
   the rail must sit no lower than about 1.6 V, which leaves the regulator about 0.1 V of
   dropout at 1.71 V, unless the sources and the p line are resized to stay saturated at a
   lower rail.

Not run
   The rail sweep at tt and at the other crossings, the currents of vring_diode, and any
   change to the ring. The figures are the extracted ring's at DC rails, and say nothing
   of the rail's rejection at 10 MHz.

Supply gain before the rail
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The regulated rail will be judged against the figures below, which were measured on the
present ring with every block on vdd. They come from the extracted ring with the
schematics of the other blocks.

The ring bench of ``signoff/vco.toml`` prints ``supply_gain_mhz_per_v`` at each
temperature end, after ``f_high_mhz``, and has no row until the rail comes. It first runs
every band at 0.4 and 0.6 of vdd in one ngspice process and takes the band whose 800 MHz
point, linear between the two, lies nearest the middle of the window. Then
``benches/ring_ripple.sp`` runs that band with vctrl held behind R1 and a sine of 20 mV
amplitude at 10 MHz on the one vdd of vco, vco_vi and bias. outbuf and div2 sit on a
quiet supply of the same level, so the figure holds the ring and its bias paths alone.
The frequency of each pair of ring periods is read from div2's rising edges over two
ripple periods from 20 ns, and ``ripple_fit`` (``src/measure/ripple_fit.cpp``) fits a
mean, a linear drift and a 10 MHz sine in phase and quadrature by least squares. The
figure is the sine's amplitude in MHz over 0.020 V. Its sign goes to a progress line
(negative when the frequency falls as the supply rises), because a row judges the size of
the gain in either direction. The figures below were printed with the sign, and every one
was positive. The fit is the one that ``src/measure/tone.cpp`` gives the rail study
(``fit_sines``). Each sample is a mean over its pair of periods, so the amplitude is
divided by the samples' mean of sin(x)/x of half their phase, which is worth 0.1% at
800 MHz.

Ring bench at each corner
   ``signoff sim signoff/vco.toml ring --corner C -j 2`` at 3bcd5b0 (ss) and 8677363 (tt
   and ff, whose ring bench is the same), one corner at a time at nice 10. The phase is
   that of the frequency's sine against the supply's. CPU minutes are the whole bench's
   at that temperature end, of which the supply gain took 1.15 to 1.55.

   ======  =====  ====  =========  ========  ==========  =====  =====  ===
   Corner  Temp   Band  vctrl (V)  f (MHz)   Ripple      Phase  MHz/V  CPU
   ======  =====  ====  =========  ========  ==========  =====  =====  ===
   tt      -40 C  2     0.9068     802.60    8.085 MHz   -5.5   404.2  1.49
   tt      125 C  3     0.9595     803.12    4.163 MHz   -7.5   208.1  1.41
   ss      -40 C  1     1.0914     799.45    11.296 MHz  -2.6   564.8  1.41
   ss      125 C  1     0.6671     799.40    8.292 MHz   -5.9   414.6  1.33
   ff      -40 C  4     1.1213     801.46    4.212 MHz   -6.3   210.6  1.80
   ff      125 C  4     1.0355     802.72    0.832 MHz   -23.7  41.6   1.50
   ======  =====  ====  =========  ========  ==========  =====  =====  ===

   ``build/bin/weylock-bench ring --corner tt`` by hand at 3bcd5b0 (27 C) read band 2 at
   0.7579 V, 801.38 MHz and 317.9 MHz/V. The fit leaves 0.13 to 0.29 MHz rms over 81
   samples, which puts about 0.02 to 0.05 MHz of uncertainty on the amplitude (1 to
   2.3 MHz/V). The largest gain is at ss and -40 C, 16 times the 35 MHz/V that the rail
   must reach. The gain at ff and 125 C is small, and the rail sweep found the same there
   with only the ring's own rail moved. Band 4's gain ran from -74 MHz/V at the window's
   foot to 255 MHz/V at its top, and the bench holds band 4 at 0.55 of vdd.

   At 0.8 ps of peak-to-peak error per MHz/V, the ring's own gain accounts for about three
   quarters of the ripple bench's error at 10 MHz. It gives 332 ps against the bench's
   437 ps at ss and 125 C, 168 against 228 ps at ff and -40 C, and 254 against 332 ps at
   tt and 27 C. The rest comes from the blocks that the ring bench leaves on a quiet supply
   and from the loop's error transfer. Note that the two benches choose their band by
   different rules and can differ (band 2 here at tt and 27 C, band 3 in the ripple bench).

Ripple bench by frequency
   ``build/bin/weylock-bench ripple --corner C --ripple-hz F`` by hand at 2de4ab6, one run
   at a time at nice 10, on the whole deck as the CI bench runs it. The window is one ripple
   period from the PFD enable and the ring's 5 ns lag behind it, so a 2 MHz run holds 25
   reference cycles in place of 5. The 10 MHz figures are those of the CI run of 91c3e67.
   ``scripts/plots`` draws them as ``doc/ripple.png`` from these figures, written into it
   with their runs.

   =========  ===========  ===========  ===========  =================================
   Ripple     tt           ss           ff           CPU minutes (tt, ss, ff)
   =========  ===========  ===========  ===========  =================================
   2 MHz      1832 ps      2512 ps      1139 ps      8.11, 7.55, 9.05
   10 MHz     332 ps       437 ps       228 ps       2.77, 2.68, 3.14 (CI run of eebbafd)
   50 MHz     61.6 ps      104.0 ps     31.1 ps      2.30, 2.20, 3.26
   =========  ===========  ===========  ===========  =================================

   At 2 MHz the error is 5.0 (ff) to 5.7 (ss) times that at 10 MHz, about the factor of 5
   of a ring left to itself, since the ripple sits near the loop's bandwidth (1.63 to
   2.21 MHz at N=16), where the loop takes little of it out. At 50 MHz the error is 0.19
   (tt), 0.24 (ss) and 0.14 (ff) of that at 10 MHz.

   The first 2 MHz run at ss (8677363) stopped, because its edges moved by more than half
   an output period against the quiet run (-1126 to +1386 ps), which the edge-matched
   difference had taken for a missing or an extra edge. Such an edge steps the difference
   by a whole period, while the difference of the ss run at 2 MHz moved by 21 ps at most
   from one edge to the next (read from its waveforms). The difference now fails on a step
   of a quarter period between neighbouring edges (or from zero at the first), and each
   run must still hold sixteen output cycles in every reference cycle. At 10 MHz the bench
   read the CI's figures again by hand at 2de4ab6 (332.2, 436.8 and 227.7 ps at tt, ss and
   ff).

Not run
   The ring bench's supply gain at the crossings (ss_cold, ff_hot_low and the others), and
   the ripple bench at 2 and 50 MHz at any crossing. Nothing in the ring, its bias or the
   loop was changed.

The ring's regulator
--------------------

The ring's stages, its p sources and the p lines' diodes run from vring, which a
low-dropout regulator makes from vdd. The pass is a standard pfet, the output of a p mirror
whose diode sits beside it and is pulled down by an error amplifier in vco_vi. The
amplifier compares half of vring with a reference made from vco_vi's filtered current,
filtered near 10 kHz and bypassed with the fixed lines. vring carries 186 pF of MOS gate.
Below the loop's crossover (about 3 MHz) the loop holds vring. Above it the pass is a
current source whose gate follows vdd, and the decoupling takes the ripple current that
the pass's output conductance lets through. The reference and the amplifier are the
subcircuit ring_rail_amp in ``circuits/vco_vi.spice``, and the mirror, gate capacitor and
decoupling are ring_rail in ``circuits/ring_rail.spice``. Neither is in the product's
decks yet. The study instances ring_rail_amp inside a copy of vco_vi on vco_vi's own vbo,
close and open, and moves the extracted ring's p devices onto vring by the rule of
``scripts/rail-sweep``::

   make ring-rail MODE=ripple CORNER=ss_cold

``scripts/ring-rail MODE CORNER`` writes its decks and results under
``build/run/ring-rail/<corner>/<mode>/``. ``CORNER`` is ``ss_cold`` (ss, high passives,
-40 C, 1.71 V), ``tt`` (27 C, 1.8 V) or ``ff_hot`` (ff, low passives, 125 C, 1.89 V), and
the AC modes also take the project's ``ss``, ``ff`` and ``ff_hot_low``.

==========  ====================================  ================================================
Mode        Deck                                  What it does
==========  ====================================  ================================================
candidates  ``benches/ring_rail_candidates.sp``   Follower and current-source pass on the ring's
                                                  load: operating point, rejection, output
                                                  impedance
ac          ``benches/ring_rail_ac.sp``           The regulator on the ring's load, with bias and
                                                  vco_vi: headroom, rejection, output impedance,
                                                  loop gain
bands       ``benches/ring_rail.sp``              Every band at 0.5 vdd on the regulated rail
ripple      ``benches/ring_rail.sp``              20 mV at 2, 10 and 50 MHz on vdd together, with
                                                  the rail regulated and, if asked, held ideal
split       ``benches/ring_rail.sp``              The same tones on the vco leaf's own vdd alone,
                                                  vring held ideal
tuning      ``benches/ring_rail.sp``              20 mV at 1 and 4 MHz on vctrl, regulated and
                                                  ideal
start       ``benches/ring_rail.sp``              1 us supply ramp, en at 3 us, hold high from
                                                  1 to 5 us
==========  ====================================  ================================================

In the AC decks the ring is a current and a conductance at 1.45 V: 0.6 mA and 1 mS at
ss_cold, 0.9 mA and 1.5 mS at tt, 1.1 mA and 2 mS at ff_hot (today's extracted ring near
the top band with the p lines' diodes, read from the rail sweep), and 0.15 mA and 0.05 mS
for the stopped ring, whose diodes draw a nearly fixed current. The transient decks hold
the extracted ring, run it at a 20 ps maximum step from its operating point with en rising
at 1 ns, and read the ring over 1.5 to 2.5 us (1.4 to 2.6 us for the tuning tones), after the rail has settled from the ring's
start. ``build/bin/rail-ripple`` fits the tones, an offset and a drift to vdd, vring and the
ring's frequency (one sample per period of out) together, and prints each tone's
amplitude and phase. Its fit is ``fit_tones`` and ``frequency_tones`` in
``src/measure/tone.cpp``, with unit tests in ``tests/unit/tone_test.cpp``. The three tones
run together because each would need its own 2.6 us run. The fifth harmonic of 10 MHz falls on
50 MHz, so the 50 MHz figures hold any fifth-order distortion of the lower tones, which
was not checked.

Candidates
   ``scripts/ring-rail candidates`` at fb09ee2, from the kit's models with ideal decoupling
   capacitors. A servo sets each candidate's rail to 1.45 V and is open above 1 Hz, so the
   rejection and impedance are those of the output device alone. The pass is the chosen
   regulator's (standard pfet, W = 1000 um, L = 0.8 um) with its gate held to vdd, which is
   what a slow loop or a replica loop leaves above its crossover. The chosen regulator's
   figures come from ``scripts/ring-rail ac`` at 46a25a2, on the loaded ring.

   ===============================  ========  =====================  ======================  ============  ============
   Candidate at ss, -40 C, 1.71 V   Top rail  Rejection (dB) at      abs(Zout) (ohm) at      Decoupling    Current
                                    (V)       2, 10, 50 MHz          0.1, 1, 2 MHz
   ===============================  ========  =====================  ======================  ============  ============
   (a) native n follower            1.44      -19.9, -24.9, -37.4    83, 82, 79              300 pF        none
   (b) pass held to vdd, slow loop  1.50      -29.7, -42.5, -51.3    918, 604, 365           200 pF        not designed
   (c) replica-compensated          1.50      as (b)                 as (b)                  200 pF        not designed
   Chosen: pass with a fast loop    1.45      -29.4, -29.8, -44.1    51, 185, 200            186 pF (MOS)  58 uA
   ===============================  ========  =====================  ======================  ============  ============

   The follower (sky130_fd_pr__nfet_03v3_nvt, binned at L = 0.5 um only, W = 100 um) has
   gm of 8.9 to 9.9 mS and gds of 1.29 to 1.38 mS at the three corners, so its rejection is
   gds over the node's admittance and stays near -20 dB at 2 MHz and -25 dB at 10 MHz with
   300 pF, at every corner. Its Vgs is 0.168 V at ss and -40 C, 0.090 V at tt and -0.036 V
   at ff and 125 C, so its gate needs 1.62 V at ss from a 1.71 V supply, and a fixed gate
   gives a rail that moves by 0.2 V across the corners. With its gate 0.1 V under vdd the
   rail reaches 1.44 V at ss and -40 C. The pass's gds is 0.090 to 0.096 mS
   (standard vt, a quarter of an LVT pass of the same size), which gives -42 dB at 10 MHz
   on 200 pF. The top rail of the pass is where its Vsd at 0.6 mA is about twice its Vdsat
   (0.11 V at ss and -40 C).

Why the pass with a fast loop
   The ring's current is its tuning variable: at ss and -40 C band 0 draws 0.29 mA more per
   volt of vctrl (rail sweep, 0.444 to 0.692 mA from 0.427 to 1.282 V), and its frequency
   moves by about 1.4 GHz per volt of vring near 1.45 V. The rail's output impedance turns
   that current into a rail step that opposes the tuning. With the current-source pass of
   (b) the impedance is 604 ohm at 1 MHz, which takes 0.18 V of rail and about 240 MHz of
   ring per volt of vctrl, as much as the ring's Kvco (200 to 500 MHz/V), inside the PLL's
   bandwidth. A replica-compensated regulator (c) has the same output above its local loop,
   and its replica load would have to follow the ring's band and vctrl to set the DC level.
   Both were set aside without a transistor design of their loops. The follower's impedance
   is low at every frequency, but its output conductance caps the rejection near -25 dB at
   10 MHz with 300 pF, and 29 dB would need about 600 pF. The chosen regulator closes a
   loop fast enough to bring the impedance to 51 ohm at 100 kHz and 185 to 200 ohm at 1 to
   2 MHz (a Kvco loss of about 75 MHz/V near the PLL's bandwidth, against 33 MHz/V for the
   follower), and keeps the pass's low gds above the crossover. It costs 58 to 91 uA and a
   loop to keep stable.

Schematic
   ring_rail_amp takes vbo, the 1 Mohm filtered reference line of vco_vi, so its currents
   follow ivco, which rises with vdd. Its reference sink copies ivco (20 uA) through about
   50 kohm from vdd, which leaves vrefraw within 10 mV of 0.73 V at ss_cold, tt and
   ff_hot, because the sink's current grows a little faster than vdd. A 2 Mohm and 8 pF
   filter follows, and an LVT nfet with its half-size dummy shorts it while close is high,
   as on the fixed lines. A divider of two 100 kohm res_high_po with 0.5 pF across each
   halves vring for a p LVT pair with a 4 uA tail. The pair's output x drives a 46 kohm
   and 6.5 pF series pair to vss, which gives the loop a proportional path that sets the
   crossover and an integral path below a zero near 530 kHz, and the gate of the n sink
   that pulls irail. A pfet from vdd with its gate on vring pulls x up while vring is low.
   In ring_rail, irail is the diode of a 1:25 p mirror (W = 40 and 1000 um, L = 0.8 um),
   and about 5 pF of pfet gate ties irail to vdd.

   ===============  ============================================  ===================
   Subcircuit       Ports                                         File
   ===============  ============================================  ===================
   ring_rail_amp    vring irail close open vbo vdd vss            circuits/vco_vi.spice
   ring_rail        irail vring vdd vss                           circuits/ring_rail.spice
   ===============  ============================================  ===================

Headroom at ss, -40 C, 1.71 V
   From ``scripts/ring-rail ac ss_cold`` at 46a25a2, on the 0.6 mA load, with vring at
   1.454 V and 0.630 mA through the pass.

   ================  ========  =========  ==============================================
   Device            V (V)     Vdsat (V)  Limit
   ================  ========  =========  ==============================================
   pass, Vsd         0.256     0.111      gds nearly doubles below 0.2 V, so 1.45 V
   tail, Vsd         0.194     0.141      leaves saturation near 1.56 V of vring
   input pair, Vsd   0.723     0.091
   rail sink, Vds    0.503     0.126
   reference sink    0.727
   ================  ========  =========  ==============================================

Loop and rejection on the ring's load
   ``scripts/ring-rail ac`` at 46a25a2 at each corner, with bias and vco_vi as schematics
   and the ring as a load. The loop is broken at the pair's sense input, whose gate draws
   no current. The amplifier's current counts the reference sink, the tail and its bias,
   the rail sink and the divider.

   ======================================  ===================  ===================  ===================
   Figure                                  ss_cold              tt                   ff_hot
   ======================================  ===================  ===================  ===================
   vring (V), ring load                    1.454                1.472                1.454
   Rejection at 2, 10, 50 MHz (dB)         -29.4, -29.8, -44.1  -30.4, -30.0, -43.4  -31.1, -31.9, -44.7
   abs(Zout) at 0.1, 1, 2 MHz (ohm)        51, 185, 200         38, 152, 166         35, 153, 167
   Loop gain at 1 kHz (dB)                 44.9                 41.8                 35.3
   Crossover (MHz), phase margin (deg)     3.30, 71.8           3.65, 76.8           3.13, 86.6
   Amplifier current (uA)                  58.3                 77.5                 90.9
   vring (V), stopped ring                 1.457                1.478                1.464
   Rejection, stopped ring (dB)            -31.5, -41.1, -51.5  -34.3, -43.4, -52.5  -36.2, -45.2, -53.4
   Crossover (MHz), phase margin, stopped  1.47, 51.5           1.39, 46.7           1.23, 41.2
   vring per volt of vdd, DC               0.652                0.640                0.376
   ======================================  ===================  ===================  ===================

   The stopped ring is the loop's worst case, because its load is nearly a current source
   and the rail's pole falls to tens of kHz. Below the reference filter's pole the rail
   follows vdd (-4.6 dB at 10 kHz at ss and -40 C). The DC figure is a step of 0.1 V either
   side of the corner's vdd on the ring's load.

   The project's other corners, from the same mode and commit on the same loads (ss_cold's
   at ss, ff_hot's at ff and ff_hot_low), set the rail's spread and the loop's worst margin.

   ======================================  ===================  ===================  ===================
   Figure                                  ss (125 C, 1.71 V)   ff (-40 C, 1.89 V)   ff_hot_low (1.71 V)
   ======================================  ===================  ===================  ===================
   vring (V), ring load                    1.399                1.535                1.365
   Pass Vsd, Vdsat (V)                     0.311, 0.146         0.355, 0.148         0.345, 0.175
   Rejection at 2, 10, 50 MHz (dB)         -29.8, -34.1, -47.0  -32.4, -28.7, -41.2  -28.8, -31.2, -44.1
   abs(Zout) at 0.1, 1, 2 MHz (ohm)        89, 279, 289         17, 89, 102          43, 178, 192
   Crossover (MHz), phase margin (deg)     2.04, 81.8           5.90, 69.1           2.40, 94.1
   Phase margin, stopped ring (deg)        50.0                 43.5                 40.8
   ======================================  ===================  ===================  ===================

   Across the six corners vring spans 1.365 to 1.535 V on the ring's load, which the
   ring's band plan must hold. The spread moves with temperature more than with the
   process (1.454 V at ss and -40 C against 1.399 V at ss and 125 C) and was not traced to
   its devices.

Extracted ring on the rail
   ``POINTS=... scripts/ring-rail ripple <corner>``, on the extracted ring with schematics
   of bias, vco_vi and the regulator. The tt and ff_hot runs and every ideal-rail run are
   at fb09ee2, and the regulated ss_cold run at 46a25a2. At fb09ee2 that run read -25.8,
   -27.5 and -43.1 dB and 44.4, 54.5 and 119.1 MHz/V, so the faster integral path of
   46a25a2 gained 2 dB at 2 MHz and little above, and tt and ff_hot would likely gain the
   same at 2 MHz. Band 0 runs at 0.75 of vdd, the
   top of the window, and one band near 800 MHz at 0.5 of vdd, except at ss_cold, where
   band 0 at 0.75 of vdd is itself the band nearest 800 MHz. Each point is run again with
   vring held at the regulated run's mean (ideal rail), so that only bias, vco_vi and the
   vco leaf's own vdd see the ripple. The gain is the ring's frequency swing per volt of vdd.

   =======  ====  =====  ======  =========  ======================  ======================  ======================  =======
   Corner   Band  vctrl  f       vring (V)  vring (dB) at           Gain, regulated         Gain, ideal rail        Supply
                  (V)    (MHz)              2, 10, 50 MHz           (MHz/V)                 (MHz/V)                 (mA)
   =======  ====  =====  ======  =========  ======================  ======================  ======================  =======
   ss_cold  0     1.283  786.5   1.4519     -27.8, -27.2, -43.0     27.5, 51.5, 119.2       29.3, 40.2, 127.6       1.481
   tt       0     1.350  1131.9  1.4627     -27.9, -28.3, -43.7     30.9, 56.3, 147.2                               1.880
   tt       1     0.900  857.8   1.4645     -29.9, -29.9, -41.3     31.8, 59.7, 253.8       9.6, 44.6, 259.4        1.522
   ff_hot   0     1.418  1514.4  1.4379     -26.7, -29.2, -45.1     53.1, 60.1, 88.8                                2.352
   ff_hot   3     0.945  873.2   1.4409     -29.8, -31.3, -43.8     30.3, 42.6, 140.0       5.5, 29.9, 144.6        1.898
   =======  ====  =====  ======  =========  ======================  ======================  ======================  =======

   The supply current is the whole deck's (bias, vco_vi, the regulator, the ring and the
   loads) averaged over the window.

Supply gain and the path that sets it
   Subtracting the ideal-rail run from the regulated one as phasors gives the rail's own
   share. At the band near 800 MHz and 10 MHz it is 59.5 MHz/V at ss_cold, 32.2 at tt and
   22.5 at ff_hot, against a direct share of 40.2, 44.6 and 29.9 MHz/V, and the two add to
   51.5, 59.7 and 42.6 MHz/V because they are partly out of phase. Both shares are
   above what the row of 35 MHz/V leaves, so the regulator alone cannot bring today's ring
   under it. The rail's share follows from the ring's gain to its own rail near 1.45 V,
   about 1.4 GHz/V at ss and -40 C (1.19 MHz for 0.871 mV), which the rail sweep gives
   for the top band below 1.5 V. A ring whose sources stay saturated at 1.45 V would
   lower it. At 2 MHz the rail's share is the larger (56.0, 31.6 and 27.4 MHz/V), and at
   50 MHz the direct path sets the figure (128 to 259 MHz/V against 14 to 32 for the rail).

   ``POINTS=0:0.75 scripts/ring-rail split ss_cold`` at 46a25a2 puts the same tones on the
   vco leaf's own vdd only (its level restore, band inverters and the extracted couplings
   to vdd), with vring held ideal and bias and vco_vi on a clean supply. It reads 12.7,
   13.1 and 21.8 MHz/V at 2, 10 and 50 MHz, so bias and vco_vi carry the rest of the
   direct share, 16.6, 28.4 and 112.7 MHz/V as phasors. At 10 MHz the order at ss_cold is
   therefore the rail (59.5 MHz/V), then vco_vi and bias (28.4), then the leaf's own vdd
   (13.1), and at 50 MHz vco_vi and bias lead.

Tuning through the rail
   ``POINTS=0:0.75 scripts/ring-rail tuning ss_cold`` at 46a25a2 puts 20 mV at 1 and
   4 MHz on the source behind R1 and reads the ring against vctrl itself (19.5 and
   14.9 mV there). With the rail regulated the ring's gain is 106.2 MHz/V at 1 MHz and
   122.2 MHz/V at 4 MHz, with vring moving 51 and 44 mV per volt of vctrl in opposite
   phase. With vring held ideal it is 173.4 and 175.8 MHz/V. The regulator's output
   impedance thus takes 39% and 31% of the Kvco of band 0 at the window's top at ss and
   -40 C, near the PLL's bandwidth, as the candidates' figures predicted (0.29 mA/V
   through 185 ohm at 1.4 GHz/V is 75 MHz/V). The loop must be designed for the Kvco
   measured with the rail, or the rail's impedance lowered by a faster loop or more
   decoupling.

Start-up
   ``scripts/ring-rail start <corner>`` at 46a25a2: the supply ramps from 0 to its value in
   1 us, hold is high from 1 to 5 us, so every filter of vco_vi and the reference filter
   are shorted, and en rises at 3 us with band 0 at 0.75 of vdd. The run starts from 0 V
   everywhere and lasts 7 us.

   ================  =========================  =========================  =========================
   Time (us)         ss_cold                    tt                         ff_hot
   ================  =========================  =========================  =========================
   1.0               0.077 V, vref 0.812 V      0.527 V, vref 0.999 V                       0.747 V, vref 1.187 V
   2.0               0.643 V, vref 0.986 V      1.717 V, vref 0.833 V                       1.516 V, vref 0.756 V
   3.0 (en rises)    1.497 V, vref 0.765 V      1.489 V, vref 0.744 V                       1.462 V, vref 0.729 V
   4.0               1.450 V                    1.464 V                       1.445 V
   5.0 (hold falls)  1.453 V, vref 0.7278 V     1.471 V, vref 0.7367 V                       1.453 V, vref 0.7280 V
   6.5               1.454 V, vref 0.7277 V     1.472 V, vref 0.7367 V                       1.453 V, vref 0.7280 V
   vring peak        1.517 V at 2.77 us         1.763 V at 1.67 us                       1.854 V at 1.26 us
   Ring, 3.5-4 us    773.0 MHz                  1113.0 MHz                       1499.9 MHz
   Ring, 4.5-5 us    784.3 MHz                  1139.6 MHz                       1537.4 MHz
   Ring, 6.5-7 us    789.4 MHz                  1145.2 MHz                       1541.0 MHz
   ================  =========================  =========================  =========================

   vring peaks before the enable, while the bias comes up and vrefraw still sits near vdd
   less a small drop, and stays below vdd, so no device sees more than the supply. From
   1 us after the enable vring is within 9 mV of its final level at every corner, and
   vref has settled before the bypass opens at 5 us. The ring still moves by 0.65% at
   ss_cold, 0.49% at tt and 0.23% at ff_hot from 4.5-5 us to 6.5-7 us while vring moves
   by 0.9, 1.1 and 0.7 mV (about 1.3 MHz at ss_cold), so that drift does not come from
   the rail. It was not traced.

Failed attempts
   A single-stage amplifier into the pass mirror. The pair's drain current went straight
   into the mirror's diode, so the loop's gain was the pair's gm times the mirror ratio
   over the ring's conductance, 6.3 dB at DC. vring sat 84 mV above twice the reference at
   ss and -40 C, and moved with the ring's current by the same ratio. The pair now drives
   a high-impedance node with a series resistor and capacitor to vss, which keeps the
   proportional gain for the crossover and adds an integral path (45 dB at 1 kHz).

   A reference made as a p copy of ivco into a resistor to vss. The copy's ratio to vdd
   moved with the corner (0.425, 0.450 and 0.484 of vdd), so vring was 1.45, 1.61 and
   1.79 V at ss_cold, tt and ff_hot, and at ff_hot the pass fell into triode with 0.07 V
   across it and rejected 2 dB. The reference now sinks ivco's current through a resistor
   from vdd. Both were on an earlier AC deck that is not kept, with the same bias.

   A slow start from the ramp (``scripts/ring-rail start ss_cold`` at fb09ee2). With a
   10 uA reference sink behind 100 kohm, a 13 pF integrating capacitor and no pull-up,
   vring stayed under 12 mV until 4.0 us, 1 us after en, because the amplifier's 4 uA tail
   charged the capacitor only once the bias was up. vring then reached 1.27 V at 4.5 us
   and 1.455 V at 6.5 us, and the ring read 575.6, 744.8 and 800.1 MHz over 4.5 to 5, 5.5
   to 6 and 6.5 to 7 us. The reference also settled slowly while bypassed, because the
   8 pF filter capacitor hangs on vrefraw through its 100 kohm (0.8 us). vref read
   0.7420 V as the bypass opened at 5 us and 0.7412 V at 6.5 us against 0.7318 V settled,
   and would have relaxed with the filter's 16 us during the lock. The fix is a pfet from vdd to the amplifier's node x with
   its gate on vring, which holds x up until vring is within about 0.45 V of vdd and leaks
   under 1 nA at ff, 125 C and 1.89 V, a 20 uA sink behind 50 kohm (0.4 us), and a
   6.5 pF integrating capacitor, which moves the zero to about 530 kHz and lowers the
   stopped ring's phase margin from 54 to 60 degrees to 41 to 51 degrees.

Not run
   The product's decks are unchanged: vco_vi does not instance ring_rail_amp, the vco leaf
   and its layout do not hold ring_rail, and no signoff bench sees the rail. The ripple at
   tt and ff_hot on 46a25a2, the ripple and start-up at the project's ss, ff and
   ff_hot_low corners, a band change on the rail during the search, the regulator's noise
   on vring (which reaches the ring at about 1.4 GHz/V), mismatch of the amplifier and the
   divider, the decoupling's gate leakage, and an area estimate of the new devices (the
   decoupling alone is 24,000 um2, six and a half times the drawn ring) were not run. Every transient
   figure comes from today's ring, which the rail slows, and the combination's supply gain
   must be measured again on the ring redesigned for the rail.

The ring and its rail, drawn but not landed
-------------------------------------------

The ring redesigned for a rail near 1.45 V and the rail drawn in the vco leaf are kept on
the repository's branches ``ring-for-rail`` and ``ring-on-rail``, each with its own
section of these notes ("The ring on its rail" and "The ring drawn on its rail"). Neither
is on the main line, because each failed a row of the specification at one corner.

The ring alone, on vdd
   lvt switches and wider control p sources (``ring-for-rail``, rail sweep at bfd64b2) raise band 0's
   top at ss, -40 C on a 1.45 V rail from 781.4 to 1134.5 MHz (rail sweep, extracted
   ring). With the ring still on vdd, the clean-clone CI of ca4d67c (branch
   ``ring-for-rail-on-vdd``) met 33 of 34 items and failed lock at ss: band 1's gain at
   800 MHz rose to 481 MHz/V, and the whole deck's ten-cycle step runs crossed zero in the
   last cycle (half-difference 100.0 ps down to -5.2 ps, model -0.9 ps), which the bench
   reads as a step not corrected with the right sign. The ring is meant for the rail, where
   the regulator's output impedance takes 31 to 39% off that gain (section above), so it
   is not landed on vdd.

The ring drawn on its rail
   The leaf with the pass mirror, its gate capacitor, 186 pF of MOS decoupling and the
   ring on vring (``ring-on-rail`` at 05ff5e1 to 4f8188f) is DRC, LVS and extraction clean
   and still catches the missing via, and it grows from 3949.5 to 36208 um2. It fails
   ring_top at ss, 125 C (970.9 MHz, ``signoff run signoff/vco.toml`` at 05ff5e1) and the
   osc bench's overlap at 125 C (-7.5% at ss and -19.6% at ff at 37f8d59). The cause is the
   regulator's load step: when the ring starts, vring falls from 1.401 to 1.229 V within
   100 ns at ss, 125 C and is still 15 mV low 1.5 us later, so every bench that starts the
   ring from an operating point counts a falling rail. With the rail held at the
   regulator's level the same decks give 1031.1 MHz at the top, 461.4 MHz at the foot and
   14.8% of overlap. The fix is a regulator whose loop holds the rail through the ring's
   start (a faster integral path, or a start-up current drawn before the ring is enabled),
   then the band plan re-centred on the settled rail.
