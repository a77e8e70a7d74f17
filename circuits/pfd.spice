* Phase-frequency detector

.subckt pfd ref fb en up upb dn dnb vdd vss

* Buffer the inputs
xirp refb ref vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 as=0.464 ad=0.464 ps=3.78 pd=3.78 $ input buffer, light load on driver
xirn refb ref vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18 $ input buffer, light load on driver
xifp fbb fb vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 as=0.464 ad=0.464 ps=3.78 pd=3.78 $ input buffer, light load on driver
xifn fbb fb vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18 $ input buffer, light load on driver

* Reference side state
xg1p0 a1 refb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ nand2, balanced edges
xg1p1 a1 ub vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ nand2, balanced edges
xg1n0 a1 refb g1_mid vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ nand2, balanced edges
xg1n1 g1_mid ub vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ nand2, balanced edges
xg2p0 a2 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ nand2, balanced edges
xg2p1 a2 a3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ nand2, balanced edges
xg2n0 a2 a1 g2_mid vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ nand2, balanced edges
xg2n1 g2_mid a3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ nand2, balanced edges
xg3p0 a3 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ nand2, balanced edges
xg3p1 a3 rst_delayed vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ nand2, balanced edges
xg3n0 a3 a2 g3_mid vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ nand2, balanced edges
xg3n1 g3_mid rst_delayed vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ nand2, balanced edges
xg4p0 ub a1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ nand3, stack widened
xg4p1 ub a2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ nand3, stack widened
xg4p2 ub rst_delayed vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ nand3, stack widened
xg4n0 ub a1 g4_mid0 vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 as=0.6525 ad=0.6525 ps=5.08 pd=5.08 $ nand3, stack widened
xg4n1 g4_mid0 a2 g4_mid1 vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 as=0.6525 ad=0.6525 ps=5.08 pd=5.08 $ nand3, stack widened
xg4n2 g4_mid1 rst_delayed vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 as=0.6525 ad=0.6525 ps=5.08 pd=5.08 $ nand3, stack widened

* Feedback side state
xg5p0 b1 fbb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ nand2, balanced edges
xg5p1 b1 db vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ nand2, balanced edges
xg5n0 b1 fbb g5_mid vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ nand2, balanced edges
xg5n1 g5_mid db vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ nand2, balanced edges
xg6p0 b2 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ nand2, balanced edges
xg6p1 b2 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ nand2, balanced edges
xg6n0 b2 b1 g6_mid vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ nand2, balanced edges
xg6n1 g6_mid b3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ nand2, balanced edges
xg7p0 b3 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ nand2, balanced edges
xg7p1 b3 rst_delayed vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ nand2, balanced edges
xg7n0 b3 b2 g7_mid vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ nand2, balanced edges
xg7n1 g7_mid rst_delayed vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ nand2, balanced edges
xg8p0 db b1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ nand3, stack widened
xg8p1 db b2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ nand3, stack widened
xg8p2 db rst_delayed vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ nand3, stack widened
xg8n0 db b1 g8_mid0 vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 as=0.6525 ad=0.6525 ps=5.08 pd=5.08 $ nand3, stack widened
xg8n1 g8_mid0 b2 g8_mid1 vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 as=0.6525 ad=0.6525 ps=5.08 pd=5.08 $ nand3, stack widened
xg8n2 g8_mid1 rst_delayed vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 as=0.6525 ad=0.6525 ps=5.08 pd=5.08 $ nand3, stack widened

* Detect both states set
xg9p0 rst a1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ nand4, stack widened
xg9p1 rst a2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ nand4, stack widened
xg9p2 rst b1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ nand4, stack widened
xg9p3 rst b2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ nand4, stack widened
xg9n0 rst a1 g9_mid0 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ nand4, stack widened
xg9n1 g9_mid0 a2 g9_mid1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ nand4, stack widened
xg9n2 g9_mid1 b1 g9_mid2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ nand4, stack widened
xg9n3 g9_mid2 b2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ nand4, stack widened

