* Loopback on a 100 kHz CLK, stepped to code 15 by 720 us, written by benches/stimulus.tcl; do not edit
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
+ 870.005u 0)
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
+ 830.002u {0.6*vdd} 830.003u {0.4*vdd} 830.004u {0.2*vdd} 830.005u 0)
Vatt3 att3_src 0 0
Vatt2 att2_src 0 0
Vatt1 att1_src 0 0
Vatt0 att0_src 0 0
Ven en_src 0 {vdd}
Vtest_en test_en_src 0 PWL(0 0 10u 0 10.001u {0.2*vdd} 10.002u {0.4*vdd} 10.003u {0.6*vdd}
+ 10.004u {0.8*vdd} 10.005u {vdd})
Vtest_step test_step_src 0 PWL(0 0 62u 0 62.001u {0.2*vdd} 62.002u {0.4*vdd} 62.003u {0.6*vdd}
+ 62.004u {0.8*vdd} 62.005u {vdd} 87u {vdd} 87.001u {0.8*vdd} 87.002u {0.6*vdd}
+ 87.003u {0.4*vdd} 87.004u {0.2*vdd} 87.005u 0 107u 0 107.001u {0.2*vdd} 107.002u {0.4*vdd}
+ 107.003u {0.6*vdd} 107.004u {0.8*vdd} 107.005u {vdd} 132u {vdd} 132.001u {0.8*vdd}
+ 132.002u {0.6*vdd} 132.003u {0.4*vdd} 132.004u {0.2*vdd} 132.005u 0 152u 0 152.001u {0.2*vdd}
+ 152.002u {0.4*vdd} 152.003u {0.6*vdd} 152.004u {0.8*vdd} 152.005u {vdd} 177u {vdd}
+ 177.001u {0.8*vdd} 177.002u {0.6*vdd} 177.003u {0.4*vdd} 177.004u {0.2*vdd} 177.005u 0 197u 0
+ 197.001u {0.2*vdd} 197.002u {0.4*vdd} 197.003u {0.6*vdd} 197.004u {0.8*vdd} 197.005u {vdd}
+ 222u {vdd} 222.001u {0.8*vdd} 222.002u {0.6*vdd} 222.003u {0.4*vdd} 222.004u {0.2*vdd}
+ 222.005u 0 242u 0 242.001u {0.2*vdd} 242.002u {0.4*vdd} 242.003u {0.6*vdd} 242.004u {0.8*vdd}
+ 242.005u {vdd} 267u {vdd} 267.001u {0.8*vdd} 267.002u {0.6*vdd} 267.003u {0.4*vdd}
+ 267.004u {0.2*vdd} 267.005u 0 287u 0 287.001u {0.2*vdd} 287.002u {0.4*vdd} 287.003u {0.6*vdd}
+ 287.004u {0.8*vdd} 287.005u {vdd} 312u {vdd} 312.001u {0.8*vdd} 312.002u {0.6*vdd}
+ 312.003u {0.4*vdd} 312.004u {0.2*vdd} 312.005u 0 332u 0 332.001u {0.2*vdd} 332.002u {0.4*vdd}
+ 332.003u {0.6*vdd} 332.004u {0.8*vdd} 332.005u {vdd} 357u {vdd} 357.001u {0.8*vdd}
+ 357.002u {0.6*vdd} 357.003u {0.4*vdd} 357.004u {0.2*vdd} 357.005u 0 377u 0 377.001u {0.2*vdd}
+ 377.002u {0.4*vdd} 377.003u {0.6*vdd} 377.004u {0.8*vdd} 377.005u {vdd} 402u {vdd}
+ 402.001u {0.8*vdd} 402.002u {0.6*vdd} 402.003u {0.4*vdd} 402.004u {0.2*vdd} 402.005u 0 422u 0
+ 422.001u {0.2*vdd} 422.002u {0.4*vdd} 422.003u {0.6*vdd} 422.004u {0.8*vdd} 422.005u {vdd}
+ 447u {vdd} 447.001u {0.8*vdd} 447.002u {0.6*vdd} 447.003u {0.4*vdd} 447.004u {0.2*vdd}
+ 447.005u 0 467u 0 467.001u {0.2*vdd} 467.002u {0.4*vdd} 467.003u {0.6*vdd} 467.004u {0.8*vdd}
+ 467.005u {vdd} 492u {vdd} 492.001u {0.8*vdd} 492.002u {0.6*vdd} 492.003u {0.4*vdd}
+ 492.004u {0.2*vdd} 492.005u 0 512u 0 512.001u {0.2*vdd} 512.002u {0.4*vdd} 512.003u {0.6*vdd}
+ 512.004u {0.8*vdd} 512.005u {vdd} 537u {vdd} 537.001u {0.8*vdd} 537.002u {0.6*vdd}
+ 537.003u {0.4*vdd} 537.004u {0.2*vdd} 537.005u 0 557u 0 557.001u {0.2*vdd} 557.002u {0.4*vdd}
+ 557.003u {0.6*vdd} 557.004u {0.8*vdd} 557.005u {vdd} 582u {vdd} 582.001u {0.8*vdd}
+ 582.002u {0.6*vdd} 582.003u {0.4*vdd} 582.004u {0.2*vdd} 582.005u 0 602u 0 602.001u {0.2*vdd}
+ 602.002u {0.4*vdd} 602.003u {0.6*vdd} 602.004u {0.8*vdd} 602.005u {vdd} 627u {vdd}
+ 627.001u {0.8*vdd} 627.002u {0.6*vdd} 627.003u {0.4*vdd} 627.004u {0.2*vdd} 627.005u 0 647u 0
+ 647.001u {0.2*vdd} 647.002u {0.4*vdd} 647.003u {0.6*vdd} 647.004u {0.8*vdd} 647.005u {vdd}
+ 672u {vdd} 672.001u {0.8*vdd} 672.002u {0.6*vdd} 672.003u {0.4*vdd} 672.004u {0.2*vdd}
+ 672.005u 0 692u 0 692.001u {0.2*vdd} 692.002u {0.4*vdd} 692.003u {0.6*vdd} 692.004u {0.8*vdd}
+ 692.005u {vdd} 717u {vdd} 717.001u {0.8*vdd} 717.002u {0.6*vdd} 717.003u {0.4*vdd}
+ 717.004u {0.2*vdd} 717.005u 0)
Vrst_n rst_n_src 0 {vdd}
