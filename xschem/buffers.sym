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
B 5 -142.5 -242.5 -137.5 -237.5 {name=sample dir=in}
B 5 -142.5 -222.5 -137.5 -217.5 {name=sample_top dir=in}
B 5 -142.5 -202.5 -137.5 -197.5 {name=latch dir=in}
B 5 -142.5 -162.5 -137.5 -157.5 {name=d[9] dir=in}
B 5 -142.5 -142.5 -137.5 -137.5 {name=d[8] dir=in}
B 5 -142.5 -122.5 -137.5 -117.5 {name=d[7] dir=in}
B 5 -142.5 -102.5 -137.5 -97.5 {name=d[6] dir=in}
B 5 -142.5 -82.5 -137.5 -77.5 {name=d[5] dir=in}
B 5 -142.5 -62.5 -137.5 -57.5 {name=d[4] dir=in}
B 5 -142.5 -42.5 -137.5 -37.5 {name=d[3] dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=d[2] dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=d[1] dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=d[0] dir=in}
B 5 137.5 -242.5 142.5 -237.5 {name=sample_drive dir=out}
B 5 137.5 -222.5 142.5 -217.5 {name=sample_top_drive dir=out}
B 5 137.5 -202.5 142.5 -197.5 {name=latch_drive dir=out}
B 5 137.5 -162.5 142.5 -157.5 {name=bit_p[9] dir=out}
B 5 137.5 -142.5 142.5 -137.5 {name=bit_p[8] dir=out}
B 5 137.5 -122.5 142.5 -117.5 {name=bit_p[7] dir=out}
B 5 137.5 -102.5 142.5 -97.5 {name=bit_p[6] dir=out}
B 5 137.5 -82.5 142.5 -77.5 {name=bit_p[5] dir=out}
B 5 137.5 -62.5 142.5 -57.5 {name=bit_p[4] dir=out}
B 5 137.5 -42.5 142.5 -37.5 {name=bit_p[3] dir=out}
B 5 137.5 -22.5 142.5 -17.5 {name=bit_p[2] dir=out}
B 5 137.5 -2.5 142.5 2.5 {name=bit_p[1] dir=out}
B 5 137.5 17.5 142.5 22.5 {name=bit_p[0] dir=out}
B 5 137.5 57.5 142.5 62.5 {name=bit_n[9] dir=out}
B 5 137.5 77.5 142.5 82.5 {name=bit_n[8] dir=out}
B 5 137.5 97.5 142.5 102.5 {name=bit_n[7] dir=out}
B 5 137.5 117.5 142.5 122.5 {name=bit_n[6] dir=out}
B 5 137.5 137.5 142.5 142.5 {name=bit_n[5] dir=out}
B 5 137.5 157.5 142.5 162.5 {name=bit_n[4] dir=out}
B 5 137.5 177.5 142.5 182.5 {name=bit_n[3] dir=out}
B 5 137.5 197.5 142.5 202.5 {name=bit_n[2] dir=out}
B 5 137.5 217.5 142.5 222.5 {name=bit_n[1] dir=out}
B 5 137.5 237.5 142.5 242.5 {name=bit_n[0] dir=out}
B 5 -2.5 -282.5 2.5 -277.5 {name=vdd dir=inout}
B 5 -2.5 277.5 2.5 282.5 {name=vss dir=inout}
L 4 -120 -260 120 -260 {}
L 4 120 -260 120 260 {}
L 4 120 260 -120 260 {}
L 4 -120 260 -120 -260 {}
L 4 -140 -240 -120 -240 {}
T {sample} -116 -246 0 0 0.2 0.2 {}
L 4 -140 -220 -120 -220 {}
T {sample_top} -116 -226 0 0 0.2 0.2 {}
L 4 -140 -200 -120 -200 {}
T {latch} -116 -206 0 0 0.2 0.2 {}
L 4 -140 -160 -120 -160 {}
T {d[9]} -116 -166 0 0 0.2 0.2 {}
L 4 -140 -140 -120 -140 {}
T {d[8]} -116 -146 0 0 0.2 0.2 {}
L 4 -140 -120 -120 -120 {}
T {d[7]} -116 -126 0 0 0.2 0.2 {}
L 4 -140 -100 -120 -100 {}
T {d[6]} -116 -106 0 0 0.2 0.2 {}
L 4 -140 -80 -120 -80 {}
T {d[5]} -116 -86 0 0 0.2 0.2 {}
L 4 -140 -60 -120 -60 {}
T {d[4]} -116 -66 0 0 0.2 0.2 {}
L 4 -140 -40 -120 -40 {}
T {d[3]} -116 -46 0 0 0.2 0.2 {}
L 4 -140 -20 -120 -20 {}
T {d[2]} -116 -26 0 0 0.2 0.2 {}
L 4 -140 0 -120 0 {}
T {d[1]} -116 -6 0 0 0.2 0.2 {}
L 4 -140 20 -120 20 {}
T {d[0]} -116 14 0 0 0.2 0.2 {}
L 4 140 -240 120 -240 {}
T {sample_drive} 116 -246 0 1 0.2 0.2 {}
L 4 140 -220 120 -220 {}
T {sample_top_drive} 116 -226 0 1 0.2 0.2 {}
L 4 140 -200 120 -200 {}
T {latch_drive} 116 -206 0 1 0.2 0.2 {}
L 4 140 -160 120 -160 {}
T {bit_p[9]} 116 -166 0 1 0.2 0.2 {}
L 4 140 -140 120 -140 {}
T {bit_p[8]} 116 -146 0 1 0.2 0.2 {}
L 4 140 -120 120 -120 {}
T {bit_p[7]} 116 -126 0 1 0.2 0.2 {}
L 4 140 -100 120 -100 {}
T {bit_p[6]} 116 -106 0 1 0.2 0.2 {}
L 4 140 -80 120 -80 {}
T {bit_p[5]} 116 -86 0 1 0.2 0.2 {}
L 4 140 -60 120 -60 {}
T {bit_p[4]} 116 -66 0 1 0.2 0.2 {}
L 4 140 -40 120 -40 {}
T {bit_p[3]} 116 -46 0 1 0.2 0.2 {}
L 4 140 -20 120 -20 {}
T {bit_p[2]} 116 -26 0 1 0.2 0.2 {}
L 4 140 0 120 0 {}
T {bit_p[1]} 116 -6 0 1 0.2 0.2 {}
L 4 140 20 120 20 {}
T {bit_p[0]} 116 14 0 1 0.2 0.2 {}
L 4 140 60 120 60 {}
T {bit_n[9]} 116 54 0 1 0.2 0.2 {}
L 4 140 80 120 80 {}
T {bit_n[8]} 116 74 0 1 0.2 0.2 {}
L 4 140 100 120 100 {}
T {bit_n[7]} 116 94 0 1 0.2 0.2 {}
L 4 140 120 120 120 {}
T {bit_n[6]} 116 114 0 1 0.2 0.2 {}
L 4 140 140 120 140 {}
T {bit_n[5]} 116 134 0 1 0.2 0.2 {}
L 4 140 160 120 160 {}
T {bit_n[4]} 116 154 0 1 0.2 0.2 {}
L 4 140 180 120 180 {}
T {bit_n[3]} 116 174 0 1 0.2 0.2 {}
L 4 140 200 120 200 {}
T {bit_n[2]} 116 194 0 1 0.2 0.2 {}
L 4 140 220 120 220 {}
T {bit_n[1]} 116 214 0 1 0.2 0.2 {}
L 4 140 240 120 240 {}
T {bit_n[0]} 116 234 0 1 0.2 0.2 {}
L 4 0 -280 0 -260 {}
T {vdd} 0 -258 0 0 0.2 0.2 {hcenter=true}
L 4 0 280 0 260 {}
T {vss} 0 246 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -6 0 0 0.3 0.3 {hcenter=true}
T {@name} -120 -284 0 0 0.2 0.2 {}
