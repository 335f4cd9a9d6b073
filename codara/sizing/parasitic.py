"""Bridge node parasitic"""

import argparse
import hashlib
import json
import re
import sys
from collections import defaultdict
from pathlib import Path

from codara import ROOT
from codara.sizing import cdac

NETLIST = ROOT / "build" / "extracted" / "adc_core.spice"
REPORT = ROOT / "design" / "cdac_parasitic.json"
GENERATOR = "python3 -m codara.sizing.parasitic (codara/sizing/parasitic.py)"
SIDES = ("p", "n")
# bridge node of each side as the extraction of each cell names it
BRIDGES = {"adc_core": "xcdac_bridge_{side}", "cdac": "bridge_{side}"}
BRIDGE = BRIDGES["adc_core"]
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}
VALUE = re.compile(rf"['\"{{]?({cdac.NUMBER})(meg|[tgkmunpfa]?)(f?)['\"}}]?", re.I)
KEYWORD = re.compile(r"(\w+)=(\S+)")
IGNORED_CARDS = (".global", ".option", ".options", ".param", ".title")


def value(word):
    """A SPICE number with an optional scale suffix and farad unit, such as 1.23f, 4e-15 or 2.5pF."""
    found = VALUE.fullmatch(word)
    if not found:
        raise ValueError(f"cannot read the value '{word}'")
    return float(found[1]) * SCALES[found[2].lower()]


def logical_lines(text):
    """Lines with their + continuations joined and comments dropped, each with its first line number."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.sub(r"(;|\s\$).*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"line {number}: a continuation with no line before it")
            lines[-1][1] += " " + line[1:].strip()
            continue
        lines.append([number, line])
    return [(number, re.sub(r"\s*=\s*", "=", line)) for number, line in lines]


def parse(text):
    """Capacitors and resistors as (net, net, value) and devices as (model, nets, parameters) of a flat netlist."""
    capacitors, devices, resistors = [], [], []
    subcircuits, inside, ended = 0, False, False
    for number, line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if ended:
            raise ValueError(f"line {number}: text after .end")

        # read the dot cards
        if head.startswith("."):
            if head == ".subckt":
                if inside or subcircuits:
                    raise ValueError(f"line {number}: a second subcircuit, so the netlist is not flat")
                if capacitors or devices or resistors:
                    raise ValueError(f"line {number}: elements outside the subcircuit")
                inside, subcircuits = True, subcircuits + 1
            elif head == ".ends":
                if not inside:
                    raise ValueError(f"line {number}: .ends with no .subckt")
                inside = False
            elif head == ".end":
                ended = True
            elif head not in IGNORED_CARDS:
                raise ValueError(f"line {number}: cannot read the card '{line[:60]}'")
            continue
        if subcircuits and not inside:
            raise ValueError(f"line {number}: an element outside the subcircuit")

        # read the elements
        try:
            kind = head[0]
            nets = [word.lower() for word in words[1:3]]
            if kind == "c" and len(words) >= 4 and re.match(r"[a-z_]\w*$", words[3], re.I):
                devices.append(device(words))
            elif kind == "c":
                capacitors.append((*nets, capacitor_value(words)))
            elif kind == "r" and len(words) == 4:
                resistors.append((*nets, value(words[3])))
            elif kind == "x":
                devices.append(device(words))
            elif kind in "md" and len(words) >= 4:
                model = next(word for word in reversed(words) if "=" not in word)
                devices.append((model.lower(), [word.lower() for word in words[1:words.index(model)]], {}))
            else:
                raise ValueError("not an element that an extracted netlist holds")
        except (ValueError, IndexError, StopIteration) as error:
            raise ValueError(f"line {number}: cannot read '{line[:80]}': {error}") from None
    if inside:
        raise ValueError("the subcircuit has no .ends")
    return capacitors, devices, resistors


def capacitor_value(words):
    """Value of a plain capacitor line, as a bare value or c=, with an optional m= multiplier."""
    if len(words) < 4:
        raise ValueError("a capacitor needs two nets and a value")
    farads, multiplier = None, 1.0
    for word in words[3:]:
        keyword = KEYWORD.fullmatch(word)
        if keyword and keyword[1].lower() == "c" and farads is None:
            farads = value(keyword[2])
        elif keyword and keyword[1].lower() == "m":
            multiplier = value(keyword[2])
        elif not keyword and farads is None:
            farads = value(word)
        else:
            raise ValueError(f"unexpected '{word}'")
    if farads is None:
        raise ValueError("no value")
    return farads * multiplier


def device(words):
    """A subcircuit device as (model, nets, parameters)."""
    plain = [index for index, word in enumerate(words) if index and not KEYWORD.fullmatch(word)]
    if len(plain) < 2:
        raise ValueError("a device needs nets and a model")
    model = words[plain[-1]].lower()
    if plain != list(range(1, plain[-1] + 1)):
        raise ValueError("parameters before the model")
    if not model.startswith("sky130_fd_pr__"):
        raise ValueError(f"'{model}' is not a kit device, so the netlist is not flat")
    parameters = {}
    for word in words[plain[-1] + 1:]:
        name, text = KEYWORD.fullmatch(word).groups()
        parameters[name.lower()] = text
    return model, [word.lower() for word in words[1:plain[-1]]], parameters


def bridge_names(text):
    """The bridge node pattern of the one subcircuit of a netlist, from the cell's name."""
    names = re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I)
    if len(names) != 1 or names[0].lower() not in BRIDGES:
        raise ValueError(f"subcircuits {names}, where one of {', '.join(BRIDGES)} is expected")
    return BRIDGES[names[0].lower()]


