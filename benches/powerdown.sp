GAUSE power-down current: EN low, tone and 1 MHz CLK running
.include fixture.spice
.include electrode.spice
.options klu method=gear reltol=1e-4

.include tone.spice
.include clock_1mhz.spice
Vatt0 att0_src 0 {vdd}
Vatt1 att1_src 0 {vdd}
Vatt2 att2_src 0 {vdd}
Vatt3 att3_src 0 {vdd}
Ven en_src 0 0
Vtest_en test_en_src 0 0
Vtest_step test_step_src 0 0
Vrst_n rst_n_src 0 {vdd}

.control
set num_threads=1
tran 0.1u 150u
meas tran ipd avg i(vdd) from=50u to=150u
let ipd_na = abs(1e9 * ipd)
echo "ipd_na = $&ipd_na"
.endc
.end
