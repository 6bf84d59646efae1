* mixer core in the shape of a flat extraction, fingers as separate devices,
* some of them with drain and source exchanged
.subckt lna in out fb ib vdd vss
X0 out gp vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.3
.ends

.subckt mixer_core gp gn sp sn lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 mix_ip mix_in mix_qp
+ mix_qn tail vss
X0 a_10_20# gp sp vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.3 as=0.8 ps=6.2 w=5 l=0.3
X1 sn gn a_10_20# vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.3 as=0.8 ps=6.2 w=5 l=0.3
X2 sp gp a_10_20# vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.3 as=0.8 ps=6.2 w=5 l=0.3
X3 a_10_20# tail vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.3 as=0.8 ps=6.2 w=5 l=1
X4 tail tail vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.3 as=0.8 ps=6.2 w=5 l=1
X8 vss tail tail vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.3 as=0.8 ps=6.2 w=5 l=1
X9 vss tail a_10_20# vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.3 as=0.8 ps=6.2 w=5 l=1
X5 mix_ip lo0 sp vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.3 as=0.8 ps=6.2 w=5 l=0.3
X6 mix_qn
+ lo7 sp vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.3 as=0.8 ps=6.2 w=5 l=0.3
X7 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.3 as=0.8 ps=6.2 w=5 l=0.3
C0 lo0 vss 3.1f
.ends
