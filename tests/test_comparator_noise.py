"""Comparator noise bench cross-checks"""

import pytest

from codara import benches
from codara.blocks.circuit import load_sizing
from codara.sizing.comparator import preamp_noise
from codara.spice import CORNERS, run


@pytest.fixture(scope="module")
def typical():
    print("\nrunning comparator_noise at tt on the schematic")
    values = run(benches.deck("comparator_noise", CORNERS["tt"]))
    print({name: round(value, 5) for name, value in values.items()})
    return values


def test_two_stop_frequencies_agree(typical):
    # design review finding 7: the figure must not grow with the stop frequency
    assert typical["noise_30g_mv"] == pytest.approx(typical["noise_mv"], rel=0.05)
    assert 3e4 / typical["bandwidth_mhz"] >= 10, "the lower stop is under ten times the bandwidth"


def test_noise_against_hand_formula(typical):
    preamp = load_sizing()["comparator_figures"]["preamp"]["tt"]
    drop = CORNERS["tt"].vdd - preamp["output_v"]
    resistance = drop / (preamp["tail_ua"] * 1e-6 / 2)
    hand = preamp_noise(CORNERS["tt"].temp, preamp["gm_ms"] * 1e-3, resistance, typical["bandwidth_mhz"] * 1e6)
    print(f"bench {typical['noise_mv']:.4f} mV, hand formula {hand * 1e3:.4f} mV")
    assert 0.8 < typical["noise_mv"] / (hand * 1e3) < 1.25


def test_gain_matches_the_sizing_run(typical):
    assert typical["gain"] == pytest.approx(load_sizing()["comparator_figures"]["preamp"]["tt"]["gain"], rel=0.01)
