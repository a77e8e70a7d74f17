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

* buffer the decision
* Each sense output drives one small inverter, which switches whenever its side falls. The
* set-reset latch hung straight on ra and rb loaded the falling side more when it had to flip
* the stored bit, so the previous decision moved the threshold by several ps.
xmp13 s ra vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, low threshold ignores the common-mode dip
xmn13 s ra vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, light load on ra
xmp14 r rb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ matches mp13
xmn14 r rb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ matches mn13

* set-reset latch
xmp9 pq r vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ nor pull-up, stacked pair
xmp10 q qb pq vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ nor pull-up, stacked pair
xmn9 q r vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ nor pull-down, a quarter of the stack
xmn10 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ nor pull-down, a quarter of the stack
xmp11 pqb s vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ matches mp9
xmp12 qb q pqb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ matches mp10
xmn11 qb s vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ matches mn9
xmn12 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ matches mn10

* wire loads
cw_t t vss 1.2f $ 2 um local
cw_xa xa vss 1.2f $ 2 um local
cw_xb xb vss 1.2f $ 2 um local
cw_ra ra vss 1.3f $ 3 um local
cw_rb rb vss 1.3f $ 3 um local
cw_s s vss 1.1f $ 1 um local
cw_r r vss 1.1f $ 1 um local
cw_pq pq vss 1.1f $ 1 um local
cw_pqb pqb vss 1.1f $ 1 um local
cw_q q vss 6f $ 50 um to the logic
cw_qb qb vss 1.5f $ 5 um local
.ends
