"""DAC weight bench tests"""

import json
import re

import pytest

from codara import ROOT, benches
from codara.analysis import sar, weights
from codara.blocks.cdac import LSB_BITS, MSB_BITS, PORTS
from codara.blocks.circuit import load_sizing
from codara.spice import CORNERS, header, run

CORE = ROOT / "build" / "netlists" / "adc_core.spice"
EXTRACTED = ROOT / "build" / "extracted" / "adc_core.spice"
PARASITIC = ROOT / "design" / "cdac_parasitic.json"
UNIT = 75.645e-15
# the sizing's boundary DNL leaves the per-bit couplings out, so allow 0.05 LSB against it
SIZING_TOLERANCE_LSB = 0.05
# the top plates feed the preamp's output noise back through its gate-drain capacitance, and the
# switches add their own, so the core reads a few percent from the comparator alone
NOISE_TOLERANCE = 0.05
EXPOSED = "top_p top_n xcdac_bridge_p xcdac_bridge_n xcomparator_pre_p xcomparator_pre_n"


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


def with_cdac(core, cdac):
    """A hierarchical core netlist with its cdac subcircuit replaced."""
    found = re.subn(r"^\.subckt cdac\s.*?^\.ends\b[^\n]*\n", lambda _: cdac, core, flags=re.M | re.S | re.I)
    assert found[1] == 1, "the core netlist holds no cdac subcircuit to replace"
    return found[0]


def stub_core(cdac=None):
    """A hierarchical core of the cdac and a comparator shell, enough for the netlist edits."""
    bits = " ".join(f"d[{bit}]" for bit in reversed(range(10)))
    plates = " ".join(PORTS[2:-1])
    return "\n".join([
        f".subckt adc_core vinp vinn vref vcm ibias sample_top sample latch {bits} outp outn vdd vss",
        f"xcdac top_p top_n {plates} vss cdac",
        "xcomparator top_n top_p latch_drive ibias outp outn vdd vss comparator",
        ".ends",
        cdac or ideal_cdac(),
        ".subckt comparator inp inn latch ibias outp outn vdd vss",
        "xpre inp inn ibias pre_p pre_n vdd vss preamp",
        ".ends",
        "",
    ])


def flat_core(wired=True):
    """A flat core as an extraction writes it, with or without wiring on a bridge node."""
    ports = stub_core().splitlines()[0]
    return "\n".join([
        ports,
        "X1 xcdac_bridge_p bottom_p0 sky130_fd_pr__cap_mim_m3_1 w=6 l=6",
        "X2 xcdac_bridge_n bottom_n0 sky130_fd_pr__cap_mim_m3_1 w=6 l=6",
        "X3 xcomparator_pre_p top_n tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1",
        "X4 xcomparator_pre_n top_p tail vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1",
        "C1 xcdac_bridge_p vss 1f" if wired else "C1 top_p vss 1f",
        ".ends",
        "",
    ])


def measure(tmp_path, netlist_text, corner="tt", bridge_fF=0.0, extra=""):
    netlist = tmp_path / "adc_core.spice"
    netlist.write_text(netlist_text)
    corner_header = tmp_path / "header.spice"
    corner_header.write_text(header(CORNERS[corner]))
    text = weights.deck(corner_header, netlist, CORNERS[corner].vdd, bridge_fF=bridge_fF)
    print(f"weights of {netlist} at {corner}")
    values = run(text.replace(".control", extra + ".control", 1), tmp_path / "run")
    return weights.weights(values, CORNERS[corner].vdd), values


def core_text():
    assert CORE.is_file(), f"no {CORE}; make netlists writes it"
    return CORE.read_text()


def test_ideal_capacitors_with_the_real_comparator(tmp_path):
    # design review finding 1: weights at balance read no false DNL from the preamp's input
    measured, values = measure(tmp_path, with_cdac(core_text(), ideal_cdac()))
    dnl, inl = sar.linearity(sar.transitions(measured, CORNERS["tt"].vdd / 2))
    print(f"ideal capacitors: DNL {sar.worst(dnl):+.5f} LSB, INL {sar.worst(inl):+.5f} LSB, "
          f"bridge error {measured.bridge_error() * 100:+.5f} %, input gain {measured.input_gain:.4f}")
    assert abs(sar.worst(dnl)) < 0.05
    assert abs(measured.bridge_error()) < 1e-4
    # the input weight holds the dummy, one LSB unit more than the bits
    assert 2 * measured.input_gain == pytest.approx(sum(measured.bits) * 1024 / 1023, rel=1e-4)


def test_bridge_one_percent_large_is_read_back(tmp_path):
    measured, _ = measure(tmp_path, with_cdac(core_text(), ideal_cdac(bridge=UNIT * 32 / 31 * 1.01)))
    # r = Cb / (32 Cu + Cb) grows by 1 % times 32 Cu / (32 Cu + Cb) = 31/32 of a percent
    print(f"bridge 1 % large: bridge error {measured.bridge_error() * 100:+.4f} %")
    assert measured.bridge_error() == pytest.approx(0.01 * 32 / (32 + 32 / 31 * 1.01), rel=0.01)


