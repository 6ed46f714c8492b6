GAUSE transistors on the model's stimulus: codes 15, 10, 5 and 0 at 10 kHz, E_low, CLK low
.include fixture.spice
.include electrode.spice
.options klu method=gear reltol=1e-4

.include pins/model.spice

.save v(vdd) v(tone) v(att3) v(att2) v(att1) v(att0) v(vcm) v(elec) v(xdut.drv)

.control
set num_threads=1
set filetype=ascii
tran 5u 741u
write model_top.raw
.endc
.end
