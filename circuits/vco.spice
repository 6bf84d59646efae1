* ----------------------------------------------------------------------------
* vco.spice    eight-phase current-starved ring VCO
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Ring stage
* ----------------------------------------------------------------------------

.subckt vco_stage inp inn outp outn vring vdd vss

* Input inverters. The long channel lifts the starved rail and so the LO high
* level. The NMOS is kept narrow because a strong pull-down drags the LO mean,
* and with it the high level at 1.5 V, down.
xnip    outn  inp   vss   vss   sky130_fd_pr__nfet_01v8 w=3   l=0.6 nf=1  ad=0.87  as=0.87  pd=6.58   ps=6.58
xpip    outn  inp   vring vdd   sky130_fd_pr__pfet_01v8 w=12  l=0.6 nf=2  ad=1.74  as=3.48  pd=12.58  ps=25.16
xnin    outp  inn   vss   vss   sky130_fd_pr__nfet_01v8 w=3   l=0.6 nf=1  ad=0.87  as=0.87  pd=6.58   ps=6.58
xpin    outp  inn   vring vdd   sky130_fd_pr__pfet_01v8 w=12  l=0.6 nf=2  ad=1.74  as=3.48  pd=12.58  ps=25.16

* Latch. A latch at a quarter of the inverter size left the p = n state stable
* at ss_hot and vctrl = 1.5 V. This one makes it unstable at every corner and
* both control ends.
xnlp    outp  outn  vss   vss   sky130_fd_pr__nfet_01v8 w=2   l=0.5 nf=1  ad=0.58  as=0.58  pd=4.58   ps=4.58
xplp    outp  outn  vring vdd   sky130_fd_pr__pfet_01v8 w=4   l=0.5 nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58
xnln    outn  outp  vss   vss   sky130_fd_pr__nfet_01v8 w=2   l=0.5 nf=1  ad=0.58  as=0.58  pd=4.58   ps=4.58
xpln    outn  outp  vring vdd   sky130_fd_pr__pfet_01v8 w=4   l=0.5 nf=1  ad=1.16  as=1.16  pd=8.58   ps=8.58

.ends vco_stage

.subckt vco vctrl lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 ib vdd vss

* ----------------------------------------------------------------------------
* Ring
* ----------------------------------------------------------------------------

* last stage cross-wired
xs1     r7    r3    r0    r4    vring vdd   vss   vco_stage
xs2     r0    r4    r1    r5    vring vdd   vss   vco_stage
xs3     r1    r5    r2    r6    vring vdd   vss   vco_stage
xs4     r2    r6    r3    r7    vring vdd   vss   vco_stage

* ----------------------------------------------------------------------------
* Control current
* ----------------------------------------------------------------------------

* Floor of 50 uA from the 10 uA pin sets the frequency at vctrl = 0.3 V.
* The LO edge is set by the RC and shrinks in degrees with the frequency,
* so a lower floor loses the edge limit with slow transistors and low RC.
xnref   ib    ib    vss   vss   sky130_fd_pr__nfet_01v8 w=8   l=1   nf=4  ad=1.16  as=1.74  pd=9.16   ps=13.74
xnfloor pd    ib    vss   vss   sky130_fd_pr__nfet_01v8 w=40  l=1   nf=20 ad=5.8   as=6.38  pd=45.8   ps=51.04

* V-to-I, off below about 0.5 V. The degeneration keeps the tuning curve
* smooth up to 1.5 V, where the ring itself starts to limit the frequency.
xnvc    pd    vctrl sv    vss   sky130_fd_pr__nfet_01v8 w=20  l=0.5 nf=2  ad=2.9   as=5.8   pd=20.58  ps=41.16
xrvc    sv    vss   vss   sky130_fd_pr__res_high_po w=1.41 l=28.65

* 1:8 mirror onto the rail, wide so that the rail reaches 1.6 V at 1.71 V
xpd     pd    pd    vdd   vdd   sky130_fd_pr__pfet_01v8 w=40  l=0.5 nf=10 ad=5.8   as=6.96  pd=42.9   ps=51.48
xpring  vring pd    vdd   vdd   sky130_fd_pr__pfet_01v8 w=320 l=0.5 nf=80 ad=46.4  as=47.56 pd=343.2  ps=351.78

* ----------------------------------------------------------------------------
* LO rounding
* ----------------------------------------------------------------------------

* About 10 kohm into 40 fF plus the switch gates and bus (near 1 ns). The
* latch alone leaves the 10 to 90 percent edge near 50 degrees, so every phase
* is low-pass filtered to hold the LO top and edge limits. A larger capacitor
* cost LO high level at 1.5 V with fast transistors and high RC.
xrf0    r0    lo0   vss   sky130_fd_pr__res_high_po w=1.41 l=42.75
xrf1    r1    lo1   vss   sky130_fd_pr__res_high_po w=1.41 l=42.75
xrf2    r2    lo2   vss   sky130_fd_pr__res_high_po w=1.41 l=42.75
xrf3    r3    lo3   vss   sky130_fd_pr__res_high_po w=1.41 l=42.75
xrf4    r4    lo4   vss   sky130_fd_pr__res_high_po w=1.41 l=42.75
xrf5    r5    lo5   vss   sky130_fd_pr__res_high_po w=1.41 l=42.75
xrf6    r6    lo6   vss   sky130_fd_pr__res_high_po w=1.41 l=42.75
xrf7    r7    lo7   vss   sky130_fd_pr__res_high_po w=1.41 l=42.75

xcf0    lo0   vss         sky130_fd_pr__cap_mim_m3_1 w=4.5  l=4.5
xcf1    lo1   vss         sky130_fd_pr__cap_mim_m3_1 w=4.5  l=4.5
xcf2    lo2   vss         sky130_fd_pr__cap_mim_m3_1 w=4.5  l=4.5
xcf3    lo3   vss         sky130_fd_pr__cap_mim_m3_1 w=4.5  l=4.5
xcf4    lo4   vss         sky130_fd_pr__cap_mim_m3_1 w=4.5  l=4.5
xcf5    lo5   vss         sky130_fd_pr__cap_mim_m3_1 w=4.5  l=4.5
xcf6    lo6   vss         sky130_fd_pr__cap_mim_m3_1 w=4.5  l=4.5
xcf7    lo7   vss         sky130_fd_pr__cap_mim_m3_1 w=4.5  l=4.5

.ends vco
