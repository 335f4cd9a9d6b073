v {xschem version=3.4.7 file_version=1.2
* Schematic source with wires, in xschem's format. make schematics leaves it as drawn.
}
G {}
K {}
V {}
S {}
E {}
T {comparator_offset testbench} -480 -320 0 0 0.5 0.5 {}
N -280 -160 -280 -200 {lab=vdd}
N -280 -200 -140 -200 {lab=vdd}
N -140 -200 0 -200 {lab=vdd}
N 0 -200 0 -70 {lab=vdd}
N -140 -200 -140 -160 {lab=vdd}
N -280 -100 -280 -80 {lab=0}
N -140 -100 -140 30 {lab=ibias}
N -140 30 -100 30 {lab=ibias}
N -460 30 -460 -30 {lab=inp}
N -460 -30 -100 -30 {lab=inp}
N -320 30 -320 -10 {lab=inn}
N -320 -10 -100 -10 {lab=inn}
N -460 90 -390 90 {lab=cm}
N -390 90 -320 90 {lab=cm}
N -390 90 -390 120 {lab=cm}
N -390 180 -390 200 {lab=0}
N -100 10 -200 10 {lab=latch}
N -200 10 -200 170 {lab=latch}
N -200 230 -200 250 {lab=0}
N 0 70 0 100 {lab=0}
N 100 -30 180 -30 {lab=outp}
N 180 -30 180 -90 {lab=outp}
N 180 -90 300 -90 {lab=outp}
N 300 -90 380 -90 {lab=outp}
N 300 -30 300 -10 {lab=0}
N 100 -10 140 -10 {lab=outn}
N 140 -10 140 50 {lab=outn}
N 140 50 300 50 {lab=outn}
N 300 50 380 50 {lab=outn}
N 300 110 300 130 {lab=0}
C {comparator.sym} 0 0 0 0 {name=xdut}
C {gnd.sym} 0 100 0 0 {name=l1 lab=0}
C {vsource.sym} -280 -130 0 0 {name=vdd value="\{vdd\}"}
C {gnd.sym} -280 -80 0 0 {name=l2 lab=0}
C {lab_pin.sym} -280 -200 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {isource.sym} -140 -130 0 0 {name=ibias value="10u"}
C {lab_pin.sym} -140 -100 0 0 {name=l4 sig_type=std_logic lab=ibias}
C {vsource.sym} -460 60 0 0 {name=vinp value="dc 0"}
C {lab_pin.sym} -460 -30 0 0 {name=l5 sig_type=std_logic lab=inp}
C {vsource.sym} -320 60 0 0 {name=vinn value="dc 0"}
C {lab_pin.sym} -320 -10 0 0 {name=l6 sig_type=std_logic lab=inn}
C {lab_pin.sym} -460 90 0 0 {name=l7 sig_type=std_logic lab=cm}
C {vsource.sym} -390 150 0 0 {name=vcm value="\{vcm\}"}
C {gnd.sym} -390 200 0 0 {name=l8 lab=0}
C {lab_pin.sym} -200 10 0 0 {name=l9 sig_type=std_logic lab=latch}
C {vsource.sym} -200 200 0 0 {name=vlatch value="pulse(0 \{vdd\} 8n 100p 100p 15.9n 32n)"}
C {gnd.sym} -200 250 0 0 {name=l10 lab=0}
C {capa.sym} 300 -60 0 0 {name=cloadp value="10f"}
C {gnd.sym} 300 -10 0 0 {name=l11 lab=0}
C {lab_pin.sym} 380 -90 0 1 {name=l12 sig_type=std_logic lab=outp}
C {capa.sym} 300 80 0 0 {name=cloadn value="10f"}
C {gnd.sym} 300 130 0 0 {name=l13 lab=0}
C {lab_pin.sym} 380 50 0 1 {name=l14 sig_type=std_logic lab=outn}
C {code_shown.sym} 520 -260 0 0 {name=control only_toplevel=false value=".control
* Step the input with alter and rerun the transient without reset, so one mismatch draw serves the whole search
let low = -0.05
let high = 0.05
let step = 0
while step < 16
  let middle = (low + high) / 2
  alter vinp dc = middle / 2
  alter vinn dc = -middle / 2
  tran 20p 24n
  let difference = v(outp) - v(outn)
  meas tran decided find difference at=23n
  if decided > 0
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let offset_mv = 1000 * (low + high) / 2
print offset_mv
.endc"}
