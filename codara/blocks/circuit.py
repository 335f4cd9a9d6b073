"""Circuit table"""

import json
from dataclasses import dataclass, field

from codara import ROOT

SIZING = ROOT / "design" / "sizing.json"
KIT = "sky130_fd_pr__"


@dataclass(frozen=True)
class Element:
    name: str
    model: str
    pins: tuple
    w: float
    l: float
    nf: int = 1
    role: str = ""

    @property
    def kind(self):
        if "__res_" in self.model:
            return "res"
        return "cap" if "__cap_" in self.model else "mos"

    @property
    def total_width(self):
        return round(self.w * self.nf, 6)


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    pins: tuple


@dataclass
class Subcircuit:
    name: str
    ports: tuple
    elements: list = field(default_factory=list)
    instances: list = field(default_factory=list)


def load_sizing(path=SIZING):
    return json.loads(path.read_text())


def expand(name, size, pins, role=""):
    """One element for each unit of a sized device, so no instance carries m."""
    count = size.get("units", 1)
    names = [name] if count == 1 else [f"{name}_{index}" for index in range(1, count + 1)]
    return [Element(each, KIT + size["model"], tuple(pins), size["w"], size["l"], size.get("nf", 1), role)
            for each in names]
