"""Sizes of the drawn schematics"""

import re
from pathlib import Path

from codara.blocks.circuit import KIT
from codara.blocks.comparator import comparator
from codara.schematic.xschem import FOLDER, number

CELLS = ("preamp", "latch", "srlatch", "comparator")
NOTICE = ("* Drawn in xschem. make schematics keeps the W, L and nf of its devices in step with "
          "design/sizing.json and changes nothing else.")
BENCH_NOTICE = "* Drawn in xschem. make schematics leaves it as drawn."

INSTANCE = re.compile(r"^C \{(?P<symbol>[^{}]*)\} (?P<place>\S+ \S+ \S+ \S+) \{(?P<attributes>[^{}]*)\}$", re.M)
VECTOR = re.compile(r"(?P<base>\w+)\[(?P<high>\d+):(?P<low>\d+)\]")


class SizeError(ValueError):
    pass


def units(name):
    """Base name and unit count of an instance name, name[3:0] standing for four units."""
    if re.fullmatch(r"\w+", name):
        return name, 1
    match = VECTOR.fullmatch(name)
    if match is None:
        raise SizeError(f"instance name {name} is neither a plain name nor a vector name[high:low]")
    return match["base"], abs(int(match["high"]) - int(match["low"])) + 1


def attribute(attributes, key):
    match = re.search(rf"(?<!\S){key}=(\S+)", attributes)
    return match.group(1) if match else None


def sizes(element):
    """The attributes that the sizing sets on one kit device."""
    if element.kind == "res":
        return {"L": number(element.l)}
    if element.kind == "cap":
        return {"W": number(element.w), "L": number(element.l)}
    return {"W": number(element.total_width), "L": number(element.l), "nf": str(element.nf)}


def resize(text, cell):
    """The schematic text with the W, L and nf of every kit device set from the cell's table entry."""
    # group the units of each device, which the table names name_1 to name_n
    names = {element.name for element in cell.elements}
    groups = {}
    for element in cell.elements:
        match = re.fullmatch(r"(.+)_\d+", element.name)
        base = match.group(1) if match and f"{match.group(1)}_1" in names else element.name
        groups.setdefault(base, []).append(element)
    drawn = set()

    def replace(match):
        symbol, attributes = match["symbol"], match["attributes"]
        if not symbol.startswith("sky130_fd_pr/"):
            return match.group(0)
        name = attribute(attributes, "name")
        if name is None:
            raise SizeError(f"{cell.name}: a {symbol} instance has no name")
        base, count = units(name)
        if base not in groups:
            raise SizeError(f"{cell.name}: instance {name} is not in the circuit table")
        if base in drawn:
            raise SizeError(f"{cell.name}: device {base} is drawn twice")
        drawn.add(base)
        elements = groups[base]
        if count != len(elements):
            raise SizeError(f"{cell.name}: instance {name} draws {count} units, the sizing has {len(elements)}")
        model = elements[0].model.removeprefix(KIT)
        if symbol != f"sky130_fd_pr/{model}.sym" or attribute(attributes, "model") != model:
            raise SizeError(f"{cell.name}: instance {name} is drawn as {symbol}, the sizing has {model}")
        for key, value in sizes(elements[0]).items():
            if attribute(attributes, key) is None:
                raise SizeError(f"{cell.name}: instance {name} has no {key}")
            attributes = re.sub(rf"(?<!\S){key}=\S+", f"{key}={value}", attributes, count=1)
        return f"C {{{symbol}}} {match['place']} {{{attributes}}}"

    result = INSTANCE.sub(replace, text)
    missing = sorted(set(groups) - drawn)
    if missing:
        raise SizeError(f"{cell.name}: {', '.join(missing)} of the circuit table not drawn")
    return result


def update(folder=FOLDER, cells=None):
    """Bring the sizes in every drawn schematic in step with the sizing, return the files changed."""
    cells = {cell.name: cell for cell in cells or comparator()}
    changed = []
    for name in CELLS:
        path = Path(folder) / f"{name}.sch"
        if not path.is_file():
            raise SizeError(f"{path} is missing")
        text = path.read_text()
        if NOTICE not in text.splitlines()[:3]:
            raise SizeError(f"{path.name} does not begin with the drawn notice")
        result = resize(text, cells[name])
        if result != text:
            path.write_text(result)
            changed.append(path)
    return changed
