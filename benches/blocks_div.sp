* Divider counts and delay, div2 and divn from a real inverter

.param tclk=1.25n m0v=0 m1v=0 m2v=0 m3v=1

vdd vdd 0 {vdd}

* VCO-side clock through a kit inverter, 30 ps source edges
vclk clk_src 0 pulse(0 {vdd} 0 30p 30p {tclk/2-30p} {tclk})
xclk_p in clk_src vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xclk_n in clk_src 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58
cw_in in 0 3f

* Modulus bits through 1 kOhm
vm0 sm0 0 {vdd*m0v}
rm0 sm0 m0 1k
vm1 sm1 0 {vdd*m1v}
rm1 sm1 m1 1k
vm2 sm2 0 {vdd*m2v}
rm2 sm2 m2 1k
vm3 sm3 0 {vdd*m3v}
rm3 sm3 m3 1k

* Divide by 2 and by m
xdiv2 in half vdd 0 div2
xdivn half m0 m1 m2 m3 fdiv vdd 0 divn

* Load fdiv like the PFD, the monitor and the edge counter
cfdiv fdiv 0 10f
xfload_p fload fdiv vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xfload_n fload fdiv 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

.options method=trap klu
.save v(in) v(fdiv)
