v {xschem version=3.4.7 file_version=1.2
* Symbol, kept as drawn. make schematics leaves it unchanged.
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -102.5 -192.5 -97.5 -187.5 {name=vinp dir=in}
B 5 -102.5 -172.5 -97.5 -167.5 {name=vinn dir=in}
B 5 -102.5 -152.5 -97.5 -147.5 {name=vref dir=in}
B 5 -102.5 -132.5 -97.5 -127.5 {name=vcm dir=in}
B 5 -102.5 -112.5 -97.5 -107.5 {name=ibias dir=in}
B 5 -102.5 -72.5 -97.5 -67.5 {name=sample_top dir=in}
B 5 -102.5 -52.5 -97.5 -47.5 {name=sample dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=latch dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=d[9] dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=d[8] dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=d[7] dir=in}
B 5 -102.5 67.5 -97.5 72.5 {name=d[6] dir=in}
B 5 -102.5 87.5 -97.5 92.5 {name=d[5] dir=in}
B 5 -102.5 107.5 -97.5 112.5 {name=d[4] dir=in}
B 5 -102.5 127.5 -97.5 132.5 {name=d[3] dir=in}
B 5 -102.5 147.5 -97.5 152.5 {name=d[2] dir=in}
B 5 -102.5 167.5 -97.5 172.5 {name=d[1] dir=in}
B 5 -102.5 187.5 -97.5 192.5 {name=d[0] dir=in}
B 5 97.5 -192.5 102.5 -187.5 {name=outp dir=out}
B 5 97.5 -172.5 102.5 -167.5 {name=outn dir=out}
B 5 -2.5 -232.5 2.5 -227.5 {name=vdd dir=inout}
B 5 -2.5 227.5 2.5 232.5 {name=vss dir=inout}
L 4 -80 -210 80 -210 {}
L 4 80 -210 80 210 {}
L 4 80 210 -80 210 {}
L 4 -80 210 -80 -210 {}
L 4 -100 -190 -80 -190 {}
T {vinp} -76 -196 0 0 0.2 0.2 {}
L 4 -100 -170 -80 -170 {}
T {vinn} -76 -176 0 0 0.2 0.2 {}
L 4 -100 -150 -80 -150 {}
T {vref} -76 -156 0 0 0.2 0.2 {}
L 4 -100 -130 -80 -130 {}
T {vcm} -76 -136 0 0 0.2 0.2 {}
L 4 -100 -110 -80 -110 {}
T {ibias} -76 -116 0 0 0.2 0.2 {}
L 4 -100 -70 -80 -70 {}
T {sample_top} -76 -76 0 0 0.2 0.2 {}
L 4 -100 -50 -80 -50 {}
T {sample} -76 -56 0 0 0.2 0.2 {}
L 4 -100 -30 -80 -30 {}
T {latch} -76 -36 0 0 0.2 0.2 {}
L 4 -100 10 -80 10 {}
T {d[9]} -76 4 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
T {d[8]} -76 24 0 0 0.2 0.2 {}
L 4 -100 50 -80 50 {}
T {d[7]} -76 44 0 0 0.2 0.2 {}
L 4 -100 70 -80 70 {}
T {d[6]} -76 64 0 0 0.2 0.2 {}
L 4 -100 90 -80 90 {}
T {d[5]} -76 84 0 0 0.2 0.2 {}
L 4 -100 110 -80 110 {}
T {d[4]} -76 104 0 0 0.2 0.2 {}
L 4 -100 130 -80 130 {}
T {d[3]} -76 124 0 0 0.2 0.2 {}
L 4 -100 150 -80 150 {}
T {d[2]} -76 144 0 0 0.2 0.2 {}
L 4 -100 170 -80 170 {}
T {d[1]} -76 164 0 0 0.2 0.2 {}
L 4 -100 190 -80 190 {}
T {d[0]} -76 184 0 0 0.2 0.2 {}
L 4 100 -190 80 -190 {}
T {outp} 76 -196 0 1 0.2 0.2 {}
L 4 100 -170 80 -170 {}
T {outn} 76 -176 0 1 0.2 0.2 {}
L 4 0 -230 0 -210 {}
T {vdd} 0 -208 0 0 0.2 0.2 {hcenter=true}
L 4 0 230 0 210 {}
T {vss} 0 196 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -6 0 0 0.3 0.3 {hcenter=true}
T {@name} -80 -234 0 0 0.2 0.2 {}
