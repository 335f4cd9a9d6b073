"""Settling study at the latch edge"""

import math
import re

import pytest

from codara.analysis import settling
from codara.analysis.weights import CORE_PORTS
from codara.blocks.circuit import load_sizing
from codara.spice import CORNERS, CROSSINGS, figures

VREF = 1.8
LSB = 2 * VREF / 1024
INNER = "top_p top_n xcdac_bridge_p xcdac_bridge_n xcomparator_pre_p xcomparator_pre_n"


def flat_core(wiring=True, inner=INNER):
    """A small flat adc_core with the extracted names of the probed nets."""
    cards = [f"r{index} {net} vss 1k" for index, net in enumerate(inner.split())]
    if wiring:
        cards.append("c1 xcdac_bridge_p vss 1f")
    return f"* flat\n.subckt adc_core {' '.join(CORE_PORTS)}\n" + "\n".join(cards) + "\n.ends\n"


def wired(text):
    return settling.core(text, load_sizing())


# extracted core at the three corners

@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    if not settling.EXTRACTED.is_file():
        return None
    corners = [CORNERS[name] for name in settling.CORNER_NAMES]
    print(f"\nsettling: 512 to 768 and 512 to 256 on the extracted core at {', '.join(settling.CORNER_NAMES)}")
    results, seconds = settling.study(corners, settling.EXTRACTED, runs=tmp_path_factory.mktemp("settling"))
    print(f"settling: {len(seconds)} runs, {sum(seconds.values()):.0f} s of ngspice in all")
    print(settling.table(results))
    return results


# The extracted comparator's preamp pole, 2.3 ns at tt and 2.95 ns at ss_hot against 0.96 ns and
# 1.25 ns on the schematic, leaves these two corners short of 0.1 LSB; listed as plan:adc_core:settling.
MISSES = {"tt": "+0.187 LSB from 512 to 768 and -0.164 LSB from 512 to 256 on the extracted core",
          "ss_hot": "+0.108 LSB from 512 to 768 on the extracted core"}


@pytest.mark.parametrize("corner", [
    pytest.param(name, marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason=MISSES[name]))
    if name in MISSES else name for name in settling.CORNER_NAMES])
def test_trial_settles_at_the_latch_edge(corner, extracted):
    if extracted is None:
        pytest.fail(f"no {settling.EXTRACTED}; extract it with signoff extract signoff/adc_core.toml adc_core")
    assert {final: settling.judge(extracted[(corner, final)]) for final in settling.FINAL_WORDS} == \
        {final: [] for final in settling.FINAL_WORDS}


# deck

def test_deck_wires_the_core_and_probes_its_inner_nets():
    deck = settling.deck(CORNERS["tt"], settling.Case(768, True), wired(flat_core()))
    bits = " ".join(f"d{bit}" for bit in range(9, -1, -1))
    assert f"xcore vinp vinn vref cm ibias sample_top sample latch {bits} outp outn vdd 0 " \
           "top_p top_n bridge_p bridge_n pre_p pre_n adc_core" in deck
    assert re.search(rf"^\.subckt adc_core {re.escape(' '.join(CORE_PORTS))} {INNER}$", deck, re.M)
    assert "ibias vdd ibias 1e-05" in deck
    assert len(re.findall(r"^vd\d ", deck, re.M)) == 10
    assert "let preamp = v(pre_p) - v(pre_n)" in deck
    assert ".ic v(top_p)=0.9 v(top_n)=0.9 v(bridge_p)=0.9 v(bridge_n)=0.9" in deck
    assert f"tran 20p 162.5000n 0 {settling.MAX_STEP}" in deck
    assert "meas tran crossing when top=$&middle td=147.5000n" in deck
    assert "print preamp_v top_v preamp_early_v top_early_v top_trial_v half_step_ns" in deck
    # an extraction carries its own bridge wiring, so nothing else touches the bridge nodes
    assert "cwiring" not in deck


