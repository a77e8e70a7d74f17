* TSPC programmable divider
.subckt divn in m0 m1 m2 m3 out vdd vss

* store state bit 0
xmp0a p0 d0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18 $ two-high stack charges x
xmp0b x0 in p0 vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18 $ matches the data pmos
xmn0a x0 d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, single device
xmp0c y0 in vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 as=0.1595 ad=0.1595 ps=1.68 pd=1.68 $ precharge in half a period
xmn0b y0 x0 e0 vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18 $ y falls before d can move
xmn0c e0 in vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18 $ matches the discharge device
xmp0d bit0 y0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ drives about four gate inputs
xmn0d bit0 in h0 vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18 $ two-high stack pulls q down
xmn0e h0 y0 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18 $ matches the clocked nmos

* store state bit 1
xmp1a p1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18 $ two-high stack charges x
xmp1b x1 in p1 vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18 $ matches the data pmos
xmn1a x1 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, single device
xmp1c y1 in vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 as=0.1595 ad=0.1595 ps=1.68 pd=1.68 $ precharge in half a period
xmn1b y1 x1 e1 vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18 $ y falls before d can move
xmn1c e1 in vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18 $ matches the discharge device
xmp1d bit1 y1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ drives about four gate inputs
xmn1d bit1 in h1 vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18 $ two-high stack pulls q down
xmn1e h1 y1 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18 $ matches the clocked nmos

* store state bit 2
xmp2a p2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18 $ two-high stack charges x
xmp2b x2 in p2 vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18 $ matches the data pmos
xmn2a x2 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, single device
xmp2c y2 in vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 as=0.1595 ad=0.1595 ps=1.68 pd=1.68 $ precharge in half a period
xmn2b y2 x2 e2 vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18 $ y falls before d can move
xmn2c e2 in vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18 $ matches the discharge device
xmp2d bit2 y2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ drives about four gate inputs
xmn2d bit2 in h2 vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18 $ two-high stack pulls q down
xmn2e h2 y2 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18 $ matches the clocked nmos

* store state bit 3
xmp3a p3 d3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18 $ two-high stack charges x
xmp3b x3 in p3 vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18 $ matches the data pmos
xmn3a x3 d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, single device
xmp3c y3 in vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 as=0.1595 ad=0.1595 ps=1.68 pd=1.68 $ precharge in half a period
xmn3b y3 x3 e3 vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18 $ y falls before d can move
xmn3c e3 in vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18 $ matches the discharge device
xmp3d bit3 y3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ drives about four gate inputs
xmn3d bit3 in h3 vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18 $ two-high stack pulls q down
xmn3e h3 y3 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18 $ matches the clocked nmos

* store the load flag
xmp4a p4 dload vdd vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18 $ two-high stack charges x
xmp4b x4 in p4 vdd sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18 $ matches the data pmos
xmn4a x4 dload vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, single device
xmp4c y4 in vdd vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 as=0.1595 ad=0.1595 ps=1.68 pd=1.68 $ precharge in half a period
xmn4b y4 x4 e4 vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18 $ y falls before d can move
xmn4c e4 in vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18 $ matches the discharge device
xmp4d load y4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ drives about four gate inputs
xmn4d load in h4 vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18 $ two-high stack pulls q down
xmn4e h4 y4 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 as=0.232 ad=0.232 ps=2.18 pd=2.18 $ matches the clocked nmos

* invert the state bits
xmpi0 nbit0 bit0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ fans out to six gates
xmni0 nbit0 bit0 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 as=0.2175 ad=0.2175 ps=2.08 pd=2.08 $ half the pmos
xmpi1 nbit1 bit1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ fans out to four gates
xmni1 nbit1 bit1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ half the pmos
xmpi2 nbit2 bit2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ fans out to four gates
xmni2 nbit2 bit2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ half the pmos
xmpi3 nbit3 bit3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ fans out to two gates
xmni3 nbit3 bit3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ half the pmos

* detect bits 1 and 0 nonzero
xmpu0 any10 nbit1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ parallel pull-up
xmpu1 any10 nbit0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ parallel pull-up
xmnu0 any10 nbit1 nu vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ two-high stack
xmnu1 nu nbit0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ two-high stack
xmpw none10 any10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ one gate load
xmnw none10 any10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ half the pmos

* detect bits 2 to 0 nonzero
xmpv0 any210 nbit2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ parallel pull-up
xmpv1 any210 nbit1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ parallel pull-up
xmpv2 any210 nbit0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ parallel pull-up
xmnv0 any210 nbit2 nv1 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ three-high stack
xmnv1 nv1 nbit1 nv2 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ three-high stack
xmnv2 nv2 nbit0 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ three-high stack

* load m0 or toggle bit 0
xmnd000 d0 load d0n00 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ twice minimum for a two-high stack
xmnd001 d0n00 m0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ twice minimum for a two-high stack
xmnd010 d0 nbit0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, single device
xmpd000 d0p0 load vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ two-high pull-up stack
xmpd001 d0p0 m0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ two-high pull-up stack
xmpd010 d0 nbit0 d0p0 vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ two-high pull-up stack

* load m1 or borrow into bit 1
* Borrow terms are not gated by load, because once running load is set only at count 1, where every borrow term is zero.
xmnd100 d1 load d1n00 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ twice minimum for a two-high stack
xmnd101 d1n00 m1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ twice minimum for a two-high stack
xmnd110 d1 bit1 d1n10 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ twice minimum for a two-high stack
xmnd111 d1n10 bit0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ twice minimum for a two-high stack
xmnd120 d1 nbit1 d1n20 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ twice minimum for a two-high stack
xmnd121 d1n20 nbit0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ twice minimum for a two-high stack
xmpd100 d1p0 load vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ three-high pull-up stack
xmpd101 d1p0 m1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ three-high pull-up stack
xmpd110 d1p1 bit1 d1p0 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ three-high pull-up stack
xmpd111 d1p1 bit0 d1p0 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ three-high pull-up stack
xmpd120 d1 nbit1 d1p1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ three-high pull-up stack
xmpd121 d1 nbit0 d1p1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ three-high pull-up stack

