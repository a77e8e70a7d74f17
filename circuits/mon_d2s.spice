* Differential to single-ended converter
.subckt mon_d2s inp inn vbn en out vdd vss

* input stage
xmn1 m inn tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ matches the cell input pair
xmn2 o1 inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ matches the cell input pair
xmp1 m m vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ mirror diode
xmp2 o1 m vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ mirror output, equal to the diode
xmn3 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=8 as=1.45 ad=1.16 ps=12.9 pd=10.32 $ twice a cell current for fast edges

* hold o1 high while idle
xmp5 o1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, off in operation

* output buffer
xmp6 o2 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ strong pull-up trips early on the falling o1
xmn6 o2 o1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, light load on o1
xmp7 o3 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ taper of two
xmn7 o3 o2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ half the pmos
xmp8 out o3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ drives the latch clock or prescaler
xmn8 out o3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ half the pmos

* wire loads
cw_m m vss 1.3f $ 3 um local
cw_o1 o1 vss 1.3f $ 3 um local
cw_o2 o2 vss 1.3f $ 3 um local
cw_o3 o3 vss 1.3f $ 3 um local
cw_tail tail vss 1.2f $ 2 um local
cw_out out vss 3f $ 20 um to the load
.ends
