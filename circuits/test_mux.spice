* ----------------------------------------------------------------------------
* test_mux.spice    eight-way T-switch mux to atest
* ----------------------------------------------------------------------------

.subckt test_mux_gate in sel out vdd vss

* select inverter, sized for 128 um of PMOS gate
xinvp   sel_b  sel    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4   l=0.15 nf=1 ad=1.16  as=1.16  pd=8.58  ps=8.58
xinvn   sel_b  sel    vss   vss   sky130_fd_pr__nfet_01v8 w=2   l=0.15 nf=1 ad=0.58  as=0.58  pd=4.58  ps=4.58

* Two gates in series, each twice as wide as one gate alone would be, for the
* same on resistance. Near 0.9 V at ss_cold both devices sit close to
* threshold and the 1 Mohm pin load still draws about 1 uA.
xinn    in     sel    mid   vss   sky130_fd_pr__nfet_01v8 w=16  l=0.15 nf=4 ad=2.32  as=3.48  pd=17.16 ps=25.74
xinp    in     sel_b  mid   vdd   sky130_fd_pr__pfet_01v8 w=64  l=0.15 nf=8 ad=9.28  as=11.6  pd=66.32 ps=82.9
xoutn   out    sel    mid   vss   sky130_fd_pr__nfet_01v8 w=16  l=0.15 nf=4 ad=2.32  as=3.48  pd=17.16 ps=25.74
xoutp   out    sel_b  mid   vdd   sky130_fd_pr__pfet_01v8 w=64  l=0.15 nf=8 ad=9.28  as=11.6  pd=66.32 ps=82.9

* Off, the middle node is grounded, so the outer gate sees no drain-source
* voltage. A single gate leaked 7.5 nA into the pin at ff_hot from mix_ip at
* 1.51 V, where the off PMOS has its gate only 0.2 V above its source.
xshunt  mid    sel_b  vss   vss   sky130_fd_pr__nfet_01v8 w=1   l=0.15 nf=1 ad=0.29  as=0.29  pd=2.58  ps=2.58

* wire loads
cwire_sel_b  sel_b  vss   4f    $ 40 um metal 1, inverter to both PMOS and the shunt
cwire_mid    mid    vss   2f    $ 20 um metal 1, between the gates and the shunt
cwire_in     in     vss   1f    $ 10 um metal 1

.ends test_mux_gate

.subckt test_mux in0 in1 in2 in3 in4 in5 in6 in7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 out vdd vss

xgate0  in0    sel0   out   vdd   vss   test_mux_gate
xgate1  in1    sel1   out   vdd   vss   test_mux_gate
xgate2  in2    sel2   out   vdd   vss   test_mux_gate
xgate3  in3    sel3   out   vdd   vss   test_mux_gate
xgate4  in4    sel4   out   vdd   vss   test_mux_gate
xgate5  in5    sel5   out   vdd   vss   test_mux_gate
xgate6  in6    sel6   out   vdd   vss   test_mux_gate
xgate7  in7    sel7   out   vdd   vss   test_mux_gate

* wire load, the output runs past all eight gates
cwire_out    out    vss   18f   $ 200 um metal 2

.ends test_mux
