"""Comparator speed bench cross-check"""

import pytest

from codara import benches
from codara.blocks.circuit import load_sizing
from codara.spice import CORNERS, run


def test_speed_bench_against_the_sizing_run():
    # two decks on one schematic: the bench finds the trip point first, the sizing deck does not
    values = run(benches.deck("comparator_speed", CORNERS["tt"]))
    sized = load_sizing()["comparator_figures"]["decision_ns"]["tt"]
    print(f"bench {values['decision_ns']:.3f} ns (trip {values['trip_mv']:.4f} mV), sizing deck {sized:.3f} ns")
    assert abs(values["trip_mv"]) < 0.05, "the schematic should have no systematic offset"
    assert values["decision_ns"] == pytest.approx(sized, rel=0.2)
    assert values["fall_ns"] > 0 and values["rise_ns"] > 0
