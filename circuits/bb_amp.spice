* ----------------------------------------------------------------------------
* bb_amp.spice    baseband amplifier with 200 kHz pole
* ----------------------------------------------------------------------------

.subckt bb_amp inp inn outp outn ib vdd vss

* tail mirror, 5 uA of the shared 10 uA bias pin into each instance
xdiode ib   ib vss vss sky130_fd_pr__nfet_01v8 w=2  l=1 nf=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail  tail ib vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=12 ad=3.48 as=3.48 pd=27.48 ps=27.48

* input pair, 200 um2 a device against flicker
xinp outn inp tail vss sky130_fd_pr__nfet_01v8 w=100 l=2 nf=10 ad=14.5 as=14.5 pd=112.9 ps=112.9
xinn outp inn tail vss sky130_fd_pr__nfet_01v8 w=100 l=2 nf=10 ad=14.5 as=14.5 pd=112.9 ps=112.9

* loads
xloadp vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=65.32
xloadn vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=65.32

* pole capacitor, 25 pF in 30 um units, half of them with the plates
* reversed for symmetry
xpolea1 outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xpolea2 outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xpolea3 outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xpolea4 outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xpolea5 outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xpolea6 outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xpolea7 outp outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xpoleb1 outn outp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xpoleb2 outn outp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xpoleb3 outn outp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xpoleb4 outn outp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xpoleb5 outn outp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xpoleb6 outn outp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xpoleb7 outn outp sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* wire loads
cwire_inp    inp    vss   3f    $ 30 um metal 1, along the input gates
cwire_inn    inn    vss   3f    $ 30 um metal 1
cwire_tail   tail   vss   4f    $ 40 um metal 1, pair sources to the tail
cwire_ib     ib     vss   2f    $ 20 um metal 1
cwire_outp   outp   vss   18f   $ 200 um metal 2, drains, load and across the pole array
cwire_outn   outn   vss   18f   $ 200 um metal 2

.ends bb_amp
