* Weylock split loop, settling run at N=16
.param vctrl0=0.9 vzero0=0.9 ref_delay=10n pfd_on=1 fnom=800meg phase0=-4

* supplies of the IP and of the bench's drivers
vip vdd 0 {vdd}
vbench vddb 0 {vdd}

* reference through a real driver
vrefsrc refsrc 0 pulse(0 {vdd} {ref_delay} 100p 100p 9.9n 20n)
xrefp1 refn refsrc vddb vddb sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xrefn1 refn refsrc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrefp2 ref refn vddb vddb sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xrefn2 ref refn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
cwref ref 0 10f

* control levels as the logic would hold them
rhold hold 0 1k
vsel0 ssel0 0 {vdd}
rsel0 ssel0 sel0 1k
rsel1 sel1 0 1k
vpfden spfden 0 pwl(0 0 {pfd_on} 0 {pfd_on+100p} {vdd})
rpfden spfden pfd_en 1k

* transistor bias, PFD, pump and filter
xbias icp ivco imon vpre0 vpre1 vpre2 vdd 0 bias
xpfd ref fdiv pfd_en up upb dn dnb vdd 0 pfd
xpump up upb dn dnb hold sel0 sel1 icp vpre0 vpre1 vpre2 vctrl vdd 0 charge_pump
xfilter vctrl 0 loop_filter

* terminate the oscillator and monitor currents as their mirrors do
xivco_load ivco ivco 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
ximon_load imon imon 0 0 sky130_fd_pr__nfet_01v8 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58

* behavioural oscillator and divider in place of vco, div2 and divn
xosc vctrl fdiv vdd 0 osc_divider_beh n=16 fnom={fnom} phase0={phase0}

* fdiv loads of the monitor's fixed chain and the edge counter
cfdiv fdiv 0 10f
xfdivp fdiv_load fdiv vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xfdivn fdiv_load fdiv 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58

* The shunt and the preset are kept as in the whole deck, so both parts start alike.
.ic v(vctrl)={vctrl0} v(xfilter.zero)={vzero0}
.options method=trap rshunt=1e10 reltol=1e-3 klu
.save v(ref) v(fdiv) v(vctrl) v(xfilter.zero) v(xosc.slip) i(vip)
