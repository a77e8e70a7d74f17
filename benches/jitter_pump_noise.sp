* Charge pump with both switches conducting and vctrl held at the lock point
* Pump a takes icp from the bias block and pump b from a noiseless source that the bench driver
* sets to the same current. The driver sets vctrl_v. No KLU, which breaks .noise.

vdd vdd 0 {vdd}
xbias icp ivco imon vpre0 vpre1 vpre2 vdd 0 bias
xvco_load ivco ivco 0 0 sky130_fd_pr__nfet_01v8 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58
xmon_load imon imon 0 0 sky130_fd_pr__nfet_01v8 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58

* both switches on, hold off
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 {vdd}
vdnb dnb 0 0
vlow low 0 0

vicp icp icp_a 0
xpump_a up upb dn dnb low low low icp_a vpre0 vpre1 vpre2 vctrl_a vdd 0 charge_pump
iicp vdd icp_b dc 14u
xpump_b up upb dn dnb low low low icp_b vpre0 vpre1 vpre2 vctrl_b vdd 0 charge_pump

vhold_a vctrl_a 0 dc {vctrl_v} ac 1
vhold_b vctrl_b 0 dc {vctrl_v} ac 1
hsense_a sense_a 0 vhold_a 1
hsense_b sense_b 0 vhold_b 1
.end
