GAUSE settling: 16 codes stepped by ATT, both edges of a 10 kHz tone, E_low then E_high
.include fixture.spice
.include electrode.spice
.options klu method=gear reltol=1e-5 vntol=1e-8 abstol=1e-14

.include tone.spice

* ATT counts up every 200 us, each change in the middle of a low half; code 0 gets 200 us more
Vatt0 att0_src 0 PWL(0 0 394.9975u 0 395.0025u {vdd} 594.9975u {vdd} 595.0025u 0 794.9975u 0
+ 795.0025u {vdd} 994.9975u {vdd} 995.0025u 0 1194.9975u 0 1195.0025u {vdd} 1394.9975u {vdd}
+ 1395.0025u 0 1594.9975u 0 1595.0025u {vdd} 1794.9975u {vdd} 1795.0025u 0 1994.9975u 0
+ 1995.0025u {vdd} 2194.9975u {vdd} 2195.0025u 0 2394.9975u 0 2395.0025u {vdd} 2594.9975u {vdd}
+ 2595.0025u 0 2794.9975u 0 2795.0025u {vdd} 2994.9975u {vdd} 2995.0025u 0 3194.9975u 0
+ 3195.0025u {vdd})
Vatt1 att1_src 0 PWL(0 0 594.9975u 0 595.0025u {vdd} 994.9975u {vdd} 995.0025u 0 1394.9975u 0
+ 1395.0025u {vdd} 1794.9975u {vdd} 1795.0025u 0 2194.9975u 0 2195.0025u {vdd} 2594.9975u {vdd}
+ 2595.0025u 0 2994.9975u 0 2995.0025u {vdd})
Vatt2 att2_src 0 PWL(0 0 994.9975u 0 995.0025u {vdd} 1794.9975u {vdd} 1795.0025u 0 2594.9975u 0
+ 2595.0025u {vdd})
Vatt3 att3_src 0 PWL(0 0 1794.9975u 0 1795.0025u {vdd})

* NORMAL MODE
Vclk clk_src 0 0
Ven en_src 0 {vdd}
Vtest_en test_en_src 0 0
Vtest_step test_step_src 0 0
Vrst_n rst_n_src 0 {vdd}

.save v(vdd) v(tone) v(att3) v(att2) v(att1) v(att0) v(vcm) v(xdut.drv)

.control
set num_threads=1
set filetype=ascii
tran 0.5u 3.52m
write settling_low.raw
alterparam rs=50k
alterparam rp=450k
alterparam cp=330p
reset
tran 0.5u 3.52m
write settling_high.raw
.endc
.end
