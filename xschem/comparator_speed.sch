v {xschem version=3.4.7 file_version=1.2
* Schematic source with wires, in xschem's format. make schematics leaves it as drawn.
}
G {}
K {}
V {}
S {}
E {}
T {comparator_speed testbench} -480 -320 0 0 0.5 0.5 {}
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
N -460 90 -460 110 {lab=0}
N -320 150 -320 -10 {lab=inn}
N -320 -10 -100 -10 {lab=inn}
N -320 210 -320 230 {lab=0}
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
N -660 370 -660 340 {lab=cm}
N -660 430 -660 450 {lab=0}
N -520 370 -520 340 {lab=shift}
N -520 430 -520 450 {lab=0}
N -380 370 -380 340 {lab=swing}
N -380 430 -380 450 {lab=0}
N -240 370 -240 340 {lab=reference}
N -240 430 -240 450 {lab=0}
N -100 370 -100 340 {lab=sign}
N -100 430 -100 450 {lab=0}
C {comparator.sym} 0 0 0 0 {name=xdut}
C {gnd.sym} 0 100 0 0 {name=l1 lab=0}
C {vsource.sym} -280 -130 0 0 {name=vdd value="\{vdd\}"}
C {gnd.sym} -280 -80 0 0 {name=l2 lab=0}
C {lab_pin.sym} -280 -200 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {isource.sym} -140 -130 0 0 {name=ibias value="10u"}
C {lab_pin.sym} -140 -100 0 0 {name=l4 sig_type=std_logic lab=ibias}
C {bsource.sym} -460 60 0 1 {name=binp VAR=V FUNC="v(cm) + (v(shift) + v(swing) * v(sign)) / 2"}
C {gnd.sym} -460 110 0 0 {name=l5 lab=0}
C {lab_pin.sym} -460 -30 0 0 {name=l6 sig_type=std_logic lab=inp}
C {bsource.sym} -320 180 0 1 {name=binn VAR=V FUNC="v(cm) - (v(shift) + v(swing) * v(sign)) / 2"}
C {gnd.sym} -320 230 0 0 {name=l7 lab=0}
C {lab_pin.sym} -320 -10 0 0 {name=l8 sig_type=std_logic lab=inn}
C {lab_pin.sym} -200 10 0 0 {name=l9 sig_type=std_logic lab=latch}
C {vsource.sym} -200 200 0 0 {name=vlatch value="pulse(0 \{vdd\} 8n 100p 100p 15.9n 32n)"}
C {gnd.sym} -200 250 0 0 {name=l10 lab=0}
C {capa.sym} 300 -60 0 0 {name=cloadp value="10f"}
C {gnd.sym} 300 -10 0 0 {name=l11 lab=0}
C {lab_pin.sym} 380 -90 0 1 {name=l12 sig_type=std_logic lab=outp}
C {capa.sym} 300 80 0 0 {name=cloadn value="10f"}
C {gnd.sym} 300 130 0 0 {name=l13 lab=0}
C {lab_pin.sym} 380 50 0 1 {name=l14 sig_type=std_logic lab=outn}
C {vsource.sym} -660 400 0 0 {name=vcm value="\{vcm\}"}
C {lab_pin.sym} -660 340 0 0 {name=l15 sig_type=std_logic lab=cm}
C {gnd.sym} -660 450 0 0 {name=l16 lab=0}
C {vsource.sym} -520 400 0 0 {name=vshift value="dc 0"}
C {lab_pin.sym} -520 340 0 0 {name=l17 sig_type=std_logic lab=shift}
C {gnd.sym} -520 450 0 0 {name=l18 lab=0}
C {vsource.sym} -380 400 0 0 {name=vswing value="dc 0"}
C {lab_pin.sym} -380 340 0 0 {name=l19 sig_type=std_logic lab=swing}
C {gnd.sym} -380 450 0 0 {name=l20 lab=0}
C {vsource.sym} -240 400 0 0 {name=vreference value="\{vref\}"}
C {lab_pin.sym} -240 340 0 0 {name=l21 sig_type=std_logic lab=reference}
C {gnd.sym} -240 450 0 0 {name=l22 lab=0}
C {vsource.sym} -100 400 0 0 {name=vsign value="pwl(0 -1 24n -1 24.1n 1 56n 1 56.1n -1)"}
C {lab_pin.sym} -100 340 0 0 {name=l23 sig_type=std_logic lab=sign}
C {gnd.sym} -100 450 0 0 {name=l24 lab=0}
C {code_shown.sym} 520 -260 0 0 {name=control only_toplevel=false value=".control
* Step the input with alter and rerun the transient without reset, so one mismatch draw serves the whole search
let low = -0.05
let high = 0.05
let step = 0
while step < 16
  let middle = (low + high) / 2
  alter vshift dc = middle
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
* Measure with the overdrive of half an LSB beyond the trip point just found
alter vshift dc = (low + high) / 2
tran 20p 24n
let overdrive = v(reference)[0] / 1024
alter vswing dc = overdrive
tran 10p 90n
meas tran clock2 when v(latch) = \{vdd/2\} rise=2
meas tran clock3 when v(latch) = \{vdd/2\} rise=3
meas tran rising when v(outp) = \{vdd/2\} rise=1 from=40n
meas tran falling when v(outp) = \{vdd/2\} fall=1 from=72n
let trip_mv = 1000 * v(shift)[0]
let rise_ns = (rising - clock2) * 1e9
let fall_ns = (falling - clock3) * 1e9
let decision_ns = rise_ns
if fall_ns > rise_ns
  let decision_ns = fall_ns
end
print trip_mv rise_ns fall_ns decision_ns
.endc"}
