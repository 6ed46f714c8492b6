GAUSE Verilog-A model on the transistors' stimulus: codes 15, 10, 5 and 0 at 10 kHz, E_low
.include model_fixture.spice
.include electrode.spice
.include model_params.spice
.options klu method=gear reltol=1e-4

.include pins/model.spice

.save v(vdd) v(tone) v(att3) v(att2) v(att1) v(att0) v(vcm) v(elec)

.control
pre_osdi gause.osdi
set num_threads=1
set filetype=ascii
tran 5u 741u
write model_va.raw
.endc
.end
