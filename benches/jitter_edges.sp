* PFD inputs and divider outputs switching at 800 MHz with N=16, for their slews

vdd vdd 0 {vdd}

* VCO-side clock through a kit inverter, 30 ps source edges
vclk clk_src 0 pulse(0 {vdd} 0 30p 30p 595p 1.25n)
xclk_p in clk_src vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xclk_n in clk_src 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
cw_in in 0 3f

* modulus 8 through 1 kOhm
vm3 sm3 0 {vdd}
rm3 sm3 m3 1k
vlow low 0 0
xdiv2 in half vdd 0 div2
xdivn half low low low m3 fdiv vdd 0 divn

* fdiv loaded like the monitor and the edge counter besides the PFD
cfdiv fdiv 0 10f
xfload_p fload fdiv vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xfload_n fload fdiv 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* reference through an inverter, so the falling source edge makes the rising clock edge
vref_src ref_src 0 pulse({vdd} 0 5n 100p 100p 9.9n 20n)
xdrv_ref_p ref ref_src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdrv_ref_n ref ref_src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
cw_ref ref 0 5f

* Only the detector's input edges are measured, so up and dn drive no pump.
ven en 0 {vdd}
xpfd ref fdiv en up upb dn dnb vdd 0 pfd

.options method=trap klu
.end
