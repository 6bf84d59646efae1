* ----------------------------------------------------------------------------
* rxfe.spice    receive front end top level
* ----------------------------------------------------------------------------

.subckt rxfe ant vctrl bb_ip bb_in bb_qp bb_qn atest
+ ib_lna ib_mix ib_vco ib_bb ib_pk
+ tsel0 tsel1 tsel2 tsel3 tsel4 tsel5 tsel6 tsel7 pk_en pk_rst vdd vss

* ----------------------------------------------------------------------------
* RF path
* ----------------------------------------------------------------------------

xlna   ant lna_out lna_out ib_lna vdd vss lna
xbias  lna_out gp gn sp sn tail ib_mix vdd vss mixer_bias
xcore  gp gn sp sn lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 mix_ip mix_in mix_qp mix_qn tail vss mixer_core
xload  mix_ip mix_in mix_qp mix_qn vdd vss mixer_load

* ----------------------------------------------------------------------------
* LO
* ----------------------------------------------------------------------------

xvco   vctrl lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 ib_vco vdd vss vco

* ----------------------------------------------------------------------------
* Baseband
* ----------------------------------------------------------------------------

xbbi   mix_ip mix_in bb_ip bb_in ib_bb vdd vss bb_amp
xbbq   mix_qp mix_qn bb_qp bb_qn ib_bb vdd vss bb_amp

* ----------------------------------------------------------------------------
* Test path
* ----------------------------------------------------------------------------

xpeak  lna_out pk_out pk_ref pk_en pk_rst ib_pk vdd vss peak_detector
xmux   pk_out pk_ref bb_ip bb_in bb_qp bb_qn mix_ip vctrl
+      tsel0 tsel1 tsel2 tsel3 tsel4 tsel5 tsel6 tsel7 atest vdd vss test_mux

* ----------------------------------------------------------------------------
* Wire load estimates between blocks
* ----------------------------------------------------------------------------

* Every schematic leaf carries the loads of its own wiring, and the extraction
* of mixer_core holds the core's (the LO bus, gp, gn, sp, sn and the mixer
* outputs inside it), so only the runs between blocks are estimated here.
* benches/receiver.py reads the lines below as they stand, so each stays one
* capacitor to vss on one line.

* LO from the VCO to the core's bus, about 150 um a phase on metal 2 and 3
clo0   lo0     vss 12f
clo1   lo1     vss 12f
clo2   lo2     vss 12f
clo3   lo3     vss 12f
clo4   lo4     vss 12f
clo5   lo5     vss 12f
clo6   lo6     vss 12f
clo7   lo7     vss 12f

* LNA output to the coupling capacitor and the detector
clna   lna_out vss 15f

* coupling and AC-ground capacitors, bleed sources and tail bias to the core
cgp    gp      vss 5f
cgn    gn      vss 5f
csp    sp      vss 5f
csn    sn      vss 5f
ctail  tail    vss 5f

* core to the loads and the baseband inputs
cmip   mix_ip  vss 10f
cmin   mix_in  vss 10f
cmqp   mix_qp  vss 10f
cmqn   mix_qn  vss 10f

* detector to the mux
cpko   pk_out  vss 5f
cpkr   pk_ref  vss 5f

.ends rxfe
