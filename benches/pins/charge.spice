* ATT steps every 300 us in the middle of a low half, code 0 600 us, written by benches/stimulus.tcl; do not edit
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
+ 1670.0045u {0.1*vdd} 1670.005u 0 1720u 0 1720.0005u {0.1*vdd} 1720.001u {0.2*vdd}
+ 1720.0015u {0.3*vdd} 1720.002u {0.4*vdd} 1720.0025u {0.5*vdd} 1720.003u {0.6*vdd}
+ 1720.0035u {0.7*vdd} 1720.004u {0.8*vdd} 1720.0045u {0.9*vdd} 1720.005u {vdd} 1770u {vdd}
+ 1770.0005u {0.9*vdd} 1770.001u {0.8*vdd} 1770.0015u {0.7*vdd} 1770.002u {0.6*vdd}
+ 1770.0025u {0.5*vdd} 1770.003u {0.4*vdd} 1770.0035u {0.3*vdd} 1770.004u {0.2*vdd}
+ 1770.0045u {0.1*vdd} 1770.005u 0 1820u 0 1820.0005u {0.1*vdd} 1820.001u {0.2*vdd}
+ 1820.0015u {0.3*vdd} 1820.002u {0.4*vdd} 1820.0025u {0.5*vdd} 1820.003u {0.6*vdd}
+ 1820.0035u {0.7*vdd} 1820.004u {0.8*vdd} 1820.0045u {0.9*vdd} 1820.005u {vdd} 1870u {vdd}
+ 1870.0005u {0.9*vdd} 1870.001u {0.8*vdd} 1870.0015u {0.7*vdd} 1870.002u {0.6*vdd}
+ 1870.0025u {0.5*vdd} 1870.003u {0.4*vdd} 1870.0035u {0.3*vdd} 1870.004u {0.2*vdd}
+ 1870.0045u {0.1*vdd} 1870.005u 0 1920u 0 1920.0005u {0.1*vdd} 1920.001u {0.2*vdd}
+ 1920.0015u {0.3*vdd} 1920.002u {0.4*vdd} 1920.0025u {0.5*vdd} 1920.003u {0.6*vdd}
+ 1920.0035u {0.7*vdd} 1920.004u {0.8*vdd} 1920.0045u {0.9*vdd} 1920.005u {vdd} 1970u {vdd}
+ 1970.0005u {0.9*vdd} 1970.001u {0.8*vdd} 1970.0015u {0.7*vdd} 1970.002u {0.6*vdd}
+ 1970.0025u {0.5*vdd} 1970.003u {0.4*vdd} 1970.0035u {0.3*vdd} 1970.004u {0.2*vdd}
+ 1970.0045u {0.1*vdd} 1970.005u 0 2020u 0 2020.0005u {0.1*vdd} 2020.001u {0.2*vdd}
+ 2020.0015u {0.3*vdd} 2020.002u {0.4*vdd} 2020.0025u {0.5*vdd} 2020.003u {0.6*vdd}
+ 2020.0035u {0.7*vdd} 2020.004u {0.8*vdd} 2020.0045u {0.9*vdd} 2020.005u {vdd} 2070u {vdd}
+ 2070.0005u {0.9*vdd} 2070.001u {0.8*vdd} 2070.0015u {0.7*vdd} 2070.002u {0.6*vdd}
+ 2070.0025u {0.5*vdd} 2070.003u {0.4*vdd} 2070.0035u {0.3*vdd} 2070.004u {0.2*vdd}
+ 2070.0045u {0.1*vdd} 2070.005u 0 2120u 0 2120.0005u {0.1*vdd} 2120.001u {0.2*vdd}
+ 2120.0015u {0.3*vdd} 2120.002u {0.4*vdd} 2120.0025u {0.5*vdd} 2120.003u {0.6*vdd}
+ 2120.0035u {0.7*vdd} 2120.004u {0.8*vdd} 2120.0045u {0.9*vdd} 2120.005u {vdd} 2170u {vdd}
+ 2170.0005u {0.9*vdd} 2170.001u {0.8*vdd} 2170.0015u {0.7*vdd} 2170.002u {0.6*vdd}
+ 2170.0025u {0.5*vdd} 2170.003u {0.4*vdd} 2170.0035u {0.3*vdd} 2170.004u {0.2*vdd}
+ 2170.0045u {0.1*vdd} 2170.005u 0 2220u 0 2220.0005u {0.1*vdd} 2220.001u {0.2*vdd}
+ 2220.0015u {0.3*vdd} 2220.002u {0.4*vdd} 2220.0025u {0.5*vdd} 2220.003u {0.6*vdd}
+ 2220.0035u {0.7*vdd} 2220.004u {0.8*vdd} 2220.0045u {0.9*vdd} 2220.005u {vdd} 2270u {vdd}
+ 2270.0005u {0.9*vdd} 2270.001u {0.8*vdd} 2270.0015u {0.7*vdd} 2270.002u {0.6*vdd}
+ 2270.0025u {0.5*vdd} 2270.003u {0.4*vdd} 2270.0035u {0.3*vdd} 2270.004u {0.2*vdd}
+ 2270.0045u {0.1*vdd} 2270.005u 0 2320u 0 2320.0005u {0.1*vdd} 2320.001u {0.2*vdd}
+ 2320.0015u {0.3*vdd} 2320.002u {0.4*vdd} 2320.0025u {0.5*vdd} 2320.003u {0.6*vdd}
+ 2320.0035u {0.7*vdd} 2320.004u {0.8*vdd} 2320.0045u {0.9*vdd} 2320.005u {vdd} 2370u {vdd}
+ 2370.0005u {0.9*vdd} 2370.001u {0.8*vdd} 2370.0015u {0.7*vdd} 2370.002u {0.6*vdd}
+ 2370.0025u {0.5*vdd} 2370.003u {0.4*vdd} 2370.0035u {0.3*vdd} 2370.004u {0.2*vdd}
+ 2370.0045u {0.1*vdd} 2370.005u 0 2420u 0 2420.0005u {0.1*vdd} 2420.001u {0.2*vdd}
+ 2420.0015u {0.3*vdd} 2420.002u {0.4*vdd} 2420.0025u {0.5*vdd} 2420.003u {0.6*vdd}
+ 2420.0035u {0.7*vdd} 2420.004u {0.8*vdd} 2420.0045u {0.9*vdd} 2420.005u {vdd} 2470u {vdd}
+ 2470.0005u {0.9*vdd} 2470.001u {0.8*vdd} 2470.0015u {0.7*vdd} 2470.002u {0.6*vdd}
+ 2470.0025u {0.5*vdd} 2470.003u {0.4*vdd} 2470.0035u {0.3*vdd} 2470.004u {0.2*vdd}
+ 2470.0045u {0.1*vdd} 2470.005u 0 2520u 0 2520.0005u {0.1*vdd} 2520.001u {0.2*vdd}
+ 2520.0015u {0.3*vdd} 2520.002u {0.4*vdd} 2520.0025u {0.5*vdd} 2520.003u {0.6*vdd}
+ 2520.0035u {0.7*vdd} 2520.004u {0.8*vdd} 2520.0045u {0.9*vdd} 2520.005u {vdd} 2570u {vdd}
+ 2570.0005u {0.9*vdd} 2570.001u {0.8*vdd} 2570.0015u {0.7*vdd} 2570.002u {0.6*vdd}
+ 2570.0025u {0.5*vdd} 2570.003u {0.4*vdd} 2570.0035u {0.3*vdd} 2570.004u {0.2*vdd}
+ 2570.0045u {0.1*vdd} 2570.005u 0 2620u 0 2620.0005u {0.1*vdd} 2620.001u {0.2*vdd}
+ 2620.0015u {0.3*vdd} 2620.002u {0.4*vdd} 2620.0025u {0.5*vdd} 2620.003u {0.6*vdd}
+ 2620.0035u {0.7*vdd} 2620.004u {0.8*vdd} 2620.0045u {0.9*vdd} 2620.005u {vdd} 2670u {vdd}
+ 2670.0005u {0.9*vdd} 2670.001u {0.8*vdd} 2670.0015u {0.7*vdd} 2670.002u {0.6*vdd}
+ 2670.0025u {0.5*vdd} 2670.003u {0.4*vdd} 2670.0035u {0.3*vdd} 2670.004u {0.2*vdd}
+ 2670.0045u {0.1*vdd} 2670.005u 0 2720u 0 2720.0005u {0.1*vdd} 2720.001u {0.2*vdd}
+ 2720.0015u {0.3*vdd} 2720.002u {0.4*vdd} 2720.0025u {0.5*vdd} 2720.003u {0.6*vdd}
+ 2720.0035u {0.7*vdd} 2720.004u {0.8*vdd} 2720.0045u {0.9*vdd} 2720.005u {vdd} 2770u {vdd}
+ 2770.0005u {0.9*vdd} 2770.001u {0.8*vdd} 2770.0015u {0.7*vdd} 2770.002u {0.6*vdd}
+ 2770.0025u {0.5*vdd} 2770.003u {0.4*vdd} 2770.0035u {0.3*vdd} 2770.004u {0.2*vdd}
+ 2770.0045u {0.1*vdd} 2770.005u 0 2820u 0 2820.0005u {0.1*vdd} 2820.001u {0.2*vdd}
+ 2820.0015u {0.3*vdd} 2820.002u {0.4*vdd} 2820.0025u {0.5*vdd} 2820.003u {0.6*vdd}
+ 2820.0035u {0.7*vdd} 2820.004u {0.8*vdd} 2820.0045u {0.9*vdd} 2820.005u {vdd} 2870u {vdd}
+ 2870.0005u {0.9*vdd} 2870.001u {0.8*vdd} 2870.0015u {0.7*vdd} 2870.002u {0.6*vdd}
+ 2870.0025u {0.5*vdd} 2870.003u {0.4*vdd} 2870.0035u {0.3*vdd} 2870.004u {0.2*vdd}
+ 2870.0045u {0.1*vdd} 2870.005u 0 2920u 0 2920.0005u {0.1*vdd} 2920.001u {0.2*vdd}
+ 2920.0015u {0.3*vdd} 2920.002u {0.4*vdd} 2920.0025u {0.5*vdd} 2920.003u {0.6*vdd}
+ 2920.0035u {0.7*vdd} 2920.004u {0.8*vdd} 2920.0045u {0.9*vdd} 2920.005u {vdd} 2970u {vdd}
+ 2970.0005u {0.9*vdd} 2970.001u {0.8*vdd} 2970.0015u {0.7*vdd} 2970.002u {0.6*vdd}
+ 2970.0025u {0.5*vdd} 2970.003u {0.4*vdd} 2970.0035u {0.3*vdd} 2970.004u {0.2*vdd}
+ 2970.0045u {0.1*vdd} 2970.005u 0 3020u 0 3020.0005u {0.1*vdd} 3020.001u {0.2*vdd}
+ 3020.0015u {0.3*vdd} 3020.002u {0.4*vdd} 3020.0025u {0.5*vdd} 3020.003u {0.6*vdd}
+ 3020.0035u {0.7*vdd} 3020.004u {0.8*vdd} 3020.0045u {0.9*vdd} 3020.005u {vdd} 3070u {vdd}
+ 3070.0005u {0.9*vdd} 3070.001u {0.8*vdd} 3070.0015u {0.7*vdd} 3070.002u {0.6*vdd}
+ 3070.0025u {0.5*vdd} 3070.003u {0.4*vdd} 3070.0035u {0.3*vdd} 3070.004u {0.2*vdd}
+ 3070.0045u {0.1*vdd} 3070.005u 0 3120u 0 3120.0005u {0.1*vdd} 3120.001u {0.2*vdd}
+ 3120.0015u {0.3*vdd} 3120.002u {0.4*vdd} 3120.0025u {0.5*vdd} 3120.003u {0.6*vdd}
+ 3120.0035u {0.7*vdd} 3120.004u {0.8*vdd} 3120.0045u {0.9*vdd} 3120.005u {vdd} 3170u {vdd}
+ 3170.0005u {0.9*vdd} 3170.001u {0.8*vdd} 3170.0015u {0.7*vdd} 3170.002u {0.6*vdd}
+ 3170.0025u {0.5*vdd} 3170.003u {0.4*vdd} 3170.0035u {0.3*vdd} 3170.004u {0.2*vdd}
+ 3170.0045u {0.1*vdd} 3170.005u 0 3220u 0 3220.0005u {0.1*vdd} 3220.001u {0.2*vdd}
+ 3220.0015u {0.3*vdd} 3220.002u {0.4*vdd} 3220.0025u {0.5*vdd} 3220.003u {0.6*vdd}
+ 3220.0035u {0.7*vdd} 3220.004u {0.8*vdd} 3220.0045u {0.9*vdd} 3220.005u {vdd} 3270u {vdd}
+ 3270.0005u {0.9*vdd} 3270.001u {0.8*vdd} 3270.0015u {0.7*vdd} 3270.002u {0.6*vdd}
+ 3270.0025u {0.5*vdd} 3270.003u {0.4*vdd} 3270.0035u {0.3*vdd} 3270.004u {0.2*vdd}
+ 3270.0045u {0.1*vdd} 3270.005u 0 3320u 0 3320.0005u {0.1*vdd} 3320.001u {0.2*vdd}
+ 3320.0015u {0.3*vdd} 3320.002u {0.4*vdd} 3320.0025u {0.5*vdd} 3320.003u {0.6*vdd}
+ 3320.0035u {0.7*vdd} 3320.004u {0.8*vdd} 3320.0045u {0.9*vdd} 3320.005u {vdd} 3370u {vdd}
+ 3370.0005u {0.9*vdd} 3370.001u {0.8*vdd} 3370.0015u {0.7*vdd} 3370.002u {0.6*vdd}
+ 3370.0025u {0.5*vdd} 3370.003u {0.4*vdd} 3370.0035u {0.3*vdd} 3370.004u {0.2*vdd}
+ 3370.0045u {0.1*vdd} 3370.005u 0 3420u 0 3420.0005u {0.1*vdd} 3420.001u {0.2*vdd}
+ 3420.0015u {0.3*vdd} 3420.002u {0.4*vdd} 3420.0025u {0.5*vdd} 3420.003u {0.6*vdd}
+ 3420.0035u {0.7*vdd} 3420.004u {0.8*vdd} 3420.0045u {0.9*vdd} 3420.005u {vdd} 3470u {vdd}
+ 3470.0005u {0.9*vdd} 3470.001u {0.8*vdd} 3470.0015u {0.7*vdd} 3470.002u {0.6*vdd}
+ 3470.0025u {0.5*vdd} 3470.003u {0.4*vdd} 3470.0035u {0.3*vdd} 3470.004u {0.2*vdd}
+ 3470.0045u {0.1*vdd} 3470.005u 0 3520u 0 3520.0005u {0.1*vdd} 3520.001u {0.2*vdd}
+ 3520.0015u {0.3*vdd} 3520.002u {0.4*vdd} 3520.0025u {0.5*vdd} 3520.003u {0.6*vdd}
+ 3520.0035u {0.7*vdd} 3520.004u {0.8*vdd} 3520.0045u {0.9*vdd} 3520.005u {vdd} 3570u {vdd}
+ 3570.0005u {0.9*vdd} 3570.001u {0.8*vdd} 3570.0015u {0.7*vdd} 3570.002u {0.6*vdd}
+ 3570.0025u {0.5*vdd} 3570.003u {0.4*vdd} 3570.0035u {0.3*vdd} 3570.004u {0.2*vdd}
+ 3570.0045u {0.1*vdd} 3570.005u 0 3620u 0 3620.0005u {0.1*vdd} 3620.001u {0.2*vdd}
+ 3620.0015u {0.3*vdd} 3620.002u {0.4*vdd} 3620.0025u {0.5*vdd} 3620.003u {0.6*vdd}
+ 3620.0035u {0.7*vdd} 3620.004u {0.8*vdd} 3620.0045u {0.9*vdd} 3620.005u {vdd} 3670u {vdd}
+ 3670.0005u {0.9*vdd} 3670.001u {0.8*vdd} 3670.0015u {0.7*vdd} 3670.002u {0.6*vdd}
+ 3670.0025u {0.5*vdd} 3670.003u {0.4*vdd} 3670.0035u {0.3*vdd} 3670.004u {0.2*vdd}
+ 3670.0045u {0.1*vdd} 3670.005u 0 3720u 0 3720.0005u {0.1*vdd} 3720.001u {0.2*vdd}
+ 3720.0015u {0.3*vdd} 3720.002u {0.4*vdd} 3720.0025u {0.5*vdd} 3720.003u {0.6*vdd}
+ 3720.0035u {0.7*vdd} 3720.004u {0.8*vdd} 3720.0045u {0.9*vdd} 3720.005u {vdd} 3770u {vdd}
+ 3770.0005u {0.9*vdd} 3770.001u {0.8*vdd} 3770.0015u {0.7*vdd} 3770.002u {0.6*vdd}
+ 3770.0025u {0.5*vdd} 3770.003u {0.4*vdd} 3770.0035u {0.3*vdd} 3770.004u {0.2*vdd}
+ 3770.0045u {0.1*vdd} 3770.005u 0 3820u 0 3820.0005u {0.1*vdd} 3820.001u {0.2*vdd}
+ 3820.0015u {0.3*vdd} 3820.002u {0.4*vdd} 3820.0025u {0.5*vdd} 3820.003u {0.6*vdd}
+ 3820.0035u {0.7*vdd} 3820.004u {0.8*vdd} 3820.0045u {0.9*vdd} 3820.005u {vdd} 3870u {vdd}
+ 3870.0005u {0.9*vdd} 3870.001u {0.8*vdd} 3870.0015u {0.7*vdd} 3870.002u {0.6*vdd}
+ 3870.0025u {0.5*vdd} 3870.003u {0.4*vdd} 3870.0035u {0.3*vdd} 3870.004u {0.2*vdd}
+ 3870.0045u {0.1*vdd} 3870.005u 0 3920u 0 3920.0005u {0.1*vdd} 3920.001u {0.2*vdd}
+ 3920.0015u {0.3*vdd} 3920.002u {0.4*vdd} 3920.0025u {0.5*vdd} 3920.003u {0.6*vdd}
+ 3920.0035u {0.7*vdd} 3920.004u {0.8*vdd} 3920.0045u {0.9*vdd} 3920.005u {vdd} 3970u {vdd}
+ 3970.0005u {0.9*vdd} 3970.001u {0.8*vdd} 3970.0015u {0.7*vdd} 3970.002u {0.6*vdd}
+ 3970.0025u {0.5*vdd} 3970.003u {0.4*vdd} 3970.0035u {0.3*vdd} 3970.004u {0.2*vdd}
+ 3970.0045u {0.1*vdd} 3970.005u 0 4020u 0 4020.0005u {0.1*vdd} 4020.001u {0.2*vdd}
+ 4020.0015u {0.3*vdd} 4020.002u {0.4*vdd} 4020.0025u {0.5*vdd} 4020.003u {0.6*vdd}
+ 4020.0035u {0.7*vdd} 4020.004u {0.8*vdd} 4020.0045u {0.9*vdd} 4020.005u {vdd} 4070u {vdd}
+ 4070.0005u {0.9*vdd} 4070.001u {0.8*vdd} 4070.0015u {0.7*vdd} 4070.002u {0.6*vdd}
+ 4070.0025u {0.5*vdd} 4070.003u {0.4*vdd} 4070.0035u {0.3*vdd} 4070.004u {0.2*vdd}
+ 4070.0045u {0.1*vdd} 4070.005u 0 4120u 0 4120.0005u {0.1*vdd} 4120.001u {0.2*vdd}
+ 4120.0015u {0.3*vdd} 4120.002u {0.4*vdd} 4120.0025u {0.5*vdd} 4120.003u {0.6*vdd}
+ 4120.0035u {0.7*vdd} 4120.004u {0.8*vdd} 4120.0045u {0.9*vdd} 4120.005u {vdd} 4170u {vdd}
+ 4170.0005u {0.9*vdd} 4170.001u {0.8*vdd} 4170.0015u {0.7*vdd} 4170.002u {0.6*vdd}
+ 4170.0025u {0.5*vdd} 4170.003u {0.4*vdd} 4170.0035u {0.3*vdd} 4170.004u {0.2*vdd}
+ 4170.0045u {0.1*vdd} 4170.005u 0 4220u 0 4220.0005u {0.1*vdd} 4220.001u {0.2*vdd}
+ 4220.0015u {0.3*vdd} 4220.002u {0.4*vdd} 4220.0025u {0.5*vdd} 4220.003u {0.6*vdd}
+ 4220.0035u {0.7*vdd} 4220.004u {0.8*vdd} 4220.0045u {0.9*vdd} 4220.005u {vdd} 4270u {vdd}
+ 4270.0005u {0.9*vdd} 4270.001u {0.8*vdd} 4270.0015u {0.7*vdd} 4270.002u {0.6*vdd}
+ 4270.0025u {0.5*vdd} 4270.003u {0.4*vdd} 4270.0035u {0.3*vdd} 4270.004u {0.2*vdd}
+ 4270.0045u {0.1*vdd} 4270.005u 0 4320u 0 4320.0005u {0.1*vdd} 4320.001u {0.2*vdd}
+ 4320.0015u {0.3*vdd} 4320.002u {0.4*vdd} 4320.0025u {0.5*vdd} 4320.003u {0.6*vdd}
+ 4320.0035u {0.7*vdd} 4320.004u {0.8*vdd} 4320.0045u {0.9*vdd} 4320.005u {vdd} 4370u {vdd}
+ 4370.0005u {0.9*vdd} 4370.001u {0.8*vdd} 4370.0015u {0.7*vdd} 4370.002u {0.6*vdd}
+ 4370.0025u {0.5*vdd} 4370.003u {0.4*vdd} 4370.0035u {0.3*vdd} 4370.004u {0.2*vdd}
+ 4370.0045u {0.1*vdd} 4370.005u 0 4420u 0 4420.0005u {0.1*vdd} 4420.001u {0.2*vdd}
+ 4420.0015u {0.3*vdd} 4420.002u {0.4*vdd} 4420.0025u {0.5*vdd} 4420.003u {0.6*vdd}
+ 4420.0035u {0.7*vdd} 4420.004u {0.8*vdd} 4420.0045u {0.9*vdd} 4420.005u {vdd} 4470u {vdd}
+ 4470.0005u {0.9*vdd} 4470.001u {0.8*vdd} 4470.0015u {0.7*vdd} 4470.002u {0.6*vdd}
+ 4470.0025u {0.5*vdd} 4470.003u {0.4*vdd} 4470.0035u {0.3*vdd} 4470.004u {0.2*vdd}
+ 4470.0045u {0.1*vdd} 4470.005u 0 4520u 0 4520.0005u {0.1*vdd} 4520.001u {0.2*vdd}
+ 4520.0015u {0.3*vdd} 4520.002u {0.4*vdd} 4520.0025u {0.5*vdd} 4520.003u {0.6*vdd}
+ 4520.0035u {0.7*vdd} 4520.004u {0.8*vdd} 4520.0045u {0.9*vdd} 4520.005u {vdd} 4570u {vdd}
+ 4570.0005u {0.9*vdd} 4570.001u {0.8*vdd} 4570.0015u {0.7*vdd} 4570.002u {0.6*vdd}
+ 4570.0025u {0.5*vdd} 4570.003u {0.4*vdd} 4570.0035u {0.3*vdd} 4570.004u {0.2*vdd}
+ 4570.0045u {0.1*vdd} 4570.005u 0 4620u 0 4620.0005u {0.1*vdd} 4620.001u {0.2*vdd}
+ 4620.0015u {0.3*vdd} 4620.002u {0.4*vdd} 4620.0025u {0.5*vdd} 4620.003u {0.6*vdd}
+ 4620.0035u {0.7*vdd} 4620.004u {0.8*vdd} 4620.0045u {0.9*vdd} 4620.005u {vdd} 4670u {vdd}
+ 4670.0005u {0.9*vdd} 4670.001u {0.8*vdd} 4670.0015u {0.7*vdd} 4670.002u {0.6*vdd}
+ 4670.0025u {0.5*vdd} 4670.003u {0.4*vdd} 4670.0035u {0.3*vdd} 4670.004u {0.2*vdd}
+ 4670.0045u {0.1*vdd} 4670.005u 0 4720u 0 4720.0005u {0.1*vdd} 4720.001u {0.2*vdd}
+ 4720.0015u {0.3*vdd} 4720.002u {0.4*vdd} 4720.0025u {0.5*vdd} 4720.003u {0.6*vdd}
+ 4720.0035u {0.7*vdd} 4720.004u {0.8*vdd} 4720.0045u {0.9*vdd} 4720.005u {vdd} 4770u {vdd}
+ 4770.0005u {0.9*vdd} 4770.001u {0.8*vdd} 4770.0015u {0.7*vdd} 4770.002u {0.6*vdd}
+ 4770.0025u {0.5*vdd} 4770.003u {0.4*vdd} 4770.0035u {0.3*vdd} 4770.004u {0.2*vdd}
+ 4770.0045u {0.1*vdd} 4770.005u 0 4820u 0 4820.0005u {0.1*vdd} 4820.001u {0.2*vdd}
+ 4820.0015u {0.3*vdd} 4820.002u {0.4*vdd} 4820.0025u {0.5*vdd} 4820.003u {0.6*vdd}
+ 4820.0035u {0.7*vdd} 4820.004u {0.8*vdd} 4820.0045u {0.9*vdd} 4820.005u {vdd} 4870u {vdd}
+ 4870.0005u {0.9*vdd} 4870.001u {0.8*vdd} 4870.0015u {0.7*vdd} 4870.002u {0.6*vdd}
+ 4870.0025u {0.5*vdd} 4870.003u {0.4*vdd} 4870.0035u {0.3*vdd} 4870.004u {0.2*vdd}
+ 4870.0045u {0.1*vdd} 4870.005u 0 4920u 0 4920.0005u {0.1*vdd} 4920.001u {0.2*vdd}
+ 4920.0015u {0.3*vdd} 4920.002u {0.4*vdd} 4920.0025u {0.5*vdd} 4920.003u {0.6*vdd}
+ 4920.0035u {0.7*vdd} 4920.004u {0.8*vdd} 4920.0045u {0.9*vdd} 4920.005u {vdd} 4970u {vdd}
+ 4970.0005u {0.9*vdd} 4970.001u {0.8*vdd} 4970.0015u {0.7*vdd} 4970.002u {0.6*vdd}
+ 4970.0025u {0.5*vdd} 4970.003u {0.4*vdd} 4970.0035u {0.3*vdd} 4970.004u {0.2*vdd}
+ 4970.0045u {0.1*vdd} 4970.005u 0 5020u 0 5020.0005u {0.1*vdd} 5020.001u {0.2*vdd}
+ 5020.0015u {0.3*vdd} 5020.002u {0.4*vdd} 5020.0025u {0.5*vdd} 5020.003u {0.6*vdd}
+ 5020.0035u {0.7*vdd} 5020.004u {0.8*vdd} 5020.0045u {0.9*vdd} 5020.005u {vdd} 5070u {vdd}
+ 5070.0005u {0.9*vdd} 5070.001u {0.8*vdd} 5070.0015u {0.7*vdd} 5070.002u {0.6*vdd}
+ 5070.0025u {0.5*vdd} 5070.003u {0.4*vdd} 5070.0035u {0.3*vdd} 5070.004u {0.2*vdd}
+ 5070.0045u {0.1*vdd} 5070.005u 0)
Vclk clk_src 0 0
Vatt3 att3_src 0 PWL(0 0 2695u 0 2695.0005u {0.1*vdd} 2695.001u {0.2*vdd} 2695.0015u {0.3*vdd}
+ 2695.002u {0.4*vdd} 2695.0025u {0.5*vdd} 2695.003u {0.6*vdd} 2695.0035u {0.7*vdd}
+ 2695.004u {0.8*vdd} 2695.0045u {0.9*vdd} 2695.005u {vdd})
Vatt2 att2_src 0 PWL(0 0 1495u 0 1495.0005u {0.1*vdd} 1495.001u {0.2*vdd} 1495.0015u {0.3*vdd}
+ 1495.002u {0.4*vdd} 1495.0025u {0.5*vdd} 1495.003u {0.6*vdd} 1495.0035u {0.7*vdd}
+ 1495.004u {0.8*vdd} 1495.0045u {0.9*vdd} 1495.005u {vdd} 2695u {vdd} 2695.0005u {0.9*vdd}
+ 2695.001u {0.8*vdd} 2695.0015u {0.7*vdd} 2695.002u {0.6*vdd} 2695.0025u {0.5*vdd}
+ 2695.003u {0.4*vdd} 2695.0035u {0.3*vdd} 2695.004u {0.2*vdd} 2695.0045u {0.1*vdd} 2695.005u 0
+ 3895u 0 3895.0005u {0.1*vdd} 3895.001u {0.2*vdd} 3895.0015u {0.3*vdd} 3895.002u {0.4*vdd}
+ 3895.0025u {0.5*vdd} 3895.003u {0.6*vdd} 3895.0035u {0.7*vdd} 3895.004u {0.8*vdd}
+ 3895.0045u {0.9*vdd} 3895.005u {vdd})
Vatt1 att1_src 0 PWL(0 0 895u 0 895.0005u {0.1*vdd} 895.001u {0.2*vdd} 895.0015u {0.3*vdd}
+ 895.002u {0.4*vdd} 895.0025u {0.5*vdd} 895.003u {0.6*vdd} 895.0035u {0.7*vdd}
+ 895.004u {0.8*vdd} 895.0045u {0.9*vdd} 895.005u {vdd} 1495u {vdd} 1495.0005u {0.9*vdd}
+ 1495.001u {0.8*vdd} 1495.0015u {0.7*vdd} 1495.002u {0.6*vdd} 1495.0025u {0.5*vdd}
+ 1495.003u {0.4*vdd} 1495.0035u {0.3*vdd} 1495.004u {0.2*vdd} 1495.0045u {0.1*vdd} 1495.005u 0
+ 2095u 0 2095.0005u {0.1*vdd} 2095.001u {0.2*vdd} 2095.0015u {0.3*vdd} 2095.002u {0.4*vdd}
+ 2095.0025u {0.5*vdd} 2095.003u {0.6*vdd} 2095.0035u {0.7*vdd} 2095.004u {0.8*vdd}
+ 2095.0045u {0.9*vdd} 2095.005u {vdd} 2695u {vdd} 2695.0005u {0.9*vdd} 2695.001u {0.8*vdd}
+ 2695.0015u {0.7*vdd} 2695.002u {0.6*vdd} 2695.0025u {0.5*vdd} 2695.003u {0.4*vdd}
+ 2695.0035u {0.3*vdd} 2695.004u {0.2*vdd} 2695.0045u {0.1*vdd} 2695.005u 0 3295u 0
+ 3295.0005u {0.1*vdd} 3295.001u {0.2*vdd} 3295.0015u {0.3*vdd} 3295.002u {0.4*vdd}
+ 3295.0025u {0.5*vdd} 3295.003u {0.6*vdd} 3295.0035u {0.7*vdd} 3295.004u {0.8*vdd}
+ 3295.0045u {0.9*vdd} 3295.005u {vdd} 3895u {vdd} 3895.0005u {0.9*vdd} 3895.001u {0.8*vdd}
+ 3895.0015u {0.7*vdd} 3895.002u {0.6*vdd} 3895.0025u {0.5*vdd} 3895.003u {0.4*vdd}
+ 3895.0035u {0.3*vdd} 3895.004u {0.2*vdd} 3895.0045u {0.1*vdd} 3895.005u 0 4495u 0
+ 4495.0005u {0.1*vdd} 4495.001u {0.2*vdd} 4495.0015u {0.3*vdd} 4495.002u {0.4*vdd}
+ 4495.0025u {0.5*vdd} 4495.003u {0.6*vdd} 4495.0035u {0.7*vdd} 4495.004u {0.8*vdd}
+ 4495.0045u {0.9*vdd} 4495.005u {vdd})
Vatt0 att0_src 0 PWL(0 0 595u 0 595.0005u {0.1*vdd} 595.001u {0.2*vdd} 595.0015u {0.3*vdd}
+ 595.002u {0.4*vdd} 595.0025u {0.5*vdd} 595.003u {0.6*vdd} 595.0035u {0.7*vdd}
+ 595.004u {0.8*vdd} 595.0045u {0.9*vdd} 595.005u {vdd} 895u {vdd} 895.0005u {0.9*vdd}
+ 895.001u {0.8*vdd} 895.0015u {0.7*vdd} 895.002u {0.6*vdd} 895.0025u {0.5*vdd}
+ 895.003u {0.4*vdd} 895.0035u {0.3*vdd} 895.004u {0.2*vdd} 895.0045u {0.1*vdd} 895.005u 0
+ 1195u 0 1195.0005u {0.1*vdd} 1195.001u {0.2*vdd} 1195.0015u {0.3*vdd} 1195.002u {0.4*vdd}
+ 1195.0025u {0.5*vdd} 1195.003u {0.6*vdd} 1195.0035u {0.7*vdd} 1195.004u {0.8*vdd}
+ 1195.0045u {0.9*vdd} 1195.005u {vdd} 1495u {vdd} 1495.0005u {0.9*vdd} 1495.001u {0.8*vdd}
+ 1495.0015u {0.7*vdd} 1495.002u {0.6*vdd} 1495.0025u {0.5*vdd} 1495.003u {0.4*vdd}
+ 1495.0035u {0.3*vdd} 1495.004u {0.2*vdd} 1495.0045u {0.1*vdd} 1495.005u 0 1795u 0
+ 1795.0005u {0.1*vdd} 1795.001u {0.2*vdd} 1795.0015u {0.3*vdd} 1795.002u {0.4*vdd}
+ 1795.0025u {0.5*vdd} 1795.003u {0.6*vdd} 1795.0035u {0.7*vdd} 1795.004u {0.8*vdd}
+ 1795.0045u {0.9*vdd} 1795.005u {vdd} 2095u {vdd} 2095.0005u {0.9*vdd} 2095.001u {0.8*vdd}
+ 2095.0015u {0.7*vdd} 2095.002u {0.6*vdd} 2095.0025u {0.5*vdd} 2095.003u {0.4*vdd}
+ 2095.0035u {0.3*vdd} 2095.004u {0.2*vdd} 2095.0045u {0.1*vdd} 2095.005u 0 2395u 0
+ 2395.0005u {0.1*vdd} 2395.001u {0.2*vdd} 2395.0015u {0.3*vdd} 2395.002u {0.4*vdd}
+ 2395.0025u {0.5*vdd} 2395.003u {0.6*vdd} 2395.0035u {0.7*vdd} 2395.004u {0.8*vdd}
+ 2395.0045u {0.9*vdd} 2395.005u {vdd} 2695u {vdd} 2695.0005u {0.9*vdd} 2695.001u {0.8*vdd}
+ 2695.0015u {0.7*vdd} 2695.002u {0.6*vdd} 2695.0025u {0.5*vdd} 2695.003u {0.4*vdd}
+ 2695.0035u {0.3*vdd} 2695.004u {0.2*vdd} 2695.0045u {0.1*vdd} 2695.005u 0 2995u 0
+ 2995.0005u {0.1*vdd} 2995.001u {0.2*vdd} 2995.0015u {0.3*vdd} 2995.002u {0.4*vdd}
+ 2995.0025u {0.5*vdd} 2995.003u {0.6*vdd} 2995.0035u {0.7*vdd} 2995.004u {0.8*vdd}
+ 2995.0045u {0.9*vdd} 2995.005u {vdd} 3295u {vdd} 3295.0005u {0.9*vdd} 3295.001u {0.8*vdd}
+ 3295.0015u {0.7*vdd} 3295.002u {0.6*vdd} 3295.0025u {0.5*vdd} 3295.003u {0.4*vdd}
+ 3295.0035u {0.3*vdd} 3295.004u {0.2*vdd} 3295.0045u {0.1*vdd} 3295.005u 0 3595u 0
+ 3595.0005u {0.1*vdd} 3595.001u {0.2*vdd} 3595.0015u {0.3*vdd} 3595.002u {0.4*vdd}
+ 3595.0025u {0.5*vdd} 3595.003u {0.6*vdd} 3595.0035u {0.7*vdd} 3595.004u {0.8*vdd}
+ 3595.0045u {0.9*vdd} 3595.005u {vdd} 3895u {vdd} 3895.0005u {0.9*vdd} 3895.001u {0.8*vdd}
+ 3895.0015u {0.7*vdd} 3895.002u {0.6*vdd} 3895.0025u {0.5*vdd} 3895.003u {0.4*vdd}
+ 3895.0035u {0.3*vdd} 3895.004u {0.2*vdd} 3895.0045u {0.1*vdd} 3895.005u 0 4195u 0
+ 4195.0005u {0.1*vdd} 4195.001u {0.2*vdd} 4195.0015u {0.3*vdd} 4195.002u {0.4*vdd}
+ 4195.0025u {0.5*vdd} 4195.003u {0.6*vdd} 4195.0035u {0.7*vdd} 4195.004u {0.8*vdd}
+ 4195.0045u {0.9*vdd} 4195.005u {vdd} 4495u {vdd} 4495.0005u {0.9*vdd} 4495.001u {0.8*vdd}
+ 4495.0015u {0.7*vdd} 4495.002u {0.6*vdd} 4495.0025u {0.5*vdd} 4495.003u {0.4*vdd}
+ 4495.0035u {0.3*vdd} 4495.004u {0.2*vdd} 4495.0045u {0.1*vdd} 4495.005u 0 4795u 0
+ 4795.0005u {0.1*vdd} 4795.001u {0.2*vdd} 4795.0015u {0.3*vdd} 4795.002u {0.4*vdd}
+ 4795.0025u {0.5*vdd} 4795.003u {0.6*vdd} 4795.0035u {0.7*vdd} 4795.004u {0.8*vdd}
+ 4795.0045u {0.9*vdd} 4795.005u {vdd})
Ven en_src 0 {vdd}
Vtest_en test_en_src 0 0
Vtest_step test_step_src 0 0
Vrst_n rst_n_src 0 {vdd}