* Gate and delay the reset
* The reset path alone gives a 250 ps pulse at tt, long enough for the pump switches to settle, so no extra delay stage is used.
xgep0 rst_gated rst vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ nand2, en gates the reset
xgep1 rst_gated en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ nand2, en gates the reset
xgen0 rst_gated rst ge_mid vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ nand2, en gates the reset
xgen1 ge_mid en vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ nand2, en gates the reset
xirdp rst_delayed rst_gated vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ drives six gate inputs
xirdn rst_delayed rst_gated vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ drives six gate inputs

* Drive the up switches
xiu1p ub_inv ub vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 as=0.464 ad=0.464 ps=3.78 pd=3.78 $ matches the pass gate delay
xiu1n ub_inv ub vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18 $ matches the pass gate delay
xiu2p upb ub_inv vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 as=0.464 ad=0.464 ps=3.78 pd=3.78 $ drives two small switch gates
xiu2n upb ub_inv vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18 $ drives two small switch gates
xpassu_n ub vdd ub_pass vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ always on, stands in for one inverter delay
xpassu_p ub vss ub_pass vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ always on, stands in for one inverter delay
xiu3p up ub_pass vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 as=0.464 ad=0.464 ps=3.78 pd=3.78 $ drives two small switch gates
xiu3n up ub_pass vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18 $ drives two small switch gates

* Drive the down switches
xid5p db_inv db vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 as=0.464 ad=0.464 ps=3.78 pd=3.78 $ matches the pass gate delay
xid5n db_inv db vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18 $ matches the pass gate delay
xid6p dnb db_inv vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 as=0.464 ad=0.464 ps=3.78 pd=3.78 $ drives two small switch gates
xid6n dnb db_inv vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18 $ drives two small switch gates
xpassd_n db vdd db_pass vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ always on, stands in for one inverter delay
xpassd_p db vss db_pass vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ always on, stands in for one inverter delay
xid7p dn db_pass vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 as=0.464 ad=0.464 ps=3.78 pd=3.78 $ drives two small switch gates
xid7n dn db_pass vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18 $ drives two small switch gates

* Wire loads
cw_refb refb vss 1.5f $ short local hop
cw_fbb fbb vss 1.5f $ short local hop
cw_a1 a1 vss 2f $ within the gate row
cw_a2 a2 vss 2f $ within the gate row
cw_a3 a3 vss 1.5f $ short local hop
cw_ub ub vss 2.5f $ latch to buffers
cw_b1 b1 vss 2f $ within the gate row
cw_b2 b2 vss 2f $ within the gate row
cw_b3 b3 vss 1.5f $ short local hop
cw_db db vss 2.5f $ latch to buffers
cw_rst rst vss 2.5f $ across both latches
cw_rst_gated rst_gated vss 1.3f $ short local hop
cw_rst_delayed rst_delayed vss 3.5f $ back to six gates
cw_ub_inv ub_inv vss 1.3f $ buffer chain hop
cw_ub_pass ub_pass vss 1.3f $ buffer chain hop
cw_db_inv db_inv vss 1.3f $ buffer chain hop
cw_db_pass db_pass vss 1.3f $ buffer chain hop
cw_up up vss 3f $ out to pump switches
cw_upb upb vss 3f $ out to pump switches
cw_dn dn vss 3f $ out to pump switches
cw_dnb dnb vss 3f $ out to pump switches
cw_g1_mid g1_mid vss 1f $ shared diffusion node
cw_g2_mid g2_mid vss 1f $ shared diffusion node
cw_g3_mid g3_mid vss 1f $ shared diffusion node
cw_g4_mid0 g4_mid0 vss 1f $ shared diffusion node
cw_g4_mid1 g4_mid1 vss 1f $ shared diffusion node
cw_g5_mid g5_mid vss 1f $ shared diffusion node
cw_g6_mid g6_mid vss 1f $ shared diffusion node
cw_g7_mid g7_mid vss 1f $ shared diffusion node
cw_g8_mid0 g8_mid0 vss 1f $ shared diffusion node
cw_g8_mid1 g8_mid1 vss 1f $ shared diffusion node
cw_g9_mid0 g9_mid0 vss 1f $ shared diffusion node
cw_g9_mid1 g9_mid1 vss 1f $ shared diffusion node
cw_g9_mid2 g9_mid2 vss 1f $ shared diffusion node
cw_ge_mid ge_mid vss 1f $ shared diffusion node

.ends pfd
