* ----------------------------------------------------------------------------
* mixer_load.spice    mixer load resistors and filter capacitors
* ----------------------------------------------------------------------------

.subckt mixer_load mix_ip mix_in mix_qp mix_qn vdd vss

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------

* 4 kohm a side sets the gain
xrip    cmi    mix_ip vss   sky130_fd_pr__res_high_po w=1.41 l=16.52
xrin    cmi    mix_in vss   sky130_fd_pr__res_high_po w=1.41 l=16.52
xrqp    cmq    mix_qp vss   sky130_fd_pr__res_high_po w=1.41 l=16.52
xrqn    cmq    mix_qn vss   sky130_fd_pr__res_high_po w=1.41 l=16.52

* The bleed leaves only about 31 uA a side, too little to bring the output down
* to the baseband input range through 4 kohm. A shared resistor per channel
* drops the common mode alone and its noise cancels in the difference.
xrcmi   vdd    cmi    vss   sky130_fd_pr__res_high_po w=1.41 l=19.48
xrcmq   vdd    cmq    vss   sky130_fd_pr__res_high_po w=1.41 l=19.48

* ----------------------------------------------------------------------------
* Filter capacitors
* ----------------------------------------------------------------------------

* with the baseband input pair, differential pole near 28 MHz
xci     mix_ip mix_in       sky130_fd_pr__cap_mim_m3_1 w=10   l=10
xcq     mix_qp mix_qn       sky130_fd_pr__cap_mim_m3_1 w=10   l=10

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

cwire_ip     mix_ip vss   3f    $ 30 um metal 1, load to filter capacitor
cwire_in     mix_in vss   3f    $ 30 um metal 1
cwire_qp     mix_qp vss   3f    $ 30 um metal 1
cwire_qn     mix_qn vss   3f    $ 30 um metal 1
cwire_cmi    cmi    vss   2f    $ 20 um metal 1
cwire_cmq    cmq    vss   2f    $ 20 um metal 1

.ends mixer_load
