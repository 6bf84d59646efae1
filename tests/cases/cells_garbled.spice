* The cells of bench testpath
* mixer_core, extracted by Magic
.subckt mixer_core gp gn sp sn tail vss
X0 sp gp cs vss sky130_fd_pr__nfet_01v8 ad=8.7 pd=63.48 as=10.15 ps=74.06 w=60 l=0.3

* lna
.subckt lna in out fb ib vdd vss
