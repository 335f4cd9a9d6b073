# Codara

Codara is a Python 3.11 library of SKY130 layout primitives and the analog core of a 10-bit, 2 MS/s fully differential SAR ADC built from them. Supply and reference are 1.8 V and the common mode is 0.9 V. The core follows the reference paper's architecture: transmission-gate sampling switches, a 5+5-bit split MIM capacitor DAC with a bridge capacitor, and a comparator made of a preamp, a regenerative latch and a NAND SR latch. A via-programmed trim ROM of 8 words by 10 bits sits beside it.

This release contains the comparator, the capacitor DAC, the DAC and top-plate switch cells, the input buffers and the whole core laid out from them, with the linearity bench that measures the DAC's weights through the real switches and converts with them. The transistor-level conversion bench, the primitives library at three sizes, the trim ROM and the hand-over views follow, and every part of the specification that is not built yet is listed in `signoff/pending`.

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
| `make schematics` | sets the W, L and nf of every device in the drawn schematics in `xschem/` from `design/sizing.json`, writes the sized copy of the DAC switch for every group (`xschem/dac_switch_msb16.sch` to `dac_switch_lsb1.sch`, with their symbols) and the generated cdac schematic and symbol |
| `make devices` | draws every device with Magic's own sky130 generators in batch Magic (`magic/devices.tcl`) |
| `make layout` | places and wires the devices with klayout.db into `build/gds/comparator.gds`, `build/gds/cdac.gds`, one GDS for every switch cell and `build/gds/buffers.gds`, and assembles them into `build/gds/adc_core.gds`, with a manifest for the geometry check beside the comparator, the cdac and the core |
| `make bridge` | extracts the whole core, reads the C_p of the cdac inside it into `design/cdac_parasitic.json` and sizes the bridge again (run it after any change to the array's layout or the core's wiring, and then rerun `tests/faults/make_bridge_unit_large.sh`, whose patch holds the bridge size) |
| `make netlists` | netlists the schematics and testbenches with xschem into `build/netlists/` and `build/benches/` |
| `make mc` | runs the offset bench with 300 Monte Carlo samples and the linearity bench on the schematic with 30, outside CI |
| `make doc` | renders every drawn or generated schematic in `xschem/` to SVG with xschem (the sized copies of the DAC switch get none) and the comparator and core layouts to PNG with KLayout, into `doc/figures/` |
| `make plots LABEL=...` | draws the DNL, INL and spectrum plots in `doc/figures/` from the linearity runs of the last `make signoff` |
| `make lock` | copies the locked specification into `signoff/` |

The comparator's schematics and its three testbenches are drawn in xschem, while its layout is placed from the circuit table in `codara/blocks/comparator.py`. LVS therefore compares two views made apart from each other, and a wrong connection in either one fails it. Sizes are kept only in `design/sizing.json`. `make schematics` sets the W, L and nf of each named device in the drawn files and changes nothing else, and the layout reads the same sizes through the table. A device of several units is drawn as one vector instance (`minp[3:0]`), which xschem netlists as four devices. `make netlists` also compares the comparator netlist with the table, device by device, matching the drawing's unnamed internal nets to the table's through the devices that they join. The cdac is a regular array, so its schematic and symbol are generated from `codara/blocks/cdac.py` and say so in their first lines, and so is the row of inverter pairs in `xschem/buffers.sch`. The core (`xschem/adc_core.sch`) is drawn with wires from the symbols of its cells, and `make netlists` checks its netlist against the instance table in `codara/blocks/adc_core.py`. The ten DAC switch cells share one topology, which is drawn once in `xschem/dac_switch.sch` with the sizes of group msb16, and `make schematics` writes each group's copy with its own sizes and name.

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

### Schematic and layout

The top level joins the three blocks from left to right. `pre_p` and `pre_n` carry labels because the noise bench probes them.

![Comparator schematic](doc/figures/comparator.svg)

The preamp's pair and the latch's cross-coupled devices are drawn mirrored about the vertical axis, with the tail below the pair. The drawings of the latch and the SR latch are in `doc/figures/latch.svg` and `doc/figures/srlatch.svg`, and those of the three testbenches beside them.

![Preamp schematic](doc/figures/preamp.svg)

In the layout a routing channel runs between two rows of devices. The input pair stands at the left in both rows, in common centroid between its dummies. The two poly loads and the PMOS devices (in one nwell) are placed above the channel, the other NMOS devices below it, and a vss guard ring surrounds the cell, with the ports on metal2 at its left edge. `make doc` wrote these pictures from the schematics and the layout of the same commit, and a test fails when they lag behind.

![Comparator layout](doc/figures/comparator_layout.png)

### Figures

The figures below come from `signoff run signoff/adc_core.toml` on the extracted layout, in the 8-core CI run of commit a696899 (ngspice 45, area 6967 um^2). In the same run DRC, LVS (47 devices and 8 ports against the drawn schematic) and extraction passed on the comparator.

| row | limit | figure | where |
|---|---|---|---|
| comparator_noise | 0.5 mV rms at most | 0.140 mV rms | worst at ss_hot |
| comparator_offset_sigma | 3 mV at most | 1.18 mV | tt, 30 samples |
| comparator_offset_3sigma | -9 mV to 9 mV | -4.49 mV to 2.60 mV | tt, 30 samples |
| decision_time (stretch) | 10 ns at most | 4.37 ns | worst at ss_hot |

The noise figure is the preamp's integrated output noise over its low-frequency gain, swept to 10 GHz, which is at least 100 times the extracted bandwidth. The latch is in reset during `.noise`, so its own noise is not in the figure. The sizing code estimates the latch noise and offset separately and divides both by the preamp gain (0.063 mV rms and 0.57 mV sigma at tt, in `design/sizing.json`). The decision time is measured with half an LSB of overdrive beyond the trip point that the bench finds first.

The first extracted layout had 7.8 mV of systematic offset at tt, because the `latch` track ran beside the `pre_n` track and coupled 3.5 fF into one preamp output only. The router now runs each differential pair of nets on neighbouring tracks of equal length between quiet nets, with the clocks at the far end of the channel. The systematic offset after extraction is now -0.45 mV at tt and at most 0.98 mV in size over the three corners and the eight crossings.

