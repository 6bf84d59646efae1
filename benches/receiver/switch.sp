receiver switch flicker, one mixer switch as drawn at the LO crossing level

* ----------------------------------------------------------------------------
* switch.sp    gate-referred flicker density of one switch
* ----------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@

* ----------------------------------------------------------------------------
* Switch at the fixture's levels
* ----------------------------------------------------------------------------

* gate at the crossing level, source at sp, drain at the mixer output
vgate    gate     0        @GATE@ ac 1
vsource  sw_source 0       @SOURCE@
vdrain   supply   0        @DRAIN@
rsense   supply   drain    10
xswitch  drain gate sw_source 0 sky130_fd_pr__nfet_01v8 @SWITCH_GEOMETRY@

* ----------------------------------------------------------------------------
* Analyses
* ----------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set sqrnoise
op
ac lin 1 @BASEBAND_SPOT@ @BASEBAND_SPOT@
wrdata switch_ac.txt v(drain)
noise v(drain) vgate lin 1 @BASEBAND_SPOT@ @BASEBAND_SPOT@ 1
print all > switch_noise.txt
.endc

.end
