* Clock output buffer
.subckt outbuf in out vdd vss

* stage 1
Xstage1_p stage1 in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on the vco
Xstage1_n stage1 in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half of the pmos width
cw_stage1 stage1 vss 1.5f $ to the next stage

* stage 2
Xstage2_p stage2 stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about four times the stage before
Xstage2_n stage2 stage1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of the pmos width
cw_stage2 stage2 vss 2f $ to the next stage

* stage 3
Xstage3_p stage3 stage2 vdd vdd sky130_fd_pr__pfet_01v8 w=14 l=0.15 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 $ about four times the stage before
Xstage3_n stage3 stage2 vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16 $ half of the pmos width
cw_stage3 stage3 vss 3f $ to the next stage

* stage 4
Xstage4_p out stage3 vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32 $ 20-80% edges near 100 ps into 0.5 pF at ss
Xstage4_n out stage3 vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 $ half of the pmos width
cw_out out vss 5f $ to the pad driver
.ends outbuf
