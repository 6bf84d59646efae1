* ring nodes in the shape of a flat extraction, values chosen by hand
.subckt vco vctrl lo0 lo1 ib vdd vss
X0 r1 r0 vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=3 l=0.6
C0 r0 vss 2.5f
C1 r0 r1 1.2e-15
C2 vss r0 0.5f
C3 r1 vss
+ 4e-15
C4 r1 vring 300a
C5 r2 r0 0.1ff
C6 r0 r0 9f
.ends
