"""Behavioural conversion loop in ngspice"""

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from codara.analysis import spectrum
from codara.analysis.sar import BITS, CODES, MSB_TRIAL
from codara.spice import SimulationError

REGISTER = Path(__file__).with_name("sar_register.v")
PROGRAM = "sar_register.vvp"
SPICEINIT = "set num_threads=1\n"

# conversion timing in ns
PERIOD = 500
SAMPLE_FALL = 114
FIRST_CYCLE = 130
CYCLE = 32
COMPARE = 16
EDGE = 0.1
TRACK_READ = 50
CODE_READ = 475
NOISE_STEP = 4


def decision_times(count):
    """Rising edges of latch, where the comparator decides, in ns."""
    cycles = FIRST_CYCLE + CYCLE * np.arange(BITS)
    return (PERIOD * np.arange(count)[:, None] + cycles[None, :]).ravel()


def _number(value):
    return repr(float(value))


def _points(pairs):
    """PWL pairs, a few to a continuation line."""
    words = [f"{time:g}n {value}" for time, value in pairs]
    return "\n".join("+ " + "  ".join(words[start:start + 6]) for start in range(0, len(words), 6))


def _check(inputs, vcm, vdd, noise, offset, seed):
    inputs = np.asarray(inputs, dtype=float)
    if inputs.ndim != 1 or inputs.size == 0:
        raise ValueError("the input record must be a non-empty list of differential inputs")
    if not np.all(np.isfinite(inputs)):
        raise ValueError("an input sample is not finite")
    for name, value in (("vcm", vcm), ("vdd", vdd), ("noise", noise), ("offset", offset)):
        if not math.isfinite(value):
            raise ValueError(f"{name} {value} is not finite")
    if vcm <= 0 or vdd <= 0:
        raise ValueError("vcm and vdd must be positive")
    if noise < 0:
        raise ValueError(f"noise {noise} must not be negative")
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)) or seed < 1:
        raise ValueError(f"seed {seed!r} must be a positive integer")
    return inputs


