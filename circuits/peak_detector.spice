* ----------------------------------------------------------------------------
* peak_detector.spice    LNA output peak detector with replica
* ----------------------------------------------------------------------------

.subckt peak_detector in pk_out pk_ref en rst ib vdd vss

* ----------------------------------------------------------------------------
* Enable and bias
* ----------------------------------------------------------------------------

xenp    en_b   en     vdd   vdd   sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xenn    en_b   en     vss   vss   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58

* bias pin diode, 10 uA
xdiode  ib     ib     vss   vss   sky130_fd_pr__nfet_01v8 w=2   l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58

* follower gate bias, two diodes stacked so that the sinks keep 0.4 V
xpref   pref   pref   vdd   vdd   sky130_fd_pr__pfet_01v8 w=4   l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58
xpsw    pref   en     vdd   vdd   sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xnref   pref   ib     nsw1  vss   sky130_fd_pr__nfet_01v8 w=2   l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58
xnsw1   nsw1   en     vss   vss   sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xpbias  vb     pref   vdd   vdd   sky130_fd_pr__pfet_01v8 w=4   l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58
xdtop   vb     vb     mid   vss   sky130_fd_pr__nfet_01v8 w=16  l=0.5  nf=4 ad=2.32  as=3.48  pd=17.16 ps=25.74
xdbot   mid    mid    vss   vss   sky130_fd_pr__nfet_01v8 w=16  l=0.5  nf=4 ad=2.32  as=3.48  pd=17.16 ps=25.74
xvboff  vb     en_b   vss   vss   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58

* ----------------------------------------------------------------------------
* Rectifier and replica
* ----------------------------------------------------------------------------

* input coupling, about 100 fF so that the LNA output is barely loaded
xcin    in     gate         sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xrin    vb     gate   vss   sky130_fd_pr__res_high_po w=0.35 l=50

xfol    vdd    gate   pk_out vss  sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xrep    vdd    vb     pk_ref vss  sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58

* 5 uA sinks. With 1 uA the followers needed microseconds to recharge the
* 10 pF atest load and the 1 Mohm pin load nearly doubled their current.
xsko    pk_out ib     sko   vss   sky130_fd_pr__nfet_01v8 w=1   l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xskr    pk_ref ib     skr   vss   sky130_fd_pr__nfet_01v8 w=1   l=1    ad=0.29  as=0.29  pd=2.58  ps=2.58
xswo    sko    en     vss   vss   sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xswr    skr    en     vss   vss   sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* Hold
* ----------------------------------------------------------------------------

* equal on both sides
xcho    pk_out vss          sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xchr    pk_ref vss          sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* reset shorts the held level to the replica
xrst    pk_out rst    pk_ref vss  sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

cwire_en     en     vss   3f    $ 30 um metal 1, to the inverter and the four switches
cwire_en_b   en_b   vss   2f    $ 20 um metal 1
cwire_ib     ib     vss   2f    $ 20 um metal 1
cwire_pref   pref   vss   2f    $ 20 um metal 1
cwire_nsw1   nsw1   vss   0.5f  $ 5 um metal 1
cwire_vb     vb     vss   4f    $ 40 um metal 1, diode stack to replica and input resistor
cwire_mid    mid    vss   0.5f  $ 5 um metal 1
cwire_gate   gate   vss   1f    $ 10 um metal 1, kept short beside the follower
cwire_pk_out pk_out vss   3f    $ 30 um metal 1, follower, sink, hold and reset
cwire_pk_ref pk_ref vss   3f    $ 30 um metal 1
cwire_sko    sko    vss   0.5f  $ 5 um metal 1
cwire_skr    skr    vss   0.5f  $ 5 um metal 1

.ends peak_detector
