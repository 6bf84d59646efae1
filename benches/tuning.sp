VCO alone, control pin current, tuning range, start-up and LO shape

* ----------------------------------------------------------------------------
* tuning.sp    VCO pin current, range and start-up with its load
* ----------------------------------------------------------------------------

.include $ROOT/circuits/mixer_bias.spice
.include $ROOT/circuits/mixer_load.spice

* ----------------------------------------------------------------------------
* Run settings
* ----------------------------------------------------------------------------

* sweep = 1 adds a run with the control stepped by 0.1 V for the VCO gain
.param vc       = 0.3
.param stepping = 0
.param sweep    = 0
.csparam sweep  = {sweep}

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

* The DC value holds the full supply for the pin current sweep. The transients
* still start from the ramp at 0 V.
vdd     vdd      0        dc {vdd} pwl(0 0 10n {vdd})
vss     vss      0        0

* VCO supply current
vivco   vdd      vdd_vco  0

ibvco   vdd      ib_vco   10u
ibmix   vdd      ib_mix   10u

vctrl   vc_step  vss      {vc}
vstep   vc_src   vc_step  pwl(0 0
+ 60n 0 60.5n {0.1*stepping}
+ 90n {0.1*stepping} 90.5n {0.2*stepping}
+ 120n {0.2*stepping} 120.5n {0.3*stepping}
+ 150n {0.3*stepping} 150.5n {0.4*stepping}
+ 180n {0.4*stepping} 180.5n {0.5*stepping}
+ 210n {0.5*stepping} 210.5n {0.6*stepping}
+ 240n {0.6*stepping} 240.5n {0.7*stepping}
+ 270n {0.7*stepping} 270.5n {0.8*stepping}
+ 300n {0.8*stepping} 300.5n {0.9*stepping}
+ 330n {0.9*stepping} 330.5n {1.0*stepping}
+ 360n {1.0*stepping} 360.5n {1.1*stepping}
+ 390n {1.1*stepping} 390.5n {1.2*stepping})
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

* Seeded gaussian current that breaks the symmetry of the ramped netlist,
* sized as in the vco bench
ikick   lo4      lo0      dc 0 trrandom(2 100p 0 0.1u 0)

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* control pin current at full supply
save i(vctrl)
dc vctrl 0.3 1.5 0.6
wrdata vctrl_pin.txt i(vctrl)

save v(lo0) v(lo1) v(lo2) v(lo3) v(lo4) v(lo5) v(lo6) v(lo7) i(vivco)

* supply ramp at both control ends
tran 20p 110n
wrdata vco_ramp_low.txt v(lo0) v(lo1) v(lo2) v(lo3) v(lo4) v(lo5) v(lo6) v(lo7) i(vivco)

alterparam vc=1.5
reset
tran 20p 110n
wrdata vco_ramp_high.txt v(lo0) v(lo1) v(lo2) v(lo3) v(lo4) v(lo5) v(lo6) v(lo7) i(vivco)

* control stepped from 0.3 to 1.5 V, 30 ns a step
if sweep > 0
  alterparam vc=0.3
  alterparam stepping=1
  reset
  save v(lo0) v(lo4) v(vc_src)
  tran 20p 420n
  wrdata vco_sweep.txt v(lo0) v(lo4) v(vc_src)
end
.endc

.end
