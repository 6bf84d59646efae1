* ----------------------------------------------------------------------------
* load.sp    VCO with the tuning bench's load, for the phase-noise decks
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

* dc for the .noise decks, the ramp for the transients
vdd     vdd      0        dc {vdd} pwl(0 0 10n {vdd})
vss     vss      0        0

vivco   vdd      vdd_vco  0
ibvco   vdd      ib_vco   10u
ibmix   vdd      ib_mix   10u

vctrl   vc_src   vss      dc {vc} ac 1
rctrl   vc_src   vctrl    10k

* ----------------------------------------------------------------------------
* VCO and its load
* ----------------------------------------------------------------------------

xvco    vctrl lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 ib_vco vdd_vco vss vco

xbias   rf gp gn sp sn tail ib_mix vdd vss mixer_bias
xcore   gp gn sp sn lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 mix_ip mix_in mix_qp mix_qn tail vss mixer_core
xload   mix_ip mix_in mix_qp mix_qn vdd vss mixer_load

vrf     rf_src   vss      0.45
rrf     rf_src   rf       500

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

* One fixed pulse rather than the tuning bench's gaussian current, which
* keeps running and would add its own noise to every settled run.
ikick   lo4      lo0      pwl(0 0 8n 0 8.2n 10u 8.4n 0)
