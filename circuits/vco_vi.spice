* V-to-I converter and filtered current reference of the ring oscillator
* The converter forces vctrl across a res_high_po resistor, so the ring current follows the
* resistor and vdd rather than a transistor's mobility. Its copy device and the offset source
* feed the ring current ibias into the diode of the drawn vco leaf. The reference current ivco from bias is filtered
* below 40 kHz, and the filter is bypassed while en is low.
.subckt vco_vi vctrl en ivco ibias vdd vss

* enable inverter
Xenable_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ logic only
Xenable_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ logic only
cw_enb enb vss 7f $ to filter switch

* reference diode and filter
Xref_diode ivco ivco vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48 $ 20 uA, 2 um fingers for the mirrors
XRfilter ivco vbo vss sky130_fd_pr__res_high_po w=0.69 l=2100 $ about 1 Mohm
XCfilter vbo vss sky130_fd_pr__cap_mim_m3_1 w=54 l=54 $ about 6 pF, pole near 27 kHz
* Short the filter resistor while en is low so that vbo settles within the bias wait.
Xbypass ivco enb vbo vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ few kohm against 1 Mohm
* The bypass leaves about half its channel charge on vbo as it opens. A half-size switch on
* vbo alone, driven by en, turns on at the same moment and takes that charge back.
Xdummy vbo en vbo vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half of bypass, opposite phase
cw_ivco ivco vss 5f $ pin to diode
cw_vbo vbo vss 7f $ filter to mirrors

* offset current
Xoffset_sink vbq vbo vss vss sky130_fd_pr__nfet_01v8 w=22 l=1 nf=11 ad=3.48 as=3.48 pd=27.48 ps=27.48 $ 11/10 of ivco
Xoffset_diode vbq vbq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ lvt keeps vbq clear of the sink
Xoffset_source ibias vbq vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.2 l=1 nf=2 ad=0.609 as=1.218 pd=4.78 ps=9.56 $ 1.05 of offset_diode, centres the drawn ring's bands
cw_vbq vbq vss 2f $ local

* amplifier bias
Xtail_n tailn vbo vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ 6 uA, 2 um fingers
Xbias_sink vbt vbo vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ 6 uA, 2 um fingers
Xbias_diode vbt vbt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets the p tail
Xtail_p tailp vbt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copies bias_diode
cw_vbt vbt vss 2f $ local
cw_tailn tailn vss 1.5f $ local
cw_tailp tailp vss 1.5f $ local

* n input pair, top of the window
Xin_na fa vres tailn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt reaches 0.6 V at ss cold
Xin_nb fb vctrl tailn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches in_na
Xload_pa fa fa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt drop keeps the pair saturated
Xload_pb fb fb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches load_pa

* p input pair, bottom of the window
Xin_pa ga vres tailp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt reaches 1.0 V at ss cold
Xin_pb gb vctrl tailp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches in_pa
Xload_na ga ga vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low drop keeps the pair saturated
Xload_nb gb gb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches load_na

* Fold each pair into the other side so that the output sums both pairs and its
* swing does not depend on the input level.
Xfold_p ga fb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copies load_pb
Xfold_n fa gb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copies load_nb
Xout_p vgp fa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copies load_pa
Xout_n vgp ga vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copies load_na
cw_fa fa vss 2f $ local
cw_fb fb vss 2f $ local
cw_ga ga vss 2f $ local
cw_gb gb vss 2f $ local
cw_vgp vgp vss 4f $ amplifier to pass pair

* voltage to current
Xpass vres vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ lvt leaves gate room at 1.71 V
XRv vres vss vss sky130_fd_pr__res_high_po w=1.41 l=181 $ about 42 kohm, 32 uA at 1.35 V, centres the drawn ring's bands
XCc vgp comp sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ Miller, about 0.5 pF
XRz comp vres vss sky130_fd_pr__res_high_po w=1.41 l=14 $ moves the zero to the left half plane
Xcopy ibias vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ matches pass
cw_vres vres vss 3f $ pass to resistor
cw_comp comp vss 1.5f $ local
cw_ibias ibias vss 3f $ copy to the ring's diode in the vco leaf
.ends vco_vi
