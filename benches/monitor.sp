* Jitter monitor bench
.param code=64 cal=0

vdd vdd 0 {vdd}

* bias with its other outputs terminated as their cells do
xbias icp ivco imon vpre0 vpre1 vpre2 vdd 0 bias
xicp_load icp icp 0 0 sky130_fd_pr__nfet_01v8 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58
xivco_load ivco ivco 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58

* reference through a real driver, rising at 10 ns + 20 ns k
vrefs refs 0 pulse(0 {vdd} 9.95n 100p 100p 9.9n 20n)
xrefp1 refb refs vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xrefn1 refb refs 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrefp2 ref refb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xrefn2 ref refb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* divider output through the same driver; the bench writes vfdivs
xfdivp1 fdivb fdivs vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xfdivn1 fdivb fdivs 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xfdivp2 fdiv fdivb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xfdivn2 fdiv fdivb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
cfdiv fdiv 0 6f

* logic levels through 1 kOhm; the bench writes the code sources where they move
ven sen 0 {vdd}
ren sen en 1k
vcal scal 0 pwl(0 0 2n 0 2.1n {vdd*cal})
rcal scal cal 1k
rd0 sd0 d0 1k
rd1 sd1 d1 1k
rd2 sd2 d2 1k
rd3 sd3 d3 1k
rd4 sd4 d4 1k
rd5 sd5 d5 1k
rd6 sd6 d6 1k

xmon ref fdiv en cal d0 d1 d2 d3 d4 d5 d6 imon q mon_clk vdd 0 monitor

* logic inputs as loads
xqload_p qload q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xqload_n qload q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xcload_p cload mon_clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xcload_n cload mon_clk 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

.options method=trap reltol=1e-4 klu
