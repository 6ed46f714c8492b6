GAUSE start-up: EN rises with the 10 kHz tone running, code 0, E_low
.include fixture.spice
.include electrode.spice
.options klu method=gear reltol=1e-5 vntol=1e-8

.include tone.spice
Vclk clk_src 0 0
Vatt0 att0_src 0 0
Vatt1 att1_src 0 0
Vatt2 att2_src 0 0
Vatt3 att3_src 0 0
Ven en_src 0 PWL(0 0 45u 0 45.005u {vdd})
Vtest_en test_en_src 0 0
Vtest_step test_step_src 0 0
Vrst_n rst_n_src 0 {vdd}

.save v(vdd) v(tone) v(en) v(vcm) v(xdut.drv)

.control
set num_threads=1
set filetype=ascii
tran 0.5u 430u
write startup.raw
.endc
.end
