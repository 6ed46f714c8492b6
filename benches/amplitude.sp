GAUSE amplitude: 16 codes stepped by ATT, 10 kHz, E_low, CLK held low
.include fixture.spice
.include electrode.spice
* trtol=20: 60 s against 64 s at tt, with every code's error within 0.0001 points of the default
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
