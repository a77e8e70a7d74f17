* Oscillator bench: vco, outbuf and the div2 load
.param vctrl_v={0.25*vdd} band=0 iref_scale=1
.options method=trap

* supplies
vvco vdd_vco 0 {vdd}
vbuf vdd_buf 0 {vdd}
vlogic vdd_logic 0 {vdd}

* control voltage and band bits
vctrl vctrl 0 {vctrl_v}
vband0 band0 0 {vdd*(band-2*floor(band/2))}
vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband2 band2 0 {vdd*floor(band/4)}

* Stand in for the bias block. An ideal copy of vdd/2 across a res_high_po resistor
* (20 uA at tt) feeds a PMOS mirror, so ivco follows vdd and the resistor corner.
vhalf rtop 0 {vdd/2}
xrref rtop rsense 0 sky130_fd_pr__res_high_po w=1.41 l=194
vsense rsense 0 0
fref pref 0 vsense {iref_scale}
xmirror_in pref pref vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=4 l=1
xmirror_out ivco pref vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=4 l=1

* enable through a kit inverter, rising at 1 ns
ven en_in 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
xen_p en en_in vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=2 l=0.15
xen_n en en_in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15

* device under test
xvco vctrl band0 band1 band2 en ivco out vdd_vco 0 vco
xoutbuf out clk_out vdd_buf 0 outbuf
cpad clk_out 0 0.5p

* div2 clock input stand-in
cdiv2 out 0 5f
xdiv2_p div2_in out vdd_logic vdd_logic sky130_fd_pr__pfet_01v8 w=1 l=0.15
xdiv2_n div2_in out 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
cdiv2_wire div2_in 0 2f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "osc: transient, band and vctrl from the parameters"
tran 5p 22n
wrdata osc.txt v(out) v(clk_out) i(vvco) i(vbuf)
echo "osc: wrote osc.txt"
.endc
.end