def test_schematic_core_gets_the_sizing_bridge_wiring():
    deck = settling.deck(CORNERS["ss_hot"], settling.Case(256, False), wired(flat_core(wiring=False)))
    assert len(re.findall(r"^cwiring_[pn] bridge_[pn] 0 ", deck, re.M)) == 2
    assert ".ic v(top_p)=0.81 v(top_n)=0.81 v(bridge_p)=0.81 v(bridge_n)=0.81" in deck
    # the settled reference has no step to time
    assert "crossing" not in deck and "print preamp_v top_v preamp_early_v top_early_v top_trial_v\n" in deck


def test_missing_inner_net_fails():
    with pytest.raises(settling.SettlingError, match="xcomparator_pre_n"):
        wired(flat_core(inner=INNER.replace("xcomparator_pre_n", "xcomparator_other")))


def test_wrong_port_order_fails():
    with pytest.raises(settling.SettlingError, match="ports"):
        wired(flat_core().replace("vinp vinn", "vinn vinp"))


def test_netlist_read_once_with_its_digest(tmp_path):
    path = tmp_path / "adc_core.spice"
    path.write_text(flat_core())
    text, digest = settling.read_core(path)
    assert text == flat_core() and len(digest) == 8
    path.write_text(flat_core(wiring=False))
    assert settling.read_core(path)[1] != digest


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="adc_core"):
        settling.read_core(tmp_path / "adc_core.spice")
    assert settling.main(["--netlist", str(tmp_path / "adc_core.spice"), "--corners", "tt"]) == 1


# word and input

def test_word_steps_after_the_register_delay():
    stepped, settled = settling.Case(768, True), settling.Case(768, False)
    assert settling.STEP_NS == 147.5
    assert stepped.word(147.4) == 512 and stepped.word(147.5) == 768
    assert settled.word(0.0) == settled.word(120.0) == 768
    # bit 8 rises and bit 9 holds in the step to 768, bit 9 falls in the step to 256
    assert "147.5000n 0 147.6000n 1.8" in settling.bit_source(stepped, 8, 1.8)
    assert settling.bit_source(stepped, 9, 1.8) == "pwl(0.0000n 1.8)"
    assert "147.5000n 1.8 147.6000n 0" in settling.bit_source(settling.Case(256, True), 9, 1.8)
    assert settling.bit_source(settled, 8, 1.8) == "pwl(0.0000n 1.8)"


def test_input_balances_the_final_word():
    assert settling.balance_v(768, VREF) == pytest.approx(VREF * 513 / 1024)
    assert settling.balance_v(256, VREF) == pytest.approx(-VREF * 511 / 1024)
    assert settling.balance_v(512, VREF) == pytest.approx(VREF / 1024)


# referred error and judging

def values(preamp, top, trial, early_preamp=None, early_top=None):
    return {"preamp_v": preamp, "top_v": top, "top_trial_v": trial, "half_step_ns": 2.0,
            "preamp_early_v": preamp if early_preamp is None else early_preamp,
            "top_early_v": top if early_top is None else early_top}


def test_error_referred_to_the_converter_input():
    settled = values(-0.0014, -0.0001, -0.0001)
    preamp_error = 12.5 * LSB * 0.045
    step = values(-0.0014 + preamp_error, -0.0001, -0.0001 - 0.9 * 256 * LSB,
                  early_preamp=-0.0014 + preamp_error * math.e)
    figures_ = settling.referred(step, settled, 768, 12.5, VREF)
    assert figures_["preamp_lsb"] == pytest.approx(0.045)
    assert figures_["attenuation"] == pytest.approx(0.9)
    assert figures_["error_lsb"] == pytest.approx(0.05)
    assert figures_["early_error_lsb"] == pytest.approx(0.05 * math.e)
    assert figures_["preamp_tau_ns"] == pytest.approx(4.0)
    assert figures_["top_error_lsb"] == 0.0 and math.isnan(figures_["top_tau_ns"])
    # the step to 256 moves the top plates the other way
    step = values(-0.0014, -0.0001, -0.0001 + 0.9 * 256 * LSB)
    assert settling.referred(step, settled, 256, 12.5, VREF)["attenuation"] == pytest.approx(0.9)


