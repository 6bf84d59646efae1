* ----------------------------------------------------------------------------
* vco.spice    eight-phase current-starved ring VCO
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Ring stage
* ----------------------------------------------------------------------------

.subckt vco_stage inp inn outp outn vring vdd vss

* Input inverters. The long NMOS lifts the starved rail and so the LO high
* level, and it is kept narrow because a strong pull-down drags the LO mean,
* and with it the high level at 1.5 V, down. The PMOS at l = 0.5 um sets the
* top of the range with slow devices and low passives.
xnip    outn  inp   vss   vss   sky130_fd_pr__nfet_01v8 w=3   l=0.6 nf=1  ad=0.87  as=0.87  pd=6.58   ps=6.58
xpip    outn  inp   vring vdd   sky130_fd_pr__pfet_01v8 w=12  l=0.5 nf=2  ad=1.74  as=3.48  pd=12.58  ps=25.16
xnin    outp  inn   vss   vss   sky130_fd_pr__nfet_01v8 w=3   l=0.6 nf=1  ad=0.87  as=0.87  pd=6.58   ps=6.58
xpin    outp  inn   vring vdd   sky130_fd_pr__pfet_01v8 w=12  l=0.5 nf=2  ad=1.74  as=3.48  pd=12.58  ps=25.16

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
* Rail current
* ----------------------------------------------------------------------------

* The ring rail takes a fixed bias part from ib_vco, a rising tuning part
* that conducts from about 0.7 V and a falling part that is subtracted from
* it below about 0.8 V. vctrl drives gates only.

* Bias, about 430 uA from the 10 uA pin. The NMOS pair is long to lower
* its gm/Id, because its noise reaches the rail 43 times over.
xnref   ib    ib    vss   vss   sky130_fd_pr__nfet_01v8 w=4   l=4   nf=2   ad=0.58  as=1.16  pd=4.58   ps=9.16
xnb     pb    ib    vss   vss   sky130_fd_pr__nfet_01v8 w=16  l=4   nf=8   ad=2.32  as=2.9   pd=18.32  ps=22.9
xpbd    pb    pb    vdd   vdd   sky130_fd_pr__pfet_01v8 w=60  l=0.5 nf=15  ad=9.28  as=9.28  pd=68.64  ps=68.64
xpb     vring pb    vdd   vdd   sky130_fd_pr__pfet_01v8 w=560 l=0.5 nf=140 ad=81.2  as=82.36 pd=600.6  ps=609.18

* Rising part, 1:2.5 onto the rail. The rail devices run at a low current
* density because the rail sits within 0.12 V of vdd at the top of the range
* with slow devices and low passives.
xnv     pt    vctrl snv   vss   sky130_fd_pr__nfet_01v8 w=16  l=1   nf=8   ad=2.32  as=2.9   pd=18.32  ps=22.9
xrn     snv   vss   vss   sky130_fd_pr__res_high_po w=1.41 l=34
xptd    pt    pt    vdd   vdd   sky130_fd_pr__pfet_01v8 w=60  l=0.5 nf=15  ad=9.28  as=9.28  pd=68.64  ps=68.64
xpt     vring pt    vdd   vdd   sky130_fd_pr__pfet_01v8 w=148 l=0.5 nf=37  ad=22.04 as=22.04 pd=163.02 ps=163.02

* Falling part, 1:2 off the rail. Its current at vctrl = 0.3 V grows with
* the supply and with fast devices, so it lowers the bottom of the range
* where the ring is fastest.
xpv     nd    vctrl spv   vdd   sky130_fd_pr__pfet_01v8 w=32  l=1   nf=8   ad=4.64  as=5.8   pd=34.32  ps=42.9
xrp     vdd   spv   vss   sky130_fd_pr__res_high_po w=1.41 l=53.3
xndd    nd    nd    vss   vss   sky130_fd_pr__nfet_01v8 w=16  l=1   nf=8   ad=2.32  as=2.9   pd=18.32  ps=22.9
xns     vring nd    vss   vss   sky130_fd_pr__nfet_01v8 w=32  l=1   nf=16  ad=4.64  as=5.22  pd=34.32  ps=39.22

