* Loop filter admittance

* Unit AC current into vctrl. The 1 GOhm path only fixes the operating point.
iin 0 vctrl dc 0 ac 1
rdc vctrl 0 1g
xfilter vctrl 0 loop_filter
.save v(vctrl)
