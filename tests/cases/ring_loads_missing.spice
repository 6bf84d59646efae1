* ring missing the load on r5

.subckt vco_stage inp inn outp outn vring vdd vss
cdecoy  outp  vss   4f
.ends vco_stage

.subckt vco vctrl lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 ib vdd vss
xs1     r7    r3    r0    r4    vring vdd   vss   vco_stage
xs2     r0    r4    r1    r5    vring vdd   vss   vco_stage
xs3     r1    r5    r2    r6    vring vdd   vss   vco_stage
xs4     r2    r6    r3    r7    vring vdd   vss   vco_stage
cwr0    r0    vss   4f       $ 40 um metal 1
cwr1    r1    vss   4f       $ 40 um metal 1
cwr2    r2    vss   4f       $ 40 um metal 1
cwr3    r3    vss   4f       $ 40 um metal 1
CWR4    R4    VSS   4F       $ 40 um metal 1
cwr6    r6    vss   4f       $ 40 um metal 1
cwr7    r7    vss   4f       $ 40 um metal 1
cwring  vring vss   20f      $ 100 um strap of metal 2
.ends vco

cr3     r3    vss   1p
