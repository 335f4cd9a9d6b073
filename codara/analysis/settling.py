"""Trial settling at the latch edge"""

import argparse
import hashlib
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from codara import ROOT
from codara.analysis.sar import BITS, CODES, MSB_TRIAL
from codara.analysis.weights import INNER_NETS, BenchError, core_has_wiring, expose_core
from codara.blocks.cdac import SIDES
from codara.blocks.circuit import load_sizing
from codara.spice import CORNERS, CROSSINGS, SimulationError, header, pwl, run, toggles

EXTRACTED = ROOT / "build" / "extracted" / "adc_core.spice"
RUNS = ROOT / "build" / "settling"
COMMAND = "python3 -m codara.analysis.settling"
FINAL_WORDS = (768, 256)
SETTLE_LSB = 0.1
WORKERS = 2
BIAS_A = 10e-6
LOAD_FF = 10.0
CORNER_NAMES = ("tt", "ss_hot", "ff_cold")
CROSSING_NAMES = ("sf_hot", "fs_hot", "sf_cold", "fs_cold")

# conversion timing at 2 MS/s, in ns
EDGE_NS = 0.1
SAMPLE_TOP_NS = (0.0, 109.0)
SAMPLE_NS = (5.0, 114.0)
LATCH_NS = (130.0, 146.0, 162.0)
REGISTER_NS = 1.5
STEP_NS = LATCH_NS[1] + REGISTER_NS
JUDGED_NS = LATCH_NS[2]
EARLY_NS = JUDGED_NS - 4.0
TRIAL_NS = LATCH_NS[1]
STOP_NS = JUDGED_NS + 0.5
# Steps of up to 100 ps moved the error of 512 to 768 on the extracted core at tt by 0.0002 LSB against
# 20 ps, in about a quarter of the time
TRAN_STEP = "20p"
MAX_STEP = "100p"

PRINTED = ("preamp_v", "top_v", "preamp_early_v", "top_early_v", "top_trial_v")


class SettlingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Case:
    final: int
    stepped: bool

    @property
    def name(self):
        return f"{'step' if self.stepped else 'settled'}_{self.final}"

    def word(self, at_ns):
        """The DAC word at a time: the MSB trial until the register's first update, or the final
        word throughout when the case is the settled reference."""
        if self.stepped and at_ns < STEP_NS:
            return MSB_TRIAL
        return self.final


def cases(finals=FINAL_WORDS):
    return [Case(final, stepped) for final in finals for stepped in (True, False)]


def balance_v(word, vref):
    """Differential input at which an ideal DAC balances at a word."""
    return vref * (2 * word - CODES + 1) / CODES


def lsb_v(vref):
    return 2 * vref / CODES


# core netlist

def read_core(netlist):
    """The text of a core netlist and the first digits of its md5 sum."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise FileNotFoundError(f"no core netlist {netlist}; extract it with signoff extract "
                                "signoff/adc_core.toml adc_core, or write the schematic with make netlists")
    data = netlist.read_bytes()
    return data.decode(), hashlib.md5(data).hexdigest()[:8]


def core(text, sizing, source="the netlist"):
    """The adc_core subcircuit with its top plates, bridge nodes and preamp outputs brought out as
    extra ports, and the instance that wires it to the bench."""
    try:
        exposed = expose_core(text)
        extracted = core_has_wiring(text)
    except BenchError as error:
        raise SettlingError(f"{source}: {error}") from None

    bits = " ".join(f"d{bit}" for bit in reversed(range(BITS)))
    inner = " ".join(INNER_NETS.values())
    lines = [exposed,
             f"xcore vinp vinn vref cm ibias sample_top sample latch {bits} outp outn vdd 0 {inner} adc_core",
             f"ibias vdd ibias {BIAS_A:g}",
             f"cloadp outp 0 {LOAD_FF:g}f",
             f"cloadn outn 0 {LOAD_FF:g}f"]

    # A schematic cdac has no wiring on its bridge nodes, so the sizing's C_p stands in for it.
    if not extracted:
        c_p = sizing["cdac"]["c_p_fF"]
        lines += [f"cwiring_{side} bridge_{side} 0 {c_p:g}f" for side in SIDES]
    return "\n".join(lines)


# bench

def bit_source(case, bit, vdd):
    """One bit of the word, with the word's change 1.5 ns after latch falls."""
    def level(at_ns):
        return vdd * ((case.word(at_ns) >> bit) & 1)

    points = [(0.0, level(0.0))]
    if level(0.0) != level(STEP_NS):
        points += [(STEP_NS, level(0.0)), (STEP_NS + EDGE_NS, level(STEP_NS))]
    return pwl(points)


