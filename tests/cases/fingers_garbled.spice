* a finger whose width cannot be read
.subckt vco vctrl lo0 ib vdd vss
X0 vring pb vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=0.60 ps=4.30 w=four l=0.5
.ends
