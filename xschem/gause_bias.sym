v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 80 -80 80 80 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=IBIAS dir=in}
L 4 -100 -60 -80 -60 {}
T {IBIAS} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=EN dir=in}
L 4 -100 -40 -80 -40 {}
T {EN} -75 -46 0 0 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=IBP dir=out}
L 4 80 -60 100 -60 {}
T {IBP} 75 -66 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=PD dir=out}
L 4 80 -40 100 -40 {}
T {PD} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=EN_I dir=out}
L 4 80 -20 100 -20 {}
T {EN_I} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=VDDL dir=out}
L 4 80 0 100 0 {}
T {VDDL} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=RDY dir=out}
L 4 80 20 100 20 {}
T {RDY} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=VDD dir=inout}
L 4 80 40 100 40 {}
T {VDD} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=VSS dir=inout}
L 4 80 60 100 60 {}
T {VSS} 75 54 0 1 0.2 0.2 {}
T {@symname} -80 -105 0 0 0.25 0.25 {}
T {@name} -80 85 0 0 0.2 0.2 {}
