* Loopback on a 100 kHz CLK, one code per TONE period from 120 us, written by benches/stimulus.tcl; do not edit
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
+ 1670.002u {0.6*vdd} 1670.003u {0.4*vdd} 1670.004u {0.2*vdd} 1670.005u 0)
Vclk clk_src 0 PWL(0 0 5u 0 5.001u {0.2*vdd} 5.002u {0.4*vdd} 5.003u {0.6*vdd} 5.004u {0.8*vdd}
+ 5.005u {vdd} 10u {vdd} 10.001u {0.8*vdd} 10.002u {0.6*vdd} 10.003u {0.4*vdd} 10.004u {0.2*vdd}
+ 10.005u 0 15u 0 15.001u {0.2*vdd} 15.002u {0.4*vdd} 15.003u {0.6*vdd} 15.004u {0.8*vdd}
+ 15.005u {vdd} 20u {vdd} 20.001u {0.8*vdd} 20.002u {0.6*vdd} 20.003u {0.4*vdd}
+ 20.004u {0.2*vdd} 20.005u 0 25u 0 25.001u {0.2*vdd} 25.002u {0.4*vdd} 25.003u {0.6*vdd}
+ 25.004u {0.8*vdd} 25.005u {vdd} 30u {vdd} 30.001u {0.8*vdd} 30.002u {0.6*vdd}
+ 30.003u {0.4*vdd} 30.004u {0.2*vdd} 30.005u 0 35u 0 35.001u {0.2*vdd} 35.002u {0.4*vdd}
+ 35.003u {0.6*vdd} 35.004u {0.8*vdd} 35.005u {vdd} 40u {vdd} 40.001u {0.8*vdd}
+ 40.002u {0.6*vdd} 40.003u {0.4*vdd} 40.004u {0.2*vdd} 40.005u 0 45u 0 45.001u {0.2*vdd}
+ 45.002u {0.4*vdd} 45.003u {0.6*vdd} 45.004u {0.8*vdd} 45.005u {vdd} 50u {vdd}
+ 50.001u {0.8*vdd} 50.002u {0.6*vdd} 50.003u {0.4*vdd} 50.004u {0.2*vdd} 50.005u 0 55u 0
+ 55.001u {0.2*vdd} 55.002u {0.4*vdd} 55.003u {0.6*vdd} 55.004u {0.8*vdd} 55.005u {vdd}
+ 60u {vdd} 60.001u {0.8*vdd} 60.002u {0.6*vdd} 60.003u {0.4*vdd} 60.004u {0.2*vdd} 60.005u 0
+ 65u 0 65.001u {0.2*vdd} 65.002u {0.4*vdd} 65.003u {0.6*vdd} 65.004u {0.8*vdd} 65.005u {vdd}
+ 70u {vdd} 70.001u {0.8*vdd} 70.002u {0.6*vdd} 70.003u {0.4*vdd} 70.004u {0.2*vdd} 70.005u 0
+ 75u 0 75.001u {0.2*vdd} 75.002u {0.4*vdd} 75.003u {0.6*vdd} 75.004u {0.8*vdd} 75.005u {vdd}
+ 80u {vdd} 80.001u {0.8*vdd} 80.002u {0.6*vdd} 80.003u {0.4*vdd} 80.004u {0.2*vdd} 80.005u 0
+ 85u 0 85.001u {0.2*vdd} 85.002u {0.4*vdd} 85.003u {0.6*vdd} 85.004u {0.8*vdd} 85.005u {vdd}
+ 90u {vdd} 90.001u {0.8*vdd} 90.002u {0.6*vdd} 90.003u {0.4*vdd} 90.004u {0.2*vdd} 90.005u 0
+ 95u 0 95.001u {0.2*vdd} 95.002u {0.4*vdd} 95.003u {0.6*vdd} 95.004u {0.8*vdd} 95.005u {vdd}
+ 100u {vdd} 100.001u {0.8*vdd} 100.002u {0.6*vdd} 100.003u {0.4*vdd} 100.004u {0.2*vdd}
+ 100.005u 0 105u 0 105.001u {0.2*vdd} 105.002u {0.4*vdd} 105.003u {0.6*vdd} 105.004u {0.8*vdd}
+ 105.005u {vdd} 110u {vdd} 110.001u {0.8*vdd} 110.002u {0.6*vdd} 110.003u {0.4*vdd}
+ 110.004u {0.2*vdd} 110.005u 0 115u 0 115.001u {0.2*vdd} 115.002u {0.4*vdd} 115.003u {0.6*vdd}
+ 115.004u {0.8*vdd} 115.005u {vdd} 120u {vdd} 120.001u {0.8*vdd} 120.002u {0.6*vdd}
+ 120.003u {0.4*vdd} 120.004u {0.2*vdd} 120.005u 0 125u 0 125.001u {0.2*vdd} 125.002u {0.4*vdd}
+ 125.003u {0.6*vdd} 125.004u {0.8*vdd} 125.005u {vdd} 130u {vdd} 130.001u {0.8*vdd}
+ 130.002u {0.6*vdd} 130.003u {0.4*vdd} 130.004u {0.2*vdd} 130.005u 0 135u 0 135.001u {0.2*vdd}
+ 135.002u {0.4*vdd} 135.003u {0.6*vdd} 135.004u {0.8*vdd} 135.005u {vdd} 140u {vdd}
+ 140.001u {0.8*vdd} 140.002u {0.6*vdd} 140.003u {0.4*vdd} 140.004u {0.2*vdd} 140.005u 0 145u 0
+ 145.001u {0.2*vdd} 145.002u {0.4*vdd} 145.003u {0.6*vdd} 145.004u {0.8*vdd} 145.005u {vdd}
+ 150u {vdd} 150.001u {0.8*vdd} 150.002u {0.6*vdd} 150.003u {0.4*vdd} 150.004u {0.2*vdd}
+ 150.005u 0 155u 0 155.001u {0.2*vdd} 155.002u {0.4*vdd} 155.003u {0.6*vdd} 155.004u {0.8*vdd}
+ 155.005u {vdd} 160u {vdd} 160.001u {0.8*vdd} 160.002u {0.6*vdd} 160.003u {0.4*vdd}
+ 160.004u {0.2*vdd} 160.005u 0 165u 0 165.001u {0.2*vdd} 165.002u {0.4*vdd} 165.003u {0.6*vdd}
+ 165.004u {0.8*vdd} 165.005u {vdd} 170u {vdd} 170.001u {0.8*vdd} 170.002u {0.6*vdd}
+ 170.003u {0.4*vdd} 170.004u {0.2*vdd} 170.005u 0 175u 0 175.001u {0.2*vdd} 175.002u {0.4*vdd}
+ 175.003u {0.6*vdd} 175.004u {0.8*vdd} 175.005u {vdd} 180u {vdd} 180.001u {0.8*vdd}
+ 180.002u {0.6*vdd} 180.003u {0.4*vdd} 180.004u {0.2*vdd} 180.005u 0 185u 0 185.001u {0.2*vdd}
+ 185.002u {0.4*vdd} 185.003u {0.6*vdd} 185.004u {0.8*vdd} 185.005u {vdd} 190u {vdd}
+ 190.001u {0.8*vdd} 190.002u {0.6*vdd} 190.003u {0.4*vdd} 190.004u {0.2*vdd} 190.005u 0 195u 0
+ 195.001u {0.2*vdd} 195.002u {0.4*vdd} 195.003u {0.6*vdd} 195.004u {0.8*vdd} 195.005u {vdd}
+ 200u {vdd} 200.001u {0.8*vdd} 200.002u {0.6*vdd} 200.003u {0.4*vdd} 200.004u {0.2*vdd}
+ 200.005u 0 205u 0 205.001u {0.2*vdd} 205.002u {0.4*vdd} 205.003u {0.6*vdd} 205.004u {0.8*vdd}
+ 205.005u {vdd} 210u {vdd} 210.001u {0.8*vdd} 210.002u {0.6*vdd} 210.003u {0.4*vdd}
+ 210.004u {0.2*vdd} 210.005u 0 215u 0 215.001u {0.2*vdd} 215.002u {0.4*vdd} 215.003u {0.6*vdd}
+ 215.004u {0.8*vdd} 215.005u {vdd} 220u {vdd} 220.001u {0.8*vdd} 220.002u {0.6*vdd}
+ 220.003u {0.4*vdd} 220.004u {0.2*vdd} 220.005u 0 225u 0 225.001u {0.2*vdd} 225.002u {0.4*vdd}
+ 225.003u {0.6*vdd} 225.004u {0.8*vdd} 225.005u {vdd} 230u {vdd} 230.001u {0.8*vdd}
+ 230.002u {0.6*vdd} 230.003u {0.4*vdd} 230.004u {0.2*vdd} 230.005u 0 235u 0 235.001u {0.2*vdd}
+ 235.002u {0.4*vdd} 235.003u {0.6*vdd} 235.004u {0.8*vdd} 235.005u {vdd} 240u {vdd}
+ 240.001u {0.8*vdd} 240.002u {0.6*vdd} 240.003u {0.4*vdd} 240.004u {0.2*vdd} 240.005u 0 245u 0
+ 245.001u {0.2*vdd} 245.002u {0.4*vdd} 245.003u {0.6*vdd} 245.004u {0.8*vdd} 245.005u {vdd}
+ 250u {vdd} 250.001u {0.8*vdd} 250.002u {0.6*vdd} 250.003u {0.4*vdd} 250.004u {0.2*vdd}
+ 250.005u 0 255u 0 255.001u {0.2*vdd} 255.002u {0.4*vdd} 255.003u {0.6*vdd} 255.004u {0.8*vdd}
+ 255.005u {vdd} 260u {vdd} 260.001u {0.8*vdd} 260.002u {0.6*vdd} 260.003u {0.4*vdd}
+ 260.004u {0.2*vdd} 260.005u 0 265u 0 265.001u {0.2*vdd} 265.002u {0.4*vdd} 265.003u {0.6*vdd}
+ 265.004u {0.8*vdd} 265.005u {vdd} 270u {vdd} 270.001u {0.8*vdd} 270.002u {0.6*vdd}
+ 270.003u {0.4*vdd} 270.004u {0.2*vdd} 270.005u 0 275u 0 275.001u {0.2*vdd} 275.002u {0.4*vdd}
+ 275.003u {0.6*vdd} 275.004u {0.8*vdd} 275.005u {vdd} 280u {vdd} 280.001u {0.8*vdd}
+ 280.002u {0.6*vdd} 280.003u {0.4*vdd} 280.004u {0.2*vdd} 280.005u 0 285u 0 285.001u {0.2*vdd}
+ 285.002u {0.4*vdd} 285.003u {0.6*vdd} 285.004u {0.8*vdd} 285.005u {vdd} 290u {vdd}
+ 290.001u {0.8*vdd} 290.002u {0.6*vdd} 290.003u {0.4*vdd} 290.004u {0.2*vdd} 290.005u 0 295u 0
+ 295.001u {0.2*vdd} 295.002u {0.4*vdd} 295.003u {0.6*vdd} 295.004u {0.8*vdd} 295.005u {vdd}
+ 300u {vdd} 300.001u {0.8*vdd} 300.002u {0.6*vdd} 300.003u {0.4*vdd} 300.004u {0.2*vdd}
+ 300.005u 0 305u 0 305.001u {0.2*vdd} 305.002u {0.4*vdd} 305.003u {0.6*vdd} 305.004u {0.8*vdd}
+ 305.005u {vdd} 310u {vdd} 310.001u {0.8*vdd} 310.002u {0.6*vdd} 310.003u {0.4*vdd}
+ 310.004u {0.2*vdd} 310.005u 0 315u 0 315.001u {0.2*vdd} 315.002u {0.4*vdd} 315.003u {0.6*vdd}
+ 315.004u {0.8*vdd} 315.005u {vdd} 320u {vdd} 320.001u {0.8*vdd} 320.002u {0.6*vdd}
+ 320.003u {0.4*vdd} 320.004u {0.2*vdd} 320.005u 0 325u 0 325.001u {0.2*vdd} 325.002u {0.4*vdd}
+ 325.003u {0.6*vdd} 325.004u {0.8*vdd} 325.005u {vdd} 330u {vdd} 330.001u {0.8*vdd}
+ 330.002u {0.6*vdd} 330.003u {0.4*vdd} 330.004u {0.2*vdd} 330.005u 0 335u 0 335.001u {0.2*vdd}
+ 335.002u {0.4*vdd} 335.003u {0.6*vdd} 335.004u {0.8*vdd} 335.005u {vdd} 340u {vdd}
+ 340.001u {0.8*vdd} 340.002u {0.6*vdd} 340.003u {0.4*vdd} 340.004u {0.2*vdd} 340.005u 0 345u 0
+ 345.001u {0.2*vdd} 345.002u {0.4*vdd} 345.003u {0.6*vdd} 345.004u {0.8*vdd} 345.005u {vdd}
+ 350u {vdd} 350.001u {0.8*vdd} 350.002u {0.6*vdd} 350.003u {0.4*vdd} 350.004u {0.2*vdd}
+ 350.005u 0 355u 0 355.001u {0.2*vdd} 355.002u {0.4*vdd} 355.003u {0.6*vdd} 355.004u {0.8*vdd}
+ 355.005u {vdd} 360u {vdd} 360.001u {0.8*vdd} 360.002u {0.6*vdd} 360.003u {0.4*vdd}
+ 360.004u {0.2*vdd} 360.005u 0 365u 0 365.001u {0.2*vdd} 365.002u {0.4*vdd} 365.003u {0.6*vdd}
+ 365.004u {0.8*vdd} 365.005u {vdd} 370u {vdd} 370.001u {0.8*vdd} 370.002u {0.6*vdd}
+ 370.003u {0.4*vdd} 370.004u {0.2*vdd} 370.005u 0 375u 0 375.001u {0.2*vdd} 375.002u {0.4*vdd}
+ 375.003u {0.6*vdd} 375.004u {0.8*vdd} 375.005u {vdd} 380u {vdd} 380.001u {0.8*vdd}
+ 380.002u {0.6*vdd} 380.003u {0.4*vdd} 380.004u {0.2*vdd} 380.005u 0 385u 0 385.001u {0.2*vdd}
+ 385.002u {0.4*vdd} 385.003u {0.6*vdd} 385.004u {0.8*vdd} 385.005u {vdd} 390u {vdd}
+ 390.001u {0.8*vdd} 390.002u {0.6*vdd} 390.003u {0.4*vdd} 390.004u {0.2*vdd} 390.005u 0 395u 0
+ 395.001u {0.2*vdd} 395.002u {0.4*vdd} 395.003u {0.6*vdd} 395.004u {0.8*vdd} 395.005u {vdd}
+ 400u {vdd} 400.001u {0.8*vdd} 400.002u {0.6*vdd} 400.003u {0.4*vdd} 400.004u {0.2*vdd}
+ 400.005u 0 405u 0 405.001u {0.2*vdd} 405.002u {0.4*vdd} 405.003u {0.6*vdd} 405.004u {0.8*vdd}
+ 405.005u {vdd} 410u {vdd} 410.001u {0.8*vdd} 410.002u {0.6*vdd} 410.003u {0.4*vdd}
+ 410.004u {0.2*vdd} 410.005u 0 415u 0 415.001u {0.2*vdd} 415.002u {0.4*vdd} 415.003u {0.6*vdd}
+ 415.004u {0.8*vdd} 415.005u {vdd} 420u {vdd} 420.001u {0.8*vdd} 420.002u {0.6*vdd}
+ 420.003u {0.4*vdd} 420.004u {0.2*vdd} 420.005u 0 425u 0 425.001u {0.2*vdd} 425.002u {0.4*vdd}
+ 425.003u {0.6*vdd} 425.004u {0.8*vdd} 425.005u {vdd} 430u {vdd} 430.001u {0.8*vdd}
+ 430.002u {0.6*vdd} 430.003u {0.4*vdd} 430.004u {0.2*vdd} 430.005u 0 435u 0 435.001u {0.2*vdd}
+ 435.002u {0.4*vdd} 435.003u {0.6*vdd} 435.004u {0.8*vdd} 435.005u {vdd} 440u {vdd}
+ 440.001u {0.8*vdd} 440.002u {0.6*vdd} 440.003u {0.4*vdd} 440.004u {0.2*vdd} 440.005u 0 445u 0
+ 445.001u {0.2*vdd} 445.002u {0.4*vdd} 445.003u {0.6*vdd} 445.004u {0.8*vdd} 445.005u {vdd}
+ 450u {vdd} 450.001u {0.8*vdd} 450.002u {0.6*vdd} 450.003u {0.4*vdd} 450.004u {0.2*vdd}
+ 450.005u 0 455u 0 455.001u {0.2*vdd} 455.002u {0.4*vdd} 455.003u {0.6*vdd} 455.004u {0.8*vdd}
+ 455.005u {vdd} 460u {vdd} 460.001u {0.8*vdd} 460.002u {0.6*vdd} 460.003u {0.4*vdd}
+ 460.004u {0.2*vdd} 460.005u 0 465u 0 465.001u {0.2*vdd} 465.002u {0.4*vdd} 465.003u {0.6*vdd}
+ 465.004u {0.8*vdd} 465.005u {vdd} 470u {vdd} 470.001u {0.8*vdd} 470.002u {0.6*vdd}
+ 470.003u {0.4*vdd} 470.004u {0.2*vdd} 470.005u 0 475u 0 475.001u {0.2*vdd} 475.002u {0.4*vdd}
+ 475.003u {0.6*vdd} 475.004u {0.8*vdd} 475.005u {vdd} 480u {vdd} 480.001u {0.8*vdd}
+ 480.002u {0.6*vdd} 480.003u {0.4*vdd} 480.004u {0.2*vdd} 480.005u 0 485u 0 485.001u {0.2*vdd}
+ 485.002u {0.4*vdd} 485.003u {0.6*vdd} 485.004u {0.8*vdd} 485.005u {vdd} 490u {vdd}
+ 490.001u {0.8*vdd} 490.002u {0.6*vdd} 490.003u {0.4*vdd} 490.004u {0.2*vdd} 490.005u 0 495u 0
+ 495.001u {0.2*vdd} 495.002u {0.4*vdd} 495.003u {0.6*vdd} 495.004u {0.8*vdd} 495.005u {vdd}
+ 500u {vdd} 500.001u {0.8*vdd} 500.002u {0.6*vdd} 500.003u {0.4*vdd} 500.004u {0.2*vdd}
+ 500.005u 0 505u 0 505.001u {0.2*vdd} 505.002u {0.4*vdd} 505.003u {0.6*vdd} 505.004u {0.8*vdd}
+ 505.005u {vdd} 510u {vdd} 510.001u {0.8*vdd} 510.002u {0.6*vdd} 510.003u {0.4*vdd}
+ 510.004u {0.2*vdd} 510.005u 0 515u 0 515.001u {0.2*vdd} 515.002u {0.4*vdd} 515.003u {0.6*vdd}
+ 515.004u {0.8*vdd} 515.005u {vdd} 520u {vdd} 520.001u {0.8*vdd} 520.002u {0.6*vdd}
+ 520.003u {0.4*vdd} 520.004u {0.2*vdd} 520.005u 0 525u 0 525.001u {0.2*vdd} 525.002u {0.4*vdd}
+ 525.003u {0.6*vdd} 525.004u {0.8*vdd} 525.005u {vdd} 530u {vdd} 530.001u {0.8*vdd}
+ 530.002u {0.6*vdd} 530.003u {0.4*vdd} 530.004u {0.2*vdd} 530.005u 0 535u 0 535.001u {0.2*vdd}
+ 535.002u {0.4*vdd} 535.003u {0.6*vdd} 535.004u {0.8*vdd} 535.005u {vdd} 540u {vdd}
+ 540.001u {0.8*vdd} 540.002u {0.6*vdd} 540.003u {0.4*vdd} 540.004u {0.2*vdd} 540.005u 0 545u 0
+ 545.001u {0.2*vdd} 545.002u {0.4*vdd} 545.003u {0.6*vdd} 545.004u {0.8*vdd} 545.005u {vdd}
+ 550u {vdd} 550.001u {0.8*vdd} 550.002u {0.6*vdd} 550.003u {0.4*vdd} 550.004u {0.2*vdd}
+ 550.005u 0 555u 0 555.001u {0.2*vdd} 555.002u {0.4*vdd} 555.003u {0.6*vdd} 555.004u {0.8*vdd}
+ 555.005u {vdd} 560u {vdd} 560.001u {0.8*vdd} 560.002u {0.6*vdd} 560.003u {0.4*vdd}
+ 560.004u {0.2*vdd} 560.005u 0 565u 0 565.001u {0.2*vdd} 565.002u {0.4*vdd} 565.003u {0.6*vdd}
+ 565.004u {0.8*vdd} 565.005u {vdd} 570u {vdd} 570.001u {0.8*vdd} 570.002u {0.6*vdd}
+ 570.003u {0.4*vdd} 570.004u {0.2*vdd} 570.005u 0 575u 0 575.001u {0.2*vdd} 575.002u {0.4*vdd}
+ 575.003u {0.6*vdd} 575.004u {0.8*vdd} 575.005u {vdd} 580u {vdd} 580.001u {0.8*vdd}
+ 580.002u {0.6*vdd} 580.003u {0.4*vdd} 580.004u {0.2*vdd} 580.005u 0 585u 0 585.001u {0.2*vdd}
+ 585.002u {0.4*vdd} 585.003u {0.6*vdd} 585.004u {0.8*vdd} 585.005u {vdd} 590u {vdd}
+ 590.001u {0.8*vdd} 590.002u {0.6*vdd} 590.003u {0.4*vdd} 590.004u {0.2*vdd} 590.005u 0 595u 0
+ 595.001u {0.2*vdd} 595.002u {0.4*vdd} 595.003u {0.6*vdd} 595.004u {0.8*vdd} 595.005u {vdd}
+ 600u {vdd} 600.001u {0.8*vdd} 600.002u {0.6*vdd} 600.003u {0.4*vdd} 600.004u {0.2*vdd}
+ 600.005u 0 605u 0 605.001u {0.2*vdd} 605.002u {0.4*vdd} 605.003u {0.6*vdd} 605.004u {0.8*vdd}
+ 605.005u {vdd} 610u {vdd} 610.001u {0.8*vdd} 610.002u {0.6*vdd} 610.003u {0.4*vdd}
+ 610.004u {0.2*vdd} 610.005u 0 615u 0 615.001u {0.2*vdd} 615.002u {0.4*vdd} 615.003u {0.6*vdd}
+ 615.004u {0.8*vdd} 615.005u {vdd} 620u {vdd} 620.001u {0.8*vdd} 620.002u {0.6*vdd}
+ 620.003u {0.4*vdd} 620.004u {0.2*vdd} 620.005u 0 625u 0 625.001u {0.2*vdd} 625.002u {0.4*vdd}
+ 625.003u {0.6*vdd} 625.004u {0.8*vdd} 625.005u {vdd} 630u {vdd} 630.001u {0.8*vdd}
+ 630.002u {0.6*vdd} 630.003u {0.4*vdd} 630.004u {0.2*vdd} 630.005u 0 635u 0 635.001u {0.2*vdd}
+ 635.002u {0.4*vdd} 635.003u {0.6*vdd} 635.004u {0.8*vdd} 635.005u {vdd} 640u {vdd}
+ 640.001u {0.8*vdd} 640.002u {0.6*vdd} 640.003u {0.4*vdd} 640.004u {0.2*vdd} 640.005u 0 645u 0
+ 645.001u {0.2*vdd} 645.002u {0.4*vdd} 645.003u {0.6*vdd} 645.004u {0.8*vdd} 645.005u {vdd}
+ 650u {vdd} 650.001u {0.8*vdd} 650.002u {0.6*vdd} 650.003u {0.4*vdd} 650.004u {0.2*vdd}
+ 650.005u 0 655u 0 655.001u {0.2*vdd} 655.002u {0.4*vdd} 655.003u {0.6*vdd} 655.004u {0.8*vdd}
+ 655.005u {vdd} 660u {vdd} 660.001u {0.8*vdd} 660.002u {0.6*vdd} 660.003u {0.4*vdd}
+ 660.004u {0.2*vdd} 660.005u 0 665u 0 665.001u {0.2*vdd} 665.002u {0.4*vdd} 665.003u {0.6*vdd}
+ 665.004u {0.8*vdd} 665.005u {vdd} 670u {vdd} 670.001u {0.8*vdd} 670.002u {0.6*vdd}
+ 670.003u {0.4*vdd} 670.004u {0.2*vdd} 670.005u 0 675u 0 675.001u {0.2*vdd} 675.002u {0.4*vdd}
+ 675.003u {0.6*vdd} 675.004u {0.8*vdd} 675.005u {vdd} 680u {vdd} 680.001u {0.8*vdd}
+ 680.002u {0.6*vdd} 680.003u {0.4*vdd} 680.004u {0.2*vdd} 680.005u 0 685u 0 685.001u {0.2*vdd}
+ 685.002u {0.4*vdd} 685.003u {0.6*vdd} 685.004u {0.8*vdd} 685.005u {vdd} 690u {vdd}
+ 690.001u {0.8*vdd} 690.002u {0.6*vdd} 690.003u {0.4*vdd} 690.004u {0.2*vdd} 690.005u 0 695u 0
+ 695.001u {0.2*vdd} 695.002u {0.4*vdd} 695.003u {0.6*vdd} 695.004u {0.8*vdd} 695.005u {vdd}
+ 700u {vdd} 700.001u {0.8*vdd} 700.002u {0.6*vdd} 700.003u {0.4*vdd} 700.004u {0.2*vdd}
+ 700.005u 0 705u 0 705.001u {0.2*vdd} 705.002u {0.4*vdd} 705.003u {0.6*vdd} 705.004u {0.8*vdd}
+ 705.005u {vdd} 710u {vdd} 710.001u {0.8*vdd} 710.002u {0.6*vdd} 710.003u {0.4*vdd}
+ 710.004u {0.2*vdd} 710.005u 0 715u 0 715.001u {0.2*vdd} 715.002u {0.4*vdd} 715.003u {0.6*vdd}
+ 715.004u {0.8*vdd} 715.005u {vdd} 720u {vdd} 720.001u {0.8*vdd} 720.002u {0.6*vdd}
+ 720.003u {0.4*vdd} 720.004u {0.2*vdd} 720.005u 0 725u 0 725.001u {0.2*vdd} 725.002u {0.4*vdd}
+ 725.003u {0.6*vdd} 725.004u {0.8*vdd} 725.005u {vdd} 730u {vdd} 730.001u {0.8*vdd}
+ 730.002u {0.6*vdd} 730.003u {0.4*vdd} 730.004u {0.2*vdd} 730.005u 0 735u 0 735.001u {0.2*vdd}
+ 735.002u {0.4*vdd} 735.003u {0.6*vdd} 735.004u {0.8*vdd} 735.005u {vdd} 740u {vdd}
+ 740.001u {0.8*vdd} 740.002u {0.6*vdd} 740.003u {0.4*vdd} 740.004u {0.2*vdd} 740.005u 0 745u 0
+ 745.001u {0.2*vdd} 745.002u {0.4*vdd} 745.003u {0.6*vdd} 745.004u {0.8*vdd} 745.005u {vdd}
+ 750u {vdd} 750.001u {0.8*vdd} 750.002u {0.6*vdd} 750.003u {0.4*vdd} 750.004u {0.2*vdd}
+ 750.005u 0 755u 0 755.001u {0.2*vdd} 755.002u {0.4*vdd} 755.003u {0.6*vdd} 755.004u {0.8*vdd}
+ 755.005u {vdd} 760u {vdd} 760.001u {0.8*vdd} 760.002u {0.6*vdd} 760.003u {0.4*vdd}
+ 760.004u {0.2*vdd} 760.005u 0 765u 0 765.001u {0.2*vdd} 765.002u {0.4*vdd} 765.003u {0.6*vdd}
+ 765.004u {0.8*vdd} 765.005u {vdd} 770u {vdd} 770.001u {0.8*vdd} 770.002u {0.6*vdd}
+ 770.003u {0.4*vdd} 770.004u {0.2*vdd} 770.005u 0 775u 0 775.001u {0.2*vdd} 775.002u {0.4*vdd}
+ 775.003u {0.6*vdd} 775.004u {0.8*vdd} 775.005u {vdd} 780u {vdd} 780.001u {0.8*vdd}
+ 780.002u {0.6*vdd} 780.003u {0.4*vdd} 780.004u {0.2*vdd} 780.005u 0 785u 0 785.001u {0.2*vdd}
+ 785.002u {0.4*vdd} 785.003u {0.6*vdd} 785.004u {0.8*vdd} 785.005u {vdd} 790u {vdd}
+ 790.001u {0.8*vdd} 790.002u {0.6*vdd} 790.003u {0.4*vdd} 790.004u {0.2*vdd} 790.005u 0 795u 0
+ 795.001u {0.2*vdd} 795.002u {0.4*vdd} 795.003u {0.6*vdd} 795.004u {0.8*vdd} 795.005u {vdd}
+ 800u {vdd} 800.001u {0.8*vdd} 800.002u {0.6*vdd} 800.003u {0.4*vdd} 800.004u {0.2*vdd}
+ 800.005u 0 805u 0 805.001u {0.2*vdd} 805.002u {0.4*vdd} 805.003u {0.6*vdd} 805.004u {0.8*vdd}
+ 805.005u {vdd} 810u {vdd} 810.001u {0.8*vdd} 810.002u {0.6*vdd} 810.003u {0.4*vdd}
+ 810.004u {0.2*vdd} 810.005u 0 815u 0 815.001u {0.2*vdd} 815.002u {0.4*vdd} 815.003u {0.6*vdd}
+ 815.004u {0.8*vdd} 815.005u {vdd} 820u {vdd} 820.001u {0.8*vdd} 820.002u {0.6*vdd}
+ 820.003u {0.4*vdd} 820.004u {0.2*vdd} 820.005u 0 825u 0 825.001u {0.2*vdd} 825.002u {0.4*vdd}
+ 825.003u {0.6*vdd} 825.004u {0.8*vdd} 825.005u {vdd} 830u {vdd} 830.001u {0.8*vdd}
+ 830.002u {0.6*vdd} 830.003u {0.4*vdd} 830.004u {0.2*vdd} 830.005u 0 835u 0 835.001u {0.2*vdd}
+ 835.002u {0.4*vdd} 835.003u {0.6*vdd} 835.004u {0.8*vdd} 835.005u {vdd} 840u {vdd}
+ 840.001u {0.8*vdd} 840.002u {0.6*vdd} 840.003u {0.4*vdd} 840.004u {0.2*vdd} 840.005u 0 845u 0
+ 845.001u {0.2*vdd} 845.002u {0.4*vdd} 845.003u {0.6*vdd} 845.004u {0.8*vdd} 845.005u {vdd}
+ 850u {vdd} 850.001u {0.8*vdd} 850.002u {0.6*vdd} 850.003u {0.4*vdd} 850.004u {0.2*vdd}
+ 850.005u 0 855u 0 855.001u {0.2*vdd} 855.002u {0.4*vdd} 855.003u {0.6*vdd} 855.004u {0.8*vdd}
+ 855.005u {vdd} 860u {vdd} 860.001u {0.8*vdd} 860.002u {0.6*vdd} 860.003u {0.4*vdd}
+ 860.004u {0.2*vdd} 860.005u 0 865u 0 865.001u {0.2*vdd} 865.002u {0.4*vdd} 865.003u {0.6*vdd}
+ 865.004u {0.8*vdd} 865.005u {vdd} 870u {vdd} 870.001u {0.8*vdd} 870.002u {0.6*vdd}
+ 870.003u {0.4*vdd} 870.004u {0.2*vdd} 870.005u 0 875u 0 875.001u {0.2*vdd} 875.002u {0.4*vdd}
+ 875.003u {0.6*vdd} 875.004u {0.8*vdd} 875.005u {vdd} 880u {vdd} 880.001u {0.8*vdd}
+ 880.002u {0.6*vdd} 880.003u {0.4*vdd} 880.004u {0.2*vdd} 880.005u 0 885u 0 885.001u {0.2*vdd}
+ 885.002u {0.4*vdd} 885.003u {0.6*vdd} 885.004u {0.8*vdd} 885.005u {vdd} 890u {vdd}
+ 890.001u {0.8*vdd} 890.002u {0.6*vdd} 890.003u {0.4*vdd} 890.004u {0.2*vdd} 890.005u 0 895u 0
+ 895.001u {0.2*vdd} 895.002u {0.4*vdd} 895.003u {0.6*vdd} 895.004u {0.8*vdd} 895.005u {vdd}
+ 900u {vdd} 900.001u {0.8*vdd} 900.002u {0.6*vdd} 900.003u {0.4*vdd} 900.004u {0.2*vdd}
+ 900.005u 0 905u 0 905.001u {0.2*vdd} 905.002u {0.4*vdd} 905.003u {0.6*vdd} 905.004u {0.8*vdd}
+ 905.005u {vdd} 910u {vdd} 910.001u {0.8*vdd} 910.002u {0.6*vdd} 910.003u {0.4*vdd}
+ 910.004u {0.2*vdd} 910.005u 0 915u 0 915.001u {0.2*vdd} 915.002u {0.4*vdd} 915.003u {0.6*vdd}
+ 915.004u {0.8*vdd} 915.005u {vdd} 920u {vdd} 920.001u {0.8*vdd} 920.002u {0.6*vdd}
+ 920.003u {0.4*vdd} 920.004u {0.2*vdd} 920.005u 0 925u 0 925.001u {0.2*vdd} 925.002u {0.4*vdd}
+ 925.003u {0.6*vdd} 925.004u {0.8*vdd} 925.005u {vdd} 930u {vdd} 930.001u {0.8*vdd}
+ 930.002u {0.6*vdd} 930.003u {0.4*vdd} 930.004u {0.2*vdd} 930.005u 0 935u 0 935.001u {0.2*vdd}
+ 935.002u {0.4*vdd} 935.003u {0.6*vdd} 935.004u {0.8*vdd} 935.005u {vdd} 940u {vdd}
+ 940.001u {0.8*vdd} 940.002u {0.6*vdd} 940.003u {0.4*vdd} 940.004u {0.2*vdd} 940.005u 0 945u 0
+ 945.001u {0.2*vdd} 945.002u {0.4*vdd} 945.003u {0.6*vdd} 945.004u {0.8*vdd} 945.005u {vdd}
+ 950u {vdd} 950.001u {0.8*vdd} 950.002u {0.6*vdd} 950.003u {0.4*vdd} 950.004u {0.2*vdd}
+ 950.005u 0 955u 0 955.001u {0.2*vdd} 955.002u {0.4*vdd} 955.003u {0.6*vdd} 955.004u {0.8*vdd}
+ 955.005u {vdd} 960u {vdd} 960.001u {0.8*vdd} 960.002u {0.6*vdd} 960.003u {0.4*vdd}
+ 960.004u {0.2*vdd} 960.005u 0 965u 0 965.001u {0.2*vdd} 965.002u {0.4*vdd} 965.003u {0.6*vdd}
+ 965.004u {0.8*vdd} 965.005u {vdd} 970u {vdd} 970.001u {0.8*vdd} 970.002u {0.6*vdd}
+ 970.003u {0.4*vdd} 970.004u {0.2*vdd} 970.005u 0 975u 0 975.001u {0.2*vdd} 975.002u {0.4*vdd}
+ 975.003u {0.6*vdd} 975.004u {0.8*vdd} 975.005u {vdd} 980u {vdd} 980.001u {0.8*vdd}
+ 980.002u {0.6*vdd} 980.003u {0.4*vdd} 980.004u {0.2*vdd} 980.005u 0 985u 0 985.001u {0.2*vdd}
+ 985.002u {0.4*vdd} 985.003u {0.6*vdd} 985.004u {0.8*vdd} 985.005u {vdd} 990u {vdd}
+ 990.001u {0.8*vdd} 990.002u {0.6*vdd} 990.003u {0.4*vdd} 990.004u {0.2*vdd} 990.005u 0 995u 0
+ 995.001u {0.2*vdd} 995.002u {0.4*vdd} 995.003u {0.6*vdd} 995.004u {0.8*vdd} 995.005u {vdd}
+ 1000u {vdd} 1000.001u {0.8*vdd} 1000.002u {0.6*vdd} 1000.003u {0.4*vdd} 1000.004u {0.2*vdd}
+ 1000.005u 0 1005u 0 1005.001u {0.2*vdd} 1005.002u {0.4*vdd} 1005.003u {0.6*vdd}
+ 1005.004u {0.8*vdd} 1005.005u {vdd} 1010u {vdd} 1010.001u {0.8*vdd} 1010.002u {0.6*vdd}
+ 1010.003u {0.4*vdd} 1010.004u {0.2*vdd} 1010.005u 0 1015u 0 1015.001u {0.2*vdd}
+ 1015.002u {0.4*vdd} 1015.003u {0.6*vdd} 1015.004u {0.8*vdd} 1015.005u {vdd} 1020u {vdd}
+ 1020.001u {0.8*vdd} 1020.002u {0.6*vdd} 1020.003u {0.4*vdd} 1020.004u {0.2*vdd} 1020.005u 0
+ 1025u 0 1025.001u {0.2*vdd} 1025.002u {0.4*vdd} 1025.003u {0.6*vdd} 1025.004u {0.8*vdd}
+ 1025.005u {vdd} 1030u {vdd} 1030.001u {0.8*vdd} 1030.002u {0.6*vdd} 1030.003u {0.4*vdd}
+ 1030.004u {0.2*vdd} 1030.005u 0 1035u 0 1035.001u {0.2*vdd} 1035.002u {0.4*vdd}
+ 1035.003u {0.6*vdd} 1035.004u {0.8*vdd} 1035.005u {vdd} 1040u {vdd} 1040.001u {0.8*vdd}
+ 1040.002u {0.6*vdd} 1040.003u {0.4*vdd} 1040.004u {0.2*vdd} 1040.005u 0 1045u 0
+ 1045.001u {0.2*vdd} 1045.002u {0.4*vdd} 1045.003u {0.6*vdd} 1045.004u {0.8*vdd}
+ 1045.005u {vdd} 1050u {vdd} 1050.001u {0.8*vdd} 1050.002u {0.6*vdd} 1050.003u {0.4*vdd}
+ 1050.004u {0.2*vdd} 1050.005u 0 1055u 0 1055.001u {0.2*vdd} 1055.002u {0.4*vdd}
+ 1055.003u {0.6*vdd} 1055.004u {0.8*vdd} 1055.005u {vdd} 1060u {vdd} 1060.001u {0.8*vdd}
+ 1060.002u {0.6*vdd} 1060.003u {0.4*vdd} 1060.004u {0.2*vdd} 1060.005u 0 1065u 0
+ 1065.001u {0.2*vdd} 1065.002u {0.4*vdd} 1065.003u {0.6*vdd} 1065.004u {0.8*vdd}
+ 1065.005u {vdd} 1070u {vdd} 1070.001u {0.8*vdd} 1070.002u {0.6*vdd} 1070.003u {0.4*vdd}
+ 1070.004u {0.2*vdd} 1070.005u 0 1075u 0 1075.001u {0.2*vdd} 1075.002u {0.4*vdd}
+ 1075.003u {0.6*vdd} 1075.004u {0.8*vdd} 1075.005u {vdd} 1080u {vdd} 1080.001u {0.8*vdd}
+ 1080.002u {0.6*vdd} 1080.003u {0.4*vdd} 1080.004u {0.2*vdd} 1080.005u 0 1085u 0
+ 1085.001u {0.2*vdd} 1085.002u {0.4*vdd} 1085.003u {0.6*vdd} 1085.004u {0.8*vdd}
+ 1085.005u {vdd} 1090u {vdd} 1090.001u {0.8*vdd} 1090.002u {0.6*vdd} 1090.003u {0.4*vdd}
+ 1090.004u {0.2*vdd} 1090.005u 0 1095u 0 1095.001u {0.2*vdd} 1095.002u {0.4*vdd}
+ 1095.003u {0.6*vdd} 1095.004u {0.8*vdd} 1095.005u {vdd} 1100u {vdd} 1100.001u {0.8*vdd}
+ 1100.002u {0.6*vdd} 1100.003u {0.4*vdd} 1100.004u {0.2*vdd} 1100.005u 0 1105u 0
+ 1105.001u {0.2*vdd} 1105.002u {0.4*vdd} 1105.003u {0.6*vdd} 1105.004u {0.8*vdd}
+ 1105.005u {vdd} 1110u {vdd} 1110.001u {0.8*vdd} 1110.002u {0.6*vdd} 1110.003u {0.4*vdd}
+ 1110.004u {0.2*vdd} 1110.005u 0 1115u 0 1115.001u {0.2*vdd} 1115.002u {0.4*vdd}
+ 1115.003u {0.6*vdd} 1115.004u {0.8*vdd} 1115.005u {vdd} 1120u {vdd} 1120.001u {0.8*vdd}
+ 1120.002u {0.6*vdd} 1120.003u {0.4*vdd} 1120.004u {0.2*vdd} 1120.005u 0 1125u 0
+ 1125.001u {0.2*vdd} 1125.002u {0.4*vdd} 1125.003u {0.6*vdd} 1125.004u {0.8*vdd}
+ 1125.005u {vdd} 1130u {vdd} 1130.001u {0.8*vdd} 1130.002u {0.6*vdd} 1130.003u {0.4*vdd}
+ 1130.004u {0.2*vdd} 1130.005u 0 1135u 0 1135.001u {0.2*vdd} 1135.002u {0.4*vdd}
+ 1135.003u {0.6*vdd} 1135.004u {0.8*vdd} 1135.005u {vdd} 1140u {vdd} 1140.001u {0.8*vdd}
+ 1140.002u {0.6*vdd} 1140.003u {0.4*vdd} 1140.004u {0.2*vdd} 1140.005u 0 1145u 0
+ 1145.001u {0.2*vdd} 1145.002u {0.4*vdd} 1145.003u {0.6*vdd} 1145.004u {0.8*vdd}
+ 1145.005u {vdd} 1150u {vdd} 1150.001u {0.8*vdd} 1150.002u {0.6*vdd} 1150.003u {0.4*vdd}
+ 1150.004u {0.2*vdd} 1150.005u 0 1155u 0 1155.001u {0.2*vdd} 1155.002u {0.4*vdd}
+ 1155.003u {0.6*vdd} 1155.004u {0.8*vdd} 1155.005u {vdd} 1160u {vdd} 1160.001u {0.8*vdd}
+ 1160.002u {0.6*vdd} 1160.003u {0.4*vdd} 1160.004u {0.2*vdd} 1160.005u 0 1165u 0
+ 1165.001u {0.2*vdd} 1165.002u {0.4*vdd} 1165.003u {0.6*vdd} 1165.004u {0.8*vdd}
+ 1165.005u {vdd} 1170u {vdd} 1170.001u {0.8*vdd} 1170.002u {0.6*vdd} 1170.003u {0.4*vdd}
+ 1170.004u {0.2*vdd} 1170.005u 0 1175u 0 1175.001u {0.2*vdd} 1175.002u {0.4*vdd}
+ 1175.003u {0.6*vdd} 1175.004u {0.8*vdd} 1175.005u {vdd} 1180u {vdd} 1180.001u {0.8*vdd}
+ 1180.002u {0.6*vdd} 1180.003u {0.4*vdd} 1180.004u {0.2*vdd} 1180.005u 0 1185u 0
+ 1185.001u {0.2*vdd} 1185.002u {0.4*vdd} 1185.003u {0.6*vdd} 1185.004u {0.8*vdd}
+ 1185.005u {vdd} 1190u {vdd} 1190.001u {0.8*vdd} 1190.002u {0.6*vdd} 1190.003u {0.4*vdd}
+ 1190.004u {0.2*vdd} 1190.005u 0 1195u 0 1195.001u {0.2*vdd} 1195.002u {0.4*vdd}
+ 1195.003u {0.6*vdd} 1195.004u {0.8*vdd} 1195.005u {vdd} 1200u {vdd} 1200.001u {0.8*vdd}
+ 1200.002u {0.6*vdd} 1200.003u {0.4*vdd} 1200.004u {0.2*vdd} 1200.005u 0 1205u 0
+ 1205.001u {0.2*vdd} 1205.002u {0.4*vdd} 1205.003u {0.6*vdd} 1205.004u {0.8*vdd}
+ 1205.005u {vdd} 1210u {vdd} 1210.001u {0.8*vdd} 1210.002u {0.6*vdd} 1210.003u {0.4*vdd}
+ 1210.004u {0.2*vdd} 1210.005u 0 1215u 0 1215.001u {0.2*vdd} 1215.002u {0.4*vdd}
+ 1215.003u {0.6*vdd} 1215.004u {0.8*vdd} 1215.005u {vdd} 1220u {vdd} 1220.001u {0.8*vdd}
+ 1220.002u {0.6*vdd} 1220.003u {0.4*vdd} 1220.004u {0.2*vdd} 1220.005u 0 1225u 0
+ 1225.001u {0.2*vdd} 1225.002u {0.4*vdd} 1225.003u {0.6*vdd} 1225.004u {0.8*vdd}
+ 1225.005u {vdd} 1230u {vdd} 1230.001u {0.8*vdd} 1230.002u {0.6*vdd} 1230.003u {0.4*vdd}
+ 1230.004u {0.2*vdd} 1230.005u 0 1235u 0 1235.001u {0.2*vdd} 1235.002u {0.4*vdd}
+ 1235.003u {0.6*vdd} 1235.004u {0.8*vdd} 1235.005u {vdd} 1240u {vdd} 1240.001u {0.8*vdd}
+ 1240.002u {0.6*vdd} 1240.003u {0.4*vdd} 1240.004u {0.2*vdd} 1240.005u 0 1245u 0
+ 1245.001u {0.2*vdd} 1245.002u {0.4*vdd} 1245.003u {0.6*vdd} 1245.004u {0.8*vdd}
+ 1245.005u {vdd} 1250u {vdd} 1250.001u {0.8*vdd} 1250.002u {0.6*vdd} 1250.003u {0.4*vdd}
+ 1250.004u {0.2*vdd} 1250.005u 0 1255u 0 1255.001u {0.2*vdd} 1255.002u {0.4*vdd}
+ 1255.003u {0.6*vdd} 1255.004u {0.8*vdd} 1255.005u {vdd} 1260u {vdd} 1260.001u {0.8*vdd}
+ 1260.002u {0.6*vdd} 1260.003u {0.4*vdd} 1260.004u {0.2*vdd} 1260.005u 0 1265u 0
+ 1265.001u {0.2*vdd} 1265.002u {0.4*vdd} 1265.003u {0.6*vdd} 1265.004u {0.8*vdd}
+ 1265.005u {vdd} 1270u {vdd} 1270.001u {0.8*vdd} 1270.002u {0.6*vdd} 1270.003u {0.4*vdd}
+ 1270.004u {0.2*vdd} 1270.005u 0 1275u 0 1275.001u {0.2*vdd} 1275.002u {0.4*vdd}
+ 1275.003u {0.6*vdd} 1275.004u {0.8*vdd} 1275.005u {vdd} 1280u {vdd} 1280.001u {0.8*vdd}
+ 1280.002u {0.6*vdd} 1280.003u {0.4*vdd} 1280.004u {0.2*vdd} 1280.005u 0 1285u 0
+ 1285.001u {0.2*vdd} 1285.002u {0.4*vdd} 1285.003u {0.6*vdd} 1285.004u {0.8*vdd}
+ 1285.005u {vdd} 1290u {vdd} 1290.001u {0.8*vdd} 1290.002u {0.6*vdd} 1290.003u {0.4*vdd}
+ 1290.004u {0.2*vdd} 1290.005u 0 1295u 0 1295.001u {0.2*vdd} 1295.002u {0.4*vdd}
+ 1295.003u {0.6*vdd} 1295.004u {0.8*vdd} 1295.005u {vdd} 1300u {vdd} 1300.001u {0.8*vdd}
+ 1300.002u {0.6*vdd} 1300.003u {0.4*vdd} 1300.004u {0.2*vdd} 1300.005u 0 1305u 0
+ 1305.001u {0.2*vdd} 1305.002u {0.4*vdd} 1305.003u {0.6*vdd} 1305.004u {0.8*vdd}
+ 1305.005u {vdd} 1310u {vdd} 1310.001u {0.8*vdd} 1310.002u {0.6*vdd} 1310.003u {0.4*vdd}
+ 1310.004u {0.2*vdd} 1310.005u 0 1315u 0 1315.001u {0.2*vdd} 1315.002u {0.4*vdd}
+ 1315.003u {0.6*vdd} 1315.004u {0.8*vdd} 1315.005u {vdd} 1320u {vdd} 1320.001u {0.8*vdd}
+ 1320.002u {0.6*vdd} 1320.003u {0.4*vdd} 1320.004u {0.2*vdd} 1320.005u 0 1325u 0
+ 1325.001u {0.2*vdd} 1325.002u {0.4*vdd} 1325.003u {0.6*vdd} 1325.004u {0.8*vdd}
+ 1325.005u {vdd} 1330u {vdd} 1330.001u {0.8*vdd} 1330.002u {0.6*vdd} 1330.003u {0.4*vdd}
+ 1330.004u {0.2*vdd} 1330.005u 0 1335u 0 1335.001u {0.2*vdd} 1335.002u {0.4*vdd}
+ 1335.003u {0.6*vdd} 1335.004u {0.8*vdd} 1335.005u {vdd} 1340u {vdd} 1340.001u {0.8*vdd}
+ 1340.002u {0.6*vdd} 1340.003u {0.4*vdd} 1340.004u {0.2*vdd} 1340.005u 0 1345u 0
+ 1345.001u {0.2*vdd} 1345.002u {0.4*vdd} 1345.003u {0.6*vdd} 1345.004u {0.8*vdd}
+ 1345.005u {vdd} 1350u {vdd} 1350.001u {0.8*vdd} 1350.002u {0.6*vdd} 1350.003u {0.4*vdd}
+ 1350.004u {0.2*vdd} 1350.005u 0 1355u 0 1355.001u {0.2*vdd} 1355.002u {0.4*vdd}
+ 1355.003u {0.6*vdd} 1355.004u {0.8*vdd} 1355.005u {vdd} 1360u {vdd} 1360.001u {0.8*vdd}
+ 1360.002u {0.6*vdd} 1360.003u {0.4*vdd} 1360.004u {0.2*vdd} 1360.005u 0 1365u 0
+ 1365.001u {0.2*vdd} 1365.002u {0.4*vdd} 1365.003u {0.6*vdd} 1365.004u {0.8*vdd}
+ 1365.005u {vdd} 1370u {vdd} 1370.001u {0.8*vdd} 1370.002u {0.6*vdd} 1370.003u {0.4*vdd}
+ 1370.004u {0.2*vdd} 1370.005u 0 1375u 0 1375.001u {0.2*vdd} 1375.002u {0.4*vdd}
+ 1375.003u {0.6*vdd} 1375.004u {0.8*vdd} 1375.005u {vdd} 1380u {vdd} 1380.001u {0.8*vdd}
+ 1380.002u {0.6*vdd} 1380.003u {0.4*vdd} 1380.004u {0.2*vdd} 1380.005u 0 1385u 0
+ 1385.001u {0.2*vdd} 1385.002u {0.4*vdd} 1385.003u {0.6*vdd} 1385.004u {0.8*vdd}
+ 1385.005u {vdd} 1390u {vdd} 1390.001u {0.8*vdd} 1390.002u {0.6*vdd} 1390.003u {0.4*vdd}
+ 1390.004u {0.2*vdd} 1390.005u 0 1395u 0 1395.001u {0.2*vdd} 1395.002u {0.4*vdd}
+ 1395.003u {0.6*vdd} 1395.004u {0.8*vdd} 1395.005u {vdd} 1400u {vdd} 1400.001u {0.8*vdd}
+ 1400.002u {0.6*vdd} 1400.003u {0.4*vdd} 1400.004u {0.2*vdd} 1400.005u 0 1405u 0
+ 1405.001u {0.2*vdd} 1405.002u {0.4*vdd} 1405.003u {0.6*vdd} 1405.004u {0.8*vdd}
+ 1405.005u {vdd} 1410u {vdd} 1410.001u {0.8*vdd} 1410.002u {0.6*vdd} 1410.003u {0.4*vdd}
+ 1410.004u {0.2*vdd} 1410.005u 0 1415u 0 1415.001u {0.2*vdd} 1415.002u {0.4*vdd}
+ 1415.003u {0.6*vdd} 1415.004u {0.8*vdd} 1415.005u {vdd} 1420u {vdd} 1420.001u {0.8*vdd}
+ 1420.002u {0.6*vdd} 1420.003u {0.4*vdd} 1420.004u {0.2*vdd} 1420.005u 0 1425u 0
+ 1425.001u {0.2*vdd} 1425.002u {0.4*vdd} 1425.003u {0.6*vdd} 1425.004u {0.8*vdd}
+ 1425.005u {vdd} 1430u {vdd} 1430.001u {0.8*vdd} 1430.002u {0.6*vdd} 1430.003u {0.4*vdd}
+ 1430.004u {0.2*vdd} 1430.005u 0 1435u 0 1435.001u {0.2*vdd} 1435.002u {0.4*vdd}
+ 1435.003u {0.6*vdd} 1435.004u {0.8*vdd} 1435.005u {vdd} 1440u {vdd} 1440.001u {0.8*vdd}
+ 1440.002u {0.6*vdd} 1440.003u {0.4*vdd} 1440.004u {0.2*vdd} 1440.005u 0 1445u 0
+ 1445.001u {0.2*vdd} 1445.002u {0.4*vdd} 1445.003u {0.6*vdd} 1445.004u {0.8*vdd}
+ 1445.005u {vdd} 1450u {vdd} 1450.001u {0.8*vdd} 1450.002u {0.6*vdd} 1450.003u {0.4*vdd}
+ 1450.004u {0.2*vdd} 1450.005u 0 1455u 0 1455.001u {0.2*vdd} 1455.002u {0.4*vdd}
+ 1455.003u {0.6*vdd} 1455.004u {0.8*vdd} 1455.005u {vdd} 1460u {vdd} 1460.001u {0.8*vdd}
+ 1460.002u {0.6*vdd} 1460.003u {0.4*vdd} 1460.004u {0.2*vdd} 1460.005u 0 1465u 0
+ 1465.001u {0.2*vdd} 1465.002u {0.4*vdd} 1465.003u {0.6*vdd} 1465.004u {0.8*vdd}
+ 1465.005u {vdd} 1470u {vdd} 1470.001u {0.8*vdd} 1470.002u {0.6*vdd} 1470.003u {0.4*vdd}
+ 1470.004u {0.2*vdd} 1470.005u 0 1475u 0 1475.001u {0.2*vdd} 1475.002u {0.4*vdd}
+ 1475.003u {0.6*vdd} 1475.004u {0.8*vdd} 1475.005u {vdd} 1480u {vdd} 1480.001u {0.8*vdd}
+ 1480.002u {0.6*vdd} 1480.003u {0.4*vdd} 1480.004u {0.2*vdd} 1480.005u 0 1485u 0
+ 1485.001u {0.2*vdd} 1485.002u {0.4*vdd} 1485.003u {0.6*vdd} 1485.004u {0.8*vdd}
+ 1485.005u {vdd} 1490u {vdd} 1490.001u {0.8*vdd} 1490.002u {0.6*vdd} 1490.003u {0.4*vdd}
+ 1490.004u {0.2*vdd} 1490.005u 0 1495u 0 1495.001u {0.2*vdd} 1495.002u {0.4*vdd}
+ 1495.003u {0.6*vdd} 1495.004u {0.8*vdd} 1495.005u {vdd} 1500u {vdd} 1500.001u {0.8*vdd}
+ 1500.002u {0.6*vdd} 1500.003u {0.4*vdd} 1500.004u {0.2*vdd} 1500.005u 0 1505u 0
+ 1505.001u {0.2*vdd} 1505.002u {0.4*vdd} 1505.003u {0.6*vdd} 1505.004u {0.8*vdd}
+ 1505.005u {vdd} 1510u {vdd} 1510.001u {0.8*vdd} 1510.002u {0.6*vdd} 1510.003u {0.4*vdd}
+ 1510.004u {0.2*vdd} 1510.005u 0 1515u 0 1515.001u {0.2*vdd} 1515.002u {0.4*vdd}
+ 1515.003u {0.6*vdd} 1515.004u {0.8*vdd} 1515.005u {vdd} 1520u {vdd} 1520.001u {0.8*vdd}
+ 1520.002u {0.6*vdd} 1520.003u {0.4*vdd} 1520.004u {0.2*vdd} 1520.005u 0 1525u 0
+ 1525.001u {0.2*vdd} 1525.002u {0.4*vdd} 1525.003u {0.6*vdd} 1525.004u {0.8*vdd}
+ 1525.005u {vdd} 1530u {vdd} 1530.001u {0.8*vdd} 1530.002u {0.6*vdd} 1530.003u {0.4*vdd}
+ 1530.004u {0.2*vdd} 1530.005u 0 1535u 0 1535.001u {0.2*vdd} 1535.002u {0.4*vdd}
+ 1535.003u {0.6*vdd} 1535.004u {0.8*vdd} 1535.005u {vdd} 1540u {vdd} 1540.001u {0.8*vdd}
+ 1540.002u {0.6*vdd} 1540.003u {0.4*vdd} 1540.004u {0.2*vdd} 1540.005u 0 1545u 0
+ 1545.001u {0.2*vdd} 1545.002u {0.4*vdd} 1545.003u {0.6*vdd} 1545.004u {0.8*vdd}
+ 1545.005u {vdd} 1550u {vdd} 1550.001u {0.8*vdd} 1550.002u {0.6*vdd} 1550.003u {0.4*vdd}
+ 1550.004u {0.2*vdd} 1550.005u 0 1555u 0 1555.001u {0.2*vdd} 1555.002u {0.4*vdd}
+ 1555.003u {0.6*vdd} 1555.004u {0.8*vdd} 1555.005u {vdd} 1560u {vdd} 1560.001u {0.8*vdd}
+ 1560.002u {0.6*vdd} 1560.003u {0.4*vdd} 1560.004u {0.2*vdd} 1560.005u 0 1565u 0
+ 1565.001u {0.2*vdd} 1565.002u {0.4*vdd} 1565.003u {0.6*vdd} 1565.004u {0.8*vdd}
+ 1565.005u {vdd} 1570u {vdd} 1570.001u {0.8*vdd} 1570.002u {0.6*vdd} 1570.003u {0.4*vdd}
+ 1570.004u {0.2*vdd} 1570.005u 0 1575u 0 1575.001u {0.2*vdd} 1575.002u {0.4*vdd}
+ 1575.003u {0.6*vdd} 1575.004u {0.8*vdd} 1575.005u {vdd} 1580u {vdd} 1580.001u {0.8*vdd}
+ 1580.002u {0.6*vdd} 1580.003u {0.4*vdd} 1580.004u {0.2*vdd} 1580.005u 0 1585u 0
+ 1585.001u {0.2*vdd} 1585.002u {0.4*vdd} 1585.003u {0.6*vdd} 1585.004u {0.8*vdd}
+ 1585.005u {vdd} 1590u {vdd} 1590.001u {0.8*vdd} 1590.002u {0.6*vdd} 1590.003u {0.4*vdd}
+ 1590.004u {0.2*vdd} 1590.005u 0 1595u 0 1595.001u {0.2*vdd} 1595.002u {0.4*vdd}
+ 1595.003u {0.6*vdd} 1595.004u {0.8*vdd} 1595.005u {vdd} 1600u {vdd} 1600.001u {0.8*vdd}
+ 1600.002u {0.6*vdd} 1600.003u {0.4*vdd} 1600.004u {0.2*vdd} 1600.005u 0 1605u 0
+ 1605.001u {0.2*vdd} 1605.002u {0.4*vdd} 1605.003u {0.6*vdd} 1605.004u {0.8*vdd}
+ 1605.005u {vdd} 1610u {vdd} 1610.001u {0.8*vdd} 1610.002u {0.6*vdd} 1610.003u {0.4*vdd}
+ 1610.004u {0.2*vdd} 1610.005u 0 1615u 0 1615.001u {0.2*vdd} 1615.002u {0.4*vdd}
+ 1615.003u {0.6*vdd} 1615.004u {0.8*vdd} 1615.005u {vdd} 1620u {vdd} 1620.001u {0.8*vdd}
+ 1620.002u {0.6*vdd} 1620.003u {0.4*vdd} 1620.004u {0.2*vdd} 1620.005u 0 1625u 0
+ 1625.001u {0.2*vdd} 1625.002u {0.4*vdd} 1625.003u {0.6*vdd} 1625.004u {0.8*vdd}
+ 1625.005u {vdd} 1630u {vdd} 1630.001u {0.8*vdd} 1630.002u {0.6*vdd} 1630.003u {0.4*vdd}
+ 1630.004u {0.2*vdd} 1630.005u 0)
Vatt3 att3_src 0 0
Vatt2 att2_src 0 0
Vatt1 att1_src 0 0
Vatt0 att0_src 0 0
Ven en_src 0 {vdd}
Vtest_en test_en_src 0 PWL(0 0 10u 0 10.001u {0.2*vdd} 10.002u {0.4*vdd} 10.003u {0.6*vdd}
+ 10.004u {0.8*vdd} 10.005u {vdd})
Vtest_step test_step_src 0 PWL(0 0 122u 0 122.001u {0.2*vdd} 122.002u {0.4*vdd}
+ 122.003u {0.6*vdd} 122.004u {0.8*vdd} 122.005u {vdd} 147u {vdd} 147.001u {0.8*vdd}
+ 147.002u {0.6*vdd} 147.003u {0.4*vdd} 147.004u {0.2*vdd} 147.005u 0 222u 0 222.001u {0.2*vdd}
+ 222.002u {0.4*vdd} 222.003u {0.6*vdd} 222.004u {0.8*vdd} 222.005u {vdd} 247u {vdd}
+ 247.001u {0.8*vdd} 247.002u {0.6*vdd} 247.003u {0.4*vdd} 247.004u {0.2*vdd} 247.005u 0 322u 0
+ 322.001u {0.2*vdd} 322.002u {0.4*vdd} 322.003u {0.6*vdd} 322.004u {0.8*vdd} 322.005u {vdd}
+ 347u {vdd} 347.001u {0.8*vdd} 347.002u {0.6*vdd} 347.003u {0.4*vdd} 347.004u {0.2*vdd}
+ 347.005u 0 422u 0 422.001u {0.2*vdd} 422.002u {0.4*vdd} 422.003u {0.6*vdd} 422.004u {0.8*vdd}
+ 422.005u {vdd} 447u {vdd} 447.001u {0.8*vdd} 447.002u {0.6*vdd} 447.003u {0.4*vdd}
+ 447.004u {0.2*vdd} 447.005u 0 522u 0 522.001u {0.2*vdd} 522.002u {0.4*vdd} 522.003u {0.6*vdd}
+ 522.004u {0.8*vdd} 522.005u {vdd} 547u {vdd} 547.001u {0.8*vdd} 547.002u {0.6*vdd}
+ 547.003u {0.4*vdd} 547.004u {0.2*vdd} 547.005u 0 622u 0 622.001u {0.2*vdd} 622.002u {0.4*vdd}
+ 622.003u {0.6*vdd} 622.004u {0.8*vdd} 622.005u {vdd} 647u {vdd} 647.001u {0.8*vdd}
+ 647.002u {0.6*vdd} 647.003u {0.4*vdd} 647.004u {0.2*vdd} 647.005u 0 722u 0 722.001u {0.2*vdd}
+ 722.002u {0.4*vdd} 722.003u {0.6*vdd} 722.004u {0.8*vdd} 722.005u {vdd} 747u {vdd}
+ 747.001u {0.8*vdd} 747.002u {0.6*vdd} 747.003u {0.4*vdd} 747.004u {0.2*vdd} 747.005u 0 822u 0
+ 822.001u {0.2*vdd} 822.002u {0.4*vdd} 822.003u {0.6*vdd} 822.004u {0.8*vdd} 822.005u {vdd}
+ 847u {vdd} 847.001u {0.8*vdd} 847.002u {0.6*vdd} 847.003u {0.4*vdd} 847.004u {0.2*vdd}
+ 847.005u 0 922u 0 922.001u {0.2*vdd} 922.002u {0.4*vdd} 922.003u {0.6*vdd} 922.004u {0.8*vdd}
+ 922.005u {vdd} 947u {vdd} 947.001u {0.8*vdd} 947.002u {0.6*vdd} 947.003u {0.4*vdd}
+ 947.004u {0.2*vdd} 947.005u 0 1022u 0 1022.001u {0.2*vdd} 1022.002u {0.4*vdd}
+ 1022.003u {0.6*vdd} 1022.004u {0.8*vdd} 1022.005u {vdd} 1047u {vdd} 1047.001u {0.8*vdd}
+ 1047.002u {0.6*vdd} 1047.003u {0.4*vdd} 1047.004u {0.2*vdd} 1047.005u 0 1122u 0
+ 1122.001u {0.2*vdd} 1122.002u {0.4*vdd} 1122.003u {0.6*vdd} 1122.004u {0.8*vdd}
+ 1122.005u {vdd} 1147u {vdd} 1147.001u {0.8*vdd} 1147.002u {0.6*vdd} 1147.003u {0.4*vdd}
+ 1147.004u {0.2*vdd} 1147.005u 0 1222u 0 1222.001u {0.2*vdd} 1222.002u {0.4*vdd}
+ 1222.003u {0.6*vdd} 1222.004u {0.8*vdd} 1222.005u {vdd} 1247u {vdd} 1247.001u {0.8*vdd}
+ 1247.002u {0.6*vdd} 1247.003u {0.4*vdd} 1247.004u {0.2*vdd} 1247.005u 0 1322u 0
+ 1322.001u {0.2*vdd} 1322.002u {0.4*vdd} 1322.003u {0.6*vdd} 1322.004u {0.8*vdd}
+ 1322.005u {vdd} 1347u {vdd} 1347.001u {0.8*vdd} 1347.002u {0.6*vdd} 1347.003u {0.4*vdd}
+ 1347.004u {0.2*vdd} 1347.005u 0 1422u 0 1422.001u {0.2*vdd} 1422.002u {0.4*vdd}
+ 1422.003u {0.6*vdd} 1422.004u {0.8*vdd} 1422.005u {vdd} 1447u {vdd} 1447.001u {0.8*vdd}
+ 1447.002u {0.6*vdd} 1447.003u {0.4*vdd} 1447.004u {0.2*vdd} 1447.005u 0 1522u 0
+ 1522.001u {0.2*vdd} 1522.002u {0.4*vdd} 1522.003u {0.6*vdd} 1522.004u {0.8*vdd}
+ 1522.005u {vdd} 1547u {vdd} 1547.001u {0.8*vdd} 1547.002u {0.6*vdd} 1547.003u {0.4*vdd}
+ 1547.004u {0.2*vdd} 1547.005u 0)
Vrst_n rst_n_src 0 {vdd}