`make characterise` runs the three comparator benches on the extracted netlist at the three corners and at eight crossings of the specification's ranges (slow and cold, fast and hot at 1.62 V, low and high passives against the transistors, sf and fs), outside CI. The comparator meets every row at all of them, and `doc/comparator_crossings.md` holds the generated table. The slowest decision is 5.8 ns at ss_cold.

## Capacitor DAC

Each side is a split DAC of two 5-bit arrays of 6 um square MIM units (cap_mim_m3_1, 75.6 fF nominal, 65.3 fF at low and 87.0 fF at high capacitance). The MSB array holds 31 units on `top_p` (or `top_n`), the LSB array 32 units on the bridge node `bridge_p` (or `bridge_n`), one of them the LSB dummy, and the bridge joins the two nodes. Every unit is a cell of its own drawn by Magic's generator at `ccov 20`, and the schematic (`xschem/cdac.sch`, generated) holds each unit as a repeated instance with its top plate first.

### Sizing

`codara/sizing/cdac.py` reads the MIM's area and edge capacitance at the three capacitance corners and its mismatch constant from the kit's model files, and takes the smallest unit on a 0.5 um grid that meets three bounds. The figures in this section are the ones that `make bridge` wrote into `design/sizing.json` and `design/cdac_parasitic.json` from the extracted core of commit f27bea7.

| bound | rule | least unit |
|---|---|---|
| kT/C | 2kT/C of the 32 sampled units of a side at most 0.1 of the quantisation noise, at every corner and crossing with its own vref (131.8 fF a side at 125 C and 1.62 V) | 1.47 um |
| matching | 3.5 sigma of the differential mid-scale DNL (about the worst of 30 samples) at most 0.6 of 0.8 LSB | 4.23 um |
| bridge drift | boundary DNL with 1.5 units of C_p and the bridge exact at nominal, at most 0.75 of 0.8 LSB at both capacitance corners | 5.68 um |

The drift bound sets the 6 um unit. At 6 um the mid-scale DNL sigma is 0.098 LSB. The MIM area is 4612 um^2 for both sides (63 units and two bridge halves a side), and charging every plate once from vref in each conversion draws about 35 uA at 2 MS/s.

The bridge follows Cb = (32 Cu + C_p) / 31, where C_p is whatever makes the extracted LSB array weigh more or less than the bridge alone would give. `codara/sizing/parasitic.py` reads it from the extraction of the whole core, so that any coupling that the core's wiring adds counts too, in two steps. It first sums each bridge node's wiring capacitance to everything but the arrays and the bridge (68.6 fF on `bridge_p`, 68.8 fF on `bridge_n`). It then works out the differential bridge error of the extracted netlist from a charge model of every capacitor in it, with each LSB and MSB bottom plate reaching the two top plates directly and through both bridge nodes, and turns that error into the one C_p that gives a schematic the same error. A test holds the charge model within 0.02 % of the error that the linearity bench simulates on the same netlist, and another holds a fresh extraction of the core within 0.1 unit of the stored C_p. `make bridge` extracts, sizes and redraws, and a second pass left the halves where they were.

| figure | value |
|---|---|
| wiring on the bridge nodes | 68.6 fF (P) and 68.8 fF (N) |
| C_p for the whole extracted view | 87.35 fF (1.15 units) |
| Cb for that C_p | 80.90 fF |
| 32/31 Cu, the bridge with no C_p | 78.09 fF |
| drawn bridge | two 4.35 um square halves in parallel, 81.00 fF |
| bridge error of the extracted netlist, charge model | +0.116 % (boundary DNL -0.037 LSB) |
| boundary DNL at ss_hot: plate edges, C_p, sum | -0.331, -0.151, -0.519 LSB |
| boundary DNL at ff_cold: plate edges, C_p, sum | +0.347, +0.186, +0.496 LSB |

The C_p of the whole view is 19 fF more than the wiring. Most of the difference comes from couplings that reach a top plate without passing the bridge, so a femtofarad there weighs about 32 times as much as one on the bridge node. The largest are the LSB bottom plates of one side into the other side's MSB top plate, where the capm of a unit stands 1.34 um from the metal3 plate of its neighbour (0.39 fF from bit 4 of each side, see the Geometry section). The first release also had `bridge_n` coupling 0.58 fF into `top_p` through a metal5 hop over a bridge link, and the dive of this release brought that to 0.10 fF. The plate-to-plate capacitors that extraction adds beside every MIM (about 1.6 fF a unit and 1.9 fF on the bridge) are in the model too. The couplings are the same in every sample and do not follow the MIM corners, so they behave as C_p does and the bridge absorbs them.

The kit moves every plate edge at the capacitance corners, which changes the 4.35 um halves by about 1.1 % more than the unit, and C_p does not follow the corners at all. The two terms add at both corners. With the C_p above their sum leaves 0.28 LSB to the 0.8 LSB limit of dnl_corners, and the linearity bench measures -0.498 LSB at ss_hot and +0.488 LSB at ff_cold on the extracted core.

### Layout

The cdac cell (`codara/cells/cdac.py`, on the unit-array placer and channels of `codara/primitives/cap_array.py`) holds both sides in one array of 13 by 11 sites inside a ring of dummy units, 195 units in all, on a pitch of 9.0 um by 13.3 um. Every N unit sits at the negative of its P twin's site, so a linear gradient cancels in every differential weight. The P LSB units take the middle columns of rows 1 to 5 and the P MSB units the outer columns of rows -1 to -5, so the P sites sum to zero, no two P units face each other across the centre, and the centre site is a dummy. Each bridge is two halves in row 0, the P pair at columns -1 and 1 and the N pair at -2 and 2, each half centred on its site.

