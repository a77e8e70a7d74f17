* Charge pump with replica amplifier

.subckt charge_pump up upb dn dnb hold sel0 sel1 icp vpre0 vpre1 vpre2 vctrl vdd vss

* Terminate the pump current
* Each mirror device is a self-cascode pair on one gate, so the down current holds across the window.
xmreft icp icp mref_mid vss sky130_fd_pr__nfet_01v8 w=96 l=4 as=27.84 ad=27.84 ps=192.58 pd=192.58 $ diode for icp, four times wider on top
xmrefb mref_mid icp vss vss sky130_fd_pr__nfet_01v8 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58 $ diode for icp, low vdsat
xmdnt nsrc icp mdn_mid vss sky130_fd_pr__nfet_01v8 w=96 l=4 as=27.84 ad=27.84 ps=192.58 pd=192.58 $ down current, four times wider on top
xmdnb mdn_mid icp vss vss sky130_fd_pr__nfet_01v8 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58 $ down current, low vdsat
xmpmt pref icp mpm_mid vss sky130_fd_pr__nfet_01v8 w=96 l=4 as=27.84 ad=27.84 ps=192.58 pd=192.58 $ copy for the up mirror, four times wider on top
xmpmb mpm_mid icp vss vss sky130_fd_pr__nfet_01v8 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58 $ copy for the up mirror, low vdsat

* Mirror the up current
xmpref pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=4 as=13.92 ad=13.92 ps=96.58 pd=96.58 $ up diode, low vdsat for window top
xmup psrc pref vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=4 as=13.92 ad=13.92 ps=96.58 pd=96.58 $ up current, same as diode

* Steer the up current
xtuon psrc up vctrl vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ lvt pass gate, p side doubled for headroom at window top
xtuop psrc upb vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ lvt pass gate, p side doubled for headroom at window top
xtudn psrc upb dummy vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ lvt pass gate, p side doubled for headroom at window top
xtudp psrc up dummy vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ lvt pass gate, p side doubled for headroom at window top

* Steer the down current
xtdon nsrc dn vctrl vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ lvt pass gate, minimum size for least charge injection
xtdop nsrc dnb vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ lvt pass gate, minimum size for least charge injection
xtddn nsrc dnb dummy vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ lvt pass gate, minimum size for least charge injection
xtddp nsrc dn dummy vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ lvt pass gate, minimum size for least charge injection

* Bias the amplifier tails
* The n tails copy the self-cascode diode, which sets the current of a single l=4 device about 19 um wide.
xmtn ntail icp vss vss sky130_fd_pr__nfet_01v8 w=36 l=4 as=10.44 ad=10.44 ps=72.58 pd=72.58 $ 1.9 icp by width, 2.0 at tt, covers pump current
xmtnb nboost icp vss vss sky130_fd_pr__nfet_01v8 w=72 l=4 as=20.88 ad=20.88 ps=144.58 pd=144.58 $ 3.75 icp more by width, 4.0 at tt, for hold drive
xmshn ntail hold nboost vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ wide switch, small drop
xmtp ptail pref vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=4 as=20.88 ad=20.88 ps=144.58 pd=144.58 $ 1.5 icp, covers pump current
xmtpb pboost pref vdd vdd sky130_fd_pr__pfet_01v8 w=144 l=4 as=41.76 ad=41.76 ps=288.58 pd=288.58 $ 3 icp more for hold drive
xmshp ptail holdb pboost vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ wide switch, small drop

* Replica amplifier, n input half
* Both halves drive dummy as one unity-gain buffer. An offset of 10 mV between dummy and vctrl moves the lock point by about 40 ps through the switch nodes.
xman1 nd1 ain ntail vss sky130_fd_pr__nfet_01v8_lvt w=32 l=1 as=9.28 ad=9.28 ps=64.58 pd=64.58 $ lvt pair, weak inversion, long for low offset
xman2 dummy dummy ntail vss sky130_fd_pr__nfet_01v8_lvt w=32 l=1 as=9.28 ad=9.28 ps=64.58 pd=64.58 $ lvt pair, weak inversion, long for low offset
xmlp1 nd1 nd1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ lvt load keeps pair saturated, long for low offset
xmlp2 dummy nd1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ lvt load keeps pair saturated, long for low offset

