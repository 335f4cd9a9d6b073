"""Spectrum figure tests"""

import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from codara.analysis import spectrum
from codara.analysis.sar import CODES, ideal

LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "adc_core.limits.toml"
VREF = 1.8
LSB = 2 * VREF / CODES
MIDDLE = CODES // 2 - 1
SAMPLE = np.arange(spectrum.POINTS)


def quantise(volts):
    """Mid-tread ideal quantiser, code 511 centred on zero input as in the ideal SAR model."""
    return np.clip(np.floor(volts / LSB + MIDDLE + 0.5), 0, CODES - 1).astype(np.int64)


def tone(ratio_db, harmonic, phase=0.5, level_dbfs=spectrum.LEVEL_DBFS):
    """A harmonic of the default input, ratio_db below it in amplitude."""
    amplitude = VREF * 10 ** (level_dbfs / 20) * 10 ** (ratio_db / 20)
    return amplitude * np.sin(2 * math.pi * harmonic * spectrum.CYCLES * SAMPLE / spectrum.POINTS + phase)


def direct_sndr(codes, volts, cycles=spectrum.CYCLES):
    """SNDR from the quantisation error itself, with its mean and its part in the signal bin removed."""
    error = (np.asarray(codes) - MIDDLE) * LSB - volts
    error = error - error.mean()
    angle = 2 * math.pi * cycles * SAMPLE / spectrum.POINTS
    for basis in (np.sin(angle), np.cos(angle)):
        error = error - basis * (error @ basis) / (basis @ basis)
    return 10 * math.log10(np.mean(volts ** 2) / np.mean(error ** 2))


def test_quantiser_matches_the_ideal_converter():
    volts = spectrum.sine(VREF)
    codes = quantise(volts)
    print(f"\ncodes {codes.min()} to {codes.max()}")
    assert np.array_equal(codes, ideal(VREF).convert(volts, VREF / 2))


def test_quantised_sine_against_its_own_error():
    figures = []
    for case in range(8):
        phase = spectrum.PHASE + 0.77 * case
        offset = 0.125 * case * LSB
        volts = spectrum.sine(VREF, phase=phase)
        codes = quantise(volts + offset)
        expected = direct_sndr(codes, volts)
        measured = spectrum.analyse(codes)
        print(f"phase {phase:.2f} rad, offset {offset / LSB:.3f} LSB: FFT {measured.sndr_db:.3f} dB, "
              f"direct {expected:.3f} dB, SFDR {measured.sfdr_db:.2f} dB, ENOB {measured.enob_bits:.3f} bits")
        assert measured.sndr_db == pytest.approx(expected, abs=0.05)
        assert measured.enob_bits == pytest.approx((measured.sndr_db - 1.76) / 6.02)
        figures.append(measured.sndr_db)

    # report the spread, which at 64 points is too wide to test against 6.02 N + 1.76
    print(f"SNDR {min(figures):.2f} to {max(figures):.2f} dB, spread {max(figures) - min(figures):.2f} dB, "
          f"full-scale formula {6.02 * 10 + 1.76 + spectrum.LEVEL_DBFS:.2f} dB at this level")


def test_enob_by_hand():
    print(f"\n59.5 dB gives {spectrum.enob(59.5):.4f} bits, 61.96 dB gives {spectrum.enob(61.96):.4f} bits")
    assert round(spectrum.enob(59.5), 2) == 9.59
    assert spectrum.enob(61.96) == pytest.approx(10.0)
    assert spectrum.enob(1.76) == pytest.approx(0.0)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.enob(float("nan"))


# Spurs are placed 40 dB down, not at the 70 dB limit, because the quantisation spurs of a 10-bit,
# 64-point record reach about -65 dBc and would move a -70 dBc harmonic by several dB.
@pytest.mark.parametrize("second, third, expected", [(-40, -43, 40.0), (-43, -40, 40.0), (-46, -40, 40.0)])
def test_sfdr_picks_the_larger_spur(second, third, expected):
    volts = spectrum.sine(VREF) + tone(second, 2) + tone(third, 3)
    measured = spectrum.analyse(quantise(volts))
    print(f"\nsecond {second} dBc, third {third} dBc: SFDR {measured.sfdr_db:.2f} dB, hand {expected:.2f} dB")
    assert measured.sfdr_db == pytest.approx(expected, abs=0.5)


def test_sfdr_of_a_nyquist_spur():
    # set a cosine at bin 32, which has no mirror and so carries twice the power of a sine of equal peak
    volts = spectrum.sine(VREF) + VREF * 10 ** ((spectrum.LEVEL_DBFS - 40) / 20) * np.cos(math.pi * SAMPLE)
    measured = spectrum.analyse(quantise(volts))
    expected = 40 - 10 * math.log10(2)
    print(f"\nNyquist spur: SFDR {measured.sfdr_db:.2f} dB, hand {expected:.2f} dB")
    assert measured.sfdr_db == pytest.approx(expected, abs=0.5)