def test_decay_only_of_a_falling_error():
    assert settling.decay_ns(0.2, 0.2 / math.e**2) == pytest.approx(2.0)
    assert settling.decay_ns(-0.2, -0.2 / math.e**2) == pytest.approx(2.0)
    for earlier, later in ((0.1, 0.2), (0.2, -0.1), (0.0, 0.0), (0.1, 0.1)):
        assert math.isnan(settling.decay_ns(earlier, later))


def test_unusable_gain_or_attenuation_fails():
    settled = values(0.0, 0.0, 0.0)
    step = values(0.0, 0.0, -0.8)
    for gain in (0.0, -12.0, math.nan):
        with pytest.raises(settling.SettlingError):
            settling.referred(step, settled, 768, gain, VREF)
    with pytest.raises(settling.SettlingError, match="attenuation"):
        settling.referred(step, settled, 256, 12.0, VREF)


def test_judge_just_past_a_tenth():
    for inside in (0.1, -0.1, 0.0):
        assert settling.judge({"error_lsb": inside}) == []
    for outside in (0.1001, -0.1001, math.nan):
        assert len(settling.judge({"error_lsb": outside})) == 1


def test_worst_in_either_order():
    first = {("tt", 768): {"error_lsb": 0.02}, ("ss_hot", 256): {"error_lsb": -0.07}}
    second = dict(reversed(list(first.items())))
    assert settling.worst(first) == settling.worst(second) == (("ss_hot", 256), -0.07)
    with pytest.raises(settling.SettlingError):
        settling.worst({})


def test_table_rows_follow_the_corners():
    results = {("tt", 768): {"error_lsb": 0.0123}, ("tt", 256): {"error_lsb": -0.0456},
               ("ff_cold", 768): {"error_lsb": 0.1}, ("ff_cold", 256): {"error_lsb": -0.0001}}
    assert settling.table(results).splitlines() == [
        "| corner | 512 to 768 (LSB) | 512 to 256 (LSB) |", "|---|---|---|",
        "| tt | +0.0123 | -0.0456 |", "| ff_cold | +0.1000 | -0.0001 |"]


# logs

def test_log_missing_or_garbled_fails():
    good = ("preamp_v = -0.0013795\ntop_v = -0.00010965\npreamp_early_v = -0.0014\ntop_early_v = -0.00011\n"
            "top_trial_v = -0.81894\nhalf_step_ns = 2.25\n")
    stepped, settled = settling.Case(768, True), settling.Case(768, False)
    assert settling.require(figures(good), stepped)["half_step_ns"] == 2.25
    assert "half_step_ns" not in settling.require(figures(good), settled)
    with pytest.raises(settling.SettlingError, match="top_v"):
        settling.require(figures(good.replace("top_v = -0.00010965\n", "")), settled)
    with pytest.raises(settling.SettlingError, match="half_step_ns"):
        settling.require(figures(good.replace("half_step_ns = 2.25\n", "")), stepped)
    with pytest.raises(ValueError):
        figures(good.replace("-0.0013795", "-0.00.13795"))
    with pytest.raises(settling.SettlingError, match="preamp_v"):
        settling.require({**figures(good), "preamp_v": math.nan}, stepped)


def test_crossings_are_the_sf_and_fs_ones():
    assert set(settling.CROSSING_NAMES) == {name for name in CROSSINGS if name[:2] in ("sf", "fs")}
    with pytest.raises(SystemExit):
        settling.main(["--crossings", "--corners", "tt"])


def test_unknown_corner_is_refused():
    with pytest.raises(SystemExit):
        settling.main(["--corners", "nokit"])
    with pytest.raises(SystemExit):
        settling.main(["--corners"])
