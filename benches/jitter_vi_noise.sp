* Current reference, its filter, the V-to-I and the fixed lines, and the ring's bias diode, each held at the diode's voltage
* The bench driver sets vctrl_v, vbias and vline, and holds vbo in a second run. No KLU, which breaks .noise.

vdd vdd 0 {vdd}
xbias icp ivco imon vpre0 vpre1 vpre2 vdd 0 bias
xicp_load icp icp 0 0 sky130_fd_pr__nfet_01v8 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58
ximon_load imon imon 0 0 sky130_fd_pr__nfet_01v8 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58

vctrl_src vctrl 0 {vctrl_v}
ven en 0 {vdd}
xvco_vi vctrl en 0 ivco ibias_vi vbnf vbpf vdd 0 vco_vi

* The ring is stopped so that it has a DC point. Only its diode and a mirror gate sit on ibias,
* and only the gates of the fixed sources load the filtered lines, which are left free.
vring_en ring_en 0 0
vband band 0 0
xvco ibias vbnf vbpf band band band ring_en out vdd 0 vco

* Hold the converter's output and the diode apart, so that each one's noise is sensed alone.
vhold_vi ibias_vi 0 dc {vbias} ac 1
vhold_diode ibias 0 dc {vbias}
hsense_vi sense_vi 0 vhold_vi 1
hsense_diode sense_diode 0 vhold_diode 1

* Hold the ring's p line, whose sink and diode are common to the three stages
vhold_line xvco.vbp 0 dc {vline}
hsense_line sense_line 0 vhold_line 1
.end
