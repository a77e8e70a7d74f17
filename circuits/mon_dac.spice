* Seven-bit current DAC
.subckt mon_dac d0 d1 d2 d3 d4 d5 d6 imon iout vdd vss

* reference leg
xmn1 imon imon sref vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 as=1.16 ad=0.58 ps=9.16 pd=4.58 $ diode for imon, long for matching
xrref sref vss vss sky130_fd_pr__res_high_po w=0.69 l=162.4 $ 77 kOhm, about 0.39 V of degeneration

* output leg
xmn2 iout imon s8 vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ one finger of mn1 for equal density near mid code
xr0 s8 s7 vss sky130_fd_pr__res_high_po w=0.69 l=243 $ 115 units, sets the shortest delay

* Each bypass switch has about 2^k times the on-resistance of bit 0, so closed switches add a
* constant and 1/iout stays linear in the code. Unit nodes carry no wire load because the
* units abut and the resistor model already holds their capacitance.

* bit 6 segment
xr6_0 s7 u6_1 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr6_1 u6_1 u6_2 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr6_2 u6_2 u6_3 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr6_3 u6_3 u6_4 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr6_4 u6_4 u6_5 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr6_5 u6_5 u6_6 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr6_6 u6_6 u6_7 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr6_7 u6_7 u6_8 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr6_8 u6_8 u6_9 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr6_9 u6_9 u6_10 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr6_10 u6_10 u6_11 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr6_11 u6_11 u6_12 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr6_12 u6_12 u6_13 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr6_13 u6_13 u6_14 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr6_14 u6_14 u6_15 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr6_15 u6_15 u6_16 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr6_16 u6_16 u6_17 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr6_17 u6_17 u6_18 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr6_18 u6_18 u6_19 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr6_19 u6_19 u6_20 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr6_20 u6_20 u6_21 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr6_21 u6_21 u6_22 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr6_22 u6_22 u6_23 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr6_23 u6_23 u6_24 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr6_24 u6_24 u6_25 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr6_25 u6_25 u6_26 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr6_26 u6_26 u6_27 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr6_27 u6_27 u6_28 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr6_28 u6_28 u6_29 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr6_29 u6_29 u6_30 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr6_30 u6_30 u6_31 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr6_31 u6_31 u6_32 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr6_32 u6_32 u6_33 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr6_33 u6_33 u6_34 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr6_34 u6_34 u6_35 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr6_35 u6_35 u6_36 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr6_36 u6_36 u6_37 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr6_37 u6_37 u6_38 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr6_38 u6_38 u6_39 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr6_39 u6_39 u6_40 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr6_40 u6_40 u6_41 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr6_41 u6_41 u6_42 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr6_42 u6_42 u6_43 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr6_43 u6_43 u6_44 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr6_44 u6_44 u6_45 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr6_45 u6_45 u6_46 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr6_46 u6_46 u6_47 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr6_47 u6_47 u6_48 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr6_48 u6_48 u6_49 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr6_49 u6_49 u6_50 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr6_50 u6_50 u6_51 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr6_51 u6_51 u6_52 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr6_52 u6_52 u6_53 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr6_53 u6_53 u6_54 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr6_54 u6_54 u6_55 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr6_55 u6_55 u6_56 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr6_56 u6_56 u6_57 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr6_57 u6_57 u6_58 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr6_58 u6_58 u6_59 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr6_59 u6_59 u6_60 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr6_60 u6_60 u6_61 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr6_61 u6_61 u6_62 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr6_62 u6_62 u6_63 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr6_63 u6_63 s6 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xmns6 s7 db6 s6 vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.36 as=0.2175 ad=0.2175 ps=2.08 pd=2.08 $ on-resistance near 64 times that of bit 0

* bit 5 segment
xr5_0 s6 u5_1 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr5_1 u5_1 u5_2 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr5_2 u5_2 u5_3 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr5_3 u5_3 u5_4 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr5_4 u5_4 u5_5 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr5_5 u5_5 u5_6 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr5_6 u5_6 u5_7 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr5_7 u5_7 u5_8 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr5_8 u5_8 u5_9 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr5_9 u5_9 u5_10 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr5_10 u5_10 u5_11 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr5_11 u5_11 u5_12 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr5_12 u5_12 u5_13 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr5_13 u5_13 u5_14 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr5_14 u5_14 u5_15 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr5_15 u5_15 u5_16 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr5_16 u5_16 u5_17 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr5_17 u5_17 u5_18 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr5_18 u5_18 u5_19 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr5_19 u5_19 u5_20 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr5_20 u5_20 u5_21 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr5_21 u5_21 u5_22 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr5_22 u5_22 u5_23 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr5_23 u5_23 u5_24 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr5_24 u5_24 u5_25 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr5_25 u5_25 u5_26 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr5_26 u5_26 u5_27 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr5_27 u5_27 u5_28 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr5_28 u5_28 u5_29 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr5_29 u5_29 u5_30 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr5_30 u5_30 u5_31 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr5_31 u5_31 s5 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xmns5 s6 db5 s5 vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 as=0.2175 ad=0.2175 ps=2.08 pd=2.08 $ on-resistance near 32 times that of bit 0

* bit 4 segment
xr4_0 s5 u4_1 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr4_1 u4_1 u4_2 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr4_2 u4_2 u4_3 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr4_3 u4_3 u4_4 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr4_4 u4_4 u4_5 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr4_5 u4_5 u4_6 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr4_6 u4_6 u4_7 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr4_7 u4_7 u4_8 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr4_8 u4_8 u4_9 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr4_9 u4_9 u4_10 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr4_10 u4_10 u4_11 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr4_11 u4_11 u4_12 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr4_12 u4_12 u4_13 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr4_13 u4_13 u4_14 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr4_14 u4_14 u4_15 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr4_15 u4_15 s4 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xmns4 s5 db4 s4 vss sky130_fd_pr__nfet_01v8 w=1.22 l=0.15 as=0.3538 ad=0.3538 ps=3.02 pd=3.02 $ on-resistance near 16 times that of bit 0

* bit 3 segment
xr3_0 s4 u3_1 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr3_1 u3_1 u3_2 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr3_2 u3_2 u3_3 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr3_3 u3_3 u3_4 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr3_4 u3_4 u3_5 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr3_5 u3_5 u3_6 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr3_6 u3_6 u3_7 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr3_7 u3_7 s3 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xmns3 s4 db3 s3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ on-resistance near 8 times that of bit 0

* bit 2 segment
xr2_0 s3 u2_1 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr2_1 u2_1 u2_2 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr2_2 u2_2 u2_3 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr2_3 u2_3 s2 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xmns2 s3 db2 s2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ on-resistance near 4 times that of bit 0

* bit 1 segment
xr1_0 s2 u1_1 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xr1_1 u1_1 s1 vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
xmns1 s2 db1 s1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ on-resistance near 2 times that of bit 0

* bit 0 segment
xr0_0 s1 vss vss sky130_fd_pr__res_high_po w=0.69 l=1 $ unit of 1 kOhm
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
