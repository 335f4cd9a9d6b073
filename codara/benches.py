"""Testbench decks with the kit's models"""

import re
from pathlib import Path

from codara import ROOT
from codara.spice import header

DECKS = ROOT / "build" / "benches"


def deck(name, corner, seed=None, control=None, netlist=None, folder=DECKS):
    """A netlisted testbench with the models of one corner.

    control replaces the analysis, and netlist (a file holding the cells, such as an extracted
    comparator) replaces the subcircuits that xschem wrote into the deck.
    """
    path = Path(folder) / f"{name}.spice"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; run make netlists")
    title, body = path.read_text().split("\n", 1)
    if control is not None:
        start, end = body.index(".control"), body.index(".endc") + len(".endc")
        body = body[:start] + control + body[end:]
    if netlist is not None:
        cells = Path(netlist).read_text()
        if not re.search(r"^\.subckt\s", cells, re.M | re.I):
            raise ValueError(f"{netlist} holds no subcircuit")
        body = re.sub(r"^\.subckt\s.*?^\.ends\b.*?$", "", body, flags=re.M | re.S | re.I)
        body = re.sub(r"^\.end\s*$", "", body, flags=re.M | re.I).rstrip() + "\n" + cells + "\n.end\n"
    return f"{title}\n{header(corner, seed)}{body}"