* load m2 or borrow into bit 2
xmnd200 d2 load d2n00 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ twice minimum for a two-high stack
xmnd201 d2n00 m2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ twice minimum for a two-high stack
xmnd210 d2 bit2 d2n10 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ twice minimum for a two-high stack
xmnd211 d2n10 any10 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ twice minimum for a two-high stack
xmnd220 d2 nbit2 d2n20 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ twice minimum for a two-high stack
xmnd221 d2n20 none10 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ twice minimum for a two-high stack
xmpd200 d2p0 load vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ three-high pull-up stack
xmpd201 d2p0 m2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ three-high pull-up stack
xmpd210 d2p1 bit2 d2p0 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ three-high pull-up stack
xmpd211 d2p1 any10 d2p0 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ three-high pull-up stack
xmpd220 d2 nbit2 d2p1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ three-high pull-up stack
xmpd221 d2 none10 d2p1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ three-high pull-up stack

* load m3 or borrow into bit 3
xmnd300 d3 load d3n00 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ twice minimum for a two-high stack
xmnd301 d3n00 m3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ twice minimum for a two-high stack
xmnd310 d3 bit3 d3n10 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ twice minimum for a two-high stack
xmnd311 d3n10 any210 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ twice minimum for a two-high stack
xmpd300 d3p0 load vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ two-high pull-up stack
xmpd301 d3p0 m3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ two-high pull-up stack
xmpd310 d3 bit3 d3p0 vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ two-high pull-up stack
xmpd311 d3 any210 d3p0 vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ two-high pull-up stack

* set the load flag at count 2
* Count 0 also sets it, so a power-up state of 0 or 1 reloads within three cycles.
xmpl0 dload nbit3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ parallel pull-up
xmpl1 dload nbit2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ parallel pull-up
xmpl2 dload nbit0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ parallel pull-up
xmnl0 dload nbit3 nl1 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ three-high stack
xmnl1 nl1 nbit2 nl2 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ three-high stack
xmnl2 nl2 nbit0 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ three-high stack

* raise fdiv for count 1 and m
xmno00 next_out_b nbit3 on00 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ wider for a three-high stack
xmno01 on00 nbit2 on01 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ wider for a three-high stack
xmno02 on01 nbit0 vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ wider for a three-high stack
xmno10 next_out_b load vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, single device
xmpo00 op0 nbit3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ two-high pull-up stack
xmpo01 op0 nbit2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ two-high pull-up stack
xmpo02 op0 nbit0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ two-high pull-up stack
xmpo10 next_out_b load op0 vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ two-high pull-up stack

* invert the clock locally
xmpck clk_b in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ drives two clocked devices
xmnck clk_b in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ half the pmos

* register the output
* A TSPC output dips at a clock edge while it holds a one, so this register is C2MOS to keep fdiv free of glitches.
xmpma pm next_out_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ two-high stack
xmpmb master in pm vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ open while in is low
xmnmb master clk_b nm vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ open while in is low
xmnma nm next_out_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ two-high stack
xmpsa ps master vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ drives the output inverter
xmpsb slave clk_b ps vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ open while in is high
xmnsb slave in ns vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ fast fall sets the fdiv rising edge
xmnsa ns master vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ matches the clocked nmos

* drive fdiv
xmpo out slave vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ drives pfd, monitor and counter
xmno out slave vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ half the pmos

* estimate wire loads
cw_x0 x0 vss 1.3f $ 3 um local
cw_y0 y0 vss 1.3f $ 3 um local
cw_x1 x1 vss 1.3f $ 3 um local
cw_y1 y1 vss 1.3f $ 3 um local
cw_x2 x2 vss 1.3f $ 3 um local
cw_y2 y2 vss 1.3f $ 3 um local
cw_x3 x3 vss 1.3f $ 3 um local
cw_y3 y3 vss 1.3f $ 3 um local
cw_x4 x4 vss 1.3f $ 3 um local
cw_y4 y4 vss 1.3f $ 3 um local
cw_bit0 bit0 vss 3f $ 20 um across logic
cw_nbit0 nbit0 vss 3f $ 20 um across logic
cw_d0 d0 vss 2f $ 10 um to flop
cw_bit1 bit1 vss 3f $ 20 um across logic
cw_nbit1 nbit1 vss 3f $ 20 um across logic
cw_d1 d1 vss 2f $ 10 um to flop
cw_bit2 bit2 vss 3f $ 20 um across logic
cw_nbit2 nbit2 vss 3f $ 20 um across logic
cw_d2 d2 vss 2f $ 10 um to flop
cw_bit3 bit3 vss 3f $ 20 um across logic
cw_nbit3 nbit3 vss 3f $ 20 um across logic
cw_d3 d3 vss 2f $ 10 um to flop
cw_load load vss 3f $ 20 um across logic
cw_dload dload vss 2f $ 10 um to flop
cw_any10 any10 vss 2f $ 10 um local
cw_none10 none10 vss 2f $ 10 um local
cw_any210 any210 vss 2f $ 10 um local
cw_next_out_b next_out_b vss 2f $ 10 um local
cw_clk_b clk_b vss 1.5f $ 5 um to register
cw_master master vss 1.3f $ 3 um local
cw_slave slave vss 1.3f $ 3 um local
cw_out out vss 11f $ 100 um to pfd and monitor
.ends