def side_nets(side, bridge=BRIDGE):
    return {
        "bridge": bridge.format(side=side),
        "top": f"top_{side}",
        "plates": {f"bottom_{side}{bit}" for bit in range(len(cdac.LSB_UNITS))} | {f"dummy_{side}"},
    }


def side_figures(side, capacitors, devices, resistors, bridge=BRIDGE):
    """C_p of one side's bridge node and the terms left out of it, in F."""
    nets = side_nets(side, bridge)
    bridge = nets["bridge"]
    mims = [nodes for model, nodes, _ in devices if bridge in nodes]
    if not mims and not any(bridge in pair[:2] for pair in capacitors):
        raise ValueError(f"no net {bridge} in the netlist")
    others = [model for model, nodes, _ in devices if bridge in nodes and cdac.MODEL not in model]
    if others or not mims:
        raise ValueError(f"{bridge} reaches {others or 'no MIM'}, where only MIM capacitors may touch it")
    if any(bridge in pair[:2] for pair in resistors):
        raise ValueError(f"{bridge} is split by resistors, so its capacitance is not one node's")

    # sort the capacitors on the bridge net
    parasitic, excluded, by_net = 0.0, {"lsb_plates": 0.0, "top_plate": 0.0}, defaultdict(float)
    for first, second, farads in capacitors:
        if bridge not in (first, second) or first == second:
            continue
        other = second if first == bridge else first
        if other in nets["plates"]:
            excluded["lsb_plates"] += farads
        elif other == nets["top"]:
            excluded["top_plate"] += farads
        else:
            parasitic += farads
            by_net[other] += farads
    return {"c_p": parasitic, "excluded": excluded, "by_net": dict(by_net), "mims": len(mims)}


def pair_capacitance(capacitors, devices, nominal):
    """Capacitance between every two nets, each MIM at its nominal model value, in F."""
    pairs = defaultdict(float)
    for first, second, farads in capacitors:
        if first != second:
            pairs[frozenset((first, second))] += farads
    for model, nodes, parameters in devices:
        if cdac.MODEL not in model or nodes[0] == nodes[1]:
            continue
        if "w" not in parameters or "l" not in parameters:
            raise ValueError(f"a MIM between {nodes[0]} and {nodes[1]} has no w or l")
        count = value(parameters.get("mult", "1")) * value(parameters.get("m", "1"))
        farads = cdac.capacitance(value(parameters["w"]), value(parameters["l"]), nominal)
        pairs[frozenset(nodes[:2])] += count * farads
    return pairs


def top_plate_charge(pairs, side, nets, bridge=BRIDGE):
    """Differential charge on the top plates for one volt on the given bottom plates of one side, in F.

    Each bottom plate reaches the top plates directly and through both bridge nodes, which swing by
    their share of the node's total capacitance. Charge on the other side's top plate counts against.
    """
    other = SIDES[1 - SIDES.index(side)]
    own, far = f"top_{side}", f"top_{other}"

    def between(first, second):
        return pairs.get(frozenset((first, second)), 0.0)

    charge = 0.0
    for net in nets:
        charge += between(net, own) - between(net, far)
        for node in (bridge.format(side=side), bridge.format(side=other)):
            total = sum(farads for key, farads in pairs.items() if node in key)
            if total <= 0:
                raise ValueError(f"no capacitance on {node}")
            charge += between(net, node) / total * (between(node, own) - between(node, far))
    return charge


def bridge_error(pairs, bridge=BRIDGE):
    """Error of an LSB unit's weight against 1/32 of an MSB unit's, over both sides of the differential DAC."""
    lsb_bits = range(len(cdac.LSB_UNITS))
    msb_bits = range(len(cdac.LSB_UNITS), cdac.BITS)
    lsb = sum(top_plate_charge(pairs, side, [f"bottom_{side}{bit}" for bit in lsb_bits], bridge) for side in SIDES)
    msb = sum(top_plate_charge(pairs, side, [f"bottom_{side}{bit}" for bit in msb_bits], bridge) for side in SIDES)
    if msb <= 0:
        raise ValueError("the MSB arrays put no charge on the top plates")
    return cdac.lsb_units() * lsb / msb - 1


