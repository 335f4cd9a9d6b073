"""Settling study at the latch edge"""

import math
import re

import pytest

from codara.analysis import settling
from codara.blocks.cdac import PORTS
from codara.spice import CORNERS

VREF = 1.8
LSB = 2 * VREF / 1024


def schematic():
    netlists = settling.Netlists.folder(settling.SCHEMATIC)
    try:
        netlists.check()
    except FileNotFoundError as error:
        pytest.fail(str(error))
    return netlists


# schematic core at tt and ss_hot

@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
def test_trial_settles_at_the_latch_edge(corner, tmp_path):
    print(f"\nsettling: 512 to 768 and 512 to 256 at {corner}, four runs on {settling.WORKERS} workers")
    results, seconds = settling.study([CORNERS[corner]], schematic(), runs=tmp_path)
    for (name, case), took in seconds.items():
        print(f"settling: {name} {case} took {took:.0f} s")
    for final in settling.FINAL_WORDS:
        figures = results[(corner, final)]
        shown = ", ".join(f"{key} {value:+.4f}" for key, value in figures.items())
        print(f"settling: {corner} 512 to {final}: {shown}")
    assert {final: settling.judge(results[(corner, final)]) for final in settling.FINAL_WORDS} == \
        {final: [] for final in settling.FINAL_WORDS}


def test_deck_wires_the_whole_core():
    deck = settling.deck(CORNERS["tt"], settling.Case(768, True), schematic())
    instances = re.findall(r"^(x\S+) ", deck, re.M)
    assert sum(name.startswith("xsw_p") for name in instances) == 10
    assert sum(name.startswith("xsw_n") for name in instances) == 10
    assert {"xsw_dp", "xsw_dn", "xtop_p", "xtop_n", "xcmp", "xdac"} <= set(instances)
    assert "xsw_p9 vinp d9 sample bottom_p9 vref vdd 0 dac_switch_msb16" in deck
    assert "xsw_n0 vinn db0 sample bottom_n0 vref vdd 0 dac_switch_lsb1" in deck
    assert re.search(r"^xdac top_p top_n .* dummy_n 0 bridge_p bridge_n cdac$", deck, re.M)
    settling.check_ports(deck, "cdac", PORTS + ("bridge_p", "bridge_n"))
    assert "ibias vdd ibias 1e-05" in deck
    # the schematic has no wiring, so the sizing's C_p sits on both bridge nodes
    assert len(re.findall(r"^cwiring_[pn] bridge_[pn] 0 ", deck, re.M)) == 2
    assert ".ic v(top_p)=0.9 v(top_n)=0.9 v(bridge_p)=0.9 v(bridge_n)=0.9" in deck


# word and input

def test_word_steps_after_the_register_delay():
    stepped, settled = settling.Case(768, True), settling.Case(768, False)
    assert settling.STEP_NS == 147.5
    assert stepped.word(147.4) == 512 and stepped.word(147.5) == 768
    assert settled.word(0.0) == settled.word(120.0) == 768
    # bit 8 rises and bit 9 holds in the step to 768; bit 9 falls in the step to 256
    assert "147.5000n 0 147.6000n 1.8" in settling.bit_source(stepped, 8, 1.8, 0)
    assert settling.bit_source(stepped, 9, 1.8, 0) == "pwl(0.0000n 1.8)"
    assert "147.5000n 1.8 147.6000n 0" in settling.bit_source(settling.Case(256, True), 9, 1.8, 0)
    assert "147.5000n 1.8 147.6000n 0" in settling.bit_source(stepped, 8, 1.8, 1)


def test_input_balances_the_final_word():
    assert settling.balance_v(768, VREF) == pytest.approx(VREF * 513 / 1024)
    assert settling.balance_v(256, VREF) == pytest.approx(-VREF * 511 / 1024)
    assert settling.balance_v(512, VREF) == pytest.approx(VREF / 1024)


# referred error and judging

def values(preamp, top, trial):
    return {"preamp_v": preamp, "top_v": top, "top_trial_v": trial}


def test_error_referred_through_the_preamp_gain():
    settled = values(-0.0014, -0.0001, -0.0001)
    step = values(-0.0014 + 12.5 * LSB * 0.05, -0.0001, -0.0001 - 0.9 * 256 * LSB)
    figures = settling.referred(step, settled, 768, 12.5, VREF)
    assert figures["error_lsb"] == pytest.approx(0.05)
    assert figures["attenuation"] == pytest.approx(0.9)
    assert figures["input_error_lsb"] == pytest.approx(0.05 / 0.9)
    # the step to 256 moves the top plates the other way
    step = values(-0.0014, -0.0001, -0.0001 + 0.9 * 256 * LSB)
    assert settling.referred(step, settled, 256, 12.5, VREF)["attenuation"] == pytest.approx(0.9)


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


# logs and netlists

def test_log_missing_or_garbled_fails():
    good = "preamp_v = -0.0013795\ntop_v = -0.00010965\ntop_trial_v = -0.81894\n"
    assert settling.parse(good)["top_trial_v"] == -0.81894
    with pytest.raises(settling.SettlingError, match="top_v"):
        settling.parse(good.replace("top_v = -0.00010965\n", ""))
    with pytest.raises(settling.SettlingError):
        settling.parse(good.replace("-0.0013795", "-0.00.13795"))
    with pytest.raises(settling.SettlingError, match="preamp_v"):
        settling.parse(good.replace("-0.0013795", "nan"))


def test_merge_keeps_one_copy_and_refuses_two_definitions():
    inverter = ".subckt inv a y vdd vss\nX1 y a vss vss nfet\n.ends"
    first = f"* first\n.subckt one a vdd vss\nxi a b vdd vss inv\n.ends\n{inverter}\n.end\n"
    second = f"* second\n{inverter}\n.subckt two a vdd vss\nxi a b vdd vss inv\n.ends\n"
    merged = settling.merge([("first", first), ("second", second)])
    assert merged.count(".subckt inv ") == 1
    assert ".subckt one" in merged and ".subckt two" in merged
    with pytest.raises(settling.SettlingError, match="inv"):
        settling.merge([("first", first), ("third", inverter.replace("nfet", "pfet"))])
    with pytest.raises(settling.SettlingError, match="outside"):
        settling.merge([("loose", "* loose\nr1 a b 1k\n")])
    with pytest.raises(settling.SettlingError, match="not closed"):
        settling.merge([("open", ".subckt open a\nr1 a b 1k\n")])


def test_ports_must_match_the_wiring():
    text = ".subckt top_switch top vcm sample_top\n+ vdd vss\n.ends"
    ports = ("top", "vcm", "sample_top", "vdd", "vss")
    settling.check_ports(text, "top_switch", ports)
    with pytest.raises(settling.SettlingError, match="ports"):
        settling.check_ports(text.replace("top vcm", "vcm top"), "top_switch", ports)
    with pytest.raises(settling.SettlingError, match="no subcircuit"):
        settling.check_ports(text, "comparator", ("inp",))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="cdac.spice"):
        settling.Netlists.folder(tmp_path).check()
    assert settling.main(["--netlists", str(tmp_path), "--corners", "tt"]) == 1
