v {xschem version=3.4.7 file_version=1.2
* Schematic source with wires, in xschem's format. make schematics keeps the W, L and nf of its devices in step with design/sizing.json and changes nothing else.
}
G {}
K {}
V {}
S {}
E {}
T {Clock buffer} -1140 -200 0 0 0.4 0.4 {}
T {Regenerative latch} -240 -200 0 0 0.4 0.4 {}
C {iopin.sym} -1240 -100 0 1 {name=p1 lab=vdd}
C {iopin.sym} -1240 600 0 1 {name=p2 lab=vss}
C {ipin.sym} -1200 250 0 0 {name=p3 lab=latch}
C {opin.sym} 720 130 0 0 {name=p4 lab=setb}
C {opin.sym} 720 70 0 0 {name=p5 lab=resetb}
C {ipin.sym} -620 340 0 0 {name=p6 lab=inp}
C {ipin.sym} -620 450 0 0 {name=p7 lab=inn}
C {sky130_fd_pr/nfet_01v8.sym} -1060 320 0 0 {name=mbuf1n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -1060 180 0 0 {name=mbuf1p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -860 320 0 0 {name=mbuf2n L=0.15 W=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -860 180 0 0 {name=mbuf2p L=0.15 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -160 0 0 1 {name=mcrossp1 L=0.5 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -340 0 0 1 {name=mreset1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -520 0 0 1 {name=mreset3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 160 0 0 0 {name=mcrossp2 L=0.5 W=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 340 0 0 0 {name=mreset2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=mreset4 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -160 200 0 1 {name=mcrossn1 L=0.5 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 160 200 0 0 {name=mcrossn2 L=0.5 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -200 340 0 0 {name=minp L=0.5 W=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 340 0 1 {name=minn L=0.5 W=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -20 520 0 0 {name=mtail L=0.15 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -300 200 0 0 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 200 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -60 340 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 60 340 0 0 {name=l4 sig_type=std_logic lab=vss}
N -1240 -100 600 -100 {}
N -1240 600 600 600 {}
N -1080 180 -1120 180 {}
N -1080 320 -1120 320 {}
N -1120 180 -1120 250 {}
N -1120 250 -1120 320 {}
N -1200 250 -1120 250 {}
N -1040 210 -1040 250 {}
N -1040 250 -1040 290 {}
N -1040 180 -1040 150 {}
N -1040 150 -1040 -100 {}
N -1040 320 -1040 350 {}
N -1040 350 -1040 600 {}
N -880 180 -920 180 {}
N -880 320 -920 320 {}
N -920 180 -920 250 {}
N -920 250 -920 320 {}
N -1040 250 -920 250 {}
N -840 210 -840 250 {}
N -840 250 -840 290 {}
N -840 180 -840 150 {}
N -840 150 -840 -100 {}
N -840 320 -840 350 {}
N -840 350 -840 600 {}
N -840 250 -720 250 {}
N -720 -60 -720 250 {}
N -720 250 -720 520 {}
N -180 0 -180 -30 {}
N -180 -30 -180 -100 {}
N -360 0 -360 -30 {}
N -360 -30 -360 -100 {}
N -540 0 -540 -30 {}
N -540 -30 -540 -100 {}
N -320 0 -280 0 {}
N -280 0 -280 -60 {}
N -500 0 -460 0 {}
N -460 0 -460 -60 {}
N 180 0 180 -30 {}
N 180 -30 180 -100 {}
N 360 0 360 -30 {}
N 360 -30 360 -100 {}
N 540 0 540 -30 {}
N 540 -30 540 -100 {}
N 320 0 280 0 {}
N 280 0 280 -60 {}
N 500 0 460 0 {}
N 460 0 460 -60 {}
N -720 -60 -460 -60 {}
N -460 -60 -280 -60 {}
N -280 -60 280 -60 {}
N 280 -60 460 -60 {}
N -140 0 -100 0 {}
N -140 200 -100 200 {}
N -100 0 -100 200 {}
N 140 0 100 0 {}
N 140 200 100 200 {}
N 100 0 100 200 {}
N -180 30 -180 130 {}
N -180 130 -180 170 {}
N -360 30 -360 130 {}
N -360 130 -180 130 {}
N -180 130 100 130 {}
N 100 130 720 130 {}
N 180 30 180 70 {}
N 180 70 180 170 {}
N 360 30 360 70 {}
N 180 70 -100 70 {}
N 180 70 360 70 {}
N 360 70 720 70 {}
N -180 200 -300 200 {}
N 180 200 300 200 {}
N -180 230 -180 270 {}
N -180 270 -180 310 {}
N -540 30 -540 270 {}
N -540 270 -180 270 {}
N -180 370 -180 410 {}
N -180 410 0 410 {}
N 180 230 180 270 {}
N 180 270 180 310 {}
N 540 30 540 270 {}
N 540 270 180 270 {}
N 180 370 180 410 {}
N 180 410 0 410 {}
N -180 340 -60 340 {}
N 180 340 60 340 {}
N -620 340 -220 340 {}
N -620 450 300 450 {}
N 300 450 300 340 {}
N 300 340 220 340 {}
N 0 490 0 410 {}
N -720 520 -40 520 {}
N 0 520 0 550 {}
N 0 550 0 600 {}
