* Start-up bench: bias, V-to-I and running ring from a supply ramp, every block in its own state
* The bench driver adds the enable, hold, band and control sources at the logic's times.

.param ramp=1u from_op=0

* supply rising from zero, or at its full value from the operating point when from_op is 1
vsup vdd 0 dc {vdd} pwl(0 {from_op*vdd} {ramp} {vdd})

* bias with its other outputs terminated as their cells do
xbias icp ivco imon vpre0 vpre1 vpre2 vdd 0 bias
xicp_load icp icp 0 0 sky130_fd_pr__nfet_01v8 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58
ximon_load imon imon 0 0 sky130_fd_pr__nfet_01v8 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58

* control voltage behind the loop filter's R1, enable, hold and band bits through 1 kOhm
rctrl vsrc vctrl 21.8k
cctrl vctrl 0 1.6p
ren sen en 1k
rhold shold hold 1k
rband0 sb0 band0 1k
rband1 sb1 band1 1k
rband2 sb2 band2 1k

* oscillator, enabled with the V-to-I as at the top level
xvco_vi vctrl en hold ivco ibias vbnf vbpf vdd 0 vco_vi
xvco ibias vbnf vbpf band0 band1 band2 en out vdd 0 vco

* input gates of the output buffer and div2
xload_p1 load1 out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xload_n1 load1 out 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xload_p2 load2 out vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xload_n2 load2 out 0 0 sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 as=0.696 ad=0.696 ps=5.38 pd=5.38
cw_out out 0 5f

* The whole run keeps the count runs' 30 ps maximum step, so that its frequencies compare
* with theirs. Before the enable the stopped ring takes few Newton iterations a step.
.options method=trap klu
.save v(out) v(vbnf) v(vbpf) v(xvco_vi.vbo) v(vctrl) v(en) v(hold)
+ v(xvco.bank10) v(xvco.bank11) v(xvco.bank12) v(xvco.bank20) v(xvco.bank21) v(xvco.bank22)
+ v(xvco.bank30) v(xvco.bank31) v(xvco.bank32)
.end
