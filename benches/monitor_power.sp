* Monitor power bench, sampling or calibrating at one code
.param code=64 cal=0

* The monitor has a supply of its own, so its current is read apart from the bias block and
* the input drivers. The bias block's imon leg is read through vimon.
vmon vdd 0 {vdd}
vbias_sup vdd_bias 0 {vdd}
vdrive vdd_drive 0 {vdd}

* bias with its other outputs terminated as their cells do
xbias icp ivco imon_bias vpre0 vpre1 vpre2 vdd_bias 0 bias
xicp_load icp icp 0 0 sky130_fd_pr__nfet_01v8 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58
xivco_load ivco ivco 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
vimon imon_bias imon 0

* reference through a real driver, rising at 10 ns + 20 ns k
vrefs refs 0 pulse(0 {vdd} 9.95n 100p 100p 9.9n 20n)
xrefp1 refb refs vdd_drive vdd_drive sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xrefn1 refb refs 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrefp2 ref refb vdd_drive vdd_drive sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xrefn2 ref refb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* divider output through the same driver, on every reference edge
vfdivs fdivs 0 pulse(0 {vdd} 9.95n 100p 100p 9.9n 20n)
xfdivp1 fdivb fdivs vdd_drive vdd_drive sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xfdivn1 fdivb fdivs 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xfdivp2 fdiv fdivb vdd_drive vdd_drive sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xfdivn2 fdiv fdivb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
cfdiv fdiv 0 6f

* logic levels through 1 kOhm, the code from its parameter
ren vdd_drive en 1k
vcal scal 0 pwl(0 0 2n 0 2.1n {vdd*cal})
rcal scal cal 1k
vd0 d0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vd1 d1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vd2 d2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vd3 d3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vd4 d4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vd5 d5 0 {vdd*(floor(code/32)-2*floor(code/64))}
vd6 d6 0 {vdd*(floor(code/64)-2*floor(code/128))}

xmon ref fdiv en cal d0 d1 d2 d3 d4 d5 d6 imon q mon_clk vdd 0 monitor

* logic inputs as loads, on the drivers' supply
xqload_p qload q vdd_drive vdd_drive sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xqload_n qload q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xcload_p cload mon_clk vdd_drive vdd_drive sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
xcload_n cload mon_clk 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

.options method=trap reltol=1e-4 klu
.end
