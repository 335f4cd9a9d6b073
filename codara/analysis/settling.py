"""Trial settling at the latch edge"""

import argparse
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from codara import ROOT
from codara.analysis.sar import BITS, CODES, MSB_TRIAL
from codara.analysis.weights import COMPARATOR_PORTS, expose_bridges, has_wiring
from codara.blocks.cdac import PORTS, SIDES
from codara.blocks.circuit import load_sizing
from codara.blocks.switches import BIT_GROUPS, DAC_PORTS, DUMMY_PORTS, TOP_PORTS, cell_name
from codara.spice import CORNERS, CROSSINGS, figures, header, pwl, run, toggles

SCHEMATIC = ROOT / "build" / "netlists"
RUNS = ROOT / "build" / "settling"
COMMAND = "python3 -m codara.analysis.settling"
FINAL_WORDS = (768, 256)
SETTLE_LSB = 0.1
WORKERS = 2
BIAS_A = 10e-6
LOAD_FF = 10.0

# conversion timing at 2 MS/s, in ns
EDGE_NS = 0.1
SAMPLE_TOP_NS = (0.0, 109.0)
SAMPLE_NS = (5.0, 114.0)
LATCH_NS = (130.0, 146.0, 162.0)
REGISTER_NS = 1.5
STEP_NS = LATCH_NS[1] + REGISTER_NS
JUDGED_NS = LATCH_NS[2]
TRIAL_NS = LATCH_NS[1]
STOP_NS = JUDGED_NS + 0.5
# A 10 ps step limit, or reltol 1e-4, moves the worst error (512 to 256 at ss_hot) by under 0.001 LSB
TRAN_STEP = "20p"

# comparator nets probed, as the schematic names them
PREAMP_NETS = ("xcmp.pre_p", "xcmp.pre_n")
PRINTED = ("preamp_v", "top_v", "top_trial_v")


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


# netlists

def blocks(text):
    """(name, text) of every subcircuit of a netlist, and whatever lies outside them."""
    found, outside = [], []
    current = None
    for line in text.splitlines():
        opening = re.match(r"\.subckt\s+(\S+)", line, re.I)
        if opening:
            if current:
                raise SettlingError(f"subcircuit {opening[1]} opens inside {current[0]}")
            current = (opening[1].lower(), [line])
            continue
        if current:
            current[1].append(line)
            if re.match(r"\.ends\b", line, re.I):
                found.append((current[0], "\n".join(current[1])))
                current = None
        elif line.strip() and not line.startswith("*") and not re.match(r"\.end\s*$", line, re.I):
            outside.append(line)
    if current:
        raise SettlingError(f"subcircuit {current[0]} is not closed")
    return found, outside


def merge(texts):
    """The subcircuits of several netlists, each once; two different definitions of one name fail."""
    kept = {}
    for source, text in texts:
        found, outside = blocks(text)
        if outside:
            raise SettlingError(f"{source} holds cards outside its subcircuits: {outside[0]}")
        for name, body in found:
            if name in kept and kept[name][1] != body:
                raise SettlingError(f"subcircuit {name} differs between {kept[name][0]} and {source}")
            kept.setdefault(name, (source, body))
    return "\n\n".join(body for _, body in kept.values())


def expected_ports():
    ports_ = {cell_name(group): DAC_PORTS for group in BIT_GROUPS.values()}
    ports_.update({"dac_switch_dummy": DUMMY_PORTS, "top_switch": TOP_PORTS,
                   "comparator": tuple(COMPARATOR_PORTS.split())})
    return ports_


def check_ports(text, name, expected):
    """A subcircuit's ports must be the ones the bench wires, in order."""
    found = re.search(rf"^\.subckt\s+{name}\s+(.*(?:\n\+.*)*)", text, re.M | re.I)
    if not found:
        raise SettlingError(f"no subcircuit {name} in the netlists")
    ports_ = tuple(found[1].replace("\n+", " ").lower().split())
    if ports_ != tuple(expected):
        raise SettlingError(f"the ports of {name} are {' '.join(ports_)}, the bench wires {' '.join(expected)}")


def switch_cells():
    return sorted({cell_name(group) for group in BIT_GROUPS.values()}) + ["dac_switch_dummy", "top_switch"]


@dataclass(frozen=True)
class Netlists:
    cdac: Path
    comparator: Path
    switches: Path

    @classmethod
    def folder(cls, folder, switches=None):
        folder = Path(folder)
        return cls(folder / "cdac.spice", folder / "comparator.spice", Path(switches or folder))

    def paths(self):
        return [self.cdac, self.comparator] + [self.switches / f"{cell}.spice" for cell in switch_cells()]

    def check(self):
        missing = [str(path) for path in self.paths() if not path.is_file()]
        if missing:
            raise FileNotFoundError(f"netlists missing: {', '.join(missing)}; run make netlists")


