* Current-starved ring oscillator with band bank: the drawn leaf (layout/vco.tcl)
* Three stages, their band capacitors and switches, the control mirrors and the level restore.
* Each stage's starving sources are split in two. The fixed part takes its gates from the
* filtered lines vbnf and vbpf of vco_vi. The control part carries the tuning current ibias
* from the copy device of vco_vi through long mirrors.
.subckt vco ibias vbnf vbpf band0 band1 band2 en out vdd vss

* control bias
* The diode and the p sink are long and carry about 140 uA at lock, because their flicker
* noise is common to the three stages. The mirror ratios into the ring are low for the
* same reason.
Xn_diode ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=58 l=2 nf=29 ad=8.7 as=8.7 pd=68.7 ps=68.7 $ long for flicker, 2 um fingers
Xp_sink vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=58 l=2 nf=29 ad=8.7 as=8.7 pd=68.7 ps=68.7 $ copies n_diode
Xp_diode vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.7 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32 $ ratio 2.5 into the control p sources

* Each stage carries a bank of 0.68, 1.66 and 4.2 units. The two lower bits sit below
* their binary weights because the steps between the fast bands grow with the MIM corner
* while each band's tuning range does not, and bands 0 to 2 must still overlap with fast
* transistors and high passives. The top bit is above its weight to reach 500 MHz at ff
* with margin. The step from band 3 to band 4 then overlaps least at that crossing.
* An off switch leaves its capacitor's bottom plate to leakage, so the plate would keep
* whatever level the power-up or the last band change gave it, and the ring's frequency with
* it. A keeper ties each off plate to its own ring node, whose average is near mid-rail, so the
* plate swings about that level and clears both junctions. Across the keeper the plate follows
* the node through its capacitor, so even a strong keeper adds only the plate's own parasitic
* to the node. It settles the plate within a few ns. Each keeper is off while its bit is high.
* The stages have no fixed MIM load. The drawn ring's own wiring and couplings add
* about 40 fF to each ring node, which is more than the fixed capacitor that they replace.
* The nets carry no wire loads because the layout's extraction supplies them.

* band bits inverted for the keepers
Xband_inv_p0 band0b band0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three keeper gates
Xband_inv_n0 band0b band0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ three keeper gates
Xband_inv_p1 band1b band1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three keeper gates
Xband_inv_n1 band1b band1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ three keeper gates
Xband_inv_p2 band2b band2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three keeper gates
Xband_inv_n2 band2b band2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ three keeper gates

* stage 1
Xsource_pf1 sp1 vbpf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.7 nf=15 ad=4.64 as=4.64 pd=36.64 ps=36.64 $ fixed, lvt for headroom
Xsource_pc1 sp1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.7 nf=15 ad=4.64 as=4.64 pd=36.64 ps=36.64 $ control, lvt for headroom
Xsource_nf1 sn1 vbnf vss vss sky130_fd_pr__nfet_01v8 w=44 l=0.5 nf=22 ad=6.38 as=6.96 pd=50.38 ps=54.96 $ fixed, longer for flicker
Xsource_nc1 sn1 ibias vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22 $ control, sets the band spacing
Xswitch_p1 n1 n3 sp1 vdd sky130_fd_pr__pfet_01v8 w=28 l=0.15 nf=14 ad=4.62 as=5.2 pd=32.62 ps=37.2 $ passes the starving current
Xenable_p1 n1 en sp1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds n1 high when stopped
Xswitch_n1 n1 n3 nm1 vss sky130_fd_pr__nfet_01v8 w=26 l=0.15 nf=13 ad=4.58 as=4.58 pd=32.58 ps=32.58 $ doubled for the series pair
Xenable_n1 nm1 en sn1 vss sky130_fd_pr__nfet_01v8 w=26 l=0.15 nf=13 ad=4.58 as=4.58 pd=32.58 ps=32.58 $ doubled for the series pair
XC1b0 n1 bank10 sky130_fd_pr__cap_mim_m3_1 w=3.37 l=3.37 $ 0.68 unit, see above
Xbank_switch10 bank10 band0 vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ ron tau near 10 ps
Xkeeper10 n1 band0b bank10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, see above
XC1b1 n1 bank11 sky130_fd_pr__cap_mim_m3_1 w=5.35 l=5.35 $ 1.66 units, see above
Xbank_switch11 bank11 band1 vss vss sky130_fd_pr__nfet_01v8 w=5.6 l=0.15 nf=2 ad=0.924 as=1.736 pd=6.26 ps=12.44 $ ron tau near 10 ps
Xkeeper11 n1 band1b bank11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, see above
XC1b2 n1 bank12 sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6 $ 4.2 units, see above
Xbank_switch12 bank12 band2 vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=0.15 nf=4 ad=1.848 as=2.66 pd=12.52 ps=18.7 $ ron tau near 10 ps
Xkeeper12 n1 band2b bank12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, see above

