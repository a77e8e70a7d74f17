* Monitor held at the switching point of one stage, for .noise
* The bench driver writes the ref, fdiv and code sources and the holds of the stage's inputs.
* No KLU, which breaks .noise.

vdd vdd 0 {vdd}

* bias with its other outputs terminated as their cells do
xbias icp ivco imon vpre0 vpre1 vpre2 vdd 0 bias
xicp_load icp icp 0 0 sky130_fd_pr__nfet_01v8 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58
xivco_load ivco ivco 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58

* enabled, sampling mode
ven en 0 {vdd}
vcal cal 0 0

xmon ref fdiv en cal d0 d1 d2 d3 d4 d5 d6 imon q mon_clk vdd 0 monitor

* logic inputs as loads
xqload_p qload q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xqload_n qload q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xcload_p cload mon_clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xcload_n cload mon_clk 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

.options method=trap reltol=1e-4
.end