Rows are separated by routing channels. A channel has a grounded metal3 plane that stops at the 1.2 um keep-out zone of the plates, one metal4 track for a top plate between two grounded metal4 lines 0.8 um away, and metal2 wires under the plane for the bottom plates. Each unit runs its top plate up or down into one channel, so that every channel carries one top-plate net. Grounded metal4 fingers run beside every exit stub and every link from the zone's edge to the ground line, and a ground bar crosses the channel beyond every track end that does not reach a spine. The LSB rows pair up on three bridge-node tracks that are joined by straight links through same-net units. The MSB tracks run out to spines on both sides and meet along the bottom edge (`top_p`) and the top edge (`top_n`), and every lane of a spine lies between two ground lines. The right spine has one lane, `top_p` below row 0 and `top_n` above it. The left spine has two, `top_p` outside over the whole height and `top_n` inside over the upper half. Both continue past the guard ring to the top edge of the cell in the order ground, `top_p`, ground, `top_n`, ground, on a 1.25 um pitch over a grounded metal3 plane, where the manifest lists them under `exits` and the core takes them on. Where a track enters a spine, the spine's inner ground lines are cut and joined to the channel's ground lines. Under row 0 the `top_p` track has to pass one N bridge link, because with these sites the P halves' exits lie between the N halves' links in that channel. The link dives under the plane on metal2 between two metal3 islands cut from it, so that grounded metal lies between the two nets. The bottom plates drop on metal1 to their metal2 wires, which run to vertical metal3 buses beside the spines, the P side to the left and the N side to the right. A closed p-tap ring on vss ties the substrate under the array. The cell is 168.0 um by 180.7 um (30366 um^2).

| pin | function |
|---|---|
| top_p, top_n | MSB top plates, to the comparator inputs |
| bottom_p0 to bottom_p9, bottom_n0 to bottom_n9 | bottom plate of each bit, bits 0 to 4 in the LSB array |
| dummy_p, dummy_n | bottom plates of the LSB dummies |
| vss | shields, dummy ring and substrate ring |

The bridge nodes are labelled `bridge_p` and `bridge_n` in the top cell, so that benches can set their initial condition and probe them. Only capacitor plates reach them.

### Geometry

`codara/checks/geometry.py` reads each GDS with klayout.db and the manifest that its generator writes beside it, and runs as the `geometry` bench of `signoff/adc_core.toml` on the comparator, the cdac and the core. Positions come from drawn shapes only, gates (poly over diffusion) or capm, area-weighted. Nets are traced through metal1 to metal5 and their vias and named by the labels of the top cell.

A top-plate or bridge route is judged outside the keep-out zones of its own units and outside the terminal boxes that the manifest lists, the rings of the blocks that it ends in grown by 3 um, where it turns down to pins 0.7 um apart. Its metal4 must lie over metal3 of vss. Every edge of its metal4 must see grounded metal4, or its own, within 1.3 um outward along its whole length, apart from 1.3 um around a junction with another part of the route and the end face at an exit that the manifest lists, where a parent cell takes the route on. Its metal on metal1 to metal3 must lie under its own metal4 (a via landing) or, for a dive, under grounded metal with no other net's wire of the same layer within 1.3 um, and its metal5 must lie over grounded metal4. Each failing edge or shape counts once. The check also counts metal4 of another net over a capm, bottom-plate routes in the zone of another net's unit, capm shapes whose size differs from the sizing, and, in the extracted netlist, device terminals on the bridge nodes that are not capacitor plates.

The first release judged only the metal3 below. Under the full rule its cdac had 309 unshielded edges and shapes: no ground beside the spines, the edge tracks and the exit stubs, open track ends, and a metal5 hop of `top_p` over an N bridge link. The cdac of this release has fingers, end bars, ground lines on the spines and the dive under the plane, and counts none.

The figures come from `make signoff` on commit f27bea7 in a scratch copy of the work tree.

