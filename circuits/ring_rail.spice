* Ring rail output stage

.subckt ring_rail irail vring vdd vss

* pass mirror
* The pass copies a diode that the error amplifier in vco_vi pulls down, so its gate is held to
* vdd by the diode and by gate_cap. It then acts as a current source from vdd above the loop's
* crossover, and the decoupling takes the ripple current that its output conductance lets through.
Xrail_diode irail irail vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.8 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 $ 1/25 of pass
* Headroom at ss, -40 C, 1.71 V and 0.63 mA: the pass needs 0.11 V of Vdsat, and its output
* conductance nearly doubles as Vsd falls from 0.25 to 0.2 V, so vring sits at 1.45 V with 0.26 V
* across the pass. The amplifier's tail limits the rail next, at about 1.56 V.
Xpass vring irail vdd vdd sky130_fd_pr__pfet_01v8 w=1000 l=0.8 nf=250 ad=145 as=146.16 pd=1072.5 ps=1081.08 $ standard vt, a quarter of the lvt's output conductance
* Add gate capacitance to vdd, because about 0.1 pF from the gate to vring and vss would
* otherwise let the gate lag vdd by a few percent at 10 MHz, which the pass's gm multiplies.
Xgate_cap vdd irail vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=10 nf=3 ad=11.6 as=11.6 pd=81.16 ps=81.16 $ about 5 pF, inverted at every corner

* decoupling
* A thin-oxide nfet in inversion gives about 8 fF/um2, four times the MIM. The kit's models
* leave out gate tunnelling, so its leakage is not simulated.
Xdecap vss vring vss vss sky130_fd_pr__nfet_01v8 w=2400 l=10 nf=48 ad=348 as=362.5 pd=2413.92 ps=2514.5 $ about 186 pF, 24000 um2
.ends ring_rail
