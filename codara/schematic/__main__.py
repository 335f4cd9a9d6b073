"""Schematic build"""

import sys

from codara import ROOT
from codara.blocks.adc_core import adc_core
from codara.blocks.buffers import buffers
from codara.blocks.cdac import cdac
from codara.blocks.comparator import comparator
from codara.blocks.switches import switch_cells
from codara.schematic import benches, drawn
from codara.schematic.xschem import FOLDER, NETLISTS, check_netlist, generate_buffers, generate_cdac, netlist


def log(text):
    print(text, flush=True)


def shown(path):
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def tables():
    """Every netlisted cell with the circuit table that its netlist must match."""
    yield "comparator", comparator()
    yield "cdac", cdac()
    for cell in switch_cells():
        yield cell.name, [cell]
    yield "buffers", [buffers()]
    yield "adc_core", adc_core()


def main(steps, folder=FOLDER, output=NETLISTS):
    # size the drawn schematics, copy the DAC switch for each group and write the cdac array
    if "schematics" in steps:
        try:
            changed = drawn.update(folder)
            copies = drawn.write_copies(folder)
        except drawn.SizeError as error:
            log(f"schematic: {error}")
            return 1
        for path in changed:
            log(f"schematic: resized {shown(path)}")
        log(f"schematic: {len(drawn.CELLS) - len(changed)} drawn schematics already in step with the sizing")
        for path in copies:
            log(f"schematic: wrote {shown(path)}")
        current = 2 * len(drawn.COPIES) - len(copies)
        log(f"schematic: {current} files of the sized {drawn.SWITCH} copies already current")
        for path in generate_cdac(folder):
            log(f"schematic: wrote {shown(path)}")
        log(f"schematic: wrote {shown(generate_buffers(folder))}")

    # netlist and compare with the tables
    if "netlist" in steps:
        failed = []
        for cell, table in tables():
            try:
                path = netlist(folder, output, log=log, cell=cell)
            except RuntimeError as error:
                log(f"schematic: {error}")
                return 1
            log(f"schematic: wrote {shown(path)}")
            problems = check_netlist(path, table)
            for problem in problems:
                log(f"schematic: {problem}")
            if problems:
                log(f"schematic: {len(problems)} differences between the {cell} netlist and the circuit table")
                failed.append(cell)
            else:
                log(f"schematic: {cell} netlist agrees with the circuit table")
        if failed:
            log(f"schematic: netlists that disagree with their tables: {' '.join(failed)}")
            return 1

        # testbench decks
        try:
            decks = benches.netlist(folder, log=log)
        except RuntimeError as error:
            log(f"bench: {error}")
            return 1
        for path in decks:
            log(f"bench: wrote {shown(path)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:] or ["schematics", "netlist"]))
