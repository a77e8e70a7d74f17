* Weylock closed loop at N=16
.param b0=0 b1=0 b2=0 vctrl0=0.9 vzero0=0.9 ref_delay=10n pfd_on=1 vco_on=2n
.param ripple=0 ripple_hz=10e6 ripple_on=1 rsupply=1m

* supplies of the IP and of the bench's drivers
* The IP's supply carries a sine of amplitude ripple from ripple_on, behind rsupply. Left at
* 1 mOhm by the loop bench, it drops a few uV, so the loop figures do not move.
vip vsupply 0 sin({vdd} {ripple} {ripple_hz} {ripple_on})
rsupply vsupply vdd {rsupply}
vbench vddb 0 {vdd}

* reference through a real driver
vrefsrc refsrc 0 pulse(0 {vdd} {ref_delay} 100p 100p 9.9n 20n)
xrefp1 refn refsrc vddb vddb sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xrefn1 refn refsrc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrefp2 ref refn vddb vddb sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xrefn2 ref refn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
cwref ref 0 10f

* control levels as the logic would hold them
vband0 sb0 0 {b0*vdd}
rband0 sb0 band0 1k
vband1 sb1 0 {b1*vdd}
rband1 sb1 band1 1k
vband2 sb2 0 {b2*vdd}
rband2 sb2 band2 1k
vm3 sm3 0 {vdd}
rm3 sm3 m3 1k
rm2 m2 0 1k
rm1 m1 0 1k
rm0 m0 0 1k
rhold hold 0 1k
vsel0 ssel0 0 {vdd}
rsel0 ssel0 sel0 1k
rsel1 sel1 0 1k
rmonen mon_en 0 1k
rmoncal mon_cal 0 1k
rd0 d0 0 1k
rd1 d1 0 1k
rd2 d2 0 1k
rd3 d3 0 1k
rd4 d4 0 1k
rd5 d5 0 1k
rd6 d6 0 1k

* enables: the ring starts on a defined edge, the PFD after the open-loop start
vvcoen svcoen 0 pwl(0 0 {vco_on} 0 {vco_on+100p} {vdd})
rvcoen svcoen vco_en 1k
vpfden spfden 0 pwl(0 0 {pfd_on} 0 {pfd_on+100p} {vdd})
rpfden spfden pfd_en 1k

xpll ref pfd_en hold sel0 sel1 band0 band1 band2 vco_en m0 m1 m2 m3
+ mon_en mon_cal d0 d1 d2 d3 d4 d5 d6 clk_out fdiv mon_q mon_clk vdd 0 weylock

* pad load
cload clk_out 0 0.5p

* A 100 pS shunt on every node lets the operating point converge at ff and -40 C with the
* preset held, where ngspice otherwise falls back to a transient start that drops the .ic.
* Its 90 pA on vctrl is worth 0.1 ps of phase against the pump current.
.ic v(xpll.vctrl)={vctrl0} v(xpll.xfilter.zero)={vzero0}
.options method=trap rshunt=1e10 reltol=1e-3 klu
.save v(ref) v(fdiv) v(clk_out) v(xpll.vctrl) i(vip)