* ----------------------------------------------------------------------------
* LO rounding
* ----------------------------------------------------------------------------

* About 11.7 kohm into 32 fF (24 fF on four phases), the LO wiring of the
* drawing (30 to 40 fF), the switch gates and the bus (near 1 ns). The latch
* alone leaves the 10 to 90 percent edge near 50 degrees, so every phase is
* low-pass filtered to hold the LO top and edge limits. The edge is shortest
* at vctrl = 0.3 V with slow devices and low RC, and a larger capacitor costs
* LO high level at 1.5 V with fast devices and high RC. The longer resistor
* keeps the ring's own nodes light, which holds the top of the range after
* extraction.
xrf0    r0    lo0   vss   sky130_fd_pr__res_high_po w=1.41 l=51
xrf1    r1    lo1   vss   sky130_fd_pr__res_high_po w=1.41 l=51
xrf2    r2    lo2   vss   sky130_fd_pr__res_high_po w=1.41 l=51
xrf3    r3    lo3   vss   sky130_fd_pr__res_high_po w=1.41 l=51
xrf4    r4    lo4   vss   sky130_fd_pr__res_high_po w=1.41 l=51
xrf5    r5    lo5   vss   sky130_fd_pr__res_high_po w=1.41 l=51
xrf6    r6    lo6   vss   sky130_fd_pr__res_high_po w=1.41 l=51
xrf7    r7    lo7   vss   sky130_fd_pr__res_high_po w=1.41 l=51

* The bus wiring closes the ring of phases with half lines beside lo0, lo3,
* lo4 and lo7, which adds about 8 fF to each, so their capacitors are 3.3 um.
* Unequal LO loads set the LO leakage (-90 dBm at tt with equal capacitors,
* -98 dBm at ff_hot with 3.5 um ones).
xcf0    lo0   vss         sky130_fd_pr__cap_mim_m3_1 w=3.3  l=3.3
xcf1    lo1   vss         sky130_fd_pr__cap_mim_m3_1 w=4    l=4
xcf2    lo2   vss         sky130_fd_pr__cap_mim_m3_1 w=4    l=4
xcf3    lo3   vss         sky130_fd_pr__cap_mim_m3_1 w=3.3  l=3.3
xcf4    lo4   vss         sky130_fd_pr__cap_mim_m3_1 w=3.3  l=3.3
xcf5    lo5   vss         sky130_fd_pr__cap_mim_m3_1 w=4    l=4
xcf6    lo6   vss         sky130_fd_pr__cap_mim_m3_1 w=4    l=4
xcf7    lo7   vss         sky130_fd_pr__cap_mim_m3_1 w=3.3  l=3.3

* 100 kohm pull-ups lift the LO mean by about 80 mV, which holds the LO high
* level with fast devices and high RC at the top of the range.
xrp0    vdd   lo0   vss   sky130_fd_pr__res_high_po w=0.35 l=108
xrp1    vdd   lo1   vss   sky130_fd_pr__res_high_po w=0.35 l=108
xrp2    vdd   lo2   vss   sky130_fd_pr__res_high_po w=0.35 l=108
xrp3    vdd   lo3   vss   sky130_fd_pr__res_high_po w=0.35 l=108
xrp4    vdd   lo4   vss   sky130_fd_pr__res_high_po w=0.35 l=108
xrp5    vdd   lo5   vss   sky130_fd_pr__res_high_po w=0.35 l=108
xrp6    vdd   lo6   vss   sky130_fd_pr__res_high_po w=0.35 l=108
xrp7    vdd   lo7   vss   sky130_fd_pr__res_high_po w=0.35 l=108

.ends vco
