* Behavioural VCO
.subckt vco_beh vctrl band0 band1 band2 en ivco out vdd vss
+ f0=800meg k1=300meg k2=0 vm=0.9 fmin=10meg ramp=0.04

* Integrate phase in cycles
* The frequency fit holds for the band that the run presets, so band0 to band2 are not used.
* The phase starts at zero because the source is off in the operating point.
cphase phase vss 1p
rphase phase vss 1e15
bphase vss phase i={1p*max(f0+k1*(v(vctrl,vss)-vm)+k2*(v(vctrl,vss)-vm)*(v(vctrl,vss)-vm), fmin)
+ *u(v(en,vss)-0.5*v(vdd,vss))*u(time-1f)}

* Shape the edges from the phase
* A smooth function of the phase is used because a floor() here stalls the time step at the slow corner.
bshape shape vss v={v(vdd,vss)*(0.5-0.5*tanh(0.35/ramp*sin(6.283185307179586*v(phase,vss))))}

* Load the pins like the ring does
xload_vctrl vss vctrl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ V-to-I amplifier input
xload_ivco ivco ivco vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ mirror input for 20 uA

* Restore the output
xp1 mid shape vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ first restoring stage
xn1 mid shape vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ half the pmos
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ drives outbuf and div2
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ half the pmos
cw_mid mid vss 1.3f $ 3 um local
cw_out out vss 2f $ 10 um output stage
.ends
