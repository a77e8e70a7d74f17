* Replica bias for the delay cells
.subckt mon_bias iin vbn vbp vdd vss

* input mirror
* The kit models the native device only for l = 0.5 to 0.9 um and w of 1 um or more.
xmn7 g vbn iin vss sky130_fd_pr__nfet_03v3_nvt w=2 l=0.9 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ native cascode, holds the DAC output level off the supply
xmp1 s1 g vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1 nf=3 as=0.87 ad=0.58 ps=7.74 pd=5.16 $ takes the DAC current, long for matching
xmp5 g iin s1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ lvt cascode from the DAC node, puts s1 near fb
xmp2 fb g vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=10 as=1.74 ad=1.45 ps=15.48 pd=12.9 $ 10 fingers against 3 in mp1

* tail current loop
* mn4 and mn1 copy a quarter of a cell's input device and tail, so rl moves with the supply as
* the cell tails do. The follower moves vbn until mn1 carries the mp2 current at that drain voltage.
xmn4 fb vdd rl vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ quarter of the conducting input device
xmn1 rl vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ quarter of the cell tail
xmn5 vdd fb vbn vss sky130_fd_pr__nfet_03v3_nvt w=1 l=0.9 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ native follower, leaves 0.45 V or more across mp2 at every code
xmn6 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ follower load, one tail quarter
xcfb fb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF dominant pole, 290 fF settled slowly and 130 fF overshot

* replica half cell
xmn2 rt vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=4 as=0.87 ad=0.58 ps=7.74 pd=5.16 $ copy of the cell tail
xmn3 vbp vdd rt vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ copy of the conducting input device
xmp3 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ copy of the diode half
xmp4 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ copy of the biased half, at the low output level

* bias decoupling
xcbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF holds vbn against cell kickback
xcbp vdd vbp sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF holds vbp against cell kickback

* wire loads
cw_iin iin vss 3f $ 20 um from the DAC
cw_g g vss 1.5f $ 5 um local
cw_vbn vbn vss 11f $ 100 um along a chain
cw_vbp vbp vss 11f $ 100 um along a chain
cw_s1 s1 vss 1.2f $ 2 um local
cw_fb fb vss 1.5f $ 5 um local
cw_rl rl vss 1.2f $ 2 um local
cw_rt rt vss 1.2f $ 2 um local
.ends
