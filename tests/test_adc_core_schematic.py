"""Whole core schematic tests"""

import re
import shutil

import pytest

from codara.blocks.adc_core import BITS, BUFFER_PORTS, CONTROLS, PORTS, adc_core, core
from codara.blocks.circuit import KIT, Element, Subcircuit
from codara.blocks.switches import BIT_GROUPS
from codara.schematic.xschem import (FOLDER, check_netlist, directions, logical_lines, netlist, parse_netlist,
                                     schematic_text, split_card)

# port orders of the interface, typed out apart from the table
CORE_ORDER = ("vinp vinn vref vcm ibias sample_top sample latch d[9] d[8] d[7] d[6] d[5] d[4] d[3] d[2] d[1] d[0] "
              "outp outn vdd vss")
BUFFER_ORDER = ("sample sample_top latch " + " ".join(f"d[{bit}]" for bit in range(9, -1, -1)) +
                " sample_drive sample_top_drive latch_drive " +
                " ".join(f"bit_p[{bit}]" for bit in range(9, -1, -1)) + " " +
                " ".join(f"bit_n[{bit}]" for bit in range(9, -1, -1)) + " vdd vss")
GROUPS = {9: "msb16", 8: "msb8", 7: "msb4", 6: "msb2", 5: "msb1", 4: "lsb16", 3: "lsb8", 2: "lsb4", 1: "lsb2",
          0: "lsb1"}

# nets inside the core that the drawing names
INTERNAL = ({"top_p", "top_n", "dummy_p", "dummy_n", "sample_drive", "sample_top_drive", "latch_drive"}
            | {f"bottom_{side}{bit}" for side in "pn" for bit in BITS}
            | {f"bit_{side}[{bit}]" for side in "pn" for bit in BITS})


def stand_in_buffers():
    """An inverter pair on every buffer input, in place of the sized buffers cell."""
    cell = Subcircuit("buffers", BUFFER_PORTS)

    def pair(name, source, middle, output):
        for stage, (gate, drain) in enumerate(((source, middle), (middle, output)), start=1):
            cell.elements.append(Element(f"mn_{name}{stage}", KIT + "nfet_01v8", (drain, gate, "vss", "vss"), 0.42,
                                         0.15))
            cell.elements.append(Element(f"mp_{name}{stage}", KIT + "pfet_01v8", (drain, gate, "vdd", "vdd"), 0.84,
                                         0.15))

    for name in CONTROLS:
        pair(name, name, f"{name}_b", f"{name}_drive")
    for bit in BITS:
        pair(f"d{bit}_", f"d[{bit}]", f"bit_n[{bit}]", f"bit_p[{bit}]")
    return [cell]


@pytest.fixture(scope="module")
def table():
    return adc_core(buffer_cells=stand_in_buffers())


@pytest.fixture(scope="module")
def netlisted(tmp_path_factory):
    """The core netlisted from a copy of xschem/ whose buffers sheet is the stand-in."""
    assert shutil.which("xschem"), "xschem is not on PATH"
    folder = tmp_path_factory.mktemp("sheets")
    for path in FOLDER.glob("*.s[cy][hm]"):
        shutil.copy(path, folder / path.name)
    cells = stand_in_buffers()
    (folder / "buffers.sch").write_text(schematic_text(cells[0], cells, directions(cells), "stand-in buffers"))
    print(f"\nnetlisting adc_core.sch from {folder} with stand-in buffers")
    return netlist(folder, folder / "out", log=print, cell="adc_core")


def instance_cards(path, cell="adc_core"):
    cells, _ = parse_netlist(path.read_text())
    assert cell in cells, f"no subcircuit {cell} in {path.name}"
    return {nodes[0]: (nodes, params) for nodes, params in map(split_card, cells[cell][1])}


def named_nets(path):
    """Instances of the core whose nets differ from the table by name, not only by correspondence."""
    cards = instance_cards(path)
    problems = []
    for instance in core().instances:
        if instance.name not in cards:
            problems.append(f"{instance.name} is missing")
            continue
        nodes, _ = cards[instance.name]
        if tuple(nodes[1:-1]) != instance.pins or nodes[-1] != instance.cell:
            problems.append(f"{instance.name}: {' '.join(nodes[1:])}")
    return problems


def sheet_components(name="adc_core"):
    text = (FOLDER / f"{name}.sch").read_text()
    return re.findall(r"^C \{(\S+)\} \S+ \S+ \S+ \S+ \{([^{}]*)\}$", text, re.M)


def attribute(fields, key):
    match = re.search(rf"(?<!\S){key}=(\S+)", fields)
    return match.group(1) if match else None


def symbol_pins(name):
    text = (FOLDER / f"{name}.sym").read_text()
    return [(pin, direction, float(x0), float(y0)) for x0, y0, pin, direction in
            re.findall(r"^B 5 (\S+) (\S+) \S+ \S+ \{name=(\S+) dir=(\w+)\}$", text, re.M)]


# interface

