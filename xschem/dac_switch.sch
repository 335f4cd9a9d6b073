v {xschem version=3.4.7 file_version=1.2
* Schematic source with wires, in xschem's format. make schematics keeps the W, L and nf of its devices in step with design/sizing.json and changes nothing else.
* Its devices carry the sizes of group msb16. make schematics writes the sized copy of every group (dac_switch_msb16.sch to dac_switch_lsb1.sch) from it.
}
G {}
K {}
V {}
S {}
E {}
T {DAC switch} 180 -360 0 0 0.5 0.5 {}
T {input gate, ground and vref switches on the plate, with their break-before-make decode} 180 -320 0 0 0.3 0.3 {}
T {devices sized for group msb16} 180 -290 0 0 0.3 0.3 {}
N 180 -100 320 -100 {}
N 280 0 280 580 {}
N 280 580 280 740 {}
N 280 580 680 580 {}
N 280 740 4060 740 {}
N 320 -100 320 -30 {}
N 320 -100 520 -100 {}
N 320 -30 320 0 {}
N 320 30 320 60 {}
N 320 60 520 60 {}
N 480 0 480 480 {}
N 480 480 480 720 {}
N 480 480 680 480 {}
N 480 720 2900 720 {}
N 520 -100 520 -30 {}
N 520 -100 720 -100 {}
N 520 -30 520 0 {}
N 520 30 520 60 {}
N 520 60 720 60 {}
N 720 -100 720 -30 {}
N 720 -100 1020 -100 {}
N 720 -30 720 0 {}
N 720 30 720 60 {}
N 720 60 720 300 {}
N 720 300 720 350 {}
N 720 300 860 300 {}
N 720 380 840 380 {}
N 720 410 720 450 {}
N 720 480 840 480 {}
N 720 510 720 550 {}
N 720 580 720 610 {}
N 720 610 720 680 {}
N 720 680 1020 680 {}
N 860 -200 860 300 {}
N 860 -200 4480 -200 {}
N 860 300 920 300 {}
N 920 0 920 300 {}
N 920 0 980 0 {}
N 920 300 920 580 {}
N 920 580 980 580 {}
N 1020 -100 1020 -30 {}
N 1020 -100 1360 -100 {}
N 1020 -30 1020 0 {}
N 1020 30 1020 300 {}
N 1020 300 1020 550 {}
N 1020 300 1140 300 {}
N 1020 580 1020 610 {}
N 1020 610 1020 680 {}
N 1020 680 1360 680 {}
N 1140 -180 1140 300 {}
N 1140 -180 4460 -180 {}
N 1140 300 1240 300 {}
N 1240 0 1240 300 {}
N 1240 0 1320 0 {}
N 1240 300 1240 580 {}
N 1240 580 1320 580 {}
N 1360 -100 1360 -30 {}
N 1360 -100 1800 -100 {}
N 1360 -30 1360 0 {}
N 1360 30 1360 70 {}
N 1360 100 1480 100 {}
N 1360 130 1360 300 {}
N 1360 300 1360 520 {}
N 1360 300 1660 300 {}
N 1360 520 1360 550 {}
N 1360 520 1600 520 {}
N 1360 580 1360 610 {}
N 1360 610 1360 680 {}
N 1360 680 1600 680 {}
N 1600 520 1600 550 {}
N 1600 580 1600 610 {}
N 1600 610 1600 680 {}
N 1600 680 1800 680 {}
N 1660 -140 1660 300 {}
N 1660 -140 3120 -140 {}
N 1660 300 1700 300 {}
N 1700 0 1700 300 {}
N 1700 0 1760 0 {}
N 1700 300 1700 580 {}
N 1700 580 1760 580 {}
N 1800 -100 1800 -30 {}
N 1800 -100 2040 -100 {}
N 1800 -30 1800 0 {}
N 1800 30 1800 300 {}
N 1800 300 1800 550 {}
N 1800 300 1960 300 {}
N 1800 580 1800 610 {}
N 1800 610 1800 680 {}
N 1800 680 2040 680 {}
N 1960 200 1960 300 {}
N 1960 200 2000 200 {}
N 1960 300 1960 580 {}
N 1960 580 2000 580 {}
N 2040 -100 2040 -30 {}
N 2040 -100 2780 -100 {}
N 2040 -30 2040 0 {}
N 2040 30 2040 70 {}
N 2040 100 2160 100 {}
N 2040 130 2040 170 {}
N 2040 200 2160 200 {}
N 2040 230 2040 300 {}
N 2040 300 2040 520 {}
N 2040 300 2620 300 {}
N 2040 520 2040 550 {}
N 2040 520 2240 520 {}
N 2040 580 2040 610 {}
N 2040 610 2040 680 {}
N 2040 680 2240 680 {}
N 2080 0 2540 0 {}
N 2240 520 2240 550 {}
N 2240 520 2440 520 {}
N 2240 580 2240 610 {}
N 2240 610 2240 680 {}
N 2240 680 2440 680 {}
N 2440 520 2440 550 {}
N 2440 580 2440 610 {}
N 2440 610 2440 680 {}
N 2440 680 2780 680 {}
N 2480 580 2540 580 {}
N 2540 0 2540 580 {}
N 2540 580 2540 760 {}
N 2540 760 4360 760 {}
N 2620 -160 2620 300 {}
N 2620 -160 4440 -160 {}
N 2620 300 2680 300 {}
N 2680 0 2680 300 {}
N 2680 0 2740 0 {}
N 2680 300 2680 580 {}
N 2680 580 2740 580 {}
N 2780 -100 2780 -30 {}
N 2780 -100 3020 -100 {}
N 2780 -30 2780 0 {}
N 2780 30 2780 300 {}
N 2780 300 2780 550 {}
N 2780 300 2900 300 {}
N 2780 580 2780 610 {}
N 2780 610 2780 680 {}
N 2780 680 3420 680 {}
N 2900 300 2900 720 {}
N 2900 300 2980 300 {}
N 2980 0 2980 300 {}
N 2980 300 2980 580 {}
N 2980 580 3380 580 {}
N 3020 -100 3020 -30 {}
N 3020 -100 3220 -100 {}
N 3020 -30 3020 0 {}
N 3020 30 3020 60 {}
N 3020 60 3220 60 {}
N 3120 -140 3120 0 {}
N 3120 0 3120 380 {}
N 3120 0 3180 0 {}
N 3120 380 3380 380 {}
N 3220 -100 3220 -30 {}
N 3220 -100 3420 -100 {}
N 3220 -30 3220 0 {}
N 3220 30 3220 60 {}
N 3220 60 3420 60 {}
N 3420 -100 3420 -30 {}
N 3420 -100 3700 -100 {}
N 3420 -30 3420 0 {}
N 3420 30 3420 60 {}
N 3420 60 3420 300 {}
N 3420 300 3420 350 {}
N 3420 300 3600 300 {}
N 3420 380 3540 380 {}
N 3420 410 3420 450 {}
N 3420 480 3540 480 {}
N 3420 510 3420 550 {}
N 3420 580 3420 610 {}
N 3420 610 3420 680 {}
N 3420 680 3700 680 {}
N 3600 -220 3600 0 {}
N 3600 -220 4500 -220 {}
N 3600 0 3600 300 {}
N 3600 0 3660 0 {}
N 3600 300 3600 580 {}
N 3600 580 3660 580 {}
N 3700 -100 3700 -30 {}
N 3700 -100 3940 -100 {}
N 3700 -30 3700 0 {}
N 3700 30 3700 300 {}
N 3700 300 3700 550 {}
N 3700 300 3840 300 {}
N 3700 580 3700 610 {}
N 3700 610 3700 680 {}
N 3700 680 3940 680 {}
N 3840 0 3840 300 {}
N 3840 0 3900 0 {}
N 3840 300 3840 580 {}
N 3840 580 3900 580 {}
N 3940 -100 3940 -30 {}
N 3940 -100 4240 -100 {}
N 3940 -30 3940 0 {}
N 3940 30 3940 300 {}
N 3940 300 3940 550 {}
N 3940 300 4060 300 {}
N 3940 580 3940 610 {}
N 3940 610 3940 680 {}
N 3940 680 4240 680 {}
N 4060 300 4060 740 {}
N 4060 300 4140 300 {}
N 4140 0 4140 300 {}
N 4140 0 4200 0 {}
N 4140 300 4140 580 {}
N 4140 580 4200 580 {}
N 4240 -100 4240 -30 {}
N 4240 -30 4240 0 {}
N 4240 30 4240 300 {}
N 4240 300 4240 550 {}
N 4240 300 4360 300 {}
N 4240 580 4240 610 {}
N 4240 610 4240 680 {}
N 4240 680 4880 680 {}
N 4360 300 4360 760 {}
N 4440 -160 4440 580 {}
N 4440 580 4840 580 {}
N 4460 -180 4460 500 {}
N 4460 500 4790 500 {}
N 4480 -200 4480 100 {}
N 4480 100 4790 100 {}
N 4500 -220 4500 0 {}
N 4500 0 4840 0 {}
N 4630 300 4700 300 {}
N 4700 180 4700 300 {}
N 4700 180 4760 180 {}
N 4700 300 4700 420 {}
N 4700 420 4760 420 {}
N 4790 100 4790 140 {}
N 4790 180 4790 270 {}
N 4790 330 4790 420 {}
N 4790 460 4790 500 {}
N 4820 180 4880 180 {}
N 4820 420 4880 420 {}
N 4880 -80 4880 -30 {}
N 4880 -80 4960 -80 {}
N 4880 0 5000 0 {}
N 4880 30 4880 180 {}
N 4880 180 4880 300 {}
N 4880 300 4880 420 {}
N 4880 300 5020 300 {}
N 4880 420 4880 550 {}
N 4880 580 4880 610 {}
N 4880 610 4880 680 {}
N 4880 680 5020 680 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=mp_sample_p_c L=0.15 W=5.46 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=mp_sample_p_b L=0.15 W=5.46 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=mp_sample_p_a L=0.15 W=5.46 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 380 0 0 {name=mn_sample_p_a L=0.15 W=5.46 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 480 0 0 {name=mn_sample_p_b L=0.15 W=5.46 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 580 0 0 {name=mn_sample_p_c L=0.15 W=5.46 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 380 0 1 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 840 480 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 0 0 0 {name=l3 sig_type=std_logic lab=sample}
C {ipin.sym} 680 380 0 0 {name=p1 lab=sample}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=mp_sample_n L=0.15 W=1.65 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 580 0 0 {name=mn_sample_n L=0.15 W=1.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1340 0 0 0 {name=mp_convert_on_b L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1340 100 0 0 {name=mp_convert_on_a L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1340 580 0 0 {name=mn_convert_on_b L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1580 580 0 0 {name=mn_convert_on_a L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 100 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 100 0 0 {name=l5 sig_type=std_logic lab=sample}
C {lab_pin.sym} 1560 580 0 0 {name=l6 sig_type=std_logic lab=sample}
C {sky130_fd_pr/pfet_01v8.sym} 1780 0 0 0 {name=mp_convert_b L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1780 580 0 0 {name=mn_convert_b L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2060 0 0 1 {name=mp_ground_on_c L=0.15 W=3.98 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2020 100 0 0 {name=mp_ground_on_b L=0.15 W=3.98 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2020 200 0 0 {name=mp_ground_on_a L=0.15 W=3.98 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2020 580 0 0 {name=mn_ground_on_a L=0.15 W=1.33 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2220 580 0 0 {name=mn_ground_on_b L=0.15 W=1.33 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2460 580 0 1 {name=mn_ground_on_c L=0.15 W=1.33 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2160 100 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2160 200 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {ipin.sym} 2000 100 0 0 {name=p2 lab=bit}
C {lab_pin.sym} 2200 580 0 0 {name=l9 sig_type=std_logic lab=bit}
C {sky130_fd_pr/pfet_01v8.sym} 2760 0 0 0 {name=mp_ground_b L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2760 580 0 0 {name=mn_ground_b L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=mp_reference_b_c L=0.15 W=6.72 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3200 0 0 0 {name=mp_reference_b_a L=0.15 W=6.72 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3400 0 0 0 {name=mp_reference_b_b L=0.15 W=6.72 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3400 380 0 0 {name=mn_reference_b_a L=0.15 W=6.72 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3400 480 0 0 {name=mn_reference_b_b L=0.15 W=6.72 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3400 580 0 0 {name=mn_reference_b_c L=0.15 W=6.72 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3540 380 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3540 480 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3380 0 0 0 {name=l12 sig_type=std_logic lab=bit}
C {lab_pin.sym} 3380 480 0 0 {name=l13 sig_type=std_logic lab=bit}
C {sky130_fd_pr/pfet_01v8.sym} 3680 0 0 0 {name=mp_reference_on L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3680 580 0 0 {name=mn_reference_on L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3920 0 0 0 {name=mp_reference_off L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3920 580 0 0 {name=mn_reference_off L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4220 0 0 0 {name=mp_reference_late L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4220 580 0 0 {name=mn_reference_late L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {iopin.sym} 180 -100 0 1 {name=p3 lab=vdd}
C {iopin.sym} 5020 680 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4860 0 0 0 {name=mreference L=0.15 W=40.32 nf=21 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4860 580 0 0 {name=mground L=0.15 W=11.94 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {ipin.sym} 4960 -80 0 1 {name=p5 lab=vref}
C {lab_pin.sym} 5000 0 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4790 160 3 1 {name=mgate_p L=0.15 W=32.64 nf=17 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4790 440 1 1 {name=mgate_n L=0.15 W=9.85 nf=5 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4790 270 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4790 330 0 1 {name=l16 sig_type=std_logic lab=vss}
C {ipin.sym} 4630 300 0 0 {name=p6 lab=in}
C {opin.sym} 5020 300 0 0 {name=p7 lab=plate}