* Replica amplifier, p input half
xmap1 pd1 ain ptail vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 as=18.56 ad=18.56 ps=128.58 pd=128.58 $ lvt pair, weak inversion, long for low offset
xmap2 dummy dummy ptail vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 as=18.56 ad=18.56 ps=128.58 pd=128.58 $ lvt pair, weak inversion, long for low offset
xmln1 pd1 pd1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ mirror load, long for low offset
xmln2 dummy pd1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ mirror load, long for low offset

* Hold dummy steady
xcdum dummy vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF, sets amplifier pole, soaks switch steps

* Decode hold and select
xihp holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18 $ logic inverter
xihn holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88 $ logic inverter
xis0p sel0b sel0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18 $ logic inverter
xis0n sel0b sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88 $ logic inverter
xis1p sel1b sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18 $ logic inverter
xis1n sel1b sel1 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88 $ logic inverter
xge0p0 en0b hold vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18 $ nand3, slow edge is fine
xge0p1 en0b sel1b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18 $ nand3, slow edge is fine
xge0p2 en0b sel0b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18 $ nand3, slow edge is fine
xge0n0 en0b hold ge0_mid0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ nand3, slow edge is fine
xge0n1 ge0_mid0 sel1b ge0_mid1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ nand3, slow edge is fine
xge0n2 ge0_mid1 sel0b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ nand3, slow edge is fine
xie0p en0 en0b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18 $ logic inverter
xie0n en0 en0b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88 $ logic inverter
xge1p0 en1b hold vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18 $ nand3, slow edge is fine
xge1p1 en1b sel1b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18 $ nand3, slow edge is fine
xge1p2 en1b sel0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18 $ nand3, slow edge is fine
xge1n0 en1b hold ge1_mid0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ nand3, slow edge is fine
xge1n1 ge1_mid0 sel1b ge1_mid1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ nand3, slow edge is fine
xge1n2 ge1_mid1 sel0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ nand3, slow edge is fine
xie1p en1 en1b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18 $ logic inverter
xie1n en1 en1b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88 $ logic inverter
xge2p0 en2b hold vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18 $ nand2, slow edge is fine
xge2p1 en2b sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18 $ nand2, slow edge is fine
xge2n0 en2b hold ge2_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ nand2, slow edge is fine
xge2n1 ge2_mid sel1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ nand2, slow edge is fine
xie2p en2 en2b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.377 ad=0.377 ps=3.18 pd=3.18 $ logic inverter
xie2n en2 en2b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.1885 ad=0.1885 ps=1.88 pd=1.88 $ logic inverter

* Select the amplifier input
xtivn ain holdb vctrl vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ lvt, must follow vctrl mid window
xtivp ain hold vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ lvt, must follow vctrl mid window
xtihn ain hold hin vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ same as the vctrl switch, carries no current
xtihp ain holdb hin vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ same as the vctrl switch, carries no current

* Select the preset
xti0n hset en0 vpre0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ standard devices for low leakage when off
xti0p hset en0b vpre0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ standard devices for low leakage when off
xti1n hset en1 vpre1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ standard devices for low leakage when off
xti1p hset en1b vpre1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ standard devices for low leakage when off
xti2n hset en2 vpre2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ standard devices for low leakage when off
xti2p hset en2b vpre2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ standard devices for low leakage when off

* Hold amplifier, n input half
* While hold is high this amplifier compares vctrl with the preset and drives the replica amplifier's input (ain), so the replica's output resistance and the hold switch's drop sit inside its loop. Its own offset is the hold error that remains.
xmhtn hntail icp hnsw vss sky130_fd_pr__nfet_01v8 w=24 l=4 as=6.96 ad=6.96 ps=48.58 pd=48.58 $ 1.25 icp by width, 1.1 at tt behind its switch, slews hin at about 5 V/us
xmhsn hnsw hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ tail on in hold only, small drop at 14 uA
xmhn1 hnd hset hntail vss sky130_fd_pr__nfet_01v8_lvt w=32 l=4 as=9.28 ad=9.28 ps=64.58 pd=64.58 $ lvt pair, long so drain mismatch near window ends costs little offset
xmhn2 hin hfb hntail vss sky130_fd_pr__nfet_01v8_lvt w=32 l=4 as=9.28 ad=9.28 ps=64.58 pd=64.58 $ lvt pair, long so drain mismatch near window ends costs little offset
xmhlp1 hnd hnd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ lvt load keeps pair saturated, long for low offset
xmhlp2 hin hnd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ lvt load keeps pair saturated, long for low offset

