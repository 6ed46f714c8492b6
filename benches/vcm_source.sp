GAUSE code 15 against the VCM pin with the VCM source at 500 Ohm and at 0 Ohm, then at reltol 1e-5, E_low, CLK held low
.include fixture.spice
.include electrode.spice
.options klu method=gear reltol=1e-4

.include pins/vcm_source.spice

.save v(vdd) v(tone) v(vrefp_src) v(vrefn_src) v(vcm) v(xdut.drv)

.control
set num_threads=1
set filetype=ascii
tran 1u 330u
write vcm_500.raw
alterparam rvcm=1m
reset
tran 1u 330u
write vcm_0.raw
alterparam rvcm=500
reset
option reltol=1e-5
tran 1u 330u
write vcm_fine.raw
.endc
.end