def test_port_orders():
    print(f"adc_core: {' '.join(PORTS)}\nbuffers: {' '.join(BUFFER_PORTS)}")
    assert " ".join(PORTS) == CORE_ORDER
    assert " ".join(BUFFER_PORTS) == BUFFER_ORDER
    assert BIT_GROUPS == GROUPS


def test_table_connections():
    instances = {instance.name: instance for instance in core().instances}
    print(f"{len(instances)} instances in the core table")
    assert len(instances) == 27
    assert instances["xcomparator"].pins == ("top_n", "top_p", "latch_drive", "ibias", "outp", "outn", "vdd", "vss")
    assert instances["xtop_n"].pins == ("top_n", "vcm", "sample_top_drive", "vdd", "vss")
    assert instances["xdummy_p"].pins == ("vinp", "sample_drive", "dummy_p", "vdd", "vss")
    assert instances["xswitch_n3"].pins == ("vinn", "bit_n[3]", "sample_drive", "bottom_n3", "vref", "vdd", "vss")
    assert instances["xcdac"].pins[:3] == ("top_p", "top_n", "bottom_p0") and instances["xcdac"].pins[-1] == "vss"
    assert instances["xbuffers"].pins == tuple(BUFFER_ORDER.split())


def test_symbols_in_port_order():
    for name, ports in (("adc_core", PORTS), ("buffers", BUFFER_PORTS)):
        pins = symbol_pins(name)
        print(f"{name}.sym: {' '.join(pin for pin, *_ in pins)}")
        assert tuple(pin for pin, *_ in pins) == ports
        for pin, direction, x, y in pins:
            if pin == "vdd":
                assert direction == "inout" and y < 0 and abs(x) < 5
            elif pin == "vss":
                assert direction == "inout" and y > 0 and abs(x) < 5
            elif direction == "in":
                assert x < 0, f"{name}.sym input {pin} is not on the left"
            else:
                assert direction == "out" and x > 0, f"{name}.sym pin {pin} is not an output on the right"
        outputs = {pin for pin, direction, *_ in pins if direction == "out"}
        assert outputs == ({"outp", "outn"} if name == "adc_core" else set(BUFFER_PORTS[13:36]))


# drawing

def test_sheet_draws_the_table():
    components = sheet_components()
    drawn = {attribute(fields, "name"): symbol for symbol, fields in components
             if not re.fullmatch(r"(lab_pin|lab_wire|ipin|opin|iopin)\.sym", symbol)}
    expected = {instance.name: f"{instance.cell}.sym" for instance in core().instances}
    print(f"adc_core.sch places {len(drawn)} cells")
    assert drawn == expected
    for bit in BITS:
        assert drawn[f"xswitch_p{bit}"] == drawn[f"xswitch_n{bit}"] == f"dac_switch_{GROUPS[bit]}.sym"


def test_sheet_pins_and_labels():
    text = (FOLDER / "adc_core.sch").read_text()
    notice = "* Schematic source with wires, in xschem's format. make schematics leaves it as drawn."
    assert text.splitlines()[1] == notice
    wires = len(re.findall(r"^N ", text, re.M))
    components = sheet_components()
    pins = [(symbol.removesuffix(".sym"), attribute(fields, "lab")) for symbol, fields in components
            if symbol in ("ipin.sym", "opin.sym", "iopin.sym")]
    labels = {attribute(fields, "lab") for symbol, fields in components if symbol in ("lab_pin.sym", "lab_wire.sym")}
    print(f"adc_core.sch: {wires} wires, {len(pins)} pins, {len(labels)} labelled nets")
    assert wires > 100
    assert sorted(net for _, net in pins) == sorted(PORTS), "a port is not drawn exactly once as a pin"
    kinds = dict((net, kind) for kind, net in pins)
    assert {net for net, kind in kinds.items() if kind == "opin"} == {"outp", "outn"}
    assert {net for net, kind in kinds.items() if kind == "iopin"} == {"vdd", "vss"}
    assert INTERNAL <= labels, f"unlabelled nets: {sorted(INTERNAL - labels)}"
    assert labels <= INTERNAL | set(PORTS)


# netlist

def test_netlist_matches_table(netlisted, table):
    problems = check_netlist(netlisted, table)
    for problem in problems:
        print(problem)
    assert problems == []
    subcircuits, _ = parse_netlist(netlisted.read_text())
    print(f"subcircuits: {' '.join(subcircuits)}")
    assert len(subcircuits) == 19


def test_netlist_port_order(netlisted):
    lines = logical_lines(netlisted.read_text())
    for name, order in (("adc_core", CORE_ORDER), ("buffers", BUFFER_ORDER)):
        header = next(line for line in lines if line.startswith(f".subckt {name} "))
        print(header)
        assert header == f".subckt {name} {order}"


def test_netlist_keeps_net_names(netlisted):
    problems = named_nets(netlisted)
    cards = instance_cards(netlisted)
    print(f"{len(cards)} instances in adc_core, {len(problems)} with other nets")
    for problem in problems:
        print(problem)
    assert problems == [] and len(cards) == 27


