* Behavioural oscillator and feedback divider
.subckt osc_divider_beh vctrl fdiv vdd vss
+ n=16 fnom=800meg phase0=-4 sharp=120

* Load vctrl like the V-to-I input pairs
xload_n vss vctrl vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as in_nb of the ring
xload_p vdd vctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as in_pb of the ring

* Integrate the phase against the nominal rate
* The node holds the oscillator phase less fnom*time, in cycles, so it stays small over a long
* run and reltol never scales with thousands of cycles. fband() is the fitted curve of the band,
* which the bench defines with .func. The source is off in the operating point, because any
* difference between fband and fnom there would charge the node through the shunts to
* hundreds of cycles.
cslip slip vss 1p
rslip slip vss 1e15
bslip vss slip i={1p*(fband(v(vctrl,vss))-fnom)*u(time-1f)}

* Shape fdiv from the phase divided by n
* fdiv rises where the divided phase passes a whole number. A smooth function of the phase is
* used because floor() here stalls the time step. sharp=120 gives an internal edge of about 60 ps.
bshape shape vss v={v(vdd,vss)*(0.5+0.5*tanh(sharp*sin(6.283185307179586*(phase0+fnom*time+v(slip,vss))/n)))}

* Restore the output
xp1 mid shape vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ first restoring stage
xn1 mid shape vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ half the pmos
xp2 fdiv mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ drives PFD, monitor and counter
xn2 fdiv mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ half the pmos
cw_mid mid vss 1.3f $ 3 um local
cw_fdiv fdiv vss 2f $ 10 um output stage
.ends
