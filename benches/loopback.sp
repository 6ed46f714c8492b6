GAUSE loopback: no electrode, the sequencer steps 16 codes by TEST_STEP on a 100 kHz CLK
.include fixture.spice
* cshunt: with the T-switch ladder, ff at 0 C stalled ("Timestep too small") 3 ns after a TEST_STEP
* or CLK corner (447 us, and 340 us with resistors wcs). 1 fF on every node carried both through
* with no extra time points, where corners every 0.5 ns cost 28 % more.
.options klu method=gear reltol=1e-4 cshunt=1e-15

.include pins/loopback.spice

.save v(vdd) v(tone) v(en) v(rst_n) v(test_en) v(test_step) v(vrefp_src) v(vrefn_src) v(vcm) v(xdut.drv) v(atest)

.control
set num_threads=1
set filetype=ascii
tran 1u 1.625m
write loopback.raw
.endc
.end
