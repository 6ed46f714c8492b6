* TONE at 10 kHz from 20 us to 5.2 ms, written by benches/stimulus.tcl; do not edit
Vtone tone_src 0 PWL(0 0 20u 0 20.005u {vdd} 70u {vdd} 70.005u 0 120u 0 120.005u {vdd}
+ 170u {vdd} 170.005u 0 220u 0 220.005u {vdd} 270u {vdd} 270.005u 0 320u 0 320.005u {vdd}
+ 370u {vdd} 370.005u 0 420u 0 420.005u {vdd} 470u {vdd} 470.005u 0 520u 0 520.005u {vdd}
+ 570u {vdd} 570.005u 0 620u 0 620.005u {vdd} 670u {vdd} 670.005u 0 720u 0 720.005u {vdd}
+ 770u {vdd} 770.005u 0 820u 0 820.005u {vdd} 870u {vdd} 870.005u 0 920u 0 920.005u {vdd}
+ 970u {vdd} 970.005u 0 1020u 0 1020.005u {vdd} 1070u {vdd} 1070.005u 0 1120u 0 1120.005u {vdd}
+ 1170u {vdd} 1170.005u 0 1220u 0 1220.005u {vdd} 1270u {vdd} 1270.005u 0 1320u 0
+ 1320.005u {vdd} 1370u {vdd} 1370.005u 0 1420u 0 1420.005u {vdd} 1470u {vdd} 1470.005u 0
+ 1520u 0 1520.005u {vdd} 1570u {vdd} 1570.005u 0 1620u 0 1620.005u {vdd} 1670u {vdd}
+ 1670.005u 0 1720u 0 1720.005u {vdd} 1770u {vdd} 1770.005u 0 1820u 0 1820.005u {vdd}
+ 1870u {vdd} 1870.005u 0 1920u 0 1920.005u {vdd} 1970u {vdd} 1970.005u 0 2020u 0
+ 2020.005u {vdd} 2070u {vdd} 2070.005u 0 2120u 0 2120.005u {vdd} 2170u {vdd} 2170.005u 0
+ 2220u 0 2220.005u {vdd} 2270u {vdd} 2270.005u 0 2320u 0 2320.005u {vdd} 2370u {vdd}
+ 2370.005u 0 2420u 0 2420.005u {vdd} 2470u {vdd} 2470.005u 0 2520u 0 2520.005u {vdd}
+ 2570u {vdd} 2570.005u 0 2620u 0 2620.005u {vdd} 2670u {vdd} 2670.005u 0 2720u 0
+ 2720.005u {vdd} 2770u {vdd} 2770.005u 0 2820u 0 2820.005u {vdd} 2870u {vdd} 2870.005u 0
+ 2920u 0 2920.005u {vdd} 2970u {vdd} 2970.005u 0 3020u 0 3020.005u {vdd} 3070u {vdd}
+ 3070.005u 0 3120u 0 3120.005u {vdd} 3170u {vdd} 3170.005u 0 3220u 0 3220.005u {vdd}
+ 3270u {vdd} 3270.005u 0 3320u 0 3320.005u {vdd} 3370u {vdd} 3370.005u 0 3420u 0
+ 3420.005u {vdd} 3470u {vdd} 3470.005u 0 3520u 0 3520.005u {vdd} 3570u {vdd} 3570.005u 0
+ 3620u 0 3620.005u {vdd} 3670u {vdd} 3670.005u 0 3720u 0 3720.005u {vdd} 3770u {vdd}
+ 3770.005u 0 3820u 0 3820.005u {vdd} 3870u {vdd} 3870.005u 0 3920u 0 3920.005u {vdd}
+ 3970u {vdd} 3970.005u 0 4020u 0 4020.005u {vdd} 4070u {vdd} 4070.005u 0 4120u 0
+ 4120.005u {vdd} 4170u {vdd} 4170.005u 0 4220u 0 4220.005u {vdd} 4270u {vdd} 4270.005u 0
+ 4320u 0 4320.005u {vdd} 4370u {vdd} 4370.005u 0 4420u 0 4420.005u {vdd} 4470u {vdd}
+ 4470.005u 0 4520u 0 4520.005u {vdd} 4570u {vdd} 4570.005u 0 4620u 0 4620.005u {vdd}
+ 4670u {vdd} 4670.005u 0 4720u 0 4720.005u {vdd} 4770u {vdd} 4770.005u 0 4820u 0
+ 4820.005u {vdd} 4870u {vdd} 4870.005u 0 4920u 0 4920.005u {vdd} 4970u {vdd} 4970.005u 0
+ 5020u 0 5020.005u {vdd} 5070u {vdd} 5070.005u 0 5120u 0 5120.005u {vdd} 5170u {vdd}
+ 5170.005u 0)
