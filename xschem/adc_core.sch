v {xschem version=3.4.7 file_version=1.2
* Schematic source with wires, in xschem's format. make schematics leaves it as drawn.
}
G {}
K {}
V {}
S {}
E {}
T {ADC core} -1000 -600 0 0 0.6 0.6 {}
T {capacitor DAC with its bottom-plate switches, comparator, top-plate gates and control buffers} -1000 -540 0 0 0.35 0.35 {}
N -1380 -620 -1300 -620 {}
N -1380 -580 -1300 -580 {}
N -1380 -400 -1300 -400 {}
N 200 -450 320 -450 {}
N 200 -430 320 -430 {}
N -210 -100 -210 -250 {}
N -210 -250 -210 -430 {}
N -210 -430 0 -430 {}
N -190 -100 -190 -250 {}
N -190 -250 -190 -450 {}
N -190 -450 0 -450 {}
N -350 -250 -210 -250 {}
N -1380 -250 -550 -250 {}
N -30 -250 -190 -250 {}
N -420 270 -210 270 {}
N -210 270 -210 100 {}
N -420 450 -190 450 {}
N -190 450 -190 100 {}
N -420 630 -170 630 {}
N -170 630 -170 100 {}
N -420 810 -150 810 {}
N -150 810 -150 100 {}
N -420 990 -130 990 {}
N -130 990 -130 100 {}
N -420 1170 -110 1170 {}
N -110 1170 -110 100 {}
N -420 1350 -90 1350 {}
N -90 1350 -90 100 {}
N -420 1530 -70 1530 {}
N -70 1530 -70 100 {}
N -420 1710 -50 1710 {}
N -50 1710 -50 100 {}
N -420 1890 -30 1890 {}
N -30 1890 -30 100 {}
N -420 2090 -10 2090 {}
N -10 2090 -10 100 {}
N 420 290 210 290 {}
N 210 290 210 100 {}
N 420 450 190 450 {}
N 190 450 190 100 {}
N 420 630 170 630 {}
N 170 630 170 100 {}
N 420 810 150 810 {}
N 150 810 150 100 {}
N 420 990 130 990 {}
N 130 990 130 100 {}
N 420 1170 110 1170 {}
N 110 1170 110 100 {}
N 420 1350 90 1350 {}
N 90 1350 90 100 {}
N 420 1530 70 1530 {}
N 70 1530 70 100 {}
N 420 1710 50 1710 {}
N 50 1710 50 100 {}
N 420 1890 30 1890 {}
N 30 1890 30 100 {}
N 420 2070 10 2070 {}
N 10 2070 10 100 {}
N -620 270 -760 270 {}
N -620 450 -760 450 {}
N -620 630 -760 630 {}
N -620 810 -760 810 {}
N -620 990 -760 990 {}
N -620 1170 -760 1170 {}
N -620 1350 -760 1350 {}
N -620 1530 -760 1530 {}
N -620 1710 -760 1710 {}
N -620 1890 -760 1890 {}
N -620 2090 -760 2090 {}
N -620 330 -800 330 {}
N -620 510 -800 510 {}
N -620 690 -800 690 {}
N -620 870 -800 870 {}
N -620 1050 -800 1050 {}
N -620 1230 -800 1230 {}
N -620 1410 -800 1410 {}
N -620 1590 -800 1590 {}
N -620 1770 -800 1770 {}
N -620 1950 -800 1950 {}
N 620 290 800 290 {}
N 620 450 800 450 {}
N 620 630 800 630 {}
N 620 810 800 810 {}
N 620 990 800 990 {}
N 620 1170 800 1170 {}
N 620 1350 800 1350 {}
N 620 1530 800 1530 {}
N 620 1710 800 1710 {}
N 620 1890 800 1890 {}
N 620 2070 800 2070 {}
N 620 510 760 510 {}
N 620 690 760 690 {}
N 620 870 760 870 {}
N 620 1050 760 1050 {}
N 620 1230 760 1230 {}
N 620 1410 760 1410 {}
N 620 1590 760 1590 {}
N 620 1770 760 1770 {}
N 620 1950 760 1950 {}
N 620 2130 760 2130 {}
N -1380 170 -760 170 {}
N -760 170 -760 2090 {}
N -1380 210 -800 210 {}
N -800 210 -800 2240 {}
N -800 2240 760 2240 {}
N 760 2240 760 510 {}
N -1380 2280 800 2280 {}
N 800 2280 800 290 {}
N -1380 560 -1260 560 {}
N -1380 580 -1260 580 {}
N -1380 600 -1260 600 {}
N -1380 640 -1260 640 {}
N -1380 660 -1260 660 {}
N -1380 680 -1260 680 {}
N -1380 700 -1260 700 {}
N -1380 720 -1260 720 {}
N -1380 740 -1260 740 {}
N -1380 760 -1260 760 {}
N -1380 780 -1260 780 {}
N -1380 800 -1260 800 {}
N -1380 820 -1260 820 {}
C {iopin.sym} -1380 -620 0 1 {name=p1 lab=vdd}
C {lab_pin.sym} -1300 -620 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {iopin.sym} -1380 -580 0 1 {name=p2 lab=vss}
C {lab_pin.sym} -1300 -580 0 1 {name=l2 sig_type=std_logic lab=vss}
C {ipin.sym} -1380 -400 0 0 {name=p3 lab=ibias}
C {lab_pin.sym} -1300 -400 0 1 {name=l3 sig_type=std_logic lab=ibias}
C {cdac.sym} 0 0 3 0 {name=xcdac}
C {lab_pin.sym} -250 0 0 0 {name=l4 sig_type=std_logic lab=vss}
C {comparator.sym} 100 -420 0 0 {name=xcomparator}
C {lab_pin.sym} 0 -410 0 0 {name=l5 sig_type=std_logic lab=latch_drive}
C {lab_pin.sym} 0 -390 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 100 -490 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 -350 0 1 {name=l8 sig_type=std_logic lab=vss}
C {opin.sym} 320 -450 0 0 {name=p4 lab=outp}
C {opin.sym} 320 -430 0 0 {name=p5 lab=outn}
C {top_switch.sym} -450 -240 0 0 {name=xtop_p}
C {lab_wire.sym} -230 -250 0 0 {name=l9 sig_type=std_logic lab=top_p}
C {ipin.sym} -1380 -250 0 0 {name=p6 lab=vcm}
C {lab_pin.sym} -550 -230 0 0 {name=l10 sig_type=std_logic lab=sample_top_drive}
C {lab_pin.sym} -450 -290 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -450 -190 0 1 {name=l12 sig_type=std_logic lab=vss}
C {top_switch.sym} 70 -240 0 1 {name=xtop_n}
C {lab_wire.sym} -50 -250 0 0 {name=l13 sig_type=std_logic lab=top_n}
C {lab_pin.sym} 170 -250 0 1 {name=l14 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 170 -230 0 1 {name=l15 sig_type=std_logic lab=sample_top_drive}
C {lab_pin.sym} 70 -290 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 70 -190 0 1 {name=l17 sig_type=std_logic lab=vss}
C {dac_switch_lsb1.sym} -520 300 0 0 {name=xswitch_p0}
C {lab_pin.sym} -620 290 0 0 {name=l18 sig_type=std_logic lab=bit_p[0]}
C {lab_pin.sym} -620 310 0 0 {name=l19 sig_type=std_logic lab=sample_drive}
C {lab_pin.sym} -520 230 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -520 370 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_wire.sym} -330 270 0 0 {name=l22 sig_type=std_logic lab=bottom_p0}
C {dac_switch_lsb2.sym} -520 480 0 0 {name=xswitch_p1}
C {lab_pin.sym} -620 470 0 0 {name=l23 sig_type=std_logic lab=bit_p[1]}
C {lab_pin.sym} -620 490 0 0 {name=l24 sig_type=std_logic lab=sample_drive}
C {lab_pin.sym} -520 410 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -520 550 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_wire.sym} -330 450 0 0 {name=l27 sig_type=std_logic lab=bottom_p1}
C {dac_switch_lsb4.sym} -520 660 0 0 {name=xswitch_p2}
C {lab_pin.sym} -620 650 0 0 {name=l28 sig_type=std_logic lab=bit_p[2]}
C {lab_pin.sym} -620 670 0 0 {name=l29 sig_type=std_logic lab=sample_drive}
C {lab_pin.sym} -520 590 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -520 730 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_wire.sym} -330 630 0 0 {name=l32 sig_type=std_logic lab=bottom_p2}
C {dac_switch_lsb8.sym} -520 840 0 0 {name=xswitch_p3}
C {lab_pin.sym} -620 830 0 0 {name=l33 sig_type=std_logic lab=bit_p[3]}
C {lab_pin.sym} -620 850 0 0 {name=l34 sig_type=std_logic lab=sample_drive}
C {lab_pin.sym} -520 770 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -520 910 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_wire.sym} -330 810 0 0 {name=l37 sig_type=std_logic lab=bottom_p3}
C {dac_switch_lsb16.sym} -520 1020 0 0 {name=xswitch_p4}
C {lab_pin.sym} -620 1010 0 0 {name=l38 sig_type=std_logic lab=bit_p[4]}
C {lab_pin.sym} -620 1030 0 0 {name=l39 sig_type=std_logic lab=sample_drive}
C {lab_pin.sym} -520 950 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -520 1090 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_wire.sym} -330 990 0 0 {name=l42 sig_type=std_logic lab=bottom_p4}
C {dac_switch_msb1.sym} -520 1200 0 0 {name=xswitch_p5}
C {lab_pin.sym} -620 1190 0 0 {name=l43 sig_type=std_logic lab=bit_p[5]}
C {lab_pin.sym} -620 1210 0 0 {name=l44 sig_type=std_logic lab=sample_drive}
C {lab_pin.sym} -520 1130 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -520 1270 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_wire.sym} -330 1170 0 0 {name=l47 sig_type=std_logic lab=bottom_p5}
C {dac_switch_msb2.sym} -520 1380 0 0 {name=xswitch_p6}
C {lab_pin.sym} -620 1370 0 0 {name=l48 sig_type=std_logic lab=bit_p[6]}
C {lab_pin.sym} -620 1390 0 0 {name=l49 sig_type=std_logic lab=sample_drive}
C {lab_pin.sym} -520 1310 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -520 1450 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_wire.sym} -330 1350 0 0 {name=l52 sig_type=std_logic lab=bottom_p6}
C {dac_switch_msb4.sym} -520 1560 0 0 {name=xswitch_p7}
C {lab_pin.sym} -620 1550 0 0 {name=l53 sig_type=std_logic lab=bit_p[7]}
C {lab_pin.sym} -620 1570 0 0 {name=l54 sig_type=std_logic lab=sample_drive}
C {lab_pin.sym} -520 1490 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -520 1630 0 1 {name=l56 sig_type=std_logic lab=vss}
C {lab_wire.sym} -330 1530 0 0 {name=l57 sig_type=std_logic lab=bottom_p7}
C {dac_switch_msb8.sym} -520 1740 0 0 {name=xswitch_p8}
C {lab_pin.sym} -620 1730 0 0 {name=l58 sig_type=std_logic lab=bit_p[8]}
C {lab_pin.sym} -620 1750 0 0 {name=l59 sig_type=std_logic lab=sample_drive}
C {lab_pin.sym} -520 1670 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -520 1810 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_wire.sym} -330 1710 0 0 {name=l62 sig_type=std_logic lab=bottom_p8}
C {dac_switch_msb16.sym} -520 1920 0 0 {name=xswitch_p9}
C {lab_pin.sym} -620 1910 0 0 {name=l63 sig_type=std_logic lab=bit_p[9]}
C {lab_pin.sym} -620 1930 0 0 {name=l64 sig_type=std_logic lab=sample_drive}
C {lab_pin.sym} -520 1850 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -520 1990 0 1 {name=l66 sig_type=std_logic lab=vss}
C {lab_wire.sym} -330 1890 0 0 {name=l67 sig_type=std_logic lab=bottom_p9}
C {dac_switch_dummy.sym} -520 2100 0 0 {name=xdummy_p}
C {lab_pin.sym} -620 2110 0 0 {name=l68 sig_type=std_logic lab=sample_drive}
C {lab_pin.sym} -520 2050 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -520 2150 0 1 {name=l70 sig_type=std_logic lab=vss}
C {lab_wire.sym} -330 2090 0 0 {name=l71 sig_type=std_logic lab=dummy_p}
C {dac_switch_dummy.sym} 520 300 0 1 {name=xdummy_n}
C {lab_pin.sym} 620 310 0 1 {name=l72 sig_type=std_logic lab=sample_drive}
C {lab_pin.sym} 520 250 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 350 0 0 {name=l74 sig_type=std_logic lab=vss}
C {lab_wire.sym} 390 290 0 0 {name=l75 sig_type=std_logic lab=dummy_n}
C {dac_switch_msb16.sym} 520 480 0 1 {name=xswitch_n9}
C {lab_pin.sym} 620 470 0 1 {name=l76 sig_type=std_logic lab=bit_n[9]}
C {lab_pin.sym} 620 490 0 1 {name=l77 sig_type=std_logic lab=sample_drive}
C {lab_pin.sym} 520 410 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 550 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_wire.sym} 390 450 0 0 {name=l80 sig_type=std_logic lab=bottom_n9}
C {dac_switch_msb8.sym} 520 660 0 1 {name=xswitch_n8}
C {lab_pin.sym} 620 650 0 1 {name=l81 sig_type=std_logic lab=bit_n[8]}
C {lab_pin.sym} 620 670 0 1 {name=l82 sig_type=std_logic lab=sample_drive}
C {lab_pin.sym} 520 590 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 730 0 0 {name=l84 sig_type=std_logic lab=vss}
C {lab_wire.sym} 390 630 0 0 {name=l85 sig_type=std_logic lab=bottom_n8}
C {dac_switch_msb4.sym} 520 840 0 1 {name=xswitch_n7}
C {lab_pin.sym} 620 830 0 1 {name=l86 sig_type=std_logic lab=bit_n[7]}
C {lab_pin.sym} 620 850 0 1 {name=l87 sig_type=std_logic lab=sample_drive}
C {lab_pin.sym} 520 770 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 910 0 0 {name=l89 sig_type=std_logic lab=vss}
C {lab_wire.sym} 390 810 0 0 {name=l90 sig_type=std_logic lab=bottom_n7}
C {dac_switch_msb2.sym} 520 1020 0 1 {name=xswitch_n6}
C {lab_pin.sym} 620 1010 0 1 {name=l91 sig_type=std_logic lab=bit_n[6]}
C {lab_pin.sym} 620 1030 0 1 {name=l92 sig_type=std_logic lab=sample_drive}
C {lab_pin.sym} 520 950 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 1090 0 0 {name=l94 sig_type=std_logic lab=vss}
C {lab_wire.sym} 390 990 0 0 {name=l95 sig_type=std_logic lab=bottom_n6}
C {dac_switch_msb1.sym} 520 1200 0 1 {name=xswitch_n5}
C {lab_pin.sym} 620 1190 0 1 {name=l96 sig_type=std_logic lab=bit_n[5]}
C {lab_pin.sym} 620 1210 0 1 {name=l97 sig_type=std_logic lab=sample_drive}
C {lab_pin.sym} 520 1130 0 0 {name=l98 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 1270 0 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_wire.sym} 390 1170 0 0 {name=l100 sig_type=std_logic lab=bottom_n5}
C {dac_switch_lsb16.sym} 520 1380 0 1 {name=xswitch_n4}
C {lab_pin.sym} 620 1370 0 1 {name=l101 sig_type=std_logic lab=bit_n[4]}
C {lab_pin.sym} 620 1390 0 1 {name=l102 sig_type=std_logic lab=sample_drive}
C {lab_pin.sym} 520 1310 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 1450 0 0 {name=l104 sig_type=std_logic lab=vss}
C {lab_wire.sym} 390 1350 0 0 {name=l105 sig_type=std_logic lab=bottom_n4}
C {dac_switch_lsb8.sym} 520 1560 0 1 {name=xswitch_n3}
C {lab_pin.sym} 620 1550 0 1 {name=l106 sig_type=std_logic lab=bit_n[3]}
C {lab_pin.sym} 620 1570 0 1 {name=l107 sig_type=std_logic lab=sample_drive}
C {lab_pin.sym} 520 1490 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 1630 0 0 {name=l109 sig_type=std_logic lab=vss}
C {lab_wire.sym} 390 1530 0 0 {name=l110 sig_type=std_logic lab=bottom_n3}
C {dac_switch_lsb4.sym} 520 1740 0 1 {name=xswitch_n2}
C {lab_pin.sym} 620 1730 0 1 {name=l111 sig_type=std_logic lab=bit_n[2]}
C {lab_pin.sym} 620 1750 0 1 {name=l112 sig_type=std_logic lab=sample_drive}
C {lab_pin.sym} 520 1670 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 1810 0 0 {name=l114 sig_type=std_logic lab=vss}
C {lab_wire.sym} 390 1710 0 0 {name=l115 sig_type=std_logic lab=bottom_n2}
C {dac_switch_lsb2.sym} 520 1920 0 1 {name=xswitch_n1}
C {lab_pin.sym} 620 1910 0 1 {name=l116 sig_type=std_logic lab=bit_n[1]}
C {lab_pin.sym} 620 1930 0 1 {name=l117 sig_type=std_logic lab=sample_drive}
C {lab_pin.sym} 520 1850 0 0 {name=l118 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 1990 0 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_wire.sym} 390 1890 0 0 {name=l120 sig_type=std_logic lab=bottom_n1}
C {dac_switch_lsb1.sym} 520 2100 0 1 {name=xswitch_n0}
C {lab_pin.sym} 620 2090 0 1 {name=l121 sig_type=std_logic lab=bit_n[0]}
C {lab_pin.sym} 620 2110 0 1 {name=l122 sig_type=std_logic lab=sample_drive}
C {lab_pin.sym} 520 2030 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 2170 0 0 {name=l124 sig_type=std_logic lab=vss}
C {lab_wire.sym} 390 2070 0 0 {name=l125 sig_type=std_logic lab=bottom_n0}
C {ipin.sym} -1380 170 0 0 {name=p7 lab=vinp}
C {ipin.sym} -1380 210 0 0 {name=p8 lab=vref}
C {ipin.sym} -1380 2280 0 0 {name=p9 lab=vinn}
C {buffers.sym} -1120 800 0 0 {name=xbuffers}
C {ipin.sym} -1380 560 0 0 {name=p10 lab=sample}
C {ipin.sym} -1380 580 0 0 {name=p11 lab=sample_top}
C {ipin.sym} -1380 600 0 0 {name=p12 lab=latch}
C {ipin.sym} -1380 640 0 0 {name=p13 lab=d[9]}
C {ipin.sym} -1380 660 0 0 {name=p14 lab=d[8]}
C {ipin.sym} -1380 680 0 0 {name=p15 lab=d[7]}
C {ipin.sym} -1380 700 0 0 {name=p16 lab=d[6]}
C {ipin.sym} -1380 720 0 0 {name=p17 lab=d[5]}
C {ipin.sym} -1380 740 0 0 {name=p18 lab=d[4]}
C {ipin.sym} -1380 760 0 0 {name=p19 lab=d[3]}
C {ipin.sym} -1380 780 0 0 {name=p20 lab=d[2]}
C {ipin.sym} -1380 800 0 0 {name=p21 lab=d[1]}
C {ipin.sym} -1380 820 0 0 {name=p22 lab=d[0]}
C {lab_pin.sym} -980 560 0 1 {name=l126 sig_type=std_logic lab=sample_drive}
C {lab_pin.sym} -980 580 0 1 {name=l127 sig_type=std_logic lab=sample_top_drive}
C {lab_pin.sym} -980 600 0 1 {name=l128 sig_type=std_logic lab=latch_drive}
C {lab_pin.sym} -980 640 0 1 {name=l129 sig_type=std_logic lab=bit_p[9]}
C {lab_pin.sym} -980 660 0 1 {name=l130 sig_type=std_logic lab=bit_p[8]}
C {lab_pin.sym} -980 680 0 1 {name=l131 sig_type=std_logic lab=bit_p[7]}
C {lab_pin.sym} -980 700 0 1 {name=l132 sig_type=std_logic lab=bit_p[6]}
C {lab_pin.sym} -980 720 0 1 {name=l133 sig_type=std_logic lab=bit_p[5]}
C {lab_pin.sym} -980 740 0 1 {name=l134 sig_type=std_logic lab=bit_p[4]}
C {lab_pin.sym} -980 760 0 1 {name=l135 sig_type=std_logic lab=bit_p[3]}
C {lab_pin.sym} -980 780 0 1 {name=l136 sig_type=std_logic lab=bit_p[2]}
C {lab_pin.sym} -980 800 0 1 {name=l137 sig_type=std_logic lab=bit_p[1]}
C {lab_pin.sym} -980 820 0 1 {name=l138 sig_type=std_logic lab=bit_p[0]}
C {lab_pin.sym} -980 860 0 1 {name=l139 sig_type=std_logic lab=bit_n[9]}
C {lab_pin.sym} -980 880 0 1 {name=l140 sig_type=std_logic lab=bit_n[8]}
C {lab_pin.sym} -980 900 0 1 {name=l141 sig_type=std_logic lab=bit_n[7]}
C {lab_pin.sym} -980 920 0 1 {name=l142 sig_type=std_logic lab=bit_n[6]}
C {lab_pin.sym} -980 940 0 1 {name=l143 sig_type=std_logic lab=bit_n[5]}
C {lab_pin.sym} -980 960 0 1 {name=l144 sig_type=std_logic lab=bit_n[4]}
C {lab_pin.sym} -980 980 0 1 {name=l145 sig_type=std_logic lab=bit_n[3]}
C {lab_pin.sym} -980 1000 0 1 {name=l146 sig_type=std_logic lab=bit_n[2]}
C {lab_pin.sym} -980 1020 0 1 {name=l147 sig_type=std_logic lab=bit_n[1]}
C {lab_pin.sym} -980 1040 0 1 {name=l148 sig_type=std_logic lab=bit_n[0]}
C {lab_pin.sym} -1120 520 0 1 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1120 1080 0 1 {name=l150 sig_type=std_logic lab=vss}
