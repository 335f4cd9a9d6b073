"""Switch sizing tests"""

import math

import numpy as np
import pytest

from codara.blocks.circuit import load_sizing
from codara.blocks.switches import GROUPS, switch_cells
from codara.sizing import switches
from codara.sizing.switches import (MIN_WIDTH, cascade_error, gate_resistance, gate_widths, hold_widths, largest_tau,
                                    mos, total_width)


def test_cascade_against_sum_of_exponentials():
    # a step through 1/(1 + s a)(1 + s b) leaves a/(a-b) e^(-t/a) + b/(b-a) e^(-t/b) by partial fractions
    for tau_dac, tau_preamp in ((1.1, 0.8), (0.8, 1.1), (2.0, 0.5)):
        for time in (3.0, 8.0, 13.5):
            hand = (tau_dac / (tau_dac - tau_preamp) * math.exp(-time / tau_dac)
                    + tau_preamp / (tau_preamp - tau_dac) * math.exp(-time / tau_preamp))
            print(f"taus {tau_dac} and {tau_preamp} ns after {time} ns: {cascade_error(time, tau_dac, tau_preamp):.4e}"
                  f" against {hand:.4e}")
            assert cascade_error(time, tau_dac, tau_preamp) == pytest.approx(hand, rel=1e-9)


def test_cascade_against_integration():
    # integrate both poles with small steps as a second simulation of the same step
    tau_dac, tau_preamp, end, step = 1.1, 0.8, 10.0, 1e-4
    dac = preamp = 0.0
    for _ in range(int(end / step)):
        dac += (1 - dac) * step / tau_dac
        preamp += (dac - preamp) * step / tau_preamp
    print(f"integrated error {1 - preamp:.4e}, closed form {cascade_error(end, tau_dac, tau_preamp):.4e}")
    assert 1 - preamp == pytest.approx(cascade_error(end, tau_dac, tau_preamp), rel=0.01)
    assert cascade_error(end, tau_dac, tau_dac) == pytest.approx((1 + end / tau_dac) * math.exp(-end / tau_dac))


def test_largest_tau_just_meets_its_fraction():
    tau = largest_tau(13.5, 0.8, 0.1 / 256)
    print(f"largest DAC time constant for 0.1 LSB of 256 LSB in 13.5 ns: {tau:.4f} ns")
    assert cascade_error(13.5, tau, 0.8) <= 0.1 / 256
    assert cascade_error(13.5, tau * 1.001, 0.8) > 0.1 / 256


def test_largest_tau_fails_when_the_preamp_alone_is_too_slow():
    print("asking for more than the preamp alone can settle")
    with pytest.raises(ValueError, match="preamp alone"):
        largest_tau(5.0, 1.0, 1e-4)


def test_device_widths_on_the_grid():
    print("rounding device widths into fingers")
    assert mos("nfet_01v8", 0.1)["w"] == MIN_WIDTH
    assert (mos("nfet_01v8", 2.0)["w"], mos("nfet_01v8", 2.0)["nf"]) == (2.0, 1)
    assert (mos("nfet_01v8", 2.01)["w"], mos("nfet_01v8", 2.01)["nf"]) == (1.01, 2)
    assert total_width(mos("pfet_01v8", 31.6)) >= 31.6


def test_gate_resistance_takes_the_worst_level():
    low_first, high_first = [1.0, 4.0], [4.0, 1.0]
    for unit_n, unit_p in ((low_first, high_first), (high_first, low_first)):
        print(f"levels {unit_n} and {unit_p}")
        assert gate_resistance(1.0, 1.0, unit_n, unit_p) == pytest.approx(0.8)


def test_gate_widths_meet_the_bound_at_every_corner():
    corners = {"tt": {"gate_n": [1.0, 2.0, 100.0], "gate_p": [100.0, 4.0, 2.0]},
               "ss_hot": {"gate_n": [2.0, 4.0, 200.0], "gate_p": [200.0, 8.0, 4.0]}}
    load = 1.0
    width_n, width_p = gate_widths(load, corners)
    print(f"gate of {width_n:.3f} um lvt NMOS and {width_p:.3f} um PMOS")
    bound = min(switches.TRACK_TAU_TARGET_NS, switches.track_settling_tau())
    for values in corners.values():
        assert gate_resistance(width_n, width_p, values["gate_n"], values["gate_p"]) * load <= bound * 1.0001

    # swapping the corners' order gives the same gate
    assert gate_widths(load, dict(reversed(corners.items()))) == (width_n, width_p)