def deck(weights, vcm, vdd, inputs=None, noise=0.0, offset=0.0, seed=1):
    """Deck that converts one differential input per conversion, noise and offset in top-plate volts."""
    if inputs is None:
        inputs = spectrum.sine(weights.vref)
    inputs = _check(inputs, vcm, vdd, noise, offset, seed)
    count = len(inputs)
    half = vdd / 2
    lines = [f"* behavioural SAR loop, {count} conversions", f".option seed={int(seed)}"]

    # clocks
    lines.append(f"vsample sample 0 pulse(0 {vdd} 0 {EDGE}n {EDGE}n {SAMPLE_FALL - EDGE}n {PERIOD}n)")
    pairs = [(0, 0)]
    for cycle in range(BITS):
        rise = FIRST_CYCLE + CYCLE * cycle
        pairs += [(rise, 0), (rise + EDGE, vdd), (rise + COMPARE, vdd), (rise + COMPARE + EDGE, 0)]
    pairs.append((PERIOD, 0))
    lines += ["vlatch latch 0 pwl(", _points(pairs), "+ ) r=0"]

    # Hold every input in flat PWL steps from the fall of sample, because a switch and capacitor
    # would let the solver tolerances move the held value by more than a hundredth of an LSB
    for name, sign in (("vinp", 1), ("vinn", -1)):
        held = [vcm + sign * value / 2 for value in inputs]
        pairs = [(0, _number(held[0]))]
        for index in range(1, count):
            step = PERIOD * index + SAMPLE_FALL
            pairs += [(step, _number(held[index - 1])), (step + 1, _number(held[index]))]
        lines += [f"{name} {name} 0 pwl(", _points(pairs), "+ )"]

    # Draw the noise with trrandom, because trnoise in ngspice 45 does not repeat with the seed.
    # A value lasts 4 ns, so every latch edge falls in the middle of a value of its own.
    terms = ""
    if noise:
        lines.append(f"vnoise noise 0 dc 0 trrandom(2 {NOISE_STEP}n 0 {_number(noise)} 0)")
        terms = " + v(noise)"

    # DAC and comparator at the top plates
    bits = [f"(v(b{bit}) > {half} ? {_number(weight)} : 0)" for bit, weight in enumerate(weights.bits)]
    dac = " + ".join([_number(weights.empty)] + bits)
    lines += [
        f"btop top 0 v = {_number(weights.input_p)} * v(vinp) - {_number(weights.input_n)} * v(vinn)"
        f" - {_number(weights.vref)} * ({dac}) + {_number(offset)}{terms}",
        f"bkeep keep 0 v = v(top) > 0 ? {vdd} : 0",
    ]

    # Decide on the rising edge of latch and hold until the next one, as the SR latch does,
    # so that the register reads a settled decision on the falling edge
    analog = " ".join(f"b{bit}" for bit in range(BITS - 1, -1, -1))
    digital = " ".join(f"d{bit}" for bit in range(BITS - 1, -1, -1))
    lines += [
        f".model tobits adc_bridge(in_low={half} in_high={half} rise_delay=10p fall_delay=10p)",
        f".model toanalog dac_bridge(out_low=0 out_high={vdd})",
        ".model hold d_dff",
        f'.model register d_cosim simulation="ivlng" sim_args=["{PROGRAM}"]',
        "aclocks [sample latch keep] [sample_d latch_d keep_d] tobits",
        "adecide keep_d latch_d null null outp_d null hold",
        f"aregister [sample_d latch_d outp_d] [{digital}] register",
        f"adac [{digital}] [{analog}] toanalog",
    ]

    # word as a number, read in track and in reset
    word = " + ".join(f"(v(b{bit}) > {half} ? {1 << bit} : 0)" for bit in range(BITS))
    lines.append(f"bword word 0 v = {word}")
    lines.append(f".tran 1n {PERIOD * count}n")
    for index in range(count):
        lines.append(f".meas tran track_{index} find v(word) at={PERIOD * index + TRACK_READ}n")
        lines.append(f".meas tran code_{index} find v(word) at={PERIOD * index + CODE_READ}n")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def compile_register(folder, source=REGISTER):
    """Compile the register into the run folder."""
    folder = Path(folder)
    if not Path(source).is_file():
        raise SimulationError(f"register source {source} is missing")
    shutil.copyfile(source, folder / "sar_register.v")
    (folder / PROGRAM).unlink(missing_ok=True)
    try:
        result = subprocess.run(["iverilog", "-o", PROGRAM, "sar_register.v"], cwd=folder,
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise SimulationError("iverilog is not on PATH") from None
    if result.returncode != 0 or not (folder / PROGRAM).is_file():
        raise SimulationError(f"iverilog failed:\n{result.stdout}{result.stderr}")


def simulate(folder, text):
    """Run one deck in batch ngspice in the folder and return its log."""
    folder = Path(folder)

    # Refuse to start without the compiled register, because ngspice 45 then hangs instead of failing
    program = folder / PROGRAM
    if not program.is_file() or program.stat().st_size == 0:
        raise SimulationError(f"{program} is missing, compile the register first")

    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "loop.sp").write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    output = result.stdout + result.stderr
    (folder / "loop.log").write_text(output)

    # Refuse warnings too, because a register whose ports do not match the instance only warns
    pattern = re.compile(r"error|warning|aborted|failed|mismatch", re.I)
    failed = [line for line in output.splitlines() if pattern.search(line)]
    if result.returncode != 0 or failed:
        raise SimulationError("ngspice failed:\n" + "\n".join(failed[:20] or output.splitlines()[-40:]))
    return output


def read_codes(output, count):
    """Codes of every conversion from the log, each checked against the track word."""
    values = {}
    for name, number in re.findall(r"^\s*((?:track|code)_\d+)\s*=\s*(\S+)", output, re.M):
        values[name] = number
    codes = []
    for index in range(count):
        for name in (f"track_{index}", f"code_{index}"):
            if name not in values:
                raise SimulationError(f"{name} is missing from the log")
            try:
                value = float(values[name])
            except ValueError:
                raise SimulationError(f"{name} reads {values[name]!r}") from None
            code = round(value) if math.isfinite(value) else -1
            if abs(value - code) > 1e-6 or not 0 <= code < CODES:
                raise SimulationError(f"{name} reads {value}, not a code")
            if name.startswith("track") and code != MSB_TRIAL:
                raise SimulationError(f"{name} is {code}, the register does not hold the MSB trial")
        codes.append(code)
    return np.array(codes, dtype=np.int64)


def run(weights, vcm, vdd, folder, inputs=None, noise=0.0, offset=0.0, seed=1, source=REGISTER):
    """Codes of the input record, converted in one ngspice transient in the folder."""
    if inputs is None:
        inputs = spectrum.sine(weights.vref)
    text = deck(weights, vcm, vdd, inputs, noise, offset, seed)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    compile_register(folder, source)
    return read_codes(simulate(folder, text), len(inputs))
