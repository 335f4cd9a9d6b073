"""Comparator sizing tests"""

import json
import math
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from codara.blocks.circuit import load_sizing
from codara import ROOT
from codara.sizing import __main__ as writer
from codara.sizing import comparator as sizing
from codara.sizing import kit
from codara.spice import CORNERS, CROSSINGS, header, pdk_root, run

EXTRACTED = ROOT / "build" / "extracted" / "comparator.spice"


def test_kit_constants_come_from_the_model_file():
    print("reading sw_mm_ parameters from the kit")
    text = (pdk_root() / kit.GLOBALS).read_text()
    assert "sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.456e-03" in text
    assert kit.threshold_constant("nfet_01v8_lvt") == pytest.approx(5.456e-3)
    assert kit.resistor_constant("res_xhigh_po_1p41") == pytest.approx(4.64e-2)


def test_garbled_or_missing_model_file_fails(tmp_path):
    garbled = tmp_path / "models_global.spice"
    garbled.write_text("* nothing here\n+ sw_vth0_other = 1\n")
    with pytest.raises(ValueError):
        kit.mismatch_parameters(garbled)
    with pytest.raises(FileNotFoundError):
        kit.mismatch_parameters(tmp_path / "absent.spice")
    with pytest.raises(KeyError):
        kit.threshold_constant("nokit_nfet", {"sw_mm_vth0_sky130_fd_pr__nfet_01v8": 1.0})


def test_pelgrom_against_hand_calculation():
    # 5.456 mV um over sqrt(40 um^2) is 0.8627 mV per device, times sqrt 2 for the pair
    assert sizing.pelgrom_pair(5.456e-3, 40.0, 1.0) == pytest.approx(1.2200e-3, abs=1e-7)


def test_pair_units_just_past_the_target():
    constant, finger = 5.456e-3, (5.0, 1.0, 2)
    exact = constant * math.sqrt(2 / 40.0)
    print(f"target for exactly 40 um^2: {exact * 1e3:.5f} mV")
    assert sizing.pair_units(constant, exact * 1.0001, *finger) == 4
    assert sizing.pair_units(constant, exact * 0.999, *finger) == 5


def test_load_offset_against_hand_calculation():
    # 4.64 % over sqrt(1.41 x 22) is 0.8331 % per resistor, 1.1782 % for two, times 0.618 V / 10.92
    assert sizing.load_offset(4.64e-2, 1.41, 22.0, 0.618, 10.92) == pytest.approx(0.6668e-3, rel=1e-3)


def test_noise_formula_against_hand_calculation():
    # 4kT at 27 C is 1.6576e-20 J; density 2 x (1.6576e-17 + 5.525e-19) = 3.4257e-17 V^2/Hz over 157.08 MHz
    value = sizing.preamp_noise(27.0, 1e-3, 30e3, 100e6, gamma=1.0)
    assert value == pytest.approx(73.36e-6, rel=1e-3)


def test_latch_noise_against_hand_calculation():
    # 2 x 4.1441e-21 J x 1.5 x 0.25 V / (10 fF x 0.5 V) is 6.2162e-7 V^2, 0.7884 mV rms
    assert sizing.latch_noise(27.0) == pytest.approx(0.7884e-3, rel=1e-3)
    assert sizing.latch_noise(27.0, node=40e-15) == pytest.approx(0.3942e-3, rel=1e-3)


def test_worst_gain_picks_the_least_in_any_order():
    low_first = {"tt": {"gain": 9.0}, "ss_hot": {"gain": 12.0}}
    low_last = {"tt": {"gain": 12.0}, "ss_hot": {"gain": 9.0}}
    assert sizing.worst_gain(low_first) == 9.0
    assert sizing.worst_gain(low_last) == 9.0
    with pytest.raises(ValueError):
        sizing.worst_gain({})