| figure | limit | comparator | cdac | adc_core |
|---|---|---|---|---|
| centroid_offset_um | 0.005 um | 0.000 (input pair) | 0.000 (P side against N side) | 0.000 (both groups as placed) |
| missing_guard_rings | 0 | 0 | 0 | 0 (the core's ring and the rings of the cdac and the comparator) |
| missing_shields | 0 | 0 | 0 | 0 (`top_p` and `top_n` from the array to the comparator and the gates) |
| capm_size_mismatches | 0 (held by a test) | - | 0 | 0 |
| bridge_node_devices | 0 (held by a test) | - | - | 0 |

The bench also prints the largest extracted coupling from a bottom-plate net to a top-plate or bridge net, leaving out the two plates of each unit, for the cdac (`coupling_ff`, from `build/extracted/cdac.spice`, which `make signoff` extracts first) and for the core (`coupling_core_ff`). It weighs each pair by what it does to a weight: a coupling into an MSB top plate adds 16 C/C_unit LSB to its bit and its twin on the other side the same, one into a bridge node 32 times less. The bound is 0.1 LSB for a pair and its twin, an eighth of the 0.8 LSB of dnl_corners, which is 0.20 fF into a top plate with the unit at its low corner (65.26 fF).

| pair | cdac (fF) | adc_core (fF) | cost with its twin (LSB) | where |
|---|---|---|---|---|
| bottom_p9 to bridge_n (largest capacitance) | 0.5435 | 0.5435 | 0.008 | capm edges of bridge_n units 1.34 um from the metal3 plates of their bit 9 neighbours, rows -1 to -3 |
| bottom_p4 to top_n (largest cost) | 0.3919 | 0.3919 | 0.192 | capm edges of N MSB units 1.34 um from the plates of their P bit 4 neighbours, rows 1 to 3 |

The core's wiring adds nothing to these couplings, and none arises in a route. The largest cost is above its bound and is listed in `signoff/pending` with its figure. `tests/test_geometry.py` holds the cdac's figure against the bound as a listed miss.

## Switches

Each capacitor group of a side (one bit of one array) has a switch cell that drives its bottom plate. While `sample` is high a transmission gate (nfet_01v8_lvt with pfet_01v8) joins the plate to its input. While `sample` is low the plate goes to vref through a PMOS (pfet_01v8) when the cell's bit is 1 and to ground through an NMOS (nfet_01v8) when it is 0. The P cell of bit i gets d[i] and the N cell its complement, so both sides use the same cells. The LSB dummy's cell has the input gate and the ground path only, and a `top_switch` holds each MSB top plate at vcm while `sample_top` is high.

| cell | ports |
|---|---|
| dac_switch_msb16 to dac_switch_msb1, dac_switch_lsb16 to dac_switch_lsb1 | in, bit, sample, plate, vref, vdd, vss |
| dac_switch_dummy | in, sample, plate, vdd, vss |
| top_switch | top, vcm, sample_top, vdd, vss |

The decode is static CMOS with feedback, so break-before-make holds at every edge and corner without relying on matched delays. Each path closes only when the gates of the paths that it must not overlap are already off.

| gate | drives | closes when |
|---|---|---|
| NAND3 `sample_p`, inverter `sample_n` | input gate (PMOS, NMOS) | `sample` is high, the ground gate is off and `reference_off` confirms the vref gate off |
| NOR2 `convert_on`, inverter `convert_b` | enable of both reference paths | `sample` is low and the input gate's NMOS is off |
| NOR3 `ground_on` | ground NMOS | converting, the bit is 0 and `reference_late` confirms the vref gate off |
| NAND3 `reference_b` | vref PMOS | converting, the bit is 1 and the ground gate is off |

The vref gate is sensed by an inverter that switches near vdd (`reference_on`), followed by two more inverters (`reference_off`, `reference_late`), and the ground gate by an inverter that switches near vss (`ground_b`). A first version fed `reference_b` straight back into the NAND3 of the input gate, which switched at mid-rail while the vref PMOS still conducted. On the extracted cells the input gate then closed up to 0.33 ns before the vref path had opened when `sample` rose with the bit at 1 (sf_cold, msb16), and every DAC cell missed break-before-make at that edge at one corner or more. The gates that drive the switches are sized with a fanout of 6 from the switch widths. All other logic uses one set of small devices at L = 0.15 um.

### Sizing

`codara/sizing/switches.py` measures the on-resistance of 1 um of each device with 50 mV across its channel at the three corners and eight crossings, the input gate's two devices at eleven input levels from 0 to vdd and the top-plate gate at vcm. It also measures the off-state leakage of 1 um of each input gate device with vdd across it. It then sizes every path from the rules below and writes the result into `design/sizing.json` (keys `switches` and `switch_figures`), which `make sizing` checks. The figures here come from the sizing run of commit 7a73b72.

| rule | result |
|---|---|
| A trial must settle at the preamp output, referred to the input, to 0.1 LSB at the rising edge of `latch`. The DAC pole is taken in cascade with the preamp pole loaded by the latch (0.61 ns to 1.02 ns over the corners). The MSB trial moves a top plate by up to 512 LSB and gets 16 ns less the buffers and the decode. A later trial moves it by up to 256 LSB and gets 16 ns less the register delay (1.5 ns), the buffers (0.5 ns allowed until they are drawn) and the decode (at most 0.97 ns after a bit and 0.55 ns after `sample`, measured on the msb16 cell). | MSB-array time constant 1.47 ns, set by the later trials at ss_hot |
| Each path's resistance scales inversely with its group's capacitance, with the unit at the high capacitance corner (87.0 fF). Groups that would need less than 0.42 um get 0.42 um and settle faster. | the least widths of the ground and vref paths |
| An LSB-array group reaches the top plate through the bridge, divided by 32, so the whole LSB array moves a top plate by at most 32 LSB. The same budget then allows a time constant 1.39 times longer. | LSB-array time constant 2.04 ns |
| The input gate leaks into its plate while it is off. With vdd across it, a pfet_01v8 leaks 71 nA/um at fs_hot and 107 nA/um at ff and 125 C with 1.62 V, against 5.4 nA/um at ss_hot. The leakage times the reference path's resistance must stay under 0.1 LSB at every corner and crossing, and under 3.2 LSB behind the bridge. | sets the MSB array's ground and vref paths, about 9 times wider than settling needs |
| The input gate's time constant stays under 0.9 ns over the input range (a tenth under the plan's 1 ns), with 40 fF of wiring and junctions on the plate besides the group, and the gate settles half the full scale to 0.1 LSB within the 104 ns of track. The ratio of PMOS to NMOS width is chosen for the least total width. | 0.89 ns at the worst level, every group alike |
| The top-plate gate settles a top plate of 33 units from a step of 0.45 vref to 0.1 LSB within track, at vcm. This is the small-signal time constant at vcm. At the ss_cold crossing a top plate kicked above vcm returns more slowly and is not settled when `sample_top` opens, which is listed in `signoff/pending`. | 12.3 ns allowed |

| group | units | input gate NMOS / PMOS (um) | ground NMOS (um) | vref PMOS (um) |
|---|---|---|---|---|
| msb16 | 16 | 9.85 / 32.64 | 11.94 | 40.32 |
| msb8 | 8 | 5.07 / 16.74 | 6.12 | 20.68 |
| msb4 | 4 | 2.68 / 8.85 | 3.24 | 10.92 |
| msb2 | 2 | 1.48 / 4.86 | 1.78 | 6 |
| msb1 | 1 | 0.88 / 2.9 | 1.06 | 3.58 |
| lsb16 | 16 | 9.85 / 32.64 | 0.98 | 3.36 |
| lsb8 | 8 | 5.07 / 16.74 | 0.49 | 1.68 |
| lsb4 | 4 | 2.68 / 8.85 | 0.42 | 0.84 |
| lsb2 | 2 | 1.48 / 4.86 | 0.42 | 0.42 |
| lsb1 | 1 | 0.88 / 2.9 | 0.42 | 0.42 |
| dummy | 1 | 0.88 / 2.9 | 0.42 | |
| top_switch | 33 | 7.76 / 0.42 | | |

Every length is 0.15 um, and a device wider than 2 um is drawn in fingers of at most 2 um. The LSB array's switches are smaller than the MSB array's, by 1.39 for settling and by 12 in the reference paths once the leakage rule is counted, because a plate behind the bridge reaches the top plate divided by 32. The input gate is wide because both of its devices are weak near 0.6 vdd at 1.62 V, where the lvt NMOS has little overdrive left and the PMOS is near its threshold. At ss and -40 C with 1.62 V (the ss_cold crossing) the gate is weaker still, and a 1 ns gate there would need about 12 times the width. That crossing is held to track settling only (12.1 ns against 12.2 ns allowed) and is listed in `signoff/pending`.

### Layout

