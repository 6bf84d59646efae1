receiver fixture, RF .noise with one switch fully on per node

* ----------------------------------------------------------------------------
* fixture_rf.sp    RF path noise at the channel
* ----------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

vsupply  vdd      0        {vdd}
iib_lna  vdd      ib_lna   10u
iib_mix  vdd      ib_mix   10u
iib_vco  vdd      ib_vco   10u
iib_bb   vdd      ib_bb    10u
iib_pk   vdd      ib_pk    10u

* ----------------------------------------------------------------------------
* Port
* ----------------------------------------------------------------------------

* the source resistor at 290 K, the noise figure's reference
vsource  source   0        0 ac 1
rsource  source   ant      50 temp=16.85
cpad     ant      0        1p

* ----------------------------------------------------------------------------
* RF path, with the core outputs sensed
* ----------------------------------------------------------------------------

xlna     ant lna_out lna_out ib_lna vdd 0 lna
xbias    lna_out gp gn sp sn tail ib_mix vdd 0 mixer_bias
xcore    gp gn sp sn lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 core_ip core_in core_qp core_qn tail 0 mixer_core
xload    mix_ip mix_in mix_qp mix_qn vdd 0 mixer_load
vsenseip mix_ip   core_ip  0
vsensein mix_in   core_in  0
vsenseqp mix_qp   core_qp  0
vsenseqn mix_qn   core_qn  0

* differential test current into the mixer outputs, for their load
iloadi   mix_ip   mix_in   dc 0 ac 0

* lo0 at the LO high level and the other gates at its low level
vglo0    lo0      0        @GATE0@
vglo1    lo1      0        @GATE1@
vglo2    lo2      0        @GATE2@
vglo3    lo3      0        @GATE3@
vglo4    lo4      0        @GATE4@
vglo5    lo5      0        @GATE5@
vglo6    lo6      0        @GATE6@
vglo7    lo7      0        @GATE7@

* ----------------------------------------------------------------------------
* Baseband amplifiers, fed in series with the mixer outputs
* ----------------------------------------------------------------------------

vinjip   mix_ip   in_ip    0 ac 0.5
vinjin   mix_in   in_in    0 ac 0.5 180
vinjqp   mix_qp   in_qp    0 ac 0.5
vinjqn   mix_qn   in_qn    0 ac 0.5 180
xbbi     in_ip in_in bb_ip bb_in ib_bb vdd 0 bb_amp
xbbq     in_qp in_qn bb_qp bb_qn ib_bb vdd 0 bb_amp

* ----------------------------------------------------------------------------
* Test path, receive mode and pin loads
* ----------------------------------------------------------------------------

xpeak    lna_out pk_out pk_ref pk_en pk_rst ib_pk vdd 0 peak_detector
xmux     pk_out pk_ref bb_ip bb_in bb_qp bb_qn mix_ip hold
+        tsel0 tsel1 tsel2 tsel3 tsel4 tsel5 tsel6 tsel7 atest vdd 0 test_mux
vhold    hold     0        0.9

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

* wire loads, from rxfe
@WIRE_LOADS@

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set sqrnoise

op
@MARGINS@
wrdata fixture_rf_op.txt gpm gnm tlm
noise v(sp,sn) vsource lin 1 @CHANNEL@ @CHANNEL@ 1
print inoise_spectrum > fixture_noise_rf.txt
.endc

.end
