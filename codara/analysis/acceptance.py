"""Schematic linearity acceptance"""

import argparse
import csv
import subprocess
import sys
import tomllib
from pathlib import Path

from codara import ROOT

CONFIG = "signoff/adc_core.toml"
CELL = "adc_core"
NETLIST = "build/netlists/adc_core.spice"
LIMITS = ROOT / "signoff" / "adc_core.limits.toml"
VALUES = ROOT / "build" / "signoff" / "adc_core.sim.linearity" / "spec" / "values.csv"
BENCH = "linearity"
CORNERS = ("tt", "ss_hot", "ff_cold")


class AcceptanceError(RuntimeError):
    pass


def binding_rows(path=LIMITS, bench=BENCH):
    """Rows of the specification that the bench's figures answer, stretch rows left out."""
    rows = tomllib.loads(Path(path).read_text())["spec"]
    found = {row["name"]: row for row in rows if row["figure"].startswith(bench + ".") and not row.get("stretch")}
    if not found:
        raise AcceptanceError(f"no binding row of {path} takes its figure from {bench}")
    return found


def bench_netlist(path=ROOT / CONFIG, root=ROOT, bench=BENCH):
    """The schematic netlist that signoff gives the bench, which must be the whole core's, and present."""
    path = Path(path)
    try:
        config = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise AcceptanceError(f"cannot read {path}: {error}") from None
    entries = [entry for entry in config.get("bench", []) if entry.get("name") == bench]
    if len(entries) != 1:
        raise AcceptanceError(f"{path} holds {len(entries)} {bench} benches, one expected")
    if entries[0].get("cell") != CELL:
        raise AcceptanceError(f"the {bench} bench of {path} runs on {entries[0].get('cell')}, not on {CELL}")
    cells = [entry for entry in config.get("cell", []) if entry.get("name") == CELL]
    if len(cells) != 1 or cells[0].get("schematic") != NETLIST:
        raise AcceptanceError(f"{path} gives the {CELL} cell no schematic {NETLIST}")
    netlist = Path(root) / NETLIST
    if not netlist.is_file():
        raise AcceptanceError(f"{netlist} is missing; run make netlists")
    return netlist


def read_values(path=VALUES, netlist="schematic"):
    """(row, where, value) of every line that signoff sim wrote, each from the given netlist."""
    path = Path(path)
    if not path.is_file():
        raise AcceptanceError(f"{path} is missing, so signoff sim did not finish")
    values = []
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise AcceptanceError(f"{path} has no row, where, value and netlist columns")
        for line in reader:
            if line["netlist"] != netlist:
                raise AcceptanceError(f"{path}: {line['row']} at {line['where']} comes from the {line['netlist']} netlist")
            try:
                values.append((line["row"], line["where"], float(line["value"])))
            except (TypeError, ValueError):
                raise AcceptanceError(f"{path}: cannot read the value of {line}") from None
    return values


def judge(values, rows, samples):
    """Misses of every figure against its row, with a miss for every run that is absent."""
    misses = []
    expected = {}
    for name, row in rows.items():
        if "samples" in row:
            expected[name] = {f"tt sample {index}" for index in range(1, samples + 1)}
        else:
            expected[name] = set(CORNERS)
    seen = {name: set() for name in rows}
    for name, where, value in values:
        if name not in rows:
            continue
        seen[name].add(where)
        row = rows[name]
        if "max" in row and not value <= row["max"]:
            misses.append(f"{name} at {where}: {value:g} {row.get('unit', '')} above {row['max']:g}")
        if "min" in row and not value >= row["min"]:
            misses.append(f"{name} at {where}: {value:g} {row.get('unit', '')} below {row['min']:g}")
    for name, places in expected.items():
        for where in sorted(places - seen[name]):
            misses.append(f"{name} at {where}: no figure")
    return misses


def simulate(samples, log=print):
    log(f"acceptance: {BENCH} on {bench_netlist()}")
    command = ["signoff", "sim", CONFIG, BENCH, "--schematic", "--samples", str(samples)]
    log(f"acceptance: {' '.join(command)}")
    VALUES.unlink(missing_ok=True)
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise AcceptanceError("signoff is not on PATH") from None
    log(result.stdout.rstrip())
    if result.returncode != 0:
        raise AcceptanceError(f"signoff sim exited {result.returncode}:\n{result.stderr[-2000:]}")
    return read_values()


def accept(samples, log=print):
    rows = binding_rows()
    if samples == 0:
        rows = {name: row for name, row in rows.items() if "samples" not in row}
    misses = judge(simulate(samples, log), rows, samples)
    for miss in misses:
        log(f"acceptance: missed {miss}")
    log(f"acceptance: {len(misses)} misses in rows {', '.join(rows)} on the schematic")
    return misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m codara.analysis.acceptance")
    parser.add_argument("--samples", type=int, default=0, help="Monte Carlo samples at tt beside the three corners")
    arguments = parser.parse_args(argv)
    try:
        misses = accept(arguments.samples)
    except AcceptanceError as error:
        print(f"acceptance: error: {error}", file=sys.stderr)
        return 1
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