* Hold amplifier, p input half
xmhtp hptail pref hpsw vdd sky130_fd_pr__pfet_01v8 w=48 l=4 as=13.92 ad=13.92 ps=96.58 pd=96.58 $ 1 icp by width, 0.8 at tt behind its switch
xmhsp hpsw holdb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ tail on in hold only, small drop at 14 uA
xmhp1 hpd hset hptail vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=4 as=18.56 ad=18.56 ps=128.58 pd=128.58 $ lvt pair, long so drain mismatch near window ends costs little offset
xmhp2 hin hfb hptail vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=4 as=18.56 ad=18.56 ps=128.58 pd=128.58 $ lvt pair, long so drain mismatch near window ends costs little offset
xmhln1 hpd hpd vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ mirror load, wide for low gate voltage at the low preset
xmhln2 hin hpd vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ mirror load, wide for low gate voltage at the low preset

* Close the hold loop at vctrl
xtsn hfb hold vctrl vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ lvt, off it keeps the pair's gates off vctrl, wide to keep their pole far above crossover
xtsp hfb holdb vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ lvt, off it keeps the pair's gates off vctrl, wide to keep their pole far above crossover

* Compensate the hold loop
* hin floats while hold is low and is pulled in within 0.5 us of hold rising. Parked at dummy, it loaded dummy with this capacitor and the idle amplifier's output current, and the lock point moved by 6 ps.
xchin hin vss sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7 $ 3 pF, dominant pole, more would slow the hold error after a preset step

* Drive vctrl in hold
xthon dummy hold vctrl vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ passes 50 uA with under 0.1 V drop
xthop dummy holdb vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ passes 50 uA with under 0.1 V drop

* Wire loads
cw_mref_mid mref_mid vss 1.2f $ shared diffusion node
cw_mdn_mid mdn_mid vss 1.2f $ shared diffusion node
cw_mpm_mid mpm_mid vss 1.2f $ shared diffusion node
cw_nsrc nsrc vss 2.5f $ mirror to switches
cw_psrc psrc vss 2.5f $ mirror to switches
cw_pref pref vss 5f $ across both mirrors
cw_ntail ntail vss 2f $ tail to pair
cw_nboost nboost vss 1.5f $ short local hop
cw_ptail ptail vss 2f $ tail to pair
cw_pboost pboost vss 1.5f $ short local hop
cw_nd1 nd1 vss 2f $ pair to load
cw_pd1 pd1 vss 2f $ pair to load
cw_dummy dummy vss 5f $ switches, amplifier, capacitor
cw_ain ain vss 4f $ input switches to pair
cw_holdb holdb vss 4f $ to switches and tails
cw_sel0b sel0b vss 1.5f $ short local hop
cw_sel1b sel1b vss 1.5f $ short local hop
cw_en0 en0 vss 2f $ decoder to switch
cw_en0b en0b vss 2f $ decoder to switch
cw_en1 en1 vss 2f $ decoder to switch
cw_en1b en1b vss 2f $ decoder to switch
cw_en2 en2 vss 2f $ decoder to switch
cw_en2b en2b vss 2f $ decoder to switch
cw_vctrl vctrl vss 6f $ out to loop filter
cw_ge0_mid0 ge0_mid0 vss 1f $ shared diffusion node
cw_ge0_mid1 ge0_mid1 vss 1f $ shared diffusion node
cw_ge1_mid0 ge1_mid0 vss 1f $ shared diffusion node
cw_ge1_mid1 ge1_mid1 vss 1f $ shared diffusion node
cw_ge2_mid ge2_mid vss 1f $ shared diffusion node
cw_hset hset vss 4f $ preset switches to hold pair
cw_hfb hfb vss 3f $ sense switch to hold pair
cw_hin hin vss 4f $ hold amplifier, capacitor, switches
cw_hnd hnd vss 1.5f $ pair to load
cw_hpd hpd vss 1.5f $ pair to load
cw_hntail hntail vss 1.5f $ tail to pair
cw_hptail hptail vss 1.5f $ tail to pair
cw_hnsw hnsw vss 1f $ shared diffusion node
cw_hpsw hpsw vss 1f $ shared diffusion node

.ends charge_pump
