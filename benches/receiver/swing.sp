receiver baseband swing, DC transfer of one amplifier about the mixer output level

* ----------------------------------------------------------------------------
* swing.sp    baseband output swing before compression
* ----------------------------------------------------------------------------

.include @HEADER@
.include @NETLIST@

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

vsupply  vdd      0        {vdd}
iib_bb   vdd      ib_bb    10u

* ----------------------------------------------------------------------------
* Amplifiers
* ----------------------------------------------------------------------------

* difference swept about the mixer output level of the fixture
vlevel   level    0        @LEVEL@
vdiff    inp      level    0
xbb      inp level outp outn ib_bb vdd 0 bb_amp
coutp    outp     0        1p
coutn    outn     0        1p

* the second amplifier shares the bias pin, as in rxfe
xtwin    level level twinp twinn ib_bb vdd 0 bb_amp

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vdiff -@SWEEP@ @SWEEP@ @SWEEP_STEP@
wrdata swing.txt v(outp)-v(outn)
.endc

.end