def deck(corner, case, wired, max_step=MAX_STEP):
    """One run's deck around the core that core() wired."""
    vdd, vref, vcm = corner.params["vdd"], corner.params["vref"], corner.params["vcm"]
    differential = balance_v(case.final, vref)
    lines = [
        f"* settling at the latch edge: {case.name} at {corner.name}",
        header(corner),
        wired,
        "",
        "* supplies, the input at the final word's balance, the timing and the word",
        f"vdd vdd 0 {vdd}",
        f"vref vref 0 {vref}",
        f"vcm cm 0 {vcm}",
        f"vinp vinp 0 {vcm + differential / 2:.6g}",
        f"vinn vinn 0 {vcm - differential / 2:.6g}",
        f"vsample_top sample_top 0 {toggles(SAMPLE_TOP_NS, vdd)}",
        f"vsample sample 0 {toggles(SAMPLE_NS, vdd)}",
        f"vlatch latch 0 {toggles(LATCH_NS, vdd)}",
    ]
    lines += [f"vd{bit} d{bit} 0 {bit_source(case, bit, vdd)}" for bit in reversed(range(BITS))]

    # The top plates float until sample_top closes and the bridge nodes never have a DC path.
    lines.append(".ic " + " ".join(f"v({node})={vcm}" for node in ("top_p", "top_n", "bridge_p", "bridge_n")))

    control = [
        ".control",
        f"tran {TRAN_STEP} {STOP_NS:.4f}n 0 {max_step}",
        "set numdgt=12",
        "let preamp = v(pre_p) - v(pre_n)",
        "let top = v(top_p) - v(top_n)",
        f"meas tran preamp_v find preamp at={JUDGED_NS:.4f}n",
        f"meas tran top_v find top at={JUDGED_NS:.4f}n",
        f"meas tran preamp_early_v find preamp at={EARLY_NS:.4f}n",
        f"meas tran top_early_v find top at={EARLY_NS:.4f}n",
        f"meas tran top_trial_v find top at={TRIAL_NS:.4f}n",
    ]

    # time the top plates' step by its midpoint, where a slow bit or buffer shows
    if case.stepped:
        control += ["let middle = (top_v + top_trial_v) / 2",
                    f"meas tran crossing when top=$&middle td={STEP_NS:.4f}n",
                    f"let half_step_ns = crossing * 1e9 - {STEP_NS}"]
    control += ["print " + " ".join(printed(case)), ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def printed(case):
    return PRINTED + (("half_step_ns",) if case.stepped else ())


def require(values, case):
    names = printed(case)
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise SettlingError(f"the run printed no {', '.join(missing)}")
    return {name: values[name] for name in names}


# referred error and judging

def decay_ns(earlier, later):
    """Time constant of an error that falls from earlier to later over the last EARLY_NS span, or
    nan when it changes sign or grows."""
    if earlier * later <= 0 or abs(later) >= abs(earlier):
        return math.nan
    return (JUDGED_NS - EARLY_NS) / math.log(earlier / later)


def referred(step, settled, final, gain, vref):
    """Figures of one final word from its stepped and settled runs.

    preamp_lsb is the preamp output's distance from its settled value over the preamp gain, in
    LSB of 2 vref / 1024 at the top plates. The DAC step of 256 LSB between the trial and the
    latch edge gives the top plates' attenuation, and error_lsb refers the error through it to
    the converter's input, which is where a transition moves. The same error 4 ns before the
    edge, the top plates' error and the time of the top plates' half step show which stage lags.
    """
    if not gain > 0 or not math.isfinite(gain):
        raise SettlingError(f"no usable preamp gain ({gain})")
    lsb = lsb_v(vref)
    trial_lsb = abs(final - MSB_TRIAL)
    attenuation = (step["top_v"] - step["top_trial_v"]) / (math.copysign(trial_lsb, final - MSB_TRIAL) * lsb)
    if not attenuation > 0:
        raise SettlingError(f"the top plates moved against the DAC step (attenuation {attenuation:.3f})")

    # errors at the converter input, at the edge and 4 ns before it
    def error(name, scale):
        return (step[name] - settled[name]) / scale / lsb / attenuation

    preamp, preamp_early = error("preamp_v", gain), error("preamp_early_v", gain)
    top, top_early = error("top_v", 1.0), error("top_early_v", 1.0)
    return {"error_lsb": preamp, "preamp_lsb": preamp * attenuation, "attenuation": attenuation,
            "early_error_lsb": preamp_early, "preamp_tau_ns": decay_ns(preamp_early, preamp),
            "top_error_lsb": top, "top_tau_ns": decay_ns(top_early, top), "half_step_ns": step["half_step_ns"]}


def worst(results, name="error_lsb"):
    """The key and value with the greatest magnitude of one figure."""
    if not results:
        raise SettlingError("nothing was measured")
    key = max(results, key=lambda each: abs(results[each][name]))
    return key, results[key][name]


def judge(figures_):
    """The errors that miss a tenth of an LSB."""
    error = figures_["error_lsb"]
    if not math.isfinite(error):
        return [f"error_lsb {error}"]
    return [f"error_lsb {error:.4f} (|x| <= {SETTLE_LSB})"] if abs(error) > SETTLE_LSB else []


def table(results, finals=FINAL_WORDS):
    """The errors at the converter input as a table of corners by step."""
    corners = list(dict.fromkeys(corner for corner, _ in results))
    rows = ["| corner | " + " | ".join(f"{MSB_TRIAL} to {final} (LSB)" for final in finals) + " |",
            "|---|" + "---|" * len(finals)]
    for corner in corners:
        rows.append(f"| {corner} | " + " | ".join(f"{results[(corner, final)]['error_lsb']:+.4f}" for final in finals)
                    + " |")
    return "\n".join(rows)


# study

def run_case(corner, case, wired, folder, max_step=MAX_STEP):
    begin = time.monotonic()
    values = require(run(deck(corner, case, wired, max_step), folder=folder), case)
    return values, time.monotonic() - begin


def study(corners, netlist=EXTRACTED, runs=RUNS, log=print, workers=WORKERS, finals=FINAL_WORDS, max_step=MAX_STEP):
    """Referred settling errors keyed by (corner name, final word), and the seconds of every run
    keyed by (corner name, case name)."""
    sizing = load_sizing()
    jobs = [(corner, case) for corner in corners for case in cases(finals)]

    # Read the netlist once, so that a new extraction written during the study cannot mix into it.
    text, digest = read_core(netlist)
    wired = core(text, sizing, netlist)
    log(f"settling: {len(jobs)} runs of {netlist} (md5 {digest}) on {workers} workers")

    def one(job):
        corner, case = job
        values, seconds = run_case(corner, case, wired, Path(runs) / f"{corner.name}_{case.name}", max_step)
        log(f"settling: {corner.name} {case.name} ({seconds:.0f} s): preamp {values['preamp_v'] * 1e3:.3f} mV, "
            f"top plates {values['top_v'] * 1e3:.3f} mV, at the trial {values['top_trial_v'] * 1e3:.2f} mV")
        return values, seconds

    with ThreadPoolExecutor(workers) as pool:
        measured = dict(zip([(corner.name, case.name) for corner, case in jobs], pool.map(one, jobs)))
    results = {}
    for corner in corners:
        gain = sizing["comparator_figures"]["preamp"][corner.name]["gain"]
        for final in finals:
            step, settled = (measured[(corner.name, Case(final, stepped).name)][0] for stepped in (True, False))
            figures_ = referred(step, settled, final, gain, corner.params["vref"])
            results[(corner.name, final)] = figures_
            log(f"settling: {corner.name} {MSB_TRIAL} to {final}: {figures_['error_lsb']:+.4f} LSB at the converter "
                f"input ({figures_['preamp_lsb']:+.4f} LSB at the preamp input, attenuation "
                f"{figures_['attenuation']:.3f}), {figures_['early_error_lsb']:+.4f} LSB 4 ns earlier "
                f"(tau {figures_['preamp_tau_ns']:.2f} ns); top plates {figures_['top_error_lsb']:+.4f} LSB "
                f"(tau {figures_['top_tau_ns']:.2f} ns), half their step {figures_['half_step_ns']:.2f} ns "
                "after the register edge")
    seconds = {key: took for key, (_, took) in measured.items()}
    return results, seconds


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--netlist", default=str(EXTRACTED), help="adc_core netlist, extracted or schematic")
    chosen = parser.add_mutually_exclusive_group()
    chosen.add_argument("--corners", nargs="*", default=list(CORNER_NAMES),
                        help=f"corners and crossings, {' '.join(CORNER_NAMES)} if not given")
    chosen.add_argument("--crossings", action="store_true", help=f"the crossings {' '.join(CROSSING_NAMES)}")
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--runs", default=str(RUNS), help="folder of the decks and logs")
    parser.add_argument("--max-step", default=MAX_STEP, help="largest transient step, such as 20p")
    args = parser.parse_args(argv)
    if args.crossings:
        args.corners = list(CROSSING_NAMES)
    every = {**CORNERS, **CROSSINGS}
    unknown = [name for name in args.corners if name not in every]
    if unknown or not args.corners:
        parser.error(f"unknown corner: {', '.join(unknown)}" if unknown else "no corner given")
    try:
        results, seconds = study([every[name] for name in args.corners], args.netlist, args.runs,
                                 workers=args.workers, max_step=args.max_step)
    except (FileNotFoundError, SettlingError, SimulationError) as error:
        print(f"settling: {error}")
        return 1

    # table, misses and the worst case
    print(f"settling: {len(seconds)} runs, {sum(seconds.values()):.0f} s of ngspice in all, "
          f"{max(seconds.values()):.0f} s the longest")
    print(table(results))
    missed = {key: judge(value) for key, value in results.items()}
    for (corner, final), rows in missed.items():
        if rows:
            print(f"settling: {corner} {MSB_TRIAL} to {final} misses {', '.join(rows)}")
    key, value = worst(results)
    print(f"settling: worst {value:+.4f} LSB at {key[0]}, {MSB_TRIAL} to {key[1]}")
    return 1 if any(missed.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
