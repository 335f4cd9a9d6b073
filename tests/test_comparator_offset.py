"""Comparator offset bench tests"""

import re

import pytest

from codara import benches
from codara.spice import CORNERS, run

SEED = 7


def search_control():
    text = benches.deck("comparator_offset", CORNERS["tt"])
    return text[text.index(".control") + len(".control\n"):text.index(".endc")]


def test_repeated_search_keeps_one_mismatch_draw():
    # one sample, searched three times: twice in a row, then once more after a reset
    search = search_control()
    rounds = []
    for index, name in enumerate(("first", "second", "third")):
        rounds.append(search.replace("print offset_mv", f"let {name} = offset_mv\nprint {name}"))
        if index == 1:
            rounds.append("reset\n")
    control = ".control\n" + "".join(rounds) + ".endc"
    values = run(benches.deck("comparator_offset", CORNERS["tt"], seed=SEED, control=control))
    print(f"seed {SEED}: {values['first']:.6f}, {values['second']:.6f}, {values['third']:.6f} mV")
    assert abs(values["first"]) > 0.05, "the sample carries no mismatch"
    assert values["first"] == values["second"] == values["third"]


@pytest.mark.parametrize("shift_mv", [3.0, -3.0])
def test_search_finds_a_known_offset_with_its_sign(shift_mv):
    # a 3 mV source in series with inp moves the trip point to -3 mV of applied input
    search = search_control()
    text = benches.deck("comparator_offset", CORNERS["tt"])
    text = re.sub(r"^vinp inp cm (.*)$", rf"vinp inp shifted \1\nvshift shifted cm dc {shift_mv / 1000}", text,
                  flags=re.M)
    text = text[:text.index(".control")] + ".control\n" + search + text[text.index(".endc"):]
    values = run(text)
    print(f"shift {shift_mv} mV: offset {values['offset_mv']:.4f} mV")
    assert values["offset_mv"] == pytest.approx(-shift_mv, abs=0.05)
