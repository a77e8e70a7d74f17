* Ring at its lock point: charge kicks for the impulse sensitivity, and the gain to its bias current
* The bench driver sets vctrl_v, b0, b1, b2, extra, extra_p, step_n and step_p, and adds the kick sources.

vdd vdd 0 {vdd}

* bias with its other outputs terminated as their cells do
xbias icp ivco imon vpre0 vpre1 vpre2 vdd 0 bias
xicp_load icp icp 0 0 sky130_fd_pr__nfet_01v8 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58
ximon_load imon imon 0 0 sky130_fd_pr__nfet_01v8 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58

* control voltage held at the lock point, band bits and enable through 1 kOhm
vctrl_src vctrl 0 {vctrl_v}
vband0 sb0 0 {b0*vdd}
rband0 sb0 band0 1k
vband1 sb1 0 {b1*vdd}
rband1 sb1 band1 1k
vband2 sb2 0 {b2*vdd}
rband2 sb2 band2 1k
ven sen 0 pwl(0 0 1n 0 1.1n {vdd})
ren sen en 1k

* oscillator, with an ammeter and extra currents on its bias node and its p line, and
* voltage steps on its filtered lines
xvco_vi vctrl en 0 ivco ibias_vi vbnf_vi vbpf_vi vdd 0 vco_vi
vibias ibias_vi ibias 0
iextra 0 ibias {extra}
iextra_p 0 xvco.vbp {extra_p}
vstep_n vbnf vbnf_vi {step_n}
vstep_p vbpf vbpf_vi {step_p}
xvco ibias vbnf vbpf band0 band1 band2 en out vdd 0 vco

* loads of the oscillator output
xoutbuf out clk_out vdd 0 outbuf
cpad clk_out 0 0.5p
xdiv2 out fout vdd 0 div2
xfload_p fload fout vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xfload_n fload fout 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

.options method=trap klu reltol=1e-5
.end
