* Current DAC held at code 64

.subckt mon_dac_fixed imon iout vdd vss

* reference leg
xmn1 imon imon sref vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 as=1.16 ad=0.58 ps=9.16 pd=4.58 $ diode for imon, long for matching
xrref sref vss vss sky130_fd_pr__res_high_po w=0.69 l=162.4 $ 77 kOhm, about 0.39 V of degeneration

* output leg at code 64
* The path repeats the DAC at code 64, with the bit 6 resistors in series and the closed
* switches of the lower bits, so the fixed chain follows the variable one at every corner.
xmn2 iout imon s8 vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ one finger of mn1 for equal density near mid code
xr0 s8 s7 vss sky130_fd_pr__res_high_po w=0.69 l=243 $ 115 kOhm, sets the shortest delay
xr6_0 s7 u6_1 vss sky130_fd_pr__res_high_po w=0.69 l=23.5 $ as in the DAC
xr6_1 u6_1 u6_2 vss sky130_fd_pr__res_high_po w=0.69 l=23.5 $ as in the DAC
xr6_2 u6_2 u6_3 vss sky130_fd_pr__res_high_po w=0.69 l=23.5 $ as in the DAC
xr6_3 u6_3 u6_4 vss sky130_fd_pr__res_high_po w=0.69 l=23.5 $ as in the DAC
xr6_4 u6_4 u6_5 vss sky130_fd_pr__res_high_po w=0.69 l=23.5 $ as in the DAC
xr6_5 u6_5 u6_6 vss sky130_fd_pr__res_high_po w=0.69 l=23.5 $ as in the DAC
xr6_6 u6_6 u6_7 vss sky130_fd_pr__res_high_po w=0.69 l=23.5 $ as in the DAC
xr6_7 u6_7 s6 vss sky130_fd_pr__res_high_po w=0.69 l=23.5 $ as in the DAC
xmns5 s6 vdd s5 vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 as=0.2175 ad=0.2175 ps=2.08 pd=2.08 $ bit 5 switch, closed
xmns4 s5 vdd s4 vss sky130_fd_pr__nfet_01v8 w=1.22 l=0.15 as=0.3538 ad=0.3538 ps=3.02 pd=3.02 $ bit 4 switch, closed
xmns3 s4 vdd s3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ bit 3 switch, closed
xmns2 s3 vdd s2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ bit 2 switch, closed
xmns1 s2 vdd s1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ bit 1 switch, closed
xmns0 s1 vdd vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ bit 0 switch, closed

* wire loads
cw_imon imon vss 6f $ 50 um from the bias block
cw_iout iout vss 3f $ 20 um to the replica bias
cw_sref sref vss 1.5f $ 5 um local
cw_s8 s8 vss 2f $ 10 um in the array
cw_s7 s7 vss 2f $ 10 um in the array
cw_s6 s6 vss 2f $ 10 um in the array
cw_s5 s5 vss 2f $ 10 um in the array
cw_s4 s4 vss 2f $ 10 um in the array
cw_s3 s3 vss 2f $ 10 um in the array
cw_s2 s2 vss 2f $ 10 um in the array
cw_s1 s1 vss 2f $ 10 um in the array
.ends
