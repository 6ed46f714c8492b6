* Code 15, then ATT down a code 21 us after a TONE edge, codes 4 to 0 held longest, written by benches/stimulus.tcl; do not edit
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
+ 3070.0045u {0.1*vdd} 3070.005u 0)
Vclk clk_src 0 0
Vatt3 att3_src 0 PWL(0 {vdd} 1391u {vdd} 1391.0005u {0.9*vdd} 1391.001u {0.8*vdd}
+ 1391.0015u {0.7*vdd} 1391.002u {0.6*vdd} 1391.0025u {0.5*vdd} 1391.003u {0.4*vdd}
+ 1391.0035u {0.3*vdd} 1391.004u {0.2*vdd} 1391.0045u {0.1*vdd} 1391.005u 0)
Vatt2 att2_src 0 PWL(0 {vdd} 791u {vdd} 791.0005u {0.9*vdd} 791.001u {0.8*vdd}
+ 791.0015u {0.7*vdd} 791.002u {0.6*vdd} 791.0025u {0.5*vdd} 791.003u {0.4*vdd}
+ 791.0035u {0.3*vdd} 791.004u {0.2*vdd} 791.0045u {0.1*vdd} 791.005u 0 1391u 0
+ 1391.0005u {0.1*vdd} 1391.001u {0.2*vdd} 1391.0015u {0.3*vdd} 1391.002u {0.4*vdd}
+ 1391.0025u {0.5*vdd} 1391.003u {0.6*vdd} 1391.0035u {0.7*vdd} 1391.004u {0.8*vdd}
+ 1391.0045u {0.9*vdd} 1391.005u {vdd} 2041u {vdd} 2041.0005u {0.9*vdd} 2041.001u {0.8*vdd}
+ 2041.0015u {0.7*vdd} 2041.002u {0.6*vdd} 2041.0025u {0.5*vdd} 2041.003u {0.4*vdd}
+ 2041.0035u {0.3*vdd} 2041.004u {0.2*vdd} 2041.0045u {0.1*vdd} 2041.005u 0)
Vatt1 att1_src 0 PWL(0 {vdd} 491u {vdd} 491.0005u {0.9*vdd} 491.001u {0.8*vdd}
+ 491.0015u {0.7*vdd} 491.002u {0.6*vdd} 491.0025u {0.5*vdd} 491.003u {0.4*vdd}
+ 491.0035u {0.3*vdd} 491.004u {0.2*vdd} 491.0045u {0.1*vdd} 491.005u 0 791u 0
+ 791.0005u {0.1*vdd} 791.001u {0.2*vdd} 791.0015u {0.3*vdd} 791.002u {0.4*vdd}
+ 791.0025u {0.5*vdd} 791.003u {0.6*vdd} 791.0035u {0.7*vdd} 791.004u {0.8*vdd}
+ 791.0045u {0.9*vdd} 791.005u {vdd} 1091u {vdd} 1091.0005u {0.9*vdd} 1091.001u {0.8*vdd}
+ 1091.0015u {0.7*vdd} 1091.002u {0.6*vdd} 1091.0025u {0.5*vdd} 1091.003u {0.4*vdd}
+ 1091.0035u {0.3*vdd} 1091.004u {0.2*vdd} 1091.0045u {0.1*vdd} 1091.005u 0 1391u 0
+ 1391.0005u {0.1*vdd} 1391.001u {0.2*vdd} 1391.0015u {0.3*vdd} 1391.002u {0.4*vdd}
+ 1391.0025u {0.5*vdd} 1391.003u {0.6*vdd} 1391.0035u {0.7*vdd} 1391.004u {0.8*vdd}
+ 1391.0045u {0.9*vdd} 1391.005u {vdd} 1691u {vdd} 1691.0005u {0.9*vdd} 1691.001u {0.8*vdd}
+ 1691.0015u {0.7*vdd} 1691.002u {0.6*vdd} 1691.0025u {0.5*vdd} 1691.003u {0.4*vdd}
+ 1691.0035u {0.3*vdd} 1691.004u {0.2*vdd} 1691.0045u {0.1*vdd} 1691.005u 0 2041u 0
+ 2041.0005u {0.1*vdd} 2041.001u {0.2*vdd} 2041.0015u {0.3*vdd} 2041.002u {0.4*vdd}
+ 2041.0025u {0.5*vdd} 2041.003u {0.6*vdd} 2041.0035u {0.7*vdd} 2041.004u {0.8*vdd}
+ 2041.0045u {0.9*vdd} 2041.005u {vdd} 2491u {vdd} 2491.0005u {0.9*vdd} 2491.001u {0.8*vdd}
+ 2491.0015u {0.7*vdd} 2491.002u {0.6*vdd} 2491.0025u {0.5*vdd} 2491.003u {0.4*vdd}
+ 2491.0035u {0.3*vdd} 2491.004u {0.2*vdd} 2491.0045u {0.1*vdd} 2491.005u 0)
Vatt0 att0_src 0 PWL(0 {vdd} 341u {vdd} 341.0005u {0.9*vdd} 341.001u {0.8*vdd}
+ 341.0015u {0.7*vdd} 341.002u {0.6*vdd} 341.0025u {0.5*vdd} 341.003u {0.4*vdd}
+ 341.0035u {0.3*vdd} 341.004u {0.2*vdd} 341.0045u {0.1*vdd} 341.005u 0 491u 0
+ 491.0005u {0.1*vdd} 491.001u {0.2*vdd} 491.0015u {0.3*vdd} 491.002u {0.4*vdd}
+ 491.0025u {0.5*vdd} 491.003u {0.6*vdd} 491.0035u {0.7*vdd} 491.004u {0.8*vdd}
+ 491.0045u {0.9*vdd} 491.005u {vdd} 641u {vdd} 641.0005u {0.9*vdd} 641.001u {0.8*vdd}
+ 641.0015u {0.7*vdd} 641.002u {0.6*vdd} 641.0025u {0.5*vdd} 641.003u {0.4*vdd}
+ 641.0035u {0.3*vdd} 641.004u {0.2*vdd} 641.0045u {0.1*vdd} 641.005u 0 791u 0
+ 791.0005u {0.1*vdd} 791.001u {0.2*vdd} 791.0015u {0.3*vdd} 791.002u {0.4*vdd}
+ 791.0025u {0.5*vdd} 791.003u {0.6*vdd} 791.0035u {0.7*vdd} 791.004u {0.8*vdd}
+ 791.0045u {0.9*vdd} 791.005u {vdd} 941u {vdd} 941.0005u {0.9*vdd} 941.001u {0.8*vdd}
+ 941.0015u {0.7*vdd} 941.002u {0.6*vdd} 941.0025u {0.5*vdd} 941.003u {0.4*vdd}
+ 941.0035u {0.3*vdd} 941.004u {0.2*vdd} 941.0045u {0.1*vdd} 941.005u 0 1091u 0
+ 1091.0005u {0.1*vdd} 1091.001u {0.2*vdd} 1091.0015u {0.3*vdd} 1091.002u {0.4*vdd}
+ 1091.0025u {0.5*vdd} 1091.003u {0.6*vdd} 1091.0035u {0.7*vdd} 1091.004u {0.8*vdd}
+ 1091.0045u {0.9*vdd} 1091.005u {vdd} 1241u {vdd} 1241.0005u {0.9*vdd} 1241.001u {0.8*vdd}
+ 1241.0015u {0.7*vdd} 1241.002u {0.6*vdd} 1241.0025u {0.5*vdd} 1241.003u {0.4*vdd}
+ 1241.0035u {0.3*vdd} 1241.004u {0.2*vdd} 1241.0045u {0.1*vdd} 1241.005u 0 1391u 0
+ 1391.0005u {0.1*vdd} 1391.001u {0.2*vdd} 1391.0015u {0.3*vdd} 1391.002u {0.4*vdd}
+ 1391.0025u {0.5*vdd} 1391.003u {0.6*vdd} 1391.0035u {0.7*vdd} 1391.004u {0.8*vdd}
+ 1391.0045u {0.9*vdd} 1391.005u {vdd} 1541u {vdd} 1541.0005u {0.9*vdd} 1541.001u {0.8*vdd}
+ 1541.0015u {0.7*vdd} 1541.002u {0.6*vdd} 1541.0025u {0.5*vdd} 1541.003u {0.4*vdd}
+ 1541.0035u {0.3*vdd} 1541.004u {0.2*vdd} 1541.0045u {0.1*vdd} 1541.005u 0 1691u 0
+ 1691.0005u {0.1*vdd} 1691.001u {0.2*vdd} 1691.0015u {0.3*vdd} 1691.002u {0.4*vdd}
+ 1691.0025u {0.5*vdd} 1691.003u {0.6*vdd} 1691.0035u {0.7*vdd} 1691.004u {0.8*vdd}
+ 1691.0045u {0.9*vdd} 1691.005u {vdd} 1841u {vdd} 1841.0005u {0.9*vdd} 1841.001u {0.8*vdd}
+ 1841.0015u {0.7*vdd} 1841.002u {0.6*vdd} 1841.0025u {0.5*vdd} 1841.003u {0.4*vdd}
+ 1841.0035u {0.3*vdd} 1841.004u {0.2*vdd} 1841.0045u {0.1*vdd} 1841.005u 0 2041u 0
+ 2041.0005u {0.1*vdd} 2041.001u {0.2*vdd} 2041.0015u {0.3*vdd} 2041.002u {0.4*vdd}
+ 2041.0025u {0.5*vdd} 2041.003u {0.6*vdd} 2041.0035u {0.7*vdd} 2041.004u {0.8*vdd}
+ 2041.0045u {0.9*vdd} 2041.005u {vdd} 2241u {vdd} 2241.0005u {0.9*vdd} 2241.001u {0.8*vdd}
+ 2241.0015u {0.7*vdd} 2241.002u {0.6*vdd} 2241.0025u {0.5*vdd} 2241.003u {0.4*vdd}
+ 2241.0035u {0.3*vdd} 2241.004u {0.2*vdd} 2241.0045u {0.1*vdd} 2241.005u 0 2491u 0
+ 2491.0005u {0.1*vdd} 2491.001u {0.2*vdd} 2491.0015u {0.3*vdd} 2491.002u {0.4*vdd}
+ 2491.0025u {0.5*vdd} 2491.003u {0.6*vdd} 2491.0035u {0.7*vdd} 2491.004u {0.8*vdd}
+ 2491.0045u {0.9*vdd} 2491.005u {vdd} 2741u {vdd} 2741.0005u {0.9*vdd} 2741.001u {0.8*vdd}
+ 2741.0015u {0.7*vdd} 2741.002u {0.6*vdd} 2741.0025u {0.5*vdd} 2741.003u {0.4*vdd}
+ 2741.0035u {0.3*vdd} 2741.004u {0.2*vdd} 2741.0045u {0.1*vdd} 2741.005u 0)
Ven en_src 0 {vdd}
Vtest_en test_en_src 0 0
Vtest_step test_step_src 0 0
Vrst_n rst_n_src 0 {vdd}
