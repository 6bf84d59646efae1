* ----------------------------------------------------------------------------
* lna.spice    resistive-feedback cascode LNA
* ----------------------------------------------------------------------------

.subckt lna in out fb ib vdd vss

* ----------------------------------------------------------------------------
* Bias mirror
* ----------------------------------------------------------------------------

* 10 uA pin, 40 uA reference for the load
xnref   ib     ib     vss    vss   sky130_fd_pr__nfet_01v8 w=2   l=1    nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58
xnout   pref   ib     vss    vss   sky130_fd_pr__nfet_01v8 w=8   l=1    nf=4  ad=1.16  as=1.74  pd=9.16  ps=13.74
xpref   pref   pref   vdd    vdd   sky130_fd_pr__pfet_01v8 w=4   l=0.5  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58

* Filter the load gate to about 1.5 MHz. Unfiltered, the mirror's noise is
* multiplied by 38 into the output and rivals the source's own.
xrpf    pref   pgate  vss          sky130_fd_pr__res_high_po w=0.35 l=50
xcpf    pgate  vdd                 sky130_fd_pr__cap_mim_m3_1 w=30  l=30

* ----------------------------------------------------------------------------
* Cascode gate bias
* ----------------------------------------------------------------------------

* The output sits at the Vgs of M1, so the cascode must fit below it. vcas is
* an M1 replica near its current density plus about 0.45 V, which leaves M1 and
* M2 each near 0.35 V of Vds.

xpcas   vcas   pref   vdd    vdd   sky130_fd_pr__pfet_01v8 w=2   l=0.5  nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58
xrcas   vcas   vrep   vss          sky130_fd_pr__res_high_po w=1.41 l=99.17
xnrep   vrep   vrep   vss    vss   sky130_fd_pr__nfet_01v8 w=5   l=0.18 nf=1  ad=1.45  as=1.45  pd=10.58 ps=10.58
xccas   vcas   vss                 sky130_fd_pr__cap_mim_m3_1 w=20  l=20

* ----------------------------------------------------------------------------
* Input DC block
* ----------------------------------------------------------------------------

* 25 pF in 30 um units, bottom plate on the gate side to keep its parasitic
* off the pad
xcdc1   in     gate                sky130_fd_pr__cap_mim_m3_1 w=30  l=30
xcdc2   in     gate                sky130_fd_pr__cap_mim_m3_1 w=30  l=30
xcdc3   in     gate                sky130_fd_pr__cap_mim_m3_1 w=30  l=30
xcdc4   in     gate                sky130_fd_pr__cap_mim_m3_1 w=30  l=30
xcdc5   in     gate                sky130_fd_pr__cap_mim_m3_1 w=30  l=30
xcdc6   in     gate                sky130_fd_pr__cap_mim_m3_1 w=30  l=30
xcdc7   in     gate                sky130_fd_pr__cap_mim_m3_1 w=30  l=30
xcdc8   in     gate                sky130_fd_pr__cap_mim_m3_1 w=30  l=30
xcdc9   in     gate                sky130_fd_pr__cap_mim_m3_1 w=30  l=30
xcdc10  in     gate                sky130_fd_pr__cap_mim_m3_1 w=30  l=30
xcdc11  in     gate                sky130_fd_pr__cap_mim_m3_1 w=30  l=30
xcdc12  in     gate                sky130_fd_pr__cap_mim_m3_1 w=30  l=30
xcdc13  in     gate                sky130_fd_pr__cap_mim_m3_1 w=30  l=30
xcdc14  in     gate                sky130_fd_pr__cap_mim_m3_1 w=30  l=30

* ----------------------------------------------------------------------------
* Amplifier
* ----------------------------------------------------------------------------

* M1, 500 um for gm of 25 mS or more at 1.5 mA at every corner. L of 0.18 um
* gives more gm/Id than 0.15 um at this current density.
xm1a    casc   gate   vss    vss   sky130_fd_pr__nfet_01v8 w=100 l=0.18 nf=20 ad=14.5  as=15.95 pd=105.8 ps=116.4
xm1b    casc   gate   vss    vss   sky130_fd_pr__nfet_01v8 w=100 l=0.18 nf=20 ad=14.5  as=15.95 pd=105.8 ps=116.4
xm1c    casc   gate   vss    vss   sky130_fd_pr__nfet_01v8 w=100 l=0.18 nf=20 ad=14.5  as=15.95 pd=105.8 ps=116.4
xm1d    casc   gate   vss    vss   sky130_fd_pr__nfet_01v8 w=100 l=0.18 nf=20 ad=14.5  as=15.95 pd=105.8 ps=116.4
xm1e    casc   gate   vss    vss   sky130_fd_pr__nfet_01v8 w=100 l=0.18 nf=20 ad=14.5  as=15.95 pd=105.8 ps=116.4

* M2 cascode
xm2a    out    vcas   casc   vss   sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5  as=15.95 pd=105.8 ps=116.4
xm2b    out    vcas   casc   vss   sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5  as=15.95 pd=105.8 ps=116.4

* load, 38 times the 40 uA reference
xpla    out    pgate  vdd    vdd   sky130_fd_pr__pfet_01v8 w=76  l=0.5  nf=19 ad=11.6  as=11.6  pd=85.8  ps=85.8
xplb    out    pgate  vdd    vdd   sky130_fd_pr__pfet_01v8 w=76  l=0.5  nf=19 ad=11.6  as=11.6  pd=85.8  ps=85.8

* feedback, near 500 ohm, no DC current
xrf     gate   fb     vss          sky130_fd_pr__res_high_po w=2.85 l=3.21

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

cwire_in     in     vss   5f    $ 60 um metal 4, DC block top plates to the edge
cwire_gate   gate   vss   11f   $ 120 um metal 2, DC block array along the M1 row
cwire_casc   casc   vss   8f    $ 80 um metal 1, M1 drains to the M2 row
cwire_out    out    vss   7f    $ 80 um metal 2, M2 and load drains
cwire_fb     fb     vss   3f    $ 30 um metal 1, feedback resistor to the output
cwire_ib     ib     vss   2f    $ 20 um metal 1
cwire_pref   pref   vss   6f    $ 60 um metal 1, mirror to cascode bias and filter
cwire_pgate  pgate  vss   5f    $ 50 um metal 1, filter to the load gates
cwire_vcas   vcas   vss   8f    $ 80 um metal 1, along both M2 devices
cwire_vrep   vrep   vss   1f    $ 10 um metal 1

.ends lna
