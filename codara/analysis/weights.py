"""DAC weights at balance"""

import re
from pathlib import Path

from codara.analysis.sar import BITS, MSB_TRIAL, Weights
from codara.blocks.adc_core import PORTS as CORE_TABLE_PORTS
from codara.blocks.cdac import PORTS, SIDES
from codara.schematic.benches import control as bench_control

FREQUENCY = "1meg"
# An inductor holds each floating node at vcm. It carries the top-plate switches' leakage at the
# operating point, where 1 Tohm resistors left the top plates at 0.45 V at tt with the extracted
# top_switch, and it is open and noiseless at the frequencies of the analyses.
HOLD_HENRY = "1e6"
BIAS_A = "10u"
LOAD_FF = 10
COMPARATOR_PORTS = "inp inn latch ibias outp outn vdd vss"
CORE_PORTS = CORE_TABLE_PORTS

# nets that the bench biases and probes inside adc_core, as a flat netlist names them, and the
# names the deck gives them outside
INNER_NETS = {"top_p": "top_p", "top_n": "top_n", "xcdac_bridge_p": "bridge_p", "xcdac_bridge_n": "bridge_n",
              "xcomparator_pre_p": "pre_p", "xcomparator_pre_n": "pre_n"}


class BenchError(RuntimeError):
    pass


def _card_end(lines, start):
    """Index of the last line of the card that begins at start."""
    end = start
    while end + 1 < len(lines) and lines[end + 1].startswith("+"):
        end += 1
    return end


def _words(lines, start, end):
    return " ".join(line.lstrip("+").strip() for line in lines[start:end + 1]).split()


def _cards(lines, start, end):
    """(first line, last line, words) of every element card from start up to end."""
    index = start
    while index < end:
        last = _card_end(lines, index)
        if lines[index].strip() and not lines[index].startswith(("*", "+")):
            yield index, last, _words(lines, index, last)
        index = last + 1


def _subcircuit(lines, name):
    """(first line, last line of the header, ports, .ends line) of the one subcircuit of that name."""
    starts = [index for index, line in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(name)}(\s|$)", line, re.I)]
    if len(starts) != 1:
        raise BenchError(f"{len(starts)} {name} subcircuits in the netlist, one expected")
    last = _card_end(lines, starts[0])
    ports = _words(lines, starts[0], last)[2:]
    ends = next((index for index in range(last + 1, len(lines)) if re.match(r"\.ends\b", lines[index], re.I)), None)
    if ends is None:
        raise BenchError(f"the {name} subcircuit has no .ends")
    return starts[0], last, ports, ends


def _inner(lines, cell):
    """Every word of the element cards of a subcircuit, lower case."""
    _, last, _, ends = _subcircuit(lines, cell)
    return {word.lower() for _, _, words in _cards(lines, last + 1, ends) for word in words}


def _expose(netlist, cell, nets, expected):
    """A subcircuit with some of its inner nets added to the end of its ports."""
    lines = netlist.splitlines()
    _, last, ports, _ = _subcircuit(lines, cell)
    if tuple(port.lower() for port in ports) != tuple(expected):
        raise BenchError(f"the {cell} ports differ from the circuit table: {' '.join(ports)}")
    inside = _inner(lines, cell)
    for net in nets:
        if net not in inside:
            raise BenchError(f"no net {net} inside the {cell} subcircuit")
    lines[last] += " " + " ".join(nets)
    return "\n".join(lines) + "\n"


def _extend(netlist, parent, instance, model, nets):
    """The parent subcircuit with more nets on its instance of model, ahead of the model's name."""
    lines = netlist.splitlines()
    if set(nets) & _inner(lines, parent):
        raise BenchError(f"the {parent} subcircuit already holds a net of {' '.join(nets)}")
    _, last, _, ends = _subcircuit(lines, parent)
    found = [card for card in _cards(lines, last + 1, ends) if card[2][0].lower() == instance]
    if len(found) != 1:
        raise BenchError(f"{len(found)} instances {instance} in the {parent} subcircuit, one expected")
    start, end, words = found[0]
    at = max(index for index, word in enumerate(words) if "=" not in word)
    if words[at].lower() != model:
        raise BenchError(f"{instance} is a {words[at]}, not a {model}")
    lines[start:end + 1] = [" ".join(words[:at] + nets + words[at:])]
    return "\n".join(lines) + "\n"


def expose_bridges(netlist):
    """The cdac subcircuit with its two bridge nodes added to its ports, so that the bench can bias them."""
    return _expose(netlist, "cdac", [f"bridge_{side}" for side in SIDES], PORTS)


def is_hierarchical(netlist):
    return re.search(r"^\.subckt\s+cdac\s", netlist, re.M | re.I) is not None


def expose_core(netlist):
    """The adc_core subcircuit with its top plates, bridge nodes and preamp outputs added to its ports.
    In a hierarchical netlist the bridge nodes and preamp outputs come up from the cdac and the comparator."""
    if is_hierarchical(netlist):
        netlist = expose_bridges(netlist)
        netlist = _expose(netlist, "comparator", ["pre_p", "pre_n"], COMPARATOR_PORTS.split())
        for instance, cell, net in (("xcdac", "cdac", "bridge"), ("xcomparator", "comparator", "pre")):
            netlist = _extend(netlist, "adc_core", instance, cell, [f"{instance}_{net}_{side}" for side in SIDES])
    return _expose(netlist, "adc_core", list(INNER_NETS), CORE_PORTS)


