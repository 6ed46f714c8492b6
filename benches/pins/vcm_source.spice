* Normal mode at code 15, CLK low, written by benches/stimulus.tcl; do not edit
Vtone tone_src 0 PWL(0 0 20u 0 20.001u {0.2*vdd} 20.002u {0.4*vdd} 20.003u {0.6*vdd}
+ 20.004u {0.8*vdd} 20.005u {vdd} 70u {vdd} 70.001u {0.8*vdd} 70.002u {0.6*vdd}
+ 70.003u {0.4*vdd} 70.004u {0.2*vdd} 70.005u 0 120u 0 120.001u {0.2*vdd} 120.002u {0.4*vdd}
+ 120.003u {0.6*vdd} 120.004u {0.8*vdd} 120.005u {vdd} 170u {vdd} 170.001u {0.8*vdd}
+ 170.002u {0.6*vdd} 170.003u {0.4*vdd} 170.004u {0.2*vdd} 170.005u 0 220u 0 220.001u {0.2*vdd}
+ 220.002u {0.4*vdd} 220.003u {0.6*vdd} 220.004u {0.8*vdd} 220.005u {vdd} 270u {vdd}
+ 270.001u {0.8*vdd} 270.002u {0.6*vdd} 270.003u {0.4*vdd} 270.004u {0.2*vdd} 270.005u 0 320u 0
+ 320.001u {0.2*vdd} 320.002u {0.4*vdd} 320.003u {0.6*vdd} 320.004u {0.8*vdd} 320.005u {vdd}
+ 370u {vdd} 370.001u {0.8*vdd} 370.002u {0.6*vdd} 370.003u {0.4*vdd} 370.004u {0.2*vdd}
+ 370.005u 0)
Vclk clk_src 0 0
Vatt3 att3_src 0 {vdd}
Vatt2 att2_src 0 {vdd}
Vatt1 att1_src 0 {vdd}
Vatt0 att0_src 0 {vdd}
Ven en_src 0 {vdd}
Vtest_en test_en_src 0 0
Vtest_step test_step_src 0 0
Vrst_n rst_n_src 0 {vdd}
