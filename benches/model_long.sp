GAUSE Verilog-A model alone: square-wave tone, one code, one electrode
.include model_fixture.spice
.include electrode.spice
.include model_params.spice
.param rs=@RS@ rp=@RP@ cp=@CP@
.options klu method=gear reltol=1e-4

* PINS
Vtone tone_src 0 PULSE(0 {vdd} @DELAY@ 5n 5n @WIDTH@ @PERIOD@)
Vclk clk_src 0 0
Vatt3 att3_src 0 @ATT3@
Vatt2 att2_src 0 @ATT2@
Vatt1 att1_src 0 @ATT1@
Vatt0 att0_src 0 @ATT0@
Ven en_src 0 {vdd}
Vtest_en test_en_src 0 0
Vtest_step test_step_src 0 0
Vrst_n rst_n_src 0 {vdd}

.save v(vdd) v(tone) v(att3) v(att2) v(att1) v(att0) v(vcm) v(elec)

.control
pre_osdi gause.osdi
set num_threads=1
set filetype=ascii
tran @STEP@ @STOP@
write @RAW@
.endc
.end