Each switch cell is placed like the comparator. The transmission gate stands at the left, and each logic gate follows with its NMOS below a metal2 routing channel and its PMOS above it in one nwell with an n-tap strip on vdd. Nets whose risers never meet share a channel track. A p-tap ring on vss surrounds the cell, and the ports are on metal2 at its left edge. All twelve cells pass DRC in KLayout and Magic, LVS against the drawn schematics with pins and device sizes, and extraction in `signoff run signoff/adc_core.toml`.

| cell | size (um) |
|---|---|
| dac_switch_msb16, msb8, msb4, msb2, msb1 | 147.07, 111.76, 98.35, 90.90, 89.56 by 20.04 |
| dac_switch_lsb16, lsb8, lsb4, lsb2, lsb1 | 113.10, 99.17, 93.21, 90.23, 89.56 by 20.04 |
| dac_switch_dummy | 38.96 by 16.23 |
| top_switch | 17.68 by 15.47 |

Every device sits in a slot of at least 4.6 um, as in the comparator, so the cells are wide for their device area. Stacked in one column the eleven cells of a side would stand about 216 um tall, against the cdac's 180.7 um.

### Measured behaviour

`make characterise` extracts the switch cells and runs `python3 -m codara.characterise.switches`, which drives each cell through two conversions at 2 MS/s with its group's capacitance on the plate, at tt, ss_hot, ff_cold and the sf_hot, fs_hot, sf_cold and fs_cold crossings. It writes `doc/switch_characterisation.md`, which defines every figure and gives each cell at each corner. A path counts as off while its gate is within 0.35 V of its source rail, where every switch device passes at most 2.3 % of its full-drive conductance. `tests/test_switch_bench.py` runs the same bench on the schematic cells msb16, lsb1, dummy and top_switch at tt in CI.

The worst figures of the 84 extracted runs of commit 739af91 are below, and every figure meets its bound.

| figure | bound | worst | where |
|---|---|---|---|
| break-before-make gap, DAC cells (any edge) | above 0 | 0.206 ns | msb4, sample falls with the bit at 1, ff_cold |
| break-before-make gap, dummy | above 0 | 0.046 ns | sample falls, fs_cold |
| time with two paths conducting | 0 | 0 | every run |
| vref charge in the 2 ns after a falling bit | 22.7 fC | 1.83 fC | lsb1, ff_cold |
| track error after a full-scale step | 0.1 LSB | 0.075 LSB | msb1, fs_hot |
| settled track error over the input range | 0.1 LSB | 0.082 LSB | msb1, fs_hot |
| input gate time constant over the input range | 1.0 ns | 0.909 ns | msb16, ss_hot |
| top-plate gate time constant at vcm | 12.33 ns | 3.70 ns | ss_hot |

The vref charge bound is a hundredth of the core current row at 2 MS/s, shared over 44 falling bits in a conversion (22 cells, two falls each, which overcounts because the dummies have no vref path). What is left in it is coupling from the falling plate into the vref wiring, because no path overlaps. The off vref PMOS leaks into a grounded plate, 1.9 uA in msb16 at fs_hot and about 0.01 uA at tt, and the bench prints that leakage apart. The same leakage flows into the plate while the input gate holds it during track, which gives the track errors at fs_hot (msb1 settles 0.082 LSB above an input of 0.64 V).

The vref and ground path time constants are printed and not judged. The MSB array's paths settle with time constants of 0.05 ns to 0.17 ns, far inside their 1.47 ns budget, because the hold rule makes them wide. In the LSB array some tails are slower than the 2.04 ns budget (lsb8's ground path at fs_hot reads 3.07 ns), because the bench reads them from 50 mV to 5 mV and the input gate's leakage holds an LSB plate up to a few millivolts from its rail at hot corners, as the hold rule allows behind the bridge.

## Buffers

Every digital input of the core passes an inverter pair in the `buffers` cell, so the buffers' current counts as core current. For `sample`, `sample_top` and `latch` the second inverter drives the net that the cells use (`sample_drive`, `sample_top_drive`, `latch_drive`). For a bit the first inverter drives `bit_n[i]`, the complement that the N cell takes, and the second drives `bit_p[i]`.

`codara/sizing/buffers.py` netlists the switch, top-plate gate and comparator schematics with xschem and measures with ngspice at tt the charge that each load pin draws on a 0.1 ns edge. It adds 0.3 fF/um of wiring for the route that each net takes across the core and sizes each inverter to drive its load at a fanout of 5, with every PMOS twice its NMOS and every length 0.15 um. A transient of the buffers schematic with those cells as loads must keep the slowest pair at ss_hot within the 0.5 ns that the switch sizing allows. The sizes go under `buffers` and `buffer_figures` in `design/sizing.json`, which `make sizing` checks. Because the loads come from the committed switch schematics, after a change to the switch sizing you run `make sizing-write`, `make schematics` and `make sizing-write` again.

| pair | load (fF) | first inverter NMOS / PMOS (um) | second inverter NMOS / PMOS (um) | delay at ss_hot (ns) |
|---|---|---|---|---|
| sample | 381.8 | 4.04 / 8.08 | 20.16 / 40.32 | 0.202 |
| sample_top | 49.3 | 0.53 / 1.05 | 2.61 / 5.21 | 0.219 |
| latch | 48.8 | 0.52 / 1.04 | 2.58 / 5.16 | 0.220 |
| d[9] | 99.0 (`bit_p`), 174.0 (`bit_n`) | 10.26 / 20.49 | 5.24 / 10.46 | 0.210 |
| d[6] to d[0] | 80.8 (`bit_p`), 155.8 (`bit_n`) | 9.09 / 18.18 | 4.28 / 8.54 | 0.216 |

The first inverter of a bit drives the `bit_n` line across the core as well as the second inverter, so a d input presents 34 fF to 39 fF to its source, and `sample` 15 fF. The figures come from the sizing run of commit ffdbd14. The layout places the pairs in one row in port order, NMOS below a metal2 channel and PMOS above it under an n-tap strip, inside a p-tap ring on vss. Inputs are labelled on metal2 at the top edge, outputs at the bottom edge and the supplies at the left edge. The cell is 133.50 um by 22.07 um.

## Whole core

