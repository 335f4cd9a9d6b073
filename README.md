# Codara

Codara is a Python 3.11 library of SKY130 layout primitives and the analog core of a 10-bit, 2 MS/s fully differential SAR ADC built from them. Supply and reference are 1.8 V and the common mode is 0.9 V. The core follows the reference paper's architecture: transmission-gate sampling switches, a 5+5-bit split MIM capacitor DAC with a bridge capacitor, and a comparator made of a preamp, a regenerative latch and a NAND SR latch. A via-programmed trim ROM of 8 words by 10 bits sits beside it.

This release contains the comparator and the capacitor DAC. The switches, the whole core, the primitives library at three sizes, the trim ROM and the hand-over views follow, and every part of the specification that is not built yet is listed in `signoff/pending`.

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
| `make layout` | places and wires the devices with klayout.db into `build/gds/comparator.gds` and `build/gds/cdac.gds`, each with a manifest for the geometry check |
| `make bridge` | extracts the cdac, reads the bridge nodes' parasitic into `design/cdac_parasitic.json` and sizes the bridge again (run it after any change to the array's layout) |
| `make netlists` | netlists the schematics and testbenches with xschem into `build/netlists/` and `build/benches/` |
| `make mc` | runs the offset bench with 300 Monte Carlo samples, outside CI |
| `make lock` | copies the locked specification into `signoff/` |

The schematics and the layouts are both generated from the circuit tables (`codara/blocks/comparator.py` and `codara/blocks/cdac.py`) and the sizes in `design/sizing.json`, so a change of size reaches both views. The files in `xschem/` are generated and say so in their first lines.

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

## Capacitor DAC

Each side is a split DAC of two 5-bit arrays of 6 um square MIM units (cap_mim_m3_1, 75.6 fF nominal, 65.3 fF at low and 87.0 fF at high capacitance). The MSB array holds 31 units on `top_p` (or `top_n`), the LSB array 32 units on the bridge node `bridge_p` (or `bridge_n`), one of them the LSB dummy, and the bridge joins the two nodes. Every unit is a cell of its own drawn by Magic's generator at `ccov 20`, and the schematic (`xschem/cdac.sch`, generated) holds each unit as a repeated instance with its top plate first.

### Sizing

`codara/sizing/cdac.py` reads the MIM's area and edge capacitance at the three capacitance corners and its mismatch constant from the kit's model files, and takes the smallest unit on a 0.5 um grid that meets three bounds. The figures in this section are the ones that `make bridge` wrote into `design/sizing.json` and `design/cdac_parasitic.json` from the layout of commit d9d1675.

| bound | rule | least unit |
|---|---|---|
| kT/C | 2kT/C of the 32 sampled units of a side at most 0.1 of the quantisation noise, at every corner and crossing with its own vref (131.8 fF a side at 125 C and 1.62 V) | 1.47 um |
| matching | 3.5 sigma of the differential mid-scale DNL (about the worst of 30 samples) at most 0.6 of 0.8 LSB | 4.23 um |
| bridge drift | boundary DNL with 1.5 units of C_p and the bridge exact at nominal, at most 0.75 of 0.8 LSB at both capacitance corners | 5.68 um |

The drift bound sets the 6 um unit. At 6 um the mid-scale DNL sigma is 0.098 LSB. The MIM area is 4611 um^2 for both sides (63 units and two bridge halves a side), and charging every plate once from vref in each conversion draws about 35 uA at 2 MS/s.

The bridge follows Cb = (32 Cu + C_p) / 31. C_p is the bridge node's capacitance to everything but the arrays and the bridge, read from the extracted cdac by `codara/sizing/parasitic.py`. It was 67.5 fF on `bridge_p` and 67.8 fF on `bridge_n` (0.90 units) in the extraction that `make bridge` ran on the layout of commit d9d1675, and the larger value sizes both bridges. A test extracts the cdac again and fails when C_p has moved by more than 0.1 unit.

