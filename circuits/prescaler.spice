* TSPC divide-by-16 prescaler
.subckt prescaler in out vdd vss

* first stage at full clock rate
xmp1a p1 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ two-high stack charges x
xmp1b x1 in p1 vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ matches the data pmos
xmn1a x1 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78 $ single device, light load on q
xmp1c y1 in vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18 $ precharge in half a period
xmn1b y1 x1 e1 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ fast discharge of y
xmn1c e1 in vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ matches the discharge device
xmp1d q1 y1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ drives feedback and buffer
xmn1d q1 in h1 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ two-high stack pulls q down
xmn1e h1 y1 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ matches the clocked nmos

* stage 2
xmp2a p2 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18 $ two-thirds of stage 1, half rate
xmp2b x2 c2 p2 vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18 $ matches the data pmos
xmn2a x2 q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum width
xmp2c y2 c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 as=0.1595 ad=0.1595 ps=1.68 pd=1.68 $ half-rate precharge
xmn2b y2 x2 e2 vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18 $ half-rate discharge
xmn2c e2 c2 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18 $ matches the discharge device
xmp2d q2 y2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ drives feedback and buffer
xmn2d q2 c2 h2 vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18 $ two-high stack pulls q down
xmn2e h2 y2 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18 $ matches the clocked nmos

* stage 3
xmp3a p3 q3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18 $ two-thirds of stage 1, half rate
xmp3b x3 c3 p3 vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18 $ matches the data pmos
xmn3a x3 q3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum width
xmp3c y3 c3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 as=0.1595 ad=0.1595 ps=1.68 pd=1.68 $ half-rate precharge
xmn3b y3 x3 e3 vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18 $ half-rate discharge
xmn3c e3 c3 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18 $ matches the discharge device
xmp3d q3 y3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ drives feedback and buffer
xmn3d q3 c3 h3 vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18 $ two-high stack pulls q down
xmn3e h3 y3 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18 $ matches the clocked nmos

* stage 4
xmp4a p4 q4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18 $ two-thirds of stage 1, half rate
xmp4b x4 c4 p4 vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18 $ matches the data pmos
xmn4a x4 q4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum width
xmp4c y4 c4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 as=0.1595 ad=0.1595 ps=1.68 pd=1.68 $ half-rate precharge
xmn4b y4 x4 e4 vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18 $ half-rate discharge
xmn4c e4 c4 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18 $ matches the discharge device
xmp4d q4 y4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ drives feedback and buffer
xmn4d q4 c4 h4 vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18 $ two-high stack pulls q down
xmn4e h4 y4 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18 $ matches the clocked nmos

* interstage and output buffers
xmp1i c2 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ drives next clock
xmn1i c2 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ half the pmos
xmp2i c3 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 as=0.203 ad=0.203 ps=1.98 pd=1.98 $ drives smaller next clock
xmn2i c3 q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum width
xmp3i c4 q3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.15 as=0.203 ad=0.203 ps=1.98 pd=1.98 $ drives smaller next clock
xmn3i c4 q3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum width
xmpo out q4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 as=0.406 ad=0.406 ps=3.38 pd=3.38 $ drives counter clock and wire
xmno out q4 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 as=0.203 ad=0.203 ps=1.98 pd=1.98 $ half the pmos

* wire loads
cw_x1 x1 vss 1.3f $ 3 um local
cw_y1 y1 vss 1.3f $ 3 um local
cw_q1 q1 vss 1.5f $ 5 um feedback loop
cw_x2 x2 vss 1.3f $ 3 um local
cw_y2 y2 vss 1.3f $ 3 um local
cw_q2 q2 vss 1.5f $ 5 um feedback loop
cw_x3 x3 vss 1.3f $ 3 um local
cw_y3 y3 vss 1.3f $ 3 um local
cw_q3 q3 vss 1.5f $ 5 um feedback loop
cw_x4 x4 vss 1.3f $ 3 um local
cw_y4 y4 vss 1.3f $ 3 um local
cw_q4 q4 vss 1.5f $ 5 um feedback loop
cw_c2 c2 vss 1.5f $ 5 um to next stage
cw_c3 c3 vss 1.5f $ 5 um to next stage
cw_c4 c4 vss 1.5f $ 5 um to next stage
cw_out out vss 6f $ 50 um to the logic
.ends
