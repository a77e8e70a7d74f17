* Ring held at one point of its cycle, for .noise of the current into each ring node
* The bench driver sets b0, b1, b2, vline, vfixed_n and vfixed_p and moves the holding sources. No KLU, which breaks .noise.

vdd vdd 0 {vdd}
vband0 band0 0 {b0*vdd}
vband1 band1 0 {b1*vdd}
vband2 band2 0 {b2*vdd}
ven en 0 {vdd}
xvco ibias vbnf vbpf band0 band1 band2 en out vdd 0 vco

* Hold the bias node and every ring node. The bias diode's noise is counted through the
* ring's gain to its bias current, so the bias node is held here too.
vhold_bias ibias 0 dc 0.8

* The p line drives the three stages alike, so its noise is counted apart through the ring's
* gain to it, and the line is held here at its mean over the cycle.
vhold_line xvco.vbp 0 dc {vline}

* The filtered lines come from vco_vi, whose noise is counted through the ring's gain to them.
vhold_fixed_n vbnf 0 dc {vfixed_n}
vhold_fixed_p vbpf 0 dc {vfixed_p}

* ring nodes
vhold1 xvco.n1 0 dc 0.9 ac 1
vhold2 xvco.n2 0 dc 0.9
vhold3 xvco.n3 0 dc 0.9

* sense each holding current without adding noise
hsense1 sense1 0 vhold1 1
hsense2 sense2 0 vhold2 1
hsense3 sense3 0 vhold3 1
.end
