receiver transient, rxfe from the antenna port to the baseband pins

* ----------------------------------------------------------------------------
* receiver.sp    LO, leakage and conversion of the whole front end
* ----------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@
.include @TOP_LEVEL@

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

* bias currents are drawn from vdd, so that the supply counts them
vsupply  vdd      0        {vdd}
iib_lna  vdd      ib_lna   10u
iib_mix  vdd      ib_mix   10u
iib_vco  vdd      ib_vco   10u
iib_bb   vdd      ib_bb    10u
iib_pk   vdd      ib_pk    10u

* ----------------------------------------------------------------------------
* Port and control
* ----------------------------------------------------------------------------

* the tone starts after the leakage window
vsource  source   0        sin(0 @EMF_PEAK@ @TONE@ @TONE_START@)
rsource  source   ant      50
cpad     ant      0        1p

vcontrol control  0        @VCTRL@
rcontrol control  vctrl    10k

* ----------------------------------------------------------------------------
* Receive mode and pin loads
* ----------------------------------------------------------------------------

vtsel0   tsel0    0        0
vtsel1   tsel1    0        0
vtsel2   tsel2    0        0
vtsel3   tsel3    0        0
vtsel4   tsel4    0        0
vtsel5   tsel5    0        0
vtsel6   tsel6    0        0
vtsel7   tsel7    0        0
vpk_en   pk_en    0        0
vpk_rst  pk_rst   0        0

cbb_ip   bb_ip    0        1p
cbb_in   bb_in    0        1p
cbb_qp   bb_qp    0        1p
cbb_qn   bb_qn    0        1p
catest   atest    0        10p
ratest   atest    0        1meg

* ----------------------------------------------------------------------------
* Front end
* ----------------------------------------------------------------------------

xdut     ant vctrl bb_ip bb_in bb_qp bb_qn atest ib_lna ib_mix ib_vco ib_bb ib_pk
+        tsel0 tsel1 tsel2 tsel3 tsel4 tsel5 tsel6 tsel7 pk_en pk_rst vdd 0 rxfe

* start the ring with a 110 fC kick (100 uA for 1 ns plus its edges) from the
* opposite phase into lo0; holding the two phases with .ic instead made the
* operating point fail gmin and source stepping at ff_cold, and the run fell
* back to a slow transient operating point
ikick    xdut.lo4 xdut.lo0 pulse(0 100u 0 0.1n 0.1n 1n 1)

.save v(ant) v(xdut.mix_ip) v(xdut.mix_in) v(xdut.mix_qp) v(xdut.mix_qn)
+     v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) i(vsupply)
+     v(xdut.lo0) v(xdut.lo1) v(xdut.lo2) v(xdut.lo3)
+     v(xdut.lo4) v(xdut.lo5) v(xdut.lo6) v(xdut.lo7)

* vds and vdsat of one gm device a side and of the tail
@MARGIN_SAVES@

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran @STEP@ @STOP@ 0 @STEP@
@MARGINS@
wrdata @OUTPUT@ v(ant) v(xdut.mix_ip) v(xdut.mix_in) v(xdut.mix_qp) v(xdut.mix_qn)
+ v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn) i(vsupply)
+ v(xdut.lo0) v(xdut.lo1) v(xdut.lo2) v(xdut.lo3) v(xdut.lo4) v(xdut.lo5) v(xdut.lo6) v(xdut.lo7)
+ margin_gm_p margin_gm_n margin_tail
.endc

.end
