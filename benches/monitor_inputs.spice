* Monitor inputs for the whole loop deck
* The loop and ripple benches include this in place of circuits/monitor.spice. The rest of the
* monitor is idle in their runs, yet it took a third of the whole deck's CPU time, so it is
* left out and the loop bench adds its power from operating points. Instances and nets keep
* the monitor's names, so a state taken from the whole monitor carries over.
.subckt monitor ref fdiv en cal d0 d1 d2 d3 d4 d5 d6 imon q mon_clk vdd vss

* controls, which also shunt imon while idle
xctrl en cal imon calb vdd vss mon_ctrl

* reference input, ring return and their mux
* The ring return converter is gated off while cal is low, so its input from the chain's
* output converter is held low here.
xs2dr ref en rp rn vdd vss mon_s2d
xs2dc clk cal retp retn vdd vss mon_s2d
rclk clk vss 1k
xmux rp rn retn retp cal calb v0p v0n vdd vss mon_mux

* data input and its mux
xs2dd fdiv en dp dn vdd vss mon_s2d
xmuxd dp dn dp dn vss vdd f0p f0n vdd vss mon_mux
.ends
