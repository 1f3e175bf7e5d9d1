v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -70 -20 70 340 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=VDD dir=inout}
L 4 -90 0 -70 0 {}
T {VDD} -65 -6 0 0 0.15 0.15 {}
B 5 -92.5 17.5 -87.5 22.5 {name=VSS dir=inout}
L 4 -90 20 -70 20 {}
T {VSS} -65 14 0 0 0.15 0.15 {}
B 5 -92.5 37.5 -87.5 42.5 {name=VCM dir=in}
L 4 -90 40 -70 40 {}
T {VCM} -65 34 0 0 0.15 0.15 {}
B 5 -92.5 57.5 -87.5 62.5 {name=VOUTP dir=in}
L 4 -90 60 -70 60 {}
T {VOUTP} -65 54 0 0 0.15 0.15 {}
B 5 -92.5 77.5 -87.5 82.5 {name=VOUTN dir=in}
L 4 -90 80 -70 80 {}
T {VOUTN} -65 74 0 0 0.15 0.15 {}
B 5 87.5 -2.5 92.5 2.5 {name=TOPP dir=inout}
L 4 70 0 90 0 {}
T {TOPP} 65 -6 0 1 0.15 0.15 {}
B 5 87.5 17.5 92.5 22.5 {name=TOPN dir=inout}
L 4 70 20 90 20 {}
T {TOPN} 65 14 0 1 0.15 0.15 {}
B 5 87.5 57.5 92.5 62.5 {name=OUTP dir=inout}
L 4 70 60 90 60 {}
T {OUTP} 65 54 0 1 0.15 0.15 {}
B 5 87.5 77.5 92.5 82.5 {name=OUTN dir=inout}
L 4 70 80 90 80 {}
T {OUTN} 65 74 0 1 0.15 0.15 {}
B 5 -92.5 177.5 -87.5 182.5 {name=TREA dir=in}
L 4 -90 180 -70 180 {}
T {TREA} -65 174 0 0 0.15 0.15 {}
B 5 -92.5 197.5 -87.5 202.5 {name=TRA dir=in}
L 4 -90 200 -70 200 {}
T {TRA} -65 194 0 0 0.15 0.15 {}
B 5 -92.5 217.5 -87.5 222.5 {name=HDEA dir=in}
L 4 -90 220 -70 220 {}
T {HDEA} -65 214 0 0 0.15 0.15 {}
B 5 -92.5 237.5 -87.5 242.5 {name=HDA dir=in}
L 4 -90 240 -70 240 {}
T {HDA} -65 234 0 0 0.15 0.15 {}
B 5 -92.5 257.5 -87.5 262.5 {name=TREB dir=in}
L 4 -90 260 -70 260 {}
T {TREB} -65 254 0 0 0.15 0.15 {}
B 5 -92.5 277.5 -87.5 282.5 {name=TRB dir=in}
L 4 -90 280 -70 280 {}
T {TRB} -65 274 0 0 0.15 0.15 {}
B 5 -92.5 297.5 -87.5 302.5 {name=HDEB dir=in}
L 4 -90 300 -70 300 {}
T {HDEB} -65 294 0 0 0.15 0.15 {}
B 5 -92.5 317.5 -87.5 322.5 {name=HDB dir=in}
L 4 -90 320 -70 320 {}
T {HDB} -65 314 0 0 0.15 0.15 {}
T {@symname} -50 -40 0 0 0.25 0.25 {}
T {@name} -50 -60 0 0 0.2 0.2 {}