def test_switch_group_per_bit(netlisted):
    cards = instance_cards(netlisted)
    for bit in BITS:
        for side in "pn":
            nodes, _ = cards[f"xswitch_{side}{bit}"]
            print(f"xswitch_{side}{bit}: {nodes[-1]}")
            assert nodes[-1] == f"dac_switch_{GROUPS[bit]}"
            assert nodes[2] == f"bit_{side}[{bit}]" and nodes[4] == f"bottom_{side}{bit}"


def test_no_multiplier_on_project_cells(netlisted):
    subcircuits, _ = parse_netlist(netlisted.read_text())
    instances = 0
    for cell, (_, lines) in subcircuits.items():
        for line in lines:
            nodes, params = split_card(line)
            if nodes[-1] in subcircuits:
                instances += 1
                assert "m" not in params, f"{cell}/{nodes[0]} carries m"
                assert float(params.get("mult", 1)) == 1, f"{cell}/{nodes[0]} carries mult"
    print(f"{instances} instances of project subcircuits, none with m or mult")
    assert instances == 30


def core_line(text, name):
    return re.search(rf"^{name} .*(\n\+.*)*", text, re.M).group(0)


def edit_line(text, name, change):
    line = core_line(text, name)
    return text.replace(line, change(line), 1)


def swap_in_line(text, name, first, second):
    def swap(line):
        words = line.split(" ")
        i, j = words.index(first), words.index(second)
        words[i], words[j] = words[j], words[i]
        return " ".join(words)
    return edit_line(text, name, swap)


FAULTS = {
    "empty": lambda text: "",
    "garbled": lambda text: text.replace(".subckt", ".sbckt"),
    "truncated": lambda text: text[: len(text) // 2],
    "top plates swapped at the comparator": lambda text: swap_in_line(text, "xcomparator", "top_n", "top_p"),
    "input ports swapped": lambda text: text.replace(".subckt adc_core vinp vinn", ".subckt adc_core vinn vinp", 1),
    "wrong group": lambda text: edit_line(text, "xswitch_p9", lambda line: line.replace("msb16", "msb8")),
    "bit lines swapped": lambda text: swap_in_line(text, "xbuffers", "bit_p[3]", "bit_n[3]"),
    "plates swapped": lambda text: swap_in_line(text, "xcdac", "bottom_p4", "bottom_p5"),
    "missing dummy": lambda text: text.replace(core_line(text, "xdummy_n") + "\n", "", 1),
    "m on a switch": lambda text: edit_line(text, "xswitch_n0", lambda line: line + " m=2"),
    "mult on the cdac": lambda text: edit_line(text, "xcdac", lambda line: line + " mult=2"),
}


@pytest.mark.parametrize("fault", FAULTS)
def test_check_rejects(netlisted, table, tmp_path, fault):
    text = FAULTS[fault](netlisted.read_text())
    assert text != netlisted.read_text(), f"the fault {fault} changed nothing"
    path = tmp_path / "adc_core.spice"
    path.write_text(text)
    problems = check_netlist(path, table)
    print(f"{fault}: {problems[:2]}")
    assert problems, f"a netlist with {fault} passed"


def test_renamed_net_is_caught(netlisted, table, tmp_path):
    text = netlisted.read_text()
    start = text.index(".subckt adc_core")
    end = text.index(".ends", start)
    path = tmp_path / "adc_core.spice"
    path.write_text(text[:start] + re.sub(r"\btop_p\b", "net9", text[start:end]) + text[end:])
    problems = named_nets(path)
    print(f"top_p renamed: {problems}")
    assert check_netlist(path, table) == [], "the table check follows renamed nets by correspondence"
    assert sorted(problem.split(":")[0] for problem in problems) == ["xcdac", "xcomparator", "xtop_p"]


def test_check_rejects_missing(tmp_path, table):
    problems = check_netlist(tmp_path / "adc_core.spice", table)
    print(f"missing: {problems}")
    assert problems


def test_check_rejects_empty_buffers(netlisted, table, tmp_path):
    text = netlisted.read_text()
    start = text.index(".subckt buffers")
    end = text.index(".ends", start)
    path = tmp_path / "adc_core.spice"
    path.write_text(text[:start] + re.sub(r"^X.*(\n\+.*)*\n", "", text[start:end], flags=re.M) + text[end:])
    problems = check_netlist(path, table)
    print(f"buffers without devices: {len(problems)} problems, first {problems[:1]}")
    assert len(problems) == len(table[-2].elements) == 52


def test_committed_sheets_netlist(tmp_path):
    """The committed sheets, the buffers sheet and table included, against the whole table."""
    path = netlist(FOLDER, tmp_path, log=print, cell="adc_core")
    problems = check_netlist(path, adc_core())
    for problem in problems:
        print(problem)
    assert problems == []
    assert named_nets(path) == []
