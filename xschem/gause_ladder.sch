v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=TOP}
C {opin.sym} -600 -560 0 0 {name=p2 lab=OUT}
C {ipin.sym} -600 -360 0 0 {name=p7 lab=DRV}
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
T {HOLD FILTER} 1700 -760 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 1800 -660 0 0 {name=RHOLD[16:0] w=1e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -690 0 0 {name=l300 sig_type=std_logic lab=DRV,rh[15:0]}
C {lab_pin.sym} 1800 -630 0 0 {name=l301 sig_type=std_logic lab=rh[15:0],hold}
C {sg13g2_pr/cap_cmim.sym} 2000 -660 0 0 {name=CHOLD model=cap_cmim w=18.3e-6 l=18.3e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -690 0 0 {name=l302 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2000 -630 0 0 {name=l303 sig_type=std_logic lab=VSS}
T {17 units in series (1.0 MOhm) and 0.5 pF: DRV reaches the held middle nodes only below
about 300 kHz. Held straight at DRV, the 30 fF from those nodes to OUT fed DRV back to the
follower's input and cost 4.7 deg of margin at fast_hot. The outer devices' leakage (2.5 nA
at ff, 70 C) drops under 2 mV across the string.} 2100 -700 0 0 0.2 0.2 {}
T {STEP CELLS} -380 -260 0 0 0.4 0.4 {}
T {Fine codes get more parallel strings of the same unit. Switches 1 to 3 are series stacks of about 0.5u devices,
because Ron of narrower devices does not scale with W in this kit. Steps 8 to 15 are T-switches: while open,
MH holds the middle node at DRV through the hold filter, so the device on OUT sees only the follower's offset and the subthreshold
leakage of the wide switches goes to DRV instead of pulling OUT toward VCM at ff and 70 C.} -380 -220 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 -60 0 0 {name=MS8A l=0.13u w=3.71u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 -90 2 1 0 {name=l201 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2060 -60 0 0 0 {name=l202 sig_type=std_logic lab=STEP[8]}
C {lab_pin.sym} 2100 -30 2 1 0 {name=l203 sig_type=std_logic lab=m8}
C {lab_pin.sym} 2100 -60 2 1 0 {name=l204 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 20 0 0 {name=MS8B l=0.13u w=3.71u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 -10 2 1 0 {name=l205 sig_type=std_logic lab=m8}
C {lab_pin.sym} 2060 20 0 0 0 {name=l206 sig_type=std_logic lab=STEP[8]}
C {lab_pin.sym} 2100 50 2 1 0 {name=l207 sig_type=std_logic lab=b8}
C {lab_pin.sym} 2100 20 2 1 0 {name=l208 sig_type=std_logic lab=VSS}
T {T-switch, 2 x 3.71u/0.13u ng=1 in series
Ron 486 Ohm, 0.37 % of R2_8 as before} 2060 -140 0 0 0.2 0.2 {}
T {MH: 0.3u/0.13u, carries only the outer device's leakage (nA at ff, 70 C)
MI: inverter on VDDL, so every hold opens in power-down} 2060 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 -250 0 0 {name=MH8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 -280 2 1 0 {name=l209 sig_type=std_logic lab=m8}
C {lab_pin.sym} 2060 -250 0 0 0 {name=l210 sig_type=std_logic lab=open8}
C {lab_pin.sym} 2100 -220 2 1 0 {name=l211 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2100 -250 2 1 0 {name=l212 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 -420 0 0 {name=MI8P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 -450 2 1 0 {name=l213 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 2220 -420 0 0 0 {name=l214 sig_type=std_logic lab=STEP[8]}
C {lab_pin.sym} 2260 -390 2 1 0 {name=l215 sig_type=std_logic lab=open8}
C {lab_pin.sym} 2260 -420 2 1 0 {name=l216 sig_type=std_logic lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 -330 0 0 {name=MI8N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 -360 2 1 0 {name=l217 sig_type=std_logic lab=open8}
C {lab_pin.sym} 2220 -330 0 0 0 {name=l218 sig_type=std_logic lab=STEP[8]}
C {lab_pin.sym} 2260 -300 2 1 0 {name=l219 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2260 -330 2 1 0 {name=l220 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 2100 100 0 0 {name=R2_8A[3:0] w=1e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 70 0 0 {name=l55 sig_type=std_logic lab=b8,n8a[2:0]}
C {lab_pin.sym} 2100 130 0 0 {name=l56 sig_type=std_logic lab=n8a[2:0],VCM}
C {sg13g2_pr/rhigh.sym} 2220 100 0 0 {name=R2_8B[4:0] w=1e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2220 70 0 0 {name=l57 sig_type=std_logic lab=b8,n8b[3:0]}
C {lab_pin.sym} 2220 130 0 0 {name=l58 sig_type=std_logic lab=n8b[3:0],VCM}
T {R2_8: strings of 4 and 5 units
131.8 kOhm, 9 units} 2060 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 -60 0 0 {name=MS9A l=0.13u w=5.27u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2440 -90 2 1 0 {name=l221 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2400 -60 0 0 0 {name=l222 sig_type=std_logic lab=STEP[9]}
C {lab_pin.sym} 2440 -30 2 1 0 {name=l223 sig_type=std_logic lab=m9}
C {lab_pin.sym} 2440 -60 2 1 0 {name=l224 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 20 0 0 {name=MS9B l=0.13u w=5.27u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2440 -10 2 1 0 {name=l225 sig_type=std_logic lab=m9}
C {lab_pin.sym} 2400 20 0 0 0 {name=l226 sig_type=std_logic lab=STEP[9]}
C {lab_pin.sym} 2440 50 2 1 0 {name=l227 sig_type=std_logic lab=b9}
C {lab_pin.sym} 2440 20 2 1 0 {name=l228 sig_type=std_logic lab=VSS}
T {T-switch, 2 x 5.27u/0.13u ng=1 in series
Ron 328 Ohm, 0.37 % of R2_9 as before} 2400 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 -250 0 0 {name=MH9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2440 -280 2 1 0 {name=l229 sig_type=std_logic lab=m9}
C {lab_pin.sym} 2400 -250 0 0 0 {name=l230 sig_type=std_logic lab=open9}
C {lab_pin.sym} 2440 -220 2 1 0 {name=l231 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2440 -250 2 1 0 {name=l232 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2580 -420 0 0 {name=MI9P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2600 -450 2 1 0 {name=l233 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 2560 -420 0 0 0 {name=l234 sig_type=std_logic lab=STEP[9]}
C {lab_pin.sym} 2600 -390 2 1 0 {name=l235 sig_type=std_logic lab=open9}
C {lab_pin.sym} 2600 -420 2 1 0 {name=l236 sig_type=std_logic lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 2580 -330 0 0 {name=MI9N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2600 -360 2 1 0 {name=l237 sig_type=std_logic lab=open9}
C {lab_pin.sym} 2560 -330 0 0 0 {name=l238 sig_type=std_logic lab=STEP[9]}
C {lab_pin.sym} 2600 -300 2 1 0 {name=l239 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2600 -330 2 1 0 {name=l240 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 2440 100 0 0 {name=R2_9A[5:0] w=1e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2440 70 0 0 {name=l63 sig_type=std_logic lab=b9*2,n9a[3:0]}
C {lab_pin.sym} 2440 130 0 0 {name=l64 sig_type=std_logic lab=n9a[3:0],VCM*2}
T {R2_9: 2 strings of 3 units
88.9 kOhm, 6 units} 2400 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 -60 0 0 {name=MS10A l=0.13u w=7.97u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 -90 2 1 0 {name=l241 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2740 -60 0 0 0 {name=l242 sig_type=std_logic lab=STEP[10]}
C {lab_pin.sym} 2780 -30 2 1 0 {name=l243 sig_type=std_logic lab=m10}
C {lab_pin.sym} 2780 -60 2 1 0 {name=l244 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 20 0 0 {name=MS10B l=0.13u w=7.97u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 -10 2 1 0 {name=l245 sig_type=std_logic lab=m10}
C {lab_pin.sym} 2740 20 0 0 0 {name=l246 sig_type=std_logic lab=STEP[10]}
C {lab_pin.sym} 2780 50 2 1 0 {name=l247 sig_type=std_logic lab=b10}
C {lab_pin.sym} 2780 20 2 1 0 {name=l248 sig_type=std_logic lab=VSS}
T {T-switch, 2 x 7.97u/0.13u ng=1 in series
Ron 208 Ohm, 0.37 % of R2_10 as before} 2740 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2760 -250 0 0 {name=MH10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 -280 2 1 0 {name=l249 sig_type=std_logic lab=m10}
C {lab_pin.sym} 2740 -250 0 0 0 {name=l250 sig_type=std_logic lab=open10}
C {lab_pin.sym} 2780 -220 2 1 0 {name=l251 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2780 -250 2 1 0 {name=l252 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2920 -420 0 0 {name=MI10P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2940 -450 2 1 0 {name=l253 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 2900 -420 0 0 0 {name=l254 sig_type=std_logic lab=STEP[10]}
C {lab_pin.sym} 2940 -390 2 1 0 {name=l255 sig_type=std_logic lab=open10}
C {lab_pin.sym} 2940 -420 2 1 0 {name=l256 sig_type=std_logic lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 2920 -330 0 0 {name=MI10N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2940 -360 2 1 0 {name=l257 sig_type=std_logic lab=open10}
C {lab_pin.sym} 2900 -330 0 0 0 {name=l258 sig_type=std_logic lab=STEP[10]}
C {lab_pin.sym} 2940 -300 2 1 0 {name=l259 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2940 -330 2 1 0 {name=l260 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 2780 100 0 0 {name=R2_10A[3:0] w=1e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2780 70 0 0 {name=l69 sig_type=std_logic lab=b10,n10a[2:0]}
C {lab_pin.sym} 2780 130 0 0 {name=l70 sig_type=std_logic lab=n10a[2:0],VCM}
C {sg13g2_pr/rhigh.sym} 2900 100 0 0 {name=R2_10B[19:0] w=1e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2900 70 0 0 {name=l71 sig_type=std_logic lab=b10*4,n10b[15:0]}
C {lab_pin.sym} 2900 130 0 0 {name=l72 sig_type=std_logic lab=n10b[15:0],VCM*4}
T {R2_10: 1 string of 4 and 4 of 5
56.5 kOhm, 24 units} 2740 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 -60 0 0 {name=MS11A l=0.13u w=11.41u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 -90 2 1 0 {name=l261 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 3080 -60 0 0 0 {name=l262 sig_type=std_logic lab=STEP[11]}
C {lab_pin.sym} 3120 -30 2 1 0 {name=l263 sig_type=std_logic lab=m11}
C {lab_pin.sym} 3120 -60 2 1 0 {name=l264 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 20 0 0 {name=MS11B l=0.13u w=11.41u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 -10 2 1 0 {name=l265 sig_type=std_logic lab=m11}
C {lab_pin.sym} 3080 20 0 0 0 {name=l266 sig_type=std_logic lab=STEP[11]}
C {lab_pin.sym} 3120 50 2 1 0 {name=l267 sig_type=std_logic lab=b11}
C {lab_pin.sym} 3120 20 2 1 0 {name=l268 sig_type=std_logic lab=VSS}
T {T-switch, 2 x 11.41u/0.13u ng=2 in series
Ron 146 Ohm, 0.37 % of R2_11 as before} 3080 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 -250 0 0 {name=MH11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 -280 2 1 0 {name=l269 sig_type=std_logic lab=m11}
C {lab_pin.sym} 3080 -250 0 0 0 {name=l270 sig_type=std_logic lab=open11}
C {lab_pin.sym} 3120 -220 2 1 0 {name=l271 sig_type=std_logic lab=hold}
C {lab_pin.sym} 3120 -250 2 1 0 {name=l272 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3260 -420 0 0 {name=MI11P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3280 -450 2 1 0 {name=l273 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 3240 -420 0 0 0 {name=l274 sig_type=std_logic lab=STEP[11]}
C {lab_pin.sym} 3280 -390 2 1 0 {name=l275 sig_type=std_logic lab=open11}
C {lab_pin.sym} 3280 -420 2 1 0 {name=l276 sig_type=std_logic lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 3260 -330 0 0 {name=MI11N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3280 -360 2 1 0 {name=l277 sig_type=std_logic lab=open11}
C {lab_pin.sym} 3240 -330 0 0 0 {name=l278 sig_type=std_logic lab=STEP[11]}
C {lab_pin.sym} 3280 -300 2 1 0 {name=l279 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3280 -330 2 1 0 {name=l280 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 3120 100 0 0 {name=R2_11A[5:0] w=1e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3120 70 0 0 {name=l77 sig_type=std_logic lab=b11*3,n11a[2:0]}
C {lab_pin.sym} 3120 130 0 0 {name=l78 sig_type=std_logic lab=n11a[2:0],VCM*3}
T {R2_11: 3 strings of 2 units
39.5 kOhm, 6 units} 3080 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3440 -60 0 0 {name=MS12A l=0.13u w=17.48u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3460 -90 2 1 0 {name=l281 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 3420 -60 0 0 0 {name=l282 sig_type=std_logic lab=STEP[12]}
C {lab_pin.sym} 3460 -30 2 1 0 {name=l283 sig_type=std_logic lab=m12}
C {lab_pin.sym} 3460 -60 2 1 0 {name=l284 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3440 20 0 0 {name=MS12B l=0.13u w=17.48u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3460 -10 2 1 0 {name=l285 sig_type=std_logic lab=m12}
C {lab_pin.sym} 3420 20 0 0 0 {name=l286 sig_type=std_logic lab=STEP[12]}
C {lab_pin.sym} 3460 50 2 1 0 {name=l287 sig_type=std_logic lab=b12}
C {lab_pin.sym} 3460 20 2 1 0 {name=l288 sig_type=std_logic lab=VSS}
T {T-switch, 2 x 17.48u/0.13u ng=2 in series
Ron 94 Ohm, 0.37 % of R2_12 as before} 3420 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3440 -250 0 0 {name=MH12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3460 -280 2 1 0 {name=l289 sig_type=std_logic lab=m12}
C {lab_pin.sym} 3420 -250 0 0 0 {name=l290 sig_type=std_logic lab=open12}
C {lab_pin.sym} 3460 -220 2 1 0 {name=l291 sig_type=std_logic lab=hold}
C {lab_pin.sym} 3460 -250 2 1 0 {name=l292 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -420 0 0 {name=MI12P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -450 2 1 0 {name=l293 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 3580 -420 0 0 0 {name=l294 sig_type=std_logic lab=STEP[12]}
C {lab_pin.sym} 3620 -390 2 1 0 {name=l295 sig_type=std_logic lab=open12}
C {lab_pin.sym} 3620 -420 2 1 0 {name=l296 sig_type=std_logic lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -330 0 0 {name=MI12N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -360 2 1 0 {name=l297 sig_type=std_logic lab=open12}
C {lab_pin.sym} 3580 -330 0 0 0 {name=l298 sig_type=std_logic lab=STEP[12]}
C {lab_pin.sym} 3620 -300 2 1 0 {name=l299 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3620 -330 2 1 0 {name=l300 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 3460 100 0 0 {name=R2_12A[7:0] w=1e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3460 70 0 0 {name=l83 sig_type=std_logic lab=b12*4,n12a[3:0]}
C {lab_pin.sym} 3460 130 0 0 {name=l84 sig_type=std_logic lab=n12a[3:0],VCM*4}
C {sg13g2_pr/rhigh.sym} 3580 100 0 0 {name=R2_12B[2:0] w=1e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3580 70 0 0 {name=l85 sig_type=std_logic lab=b12,n12b[1:0]}
C {lab_pin.sym} 3580 130 0 0 {name=l86 sig_type=std_logic lab=n12b[1:0],VCM}
T {R2_12: 4 strings of 2 and 1 of 3
25.4 kOhm, 11 units} 3420 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3780 -60 0 0 {name=MS13A l=0.13u w=26.85u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3800 -90 2 1 0 {name=l301 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 3760 -60 0 0 0 {name=l302 sig_type=std_logic lab=STEP[13]}
C {lab_pin.sym} 3800 -30 2 1 0 {name=l303 sig_type=std_logic lab=m13}
C {lab_pin.sym} 3800 -60 2 1 0 {name=l304 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3780 20 0 0 {name=MS13B l=0.13u w=26.85u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3800 -10 2 1 0 {name=l305 sig_type=std_logic lab=m13}
C {lab_pin.sym} 3760 20 0 0 0 {name=l306 sig_type=std_logic lab=STEP[13]}
C {lab_pin.sym} 3800 50 2 1 0 {name=l307 sig_type=std_logic lab=b13}
C {lab_pin.sym} 3800 20 2 1 0 {name=l308 sig_type=std_logic lab=VSS}
T {T-switch, 2 x 26.85u/0.13u ng=4 in series
Ron 62 Ohm, 0.37 % of R2_13 as before} 3760 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3780 -250 0 0 {name=MH13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3800 -280 2 1 0 {name=l309 sig_type=std_logic lab=m13}
C {lab_pin.sym} 3760 -250 0 0 0 {name=l310 sig_type=std_logic lab=open13}
C {lab_pin.sym} 3800 -220 2 1 0 {name=l311 sig_type=std_logic lab=hold}
C {lab_pin.sym} 3800 -250 2 1 0 {name=l312 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3940 -420 0 0 {name=MI13P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3960 -450 2 1 0 {name=l313 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 3920 -420 0 0 0 {name=l314 sig_type=std_logic lab=STEP[13]}
C {lab_pin.sym} 3960 -390 2 1 0 {name=l315 sig_type=std_logic lab=open13}
C {lab_pin.sym} 3960 -420 2 1 0 {name=l316 sig_type=std_logic lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 3940 -330 0 0 {name=MI13N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3960 -360 2 1 0 {name=l317 sig_type=std_logic lab=open13}
C {lab_pin.sym} 3920 -330 0 0 0 {name=l318 sig_type=std_logic lab=STEP[13]}
C {lab_pin.sym} 3960 -300 2 1 0 {name=l319 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3960 -330 2 1 0 {name=l320 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 3800 100 0 0 {name=R2_13A[2:0] w=1e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3800 70 0 0 {name=l91 sig_type=std_logic lab=b13*3}
C {lab_pin.sym} 3800 130 0 0 {name=l92 sig_type=std_logic lab=VCM*3}
C {sg13g2_pr/rhigh.sym} 3920 100 0 0 {name=R2_13B[1:0] w=1e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3920 70 0 0 {name=l93 sig_type=std_logic lab=b13,n13b[0:0]}
C {lab_pin.sym} 3920 130 0 0 {name=l94 sig_type=std_logic lab=n13b[0:0],VCM}
T {R2_13: 3 single units and 1 string of 2
16.9 kOhm, 5 units} 3760 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4120 -60 0 0 {name=MS14A l=0.13u w=42.01u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4140 -90 2 1 0 {name=l321 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 4100 -60 0 0 0 {name=l322 sig_type=std_logic lab=STEP[14]}
C {lab_pin.sym} 4140 -30 2 1 0 {name=l323 sig_type=std_logic lab=m14}
C {lab_pin.sym} 4140 -60 2 1 0 {name=l324 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4120 20 0 0 {name=MS14B l=0.13u w=42.01u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4140 -10 2 1 0 {name=l325 sig_type=std_logic lab=m14}
C {lab_pin.sym} 4100 20 0 0 0 {name=l326 sig_type=std_logic lab=STEP[14]}
C {lab_pin.sym} 4140 50 2 1 0 {name=l327 sig_type=std_logic lab=b14}
C {lab_pin.sym} 4140 20 2 1 0 {name=l328 sig_type=std_logic lab=VSS}
T {T-switch, 2 x 42.01u/0.13u ng=6 in series
Ron 40 Ohm, 0.37 % of R2_14 as before} 4100 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4120 -250 0 0 {name=MH14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4140 -280 2 1 0 {name=l329 sig_type=std_logic lab=m14}
C {lab_pin.sym} 4100 -250 0 0 0 {name=l330 sig_type=std_logic lab=open14}
C {lab_pin.sym} 4140 -220 2 1 0 {name=l331 sig_type=std_logic lab=hold}
C {lab_pin.sym} 4140 -250 2 1 0 {name=l332 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4280 -420 0 0 {name=MI14P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4300 -450 2 1 0 {name=l333 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 4260 -420 0 0 0 {name=l334 sig_type=std_logic lab=STEP[14]}
C {lab_pin.sym} 4300 -390 2 1 0 {name=l335 sig_type=std_logic lab=open14}
C {lab_pin.sym} 4300 -420 2 1 0 {name=l336 sig_type=std_logic lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 4280 -330 0 0 {name=MI14N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4300 -360 2 1 0 {name=l337 sig_type=std_logic lab=open14}
C {lab_pin.sym} 4260 -330 0 0 0 {name=l338 sig_type=std_logic lab=STEP[14]}
C {lab_pin.sym} 4300 -300 2 1 0 {name=l339 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4300 -330 2 1 0 {name=l340 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 4140 100 0 0 {name=R2_14A[4:0] w=1e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4140 70 0 0 {name=l99 sig_type=std_logic lab=b14*5}
C {lab_pin.sym} 4140 130 0 0 {name=l100 sig_type=std_logic lab=VCM*5}
C {sg13g2_pr/rhigh.sym} 4260 100 0 0 {name=R2_14B[1:0] w=1e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4260 70 0 0 {name=l101 sig_type=std_logic lab=b14,n14b[0:0]}
C {lab_pin.sym} 4260 130 0 0 {name=l102 sig_type=std_logic lab=n14b[0:0],VCM}
T {R2_14: 5 single units and 1 string of 2
10.8 kOhm, 7 units} 4100 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4460 -60 0 0 {name=MS15A l=0.13u w=60.68u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4480 -90 2 1 0 {name=l341 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 4440 -60 0 0 0 {name=l342 sig_type=std_logic lab=STEP[15]}
C {lab_pin.sym} 4480 -30 2 1 0 {name=l343 sig_type=std_logic lab=m15}
C {lab_pin.sym} 4480 -60 2 1 0 {name=l344 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4460 20 0 0 {name=MS15B l=0.13u w=60.68u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4480 -10 2 1 0 {name=l345 sig_type=std_logic lab=m15}
C {lab_pin.sym} 4440 20 0 0 0 {name=l346 sig_type=std_logic lab=STEP[15]}
C {lab_pin.sym} 4480 50 2 1 0 {name=l347 sig_type=std_logic lab=b15}
C {lab_pin.sym} 4480 20 2 1 0 {name=l348 sig_type=std_logic lab=VSS}
T {T-switch, 2 x 60.68u/0.13u ng=8 in series
Ron 27 Ohm, 0.37 % of R2_15 as before} 4440 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4460 -250 0 0 {name=MH15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4480 -280 2 1 0 {name=l349 sig_type=std_logic lab=m15}
C {lab_pin.sym} 4440 -250 0 0 0 {name=l350 sig_type=std_logic lab=open15}
C {lab_pin.sym} 4480 -220 2 1 0 {name=l351 sig_type=std_logic lab=hold}
C {lab_pin.sym} 4480 -250 2 1 0 {name=l352 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4620 -420 0 0 {name=MI15P l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4640 -450 2 1 0 {name=l353 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 4600 -420 0 0 0 {name=l354 sig_type=std_logic lab=STEP[15]}
C {lab_pin.sym} 4640 -390 2 1 0 {name=l355 sig_type=std_logic lab=open15}
C {lab_pin.sym} 4640 -420 2 1 0 {name=l356 sig_type=std_logic lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 4620 -330 0 0 {name=MI15N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4640 -360 2 1 0 {name=l357 sig_type=std_logic lab=open15}
C {lab_pin.sym} 4600 -330 0 0 0 {name=l358 sig_type=std_logic lab=STEP[15]}
C {lab_pin.sym} 4640 -300 2 1 0 {name=l359 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4640 -330 2 1 0 {name=l360 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rhigh.sym} 4480 100 0 0 {name=R2_15A[7:0] w=1e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4480 70 0 0 {name=l107 sig_type=std_logic lab=b15*8}
C {lab_pin.sym} 4480 130 0 0 {name=l108 sig_type=std_logic lab=VCM*8}
T {R2_15: 8 single units
7.4 kOhm, 8 units} 4440 160 0 0 0.2 0.2 {}
