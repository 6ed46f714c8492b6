v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=TOP}
C {opin.sym} -600 -560 0 0 {name=p2 lab=OUT}
C {iopin.sym} -600 -520 0 0 {name=p3 lab=VCM}
C {ipin.sym} -600 -480 0 0 {name=p4 lab=STEP[15:1]}
C {ipin.sym} -600 -440 0 0 {name=p5 lab=VDDL}
C {iopin.sym} -600 -400 0 0 {name=p6 lab=VSS}
T {UPPER RESISTOR AND REPLICA SWITCH} -380 -620 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} -300 -500 0 0 {name=R0[20:0] w=1e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 -530 0 0 {name=l1 sig_type=std_logic lab=TOP,r0[19:0]}
C {lab_pin.sym} -300 -470 0 0 {name=l2 sig_type=std_logic lab=r0[19:0],rtap}
T {R0: 21 units in series, 1.25 MOhm, 3-sigma 0.51 % alone
Unit 1u x 40u (59.3 kOhm) for R0 and every R2_n: the kit's mismatch
mean shift depends on geometry and cancels in a ratio only with one unit.} -250 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 -380 0 0 {name=MREP[1:0] l=0.13u w=0.49u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -300 -410 2 1 {name=l3 sig_type=std_logic lab=OUT,rm[0:0]}
C {lab_pin.sym} -340 -380 0 0 {name=l4 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} -300 -350 2 1 {name=l5 sig_type=std_logic lab=rm[0:0],rtap}
C {lab_pin.sym} -300 -380 2 1 {name=l6 sig_type=std_logic lab=VSS}
T {replica, always on: 2 x 0.49u/0.13u in series
Ron 4.6 kOhm, 0.37 % of R0, the step switches' fraction} -250 -400 0 0 0.2 0.2 {}
T {STEP CELLS} -380 -260 0 0 0.4 0.4 {}
T {Fine codes get more parallel strings of the same unit. Switches 1 to 3 are series stacks of about 0.5u devices,
because Ron of narrower devices does not scale with W in this kit.} -380 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -60 0 0 {name=MS1[3:0] l=0.13u w=0.52u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -90 2 1 {name=l7 sig_type=std_logic lab=OUT,s1[2:0]}
C {lab_pin.sym} -320 -60 0 0 {name=l8 sig_type=std_logic lab=STEP[1]}
C {lab_pin.sym} -280 -30 2 1 {name=l9 sig_type=std_logic lab=s1[2:0],b1}
C {lab_pin.sym} -280 -60 2 1 {name=l10 sig_type=std_logic lab=VSS}
T {4 x 0.52u/0.13u in series
Ron 8.8 kOhm, 0.37 % of R2_1} -320 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -280 100 0 0 {name=R2_1A[39:0] w=1e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -280 70 0 0 {name=l11 sig_type=std_logic lab=b1,n1a[38:0]}
C {lab_pin.sym} -280 130 0 0 {name=l12 sig_type=std_logic lab=n1a[38:0],VCM}
T {R2_1: 40 units in series
2.37 MOhm, 40 units} -320 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 -60 0 0 {name=MS2[2:0] l=0.13u w=0.57u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 60 -90 2 1 {name=l13 sig_type=std_logic lab=OUT,s2[1:0]}
C {lab_pin.sym} 20 -60 0 0 {name=l14 sig_type=std_logic lab=STEP[2]}
C {lab_pin.sym} 60 -30 2 1 {name=l15 sig_type=std_logic lab=s2[1:0],b2}
C {lab_pin.sym} 60 -60 2 1 {name=l16 sig_type=std_logic lab=VSS}
T {3 x 0.57u/0.13u in series
Ron 5.9 kOhm, 0.37 % of R2_2} 20 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 60 100 0 0 {name=R2_2A[26:0] w=1e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 60 70 0 0 {name=l17 sig_type=std_logic lab=b2,n2a[25:0]}
C {lab_pin.sym} 60 130 0 0 {name=l18 sig_type=std_logic lab=n2a[25:0],VCM}
T {R2_2: 27 units in series
1.60 MOhm, 27 units} 20 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -60 0 0 {name=MS3[1:0] l=0.13u w=0.57u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 -90 2 1 {name=l19 sig_type=std_logic lab=OUT,s3[0:0]}
C {lab_pin.sym} 360 -60 0 0 {name=l20 sig_type=std_logic lab=STEP[3]}
C {lab_pin.sym} 400 -30 2 1 {name=l21 sig_type=std_logic lab=s3[0:0],b3}
C {lab_pin.sym} 400 -60 2 1 {name=l22 sig_type=std_logic lab=VSS}
T {2 x 0.57u/0.13u in series
Ron 3.9 kOhm, 0.37 % of R2_3} 360 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 100 0 0 {name=R2_3A[17:0] w=1e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 70 0 0 {name=l23 sig_type=std_logic lab=b3,n3a[16:0]}
C {lab_pin.sym} 400 130 0 0 {name=l24 sig_type=std_logic lab=n3a[16:0],VCM}
T {R2_3: 18 units in series
1.07 MOhm, 18 units} 360 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -60 0 0 {name=MS4 l=0.13u w=0.43u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 -90 2 1 {name=l25 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 700 -60 0 0 {name=l26 sig_type=std_logic lab=STEP[4]}
C {lab_pin.sym} 740 -30 2 1 {name=l27 sig_type=std_logic lab=b4}
C {lab_pin.sym} 740 -60 2 1 {name=l28 sig_type=std_logic lab=VSS}
T {W/L 0.43u/0.13u
Ron 2.6 kOhm, 0.37 % of R2_4} 700 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 740 100 0 0 {name=R2_4A[11:0] w=1e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 740 70 0 0 {name=l29 sig_type=std_logic lab=b4,n4a[10:0]}
C {lab_pin.sym} 740 130 0 0 {name=l30 sig_type=std_logic lab=n4a[10:0],VCM}
T {R2_4: 12 units in series
711.5 kOhm, 12 units} 700 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 -60 0 0 {name=MS5 l=0.13u w=0.65u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -90 2 1 {name=l31 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1040 -60 0 0 {name=l32 sig_type=std_logic lab=STEP[5]}
C {lab_pin.sym} 1080 -30 2 1 {name=l33 sig_type=std_logic lab=b5}
C {lab_pin.sym} 1080 -60 2 1 {name=l34 sig_type=std_logic lab=VSS}
T {W/L 0.65u/0.13u
Ron 1.7 kOhm, 0.37 % of R2_5} 1040 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1080 100 0 0 {name=R2_5A[14:0] w=1e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 70 0 0 {name=l35 sig_type=std_logic lab=b5,n5a[13:0]}
C {lab_pin.sym} 1080 130 0 0 {name=l36 sig_type=std_logic lab=n5a[13:0],VCM}
C {sg13g2_pr/rhigh.sym} 1200 100 0 0 {name=R2_5B[15:0] w=1e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 70 0 0 {name=l37 sig_type=std_logic lab=b5,n5b[14:0]}
C {lab_pin.sym} 1200 130 0 0 {name=l38 sig_type=std_logic lab=n5b[14:0],VCM}
T {R2_5: strings of 15 and 16 units
459.0 kOhm, 31 units} 1040 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -60 0 0 {name=MS6 l=0.13u w=0.96u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -90 2 1 {name=l39 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1380 -60 0 0 {name=l40 sig_type=std_logic lab=STEP[6]}
C {lab_pin.sym} 1420 -30 2 1 {name=l41 sig_type=std_logic lab=b6}
C {lab_pin.sym} 1420 -60 2 1 {name=l42 sig_type=std_logic lab=VSS}
T {W/L 0.96u/0.13u
Ron 1.1 kOhm, 0.37 % of R2_6} 1380 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1420 100 0 0 {name=R2_6A[4:0] w=1e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1420 70 0 0 {name=l43 sig_type=std_logic lab=b6,n6a[3:0]}
C {lab_pin.sym} 1420 130 0 0 {name=l44 sig_type=std_logic lab=n6a[3:0],VCM}
T {R2_6: 5 units in series
296.4 kOhm, 5 units} 1380 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 -60 0 0 {name=MS7 l=0.13u w=1.32u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 -90 2 1 {name=l45 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1720 -60 0 0 {name=l46 sig_type=std_logic lab=STEP[7]}
C {lab_pin.sym} 1760 -30 2 1 {name=l47 sig_type=std_logic lab=b7}
C {lab_pin.sym} 1760 -60 2 1 {name=l48 sig_type=std_logic lab=VSS}
T {W/L 1.32u/0.13u
Ron 765 Ohm, 0.37 % of R2_7} 1720 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1760 100 0 0 {name=R2_7A[13:0] w=1e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1760 70 0 0 {name=l49 sig_type=std_logic lab=b7*2,n7a[11:0]}
C {lab_pin.sym} 1760 130 0 0 {name=l50 sig_type=std_logic lab=n7a[11:0],VCM*2}
T {R2_7: 2 strings of 7 units
207.5 kOhm, 14 units} 1720 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 -60 0 0 {name=MS8 l=0.13u w=2.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 -90 2 1 {name=l51 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2060 -60 0 0 {name=l52 sig_type=std_logic lab=STEP[8]}
C {lab_pin.sym} 2100 -30 2 1 {name=l53 sig_type=std_logic lab=b8}
C {lab_pin.sym} 2100 -60 2 1 {name=l54 sig_type=std_logic lab=VSS}
T {W/L 2.13u/0.13u ng=2
Ron 486 Ohm, 0.37 % of R2_8} 2060 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2100 100 0 0 {name=R2_8A[3:0] w=1e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 70 0 0 {name=l55 sig_type=std_logic lab=b8,n8a[2:0]}
C {lab_pin.sym} 2100 130 0 0 {name=l56 sig_type=std_logic lab=n8a[2:0],VCM}
C {sg13g2_pr/rhigh.sym} 2220 100 0 0 {name=R2_8B[4:0] w=1e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2220 70 0 0 {name=l57 sig_type=std_logic lab=b8,n8b[3:0]}
C {lab_pin.sym} 2220 130 0 0 {name=l58 sig_type=std_logic lab=n8b[3:0],VCM}
T {R2_8: strings of 4 and 5 units
131.8 kOhm, 9 units} 2060 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 -60 0 0 {name=MS9 l=0.13u w=3.03u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2440 -90 2 1 {name=l59 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2400 -60 0 0 {name=l60 sig_type=std_logic lab=STEP[9]}
C {lab_pin.sym} 2440 -30 2 1 {name=l61 sig_type=std_logic lab=b9}
C {lab_pin.sym} 2440 -60 2 1 {name=l62 sig_type=std_logic lab=VSS}
T {W/L 3.03u/0.13u ng=2
Ron 328 Ohm, 0.37 % of R2_9} 2400 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2440 100 0 0 {name=R2_9A[5:0] w=1e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2440 70 0 0 {name=l63 sig_type=std_logic lab=b9*2,n9a[3:0]}
C {lab_pin.sym} 2440 130 0 0 {name=l64 sig_type=std_logic lab=n9a[3:0],VCM*2}
T {R2_9: 2 strings of 3 units
88.9 kOhm, 6 units} 2400 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 -60 0 0 {name=MS10 l=0.13u w=4.58u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 -90 2 1 {name=l65 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2740 -60 0 0 {name=l66 sig_type=std_logic lab=STEP[10]}
C {lab_pin.sym} 2780 -30 2 1 {name=l67 sig_type=std_logic lab=b10}
C {lab_pin.sym} 2780 -60 2 1 {name=l68 sig_type=std_logic lab=VSS}
T {W/L 4.58u/0.13u ng=2
Ron 208 Ohm, 0.37 % of R2_10} 2740 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2780 100 0 0 {name=R2_10A[3:0] w=1e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2780 70 0 0 {name=l69 sig_type=std_logic lab=b10,n10a[2:0]}
C {lab_pin.sym} 2780 130 0 0 {name=l70 sig_type=std_logic lab=n10a[2:0],VCM}
C {sg13g2_pr/rhigh.sym} 2900 100 0 0 {name=R2_10B[19:0] w=1e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2900 70 0 0 {name=l71 sig_type=std_logic lab=b10*4,n10b[15:0]}
C {lab_pin.sym} 2900 130 0 0 {name=l72 sig_type=std_logic lab=n10b[15:0],VCM*4}
T {R2_10: 1 string of 4 and 4 of 5
56.5 kOhm, 24 units} 2740 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 -60 0 0 {name=MS11 l=0.13u w=6.34u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 -90 2 1 {name=l73 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 3080 -60 0 0 {name=l74 sig_type=std_logic lab=STEP[11]}
C {lab_pin.sym} 3120 -30 2 1 {name=l75 sig_type=std_logic lab=b11}
C {lab_pin.sym} 3120 -60 2 1 {name=l76 sig_type=std_logic lab=VSS}
T {W/L 6.34u/0.13u ng=2
Ron 146 Ohm, 0.37 % of R2_11} 3080 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3120 100 0 0 {name=R2_11A[5:0] w=1e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3120 70 0 0 {name=l77 sig_type=std_logic lab=b11*3,n11a[2:0]}
C {lab_pin.sym} 3120 130 0 0 {name=l78 sig_type=std_logic lab=n11a[2:0],VCM*3}
T {R2_11: 3 strings of 2 units
39.5 kOhm, 6 units} 3080 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3440 -60 0 0 {name=MS12 l=0.13u w=9.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3460 -90 2 1 {name=l79 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 3420 -60 0 0 {name=l80 sig_type=std_logic lab=STEP[12]}
C {lab_pin.sym} 3460 -30 2 1 {name=l81 sig_type=std_logic lab=b12}
C {lab_pin.sym} 3460 -60 2 1 {name=l82 sig_type=std_logic lab=VSS}
T {W/L 9.5u/0.13u ng=2
Ron 94 Ohm, 0.37 % of R2_12} 3420 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3460 100 0 0 {name=R2_12A[7:0] w=1e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3460 70 0 0 {name=l83 sig_type=std_logic lab=b12*4,n12a[3:0]}
C {lab_pin.sym} 3460 130 0 0 {name=l84 sig_type=std_logic lab=n12a[3:0],VCM*4}
C {sg13g2_pr/rhigh.sym} 3580 100 0 0 {name=R2_12B[2:0] w=1e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3580 70 0 0 {name=l85 sig_type=std_logic lab=b12,n12b[1:0]}
C {lab_pin.sym} 3580 130 0 0 {name=l86 sig_type=std_logic lab=n12b[1:0],VCM}
T {R2_12: 4 strings of 2 and 1 of 3
25.4 kOhm, 11 units} 3420 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3780 -60 0 0 {name=MS13 l=0.13u w=14.59u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3800 -90 2 1 {name=l87 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 3760 -60 0 0 {name=l88 sig_type=std_logic lab=STEP[13]}
C {lab_pin.sym} 3800 -30 2 1 {name=l89 sig_type=std_logic lab=b13}
C {lab_pin.sym} 3800 -60 2 1 {name=l90 sig_type=std_logic lab=VSS}
T {W/L 14.59u/0.13u ng=4
Ron 62 Ohm, 0.37 % of R2_13} 3760 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3800 100 0 0 {name=R2_13A[2:0] w=1e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3800 70 0 0 {name=l91 sig_type=std_logic lab=b13*3}
C {lab_pin.sym} 3800 130 0 0 {name=l92 sig_type=std_logic lab=VCM*3}
C {sg13g2_pr/rhigh.sym} 3920 100 0 0 {name=R2_13B[1:0] w=1e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3920 70 0 0 {name=l93 sig_type=std_logic lab=b13,n13b[0:0]}
C {lab_pin.sym} 3920 130 0 0 {name=l94 sig_type=std_logic lab=n13b[0:0],VCM}
T {R2_13: 3 single units and 1 string of 2
16.9 kOhm, 5 units} 3760 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4120 -60 0 0 {name=MS14 l=0.13u w=22.83u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4140 -90 2 1 {name=l95 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 4100 -60 0 0 {name=l96 sig_type=std_logic lab=STEP[14]}
C {lab_pin.sym} 4140 -30 2 1 {name=l97 sig_type=std_logic lab=b14}
C {lab_pin.sym} 4140 -60 2 1 {name=l98 sig_type=std_logic lab=VSS}
T {W/L 22.83u/0.13u ng=6
Ron 40 Ohm, 0.37 % of R2_14} 4100 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 4140 100 0 0 {name=R2_14A[4:0] w=1e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4140 70 0 0 {name=l99 sig_type=std_logic lab=b14*5}
C {lab_pin.sym} 4140 130 0 0 {name=l100 sig_type=std_logic lab=VCM*5}
C {sg13g2_pr/rhigh.sym} 4260 100 0 0 {name=R2_14B[1:0] w=1e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4260 70 0 0 {name=l101 sig_type=std_logic lab=b14,n14b[0:0]}
C {lab_pin.sym} 4260 130 0 0 {name=l102 sig_type=std_logic lab=n14b[0:0],VCM}
T {R2_14: 5 single units and 1 string of 2
10.8 kOhm, 7 units} 4100 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4460 -60 0 0 {name=MS15 l=0.13u w=32.98u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4480 -90 2 1 {name=l103 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 4440 -60 0 0 {name=l104 sig_type=std_logic lab=STEP[15]}
C {lab_pin.sym} 4480 -30 2 1 {name=l105 sig_type=std_logic lab=b15}
C {lab_pin.sym} 4480 -60 2 1 {name=l106 sig_type=std_logic lab=VSS}
T {W/L 32.98u/0.13u ng=8
Ron 27 Ohm, 0.37 % of R2_15} 4440 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 4480 100 0 0 {name=R2_15A[7:0] w=1e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4480 70 0 0 {name=l107 sig_type=std_logic lab=b15*8}
C {lab_pin.sym} 4480 130 0 0 {name=l108 sig_type=std_logic lab=VCM*8}
T {R2_15: 8 single units
7.4 kOhm, 8 units} 4440 160 0 0 0.2 0.2 {}
