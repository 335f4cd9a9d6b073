"""DAC weights at balance"""

import re
from pathlib import Path

from codara.analysis.sar import BITS, Weights
from codara.blocks.cdac import PORTS, SIDES
from codara.schematic.benches import control as bench_control

FREQUENCY = "1meg"
BIAS_OHMS = "1e12"
COMPARATOR_PORTS = "inp inn latch ibias outp outn vdd vss"


class BenchError(RuntimeError):
    pass


def expose_bridges(netlist):
    """The cdac subcircuit with its two bridge nodes added to its ports, so that the bench can bias them."""
    lines = netlist.splitlines()
    starts = [index for index, line in enumerate(lines) if re.match(r"\.subckt\s+cdac\s", line, re.I)]
    if len(starts) != 1:
        raise BenchError(f"{len(starts)} cdac subcircuits in the netlist, one expected")
    end = starts[0]
    while end + 1 < len(lines) and lines[end + 1].startswith("+"):
        end += 1
    ports = " ".join(line.lstrip("+").strip() for line in lines[starts[0]:end + 1]).split()[2:]
    if tuple(port.lower() for port in ports) != PORTS:
        raise BenchError(f"the cdac ports differ from the circuit table: {' '.join(ports)}")
    body = "\n".join(lines[end + 1:])
    for side in SIDES:
        if not re.search(rf"\sbridge_{side}\s", body):
            raise BenchError(f"no net bridge_{side} inside the cdac subcircuit")
    lines[end] += " bridge_p bridge_n"
    return "\n".join(lines) + "\n"


def has_wiring(netlist):
    """True when the cdac holds capacitor cards of its own beside the MIMs, as an extraction does."""
    return re.search(r"^C\S*\s", netlist, re.M | re.I) is not None


def words():
    """The analyses in order: no bit, each bit alone, and the input."""
    return ["empty"] + [f"bit{bit}" for bit in range(BITS)] + ["input"]


def drives(word):
    """AC magnitude of every bottom-plate source for one analysis."""
    levels = {}
    for bit in range(BITS):
        alone = word == f"bit{bit}"
        levels[f"p{bit}"] = 1 if alone else 0
        levels[f"n{bit}"] = 0 if alone else 1
    levels["dp"] = levels["dn"] = 0
    if word == "input":
        levels = {name: (1 if name.startswith(("p", "dp")) else -1) for name in levels}
    return levels


def deck(header, netlist, comparator, bridge_fF=0.0):
    """One ngspice deck: the preamp's noise as the comparator_noise bench measures it, then the
    twelve analyses with the comparator on the top plates and every floating node at vcm."""
    nets = {f"{side}{bit}": f"bottom_{side}{bit}" for side in SIDES for bit in range(BITS)}
    nets.update({"dp": "dummy_p", "dn": "dummy_n"})
    lines = [
        "* linearity weights",
        f".include {header}",
        expose_bridges(Path(netlist).read_text()),
        Path(comparator).read_text(),
        "vdd vdd 0 {vdd}",
        "vcm cm 0 {vcm}",
        "",
        "* DAC under test, its top plates on the comparator and its floating nodes held at vcm",
        "xdac top_p top_n " + " ".join(nets[key] for key in _order()) + " 0 bridge_p bridge_n cdac",
        "xcmp top_n top_p hold bias_cmp cmp_p cmp_n vdd 0 comparator",
        "vhold hold 0 0",
        "ibias_cmp vdd bias_cmp 10u",
    ]
    for node in ("top_p", "top_n", "bridge_p", "bridge_n"):
        lines.append(f"rbias_{node} {node} cm {BIAS_OHMS}")
    if bridge_fF:
        lines.append("* bridge node wiring that a schematic lacks, from the sizing")
        for side in SIDES:
            lines.append(f"cwiring_{side} bridge_{side} 0 {bridge_fF}f")
    for key in _order():
        lines.append(f"v{key} {nets[key]} 0 dc 0 ac 0")

    # comparator alone, as in the comparator_noise bench
    lines += [
        "",
        "xdut inp inn latch ibias outp outn vdd 0 comparator",
        "ibias vdd ibias 10u",
        "cloadp outp 0 10f",
        "cloadn outn 0 10f",
        "vinp inp cm dc 0 ac 0.5",
        "vinn inn cm dc 0 ac -0.5",
        "vlatch latch 0 0",
        "",
    ]

    # noise first, then every word with the comparator's input sources silent
    control = bench_control("comparator_noise").replace(".endc", "").rstrip() + "\nset numdgt=12\nalter vinp acmag = 0\nalter vinn acmag = 0\n"
    previous = {key: 0 for key in _order()}
    for word in words():
        levels = drives(word)
        for key in _order():
            if levels[key] != previous[key]:
                control += f"alter v{key} acmag = {levels[key]}\n"
        previous = levels
        control += f"ac lin 1 {FREQUENCY} {FREQUENCY}\n"
        control += f"let top_p_{word} = real(v(top_p))\nlet top_n_{word} = real(v(top_n))\n"
        control += f"print top_p_{word} top_n_{word}\n"
    control += ".endc\n"
    return "\n".join(lines) + control + ".end\n"


def _order():
    """Bottom-plate sources in the order of the cdac's ports."""
    return [key for side in SIDES for key in [f"{side}{bit}" for bit in range(BITS)] + [f"d{side}"]]


def weights(values, vref):
    """Weights from the printed top-plate responses of the twelve analyses."""
    missing = [word for word in words() for node in ("top_p", "top_n") if f"{node}_{word}" not in values]
    if missing:
        raise BenchError(f"responses missing from the run: {', '.join(sorted(set(missing)))}")
    differential = {word: values[f"top_p_{word}"] - values[f"top_n_{word}"] for word in words()}
    bits = tuple(differential[f"bit{bit}"] - differential["empty"] for bit in range(BITS))
    return Weights(vref, bits, differential["empty"], values["top_p_input"], -values["top_n_input"])
