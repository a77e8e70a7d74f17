* Monitor inputs for the whole loop deck
* The loop and ripple benches include this in place of circuits/monitor.spice. The rest of the
* monitor is idle in their runs and would only double the solver's device count, so the loop
* bench adds its power from an operating point instead. Instances and nets keep the monitor's
* own names, so a state taken from the whole monitor carries over.
.subckt monitor ref fdiv en cal d0 d1 d2 d3 d4 d5 d6 imon q mon_clk vdd vss

* controls, which also shunt imon while idle
xctrl en cal imon calb vdd vss mon_ctrl

* reference input and its mux
* The ring return converter is off while cal is low, with retp low and retn high.
xs2dr ref en rp rn vdd vss mon_s2d
xmux rp rn retn retp cal calb v0p v0n vdd vss mon_mux
rretp retp vss 1
rretn retn vdd 1

* data input and its mux
xs2dd fdiv en dp dn vdd vss mon_s2d
xmuxd dp dn dp dn vss vdd f0p f0n vdd vss mon_mux
.ends
