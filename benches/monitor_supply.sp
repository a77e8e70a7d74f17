* Monitor supply bench, reference to latch clock at code 64

.param shift=0

* The bias keeps the corner's supply while the monitor's own supply moves by shift. Its
* currents follow vdd by design, and each sweep's calibration takes that drift in.
vbias_sup vdd_bias 0 {vdd}
vmon_sup vdd 0 {vdd+shift}

* bias with its other outputs terminated as their cells do
xbias icp ivco imon vpre0 vpre1 vpre2 vdd_bias 0 bias
xicp_load icp icp 0 0 sky130_fd_pr__nfet_01v8 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58
xivco_load ivco ivco 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58

* reference through a real driver on the monitor's supply, rising once at 2 ns
vrefs refs 0 pulse(0 {vdd+shift} 1.95n 100p 100p 9.9n 20n)
xrefp1 refb refs vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xrefn1 refb refs 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrefp2 ref refb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xrefn2 ref refb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* logic levels through 1 kOhm, code 64 and fdiv held low
vhigh shigh 0 {vdd+shift}
ren shigh en 1k
rd6 shigh d6 1k
rcal cal 0 1k
rfdiv fdiv 0 1k
rd0 d0 0 1k
rd1 d1 0 1k
rd2 d2 0 1k
rd3 d3 0 1k
rd4 d4 0 1k
rd5 d5 0 1k

xmon ref fdiv en cal d0 d1 d2 d3 d4 d5 d6 imon q mon_clk vdd 0 monitor

* logic inputs as loads
xqload_p qload q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xqload_n qload q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xcload_p cload mon_clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xcload_n cload mon_clk 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

.options method=trap reltol=1e-4 klu
.save v(ref) v(xmon.clk) v(xmon.v0p) v(xmon.v0n) v(xmon.v5p) v(xmon.v5n)
