* Monitor enable and mode control
.subckt mon_ctrl en cal imon calb vdd vss

* invert the controls
xmp1 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ drives the imon shunt
xmn1 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ half the pmos
xmp2 calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ drives four mux gates
xmn2 calb cal vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ half the pmos

* shunt imon while idle
xmn3 imon enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ sinks 10 uA at a few mV

* wire loads
cw_enb enb vss 1.3f $ 3 um local
cw_calb calb vss 3f $ 20 um to the mux
.ends
