* Bias generator

.subckt bias icp ivco imon vpre0 vpre1 vpre2 vdd vss

* Divide the supply for the presets
xrd0 vss vpre0 vss sky130_fd_pr__res_high_po w=0.69 l=210 $ about 100 kOhm, 4.5 uA divider
xrd1 vpre0 vpre1 vss sky130_fd_pr__res_high_po w=0.69 l=210 $ equal step, same geometry
xrd2 vpre1 vpre2 vss sky130_fd_pr__res_high_po w=0.69 l=210 $ equal step, same geometry
xrd3 vpre2 vdd vss sky130_fd_pr__res_high_po w=0.69 l=210 $ equal step, same geometry

* Beta multiplier
xmb1 bn bn vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ unit device, long for output resistance
xmb2 bp bn bsrc vss sky130_fd_pr__nfet_01v8 w=32 l=2 as=9.28 ad=9.28 ps=64.58 pd=64.58 $ four units, sets the ratio
xrbs0 bsrc bs1 vss sky130_fd_pr__res_high_po w=1.41 l=22.46 $ unit segment, sets about 5 uA
xrbs1 bs1 vss vss sky130_fd_pr__res_high_po w=1.41 l=22.46 $ unit segment, sets about 5 uA
xmb3 bp bp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ mirror diode, long for matching
xmb4 bn bp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ same as diode

* Start the beta multiplier
* The kick pulls bp to vss rather than to bn, because a PMOS and an NMOS diode in series need more than 1.71 V when slow and cold.
* The pull-down must sink several times what the pull-up sources at every corner. A half-unit pull-down left start at 0.52 V
* at ff, -40 C with high passives, and the kick fed 0.8 uA into bp.
xmst1 start vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ weak pull-up, 0.8 to 1.6 uA over the corners
xmst2 start bn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ two core units, four times the pull-up at worst, start within 20 mV of vss
xmst3 bp start vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ pulls bp low to turn the mirror on

* Force a quarter of vdd across the matched resistor
xmot otail bp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ one beta current
xmoa oa vfb otail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ lvt pair, input at a quarter of vdd
xmob gate vpre0 otail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ lvt pair, input at a quarter of vdd
xmola oa oa vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ mirror load, long for offset
xmolb gate oa vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ mirror load, long for offset
xcgate vdd gate sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ dominant pole, keeps gate quiet to vdd
xmpass vfb gate vdd vdd sky130_fd_pr__pfet_01v8 w=47 l=4 as=13.63 ad=13.63 ps=94.58 pd=94.58 $ just under four units, trims icp to 14 uA
xrb0 vfb rb1 vss sky130_fd_pr__res_high_po w=1.41 l=22.46 $ same segment as R1
xrb1 rb1 rb2 vss sky130_fd_pr__res_high_po w=1.41 l=22.46 $ same segment as R1
xrb2 rb2 rb3 vss sky130_fd_pr__res_high_po w=1.41 l=22.46 $ same segment as R1
xrb3 rb3 rb4 vss sky130_fd_pr__res_high_po w=1.41 l=22.46 $ same segment as R1
xrb4 rb4 rb5 vss sky130_fd_pr__res_high_po w=1.41 l=22.46 $ same segment as R1
xrb5 rb5 vss vss sky130_fd_pr__res_high_po w=1.41 l=22.46 $ same segment as R1

* Source the output currents
xmicp icp gate vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=4 as=13.92 ad=13.92 ps=96.58 pd=96.58 $ four units, 14 uA
xmivco ivco gate vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=4 as=20.88 ad=20.88 ps=144.58 pd=144.58 $ six units, 20 uA
xmimon imon gate vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=4 as=10.44 ad=10.44 ps=72.58 pd=72.58 $ three units, 10 uA

* Wire loads
cw_vpre0 vpre0 vss 7f $ divider to pump
cw_vpre1 vpre1 vss 7f $ divider to pump
cw_vpre2 vpre2 vss 7f $ divider to pump
cw_bn bn vss 3f $ core and start-up pull-down
cw_bp bp vss 3f $ core, start, tail
cw_bsrc bsrc vss 1.5f $ short local hop
cw_start start vss 2f $ across the wider pull-down
cw_otail otail vss 1.5f $ short local hop
cw_oa oa vss 1.5f $ short local hop
cw_gate gate vss 7f $ across the output mirrors
cw_vfb vfb vss 2f $ pass device to resistor
cw_icp icp vss 11f $ out to the pump
cw_ivco ivco vss 16f $ out to the oscillator
cw_imon imon vss 21f $ out to the monitor
cw_bs1 bs1 vss 1.5f $ segment to segment
cw_rb1 rb1 vss 1.5f $ segment to segment
cw_rb2 rb2 vss 1.5f $ segment to segment
cw_rb3 rb3 vss 1.5f $ segment to segment
cw_rb4 rb4 vss 1.5f $ segment to segment
cw_rb5 rb5 vss 1.5f $ segment to segment

.ends bias
