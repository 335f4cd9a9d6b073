"""Behavioural conversion loop tests"""

import os
import shutil
import time

import numpy as np
import pytest

from codara.analysis import loop, spectrum
from codara.analysis.sar import CODES, MSB_TRIAL, Weights, code_centres, ideal, transitions
from codara.spice import SimulationError

VREF = 1.8
VDD = 1.8
VCM = 0.9
GAIN = 0.93
POINTS = 64
NOISE_CODE = 300
SEEDS = (11, 12)
# The std of 64 codes is known to about 9 %, and half or twice the noise moves it by 38 % or more
BAND = (0.75, 1.33)


def skewed():
    """Ideal weights with the LSB array 1.2 % heavy, bit 7 heavy by 0.3 LSB and unequal input weights."""
    base = ideal(VREF, GAIN)
    bits = [weight * 1.012 for weight in base.bits[:5]] + list(base.bits[5:])
    bits[7] += 0.3 * base.bits[0]
    return Weights(VREF, tuple(bits), base.empty, base.input_p, base.input_n * 1.001)


def convert(folder, weights, inputs, **options):
    start = time.perf_counter()
    codes = loop.run(weights, VCM, VDD, folder, inputs, **options)
    print(f"{len(inputs)} conversions in ngspice in {time.perf_counter() - start:.1f} s")
    return codes


def sigma(weights, lsb):
    """Comparator noise in top-plate volts for an input-referred rms in LSB."""
    return lsb * weights.lsb * weights.input_gain


def expected_spread(weights, inputs, noise):
    """Code std of the numpy model over many draws."""
    draws = np.resize(inputs, 200_000)
    return weights.convert(draws, VCM, noise=noise, rng=np.random.default_rng(5)).std()


