testpath, mux scan and peak detector on rxfe

* ----------------------------------------------------------------------------
* testpath.sp    test mux and peak detector bench
* ----------------------------------------------------------------------------

* port tone, open-circuit amplitude for -40 and -25 dBm available
.param f_rf   = 418e6
.param a_low  = 6.32m
.param a_high = 35.6m
.param t_low  = 860n
.param t_high = 1030n

* Select slots. The baseband inputs and mix_ip come first, before the tone
* disturbs them, and pk_out and pk_ref last with the -25 dBm tone still on,
* so that a swap of the two shows as an atest error. The vctrl slot runs
* while the detector is read with the tone on. The bb_ip and vctrl slots are
* long because the 10 pF on atest pulls the selected node, which recovers
* only through its own source (the baseband pole, the 10 kohm vctrl feed),
* and the pk_out slot because atest comes down from vctrl through a follower
* that sinks only 5 uA.
.param s2     = 60n
.param s3     = 460n
.param s4     = 580n
.param s5     = 670n
.param s6     = 760n
.param s7     = 860n
.param s0     = 1260n
.param s1     = 1520n
.param s8     = 1640n

* ----------------------------------------------------------------------------
* Device
* ----------------------------------------------------------------------------

.include circuits/rxfe.spice

xdut    ant vctrl bb_ip bb_in bb_qp bb_qn atest
+       ib_lna ib_mix ib_vco ib_bb ib_pk
+       tsel0 tsel1 tsel2 tsel3 tsel4 tsel5 tsel6 tsel7 pk_en pk_rst vdd 0 rxfe

* ----------------------------------------------------------------------------
* Supply, bias pins and port loads
* ----------------------------------------------------------------------------

vdd     vdd     0       {vdd}
iiblna  vdd     ib_lna  10u
iibmix  vdd     ib_mix  10u
iibvco  vdd     ib_vco  10u
iibbb   vdd     ib_bb   10u
iibpk   vdd     ib_pk   10u

bsrc    src     0       v = (time < {t_low} ? 0 : (time < {t_high} ? {a_low} : {a_high})) * sin(2*pi*{f_rf}*time)
rsrc    src     ant     50
cpad    ant     0       1p

vctl    ctls    0       0.9
rctl    ctls    vctrl   10k

cbip    bb_ip   0       1p
cbin    bb_in   0       1p
cbqp    bb_qp   0       1p
cbqn    bb_qn   0       1p

catest  atest   0       10p
ratest  atest   0       1meg

* ----------------------------------------------------------------------------
* Test controls
* ----------------------------------------------------------------------------

* Each select rises 2 ns into its slot and falls 3 ns before the next, so that
* two gates are never on together.
vsel0   sel0s   0       pwl(0 0 {s0+2n} 0 {s0+3n} {vdd} {s1-4n} {vdd} {s1-3n} 0)
vsel1   sel1s   0       pwl(0 0 {s1+2n} 0 {s1+3n} {vdd} {s8-4n} {vdd} {s8-3n} 0)
vsel2   sel2s   0       pwl(0 0 {s2+2n} 0 {s2+3n} {vdd} {s3-4n} {vdd} {s3-3n} 0)
vsel3   sel3s   0       pwl(0 0 {s3+2n} 0 {s3+3n} {vdd} {s4-4n} {vdd} {s4-3n} 0)
vsel4   sel4s   0       pwl(0 0 {s4+2n} 0 {s4+3n} {vdd} {s5-4n} {vdd} {s5-3n} 0)
vsel5   sel5s   0       pwl(0 0 {s5+2n} 0 {s5+3n} {vdd} {s6-4n} {vdd} {s6-3n} 0)
vsel6   sel6s   0       pwl(0 0 {s6+2n} 0 {s6+3n} {vdd} {s7-4n} {vdd} {s7-3n} 0)
vsel7   sel7s   0       pwl(0 0 {s7+2n} 0 {s7+3n} {vdd} {s0-4n} {vdd} {s0-3n} 0)
vpken   pkens   0       pwl(0 0 5n 0 6n {vdd})
* One reset before each of the three readings. The zero reading with no tone
* is taken away from the other two, which cancels the follower offset, near
* 14 mV (1 sigma) with mismatch against 2 mV of signal at -40 dBm. The zero
* pass runs during the bb_ip slot, since the detector has settled from its
* enable by 200 ns.
vpkrst  pkrsts  0       pwl(0 0 300n 0 301n {vdd} 320n {vdd} 321n 0 870n 0 871n {vdd} 890n {vdd} 891n 0
+                           1040n 0 1041n {vdd} 1060n {vdd} 1061n 0)

rsel0   sel0s   tsel0   200
rsel1   sel1s   tsel1   200
rsel2   sel2s   tsel2   200
rsel3   sel3s   tsel3   200
rsel4   sel4s   tsel4   200
rsel5   sel5s   tsel5   200
rsel6   sel6s   tsel6   200
rsel7   sel7s   tsel7   200
rpken   pkens   pk_en   200
rpkrst  pkrsts  pk_rst  200

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------