| figure | value |
|---|---|
| Cb for the measured C_p | 80.27 fF |
| 32/31 Cu, the bridge with no C_p | 78.09 fF |
| drawn bridge | two 4.33 um square halves in parallel, 80.28 fF |
| Cb / Cu in the schematic view | 1.0613 (1.0612 wanted) |
| Cb / Cu in the extracted view | 1.0609 |
| boundary DNL at ss_hot: plate edges, C_p, sum | -0.339, -0.118, -0.461 LSB |
| boundary DNL at ff_cold: plate edges, C_p, sum | +0.356, +0.146, +0.498 LSB |

The kit moves every plate edge at the capacitance corners, which changes the 4.33 um halves by about 1.15 % more than the unit, and C_p is wiring that does not follow the corners at all. The two terms add at both corners, so the unit was chosen large enough that their sum leaves 0.30 LSB to the 0.8 LSB limit of dnl_corners with the measured C_p, and 0.21 LSB at the C_p limit of 1.5 units.

Magic's extraction adds a capacitor between each MIM's own plates under the metal4 strip drawn over the capm (1.41 fF for a 6 um unit, 0.73 fF for a half), so the extracted bridge ratio differs from the schematic one by 0.03 %. The term is not taken as physical, because the capm top plate lies between that metal4 and the metal3 bottom plate and screens it, and the kit's MIM model already holds the plate's own fringe. The bridge gives a boundary DNL within the limit in both views (-0.458 LSB at ss_hot in the extracted view against -0.461 in the schematic view).

### Layout

The cdac cell (`codara/cells/cdac.py`, on the unit-array placer and channels of `codara/primitives/cap_array.py`) holds both sides in one array of 13 by 11 sites inside a ring of dummy units, 195 units in all, on a pitch of 9.0 um by 13.3 um. Every N unit sits at the negative of its P twin's site, so a linear gradient cancels in every differential weight. The P LSB units take the middle columns of rows 1 to 5 and the P MSB units the outer columns of rows -1 to -5, so the P sites sum to zero, no two P units face each other across the centre, and the centre site is a dummy. Each bridge is two halves in row 0, the P pair at columns -1 and 1 and the N pair at -2 and 2, each half centred on its site.

Rows are separated by routing channels. A channel has a grounded metal3 plane that stops at the 1.2 um keep-out zone of the plates, two grounded metal4 lines and one metal4 track between them for a top plate, and metal2 wires under the plane for the bottom plates. Each unit runs its top plate up or down into one channel, so that every channel carries one top-plate net. The LSB rows pair up on three bridge-node tracks that are joined by straight links through same-net units, while the MSB tracks run out to spines at both sides and meet along the top and bottom edges. One metal5 hop takes `top_p` over an N bridge link under row 0. The bottom plates drop on metal1 to their metal2 wires, which run to vertical metal3 buses beside the spines, the P side to the left and the N side to the right. A closed p-tap ring on vss ties the substrate under the array. The cell is 164.5 um by 178.4 um (29344 um^2).

| pin | function |
|---|---|
| top_p, top_n | MSB top plates, to the comparator inputs |
| bottom_p0 to bottom_p9, bottom_n0 to bottom_n9 | bottom plate of each bit, bits 0 to 4 in the LSB array |
| dummy_p, dummy_n | bottom plates of the LSB dummies |
| vss | shields, dummy ring and substrate ring |

The bridge nodes are labelled `bridge_p` and `bridge_n` in the top cell, so that benches can set their initial condition and probe them. Only capacitor plates reach them.

### Geometry

`codara/checks/geometry.py` reads each GDS with klayout.db and the manifest that its generator writes beside it, and runs as the `geometry` bench of `signoff/adc_core.toml` on the comparator and the cdac. Positions come from drawn shapes only, gates (poly over diffusion) or capm, area-weighted. A top-plate route counts as unshielded where its metal4 leaves the keep-out zones of its own units without metal3 of vss beneath it. The check also counts metal4 of another net over a capm, bottom-plate routes in the zone of another net's unit, capm shapes whose size differs from the sizing, and, in the extracted netlist, device terminals on the bridge nodes that are not capacitor plates.

The figures come from `signoff run signoff/adc_core.toml` in the 8-core CI run of commit d9d1675.

