* vco in the shape of a flat extraction, values chosen by hand
.subckt vco vctrl lo0 ib vdd vss
X0 vring pb vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=0.60 ps=4.30 w=4 l=0.5
X1 vdd pb vring vdd sky130_fd_pr__pfet_01v8 ad=0.70 pd=5.00 as=0.58 ps=4.29 w=4 l=0.5
X2 vring pb vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=0.60 ps=4.30
+ w=4 l=0.5
X3 vring pb vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=0.60 ps=4.30 w=4 l=1
X4 pb pb vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X5 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X6 vss vss vss sky130_fd_pr__res_high_po_1p41 l=50
X7 lo0 r0 vss sky130_fd_pr__res_high_po_1p41 l=50
X8 vss vss sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X9 lo0 vss sky130_fd_pr__cap_mim_m3_1 l=4 w=4
C0 pb vring 4.2f
.ends
