model fit, LNA gain and compression with its real neighbours

* ----------------------------------------------------------------------------
* lna.sp    LNA gain and compression for the model fit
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
* Port
* ----------------------------------------------------------------------------

* the run rewrites the amplitude for each level
vemf    emf      vss      dc 0 ac 1 sin(0 @EMF_SMALL@ @CHANNEL@)
rsrc    emf      ant      50
cpad    ant      vss      1p

* ----------------------------------------------------------------------------
* LNA and neighbours
* ----------------------------------------------------------------------------

xlna    ant      lna_out  lna_out  ib_lna   vdd      vss  lna
xbias   lna_out  gp gn sp sn tail ib_mix vdd vss mixer_bias
xcore   gp gn sp sn lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 mix_ip mix_in mix_qp mix_qn tail vss mixer_core
xload   mix_ip mix_in mix_qp mix_qn vdd vss mixer_load
xpeak   lna_out  pk_out pk_ref pk_en pk_rst ib_pk vdd vss peak_detector

* switch gates at the LO crossing level of the mixer run
vlo0    lo0      vss      @GATE@
vlo1    lo1      vss      @GATE@
vlo2    lo2      vss      @GATE@
vlo3    lo3      vss      @GATE@
vlo4    lo4      vss      @GATE@
vlo5    lo5      vss      @GATE@
vlo6    lo6      vss      @GATE@
vlo7    lo7      vss      @GATE@

* receive mode
vpken   pk_en    vss      0
vpkrst  pk_rst   vss      0

* wire loads, from rxfe
@WIRE_LOADS@

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* small-signal gain at the channel
ac lin 1 @CHANNEL@ @CHANNEL@
wrdata lna_ac.txt v(ant) v(lna_out)

* one transient a level
tran @STEP@ @STOP@ 0 @STEP@
wrdata lna_level0.txt v(ant) v(lna_out)
alter @vemf[sin] = [ 0 @EMF_MIDDLE@ @CHANNEL@ ]
tran @STEP@ @STOP@ 0 @STEP@
wrdata lna_level1.txt v(ant) v(lna_out)
alter @vemf[sin] = [ 0 @EMF_LARGE@ @CHANNEL@ ]
tran @STEP@ @STOP@ 0 @STEP@
wrdata lna_level2.txt v(ant) v(lna_out)
.endc

.end
