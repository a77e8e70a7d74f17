* Loop gain of the hold and replica amplifiers at each preset

vsup vdd 0 {vdd}

* Each copy breaks one amplifier loop with a Tian probe, a series source for the voltage run and a
* shunt source for the current run. Both are zero at DC, so the operating point is kept. The
* other loop of a copy is closed by giving both of its ports one net.

* Hold loop at the low preset
xbias_hold0 icp_hold0 ivco_hold0 imon_hold0 vpre0_hold0 vpre1_hold0 vpre2_hold0 vdd 0 bias
xvco_load_hold0 ivco_hold0 ivco_hold0 0 0 sky130_fd_pr__nfet_01v8 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58
xmon_load_hold0 imon_hold0 imon_hold0 0 0 sky130_fd_pr__nfet_01v8 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58
xpump_hold0 0 vdd 0 vdd vdd 0 0 icp_hold0 vpre0_hold0 vpre1_hold0 vpre2_hold0 vctrl_hold0 vdd 0
+ hfb_hold0 gate_hold0 dummy_hold0 dummy_hold0 charge_pump_probe
xfilter_hold0 vctrl_hold0 0 loop_filter
vprobe_hold0 gate_hold0 hfb_hold0 dc 0 ac 1
iprobe_hold0 0 gate_hold0 dc 0 ac 0

* Hold loop at the middle preset
xbias_hold1 icp_hold1 ivco_hold1 imon_hold1 vpre0_hold1 vpre1_hold1 vpre2_hold1 vdd 0 bias
xvco_load_hold1 ivco_hold1 ivco_hold1 0 0 sky130_fd_pr__nfet_01v8 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58
xmon_load_hold1 imon_hold1 imon_hold1 0 0 sky130_fd_pr__nfet_01v8 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58
xpump_hold1 0 vdd 0 vdd vdd vdd 0 icp_hold1 vpre0_hold1 vpre1_hold1 vpre2_hold1 vctrl_hold1 vdd 0
+ hfb_hold1 gate_hold1 dummy_hold1 dummy_hold1 charge_pump_probe
xfilter_hold1 vctrl_hold1 0 loop_filter
vprobe_hold1 gate_hold1 hfb_hold1 dc 0 ac 1
iprobe_hold1 0 gate_hold1 dc 0 ac 0

* Hold loop at the high preset
xbias_hold2 icp_hold2 ivco_hold2 imon_hold2 vpre0_hold2 vpre1_hold2 vpre2_hold2 vdd 0 bias
xvco_load_hold2 ivco_hold2 ivco_hold2 0 0 sky130_fd_pr__nfet_01v8 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58
xmon_load_hold2 imon_hold2 imon_hold2 0 0 sky130_fd_pr__nfet_01v8 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58
xpump_hold2 0 vdd 0 vdd vdd 0 vdd icp_hold2 vpre0_hold2 vpre1_hold2 vpre2_hold2 vctrl_hold2 vdd 0
+ hfb_hold2 gate_hold2 dummy_hold2 dummy_hold2 charge_pump_probe
xfilter_hold2 vctrl_hold2 0 loop_filter
vprobe_hold2 gate_hold2 hfb_hold2 dc 0 ac 1
iprobe_hold2 0 gate_hold2 dc 0 ac 0

* Replica loop with hold low, vctrl at each preset
* The inductor sets vctrl at DC only, because with both switches open nothing else does.
xbias_replica0 icp_replica0 ivco_replica0 imon_replica0 vpre0_replica0 vpre1_replica0 vpre2_replica0 vdd 0 bias
xvco_load_replica0 ivco_replica0 ivco_replica0 0 0 sky130_fd_pr__nfet_01v8 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58
xmon_load_replica0 imon_replica0 imon_replica0 0 0 sky130_fd_pr__nfet_01v8 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58
xpump_replica0 0 vdd 0 vdd 0 0 0 icp_replica0 vpre0_replica0 vpre1_replica0 vpre2_replica0 vctrl_replica0 vdd 0
+ hfb_replica0 hfb_replica0 dummy_replica0 gate_replica0 charge_pump_probe
xfilter_replica0 vctrl_replica0 0 loop_filter
lset_replica0 vctrl_replica0 vpre0_replica0 1meg
vprobe_replica0 gate_replica0 dummy_replica0 dc 0 ac 1
iprobe_replica0 0 gate_replica0 dc 0 ac 0

