GAUSE code 15 against the VCM pin with the VCM source at 500 Ohm and at 0 Ohm, E_low, CLK held low
.include fixture.spice
.include electrode.spice
.options klu method=gear reltol=1e-5 vntol=1e-8 abstol=1e-14

.include tone.spice
Vclk clk_src 0 0
Vatt0 att0_src 0 {vdd}
Vatt1 att1_src 0 {vdd}
Vatt2 att2_src 0 {vdd}
Vatt3 att3_src 0 {vdd}
Ven en_src 0 {vdd}
Vtest_en test_en_src 0 0
Vtest_step test_step_src 0 0
Vrst_n rst_n_src 0 {vdd}

.save v(vdd) v(tone) v(vcm) v(xdut.drv)

.control
set num_threads=1
set filetype=ascii
tran 1u 330u
write vcm_500.raw
alterparam rvcm=1m
reset
tran 1u 330u
write vcm_0.raw
.endc
.end
