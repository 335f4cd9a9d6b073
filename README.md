# Codara

Codara is a Python 3.11 library of SKY130 layout primitives and the analog core of a 10-bit, 2 MS/s fully differential SAR ADC built from them. Supply and reference are 1.8 V and the common mode is 0.9 V. The core follows the reference paper's architecture: transmission-gate sampling switches, a 5+5-bit split MIM capacitor DAC with a bridge capacitor, and a comparator made of a preamp, a regenerative latch and a NAND SR latch. A via-programmed trim ROM of 8 words by 10 bits sits beside it.

This release contains the comparator. The capacitor DAC, the switches, the whole core, the primitives library at three sizes, the trim ROM and the hand-over views follow, and every part of the specification that is not built yet is listed in `signoff/pending`.

## Getting started

On a fresh machine two commands do all the set-up. Each installs the Python packages that it needs.

| command | what it does |
|---|---|
| `make signoff` | builds every layout and netlist from source and runs `signoff run` on every configuration in `signoff/` |
| `make test` | builds the layout and netlists and runs the tests with pytest |

The machine must provide ngspice, Magic, netgen, KLayout, xschem, the sky130A PDK under `PDK_ROOT`, and `signoff`. `signoff` is the project's sign-off command, a tool that the project needs and does not contain. Its last line gives the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

Every package that the requirements name is served on this machine and on PyPI, so nothing stands in for one.

## Build flow

`make` builds into `build/`, and nothing built is committed.

| target | what it does |
|---|---|
| `make sizing` | reruns the sizing code and checks `design/sizing.json` against it (`make sizing-write` rewrites the file) |
| `make schematics` | rewrites the xschem schematics, symbols and testbenches in `xschem/` from the circuit table and `design/sizing.json` |
| `make devices` | draws every device with Magic's own sky130 generators in batch Magic (`magic/devices.tcl`) |
| `make layout` | places and wires the devices with klayout.db into `build/gds/comparator.gds` |
| `make netlists` | netlists the schematics and testbenches with xschem into `build/netlists/` and `build/benches/` |
| `make mc` | runs the offset bench with 300 Monte Carlo samples, outside CI |
| `make lock` | copies the locked specification into `signoff/` |

The schematics and the layout are both generated from one circuit table (`codara/blocks/comparator.py`) and the sizes in `design/sizing.json`, so a change of size reaches both views. The files in `xschem/` are generated and say so in their first lines.

## Comparator

The preamp is an lvt NMOS pair (4 units of 2 fingers of 5 um by 1 um on each side) in common centroid with dummies, with xhigh poly resistor loads of 26 um by 1.41 um and a tail mirrored four times from the 10 uA `ibias`. The sizing code picks the shortest load that gives a gain of at least 9 at the three corners and at the eight crossings, where low poly resistance at 125 C costs a quarter of the gain. The gain is 12.6 at tt and 9.3 at the weakest crossing. The regenerative latch is a clocked latch with an NMOS input pair, cross-coupled inverters and four reset PMOS devices that pull its outputs and inner nodes to vdd while `latch` is low. Two inverters buffer each latch output before the NAND SR latch, so the latch nodes see the same load whatever state the SR latch holds. Without them every decision leaned towards the previous one.

The sizing code (`codara/sizing/comparator.py`) writes `design/sizing.json`, and a test fails when the file and the code disagree. It reads the kit's mismatch constants from the model files under `PDK_ROOT` and simulates the preamp and the latch with ngspice where a hand formula would not hold.

| step | rule | result |
|---|---|---|
| input pair | Pelgrom sigma of the pair at most 1.25 mV | 40 um^2 a side, 1.22 mV |
| loads | shortest xhigh poly load with a gain of at least 9 at the three corners and eight crossings | 26 um, worst gain 9.28 |
| latch | its own offset over the preamp gain at most 0.75 mV | 0.57 mV |
| latch speed | decision at half an LSB within 3 ns at the three corners, on the schematic | 1.95 ns at ss_hot |
| offset budget | pair, loads and latch together | 1.49 mV sigma |
| noise estimate | both pair devices and loads over pi/2 times the bandwidth, with the kit's drain noise factor of 1.5, and the latch's integrated noise (10 fF node, 0.25 V overdrive, 0.5 V swing) over the gain | 0.206 mV and 0.063 mV rms at tt, 0.215 mV together |