def log(codes, tracks=None):
    """An ngspice log with the measure lines of the loop."""
    tracks = [MSB_TRIAL] * len(codes) if tracks is None else tracks
    lines = ["Measurements for Transient Analysis"]
    for index, (track, code) in enumerate(zip(tracks, codes)):
        lines += [f"track_{index}            =  {track}", f"code_{index}             =  {code}"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def steady():
    weights = ideal(VREF, GAIN)
    inputs = np.full(POINTS, code_centres(weights, VCM, [NOISE_CODE])[0])
    return weights, inputs


@pytest.fixture(scope="module")
def noisy(steady, tmp_path_factory):
    """Codes of the steady input with 1 LSB of noise: the first seed twice, then the second."""
    weights, inputs = steady
    runs = []
    for name, seed in (("first", SEEDS[0]), ("again", SEEDS[0]), ("second", SEEDS[1])):
        print(f"\nnoisy run {name}, 1 LSB rms, seed {seed}")
        folder = tmp_path_factory.mktemp(name)
        runs.append(convert(folder, weights, inputs, noise=sigma(weights, 1), seed=seed))
    return runs


# agreement with the numpy model

@pytest.mark.parametrize("offset_lsb", [0.0, 2.3])
def test_matches_numpy_without_noise(tmp_path, offset_lsb):
    weights = skewed()
    inputs = spectrum.sine(VREF, -0.5, POINTS, 3)
    offset = sigma(weights, offset_lsb)
    reference = weights.convert(inputs, VCM, offset=offset)
    changed = np.sum(reference != ideal(VREF, GAIN).convert(inputs, VCM, offset=offset))
    print(f"\noffset {offset_lsb} LSB, {changed} codes differ from those of ideal weights")
    assert changed > 0

    codes = convert(tmp_path, weights, inputs, offset=offset)
    print(f"{len(set(codes))} distinct codes from {codes.min()} to {codes.max()}")
    print("ngspice", codes.tolist())
    print("numpy  ", reference.tolist())
    assert codes.tolist() == reference.tolist()


def test_matches_numpy_beside_transitions(tmp_path):
    # place inputs 1e-4 LSB either side of transitions, far inside the hundredth of an LSB the hold must keep
    weights = skewed()
    codes = np.array([1, 2, 15, 16, 31, 32, 33, 63, 64, 127, 128, 255, 256, 300, 480, 511,
                      512, 513, 543, 544, 767, 768, 895, 896, 960, 991, 992, 1000, 1008, 1016, 1021, 1023])
    levels = transitions(weights, VCM)[codes - 1]
    step = 1e-4 * weights.lsb
    inputs = np.column_stack([levels - step, levels + step]).ravel()
    expected = np.column_stack([codes - 1, codes]).ravel()
    assert weights.convert(inputs, VCM).tolist() == expected.tolist()

    found = convert(tmp_path, weights, inputs)
    wrong = np.flatnonzero(found != expected)
    print(f"{len(wrong)} of {len(inputs)} codes differ beside the transitions", found[wrong].tolist())
    assert wrong.size == 0


def test_default_record_is_the_spectrum_sine():
    weights = ideal(VREF, GAIN)
    assert loop.deck(weights, VCM, VDD) == loop.deck(weights, VCM, VDD, spectrum.sine(VREF))


# noise

def test_noise_off_gives_one_code(steady, tmp_path):
    weights, inputs = steady
    assert "trrandom" not in loop.deck(weights, VCM, VDD, inputs, noise=0.0)
    codes = convert(tmp_path, weights, inputs)
    assert set(codes.tolist()) == {NOISE_CODE}


def test_noise_spread(steady, noisy):
    weights, inputs = steady
    spread = noisy[0].std()
    expected = {lsb: expected_spread(weights, inputs, sigma(weights, lsb)) for lsb in (0.5, 1, 2)}
    print(f"code std {spread:.3f}, numpy {expected[1]:.3f} at 1 LSB rms, "
          f"{expected[0.5]:.3f} at 0.5 LSB and {expected[2]:.3f} at 2 LSB, mean code {noisy[0].mean():.2f}")

    # the band must reject half and twice the noise
    assert expected[0.5] < BAND[0] * expected[1] and expected[2] > BAND[1] * expected[1]
    assert BAND[0] < spread / expected[1] < BAND[1]
    assert abs(noisy[0].mean() - NOISE_CODE) < 0.5


def test_each_decision_has_its_own_noise_value():
    times = loop.decision_times(POINTS) + loop.EDGE / 2
    phase = np.mod(times, loop.NOISE_STEP) / loop.NOISE_STEP
    print(f"decisions between {phase.min():.3f} and {phase.max():.3f} of a noise value")
    assert np.all((phase > 0.4) & (phase < 0.6))
    assert len(set((times // loop.NOISE_STEP).tolist())) == len(times)


def test_seed_repeats(noisy):
    first, again, second = noisy
    print(f"seed {SEEDS[0]} twice: {int(np.sum(first != again))} codes differ, "
          f"seed {SEEDS[1]}: {int(np.sum(first != second))} differ")
    assert first.tolist() == again.tolist()
    assert first.tolist() != second.tolist()


# failures

def test_broken_register_fails(tmp_path):
    source = tmp_path / "broken.v"
    source.write_text(loop.REGISTER.read_text().replace("endmodule", ""))
    with pytest.raises(SimulationError, match="iverilog failed"):
        loop.run(ideal(VREF, GAIN), VCM, VDD, tmp_path / "run", source=source)


def test_register_without_comparator_port_fails(tmp_path):
    text = loop.REGISTER.read_text()
    patched = text.replace("    input outp,\n", "").replace("(outp ?", "(1'b1 ?")
    assert patched != text
    source = tmp_path / "ports.v"
    source.write_text(patched)
    with pytest.raises(SimulationError, match="mismatched"):
        loop.run(ideal(VREF, GAIN), VCM, VDD, tmp_path / "run", source=source)


def test_missing_register_source_fails(tmp_path):
    with pytest.raises(SimulationError, match="missing"):
        loop.run(ideal(VREF, GAIN), VCM, VDD, tmp_path, source=tmp_path / "absent.v")


def test_missing_program_fails(tmp_path):
    with pytest.raises(SimulationError, match="compile"):
        loop.simulate(tmp_path, loop.deck(ideal(VREF, GAIN), VCM, VDD))


@pytest.mark.parametrize("tool", ["iverilog", "ngspice"])
def test_missing_tool_fails(tmp_path, monkeypatch, tool):
    tools = tmp_path / "bin"
    tools.mkdir()
    for other in {"iverilog", "ngspice"} - {tool}:
        os.symlink(shutil.which(other), tools / other)
    monkeypatch.setenv("PATH", str(tools))
    with pytest.raises(SimulationError, match=f"{tool} is not on PATH"):
        loop.run(ideal(VREF, GAIN), VCM, VDD, tmp_path / "run")


def test_ngspice_error_fails(tmp_path):
    loop.compile_register(tmp_path)
    text = loop.deck(ideal(VREF, GAIN), VCM, VDD).replace(".end\n", "xmissing a b nosuch\n.end\n")
    with pytest.raises(SimulationError, match="ngspice failed"):
        loop.simulate(tmp_path, text)


def test_read_codes_accepts_a_full_log():
    assert loop.read_codes(log([0, 1023, 512]), 3).tolist() == [0, 1023, 512]


@pytest.mark.parametrize("text, message", [
    (log([5, 6]), "track_2 is missing"),
    (log([5, 6, 7]).replace("code_2             =  7", ""), "code_2 is missing"),
    (log([5, 6, 7]).replace("code_1             =  6", "code_1 = failed"), "reads 'failed'"),
    (log([5, 6, 7]).replace("track_0", "track_9"), "track_0 is missing"),
    (log([5, 6.00001, 7]), "not a code"),
    (log([5, 1024, 7]), "not a code"),
    (log([5, -1, 7]), "not a code"),
    (log([5, "nan", 7]), "not a code"),
    (log([5, "inf", 7]), "not a code"),
    (log([5, 6, 7], tracks=[512, 0, 512]), "does not hold the MSB trial"),
    ("", "track_0 is missing"),
])
def test_read_codes_refuses(text, message):
    with pytest.raises(SimulationError, match=message):
        loop.read_codes(text, 3)


def test_read_codes_limits():
    assert loop.read_codes(log([5, 6.0000001, 7]), 3).tolist() == [5, 6, 7]
    assert loop.read_codes(log([CODES - 1]), 1).tolist() == [CODES - 1]


@pytest.mark.parametrize("change", [
    {"inputs": [0.1, float("nan")]},
    {"inputs": []},
    {"noise": -1e-6},
    {"noise": float("inf")},
    {"seed": 0},
    {"seed": 1.5},
    {"vcm": 0.0},
])
def test_deck_refuses_bad_arguments(change):
    arguments = {"vcm": VCM, "vdd": VDD, "inputs": [0.1, 0.2], "noise": 0.0, "seed": 1} | change
    with pytest.raises(ValueError):
        loop.deck(ideal(VREF, GAIN), **arguments)
