* Loop filter

.subckt loop_filter vctrl vss

* R1 from four unit segments
* The bias sets icp across six of these segments, so icp times R1 follows vdd alone.
xr1_0 vctrl r1a vss sky130_fd_pr__res_high_po w=1.41 l=22.46 $ unit segment, 5.45 kOhm
xr1_1 r1a r1b vss sky130_fd_pr__res_high_po w=1.41 l=22.46 $ unit segment, 5.45 kOhm
xr1_2 r1b r1c vss sky130_fd_pr__res_high_po w=1.41 l=22.46 $ unit segment, 5.45 kOhm
xr1_3 r1c zero vss sky130_fd_pr__res_high_po w=1.41 l=22.46 $ unit segment, 5.45 kOhm

* C1 as eight equal plates
xc1_0 zero vss sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6 $ 4 pF plate
xc1_1 zero vss sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6 $ 4 pF plate
xc1_2 zero vss sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6 $ 4 pF plate
xc1_3 zero vss sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6 $ 4 pF plate
xc1_4 zero vss sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6 $ 4 pF plate
xc1_5 zero vss sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6 $ 4 pF plate
xc1_6 zero vss sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6 $ 4 pF plate
xc1_7 zero vss sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6 $ 4 pF plate

* C2 across the output
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=28.06 l=28.06 $ 1.6 pF, pole near five times crossover

* Wire loads
cw_r1a r1a vss 1.5f $ segment to segment
cw_r1b r1b vss 1.5f $ segment to segment
cw_r1c r1c vss 1.5f $ segment to segment
cw_zero zero vss 7f $ resistor to capacitor bank

.ends loop_filter
