"""ngspice runs for sizing and tests"""

import os
import re
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "nom"
    cap: str = "nom"

    @property
    def params(self):
        return {"vdd": self.vdd, "vref": self.vdd, "vcm": round(self.vdd / 2, 6)}


CORNERS = {
    "tt": Corner("tt", "tt", 1.8, 27),
    "ss_hot": Corner("ss_hot", "ss", 1.62, 125, "high", "high"),
    "ff_cold": Corner("ff_cold", "ff", 1.98, -40, "low", "low"),
}

# Crossings that the specification's ranges allow beyond its three corners
CROSSINGS = {corner.name: corner for corner in (
    Corner("ss_cold", "ss", 1.62, -40, "high", "high"),
    Corner("ff_hot_low_supply", "ff", 1.62, 125, "low", "low"),
    Corner("ss_hot_low_passives", "ss", 1.62, 125, "low", "low"),
    Corner("ff_cold_high_passives", "ff", 1.98, -40, "high", "high"),
    Corner("sf_hot", "sf", 1.62, 125, "high", "high"),
    Corner("fs_hot", "fs", 1.62, 125, "high", "high"),
    Corner("sf_cold", "sf", 1.98, -40, "low", "low"),
    Corner("fs_cold", "fs", 1.98, -40, "low", "low"),
)}


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, LIBRARY).is_file():
        raise SimulationError(f"no sky130A model library under PDK_ROOT ({root!r})")
    return Path(root)


def _section(path, name):
    text = path.read_text()
    found = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not found:
        raise SimulationError(f"section {name} missing from {path}")
    lines = []
    for line in found[1].split("\n"):
        words = line.split()
        if line.startswith(".include "):
            lines.append(f".include {path.parent / words[1].strip(chr(34))}")
        elif line.startswith("."):
            lines.append(line)
    return lines


def header(corner, seed=None):
    """Model cards, temperature and parameters of a corner; a seed draws one mismatch sample."""
    library = pdk_root() / LIBRARY
    text = "\n".join(_section(library, corner.process + ("_mm" if seed else "")))
    if corner.res != "nom":
        # Swap the passive corner in, because the kit pairs passive corners with typical devices only
        text = text.replace("res_nom", f"res_{corner.res}").replace("cap_nom", f"cap_{corner.cap}")
        text = text.replace("res_typical__cap_typical", f"res_{corner.res}__cap_{corner.cap}")
    text += f"\n.option seed={seed or 1}\n.temp {corner.temp}\n"
    text += "".join(f".param {name}={value}\n" for name, value in corner.params.items())
    return text


def run(deck, folder=None):
    """Run one deck in batch ngspice and return its printed figures."""
    with tempfile.TemporaryDirectory() as scratch:
        where = Path(folder or scratch)
        where.mkdir(parents=True, exist_ok=True)
        (where / ".spiceinit").write_text(SPICEINIT)
        (where / "deck.sp").write_text(deck)
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=where, capture_output=True, text=True)
        output = result.stdout + result.stderr
        if result.returncode != 0 or re.search(r"^\s*Error|simulation\(s\) aborted|failed!", output, re.M):
            raise SimulationError(f"ngspice failed:\n{output[-3000:]}")
        return figures(output)


def figures(text):
    """Every 'name = number' line of an ngspice log."""
    values = {}
    for name, number in re.findall(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+0-9.eE]+)\s*$", text, re.M):
        values[name] = float(number)
    return values


def pwl(points):
    """A pwl source of (ns, V) points."""
    return "pwl(" + " ".join(f"{at:.4f}n {value:.6g}" for at, value in points) + ")"


def toggles(edges_ns, high, edge_ns=0.1):
    """A pwl waveform from 0 V that toggles between 0 V and high at each time of edges_ns."""
    level = 0.0
    points = [(0.0, level)]
    for at in edges_ns:
        if at > points[-1][0]:
            points.append((at, level))
        level = 0.0 if level else high
        points.append((at + edge_ns, level))
    return pwl(points)
