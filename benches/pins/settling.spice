* ATT steps every 100 us in the middle of a low half, code 0 200 us, written by benches/stimulus.tcl; do not edit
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
+ 770.001u {0.8*vdd} 770.002u {0.6*vdd} 770.003u {0.4*vdd} 770.004u {0.2*vdd} 770.005u 0 820u 0
+ 820.001u {0.2*vdd} 820.002u {0.4*vdd} 820.003u {0.6*vdd} 820.004u {0.8*vdd} 820.005u {vdd}
+ 870u {vdd} 870.001u {0.8*vdd} 870.002u {0.6*vdd} 870.003u {0.4*vdd} 870.004u {0.2*vdd}
+ 870.005u 0 920u 0 920.001u {0.2*vdd} 920.002u {0.4*vdd} 920.003u {0.6*vdd} 920.004u {0.8*vdd}
+ 920.005u {vdd} 970u {vdd} 970.001u {0.8*vdd} 970.002u {0.6*vdd} 970.003u {0.4*vdd}
+ 970.004u {0.2*vdd} 970.005u 0 1020u 0 1020.001u {0.2*vdd} 1020.002u {0.4*vdd}
+ 1020.003u {0.6*vdd} 1020.004u {0.8*vdd} 1020.005u {vdd} 1070u {vdd} 1070.001u {0.8*vdd}
+ 1070.002u {0.6*vdd} 1070.003u {0.4*vdd} 1070.004u {0.2*vdd} 1070.005u 0 1120u 0
+ 1120.001u {0.2*vdd} 1120.002u {0.4*vdd} 1120.003u {0.6*vdd} 1120.004u {0.8*vdd}
+ 1120.005u {vdd} 1170u {vdd} 1170.001u {0.8*vdd} 1170.002u {0.6*vdd} 1170.003u {0.4*vdd}
+ 1170.004u {0.2*vdd} 1170.005u 0 1220u 0 1220.001u {0.2*vdd} 1220.002u {0.4*vdd}
+ 1220.003u {0.6*vdd} 1220.004u {0.8*vdd} 1220.005u {vdd} 1270u {vdd} 1270.001u {0.8*vdd}
+ 1270.002u {0.6*vdd} 1270.003u {0.4*vdd} 1270.004u {0.2*vdd} 1270.005u 0 1320u 0
+ 1320.001u {0.2*vdd} 1320.002u {0.4*vdd} 1320.003u {0.6*vdd} 1320.004u {0.8*vdd}
+ 1320.005u {vdd} 1370u {vdd} 1370.001u {0.8*vdd} 1370.002u {0.6*vdd} 1370.003u {0.4*vdd}
+ 1370.004u {0.2*vdd} 1370.005u 0 1420u 0 1420.001u {0.2*vdd} 1420.002u {0.4*vdd}
+ 1420.003u {0.6*vdd} 1420.004u {0.8*vdd} 1420.005u {vdd} 1470u {vdd} 1470.001u {0.8*vdd}
+ 1470.002u {0.6*vdd} 1470.003u {0.4*vdd} 1470.004u {0.2*vdd} 1470.005u 0 1520u 0
+ 1520.001u {0.2*vdd} 1520.002u {0.4*vdd} 1520.003u {0.6*vdd} 1520.004u {0.8*vdd}
+ 1520.005u {vdd} 1570u {vdd} 1570.001u {0.8*vdd} 1570.002u {0.6*vdd} 1570.003u {0.4*vdd}
+ 1570.004u {0.2*vdd} 1570.005u 0 1620u 0 1620.001u {0.2*vdd} 1620.002u {0.4*vdd}
+ 1620.003u {0.6*vdd} 1620.004u {0.8*vdd} 1620.005u {vdd} 1670u {vdd} 1670.001u {0.8*vdd}
+ 1670.002u {0.6*vdd} 1670.003u {0.4*vdd} 1670.004u {0.2*vdd} 1670.005u 0 1720u 0
+ 1720.001u {0.2*vdd} 1720.002u {0.4*vdd} 1720.003u {0.6*vdd} 1720.004u {0.8*vdd}
+ 1720.005u {vdd} 1770u {vdd} 1770.001u {0.8*vdd} 1770.002u {0.6*vdd} 1770.003u {0.4*vdd}
+ 1770.004u {0.2*vdd} 1770.005u 0)
Vclk clk_src 0 0
Vatt3 att3_src 0 PWL(0 0 895u 0 895.001u {0.2*vdd} 895.002u {0.4*vdd} 895.003u {0.6*vdd}
+ 895.004u {0.8*vdd} 895.005u {vdd})
Vatt2 att2_src 0 PWL(0 0 495u 0 495.001u {0.2*vdd} 495.002u {0.4*vdd} 495.003u {0.6*vdd}
+ 495.004u {0.8*vdd} 495.005u {vdd} 895u {vdd} 895.001u {0.8*vdd} 895.002u {0.6*vdd}
+ 895.003u {0.4*vdd} 895.004u {0.2*vdd} 895.005u 0 1295u 0 1295.001u {0.2*vdd}
+ 1295.002u {0.4*vdd} 1295.003u {0.6*vdd} 1295.004u {0.8*vdd} 1295.005u {vdd})
Vatt1 att1_src 0 PWL(0 0 295u 0 295.001u {0.2*vdd} 295.002u {0.4*vdd} 295.003u {0.6*vdd}
+ 295.004u {0.8*vdd} 295.005u {vdd} 495u {vdd} 495.001u {0.8*vdd} 495.002u {0.6*vdd}
+ 495.003u {0.4*vdd} 495.004u {0.2*vdd} 495.005u 0 695u 0 695.001u {0.2*vdd} 695.002u {0.4*vdd}
+ 695.003u {0.6*vdd} 695.004u {0.8*vdd} 695.005u {vdd} 895u {vdd} 895.001u {0.8*vdd}
+ 895.002u {0.6*vdd} 895.003u {0.4*vdd} 895.004u {0.2*vdd} 895.005u 0 1095u 0
+ 1095.001u {0.2*vdd} 1095.002u {0.4*vdd} 1095.003u {0.6*vdd} 1095.004u {0.8*vdd}
+ 1095.005u {vdd} 1295u {vdd} 1295.001u {0.8*vdd} 1295.002u {0.6*vdd} 1295.003u {0.4*vdd}
+ 1295.004u {0.2*vdd} 1295.005u 0 1495u 0 1495.001u {0.2*vdd} 1495.002u {0.4*vdd}
+ 1495.003u {0.6*vdd} 1495.004u {0.8*vdd} 1495.005u {vdd})
Vatt0 att0_src 0 PWL(0 0 195u 0 195.001u {0.2*vdd} 195.002u {0.4*vdd} 195.003u {0.6*vdd}
+ 195.004u {0.8*vdd} 195.005u {vdd} 295u {vdd} 295.001u {0.8*vdd} 295.002u {0.6*vdd}
+ 295.003u {0.4*vdd} 295.004u {0.2*vdd} 295.005u 0 395u 0 395.001u {0.2*vdd} 395.002u {0.4*vdd}
+ 395.003u {0.6*vdd} 395.004u {0.8*vdd} 395.005u {vdd} 495u {vdd} 495.001u {0.8*vdd}
+ 495.002u {0.6*vdd} 495.003u {0.4*vdd} 495.004u {0.2*vdd} 495.005u 0 595u 0 595.001u {0.2*vdd}
+ 595.002u {0.4*vdd} 595.003u {0.6*vdd} 595.004u {0.8*vdd} 595.005u {vdd} 695u {vdd}
+ 695.001u {0.8*vdd} 695.002u {0.6*vdd} 695.003u {0.4*vdd} 695.004u {0.2*vdd} 695.005u 0 795u 0
+ 795.001u {0.2*vdd} 795.002u {0.4*vdd} 795.003u {0.6*vdd} 795.004u {0.8*vdd} 795.005u {vdd}
+ 895u {vdd} 895.001u {0.8*vdd} 895.002u {0.6*vdd} 895.003u {0.4*vdd} 895.004u {0.2*vdd}
+ 895.005u 0 995u 0 995.001u {0.2*vdd} 995.002u {0.4*vdd} 995.003u {0.6*vdd} 995.004u {0.8*vdd}
+ 995.005u {vdd} 1095u {vdd} 1095.001u {0.8*vdd} 1095.002u {0.6*vdd} 1095.003u {0.4*vdd}
+ 1095.004u {0.2*vdd} 1095.005u 0 1195u 0 1195.001u {0.2*vdd} 1195.002u {0.4*vdd}
+ 1195.003u {0.6*vdd} 1195.004u {0.8*vdd} 1195.005u {vdd} 1295u {vdd} 1295.001u {0.8*vdd}
+ 1295.002u {0.6*vdd} 1295.003u {0.4*vdd} 1295.004u {0.2*vdd} 1295.005u 0 1395u 0
+ 1395.001u {0.2*vdd} 1395.002u {0.4*vdd} 1395.003u {0.6*vdd} 1395.004u {0.8*vdd}
+ 1395.005u {vdd} 1495u {vdd} 1495.001u {0.8*vdd} 1495.002u {0.6*vdd} 1495.003u {0.4*vdd}
+ 1495.004u {0.2*vdd} 1495.005u 0 1595u 0 1595.001u {0.2*vdd} 1595.002u {0.4*vdd}
+ 1595.003u {0.6*vdd} 1595.004u {0.8*vdd} 1595.005u {vdd})
Ven en_src 0 {vdd}
Vtest_en test_en_src 0 0
Vtest_step test_step_src 0 0
Vrst_n rst_n_src 0 {vdd}
