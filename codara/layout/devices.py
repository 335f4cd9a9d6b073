"""Generated device cells and their finger joins"""

import subprocess
from dataclasses import dataclass, field, replace
from pathlib import Path

import klayout.db as db

from codara import ROOT
from codara.blocks.circuit import KIT
from codara.layout.geometry import boxes, rect, region, snap, via

DEVICES = ROOT / "build" / "devices"
SCRIPT = ROOT / "magic" / "devices.tcl"
MAGICRC = "sky130A/libs.tech/magic/sky130A.magicrc"

SLOT_MIN = 4.6
SLOT_GAP = 1.2
BAR_MARGIN = 0.2
BAR_HEIGHT = 0.32
STRIP_WIDTH = 0.26
GATE_BAR_HEIGHT = 0.55
SPLIT_LENGTH = 0.25
COPY_GAP = 0.4
CAP_COVERAGE = 20


@dataclass
class Terminal:
    pin: str
    metal: str
    x0: float
    x1: float
    y: float


@dataclass
class Device:
    """A device cell inside its slot, fingers joined, with one terminal per pin."""
    name: str
    kind: str
    cell: object
    width: float
    terminals: dict = field(default_factory=dict)
    diff: object = None
    gates: object = None
    top: float = 0.0
    bottom: float = 0.0


def number(value):
    return f"{value:g}".replace(".", "p").replace("-", "m")


def cell_name(element):
    model = element.model.removeprefix(KIT)
    if element.kind == "res":
        return f"{model}_l{number(element.l)}"
    if element.kind == "cap":
        return f"{model}_w{number(element.w)}_l{number(element.l)}"
    return f"{model}_w{number(element.w)}_l{number(element.l)}_nf{element.nf}"


def split(element):
    """True when the device is drawn as single-finger copies.

    Magic puts the gate contacts of short fingers alternately at the top and the bottom, which
    the bottom source and drain bars cannot pass, so such devices are drawn as one-finger cells.
    """
    return element.kind == "mos" and element.nf > 1 and element.l < SPLIT_LENGTH


def core_name(element):
    return cell_name(replace(element, nf=1)) if split(element) else cell_name(element)


def generator_parameters(element):
    """Parameters of the kit's Magic generator for one drawn cell."""
    if element.kind == "res":
        return {"w": element.w, "l": element.l, "nx": 1, "guard": 0}
    if element.kind == "cap":
        # Cover a fifth of the plate with metal4, because the extraction adds a plate-to-plate
        # capacitor that follows the metal4 drawn over the capm.
        return {"w": element.w, "l": element.l, "nx": 1, "ny": 1, "ccov": CAP_COVERAGE}
    nf = 1 if split(element) else element.nf
    return {"w": element.w, "l": element.l, "nf": nf, "m": 1, "guard": 0, "topc": 1, "botc": 0, "full_metal": 1}


def device_list(elements):
    """Distinct generated cells as (cell, model, parameters), in first-use order."""
    seen = {}
    for element in elements:
        seen.setdefault(core_name(element), (element.model, generator_parameters(element)))
    return [(name, model, parameters) for name, (model, parameters) in seen.items()]


def generate(elements, pdk_root, folder=DEVICES):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    entries = device_list(elements)

    # write the list that the Magic script reads
    lines = []
    for name, model, parameters in entries:
        words = " ".join(f"{key} {value:g}" for key, value in parameters.items())
        lines.append(f"{name} {model.removeprefix(KIT)} {words}")
    (folder / "devices.txt").write_text("\n".join(lines) + "\n")
    for stale in folder.glob("*.gds"):
        stale.unlink()

    # run Magic in batch mode
    print(f"devices: generating {len(entries)} cells with Magic in {folder}")
    rcfile = Path(pdk_root) / MAGICRC
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(SCRIPT)]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "magic.log").write_text(result.stdout + result.stderr)
    missing = [name for name, *_ in entries if not (folder / f"{name}.gds").exists()]
    if result.returncode or missing:
        raise RuntimeError(f"Magic did not write {missing}, see {folder / 'magic.log'}")
    return entries


def read_device(layout, name, folder=DEVICES):
    """Copy a generated device into `layout` as one flat cell."""
    if layout.has_cell(f"{name}_core"):
        return layout.cell(f"{name}_core")
    source = db.Layout()
    source.read(str(Path(folder) / f"{name}.gds"))
    top = source.top_cell()
    top.flatten(True)
    cell = layout.create_cell(f"{name}_core")
    cell.copy_tree(top)
    return cell


