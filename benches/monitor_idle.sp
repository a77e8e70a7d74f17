* Idle monitor at its operating point, with imon from the bias

* bias and monitor on one supply
vsup vdd 0 {vdd}

* bias with its other current outputs sunk as their cells do
xbias icp ivco imon vpre0 vpre1 vpre2 vdd 0 bias
xicp_load icp icp 0 0 sky130_fd_pr__nfet_01v8 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58
xivco_load ivco ivco 0 0 sky130_fd_pr__nfet_01v8 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58

* enable, calibration and code low, the inputs static
ren en 0 1k
rcal cal 0 1k
rref ref 0 1k
rfdiv fdiv 0 1k
rd0 d0 0 1k
rd1 d1 0 1k
rd2 d2 0 1k
rd3 d3 0 1k
rd4 d4 0 1k
rd5 d5 0 1k
rd6 d6 0 1k

xmonitor ref fdiv en cal d0 d1 d2 d3 d4 d5 d6 imon q mon_clk vdd 0 monitor

* The same shunt as the loop deck's, for the monitor's nodes that rest between two off devices
.options rshunt=1e10
