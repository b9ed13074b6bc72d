v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname"
template="name=core
spiceprefix=x"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -100 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 -120 60 -100 60 {}
L 4 100 -20 120 -20 {}
L 4 100 40 120 40 {}
L 4 -40 -120 -40 -100 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=INP dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=INN dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=HOLDO dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=HOLDR dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=OUT dir=out}
B 5 -42.5 -122.5 -37.5 -117.5 {name=IBIAS dir=in}
B 5 117.5 37.5 122.5 42.5 {name=BUFBIAS dir=out}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
T {@symname} -45 -5 0 0 0.2 0.2 {}
T {@name} 20 -140 0 0 0.2 0.2 {}
T {INP} -95 -70 0 0 0.15 0.15 {}
T {INN} -95 -30 0 0 0.15 0.15 {}
T {HOLDO} -95 10 0 0 0.15 0.15 {}
T {HOLDR} -95 50 0 0 0.15 0.15 {}
T {OUT} 65 -30 0 0 0.15 0.15 {}
T {BUFBIAS} 40 30 0 0 0.15 0.15 {}
T {IBIAS} -55 -98 0 0 0.15 0.15 {}
T {VDD} 4 -98 0 0 0.15 0.15 {}
T {VSS} 4 85 0 0 0.15 0.15 {}
