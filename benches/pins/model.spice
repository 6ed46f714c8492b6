* Codes 15, 10, 5 and 0 by ATT at the mean crossing, CLK low, written by benches/stimulus.tcl; do not edit
Vtone tone_src 0 PWL(0 0 20u 0 20.001u {0.2*vdd} 20.002u {0.4*vdd} 20.003u {0.6*vdd}
+ 20.004u {0.8*vdd} 20.005u {vdd} 70u {vdd} 70.001u {0.8*vdd} 70.002u {0.6*vdd}
+ 70.003u {0.4*vdd} 70.004u {0.2*vdd} 70.005u 0 120u 0 120.001u {0.2*vdd} 120.002u {0.4*vdd}
+ 120.003u {0.6*vdd} 120.004u {0.8*vdd} 120.005u {vdd} 170u {vdd} 170.001u {0.8*vdd}
+ 170.002u {0.6*vdd} 170.003u {0.4*vdd} 170.004u {0.2*vdd} 170.005u 0 220u 0 220.001u {0.2*vdd}
+ 220.002u {0.4*vdd} 220.003u {0.6*vdd} 220.004u {0.8*vdd} 220.005u {vdd} 270u {vdd}
+ 270.001u {0.8*vdd} 270.002u {0.6*vdd} 270.003u {0.4*vdd} 270.004u {0.2*vdd} 270.005u 0 320u 0
+ 320.001u {0.2*vdd} 320.002u {0.4*vdd} 320.003u {0.6*vdd} 320.004u {0.8*vdd} 320.005u {vdd}
+ 370u {vdd} 370.001u {0.8*vdd} 370.002u {0.6*vdd} 370.003u {0.4*vdd} 370.004u {0.2*vdd}
+ 370.005u 0 420u 0 420.001u {0.2*vdd} 420.002u {0.4*vdd} 420.003u {0.6*vdd} 420.004u {0.8*vdd}
+ 420.005u {vdd} 470u {vdd} 470.001u {0.8*vdd} 470.002u {0.6*vdd} 470.003u {0.4*vdd}
+ 470.004u {0.2*vdd} 470.005u 0 520u 0 520.001u {0.2*vdd} 520.002u {0.4*vdd} 520.003u {0.6*vdd}
+ 520.004u {0.8*vdd} 520.005u {vdd} 570u {vdd} 570.001u {0.8*vdd} 570.002u {0.6*vdd}
+ 570.003u {0.4*vdd} 570.004u {0.2*vdd} 570.005u 0 620u 0 620.001u {0.2*vdd} 620.002u {0.4*vdd}
+ 620.003u {0.6*vdd} 620.004u {0.8*vdd} 620.005u {vdd} 670u {vdd} 670.001u {0.8*vdd}
+ 670.002u {0.6*vdd} 670.003u {0.4*vdd} 670.004u {0.2*vdd} 670.005u 0 720u 0 720.001u {0.2*vdd}
+ 720.002u {0.4*vdd} 720.003u {0.6*vdd} 720.004u {0.8*vdd} 720.005u {vdd} 770u {vdd}
+ 770.001u {0.8*vdd} 770.002u {0.6*vdd} 770.003u {0.4*vdd} 770.004u {0.2*vdd} 770.005u 0)
Vclk clk_src 0 0
Vatt3 att3_src 0 PWL(0 {vdd} 391u {vdd} 391.001u {0.8*vdd} 391.002u {0.6*vdd} 391.003u {0.4*vdd}
+ 391.004u {0.2*vdd} 391.005u 0)
Vatt2 att2_src 0 PWL(0 {vdd} 241u {vdd} 241.001u {0.8*vdd} 241.002u {0.6*vdd} 241.003u {0.4*vdd}
+ 241.004u {0.2*vdd} 241.005u 0 391u 0 391.001u {0.2*vdd} 391.002u {0.4*vdd} 391.003u {0.6*vdd}
+ 391.004u {0.8*vdd} 391.005u {vdd} 541u {vdd} 541.001u {0.8*vdd} 541.002u {0.6*vdd}
+ 541.003u {0.4*vdd} 541.004u {0.2*vdd} 541.005u 0)
Vatt1 att1_src 0 PWL(0 {vdd} 391u {vdd} 391.001u {0.8*vdd} 391.002u {0.6*vdd} 391.003u {0.4*vdd}
+ 391.004u {0.2*vdd} 391.005u 0)
Vatt0 att0_src 0 PWL(0 {vdd} 241u {vdd} 241.001u {0.8*vdd} 241.002u {0.6*vdd} 241.003u {0.4*vdd}
+ 241.004u {0.2*vdd} 241.005u 0 391u 0 391.001u {0.2*vdd} 391.002u {0.4*vdd} 391.003u {0.6*vdd}
+ 391.004u {0.8*vdd} 391.005u {vdd} 541u {vdd} 541.001u {0.8*vdd} 541.002u {0.6*vdd}
+ 541.003u {0.4*vdd} 541.004u {0.2*vdd} 541.005u 0)
Ven en_src 0 {vdd}
Vtest_en test_en_src 0 0
Vtest_step test_step_src 0 0
Vrst_n rst_n_src 0 {vdd}
