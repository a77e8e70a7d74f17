* Pump currents, hold drive and presets at DC
.param vsweep=0.9

vsup vdd 0 {vdd}

* Static controls through 1 kOhm, as the logic's outputs drive them
vhigh shigh 0 {vdd}
rhigh_a shigh high_a 1k
rup_on shigh up_on 1k
rdn_on shigh dn_on 1k
rhold_on shigh hold_on 1k
rlow_a low_a 0 1k
rlow_b low_b 0 1k
rlow_c low_c 0 1k
rlow_d low_d 0 1k

* Control voltage, each pump through its own ammeter
vctrl_src vsweep 0 {vsweep}
vmeas_up vsweep vctrl_up 0
vmeas_dn vsweep vctrl_dn 0
vmeas_hold vsweep vctrl_hold 0

* Up current alone
xbias_u icp_u ivco_u imon_u vpre0_u vpre1_u vpre2_u vdd 0 bias
xvco_load_u ivco_u ivco_u 0 0 sky130_fd_pr__nfet_01v8 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58
xmon_load_u imon_u imon_u 0 0 sky130_fd_pr__nfet_01v8 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58
xpump_u up_on low_a low_b high_a low_c low_d low_d icp_u vpre0_u vpre1_u vpre2_u vctrl_up vdd 0 charge_pump

* Down current alone
xbias_d icp_d ivco_d imon_d vpre0_d vpre1_d vpre2_d vdd 0 bias
xvco_load_d ivco_d ivco_d 0 0 sky130_fd_pr__nfet_01v8 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58
xmon_load_d imon_d imon_d 0 0 sky130_fd_pr__nfet_01v8 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58
xpump_d low_a high_a dn_on low_b low_c low_d low_d icp_d vpre0_d vpre1_d vpre2_d vctrl_dn vdd 0 charge_pump

* Hold driver at the middle preset, loaded by the swept source
xbias_h icp_h ivco_h imon_h vpre0_h vpre1_h vpre2_h vdd 0 bias
xvco_load_h ivco_h ivco_h 0 0 sky130_fd_pr__nfet_01v8 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58
xmon_load_h imon_h imon_h 0 0 sky130_fd_pr__nfet_01v8 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58
xpump_h low_a high_a low_b high_a hold_on high_a low_c icp_h vpre0_h vpre1_h vpre2_h vctrl_hold vdd 0 charge_pump

* Held presets, each pump with its loop filter
xbias_p0 icp_p0 ivco_p0 imon_p0 vpre0_p0 vpre1_p0 vpre2_p0 vdd 0 bias
xvco_load_p0 ivco_p0 ivco_p0 0 0 sky130_fd_pr__nfet_01v8 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58
xmon_load_p0 imon_p0 imon_p0 0 0 sky130_fd_pr__nfet_01v8 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58
xpump_p0 low_a high_a low_b high_a hold_on low_c low_d icp_p0 vpre0_p0 vpre1_p0 vpre2_p0 held0 vdd 0 charge_pump
xfilter_p0 held0 0 loop_filter

xbias_p1 icp_p1 ivco_p1 imon_p1 vpre0_p1 vpre1_p1 vpre2_p1 vdd 0 bias
xvco_load_p1 ivco_p1 ivco_p1 0 0 sky130_fd_pr__nfet_01v8 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58
xmon_load_p1 imon_p1 imon_p1 0 0 sky130_fd_pr__nfet_01v8 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58
xpump_p1 low_a high_a low_b high_a hold_on high_a low_c icp_p1 vpre0_p1 vpre1_p1 vpre2_p1 held1 vdd 0 charge_pump
xfilter_p1 held1 0 loop_filter

xbias_p2 icp_p2 ivco_p2 imon_p2 vpre0_p2 vpre1_p2 vpre2_p2 vdd 0 bias
xvco_load_p2 ivco_p2 ivco_p2 0 0 sky130_fd_pr__nfet_01v8 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58
xmon_load_p2 imon_p2 imon_p2 0 0 sky130_fd_pr__nfet_01v8 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58
xpump_p2 low_a high_a low_b high_a hold_on low_c high_a icp_p2 vpre0_p2 vpre1_p2 vpre2_p2 held2 vdd 0 charge_pump
xfilter_p2 held2 0 loop_filter

* Every pump with all switches off, for its leakage into vctrl
xbias_z icp_z ivco_z imon_z vpre0_z vpre1_z vpre2_z vdd 0 bias
xvco_load_z ivco_z ivco_z 0 0 sky130_fd_pr__nfet_01v8 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58
xmon_load_z imon_z imon_z 0 0 sky130_fd_pr__nfet_01v8 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58
vmeas_off vsweep vctrl_off 0
xpump_z low_a high_a low_b high_a low_c low_d low_d icp_z vpre0_z vpre1_z vpre2_z vctrl_off vdd 0 charge_pump

.options rshunt=1e12
