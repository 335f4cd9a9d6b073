"""Behavioural SAR model tests"""

import json
import tomllib

import numpy as np
import pytest

from codara import ROOT
from codara.analysis import sar

VREF, VCM = 1.8, 0.9
LIMITS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "adc_core.limits.toml").read_text())["spec"]}


def with_bits(weights, changes):
    """A copy of the weights with some bits moved, each by a number of ideal LSB."""
    bits = list(weights.bits)
    for bit, lsb in changes.items():
        bits[bit] += lsb * 2 * weights.input_gain / sar.CODES
    return sar.Weights(weights.vref, tuple(bits), weights.empty, weights.input_p, weights.input_n)


def worst_figures(weights):
    dnl, inl = sar.linearity(sar.transitions(weights, VCM))
    return sar.worst(dnl), sar.worst(inl), dnl, inl


def test_ideal_transitions_sit_on_the_half_lsb_grid():
    weights = sar.ideal(VREF, 0.93)
    levels = sar.transitions(weights, VCM) / weights.lsb
    print(f"T[1] {levels[0]:.6f}, T[512] {levels[511]:.6f}, T[1023] {levels[-1]:.6f} LSB")
    assert levels == pytest.approx(np.arange(1, sar.CODES) - 511.5, abs=1e-9)
    dnl, inl, _, _ = worst_figures(weights)
    assert abs(dnl) < 1e-9 and abs(inl) < 1e-9


def test_code_centres_half_an_lsb_from_both_transitions():
    # design review finding 17, with the input weight one unit above the sum of the bit weights
    weights = sar.ideal(VREF)
    levels = sar.transitions(weights, VCM)
    for code in (31, 32, 991, 992):
        centre = sar.code_centres(weights, VCM, [code])[0]
        below, above = levels[code - 1], levels[code]
        print(f"code {code}: centre {centre / weights.lsb:+.4f} LSB, transitions {below / weights.lsb:+.4f} and {above / weights.lsb:+.4f}")
        assert centre - below == pytest.approx(weights.lsb / 2, rel=1e-9)
        assert above - centre == pytest.approx(weights.lsb / 2, rel=1e-9)
        # the converter gives the code at its centre
        assert sar.ideal(VREF).convert([centre], VCM)[0] == code

    # full scale from the sum of the bit weights would move code 31 by about half an LSB
    total = sum(weights.bits) / 2
    wrong = sar.Weights(VREF, weights.bits, weights.empty, total, total)
    moved = sar.code_centres(wrong, VCM, [31])[0] - sar.code_centres(weights, VCM, [31])[0]
    print(f"code 31 moves by {moved / weights.lsb:+.3f} LSB with full scale from the bit weights")
    assert abs(moved / weights.lsb) == pytest.approx(480 / 1023, rel=0.01)


def test_one_unit_short_at_mid_scale():
    # one LSB less on bit 9 narrows code 511 to nothing
    dnl, inl, values, _ = worst_figures(with_bits(sar.ideal(VREF, 0.9), {9: -1.0}))
    print(f"MSB one LSB short: worst DNL {dnl:+.4f} at code {np.argmax(np.abs(values)) + 1}, INL {inl:+.4f}")
    assert dnl == pytest.approx(-1.0, abs=1e-6)
    assert np.argmax(np.abs(values)) + 1 == 511

    # one LSB more doubles it, and the endpoint fit spreads the extra LSB over 1022 codes
    dnl, _, values, _ = worst_figures(with_bits(sar.ideal(VREF, 0.9), {9: +1.0}))
    print(f"MSB one LSB long: worst DNL {dnl:+.4f}")
    assert dnl == pytest.approx(2 * 1022 / 1023 - 1, abs=1e-6)
    assert np.argmax(np.abs(values)) + 1 == 511


def test_bridge_error_gives_a_step_at_every_array_boundary():
    weights = sar.ideal(VREF)
    scaled = sar.Weights(VREF, tuple(bit * (1.01 if index < 5 else 1) for index, bit in enumerate(weights.bits)),
                         weights.empty, weights.input_p, weights.input_n)
    dnl, _, values, _ = worst_figures(scaled)
    print(f"LSB array 1 % heavy: bridge error {scaled.bridge_error() * 100:+.3f} %, worst DNL {dnl:+.4f}")
    assert scaled.bridge_error() == pytest.approx(0.01, rel=1e-9)
    # codes 31, 63 and so on lie just below each boundary
    boundaries = values[np.arange(30, sar.CODES - 2, 32)]
    assert boundaries == pytest.approx(-31 * 0.01, abs=0.01)


