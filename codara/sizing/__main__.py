"""Sizing file writer"""

import argparse
import json
import sys

from codara.blocks.circuit import SIZING
from codara.sizing.buffers import size_buffers
from codara.sizing.cdac import size_cdac
from codara.sizing.comparator import size_comparator
from codara.sizing.parasitic import REPORT
from codara.sizing.switches import size_switches

GENERATOR = ("python3 -m codara.sizing --write (codara/sizing/comparator.py, codara/sizing/cdac.py, codara/sizing/switches.py, "
             "codara/sizing/buffers.py)")


def bridge_parasitic(path=REPORT):
    """C_p in fF and where it came from, zero until the cdac has been extracted."""
    if not path.is_file():
        return 0.0, "no extraction yet"
    found = json.loads(path.read_text())
    source = f"design/{path.name}, equivalent of the extracted view of {found['netlist']} (sha256 {found['netlist_sha256'][:12]})"
    return float(found["c_p_fF"]), source


def log(text):
    print(f"sizing: {text}", flush=True)


def build():
    size, figures = size_comparator(log=log)
    c_p, source = bridge_parasitic()
    cdac, cdac_figures = size_cdac(c_p, source, log=log)
    switches, switch_figures = size_switches(cdac_figures["unit_fF"]["high"], figures["preamp"], log=log)

    # The loads come from the committed switch schematics, so after a change to the switch sizing
    # the buffers follow only once make schematics has run and the sizing is written again.
    buffers, buffer_figures = size_buffers(cdac_figures["unit_fF"]["nom"], log=log)
    return {"generated_by": GENERATOR, "comparator": size, "comparator_figures": figures,
            "cdac": cdac, "cdac_figures": cdac_figures, "switches": switches, "switch_figures": switch_figures,
            "buffers": buffers, "buffer_figures": buffer_figures}


def main():
    parser = argparse.ArgumentParser(prog="python3 -m codara.sizing")
    parser.add_argument("--write", action="store_true", help="rewrite design/sizing.json")
    args = parser.parse_args()
    text = json.dumps(build(), indent=2) + "\n"
    if args.write:
        SIZING.write_text(text)
        print(f"sizing: wrote {SIZING}")
        return 0
    if not SIZING.is_file() or SIZING.read_text() != text:
        print("sizing: design/sizing.json differs from what the sizing code gives; run make sizing-write")
        return 1
    print("sizing: design/sizing.json agrees with the sizing code")
    return 0


if __name__ == "__main__":
    sys.exit(main())
