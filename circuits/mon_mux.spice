* Differential 2:1 multiplexer
.subckt mon_mux ap an bp bn sel selb yp yn vdd vss

* a inputs, passed while sel is low
xmn1 ap selb yp vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78 $ helps the pmos near the low level
xmp1 ap sel yp vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ carries the upper swing
xmn2 an selb yn vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78 $ matches mn1
xmp2 an sel yn vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ matches mp1

* b inputs, passed while sel is high
xmn3 bp sel yp vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78 $ matches mn1
xmp3 bp selb yp vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ matches mp1
xmn4 bn sel yn vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78 $ matches mn1
xmp4 bn selb yn vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ matches mp1

* wire loads
cw_yp yp vss 2f $ 10 um to the first cell
cw_yn yn vss 2f $ 10 um to the first cell
.ends
