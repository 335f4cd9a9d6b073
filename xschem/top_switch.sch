v {xschem version=3.4.7 file_version=1.2
* Schematic source with wires, in xschem's format. make schematics keeps the W, L and nf of its devices in step with design/sizing.json and changes nothing else.
}
G {}
K {}
V {}
S {}
E {}
T {Top-plate switch} 140 -270 0 0 0.5 0.5 {}
T {holds the top plate at vcm while sample_top is high} 140 -225 0 0 0.3 0.3 {}
N 140 -100 320 -100 {}
N 140 300 220 300 {}
N 140 680 320 680 {}
N 220 0 220 300 {}
N 220 0 280 0 {}
N 220 300 220 580 {}
N 220 580 280 580 {}
N 320 -100 320 -30 {}
N 320 -100 680 -100 {}
N 320 -30 320 0 {}
N 320 30 320 300 {}
N 320 300 320 550 {}
N 320 300 440 300 {}
N 320 580 320 610 {}
N 320 610 320 680 {}
N 320 680 680 680 {}
N 440 -160 440 300 {}
N 440 -160 1290 -160 {}
N 440 300 580 300 {}
N 580 0 580 300 {}
N 580 0 640 0 {}
N 580 300 580 580 {}
N 580 580 640 580 {}
N 680 -100 680 -30 {}
N 680 -30 680 0 {}
N 680 30 680 500 {}
N 680 500 680 550 {}
N 680 500 1290 500 {}
N 680 580 680 610 {}
N 680 610 680 680 {}
N 1130 300 1200 300 {}
N 1200 180 1200 300 {}
N 1200 180 1260 180 {}
N 1200 300 1200 420 {}
N 1200 420 1260 420 {}
N 1290 -160 1290 140 {}
N 1290 180 1290 270 {}
N 1290 330 1290 420 {}
N 1290 460 1290 500 {}
N 1320 180 1380 180 {}
N 1320 420 1380 420 {}
N 1380 180 1380 300 {}
N 1380 300 1380 420 {}
N 1380 300 1520 300 {}
C {ipin.sym} 140 300 0 0 {name=p1 lab=sample_top}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=mp_hold_p L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 580 0 0 {name=mn_hold_p L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 660 0 0 0 {name=mp_hold_n L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 660 580 0 0 {name=mn_hold_n L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {iopin.sym} 140 -100 0 1 {name=p2 lab=vdd}
C {iopin.sym} 140 680 0 1 {name=p3 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1290 160 3 1 {name=mgate_p L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1290 440 1 1 {name=mgate_n L=0.15 W=7.76 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1290 270 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1290 330 0 1 {name=l2 sig_type=std_logic lab=vss}
C {ipin.sym} 1130 300 0 0 {name=p4 lab=vcm}
C {opin.sym} 1520 300 0 0 {name=p5 lab=top}
