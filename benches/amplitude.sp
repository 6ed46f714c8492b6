GAUSE amplitude: 16 codes stepped by ATT, 10 kHz, E_low, CLK held low
.include fixture.spice
.include electrode.spice
.options klu method=gear reltol=1e-5 vntol=1e-8 abstol=1e-14

.include tone.spice

* ATT steps on the TONE rising edges, one whole period per code; code 0 gets two
Vatt0 att0_src 0 PWL(0 0 220u 0 220.005u {vdd} 320u {vdd} 320.005u 0 420u 0 420.005u {vdd}
+ 520u {vdd} 520.005u 0 620u 0 620.005u {vdd} 720u {vdd} 720.005u 0 820u 0 820.005u {vdd}
+ 920u {vdd} 920.005u 0 1020u 0 1020.005u {vdd} 1120u {vdd} 1120.005u 0 1220u 0 1220.005u {vdd}
+ 1320u {vdd} 1320.005u 0 1420u 0 1420.005u {vdd} 1520u {vdd} 1520.005u 0 1620u 0
+ 1620.005u {vdd})
Vatt1 att1_src 0 PWL(0 0 320u 0 320.005u {vdd} 520u {vdd} 520.005u 0 720u 0 720.005u {vdd}
+ 920u {vdd} 920.005u 0 1120u 0 1120.005u {vdd} 1320u {vdd} 1320.005u 0 1520u 0 1520.005u {vdd})
Vatt2 att2_src 0 PWL(0 0 520u 0 520.005u {vdd} 920u {vdd} 920.005u 0 1320u 0 1320.005u {vdd})
Vatt3 att3_src 0 PWL(0 0 920u 0 920.005u {vdd})

* NORMAL MODE
Vclk clk_src 0 0
Ven en_src 0 {vdd}
Vtest_en test_en_src 0 0
Vtest_step test_step_src 0 0
Vrst_n rst_n_src 0 {vdd}

.save v(vdd) v(tone) v(att3) v(att2) v(att1) v(att0) v(vrefp_src) v(vrefn_src) v(vcm) v(xdut.drv)

.control
set num_threads=1
set filetype=ascii
tran 1u 1.73m
write amplitude.raw
.endc
.end
