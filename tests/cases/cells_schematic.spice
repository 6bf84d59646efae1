* The cells of bench lna
* lna
.subckt lna in out fb ib vdd vss
xm1 out in vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.18 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4
.ends lna

* peak_detector
.subckt peak_detector in pk_out pk_ref en rst ib vdd vss
xfol vdd in pk_out vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends peak_detector
