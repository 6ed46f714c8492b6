* EN low at code 15 with TONE and CLK at 1 MHz running, written by benches/stimulus.tcl; do not edit
Vtone tone_src 0 PWL(0 0 20u 0 20.001u {0.2*vdd} 20.002u {0.4*vdd} 20.003u {0.6*vdd}
+ 20.004u {0.8*vdd} 20.005u {vdd} 70u {vdd} 70.001u {0.8*vdd} 70.002u {0.6*vdd}
+ 70.003u {0.4*vdd} 70.004u {0.2*vdd} 70.005u 0 120u 0 120.001u {0.2*vdd} 120.002u {0.4*vdd}
+ 120.003u {0.6*vdd} 120.004u {0.8*vdd} 120.005u {vdd} 170u {vdd} 170.001u {0.8*vdd}
+ 170.002u {0.6*vdd} 170.003u {0.4*vdd} 170.004u {0.2*vdd} 170.005u 0)
Vclk clk_src 0 PWL(0 0 0.5u 0 0.501u {0.2*vdd} 0.502u {0.4*vdd} 0.503u {0.6*vdd}
+ 0.504u {0.8*vdd} 0.505u {vdd} 1u {vdd} 1.001u {0.8*vdd} 1.002u {0.6*vdd} 1.003u {0.4*vdd}
+ 1.004u {0.2*vdd} 1.005u 0 1.5u 0 1.501u {0.2*vdd} 1.502u {0.4*vdd} 1.503u {0.6*vdd}
+ 1.504u {0.8*vdd} 1.505u {vdd} 2u {vdd} 2.001u {0.8*vdd} 2.002u {0.6*vdd} 2.003u {0.4*vdd}
+ 2.004u {0.2*vdd} 2.005u 0 2.5u 0 2.501u {0.2*vdd} 2.502u {0.4*vdd} 2.503u {0.6*vdd}
+ 2.504u {0.8*vdd} 2.505u {vdd} 3u {vdd} 3.001u {0.8*vdd} 3.002u {0.6*vdd} 3.003u {0.4*vdd}
+ 3.004u {0.2*vdd} 3.005u 0 3.5u 0 3.501u {0.2*vdd} 3.502u {0.4*vdd} 3.503u {0.6*vdd}
+ 3.504u {0.8*vdd} 3.505u {vdd} 4u {vdd} 4.001u {0.8*vdd} 4.002u {0.6*vdd} 4.003u {0.4*vdd}
+ 4.004u {0.2*vdd} 4.005u 0 4.5u 0 4.501u {0.2*vdd} 4.502u {0.4*vdd} 4.503u {0.6*vdd}
+ 4.504u {0.8*vdd} 4.505u {vdd} 5u {vdd} 5.001u {0.8*vdd} 5.002u {0.6*vdd} 5.003u {0.4*vdd}
+ 5.004u {0.2*vdd} 5.005u 0 5.5u 0 5.501u {0.2*vdd} 5.502u {0.4*vdd} 5.503u {0.6*vdd}
+ 5.504u {0.8*vdd} 5.505u {vdd} 6u {vdd} 6.001u {0.8*vdd} 6.002u {0.6*vdd} 6.003u {0.4*vdd}
+ 6.004u {0.2*vdd} 6.005u 0 6.5u 0 6.501u {0.2*vdd} 6.502u {0.4*vdd} 6.503u {0.6*vdd}
+ 6.504u {0.8*vdd} 6.505u {vdd} 7u {vdd} 7.001u {0.8*vdd} 7.002u {0.6*vdd} 7.003u {0.4*vdd}
+ 7.004u {0.2*vdd} 7.005u 0 7.5u 0 7.501u {0.2*vdd} 7.502u {0.4*vdd} 7.503u {0.6*vdd}
+ 7.504u {0.8*vdd} 7.505u {vdd} 8u {vdd} 8.001u {0.8*vdd} 8.002u {0.6*vdd} 8.003u {0.4*vdd}
+ 8.004u {0.2*vdd} 8.005u 0 8.5u 0 8.501u {0.2*vdd} 8.502u {0.4*vdd} 8.503u {0.6*vdd}
+ 8.504u {0.8*vdd} 8.505u {vdd} 9u {vdd} 9.001u {0.8*vdd} 9.002u {0.6*vdd} 9.003u {0.4*vdd}
+ 9.004u {0.2*vdd} 9.005u 0 9.5u 0 9.501u {0.2*vdd} 9.502u {0.4*vdd} 9.503u {0.6*vdd}
+ 9.504u {0.8*vdd} 9.505u {vdd} 10u {vdd} 10.001u {0.8*vdd} 10.002u {0.6*vdd} 10.003u {0.4*vdd}
+ 10.004u {0.2*vdd} 10.005u 0 10.5u 0 10.501u {0.2*vdd} 10.502u {0.4*vdd} 10.503u {0.6*vdd}
+ 10.504u {0.8*vdd} 10.505u {vdd} 11u {vdd} 11.001u {0.8*vdd} 11.002u {0.6*vdd}
+ 11.003u {0.4*vdd} 11.004u {0.2*vdd} 11.005u 0 11.5u 0 11.501u {0.2*vdd} 11.502u {0.4*vdd}
+ 11.503u {0.6*vdd} 11.504u {0.8*vdd} 11.505u {vdd} 12u {vdd} 12.001u {0.8*vdd}
+ 12.002u {0.6*vdd} 12.003u {0.4*vdd} 12.004u {0.2*vdd} 12.005u 0 12.5u 0 12.501u {0.2*vdd}
+ 12.502u {0.4*vdd} 12.503u {0.6*vdd} 12.504u {0.8*vdd} 12.505u {vdd} 13u {vdd}
+ 13.001u {0.8*vdd} 13.002u {0.6*vdd} 13.003u {0.4*vdd} 13.004u {0.2*vdd} 13.005u 0 13.5u 0
+ 13.501u {0.2*vdd} 13.502u {0.4*vdd} 13.503u {0.6*vdd} 13.504u {0.8*vdd} 13.505u {vdd}
+ 14u {vdd} 14.001u {0.8*vdd} 14.002u {0.6*vdd} 14.003u {0.4*vdd} 14.004u {0.2*vdd} 14.005u 0
+ 14.5u 0 14.501u {0.2*vdd} 14.502u {0.4*vdd} 14.503u {0.6*vdd} 14.504u {0.8*vdd} 14.505u {vdd}
+ 15u {vdd} 15.001u {0.8*vdd} 15.002u {0.6*vdd} 15.003u {0.4*vdd} 15.004u {0.2*vdd} 15.005u 0
+ 15.5u 0 15.501u {0.2*vdd} 15.502u {0.4*vdd} 15.503u {0.6*vdd} 15.504u {0.8*vdd} 15.505u {vdd}
+ 16u {vdd} 16.001u {0.8*vdd} 16.002u {0.6*vdd} 16.003u {0.4*vdd} 16.004u {0.2*vdd} 16.005u 0
+ 16.5u 0 16.501u {0.2*vdd} 16.502u {0.4*vdd} 16.503u {0.6*vdd} 16.504u {0.8*vdd} 16.505u {vdd}
+ 17u {vdd} 17.001u {0.8*vdd} 17.002u {0.6*vdd} 17.003u {0.4*vdd} 17.004u {0.2*vdd} 17.005u 0
+ 17.5u 0 17.501u {0.2*vdd} 17.502u {0.4*vdd} 17.503u {0.6*vdd} 17.504u {0.8*vdd} 17.505u {vdd}
+ 18u {vdd} 18.001u {0.8*vdd} 18.002u {0.6*vdd} 18.003u {0.4*vdd} 18.004u {0.2*vdd} 18.005u 0
+ 18.5u 0 18.501u {0.2*vdd} 18.502u {0.4*vdd} 18.503u {0.6*vdd} 18.504u {0.8*vdd} 18.505u {vdd}
+ 19u {vdd} 19.001u {0.8*vdd} 19.002u {0.6*vdd} 19.003u {0.4*vdd} 19.004u {0.2*vdd} 19.005u 0
+ 19.5u 0 19.501u {0.2*vdd} 19.502u {0.4*vdd} 19.503u {0.6*vdd} 19.504u {0.8*vdd} 19.505u {vdd}
+ 20u {vdd} 20.001u {0.8*vdd} 20.002u {0.6*vdd} 20.003u {0.4*vdd} 20.004u {0.2*vdd} 20.005u 0
+ 20.5u 0 20.501u {0.2*vdd} 20.502u {0.4*vdd} 20.503u {0.6*vdd} 20.504u {0.8*vdd} 20.505u {vdd}
+ 21u {vdd} 21.001u {0.8*vdd} 21.002u {0.6*vdd} 21.003u {0.4*vdd} 21.004u {0.2*vdd} 21.005u 0
+ 21.5u 0 21.501u {0.2*vdd} 21.502u {0.4*vdd} 21.503u {0.6*vdd} 21.504u {0.8*vdd} 21.505u {vdd}
+ 22u {vdd} 22.001u {0.8*vdd} 22.002u {0.6*vdd} 22.003u {0.4*vdd} 22.004u {0.2*vdd} 22.005u 0
+ 22.5u 0 22.501u {0.2*vdd} 22.502u {0.4*vdd} 22.503u {0.6*vdd} 22.504u {0.8*vdd} 22.505u {vdd}
+ 23u {vdd} 23.001u {0.8*vdd} 23.002u {0.6*vdd} 23.003u {0.4*vdd} 23.004u {0.2*vdd} 23.005u 0
+ 23.5u 0 23.501u {0.2*vdd} 23.502u {0.4*vdd} 23.503u {0.6*vdd} 23.504u {0.8*vdd} 23.505u {vdd}
+ 24u {vdd} 24.001u {0.8*vdd} 24.002u {0.6*vdd} 24.003u {0.4*vdd} 24.004u {0.2*vdd} 24.005u 0
+ 24.5u 0 24.501u {0.2*vdd} 24.502u {0.4*vdd} 24.503u {0.6*vdd} 24.504u {0.8*vdd} 24.505u {vdd}
+ 25u {vdd} 25.001u {0.8*vdd} 25.002u {0.6*vdd} 25.003u {0.4*vdd} 25.004u {0.2*vdd} 25.005u 0
+ 25.5u 0 25.501u {0.2*vdd} 25.502u {0.4*vdd} 25.503u {0.6*vdd} 25.504u {0.8*vdd} 25.505u {vdd}
+ 26u {vdd} 26.001u {0.8*vdd} 26.002u {0.6*vdd} 26.003u {0.4*vdd} 26.004u {0.2*vdd} 26.005u 0
+ 26.5u 0 26.501u {0.2*vdd} 26.502u {0.4*vdd} 26.503u {0.6*vdd} 26.504u {0.8*vdd} 26.505u {vdd}
+ 27u {vdd} 27.001u {0.8*vdd} 27.002u {0.6*vdd} 27.003u {0.4*vdd} 27.004u {0.2*vdd} 27.005u 0
+ 27.5u 0 27.501u {0.2*vdd} 27.502u {0.4*vdd} 27.503u {0.6*vdd} 27.504u {0.8*vdd} 27.505u {vdd}
+ 28u {vdd} 28.001u {0.8*vdd} 28.002u {0.6*vdd} 28.003u {0.4*vdd} 28.004u {0.2*vdd} 28.005u 0
+ 28.5u 0 28.501u {0.2*vdd} 28.502u {0.4*vdd} 28.503u {0.6*vdd} 28.504u {0.8*vdd} 28.505u {vdd}
+ 29u {vdd} 29.001u {0.8*vdd} 29.002u {0.6*vdd} 29.003u {0.4*vdd} 29.004u {0.2*vdd} 29.005u 0
+ 29.5u 0 29.501u {0.2*vdd} 29.502u {0.4*vdd} 29.503u {0.6*vdd} 29.504u {0.8*vdd} 29.505u {vdd}
+ 30u {vdd} 30.001u {0.8*vdd} 30.002u {0.6*vdd} 30.003u {0.4*vdd} 30.004u {0.2*vdd} 30.005u 0
+ 30.5u 0 30.501u {0.2*vdd} 30.502u {0.4*vdd} 30.503u {0.6*vdd} 30.504u {0.8*vdd} 30.505u {vdd}
+ 31u {vdd} 31.001u {0.8*vdd} 31.002u {0.6*vdd} 31.003u {0.4*vdd} 31.004u {0.2*vdd} 31.005u 0
+ 31.5u 0 31.501u {0.2*vdd} 31.502u {0.4*vdd} 31.503u {0.6*vdd} 31.504u {0.8*vdd} 31.505u {vdd}
+ 32u {vdd} 32.001u {0.8*vdd} 32.002u {0.6*vdd} 32.003u {0.4*vdd} 32.004u {0.2*vdd} 32.005u 0
+ 32.5u 0 32.501u {0.2*vdd} 32.502u {0.4*vdd} 32.503u {0.6*vdd} 32.504u {0.8*vdd} 32.505u {vdd}
+ 33u {vdd} 33.001u {0.8*vdd} 33.002u {0.6*vdd} 33.003u {0.4*vdd} 33.004u {0.2*vdd} 33.005u 0
+ 33.5u 0 33.501u {0.2*vdd} 33.502u {0.4*vdd} 33.503u {0.6*vdd} 33.504u {0.8*vdd} 33.505u {vdd}
+ 34u {vdd} 34.001u {0.8*vdd} 34.002u {0.6*vdd} 34.003u {0.4*vdd} 34.004u {0.2*vdd} 34.005u 0
+ 34.5u 0 34.501u {0.2*vdd} 34.502u {0.4*vdd} 34.503u {0.6*vdd} 34.504u {0.8*vdd} 34.505u {vdd}
+ 35u {vdd} 35.001u {0.8*vdd} 35.002u {0.6*vdd} 35.003u {0.4*vdd} 35.004u {0.2*vdd} 35.005u 0
+ 35.5u 0 35.501u {0.2*vdd} 35.502u {0.4*vdd} 35.503u {0.6*vdd} 35.504u {0.8*vdd} 35.505u {vdd}
+ 36u {vdd} 36.001u {0.8*vdd} 36.002u {0.6*vdd} 36.003u {0.4*vdd} 36.004u {0.2*vdd} 36.005u 0
+ 36.5u 0 36.501u {0.2*vdd} 36.502u {0.4*vdd} 36.503u {0.6*vdd} 36.504u {0.8*vdd} 36.505u {vdd}
+ 37u {vdd} 37.001u {0.8*vdd} 37.002u {0.6*vdd} 37.003u {0.4*vdd} 37.004u {0.2*vdd} 37.005u 0
+ 37.5u 0 37.501u {0.2*vdd} 37.502u {0.4*vdd} 37.503u {0.6*vdd} 37.504u {0.8*vdd} 37.505u {vdd}
+ 38u {vdd} 38.001u {0.8*vdd} 38.002u {0.6*vdd} 38.003u {0.4*vdd} 38.004u {0.2*vdd} 38.005u 0
+ 38.5u 0 38.501u {0.2*vdd} 38.502u {0.4*vdd} 38.503u {0.6*vdd} 38.504u {0.8*vdd} 38.505u {vdd}
+ 39u {vdd} 39.001u {0.8*vdd} 39.002u {0.6*vdd} 39.003u {0.4*vdd} 39.004u {0.2*vdd} 39.005u 0
+ 39.5u 0 39.501u {0.2*vdd} 39.502u {0.4*vdd} 39.503u {0.6*vdd} 39.504u {0.8*vdd} 39.505u {vdd}
+ 40u {vdd} 40.001u {0.8*vdd} 40.002u {0.6*vdd} 40.003u {0.4*vdd} 40.004u {0.2*vdd} 40.005u 0
+ 40.5u 0 40.501u {0.2*vdd} 40.502u {0.4*vdd} 40.503u {0.6*vdd} 40.504u {0.8*vdd} 40.505u {vdd}
+ 41u {vdd} 41.001u {0.8*vdd} 41.002u {0.6*vdd} 41.003u {0.4*vdd} 41.004u {0.2*vdd} 41.005u 0
+ 41.5u 0 41.501u {0.2*vdd} 41.502u {0.4*vdd} 41.503u {0.6*vdd} 41.504u {0.8*vdd} 41.505u {vdd}
+ 42u {vdd} 42.001u {0.8*vdd} 42.002u {0.6*vdd} 42.003u {0.4*vdd} 42.004u {0.2*vdd} 42.005u 0
+ 42.5u 0 42.501u {0.2*vdd} 42.502u {0.4*vdd} 42.503u {0.6*vdd} 42.504u {0.8*vdd} 42.505u {vdd}
+ 43u {vdd} 43.001u {0.8*vdd} 43.002u {0.6*vdd} 43.003u {0.4*vdd} 43.004u {0.2*vdd} 43.005u 0
+ 43.5u 0 43.501u {0.2*vdd} 43.502u {0.4*vdd} 43.503u {0.6*vdd} 43.504u {0.8*vdd} 43.505u {vdd}
+ 44u {vdd} 44.001u {0.8*vdd} 44.002u {0.6*vdd} 44.003u {0.4*vdd} 44.004u {0.2*vdd} 44.005u 0
+ 44.5u 0 44.501u {0.2*vdd} 44.502u {0.4*vdd} 44.503u {0.6*vdd} 44.504u {0.8*vdd} 44.505u {vdd}
+ 45u {vdd} 45.001u {0.8*vdd} 45.002u {0.6*vdd} 45.003u {0.4*vdd} 45.004u {0.2*vdd} 45.005u 0
+ 45.5u 0 45.501u {0.2*vdd} 45.502u {0.4*vdd} 45.503u {0.6*vdd} 45.504u {0.8*vdd} 45.505u {vdd}
+ 46u {vdd} 46.001u {0.8*vdd} 46.002u {0.6*vdd} 46.003u {0.4*vdd} 46.004u {0.2*vdd} 46.005u 0
+ 46.5u 0 46.501u {0.2*vdd} 46.502u {0.4*vdd} 46.503u {0.6*vdd} 46.504u {0.8*vdd} 46.505u {vdd}
+ 47u {vdd} 47.001u {0.8*vdd} 47.002u {0.6*vdd} 47.003u {0.4*vdd} 47.004u {0.2*vdd} 47.005u 0
+ 47.5u 0 47.501u {0.2*vdd} 47.502u {0.4*vdd} 47.503u {0.6*vdd} 47.504u {0.8*vdd} 47.505u {vdd}
+ 48u {vdd} 48.001u {0.8*vdd} 48.002u {0.6*vdd} 48.003u {0.4*vdd} 48.004u {0.2*vdd} 48.005u 0
+ 48.5u 0 48.501u {0.2*vdd} 48.502u {0.4*vdd} 48.503u {0.6*vdd} 48.504u {0.8*vdd} 48.505u {vdd}
+ 49u {vdd} 49.001u {0.8*vdd} 49.002u {0.6*vdd} 49.003u {0.4*vdd} 49.004u {0.2*vdd} 49.005u 0
+ 49.5u 0 49.501u {0.2*vdd} 49.502u {0.4*vdd} 49.503u {0.6*vdd} 49.504u {0.8*vdd} 49.505u {vdd}
+ 50u {vdd} 50.001u {0.8*vdd} 50.002u {0.6*vdd} 50.003u {0.4*vdd} 50.004u {0.2*vdd} 50.005u 0
+ 50.5u 0 50.501u {0.2*vdd} 50.502u {0.4*vdd} 50.503u {0.6*vdd} 50.504u {0.8*vdd} 50.505u {vdd}
+ 51u {vdd} 51.001u {0.8*vdd} 51.002u {0.6*vdd} 51.003u {0.4*vdd} 51.004u {0.2*vdd} 51.005u 0
+ 51.5u 0 51.501u {0.2*vdd} 51.502u {0.4*vdd} 51.503u {0.6*vdd} 51.504u {0.8*vdd} 51.505u {vdd}
+ 52u {vdd} 52.001u {0.8*vdd} 52.002u {0.6*vdd} 52.003u {0.4*vdd} 52.004u {0.2*vdd} 52.005u 0
+ 52.5u 0 52.501u {0.2*vdd} 52.502u {0.4*vdd} 52.503u {0.6*vdd} 52.504u {0.8*vdd} 52.505u {vdd}
+ 53u {vdd} 53.001u {0.8*vdd} 53.002u {0.6*vdd} 53.003u {0.4*vdd} 53.004u {0.2*vdd} 53.005u 0
+ 53.5u 0 53.501u {0.2*vdd} 53.502u {0.4*vdd} 53.503u {0.6*vdd} 53.504u {0.8*vdd} 53.505u {vdd}
+ 54u {vdd} 54.001u {0.8*vdd} 54.002u {0.6*vdd} 54.003u {0.4*vdd} 54.004u {0.2*vdd} 54.005u 0
+ 54.5u 0 54.501u {0.2*vdd} 54.502u {0.4*vdd} 54.503u {0.6*vdd} 54.504u {0.8*vdd} 54.505u {vdd}
+ 55u {vdd} 55.001u {0.8*vdd} 55.002u {0.6*vdd} 55.003u {0.4*vdd} 55.004u {0.2*vdd} 55.005u 0
+ 55.5u 0 55.501u {0.2*vdd} 55.502u {0.4*vdd} 55.503u {0.6*vdd} 55.504u {0.8*vdd} 55.505u {vdd}
+ 56u {vdd} 56.001u {0.8*vdd} 56.002u {0.6*vdd} 56.003u {0.4*vdd} 56.004u {0.2*vdd} 56.005u 0
+ 56.5u 0 56.501u {0.2*vdd} 56.502u {0.4*vdd} 56.503u {0.6*vdd} 56.504u {0.8*vdd} 56.505u {vdd}
+ 57u {vdd} 57.001u {0.8*vdd} 57.002u {0.6*vdd} 57.003u {0.4*vdd} 57.004u {0.2*vdd} 57.005u 0
+ 57.5u 0 57.501u {0.2*vdd} 57.502u {0.4*vdd} 57.503u {0.6*vdd} 57.504u {0.8*vdd} 57.505u {vdd}
+ 58u {vdd} 58.001u {0.8*vdd} 58.002u {0.6*vdd} 58.003u {0.4*vdd} 58.004u {0.2*vdd} 58.005u 0
+ 58.5u 0 58.501u {0.2*vdd} 58.502u {0.4*vdd} 58.503u {0.6*vdd} 58.504u {0.8*vdd} 58.505u {vdd}
+ 59u {vdd} 59.001u {0.8*vdd} 59.002u {0.6*vdd} 59.003u {0.4*vdd} 59.004u {0.2*vdd} 59.005u 0
+ 59.5u 0 59.501u {0.2*vdd} 59.502u {0.4*vdd} 59.503u {0.6*vdd} 59.504u {0.8*vdd} 59.505u {vdd}
+ 60u {vdd} 60.001u {0.8*vdd} 60.002u {0.6*vdd} 60.003u {0.4*vdd} 60.004u {0.2*vdd} 60.005u 0
+ 60.5u 0 60.501u {0.2*vdd} 60.502u {0.4*vdd} 60.503u {0.6*vdd} 60.504u {0.8*vdd} 60.505u {vdd}
+ 61u {vdd} 61.001u {0.8*vdd} 61.002u {0.6*vdd} 61.003u {0.4*vdd} 61.004u {0.2*vdd} 61.005u 0
+ 61.5u 0 61.501u {0.2*vdd} 61.502u {0.4*vdd} 61.503u {0.6*vdd} 61.504u {0.8*vdd} 61.505u {vdd}
+ 62u {vdd} 62.001u {0.8*vdd} 62.002u {0.6*vdd} 62.003u {0.4*vdd} 62.004u {0.2*vdd} 62.005u 0
+ 62.5u 0 62.501u {0.2*vdd} 62.502u {0.4*vdd} 62.503u {0.6*vdd} 62.504u {0.8*vdd} 62.505u {vdd}
+ 63u {vdd} 63.001u {0.8*vdd} 63.002u {0.6*vdd} 63.003u {0.4*vdd} 63.004u {0.2*vdd} 63.005u 0
+ 63.5u 0 63.501u {0.2*vdd} 63.502u {0.4*vdd} 63.503u {0.6*vdd} 63.504u {0.8*vdd} 63.505u {vdd}
+ 64u {vdd} 64.001u {0.8*vdd} 64.002u {0.6*vdd} 64.003u {0.4*vdd} 64.004u {0.2*vdd} 64.005u 0
+ 64.5u 0 64.501u {0.2*vdd} 64.502u {0.4*vdd} 64.503u {0.6*vdd} 64.504u {0.8*vdd} 64.505u {vdd}
+ 65u {vdd} 65.001u {0.8*vdd} 65.002u {0.6*vdd} 65.003u {0.4*vdd} 65.004u {0.2*vdd} 65.005u 0
+ 65.5u 0 65.501u {0.2*vdd} 65.502u {0.4*vdd} 65.503u {0.6*vdd} 65.504u {0.8*vdd} 65.505u {vdd}
+ 66u {vdd} 66.001u {0.8*vdd} 66.002u {0.6*vdd} 66.003u {0.4*vdd} 66.004u {0.2*vdd} 66.005u 0
+ 66.5u 0 66.501u {0.2*vdd} 66.502u {0.4*vdd} 66.503u {0.6*vdd} 66.504u {0.8*vdd} 66.505u {vdd}
+ 67u {vdd} 67.001u {0.8*vdd} 67.002u {0.6*vdd} 67.003u {0.4*vdd} 67.004u {0.2*vdd} 67.005u 0
+ 67.5u 0 67.501u {0.2*vdd} 67.502u {0.4*vdd} 67.503u {0.6*vdd} 67.504u {0.8*vdd} 67.505u {vdd}
+ 68u {vdd} 68.001u {0.8*vdd} 68.002u {0.6*vdd} 68.003u {0.4*vdd} 68.004u {0.2*vdd} 68.005u 0
+ 68.5u 0 68.501u {0.2*vdd} 68.502u {0.4*vdd} 68.503u {0.6*vdd} 68.504u {0.8*vdd} 68.505u {vdd}
+ 69u {vdd} 69.001u {0.8*vdd} 69.002u {0.6*vdd} 69.003u {0.4*vdd} 69.004u {0.2*vdd} 69.005u 0
+ 69.5u 0 69.501u {0.2*vdd} 69.502u {0.4*vdd} 69.503u {0.6*vdd} 69.504u {0.8*vdd} 69.505u {vdd}
+ 70u {vdd} 70.001u {0.8*vdd} 70.002u {0.6*vdd} 70.003u {0.4*vdd} 70.004u {0.2*vdd} 70.005u 0
+ 70.5u 0 70.501u {0.2*vdd} 70.502u {0.4*vdd} 70.503u {0.6*vdd} 70.504u {0.8*vdd} 70.505u {vdd}
+ 71u {vdd} 71.001u {0.8*vdd} 71.002u {0.6*vdd} 71.003u {0.4*vdd} 71.004u {0.2*vdd} 71.005u 0
+ 71.5u 0 71.501u {0.2*vdd} 71.502u {0.4*vdd} 71.503u {0.6*vdd} 71.504u {0.8*vdd} 71.505u {vdd}
+ 72u {vdd} 72.001u {0.8*vdd} 72.002u {0.6*vdd} 72.003u {0.4*vdd} 72.004u {0.2*vdd} 72.005u 0
+ 72.5u 0 72.501u {0.2*vdd} 72.502u {0.4*vdd} 72.503u {0.6*vdd} 72.504u {0.8*vdd} 72.505u {vdd}
+ 73u {vdd} 73.001u {0.8*vdd} 73.002u {0.6*vdd} 73.003u {0.4*vdd} 73.004u {0.2*vdd} 73.005u 0
+ 73.5u 0 73.501u {0.2*vdd} 73.502u {0.4*vdd} 73.503u {0.6*vdd} 73.504u {0.8*vdd} 73.505u {vdd}
+ 74u {vdd} 74.001u {0.8*vdd} 74.002u {0.6*vdd} 74.003u {0.4*vdd} 74.004u {0.2*vdd} 74.005u 0
+ 74.5u 0 74.501u {0.2*vdd} 74.502u {0.4*vdd} 74.503u {0.6*vdd} 74.504u {0.8*vdd} 74.505u {vdd}
+ 75u {vdd} 75.001u {0.8*vdd} 75.002u {0.6*vdd} 75.003u {0.4*vdd} 75.004u {0.2*vdd} 75.005u 0
+ 75.5u 0 75.501u {0.2*vdd} 75.502u {0.4*vdd} 75.503u {0.6*vdd} 75.504u {0.8*vdd} 75.505u {vdd}
+ 76u {vdd} 76.001u {0.8*vdd} 76.002u {0.6*vdd} 76.003u {0.4*vdd} 76.004u {0.2*vdd} 76.005u 0
+ 76.5u 0 76.501u {0.2*vdd} 76.502u {0.4*vdd} 76.503u {0.6*vdd} 76.504u {0.8*vdd} 76.505u {vdd}
+ 77u {vdd} 77.001u {0.8*vdd} 77.002u {0.6*vdd} 77.003u {0.4*vdd} 77.004u {0.2*vdd} 77.005u 0
+ 77.5u 0 77.501u {0.2*vdd} 77.502u {0.4*vdd} 77.503u {0.6*vdd} 77.504u {0.8*vdd} 77.505u {vdd}
+ 78u {vdd} 78.001u {0.8*vdd} 78.002u {0.6*vdd} 78.003u {0.4*vdd} 78.004u {0.2*vdd} 78.005u 0
+ 78.5u 0 78.501u {0.2*vdd} 78.502u {0.4*vdd} 78.503u {0.6*vdd} 78.504u {0.8*vdd} 78.505u {vdd}
+ 79u {vdd} 79.001u {0.8*vdd} 79.002u {0.6*vdd} 79.003u {0.4*vdd} 79.004u {0.2*vdd} 79.005u 0
+ 79.5u 0 79.501u {0.2*vdd} 79.502u {0.4*vdd} 79.503u {0.6*vdd} 79.504u {0.8*vdd} 79.505u {vdd}
+ 80u {vdd} 80.001u {0.8*vdd} 80.002u {0.6*vdd} 80.003u {0.4*vdd} 80.004u {0.2*vdd} 80.005u 0
+ 80.5u 0 80.501u {0.2*vdd} 80.502u {0.4*vdd} 80.503u {0.6*vdd} 80.504u {0.8*vdd} 80.505u {vdd}
+ 81u {vdd} 81.001u {0.8*vdd} 81.002u {0.6*vdd} 81.003u {0.4*vdd} 81.004u {0.2*vdd} 81.005u 0
+ 81.5u 0 81.501u {0.2*vdd} 81.502u {0.4*vdd} 81.503u {0.6*vdd} 81.504u {0.8*vdd} 81.505u {vdd}
+ 82u {vdd} 82.001u {0.8*vdd} 82.002u {0.6*vdd} 82.003u {0.4*vdd} 82.004u {0.2*vdd} 82.005u 0
+ 82.5u 0 82.501u {0.2*vdd} 82.502u {0.4*vdd} 82.503u {0.6*vdd} 82.504u {0.8*vdd} 82.505u {vdd}
+ 83u {vdd} 83.001u {0.8*vdd} 83.002u {0.6*vdd} 83.003u {0.4*vdd} 83.004u {0.2*vdd} 83.005u 0
+ 83.5u 0 83.501u {0.2*vdd} 83.502u {0.4*vdd} 83.503u {0.6*vdd} 83.504u {0.8*vdd} 83.505u {vdd}
+ 84u {vdd} 84.001u {0.8*vdd} 84.002u {0.6*vdd} 84.003u {0.4*vdd} 84.004u {0.2*vdd} 84.005u 0
+ 84.5u 0 84.501u {0.2*vdd} 84.502u {0.4*vdd} 84.503u {0.6*vdd} 84.504u {0.8*vdd} 84.505u {vdd}
+ 85u {vdd} 85.001u {0.8*vdd} 85.002u {0.6*vdd} 85.003u {0.4*vdd} 85.004u {0.2*vdd} 85.005u 0
+ 85.5u 0 85.501u {0.2*vdd} 85.502u {0.4*vdd} 85.503u {0.6*vdd} 85.504u {0.8*vdd} 85.505u {vdd}
+ 86u {vdd} 86.001u {0.8*vdd} 86.002u {0.6*vdd} 86.003u {0.4*vdd} 86.004u {0.2*vdd} 86.005u 0
+ 86.5u 0 86.501u {0.2*vdd} 86.502u {0.4*vdd} 86.503u {0.6*vdd} 86.504u {0.8*vdd} 86.505u {vdd}
+ 87u {vdd} 87.001u {0.8*vdd} 87.002u {0.6*vdd} 87.003u {0.4*vdd} 87.004u {0.2*vdd} 87.005u 0
+ 87.5u 0 87.501u {0.2*vdd} 87.502u {0.4*vdd} 87.503u {0.6*vdd} 87.504u {0.8*vdd} 87.505u {vdd}
+ 88u {vdd} 88.001u {0.8*vdd} 88.002u {0.6*vdd} 88.003u {0.4*vdd} 88.004u {0.2*vdd} 88.005u 0
+ 88.5u 0 88.501u {0.2*vdd} 88.502u {0.4*vdd} 88.503u {0.6*vdd} 88.504u {0.8*vdd} 88.505u {vdd}
+ 89u {vdd} 89.001u {0.8*vdd} 89.002u {0.6*vdd} 89.003u {0.4*vdd} 89.004u {0.2*vdd} 89.005u 0
+ 89.5u 0 89.501u {0.2*vdd} 89.502u {0.4*vdd} 89.503u {0.6*vdd} 89.504u {0.8*vdd} 89.505u {vdd}
+ 90u {vdd} 90.001u {0.8*vdd} 90.002u {0.6*vdd} 90.003u {0.4*vdd} 90.004u {0.2*vdd} 90.005u 0
+ 90.5u 0 90.501u {0.2*vdd} 90.502u {0.4*vdd} 90.503u {0.6*vdd} 90.504u {0.8*vdd} 90.505u {vdd}
+ 91u {vdd} 91.001u {0.8*vdd} 91.002u {0.6*vdd} 91.003u {0.4*vdd} 91.004u {0.2*vdd} 91.005u 0
+ 91.5u 0 91.501u {0.2*vdd} 91.502u {0.4*vdd} 91.503u {0.6*vdd} 91.504u {0.8*vdd} 91.505u {vdd}
+ 92u {vdd} 92.001u {0.8*vdd} 92.002u {0.6*vdd} 92.003u {0.4*vdd} 92.004u {0.2*vdd} 92.005u 0
+ 92.5u 0 92.501u {0.2*vdd} 92.502u {0.4*vdd} 92.503u {0.6*vdd} 92.504u {0.8*vdd} 92.505u {vdd}
+ 93u {vdd} 93.001u {0.8*vdd} 93.002u {0.6*vdd} 93.003u {0.4*vdd} 93.004u {0.2*vdd} 93.005u 0
+ 93.5u 0 93.501u {0.2*vdd} 93.502u {0.4*vdd} 93.503u {0.6*vdd} 93.504u {0.8*vdd} 93.505u {vdd}
+ 94u {vdd} 94.001u {0.8*vdd} 94.002u {0.6*vdd} 94.003u {0.4*vdd} 94.004u {0.2*vdd} 94.005u 0
+ 94.5u 0 94.501u {0.2*vdd} 94.502u {0.4*vdd} 94.503u {0.6*vdd} 94.504u {0.8*vdd} 94.505u {vdd}
+ 95u {vdd} 95.001u {0.8*vdd} 95.002u {0.6*vdd} 95.003u {0.4*vdd} 95.004u {0.2*vdd} 95.005u 0
+ 95.5u 0 95.501u {0.2*vdd} 95.502u {0.4*vdd} 95.503u {0.6*vdd} 95.504u {0.8*vdd} 95.505u {vdd}
+ 96u {vdd} 96.001u {0.8*vdd} 96.002u {0.6*vdd} 96.003u {0.4*vdd} 96.004u {0.2*vdd} 96.005u 0
+ 96.5u 0 96.501u {0.2*vdd} 96.502u {0.4*vdd} 96.503u {0.6*vdd} 96.504u {0.8*vdd} 96.505u {vdd}
+ 97u {vdd} 97.001u {0.8*vdd} 97.002u {0.6*vdd} 97.003u {0.4*vdd} 97.004u {0.2*vdd} 97.005u 0
+ 97.5u 0 97.501u {0.2*vdd} 97.502u {0.4*vdd} 97.503u {0.6*vdd} 97.504u {0.8*vdd} 97.505u {vdd}
+ 98u {vdd} 98.001u {0.8*vdd} 98.002u {0.6*vdd} 98.003u {0.4*vdd} 98.004u {0.2*vdd} 98.005u 0
+ 98.5u 0 98.501u {0.2*vdd} 98.502u {0.4*vdd} 98.503u {0.6*vdd} 98.504u {0.8*vdd} 98.505u {vdd}
+ 99u {vdd} 99.001u {0.8*vdd} 99.002u {0.6*vdd} 99.003u {0.4*vdd} 99.004u {0.2*vdd} 99.005u 0
+ 99.5u 0 99.501u {0.2*vdd} 99.502u {0.4*vdd} 99.503u {0.6*vdd} 99.504u {0.8*vdd} 99.505u {vdd}
+ 100u {vdd} 100.001u {0.8*vdd} 100.002u {0.6*vdd} 100.003u {0.4*vdd} 100.004u {0.2*vdd}
+ 100.005u 0 100.5u 0 100.501u {0.2*vdd} 100.502u {0.4*vdd} 100.503u {0.6*vdd}
+ 100.504u {0.8*vdd} 100.505u {vdd} 101u {vdd} 101.001u {0.8*vdd} 101.002u {0.6*vdd}
+ 101.003u {0.4*vdd} 101.004u {0.2*vdd} 101.005u 0 101.5u 0 101.501u {0.2*vdd}
+ 101.502u {0.4*vdd} 101.503u {0.6*vdd} 101.504u {0.8*vdd} 101.505u {vdd} 102u {vdd}
+ 102.001u {0.8*vdd} 102.002u {0.6*vdd} 102.003u {0.4*vdd} 102.004u {0.2*vdd} 102.005u 0
+ 102.5u 0 102.501u {0.2*vdd} 102.502u {0.4*vdd} 102.503u {0.6*vdd} 102.504u {0.8*vdd}
+ 102.505u {vdd} 103u {vdd} 103.001u {0.8*vdd} 103.002u {0.6*vdd} 103.003u {0.4*vdd}
+ 103.004u {0.2*vdd} 103.005u 0 103.5u 0 103.501u {0.2*vdd} 103.502u {0.4*vdd}
+ 103.503u {0.6*vdd} 103.504u {0.8*vdd} 103.505u {vdd} 104u {vdd} 104.001u {0.8*vdd}
+ 104.002u {0.6*vdd} 104.003u {0.4*vdd} 104.004u {0.2*vdd} 104.005u 0 104.5u 0
+ 104.501u {0.2*vdd} 104.502u {0.4*vdd} 104.503u {0.6*vdd} 104.504u {0.8*vdd} 104.505u {vdd}
+ 105u {vdd} 105.001u {0.8*vdd} 105.002u {0.6*vdd} 105.003u {0.4*vdd} 105.004u {0.2*vdd}
+ 105.005u 0 105.5u 0 105.501u {0.2*vdd} 105.502u {0.4*vdd} 105.503u {0.6*vdd}
+ 105.504u {0.8*vdd} 105.505u {vdd} 106u {vdd} 106.001u {0.8*vdd} 106.002u {0.6*vdd}
+ 106.003u {0.4*vdd} 106.004u {0.2*vdd} 106.005u 0 106.5u 0 106.501u {0.2*vdd}
+ 106.502u {0.4*vdd} 106.503u {0.6*vdd} 106.504u {0.8*vdd} 106.505u {vdd} 107u {vdd}
+ 107.001u {0.8*vdd} 107.002u {0.6*vdd} 107.003u {0.4*vdd} 107.004u {0.2*vdd} 107.005u 0
+ 107.5u 0 107.501u {0.2*vdd} 107.502u {0.4*vdd} 107.503u {0.6*vdd} 107.504u {0.8*vdd}
+ 107.505u {vdd} 108u {vdd} 108.001u {0.8*vdd} 108.002u {0.6*vdd} 108.003u {0.4*vdd}
+ 108.004u {0.2*vdd} 108.005u 0 108.5u 0 108.501u {0.2*vdd} 108.502u {0.4*vdd}
+ 108.503u {0.6*vdd} 108.504u {0.8*vdd} 108.505u {vdd} 109u {vdd} 109.001u {0.8*vdd}
+ 109.002u {0.6*vdd} 109.003u {0.4*vdd} 109.004u {0.2*vdd} 109.005u 0 109.5u 0
+ 109.501u {0.2*vdd} 109.502u {0.4*vdd} 109.503u {0.6*vdd} 109.504u {0.8*vdd} 109.505u {vdd}
+ 110u {vdd} 110.001u {0.8*vdd} 110.002u {0.6*vdd} 110.003u {0.4*vdd} 110.004u {0.2*vdd}
+ 110.005u 0 110.5u 0 110.501u {0.2*vdd} 110.502u {0.4*vdd} 110.503u {0.6*vdd}
+ 110.504u {0.8*vdd} 110.505u {vdd} 111u {vdd} 111.001u {0.8*vdd} 111.002u {0.6*vdd}
+ 111.003u {0.4*vdd} 111.004u {0.2*vdd} 111.005u 0 111.5u 0 111.501u {0.2*vdd}
+ 111.502u {0.4*vdd} 111.503u {0.6*vdd} 111.504u {0.8*vdd} 111.505u {vdd} 112u {vdd}
+ 112.001u {0.8*vdd} 112.002u {0.6*vdd} 112.003u {0.4*vdd} 112.004u {0.2*vdd} 112.005u 0
+ 112.5u 0 112.501u {0.2*vdd} 112.502u {0.4*vdd} 112.503u {0.6*vdd} 112.504u {0.8*vdd}
+ 112.505u {vdd} 113u {vdd} 113.001u {0.8*vdd} 113.002u {0.6*vdd} 113.003u {0.4*vdd}
+ 113.004u {0.2*vdd} 113.005u 0 113.5u 0 113.501u {0.2*vdd} 113.502u {0.4*vdd}
+ 113.503u {0.6*vdd} 113.504u {0.8*vdd} 113.505u {vdd} 114u {vdd} 114.001u {0.8*vdd}
+ 114.002u {0.6*vdd} 114.003u {0.4*vdd} 114.004u {0.2*vdd} 114.005u 0 114.5u 0
+ 114.501u {0.2*vdd} 114.502u {0.4*vdd} 114.503u {0.6*vdd} 114.504u {0.8*vdd} 114.505u {vdd}
+ 115u {vdd} 115.001u {0.8*vdd} 115.002u {0.6*vdd} 115.003u {0.4*vdd} 115.004u {0.2*vdd}
+ 115.005u 0 115.5u 0 115.501u {0.2*vdd} 115.502u {0.4*vdd} 115.503u {0.6*vdd}
+ 115.504u {0.8*vdd} 115.505u {vdd} 116u {vdd} 116.001u {0.8*vdd} 116.002u {0.6*vdd}
+ 116.003u {0.4*vdd} 116.004u {0.2*vdd} 116.005u 0 116.5u 0 116.501u {0.2*vdd}
+ 116.502u {0.4*vdd} 116.503u {0.6*vdd} 116.504u {0.8*vdd} 116.505u {vdd} 117u {vdd}
+ 117.001u {0.8*vdd} 117.002u {0.6*vdd} 117.003u {0.4*vdd} 117.004u {0.2*vdd} 117.005u 0
+ 117.5u 0 117.501u {0.2*vdd} 117.502u {0.4*vdd} 117.503u {0.6*vdd} 117.504u {0.8*vdd}
+ 117.505u {vdd} 118u {vdd} 118.001u {0.8*vdd} 118.002u {0.6*vdd} 118.003u {0.4*vdd}
+ 118.004u {0.2*vdd} 118.005u 0 118.5u 0 118.501u {0.2*vdd} 118.502u {0.4*vdd}
+ 118.503u {0.6*vdd} 118.504u {0.8*vdd} 118.505u {vdd} 119u {vdd} 119.001u {0.8*vdd}
+ 119.002u {0.6*vdd} 119.003u {0.4*vdd} 119.004u {0.2*vdd} 119.005u 0 119.5u 0
+ 119.501u {0.2*vdd} 119.502u {0.4*vdd} 119.503u {0.6*vdd} 119.504u {0.8*vdd} 119.505u {vdd}
+ 120u {vdd} 120.001u {0.8*vdd} 120.002u {0.6*vdd} 120.003u {0.4*vdd} 120.004u {0.2*vdd}
+ 120.005u 0 120.5u 0 120.501u {0.2*vdd} 120.502u {0.4*vdd} 120.503u {0.6*vdd}
+ 120.504u {0.8*vdd} 120.505u {vdd} 121u {vdd} 121.001u {0.8*vdd} 121.002u {0.6*vdd}
+ 121.003u {0.4*vdd} 121.004u {0.2*vdd} 121.005u 0 121.5u 0 121.501u {0.2*vdd}
+ 121.502u {0.4*vdd} 121.503u {0.6*vdd} 121.504u {0.8*vdd} 121.505u {vdd} 122u {vdd}
+ 122.001u {0.8*vdd} 122.002u {0.6*vdd} 122.003u {0.4*vdd} 122.004u {0.2*vdd} 122.005u 0
+ 122.5u 0 122.501u {0.2*vdd} 122.502u {0.4*vdd} 122.503u {0.6*vdd} 122.504u {0.8*vdd}
+ 122.505u {vdd} 123u {vdd} 123.001u {0.8*vdd} 123.002u {0.6*vdd} 123.003u {0.4*vdd}
+ 123.004u {0.2*vdd} 123.005u 0 123.5u 0 123.501u {0.2*vdd} 123.502u {0.4*vdd}
+ 123.503u {0.6*vdd} 123.504u {0.8*vdd} 123.505u {vdd} 124u {vdd} 124.001u {0.8*vdd}
+ 124.002u {0.6*vdd} 124.003u {0.4*vdd} 124.004u {0.2*vdd} 124.005u 0 124.5u 0
+ 124.501u {0.2*vdd} 124.502u {0.4*vdd} 124.503u {0.6*vdd} 124.504u {0.8*vdd} 124.505u {vdd}
+ 125u {vdd} 125.001u {0.8*vdd} 125.002u {0.6*vdd} 125.003u {0.4*vdd} 125.004u {0.2*vdd}
+ 125.005u 0 125.5u 0 125.501u {0.2*vdd} 125.502u {0.4*vdd} 125.503u {0.6*vdd}
+ 125.504u {0.8*vdd} 125.505u {vdd} 126u {vdd} 126.001u {0.8*vdd} 126.002u {0.6*vdd}
+ 126.003u {0.4*vdd} 126.004u {0.2*vdd} 126.005u 0 126.5u 0 126.501u {0.2*vdd}
+ 126.502u {0.4*vdd} 126.503u {0.6*vdd} 126.504u {0.8*vdd} 126.505u {vdd} 127u {vdd}
+ 127.001u {0.8*vdd} 127.002u {0.6*vdd} 127.003u {0.4*vdd} 127.004u {0.2*vdd} 127.005u 0
+ 127.5u 0 127.501u {0.2*vdd} 127.502u {0.4*vdd} 127.503u {0.6*vdd} 127.504u {0.8*vdd}
+ 127.505u {vdd} 128u {vdd} 128.001u {0.8*vdd} 128.002u {0.6*vdd} 128.003u {0.4*vdd}
+ 128.004u {0.2*vdd} 128.005u 0 128.5u 0 128.501u {0.2*vdd} 128.502u {0.4*vdd}
+ 128.503u {0.6*vdd} 128.504u {0.8*vdd} 128.505u {vdd} 129u {vdd} 129.001u {0.8*vdd}
+ 129.002u {0.6*vdd} 129.003u {0.4*vdd} 129.004u {0.2*vdd} 129.005u 0 129.5u 0
+ 129.501u {0.2*vdd} 129.502u {0.4*vdd} 129.503u {0.6*vdd} 129.504u {0.8*vdd} 129.505u {vdd}
+ 130u {vdd} 130.001u {0.8*vdd} 130.002u {0.6*vdd} 130.003u {0.4*vdd} 130.004u {0.2*vdd}
+ 130.005u 0 130.5u 0 130.501u {0.2*vdd} 130.502u {0.4*vdd} 130.503u {0.6*vdd}
+ 130.504u {0.8*vdd} 130.505u {vdd} 131u {vdd} 131.001u {0.8*vdd} 131.002u {0.6*vdd}
+ 131.003u {0.4*vdd} 131.004u {0.2*vdd} 131.005u 0 131.5u 0 131.501u {0.2*vdd}
+ 131.502u {0.4*vdd} 131.503u {0.6*vdd} 131.504u {0.8*vdd} 131.505u {vdd} 132u {vdd}
+ 132.001u {0.8*vdd} 132.002u {0.6*vdd} 132.003u {0.4*vdd} 132.004u {0.2*vdd} 132.005u 0
+ 132.5u 0 132.501u {0.2*vdd} 132.502u {0.4*vdd} 132.503u {0.6*vdd} 132.504u {0.8*vdd}
+ 132.505u {vdd} 133u {vdd} 133.001u {0.8*vdd} 133.002u {0.6*vdd} 133.003u {0.4*vdd}
+ 133.004u {0.2*vdd} 133.005u 0 133.5u 0 133.501u {0.2*vdd} 133.502u {0.4*vdd}
+ 133.503u {0.6*vdd} 133.504u {0.8*vdd} 133.505u {vdd} 134u {vdd} 134.001u {0.8*vdd}
+ 134.002u {0.6*vdd} 134.003u {0.4*vdd} 134.004u {0.2*vdd} 134.005u 0 134.5u 0
+ 134.501u {0.2*vdd} 134.502u {0.4*vdd} 134.503u {0.6*vdd} 134.504u {0.8*vdd} 134.505u {vdd}
+ 135u {vdd} 135.001u {0.8*vdd} 135.002u {0.6*vdd} 135.003u {0.4*vdd} 135.004u {0.2*vdd}
+ 135.005u 0 135.5u 0 135.501u {0.2*vdd} 135.502u {0.4*vdd} 135.503u {0.6*vdd}
+ 135.504u {0.8*vdd} 135.505u {vdd} 136u {vdd} 136.001u {0.8*vdd} 136.002u {0.6*vdd}
+ 136.003u {0.4*vdd} 136.004u {0.2*vdd} 136.005u 0 136.5u 0 136.501u {0.2*vdd}
+ 136.502u {0.4*vdd} 136.503u {0.6*vdd} 136.504u {0.8*vdd} 136.505u {vdd} 137u {vdd}
+ 137.001u {0.8*vdd} 137.002u {0.6*vdd} 137.003u {0.4*vdd} 137.004u {0.2*vdd} 137.005u 0
+ 137.5u 0 137.501u {0.2*vdd} 137.502u {0.4*vdd} 137.503u {0.6*vdd} 137.504u {0.8*vdd}
+ 137.505u {vdd} 138u {vdd} 138.001u {0.8*vdd} 138.002u {0.6*vdd} 138.003u {0.4*vdd}
+ 138.004u {0.2*vdd} 138.005u 0 138.5u 0 138.501u {0.2*vdd} 138.502u {0.4*vdd}
+ 138.503u {0.6*vdd} 138.504u {0.8*vdd} 138.505u {vdd} 139u {vdd} 139.001u {0.8*vdd}
+ 139.002u {0.6*vdd} 139.003u {0.4*vdd} 139.004u {0.2*vdd} 139.005u 0 139.5u 0
+ 139.501u {0.2*vdd} 139.502u {0.4*vdd} 139.503u {0.6*vdd} 139.504u {0.8*vdd} 139.505u {vdd}
+ 140u {vdd} 140.001u {0.8*vdd} 140.002u {0.6*vdd} 140.003u {0.4*vdd} 140.004u {0.2*vdd}
+ 140.005u 0 140.5u 0 140.501u {0.2*vdd} 140.502u {0.4*vdd} 140.503u {0.6*vdd}
+ 140.504u {0.8*vdd} 140.505u {vdd} 141u {vdd} 141.001u {0.8*vdd} 141.002u {0.6*vdd}
+ 141.003u {0.4*vdd} 141.004u {0.2*vdd} 141.005u 0 141.5u 0 141.501u {0.2*vdd}
+ 141.502u {0.4*vdd} 141.503u {0.6*vdd} 141.504u {0.8*vdd} 141.505u {vdd} 142u {vdd}
+ 142.001u {0.8*vdd} 142.002u {0.6*vdd} 142.003u {0.4*vdd} 142.004u {0.2*vdd} 142.005u 0
+ 142.5u 0 142.501u {0.2*vdd} 142.502u {0.4*vdd} 142.503u {0.6*vdd} 142.504u {0.8*vdd}
+ 142.505u {vdd} 143u {vdd} 143.001u {0.8*vdd} 143.002u {0.6*vdd} 143.003u {0.4*vdd}
+ 143.004u {0.2*vdd} 143.005u 0 143.5u 0 143.501u {0.2*vdd} 143.502u {0.4*vdd}
+ 143.503u {0.6*vdd} 143.504u {0.8*vdd} 143.505u {vdd} 144u {vdd} 144.001u {0.8*vdd}
+ 144.002u {0.6*vdd} 144.003u {0.4*vdd} 144.004u {0.2*vdd} 144.005u 0 144.5u 0
+ 144.501u {0.2*vdd} 144.502u {0.4*vdd} 144.503u {0.6*vdd} 144.504u {0.8*vdd} 144.505u {vdd}
+ 145u {vdd} 145.001u {0.8*vdd} 145.002u {0.6*vdd} 145.003u {0.4*vdd} 145.004u {0.2*vdd}
+ 145.005u 0 145.5u 0 145.501u {0.2*vdd} 145.502u {0.4*vdd} 145.503u {0.6*vdd}
+ 145.504u {0.8*vdd} 145.505u {vdd} 146u {vdd} 146.001u {0.8*vdd} 146.002u {0.6*vdd}
+ 146.003u {0.4*vdd} 146.004u {0.2*vdd} 146.005u 0 146.5u 0 146.501u {0.2*vdd}
+ 146.502u {0.4*vdd} 146.503u {0.6*vdd} 146.504u {0.8*vdd} 146.505u {vdd} 147u {vdd}
+ 147.001u {0.8*vdd} 147.002u {0.6*vdd} 147.003u {0.4*vdd} 147.004u {0.2*vdd} 147.005u 0
+ 147.5u 0 147.501u {0.2*vdd} 147.502u {0.4*vdd} 147.503u {0.6*vdd} 147.504u {0.8*vdd}
+ 147.505u {vdd} 148u {vdd} 148.001u {0.8*vdd} 148.002u {0.6*vdd} 148.003u {0.4*vdd}
+ 148.004u {0.2*vdd} 148.005u 0 148.5u 0 148.501u {0.2*vdd} 148.502u {0.4*vdd}
+ 148.503u {0.6*vdd} 148.504u {0.8*vdd} 148.505u {vdd} 149u {vdd} 149.001u {0.8*vdd}
+ 149.002u {0.6*vdd} 149.003u {0.4*vdd} 149.004u {0.2*vdd} 149.005u 0 149.5u 0
+ 149.501u {0.2*vdd} 149.502u {0.4*vdd} 149.503u {0.6*vdd} 149.504u {0.8*vdd} 149.505u {vdd}
+ 150u {vdd} 150.001u {0.8*vdd} 150.002u {0.6*vdd} 150.003u {0.4*vdd} 150.004u {0.2*vdd}
+ 150.005u 0)
Vatt3 att3_src 0 {vdd}
Vatt2 att2_src 0 {vdd}
Vatt1 att1_src 0 {vdd}
Vatt0 att0_src 0 {vdd}
Ven en_src 0 0
Vtest_en test_en_src 0 0
Vtest_step test_step_src 0 0
Vrst_n rst_n_src 0 {vdd}
