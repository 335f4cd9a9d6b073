"""Comparator testbench schematics"""

import re
from pathlib import Path

from codara import ROOT
from codara.schematic.xschem import FOLDER, run_xschem

OUTPUT = ROOT / "build" / "benches"
BENCHES = ("comparator_noise", "comparator_offset", "comparator_speed")


def unescape(text):
    return re.sub(r"\\(.)", r"\1", text, flags=re.S)


def control(name, folder=FOLDER):
    """The .control block of a drawn testbench, as ngspice reads it."""
    path = Path(folder) / f"{name}.sch"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    blocks = re.findall(r'^C \{code_shown\.sym\} [^{]*\{name=control [^"]*value="((?:[^"\\]|\\.)*)"\}', path.read_text(),
                        re.M | re.S)
    if len(blocks) != 1:
        raise ValueError(f"{path.name} holds {len(blocks)} control blocks, one expected")
    text = unescape(blocks[0])
    if not (text.startswith(".control\n") and text.rstrip().endswith(".endc")):
        raise ValueError(f"the control block of {path.name} does not run from .control to .endc")
    return text


def netlist(folder=FOLDER, output=OUTPUT, log=print):
    """Netlist every testbench into a plain ngspice deck, return the paths."""
    decks = []
    for name in BENCHES:
        log(f"bench: netlisting {name}")
        path = run_xschem(Path(folder) / f"{name}.sch", output, f"{name}.spice", "set top_is_subckt 0;", log=log)
        text = path.read_text()
        if "IS MISSING" in text or ".control" not in text:
            raise RuntimeError(f"{name}: the netlist lacks a symbol or its analysis")
        decks.append(path)
    return decks
