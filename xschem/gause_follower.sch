v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -200 40 0 0 {name=p2 lab=INM}
C {opin.sym} -200 80 0 0 {name=p3 lab=DRV}
C {ipin.sym} -200 120 0 0 {name=p4 lab=IBP}
C {ipin.sym} -200 160 0 0 {name=p5 lab=PD}
C {iopin.sym} -200 200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -200 240 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MTAIL l=4u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IBP}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {W/L 6u/4u, 3 fingers: 0.6 uA, 1.5x the bias diode; Vsd 0.34 V at slow_cold with INP at 0.275 V} 150 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=MINM_SRC l=4u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l5 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -20 250 0 0 {name=l6 sig_type=std_logic lab=INM}
C {lab_pin.sym} 20 280 0 1 {name=l7 sig_type=std_logic lab=INM_MID}
C {lab_pin.sym} 20 250 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {W/L 16u/4u: 64 um2 for matching; triode half of a self-cascode} 150 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 250 0 0 {name=MINP_SRC l=4u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 220 0 1 {name=l9 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1080 250 0 0 {name=l10 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1120 280 0 1 {name=l11 sig_type=std_logic lab=INP_MID}
C {lab_pin.sym} 1120 250 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {matches MINM_SRC, separate instance} 1250 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MINM_DRN l=1u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l13 sig_type=std_logic lab=INM_MID}
C {lab_pin.sym} -20 500 0 0 {name=l14 sig_type=std_logic lab=INM}
C {lab_pin.sym} 20 530 0 1 {name=l15 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 20 500 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {W/L 32u/1u: saturated half of the self-cascode, raises the pair output resistance} 150 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 500 0 0 {name=MINP_DRN l=1u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 470 0 1 {name=l17 sig_type=std_logic lab=INP_MID}
C {lab_pin.sym} 1080 500 0 0 {name=l18 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1120 530 0 1 {name=l19 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1120 500 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {matches MINM_DRN} 1250 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MDIODE_TOP l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l21 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} -20 800 0 0 {name=l22 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 20 830 0 1 {name=l23 sig_type=std_logic lab=DIODE_MID}
C {lab_pin.sym} 20 800 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {W/L 40u/1u over 4u/20u: self-cascode, because a single long lv NMOS has an Early voltage of a few volts} 150 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 800 0 0 {name=MOUT_TOP l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 770 0 1 {name=l25 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1080 800 0 0 {name=l26 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 1120 830 0 1 {name=l27 sig_type=std_logic lab=OUT_MID}
C {lab_pin.sym} 1120 800 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {matches MDIODE_TOP} 1250 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1050 0 0 {name=MDIODE_BOT1 l=10u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1020 0 1 {name=l29 sig_type=std_logic lab=DIODE_MID}
C {lab_pin.sym} -20 1050 0 0 {name=l30 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 20 1080 0 1 {name=l31 sig_type=std_logic lab=DIODE_LOW}
C {lab_pin.sym} 20 1050 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {two 4u/10u in series: 80 um2 for the largest offset term (3-sigma 1.4 mV in 30 mismatch runs), and MIRROR stays at 0.22 V at fast_hot} 150 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MDIODE_BOT2 l=10u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l33 sig_type=std_logic lab=DIODE_LOW}
C {lab_pin.sym} -20 1300 0 0 {name=l34 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 20 1330 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1300 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {second half of the 4u/20u stack} 150 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1050 0 0 {name=MOUT_BOT1 l=10u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1020 0 1 {name=l37 sig_type=std_logic lab=OUT_MID}
C {lab_pin.sym} 1080 1050 0 0 {name=l38 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 1120 1080 0 1 {name=l39 sig_type=std_logic lab=OUT_LOW}
C {lab_pin.sym} 1120 1050 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {matches MDIODE_BOT1} 1250 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1300 0 0 {name=MOUT_BOT2 l=10u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1270 0 1 {name=l41 sig_type=std_logic lab=OUT_LOW}
C {lab_pin.sym} 1080 1300 0 0 {name=l42 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 1120 1330 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 1300 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {second half of the 4u/20u stack} 1250 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=MSOURCE l=4u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2180 0 0 0 {name=l46 sig_type=std_logic lab=IBP}
C {lab_pin.sym} 2220 30 0 1 {name=l47 sig_type=std_logic lab=DRV}
C {lab_pin.sym} 2220 0 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {W/L 20u/4u, 10 fingers: 2.0 uA, above the 1.4 uA edge current of 150 mV into 110 kOhm} 2350 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 500 0 0 {name=MDRIVER l=1u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 470 0 1 {name=l49 sig_type=std_logic lab=DRV}
C {lab_pin.sym} 2180 500 0 0 {name=l50 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 2220 530 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 500 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {W/L 1.5u/1u: its Vgs keeps GATE above the mirror knee; near triode at 0.125 V, so loop gain is 62 dB at fast_hot} 2350 490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3300 250 0 0 {name=RNULL w=0.5u l=300u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3300 220 0 0 {name=l53 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 3300 280 0 0 {name=l54 sig_type=std_logic lab=ZERO}
T {rppd 0.5u x 300u, 154 kOhm: left-half-plane zero near the unity-gain frequency; shorted, phase margin falls below 50 deg} 3450 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3300 550 0 0 {name=CMILLER model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 3300 520 0 0 {name=l55 sig_type=std_logic lab=ZERO}
C {lab_pin.sym} 3300 580 0 0 {name=l56 sig_type=std_logic lab=DRV}
T {20u x 20u, 0.6 pF: unity gain 0.8 to 0.9 MHz, slew 1 V/us from the 0.6 uA tail} 3450 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 900 0 0 {name=MCLAMP_GATE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 870 0 1 {name=l57 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 3280 900 0 0 {name=l58 sig_type=std_logic lab=PD}
C {lab_pin.sym} 3320 930 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3320 900 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {minimum: holds MDRIVER off in power-down} 3450 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 1150 0 0 {name=MCLAMP_MIRROR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 1120 0 1 {name=l61 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 3280 1150 0 0 {name=l62 sig_type=std_logic lab=PD}
C {lab_pin.sym} 3320 1180 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3320 1150 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {minimum: keeps the mirror from floating in power-down} 3450 1140 0 0 0.2 0.2 {}
