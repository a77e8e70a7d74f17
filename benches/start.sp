* Start-up bench: bias, V-to-I and stopped ring from a supply ramp
* The bench driver adds the enable, hold and control sources at the logic's times.

.param ramp=1u

* supply rising from zero, at its full value for the operating point
vsup vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})

* bias with its other outputs terminated as their cells do
xbias icp ivco imon vpre0 vpre1 vpre2 vdd 0 bias
xicp_load icp icp 0 0 sky130_fd_pr__nfet_01v8 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58
ximon_load imon imon 0 0 sky130_fd_pr__nfet_01v8 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58

* control voltage behind the loop filter's R1, enable and hold through 1 kOhm
rctrl vsrc vctrl 21.8k
cctrl vctrl 0 1.6p
ren sen en 1k
rhold shold hold 1k

* The ring is held stopped so that a long run can take coarse steps. Its fixed sources still
* load the filtered lines with their gates, and its diode still sinks ibias.
vivco ivco ivco_vi 0
xvco_vi vctrl en hold ivco_vi ibias vbnf vbpf vdd 0 vco_vi
vring_en ring_en 0 0
vband band 0 0
xvco ibias vbnf vbpf band band band ring_en out vdd 0 vco

.options method=trap klu reltol=1e-4
.save v(vbnf) v(vbpf) v(xvco_vi.vbo) v(vctrl) v(en) v(hold) i(vivco)
.end
