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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MTAIL_SRC l=8u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IBP}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=TAIL_MID}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {4 units of 2u/8u, the IBP diode's own unit: 0.2 uA, 64 um2 so its ratio to MTOP_SRC holds} 150 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=MTAIL_CAS l=1u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l5 sig_type=std_logic lab=TAIL_MID}
C {lab_pin.sym} 1080 0 0 0 {name=l6 sig_type=std_logic lab=IBP}
C {lab_pin.sym} 1120 30 0 1 {name=l7 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1120 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {self-cascode, 16x the unit's W/L: Vsd of MTAIL_SRC about 0.1 V; keeps the tail current off INP} 1250 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=MINM_SRC l=4u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=l9 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 2180 0 0 0 {name=l10 sig_type=std_logic lab=INM}
C {lab_pin.sym} 2220 30 0 1 {name=l11 sig_type=std_logic lab=INM_MID}
C {lab_pin.sym} 2220 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {W/L 16u/4u: 64 um2 for matching; triode half of a self-cascode} 2350 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 0 0 0 {name=MINP_SRC l=4u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 -30 0 1 {name=l13 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 3280 0 0 0 {name=l14 sig_type=std_logic lab=INP}
C {lab_pin.sym} 3320 30 0 1 {name=l15 sig_type=std_logic lab=INP_MID}
C {lab_pin.sym} 3320 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {matches MINM_SRC, separate instance} 3450 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=MINM_DRN l=1u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l17 sig_type=std_logic lab=INM_MID}
C {lab_pin.sym} -20 250 0 0 {name=l18 sig_type=std_logic lab=INM}
C {lab_pin.sym} 20 280 0 1 {name=l19 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 20 250 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {W/L 32u/1u: saturated half of the self-cascode} 150 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 250 0 0 {name=MINP_DRN l=1u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 220 0 1 {name=l21 sig_type=std_logic lab=INP_MID}
C {lab_pin.sym} 1080 250 0 0 {name=l22 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1120 280 0 1 {name=l23 sig_type=std_logic lab=FOLD}
C {lab_pin.sym} 1120 250 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {matches MINM_DRN} 1250 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 250 0 0 {name=MDIODE l=20u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 220 0 1 {name=l25 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 2180 250 0 0 {name=l26 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 2220 280 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 250 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {4u/20u, 80 um2 for the offset: one long device, because FOLD is held low-impedance by MCAS} 2350 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 250 0 0 {name=MOUT l=20u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 220 0 1 {name=l29 sig_type=std_logic lab=FOLD}
C {lab_pin.sym} 3280 250 0 0 {name=l30 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 3320 280 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3320 250 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {two diode units: sinks the whole tail at balance, so MCAS carries half of it} 3450 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MCAS l=1u w=7u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l33 sig_type=std_logic lab=PGS}
C {lab_pin.sym} -20 500 0 0 {name=l34 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 20 530 0 1 {name=l35 sig_type=std_logic lab=FOLD}
C {lab_pin.sym} 20 500 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {folds the first stage's current into PG; its replica MCAS_REF holds FOLD at MIRROR's level, so MOUT and MDIODE see one Vds} 150 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 500 0 0 {name=MSW l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 470 0 1 {name=l37 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1080 500 0 0 {name=l38 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1120 530 0 1 {name=l39 sig_type=std_logic lab=PGS}
C {lab_pin.sym} 1120 500 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {on while PD is low; in power-down it blocks the leak from the clamped PG through MCAS and MFN (8 nA at fast_hot)} 1250 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 500 0 0 {name=MTOP_SRC l=8u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 470 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2180 500 0 0 {name=l42 sig_type=std_logic lab=IBP}
C {lab_pin.sym} 2220 530 0 1 {name=l43 sig_type=std_logic lab=TOP_MID}
C {lab_pin.sym} 2220 500 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {3 units: 0.15 uA, half the tail for MCAS plus the 0.05 uA of the class-AB pair} 2350 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 500 0 0 {name=MTOP_CAS l=1u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 470 0 1 {name=l45 sig_type=std_logic lab=TOP_MID}
C {lab_pin.sym} 3280 500 0 0 {name=l46 sig_type=std_logic lab=IBP}
C {lab_pin.sym} 3320 530 0 1 {name=l47 sig_type=std_logic lab=PG}
C {lab_pin.sym} 3320 500 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {self-cascode; needs 0.2 V, PG sits 0.23 V below VDD at fast_hot} 3450 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=MFN l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 1 {name=l49 sig_type=std_logic lab=PGS}
C {lab_pin.sym} -20 750 0 0 {name=l50 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 780 0 1 {name=l51 sig_type=std_logic lab=NG}
C {lab_pin.sym} 20 750 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {floating NMOS of the class-AB pair, 25 nA idle; gate from the N loop} 150 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 750 0 0 {name=MFP l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 720 0 1 {name=l53 sig_type=std_logic lab=PG}
C {lab_pin.sym} 1080 750 0 0 {name=l54 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1120 780 0 1 {name=l55 sig_type=std_logic lab=NG}
C {lab_pin.sym} 1120 750 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {floating PMOS of the class-AB pair, 25 nA idle; gate from the P loop} 1250 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 750 0 0 {name=MBOT_SRC l=16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 720 0 1 {name=l57 sig_type=std_logic lab=BOT_MID}
C {lab_pin.sym} 2180 750 0 0 {name=l58 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 2220 780 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 750 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {0.05 uA returns the pair's current; long: NG's conductance sets the gain} 2350 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 750 0 0 {name=MBOT_CAS l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 720 0 1 {name=l61 sig_type=std_logic lab=NG}
C {lab_pin.sym} 3280 750 0 0 {name=l62 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 3320 780 0 1 {name=l63 sig_type=std_logic lab=BOT_MID}
C {lab_pin.sym} 3320 750 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {self-cascode; NG falls to 0.13 V at fast_hot while sourcing 2 uA} 3450 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MNB_PSRC l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1000 0 0 {name=l66 sig_type=std_logic lab=IBP}
C {lab_pin.sym} 20 1030 0 1 {name=l67 sig_type=std_logic lab=NB_MID}
C {lab_pin.sym} 20 1000 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {one unit, 0.05 uA, into the NMOS bias diode} 150 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1000 0 0 {name=MNB_PCAS l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 970 0 1 {name=l69 sig_type=std_logic lab=NB_MID}
C {lab_pin.sym} 1080 1000 0 0 {name=l70 sig_type=std_logic lab=IBP}
C {lab_pin.sym} 1120 1030 0 1 {name=l71 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 1120 1000 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {self-cascode of the unit} 1250 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1000 0 0 {name=MNB_SRC l=16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 970 0 1 {name=l73 sig_type=std_logic lab=NBD_MID}
C {lab_pin.sym} 2180 1000 0 0 {name=l74 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 2220 1030 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 1000 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {bias diode for MBOT and MPREF_SINK, same geometry} 2350 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 1000 0 0 {name=MNB_CAS l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 970 0 1 {name=l77 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 3280 1000 0 0 {name=l78 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 3320 1030 0 1 {name=l79 sig_type=std_logic lab=NBD_MID}
C {lab_pin.sym} 3320 1000 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {self-cascode of the diode} 3450 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1250 0 0 {name=MC_PSRC l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1220 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1250 0 0 {name=l82 sig_type=std_logic lab=IBP}
C {lab_pin.sym} 20 1280 0 1 {name=l83 sig_type=std_logic lab=C_MID}
C {lab_pin.sym} 20 1250 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {one unit, 0.05 uA, into the cascode bias} 150 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1250 0 0 {name=MC_PCAS l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1220 0 1 {name=l85 sig_type=std_logic lab=C_MID}
C {lab_pin.sym} 1080 1250 0 0 {name=l86 sig_type=std_logic lab=IBP}
C {lab_pin.sym} 1120 1280 0 1 {name=l87 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 1120 1250 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {self-cascode of the unit} 1250 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1250 0 0 {name=MCAS_REF l=1u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1220 0 1 {name=l89 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 2180 1250 0 0 {name=l90 sig_type=std_logic lab=VBC}
C {lab_pin.sym} 2220 1280 0 1 {name=l91 sig_type=std_logic lab=MREF}
C {lab_pin.sym} 2220 1250 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {MCAS at half its current: same density} 2350 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 1250 0 0 {name=MMIR_REF l=20u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 1220 0 1 {name=l93 sig_type=std_logic lab=MREF}
C {lab_pin.sym} 3280 1250 0 0 {name=l94 sig_type=std_logic lab=MREF}
C {lab_pin.sym} 3320 1280 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3320 1250 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {MDIODE at half its current: MREF equals MIRROR, so FOLD does} 3450 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MN_PSRC l=8u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1500 0 0 {name=l98 sig_type=std_logic lab=IBP}
C {lab_pin.sym} 20 1530 0 1 {name=l99 sig_type=std_logic lab=N_MID}
C {lab_pin.sym} 20 1500 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {one unit, 0.05 uA, into the N loop} 150 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1500 0 0 {name=MN_PCAS l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1470 0 1 {name=l101 sig_type=std_logic lab=N_MID}
C {lab_pin.sym} 1080 1500 0 0 {name=l102 sig_type=std_logic lab=IBP}
C {lab_pin.sym} 1120 1530 0 1 {name=l103 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1120 1500 0 1 {name=l104 sig_type=std_logic lab=VDD}
T {self-cascode of the unit} 1250 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1500 0 0 {name=MNREF_FN l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1470 0 1 {name=l105 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2180 1500 0 0 {name=l106 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2220 1530 0 1 {name=l107 sig_type=std_logic lab=VN1}
C {lab_pin.sym} 2220 1500 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {MFN's replica at 2x its idle current} 2350 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 1500 0 0 {name=MNREF_ND l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 1470 0 1 {name=l109 sig_type=std_logic lab=VN1}
C {lab_pin.sym} 3280 1500 0 0 {name=l110 sig_type=std_logic lab=VN1}
C {lab_pin.sym} 3320 1530 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3320 1500 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {one finger of MND: VBN = Vgs(MND) + Vgs(MFN) at 0.4 uA and 25 nA} 3450 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1750 0 0 {name=MPREF_PU l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1720 0 1 {name=l113 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1750 0 0 {name=l114 sig_type=std_logic lab=VP1}
C {lab_pin.sym} 20 1780 0 1 {name=l115 sig_type=std_logic lab=VP1}
C {lab_pin.sym} 20 1750 0 1 {name=l116 sig_type=std_logic lab=VDD}
T {one finger of MPU} 150 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1750 0 0 {name=MPREF_FP l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1720 0 1 {name=l117 sig_type=std_logic lab=VP1}
C {lab_pin.sym} 1080 1750 0 0 {name=l118 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1120 1780 0 1 {name=l119 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1120 1750 0 1 {name=l120 sig_type=std_logic lab=VDD}
T {MFP's replica at 2x its idle current: VDD - VBP = Vsg(MPU) + Vsg(MFP)} 1250 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1750 0 0 {name=MPREF_SRC l=16u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1720 0 1 {name=l121 sig_type=std_logic lab=PREF_MID}
C {lab_pin.sym} 2180 1750 0 0 {name=l122 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 2220 1780 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 1750 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {0.05 uA out of the P loop} 2350 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 1750 0 0 {name=MPREF_CAS l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 1720 0 1 {name=l125 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 3280 1750 0 0 {name=l126 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 3320 1780 0 1 {name=l127 sig_type=std_logic lab=PREF_MID}
C {lab_pin.sym} 3320 1750 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {self-cascode} 3450 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MPU l=1u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l129 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 2000 0 0 {name=l130 sig_type=std_logic lab=PG}
C {lab_pin.sym} 20 2030 0 1 {name=l131 sig_type=std_logic lab=DRV}
C {lab_pin.sym} 20 2000 0 1 {name=l132 sig_type=std_logic lab=VDD}
T {pull-up, 4 fingers of 2u/1u: 2.2 uA at slow_cold with DRV at 0.275 V, 0.4 uA idle} 150 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2000 0 0 {name=MND l=2u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1970 0 1 {name=l133 sig_type=std_logic lab=DRV}
C {lab_pin.sym} 1080 2000 0 0 {name=l134 sig_type=std_logic lab=NG}
C {lab_pin.sym} 1120 2030 0 1 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 2000 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {pull-down, 4 fingers of 1u/2u: weak inversion, so Vds of 0.125 V holds it near saturation at 70 C} 1250 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 2000 0 0 {name=MINV_P l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1970 0 1 {name=l137 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2180 2000 0 0 {name=l138 sig_type=std_logic lab=PD}
C {lab_pin.sym} 2220 2030 0 1 {name=l139 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 2220 2000 0 1 {name=l140 sig_type=std_logic lab=VDD}
T {PDB for the PMOS clamps; L 0.5u for leakage} 2350 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 2000 0 0 {name=MINV_N l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 1970 0 1 {name=l141 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 3280 2000 0 0 {name=l142 sig_type=std_logic lab=PD}
C {lab_pin.sym} 3320 2030 0 1 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3320 2000 0 1 {name=l144 sig_type=std_logic lab=VSS}
T {minimum} 3450 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2250 0 0 {name=MCLAMP_PG l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2220 0 1 {name=l145 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 2250 0 0 {name=l146 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 20 2280 0 1 {name=l147 sig_type=std_logic lab=PG}
C {lab_pin.sym} 20 2250 0 1 {name=l148 sig_type=std_logic lab=VDD}
T {power-down: pull-up gate to VDD, DRV left high-impedance} 150 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 2250 0 0 {name=MCLAMP_VBP l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 2220 0 1 {name=l149 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 2250 0 0 {name=l150 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 1120 2280 0 1 {name=l151 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1120 2250 0 1 {name=l152 sig_type=std_logic lab=VDD}
T {power-down: MFP off} 1250 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 2250 0 0 {name=MCLAMP_NG l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 2220 0 1 {name=l153 sig_type=std_logic lab=NG}
C {lab_pin.sym} 2180 2250 0 0 {name=l154 sig_type=std_logic lab=PD}
C {lab_pin.sym} 2220 2280 0 1 {name=l155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 2250 0 1 {name=l156 sig_type=std_logic lab=VSS}
T {power-down: pull-down gate to VSS} 2350 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3300 2250 0 0 {name=MCLAMP_VBN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 2220 0 1 {name=l157 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 3280 2250 0 0 {name=l158 sig_type=std_logic lab=PD}
C {lab_pin.sym} 3320 2280 0 1 {name=l159 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3320 2250 0 1 {name=l160 sig_type=std_logic lab=VSS}
T {power-down: MFN off} 3450 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2500 0 0 {name=MCLAMP_VBC l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2470 0 1 {name=l161 sig_type=std_logic lab=VBC}
C {lab_pin.sym} -20 2500 0 0 {name=l162 sig_type=std_logic lab=PD}
C {lab_pin.sym} 20 2530 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 2500 0 1 {name=l164 sig_type=std_logic lab=VSS}
T {power-down: MCAS off} 150 2490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2500 0 0 {name=MCLAMP_MIRROR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 2470 0 1 {name=l165 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 1080 2500 0 0 {name=l166 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1120 2530 0 1 {name=l167 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 2500 0 1 {name=l168 sig_type=std_logic lab=VSS}
T {keeps the mirror from floating in power-down} 1250 2490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2750 0 0 {name=RNULL w=0.5u l=800u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2720 0 0 {name=l169 sig_type=std_logic lab=PG}
C {lab_pin.sym} 0 2780 0 0 {name=l170 sig_type=std_logic lab=ZERO}
T {rppd 0.5u x 800u, 410 kOhm: left-half-plane zero on the output pole; at 600u the margin at fast_hot is 62 deg} 150 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 2750 0 0 {name=CMILLER model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 1100 2720 0 0 {name=l171 sig_type=std_logic lab=ZERO}
C {lab_pin.sym} 1100 2780 0 0 {name=l172 sig_type=std_logic lab=DRV}
T {26u x 26u, 1.0 pF on PG alone: unity gain 0.4 to 0.6 MHz; a second capacitor on NG would lag through the 1 MOhm of the floating pair} 1250 2740 0 0 0.2 0.2 {}
