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

NETLIST = ROOT / "build" / "extracted" / "cdac.spice"
REPORT = ROOT / "design" / "cdac_parasitic.json"
GENERATOR = "python3 -m codara.sizing.parasitic (codara/sizing/parasitic.py)"
SIDES = ("p", "n")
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


def side_nets(side):
    return {
        "bridge": f"bridge_{side}",
        "top": f"top_{side}",
        "plates": {f"bottom_{side}{bit}" for bit in range(len(cdac.LSB_UNITS))} | {f"dummy_{side}"},
    }


def side_figures(side, capacitors, devices, resistors):
    """C_p of one side's bridge node and the terms left out of it, in F."""
    nets = side_nets(side)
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


def figures(netlist=NETLIST, unit=None):
    """C_p of both bridge nodes of an extracted cdac netlist, in fF and in units."""
    path = Path(netlist)
    text = path.read_text()
    capacitors, devices, resistors = parse(text)
    unit = unit or cdac.chosen_unit()[1]
    sides = {}
    for side in SIDES:
        found = side_figures(side, capacitors, devices, resistors)
        sides[side] = {
            "c_p_fF": round(found["c_p"] * 1e15, 4),
            "c_p_units": round(found["c_p"] / unit, 4),
            "excluded_fF": {name: round(farads * 1e15, 4) for name, farads in found["excluded"].items()},
            "by_net_fF": {net: round(farads * 1e15, 4) for net, farads in sorted(found["by_net"].items())},
            "mim_count": found["mims"],
        }
    larger = max(SIDES, key=lambda side: sides[side]["c_p_fF"])
    shown = path.resolve().relative_to(ROOT) if path.resolve().is_relative_to(ROOT) else path.resolve()
    return {
        "generated_by": GENERATOR,
        "netlist": str(shown),
        "netlist_sha256": hashlib.sha256(path.read_bytes()).hexdigest(),
        "unit_fF": round(unit * 1e15, 4),
        "sides": sides,
        "c_p_fF": sides[larger]["c_p_fF"],
        "c_p_units": sides[larger]["c_p_units"],
        "c_p_side": larger,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m codara.sizing.parasitic")
    parser.add_argument("netlist", nargs="?", default=str(NETLIST), help="extracted cdac netlist")
    parser.add_argument("--output", default=str(REPORT), help="report to write (default design/cdac_parasitic.json)")
    args = parser.parse_args(argv)
    print(f"parasitic: reading {args.netlist}", flush=True)
    found = figures(args.netlist)
    for side, values in found["sides"].items():
        print(f"parasitic: bridge_{side} C_p {values['c_p_fF']:.2f} fF ({values['c_p_units']:.3f} units), "
              f"left out {values['excluded_fF']}")
    Path(args.output).write_text(json.dumps(found, indent=2) + "\n")
    print(f"parasitic: wrote {args.output}, C_p {found['c_p_fF']:.2f} fF from side {found['c_p_side']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
