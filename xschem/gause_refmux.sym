v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 80 -70 80 90 {}
L 4 80 90 -80 90 {}
L 4 -80 90 -80 -70 {}
L 4 -100 -50 -80 -50 {}
L 4 80 -50 100 -50 {}
L 4 80 -10 100 -10 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 30 -80 30 {}
L 4 0 -90 0 -70 {}
L 4 0 90 0 110 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=DRV dir=in}
B 5 97.5 -52.5 102.5 -47.5 {name=ELEC dir=inout}
B 5 97.5 -12.5 102.5 -7.5 {name=ATEST dir=inout}
B 5 -102.5 -12.5 -97.5 -7.5 {name=VCM dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=TEST_EN dir=in}
B 5 -2.5 -92.5 2.5 -87.5 {name=VDD dir=inout}
B 5 -2.5 107.5 2.5 112.5 {name=VSS dir=inout}
T {@symname} -60 -100 0 0 0.2 0.2 {}
T {@name} -60 95 0 0 0.2 0.2 {}
T {DRV} -75 -57 0 0 0.15 0.15 {}
T {ELEC} 75 -57 0 1 0.15 0.15 {}
T {ATEST} 75 -17 0 1 0.15 0.15 {}
T {VCM} -75 -17 0 0 0.15 0.15 {}
T {TEST_EN} -75 23 0 0 0.15 0.15 {}
T {VDD} 5 -67 0 0 0.15 0.15 {}
T {VSS} 5 72 0 0 0.15 0.15 {}
