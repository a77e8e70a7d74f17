* Bias bench, start-up from a supply ramp

.param ramp=1u

* Supply rising from zero, at its full value for the operating point
vsup vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})

* bias with each current output sunk by a diode, read through its own ammeter
xbias icp ivco imon vpre0 vpre1 vpre2 vdd 0 bias
vicp icp icp_load 0
xicp_load icp_load icp_load 0 0 sky130_fd_pr__nfet_01v8 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58
vivco ivco ivco_load 0
xivco_load ivco_load ivco_load 0 0 sky130_fd_pr__nfet_01v8 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58
vimon imon imon_load 0
ximon_load imon_load imon_load 0 0 sky130_fd_pr__nfet_01v8 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58

.options method=trap klu reltol=1e-4
.save i(vicp) i(vivco) i(vimon) v(vdd) v(xbias.start) v(xbias.bn) v(xbias.bp)
+ @m.xbias.xmst3.msky130_fd_pr__nfet_01v8[id] @m.xbias.xmst1.msky130_fd_pr__pfet_01v8[id]
