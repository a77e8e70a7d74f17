* PFD input inverters and divider output inverters with their inputs held
* The bench driver adds a source on the input of each inverter: a slow ramp in a transient that
* finds its trip point, then a DC source at that point for .noise.

vdd vdd 0 {vdd}
ven en 0 {vdd}
vm3 m3 0 {vdd}
vlow low 0 0

* The divider clock is held high, as it is when the divider outputs rise.
vclk in 0 {vdd}
xdiv2 in half vdd 0 div2
xdivn half low low low m3 fdiv vdd 0 divn
cfdiv fdiv 0 10f
xfload_p fload fdiv vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xfload_n fload fdiv 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xpfd ref fb en up upb dn dnb vdd 0 pfd
cw_ref ref 0 5f
cw_fb fb 0 10f
.end
