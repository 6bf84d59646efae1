receiver control search, VCO with its mixer load and a stepped control

* ----------------------------------------------------------------------------
* search.sp    tuning curve from one stepped transient
* ----------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@

* ----------------------------------------------------------------------------
* Supplies and control
* ----------------------------------------------------------------------------

vsupply  vdd      0        {vdd}
iib_mix  vdd      ib_mix   10u
iib_vco  vdd      ib_vco   10u

* one level a search point, through the pin's 10 kohm
vcontrol control  0        pwl(@CONTROL_STEPS@)
rcontrol control  vctrl    10k

* ----------------------------------------------------------------------------
* VCO with its mixer load
* ----------------------------------------------------------------------------

xvco     vctrl lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 ib_vco vdd 0 vco
xcore    gp gn sp sn lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 mix_ip mix_in mix_qp mix_qn tail 0 mixer_core
xbias    rf gp gn sp sn tail ib_mix vdd 0 mixer_bias
xload    mix_ip mix_in mix_qp mix_qn vdd 0 mixer_load
vrf      rf       0        0.55

* wire loads, from rxfe
@WIRE_LOADS@

* start the ring with a 110 fC kick (100 uA for 1 ns plus its edges) from the
* opposite phase into lo0; holding the two phases with .ic instead made the
* operating point fail gmin and source stepping at ff_cold, and the run fell
* back to a slow transient operating point
ikick    lo4 lo0 pulse(0 100u 0 0.1n 0.1n 1n 1)

.save v(lo0) v(lo4)

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran @STEP@ @STOP@ 0 @STEP@
wrdata search.txt v(lo0)-v(lo4)
.endc

.end