The `adc_core` cell (`codara/cells/adc_core.py`) is assembled from the signed-off cells, each placed as drawn with its port labels left out, so that only the core's own nets are named. The cdac sits in the middle. The P side's eleven switch cells stand in a column on its left, mirrored so that their ports face the array, and the N side's stand unmirrored on its right. Between each column and the array a channel of vertical metal3 lines carries the supplies, the input, and the bit and sample lines, and each cell's pins reach them on metal2. Each cell's plate runs on metal2 straight into the array to its bottom-plate bus, at a height where it meets none of the array's metal2, and the column is stacked from the top down so that every plate finds such a height. The comparator sits above the array with its pins on its left, the two top-plate gates beside the top-plate routes, and the buffers above the comparator. A channel between the comparator and the buffers takes each buffer output to its line, and metal5 straps at the top join the supplies of both channels. A p-tap ring on vss surrounds the core, and every port leaves across it to the top edge.

![adc_core layout](doc/figures/adc_core_layout.png)

The core is 503.8 um by 340.5 um, and signoff's figure `adc_core.area_um2` is 171540.6 um^2 in `make signoff` on commit f27bea7, against 80000 um^2 in the stretch row area, which is listed in `signoff/pending`. The switch cells set the width (the widest of a column is 147 um, because every device sits in a slot of at least 4.6 um), and the comparator, the bundle, the buffers and the supply straps stacked above the array set the height, so both corners above the columns stand empty. DRC, LVS and extraction of the core pass in that run.

| pin | direction | function |
|---|---|---|
| vinp, vinn | input | differential input, 0 V to vref on each side |
| vref | input | DAC reference, equal to vdd |
| vcm | input | top-plate common mode during track |
| ibias | input | 10 uA into the comparator's bias mirror, sunk from vdd |
| sample_top | input | high closes the top-plate gates |
| sample | input | high closes the bottom-plate input gates |
| latch | input | high compares, low resets the latch |
| d[9] to d[0] | input | DAC bits, d[9] the MSB |
| outp, outn | output | SR latch outputs, outp high when the sampled input is above the level under trial |
| vdd, vss | supply | 1.8 V supply and ground |

Both top plates leave the cdac at its top edge as one bundle of five metal4 lines on a 1.25 um pitch, in the order ground, `top_p`, ground, `top_n`, ground, over a grounded metal3 plane, so that each top plate has ground on both sides (design-review finding 21). The bundle rises beside the array's left spine and turns right into the comparator's inputs (`top_n` on `inp`, `top_p` on `inn`). Within 1.5 um of the comparator's ring the two lines drop to its metal2 pins, which lie 0.7 um apart. The gate of `top_n` sits in the inner corner of the bundle and the gate of `top_p` above its level part, each reached through a cut in the ground line beside its top plate. Because `top_p` takes the outside of both bends, its metal4 outside the array is 4.9 um longer than `top_n`'s, 58.4 um against 53.5 um with the branches to the gates (`tests/test_core_layout.py` on commit bcb0488). The nets that the top region sends west to the P channel pass under the bundle's plane. `tests/test_core_layout.py` holds the routing rules on the built core:

| rule | how it is checked |
|---|---|
| every port on metal at the top edge | each port's label on a shape of its metal within 1 um of the top |
| ring around everything | one closed tap ring and metal1 ring, every instance inside |
| no labelled nets shorted | connectivity through metal1 to metal5 and their vias |
| bundle order | metal4 across the rising part reads vss, top_p, vss, top_n, vss |
| no clock or bit line beside a top-plate route | no metal of a clock, bit or buffer net within 2.5 um of top-plate metal, outside 3 um around the comparator and the two gates and below the grounded plane |
| bottom plates never cross the top plates | no bottom-plate metal over or under top-plate metal outside the array |
| inputs between quiet lines | `vinp` and `vinn` run between `vdd` and `vref` in their channels |

### Settling at the latch edge

`codara/analysis/settling.py` instantiates the core, extracted or schematic, and drives its ports with the conversion timing, 10 uA into `ibias` and 10 fF on each output. The bridge nodes get an initial condition and nothing else. The input is set so that the word after the step (768 or 256) is at balance, the MSB trial word 512 is applied from the fall of `sample`, and the word steps 1.5 ns after the first falling edge of `latch`. The preamp's differential output at the next rising edge of `latch` is compared with the same run held at the final word from the fall of `sample`, and the difference is referred through the preamp's gain and the top plates' attenuation (0.84 on the extracted core) to the converter input, where a transition moves. Each case also prints the error 4 ns before the edge, how fast it decays and the top plates' own error, which tell which stage lags. `tests/test_settling.py` runs the three corners in CI and `make characterise` the sf and fs crossings. The figures below come from those runs on commit bcb0488, with the extraction of commit f27bea7.

| corner | 512 to 768 (LSB) | 512 to 256 (LSB) |
|---|---|---|
| tt | +0.187 | -0.164 |
| ss_hot | +0.108 | -0.065 |
| ff_cold | +0.051 | -0.054 |
| sf_hot | +0.025 | +0.010 |
| fs_hot | +0.134 | -0.090 |
| sf_cold | +0.055 | -0.056 |
| fs_cold | +0.066 | -0.069 |
| schematic core, worst of the three corners | -0.009 | |

The extracted core misses 0.1 LSB at tt, at ss_hot and at fs_hot, and the misses are listed in `signoff/pending` and held as listed misses in the test. At the latch edge the top plates are within 0.01 LSB of their settled value, so the DAC and its switches have settled. The preamp has not: its error is still falling with a time constant of 2.3 ns at tt and 2.6 ns to 3.3 ns at ss_hot and fs_hot. A small-signal run of the extracted comparator with its latch and 10 fF loads gives a preamp time constant of 2.44, 2.95 and 2.02 ns at tt, ss_hot and ff_cold, against 0.96, 1.25 and 0.75 ns on the schematic, with the same gain. Each preamp output carries about 38 fF of layout capacitance, 12.3 fF to vss, 9.7 fF to the tail node, 6.6 fF to the other output (counted twice for the differential signal), 3.6 fF to the input gate and 2.3 fF to vdd, and the switch sizing budgets only the schematic's pole. The buffers add less: the top plates pass half their step 1.1 ns to 2.2 ns after the register edge, against 0.5 ns to 1.3 ns on the schematic. The error changes sign with the step, so it moves the transitions at 256 and 768 in opposite directions, as design-review finding 19 says it would. Each extracted run takes 50 s to 80 s of one core with a largest step of 100 ps, which moves the worst figure by under 0.001 LSB against 20 ps.

