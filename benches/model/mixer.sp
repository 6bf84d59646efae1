model fit, mixer conversion with the VCO and its real neighbours

* ----------------------------------------------------------------------------
* mixer.sp    mixer conversion and compression for the model fit
* ----------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

vdd     vdd      0        {vdd}
vss     vss      0        0

ibmix   vdd      ib_mix   10u
ibvco   vdd      ib_vco   10u
ibbb    vdd      ib_bb    10u
ibpk    vdd      ib_pk    10u

* ----------------------------------------------------------------------------
* Drive at lna_out
* ----------------------------------------------------------------------------

* The LNA's output resistance and its DC level. The large tone starts a whole
* number of tone periods after the small one, so the two add in phase.
vsmall  drive    mid      sin(@RF_LEVEL@ @RF_SMALL@ @TONE@ @SMALL_START@)
vlarge  mid      vss      sin(0 @RF_LARGE@ @TONE@ @LARGE_START@)
rout    drive    lna_out  235

vctl    control  vss      @VCTRL@
rctl    control  vctrl    10k

* ----------------------------------------------------------------------------
* Mixer, VCO and neighbours
* ----------------------------------------------------------------------------

xvco    vctrl lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 ib_vco vdd vss vco
xbias   lna_out  gp gn sp sn tail ib_mix vdd vss mixer_bias
xcore   gp gn sp sn lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 mix_ip mix_in mix_qp mix_qn tail vss mixer_core
xload   mix_ip mix_in mix_qp mix_qn vdd vss mixer_load
xbbi    mix_ip mix_in bb_ip bb_in ib_bb vdd vss bb_amp
xbbq    mix_qp mix_qn bb_qp bb_qn ib_bb vdd vss bb_amp
xpeak   lna_out  pk_out pk_ref pk_en pk_rst ib_pk vdd vss peak_detector
xmux    pk_out pk_ref bb_ip bb_in bb_qp bb_qn mix_ip vctrl
+       tsel0 tsel1 tsel2 tsel3 tsel4 tsel5 tsel6 tsel7 atest vdd vss test_mux

* receive mode and pin loads
vtsel0  tsel0    vss      0
vtsel1  tsel1    vss      0
vtsel2  tsel2    vss      0
vtsel3  tsel3    vss      0
vtsel4  tsel4    vss      0
vtsel5  tsel5    vss      0
vtsel6  tsel6    vss      0
vtsel7  tsel7    vss      0
vpken   pk_en    vss      0
vpkrst  pk_rst   vss      0
cbip    bb_ip    vss      1p
cbin    bb_in    vss      1p
cbqp    bb_qp    vss      1p
cbqn    bb_qn    vss      1p
catest  atest    vss      10p
ratest  atest    vss      1meg

* wire loads, from rxfe
@WIRE_LOADS@

* start the ring with a 110 fC kick (100 uA for 1 ns plus its edges) from the
* opposite phase into lo0; holding the two phases with .ic instead made the
* operating point fail gmin and source stepping at ff_cold, and the run fell
* back to a slow transient operating point
ikick    lo4 lo0 pulse(0 100u 0 0.1n 0.1n 1n 1)

.save v(lna_out) v(mix_ip) v(mix_in) v(mix_qp) v(mix_qn)
+     v(lo0) v(lo1) v(lo2) v(lo3) v(lo4) v(lo5) v(lo6) v(lo7)

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran @STEP@ @STOP@ 0 @STEP@
wrdata mixer.txt v(lna_out) v(mix_ip) v(mix_in) v(mix_qp) v(mix_qn)
+ v(lo0) v(lo1) v(lo2) v(lo3) v(lo4) v(lo5) v(lo6) v(lo7)
.endc

.end
