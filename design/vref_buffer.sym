v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 -60 80 {}
L 4 -60 -80 80 0 {}
L 4 -60 80 80 0 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 40 -60 40 {}
L 4 80 0 100 0 {}
L 4 0 -80 0 -46 {}
L 4 0 46 0 80 {}
L 4 -20 -80 -20 -57 {}
L 4 -52 -40 -44 -40 {}
L 4 -52 40 -44 40 {}
L 4 -48 36 -48 44 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=INN dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=INP dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=out}
B 5 -22.5 -82.5 -17.5 -77.5 {name=IBIAS dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {@symname} -50 -10 0 0 0.2 0.2 {}
T {@name} 20 -40 0 0 0.2 0.2 {}
T {INN} -56 -50 0 0 0.15 0.15 {}
T {INP} -56 30 0 0 0.15 0.15 {}
T {IBIAS} -45 -78 0 0 0.15 0.15 {}
T {VDD} 4 -78 0 0 0.15 0.15 {}
T {VSS} 4 65 0 0 0.15 0.15 {}
T {OUT} 60 -12 0 0 0.15 0.15 {}
