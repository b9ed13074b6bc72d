v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 100 -120 100 120 {}
L 4 100 120 -100 120 {}
L 4 -100 120 -100 -120 {}
L 4 -120 0 -100 0 {}
L 4 100 -100 120 -100 {}
L 4 100 -60 120 -60 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 4 100 60 120 60 {}
L 4 100 100 120 100 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=CLK dir=in}
B 5 117.5 -102.5 122.5 -97.5 {name=PHI1 dir=out}
B 5 117.5 -62.5 122.5 -57.5 {name=PHI1B dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=PHI1E dir=out}
B 5 117.5 17.5 122.5 22.5 {name=PHI1EB dir=out}
B 5 117.5 57.5 122.5 62.5 {name=PHI2 dir=out}
B 5 117.5 97.5 122.5 102.5 {name=PHI2B dir=out}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
T {@symname} -80 -10 0 0 0.2 0.2 {}
T {@name} 20 -160 0 0 0.2 0.2 {}
T {CLK} -95 -10 0 0 0.15 0.15 {}
T {PHI1} 60 -110 0 0 0.15 0.15 {}
T {PHI1B} 55 -70 0 0 0.15 0.15 {}
T {PHI1E} 55 -30 0 0 0.15 0.15 {}
T {PHI1EB} 50 10 0 0 0.15 0.15 {}
T {PHI2} 60 50 0 0 0.15 0.15 {}
T {PHI2B} 55 90 0 0 0.15 0.15 {}
T {VDD} 4 -118 0 0 0.15 0.15 {}
T {VSS} 4 105 0 0 0.15 0.15 {}
