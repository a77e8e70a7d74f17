* V-to-I converter, filtered current reference and fixed ring bias of the ring oscillator
* The converter forces vctrl across a res_high_po resistor, so the ring current follows the
* resistor and vdd rather than a transistor's mobility. Its copy device feeds the tuning current
* ibias into the control diode of the drawn vco leaf. The offset source feeds the fixed current
* into the fixed diodes here, whose gate lines vbnf and vbpf reach the leaf through 4 Mohm
* filters. The reference current ivco from bias is filtered below 40 kHz. Every filter is
* bypassed while en is low or hold is high, so the band search counts a ring on settled lines.
.subckt vco_vi vctrl en hold ivco ibias vbnf vbpf vdd vss

* bypass control
Xenable_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic only
Xenable_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic only
Xopen_pa open_stack enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ doubled for the series pair
Xopen_pb open hold open_stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ doubled for the series pair
Xopen_na open enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic only
Xopen_nb open hold vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic only
Xclose_p close open vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic only
Xclose_n close open vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic only
cw_hold hold vss 3f $ pin to gate
cw_enb enb vss 2f $ local
cw_open_stack open_stack vss 1f $ local
cw_open open vss 8f $ to the dummies and close
cw_close close vss 8f $ to the three bypasses

* reference diode and filter
Xref_diode ivco ivco vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48 $ 20 uA, 2 um fingers for the mirrors
XRfilter ivco vbo vss sky130_fd_pr__res_high_po w=0.69 l=2100 $ about 1 Mohm
XCfilter vbo vss sky130_fd_pr__cap_mim_m3_1 w=54 l=54 $ about 6 pF, pole near 27 kHz
* Short the filter resistor until the band is chosen so that vbo is settled at every count.
Xbypass ivco close vbo vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ under 8 kohm against 1 Mohm
* The bypass leaves about half its channel charge on vbo as it opens. A half-size switch on
* vbo alone, driven by open, turns on at the same moment and takes that charge back.
Xdummy vbo open vbo vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half of bypass, opposite phase
cw_ivco ivco vss 5f $ pin to diode
cw_vbo vbo vss 7f $ filter to mirrors

* offset current
Xoffset_sink vbq vbo vss vss sky130_fd_pr__nfet_01v8 w=22 l=1 nf=11 ad=3.48 as=3.48 pd=27.48 ps=27.48 $ 11/10 of ivco
Xoffset_diode vbq vbq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ lvt keeps vbq clear of the sink
Xoffset_source ifixed vbq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.08 l=1 nf=2 ad=0.5916 as=1.1832 pd=4.66 ps=9.32 $ 1.02 of offset_diode, centres the extracted ring's bands
cw_vbq vbq vss 2f $ local

* amplifier bias
Xtail_n tailn vbo vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06 $ 24 uA for input noise, 2 um fingers
Xbias_sink vbt vbo vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=12 ad=3.48 as=4.06 pd=27.48 ps=32.06 $ 24 uA, 2 um fingers
Xbias_diode vbt vbt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ sets the p tail
Xtail_p tailp vbt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ copies bias_diode
cw_vbt vbt vss 2f $ local
cw_tailn tailn vss 1.5f $ local
cw_tailp tailp vss 1.5f $ local

* n input pair, top of the window
Xin_na fa vres tailn vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ lvt reaches 0.6 V at ss cold, wide for noise
Xin_nb fb vctrl tailn vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ matches in_na
Xload_pa fa fa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ lvt drop keeps the pair saturated
Xload_pb fb fb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ matches load_pa

* p input pair, bottom of the window
Xin_pa ga vres tailp vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ lvt reaches 1.0 V at ss cold, wide for noise
Xin_pb gb vctrl tailp vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ matches in_pa
Xload_na ga ga vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ low drop keeps the pair saturated
Xload_nb gb gb vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ matches load_na

* Fold each pair into the other side so that the output sums both pairs and its
* swing does not depend on the input level.
Xfold_p ga fb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ copies load_pb
Xfold_n fa gb vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ copies load_nb
Xout_p vgp fa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ copies load_pa
Xout_n vgp ga vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ copies load_na
cw_fa fa vss 2f $ local
cw_fb fb vss 2f $ local
cw_ga ga vss 2f $ local
cw_gb gb vss 2f $ local
cw_vgp vgp vss 12f $ amplifier across the pass and copy rows

* voltage to current
* Pass and copy run at a high current through a small resistor, and the copy at twice the
* pass, because their thermal and flicker noise fall against the signal as the current rises.
* The control mirrors of the vco leaf have a low ratio to match. At the window's top the pass
* device keeps only a quarter of vdd (0.43 V at 1.71 V), so both are wide enough to stay
* saturated there when hot, where their saturation voltage is highest.
Xpass vres vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=144 l=2 nf=36 ad=20.88 as=22.04 pd=154.4 ps=163 $ long for flicker, wide to stay saturated at the window top
XRv vres vss vss sky130_fd_pr__res_high_po w=1.41 l=32.9 $ about 7.6 kohm, 178 uA at 1.35 V, widens the bands of the extracted ring
XCc vgp comp sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ Miller, about 0.5 pF
XRz comp vres vss sky130_fd_pr__res_high_po w=1.41 l=14 $ moves the zero to the left half plane
Xcopy ibias vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=288 l=2 nf=72 ad=41.76 as=42.92 pd=308.9 ps=317.5 $ twice pass
cw_vres vres vss 3f $ pass to resistor
cw_comp comp vss 1.5f $ local
cw_ibias ibias vss 3f $ copy to the ring's diode in the vco leaf

