* Behavioural feedback divider
.subckt divider_beh in m0 m1 m2 m3 out vdd vss
+ delay=200p tau=20p

* Load the input like the div2 clock gates
xp_load load in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ div2 pmos clock gates
xn_load load in vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 as=0.696 ad=0.696 ps=5.38 pd=5.38 $ div2 nmos clock gates
cw_load load vss 1.3f $ 3 um local

* Count input cycles as a phase
* Half-swings are counted on a held node that moves only while the input rests at a rail.
* The phase is that count plus the position of the input within its current swing, so an
* output edge copies the input edge with no integration error.
ccount halves vss 1p
rcount halves vss 1e15
bprogress progress vss v={min(max((v(in,vss)-0.1*v(vdd,vss))/(0.8*v(vdd,vss)),0),1)}
bphase phase vss v={(floor(v(halves,vss)+0.5)
+ +(1-2*(floor(v(halves,vss)+0.5)-2*floor((v(halves,vss)+0.5)/2)))*v(progress,vss)
+ +(floor(v(halves,vss)+0.5)-2*floor((v(halves,vss)+0.5)/2)))/2}
bcount vss halves i={1p*(2*v(phase,vss)-v(halves,vss))/tau
+ *(u(0.1*v(vdd,vss)-v(in,vss))+u(v(in,vss)-0.9*v(vdd,vss)))}

* Decode the modulus
bmod modulus vss v={u(v(m0,vss)-0.5*v(vdd,vss))+2*u(v(m1,vss)-0.5*v(vdd,vss))
+ +4*u(v(m2,vss)-0.5*v(vdd,vss))+8*u(v(m3,vss)-0.5*v(vdd,vss))}

* Rise on every 2m-th input rising edge, fall m cycles later
bcycle cycle vss v={v(phase,vss)-2*v(modulus,vss)*floor(v(phase,vss)/(2*v(modulus,vss)))}
bstate state vss v={min(max(2*v(cycle,vss),0),1)-min(max(2*(v(cycle,vss)-v(modulus,vss)),0),1)}

* Delay through four RC sections
* A line element sets breakpoints that collapse the time step when two of these models run,
* so a smooth filter is used. Its step response crosses 50% after 3.672 time constants.
rdelay1 state tap1 1k
cdelay1 tap1 vss {delay/3.672/1k}
edelay1 buf1 vss tap1 vss 1
rdelay2 buf1 tap2 1k
cdelay2 tap2 vss {delay/3.672/1k}
edelay2 buf2 vss tap2 vss 1
rdelay3 buf2 tap3 1k
cdelay3 tap3 vss {delay/3.672/1k}
edelay3 buf3 vss tap3 vss 1
rdelay4 buf3 tap4 1k
cdelay4 tap4 vss {delay/3.672/1k}

* Sharpen the delayed edge
bdrive drive vss v={v(vdd,vss)*(0.5+0.5*tanh(10*(v(tap4,vss)-0.5)))}

* Restore the output
xp1 mid drive vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ first restoring stage
xn1 mid drive vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ half the pmos
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ drives PFD, monitor and counter
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ half the pmos
cw_mid mid vss 1.3f $ 3 um local
cw_out out vss 2f $ 10 um output stage
.ends
