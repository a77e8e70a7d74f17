* Differential delay cell
.subckt mon_cell inp inn outp outn vbn vbp vdd vss

* input pair
xmn1 outn inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ switches the tail fully within the swing
xmn2 outp inn tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ matches mn1

* tail source
xmn3 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=4 as=0.87 ad=0.58 ps=7.74 pd=5.16 $ 4 fingers of the bias diode, long for supply rejection

* symmetric loads
xmp1 outn outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ diode half, sets the swing with mp2
xmp2 outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ biased half, equal to the diode half
xmp3 outp outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ matches mp1
xmp4 outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ matches mp2

* cross-coupled pull-ups
xmp5 outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ off at the low level, so the replica still holds
xmp6 outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ matches mp5

* wire loads
cw_outp outp vss 2.5f $ 15 um to next cell
cw_outn outn vss 2.5f $ 15 um to next cell
cw_tail tail vss 1.2f $ 2 um local
.ends