## Linearity

The `linearity` bench of `signoff/adc_core.toml` runs `python3 -m codara.analysis.linearity` once for every corner and Monte Carlo sample on the extracted `adc_core`, so the weights are measured through the core's own buffers, switch cells and comparator. Each run takes about 50 s to 60 s of one core, most of it in the twelve operating points.

1. One ngspice run measures the DAC's weights at balance (`codara/analysis/weights.py`). The bench adds the top plates, the bridge nodes and the preamp outputs to the core's ports, sets d[9:0] from DC sources for each word with `sample`, `sample_top` and `latch` low, and puts a single-frequency `.ac` source of 1 MHz on vref. The word with no bit and each bit alone give the bit weights. For the input weight `sample` goes high, vref's source goes silent, and `vinp` and `vinn` carry the source with opposite signs. Each top plate and bridge node is held at vcm by a 1 MH inductor, which is a short for the operating point and open at the analysis frequency. The plan's 1 Tohm does not serve here, because the extracted top-plate gate leaks about 2.7 pA at tt, which in a trial of the bench on the first extraction of the core pulled the top plates to 0.45 V through 1 Tohm and the preamp's gain from 12.6 to 4.1.
2. The same run takes the comparator's noise from `.noise` on the comparator inside the core, with the preamp at balance and the word at the MSB trial: the preamp's integrated output noise over the band of the comparator_noise bench, divided by its gain from the top plates to its outputs, which the input analysis measures. On the schematic core at tt this gives 0.1774 mV (`tests/test_acceptance.py` on commit f27bea7) against 0.1799 mV from `signoff sim signoff/adc_core.toml comparator_noise --corner tt --schematic` on the comparator alone, because the top plates are no ideal source and the preamp's gate-drain capacitance feeds part of its own output noise back onto them. With 1 nF on each top plate the two agree within 0.01 %.
3. `codara/analysis/sar.py` converts by binary search from the weights, with both LSB dummies at ground after track and full scale taken from the input weight. DNL and INL come from the exact transition levels of the noiseless converter, with an endpoint fit.
4. `codara/analysis/loop.py` converts a 64-point sine at -0.5 dBFS with 3 cycles in the record in one ngspice transient, at the converter's own timing. The SAR register (`codara/analysis/sar_register.v`) runs in Icarus through d_cosim, the DAC is a behavioural source built from the weights, and the comparator's input carries a gaussian `trrandom` source with the rms of step 2. `trrandom` stands in for `trnoise`, because `trnoise` in ngspice 45 draws new values on every run whatever the seed. `codara/analysis/spectrum.py` takes SNDR, SFDR and ENOB from the FFT of the codes.

A schematic netlist carries no wiring, so the bench adds the sizing's C_p on each bridge node when no capacitor card of the netlist touches one.

The figures below come from `make signoff` on commit f27bea7 in a scratch copy of the work tree, on the extracted core. The rows dnl, inl and sndr hold every one of 30 samples at tt, and dnl_corners, inl_corners and sndr_corners hold each corner without mismatch. All six are met.

| corner | DNL (LSB) | INL (LSB) | SNDR (dB) | SFDR (dB) | ENOB (bits) | comparator noise (mV rms) |
|---|---|---|---|---|---|---|
| tt | -0.072 | +0.092 | 60.56 | 66.99 | 9.77 | 0.112 |
| ss_hot | -0.498 | -0.459 | 61.85 | 71.49 | 9.98 | 0.137 |
| ff_cold | +0.488 | +0.454 | 60.54 | 69.91 | 9.76 | 0.094 |
| 30 samples at tt, worst | 0.299 | 0.203 | 60.31 | 66.68 | 9.73 | 0.114 |
| 30 samples at tt, median | 0.108 | 0.132 | 61.17 | 70.19 | 9.87 | 0.112 |
| limit | 0.8 | 1.0 | 57 | 70 (stretch) | | 0.5 |

The DNL at ss_hot and ff_cold is the bridge drift of the Sizing section, a step of the same size at each of the 31 boundaries between the arrays. The DAC's own offset is about -1.1 LSB on the extracted core against -0.02 LSB on the schematic, because `top_p` has 224 fF to vss and `top_n` 194 fF, so the two sides attenuate differently. `top_p` runs the whole height of the left spine and along the bottom edge of the array, while `top_n` runs only the upper half. The stretch row sfdr is missed by 13 of the 30 samples. A 64-point record limits SFDR even for an ideal converter: four of the eight ideal quantised records in `tests/test_spectrum.py` lie below 70 dB, the lowest at 66.6 dB.

![DNL and INL of the extracted core at the three corners](doc/figures/linearity_dnl_inl.png)

![Spectrum of the extracted core at tt](doc/figures/linearity_fft.png)

`make plots LABEL="..."` draws both figures from the runs of the last `make signoff` (`codara/analysis/plots.py`), and the ones here come from the run named above.

The same bench holds the schematic netlist of the core to the same limits, with 87.35 fF on each bridge node. `tests/test_acceptance.py` runs it at the three corners in CI, and `make mc` adds 30 samples at tt. The corner figures below come from `tests/test_acceptance.py` on commit f27bea7.

| schematic | DNL (LSB) | INL (LSB) | SNDR (dB) |
|---|---|---|---|
| tt | -0.035 | -0.034 | 60.47 |
| ss_hot | -0.474 | -0.459 | 62.50 |
| ff_cold | +0.474 | +0.459 | 59.38 |
| 30 samples at tt (`make mc` on commit f27bea7), worst | 0.313 | 0.157 | 59.98 |
| 30 samples at tt, median | 0.091 | 0.074 | 60.75 |

## Verification

