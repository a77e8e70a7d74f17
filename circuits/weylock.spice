* Weylock clock generator
.subckt weylock ref pfd_en hold sel0 sel1 band0 band1 band2 vco_en m0 m1 m2 m3
+ mon_en mon_cal d0 d1 d2 d3 d4 d5 d6 clk_out fdiv mon_q mon_clk vdd vss

* Each leaf carries the estimated wire load of the nets that it drives, so none is added here.

* bias and presets
xbias icp ivco imon vpre0 vpre1 vpre2 vdd vss bias

* phase detector and pump
xpfd ref fdiv pfd_en up upb dn dnb vdd vss pfd
xpump up upb dn dnb hold sel0 sel1 icp vpre0 vpre1 vpre2 vctrl vdd vss charge_pump
xfilter vctrl vss loop_filter

* oscillator and output
xvco_vi vctrl vco_en hold ivco ibias vbnf vbpf vdd vss vco_vi
xvco ibias vbnf vbpf band0 band1 band2 vco_en vco_out vdd vss vco
xoutbuf vco_out clk_out vdd vss outbuf

* feedback divider
xdiv2 vco_out half vdd vss div2
xdivn half m0 m1 m2 m3 fdiv vdd vss divn

* jitter monitor
xmonitor ref fdiv mon_en mon_cal d0 d1 d2 d3 d4 d5 d6 imon mon_q mon_clk vdd vss monitor

.ends
