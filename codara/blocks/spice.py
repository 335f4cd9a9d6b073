"""SPICE writer for circuit tables"""


def element_line(element):
    if element.kind == "res":
        return f"X{element.name} {' '.join(element.pins)} {element.model} l={element.l:g} mult=1"
    return (f"X{element.name} {' '.join(element.pins)} {element.model} "
            f"w={element.total_width:g} l={element.l:g} nf={element.nf}")


def subcircuit_text(cell):
    lines = [f".subckt {cell.name} {' '.join(cell.ports)}"]
    lines += [element_line(element) for element in cell.elements]
    lines += [f"{instance.name} {' '.join(instance.pins)} {instance.cell}" for instance in cell.instances]
    lines.append(f".ends {cell.name}")
    return "\n".join(lines)


def netlist_text(cells, title):
    return f"* {title}\n" + "\n\n".join(subcircuit_text(cell) for cell in cells) + "\n"
