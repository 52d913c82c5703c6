# ----------------------------------------------------------------------------
# cells.py    recipes of the uvring cells
# ----------------------------------------------------------------------------

from uvring import devices, schematic
from uvring.layout import Drawing, LayoutError


def track(drawing, k):
    """Centre of Metal2 pin track k, in the middle of site k."""
    return k * drawing.t.site + drawing.t.site // 2


def vertical(drawing, net, k, y0, y1):
    x = track(drawing, k) - drawing.r.wire // 2
    drawing.wire(net, x, y0, x + drawing.r.wire, y1)
    return x


# ----------------------------------------------------------------------------
# Filler
# ----------------------------------------------------------------------------

def fill1(layout):
    d = Drawing(layout, "uvr_fill1", 1)
    d.rails()
    d.tap_strips()
    d.ptap_ring([])
    d.straps()
    return d.finish()


# ----------------------------------------------------------------------------
# Inverter, drive x1
# ----------------------------------------------------------------------------

def inv_x1(layout):
    sch = schematic.read("uvr_inv_x1")
    mn, mp = sch.device("MN0"), sch.device("MP0")
    d = Drawing(layout, "uvr_inv_x1", 6)
    t, r = d.t, d.r
    d.rails()
    d.tap_strips()

    # PMOS tile between the contacted left side and a column merged with the right side
    side = 2 * t.keepout + r.cnt
    tile = devices.pmos_tile(d, mp.nm("w")).place(side + r.tile_gap, t.pband_y0)
    column = tile.activ.x1 + r.tile_gap
    d.ntap_column(0, side, t.keepout)
    d.ntap_column(column, d.width, column + r.cnt_activ)

    # NMOS mirrored so that its drain lies under the tile's drain
    n = devices.nmos(d, mn.nm("w"), 1)
    drain_offset = n.local_activ.right - n.local_columns[1][1]
    n.place(tile.drains[0][0] - drain_offset, t.nband_y1 - mn.nm("w"), mirror=True)
    if n.drains[0] != tile.drains[0]:
        raise LayoutError("uvr_inv_x1: NMOS drain %s not under the PMOS drain %s" % (n.drains[0], tile.drains[0]))
    if n.activ.x0 - t.ring < t.g0 or d.width - t.ring - n.activ.x1 < r.source_gap:
        raise LayoutError("uvr_inv_x1: NMOS too close to its ring")
    d.ptap_ring([(t.ring, d.width - t.ring)])

    # source Metal1 to the rails
    for x0, x1 in n.sources:
        d.box("metal1", x0, 0, x1, n.activ.y1)
    for x0, x1 in tile.sources:
        d.box("metal1", x0, tile.activ.y0, x1, t.height)

    # Y straight up the drain column
    y_track = tile.drains[0][0] // t.site
    vertical(d, "Y", y_track, n.activ.y0, tile.activ.y1)

    # A: gate contacts above the right source columns, crossing one track right of them
    source = n.sources[0]
    pad = source[0] - r.m1_end
    nmos_contact = devices.gate_contact(d, n, source[0], nmos_side=True)
    pmos_contact = devices.gate_contact(d, tile, tile.sources[1][0], nmos_side=False)
    a_track = y_track + 2
    a_x = vertical(d, "A", a_track, nmos_contact.y0, pmos_contact.y1)
    d.wire("A", pad, nmos_contact.y0, a_x + r.wire, nmos_contact.y1)
    d.wire("A", pad, pmos_contact.y0, a_x + r.wire, pmos_contact.y1)

    d.straps()
    d.label("A", track(d, a_track), (t.ngate_y1 + t.ntap_y0) // 2)
    d.label("Y", track(d, y_track), (t.ngate_y1 + t.ntap_y0) // 2)
    return d.finish()


RECIPES = {
    "uvr_fill1":  fill1,
    "uvr_inv_x1": inv_x1,
}
