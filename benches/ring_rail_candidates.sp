* Ring rail candidates: a native n follower and a p pass held to vdd, each on the ring's load
* Run by scripts/ring-rail candidates, which adds the models, the load and the analyses.

* Each candidate sits on the ring modelled as its current il at vt with a conductance gl, and
* on an ideal decoupling capacitor. A servo sets the DC level to vt and is open above 1 Hz.
.param il=0.6m gl=1m vt=1.45 decap_follower=300p decap_pass=200p

vdd vdd 0 {vdd} ac 1
vtarget vtarget 0 {vt}

* native follower, gate held to vss
eservo_follower servo_follower 0 vtarget vring_follower 1e4
rservo_follower servo_follower gate_follower 1
cservo_follower gate_follower 0 1
xfollower vdd gate_follower vring_follower 0 sky130_fd_pr__nfet_03v3_nvt w=100 l=0.5 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
rload_follower vring_follower 0 {1/gl}
iload_follower vring_follower 0 {il - gl*vt}
cdecap_follower vring_follower 0 {decap_follower}
iprobe_follower 0 vring_follower dc 0 ac 0

* p pass, gate held to vdd
eservo_pass servo_pass 0 vring_pass vtarget 1e4
rservo_pass servo_pass gate_pass 1
cservo_pass gate_pass vdd 1
xpass vring_pass gate_pass vdd vdd sky130_fd_pr__pfet_01v8 w=1000 l=0.8 nf=250 ad=145 as=146.16 pd=1072.5 ps=1081.08
rload_pass vring_pass 0 {1/gl}
iload_pass vring_pass 0 {il - gl*vt}
cdecap_pass vring_pass 0 {decap_pass}
iprobe_pass 0 vring_pass dc 0 ac 0
.end
