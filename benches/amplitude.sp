GAUSE amplitude: 16 codes stepped by ATT, 10 kHz, E_low, CLK held low
.include fixture.spice
.include electrode.spice
* trtol=20: with stimulus corners every 0.5 ns, the 33 runs of the amplitude rows took 2,840
* core-seconds against 3,486 at the default trtol with 1 ns corners, every code's error within
* 0.0001 points at the three corners
.options klu method=gear reltol=1e-4 trtol=20

.include pins/amplitude.spice

.save v(vdd) v(tone) v(att3) v(att2) v(att1) v(att0) v(vrefp_src) v(vrefn_src) v(vcm) v(xdut.drv)

.control
set num_threads=1
set filetype=ascii
tran 5u 1.63m
write amplitude.raw
.endc
.end