* stage 2
Xsource_pf2 sp2 vbpf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.7 nf=15 ad=4.64 as=4.64 pd=36.64 ps=36.64 $ fixed, lvt for headroom
Xsource_pc2 sp2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.7 nf=15 ad=4.64 as=4.64 pd=36.64 ps=36.64 $ control, lvt for headroom
Xsource_nf2 sn2 vbnf vss vss sky130_fd_pr__nfet_01v8 w=44 l=0.5 nf=22 ad=6.38 as=6.96 pd=50.38 ps=54.96 $ fixed, longer for flicker
Xsource_nc2 sn2 ibias vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22 $ control, sets the band spacing
Xswitch_p2 n2 n1 sp2 vdd sky130_fd_pr__pfet_01v8 w=28 l=0.15 nf=14 ad=4.62 as=5.2 pd=32.62 ps=37.2 $ passes the starving current
Xswitch_n2 n2 n1 sn2 vss sky130_fd_pr__nfet_01v8 w=13 l=0.15 nf=13 ad=2.29 as=2.29 pd=18.58 ps=18.58 $ passes the starving current
XC2b0 n2 bank20 sky130_fd_pr__cap_mim_m3_1 w=3.37 l=3.37 $ 0.68 unit, see above
Xbank_switch20 bank20 band0 vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ ron tau near 10 ps
Xkeeper20 n2 band0b bank20 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, see above
XC2b1 n2 bank21 sky130_fd_pr__cap_mim_m3_1 w=5.35 l=5.35 $ 1.66 units, see above
Xbank_switch21 bank21 band1 vss vss sky130_fd_pr__nfet_01v8 w=5.6 l=0.15 nf=2 ad=0.924 as=1.736 pd=6.26 ps=12.44 $ ron tau near 10 ps
Xkeeper21 n2 band1b bank21 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, see above
XC2b2 n2 bank22 sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6 $ 4.2 units, see above
Xbank_switch22 bank22 band2 vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=0.15 nf=4 ad=1.848 as=2.66 pd=12.52 ps=18.7 $ ron tau near 10 ps
Xkeeper22 n2 band2b bank22 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, see above

* stage 3
Xsource_pf3 sp3 vbpf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.7 nf=15 ad=4.64 as=4.64 pd=36.64 ps=36.64 $ fixed, lvt for headroom
Xsource_pc3 sp3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=0.7 nf=15 ad=4.64 as=4.64 pd=36.64 ps=36.64 $ control, lvt for headroom
Xsource_nf3 sn3 vbnf vss vss sky130_fd_pr__nfet_01v8 w=44 l=0.5 nf=22 ad=6.38 as=6.96 pd=50.38 ps=54.96 $ fixed, longer for flicker
Xsource_nc3 sn3 ibias vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22 $ control, sets the band spacing
Xswitch_p3 n3 n2 sp3 vdd sky130_fd_pr__pfet_01v8 w=28 l=0.15 nf=14 ad=4.62 as=5.2 pd=32.62 ps=37.2 $ passes the starving current
Xswitch_n3 n3 n2 sn3 vss sky130_fd_pr__nfet_01v8 w=13 l=0.15 nf=13 ad=2.29 as=2.29 pd=18.58 ps=18.58 $ passes the starving current
XC3b0 n3 bank30 sky130_fd_pr__cap_mim_m3_1 w=3.37 l=3.37 $ 0.68 unit, see above
Xbank_switch30 bank30 band0 vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ ron tau near 10 ps
Xkeeper30 n3 band0b bank30 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, see above
XC3b1 n3 bank31 sky130_fd_pr__cap_mim_m3_1 w=5.35 l=5.35 $ 1.66 units, see above
Xbank_switch31 bank31 band1 vss vss sky130_fd_pr__nfet_01v8 w=5.6 l=0.15 nf=2 ad=0.924 as=1.736 pd=6.26 ps=12.44 $ ron tau near 10 ps
Xkeeper31 n3 band1b bank31 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, see above
XC3b2 n3 bank32 sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6 $ 4.2 units, see above
Xbank_switch32 bank32 band2 vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=0.15 nf=4 ad=1.848 as=2.66 pd=12.52 ps=18.7 $ ron tau near 10 ps
Xkeeper32 n3 band2b bank32 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum size, see above

* level restore
* Equal widths in the first inverter put its trip point below mid-rail, which squares up
* the duty cycle against the slower rising edges of the ring.
Xrestore1_p restore n3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on n3, low trip point
Xrestore1_n restore n3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on n3
Xrestore2_p out restore vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.66 as=1.24 pd=4.66 ps=9.24 $ drives outbuf and div2
Xrestore2_n out restore vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives outbuf and div2
.ends vco
