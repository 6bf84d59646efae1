* The cells of bench tuning
* vco
.subckt vco_stage inp inn outp outn vring vdd vss
xn outn inp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
xp outn inp vring vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5
.ends vco_stage

.subckt vco vctrl lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 ib vdd vss
xs1 r7 r3 r0 r4 vring vdd vss vco_stage
xs2 r0 r4 r1 r5 vring vdd vss vco_stage
xs3 r1 r5 r2 r6
+ vring vdd vss vco_stage
xpring vring pd vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=0.5
cwring vring vss 20f
.ends vco
