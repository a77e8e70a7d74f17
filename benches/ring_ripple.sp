* Ring on a rippled supply: vco, vco_vi and bias on vdd, their loads on a quiet supply
.param b0=0 b1=0 b2=0 vctrl_v=0.9 ripple=20m ripple_hz=10e6

* rippled supply of the ring and its bias, quiet one of the loads
vdd vdd 0 sin({vdd} {ripple} {ripple_hz} 0)
vquiet vquiet 0 {vdd}

* bias with its other outputs terminated as their cells do
xbias icp ivco imon vpre0 vpre1 vpre2 vdd 0 bias
xicp_load icp icp 0 0 sky130_fd_pr__nfet_01v8 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58
ximon_load imon imon 0 0 sky130_fd_pr__nfet_01v8 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58

* control voltage from a source behind the loop filter's R1
vctrl_src vsrc 0 {vctrl_v}
rctrl vsrc vctrl 21.8k
cctrl vctrl 0 1.6p

* band bits and enable through 1 kOhm, the enable rising at 1 ns
vband0 sb0 0 {b0*vdd}
rband0 sb0 band0 1k
vband1 sb1 0 {b1*vdd}
rband1 sb1 band1 1k
vband2 sb2 0 {b2*vdd}
rband2 sb2 band2 1k
ven sen 0 pwl(0 0 1n 0 1.1n {vdd})
ren sen en 1k

* oscillator, and its loads on the quiet supply
xvco_vi vctrl en 0 ivco ibias vbnf vbpf vdd 0 vco_vi
xvco ibias vbnf vbpf band0 band1 band2 en out vdd 0 vco
xoutbuf out clk_out vquiet 0 outbuf
cpad clk_out 0 0.5p
xdiv2 out fout vquiet 0 div2
xfload_p fload fout vquiet vquiet sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xfload_n fload fout 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

.ic v(vctrl)={vctrl_v}
.options method=trap klu
.save v(out) v(fout) v(vdd)
.tran 5p 230n 0 20p
