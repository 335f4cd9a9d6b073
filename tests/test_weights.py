"""DAC weight bench tests"""

import json

import pytest

from codara import ROOT, benches
from codara.analysis import sar, weights
from codara.blocks.cdac import LSB_BITS, MSB_BITS, PORTS
from codara.blocks.circuit import load_sizing
from codara.spice import CORNERS, header, run

COMPARATOR = ROOT / "build" / "netlists" / "comparator.spice"
EXTRACTED = ROOT / "build" / "extracted" / "cdac.spice"
PARASITIC = ROOT / "design" / "cdac_parasitic.json"
UNIT = 75.645e-15
# the sizing's boundary DNL leaves the per-bit couplings out, so allow 0.05 LSB against it
SIZING_TOLERANCE_LSB = 0.05


def ideal_cdac(unit=UNIT, bridge=None):
    """Both sides as ideal capacitors, with the textbook bridge for no C_p."""
    bridge = bridge or unit * 32 / 31
    lines = [".subckt cdac " + " ".join(PORTS)]
    for side in ("p", "n"):
        for bit, count in MSB_BITS.items():
            lines.append(f"cm{side}{bit} top_{side} bottom_{side}{bit} {count * unit}")
        for bit, count in LSB_BITS.items():
            lines.append(f"cl{side}{bit} bridge_{side} bottom_{side}{bit} {count * unit}")
        lines.append(f"cd{side} bridge_{side} dummy_{side} {unit}")
        lines.append(f"cb{side} bridge_{side} top_{side} {bridge}")
    return "\n".join(lines + [".ends cdac", ""])


def measure(tmp_path, netlist_text, corner="tt", bridge_fF=0.0):
    netlist = tmp_path / "cdac.spice"
    netlist.write_text(netlist_text)
    corner_header = tmp_path / "header.spice"
    corner_header.write_text(header(CORNERS[corner]))
    values = run(weights.deck(corner_header, netlist, COMPARATOR, bridge_fF=bridge_fF), tmp_path / "run")
    return weights.weights(values, CORNERS[corner].vdd), values


def test_ideal_capacitors_with_the_real_comparator(tmp_path):
    # design review finding 1: weights at balance read no false DNL from the preamp's input
    measured, values = measure(tmp_path, ideal_cdac())
    dnl, inl = sar.linearity(sar.transitions(measured, CORNERS["tt"].vdd / 2))
    print(f"ideal capacitors: DNL {sar.worst(dnl):+.5f} LSB, INL {sar.worst(inl):+.5f} LSB, "
          f"bridge error {measured.bridge_error() * 100:+.5f} %, input gain {measured.input_gain:.4f}")
    assert abs(sar.worst(dnl)) < 0.05
    assert abs(measured.bridge_error()) < 1e-4
    # the input weight holds the dummy, one LSB unit more than the bits
    assert 2 * measured.input_gain == pytest.approx(sum(measured.bits) * 1024 / 1023, rel=1e-4)


def test_bridge_one_percent_large_is_read_back(tmp_path):
    measured, _ = measure(tmp_path, ideal_cdac(bridge=UNIT * 32 / 31 * 1.01))
    # r = Cb / (32 Cu + Cb) grows by 1 % times 32 Cu / (32 Cu + Cb) = 31/32 of a percent
    print(f"bridge 1 % large: bridge error {measured.bridge_error() * 100:+.4f} %")
    assert measured.bridge_error() == pytest.approx(0.01 * 32 / (32 + 32 / 31 * 1.01), rel=0.01)


def test_noise_matches_the_comparator_noise_bench(tmp_path):
    _, values = measure(tmp_path, ideal_cdac())
    bench = run(benches.deck("comparator_noise", CORNERS["tt"]), tmp_path / "noise")
    print(f"noise in the weight run {values['noise_mv']:.5f} mV, comparator_noise bench {bench['noise_mv']:.5f} mV")
    assert values["noise_mv"] == pytest.approx(bench["noise_mv"], rel=1e-3)


def test_extracted_weights_against_the_sizing(tmp_path):
    assert EXTRACTED.is_file(), "no extracted cdac; make test extracts it first"
    sizing = load_sizing()["cdac_figures"]
    stored = json.loads(PARASITIC.read_text())
    for corner in ("tt", "ss_hot", "ff_cold"):
        measured, _ = measure(tmp_path, EXTRACTED.read_text(), corner)
        error = measured.bridge_error()
        boundary = -31 * error
        msb = measured.bits[5:]
        spread = max(abs(weight / msb[0] / 2 ** index - 1) for index, weight in enumerate(msb))
        print(f"{corner}: bridge error {error * 100:+.4f} %, boundary DNL {boundary:+.4f} LSB, "
              f"MSB bits off their binary ratio by {spread * 100:.3f} % at most")
        assert spread < 2e-3, "the MSB units do not weigh the same"
        if corner == "tt":
            # the extraction's charge model and the simulated weights must agree
            assert error * 100 == pytest.approx(stored["bridge_error_pct"], abs=0.02)
            assert abs(boundary) < SIZING_TOLERANCE_LSB + abs(sizing["bridge"]["nominal_dnl_lsb"])
        else:
            expected = sizing["corners"][corner]["summed_dnl_lsb"]
            print(f"{corner}: sizing gives {expected:+.4f} LSB")
            assert boundary == pytest.approx(expected, abs=SIZING_TOLERANCE_LSB)


def test_words_drive_the_complement_on_the_n_side():
    empty = weights.drives("empty")
    assert all(empty[f"n{bit}"] == 1 and empty[f"p{bit}"] == 0 for bit in range(10))
    assert empty["dp"] == empty["dn"] == 0
    alone = weights.drives("bit4")
    assert (alone["p4"], alone["n4"]) == (1, 0)
    assert all(alone[f"n{bit}"] == 1 for bit in range(10) if bit != 4)
    both = weights.drives("input")
    assert both["dp"] == 1 and both["dn"] == -1 and both["p9"] == 1 and both["n0"] == -1
    assert len(weights.words()) == 12


def test_refuses_a_netlist_it_cannot_bias():
    text = ideal_cdac()
    with pytest.raises(weights.BenchError):
        weights.expose_bridges(text.replace(".subckt cdac", ".subckt other"))
    with pytest.raises(weights.BenchError):
        weights.expose_bridges(text + text)
    with pytest.raises(weights.BenchError):
        weights.expose_bridges(text.replace(" vss", " ground", 1))
    with pytest.raises(weights.BenchError):
        weights.expose_bridges(text.replace("bridge_n", "middle_n"))
    assert weights.expose_bridges(text).splitlines()[0].endswith("vss bridge_p bridge_n")


def test_refuses_missing_responses():
    values = {f"{node}_{word}": 0.5 for word in weights.words() for node in ("top_p", "top_n")}
    del values["top_n_bit7"]
    with pytest.raises(weights.BenchError):
        weights.weights(values, 1.8)


def test_a_schematic_has_no_wiring():
    assert not weights.has_wiring((ROOT / "build" / "netlists" / "cdac.spice").read_text())
    assert weights.has_wiring(ideal_cdac())
