* Single-ended to differential converter
.subckt mon_s2d in en outp outn vdd vss

* gate the input
xmp1 x in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ nand pull-up, one of two
xmp2 x en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ nand pull-up, one of two
xmn1 x in nx vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ stacked pair, twice the inverter nmos
xmn2 nx en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ stacked pair, twice the inverter nmos

* inverting branch
xmp3 a x vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ first of two inverters
xmn3 a x vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ half the pmos
xmp4 outn a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ drives the mux and a cell input
xmn4 outn a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ half the pmos

* true branch
xmp5 b vss x vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ always-on gate, stands in for the first inverter delay
xmn5 b vdd x vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ always-on gate, stands in for the first inverter delay
xmp6 outp b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ matches mp4
xmn6 outp b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ matches mn4

* wire loads
cw_x x vss 1.3f $ 3 um local
cw_nx nx vss 1.1f $ 1 um local
cw_a a vss 1.3f $ 3 um local
cw_b b vss 1.3f $ 3 um local
cw_outp outp vss 2.5f $ 15 um to the mux
cw_outn outn vss 2.5f $ 15 um to the mux
.ends
