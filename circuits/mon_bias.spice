* Replica bias for the delay cells
.subckt mon_bias iin vbn vbp vdd vss

* input mirror
xmp1 iin iin vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1 nf=3 as=0.58 ad=0.58 ps=5.16 pd=5.16 $ diode for the DAC current, long for matching
xmp2 vbn iin vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=10 as=1.74 ad=1.45 ps=15.48 pd=12.9 $ 10 fingers against 3 in mp1

* tail reference
xmn1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ unit of the cell tails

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
cw_vbn vbn vss 11f $ 100 um along a chain
cw_vbp vbp vss 11f $ 100 um along a chain
cw_rt rt vss 1.2f $ 2 um local
.ends
