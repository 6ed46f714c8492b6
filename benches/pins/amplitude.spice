* ATT steps on the TONE rising edges, one period per code, written by benches/stimulus.tcl; do not edit
Vtone tone_src 0 PWL(0 0 20u 0 20.0005u {0.1*vdd} 20.001u {0.2*vdd} 20.0015u {0.3*vdd}
+ 20.002u {0.4*vdd} 20.0025u {0.5*vdd} 20.003u {0.6*vdd} 20.0035u {0.7*vdd} 20.004u {0.8*vdd}
+ 20.0045u {0.9*vdd} 20.005u {vdd} 70u {vdd} 70.0005u {0.9*vdd} 70.001u {0.8*vdd}
+ 70.0015u {0.7*vdd} 70.002u {0.6*vdd} 70.0025u {0.5*vdd} 70.003u {0.4*vdd} 70.0035u {0.3*vdd}
+ 70.004u {0.2*vdd} 70.0045u {0.1*vdd} 70.005u 0 120u 0 120.0005u {0.1*vdd} 120.001u {0.2*vdd}
+ 120.0015u {0.3*vdd} 120.002u {0.4*vdd} 120.0025u {0.5*vdd} 120.003u {0.6*vdd}
+ 120.0035u {0.7*vdd} 120.004u {0.8*vdd} 120.0045u {0.9*vdd} 120.005u {vdd} 170u {vdd}
+ 170.0005u {0.9*vdd} 170.001u {0.8*vdd} 170.0015u {0.7*vdd} 170.002u {0.6*vdd}
+ 170.0025u {0.5*vdd} 170.003u {0.4*vdd} 170.0035u {0.3*vdd} 170.004u {0.2*vdd}
+ 170.0045u {0.1*vdd} 170.005u 0 220u 0 220.0005u {0.1*vdd} 220.001u {0.2*vdd}
+ 220.0015u {0.3*vdd} 220.002u {0.4*vdd} 220.0025u {0.5*vdd} 220.003u {0.6*vdd}
+ 220.0035u {0.7*vdd} 220.004u {0.8*vdd} 220.0045u {0.9*vdd} 220.005u {vdd} 270u {vdd}
+ 270.0005u {0.9*vdd} 270.001u {0.8*vdd} 270.0015u {0.7*vdd} 270.002u {0.6*vdd}
+ 270.0025u {0.5*vdd} 270.003u {0.4*vdd} 270.0035u {0.3*vdd} 270.004u {0.2*vdd}
+ 270.0045u {0.1*vdd} 270.005u 0 320u 0 320.0005u {0.1*vdd} 320.001u {0.2*vdd}
+ 320.0015u {0.3*vdd} 320.002u {0.4*vdd} 320.0025u {0.5*vdd} 320.003u {0.6*vdd}
+ 320.0035u {0.7*vdd} 320.004u {0.8*vdd} 320.0045u {0.9*vdd} 320.005u {vdd} 370u {vdd}
+ 370.0005u {0.9*vdd} 370.001u {0.8*vdd} 370.0015u {0.7*vdd} 370.002u {0.6*vdd}
+ 370.0025u {0.5*vdd} 370.003u {0.4*vdd} 370.0035u {0.3*vdd} 370.004u {0.2*vdd}
+ 370.0045u {0.1*vdd} 370.005u 0 420u 0 420.0005u {0.1*vdd} 420.001u {0.2*vdd}
+ 420.0015u {0.3*vdd} 420.002u {0.4*vdd} 420.0025u {0.5*vdd} 420.003u {0.6*vdd}
+ 420.0035u {0.7*vdd} 420.004u {0.8*vdd} 420.0045u {0.9*vdd} 420.005u {vdd} 470u {vdd}
+ 470.0005u {0.9*vdd} 470.001u {0.8*vdd} 470.0015u {0.7*vdd} 470.002u {0.6*vdd}
+ 470.0025u {0.5*vdd} 470.003u {0.4*vdd} 470.0035u {0.3*vdd} 470.004u {0.2*vdd}
+ 470.0045u {0.1*vdd} 470.005u 0 520u 0 520.0005u {0.1*vdd} 520.001u {0.2*vdd}
+ 520.0015u {0.3*vdd} 520.002u {0.4*vdd} 520.0025u {0.5*vdd} 520.003u {0.6*vdd}
+ 520.0035u {0.7*vdd} 520.004u {0.8*vdd} 520.0045u {0.9*vdd} 520.005u {vdd} 570u {vdd}
+ 570.0005u {0.9*vdd} 570.001u {0.8*vdd} 570.0015u {0.7*vdd} 570.002u {0.6*vdd}
+ 570.0025u {0.5*vdd} 570.003u {0.4*vdd} 570.0035u {0.3*vdd} 570.004u {0.2*vdd}
+ 570.0045u {0.1*vdd} 570.005u 0 620u 0 620.0005u {0.1*vdd} 620.001u {0.2*vdd}
+ 620.0015u {0.3*vdd} 620.002u {0.4*vdd} 620.0025u {0.5*vdd} 620.003u {0.6*vdd}
+ 620.0035u {0.7*vdd} 620.004u {0.8*vdd} 620.0045u {0.9*vdd} 620.005u {vdd} 670u {vdd}
+ 670.0005u {0.9*vdd} 670.001u {0.8*vdd} 670.0015u {0.7*vdd} 670.002u {0.6*vdd}
+ 670.0025u {0.5*vdd} 670.003u {0.4*vdd} 670.0035u {0.3*vdd} 670.004u {0.2*vdd}
+ 670.0045u {0.1*vdd} 670.005u 0 720u 0 720.0005u {0.1*vdd} 720.001u {0.2*vdd}
+ 720.0015u {0.3*vdd} 720.002u {0.4*vdd} 720.0025u {0.5*vdd} 720.003u {0.6*vdd}
+ 720.0035u {0.7*vdd} 720.004u {0.8*vdd} 720.0045u {0.9*vdd} 720.005u {vdd} 770u {vdd}
+ 770.0005u {0.9*vdd} 770.001u {0.8*vdd} 770.0015u {0.7*vdd} 770.002u {0.6*vdd}
+ 770.0025u {0.5*vdd} 770.003u {0.4*vdd} 770.0035u {0.3*vdd} 770.004u {0.2*vdd}
+ 770.0045u {0.1*vdd} 770.005u 0 820u 0 820.0005u {0.1*vdd} 820.001u {0.2*vdd}
+ 820.0015u {0.3*vdd} 820.002u {0.4*vdd} 820.0025u {0.5*vdd} 820.003u {0.6*vdd}
+ 820.0035u {0.7*vdd} 820.004u {0.8*vdd} 820.0045u {0.9*vdd} 820.005u {vdd} 870u {vdd}
+ 870.0005u {0.9*vdd} 870.001u {0.8*vdd} 870.0015u {0.7*vdd} 870.002u {0.6*vdd}
+ 870.0025u {0.5*vdd} 870.003u {0.4*vdd} 870.0035u {0.3*vdd} 870.004u {0.2*vdd}
+ 870.0045u {0.1*vdd} 870.005u 0 920u 0 920.0005u {0.1*vdd} 920.001u {0.2*vdd}
+ 920.0015u {0.3*vdd} 920.002u {0.4*vdd} 920.0025u {0.5*vdd} 920.003u {0.6*vdd}
+ 920.0035u {0.7*vdd} 920.004u {0.8*vdd} 920.0045u {0.9*vdd} 920.005u {vdd} 970u {vdd}
+ 970.0005u {0.9*vdd} 970.001u {0.8*vdd} 970.0015u {0.7*vdd} 970.002u {0.6*vdd}
+ 970.0025u {0.5*vdd} 970.003u {0.4*vdd} 970.0035u {0.3*vdd} 970.004u {0.2*vdd}
+ 970.0045u {0.1*vdd} 970.005u 0 1020u 0 1020.0005u {0.1*vdd} 1020.001u {0.2*vdd}
+ 1020.0015u {0.3*vdd} 1020.002u {0.4*vdd} 1020.0025u {0.5*vdd} 1020.003u {0.6*vdd}
+ 1020.0035u {0.7*vdd} 1020.004u {0.8*vdd} 1020.0045u {0.9*vdd} 1020.005u {vdd} 1070u {vdd}
+ 1070.0005u {0.9*vdd} 1070.001u {0.8*vdd} 1070.0015u {0.7*vdd} 1070.002u {0.6*vdd}
+ 1070.0025u {0.5*vdd} 1070.003u {0.4*vdd} 1070.0035u {0.3*vdd} 1070.004u {0.2*vdd}
+ 1070.0045u {0.1*vdd} 1070.005u 0 1120u 0 1120.0005u {0.1*vdd} 1120.001u {0.2*vdd}
+ 1120.0015u {0.3*vdd} 1120.002u {0.4*vdd} 1120.0025u {0.5*vdd} 1120.003u {0.6*vdd}
+ 1120.0035u {0.7*vdd} 1120.004u {0.8*vdd} 1120.0045u {0.9*vdd} 1120.005u {vdd} 1170u {vdd}
+ 1170.0005u {0.9*vdd} 1170.001u {0.8*vdd} 1170.0015u {0.7*vdd} 1170.002u {0.6*vdd}
+ 1170.0025u {0.5*vdd} 1170.003u {0.4*vdd} 1170.0035u {0.3*vdd} 1170.004u {0.2*vdd}
+ 1170.0045u {0.1*vdd} 1170.005u 0 1220u 0 1220.0005u {0.1*vdd} 1220.001u {0.2*vdd}
+ 1220.0015u {0.3*vdd} 1220.002u {0.4*vdd} 1220.0025u {0.5*vdd} 1220.003u {0.6*vdd}
+ 1220.0035u {0.7*vdd} 1220.004u {0.8*vdd} 1220.0045u {0.9*vdd} 1220.005u {vdd} 1270u {vdd}
+ 1270.0005u {0.9*vdd} 1270.001u {0.8*vdd} 1270.0015u {0.7*vdd} 1270.002u {0.6*vdd}
+ 1270.0025u {0.5*vdd} 1270.003u {0.4*vdd} 1270.0035u {0.3*vdd} 1270.004u {0.2*vdd}
+ 1270.0045u {0.1*vdd} 1270.005u 0 1320u 0 1320.0005u {0.1*vdd} 1320.001u {0.2*vdd}
+ 1320.0015u {0.3*vdd} 1320.002u {0.4*vdd} 1320.0025u {0.5*vdd} 1320.003u {0.6*vdd}
+ 1320.0035u {0.7*vdd} 1320.004u {0.8*vdd} 1320.0045u {0.9*vdd} 1320.005u {vdd} 1370u {vdd}
+ 1370.0005u {0.9*vdd} 1370.001u {0.8*vdd} 1370.0015u {0.7*vdd} 1370.002u {0.6*vdd}
+ 1370.0025u {0.5*vdd} 1370.003u {0.4*vdd} 1370.0035u {0.3*vdd} 1370.004u {0.2*vdd}
+ 1370.0045u {0.1*vdd} 1370.005u 0 1420u 0 1420.0005u {0.1*vdd} 1420.001u {0.2*vdd}
+ 1420.0015u {0.3*vdd} 1420.002u {0.4*vdd} 1420.0025u {0.5*vdd} 1420.003u {0.6*vdd}
+ 1420.0035u {0.7*vdd} 1420.004u {0.8*vdd} 1420.0045u {0.9*vdd} 1420.005u {vdd} 1470u {vdd}
+ 1470.0005u {0.9*vdd} 1470.001u {0.8*vdd} 1470.0015u {0.7*vdd} 1470.002u {0.6*vdd}
+ 1470.0025u {0.5*vdd} 1470.003u {0.4*vdd} 1470.0035u {0.3*vdd} 1470.004u {0.2*vdd}
+ 1470.0045u {0.1*vdd} 1470.005u 0 1520u 0 1520.0005u {0.1*vdd} 1520.001u {0.2*vdd}
+ 1520.0015u {0.3*vdd} 1520.002u {0.4*vdd} 1520.0025u {0.5*vdd} 1520.003u {0.6*vdd}
+ 1520.0035u {0.7*vdd} 1520.004u {0.8*vdd} 1520.0045u {0.9*vdd} 1520.005u {vdd} 1570u {vdd}
+ 1570.0005u {0.9*vdd} 1570.001u {0.8*vdd} 1570.0015u {0.7*vdd} 1570.002u {0.6*vdd}
+ 1570.0025u {0.5*vdd} 1570.003u {0.4*vdd} 1570.0035u {0.3*vdd} 1570.004u {0.2*vdd}
+ 1570.0045u {0.1*vdd} 1570.005u 0 1620u 0 1620.0005u {0.1*vdd} 1620.001u {0.2*vdd}
+ 1620.0015u {0.3*vdd} 1620.002u {0.4*vdd} 1620.0025u {0.5*vdd} 1620.003u {0.6*vdd}
+ 1620.0035u {0.7*vdd} 1620.004u {0.8*vdd} 1620.0045u {0.9*vdd} 1620.005u {vdd} 1670u {vdd}
+ 1670.0005u {0.9*vdd} 1670.001u {0.8*vdd} 1670.0015u {0.7*vdd} 1670.002u {0.6*vdd}
+ 1670.0025u {0.5*vdd} 1670.003u {0.4*vdd} 1670.0035u {0.3*vdd} 1670.004u {0.2*vdd}
+ 1670.0045u {0.1*vdd} 1670.005u 0)
Vclk clk_src 0 0
Vatt3 att3_src 0 PWL(0 0 820u 0 820.0005u {0.1*vdd} 820.001u {0.2*vdd} 820.0015u {0.3*vdd}
+ 820.002u {0.4*vdd} 820.0025u {0.5*vdd} 820.003u {0.6*vdd} 820.0035u {0.7*vdd}
+ 820.004u {0.8*vdd} 820.0045u {0.9*vdd} 820.005u {vdd})
Vatt2 att2_src 0 PWL(0 0 420u 0 420.0005u {0.1*vdd} 420.001u {0.2*vdd} 420.0015u {0.3*vdd}
+ 420.002u {0.4*vdd} 420.0025u {0.5*vdd} 420.003u {0.6*vdd} 420.0035u {0.7*vdd}
+ 420.004u {0.8*vdd} 420.0045u {0.9*vdd} 420.005u {vdd} 820u {vdd} 820.0005u {0.9*vdd}
+ 820.001u {0.8*vdd} 820.0015u {0.7*vdd} 820.002u {0.6*vdd} 820.0025u {0.5*vdd}
+ 820.003u {0.4*vdd} 820.0035u {0.3*vdd} 820.004u {0.2*vdd} 820.0045u {0.1*vdd} 820.005u 0
+ 1220u 0 1220.0005u {0.1*vdd} 1220.001u {0.2*vdd} 1220.0015u {0.3*vdd} 1220.002u {0.4*vdd}
+ 1220.0025u {0.5*vdd} 1220.003u {0.6*vdd} 1220.0035u {0.7*vdd} 1220.004u {0.8*vdd}
+ 1220.0045u {0.9*vdd} 1220.005u {vdd})
Vatt1 att1_src 0 PWL(0 0 220u 0 220.0005u {0.1*vdd} 220.001u {0.2*vdd} 220.0015u {0.3*vdd}
+ 220.002u {0.4*vdd} 220.0025u {0.5*vdd} 220.003u {0.6*vdd} 220.0035u {0.7*vdd}
+ 220.004u {0.8*vdd} 220.0045u {0.9*vdd} 220.005u {vdd} 420u {vdd} 420.0005u {0.9*vdd}
+ 420.001u {0.8*vdd} 420.0015u {0.7*vdd} 420.002u {0.6*vdd} 420.0025u {0.5*vdd}
+ 420.003u {0.4*vdd} 420.0035u {0.3*vdd} 420.004u {0.2*vdd} 420.0045u {0.1*vdd} 420.005u 0
+ 620u 0 620.0005u {0.1*vdd} 620.001u {0.2*vdd} 620.0015u {0.3*vdd} 620.002u {0.4*vdd}
+ 620.0025u {0.5*vdd} 620.003u {0.6*vdd} 620.0035u {0.7*vdd} 620.004u {0.8*vdd}
+ 620.0045u {0.9*vdd} 620.005u {vdd} 820u {vdd} 820.0005u {0.9*vdd} 820.001u {0.8*vdd}
+ 820.0015u {0.7*vdd} 820.002u {0.6*vdd} 820.0025u {0.5*vdd} 820.003u {0.4*vdd}
+ 820.0035u {0.3*vdd} 820.004u {0.2*vdd} 820.0045u {0.1*vdd} 820.005u 0 1020u 0
+ 1020.0005u {0.1*vdd} 1020.001u {0.2*vdd} 1020.0015u {0.3*vdd} 1020.002u {0.4*vdd}
+ 1020.0025u {0.5*vdd} 1020.003u {0.6*vdd} 1020.0035u {0.7*vdd} 1020.004u {0.8*vdd}
+ 1020.0045u {0.9*vdd} 1020.005u {vdd} 1220u {vdd} 1220.0005u {0.9*vdd} 1220.001u {0.8*vdd}
+ 1220.0015u {0.7*vdd} 1220.002u {0.6*vdd} 1220.0025u {0.5*vdd} 1220.003u {0.4*vdd}
+ 1220.0035u {0.3*vdd} 1220.004u {0.2*vdd} 1220.0045u {0.1*vdd} 1220.005u 0 1420u 0
+ 1420.0005u {0.1*vdd} 1420.001u {0.2*vdd} 1420.0015u {0.3*vdd} 1420.002u {0.4*vdd}
+ 1420.0025u {0.5*vdd} 1420.003u {0.6*vdd} 1420.0035u {0.7*vdd} 1420.004u {0.8*vdd}
+ 1420.0045u {0.9*vdd} 1420.005u {vdd})
Vatt0 att0_src 0 PWL(0 0 120u 0 120.0005u {0.1*vdd} 120.001u {0.2*vdd} 120.0015u {0.3*vdd}
+ 120.002u {0.4*vdd} 120.0025u {0.5*vdd} 120.003u {0.6*vdd} 120.0035u {0.7*vdd}
+ 120.004u {0.8*vdd} 120.0045u {0.9*vdd} 120.005u {vdd} 220u {vdd} 220.0005u {0.9*vdd}
+ 220.001u {0.8*vdd} 220.0015u {0.7*vdd} 220.002u {0.6*vdd} 220.0025u {0.5*vdd}
+ 220.003u {0.4*vdd} 220.0035u {0.3*vdd} 220.004u {0.2*vdd} 220.0045u {0.1*vdd} 220.005u 0
+ 320u 0 320.0005u {0.1*vdd} 320.001u {0.2*vdd} 320.0015u {0.3*vdd} 320.002u {0.4*vdd}
+ 320.0025u {0.5*vdd} 320.003u {0.6*vdd} 320.0035u {0.7*vdd} 320.004u {0.8*vdd}
+ 320.0045u {0.9*vdd} 320.005u {vdd} 420u {vdd} 420.0005u {0.9*vdd} 420.001u {0.8*vdd}
+ 420.0015u {0.7*vdd} 420.002u {0.6*vdd} 420.0025u {0.5*vdd} 420.003u {0.4*vdd}
+ 420.0035u {0.3*vdd} 420.004u {0.2*vdd} 420.0045u {0.1*vdd} 420.005u 0 520u 0
+ 520.0005u {0.1*vdd} 520.001u {0.2*vdd} 520.0015u {0.3*vdd} 520.002u {0.4*vdd}
+ 520.0025u {0.5*vdd} 520.003u {0.6*vdd} 520.0035u {0.7*vdd} 520.004u {0.8*vdd}
+ 520.0045u {0.9*vdd} 520.005u {vdd} 620u {vdd} 620.0005u {0.9*vdd} 620.001u {0.8*vdd}
+ 620.0015u {0.7*vdd} 620.002u {0.6*vdd} 620.0025u {0.5*vdd} 620.003u {0.4*vdd}
+ 620.0035u {0.3*vdd} 620.004u {0.2*vdd} 620.0045u {0.1*vdd} 620.005u 0 720u 0
+ 720.0005u {0.1*vdd} 720.001u {0.2*vdd} 720.0015u {0.3*vdd} 720.002u {0.4*vdd}
+ 720.0025u {0.5*vdd} 720.003u {0.6*vdd} 720.0035u {0.7*vdd} 720.004u {0.8*vdd}
+ 720.0045u {0.9*vdd} 720.005u {vdd} 820u {vdd} 820.0005u {0.9*vdd} 820.001u {0.8*vdd}
+ 820.0015u {0.7*vdd} 820.002u {0.6*vdd} 820.0025u {0.5*vdd} 820.003u {0.4*vdd}
+ 820.0035u {0.3*vdd} 820.004u {0.2*vdd} 820.0045u {0.1*vdd} 820.005u 0 920u 0
+ 920.0005u {0.1*vdd} 920.001u {0.2*vdd} 920.0015u {0.3*vdd} 920.002u {0.4*vdd}
+ 920.0025u {0.5*vdd} 920.003u {0.6*vdd} 920.0035u {0.7*vdd} 920.004u {0.8*vdd}
+ 920.0045u {0.9*vdd} 920.005u {vdd} 1020u {vdd} 1020.0005u {0.9*vdd} 1020.001u {0.8*vdd}
+ 1020.0015u {0.7*vdd} 1020.002u {0.6*vdd} 1020.0025u {0.5*vdd} 1020.003u {0.4*vdd}
+ 1020.0035u {0.3*vdd} 1020.004u {0.2*vdd} 1020.0045u {0.1*vdd} 1020.005u 0 1120u 0
+ 1120.0005u {0.1*vdd} 1120.001u {0.2*vdd} 1120.0015u {0.3*vdd} 1120.002u {0.4*vdd}
+ 1120.0025u {0.5*vdd} 1120.003u {0.6*vdd} 1120.0035u {0.7*vdd} 1120.004u {0.8*vdd}
+ 1120.0045u {0.9*vdd} 1120.005u {vdd} 1220u {vdd} 1220.0005u {0.9*vdd} 1220.001u {0.8*vdd}
+ 1220.0015u {0.7*vdd} 1220.002u {0.6*vdd} 1220.0025u {0.5*vdd} 1220.003u {0.4*vdd}
+ 1220.0035u {0.3*vdd} 1220.004u {0.2*vdd} 1220.0045u {0.1*vdd} 1220.005u 0 1320u 0
+ 1320.0005u {0.1*vdd} 1320.001u {0.2*vdd} 1320.0015u {0.3*vdd} 1320.002u {0.4*vdd}
+ 1320.0025u {0.5*vdd} 1320.003u {0.6*vdd} 1320.0035u {0.7*vdd} 1320.004u {0.8*vdd}
+ 1320.0045u {0.9*vdd} 1320.005u {vdd} 1420u {vdd} 1420.0005u {0.9*vdd} 1420.001u {0.8*vdd}
+ 1420.0015u {0.7*vdd} 1420.002u {0.6*vdd} 1420.0025u {0.5*vdd} 1420.003u {0.4*vdd}
+ 1420.0035u {0.3*vdd} 1420.004u {0.2*vdd} 1420.0045u {0.1*vdd} 1420.005u 0 1520u 0
+ 1520.0005u {0.1*vdd} 1520.001u {0.2*vdd} 1520.0015u {0.3*vdd} 1520.002u {0.4*vdd}
+ 1520.0025u {0.5*vdd} 1520.003u {0.6*vdd} 1520.0035u {0.7*vdd} 1520.004u {0.8*vdd}
+ 1520.0045u {0.9*vdd} 1520.005u {vdd})
Ven en_src 0 {vdd}
Vtest_en test_en_src 0 0
Vtest_step test_step_src 0 0
Vrst_n rst_n_src 0 {vdd}
