"""Behavioural SAR converter"""

import json
import math
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

BITS = 10
CODES = 1 << BITS
MSB_TRIAL = 1 << (BITS - 1)
LSB_ARRAY_BITS = 5


class WeightError(ValueError):
    pass


@dataclass(frozen=True)
class Weights:
    """Top-plate responses of the DAC at balance, in volts per volt of the driven bottom plates.

    bits holds each bit's differential weight (P bottom plate to vref, N bottom plate to ground),
    bit 0 first. empty is the differential response of the word with no bit, where every N bit
    sits at vref. input_p and input_n are the responses of top_p and of -top_n to every bottom
    plate of their own side, dummy included, which is the path of the input during track.
    """

    vref: float
    bits: tuple
    empty: float
    input_p: float
    input_n: float

    def __post_init__(self):
        values = [self.vref, self.empty, self.input_p, self.input_n, *self.bits]
        if len(self.bits) != BITS:
            raise WeightError(f"{len(self.bits)} bit weights, {BITS} expected")
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
            raise WeightError("a weight is not a finite number")
        if self.vref <= 0 or min(self.bits) <= 0 or self.input_p <= 0 or self.input_n <= 0:
            raise WeightError("vref, the bit weights and the input weights must be positive")

    @property
    def input_gain(self):
        """Differential top-plate response to the differential input."""
        return (self.input_p + self.input_n) / 2

    @property
    def lsb(self):
        """Ideal code width in input volts, full scale taken from the input weight."""
        return 2 * self.vref / CODES

    def levels(self, words, vcm):
        """Differential input at which the comparator flips for each DAC word."""
        words = np.asarray(words, dtype=np.int64)
        dac = np.full(words.shape, self.empty, dtype=float)
        for bit, weight in enumerate(self.bits):
            dac = dac + weight * ((words >> bit) & 1)
        return (self.vref * dac - (self.input_p - self.input_n) * vcm) / self.input_gain

    def convert(self, inputs, vcm, noise=0.0, offset=0.0, rng=None):
        """Codes of differential inputs by binary search.

        noise (rms) and offset are in volts at the comparator input, the top plates. The word starts
        at the MSB trial and each decision keeps its bit when the input is above the word's level.
        """
        inputs = np.asarray(inputs, dtype=float)
        if noise and rng is None:
            raise ValueError("noise needs a random generator with a fixed seed")
        words = np.zeros(inputs.shape, dtype=np.int64)
        for bit in range(BITS - 1, -1, -1):
            trial = words | (1 << bit)
            difference = (inputs - self.levels(trial, vcm)) * self.input_gain + offset
            if noise:
                difference = difference + rng.normal(0.0, noise, inputs.shape)
            words = np.where(difference > 0, trial, words)
        return words

    def bridge_error(self):
        """Relative error of the LSB array's unit against 1/32 of the MSB array's unit."""
        lsb = sum(self.bits[:LSB_ARRAY_BITS])
        msb = sum(self.bits[LSB_ARRAY_BITS:])
        return (1 << LSB_ARRAY_BITS) * lsb / msb - 1

    def save(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise WeightError(f"weight file {path} is missing")
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise WeightError(f"weight file {path} is not JSON: {error}") from None
        fields = {"vref", "bits", "empty", "input_p", "input_n"}
        if not isinstance(data, dict) or set(data) != fields:
            raise WeightError(f"weight file {path} must hold exactly {sorted(fields)}")
        if not isinstance(data["bits"], list):
            raise WeightError(f"weight file {path}: bits is not a list")
        return cls(data["vref"], tuple(data["bits"]), data["empty"], data["input_p"], data["input_n"])


def ideal(vref, gain=1.0):
    """Weights of an exact split DAC whose top plates see the fraction gain of the bottom-plate swing."""
    unit = gain / CODES
    bits = tuple(2 * unit * (1 << bit) for bit in range(BITS))
    return Weights(vref, bits, -unit * (CODES - 1), gain, gain)


def transitions(weights, vcm):
    """Exact transition levels T[1] to T[1023] of the noiseless converter, T[c] the least input
    that converts to c or above. Every decision compares with the level of some trial word, so
    the code is constant between neighbouring levels and is read once in each gap."""
    levels = np.unique(weights.levels(np.arange(1, CODES), vcm))
    gaps = np.diff(levels)
    probes = np.concatenate([levels[:1] - 1.0, levels[:-1] + gaps / 2, levels[-1:] + 1.0])
    codes = weights.convert(probes, vcm)
    if np.any(np.diff(codes) < 0):
        raise RuntimeError("the converter is not monotonic")
    # the code above levels[j] is codes[j + 1]
    found = np.searchsorted(codes[1:], np.arange(1, CODES), side="left")
    if np.any(found >= len(levels)):
        raise RuntimeError("the top code is never reached")
    return levels[found]


def linearity(levels):
    """DNL of codes 1 to 1022 and INL at transitions 1 to 1023, in LSB, with an endpoint fit."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (CODES - 1,) or not np.all(np.isfinite(levels)):
        raise ValueError(f"{CODES - 1} finite transition levels expected")
    step = (levels[-1] - levels[0]) / (CODES - 2)
    if step <= 0:
        raise ValueError("the transition levels do not rise")
    dnl = np.diff(levels) / step - 1
    inl = (levels - levels[0]) / step - np.arange(CODES - 1)
    return dnl, inl


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite values to judge")
    return float(values[np.argmax(np.abs(values))])


def code_centres(weights, vcm, codes):
    """Input at the middle of each code, between its two transitions."""
    levels = transitions(weights, vcm)
    codes = np.asarray(codes)
    if np.any((codes < 1) | (codes > CODES - 2)):
        raise ValueError("only codes 1 to 1022 have two transitions")
    return (levels[codes - 1] + levels[codes]) / 2
