"""Coherent spectrum of a code record"""

import math
from dataclasses import dataclass

import numpy as np

from codara.analysis.sar import CODES

POINTS = 64
CYCLES = 3
LEVEL_DBFS = -0.5
# On a multiple of pi/64 some samples repeat and share one quantisation error, which biases the SNDR
PHASE = 0.3


class SpectrumError(ValueError):
    pass


@dataclass(frozen=True)
class Figures:
    sndr_db: float
    sfdr_db: float
    enob_bits: float


def check_coherent(points, cycles):
    """Refuse a record whose input does not fill whole, distinct cycles."""
    for name, value in (("points", points), ("cycles", cycles)):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
            raise SpectrumError(f"{name} must be an integer, not {value!r}")
    if cycles < 1 or 2 * cycles >= points:
        raise SpectrumError(f"{cycles} cycles must lie between 1 and below {points} / 2")
    if math.gcd(int(points), int(cycles)) != 1:
        raise SpectrumError(f"{points} points and {cycles} cycles share a factor, so the record is not coherent")


def sine(vref, level_dbfs=LEVEL_DBFS, points=POINTS, cycles=CYCLES, phase=PHASE):
    """Differential input samples, 0 dBFS being a peak of vref."""
    check_coherent(points, cycles)
    if not (math.isfinite(vref) and vref > 0):
        raise SpectrumError(f"vref {vref} must be positive")
    if not (math.isfinite(level_dbfs) and math.isfinite(phase)):
        raise SpectrumError("level and phase must be finite")
    amplitude = vref * 10 ** (level_dbfs / 20)
    return amplitude * np.sin(2 * math.pi * cycles * np.arange(points) / points + phase)


def enob(sndr_db):
    if not math.isfinite(sndr_db):
        raise SpectrumError(f"SNDR {sndr_db} is not finite")
    return (sndr_db - 1.76) / 6.02


def check_codes(codes, points):
    try:
        count = len(codes)
    except TypeError:
        raise SpectrumError(f"codes must be a sequence, not {type(codes).__name__}") from None
    if count == 0:
        raise SpectrumError("the record is empty")
    if count != points:
        raise SpectrumError(f"{count} codes, {points} expected")
    for index, code in enumerate(codes):
        if isinstance(code, (float, np.floating)) and not math.isfinite(code):
            raise SpectrumError(f"code {index} is {code}")
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)):
            raise SpectrumError(f"code {index} is {code!r}, not an integer")
        if not 0 <= code < CODES:
            raise SpectrumError(f"code {index} is {code}, outside 0 to {CODES - 1}")
    return np.array([int(code) for code in codes], dtype=float)


def bin_powers(record):
    """One-sided power of bins 0 to points / 2, each bin with its mirror."""
    points = len(record)
    power = np.abs(np.fft.fft(record)) ** 2
    folded = power[:points // 2 + 1].copy()

    # add each mirror, the Nyquist bin of an even record being its own
    index = np.arange(1, len(folded))
    mirror = points - index
    folded[index[mirror != index]] += power[mirror[mirror != index]]
    return folded


def analyse(codes, cycles=CYCLES, points=POINTS):
    """SNDR, SFDR and ENOB of a coherent record, without a window."""
    check_coherent(points, cycles)
    record = check_codes(codes, points)
    powers = bin_powers(record)

    # split off the signal, dropping DC
    signal = powers[cycles]
    others = np.delete(powers, [0, cycles])
    spur = others.max()
    if not signal > spur:
        bins = [index for index in range(1, len(powers)) if index != cycles]
        raise SpectrumError(f"no signal: bin {bins[int(np.argmax(others))]} is not below bin {cycles}")
    noise = others.sum()

    sndr_db = 10 * math.log10(signal / noise)
    sfdr_db = 10 * math.log10(signal / spur)
    return Figures(sndr_db, sfdr_db, enob(sndr_db))


def figure_of_merit(power, rate, enob_bits):
    """Walden figure of merit in joules per conversion step."""
    for name, value in (("power", power), ("rate", rate), ("enob", enob_bits)):
        if not math.isfinite(value):
            raise SpectrumError(f"{name} {value} is not finite")
    if power <= 0 or rate <= 0:
        raise SpectrumError("power and rate must be positive")
    return power / (rate * 2 ** enob_bits)
