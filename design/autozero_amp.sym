v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 40 -100 40 {}
L 4 100 0 120 0 {}
L 4 0 -100 0 -80 {}
L 4 -40 -100 -40 -80 {}
L 4 0 80 0 100 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=VIN dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=VREF dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=CLK dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=VOUT dir=out}
B 5 -42.5 -102.5 -37.5 -97.5 {name=IBIAS dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {@symname} -60 -10 0 0 0.2 0.2 {}
T {@name} 20 -60 0 0 0.2 0.2 {}
T {VIN} -95 -50 0 0 0.15 0.15 {}
T {VREF} -95 -10 0 0 0.15 0.15 {}
T {CLK} -95 30 0 0 0.15 0.15 {}
T {IBIAS} -55 -78 0 0 0.15 0.15 {}
T {VDD} 4 -78 0 0 0.15 0.15 {}
T {VSS} 4 65 0 0 0.15 0.15 {}
T {VOUT} 60 -12 0 0 0.15 0.15 {}
