v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -70 -20 70 120 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=VDD dir=inout}
L 4 -90 0 -70 0 {}
T {VDD} -65 -6 0 0 0.15 0.15 {}
B 5 -92.5 17.5 -87.5 22.5 {name=VSS dir=inout}
L 4 -90 20 -70 20 {}
T {VSS} -65 14 0 0 0.15 0.15 {}
B 5 -92.5 37.5 -87.5 42.5 {name=OP dir=in}
L 4 -90 40 -70 40 {}
T {OP} -65 34 0 0 0.15 0.15 {}
B 5 -92.5 57.5 -87.5 62.5 {name=ON dir=in}
L 4 -90 60 -70 60 {}
T {ON} -65 54 0 0 0.15 0.15 {}
B 5 -92.5 77.5 -87.5 82.5 {name=ST dir=in}
L 4 -90 80 -70 80 {}
T {ST} -65 74 0 0 0.15 0.15 {}
B 5 -92.5 97.5 -87.5 102.5 {name=NB dir=in}
L 4 -90 100 -70 100 {}
T {NB} -65 94 0 0 0.15 0.15 {}
B 5 87.5 -2.5 92.5 2.5 {name=OVL dir=out}
L 4 70 0 90 0 {}
T {OVL} 65 -6 0 1 0.15 0.15 {}
T {@symname} -50 -40 0 0 0.25 0.25 {}
T {@name} -50 -60 0 0 0.2 0.2 {}