* Truncation-error tolerance of 40 against the default 7. At the default the
* ring's edges made 29 % of the timesteps fail and be retried, while every
* figure here is a level averaged over whole LO periods.
.option trtol=40

.control
set num_threads=1
save v(atest) v(xdut.pk_out) v(xdut.pk_ref) v(bb_ip) v(bb_in) v(bb_qp) v(bb_qn)
+    v(xdut.mix_ip) v(vctrl) v(xdut.lo0)
tran 0.1n 1640n 0 0.1n

* mux idle with every node at its rest level
meas tran idle_max max v(atest) from=10n to=55n
meas tran idle_min min v(atest) from=10n to=55n

* Every reading is an average over seven VCO periods that end before its
* slot does, so that the LO ripple drops out.

* peak detector, zero with no tone first
let pk_diff = v(xdut.pk_out) - v(xdut.pk_ref)
meas tran wzero_from when v(xdut.lo0)=0.6 rise=1 td=405n
meas tran wzero_to when v(xdut.lo0)=0.6 rise=8 td=405n
meas tran pk_zero avg pk_diff from=$&wzero_from to=$&wzero_to
meas tran wlow_from when v(xdut.lo0)=0.6 rise=1 td=975n
meas tran wlow_to when v(xdut.lo0)=0.6 rise=8 td=975n
meas tran pk_low avg pk_diff from=$&wlow_from to=$&wlow_to
meas tran whigh_from when v(xdut.lo0)=0.6 rise=1 td=1145n
meas tran whigh_to when v(xdut.lo0)=0.6 rise=8 td=1145n
meas tran pk_high avg pk_diff from=$&whigh_from to=$&whigh_to

* atest against the selected node
meas tran w2_from when v(xdut.lo0)=0.6 rise=1 td=405n
meas tran w2_to when v(xdut.lo0)=0.6 rise=8 td=405n
meas tran atest2 avg v(atest) from=$&w2_from to=$&w2_to
meas tran node2 avg v(bb_ip) from=$&w2_from to=$&w2_to

meas tran w3_from when v(xdut.lo0)=0.6 rise=1 td=525n
meas tran w3_to when v(xdut.lo0)=0.6 rise=8 td=525n
meas tran atest3 avg v(atest) from=$&w3_from to=$&w3_to
meas tran node3 avg v(bb_in) from=$&w3_from to=$&w3_to

meas tran w4_from when v(xdut.lo0)=0.6 rise=1 td=625n
meas tran w4_to when v(xdut.lo0)=0.6 rise=8 td=625n
meas tran atest4 avg v(atest) from=$&w4_from to=$&w4_to
meas tran node4 avg v(bb_qp) from=$&w4_from to=$&w4_to

meas tran w5_from when v(xdut.lo0)=0.6 rise=1 td=715n
meas tran w5_to when v(xdut.lo0)=0.6 rise=8 td=715n
meas tran atest5 avg v(atest) from=$&w5_from to=$&w5_to
meas tran node5 avg v(bb_qn) from=$&w5_from to=$&w5_to

meas tran w6_from when v(xdut.lo0)=0.6 rise=1 td=805n
meas tran w6_to when v(xdut.lo0)=0.6 rise=8 td=805n
meas tran atest6 avg v(atest) from=$&w6_from to=$&w6_to
meas tran node6 avg v(xdut.mix_ip) from=$&w6_from to=$&w6_to

meas tran w7_from when v(xdut.lo0)=0.6 rise=1 td=1205n
meas tran w7_to when v(xdut.lo0)=0.6 rise=8 td=1205n
meas tran atest7 avg v(atest) from=$&w7_from to=$&w7_to
meas tran node7 avg v(vctrl) from=$&w7_from to=$&w7_to

meas tran w0_from when v(xdut.lo0)=0.6 rise=1 td=1465n
meas tran w0_to when v(xdut.lo0)=0.6 rise=8 td=1465n
meas tran atest0 avg v(atest) from=$&w0_from to=$&w0_to
meas tran node0 avg v(xdut.pk_out) from=$&w0_from to=$&w0_to

meas tran w1_from when v(xdut.lo0)=0.6 rise=1 td=1585n
meas tran w1_to when v(xdut.lo0)=0.6 rise=8 td=1585n
meas tran atest1 avg v(atest) from=$&w1_from to=$&w1_to
meas tran node1 avg v(xdut.pk_ref) from=$&w1_from to=$&w1_to

* Levels for the post script, select k in row k. Elements are set one by one
* because compose reads a negative value after another as a subtraction.
set wr_singlescale
set wr_vecnames
let select = vector(8)
let selected = vector(8)
let nodes = vector(8)
foreach k 0 1 2 3 4 5 6 7
  let selected[$k] = atest$k
  let nodes[$k] = node$k
end
setscale select
wrdata testpath_mux.txt selected nodes

let reading = vector(2)
let idle = vector(2)
let idle[0] = idle_min
let idle[1] = idle_max
setscale reading
wrdata testpath_levels.txt idle

let step = vector(3)
let detector = vector(3)
let detector[0] = pk_zero
let detector[1] = pk_low
let detector[2] = pk_high
setscale step
wrdata testpath_detector.txt detector
.endc

.end
