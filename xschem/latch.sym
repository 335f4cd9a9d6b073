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
B 5 -102.5 -22.5 -97.5 -17.5 {name=inp dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=inn dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=latch dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=setb dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=resetb dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
L 4 -80 -40 80 -40 {}
L 4 80 -40 80 40 {}
L 4 80 40 -80 40 {}
L 4 -80 40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
T {inp} -76 -26 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
T {inn} -76 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {latch} -76 14 0 0 0.2 0.2 {}
L 4 100 -20 80 -20 {}
T {setb} 76 -26 0 1 0.2 0.2 {}
L 4 100 0 80 0 {}
T {resetb} 76 -6 0 1 0.2 0.2 {}
L 4 0 -60 0 -40 {}
T {vdd} 0 -38 0 0 0.2 0.2 {hcenter=true}
L 4 0 60 0 40 {}
T {vss} 0 26 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -6 0 0 0.3 0.3 {hcenter=true}
T {@name} -80 -64 0 0 0.2 0.2 {}