def test_offset_is_not_a_spur():
    centred = spectrum.analyse(quantise(spectrum.sine(VREF, level_dbfs=-6)))
    shifted = spectrum.analyse(quantise(spectrum.sine(VREF, level_dbfs=-6) + 200 * LSB))
    print(f"\nSFDR {centred.sfdr_db:.2f} dB centred, {shifted.sfdr_db:.2f} dB with 200 LSB of offset")
    assert centred.sfdr_db > 50
    assert shifted.sfdr_db == pytest.approx(centred.sfdr_db, abs=0.01)


def test_signal_must_be_the_largest_bin():
    # set a second tone at bin 5 just below, then just above, the input at bin 3
    base = quantise(spectrum.sine(VREF, level_dbfs=-7))
    for level, passes in ((-7.1, True), (-6.9, False)):
        other = spectrum.sine(VREF, level_dbfs=level, cycles=5)
        codes = quantise(spectrum.sine(VREF, level_dbfs=-7) + other)
        print(f"\nbin 5 at {level} dBFS against bin 3 at -7 dBFS: {'accepted' if passes else 'refused'} expected")
        if passes:
            assert spectrum.analyse(codes).sfdr_db == pytest.approx(0.1, abs=0.05)
        else:
            with pytest.raises(spectrum.SpectrumError, match="no signal"):
                spectrum.analyse(codes)
    with pytest.raises(spectrum.SpectrumError, match="no signal"):
        spectrum.analyse([MIDDLE] * spectrum.POINTS)
    with pytest.raises(spectrum.SpectrumError, match="no signal"):
        spectrum.analyse(base, cycles=5)


GOOD = quantise(spectrum.sine(VREF)).tolist()
BAD_RECORDS = {
    "empty": [],
    "short": GOOD[:-1],
    "long": GOOD + [MIDDLE],
    "above 1023": GOOD[:-1] + [CODES],
    "below 0": [-1] + GOOD[1:],
    "fraction": GOOD[:-1] + [511.5],
    "whole float": GOOD[:-1] + [511.0],
    "text": GOOD[:-1] + ["511"],
    "nan": GOOD[:-1] + [float("nan")],
    "infinite": GOOD[:-1] + [float("inf")],
    "not a sequence": None,
}


@pytest.mark.parametrize("name", BAD_RECORDS)
def test_garbled_record_is_refused(name):
    print(f"\n{name} record")
    with pytest.raises(spectrum.SpectrumError):
        spectrum.analyse(BAD_RECORDS[name])


@pytest.mark.parametrize("points, cycles", [(64, 4), (64, 32), (64, 33), (64, 0), (64, 2.0), (63, 21)])
def test_incoherent_record_is_refused(points, cycles):
    print(f"\n{points} points, {cycles} cycles")
    with pytest.raises(spectrum.SpectrumError):
        spectrum.analyse(GOOD[:points], cycles=cycles, points=points)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sine(VREF, points=points, cycles=cycles)


def test_coherent_edge_is_accepted():
    # cycles 31 is the last below 64 / 2 without a common factor
    volts = spectrum.sine(VREF, cycles=31)
    measured = spectrum.analyse(quantise(volts), cycles=31)
    print(f"\n31 cycles: SNDR {measured.sndr_db:.2f} dB")
    assert measured.sndr_db > 55


def test_sndr_just_past_the_limit():
    rows = {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["spec"]}
    limit = rows["sndr"]["min"]
    print(f"\nsndr limit {limit} dB")
    assert isinstance(limit, (int, float)) and not isinstance(limit, bool)

    # Scan several seeded white errors over a range of scales, because one code moving by one step
    # shifts the SNDR near 57 dB by a few tenths of a dB and a single error vector jumps the limit.
    volts = spectrum.sine(VREF)
    whites = np.random.default_rng(57).normal(0.0, LSB, (20, spectrum.POINTS))
    records = []
    for white in whites:
        for scale in np.linspace(0.2, 0.6, 101):
            codes = quantise(volts + scale * white)
            records.append((direct_sndr(codes, volts), scale, codes))

    # keep 0.02 dB clear of the limit, more than the few mdB between the direct and FFT figures
    above = min((record for record in records if record[0] >= limit + 0.02), key=lambda record: record[0])
    below = max((record for record in records if record[0] <= limit - 0.02), key=lambda record: record[0])

    for (expected, scale, codes), passes in ((above, True), (below, False)):
        measured = spectrum.analyse(codes).sndr_db
        print(f"white error {scale:.3f} LSB rms: direct {expected:.3f} dB, FFT {measured:.3f} dB, "
              f"{'pass' if measured >= limit else 'fail'}")
        assert abs(expected - limit) < 0.1
        assert measured == pytest.approx(expected, abs=0.01)
        assert (measured >= limit) == passes


def test_figure_of_merit_of_the_reference_design():
    energy = spectrum.figure_of_merit(1.17e-3, 2e6, 9.59)
    print(f"\n1.17 mW at 2 MS/s and 9.59 bits: {energy * 1e12:.4f} pJ per step")
    assert energy * 1e12 == pytest.approx(0.76, rel=0.01)
    for power, rate in ((0.0, 2e6), (1.17e-3, 0.0), (-1.0, 2e6), (float("nan"), 2e6)):
        with pytest.raises(spectrum.SpectrumError):
            spectrum.figure_of_merit(power, rate, 9.59)
