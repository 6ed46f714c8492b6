v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -400 0 0 {name=p1 lab=TONE}
C {ipin.sym} -500 -360 0 0 {name=p2 lab=EN_I}
C {iopin.sym} -500 -320 0 0 {name=p3 lab=VREFP}
C {iopin.sym} -500 -280 0 0 {name=p4 lab=VREFN}
C {opin.sym} -500 -240 0 0 {name=p5 lab=TOP}
C {iopin.sym} -500 -200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -500 -160 0 0 {name=p7 lab=VSS}
C {iopin.sym} -500 -120 0 0 {name=p8 lab=VCM}
T {INPUT INVERTER PAIR} -20 -480 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=MP1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 2 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -370 2 1 {name=l2 sig_type=std_logic lab=tb}
C {lab_pin.sym} -20 -400 0 0 {name=l3 sig_type=std_logic lab=TONE}
C {lab_pin.sym} 20 -400 2 1 {name=l4 sig_type=std_logic lab=VDD}
T {0.3u/0.5u: long L for leakage; TONE edges are 5 ns} 60 -394 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -290 0 0 {name=MN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -320 2 1 {name=l5 sig_type=std_logic lab=tb}
C {lab_pin.sym} 20 -260 2 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -290 0 0 {name=l7 sig_type=std_logic lab=TONE}
C {lab_pin.sym} 20 -290 2 1 {name=l8 sig_type=std_logic lab=VSS}
T {0.15u/0.13u: minimum width, L 0.13u leaks least in this kit} 60 -284 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -180 0 0 {name=MP2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -210 2 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -150 2 1 {name=l10 sig_type=std_logic lab=t}
C {lab_pin.sym} -20 -180 0 0 {name=l11 sig_type=std_logic lab=tb}
C {lab_pin.sym} 20 -180 2 1 {name=l12 sig_type=std_logic lab=VDD}
T {as MP1} 60 -174 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -70 0 0 {name=MN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -100 2 1 {name=l13 sig_type=std_logic lab=t}
C {lab_pin.sym} 20 -40 2 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -70 0 0 {name=l15 sig_type=std_logic lab=tb}
C {lab_pin.sym} 20 -70 2 1 {name=l16 sig_type=std_logic lab=VSS}
T {as MN1} 60 -64 0 0 0.2 0.2 {}
T {NON-OVERLAP, VREFP PHASE} 680 -480 0 0 0.35 0.35 {}
T {Each NAND3 waits for the other side's PMOS gate drive, the last signal to turn off,
so one gate is open before the other closes.} 680 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -360 0 0 {name=MP3 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -390 2 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 -330 2 1 {name=l18 sig_type=std_logic lab=ap}
C {lab_pin.sym} 680 -360 0 0 {name=l19 sig_type=std_logic lab=t}
C {lab_pin.sym} 720 -360 2 1 {name=l20 sig_type=std_logic lab=VDD}
T {NAND3 0.3u/0.5u: minimum load, L for leakage} 760 -354 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -250 0 0 {name=MP4 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -280 2 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 -220 2 1 {name=l22 sig_type=std_logic lab=ap}
C {lab_pin.sym} 680 -250 0 0 {name=l23 sig_type=std_logic lab=EN_I}
C {lab_pin.sym} 720 -250 2 1 {name=l24 sig_type=std_logic lab=VDD}
T {as MP3} 760 -244 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -140 0 0 {name=MP5 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -170 2 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 -110 2 1 {name=l26 sig_type=std_logic lab=ap}
C {lab_pin.sym} 680 -140 0 0 {name=l27 sig_type=std_logic lab=gnb}
C {lab_pin.sym} 720 -140 2 1 {name=l28 sig_type=std_logic lab=VDD}
T {as MP3} 760 -134 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -30 0 0 {name=MN5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -60 2 1 {name=l29 sig_type=std_logic lab=ap}
C {lab_pin.sym} 720 0 2 1 {name=l30 sig_type=std_logic lab=ap1}
C {lab_pin.sym} 680 -30 0 0 {name=l31 sig_type=std_logic lab=gnb}
C {lab_pin.sym} 720 -30 2 1 {name=l32 sig_type=std_logic lab=VSS}
T {NAND3 stack 3 x 0.3u/0.13u, feedback input on top} 760 -24 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 80 0 0 {name=MN3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 50 2 1 {name=l33 sig_type=std_logic lab=ap1}
C {lab_pin.sym} 720 110 2 1 {name=l34 sig_type=std_logic lab=ap2}
C {lab_pin.sym} 680 80 0 0 {name=l35 sig_type=std_logic lab=t}
C {lab_pin.sym} 720 80 2 1 {name=l36 sig_type=std_logic lab=VSS}
T {as MN5} 760 86 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 190 0 0 {name=MN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 160 2 1 {name=l37 sig_type=std_logic lab=ap2}
C {lab_pin.sym} 720 220 2 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 190 0 0 {name=l39 sig_type=std_logic lab=EN_I}
C {lab_pin.sym} 720 190 2 1 {name=l40 sig_type=std_logic lab=VSS}
T {EN_I at the foot of the stack: off in power-down} 760 196 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 300 0 0 {name=MP6 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 270 2 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 330 2 1 {name=l42 sig_type=std_logic lab=gp}
C {lab_pin.sym} 680 300 0 0 {name=l43 sig_type=std_logic lab=ap}
C {lab_pin.sym} 720 300 2 1 {name=l44 sig_type=std_logic lab=VDD}
T {0.5u/0.5u: long L for leakage, TONE-to-TOP delay 2 ns at slow_cold} 760 306 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 410 0 0 {name=MN6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 380 2 1 {name=l45 sig_type=std_logic lab=gp}
C {lab_pin.sym} 720 440 2 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 410 0 0 {name=l47 sig_type=std_logic lab=ap}
C {lab_pin.sym} 720 410 2 1 {name=l48 sig_type=std_logic lab=VSS}
T {0.3u/0.13u: holds gp low in power-down} 760 416 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 520 0 0 {name=MP7 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 490 2 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 550 2 1 {name=l50 sig_type=std_logic lab=gpb}
C {lab_pin.sym} 680 520 0 0 {name=l51 sig_type=std_logic lab=gp}
C {lab_pin.sym} 720 520 2 1 {name=l52 sig_type=std_logic lab=VDD}
T {0.3u/0.5u: drives only MP13 and a NAND3 input} 760 526 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 630 0 0 {name=MN7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 600 2 1 {name=l53 sig_type=std_logic lab=gpb}
C {lab_pin.sym} 720 660 2 1 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 630 0 0 {name=l55 sig_type=std_logic lab=gp}
C {lab_pin.sym} 720 630 2 1 {name=l56 sig_type=std_logic lab=VSS}
T {0.15u/0.13u: minimum, leaks all through power-down with gpb high} 760 636 0 0 0.2 0.2 {}
T {NON-OVERLAP, VREFN PHASE} 1380 -480 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -400 0 0 {name=MP8 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -430 2 1 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 -370 2 1 {name=l58 sig_type=std_logic lab=an}
C {lab_pin.sym} 1380 -400 0 0 {name=l59 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1420 -400 2 1 {name=l60 sig_type=std_logic lab=VDD}
T {as MP3} 1460 -394 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -290 0 0 {name=MP9 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -320 2 1 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 -260 2 1 {name=l62 sig_type=std_logic lab=an}
C {lab_pin.sym} 1380 -290 0 0 {name=l63 sig_type=std_logic lab=EN_I}
C {lab_pin.sym} 1420 -290 2 1 {name=l64 sig_type=std_logic lab=VDD}
T {as MP3} 1460 -284 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -180 0 0 {name=MP10 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -210 2 1 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 -150 2 1 {name=l66 sig_type=std_logic lab=an}
C {lab_pin.sym} 1380 -180 0 0 {name=l67 sig_type=std_logic lab=gpb}
C {lab_pin.sym} 1420 -180 2 1 {name=l68 sig_type=std_logic lab=VDD}
T {as MP3} 1460 -174 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -70 0 0 {name=MN10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -100 2 1 {name=l69 sig_type=std_logic lab=an}
C {lab_pin.sym} 1420 -40 2 1 {name=l70 sig_type=std_logic lab=an1}
C {lab_pin.sym} 1380 -70 0 0 {name=l71 sig_type=std_logic lab=gpb}
C {lab_pin.sym} 1420 -70 2 1 {name=l72 sig_type=std_logic lab=VSS}
T {as MN5} 1460 -64 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 40 0 0 {name=MN8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 10 2 1 {name=l73 sig_type=std_logic lab=an1}
C {lab_pin.sym} 1420 70 2 1 {name=l74 sig_type=std_logic lab=an2}
C {lab_pin.sym} 1380 40 0 0 {name=l75 sig_type=std_logic lab=tb}
C {lab_pin.sym} 1420 40 2 1 {name=l76 sig_type=std_logic lab=VSS}
T {as MN5} 1460 46 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 150 0 0 {name=MN9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 120 2 1 {name=l77 sig_type=std_logic lab=an2}
C {lab_pin.sym} 1420 180 2 1 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 150 0 0 {name=l79 sig_type=std_logic lab=EN_I}
C {lab_pin.sym} 1420 150 2 1 {name=l80 sig_type=std_logic lab=VSS}
T {as MN4} 1460 156 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 260 0 0 {name=MP11 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 230 2 1 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 290 2 1 {name=l82 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1380 260 0 0 {name=l83 sig_type=std_logic lab=an}
C {lab_pin.sym} 1420 260 2 1 {name=l84 sig_type=std_logic lab=VDD}
T {as MP6} 1460 266 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 370 0 0 {name=MN11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 340 2 1 {name=l85 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1420 400 2 1 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 370 0 0 {name=l87 sig_type=std_logic lab=an}
C {lab_pin.sym} 1420 370 2 1 {name=l88 sig_type=std_logic lab=VSS}
T {as MN6} 1460 376 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 480 0 0 {name=MP12 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 450 2 1 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 510 2 1 {name=l90 sig_type=std_logic lab=gnb}
C {lab_pin.sym} 1380 480 0 0 {name=l91 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1420 480 2 1 {name=l92 sig_type=std_logic lab=VDD}
T {as MP7} 1460 486 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 590 0 0 {name=MN12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 560 2 1 {name=l93 sig_type=std_logic lab=gnb}
C {lab_pin.sym} 1420 620 2 1 {name=l94 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 590 0 0 {name=l95 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1420 590 2 1 {name=l96 sig_type=std_logic lab=VSS}
T {as MN7} 1460 596 0 0 0.2 0.2 {}
T {TRANSMISSION GATES} 2080 -480 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -400 0 0 {name=MN13 l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -430 2 1 {name=l97 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 2120 -370 2 1 {name=l98 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 2080 -400 0 0 {name=l99 sig_type=std_logic lab=gp}
C {lab_pin.sym} 2120 -400 2 1 {name=l100 sig_type=std_logic lab=VSS}
T {2.5u/0.13u ng=2: Ron 980 Ohm at slow_cold and 0.275 V, 0.08 % of R0} 2160 -394 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -290 0 0 {name=MP13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -320 2 1 {name=l101 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 2120 -260 2 1 {name=l102 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 2080 -290 0 0 {name=l103 sig_type=std_logic lab=gpb}
C {lab_pin.sym} 2120 -290 2 1 {name=l104 sig_type=std_logic lab=VDD}
T {0.5u/0.13u: completes the CMOS gate, conducts little below 0.3 V} 2160 -284 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -180 0 0 {name=MN14 l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -210 2 1 {name=l105 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 2120 -150 2 1 {name=l106 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 2080 -180 0 0 {name=l107 sig_type=std_logic lab=gn}
C {lab_pin.sym} 2120 -180 2 1 {name=l108 sig_type=std_logic lab=VSS}
T {as MN13} 2160 -174 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -70 0 0 {name=MP14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -100 2 1 {name=l109 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 2120 -40 2 1 {name=l110 sig_type=std_logic lab=TOP}
C {lab_pin.sym} 2080 -70 0 0 {name=l111 sig_type=std_logic lab=gnb}
C {lab_pin.sym} 2120 -70 2 1 {name=l112 sig_type=std_logic lab=VDD}
T {as MP13} 2160 -64 0 0 0.2 0.2 {}
T {BALANCE BRANCH} 2680 -480 0 0 0.35 0.35 {}
T {TOPB is driven in antiphase to TOP, so RBAL returns to VCM the ladder's code-15 current with
the opposite sign. The VCM pin then carries almost no current at the tone rate, and the
references see a steady load.} 2680 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -340 0 0 {name=MN15 l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -370 2 1 {name=l113 sig_type=std_logic lab=TOPB}
C {lab_pin.sym} 2720 -310 2 1 {name=l114 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 2680 -340 0 0 {name=l115 sig_type=std_logic lab=gp}
C {lab_pin.sym} 2720 -340 2 1 {name=l116 sig_type=std_logic lab=VSS}
T {as MN13} 2760 -334 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -230 0 0 {name=MP15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -260 2 1 {name=l117 sig_type=std_logic lab=VREFN}
C {lab_pin.sym} 2720 -200 2 1 {name=l118 sig_type=std_logic lab=TOPB}
C {lab_pin.sym} 2680 -230 0 0 {name=l119 sig_type=std_logic lab=gpb}
C {lab_pin.sym} 2720 -230 2 1 {name=l120 sig_type=std_logic lab=VDD}
T {as MP13} 2760 -224 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 -120 0 0 {name=MN16 l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -150 2 1 {name=l121 sig_type=std_logic lab=TOPB}
C {lab_pin.sym} 2720 -90 2 1 {name=l122 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 2680 -120 0 0 {name=l123 sig_type=std_logic lab=gn}
C {lab_pin.sym} 2720 -120 2 1 {name=l124 sig_type=std_logic lab=VSS}
T {as MN13} 2760 -114 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -10 0 0 {name=MP16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -40 2 1 {name=l125 sig_type=std_logic lab=VREFP}
C {lab_pin.sym} 2720 20 2 1 {name=l126 sig_type=std_logic lab=TOPB}
C {lab_pin.sym} 2680 -10 0 0 {name=l127 sig_type=std_logic lab=gnb}
C {lab_pin.sym} 2720 -10 2 1 {name=l128 sig_type=std_logic lab=VDD}
T {as MP13} 2760 -4 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2700 120 0 0 {name=RBAL[20:0] w=1e-6 l=40e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 90 0 0 {name=l129 sig_type=std_logic lab=TOPB,rb[19:0]}
C {lab_pin.sym} 2700 150 0 0 {name=l130 sig_type=std_logic lab=rb[19:0],VCM}
T {21 units as R0: the ladder at code 15 is R0 plus 1/500 of it} 2760 126 0 0 0.2 0.2 {}
