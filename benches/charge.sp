GAUSE electrode charge: 16 codes stepped by ATT, 10 kHz, E_low, CLK held low
.include fixture.spice
.include electrode.spice
.options klu method=gear reltol=1e-4 vntol=1e-8 abstol=1e-14

.include tone.spice

* ATT counts up every 300 us, each change in the middle of a low half; code 0 gets 300 us more
Vatt0 att0_src 0 PWL(0 0 594.9975u 0 595.0025u {vdd} 894.9975u {vdd} 895.0025u 0 1194.9975u 0
+ 1195.0025u {vdd} 1494.9975u {vdd} 1495.0025u 0 1794.9975u 0 1795.0025u {vdd} 2094.9975u {vdd}
+ 2095.0025u 0 2394.9975u 0 2395.0025u {vdd} 2694.9975u {vdd} 2695.0025u 0 2994.9975u 0
+ 2995.0025u {vdd} 3294.9975u {vdd} 3295.0025u 0 3594.9975u 0 3595.0025u {vdd} 3894.9975u {vdd}
+ 3895.0025u 0 4194.9975u 0 4195.0025u {vdd} 4494.9975u {vdd} 4495.0025u 0 4794.9975u 0
+ 4795.0025u {vdd})
Vatt1 att1_src 0 PWL(0 0 894.9975u 0 895.0025u {vdd} 1494.9975u {vdd} 1495.0025u 0 2094.9975u 0
+ 2095.0025u {vdd} 2694.9975u {vdd} 2695.0025u 0 3294.9975u 0 3295.0025u {vdd} 3894.9975u {vdd}
+ 3895.0025u 0 4494.9975u 0 4495.0025u {vdd})
Vatt2 att2_src 0 PWL(0 0 1494.9975u 0 1495.0025u {vdd} 2694.9975u {vdd} 2695.0025u 0
+ 3894.9975u 0 3895.0025u {vdd})
Vatt3 att3_src 0 PWL(0 0 2694.9975u 0 2695.0025u {vdd})

* NORMAL MODE
Vclk clk_src 0 0
Ven en_src 0 {vdd}
Vtest_en test_en_src 0 0
Vtest_step test_step_src 0 0
Vrst_n rst_n_src 0 {vdd}

.save v(vdd) v(tone) v(att3) v(att2) v(att1) v(att0) v(vcm) i(vel)

.control
set num_threads=1
set filetype=ascii
tran 1u 5.12m
write charge.raw
.endc
.end
