model fit, baseband amplifier and mixer output with held switch gates

* ----------------------------------------------------------------------------
* baseband.sp    baseband gain and pole, mixer load and mux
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
ibbb    vdd      ib_bb    10u
ibpk    vdd      ib_pk    10u

vemf    emf      vss      0
rsrc    emf      ant      50
cpad    ant      vss      1p

* ----------------------------------------------------------------------------
* Front end with the switch gates held at the LO crossing level
* ----------------------------------------------------------------------------

xlna    ant      lna_out  lna_out  ib_lna   vdd      vss  lna
xbias   lna_out  gp gn sp sn tail ib_mix vdd vss mixer_bias
xcore   gp gn sp sn lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 mix_ip mix_in mix_qp mix_qn tail vss mixer_core
xload   mix_ip mix_in mix_qp mix_qn vdd vss mixer_load
xpeak   lna_out  pk_out pk_ref pk_en pk_rst ib_pk vdd vss peak_detector

vlo0    lo0      vss      @GATE@
vlo1    lo1      vss      @GATE@
vlo2    lo2      vss      @GATE@
vlo3    lo3      vss      @GATE@
vlo4    lo4      vss      @GATE@
vlo5    lo5      vss      @GATE@
vlo6    lo6      vss      @GATE@
vlo7    lo7      vss      @GATE@

* current into the mixer outputs for their impedance
iload   mix_ip   mix_in   dc 0 ac 0

* ----------------------------------------------------------------------------
* Baseband amplifiers and pin loads
* ----------------------------------------------------------------------------

* Differential drive in series with the I inputs. The swept source moves the
* input common mode by half the difference, and the odd part of the
* transfer drops that.
vinjip  mix_ip   in_ip    dc 0 ac 0.5
vinjin  mix_in   in_in    dc 0 ac 0.5 180
xbbi    in_ip    in_in    bb_ip bb_in ib_bb vdd vss bb_amp
xbbq    mix_qp   mix_qn   bb_qp bb_qn ib_bb vdd vss bb_amp
xmux    pk_out pk_ref bb_ip bb_in bb_qp bb_qn mix_ip vctrl
+       tsel0 tsel1 tsel2 tsel3 tsel4 tsel5 tsel6 tsel7 atest vdd vss test_mux
vctrl   vctrl    vss      0.9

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

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let mix_level = v(mix_ip)
let bb_level = (v(bb_ip)+v(bb_in))/2
wrdata baseband_op.txt mix_level bb_level

* amplifier gain and pole
ac lin 1 @LOW@ @LOW@
wrdata baseband_low.txt v(bb_ip)-v(bb_in)
ac lin 1 @SPOT@ @SPOT@
wrdata baseband_spot.txt v(bb_ip)-v(bb_in)

* mixer output impedance, for its pole
alter vinjip acmag = 0
alter vinjin acmag = 0
alter iload acmag = 1
ac lin 1 @SPOT@ @SPOT@
wrdata load_spot.txt v(mix_ip)-v(mix_in)
ac lin 1 @HIGH@ @HIGH@
wrdata load_high.txt v(mix_ip)-v(mix_in)

* mux on resistance, mix_ip onto the loaded pin
alter vtsel6 = @VDD@
op
let mux_in = v(mix_ip)
let mux_out = v(atest)
wrdata mux_op.txt mux_in mux_out
.endc

.end
