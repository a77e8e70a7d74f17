* PFD reset pulse and pump charge a cycle at mid window

.param period=20n first_edge=5n

vsup vdd 0 {vdd}

* Hold the PFD in reset until 2 ns, then tie the static controls through inverters
ven_src en_src 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
xtie_high_p en en_src vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtie_high_n en en_src 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
xtie_low_p tie_low vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtie_low_n tie_low vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* Clocks through inverters, so the falling source edge makes the rising clock edge.
* The feedback source is a PWL written by the bench driver.
vref_src ref_src 0 pulse({vdd} 0 {first_edge} 100p 100p {period/2-100p} {period})
xdrv_ref_p ref ref_src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdrv_ref_n ref ref_src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xdrv_fb_p fb fb_src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdrv_fb_n fb fb_src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
cw_ref ref 0 5f
cw_fb fb 0 5f

* Detector, pump and filter at mid window
xbias icp ivco imon vpre0 vpre1 vpre2 vdd 0 bias
xvco_load ivco ivco 0 0 sky130_fd_pr__nfet_01v8 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58
xmon_load imon imon 0 0 sky130_fd_pr__nfet_01v8 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58
xpfd ref fb en up upb dn dnb vdd 0 pfd
xpump up upb dn dnb tie_low tie_low tie_low icp vpre0 vpre1 vpre2 vctrl vdd 0 charge_pump
xfilter vctrl 0 loop_filter
.ic v(vctrl)={0.5*vdd} v(xfilter.zero)={0.5*vdd}

.options method=trap reltol=1e-4 chgtol=1e-16 klu
.save v(up) v(dn) v(vctrl) v(xfilter.zero)
