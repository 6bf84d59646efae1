LNA input match and loop phase margin with its real neighbours

* ----------------------------------------------------------------------------
* lna.sp    LNA match, gain and loop stability
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

* the LNA has a source of its own, so idd holds its current alone
vdd     vdd      0        {vdd}
vlna    vdd_lna  0        {vdd}
vss     vss      0        0

iblna   vdd      ib_lna   10u
ibmix   vdd      ib_mix   10u
ibpk    vdd      ib_pk    10u

* ----------------------------------------------------------------------------
* Port
* ----------------------------------------------------------------------------

vemf    emf      vss      dc 0 ac 1
rsrc    emf      ant      50
cpad    ant      vss      1p

* ----------------------------------------------------------------------------
* LNA with its loop broken at fb
* ----------------------------------------------------------------------------

* the probe closes the loop at DC and for the S11 run
xlna    ant      lna_out  fb       ib_lna   vdd_lna  vss  lna
vprobe  fb       lna_out  dc 0 ac 0
iinj    vss      lna_out  dc 0 ac 0

* ----------------------------------------------------------------------------
* Neighbours
* ----------------------------------------------------------------------------

xbias   lna_out  gp gn sp sn tail ib_mix vdd vss mixer_bias
xcore   gp gn sp sn lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 mix_ip mix_in mix_qp mix_qn tail vss mixer_core
xload   mix_ip mix_in mix_qp mix_qn vdd vss mixer_load
xpeak   lna_out  pk_out pk_ref pk_en pk_rst ib_pk vdd vss peak_detector

* switch gates held near the LO high level
vlo0    lo0      vss      1.0
vlo1    lo1      vss      1.0
vlo2    lo2      vss      1.0
vlo3    lo3      vss      1.0
vlo4    lo4      vss      1.0
vlo5    lo5      vss      1.0
vlo6    lo6      vss      1.0
vlo7    lo7      vss      1.0

vpken   pk_en    vss      0
vpkrst  pk_rst   vss      0

* wire loads as in rxfe
clna    lna_out  vss      15f
cgp     gp       vss      5f
cgn     gn       vss      5f
csp     sp       vss      5f
csn     sn       vss      5f
ctail   tail     vss      5f
cmip    mix_ip   vss      10f
cmin    mix_in   vss      10f
cmqp    mix_qp   vss      10f
cmqn    mix_qn   vss      10f
cpko    pk_out   vss      5f
cpkr    pk_ref   vss      5f

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let idd = -i(vlna)
wrdata lna_op.txt idd

* input match and gain, loop closed
ac lin 33 402meg 434meg
wrdata lna_s11.txt v(emf) v(ant) v(lna_out)

* loop gain, voltage injection
alter vemf acmag = 0
alter vprobe acmag = 1
ac dec 40 100k 100g
wrdata lna_loop_v.txt v(lna_out) v(fb)

* loop gain, current injection
alter vprobe acmag = 0
alter iinj acmag = 1
ac dec 40 100k 100g
let ifwd = -i(vprobe)
wrdata lna_loop_i.txt ifwd
.endc

.end
