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
B 5 -102.5 -12.5 -97.5 -7.5 {name=in dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=sample dir=in}
B 5 97.5 -12.5 102.5 -7.5 {name=plate dir=out}
B 5 -2.5 -52.5 2.5 -47.5 {name=vdd dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=vss dir=inout}
L 4 -80 -30 80 -30 {}
L 4 80 -30 80 30 {}
L 4 80 30 -80 30 {}
L 4 -80 30 -80 -30 {}
L 4 -100 -10 -80 -10 {}
T {in} -76 -16 0 0 0.2 0.2 {}
L 4 -100 10 -80 10 {}
T {sample} -76 4 0 0 0.2 0.2 {}
L 4 100 -10 80 -10 {}
T {plate} 76 -16 0 1 0.2 0.2 {}
L 4 0 -50 0 -30 {}
T {vdd} 0 -28 0 0 0.2 0.2 {hcenter=true}
L 4 0 50 0 30 {}
T {vss} 0 16 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -6 0 0 0.3 0.3 {hcenter=true}
T {@name} -80 -54 0 0 0.2 0.2 {}
