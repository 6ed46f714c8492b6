v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=IBIAS}
C {ipin.sym} -200 40 0 0 {name=p2 lab=EN}
C {opin.sym} -200 80 0 0 {name=p3 lab=IBP}
C {opin.sym} -200 120 0 0 {name=p4 lab=PD}
C {opin.sym} -200 160 0 0 {name=p5 lab=EN_I}
C {opin.sym} -200 200 0 0 {name=p6 lab=VDDL}
C {opin.sym} -200 240 0 0 {name=p7 lab=RDY}
C {iopin.sym} -200 280 0 0 {name=p8 lab=VDD}
C {iopin.sym} -200 320 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MINV1P l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=PD}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {L 0.5u: leakage at fast_hot} 150 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MINV1N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 sig_type=std_logic lab=PD}
C {lab_pin.sym} -20 200 0 0 {name=l6 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 230 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {L 0.13u: short lv NMOS leaks least (halo), 0.3 nA at fast_hot} 150 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 450 0 0 {name=MINV2P l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 420 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 450 0 0 {name=l10 sig_type=std_logic lab=PD}
C {lab_pin.sym} 20 480 0 1 {name=l11 sig_type=std_logic lab=EN_I}
C {lab_pin.sym} 20 450 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {drives the chopper enable} 150 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 650 0 0 {name=MINV2N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 620 0 1 {name=l13 sig_type=std_logic lab=EN_I}
C {lab_pin.sym} -20 650 0 0 {name=l14 sig_type=std_logic lab=PD}
C {lab_pin.sym} 20 680 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 650 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {L 0.13u: least leakage} 150 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=MREF_TOP l=1u w=20u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l17 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1080 0 0 0 {name=l18 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1120 30 0 1 {name=l19 sig_type=std_logic lab=REF_MID}
C {lab_pin.sym} 1120 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {0.5 uA from the pin; self-cascode unit 4u/1u over 1u/10u per 0.1 uA, because a long lv NMOS alone has a low Early voltage} 1250 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 250 0 0 {name=MREF_BOT l=10u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 220 0 1 {name=l21 sig_type=std_logic lab=REF_MID}
C {lab_pin.sym} 1080 250 0 0 {name=l22 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1120 280 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 250 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {always on: the pin stays clamped in power-down} 1250 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 500 0 0 {name=MPASS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 470 0 1 {name=l25 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 1080 500 0 0 {name=l26 sig_type=std_logic lab=EN_I}
C {lab_pin.sym} 1120 530 0 1 {name=l27 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1120 500 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {mirror gate switch} 1250 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 750 0 0 {name=MGROUND l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 720 0 1 {name=l29 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 1080 750 0 0 {name=l30 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1120 780 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 750 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {mirror gates to VSS in power-down} 1250 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=MLEG_SW l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=l33 sig_type=std_logic lab=IBP}
C {lab_pin.sym} 2180 0 0 0 {name=l34 sig_type=std_logic lab=EN_I}
C {lab_pin.sym} 2220 30 0 1 {name=l35 sig_type=std_logic lab=LEG_TOP}
C {lab_pin.sym} 2220 0 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {L 0.13u series switch: cuts the 4 nA that the long mirror leaks at fast_hot} 2350 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 250 0 0 {name=MLEG_TOP l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 220 0 1 {name=l37 sig_type=std_logic lab=LEG_TOP}
C {lab_pin.sym} 2180 250 0 0 {name=l38 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 2220 280 0 1 {name=l39 sig_type=std_logic lab=LEG_MID}
C {lab_pin.sym} 2220 250 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {2 units: 0.2 uA into the PMOS diode, the follower's whole budget of IBP copies is 0.55 uA} 2350 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 500 0 0 {name=MLEG_BOT l=10u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 470 0 1 {name=l41 sig_type=std_logic lab=LEG_MID}
C {lab_pin.sym} 2180 500 0 0 {name=l42 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 2220 530 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 500 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {bottom of the two units} 2350 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 800 0 0 {name=MDIODE l=8u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 770 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2180 800 0 0 {name=l46 sig_type=std_logic lab=IBP}
C {lab_pin.sym} 2220 830 0 1 {name=l47 sig_type=std_logic lab=IBP}
C {lab_pin.sym} 2220 800 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {4 fingers of the 2u/8u unit that the follower mirrors, 0.05 uA each (tail 4, fold source 3, four bias branches 1 each)} 2350 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1050 0 0 {name=MPULLUP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1020 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2180 1050 0 0 {name=l50 sig_type=std_logic lab=EN_I}
C {lab_pin.sym} 2220 1080 0 1 {name=l51 sig_type=std_logic lab=IBP}
C {lab_pin.sym} 2220 1050 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {IBP to VDD in power-down} 2350 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 0 0 0 {name=MHEADER l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 -30 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3280 0 0 0 {name=l54 sig_type=std_logic lab=PD}
C {lab_pin.sym} 3320 30 0 1 {name=l55 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 3320 0 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {W/L 2u/0.3u: 0.5 nA off at fast_hot; VDDL recovers within 100 ns of a clock edge} 3450 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3300 300 0 0 {name=CDECAP1 model=cap_cmim w=60u l=60u m=1 spiceprefix=X}
C {lab_pin.sym} 3300 270 0 0 {name=l57 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 3300 330 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {two 60u x 60u, 10.8 pF: a clock edge into nine flops through the clock gate droops VDDL under 50 mV} 3450 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4400 1900 0 0 {name=CDECAP2 model=cap_cmim w=60u l=60u m=1 spiceprefix=X}
C {lab_pin.sym} 4400 1870 0 0 {name=l59 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 4400 1930 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {second half of the decoupling} 4550 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 0 0 0 {name=MREFA_SW l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 -30 0 1 {name=l61 sig_type=std_logic lab=SENSE_REF}
C {lab_pin.sym} 4380 0 0 0 {name=l62 sig_type=std_logic lab=EN_I}
C {lab_pin.sym} 4420 30 0 1 {name=l63 sig_type=std_logic lab=REFA_TOP}
C {lab_pin.sym} 4420 0 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {cuts mirror leakage in power-down} 4550 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 250 0 0 {name=MREFA_TOP l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 220 0 1 {name=l65 sig_type=std_logic lab=REFA_TOP}
C {lab_pin.sym} 4380 250 0 0 {name=l66 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 4420 280 0 1 {name=l67 sig_type=std_logic lab=REFA_MID}
C {lab_pin.sym} 4420 250 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {one unit, 0.1 uA} 4550 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 500 0 0 {name=MREFA_BOT l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 470 0 1 {name=l69 sig_type=std_logic lab=REFA_MID}
C {lab_pin.sym} 4380 500 0 0 {name=l70 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 4420 530 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4420 500 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {bottom of the unit} 4550 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 750 0 0 {name=MSENSE_REF l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 720 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4380 750 0 0 {name=l74 sig_type=std_logic lab=SENSE_REF}
C {lab_pin.sym} 4420 780 0 1 {name=l75 sig_type=std_logic lab=SENSE_REF}
C {lab_pin.sym} 4420 750 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {reference diode from VDD} 4550 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 1050 0 0 {name=MSENSE l=2u w=10u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 1020 0 1 {name=l77 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 4380 1050 0 0 {name=l78 sig_type=std_logic lab=SENSE_REF}
C {lab_pin.sym} 4420 1080 0 1 {name=l79 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 4420 1050 0 1 {name=l80 sig_type=std_logic lab=VDD}
T {ten fingers of the reference against an equal sink: SENSE rises once VDD - VDDL is under nUT ln 10, 71 to 86 mV} 4550 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 1350 0 0 {name=MSINK_TOP l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 1320 0 1 {name=l81 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 4380 1350 0 0 {name=l82 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 4420 1380 0 1 {name=l83 sig_type=std_logic lab=SINK_MID}
C {lab_pin.sym} 4420 1350 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {one unit, 0.1 uA} 4550 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 1600 0 0 {name=MSINK_BOT l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 1570 0 1 {name=l85 sig_type=std_logic lab=SINK_MID}
C {lab_pin.sym} 4380 1600 0 0 {name=l86 sig_type=std_logic lab=NBIAS}
C {lab_pin.sym} 4420 1630 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4420 1600 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {bottom of the unit} 4550 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 650 0 0 {name=MSENSE_CLAMP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 620 0 1 {name=l89 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 3280 650 0 0 {name=l90 sig_type=std_logic lab=PD}
C {lab_pin.sym} 3320 680 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3320 650 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {holds SENSE low in power-down, so the inverter never sits mid-rail} 3450 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 900 0 0 {name=MINV3P l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 870 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3280 900 0 0 {name=l94 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 3320 930 0 1 {name=l95 sig_type=std_logic lab=SENSE_B}
C {lab_pin.sym} 3320 900 0 1 {name=l96 sig_type=std_logic lab=VDD}
T {L 0.5u: leakage at fast_hot} 3450 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 1100 0 0 {name=MINV3N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 1070 0 1 {name=l97 sig_type=std_logic lab=SENSE_B}
C {lab_pin.sym} 3280 1100 0 0 {name=l98 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 3320 1130 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3320 1100 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {L 0.13u: least leakage} 3450 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 1350 0 0 {name=MNOR_P1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 1320 0 1 {name=l101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3280 1350 0 0 {name=l102 sig_type=std_logic lab=SENSE_B}
C {lab_pin.sym} 3320 1380 0 1 {name=l103 sig_type=std_logic lab=NOR_MID}
C {lab_pin.sym} 3320 1350 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {RDY = SENSE and not PD, full VDD swing} 3450 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 1600 0 0 {name=MNOR_P2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 1570 0 1 {name=l105 sig_type=std_logic lab=NOR_MID}
C {lab_pin.sym} 3280 1600 0 0 {name=l106 sig_type=std_logic lab=PD}
C {lab_pin.sym} 3320 1630 0 1 {name=l107 sig_type=std_logic lab=RDY}
C {lab_pin.sym} 3320 1600 0 1 {name=l108 sig_type=std_logic lab=VDD}
T {L 0.5u: leakage at fast_hot} 3450 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1350 0 0 {name=MNOR_N1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1320 0 1 {name=l109 sig_type=std_logic lab=RDY}
C {lab_pin.sym} 2180 1350 0 0 {name=l110 sig_type=std_logic lab=SENSE_B}
C {lab_pin.sym} 2220 1380 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 1350 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {minimum} 2350 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1600 0 0 {name=MNOR_N2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1570 0 1 {name=l113 sig_type=std_logic lab=RDY}
C {lab_pin.sym} 2180 1600 0 0 {name=l114 sig_type=std_logic lab=PD}
C {lab_pin.sym} 2220 1630 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 1600 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {minimum} 2350 1590 0 0 0.2 0.2 {}
