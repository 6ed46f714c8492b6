GAUSE amplitude: 16 codes stepped by ATT, 10 kHz, E_low, CLK held low
.include fixture.spice
.include electrode.spice
* trtol=20: 60 s against 64 s at tt, with every code's error within 0.0001 points of the default.
* cshunt: mismatch sample 18 stalled at the ATT edge at 1.22 ms without it; with 1 fF on every node
* it runs through in 2,653 time points, against 3,387 at the default trtol without cshunt, and reads
* 0.4015 % against 0.4018 %.
.options klu method=gear reltol=1e-4 trtol=20 cshunt=1e-15

.include pins/amplitude.spice

.save v(vdd) v(tone) v(att3) v(att2) v(att1) v(att0) v(vrefp_src) v(vrefn_src) v(vcm) v(xdut.drv)

.control
set num_threads=1
set filetype=ascii
tran 5u 1.63m
write amplitude.raw
.endc
.end
