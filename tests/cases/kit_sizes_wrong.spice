* kit sizes, two good and four wrong devices
.subckt sizes a b vss
xrone   a  b  vss sky130_fd_pr__res_high_po w=1    l=11.4
xrtwo   a  b  vss sky130_fd_pr__res_high_po
+ w=2 l=1.9
xrgood  a  b  vss sky130_fd_pr__res_high_po w=1.41 l=16.52
* xrcomment a b vss sky130_fd_pr__res_high_po w=3 l=3
xcbig   a  b      sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xclong  a  b      sky130_fd_pr__cap_mim_m3_1 w=10 l=80
xcgood  a  b      sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends sizes