| figure | limit | comparator | cdac |
|---|---|---|---|
| centroid_offset_um | 0.005 um | 0.000 (input pair) | 0.000 (P side against N side) |
| missing_guard_rings | 0 | 0 | 0 |
| missing_shields | 0 | 0 | 0 |
| capm_size_mismatches | 0 (held by a test) | - | 0 |
| bridge_node_devices | 0 (held by a test) | - | 0 |

## Verification

signoff runs the kit's DRC in KLayout and Magic, LVS with netgen, Magic extraction, and the benches on the extracted netlist at tt, ss_hot and ff_cold, with 30 seeded Monte Carlo samples at tt for the offset rows. Each planted fault in `tests/faults/` is a patch that signoff applies to a copy before it rebuilds, and each must fail its row. In the 8-core CI run of commit d9d1675 all four were caught.

| fault | what it changes | row that must fail | figure under the fault |
|---|---|---|---|
| preamp_half_width | one preamp input device at half width, in both views | comparator_offset_3sigma | -47.6 mV |
| comparator_ring_removed | the comparator's guard ring left out | guard_rings | 1 ring |
| cdac_shield_removed | the metal3 under the bridge_p track between rows 1 and 2 left out, the metal3 under its ground lines kept | shields | 1 route |
| cdac_unit_swapped | a P LSB unit and an N MSB unit of row 1 exchange places | centroid | 1.124 um |

The tests check the project's own figures against a second source.

| figure | second source |
|---|---|
| offset estimate in the sizing | 100 Monte Carlo samples of the drawn preamp (the extracted comparator with its latch in reset), within a factor of 0.75 to 1.33 |
| preamp noise estimate | the comparator_noise bench on the schematic at tt, within a factor of 0.8 to 1.25, and the bench at 10 GHz and 30 GHz within 5 % |
| decision time in the sizing | the comparator_speed bench on the schematic at tt, within 20 % |
| Pelgrom, load offset, preamp noise and latch noise formulas | hand calculations in `tests/test_sizing.py` |
| offset search | a known 3 mV offset of either sign, and one mismatch draw held over repeated searches |
| kT/C and matching bounds, Cb at C_p of 0 and of one unit, edge drift of two 4.27 um halves | hand calculations in `tests/test_sizing_cdac.py` |
| C_p read from the extraction | a hand estimate from the drawn bridge_p metal4 over the plane and Magic's own metal4 coefficients, within a factor of 0.67 to 1.5 (0.84 on commit 80103b5) |
| centroid offsets | hand-drawn pairs with a known offset in `tests/test_geometry.py`, just under and just past 0.005 um |
| shield count | a two-unit array drawn by the unit-array placer, 0 with its metal3 strip and 1 without it |

## CI

`.ci/run` installs what it uses, builds everything from source, runs `make test`, prints `signoff/pending` and runs `make signoff`. It prints the time of each step. The times below were measured in fresh clones with an empty HOME, on all 8 cores of this machine (commit d9d1675) and held to 2 of them with `taskset` (commit 80103b5, which adds one test file).

| step | 8 cores (s) | 2 cores (s) |
|---|---|---|
| install | 7 | 8 |
| build (sizing, devices, layout, netlists) | 19 | 26 |
| test | 74 | 97 |
| pending | 0 | 0 |
| signoff adc_core: DRC, LVS and extraction of the comparator and the cdac, four benches and four faults | 216 | 349 |
| total | 316 | 480 |

The cdac's share is small, because its checks read drawn shapes and its faults need no simulation. In the signoff step the cdac's DRC runs beside the comparator's (about 7 s), LVS and extraction take about 1 s, the geometry bench about 1 s a corner, and each of the three geometry faults about 5 s to rebuild, extract and check. On 8 cores the faults run beside the half-width fault, which takes 139 s, so the cdac adds almost no time to the step. On 2 cores the three geometry faults took 14 s in one slot while the half-width fault took 179 s in the other. The cdac's devices, layout, extraction and tests add about 10 s to the build and test steps. The limit is 60 minutes on 2 cores.