def test_gain_targets_just_past_each_limit():
    spec, crossing = sizing.GAIN_TARGET, sizing.CROSSING_GAIN_TARGET

    def corners(tt, ss_hot, ff_cold, crossings):
        table = {"tt": {"gain": tt}, "ss_hot": {"gain": ss_hot}, "ff_cold": {"gain": ff_cold}}
        table.update({f"cross{index}": {"gain": gain} for index, gain in enumerate(crossings)})
        return table

    assert sizing.meets_gain(corners(spec, spec + 1, spec + 1, [crossing, crossing + 1]))
    assert not sizing.meets_gain(corners(spec - 0.001, spec + 1, spec + 1, [crossing]))
    assert not sizing.meets_gain(corners(spec + 1, spec + 1, spec - 0.001, [crossing]))
    assert not sizing.meets_gain(corners(spec + 1, spec + 1, spec + 1, [crossing - 0.001, crossing + 1]))
    assert not sizing.meets_gain(corners(spec + 1, spec + 1, spec + 1, [crossing + 1, crossing - 0.001]))
    with pytest.raises(ValueError):
        sizing.meets_gain({"tt": {"gain": 20.0}})


def test_shortest_load_takes_the_first_that_meets():
    passing = {16.0: False, 18.0: True, 20.0: True}
    lengths = [16.0, 18.0, 20.0]
    assert sizing.shortest_load(lengths, lambda length: (length, length), lambda length: passing[length])[0] == 18.0
    with pytest.raises(RuntimeError):
        sizing.shortest_load([16.0], lambda length: (length, length), lambda length: passing[length])


def test_sizing_file_agrees_with_generator(capsys):
    print("rerunning the sizing code")
    assert writer.main.__module__ == "codara.sizing.__main__"
    fresh = writer.build()
    assert fresh == load_sizing(), "design/sizing.json is stale; run make sizing-write"


def test_sizing_check_fails_on_a_garbled_file(tmp_path, monkeypatch):
    garbled = tmp_path / "sizing.json"
    garbled.write_text("{ not json")
    monkeypatch.setattr(writer, "SIZING", garbled)
    monkeypatch.setattr(writer, "build", lambda: {"comparator": {}})
    monkeypatch.setattr("sys.argv", ["codara.sizing"])
    assert writer.main() == 1
    monkeypatch.setattr(writer, "SIZING", tmp_path / "absent.json")
    assert writer.main() == 1


def test_preamp_gain_at_every_corner():
    # design review finding 8: poly loads give a gain of at least 8 at ss_hot, and here at the crossings too
    figures = sizing.characterise_preamp(load_sizing()["comparator"])
    for name, values in figures.items():
        print(f"{name}: gain {values['gain']:.2f}, bandwidth {values['bandwidth_hz'] / 1e6:.0f} MHz")
        assert values["gain"] >= sizing.GAIN_FLOOR
    assert set(figures) == set(CORNERS) | set(CROSSINGS)


def preamp_offset(seed):
    """Input offset of the drawn preamp for one mismatch sample, from the extracted comparator."""
    cells = EXTRACTED.read_text()
    deck = f"""* preamp offset
{header(CORNERS["tt"], seed)}
{cells}
vdd vdd 0 {{vdd}}
ib vdd ibias 10u
vcm cm 0 {{vcm}}
* An ideal loop drives the differential input until the preamp outputs balance
bdiff difference 0 v = -1e4 * (v(xdut.pre_p) - v(xdut.pre_n))
einp inp cm difference 0 0.5
einn inn cm difference 0 -0.5
vlatch latch 0 0
xdut inp inn latch ibias outp outn vdd 0 comparator
.control
op
let offset_mv = 1000 * v(difference)
print offset_mv
.endc
.end
"""
    return run(deck)["offset_mv"]


def test_offset_estimate_against_monte_carlo():
    # the latch is held in reset, so only the preamp's own mismatch is measured
    assert EXTRACTED.is_file(), "no extracted comparator; run make test, which extracts it"
    figures = load_sizing()["comparator_figures"]["offset_sigma_mv"]
    estimate = math.hypot(figures["pair"], figures["load"])
    with ThreadPoolExecutor(4) as pool:
        samples = np.array(list(pool.map(preamp_offset, range(1, 101))))
    sigma = samples.std(ddof=1)
    print(f"drawn preamp offset over 100 samples: sigma {sigma:.3f} mV, mean {samples.mean():.3f} mV, "
          f"Pelgrom estimate {estimate:.3f} mV")
    assert 0.75 < sigma / estimate < 1.33
