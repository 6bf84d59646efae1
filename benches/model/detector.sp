model fit, peak detector on the LNA output read through the test mux

* ----------------------------------------------------------------------------
* detector.sp    peak detector levels and settling for the model fit
* ----------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

vdd     vdd      0        {vdd}
vss     vss      0        0

iblna   vdd      ib_lna   10u
ibmix   vdd      ib_mix   10u
ibpk    vdd      ib_pk    10u

* ----------------------------------------------------------------------------
* Port, no tone, then a low and a high level
* ----------------------------------------------------------------------------

bemf    emf      vss      v = (time < @LOW_START@ ? 0 : (time < @HIGH_START@ ? @EMF_LOW@ : @EMF_HIGH@)) * sin(2*pi*@CHANNEL@*time)
rsrc    emf      ant      50
cpad    ant      vss      1p

* ----------------------------------------------------------------------------
* LNA, detector and neighbours
* ----------------------------------------------------------------------------

xlna    ant      lna_out  lna_out  ib_lna   vdd      vss  lna
xbias   lna_out  gp gn sp sn tail ib_mix vdd vss mixer_bias
xcore   gp gn sp sn lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 mix_ip mix_in mix_qp mix_qn tail vss mixer_core
xload   mix_ip mix_in mix_qp mix_qn vdd vss mixer_load
xpeak   lna_out  pk_out pk_ref pk_en pk_rst ib_pk vdd vss peak_detector

* pk_out onto the loaded pin, as in test mode
xmux    pk_out pk_ref mix_ip mix_ip mix_ip mix_ip mix_ip vctrl
+       tsel0 tsel1 tsel2 tsel3 tsel4 tsel5 tsel6 tsel7 atest vdd vss test_mux
vctrl   vctrl    vss      0.9
catest  atest    vss      10p
ratest  atest    vss      1meg

vlo0    lo0      vss      @GATE@
vlo1    lo1      vss      @GATE@
vlo2    lo2      vss      @GATE@
vlo3    lo3      vss      @GATE@
vlo4    lo4      vss      @GATE@
vlo5    lo5      vss      @GATE@
vlo6    lo6      vss      @GATE@
vlo7    lo7      vss      @GATE@

vtsel0  tsel0    vss      {vdd}
vtsel1  tsel1    vss      0
vtsel2  tsel2    vss      0
vtsel3  tsel3    vss      0
vtsel4  tsel4    vss      0
vtsel5  tsel5    vss      0
vtsel6  tsel6    vss      0
vtsel7  tsel7    vss      0
vpken   pk_en    vss      {vdd}
vpkrst  pk_rst   vss      0

* wire loads, from rxfe
@WIRE_LOADS@

.save v(ant) v(lna_out) v(pk_out) v(pk_ref)

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran @STEP@ @STOP@ 0 @STEP@
wrdata detector.txt v(ant) v(lna_out) v(pk_out) v(pk_ref)
.endc

.end
