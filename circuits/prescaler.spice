* Divide-by-16 prescaler
.subckt prescaler in out vdd vss

* toggle at the full clock rate
xmp1a p1 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ two-high stack charges x
xmp1b x1 in p1 vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ matches the data pmos
xmn1a x1 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78 $ single device, light load on q
xmp1c y1 in vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18 $ precharge in half a period
xmn1b y1 x1 e1 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ fast discharge of y
xmn1c e1 in vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ matches the discharge device
xmp1d q1 y1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ drives feedback and buffer
xmn1d q1 in h1 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ two-high stack pulls q down
xmn1e h1 y1 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ matches the clocked nmos

* toggle stage 2 at half rate
xmp2a p2 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18 $ two-thirds of stage 1 at half rate
xmp2b x2 c2 p2 vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18 $ matches the data pmos
xmn2a x2 q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum width
xmp2c y2 c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 as=0.1595 ad=0.1595 ps=1.68 pd=1.68 $ half-rate precharge
xmn2b y2 x2 e2 vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18 $ half-rate discharge
xmn2c e2 c2 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18 $ matches the discharge device
xmp2d q2 y2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ drives feedback and buffer
xmn2d q2 c2 h2 vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18 $ two-high stack pulls q down
xmn2e h2 y2 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18 $ matches the clocked nmos

* toggle stage 3, static
* Stages 3 and 4 are static because a TSPC stage clocked below about 15 MHz loses its dynamic nodes at the fast hot corner.
xmp3k cb3 c3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ local inverted clock, four gates
xmn3k cb3 c3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum width
xmn3a m3 cb3 s3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum pass gate
xmp3a m3 c3 s3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum pass gate
xmp3b mb3 m3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ drives the slave pass gate
xmn3b mb3 m3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum width
xmp3c pm3 mb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ weak keeper
xmp3d m3 cb3 pm3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ weak keeper
xmn3c m3 c3 nm3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ weak keeper
xmn3d nm3 mb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ weak keeper
xmn3e s3 c3 mb3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum pass gate
xmp3e s3 cb3 mb3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum pass gate
xmp3f sb3 s3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ drives keeper only
xmn3f sb3 s3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum width
xmp3g ps3 sb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ weak keeper
xmp3h s3 c3 ps3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ weak keeper
xmn3g s3 cb3 ns3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ weak keeper
xmn3h ns3 sb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ weak keeper

* toggle stage 4, static
xmp4k cb4 c4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ local inverted clock, four gates
xmn4k cb4 c4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum width
xmn4a m4 cb4 s4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum pass gate
xmp4a m4 c4 s4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum pass gate
xmp4b mb4 m4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ drives the slave pass gate
xmn4b mb4 m4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum width
xmp4c pm4 mb4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ weak keeper
xmp4d m4 cb4 pm4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ weak keeper
xmn4c m4 c4 nm4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ weak keeper
xmn4d nm4 mb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ weak keeper
xmn4e s4 c4 mb4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum pass gate
xmp4e s4 cb4 mb4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum pass gate
xmp4f sb4 s4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ drives keeper only
xmn4f sb4 s4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum width
xmp4g ps4 sb4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ weak keeper
xmp4h s4 c4 ps4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ weak keeper
xmn4g s4 cb4 ns4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ weak keeper
xmn4h ns4 sb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ weak keeper

* buffer each stage output
xmp1i c2 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ drives the stage 2 clock
xmn1i c2 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ half the pmos
xmp2i c3 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ drives the stage 3 clock
xmn2i c3 q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum width
xmp3i c4 s3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ drives the stage 4 clock
xmn3i c4 s3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum width
xmpo out s4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 as=0.406 ad=0.406 ps=3.38 pd=3.38 $ drives counter clock and wire
xmno out s4 vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 as=0.203 ad=0.203 ps=1.98 pd=1.98 $ half the pmos

* estimate wire loads
cw_x1 x1 vss 1.3f $ 3 um local
cw_y1 y1 vss 1.3f $ 3 um local
cw_q1 q1 vss 1.5f $ 5 um feedback loop
cw_x2 x2 vss 1.3f $ 3 um local
cw_y2 y2 vss 1.3f $ 3 um local
cw_q2 q2 vss 1.5f $ 5 um feedback loop
cw_cb3 cb3 vss 1.3f $ 3 um local
cw_m3 m3 vss 1.3f $ 3 um local
cw_mb3 mb3 vss 1.3f $ 3 um local
cw_s3 s3 vss 1.5f $ 5 um feedback loop
cw_sb3 sb3 vss 1.3f $ 3 um local
cw_cb4 cb4 vss 1.3f $ 3 um local
cw_m4 m4 vss 1.3f $ 3 um local
cw_mb4 mb4 vss 1.3f $ 3 um local
cw_s4 s4 vss 1.5f $ 5 um feedback loop
cw_sb4 sb4 vss 1.3f $ 3 um local
cw_c2 c2 vss 1.5f $ 5 um to next stage
cw_c3 c3 vss 1.5f $ 5 um to next stage
cw_c4 c4 vss 1.5f $ 5 um to next stage
cw_out out vss 6f $ 50 um to the logic
.ends
