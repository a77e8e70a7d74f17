* Ring on its own rail: bias, V-to-I and the extracted ring with its stages on vring
* Run by scripts/rail-sweep, which adds the models, the cells with their vring ports and the sweep.

.param b0=0 b1=0 b2=0 vctrl_v=0.9 vring_v=1.71

vdd vdd 0 {vdd}

* ring rail, and the p lines' diodes on their own source at the same level
vring vring 0 {vring_v}
vring_diode vring_diode 0 {vring_v}

* bias with its other outputs terminated as their cells do
xbias icp ivco imon vpre0 vpre1 vpre2 vdd 0 bias
xicp_load icp icp 0 0 sky130_fd_pr__nfet_01v8 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58
ximon_load imon imon 0 0 sky130_fd_pr__nfet_01v8 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58

* control voltage behind the loop filter's R1
vctrl_src vsrc 0 {vctrl_v}
rctrl vsrc vctrl 21.8k
cctrl vctrl 0 1.6p

* band bits through 1 kOhm, ring started at 1 ns
vband0 sb0 0 {b0*vdd}
rband0 sb0 band0 1k
vband1 sb1 0 {b1*vdd}
rband1 sb1 band1 1k
vband2 sb2 0 {b2*vdd}
rband2 sb2 band2 1k
ven sen 0 pwl(0 0 1n 0 1.1n {vdd})
ren sen en 1k

* oscillator
xvco_vi vctrl en 0 ivco ibias vbnf vbpf vdd 0 vring_diode vco_vi
xvco ibias vbnf vbpf band0 band1 band2 en out vdd 0 vring vring_diode vco

* input gates of the output buffer and div2
xload_p1 load1 out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xload_n1 load1 out 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xload_p2 load2 out vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xload_n2 load2 out 0 0 sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 as=0.696 ad=0.696 ps=5.38 pd=5.38
cw_out out 0 5f

.options method=trap klu
.end
