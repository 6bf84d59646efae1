* ----------------------------------------------------------------------------
* mixer_bias.spice    gm gate bias, coupling and bleed sources
* ----------------------------------------------------------------------------

.subckt mixer_bias rf gp gn sp sn tail ib vdd vss

* ----------------------------------------------------------------------------
* Reference mirror
* ----------------------------------------------------------------------------

xnref   ib     ib     vss   vss   sky130_fd_pr__nfet_01v8 w=8   l=1   nf=4  ad=1.16  as=1.74  pd=9.16  ps=13.74
xnout   pref   ib     vss   vss   sky130_fd_pr__nfet_01v8 w=10  l=1   nf=5  ad=1.74  as=1.74  pd=13.74 ps=13.74
xpref   pref   pref   vdd   vdd   sky130_fd_pr__pfet_01v8 w=4   l=2   nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
xcpref  pref   vdd          sky130_fd_pr__cap_mim_m3_1 w=10   l=10

* ----------------------------------------------------------------------------
* Bleed sources
* ----------------------------------------------------------------------------

* 15 times the reference, about 180 uA or 75 % of a gm device, long and at
* high overdrive for low noise
xbp     sp     pref   vdd   vdd   sky130_fd_pr__pfet_01v8 w=60  l=2   nf=15 ad=9.28  as=9.28  pd=68.64 ps=68.64
xbn     sn     pref   vdd   vdd   sky130_fd_pr__pfet_01v8 w=60  l=2   nf=15 ad=9.28  as=9.28  pd=68.64 ps=68.64

* ----------------------------------------------------------------------------
* Tail reference and gate bias
* ----------------------------------------------------------------------------

xptail  tail   pref   vdd   vdd   sky130_fd_pr__pfet_01v8 w=8   l=2   nf=2  ad=1.16  as=2.32  pd=8.58  ps=17.16

* replica of one gm device at 1/20 of its current, the resistor standing in
* for the tail node near 0.16 V
xprep   vbias  pref   vdd   vdd   sky130_fd_pr__pfet_01v8 w=4   l=2   nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
xnrep   vbias  vbias  vrep  vss   sky130_fd_pr__nfet_01v8 w=3   l=0.3 nf=1  ad=0.87  as=0.87  pd=6.58  ps=6.58
xrrep   vrep   vss    vss   sky130_fd_pr__res_high_po w=1.41 l=54.04

* ----------------------------------------------------------------------------
* Gate feeds
* ----------------------------------------------------------------------------

* 2 pF coupling in two units
xcca    gp     rf           sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6
xccb    gp     rf           sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6
xrgp    vbias  gp     vss   sky130_fd_pr__res_high_po w=0.35 l=50
xrgn    vbias  gn     vss   sky130_fd_pr__res_high_po w=0.35 l=50
* 5 pF AC ground in three units
xcgna   gn     vss          sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xcgnb   gn     vss          sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8
xcgnc   gn     vss          sky130_fd_pr__cap_mim_m3_1 w=28.8 l=28.8

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

cwire_rf     rf     vss   3f    $ 30 um metal 3, coupling bottom plates
cwire_gp     gp     vss   4f    $ 40 um metal 2, coupling top plates and gate resistor
cwire_gn     gn     vss   4f    $ 40 um metal 2, AC-ground plates and gate resistor
cwire_sp     sp     vss   3f    $ 30 um metal 2, bleed drains to the edge
cwire_sn     sn     vss   3f    $ 30 um metal 2, bleed drains to the edge
cwire_tail   tail   vss   2f    $ 20 um metal 1
cwire_ib     ib     vss   2f    $ 20 um metal 1
cwire_pref   pref   vss   12f   $ 120 um metal 1, mirror to bleed, tail and replica gates
cwire_vbias  vbias  vss   5f    $ 50 um metal 1, replica to both gate resistors
cwire_vrep   vrep   vss   1f    $ 10 um metal 1

.ends mixer_bias
