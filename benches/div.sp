Divider chain and prescaler testbench

.param tclk=332p m0v=1 m1v=0 m2v=1 m3v=0

* power the dividers from their own source
vvdd vdd 0 {vdd}
vdiv vdiv 0 {vdd}

* drive the VCO-side clock through a kit inverter
vclk clk_src 0 pulse(0 {vdd} 0 30p 30p {tclk/2-30p} {tclk})
xclkp in clk_src vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58
xclkn in clk_src 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58

* divide by 2 and by m
xdiv2 in half vdiv 0 div2
xdivn half m0 m1 m2 m3 fdiv vdiv 0 divn
vm0 m0 0 {vdd*m0v}
vm1 m1 0 {vdd*m1v}
vm2 m2 0 {vdd*m2v}
vm3 m3 0 {vdd*m3v}

* load fdiv like the pfd, monitor and counter
cfdiv fdiv 0 10f
xfdivp fdiv_load fdiv vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xfdivn fdiv_load fdiv 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* clock the prescaler through its own kit inverter
xringp ring clk_src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xringn ring clk_src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xpre ring mon_clk vdd 0 prescaler
cmon mon_clk 0 5f
xmonp mon_load mon_clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmonn mon_load mon_clk 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

.options method=trap

.control
set num_threads=1
let ratio_worst = 0
let width_worst = 100

* check every modulus and the prescaler at 3 GHz
foreach m 5 6 7 8 9 10
  echo "checking modulus $m at 3 GHz"
  let bits = $m
  let b0 = bits % 2
  let b1 = floor(bits / 2) % 2
  let b2 = floor(bits / 4) % 2
  let b3 = floor(bits / 8) % 2
  alterparam m0v = $&b0
  alterparam m1v = $&b1
  alterparam m2v = $&b2
  alterparam m3v = $&b3
  alterparam tclk = 332p
  reset
  let tstop = bits * 28 * 332p

  * clear the last results, because a failed measure keeps its old value
  let t_in = 0
  let t_half = 0
  let t_fdiv = 0
  let rise_fdiv = 0
  let fall_fdiv = 0
  tran 6.64p $&tstop 0 6.64p
  let th = v(vdd)[0] / 2
  meas tran t_in trig v(in) val=$&th rise=40 targ v(in) val=$&th rise=60
  meas tran t_half trig v(half) val=$&th rise=20 targ v(half) val=$&th rise=30
  meas tran t_fdiv trig v(fdiv) val=$&th rise=6 targ v(fdiv) val=$&th rise=9
  meas tran rise_fdiv when v(fdiv)=$&th rise=6
  meas tran fall_fdiv when v(fdiv)=$&th fall=1 td=$&rise_fdiv
  let div2_ratio = t_half / t_in * 2
  let divn_ratio = t_fdiv / t_in * 20 / 2 / 3
  let error = abs(divn_ratio - bits)
  let width = (fall_fdiv - rise_fdiv) / (t_in / 10)
  echo "div2_ratio_m$m = $&div2_ratio"
  echo "divn_ratio_m$m = $&divn_ratio"
  if error > ratio_worst
    let ratio_worst = error
  end
  if width < width_worst
    let width_worst = width
  end
  if bits = 10
    meas tran t_ring trig v(ring) val=$&th rise=40 targ v(ring) val=$&th rise=200
    meas tran t_mon trig v(mon_clk) val=$&th rise=5 targ v(mon_clk) val=$&th rise=15
    let prescaler_ratio = t_mon / t_ring * 160 / 10
    echo "prescaler_ratio = $&prescaler_ratio"
  end
end
echo "modulus_error_max = $&ratio_worst"
echo "fdiv_width_periods_min = $&width_worst"

* measure power and delay at 800 MHz, m = 8
echo "measuring power and delay at 800 MHz"
alterparam m0v = 0
alterparam m1v = 0
alterparam m2v = 0
alterparam m3v = 1
alterparam tclk = 1250p
reset
tran 25p 200n 0 25p
let th = v(vdd)[0] / 2
meas tran start when v(fdiv)=$&th rise=3
meas tran stop when v(fdiv)=$&th rise=7
meas tran charge integ i(vdiv) from=$&start to=$&stop
meas tran half_edge when v(half)=$&th rise=10
meas tran in_edge when v(in)=$&th rise=20
let t_half = 2 * 1250p
let lag = start - half_edge
let divn_delay_ps = (lag - floor(lag / t_half) * t_half) * 1e12
let lag = start - in_edge
let chain_delay_ps = (lag - floor(lag / 1250p) * 1250p) * 1e12
let div_power_uw = -charge * v(vdd)[0] / (stop - start) * 1e6
echo "divn_delay_ps = $&divn_delay_ps"
echo "chain_delay_ps = $&chain_delay_ps"
echo "div_power_uw = $&div_power_uw"

.endc

.end
