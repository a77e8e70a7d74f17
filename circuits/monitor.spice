* Jitter monitor
.subckt monitor ref fdiv en cal d0 d1 d2 d3 d4 d5 d6 imon q mon_clk vdd vss

* controls
xctrl en cal imon calb vdd vss mon_ctrl

* variable bias
xdacv d0 d1 d2 d3 d4 d5 d6 imon iv vdd vss mon_dac
xbiasv iv vbnv vbpv vdd vss mon_bias

* fixed bias at code 64
* Both DACs share imon, so each reference leg carries half of it. The fixed chain copies the
* variable one at code 64, which puts the sampling point near mid code at every corner.
xdacf imon if vdd vss mon_dac_fixed
xbiasf if vbnf vbpf vdd vss mon_bias

* reference path
xs2dr ref en rp rn vdd vss mon_s2d
xmux rp rn retn retp cal calb v0p v0n vdd vss mon_mux
xv1 v0p v0n v1p v1n vbnv vbpv vdd vss mon_cell
xv2 v1p v1n v2p v2n vbnv vbpv vdd vss mon_cell
xv3 v2p v2n v3p v3n vbnv vbpv vdd vss mon_cell
xv4 v3p v3n v4p v4n vbnv vbpv vdd vss mon_cell
xv5 v4p v4n v5p v5n vbnv vbpv vdd vss mon_cell
xd2sc v5p v5n vbnf en clk vdd vss mon_d2s

* ring return
* The ring closes through a converter like the reference input, so the first cell sees the
* same edge in both modes and the ring period follows the clock path.
xs2dc clk cal retp retn vdd vss mon_s2d

* ring tap and prescaler
xd2sr v0p v0n vbnf en ring vdd vss mon_d2s
xpre ring mon_clk vdd vss prescaler

* data path
xs2dd fdiv en dp dn vdd vss mon_s2d
xmuxd dp dn dp dn vss vdd f0p f0n vdd vss mon_mux
xf1 f0p f0n f1p f1n vbnf vbpf vdd vss mon_cell
xf2 f1p f1n f2p f2n vbnf vbpf vdd vss mon_cell
xf3 f2p f2n f3p f3n vbnf vbpf vdd vss mon_cell
xf4 f3p f3n f4p f4n vbnf vbpf vdd vss mon_cell
xf5 f4p f4n f5p f5n vbnf vbpf vdd vss mon_cell
xd2sd f5p f5n vbnf en d vdd vss mon_d2s
xd2sdb f5n f5p vbnf en db vdd vss mon_d2s

* sampler
xlatch d db clk q qb vdd vss mon_latch
.ends
