v {xschem version=3.4.7 file_version=1.2
* Schematic source with wires, in xschem's format. make schematics keeps the W, L and nf of its devices in step with design/sizing.json and changes nothing else.
}
G {}
K {}
V {}
S {}
E {}
T {Preamplifier} 20 -340 0 0 0.5 0.5 {}
T {resistor-loaded pair, tail mirrored from ibias} 20 -300 0 0 0.3 0.3 {}
T {pair dummies} 630 160 0 0 0.3 0.3 {}
N 20 -240 720 -240 {lab=vdd}
N 200 -240 200 -190 {lab=vdd}
N 520 -240 520 -190 {lab=vdd}
N 200 -130 200 -70 {lab=outn}
N 520 -130 520 -70 {lab=outp}
N 200 -110 760 -110 {lab=outn}
N 520 -90 760 -90 {lab=outp}
N 20 -40 160 -40 {lab=inp}
N 560 -40 660 -40 {lab=inn}
N 200 -40 300 -40 {lab=vss}
N 420 -40 520 -40 {lab=vss}
N 200 -10 200 20 {lab=tail}
N 520 -10 520 20 {lab=tail}
N 200 20 520 20 {lab=tail}
N 360 20 360 50 {lab=tail}
N 20 30 120 30 {lab=ibias}
N 120 30 190 30 {lab=ibias}
N 120 30 120 50 {lab=ibias}
N 190 30 190 80 {lab=ibias}
N 160 80 320 80 {lab=ibias}
N 120 80 40 80 {lab=vss}
N 40 80 40 140 {lab=vss}
N 120 110 120 140 {lab=vss}
N 360 110 360 140 {lab=vss}
N 360 80 450 80 {lab=vss}
N 450 80 450 140 {lab=vss}
N 700 50 700 140 {lab=vss}
N 660 80 660 140 {lab=vss}
N 20 140 720 140 {lab=vss}
C {iopin.sym} 20 -240 0 1 {name=p1 lab=vdd}
C {iopin.sym} 20 140 0 1 {name=p2 lab=vss}
C {ipin.sym} 20 -40 0 0 {name=p3 lab=inp}
C {ipin.sym} 660 -40 0 1 {name=p4 lab=inn}
C {ipin.sym} 20 30 0 0 {name=p5 lab=ibias}
C {opin.sym} 760 -90 0 0 {name=p6 lab=outp}
C {opin.sym} 760 -110 0 0 {name=p7 lab=outn}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 200 -160 2 0 {name=rloadn L=26 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 520 -160 2 1 {name=rloadp L=26 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 220 -160 0 1 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 -160 0 0 {name=l2 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 180 -40 0 0 {name=minp[3:0] L=1 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 540 -40 0 1 {name=minn[3:0] L=1 W=10 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 300 -40 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -40 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 140 80 0 1 {name=mbias L=1 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 340 80 0 0 {name=mtail L=1 W=16 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 80 0 0 {name=mdum[3:0] L=1 W=5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