def core(netlists, sizing):
    """The cdac with its bridge nodes exposed, the 22 DAC switch cells, the two top-plate gates and
    the comparator, wired as the core wires them."""
    netlists.check()
    cdac = netlists.cdac.read_text()
    texts = [(str(netlists.cdac), expose_bridges(cdac)), (str(netlists.comparator), netlists.comparator.read_text())]
    texts += [(str(netlists.switches / f"{cell}.spice"), (netlists.switches / f"{cell}.spice").read_text())
              for cell in switch_cells()]
    merged = merge(texts)
    for name, ports_ in expected_ports().items():
        check_ports(merged, name, ports_)
    lines = [merged, ""]

    # wire each bit's group cell twice, P on the bit and N on its complement, then dummies and top gates
    nets = " ".join("0" if port == "vss" else port for port in PORTS)
    lines.append(f"xdac {nets} bridge_p bridge_n cdac")
    for bit, group in sorted(BIT_GROUPS.items(), reverse=True):
        lines.append(f"xsw_p{bit} vinp d{bit} sample bottom_p{bit} vref vdd 0 {cell_name(group)}")
        lines.append(f"xsw_n{bit} vinn db{bit} sample bottom_n{bit} vref vdd 0 {cell_name(group)}")
    for side in SIDES:
        lines.append(f"xsw_d{side} vin{side} sample dummy_{side} vdd 0 dac_switch_dummy")
        lines.append(f"xtop_{side} top_{side} cm sample_top vdd 0 top_switch")
    # put the comparator on the top plates with its bias sunk from vdd
    lines += ["xcmp top_p top_n latch ibias outp outn vdd 0 comparator",
              f"ibias vdd ibias {BIAS_A:g}",
              f"cloadp outp 0 {LOAD_FF:g}f",
              f"cloadn outn 0 {LOAD_FF:g}f"]

    # A schematic cdac has no wiring on its bridge nodes, so the sizing's C_p stands in for it.
    if not has_wiring(cdac):
        c_p = sizing["cdac"]["c_p_fF"]
        lines += [f"cwiring_{side} bridge_{side} 0 {c_p:g}f" for side in SIDES]
    return "\n".join(lines)


# bench

def bit_source(case, bit, vdd, complement):
    """One bit of the word, or its complement, with the word's change 1.5 ns after latch falls."""
    def level(at_ns):
        value = (case.word(at_ns) >> bit) & 1
        return vdd * (value ^ complement)

    points = [(0.0, level(0.0))]
    if level(0.0) != level(STEP_NS):
        points += [(STEP_NS, level(0.0)), (STEP_NS + EDGE_NS, level(STEP_NS))]
    return pwl(points)


def deck(corner, case, netlists, sizing=None, preamp=PREAMP_NETS):
    sizing = sizing or load_sizing()
    vdd, vref, vcm = corner.params["vdd"], corner.params["vref"], corner.params["vcm"]
    differential = balance_v(case.final, vref)
    lines = [
        f"* settling at the latch edge: {case.name} at {corner.name}",
        header(corner),
        core(netlists, sizing),
        "",
        "* supplies, the input at the final word's balance, the timing and the twenty bits",
        f"vdd vdd 0 {vdd}",
        f"vref vref 0 {vref}",
        f"vcm cm 0 {vcm}",
        f"vinp vinp 0 {vcm + differential / 2:.6g}",
        f"vinn vinn 0 {vcm - differential / 2:.6g}",
        f"vsample_top sample_top 0 {toggles(SAMPLE_TOP_NS, vdd)}",
        f"vsample sample 0 {toggles(SAMPLE_NS, vdd)}",
        f"vlatch latch 0 {toggles(LATCH_NS, vdd)}",
    ]
    for bit in range(BITS):
        lines.append(f"vd{bit} d{bit} 0 {bit_source(case, bit, vdd, 0)}")
        lines.append(f"vdb{bit} db{bit} 0 {bit_source(case, bit, vdd, 1)}")

    # The top plates float until sample_top closes and the bridge nodes never have a DC path.
    lines.append(".ic " + " ".join(f"v({node})={vcm}" for node in ("top_p", "top_n", "bridge_p", "bridge_n")))

    positive, negative = preamp
    control = [
        ".control",
        f"tran {TRAN_STEP} {STOP_NS:.4f}n",
        "set numdgt=12",
        f"let preamp = v({positive}) - v({negative})",
        "let top = v(top_p) - v(top_n)",
        f"meas tran m_preamp find preamp at={JUDGED_NS:.4f}n",
        f"meas tran m_top find top at={JUDGED_NS:.4f}n",
        f"meas tran m_top_trial find top at={TRIAL_NS:.4f}n",
        "let preamp_v = m_preamp",
        "let top_v = m_top",
        "let top_trial_v = m_top_trial",
        "print " + " ".join(PRINTED),
        ".endc",
        ".end",
    ]
    return "\n".join(lines + control) + "\n"