signoff runs the kit's DRC in KLayout and Magic, LVS with netgen, Magic extraction, and the benches on the extracted netlist at tt, ss_hot and ff_cold, with 30 seeded Monte Carlo samples at tt for the offset and linearity rows. Each planted fault in `tests/faults/` is a patch that signoff applies to a copy before it rebuilds, and each must fail its row. In `make signoff` on commit f27bea7 all six were caught, the two DAC faults through the whole core.

| fault | what it changes | row that must fail | figure under the fault |
|---|---|---|---|
| preamp_half_width | one preamp input device at half width, in both views (design/sizing.json sets it in the drawn preamp and in the layout) | comparator_offset_3sigma | -47.6 mV |
| comparator_ring_removed | the comparator's guard ring left out | guard_rings | 1 ring |
| cdac_shield_removed | the metal3 under the bridge_p track between rows 1 and 2 left out, the metal3 under its ground lines kept | shields | 1 route |
| cdac_unit_swapped | a P LSB unit and an N MSB unit of row 1 exchange places | centroid | 1.124 um |
| msb_unit_missing | one of the 16 units of bit 9 on the P side left out, in both views (its site becomes a dummy) | dnl_corners | 1 LSB (codes missing near mid-scale) |
| bridge_unit_large | both bridges drawn one unit too large, in both views (halves 4.35 um by 8.55 um) | dnl_corners | 1 LSB (codes missing at every array boundary) |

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
| shield count | a two-unit array drawn by the unit-array placer, 0 with its metal3 strip and 1 without it, and hand-drawn routes in `tests/test_geometry.py`: a track with one side line missing gives 1, exit stubs without fingers 4, a metal5 hop over another net's wire 3, a dive under the plane just past its landing margin 1, and the pair of finding 21 on neighbouring tracks 2, each with its passing case and a case just past every limit |
| weights at balance | ideal capacitors in the real core (buffers, switches and comparator) give a DNL under 0.05 LSB (+0.0011), and a bridge 1 % large reads back as +0.966 % |
| bridge error of the extracted cdac | the charge model in `codara/sizing/parasitic.py` against the simulated weights, within 0.02 %, and the sizing's boundary DNL at ss_hot and ff_cold against the weights, within 0.05 LSB |
| comparator noise in the loop | the comparator_noise bench on the schematic at tt, within 5 % (0.1774 mV inside the core against 0.1799 mV), and within 0.2 % with 1 nF on each top plate |
| DNL and INL | hand-built weights: bit 9 one LSB short gives -1 LSB at code 511, one LSB long gives +0.998, a 1 % bridge error gives -0.31 LSB at every boundary, and the code centres of 31, 32, 991 and 992 lie half an LSB from both transitions |
| ngspice loop | the numpy model gives identical codes with the noise off, and 1 LSB of noise spreads the codes as the model predicts, within a factor of 0.75 to 1.33 |
| SNDR, SFDR and ENOB | ideal quantised sines against their own quantisation error within 0.05 dB, added spurs against hand figures, 59.5 dB giving 9.59 bits, and the paper's 1.17 mW at 2 MS/s and 9.59 bits giving 0.76 pJ |
| settling of two poles in the switch sizing | the closed-form sum of exponentials, and a step-by-step integration of both poles within 1 % |
| a group's time constant from its measured on-resistance | a transient of the schematic msb16 cell discharging an ideal capacitor through its ground path, within 20 % (0.088 ns against 0.086 ns on commit 7a73b72), and the switch bench's ground and vref tails on the schematic within 20 % (0.099 ns against 0.086 ns and 0.127 ns against 0.111 ns) |
| hold widths | a hand calculation of leakage times resistance against 0.1 LSB, with the corners in both orders |
| crowbar limit | a hundredth of 200 uA at 2 MS/s over 44 falling bits, 22.7 fC |
| buffer sizing | a hand calculation of the load of `sample_drive` and the width of its second NMOS from the measured pin loads and the wiring allowance |
| bottom-plate coupling | small netlists written out in `tests/test_geometry.py`, with unequal couplings in both orders, parallel cards summed and a MIM's own plates left out, and a hand calculation of the 0.20 fF bound from the unit at its low corner |

After each `signoff run`, `make signoff` runs `python3 -m codara.checks.pending` on the configuration's `build/signoff/NAME/report.json`, its locked limits file and `signoff/pending`. Every stretch row that signoff reports missed or not measured must be listed as `stretch:CONFIG:ROW`, and a missed row's reason must quote the reported figure to two decimals (for example 65.58). A row is removed as soon as signoff reports it met. The check prints one line per stretch row and fails, and with it `make signoff` and CI, when the list and the report disagree, or when the report is missing, unreadable or holds a note that it cannot read. Bounds of the plan that the project's own benches hold, and that a crossing misses, are listed as `plan:BLOCK:FIGURE` with their best figure.

## CI

`.ci/run` installs what it uses (iverilog among them), builds everything from source, runs `make test`, prints `signoff/pending` and runs `make signoff`. It prints the time of each step. The times below were measured in fresh clones of commit 5652927 with an empty HOME, on all 8 cores of this machine and held to 2 of them with `taskset`.

| step | 8 cores (s) | 2 cores (s) |
|---|---|---|
| install | 7 | 6 |
| build (sizing, devices, layout, netlists) | 113 | 135 |
| test | 827 | 857 |
| pending | 0 | 0 |
| signoff adc_core: DRC, LVS and extraction of the core and its fifteen cells, five benches and six faults | 663 | 1337 |
| total | 1610 | 2335 |

The test step holds 584 tests and 3 listed misses (the settling study at tt and ss_hot, and the cdac's largest coupling against its bound). Its longest parts are the settling study on the extracted core at the three corners (twelve runs of 50 s to 80 s of one core, on 2 workers), the switch bench on four schematic cells, the weight deck on the extracted core, the schematic linearity acceptance at the three corners and the ngspice loop tests. The linearity bench runs 34 times in the signoff step (the three corners, the nominal tt run and 30 samples), at 50 s to 60 s of one core each on the extracted core, and the two DNL faults each rebuild the core and run it at the three corners. The build step runs the switch and buffer sizing, which measure the on-resistances at eleven corners, the decode delay twice and the buffers' loads and delays. The limit is 60 minutes on 2 cores, and the 2-core run took 39 minutes.