def test_noise_against_the_comparator_noise_bench(tmp_path):
    bench = run(benches.deck("comparator_noise", CORNERS["tt"]), tmp_path / "noise")
    _, values = measure(tmp_path, core_text(), bridge_fF=load_sizing()["cdac"]["c_p_fF"])
    inside = weights.noise_mv(values)
    print(f"noise inside the core {inside:.5f} mV at a gain of {values['preamp_gain']:.4f}, "
          f"comparator_noise bench {bench['noise_mv']:.5f} mV at {bench['gain']:.4f}")
    assert values["preamp_gain"] == pytest.approx(bench["gain"], rel=1e-3)
    assert inside == pytest.approx(bench["noise_mv"], rel=NOISE_TOLERANCE)

    # with the top plates on 1 nF the feedback and the switches' noise vanish, leaving the bench's figure
    held = "cheld_p top_p 0 1n\ncheld_n top_n 0 1n\n"
    _, values = measure(tmp_path, core_text(), bridge_fF=load_sizing()["cdac"]["c_p_fF"], extra=held)
    print(f"noise inside the core with the top plates held on 1 nF {weights.noise_mv(values):.5f} mV")
    assert weights.noise_mv(values) == pytest.approx(bench["noise_mv"], rel=2e-3)


def test_extracted_weights_against_the_sizing(tmp_path):
    assert EXTRACTED.is_file(), "no extracted adc_core; signoff extract signoff/adc_core.toml adc_core writes it"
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


def test_each_analysis_sets_its_word(tmp_path):
    netlist = tmp_path / "adc_core.spice"
    netlist.write_text(stub_core())
    text = weights.deck(tmp_path / "header.spice", netlist, 1.8)

    # replay the control block and note the sources at each analysis
    levels = {f"vd{bit}": 0.0 for bit in range(10)}
    levels.update({"vsample": 0.0, "vref": 1.0, "vinp": 0.0, "vinn": 0.0})
    seen = []
    for line in text.split(".control")[1].splitlines():
        found = re.match(r"alter (\w+) (dc|acmag) = (\S+)", line)
        if found:
            levels[found[1]] = float(found[3])
        elif line.startswith(("ac ", "noise ")):
            word = sum(1 << bit for bit in range(10) if levels[f"vd{bit}"] == 1.8)
            seen.append((line.split()[0], word, levels["vsample"], levels["vref"], levels["vinp"], levels["vinn"]))
    print(seen)
    expected = [("ac", 0, 0, 1, 0, 0)] + [("ac", 1 << bit, 0, 1, 0, 0) for bit in range(10)]
    expected += [("noise", 512, 0, 1, 0, 0), ("ac", 512, 1.8, 0, 1, -1)]
    assert seen == expected
    assert [weights.code(word) for word in weights.words()] == [0] + [1 << bit for bit in range(10)] + [512]
    with pytest.raises(weights.BenchError):
        weights.code("bit10")


def test_the_netlist_edits():
    text = weights.expose_core(stub_core())
    print(text)
    lines = text.splitlines()
    assert lines[0].endswith("outn vdd vss " + EXPOSED)
    assert "dummy_n vss xcdac_bridge_p xcdac_bridge_n cdac" in text
    assert "vdd vss xcomparator_pre_p xcomparator_pre_n comparator" in text
    assert re.search(r"^\.subckt cdac .* vss bridge_p bridge_n$", text, re.M)
    assert re.search(r"^\.subckt comparator .* vss pre_p pre_n$", text, re.M)
    flat = weights.expose_core(flat_core())
    assert flat.splitlines()[0].endswith("outn vdd vss " + EXPOSED)


@pytest.mark.parametrize("change", [
    (".subckt adc_core", ".subckt core"),
    (".subckt adc_core vinp vinn", ".subckt adc_core vinn vinp"),
    ("xcdac top_p", "xdac top_p"),
    ("vss cdac", "vss capacitors"),
    ("pre_p pre_n vdd", "out_p out_n vdd"),
    ("bridge_n", "middle_n"),
    ("vss comparator", "vss amplifier"),
    ("xcomparator top_n top_p", "xcomparator xcdac_bridge_p top_p"),
])
def test_refuses_a_core_it_cannot_bias(change):
    old, new = change
    text = stub_core()
    assert old in text
    with pytest.raises(weights.BenchError) as error:
        weights.expose_core(text.replace(old, new))
    print(f"{new!r}: {error.value}")


def test_refuses_a_core_twice_or_flat_without_its_nets():
    with pytest.raises(weights.BenchError):
        weights.expose_core(stub_core() + stub_core().split(".subckt cdac")[0])
    for net in ("xcdac_bridge_n", "xcomparator_pre_p", "top_p"):
        with pytest.raises(weights.BenchError) as error:
            weights.expose_core(flat_core().replace(net, "other"))
        print(f"flat core without {net}: {error.value}")


def test_refuses_missing_responses():
    values = {f"{node}_{word}": 0.5 for word in weights.words() for node in ("top_p", "top_n")}
    del values["top_n_bit7"]
    with pytest.raises(weights.BenchError):
        weights.weights(values, 1.8)
    for noise in ({"preamp_gain": 12.0}, {"preamp_noise_v": 2e-3}, {"preamp_noise_v": 2e-3, "preamp_gain": 0.0}):
        with pytest.raises(weights.BenchError):
            weights.noise_mv(noise)
    assert weights.noise_mv({"preamp_noise_v": 2.4e-3, "preamp_gain": 12.0}) == pytest.approx(0.2)


def test_noise_band_comes_from_the_comparator_noise_bench():
    assert weights.noise_sweep() == "dec 40 10k 10g"
    with pytest.raises(weights.BenchError):
        weights.noise_sweep(".control\nac dec 40 1k 100g\n.endc\n")


def test_a_schematic_has_no_wiring():
    schematic_cdac = (ROOT / "build" / "netlists" / "cdac.spice").read_text()
    assert not weights.core_has_wiring(stub_core(schematic_cdac))
    assert weights.core_has_wiring(stub_core())
    assert weights.core_has_wiring(flat_core())
    assert not weights.core_has_wiring(flat_core(wired=False))
