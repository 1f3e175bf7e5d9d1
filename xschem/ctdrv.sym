v {xschem version=3.4.5 file_version=1.2
* ------------------------------------------------------------------------------
* ctdrv.sym  charge-transfer core switch drivers symbol
* ------------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 280 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDD dir=inout}
L 4 -100 0 -80 0 {}
T {VDD} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VSS dir=inout}
L 4 -100 20 -80 20 {}
T {VSS} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=AZI dir=in}
L 4 -100 40 -80 40 {}
T {AZI} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=AZ dir=in}
L 4 -100 60 -80 60 {}
T {AZ} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=REE dir=in}
L 4 -100 80 -80 80 {}
T {REE} -75 74 0 0 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=RE dir=in}
L 4 -100 100 -80 100 {}
T {RE} -75 94 0 0 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=X dir=in}
L 4 -100 120 -80 120 {}
T {X} -75 114 0 0 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=LS dir=in}
L 4 -100 140 -80 140 {}
T {LS} -75 134 0 0 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=RNG dir=in}
L 4 -100 160 -80 160 {}
T {RNG} -75 154 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=azi_buf dir=out}
L 4 80 0 100 0 {}
T {azi_buf} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=azi_bar dir=out}
L 4 80 20 100 20 {}
T {azi_bar} 75 14 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=az_buf dir=out}
L 4 80 40 100 40 {}
T {az_buf} 75 34 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=az_bar dir=out}
L 4 80 60 100 60 {}
T {az_bar} 75 54 0 1 0.15 0.15 {}
B 5 97.5 77.5 102.5 82.5 {name=re_buf dir=out}
L 4 80 80 100 80 {}
T {re_buf} 75 74 0 1 0.15 0.15 {}
B 5 97.5 97.5 102.5 102.5 {name=re_bar dir=out}
L 4 80 100 100 100 {}
T {re_bar} 75 94 0 1 0.15 0.15 {}
B 5 97.5 117.5 102.5 122.5 {name=ree_buf dir=out}
L 4 80 120 100 120 {}
T {ree_buf} 75 114 0 1 0.15 0.15 {}
B 5 97.5 137.5 102.5 142.5 {name=ree_bar dir=out}
L 4 80 140 100 140 {}
T {ree_bar} 75 134 0 1 0.15 0.15 {}
B 5 97.5 157.5 102.5 162.5 {name=ls_buf dir=out}
L 4 80 160 100 160 {}
T {ls_buf} 75 154 0 1 0.15 0.15 {}
B 5 97.5 177.5 102.5 182.5 {name=ls_bar dir=out}
L 4 80 180 100 180 {}
T {ls_bar} 75 174 0 1 0.15 0.15 {}
B 5 97.5 197.5 102.5 202.5 {name=x_buf dir=out}
L 4 80 200 100 200 {}
T {x_buf} 75 194 0 1 0.15 0.15 {}
B 5 97.5 217.5 102.5 222.5 {name=x_bar dir=out}
L 4 80 220 100 220 {}
T {x_bar} 75 214 0 1 0.15 0.15 {}
B 5 97.5 237.5 102.5 242.5 {name=rng_buf dir=out}
L 4 80 240 100 240 {}
T {rng_buf} 75 234 0 1 0.15 0.15 {}
B 5 97.5 257.5 102.5 262.5 {name=rng_bar dir=out}
L 4 80 260 100 260 {}
T {rng_bar} 75 254 0 1 0.15 0.15 {}
T {@symname} -40 -50 0 0 0.25 0.25 {}
T {@name} -40 -70 0 0 0.2 0.2 {}
