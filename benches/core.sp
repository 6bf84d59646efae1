mixer core I/Q phase with a bench eight-phase LO

* ----------------------------------------------------------------------------
* core.sp    mixer core I/Q phase with its real neighbours
* ----------------------------------------------------------------------------

.include $ROOT/circuits/mixer_bias.spice
.include $ROOT/circuits/mixer_load.spice
.include $ROOT/circuits/bb_amp.spice

* ----------------------------------------------------------------------------
* Run settings
* ----------------------------------------------------------------------------

.param f_lo     = {channel_mhz*1e6/2}
.param f_rf     = {channel_mhz*1e6 + 5e6}
.param period   = {1/f_lo}

* Edge and levels of the ring's inner node. Through the output RC and the
* switch gates they give an LO close to the VCO's at tt near 217 MHz, with a
* 40 degree top, 115 degree edges and a 1.25 V high level.
.param edge     = {period*15/360}
.param low      = 0.1
.param high     = 1.4

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

vdd     vdd      0        {vdd}
vss     vss      0        0

ibmix   vdd      ib_mix   10u
ibbb    vdd      ib_bb    10u

* ----------------------------------------------------------------------------
* Eight-phase LO
* ----------------------------------------------------------------------------

* The delays are one period early so that every phase starts in its steady
* cycle and the operating point is not taken with every switch off.
vlo0    src0     vss      pulse({low} {high} {0*period/8-period} {edge} {edge} {period/2-edge} {period})
vlo1    src1     vss      pulse({low} {high} {1*period/8-period} {edge} {edge} {period/2-edge} {period})
vlo2    src2     vss      pulse({low} {high} {2*period/8-period} {edge} {edge} {period/2-edge} {period})
vlo3    src3     vss      pulse({low} {high} {3*period/8-period} {edge} {edge} {period/2-edge} {period})
vlo4    src4     vss      pulse({low} {high} {4*period/8-period} {edge} {edge} {period/2-edge} {period})
vlo5    src5     vss      pulse({low} {high} {5*period/8-period} {edge} {edge} {period/2-edge} {period})
vlo6    src6     vss      pulse({low} {high} {6*period/8-period} {edge} {edge} {period/2-edge} {period})
vlo7    src7     vss      pulse({low} {high} {7*period/8-period} {edge} {edge} {period/2-edge} {period})

* VCO output path, 10 kohm and 50 fF a phase
rlo0    src0     lo0      10k
rlo1    src1     lo1      10k
rlo2    src2     lo2      10k
rlo3    src3     lo3      10k
rlo4    src4     lo4      10k
rlo5    src5     lo5      10k
rlo6    src6     lo6      10k
rlo7    src7     lo7      10k

clo0    lo0      vss      50f
clo1    lo1      vss      50f
clo2    lo2      vss      50f
clo3    lo3      vss      50f
clo4    lo4      vss      50f
clo5    lo5      vss      50f
clo6    lo6      vss      50f
clo7    lo7      vss      50f

* ----------------------------------------------------------------------------
* RF drive
* ----------------------------------------------------------------------------

* Port EMF of 1 mV, halved at the matched input and raised 19 dB by the LNA.
* 235 ohm is the LNA output resistance at 439 MHz, and 0.72 V its output level
* at tt.
vrf     rf_src   vss      sin(0.72 4.5m {f_rf})
rrf     rf_src   rf       235

* ----------------------------------------------------------------------------
* Core and neighbours
* ----------------------------------------------------------------------------

xbias   rf gp gn sp sn tail ib_mix vdd vss mixer_bias
xcore   gp gn sp sn lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 mix_ip mix_in mix_qp mix_qn tail vss mixer_core
xload   mix_ip mix_in mix_qp mix_qn vdd vss mixer_load
xbbi    mix_ip mix_in bb_ip bb_in ib_bb vdd vss bb_amp
xbbq    mix_qp mix_qn bb_qp bb_qn ib_bb vdd vss bb_amp

* baseband pin loads
cbbip   bb_ip    vss      1p
cbbin   bb_in    vss      1p
cbbqp   bb_qp    vss      1p
cbbqn   bb_qn    vss      1p

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------

* 50 ns of settling and one period of the 5 MHz offset
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rf) v(mix_ip) v(mix_in) v(mix_qp) v(mix_qn) v(lo0) v(lo1) v(lo2) v(lo3) v(lo4) v(lo5) v(lo6) v(lo7)
tran 20p 255n 0 20p
wrdata core.txt v(rf) v(mix_ip) v(mix_in) v(mix_qp) v(mix_qn) v(lo0) v(lo1) v(lo2) v(lo3) v(lo4) v(lo5) v(lo6) v(lo7)
.endc

.end