xbias_replica1 icp_replica1 ivco_replica1 imon_replica1 vpre0_replica1 vpre1_replica1 vpre2_replica1 vdd 0 bias
xvco_load_replica1 ivco_replica1 ivco_replica1 0 0 sky130_fd_pr__nfet_01v8 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58
xmon_load_replica1 imon_replica1 imon_replica1 0 0 sky130_fd_pr__nfet_01v8 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58
xpump_replica1 0 vdd 0 vdd 0 0 0 icp_replica1 vpre0_replica1 vpre1_replica1 vpre2_replica1 vctrl_replica1 vdd 0
+ hfb_replica1 hfb_replica1 dummy_replica1 gate_replica1 charge_pump_probe
xfilter_replica1 vctrl_replica1 0 loop_filter
lset_replica1 vctrl_replica1 vpre1_replica1 1meg
vprobe_replica1 gate_replica1 dummy_replica1 dc 0 ac 1
iprobe_replica1 0 gate_replica1 dc 0 ac 0

xbias_replica2 icp_replica2 ivco_replica2 imon_replica2 vpre0_replica2 vpre1_replica2 vpre2_replica2 vdd 0 bias
xvco_load_replica2 ivco_replica2 ivco_replica2 0 0 sky130_fd_pr__nfet_01v8 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58
xmon_load_replica2 imon_replica2 imon_replica2 0 0 sky130_fd_pr__nfet_01v8 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58
xpump_replica2 0 vdd 0 vdd 0 0 0 icp_replica2 vpre0_replica2 vpre1_replica2 vpre2_replica2 vctrl_replica2 vdd 0
+ hfb_replica2 hfb_replica2 dummy_replica2 gate_replica2 charge_pump_probe
xfilter_replica2 vctrl_replica2 0 loop_filter
lset_replica2 vctrl_replica2 vpre2_replica2 1meg
vprobe_replica2 gate_replica2 dummy_replica2 dc 0 ac 1
iprobe_replica2 0 gate_replica2 dc 0 ac 0

* Replica loop with hold high at each preset
* The hold loop is opened for AC alone by the inductor and capacitor, so the replica is measured on its own.
xbias_held0 icp_held0 ivco_held0 imon_held0 vpre0_held0 vpre1_held0 vpre2_held0 vdd 0 bias
xvco_load_held0 ivco_held0 ivco_held0 0 0 sky130_fd_pr__nfet_01v8 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58
xmon_load_held0 imon_held0 imon_held0 0 0 sky130_fd_pr__nfet_01v8 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58
xpump_held0 0 vdd 0 vdd vdd 0 0 icp_held0 vpre0_held0 vpre1_held0 vpre2_held0 vctrl_held0 vdd 0
+ hfb_held0 open_held0 dummy_held0 gate_held0 charge_pump_probe
xfilter_held0 vctrl_held0 0 loop_filter
lopen_held0 hfb_held0 open_held0 1meg
copen_held0 open_held0 0 1
vprobe_held0 gate_held0 dummy_held0 dc 0 ac 1
iprobe_held0 0 gate_held0 dc 0 ac 0

xbias_held1 icp_held1 ivco_held1 imon_held1 vpre0_held1 vpre1_held1 vpre2_held1 vdd 0 bias
xvco_load_held1 ivco_held1 ivco_held1 0 0 sky130_fd_pr__nfet_01v8 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58
xmon_load_held1 imon_held1 imon_held1 0 0 sky130_fd_pr__nfet_01v8 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58
xpump_held1 0 vdd 0 vdd vdd vdd 0 icp_held1 vpre0_held1 vpre1_held1 vpre2_held1 vctrl_held1 vdd 0
+ hfb_held1 open_held1 dummy_held1 gate_held1 charge_pump_probe
xfilter_held1 vctrl_held1 0 loop_filter
lopen_held1 hfb_held1 open_held1 1meg
copen_held1 open_held1 0 1
vprobe_held1 gate_held1 dummy_held1 dc 0 ac 1
iprobe_held1 0 gate_held1 dc 0 ac 0

xbias_held2 icp_held2 ivco_held2 imon_held2 vpre0_held2 vpre1_held2 vpre2_held2 vdd 0 bias
xvco_load_held2 ivco_held2 ivco_held2 0 0 sky130_fd_pr__nfet_01v8 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58
xmon_load_held2 imon_held2 imon_held2 0 0 sky130_fd_pr__nfet_01v8 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58
xpump_held2 0 vdd 0 vdd vdd 0 vdd icp_held2 vpre0_held2 vpre1_held2 vpre2_held2 vctrl_held2 vdd 0
+ hfb_held2 open_held2 dummy_held2 gate_held2 charge_pump_probe
xfilter_held2 vctrl_held2 0 loop_filter
lopen_held2 hfb_held2 open_held2 1meg
copen_held2 open_held2 0 1
vprobe_held2 gate_held2 dummy_held2 dc 0 ac 1
iprobe_held2 0 gate_held2 dc 0 ac 0
