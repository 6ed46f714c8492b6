GAUSE loopback: no electrode, the sequencer steps 16 codes by TEST_STEP on a 100 kHz CLK
.include fixture.spice
.options klu method=gear maxord=1 reltol=1e-5 vntol=1e-8 abstol=1e-14

.include tone.spice
.include clock_100khz.spice
Vatt0 att0_src 0 0
Vatt1 att1_src 0 0
Vatt2 att2_src 0 0
Vatt3 att3_src 0 0
Ven en_src 0 {vdd}
Vrst_n rst_n_src 0 {vdd}

* TEST_EN rises at 10 us; one 25 us TEST_STEP pulse every 200 us, in the period after each
* measured one, so the sequencer's three-CLK latency never falls inside a measured period
Vtest_en test_en_src 0 PWL(0 0 10u 0 10.005u {vdd})
Vtest_step test_step_src 0 PWL(0 0 130u 0 130.005u {vdd} 155u {vdd} 155.005u 0 330u 0
+ 330.005u {vdd} 355u {vdd} 355.005u 0 530u 0 530.005u {vdd} 555u {vdd} 555.005u 0 730u 0
+ 730.005u {vdd} 755u {vdd} 755.005u 0 930u 0 930.005u {vdd} 955u {vdd} 955.005u 0 1130u 0
+ 1130.005u {vdd} 1155u {vdd} 1155.005u 0 1330u 0 1330.005u {vdd} 1355u {vdd} 1355.005u 0
+ 1530u 0 1530.005u {vdd} 1555u {vdd} 1555.005u 0 1730u 0 1730.005u {vdd} 1755u {vdd}
+ 1755.005u 0 1930u 0 1930.005u {vdd} 1955u {vdd} 1955.005u 0 2130u 0 2130.005u {vdd}
+ 2155u {vdd} 2155.005u 0 2330u 0 2330.005u {vdd} 2355u {vdd} 2355.005u 0 2530u 0
+ 2530.005u {vdd} 2555u {vdd} 2555.005u 0 2730u 0 2730.005u {vdd} 2755u {vdd} 2755.005u 0
+ 2930u 0 2930.005u {vdd} 2955u {vdd} 2955.005u 0)

.save v(vdd) v(tone) v(en) v(rst_n) v(test_en) v(test_step) v(vrefp_src) v(vrefn_src) v(vcm) v(xdut.drv) v(atest)

.control
set num_threads=1
set filetype=ascii
tran 1u 3.13m
write loopback.raw
.endc
.end
