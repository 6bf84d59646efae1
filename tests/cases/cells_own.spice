* The cells of bench tuning
* vco, extracted by the project
* vco
.subckt vco vctrl lo0 lo4 ib vdd vss
Xf1 lo0 lo4 vss vss sky130_fd_pr__nfet_01v8 ad=1.74 as=1.74 pd=13.7 ps=13.7 w=6 l=0.6 nf=2
C0 lo0 vss 3.1f
.ends

* mixer_core, extracted by Magic
.subckt mixer_core gp gn sp sn tail vss
X0 sp gp cs vss sky130_fd_pr__nfet_01v8 ad=8.7 pd=63.48 as=10.15 ps=74.06 w=60 l=0.3
.ends mixer_core

* mixer_bias
.subckt mixer_bias ib vdd vss
xn1 ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends mixer_bias