| pin | direction | function |
|---|---|---|
| inp, inn | input | differential input |
| latch | input | high compares, low resets the latch |
| ibias | input | 10 uA sunk from vdd into the bias mirror |
| outp, outn | output | SR latch outputs, outp high when inp is above inn |
| vdd, vss | supply | 1.8 V and ground |

The figures below come from `signoff run signoff/adc_core.toml` on the extracted layout, in the 8-core CI run of commit e36d8bb (ngspice 45, area 6967 um^2).

| row | limit | figure | where |
|---|---|---|---|
| comparator_noise | 0.5 mV rms at most | 0.140 mV rms | worst at ss_hot |
| comparator_offset_sigma | 3 mV at most | 1.19 mV | tt, 30 samples |
| comparator_offset_3sigma | -9 mV to 9 mV | -4.50 mV to 2.61 mV | tt, 30 samples |
| decision_time (stretch) | 10 ns at most | 4.37 ns | worst at ss_hot |

The noise figure is the preamp's integrated output noise over its low-frequency gain, swept to 10 GHz, which is at least 100 times the extracted bandwidth. The latch is in reset during `.noise`, so its own noise is not in the figure. The sizing code estimates the latch noise and offset separately and divides both by the preamp gain (0.063 mV rms and 0.57 mV sigma at tt, in `design/sizing.json`). The decision time is measured with half an LSB of overdrive beyond the trip point that the bench finds first.

The first extracted layout had 7.8 mV of systematic offset at tt, because the `latch` track ran beside the `pre_n` track and coupled 3.5 fF into one preamp output only. The router now runs each differential pair of nets on neighbouring tracks of equal length between quiet nets, with the clocks at the far end of the channel. The systematic offset after extraction is now -0.45 mV at tt and at most 0.98 mV in size over the three corners and the eight crossings.

`make characterise` runs the three comparator benches on the extracted netlist at the three corners and at eight crossings of the specification's ranges (slow and cold, fast and hot at 1.62 V, low and high passives against the transistors, sf and fs), outside CI. The comparator meets every row at all of them, and `doc/comparator_crossings.md` holds the generated table. The slowest decision is 5.8 ns at ss_cold.

## Verification

signoff runs the kit's DRC in KLayout and Magic, LVS with netgen, Magic extraction, and the benches on the extracted netlist at tt, ss_hot and ff_cold, with 30 seeded Monte Carlo samples at tt for the offset rows. The planted fault `tests/faults/preamp_half_width.patch` draws one preamp input device at half width in both views and must fail comparator_offset_3sigma. In the same run it moved that figure to -47.6 mV.

The tests check the project's own figures against a second source.

| figure | second source |
|---|---|
| offset estimate in the sizing | 100 Monte Carlo samples of the drawn preamp (the extracted comparator with its latch in reset), within a factor of 0.75 to 1.33 |
| preamp noise estimate | the comparator_noise bench on the schematic at tt, within a factor of 0.8 to 1.25, and the bench at 10 GHz and 30 GHz within 5 % |
| decision time in the sizing | the comparator_speed bench on the schematic at tt, within 20 % |
| Pelgrom, load offset, preamp noise and latch noise formulas | hand calculations in `tests/test_sizing.py` |
| offset search | a known 3 mV offset of either sign, and one mismatch draw held over repeated searches |

## CI

`.ci/run` installs what it uses, builds everything from source, runs `make test`, prints `signoff/pending` and runs `make signoff`. It prints the time of each step. The times below were measured on commit e36d8bb, in a fresh clone with an empty HOME, once on all 8 cores of this machine and once held to 2 of them with `taskset`.

| step | 8 cores (s) | 2 cores (s) |
|---|---|---|
| install | 6 | 7 |
| build (sizing, devices, layout, netlists) | 18 | 27 |
| test | 89 | 101 |
| pending | 0 | 0 |
| signoff adc_core: comparator DRC, LVS, extraction, three benches with 30 samples, and the half-width fault | 119 | 352 |
| total | 232 | 487 |

The comparator is all of adc_core so far, so its share is the whole sign-off step. The limit is 60 minutes on 2 cores.
