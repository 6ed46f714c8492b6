GAUSE whole chain: loopback with no electrode through a power-down, then normal mode with E_low over 16 codes
.include fixture.spice
.include electrode.spice
.options klu method=gear maxord=1 reltol=1e-5 vntol=1e-8 abstol=1e-14
.param loop=1

.include tone.spice
.include clock_100khz.spice
Vrst_n rst_n_src 0 {vdd}

* NORMAL MODE: ATT as in the charge bench
Vatt0_wave att0_wave 0 PWL(0 0 594.9975u 0 595.0025u {vdd} 894.9975u {vdd} 895.0025u 0 1194.9975u 0
+ 1195.0025u {vdd} 1494.9975u {vdd} 1495.0025u 0 1794.9975u 0 1795.0025u {vdd} 2094.9975u {vdd}
+ 2095.0025u 0 2394.9975u 0 2395.0025u {vdd} 2694.9975u {vdd} 2695.0025u 0 2994.9975u 0
+ 2995.0025u {vdd} 3294.9975u {vdd} 3295.0025u 0 3594.9975u 0 3595.0025u {vdd} 3894.9975u {vdd}
+ 3895.0025u 0 4194.9975u 0 4195.0025u {vdd} 4494.9975u {vdd} 4495.0025u 0 4794.9975u 0
+ 4795.0025u {vdd})
Vatt1_wave att1_wave 0 PWL(0 0 894.9975u 0 895.0025u {vdd} 1494.9975u {vdd} 1495.0025u 0 2094.9975u 0
+ 2095.0025u {vdd} 2694.9975u {vdd} 2695.0025u 0 3294.9975u 0 3295.0025u {vdd} 3894.9975u {vdd}
+ 3895.0025u 0 4494.9975u 0 4495.0025u {vdd})
Vatt2_wave att2_wave 0 PWL(0 0 1494.9975u 0 1495.0025u {vdd} 2694.9975u {vdd} 2695.0025u 0
+ 3894.9975u 0 3895.0025u {vdd})
Vatt3_wave att3_wave 0 PWL(0 0 2694.9975u 0 2695.0025u {vdd})
Batt0 att0_src 0 V = (1 - {loop}) * v(att0_wave)
Batt1 att1_src 0 V = (1 - {loop}) * v(att1_wave)
Batt2 att2_src 0 V = (1 - {loop}) * v(att2_wave)
Batt3 att3_src 0 V = (1 - {loop}) * v(att3_wave)

* LOOPBACK: TEST_EN rises at 10 us, six steps from 70 us reach code 6, EN is low from 595 us
* to 695 us, then one step every 200 us from 930 us; each step is 25 us, over two CLK periods
Vtest_en_wave test_en_wave 0 PWL(0 0 10u 0 10.005u {vdd})
Vtest_step_wave test_step_wave 0 PWL(0 0 70u 0 70.005u {vdd} 95u {vdd} 95.005u 0 120u 0
+ 120.005u {vdd} 145u {vdd} 145.005u 0 170u 0 170.005u {vdd} 195u {vdd} 195.005u 0 220u 0
+ 220.005u {vdd} 245u {vdd} 245.005u 0 270u 0 270.005u {vdd} 295u {vdd} 295.005u 0 320u 0
+ 320.005u {vdd} 345u {vdd} 345.005u 0 930u 0 930.005u {vdd} 955u {vdd} 955.005u 0 1130u 0
+ 1130.005u {vdd} 1155u {vdd} 1155.005u 0 1330u 0 1330.005u {vdd} 1355u {vdd} 1355.005u 0
+ 1530u 0 1530.005u {vdd} 1555u {vdd} 1555.005u 0 1730u 0 1730.005u {vdd} 1755u {vdd}
+ 1755.005u 0 1930u 0 1930.005u {vdd} 1955u {vdd} 1955.005u 0 2130u 0 2130.005u {vdd}
+ 2155u {vdd} 2155.005u 0 2330u 0 2330.005u {vdd} 2355u {vdd} 2355.005u 0 2530u 0
+ 2530.005u {vdd} 2555u {vdd} 2555.005u 0 2730u 0 2730.005u {vdd} 2755u {vdd} 2755.005u 0
+ 2930u 0 2930.005u {vdd} 2955u {vdd} 2955.005u 0 3130u 0 3130.005u {vdd} 3155u {vdd}
+ 3155.005u 0 3330u 0 3330.005u {vdd} 3355u {vdd} 3355.005u 0 3530u 0 3530.005u {vdd}
+ 3555u {vdd} 3555.005u 0 3730u 0 3730.005u {vdd} 3755u {vdd} 3755.005u 0)
Ven_wave en_wave 0 PWL(0 {vdd} 595u {vdd} 595.005u 0 695u 0 695.005u {vdd})
Btest_en test_en_src 0 V = {loop} * v(test_en_wave)
Btest_step test_step_src 0 V = {loop} * v(test_step_wave)
Ben en_src 0 V = {loop} * v(en_wave) + (1 - {loop}) * {vdd}

.save v(vdd) v(tone) v(att3) v(att2) v(att1) v(att0) v(en) v(rst_n) v(test_en) v(test_step)
+ v(vrefp_src) v(vrefn_src) v(vcm) v(xdut.drv) v(elec) v(atest) i(vel)

.control
set num_threads=1
set filetype=ascii
alterparam rs=1e12
reset
tran 1u 3.93m
write chain_loopback.raw
alterparam loop=0
alterparam rs=10k
reset
tran 1u 5.12m
write chain_normal.raw
.endc
.end