def copies(layout, element, folder):
    single = read_device(layout, core_name(element), folder)
    pitch = snap(single.dbbox().width() + COPY_GAP)
    cell = layout.create_cell(f"{cell_name(element)}_copies")
    for index in range(element.nf):
        cell.insert(db.DCellInstArray(single.cell_index(), db.DTrans(db.DVector(index * pitch, 0))))
    return cell


def join_mos(layout, name, element, folder=DEVICES):
    core = copies(layout, element, folder) if split(element) else read_device(layout, name, folder)
    fingers = 2 * element.nf if split(element) else element.nf + 1
    bound = core.dbbox()
    width = snap(max(bound.width() + SLOT_GAP, SLOT_MIN))
    shift = snap(width / 2 - bound.center().x)

    # place the core centred in its slot
    cell = layout.create_cell(name)
    cell.insert(db.DCellInstArray(core.cell_index(), db.DTrans(db.DVector(shift, 0))))
    diff = region(core, "diff").moved(int(round(shift / layout.dbu)), 0)
    box = diff.bbox().to_dtype(layout.dbu)
    metal = [each.moved(shift, 0) for each in boxes(core, "met1")]
    strips = sorted((each for each in metal if each.center().y < box.top), key=lambda each: each.left)
    pads = [each for each in metal if each.center().y > box.top]
    if len(strips) != fingers or len(pads) != element.nf:
        raise RuntimeError(f"{name}: found {len(strips)} strips and {len(pads)} gate pads")

    # join the gate pads along the top
    left, right = BAR_MARGIN, width - BAR_MARGIN
    pad_bottom = min(each.bottom for each in pads)
    if pad_bottom - max(each.top for each in strips) < 0.14:
        raise RuntimeError(f"{name}: gate pads too close to the strips")
    rect(cell, "met1", left, pad_bottom, right, pad_bottom + GATE_BAR_HEIGHT)
    gate_y = snap(pad_bottom + GATE_BAR_HEIGHT / 2)

    # join sources and drains with one metal2 bar each below the device
    strip_bottom = min(each.bottom for each in strips)
    source_top = snap(strip_bottom - 0.23)
    drain_top = snap(source_top - BAR_HEIGHT - 0.23)
    bars = {"s": source_top - BAR_HEIGHT / 2, "d": drain_top - BAR_HEIGHT / 2}
    for top in (source_top, drain_top):
        rect(cell, "met2", left, top - BAR_HEIGHT, right, top)
    for index, strip in enumerate(strips):
        pin = "s" if index % 2 == 0 else "d"
        x = snap(strip.center().x)
        rect(cell, "met1", x - STRIP_WIDTH / 2, bars[pin] - BAR_HEIGHT / 2, x + STRIP_WIDTH / 2, strip.bottom + 0.1)
        via(cell, "via1", x, bars[pin], pads=False)

    gates = (region(core, "poly") & region(core, "diff")).moved(int(round(shift / layout.dbu)), 0)
    device = Device(name, "mos", cell, width, diff=box, gates=gates,
                    top=snap(pad_bottom + GATE_BAR_HEIGHT), bottom=snap(drain_top - BAR_HEIGHT))
    device.terminals["g"] = Terminal("g", "met1", left, right, gate_y)
    for pin in ("s", "d"):
        device.terminals[pin] = Terminal(pin, "met2", left, right, snap(bars[pin]))
    return device


def join_res(layout, name, folder=DEVICES):
    core = read_device(layout, name, folder)
    bound = core.dbbox()
    width = snap(max(bound.width() + 2.0, 3.4))
    shift = snap(width / 2 - bound.center().x)
    cell = layout.create_cell(name)
    cell.insert(db.DCellInstArray(core.cell_index(), db.DTrans(db.DVector(shift, 0))))

    # one terminal on each end pad
    pads = sorted((each.moved(shift, 0) for each in boxes(core, "met1")), key=lambda each: each.bottom)
    if len(pads) != 2:
        raise RuntimeError(f"{name}: found {len(pads)} end pads")
    device = Device(name, "res", cell, width, top=snap(bound.top), bottom=snap(bound.bottom))
    for pin, pad in zip(("r0", "r1"), pads):
        device.terminals[pin] = Terminal(pin, "met1", snap(pad.left), snap(pad.right), snap(pad.center().y))
    return device


def load_devices(layout, elements, folder=DEVICES):
    devices = {}
    for element in elements:
        name = cell_name(element)
        if name in devices:
            continue
        if element.kind == "res":
            devices[name] = join_res(layout, name, folder)
        elif element.kind == "mos":
            devices[name] = join_mos(layout, name, element, folder)
    return devices
