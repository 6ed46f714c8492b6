GAUSE loopback at code 15 with the VCM source at 500 Ohm and at 0 Ohm, then with E_low attached
.include fixture.spice
.include electrode.spice
.options klu method=gear reltol=1e-4

.include pins/vcm_loopback.spice

.save v(vdd) v(tone) v(vcm) v(xdut.drv) v(atest)

.control
set num_threads=1
set filetype=ascii
alterparam rs=1e12
reset
tran 1u 825u
write loop_vcm_500.raw
alterparam rvcm=1m
reset
tran 1u 825u
write loop_vcm_0.raw
alterparam rvcm=500
alterparam rs=10k
reset
tran 1u 825u
write loop_e_low.raw
.endc
.end
