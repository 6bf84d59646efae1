* vco.sp    VCO start-up, tuning range and LO shape

* ----------------------------------------------------------------------------
* Run settings
* ----------------------------------------------------------------------------

* up = 0 ramps the supply from zero, up = 1 starts with it on
* odd and even hold stages 1 and 3, and 2 and 4, high at the operating point
.param vc   = 0.3
.param up   = 0
.param odd  = 0
.param even = 0

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

vdd     vdd      0        pwl(0 {up*vdd} 10n {vdd})
vss     vss      0        0

* VCO supply current
vivco   vdd      vdd_vco  0

ibvco   vdd      ib_vco   10u
ibmix   vdd      ib_mix   10u

vctrl   vc_src   vss      {vc}
rctrl   vc_src   vctrl    10k

* ----------------------------------------------------------------------------
* VCO and its load
* ----------------------------------------------------------------------------

xvco    vctrl lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 ib_vco vdd_vco vss vco

xbias   rf gp gn sp sn tail ib_mix vdd vss mixer_bias
xcore   gp gn sp sn lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 mix_ip mix_in mix_qp mix_qn tail vss mixer_core
xload   mix_ip mix_in mix_qp mix_qn vdd vss mixer_load

* LNA output level in place of the LNA
vrf     rf_src   vss      0.45
rrf     rf_src   rf       500

* LO runs from the VCO to the core, as in rxfe
clo0    lo0      vss      12f
clo1    lo1      vss      12f
clo2    lo2      vss      12f
clo3    lo3      vss      12f
clo4    lo4      vss      12f
clo5    lo5      vss      12f
clo6    lo6      vss      12f
clo7    lo7      vss      12f

* ----------------------------------------------------------------------------
* Start-up kick
* ----------------------------------------------------------------------------

* The netlist is symmetric and stays at p = n when ramped from zero, so a
* seeded gaussian current breaks the symmetry. .noise at the ring's DC point
* refers 75 nA rms over 25 MHz to 5 GHz to this port, rounded up to 0.1 uA.
ikick   lo4      lo0      dc 0 trrandom(2 100p 0 0.1u 0)

* ----------------------------------------------------------------------------
* Latched state
* ----------------------------------------------------------------------------

* held only while the operating point is found, released at t = 0
.ic v(xvco.r0)={0.8*vdd*odd}  v(xvco.r4)={0.8*vdd*odd}  v(xvco.r1)={0.8*vdd*even} v(xvco.r5)={0.8*vdd*even}
.ic v(xvco.r2)={0.8*vdd*odd}  v(xvco.r6)={0.8*vdd*odd}  v(xvco.r3)={0.8*vdd*even} v(xvco.r7)={0.8*vdd*even}

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(lo0) v(lo1) v(lo2) v(lo3) v(lo4) v(lo5) v(lo6) v(lo7) i(vivco)

* supply ramp at both control ends
tran 20p 110n
wrdata vco_ramp_low.txt v(lo0) v(lo1) v(lo2) v(lo3) v(lo4) v(lo5) v(lo6) v(lo7) i(vivco)

alterparam vc=1.5
reset
tran 20p 110n
wrdata vco_ramp_high.txt v(lo0) v(lo1) v(lo2) v(lo3) v(lo4) v(lo5) v(lo6) v(lo7) i(vivco)

* both latched patterns at both control ends, supply up
alterparam up=1
alterparam vc=0.3
alterparam odd=1
alterparam even=0
reset
tran 20p 90n
wrdata vco_latch_low_a.txt v(lo0) v(lo4)

alterparam odd=0
alterparam even=1
reset
tran 20p 90n
wrdata vco_latch_low_b.txt v(lo0) v(lo4)

alterparam vc=1.5
reset
tran 20p 90n
wrdata vco_latch_high_b.txt v(lo0) v(lo4)

alterparam odd=1
alterparam even=0
reset
tran 20p 90n
wrdata vco_latch_high_a.txt v(lo0) v(lo4)
.endc

.end
