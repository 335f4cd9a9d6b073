"""Comparator circuit table"""

from codara.blocks.circuit import Instance, Subcircuit, expand, load_sizing

PORTS = ("inp", "inn", "latch", "ibias", "outp", "outn", "vdd", "vss")


def preamp(size):
    cell = Subcircuit("preamp", ("inp", "inn", "ibias", "outp", "outn", "vdd", "vss"))
    add = cell.elements.extend

    # bias mirror and tail
    add(expand("mbias", size["bias"], ("ibias", "ibias", "vss", "vss"), "bias"))
    add(expand("mtail", size["tail"], ("tail", "ibias", "vss", "vss"), "tail"))

    # input pair, dummies and loads
    add(expand("minp", size["input_p"], ("outn", "inp", "tail", "vss"), "pair_a"))
    add(expand("minn", size["input_n"], ("outp", "inn", "tail", "vss"), "pair_b"))
    add(expand("mdum", size["pair_dummy"], ("vss", "vss", "vss", "vss"), "pair_dummy"))
    add(expand("rloadp", size["load"], ("vdd", "outp", "vss"), "load"))
    add(expand("rloadn", size["load"], ("vdd", "outn", "vss"), "load"))
    return cell


def latch(size):
    cell = Subcircuit("latch", ("inp", "inn", "latch", "setb", "resetb", "vdd", "vss"))
    add = cell.elements.extend

    # clock buffer
    add(expand("mbuf1n", size["buffer1_n"], ("clkb", "latch", "vss", "vss")))
    add(expand("mbuf1p", size["buffer1_p"], ("clkb", "latch", "vdd", "vdd")))
    add(expand("mbuf2n", size["buffer2_n"], ("clk", "clkb", "vss", "vss")))
    add(expand("mbuf2p", size["buffer2_p"], ("clk", "clkb", "vdd", "vdd")))

    # clocked tail and input pair
    add(expand("mtail", size["tail"], ("tl", "clk", "vss", "vss")))
    add(expand("minp", size["input"], ("dn", "inp", "tl", "vss")))
    add(expand("minn", size["input"], ("dp", "inn", "tl", "vss")))

    # cross-coupled inverters
    add(expand("mcrossn1", size["cross_n"], ("setb", "resetb", "dn", "vss")))
    add(expand("mcrossn2", size["cross_n"], ("resetb", "setb", "dp", "vss")))
    add(expand("mcrossp1", size["cross_p"], ("setb", "resetb", "vdd", "vdd")))
    add(expand("mcrossp2", size["cross_p"], ("resetb", "setb", "vdd", "vdd")))

    # reset switches, both outputs and both internal nodes to vdd
    for index, node in enumerate(("setb", "resetb", "dn", "dp"), start=1):
        add(expand(f"mreset{index}", size["reset"], (node, "clk", "vdd", "vdd")))
    return cell


def srlatch(size):
    cell = Subcircuit("srlatch", ("setb", "resetb", "q", "qb", "vdd", "vss"))
    add = cell.elements.extend

    # Buffer both inputs with two inverters each. The latch nodes then see the same load whatever
    # state the SR latch holds, which would otherwise bias each decision towards the previous one.
    for side in ("setb", "resetb"):
        add(expand(f"m{side}1n", size["input_n"], (f"{side}_i", side, "vss", "vss")))
        add(expand(f"m{side}1p", size["input_p"], (f"{side}_i", side, "vdd", "vdd")))
        add(expand(f"m{side}2n", size["input_n"], (f"{side}_b", f"{side}_i", "vss", "vss")))
        add(expand(f"m{side}2p", size["input_p"], (f"{side}_b", f"{side}_i", "vdd", "vdd")))

    # NAND driving q
    add(expand("mq_p1", size["nand_p"], ("q", "setb_b", "vdd", "vdd")))
    add(expand("mq_p2", size["nand_p"], ("q", "qb", "vdd", "vdd")))
    add(expand("mq_n1", size["nand_n"], ("q", "setb_b", "xq", "vss")))
    add(expand("mq_n2", size["nand_n"], ("xq", "qb", "vss", "vss")))

    # NAND driving qb
    add(expand("mqb_p1", size["nand_p"], ("qb", "resetb_b", "vdd", "vdd")))
    add(expand("mqb_p2", size["nand_p"], ("qb", "q", "vdd", "vdd")))
    add(expand("mqb_n1", size["nand_n"], ("qb", "resetb_b", "xqb", "vss")))
    add(expand("mqb_n2", size["nand_n"], ("xqb", "q", "vss", "vss")))
    return cell


def comparator(sizing=None):
    """Subcircuits of the comparator, leaves first and the top cell last."""
    size = (sizing or load_sizing())["comparator"]
    top = Subcircuit("comparator", PORTS)
    top.instances = [
        Instance("xpre", "preamp", ("inp", "inn", "ibias", "pre_p", "pre_n", "vdd", "vss")),
        Instance("xlat", "latch", ("pre_p", "pre_n", "latch", "setb", "resetb", "vdd", "vss")),
        Instance("xsr", "srlatch", ("setb", "resetb", "outp", "outn", "vdd", "vss")),
    ]
    return [preamp(size["preamp"]), latch(size["latch"]), srlatch(size["srlatch"]), top]
