* Weylock clock generator
.subckt weylock ref pfd_en hold sel0 sel1 band0 band1 band2 vco_en m0 m1 m2 m3
+ mon_en mon_cal d0 d1 d2 d3 d4 d5 d6 clk_out fdiv mon_q mon_clk vdd vss

* bias and presets
xbias icp ivco imon vpre0 vpre1 vpre2 vdd vss bias

* phase detector and pump
xpfd ref fdiv pfd_en up upb dn dnb vdd vss pfd
xpump up upb dn dnb hold sel0 sel1 icp vpre0 vpre1 vpre2 vctrl vdd vss charge_pump
xfilter vctrl vss loop_filter

* oscillator and output
xvco vctrl band0 band1 band2 vco_en ivco vco_out vdd vss vco
xoutbuf vco_out clk_out vdd vss outbuf

* feedback divider
xdiv2 vco_out half vdd vss div2
xdivn half m0 m1 m2 m3 fdiv vdd vss divn

* jitter monitor
xmonitor ref fdiv mon_en mon_cal d0 d1 d2 d3 d4 d5 d6 imon mon_q mon_clk vdd vss monitor

* wire loads of the top-level nets
cw_vctrl vctrl vss 5f $ 40 um filter to VCO
cw_up up vss 2f $ 10 um PFD to pump
cw_upb upb vss 2f $ 10 um PFD to pump
cw_dn dn vss 2f $ 10 um PFD to pump
cw_dnb dnb vss 2f $ 10 um PFD to pump
cw_icp icp vss 6f $ 50 um from bias
cw_ivco ivco vss 6f $ 50 um from bias
cw_imon imon vss 11f $ 100 um to monitor
cw_vpre0 vpre0 vss 6f $ 50 um from bias
cw_vpre1 vpre1 vss 6f $ 50 um from bias
cw_vpre2 vpre2 vss 6f $ 50 um from bias
cw_vco_out vco_out vss 3f $ 20 um to buffer and div2
cw_half half vss 2f $ 10 um div2 to divn
cw_fdiv fdiv vss 6f $ 50 um to PFD and monitor
.ends
