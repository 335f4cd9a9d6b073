"""Guard ring checks shared by the layout tests"""

import klayout.db as db

from codara.layout.geometry import layer


def assert_ring_closed(layout, top, ring):
    """One closed tap ring and one closed metal1 ring around every device of the top cell."""
    taps = db.Region(top.shapes(layer(layout, "tap"))).merged()
    outer = ring.outer.to_itype(layout.dbu)
    pieces = [polygon for polygon in taps.each() if polygon.bbox() == outer]
    assert len(pieces) == 1, "no tap polygon spans the whole ring"
    assert pieces[0].holes() == 1, "the ring is not closed"
    inner = ring.inner.to_itype(layout.dbu)
    assert all(instance.bbox().inside(inner) for instance in top.each_inst()), "a device is outside the ring"

    metal = db.Region(top.shapes(layer(layout, "met1"))).merged()
    closed = [polygon for polygon in metal.each() if polygon.holes() == 1 and inner.inside(polygon.bbox())]
    assert closed and all(polygon.bbox().inside(outer) for polygon in closed), "the ring's metal1 is not closed"
    assert ring.contacts > 0