def test_limits_just_past_and_just_inside():
    # moving one inner transition by x gives a DNL of x on both codes beside it and an INL of x,
    # and leaves the endpoint fit alone
    ideal = np.arange(1, sar.CODES) - 511.5
    for row, index in (("dnl", 0), ("dnl_corners", 0), ("inl", 1), ("inl_corners", 1)):
        limit = LIMITS[row]["max"]
        for sign in (1, -1):
            figures = []
            for shift in (limit - 0.001, limit + 0.001):
                levels = ideal.copy()
                levels[511] += sign * shift
                dnl, inl = sar.linearity(levels)
                figures.append((sar.worst(dnl), sar.worst(inl))[index])
            print(f"{row} {sign:+d}: {figures[0]:+.4f} inside, {figures[1]:+.4f} past the limit of {limit}")
            assert abs(figures[0]) <= limit < abs(figures[1])


def test_worst_keeps_the_sign_in_both_orders():
    assert sar.worst([0.3, -0.5]) == -0.5
    assert sar.worst([-0.5, 0.3]) == -0.5
    assert sar.worst([0.5, -0.3]) == 0.5
    assert sar.worst([-0.3, 0.5]) == 0.5
    for bad in ([], [0.1, float("nan")]):
        with pytest.raises(ValueError):
            sar.worst(bad)


def test_linearity_refuses_a_short_or_falling_record():
    with pytest.raises(ValueError):
        sar.linearity(np.arange(100.0))
    with pytest.raises(ValueError):
        sar.linearity(-np.arange(sar.CODES - 1.0))


def test_noise_needs_a_seeded_generator_and_repeats():
    weights = sar.ideal(VREF)
    inputs = np.full(2000, 0.5 * weights.lsb)
    with pytest.raises(ValueError):
        weights.convert(inputs, VCM, noise=1e-3)
    first = weights.convert(inputs, VCM, noise=weights.lsb, rng=np.random.default_rng(3))
    second = weights.convert(inputs, VCM, noise=weights.lsb, rng=np.random.default_rng(3))
    assert np.array_equal(first, second)
    # a sigma of one LSB at a transition spreads the codes by about one LSB rms
    spread = np.std(first)
    print(f"code spread {spread:.3f} LSB with one LSB of noise at the comparator")
    assert 0.8 < spread < 1.25


def test_offset_moves_every_transition_the_other_way():
    weights = sar.ideal(VREF)
    codes = weights.convert([0.4 * weights.lsb], VCM, offset=0.2 * weights.lsb * weights.input_gain)
    print(f"0.4 LSB converts to {codes[0]} with +0.2 LSB of comparator offset")
    assert codes[0] == 512


def test_weight_file_round_trip_and_refusals(tmp_path):
    path = tmp_path / "weights.json"
    weights = with_bits(sar.ideal(VREF, 0.93), {3: 0.2})
    weights.save(path)
    assert sar.Weights.load(path) == weights

    with pytest.raises(sar.WeightError):
        sar.Weights.load(tmp_path / "absent.json")
    cases = {
        "garbled": "{ not json",
        "short": json.dumps({**json.loads(path.read_text()), "bits": list(weights.bits[:9])}),
        "text": json.dumps({**json.loads(path.read_text()), "empty": "x"}),
        "missing": json.dumps({key: value for key, value in json.loads(path.read_text()).items() if key != "input_n"}),
        "negative": json.dumps({**json.loads(path.read_text()), "input_p": -0.9}),
        "infinite": path.read_text().replace(str(weights.bits[0]), "Infinity", 1),
    }
    for name, text in cases.items():
        broken = tmp_path / f"{name}.json"
        broken.write_text(text)
        print(f"refusing the {name} weight file")
        with pytest.raises(sar.WeightError):
            sar.Weights.load(broken)
