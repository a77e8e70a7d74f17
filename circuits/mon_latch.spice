* Sense-amplifier latch
.subckt mon_latch d db clk q qb vdd vss

* clocked tail
xmn0 t clk vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ fast start of the evaluation

* input pair
xmn1 xa d t vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ gain on the data edge, light kickback
xmn2 xb db t vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ matches mn1

* Each input device has a clocked bypass, so a data input that swings to ground during the
* evaluation cannot cut off its side and leave the latch stalled for nanoseconds.
xmn5 xa clk t vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ small against mn1, keeps the input gain
xmn6 xb clk t vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ matches mn5

* cross-coupled pair
xmn3 ra rb xa vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ regeneration
xmn4 rb ra xb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ matches mn3
xmp3 ra rb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ regeneration
xmp4 rb ra vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ matches mp3

* precharge
xmp5 ra clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78 $ resets ra in the low phase
xmp6 rb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78 $ matches mp5
xmp7 xa clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78 $ clears the memory of xa
xmp8 xb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78 $ matches mp7

* set-reset latch
xmp9 q ra vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ nand pull-up
xmp10 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ nand pull-up
xmn9 q ra nq vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ stacked pair
xmn10 nq qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ stacked pair
xmp11 qb rb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ matches mp9
xmp12 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ matches mp10
xmn11 qb rb nqb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ matches mn9
xmn12 nqb q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ matches mn10

* wire loads
cw_t t vss 1.2f $ 2 um local
cw_xa xa vss 1.2f $ 2 um local
cw_xb xb vss 1.2f $ 2 um local
cw_ra ra vss 1.3f $ 3 um local
cw_rb rb vss 1.3f $ 3 um local
cw_nq nq vss 1.1f $ 1 um local
cw_nqb nqb vss 1.1f $ 1 um local
cw_q q vss 6f $ 50 um to the logic
cw_qb qb vss 1.5f $ 5 um local
.ends
