* Behavioural VCO and divider check
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include vco_model.spice
.include divider_model.spice
.param vsupply=1.8 f0=800meg k1=300meg k2=-50meg
.temp 27

* Supplies and static levels
vdd vdd 0 {vsupply}
vlow low 0 0
vhigh high 0 {vsupply}
iivco_a 0 ivco_a 20u
iivco_b 0 ivco_b 20u
iivco_c 0 ivco_c 20u
ven_c en_c 0 pwl(0 {vsupply} 300n {vsupply} 300.1n 0)

* Window bottom, m = 5
vctrl_a vctrl_a 0 0.45
xvco_a vctrl_a low low low high ivco_a out_a vdd 0 vco_beh f0={f0} k1={k1} k2={k2}
cbuf_a out_a 0 20f
xdiv_a out_a high low high low fdiv_a vdd 0 divider_beh delay=200p
cfdiv_a fdiv_a 0 10f

* Window middle, m = 8
vctrl_b vctrl_b 0 0.9
xvco_b vctrl_b low low low high ivco_b out_b vdd 0 vco_beh f0={f0} k1={k1} k2={k2}
cbuf_b out_b 0 20f
xdiv_b out_b low low low high fdiv_b vdd 0 divider_beh delay=200p
cfdiv_b fdiv_b 0 10f

* Window top, m = 10, stopped at 300 ns
vctrl_c vctrl_c 0 1.35
xvco_c vctrl_c low low low en_c ivco_c out_c vdd 0 vco_beh f0={f0} k1={k1} k2={k2}
cbuf_c out_c 0 20f
xdiv_c out_c low high low high fdiv_c vdd 0 divider_beh delay=200p
cfdiv_c fdiv_c 0 10f

* Fitted frequencies for comparison
bfit_a fit_a 0 v={(f0+k1*(0.45-0.9)+k2*(0.45-0.9)*(0.45-0.9))/1meg}
bfit_b fit_b 0 v={f0/1meg}
bfit_c fit_c 0 v={(f0+k1*(1.35-0.9)+k2*(1.35-0.9)*(1.35-0.9))/1meg}

.options method=trap klu reltol=1e-4
.control
set num_threads=1
echo "running 400 ns"
tran 1p 400n 0 10p

* Compare frequencies with the fit
meas tran vco_a trig v(out_a) val=0.9 rise=20 targ v(out_a) val=0.9 rise=220
meas tran vco_b trig v(out_b) val=0.9 rise=20 targ v(out_b) val=0.9 rise=220
meas tran vco_c trig v(out_c) val=0.9 rise=20 targ v(out_c) val=0.9 rise=220
let f_a_mhz = 200/vco_a/1e6
let f_b_mhz = 200/vco_b/1e6
let f_c_mhz = 200/vco_c/1e6
let fit_a_mhz = v(fit_a)[0]
let fit_b_mhz = v(fit_b)[0]
let fit_c_mhz = v(fit_c)[0]
print f_a_mhz fit_a_mhz
print f_b_mhz fit_b_mhz
print f_c_mhz fit_c_mhz

* Check the moduli
meas tran div_a trig v(fdiv_a) val=0.9 rise=2 targ v(fdiv_a) val=0.9 rise=12
meas tran div_b trig v(fdiv_b) val=0.9 rise=2 targ v(fdiv_b) val=0.9 rise=12
meas tran div_c trig v(fdiv_c) val=0.9 rise=2 targ v(fdiv_c) val=0.9 rise=12
let ratio_a = div_a/vco_a*20
let ratio_b = div_b/vco_b*20
let ratio_c = div_c/vco_c*20
print ratio_a ratio_b ratio_c

* Delay from the counted input edge
meas tran rise_b when v(fdiv_b)=0.9 rise=5
meas tran fall_b when v(fdiv_b)=0.9 fall=1 td=$&rise_b
let start_rise = rise_b - 1.2n
let start_fall = fall_b - 1.2n
meas tran input_rise when v(out_b)=0.9 rise=1 td=$&start_rise
meas tran input_fall when v(out_b)=0.9 rise=1 td=$&start_fall
let rise_delay_ps = (rise_b - input_rise)*1e12
let fall_delay_ps = (fall_b - input_fall)*1e12
let width_ns = (fall_b - rise_b)*1e9
print rise_delay_ps fall_delay_ps width_ns

* Check the enable
meas tran swing_c pp v(out_c) from=320n to=400n
print swing_c
.endc
.end
