GAUSE settling: 16 codes stepped by ATT, both edges of one 10 kHz period each, E_low then E_high
.include fixture.spice
.include electrode.spice
* reltol 1e-5, not the recipe's 1e-4: the 1 % band of codes 10 to 15 is 24 to 3 uV, below the
* 20 uV that 1e-4 allows on a 0.2 V node, and at 1e-4 those codes read up to 1.1 us slower at tt
* (worst 2.35 us against 1.72 us, set by code 0, in 1.7 times the run time)
.options klu method=gear reltol=1e-5

.include pins/settling.spice

.save v(vdd) v(tone) v(att3) v(att2) v(att1) v(att0) v(vcm) v(xdut.drv)

.control
set num_threads=1
set filetype=ascii
tran 0.5u 1.725m
write settling_low.raw
alterparam rs=50k
alterparam rp=450k
alterparam cp=330p
reset
tran 0.5u 1.725m
write settling_high.raw
.endc
.end
