* Start-up bench: ring runs from the filtered lines' state at one count
* The bench driver sets vctrl_v, b0, b1, b2, the lines' levels at the count (line_n, line_p,
* line_o) and their settled levels (settled_n, settled_p, settled_o).

vdd vdd 0 {vdd}

* Two copies side by side, one with its slow nodes settled and one with them as at the count.
* They share only ideal sources, each through a resistor of its own, so neither loads the other.

* control voltage at the preset behind the loop filter's R1
vctrl_src vsrc 0 {vctrl_v}
rctrl_settled vsrc vctrl_settled 21.8k
cctrl_settled vctrl_settled 0 1.6p
rctrl_count vsrc vctrl_count 21.8k
cctrl_count vctrl_count 0 1.6p

* band bits through 1 kOhm, converter enabled and held as in the search, ring started at 1 ns
vband0 sb0 0 {b0*vdd}
vband1 sb1 0 {b1*vdd}
vband2 sb2 0 {b2*vdd}
ven sen 0 {vdd}
vhold shold 0 {vdd}
vring_en sring 0 pwl(0 0 1n 0 1.1n {vdd})

* Settled copy
rband0_settled sb0 band0_settled 1k
rband1_settled sb1 band1_settled 1k
rband2_settled sb2 band2_settled 1k
ren_settled sen en_settled 1k
rhold_settled shold hold_settled 1k
rring_en_settled sring ring_en_settled 1k

* bias with its other outputs terminated as their cells do
xbias_settled icp_settled ivco_settled imon_settled vpre0_settled vpre1_settled vpre2_settled vdd 0 bias
xicp_load_settled icp_settled icp_settled 0 0 sky130_fd_pr__nfet_01v8 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58
ximon_load_settled imon_settled imon_settled 0 0 sky130_fd_pr__nfet_01v8 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58
xvco_vi_settled vctrl_settled en_settled hold_settled ivco_settled ibias_settled vbnf_settled vbpf_settled vdd 0 vco_vi
xvco_settled ibias_settled vbnf_settled vbpf_settled band0_settled band1_settled band2_settled ring_en_settled
+ out_settled vdd 0 vco

* input gates of the output buffer and div2
xload_p1_settled load1_settled out_settled vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xload_n1_settled load1_settled out_settled 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xload_p2_settled load2_settled out_settled vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xload_n2_settled load2_settled out_settled 0 0 sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 as=0.696 ad=0.696 ps=5.38 pd=5.38
cw_out_settled out_settled 0 5f

* Copy as at the count
rband0_count sb0 band0_count 1k
rband1_count sb1 band1_count 1k
rband2_count sb2 band2_count 1k
ren_count sen en_count 1k
rhold_count shold hold_count 1k
rring_en_count sring ring_en_count 1k

* bias with its other outputs terminated as their cells do
xbias_count icp_count ivco_count imon_count vpre0_count vpre1_count vpre2_count vdd 0 bias
xicp_load_count icp_count icp_count 0 0 sky130_fd_pr__nfet_01v8 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58
ximon_load_count imon_count imon_count 0 0 sky130_fd_pr__nfet_01v8 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58
xvco_vi_count vctrl_count en_count hold_count ivco_count ibias_count vbnf_count vbpf_count vdd 0 vco_vi
xvco_count ibias_count vbnf_count vbpf_count band0_count band1_count band2_count ring_en_count
+ out_count vdd 0 vco

* input gates of the output buffer and div2
xload_p1_count load1_count out_count vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xload_n1_count load1_count out_count 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xload_p2_count load2_count out_count vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xload_n2_count load2_count out_count 0 0 sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 as=0.696 ad=0.696 ps=5.38 pd=5.38
cw_out_count out_count 0 5f

* The slow nodes start from their levels, every other node from its operating point
.ic v(vctrl_settled)={vctrl_v} v(vbnf_settled)={settled_n} v(vbpf_settled)={settled_p} v(xvco_vi_settled.vbo)={settled_o}
.ic v(vctrl_count)={vctrl_v} v(vbnf_count)={line_n} v(vbpf_count)={line_p} v(xvco_vi_count.vbo)={line_o}

* A 40 ps maximum step runs both rings about 0.1% slow alike, and the drift is their difference.
.options method=trap klu
.save v(out_settled) v(out_count)
.tran 5p 15n 0 40p
.end