def drawn_plates(devices, nominal, bridge=BRIDGE):
    """Nominal unit and bridge capacitance as drawn, in F, from the MIMs on the top plates."""
    bridge_pair = {bridge.format(side="p"), "top_p"}
    units, bridges = set(), set()
    for model, nodes, parameters in devices:
        if cdac.MODEL not in model:
            continue
        farads = cdac.capacitance(value(parameters["w"]), value(parameters["l"]), nominal)
        if set(nodes[:2]) == bridge_pair:
            bridges.add(round(farads, 21))
        elif "top_p" in nodes[:2]:
            units.add(round(farads, 21))
    if len(units) != 1 or len(bridges) != 1:
        raise ValueError(f"{len(units)} unit sizes and {len(bridges)} bridge sizes on top_p, one each expected")
    halves = sum(1 for model, nodes, _ in devices if cdac.MODEL in model and set(nodes[:2]) == bridge_pair)
    return units.pop(), halves * bridges.pop()


def equivalent_c_p(error, unit, bridge):
    """C_p that gives the schematic the same bridge error: Cb / (32 Cu + C_p + Cb) = (1 + e) / 32."""
    return cdac.lsb_units() * bridge / (1 + error) - cdac.lsb_units() * unit - bridge


def figures(netlist=NETLIST, unit=None, nominal=None):
    """C_p of both bridge nodes of an extracted core (or cdac) netlist, and the C_p that stands for the
    whole extracted view, in fF and in units."""
    path = Path(netlist)
    text = path.read_text()
    capacitors, devices, resistors = parse(text)
    bridge = bridge_names(text)
    nominal = nominal or cdac.read_kit()["corners"]["nom"]
    unit = unit or cdac.chosen_unit()[1]
    sides = {}
    for side in SIDES:
        found = side_figures(side, capacitors, devices, resistors, bridge)
        sides[side] = {
            "c_p_fF": round(found["c_p"] * 1e15, 4),
            "c_p_units": round(found["c_p"] / unit, 4),
            "excluded_fF": {name: round(farads * 1e15, 4) for name, farads in found["excluded"].items()},
            "by_net_fF": {net: round(farads * 1e15, 4) for net, farads in sorted(found["by_net"].items())},
            "mim_count": found["mims"],
        }
    larger = max(SIDES, key=lambda side: sides[side]["c_p_fF"])

    # fold the plate terms and the couplings to the top plates into one C_p
    pairs = pair_capacitance(capacitors, devices, nominal)
    error = bridge_error(pairs, bridge)
    drawn_unit, drawn_bridge = drawn_plates(devices, nominal, bridge)
    equivalent = equivalent_c_p(error, drawn_unit, drawn_bridge)
    shown = path.resolve().relative_to(ROOT) if path.resolve().is_relative_to(ROOT) else path.resolve()
    return {
        "generated_by": GENERATOR,
        "netlist": str(shown),
        "netlist_sha256": hashlib.sha256(path.read_bytes()).hexdigest(),
        "unit_fF": round(unit * 1e15, 4),
        "bridges": {side: bridge.format(side=side) for side in SIDES},
        "sides": sides,
        "c_p_wiring_fF": sides[larger]["c_p_fF"],
        "c_p_wiring_side": larger,
        "drawn_fF": {"unit": round(drawn_unit * 1e15, 4), "bridge": round(drawn_bridge * 1e15, 4)},
        "bridge_error_pct": round(error * 100, 4),
        "c_p_fF": round(equivalent * 1e15, 4),
        "c_p_units": round(equivalent / unit, 4),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m codara.sizing.parasitic")
    parser.add_argument("netlist", nargs="?", default=str(NETLIST), help="extracted adc_core netlist")
    parser.add_argument("--output", default=str(REPORT), help="report to write (default design/cdac_parasitic.json)")
    args = parser.parse_args(argv)
    print(f"parasitic: reading {args.netlist}", flush=True)
    found = figures(args.netlist)
    for side, values in found["sides"].items():
        print(f"parasitic: {found['bridges'][side]} wiring {values['c_p_fF']:.2f} fF "
              f"({values['c_p_units']:.3f} units), "
              f"left out {values['excluded_fF']}")
    print(f"parasitic: bridge error {found['bridge_error_pct']:+.3f} % with the drawn bridge, "
          f"which a C_p of {found['c_p_fF']:.2f} fF ({found['c_p_units']:.3f} units) gives the schematic")
    Path(args.output).write_text(json.dumps(found, indent=2) + "\n")
    print(f"parasitic: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
