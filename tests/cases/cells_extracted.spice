* The cells of bench receiver
* mixer_core, extracted by Magic
.subckt mixer_core gp gn sp sn tail vss
X0 sp gp cs vss sky130_fd_pr__nfet_01v8 ad=8.7 pd=63.48 as=10.15 ps=74.06 w=60 l=0.3
C0 sp vss 4.2f
.ends mixer_core

* lna
.subckt lna in out fb ib vdd vss
xm1 out in vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.18 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4
.ends lna

* vco
.subckt vco_stage inp inn outp outn vring vdd vss
xn1 outp inp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends vco_stage

.subckt vco vctrl lo0 lo4 ib vdd vss
x1 lo0 lo4 lo4 lo0 vring vdd vss vco_stage
.ends vco
