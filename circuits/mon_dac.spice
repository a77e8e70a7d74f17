* Seven-bit current DAC
.subckt mon_dac d0 d1 d2 d3 d4 d5 d6 imon iout vdd vss

* reference leg
xmn1 imon imon sref vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 as=1.16 ad=0.58 ps=9.16 pd=4.58 $ diode for imon, long for matching
xrref sref vss vss sky130_fd_pr__res_high_po w=0.69 l=162.4 $ 77 kOhm, about 0.39 V of degeneration

* output leg
xmn2 iout imon s8 vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ one finger of mn1 for equal density near mid code
xr0 s8 s7 vss sky130_fd_pr__res_high_po w=0.69 l=243 $ 115 kOhm, sets the shortest delay

* Every segment is built from one resistor of eight codes, in series above bit 3 and in
* parallel below it, so the bit weights hold at every corner and temperature although the
* resistor head and body move apart. Each bypass switch has about 2^k times the on-resistance
* of bit 0, so closed switches add a constant and 1/iout stays linear in the code. Nodes inside
* a segment carry no wire load because its resistors abut.

* bit 6 segment
xr6_0 s7 u6_1 vss sky130_fd_pr__res_high_po w=0.69 l=23.5 $ eight codes of 1.45 kOhm, long enough for a 400 ps span at the fast hot corner
xr6_1 u6_1 u6_2 vss sky130_fd_pr__res_high_po w=0.69 l=23.5 $ equal to xr6_0
xr6_2 u6_2 u6_3 vss sky130_fd_pr__res_high_po w=0.69 l=23.5 $ equal to xr6_0
xr6_3 u6_3 u6_4 vss sky130_fd_pr__res_high_po w=0.69 l=23.5 $ equal to xr6_0
xr6_4 u6_4 u6_5 vss sky130_fd_pr__res_high_po w=0.69 l=23.5 $ equal to xr6_0
xr6_5 u6_5 u6_6 vss sky130_fd_pr__res_high_po w=0.69 l=23.5 $ equal to xr6_0
xr6_6 u6_6 u6_7 vss sky130_fd_pr__res_high_po w=0.69 l=23.5 $ equal to xr6_0
xr6_7 u6_7 s6 vss sky130_fd_pr__res_high_po w=0.69 l=23.5 $ equal to xr6_0
xmns6 s7 db6 s6 vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.36 as=0.2175 ad=0.2175 ps=2.08 pd=2.08 $ on-resistance near 64 times that of bit 0

* bit 5 segment
xr5_0 s6 u5_1 vss sky130_fd_pr__res_high_po w=0.69 l=23.5 $ equal to xr6_0
xr5_1 u5_1 u5_2 vss sky130_fd_pr__res_high_po w=0.69 l=23.5 $ equal to xr5_0
xr5_2 u5_2 u5_3 vss sky130_fd_pr__res_high_po w=0.69 l=23.5 $ equal to xr5_0
xr5_3 u5_3 s5 vss sky130_fd_pr__res_high_po w=0.69 l=23.5 $ equal to xr5_0
xmns5 s6 db5 s5 vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 as=0.2175 ad=0.2175 ps=2.08 pd=2.08 $ on-resistance near 32 times that of bit 0

* bit 4 segment
xr4_0 s5 u4_1 vss sky130_fd_pr__res_high_po w=0.69 l=23.5 $ equal to xr6_0
xr4_1 u4_1 s4 vss sky130_fd_pr__res_high_po w=0.69 l=23.5 $ equal to xr4_0
xmns4 s5 db4 s4 vss sky130_fd_pr__nfet_01v8 w=1.22 l=0.15 as=0.3538 ad=0.3538 ps=3.02 pd=3.02 $ on-resistance near 16 times that of bit 0

* bit 3 segment
xr3_0 s4 s3 vss sky130_fd_pr__res_high_po w=0.69 l=23.5 $ equal to xr6_0
xmns3 s4 db3 s3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ on-resistance near 8 times that of bit 0

* bit 2 segment
xr2_0 s3 s2 vss sky130_fd_pr__res_high_po w=0.69 l=23.5 $ one of 2 in parallel for 4 codes
xr2_1 s3 s2 vss sky130_fd_pr__res_high_po w=0.69 l=23.5 $ equal to xr2_0
xmns2 s3 db2 s2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ on-resistance near 4 times that of bit 0

* bit 1 segment
xr1_0 s2 s1 vss sky130_fd_pr__res_high_po w=0.69 l=23.5 $ one of 4 in parallel for 2 codes
xr1_1 s2 s1 vss sky130_fd_pr__res_high_po w=0.69 l=23.5 $ equal to xr1_0
xr1_2 s2 s1 vss sky130_fd_pr__res_high_po w=0.69 l=23.5 $ equal to xr1_0
xr1_3 s2 s1 vss sky130_fd_pr__res_high_po w=0.69 l=23.5 $ equal to xr1_0
xmns1 s2 db1 s1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ on-resistance near 2 times that of bit 0

* bit 0 segment
xr0_0 s1 vss vss sky130_fd_pr__res_high_po w=0.69 l=23.5 $ one of 8 in parallel for one code
xr0_1 s1 vss vss sky130_fd_pr__res_high_po w=0.69 l=23.5 $ equal to xr0_0
xr0_2 s1 vss vss sky130_fd_pr__res_high_po w=0.69 l=23.5 $ equal to xr0_0
xr0_3 s1 vss vss sky130_fd_pr__res_high_po w=0.69 l=23.5 $ equal to xr0_0
xr0_4 s1 vss vss sky130_fd_pr__res_high_po w=0.69 l=23.5 $ equal to xr0_0
xr0_5 s1 vss vss sky130_fd_pr__res_high_po w=0.69 l=23.5 $ equal to xr0_0
xr0_6 s1 vss vss sky130_fd_pr__res_high_po w=0.69 l=23.5 $ equal to xr0_0
xr0_7 s1 vss vss sky130_fd_pr__res_high_po w=0.69 l=23.5 $ equal to xr0_0
xmns0 s1 db0 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ on-resistance well below a unit

* bit inverters
xmpi0 db0 d0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum, static
xmni0 db0 d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, static
xmpi1 db1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum, static
xmni1 db1 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, static
xmpi2 db2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum, static
xmni2 db2 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, static
xmpi3 db3 d3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum, static
xmni3 db3 d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, static
xmpi4 db4 d4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum, static
xmni4 db4 d4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, static
xmpi5 db5 d5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum, static
xmni5 db5 d5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, static
xmpi6 db6 d6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum, static
xmni6 db6 d6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, static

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
cw_db0 db0 vss 1.5f $ 5 um to the switch
cw_db1 db1 vss 1.5f $ 5 um to the switch
cw_db2 db2 vss 1.5f $ 5 um to the switch
cw_db3 db3 vss 1.5f $ 5 um to the switch
cw_db4 db4 vss 1.5f $ 5 um to the switch
cw_db5 db5 vss 1.5f $ 5 um to the switch
cw_db6 db6 vss 1.5f $ 5 um to the switch
.ends
