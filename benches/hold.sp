* Hold bench, vctrl driven to each preset from discharged filters

vsup vdd 0 {vdd}

* Static pump inputs through 1 kOhm, as the logic's outputs drive them
vhigh shigh 0 {vdd}
rupb shigh upb 1k
rdnb shigh dnb 1k
rup up 0 1k
rdn dn 0 1k

* Hold and the preset selects from the logic, through 1 kOhm with 1 ns edges
* Each copy starts at its own preset and then takes the next step of the band search.
vhold_src shold 0 pwl(0 0 {hold_at} 0 {hold_at+1n} {vdd})
rhold shold hold 1k
vlow_sel1 slow_sel1 0 pwl(0 0 {change_at} 0 {change_at+1n} {vdd})
rlow_sel1 slow_sel1 low_sel1 1k
rlow_sel0 low_sel0 0 1k
vmid_sel0 smid_sel0 0 pwl(0 {vdd} {change_at} {vdd} {change_at+1n} 0)
rmid_sel0 smid_sel0 mid_sel0 1k
rmid_sel1 mid_sel1 0 1k
vhigh_sel1 shigh_sel1 0 pwl(0 {vdd} {change_at} {vdd} {change_at+1n} 0)
rhigh_sel1 shigh_sel1 high_sel1 1k
rhigh_sel0 high_sel0 0 1k

* Low preset, then high
xbias_low icp_low ivco_low imon_low vpre0_low vpre1_low vpre2_low vdd 0 bias
xvco_load_low ivco_low ivco_low 0 0 sky130_fd_pr__nfet_01v8 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58
xmon_load_low imon_low imon_low 0 0 sky130_fd_pr__nfet_01v8 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58
xpump_low up upb dn dnb hold low_sel0 low_sel1 icp_low vpre0_low vpre1_low vpre2_low vctrl_low vdd 0 charge_pump
xfilter_low vctrl_low 0 loop_filter
.ic v(vctrl_low)=0 v(xfilter_low.zero)=0

* Middle preset, then low
xbias_mid icp_mid ivco_mid imon_mid vpre0_mid vpre1_mid vpre2_mid vdd 0 bias
xvco_load_mid ivco_mid ivco_mid 0 0 sky130_fd_pr__nfet_01v8 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58
xmon_load_mid imon_mid imon_mid 0 0 sky130_fd_pr__nfet_01v8 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58
xpump_mid up upb dn dnb hold mid_sel0 mid_sel1 icp_mid vpre0_mid vpre1_mid vpre2_mid vctrl_mid vdd 0 charge_pump
xfilter_mid vctrl_mid 0 loop_filter
.ic v(vctrl_mid)=0 v(xfilter_mid.zero)=0

* High preset, then low
xbias_high icp_high ivco_high imon_high vpre0_high vpre1_high vpre2_high vdd 0 bias
xvco_load_high ivco_high ivco_high 0 0 sky130_fd_pr__nfet_01v8 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58
xmon_load_high imon_high imon_high 0 0 sky130_fd_pr__nfet_01v8 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58
xpump_high up upb dn dnb hold high_sel0 high_sel1 icp_high vpre0_high vpre1_high vpre2_high vctrl_high vdd 0 charge_pump
xfilter_high vctrl_high 0 loop_filter
.ic v(vctrl_high)=0 v(xfilter_high.zero)=0

.options method=trap klu reltol=1e-4
.save v(vctrl_low) v(vctrl_mid) v(vctrl_high) v(vpre0_low) v(vpre2_low) v(vpre0_mid) v(vpre1_mid)
+ v(vpre0_high) v(vpre2_high)