def test_hold_widths_against_a_hand_calculation():
    # 1 um and 2 um of gate leaking 1 and 100 nA/um is 201 nA, against 0.1 LSB of 3.6 V / 1024
    gate_n, gate_p = mos("nfet_01v8_lvt", 1.0), mos("pfet_01v8", 2.0)
    leaky = {"ground": 1.0, "reference": 4.0, "leak_n": 1.0, "leak_p": 100.0}
    quiet = {"ground": 2.0, "reference": 8.0, "leak_n": 0.01, "leak_p": 0.1}
    allowed = 0.1 * 2 * 1.8 / 1024
    for corners in ({"tt": leaky, "ff_cold": quiet}, {"ff_cold": quiet, "tt": leaky}):
        widths = hold_widths(gate_n, gate_p, corners)
        print(f"corners {list(corners)}: ground {widths['ground']:.4f} um, vref {widths['reference']:.4f} um")
        assert widths["ground"] == pytest.approx(1.0e3 * 201e-9 / allowed)
        assert widths["reference"] == pytest.approx(4.0e3 * 201e-9 / allowed)

    # a plate behind the bridge may move 32 times as far
    divided = hold_widths(gate_n, gate_p, {"tt": leaky}, 32)
    print(f"behind the bridge: ground {divided['ground']:.4f} um")
    assert divided["ground"] == MIN_WIDTH


def test_the_design_follows_its_rules():
    sizing = load_sizing()
    figures = sizing["switch_figures"]
    unit_pf = sizing["cdac_figures"]["unit_fF"]["high"] * 1e-3
    groups = sizing["switches"]["groups"]
    worst = max(values["ground"] for values in figures["on_resistance_kohm_um"].values())
    for group, units in GROUPS.items():
        tau = figures["tau_lsb_ns"] if group.startswith("lsb") else figures["tau_msb_ns"]
        width = total_width(groups[group]["ground"])
        print(f"{group}: ground path {width:.2f} um, {worst / width * units * unit_pf:.3f} ns against {tau:.3f} ns")
        assert worst / width * units * unit_pf <= tau * 1.0001

    # the LSB array may be slower by what the bridge divides, never faster
    print(f"LSB array {figures['lsb_scale']} times the MSB array's time constant")
    assert 1.0 < figures["lsb_scale"] < 2.0
    assert total_width(groups["lsb16"]["ground"]) < total_width(groups["msb16"]["ground"])
    assert total_width(groups["lsb16"]["reference"]) < total_width(groups["msb16"]["reference"])


def test_every_cell_has_its_devices():
    cells = switch_cells()
    print(", ".join(f"{cell.name} {len(cell.elements)}" for cell in cells))
    assert [len(cell.elements) for cell in cells] == [38] * 10 + [15, 6]
    for cell in cells:
        names = [element.name for element in cell.elements]
        assert len(names) == len(set(names)), f"{cell.name} names a device twice"
        assert all(element.model.endswith(("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8")) for element in cell.elements)


def test_sizing_rejects_a_missing_corner_figure(monkeypatch):
    print("reading an on-resistance run that printed only one figure")
    monkeypatch.setattr(switches, "run", lambda deck: {"r_ground": 1.0})
    with pytest.raises(RuntimeError, match="printed no"):
        switches.resistances(next(iter(switches.all_corners().values())))


def test_group_time_constant_against_a_transient():
    # Discharge the msb16 plate through the ground path and time the tail below a tenth of vref,
    # where the device is deep in triode as in the on-resistance run.
    from codara.blocks.spice import netlist_text
    from codara.spice import CORNERS, header, run

    sizing = load_sizing()
    cell = switch_cells(sizing)[0]
    size = sizing["switches"]["groups"]["msb16"]["ground"]
    load_fF = 16 * sizing["cdac_figures"]["unit_fF"]["nom"]
    unit = sizing["switch_figures"]["on_resistance_kohm_um"]["tt"]["ground"]
    hand_ns = unit / total_width(size) * load_fF * 1e-3
    deck = f"""* ground path time constant
{header(CORNERS["tt"])}
{netlist_text([cell], cell.name)}
vdd vdd 0 {{vdd}}
vref vref 0 {{vref}}
vin in 0 0
vsample sample 0 pwl(0 {{vdd}} 20n {{vdd}} 20.05n 0)
vbit bit 0 pwl(0 {{vdd}} 60n {{vdd}} 60.05n 0)
xcell in bit sample plate vref vdd 0 {cell.name}
cplate plate 0 {load_fF}f
.control
tran 2p 120n
meas tran start when v(plate) = {{vref * 0.1}} fall=1 from=60n
meas tran end when v(plate) = {{vref * 0.1 * exp(-2)}} fall=1 from=60n
let tau_ns = (end - start) / 2 * 1e9
print tau_ns
.endc
.end
"""
    measured = run(deck)["tau_ns"]
    print(f"ground path of msb16 at tt: {measured:.3f} ns simulated, {hand_ns:.3f} ns from R C")
    assert measured == pytest.approx(hand_ns, rel=0.2)
    assert np.isfinite(measured)
