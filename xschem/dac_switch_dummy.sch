v {xschem version=3.4.7 file_version=1.2
* Schematic source with wires, in xschem's format. make schematics keeps the W, L and nf of its devices in step with design/sizing.json and changes nothing else.
}
G {}
K {}
V {}
S {}
E {}
T {DAC switch of the LSB dummy} 180 -320 0 0 0.5 0.5 {}
T {input gate and ground switch on the plate, with their break-before-make decode} 180 -280 0 0 0.3 0.3 {}
N 180 -100 320 -100 {}
N 280 0 280 580 {}
N 280 580 280 720 {}
N 280 580 480 580 {}
N 280 720 1680 720 {}
N 320 -100 320 -30 {}
N 320 -100 520 -100 {}
N 320 -30 320 0 {}
N 320 30 320 60 {}
N 320 60 520 60 {}
N 520 -100 520 -30 {}
N 520 -100 780 -100 {}
N 520 -30 520 0 {}
N 520 30 520 60 {}
N 520 60 520 300 {}
N 520 300 520 450 {}
N 520 300 660 300 {}
N 520 480 640 480 {}
N 520 510 520 550 {}
N 520 580 520 610 {}
N 520 610 520 680 {}
N 520 680 780 680 {}
N 660 -200 660 300 {}
N 660 -200 1800 -200 {}
N 660 300 680 300 {}
N 680 0 680 300 {}
N 680 0 740 0 {}
N 680 300 680 580 {}
N 680 580 740 580 {}
N 780 -100 780 -30 {}
N 780 -100 1120 -100 {}
N 780 -30 780 0 {}
N 780 30 780 300 {}
N 780 300 780 550 {}
N 780 300 900 300 {}
N 780 580 780 610 {}
N 780 610 780 680 {}
N 780 680 1120 680 {}
N 900 -180 900 300 {}
N 900 -180 1780 -180 {}
N 900 300 1000 300 {}
N 1000 0 1000 300 {}
N 1000 0 1080 0 {}
N 1000 300 1000 580 {}
N 1000 580 1080 580 {}
N 1120 -100 1120 -30 {}
N 1120 -100 1560 -100 {}
N 1120 -30 1120 0 {}
N 1120 30 1120 70 {}
N 1120 100 1240 100 {}
N 1120 130 1120 300 {}
N 1120 300 1120 520 {}
N 1120 300 1420 300 {}
N 1120 520 1120 550 {}
N 1120 520 1360 520 {}
N 1120 580 1120 610 {}
N 1120 610 1120 680 {}
N 1120 680 1360 680 {}
N 1360 520 1360 550 {}
N 1360 580 1360 610 {}
N 1360 610 1360 680 {}
N 1360 680 1560 680 {}
N 1420 -160 1420 300 {}
N 1420 -160 1760 -160 {}
N 1420 300 1460 300 {}
N 1460 0 1460 300 {}
N 1460 0 1520 0 {}
N 1460 300 1460 580 {}
N 1460 580 1520 580 {}
N 1560 -100 1560 -30 {}
N 1560 -30 1560 0 {}
N 1560 30 1560 300 {}
N 1560 300 1560 550 {}
N 1560 300 1680 300 {}
N 1560 580 1560 610 {}
N 1560 610 1560 680 {}
N 1560 680 2160 680 {}
N 1680 300 1680 720 {}
N 1760 -160 1760 580 {}
N 1760 580 2120 580 {}
N 1780 -180 1780 500 {}
N 1780 500 2070 500 {}
N 1800 -200 1800 100 {}
N 1800 100 2070 100 {}
N 1910 300 1980 300 {}
N 1980 180 1980 300 {}
N 1980 180 2040 180 {}
N 1980 300 1980 420 {}
N 1980 420 2040 420 {}
N 2070 100 2070 140 {}
N 2070 180 2070 270 {}
N 2070 330 2070 420 {}
N 2070 460 2070 500 {}
N 2100 180 2160 180 {}
N 2100 420 2160 420 {}
N 2160 180 2160 300 {}
N 2160 300 2160 420 {}
N 2160 300 2300 300 {}
N 2160 420 2160 550 {}
N 2160 580 2160 610 {}
N 2160 610 2160 680 {}
N 2160 680 2300 680 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=mp_sample_p_b L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=mp_sample_p_a L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 480 0 0 {name=mn_sample_p_a L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 580 0 0 {name=mn_sample_p_b L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 480 0 1 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 0 0 0 {name=l2 sig_type=std_logic lab=sample}
C {ipin.sym} 480 480 0 0 {name=p1 lab=sample}
C {sky130_fd_pr/pfet_01v8.sym} 760 0 0 0 {name=mp_sample_n L=0.15 W=0.65 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 760 580 0 0 {name=mn_sample_n L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=mp_ground_on_b L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1100 100 0 0 {name=mp_ground_on_a L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 580 0 0 {name=mn_ground_on_b L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1340 580 0 0 {name=mn_ground_on_a L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1240 100 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 100 0 0 {name=l4 sig_type=std_logic lab=sample}
C {lab_pin.sym} 1320 580 0 0 {name=l5 sig_type=std_logic lab=sample}
C {sky130_fd_pr/pfet_01v8.sym} 1540 0 0 0 {name=mp_ground_b L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1540 580 0 0 {name=mn_ground_b L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {iopin.sym} 180 -100 0 1 {name=p2 lab=vdd}
C {iopin.sym} 2300 680 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2140 580 0 0 {name=mground L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2070 160 3 1 {name=mgate_p L=0.15 W=2.9 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2070 440 1 1 {name=mgate_n L=0.15 W=0.88 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2070 270 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2070 330 0 1 {name=l7 sig_type=std_logic lab=vss}
C {ipin.sym} 1910 300 0 0 {name=p4 lab=in}
C {opin.sym} 2300 300 0 0 {name=p5 lab=plate}
