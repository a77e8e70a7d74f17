* Pump bench, lock point of PFD and charge pump

.param period=20n first_edge=5n

vsup vdd 0 {vdd}

* Hold the PFD in reset until 2 ns, so that it starts from a known state whatever its
* operating point, then tie the static controls through inverters
ven_src en_src 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
xtie_high_p en en_src vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xtie_high_n en en_src 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xtie_low_p tie_low vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xtie_low_n tie_low vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15

* Clock sources with 100 ps edges
* Each source is inverted by its own driver, so the falling source edge makes the rising clock edge.
* The feedback source is a PWL written by the bench driver, early for two cycles and then late.
vref_src ref_src 0 pulse({vdd} 0 {first_edge} 100p 100p {period/2-100p} {period})

* Control point low
xdrv_ref1_p ref1 ref_src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xdrv_ref1_n ref1 ref_src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xdrv_fb1_p fb1 fb_src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xdrv_fb1_n fb1 fb_src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xbias1 icp1 ivco1 imon1 vpre0_1 vpre1_1 vpre2_1 vdd 0 bias
xvco_load1 ivco1 ivco1 0 0 sky130_fd_pr__nfet_01v8 w=24 l=4
xmon_load1 imon1 imon1 0 0 sky130_fd_pr__nfet_01v8 w=24 l=4
xpfd1 ref1 fb1 en up1 upb1 dn1 dnb1 vdd 0 pfd
xpump1 up1 upb1 dn1 dnb1 tie_low tie_low tie_low icp1 vpre0_1 vpre1_1 vpre2_1 vctrl1 vdd 0 charge_pump
xfilter1 vctrl1 0 loop_filter
.ic v(vctrl1)={0.25*vdd} v(xfilter1.zero)={0.25*vdd}

* Control point mid
xdrv_ref2_p ref2 ref_src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xdrv_ref2_n ref2 ref_src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xdrv_fb2_p fb2 fb_src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xdrv_fb2_n fb2 fb_src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xbias2 icp2 ivco2 imon2 vpre0_2 vpre1_2 vpre2_2 vdd 0 bias
xvco_load2 ivco2 ivco2 0 0 sky130_fd_pr__nfet_01v8 w=24 l=4
xmon_load2 imon2 imon2 0 0 sky130_fd_pr__nfet_01v8 w=24 l=4
xpfd2 ref2 fb2 en up2 upb2 dn2 dnb2 vdd 0 pfd
xpump2 up2 upb2 dn2 dnb2 tie_low tie_low tie_low icp2 vpre0_2 vpre1_2 vpre2_2 vctrl2 vdd 0 charge_pump
xfilter2 vctrl2 0 loop_filter
.ic v(vctrl2)={0.5*vdd} v(xfilter2.zero)={0.5*vdd}

* Control point high
xdrv_ref3_p ref3 ref_src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xdrv_ref3_n ref3 ref_src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xdrv_fb3_p fb3 fb_src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xdrv_fb3_n fb3 fb_src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xbias3 icp3 ivco3 imon3 vpre0_3 vpre1_3 vpre2_3 vdd 0 bias
xvco_load3 ivco3 ivco3 0 0 sky130_fd_pr__nfet_01v8 w=24 l=4
xmon_load3 imon3 imon3 0 0 sky130_fd_pr__nfet_01v8 w=24 l=4
xpfd3 ref3 fb3 en up3 upb3 dn3 dnb3 vdd 0 pfd
xpump3 up3 upb3 dn3 dnb3 tie_low tie_low tie_low icp3 vpre0_3 vpre1_3 vpre2_3 vctrl3 vdd 0 charge_pump
xfilter3 vctrl3 0 loop_filter
.ic v(vctrl3)={0.75*vdd} v(xfilter3.zero)={0.75*vdd}

* Control point v0p6
xdrv_ref4_p ref4 ref_src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xdrv_ref4_n ref4 ref_src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xdrv_fb4_p fb4 fb_src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xdrv_fb4_n fb4 fb_src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xbias4 icp4 ivco4 imon4 vpre0_4 vpre1_4 vpre2_4 vdd 0 bias
xvco_load4 ivco4 ivco4 0 0 sky130_fd_pr__nfet_01v8 w=24 l=4
xmon_load4 imon4 imon4 0 0 sky130_fd_pr__nfet_01v8 w=24 l=4
xpfd4 ref4 fb4 en up4 upb4 dn4 dnb4 vdd 0 pfd
xpump4 up4 upb4 dn4 dnb4 tie_low tie_low tie_low icp4 vpre0_4 vpre1_4 vpre2_4 vctrl4 vdd 0 charge_pump
xfilter4 vctrl4 0 loop_filter
.ic v(vctrl4)={0.6} v(xfilter4.zero)={0.6}

* Control point v0p8
xdrv_ref5_p ref5 ref_src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xdrv_ref5_n ref5 ref_src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xdrv_fb5_p fb5 fb_src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xdrv_fb5_n fb5 fb_src 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xbias5 icp5 ivco5 imon5 vpre0_5 vpre1_5 vpre2_5 vdd 0 bias
xvco_load5 ivco5 ivco5 0 0 sky130_fd_pr__nfet_01v8 w=24 l=4
xmon_load5 imon5 imon5 0 0 sky130_fd_pr__nfet_01v8 w=24 l=4
xpfd5 ref5 fb5 en up5 upb5 dn5 dnb5 vdd 0 pfd
xpump5 up5 upb5 dn5 dnb5 tie_low tie_low tie_low icp5 vpre0_5 vpre1_5 vpre2_5 vctrl5 vdd 0 charge_pump
xfilter5 vctrl5 0 loop_filter
.ic v(vctrl5)={0.8} v(xfilter5.zero)={0.8}

.options method=trap klu reltol=1e-4 chgtol=1e-16
.save v(up1) v(dn1) v(up2) v(dn2) v(up3) v(dn3) v(up4) v(dn4) v(up5) v(dn5) v(vctrl1) v(vctrl2) v(vctrl3) v(vctrl4) v(vctrl5)
+ v(xfilter1.zero) v(xfilter2.zero) v(xfilter3.zero) v(xfilter4.zero) v(xfilter5.zero)
