* ----------------------------------------------------------------------------
* mixer_core.spice    shared gm pair with I/Q doubling switches
* ----------------------------------------------------------------------------

.subckt mixer_core gp gn sp sn lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 mix_ip mix_in mix_qp mix_qn tail vss

* ----------------------------------------------------------------------------
* gm pair and tail
* ----------------------------------------------------------------------------

* gm/Id near 15 at 250 uA a device, short for a small gate load on the coupling cap
xgp     sp    gp    cs    vss   sky130_fd_pr__nfet_01v8 w=60  l=0.3 nf=12 ad=8.7   as=10.15 pd=63.48 ps=74.06
xgn     sn    gn    cs    vss   sky130_fd_pr__nfet_01v8 w=60  l=0.3 nf=12 ad=8.7   as=10.15 pd=63.48 ps=74.06

* 22 to 1 from 25 uA. The two extra fingers make up for the low vds of the
* tail. L of 0.5 um keeps its vdsat well under the 0.16 V tail node, where
* 1 um left 25 mV of margin at ff_hot.
xtail   cs    tail  vss   vss   sky130_fd_pr__nfet_01v8 w=440 l=0.5 nf=88 ad=63.8  as=65.25 pd=465.52 ps=476.1
xdiode  tail  tail  vss   vss   sky130_fd_pr__nfet_01v8 w=20  l=0.5 nf=4  ad=2.9   as=4.35  pd=21.16 ps=31.74

* ----------------------------------------------------------------------------
* I switches
* ----------------------------------------------------------------------------

* L of 0.3 um against flicker, W for a low vgs that keeps the gm pair
* saturated with a 1.1 V LO
xi0p    mix_ip lo0  sp    vss   sky130_fd_pr__nfet_01v8 w=20  l=0.3 nf=4  ad=2.9   as=4.35  pd=21.16 ps=31.74
xi4p    mix_ip lo4  sp    vss   sky130_fd_pr__nfet_01v8 w=20  l=0.3 nf=4  ad=2.9   as=4.35  pd=21.16 ps=31.74
xi2p    mix_in lo2  sp    vss   sky130_fd_pr__nfet_01v8 w=20  l=0.3 nf=4  ad=2.9   as=4.35  pd=21.16 ps=31.74
xi6p    mix_in lo6  sp    vss   sky130_fd_pr__nfet_01v8 w=20  l=0.3 nf=4  ad=2.9   as=4.35  pd=21.16 ps=31.74
xi2n    mix_ip lo2  sn    vss   sky130_fd_pr__nfet_01v8 w=20  l=0.3 nf=4  ad=2.9   as=4.35  pd=21.16 ps=31.74
xi6n    mix_ip lo6  sn    vss   sky130_fd_pr__nfet_01v8 w=20  l=0.3 nf=4  ad=2.9   as=4.35  pd=21.16 ps=31.74
xi0n    mix_in lo0  sn    vss   sky130_fd_pr__nfet_01v8 w=20  l=0.3 nf=4  ad=2.9   as=4.35  pd=21.16 ps=31.74
xi4n    mix_in lo4  sn    vss   sky130_fd_pr__nfet_01v8 w=20  l=0.3 nf=4  ad=2.9   as=4.35  pd=21.16 ps=31.74

* ----------------------------------------------------------------------------
* Q switches
* ----------------------------------------------------------------------------

xq1p    mix_qp lo1  sp    vss   sky130_fd_pr__nfet_01v8 w=20  l=0.3 nf=4  ad=2.9   as=4.35  pd=21.16 ps=31.74
xq5p    mix_qp lo5  sp    vss   sky130_fd_pr__nfet_01v8 w=20  l=0.3 nf=4  ad=2.9   as=4.35  pd=21.16 ps=31.74
xq3p    mix_qn lo3  sp    vss   sky130_fd_pr__nfet_01v8 w=20  l=0.3 nf=4  ad=2.9   as=4.35  pd=21.16 ps=31.74
xq7p    mix_qn lo7  sp    vss   sky130_fd_pr__nfet_01v8 w=20  l=0.3 nf=4  ad=2.9   as=4.35  pd=21.16 ps=31.74
xq3n    mix_qp lo3  sn    vss   sky130_fd_pr__nfet_01v8 w=20  l=0.3 nf=4  ad=2.9   as=4.35  pd=21.16 ps=31.74
xq7n    mix_qp lo7  sn    vss   sky130_fd_pr__nfet_01v8 w=20  l=0.3 nf=4  ad=2.9   as=4.35  pd=21.16 ps=31.74
xq1n    mix_qn lo1  sn    vss   sky130_fd_pr__nfet_01v8 w=20  l=0.3 nf=4  ad=2.9   as=4.35  pd=21.16 ps=31.74
xq5n    mix_qn lo5  sn    vss   sky130_fd_pr__nfet_01v8 w=20  l=0.3 nf=4  ad=2.9   as=4.35  pd=21.16 ps=31.74

.ends mixer_core
