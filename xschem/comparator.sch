v {xschem version=3.4.7 file_version=1.2
* Schematic source with wires, in xschem's format. make schematics keeps the W, L and nf of its devices in step with design/sizing.json and changes nothing else.
}
G {}
K {}
V {}
S {}
E {}
T {Comparator} 60 -220 0 0 0.5 0.5 {}
T {preamplifier, regenerative latch and NAND SR latch} 60 -180 0 0 0.3 0.3 {}
N 60 -120 960 -120 {lab=vdd}
N 300 -120 300 -60 {lab=vdd}
N 600 -120 600 -60 {lab=vdd}
N 900 -120 900 -50 {lab=vdd}
N 60 120 960 120 {lab=vss}
N 300 60 300 120 {lab=vss}
N 600 60 600 120 {lab=vss}
N 900 50 900 120 {lab=vss}
N 60 -20 200 -20 {lab=inp}
N 60 0 200 0 {lab=inn}
N 60 20 200 20 {lab=ibias}
N 400 -20 500 -20 {lab=pre_p}
N 400 0 500 0 {lab=pre_n}
N 60 90 460 90 {lab=latch}
N 460 90 460 20 {lab=latch}
N 460 20 500 20 {lab=latch}
N 700 -20 740 -20 {lab=setb}
N 740 -20 740 -10 {lab=setb}
N 740 -10 800 -10 {lab=setb}
N 700 0 760 0 {lab=resetb}
N 760 0 760 10 {lab=resetb}
N 760 10 800 10 {lab=resetb}
N 1000 -10 1060 -10 {lab=outp}
N 1000 10 1060 10 {lab=outn}
C {iopin.sym} 60 -120 0 1 {name=p1 lab=vdd}
C {iopin.sym} 60 120 0 1 {name=p2 lab=vss}
C {ipin.sym} 60 -20 0 0 {name=p3 lab=inp}
C {ipin.sym} 60 0 0 0 {name=p4 lab=inn}
C {ipin.sym} 60 20 0 0 {name=p5 lab=ibias}
C {ipin.sym} 60 90 0 0 {name=p6 lab=latch}
C {opin.sym} 1060 -10 0 0 {name=p7 lab=outp}
C {opin.sym} 1060 10 0 0 {name=p8 lab=outn}
C {lab_wire.sym} 440 -20 0 0 {name=l1 sig_type=std_logic lab=pre_p}
C {lab_wire.sym} 480 0 0 0 {name=l2 sig_type=std_logic lab=pre_n}
C {preamp.sym} 300 0 0 0 {name=xpre}
C {latch.sym} 600 0 0 0 {name=xlat}
C {srlatch.sym} 900 0 0 0 {name=xsr}
