"""Testbench decks with the kit's models"""

from pathlib import Path

from codara import ROOT
from codara.spice import header

DECKS = ROOT / "build" / "benches"


def deck(name, corner, seed=None, control=None, folder=DECKS):
    """A netlisted testbench with the models of one corner, and optionally its own analysis."""
    path = Path(folder) / f"{name}.spice"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; run make netlists")
    title, body = path.read_text().split("\n", 1)
    if control is not None:
        start, end = body.index(".control"), body.index(".endc") + len(".endc")
        body = body[:start] + control + body[end:]
    return f"{title}\n{header(corner, seed)}{body}"