def require(values):
    missing = [name for name in PRINTED if name not in values or not math.isfinite(values[name])]
    if missing:
        raise SettlingError(f"the run printed no {', '.join(missing)}")
    return {name: values[name] for name in PRINTED}


def parse(text):
    """The printed values of one case from an ngspice log; a garbled number fails."""
    try:
        return require(figures(text))
    except ValueError as error:
        raise SettlingError(f"garbled figure in the log: {error}") from None


def referred(step, settled, final, gain, vref):
    """Figures of one final word from its stepped and settled runs.

    error_lsb is the preamp output's distance from its settled value over the preamp gain, in LSB.
    The DAC step of 256 LSB between the trial and the latch edge gives the top plates'
    attenuation, and input_error_lsb refers the error through it to the converter's input.
    """
    if not gain > 0 or not math.isfinite(gain):
        raise SettlingError(f"no usable preamp gain ({gain})")
    lsb = lsb_v(vref)
    error = (step["preamp_v"] - settled["preamp_v"]) / gain / lsb
    trial_lsb = abs(final - MSB_TRIAL)
    attenuation = (step["top_v"] - step["top_trial_v"]) / (math.copysign(trial_lsb, final - MSB_TRIAL) * lsb)
    if not attenuation > 0:
        raise SettlingError(f"the top plates moved against the DAC step (attenuation {attenuation:.3f})")
    return {"error_lsb": error, "top_error_lsb": (step["top_v"] - settled["top_v"]) / lsb,
            "attenuation": attenuation, "input_error_lsb": error / attenuation}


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


def run_case(corner, case, netlists, folder, sizing, preamp=PREAMP_NETS):
    begin = time.monotonic()
    values = require(run(deck(corner, case, netlists, sizing, preamp), folder=folder))
    return values, time.monotonic() - begin


def study(corners, netlists, runs=RUNS, log=print, workers=WORKERS, finals=FINAL_WORDS, preamp=PREAMP_NETS):
    """Referred settling errors keyed by (corner name, final word), and the seconds of every run
    keyed by (corner name, case name). preamp names the two preamp outputs in the netlist."""
    sizing = load_sizing()
    netlists.check()
    jobs = [(corner, case) for corner in corners for case in cases(finals)]

    def one(job):
        corner, case = job
        values, seconds = run_case(corner, case, netlists, Path(runs) / f"{corner.name}_{case.name}", sizing, preamp)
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
            log(f"settling: {corner.name} {MSB_TRIAL} to {final}: {figures_['error_lsb']:+.4f} LSB at the preamp "
                f"input, "
                f"{figures_['input_error_lsb']:+.4f} LSB at the converter input (attenuation "
                f"{figures_['attenuation']:.3f}), {figures_['top_error_lsb']:+.4f} LSB on the top plates")
    seconds = {key: took for key, (_, took) in measured.items()}
    return results, seconds


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--netlists", default=str(SCHEMATIC), help="folder of cdac.spice and comparator.spice")
    parser.add_argument("--switches", default=None, help="folder of the switch cells, the same folder if not given")
    parser.add_argument("--corners", nargs="*", default=["tt", "ss_hot"])
    args = parser.parse_args(argv)
    every = {**CORNERS, **CROSSINGS}
    unknown = [name for name in args.corners if name not in every]
    if unknown:
        parser.error(f"unknown corner: {', '.join(unknown)}")
    netlists = Netlists.folder(args.netlists, args.switches)
    try:
        results, _ = study([every[name] for name in args.corners], netlists)
    except FileNotFoundError as error:
        print(f"settling: {error}")
        return 1
    missed = {key: judge(value) for key, value in results.items()}
    for (corner, final), rows in missed.items():
        if rows:
            print(f"settling: {corner} 512 to {final} misses {', '.join(rows)}")
    key, value = worst(results)
    print(f"settling: worst {value:+.4f} LSB at {key[0]}, 512 to {key[1]}")
    return 1 if any(missed.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
