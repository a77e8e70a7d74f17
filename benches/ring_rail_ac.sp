* Ring rail on the ring's load: bias, V-to-I with the rail's amplifier, and the rail's pass and decoupling
* Run by scripts/ring-rail ac, which adds the models, the cells, the load and the analyses.

* The ring is modelled as its current il at vt with a conductance gl. The p lines' diodes of
* vco_vi sit on vring as in the study deck, and the ring's n diode takes ibias.
.param il=0.6m gl=1m vt=1.45 vctrl_v=0.9

vdd vdd 0 {vdd} ac 1

* bias with its other outputs terminated as their cells do
xbias icp ivco imon vpre0 vpre1 vpre2 vdd 0 bias
xicp_load icp icp 0 0 sky130_fd_pr__nfet_01v8 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58
ximon_load imon imon 0 0 sky130_fd_pr__nfet_01v8 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58

* control voltage, enable high and hold low, so the filters are in
vctrl vctrl 0 {vctrl_v}
ven en 0 {vdd}
vhold hold 0 0

* V-to-I with the rail's amplifier, and the ring's n diode
xvco_vi vctrl en hold ivco ibias vbnf vbpf vdd 0 vring irail vco_vi
xn_diode ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=58 l=2 nf=29 ad=8.7 as=8.7 pd=68.7 ps=68.7

* rail and the ring as a load
xrail irail vring vdd 0 ring_rail
rload vring 0 {1/gl}
iload vring 0 {il - gl*vt}
iprobe 0 vring dc 0 ac 0
.end
