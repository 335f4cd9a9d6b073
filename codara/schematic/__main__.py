"""Schematic build"""

import sys

from codara import ROOT
from codara.blocks.cdac import cdac
from codara.schematic import benches, drawn
from codara.schematic.xschem import check_netlist, generate_cdac, netlist


def log(text):
    print(text, flush=True)


def main(steps):
    # size the drawn schematics and write the cdac array
    if "schematics" in steps:
        try:
            changed = drawn.update()
        except drawn.SizeError as error:
            log(f"schematic: {error}")
            return 1
        for path in changed:
            log(f"schematic: resized {path.relative_to(ROOT)}")
        log(f"schematic: {len(drawn.CELLS) - len(changed)} drawn schematics already in step with the sizing")
        for path in generate_cdac():
            log(f"schematic: wrote {path.relative_to(ROOT)}")

    # netlist and compare with the table
    if "netlist" in steps:
        for cell, table in (("comparator", None), ("cdac", cdac)):
            try:
                path = netlist(log=log, cell=cell)
            except RuntimeError as error:
                log(f"schematic: {error}")
                return 1
            log(f"schematic: wrote {path.relative_to(ROOT)}")
            problems = check_netlist(path, table() if table else None)
            for problem in problems:
                log(f"schematic: {problem}")
            if problems:
                log(f"schematic: {len(problems)} differences between the {cell} netlist and the circuit table")
                return 1
            log(f"schematic: {cell} netlist agrees with the circuit table")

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
