* TSPC divide-by-2
.subckt div2 in out vdd vss

* sample the feedback
xmp1 p1 q vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ two-high stack charges x
xmp2 x in p1 vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ matches mp1 in stack
xmn1 x q vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78 $ single device, light load on q

* precharge and evaluate
xmp3 y in vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18 $ precharge in half a period
xmn2 y x n2 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ fast discharge of y
xmn3 n2 in vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ matches mn2 in stack

* latch the output
xmp4 q y vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ drives feedback and buffer
xmn4 q in n3 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ two-high stack pulls q down
xmn5 n3 y vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ matches mn4 in stack

* buffer the output
xmp6 out q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ drives the divn clock load
xmn6 out q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ half the pmos for equal edges

* estimate wire loads
cw_x x vss 1.3f $ 3 um local
cw_y y vss 1.3f $ 3 um local
cw_q q vss 1.5f $ 5 um feedback loop
cw_out out vss 2f $ 10 um to divn
.ends
