* Ring on its regulated rail: bias, V-to-I with the rail's amplifier, the rail, and the extracted ring
* Run by scripts/ring-rail, which adds the models, the cells with their vring ports, the supply,
* the enable and hold sources and the analyses.

.param b0=0 b1=0 b2=0 vctrl_v=0.9

* bias with its other outputs terminated as their cells do
xbias icp ivco imon vpre0 vpre1 vpre2 vdd 0 bias
xicp_load icp icp 0 0 sky130_fd_pr__nfet_01v8 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58
ximon_load imon imon 0 0 sky130_fd_pr__nfet_01v8 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58

* control voltage behind the loop filter's R1
vctrl_src vsrc 0 {vctrl_v}
rctrl vsrc vctrl 21.8k
cctrl vctrl 0 1.6p

* band bits, enable and hold through 1 kOhm
vband0 sb0 0 {b0*vdd}
rband0 sb0 band0 1k
vband1 sb1 0 {b1*vdd}
rband1 sb1 band1 1k
vband2 sb2 0 {b2*vdd}
rband2 sb2 band2 1k
ren sen en 1k
rhold shold hold 1k

* oscillator on its regulated rail
xvco_vi vctrl en hold ivco ibias vbnf vbpf vdd 0 vring irail vco_vi
xrail irail vring vdd 0 ring_rail
xvco ibias vbnf vbpf band0 band1 band2 en out vdd 0 vring vco

* input gates of the output buffer and div2
xload_p1 load1 out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xload_n1 load1 out 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xload_p2 load2 out vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xload_n2 load2 out 0 0 sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 as=0.696 ad=0.696 ps=5.38 pd=5.38
cw_out out 0 5f

.options method=trap klu
.end
