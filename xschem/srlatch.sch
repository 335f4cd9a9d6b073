v {xschem version=3.4.7 file_version=1.2
* Schematic source with wires, in xschem's format. make schematics keeps the W, L and nf of its devices in step with design/sizing.json and changes nothing else.
}
G {}
K {}
V {}
S {}
E {}
T {Input buffers} -60 -180 0 0 0.4 0.4 {}
T {NAND SR latch} 640 -180 0 0 0.4 0.4 {}
C {iopin.sym} -240 -80 0 1 {name=p1 lab=vdd}
C {iopin.sym} -240 580 0 1 {name=p2 lab=vss}
C {ipin.sym} -100 70 0 0 {name=p3 lab=setb}
C {ipin.sym} -100 430 0 0 {name=p4 lab=resetb}
C {opin.sym} 1380 150 0 0 {name=p5 lab=q}
C {opin.sym} 1380 60 0 0 {name=p6 lab=qb}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=msetb1p L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 140 0 0 {name=msetb1n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=msetb2p L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 140 0 0 {name=msetb2n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 0 360 0 0 {name=mresetb1p L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=mresetb1n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 360 0 0 {name=mresetb2p L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=mresetb2n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 440 0 0 0 {name=mq_p1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 660 0 0 1 {name=mq_p2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 620 220 0 0 {name=mq_n1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 660 340 0 1 {name=mq_n2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1240 0 0 1 {name=mqb_p1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1020 0 0 0 {name=mqb_p2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1060 220 0 1 {name=mqb_n1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1020 340 0 0 {name=mqb_n2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 220 0 1 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 960 220 0 0 {name=l2 sig_type=std_logic lab=vss}
N -240 -80 1240 -80 {}
N -240 580 -200 580 {}
N -200 580 1240 580 {}
N -240 -80 -240 280 {}
N -240 280 220 280 {}
N -200 580 -200 220 {}
N -200 220 220 220 {}
N -20 0 -60 0 {}
N -20 140 -60 140 {}
N -60 0 -60 70 {}
N -60 70 -60 140 {}
N -100 70 -60 70 {}
N 20 30 20 70 {}
N 20 70 20 110 {}
N 20 0 20 -30 {}
N 20 -30 20 -80 {}
N 20 140 20 170 {}
N 20 170 20 220 {}
N 180 0 140 0 {}
N 180 140 140 140 {}
N 140 0 140 70 {}
N 140 70 140 140 {}
N 20 70 140 70 {}
N 220 30 220 70 {}
N 220 70 220 110 {}
N 220 0 220 -30 {}
N 220 -30 220 -80 {}
N 220 140 220 170 {}
N 220 170 220 220 {}
N -20 360 -60 360 {}
N -20 500 -60 500 {}
N -60 360 -60 430 {}
N -60 430 -60 500 {}
N -100 430 -60 430 {}
N 20 390 20 430 {}
N 20 430 20 470 {}
N 20 360 20 330 {}
N 20 330 20 280 {}
N 20 500 20 530 {}
N 20 530 20 580 {}
N 180 360 140 360 {}
N 180 500 140 500 {}
N 140 360 140 430 {}
N 140 430 140 500 {}
N 20 430 140 430 {}
N 220 390 220 430 {}
N 220 430 220 470 {}
N 220 360 220 330 {}
N 220 330 220 280 {}
N 220 500 220 530 {}
N 220 530 220 580 {}
N 460 0 460 -30 {}
N 460 -30 460 -80 {}
N 640 0 640 -30 {}
N 640 -30 640 -80 {}
N 640 340 640 370 {}
N 640 370 640 580 {}
N 640 220 720 220 {}
N 460 30 460 60 {}
N 460 60 640 60 {}
N 640 30 640 60 {}
N 640 60 640 150 {}
N 640 150 640 190 {}
N 640 250 640 310 {}
N 680 0 780 0 {}
N 680 340 780 340 {}
N 780 0 780 100 {}
N 780 100 780 340 {}
N 420 0 380 0 {}
N 600 220 380 220 {}
N 1220 0 1220 -30 {}
N 1220 -30 1220 -80 {}
N 1040 0 1040 -30 {}
N 1040 -30 1040 -80 {}
N 1040 340 1040 370 {}
N 1040 370 1040 580 {}
N 1040 220 960 220 {}
N 1220 30 1220 60 {}
N 1220 60 1040 60 {}
N 1040 30 1040 60 {}
N 1040 60 1040 100 {}
N 1040 100 1040 190 {}
N 1040 250 1040 310 {}
N 1000 0 900 0 {}
N 1000 340 900 340 {}
N 900 0 900 150 {}
N 900 150 900 340 {}
N 1260 0 1300 0 {}
N 1080 220 1300 220 {}
N 380 0 380 70 {}
N 380 70 380 220 {}
N 220 70 380 70 {}
N 220 430 1300 430 {}
N 1300 0 1300 220 {}
N 1300 220 1300 430 {}
N 640 150 900 150 {}
N 900 150 1380 150 {}
N 1040 100 780 100 {}
N 1220 60 1380 60 {}