def core_has_wiring(netlist):
    """True when capacitor cards reach a bridge node of the core, as in an extraction."""
    lines = netlist.splitlines()
    if is_hierarchical(netlist):
        cell, bridges = "cdac", {f"bridge_{side}" for side in SIDES}
    else:
        cell, bridges = "adc_core", {f"xcdac_bridge_{side}" for side in SIDES}
    _, last, _, ends = _subcircuit(lines, cell)
    return any(words[0][0] in "cC" and bridges & {word.lower() for word in words[1:3]}
               for _, _, words in _cards(lines, last + 1, ends))


def words():
    """The analyses in order: no bit, each bit alone, and the input."""
    return ["empty"] + [f"bit{bit}" for bit in range(BITS)] + ["input"]


def code(word):
    """The DAC word on d[9:0] during one analysis."""
    if word == "empty":
        return 0
    if word == "input":
        return MSB_TRIAL
    if word in words():
        return 1 << int(word[3:])
    raise BenchError(f"no analysis {word}")


def noise_sweep(control=None):
    """Frequency sweep of the first noise analysis of the comparator_noise bench, such as dec 40 10k 10g."""
    control = bench_control("comparator_noise") if control is None else control
    found = re.search(r"^noise\s+v\([^)]*\)\s+\S+\s+(dec\s+\d+\s+\S+\s+\S+)\s*$", control, re.M | re.I)
    if not found:
        raise BenchError("the comparator_noise bench holds no noise analysis to copy")
    return found[1]


def deck(header, netlist, vdd, bridge_fF=0.0):
    """One ngspice deck on the whole core: the twelve weight analyses with the top plates and bridge
    nodes held at vcm, then the preamp's noise at the MSB trial word."""
    outside = " ".join(INNER_NETS.values())
    lines = [
        "* linearity weights",
        f".include {header}",
        expose_core(Path(netlist).read_text()),
        "",
        "* supplies and bias, the input at vcm and every control low",
        "vdd vdd 0 {vdd}",
        "vref vref 0 dc {vref} ac 1",
        "vcm cm 0 {vcm}",
        f"ibias vdd ibias {BIAS_A}",
        "vinp vinp cm dc 0 ac 0",
        "vinn vinn cm dc 0 ac 0",
        "vsample sample 0 0",
        "vsample_top sample_top 0 0",
        "vlatch latch 0 0",
    ]
    lines += [f"vd{bit} d{bit} 0 0" for bit in reversed(range(BITS))]

    # place the core and hold its floating nodes at vcm
    bits = " ".join(f"d{bit}" for bit in reversed(range(BITS)))
    lines += [
        "",
        f"xcore vinp vinn vref cm ibias sample_top sample latch {bits} outp outn vdd 0 {outside} adc_core",
        f"cloadp outp 0 {LOAD_FF}f",
        f"cloadn outn 0 {LOAD_FF}f",
    ]
    for node in ("top_p", "top_n", "bridge_p", "bridge_n"):
        lines.append(f"lhold_{node} {node} cm {HOLD_HENRY}")
    if bridge_fF:
        lines.append("* bridge node wiring that a schematic lacks, from the sizing")
        for side in SIDES:
            lines.append(f"cwiring_{side} bridge_{side} 0 {bridge_fF}f")

    # run one operating point and one ac for each word
    control = [".control", "set numdgt=12"]
    previous = 0
    for word in words():
        if word == "input":
            # take the noise at the MSB trial, where the first decision falls, before the input moves
            control += [f"noise v(pre_p, pre_n) vinp {noise_sweep()}", "let preamp_noise_v = onoise_total",
                        "print preamp_noise_v"]
            control += [f"alter vsample dc = {vdd}", "alter vref acmag = 0", "alter vinp acmag = 1",
                        "alter vinn acmag = -1"]
        for bit in range(BITS):
            if (code(word) ^ previous) >> bit & 1:
                control.append(f"alter vd{bit} dc = {vdd if code(word) >> bit & 1 else 0}")
        previous = code(word)
        control.append(f"ac lin 1 {FREQUENCY} {FREQUENCY}")
        control.append(f"let top_p_{word} = real(v(top_p))")
        control.append(f"let top_n_{word} = real(v(top_n))")
        control.append(f"print top_p_{word} top_n_{word}")

    # take the preamp gain over the top plates from the input analysis
    control += [
        "let preamp_gain = mag(v(pre_p) - v(pre_n)) / mag(v(top_p) - v(top_n))",
        "print preamp_gain",
        ".endc",
        ".end",
    ]
    return "\n".join(lines + control) + "\n"


def noise_mv(values):
    """The preamp's integrated output noise over its gain from the top plates, in mV rms."""
    for name in ("preamp_noise_v", "preamp_gain"):
        if name not in values:
            raise BenchError(f"{name} is missing from the run")
    if not values["preamp_gain"] > 0:
        raise BenchError(f"the preamp gain {values['preamp_gain']} is not positive")
    return 1000 * values["preamp_noise_v"] / values["preamp_gain"]


def weights(values, vref):
    """Weights from the printed top-plate responses of the twelve analyses."""
    missing = [word for word in words() for node in ("top_p", "top_n") if f"{node}_{word}" not in values]
    if missing:
        raise BenchError(f"responses missing from the run: {', '.join(sorted(set(missing)))}")
    differential = {word: values[f"top_p_{word}"] - values[f"top_n_{word}"] for word in words()}
    bits = tuple(differential[f"bit{bit}"] - differential["empty"] for bit in range(BITS))
    return Weights(vref, bits, differential["empty"], values["top_p_input"], -values["top_n_input"])