* fixed bias
* Both gate lines get a pole near 10 kHz at ss, far below the loop bandwidth. The p line is
* filtered after its own diode, so the fixed sink and diode add nothing above the pole either.
Xfixed_n_diode ifixed ifixed vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1/22 of the fixed n sources of a stage
XRfixed_n ifixed vbnf vss sky130_fd_pr__res_high_po w=0.69 l=8400 $ about 4 Mohm
XCfixed_n vbnf vss sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ about 4 pF
Xfixed_p_sink vbpd ifixed vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copies fixed_n_diode
Xfixed_p_diode vbpd vbpd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.4 l=0.7 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ ratio 9 into the fixed p sources, set for band overlap
XRfixed_p vbpd vbpf vss sky130_fd_pr__res_high_po w=0.69 l=8400 $ about 4 Mohm
XCfixed_p vdd vbpf sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ about 4 pF, to vdd like the p sources
cw_ifixed ifixed vss 3f $ offset source to the fixed diodes
cw_vbpd vbpd vss 3f $ local
cw_vbnf vbnf vss 5f $ filter to the vco leaf's pin
cw_vbpf vbpf vss 5f $ filter to the vco leaf's pin

* fixed filter bypass
* Both lines sit near mid-rail, where a standard PMOS with its gate at 0 V is off at ss and
* -40 C. An LVT NMOS with its gate at vdd conducts there at every corner. A half-size dummy
* of opposite phase on each line takes back the charge that its bypass leaves as it opens.
Xbypass_n ifixed close vbnf vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 11 kohm at ss_cold, under 5 kohm elsewhere
Xdummy_n vbnf open vbnf vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of bypass_n
Xbypass_p vbpd close vbpf vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ under 5 kohm at every corner
Xdummy_p vbpf open vbpf vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of bypass_p
.ends vco_vi

* Reference and error amplifier of the ring's rail
* The vco leaf's ring_rail holds the pass, whose diode irail this amplifier pulls down. The
* study deck benches/ring_rail.sp instances it inside vco_vi, on vco_vi's own vbo, close and open.
.subckt ring_rail_amp vring irail close open vbo vdd vss

* reference
* The sink copies ivco, which rises with vdd, so vrefraw moves by a third of a step of vdd or
* less and lands within 10 mV of 0.73 V at every corner. The filter capacitor hangs on vrefraw
* while the bypass is closed, so the resistor is kept small enough to settle it within 2 us.
Xref_sink vrefraw vbo vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48 $ 20 uA, copies ref_diode
XRref vdd vrefraw vss sky130_fd_pr__res_high_po w=0.69 l=106 $ about 50 kohm, 0.4 us with the filter capacitor
XRref_filter vrefraw vref vss sky130_fd_pr__res_high_po w=0.69 l=4246 $ about 2 Mohm
XCref_filter vref vss sky130_fd_pr__cap_mim_m3_1 w=63 l=63 $ about 8 pF, pole near 10 kHz
Xbypass_ref vrefraw close vref vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.73 V passes like the fixed lines
Xdummy_ref vref open vref vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of bypass_ref
cw_vrefraw vrefraw vss 2f $ local
cw_vref vref vss 3f $ filter to pair

* feedback divider
* The capacitors keep the halving flat past the loop's crossover, where the pair's gate and
* the 50 kohm source would otherwise add a pole.
XRsense_top vring vsense vss sky130_fd_pr__res_high_po w=0.69 l=212 $ about 100 kohm, 7 uA from vring
XRsense_bottom vsense vss vss sky130_fd_pr__res_high_po w=0.69 l=212 $ matches sense_top
XCsense_top vring vsense sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ about 0.5 pF
XCsense_bottom vsense vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ matches sense_top
cw_vring vring vss 10f $ from the vco leaf
cw_vsense vsense vss 2f $ local

* error amplifier
* A weak pair into a series resistor and capacitor gives a proportional path that sets the
* crossover near 3 MHz and an integral path below the zero for the DC level.
Xtail_sink vbr vbo vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 4 uA
Xtail_diode vbr vbr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ sets the tail
Xtail tail vbr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 0.19 V against 0.14 V of Vdsat at ss cold
Xin_ref dref vref tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA, weak inversion
Xin_sense x vsense tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches in_ref
Xload_ref dref dref vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for offset
Xload_sense x dref vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches load_ref
XRzero x xzero vss sky130_fd_pr__res_high_po w=0.69 l=100 $ about 46 kohm, sets the crossover
XCzero xzero vss sky130_fd_pr__cap_mim_m3_1 w=57 l=57 $ about 6.5 pF, zero near 530 kHz, settles the ring's start within 2 us
Xrail_sink irail x vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 25 uA at 0.63 mA of rail
* Pull x up while vring is low. The tail alone charges the zero's capacitor only once the
* bias is up, which left vring near 0 V until 1 us after the enable at ss and -40 C.
Xstart x vring vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ under 1 nA at ff, 125 C and 1.89 V with vring at 1.45 V
cw_vbr vbr vss 2f $ local
cw_tail tail vss 1.5f $ local
cw_dref dref vss 1.5f $ local
cw_x x vss 3f $ local
cw_irail irail vss 15f $ to the vco leaf's rail diode
.ends ring_rail_amp
