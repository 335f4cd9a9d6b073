"""Schematic build"""

import sys

from codara import ROOT
from codara.schematic import benches
from codara.schematic.xschem import check_netlist, generate, netlist


def log(text):
    print(text, flush=True)


def main(steps):
    # write schematics and symbols
    if "schematics" in steps:
        for path in generate() + benches.generate():
            log(f"schematic: wrote {path.relative_to(ROOT)}")

    # netlist and compare with the table
    if "netlist" in steps:
        try:
            path = netlist(log=log)
        except RuntimeError as error:
            log(f"schematic: {error}")
            return 1
        log(f"schematic: wrote {path.relative_to(ROOT)}")
        problems = check_netlist(path)
        for problem in problems:
            log(f"schematic: {problem}")
        if problems:
            log(f"schematic: {len(problems)} differences between the netlist and the circuit table")
            return 1
        log("schematic: netlist agrees with the circuit table")

        # testbench decks
        try:
            decks = benches.netlist(log=log)
        except RuntimeError as error:
            log(f"bench: {error}")
            return 1
        for path in decks:
            log(f"bench: wrote {path.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:] or ["schematics", "netlist"]))
