v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -340 -160 0 0 0.3 0.3 {}
T {RDIVIDER AND RREF} -40 -160 0 0 0.3 0.3 {}
T {20 units of 5 kOhm each, W/L 2u/38.42u.
One geometry for both, interdigitated.
Rref/Rdivider 3-sigma 0.18 %} -40 60 0 0 0.2 0.2 {}
T {LOOPBACK SWITCHES} 380 -160 0 0 0.3 0.3 {}
T {NMOS 12u/0.13u: Ron 120 Ohm
at slow_cold, 0.12 % of Rref} 500 -40 0 0 0.2 0.2 {}
T {NMOS 1u/0.13u: Ron 1.2 kOhm
at slow_cold into the 10 MOhm
tester load, 0.01 %} 500 180 0 0 0.2 0.2 {}
T {PMOS 0.5u/0.13u: near cut-off at 0.2 V,
kept small to limit well leakage} 780 -40 0 0 0.2 0.2 {}
T {PMOS 0.5u/0.13u: as above} 780 180 0 0 0.2 0.2 {}
T {GATE INVERTER} 380 360 0 0 0.3 0.3 {}
T {PMOS 0.15u/1u and a stack of two
minimum NMOS hold the inverter under
0.15 nA at fast_hot. Longer NMOS leak
more in this kit, so the stack keeps
L at 0.13u.} 500 420 0 0 0.2 0.2 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=DRV}
C {iopin.sym} -320 -60 0 1 {name=p2 lab=ELEC}
C {iopin.sym} -320 -20 0 1 {name=p3 lab=ATEST}
C {ipin.sym} -300 20 0 0 {name=p4 lab=VCM}
C {ipin.sym} -300 60 0 0 {name=p5 lab=TEST_EN}
C {iopin.sym} -320 100 0 1 {name=p6 lab=VDD}
C {iopin.sym} -320 140 0 1 {name=p7 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RDIV[19:0]
w=2e-6
l=38.42e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 -30 0 0 {name=l_RDIV_t lab=DRV,DIV[18:0]}
C {lab_pin.sym} 0 30 0 0 {name=l_RDIV_b lab=DIV[18:0],ELEC}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=RREF[19:0]
w=2e-6
l=38.42e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 -30 0 0 {name=l_RREF_t lab=ELEC,REF[18:0]}
C {lab_pin.sym} 200 30 0 0 {name=l_RREF_b lab=REF[18:0],REF_FOOT}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MN_REF
l=0.13u
w=12u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 -30 0 1 {name=l_MN_REF_t lab=REF_FOOT}
C {lab_pin.sym} 400 0 0 0 {name=l_MN_REF_g lab=TEST_EN}
C {lab_pin.sym} 440 0 0 1 {name=l_MN_REF_b lab=VSS}
C {lab_pin.sym} 440 30 0 1 {name=l_MN_REF_u lab=VCM}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MP_REF
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 -30 0 1 {name=l_MP_REF_t lab=REF_FOOT}
C {lab_pin.sym} 680 0 0 0 {name=l_MP_REF_g lab=TEST_EN_N}
C {lab_pin.sym} 720 0 0 1 {name=l_MP_REF_b lab=VDD}
C {lab_pin.sym} 720 30 0 1 {name=l_MP_REF_u lab=VCM}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 220 0 0 {name=MN_TEST
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 190 0 1 {name=l_MN_TEST_t lab=ELEC}
C {lab_pin.sym} 400 220 0 0 {name=l_MN_TEST_g lab=TEST_EN}
C {lab_pin.sym} 440 220 0 1 {name=l_MN_TEST_b lab=VSS}
C {lab_pin.sym} 440 250 0 1 {name=l_MN_TEST_u lab=ATEST}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 220 0 0 {name=MP_TEST
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 190 0 1 {name=l_MP_TEST_t lab=ELEC}
C {lab_pin.sym} 680 220 0 0 {name=l_MP_TEST_g lab=TEST_EN_N}
C {lab_pin.sym} 720 220 0 1 {name=l_MP_TEST_b lab=VDD}
C {lab_pin.sym} 720 250 0 1 {name=l_MP_TEST_u lab=ATEST}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 440 0 0 {name=MP_INV
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 410 0 1 {name=l_MP_INV_t lab=VDD}
C {lab_pin.sym} 400 440 0 0 {name=l_MP_INV_g lab=TEST_EN}
C {lab_pin.sym} 440 440 0 1 {name=l_MP_INV_b lab=VDD}
C {lab_pin.sym} 440 470 0 1 {name=l_MP_INV_u lab=TEST_EN_N}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 540 0 0 {name=MN_INV1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 510 0 1 {name=l_MN_INV1_t lab=TEST_EN_N}
C {lab_pin.sym} 400 540 0 0 {name=l_MN_INV1_g lab=TEST_EN}
C {lab_pin.sym} 440 540 0 1 {name=l_MN_INV1_b lab=VSS}
C {lab_pin.sym} 440 570 0 1 {name=l_MN_INV1_u lab=INV_STACK}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 640 0 0 {name=MN_INV2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 610 0 1 {name=l_MN_INV2_t lab=INV_STACK}
C {lab_pin.sym} 400 640 0 0 {name=l_MN_INV2_g lab=TEST_EN}
C {lab_pin.sym} 440 640 0 1 {name=l_MN_INV2_b lab=VSS}
C {lab_pin.sym} 440 670 0 1 {name=l_MN_INV2_u lab=VSS}
