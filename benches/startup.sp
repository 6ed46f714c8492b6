GAUSE start-up: EN rises with the 10 kHz tone running, code 0, E_low
.include fixture.spice
.include electrode.spice
.options klu method=gear reltol=1e-4

.include pins/startup.spice

.save v(vdd) v(tone) v(en) v(vcm) v(xdut.drv)

.control
set num_threads=1
set filetype=ascii
tran 0.5u 230u
write startup.raw
.endc
.end
