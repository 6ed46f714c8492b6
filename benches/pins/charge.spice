* Code 15, then ATT down a code 21 us after a TONE edge, codes 4 to 0 held longest, written by benches/stimulus.tcl; do not edit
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
+ 1770.004u {0.2*vdd} 1770.005u 0 1820u 0 1820.001u {0.2*vdd} 1820.002u {0.4*vdd}
+ 1820.003u {0.6*vdd} 1820.004u {0.8*vdd} 1820.005u {vdd} 1870u {vdd} 1870.001u {0.8*vdd}
+ 1870.002u {0.6*vdd} 1870.003u {0.4*vdd} 1870.004u {0.2*vdd} 1870.005u 0 1920u 0
+ 1920.001u {0.2*vdd} 1920.002u {0.4*vdd} 1920.003u {0.6*vdd} 1920.004u {0.8*vdd}
+ 1920.005u {vdd} 1970u {vdd} 1970.001u {0.8*vdd} 1970.002u {0.6*vdd} 1970.003u {0.4*vdd}
+ 1970.004u {0.2*vdd} 1970.005u 0 2020u 0 2020.001u {0.2*vdd} 2020.002u {0.4*vdd}
+ 2020.003u {0.6*vdd} 2020.004u {0.8*vdd} 2020.005u {vdd} 2070u {vdd} 2070.001u {0.8*vdd}
+ 2070.002u {0.6*vdd} 2070.003u {0.4*vdd} 2070.004u {0.2*vdd} 2070.005u 0 2120u 0
+ 2120.001u {0.2*vdd} 2120.002u {0.4*vdd} 2120.003u {0.6*vdd} 2120.004u {0.8*vdd}
+ 2120.005u {vdd} 2170u {vdd} 2170.001u {0.8*vdd} 2170.002u {0.6*vdd} 2170.003u {0.4*vdd}
+ 2170.004u {0.2*vdd} 2170.005u 0 2220u 0 2220.001u {0.2*vdd} 2220.002u {0.4*vdd}
+ 2220.003u {0.6*vdd} 2220.004u {0.8*vdd} 2220.005u {vdd} 2270u {vdd} 2270.001u {0.8*vdd}
+ 2270.002u {0.6*vdd} 2270.003u {0.4*vdd} 2270.004u {0.2*vdd} 2270.005u 0 2320u 0
+ 2320.001u {0.2*vdd} 2320.002u {0.4*vdd} 2320.003u {0.6*vdd} 2320.004u {0.8*vdd}
+ 2320.005u {vdd} 2370u {vdd} 2370.001u {0.8*vdd} 2370.002u {0.6*vdd} 2370.003u {0.4*vdd}
+ 2370.004u {0.2*vdd} 2370.005u 0 2420u 0 2420.001u {0.2*vdd} 2420.002u {0.4*vdd}
+ 2420.003u {0.6*vdd} 2420.004u {0.8*vdd} 2420.005u {vdd} 2470u {vdd} 2470.001u {0.8*vdd}
+ 2470.002u {0.6*vdd} 2470.003u {0.4*vdd} 2470.004u {0.2*vdd} 2470.005u 0 2520u 0
+ 2520.001u {0.2*vdd} 2520.002u {0.4*vdd} 2520.003u {0.6*vdd} 2520.004u {0.8*vdd}
+ 2520.005u {vdd} 2570u {vdd} 2570.001u {0.8*vdd} 2570.002u {0.6*vdd} 2570.003u {0.4*vdd}
+ 2570.004u {0.2*vdd} 2570.005u 0 2620u 0 2620.001u {0.2*vdd} 2620.002u {0.4*vdd}
+ 2620.003u {0.6*vdd} 2620.004u {0.8*vdd} 2620.005u {vdd} 2670u {vdd} 2670.001u {0.8*vdd}
+ 2670.002u {0.6*vdd} 2670.003u {0.4*vdd} 2670.004u {0.2*vdd} 2670.005u 0 2720u 0
+ 2720.001u {0.2*vdd} 2720.002u {0.4*vdd} 2720.003u {0.6*vdd} 2720.004u {0.8*vdd}
+ 2720.005u {vdd} 2770u {vdd} 2770.001u {0.8*vdd} 2770.002u {0.6*vdd} 2770.003u {0.4*vdd}
+ 2770.004u {0.2*vdd} 2770.005u 0 2820u 0 2820.001u {0.2*vdd} 2820.002u {0.4*vdd}
+ 2820.003u {0.6*vdd} 2820.004u {0.8*vdd} 2820.005u {vdd} 2870u {vdd} 2870.001u {0.8*vdd}
+ 2870.002u {0.6*vdd} 2870.003u {0.4*vdd} 2870.004u {0.2*vdd} 2870.005u 0 2920u 0
+ 2920.001u {0.2*vdd} 2920.002u {0.4*vdd} 2920.003u {0.6*vdd} 2920.004u {0.8*vdd}
+ 2920.005u {vdd} 2970u {vdd} 2970.001u {0.8*vdd} 2970.002u {0.6*vdd} 2970.003u {0.4*vdd}
+ 2970.004u {0.2*vdd} 2970.005u 0)
Vclk clk_src 0 0
Vatt3 att3_src 0 PWL(0 {vdd} 1291u {vdd} 1291.001u {0.8*vdd} 1291.002u {0.6*vdd}
+ 1291.003u {0.4*vdd} 1291.004u {0.2*vdd} 1291.005u 0)
Vatt2 att2_src 0 PWL(0 {vdd} 691u {vdd} 691.001u {0.8*vdd} 691.002u {0.6*vdd} 691.003u {0.4*vdd}
+ 691.004u {0.2*vdd} 691.005u 0 1291u 0 1291.001u {0.2*vdd} 1291.002u {0.4*vdd}
+ 1291.003u {0.6*vdd} 1291.004u {0.8*vdd} 1291.005u {vdd} 1941u {vdd} 1941.001u {0.8*vdd}
+ 1941.002u {0.6*vdd} 1941.003u {0.4*vdd} 1941.004u {0.2*vdd} 1941.005u 0)
Vatt1 att1_src 0 PWL(0 {vdd} 391u {vdd} 391.001u {0.8*vdd} 391.002u {0.6*vdd} 391.003u {0.4*vdd}
+ 391.004u {0.2*vdd} 391.005u 0 691u 0 691.001u {0.2*vdd} 691.002u {0.4*vdd} 691.003u {0.6*vdd}
+ 691.004u {0.8*vdd} 691.005u {vdd} 991u {vdd} 991.001u {0.8*vdd} 991.002u {0.6*vdd}
+ 991.003u {0.4*vdd} 991.004u {0.2*vdd} 991.005u 0 1291u 0 1291.001u {0.2*vdd}
+ 1291.002u {0.4*vdd} 1291.003u {0.6*vdd} 1291.004u {0.8*vdd} 1291.005u {vdd} 1591u {vdd}
+ 1591.001u {0.8*vdd} 1591.002u {0.6*vdd} 1591.003u {0.4*vdd} 1591.004u {0.2*vdd} 1591.005u 0
+ 1941u 0 1941.001u {0.2*vdd} 1941.002u {0.4*vdd} 1941.003u {0.6*vdd} 1941.004u {0.8*vdd}
+ 1941.005u {vdd} 2391u {vdd} 2391.001u {0.8*vdd} 2391.002u {0.6*vdd} 2391.003u {0.4*vdd}
+ 2391.004u {0.2*vdd} 2391.005u 0)
Vatt0 att0_src 0 PWL(0 {vdd} 241u {vdd} 241.001u {0.8*vdd} 241.002u {0.6*vdd} 241.003u {0.4*vdd}
+ 241.004u {0.2*vdd} 241.005u 0 391u 0 391.001u {0.2*vdd} 391.002u {0.4*vdd} 391.003u {0.6*vdd}
+ 391.004u {0.8*vdd} 391.005u {vdd} 541u {vdd} 541.001u {0.8*vdd} 541.002u {0.6*vdd}
+ 541.003u {0.4*vdd} 541.004u {0.2*vdd} 541.005u 0 691u 0 691.001u {0.2*vdd} 691.002u {0.4*vdd}
+ 691.003u {0.6*vdd} 691.004u {0.8*vdd} 691.005u {vdd} 841u {vdd} 841.001u {0.8*vdd}
+ 841.002u {0.6*vdd} 841.003u {0.4*vdd} 841.004u {0.2*vdd} 841.005u 0 991u 0 991.001u {0.2*vdd}
+ 991.002u {0.4*vdd} 991.003u {0.6*vdd} 991.004u {0.8*vdd} 991.005u {vdd} 1141u {vdd}
+ 1141.001u {0.8*vdd} 1141.002u {0.6*vdd} 1141.003u {0.4*vdd} 1141.004u {0.2*vdd} 1141.005u 0
+ 1291u 0 1291.001u {0.2*vdd} 1291.002u {0.4*vdd} 1291.003u {0.6*vdd} 1291.004u {0.8*vdd}
+ 1291.005u {vdd} 1441u {vdd} 1441.001u {0.8*vdd} 1441.002u {0.6*vdd} 1441.003u {0.4*vdd}
+ 1441.004u {0.2*vdd} 1441.005u 0 1591u 0 1591.001u {0.2*vdd} 1591.002u {0.4*vdd}
+ 1591.003u {0.6*vdd} 1591.004u {0.8*vdd} 1591.005u {vdd} 1741u {vdd} 1741.001u {0.8*vdd}
+ 1741.002u {0.6*vdd} 1741.003u {0.4*vdd} 1741.004u {0.2*vdd} 1741.005u 0 1941u 0
+ 1941.001u {0.2*vdd} 1941.002u {0.4*vdd} 1941.003u {0.6*vdd} 1941.004u {0.8*vdd}
+ 1941.005u {vdd} 2141u {vdd} 2141.001u {0.8*vdd} 2141.002u {0.6*vdd} 2141.003u {0.4*vdd}
+ 2141.004u {0.2*vdd} 2141.005u 0 2391u 0 2391.001u {0.2*vdd} 2391.002u {0.4*vdd}
+ 2391.003u {0.6*vdd} 2391.004u {0.8*vdd} 2391.005u {vdd} 2641u {vdd} 2641.001u {0.8*vdd}
+ 2641.002u {0.6*vdd} 2641.003u {0.4*vdd} 2641.004u {0.2*vdd} 2641.005u 0)
Ven en_src 0 {vdd}
Vtest_en test_en_src 0 0
Vtest_step test_step_src 0 0
Vrst_n rst_n_src 0 {vdd}
