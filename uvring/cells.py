# ----------------------------------------------------------------------------
# cells.py    recipes of the uvring cells
# ----------------------------------------------------------------------------

import math

import klayout.db as db

from uvring import devices, kit, model, schematic, tables
from uvring.layout import Drawing, LayoutError, Rules
from uvring.template import Template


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

def filler(layout, name, sites):
    d = Drawing(layout, name, sites)
    d.rails()
    d.tap_strips()
    d.ptap_ring([])
    d.straps()
    return d.finish()


def fill1(layout):
    return filler(layout, "uvr_fill1", 1)


def fill4(layout):
    return filler(layout, "uvr_fill4", 4)


# ----------------------------------------------------------------------------
# Tap cell
# ----------------------------------------------------------------------------

def contact_run(d, x, y0, y1):
    """Contacts at x from y0 to y1, evenly spread at the contact pitch or wider."""
    r = d.r
    count = (y1 - y0 - r.cnt) // r.cnt_pitch + 1
    if count < 1:
        raise LayoutError("%s: no contact fits from y = %d to %d nm" % (d.name, y0, y1))
    step = (y1 - y0 - r.cnt) // max(count - 1, 1)
    step -= step % kit.grid_nm()
    for k in range(count):
        d.contact(x, y0 + k * step)


def tap(layout):
    """Both bands solid tap diffusion of their ring's type, each contacted in a column and
    joined by Metal1 to its rail, the middle straps and the rings' strips."""
    d = Drawing(layout, "uvr_tap", 1)
    t, r, w = d.t, d.r, d.width
    d.rails()
    d.tap_strips()
    d.ptap_ring([])
    d.box("activ", 0, t.bottom_y0, w, t.ptap_y1)
    d.box("activ", 0, t.ntap_y0, w, t.top_y1)
    x = (w - r.cnt) // 2
    x -= x % kit.grid_nm()
    rail_contact = (t.bottom_y0 + t.bottom_y1 + r.cnt) // 2
    strap_contact = (t.ptap_y0 + t.ptap_y1 - r.cnt) // 2
    contact_run(d, x, rail_contact + r.cnt_space, strap_contact - r.cnt_space)
    rail_contact = (t.top_y0 + t.top_y1 - r.cnt) // 2
    strap_contact = (t.ntap_y0 + t.ntap_y1 + r.cnt) // 2
    contact_run(d, x, strap_contact + r.cnt_space, rail_contact - r.cnt_space)
    d.box("metal1", t.keepout, 0, w - t.keepout, t.ptap_y1)
    d.box("metal1", t.keepout, t.ntap_y0, w - t.keepout, t.height)
    d.straps()
    return d.finish()


# ----------------------------------------------------------------------------
# Devices from the layout model
# ----------------------------------------------------------------------------

def form_of(device, terms):
    """The layout model's form for a schematic device, whose model the schematic reader has checked."""
    return model.pick(schematic.KINDS[device.model], device.nm("w"), terms, model.off_rail(device))


def sites_for(t, terms, forms, side):
    """Whole sites that hold each form between two side columns."""
    width = max(2 * side + form.extent(terms) for form in forms)
    return -(-width // t.site)


def sources_to_rails(d, device):
    for x0, x1 in device.sources:
        if device.kind == "nmos":
            d.box("metal1", x0, 0, x1, device.activ.y1)
        else:
            d.box("metal1", x0, device.activ.y0, x1, d.t.height)


def side_width(t):
    """Contacted side column: a contact with the Metal1 keep-out on both sides."""
    return 2 * t.keepout + kit.rule_nm("Cnt_a")


def start(layout, name, forms, t, terms):
    d = Drawing(layout, name, sites_for(t, terms, forms, side_width(t)))
    d.rails()
    d.tap_strips()
    return d


def contact_rows(d):
    """(y0, y1) of the NMOS and the PMOS gate contact rows."""
    t, r = d.t, d.r
    n0 = t.nband_y1 + r.m1_space
    p0 = t.pband_y0 - r.m1_space - r.cnt
    return (n0, n0 + r.cnt), (p0, p0 + r.cnt)


# ----------------------------------------------------------------------------
# Gate inputs and drain outputs
# ----------------------------------------------------------------------------

def gate_input(d, net, n, p, k):
    """Gate contacts above the left source columns of an NMOS and a PMOS, joined on track k."""
    r = d.r
    contacts = [devices.gate_contact(d, n, n.sources[0][0], nmos_side=True),
                devices.gate_contact(d, p, p.sources[0][0], nmos_side=False)]
    x = vertical(d, net, k, contacts[0].y0, contacts[1].y1)
    for contact in contacts:
        d.wire(net, min(x, contact.x0 - r.m1_end), contact.y0, max(x + r.wire, contact.x1 + r.m1_end), contact.y1)
    return contacts


def drain_output(d, net, n, p):
    """Drains of an NMOS and a PMOS joined: straight up one shared column, or else by bars in
    the gate rows and a wire on the rightmost track that both bars reach. Returns the track."""
    t, r = d.t, d.r
    if len(n.drains) == 1 and n.drains == p.drains:
        k = n.drains[0][0] // t.site
        x0, x1 = n.drains[0]
        if not track(d, k) - r.wire // 2 <= x0 < x1 <= track(d, k) + r.wire // 2:
            raise LayoutError("%s: drain column %d to %d of %s is off the wire of track %d" % (d.name, x0, x1, net, k))
        vertical(d, net, k, n.activ.y0, p.activ.y1)
        return k
    (ny0, ny1), (py0, py1) = contact_rows(d)
    for device, y0, y1 in ((n, ny0, ny1), (p, py0, py1)):
        for x0, x1 in device.drains:
            if device.kind == "nmos":
                d.wire(net, x0, device.activ.y1 - r.cnt, x1, y1)
            else:
                d.wire(net, x0, y0, x1, device.activ.y0 + r.cnt)
        d.wire(net, device.drains[0][0], y0, device.drains[-1][1], y1)
    low = max(n.drains[0][0], p.drains[0][0])
    high = min(n.drains[-1][1], p.drains[-1][1])
    tracks = [k for k in range(d.width // t.site) if low <= track(d, k) - r.wire // 2 and track(d, k) + r.wire // 2 <= high]
    if not tracks:
        raise LayoutError("%s: no track reaches both drain bars of %s" % (d.name, net))
    vertical(d, net, tracks[-1], ny0, py1)
    return tracks[-1]


def label_row(t):
    return (t.ngate_y1 + t.ntap_y0) // 2


# ----------------------------------------------------------------------------
# Inverters
# ----------------------------------------------------------------------------

def placed_pair(layout, name, one_column):
    """Devices MN0 and MP0 of the schematic, both from the left side column with their sources
    on the left; one_column asks for their drains to line up in a single column."""
    sch = schematic.read(name)
    terms = model.Terms()
    forms = [form_of(sch.device("MN0"), terms), form_of(sch.device("MP0"), terms)]
    t = Template()
    d = start(layout, name, forms, t, terms)
    n = devices.Ringed(d, forms[0], side_width(t))
    p = devices.Ringed(d, forms[1], side_width(t))
    if one_column and (len(n.drains) != 1 or n.drains != p.drains):
        raise LayoutError("%s: NMOS drains %s and PMOS drains %s are not one column" % (name, n.drains, p.drains))
    return d, t, n, p


def inv_x1(layout):
    d, t, n, p = placed_pair(layout, "uvr_inv_x1", one_column=True)
    d.ptap_ring(n.holes)
    d.ntap_ring(p.holes)
    sources_to_rails(d, n)
    sources_to_rails(d, p)

    # Y straight up the drain column, A two tracks to its left
    y_track = drain_output(d, "Y", n, p)
    a_track = y_track - 2
    gate_input(d, "A", n, p, a_track)

    d.straps()
    d.label("A", track(d, a_track), label_row(t))
    d.label("Y", track(d, y_track), label_row(t))
    return d.finish()


def inverter(layout, name):
    """A on track 0, Y where both drain bars reach."""
    d, t, n, p = placed_pair(layout, name, one_column=False)
    d.ptap_ring(n.holes)
    d.ntap_ring(p.holes, p.columns)
    sources_to_rails(d, n)
    sources_to_rails(d, p)
    gate_input(d, "A", n, p, 0)
    y_track = drain_output(d, "Y", n, p)
    d.straps()
    d.label("A", track(d, 0), label_row(t))
    d.label("Y", track(d, y_track), label_row(t))
    return d.finish()


def inv_x2(layout):
    return inverter(layout, "uvr_inv_x2")


def inv_x4(layout):
    return inverter(layout, "uvr_inv_x4")


def inv_x8(layout):
    return inverter(layout, "uvr_inv_x8")


def clkinv_x8(layout):
    return inverter(layout, "uvr_clkinv_x8")


# ----------------------------------------------------------------------------
# Buffers
# ----------------------------------------------------------------------------

def on_track(layout, name, forms, x, terms):
    """x moved right by less than a site where the NMOS and the PMOS of a stage each have one
    drain column and the two line up, so that the column lies on a track's wire; otherwise x."""
    t = Template()
    probe = Drawing(layout, "%s_probe" % name, 1)
    centres = set()
    for form in forms:
        fingers = 2 if form.style == "tiled" else form.N
        if fingers > 2 or form.style == "tiled" and form.tiles > 1:
            centres.add(None)
            continue
        device = devices.pcell(probe, form.kind, form.W, fingers)
        x0, x1 = device.local_columns[1]
        centres.add(terms.gap[form.kind] + (x0 + x1) // 2 - device.local_activ.left)
    layout.delete_cell(probe.cell.cell_index())
    if len(centres) != 1 or None in centres:
        return x
    return x + (t.site // 2 - x - centres.pop()) % t.site


def buffer(layout, name):
    """Two stages, the second one ring segment to the right of the first, or as little more as
    brings a single drain column onto a track. A first stage whose drains line up takes A two
    tracks to their left, as uvr_inv_x1; any other takes A on track 0."""
    sch = schematic.read(name)
    terms = model.Terms()
    first = [form_of(sch.device("MN0"), terms), form_of(sch.device("MP0"), terms)]
    second = [form_of(sch.device("MN1"), terms), form_of(sch.device("MP1"), terms)]
    t = Template()
    side = side_width(t)
    x = on_track(layout, name, second, side + max(form.extent(terms) for form in first) + t.ring, terms)
    d = Drawing(layout, name, -(-(x + max(f.extent(terms) for f in second) + side) // t.site))
    d.rails()
    d.tap_strips()

    n0, p0 = devices.Ringed(d, first[0], side), devices.Ringed(d, first[1], side)
    n1, p1 = devices.Ringed(d, second[0], x), devices.Ringed(d, second[1], x)
    d.ptap_ring(n0.holes + n1.holes)
    d.ntap_ring(p0.holes + p1.holes, p0.columns + p1.columns)
    for device in (n0, p0, n1, p1):
        sources_to_rails(d, device)

    # the first stage's output track is also the second stage's input wire
    inner = drain_output(d, "n1", n0, p0)
    a_track = inner - 2 if len(n0.drains) == 1 and n0.drains == p0.drains else 0
    gate_input(d, "A", n0, p0, a_track)
    gate_input(d, "n1", n1, p1, inner)
    x_track = drain_output(d, "X", n1, p1)

    d.straps()
    d.label("A", track(d, a_track), label_row(t))
    d.label("X", track(d, x_track), label_row(t))
    return d.finish()


def buf_x2(layout):
    return buffer(layout, "uvr_buf_x2")


def buf_x4(layout):
    return buffer(layout, "uvr_buf_x4")


def buf_x8(layout):
    return buffer(layout, "uvr_buf_x8")


def buf_x16(layout):
    return buffer(layout, "uvr_buf_x16")


def clkbuf_x4(layout):
    return buffer(layout, "uvr_clkbuf_x4")


def clkbuf_x8(layout):
    return buffer(layout, "uvr_clkbuf_x8")


def clkbuf_x16(layout):
    return buffer(layout, "uvr_clkbuf_x16")


# ----------------------------------------------------------------------------
# Tie cells
# ----------------------------------------------------------------------------

def tie(layout, name, output, high):
    """A diode-connected device holds n1, the gate of the other device, at the level that turns
    that device on: the NMOS is the diode of a tie-high and the PMOS that of a tie-low. n1 runs
    along the shared drain column through both gate rows, and stops M1.b short of the other
    device's drain column, which is the output."""
    d, t, n, p = placed_pair(layout, name, one_column=True)
    r = d.r
    d.ptap_ring(n.holes)
    d.ntap_ring(p.holes)
    sources_to_rails(d, n)
    sources_to_rails(d, p)

    k = n.drains[0][0] // t.site
    contacts = [devices.gate_contact(d, n, n.sources[0][0], nmos_side=True),
                devices.gate_contact(d, p, p.sources[0][0], nmos_side=False)]
    if high:
        x = vertical(d, "n1", k, n.activ.y0, contacts[1].y1)
    else:
        x = vertical(d, "n1", k, contacts[0].y0, p.activ.y1)
    for contact in contacts:
        d.wire("n1", contact.x0 - r.m1_end, contact.y0, x + r.wire, contact.y1)
    driver = p if high else n
    vertical(d, output, k, driver.activ.y0, driver.activ.y1)

    d.straps()
    d.label(output, track(d, k), (driver.activ.y0 + driver.activ.y1) // 2)
    return d.finish()


def tiehi(layout):
    return tie(layout, "uvr_tiehi", "HI", high=True)


def tielo(layout):
    return tie(layout, "uvr_tielo", "LO", high=False)


# ----------------------------------------------------------------------------
# Two-input gates
# ----------------------------------------------------------------------------

# a Via1 pad may sit this far beside the centre of the drain column it lands on, and a gate's
# Via1 this far past its hole's end, over the ring segment, joined to the contact in the row
VIA_OFFSET = 140
GATE_JOG   = 160


def columns_of(form, x, terms, mirror=False):
    """(role, x0, x1) of the contact columns that Ringed draws for a form whose hole starts at x."""
    result = []
    for piece_x, piece in zip(piece_starts(form, x, terms), form.pieces()):
        left, right = piece.gaps(terms)
        if piece.style == "tiled":
            pitch = 2 * terms.gap[piece.kind] + terms.activ(2) + terms.ring
            starts = [piece_x + k * pitch + terms.gap[piece.kind] for k in range(piece.tiles)]
            counts = [2] * piece.tiles
        else:
            starts = [piece_x + (right if mirror else left)]
            counts = [piece.N]
        for start, count in zip(starts, counts):
            roles = piece.roles(count)
            if mirror:
                roles = roles[::-1]
            for k, role in enumerate(roles):
                x0 = start + terms.e + k * terms.pitch
                result.append((role, x0, x0 + terms.c))
    return result


def piece_starts(form, x, terms):
    starts = []
    for length in form.holes(terms):
        starts.append(x)
        x += length + terms.ring
    return starts


def drains_of(form, x, terms, mirror=False):
    return [(x0, x1) for role, x0, x1 in columns_of(form, x, terms, mirror) if role == "D"]


def rise(d, net, device, columns):
    """Metal1 from drain columns into the device's gate contact row."""
    (ny0, ny1), (py0, py1) = contact_rows(d)
    for x0, x1 in columns:
        if device.kind == "nmos":
            d.wire(net, x0, device.activ.y1 - d.r.cnt, x1, ny1)
        else:
            d.wire(net, x0, py0, x1, device.activ.y0 + d.r.cnt)


def row_bar(d, net, kind, x0, x1):
    (ny0, ny1), (py0, py1) = contact_rows(d)
    y0, y1 = (ny0, ny1) if kind == "nmos" else (py0, py1)
    d.wire(net, x0, y0, x1, y1)


def band_pad(d, net, device, column, k):
    """A Via1 pad on a drain column in the band, on track k; returns the via's centre height."""
    r = d.r
    x = track(d, k)
    centre = (column[0] + column[1]) // 2
    if abs(x - centre) > VIA_OFFSET:
        raise LayoutError("%s: track %d is %d nm beside the %s drain column at %d" % (d.name, k, x - centre, net, column[0]))
    y = (device.activ.y0 + device.activ.y1) // 2
    y -= y % kit.grid_nm()
    half_x, half_y = r.via // 2 + r.via_m1, r.via // 2 + r.via_m1_end
    d.wire(net, min(x - half_x, column[0]), y - half_y, max(x + half_x, column[1]), y + half_y)
    return y


def row_pad(d, net, kind, k, alone=False):
    """A Via1 pad on a drain bar in the gate contact row, on track k, grown away from the band,
    and grown to Metal1's least area where it stands alone; returns the via's centre height."""
    r = d.r
    x = track(d, k)
    (ny0, ny1), (py0, py1) = contact_rows(d)
    half_x, tall = r.via // 2 + r.via_m1_end, r.via + 2 * r.via_m1
    if alone:
        tall = max(tall, -(-r.m1_area // (2 * half_x)))
        tall += -tall % kit.grid_nm()
    y0, y1 = (ny0, ny0 + tall) if kind == "nmos" else (py1 - tall, py1)
    d.wire(net, x - half_x, y0, x + half_x, y1)
    y = (y0 + y1) // 2
    return y - y % kit.grid_nm()


def contacts_on(d, net, placed, k):
    """Gate contacts at (device, x) joined by stubs in their rows to a vertical wire on track k."""
    r = d.r
    contacts = [devices.gate_contact(d, device, x, nmos_side=device.kind == "nmos") for device, x in placed]
    x = vertical(d, net, k, min(c.y0 for c in contacts), max(c.y1 for c in contacts))
    for contact in contacts:
        d.wire(net, min(x, contact.x0 - r.m1_end), contact.y0, max(x + r.wire, contact.x1 + r.m1_end), contact.y1)
    return x


def on_a_track(t, column, x, step):
    """x moved right by the least multiple of step that brings the column's centre within
    VIA_OFFSET of a track's centre; column is given for the hole at x."""
    centre = (column[0] + column[1]) // 2
    for shift in range(0, 2 * t.site, step):
        off = (centre + shift - t.site // 2) % t.site
        if min(off, t.site - off) <= VIA_OFFSET:
            return x + shift
    raise LayoutError("no shift puts the drain column at %d nm on a track" % column[0])


def pair_plan(t, terms, side, first, second, mirror, tracks, limit):
    """Holes of the parallel pair, the first from the side column and the second one ring or more
    to its right, such that each output track lands on a drain column of either device or on
    the drain bar between them. Returns (x_first, x_second, landings) of the narrowest plan,
    a landing being the column's index in the pair's drains or None for the bar."""
    step = 2 * kit.grid_nm()
    rules = Rules()
    best = None
    for x_first in range(side, side + 2 * t.site, step):
        start = x_first + first.extent(terms) + terms.ring
        for x_second in range(start, start + 2 * t.site, step):
            end = x_second + second.extent(terms) + side
            if end > limit or best and end > best[0]:
                continue
            drains = drains_of(first, x_first, terms) + drains_of(second, x_second, terms, mirror)
            bar = (drains[0][0], drains[-1][1])
            landings = []
            for k in tracks:
                x = k * t.site + t.site // 2
                near = [j for j, (x0, x1) in enumerate(drains) if abs(x - (x0 + x1) // 2) <= VIA_OFFSET]
                half = rules.via // 2 + rules.via_m1_end
                if near:
                    landings.append(near[0])
                elif bar[0] <= x - half and x + half <= bar[1]:
                    landings.append(None)
                else:
                    break
            else:
                key = (end, landings.count(None))
                if best is None or key < best[:2]:
                    best = (end, landings.count(None), x_first, x_second, landings)
    if best is None:
        raise LayoutError("no place for the parallel pair lands every output track")
    return best[2], best[3], best[4]


def free_track(d, low, high, leftmost):
    """The track nearest the left (or the right) whose wire lies between low and high."""
    t, r = d.t, d.r
    ks = [k for k in range(d.width // t.site)
          if low <= track(d, k) - r.wire // 2 and track(d, k) + r.wire // 2 <= high]
    if not ks:
        raise LayoutError("%s: no track between %d and %d nm" % (d.name, low, high))
    return ks[0] if leftmost else ks[-1]


def two_input(layout, name, stack_kind):
    """A two-input gate: the series stack in the stack_kind band (the device on the rail, then the
    one off the rails, whose output drains each sit on a track), the parallel pair in the other
    band with one drain bar in its gate row. The output joins the bands on Metal2, because in
    Metal1 it would cross an input; both inputs and the inner node stay in Metal1."""
    sch = schematic.read(name)
    terms = model.Terms()
    t = Template()
    side = side_width(t)
    nand = stack_kind == "nmos"
    pair_kind = "pmos" if nand else "nmos"
    low_name, up_name = ("MN1", "MN0") if nand else ("MP0", "MP1")
    first_name, second_name = ("MP1", "MP0") if nand else ("MN0", "MN1")
    low, up = form_of(sch.device(low_name), terms), form_of(sch.device(up_name), terms)
    first, second = form_of(sch.device(first_name), terms), form_of(sch.device(second_name), terms)
    if low.off_rail or not up.off_rail or first.off_rail or second.off_rail:
        raise LayoutError("%s: %s is not a rail device under an off-rail one beside a parallel pair" % (name, [low_name, up_name]))
    step = 2 * kit.grid_nm()

    # the stack: each piece of the off-rail device with an output column on a track; a second
    # piece is mirrored, its output facing the first's
    x_low = side
    pieces = up.pieces()
    starts, x = [], x_low + low.extent(terms) + terms.ring
    for k, piece in enumerate(pieces):
        mirror = k % 2 == 1
        x = on_a_track(t, drains_of(piece, x, terms, mirror)[0], x, step)
        starts.append(x)
        x += piece.extent(terms) + terms.ring
    outputs = [c for k, (piece, x) in enumerate(zip(pieces, starts)) for c in drains_of(piece, x, terms, k % 2 == 1)]
    tracks = [int(round(((c[0] + c[1]) // 2 - t.site // 2) / t.site)) for c in outputs]
    stack_end = starts[-1] + pieces[-1].extent(terms) + side

    # the pair, within the narrowest width that holds both bands
    mirror_second = second.style != "tiled" and second.N % 2 == 1
    for sites in range(-(-stack_end // t.site), -(-stack_end // t.site) + 6):
        try:
            x_first, x_second, landings = pair_plan(t, terms, side, first, second, mirror_second, tracks, sites * t.site)
            break
        except LayoutError:
            continue
    else:
        raise LayoutError("%s: no width up to six sites past the stack holds the pair" % name)

    d = Drawing(layout, name, sites)
    d.rails()
    d.tap_strips()
    r = d.r
    bottom = devices.Ringed(d, low, x_low)
    tops = [devices.Ringed(d, piece, x, mirror=k % 2 == 1) for k, (piece, x) in enumerate(zip(pieces, starts))]
    one = devices.Ringed(d, first, x_first)
    two = devices.Ringed(d, second, x_second, mirror=mirror_second)
    stack_holes = bottom.holes + [h for top in tops for h in top.holes]

    # a second piece's inner node is joined above the band, over a tap column cut short there
    join = None
    short = {}
    if len(tops) == 2:
        if nand:
            raise LayoutError("%s: a split NMOS off the rails is not drawn" % name)
        join = tops[0].activ.y1 + r.m1_space
        short[tops[0].holes[0][1]] = tops[0].activ.y1
    if nand:
        d.ptap_ring(stack_holes)
        d.ntap_ring(one.holes + two.holes, one.columns + two.columns)
    else:
        d.ptap_ring(one.holes + two.holes)
        d.ntap_ring(stack_holes, bottom.columns, short)
    for device in (bottom, one, two):
        sources_to_rails(d, device)

    # inner node: beside each other in the NMOS band a plate joins the two columns; otherwise
    # both go into the gate row and a bar joins them
    if nand and bottom.drains[-1] == max(bottom.drains + bottom.sources) and len(tops[0].sources) == 1:
        d.wire("n1", bottom.drains[-1][0], bottom.activ.y0, tops[0].sources[0][1], bottom.activ.y1)
        inner_bar = None
    else:
        centre = bottom.drains[-1]
        rise(d, "n1", bottom, [centre])
        rise(d, "n1", tops[0], [tops[0].sources[0]])
        row_bar(d, "n1", stack_kind, centre[0], tops[0].sources[0][1])
        inner_bar = (centre[0], tops[0].sources[0][1])
    if join is not None:
        ends = [tops[0].sources[0], tops[1].sources[-1]]
        for x0, x1 in ends:
            d.wire("n1", x0, tops[0].activ.y1 - r.cnt, x1, join + r.cnt)
        d.wire("n1", ends[0][0], join, ends[1][1], join + r.cnt)

    # output: the pair's drains on one bar, Metal2 from each stack output to a pair drain or the bar
    pair_drains = one.drains + two.drains
    rise(d, "Y", one, one.drains)
    rise(d, "Y", two, two.drains)
    row_bar(d, "Y", pair_kind, pair_drains[0][0], pair_drains[-1][1])
    stack_outputs = [(top, c) for top in tops for c in top.drains]
    label_at = None
    for (top, column), k, landing in zip(stack_outputs, tracks, landings):
        y_stack = band_pad(d, "Y", top, column, k)
        if landing is None:
            y_pair = row_pad(d, "Y", pair_kind, k)
        else:
            owner = one if landing < len(one.drains) else two
            y_pair = band_pad(d, "Y", owner, pair_drains[landing], k)
        d.jumper(track(d, k), [y_stack, y_pair])
        label_at = label_at or (track(d, k), y_stack)

    # inputs: the rail device's gate on the left, the off-rail device's on the right
    left_input, right_input = ("B", "A") if nand else ("A", "B")
    first_metal = min(pair_drains[0][0], inner_bar[0] if inner_bar else d.width)
    k_left = free_track(d, t.keepout, first_metal - r.m1_space, leftmost=False)
    contacts_on(d, left_input, [(bottom, bottom.sources[0][0]), (one, one.sources[0][0])], k_left)
    last_metal = max(pair_drains[-1][1], inner_bar[1] if inner_bar else 0)
    placed = [(top, top.drains[-1][0]) for top in tops]
    k_right = free_track(d, last_metal + r.m1_space, d.width - t.keepout, leftmost=True)
    contacts_on(d, right_input, placed + [(two, two.sources[-1][0])], k_right)

    d.straps()
    d.label(left_input, track(d, k_left), label_row(t))
    d.label(right_input, track(d, k_right), label_row(t))
    d.label("Y", *label_at)
    return d.finish()


def nand2_x1(layout):
    return two_input(layout, "uvr_nand2_x1", "nmos")


def nand2_x2(layout):
    return two_input(layout, "uvr_nand2_x2", "nmos")


def nor2_x1(layout):
    return two_input(layout, "uvr_nor2_x1", "pmos")


def nor2_x2(layout):
    return two_input(layout, "uvr_nor2_x2", "pmos")


# ----------------------------------------------------------------------------
# Flip-flop
# ----------------------------------------------------------------------------

# devices from left to right in both bands: clock and data inverters, then each node's core
# device and write gate, master before slave, then the output inverter
DFF_ORDER = (["C0", "C1", "D0", "D1"] + [g for i in range(1, 5) for g in ("M%d" % i, "W%d" % i, "T%d" % i, "S%d" % i)]
             + ["Q"])

# Metal3 tracks of the trunks, in track pitches above the VSS rail: the lower ones for nets
# whose NMOS terminals may share a track with an upper net's PMOS terminal
LOWER_TRUNKS = range(1, 7)
UPPER_TRUNKS = range(7, 13)


class Terminal:
    """One net's landing of a device: a Via1 pad at the centre of track k, height y."""

    def __init__(self, net, k, y):
        self.net, self.k, self.y = net, k, y


def site_centre(t, k):
    return k * t.site + t.site // 2


def nearest_track(t, x):
    return int(round((x - t.site // 2) / t.site))


def piece_terminals(t, terms, r, form, x, nets, mirror=False):
    """Tracks of the terminals of one piece whose hole starts at x, or None where a terminal has
    no track: (net, track, place) with place "band" (a pad on the column given), "bar" (a pad on
    the column given, whose device's drains are joined by a bar in the gate row) or "gate" (the
    gate contact's pad). nets is (drain, gate, source) and a source on a rail has no terminal."""
    drain, gate, source = nets
    edge = r.cnt_poly + r.poly_activ
    columns = columns_of(form, x, terms, mirror)
    hole_end = x + form.extent(terms)
    found = []
    single = form.style != "tiled" and form.N == 1
    if single:
        for role, x0, x1 in columns:
            net = drain if role == "D" else source
            if net in model.RAILS:
                continue
            k = nearest_track(t, (x0 + x1) // 2)
            if abs(site_centre(t, k) - (x0 + x1) // 2) > VIA_OFFSET:
                return None
            found.append((net, k, ("band", (x0, x1))))
        taken = {k for _, k, _ in found}
        near = [k for k in range(nearest_track(t, x) - 1, nearest_track(t, hole_end) + 2) if k not in taken]
        reach = [k for k in near if x + edge <= site_centre(t, k) <= hole_end + GATE_JOG]
        if not reach:
            return None
        k = min(reach, key=lambda k: abs(site_centre(t, k) - (x + hole_end) // 2))
        found.append((gate, k, ("gate", None)))
        return found
    drains = [(x0, x1) for role, x0, x1 in columns if role == "D"]
    half = r.via // 2 + r.via_m1_end
    landing = [(nearest_track(t, (x0 + x1) // 2), (x0, x1)) for x0, x1 in drains
               if abs(site_centre(t, nearest_track(t, (x0 + x1) // 2)) - (x0 + x1) // 2) <= VIA_OFFSET]
    before = [k for k in range(nearest_track(t, x), nearest_track(t, drains[0][0]) + 1)
              if x + edge + r.cnt // 2 <= site_centre(t, k) <= drains[0][0] - r.m1_space - half]
    if not landing or not before:
        return None
    return [(drain, landing[0][0], ("bar", landing[0][1])), (gate, before[-1], ("gate", None))]


def dff(layout, name):
    """Master and slave DICE latches, every MOS in its own ring hole. Each terminal of a device
    lands through Via1 on a track, and Metal2 on that track reaches the net's Metal3 trunk; an
    NMOS and a PMOS terminal share a track only where their nets' trunks lie apart, so that no
    two nets meet on Metal2, and the trunks share Metal3 tracks where their spans do not overlap."""
    sch = schematic.read(name)
    terms = model.Terms()
    t = Template()
    r = Rules()
    side = side_width(t)
    step = 2 * kit.grid_nm()

    # each net's trunk below or above the middle: lower where it has more NMOS terminals, the
    # ties alternating; an NMOS terminal of a lower net and a PMOS terminal of an upper one may
    # share a track, their Metal2 each reaching its trunk without crossing the other's pad
    counts = {}
    for device in sch.devices:
        kind = schematic.KINDS[device.model]
        for net in set(device.nets[:3]) - set(model.RAILS):
            counts.setdefault(net, {"nmos": 0, "pmos": 0})[kind] += 1
    lower, tie = set(), 0
    for net in sorted(counts):
        n, p = counts[net]["nmos"], counts[net]["pmos"]
        if n > p or n == p and tie % 2 == 0:
            lower.add(net)
        tie += n == p

    def shareable(kind, net, other_kind, other_net):
        below, above = (net, other_net) if kind == "nmos" else (other_net, net)
        return kind != other_kind and below in lower and above not in lower

    # holes of both bands, NMOS first, PMOS where its terminals share no track but as allowed
    plan = {"nmos": [], "pmos": []}
    used = {}
    reached = {"nmos": side, "pmos": side}
    ends = {"nmos": side - terms.ring, "pmos": side - terms.ring}

    # a PMOS tap column between two holes is the ring's width, or wide enough for a contact
    # row at each edge: one centred row stands too far from the tiles' drains
    wide = 2 * (r.cnt_activ + r.cnt) + r.cnt_space - terms.ring
    for group in DFF_ORDER:
        start = max(reached.values())
        for kind in ("nmos", "pmos"):
            x = start
            device = sch.device(("MN" if kind == "nmos" else "MP") + group)
            form = form_of(device, terms)
            nets = tuple(device.nets[:3])
            for index, piece in enumerate(form.pieces()):
                mirror = form.style == "split" and index % 2 == 1
                for shift in range(0, 24 * t.site, step):
                    if kind == "pmos" and plan["pmos"] and terms.ring < x + shift - ends["pmos"] < terms.ring + wide:
                        continue
                    found = piece_terminals(t, terms, r, piece, x + shift, nets, mirror)
                    if found and all(shareable(kind, net, *used[k]) for net, k, _ in found if k in used):
                        break
                else:
                    raise LayoutError("%s: no place for %s of %s near x = %d nm" % (name, piece, device.name, x))
                plan[kind].append((device, piece, x + shift, mirror, found))
                used.update({k: (kind, net) for net, k, _ in found})
                ends[kind] = x + shift + piece.extent(terms)
                x = ends[kind] + terms.ring
            reached[kind] = x
    end = max(x + piece.extent(terms) for kind in plan for _, piece, x, _, _ in plan[kind]) + side
    highest = max(k for kind in plan for *_, found in plan[kind] for _, k, _ in found)
    sites = max(-(-end // t.site), highest + 1 + -(-t.keepout // t.site))

    d = Drawing(layout, name, sites)
    d.rails()
    d.tap_strips()
    placed = {"nmos": [], "pmos": []}
    for kind in plan:
        for device, piece, x, mirror, found in plan[kind]:
            placed[kind].append((device, devices.Ringed(d, piece, x, mirror), found))
    d.ptap_ring([h for _, ringed, _ in placed["nmos"] for h in ringed.holes])
    d.ntap_ring([h for _, ringed, _ in placed["pmos"] for h in ringed.holes],
                [c for _, ringed, _ in placed["pmos"] for c in ringed.columns])

    # rails, drain bars and the pads of every terminal
    landings = []
    for kind in placed:
        for device, ringed, found in placed[kind]:
            if device.nets[2] in model.RAILS:
                sources_to_rails(d, ringed)
            for net, k, (place, column) in found:
                x = track(d, k)
                if place == "band":
                    landings.append(Terminal(net, k, band_pad(d, net, ringed, column, k)))
                    continue
                if place == "bar":
                    rise(d, net, ringed, ringed.drains)
                    row_bar(d, net, kind, ringed.drains[0][0], ringed.drains[-1][1])
                    landings.append(Terminal(net, k, band_pad(d, net, ringed, column, k)))
                    continue
                edge = r.cnt_poly + r.poly_activ + r.cnt // 2
                low, high = ringed.holes[0][0] + edge, ringed.holes[0][1] - edge
                centre = min(max(x, low), high)
                contact = devices.gate_contact(d, ringed, centre - r.cnt // 2, nmos_side=kind == "nmos")
                y = row_pad(d, net, kind, k, alone=True)
                d.wire(net, min(contact.x0 - r.m1_end, x - r.via // 2 - r.via_m1_end), contact.y0,
                       max(contact.x1 + r.m1_end, x + r.via // 2 + r.via_m1_end), contact.y1)
                landings.append(Terminal(net, k, y))

    # trunks: each net's span on the lowest Metal3 track free there
    nets = {}
    for landing in landings:
        nets.setdefault(landing.net, []).append(landing)
    spans = sorted((min(l.k for l in ls), max(l.k for l in ls), net) for net, ls in nets.items())
    free_from = {j: -10 for j in list(LOWER_TRUNKS) + list(UPPER_TRUNKS)}
    trunk = {}
    for first, last, net in spans:
        fits = [j for j in (LOWER_TRUNKS if net in lower else UPPER_TRUNKS) if free_from[j] < first - 1]
        if not fits:
            raise LayoutError("%s: no Metal3 track is free for the trunk of %s" % (name, net))
        trunk[net] = fits[0]
        free_from[fits[0]] = last
    for net, ls in nets.items():
        y = trunk[net] * t.track
        d.trunk([track(d, l.k) for l in ls], y)
        for l in ls:
            d.stub(track(d, l.k), l.y, y)

    d.straps()
    for pin in ("CLK", "D", "Q"):
        first = min(nets[pin], key=lambda l: l.k)
        d.label(pin, track(d, first.k), first.y)
    cell = d.finish()

    # the latch pairs of the table: each node named where the hardening deck finds it, on a
    # text layer that no pin reads, and its drains checked against the pair's spacing
    columns = {}
    for kind in placed:
        for device, ringed, _ in placed[kind]:
            sides = [(device.nets[0], ringed.drains), (device.nets[2], ringed.sources)]
            for net, found in sides:
                columns.setdefault(net, []).extend(db.Box(x0, ringed.activ.y0, x1, ringed.activ.y1) for x0, x1 in found)
    text = layout.layer(*kit.layer("TEXT.drawing"))
    for first, second, least in tables.pairs().get(name, []):
        for node in (first, second):
            if node not in nets:
                raise LayoutError("%s: the pair table names node %s, which the cell does not have" % (name, node))
            landing = min(nets[node], key=lambda l: l.k)
            cell.shapes(text).insert(db.Text(node, db.Trans(track(d, landing.k), landing.y)))
        apart = min(math.hypot(max(a.left - b.right, b.left - a.right, 0), max(a.bottom - b.top, b.bottom - a.top, 0))
                    for a in columns[first] for b in columns[second])
        if apart < least:
            raise LayoutError("%s: drains of %s and %s are %d nm apart, the pair table asks %d nm" % (name, first, second, apart, least))
    return cell


def dff_x1(layout):
    return dff(layout, "uvr_dff_x1")


RECIPES = {
    "uvr_fill1":      fill1,
    "uvr_fill4":      fill4,
    "uvr_tap":        tap,
    "uvr_inv_x1":     inv_x1,
    "uvr_inv_x2":     inv_x2,
    "uvr_inv_x4":     inv_x4,
    "uvr_inv_x8":     inv_x8,
    "uvr_buf_x2":     buf_x2,
    "uvr_buf_x4":     buf_x4,
    "uvr_buf_x8":     buf_x8,
    "uvr_buf_x16":    buf_x16,
    "uvr_tiehi":      tiehi,
    "uvr_tielo":      tielo,
    "uvr_clkbuf_x4":  clkbuf_x4,
    "uvr_clkbuf_x8":  clkbuf_x8,
    "uvr_clkbuf_x16": clkbuf_x16,
    "uvr_clkinv_x8":  clkinv_x8,
    "uvr_nand2_x1":   nand2_x1,
    "uvr_nand2_x2":   nand2_x2,
    "uvr_nor2_x1":    nor2_x1,
    "uvr_nor2_x2":    nor2_x2,
    "uvr_dff_x1":     dff_x1,
}


# ----------------------------------------------------------------------------
# One device in its ring, for the area-model test
# ----------------------------------------------------------------------------

def device_only(layout, name, path, style=None, fingers=None):
    """Device M0 of the schematic at path, drains and gate pads each labelled D and G, and the
    source S where it is off the rails; in the layout model's form, or in the style and finger
    count given where it is legal. A split form is drawn as its pieces side by side."""
    sch = schematic.read(name, path)
    off = sch.ports == ["D", "G", "S", "VDD", "VSS"]
    if sch.ports != ["D", "G", "VDD", "VSS"] and not off or [m.name for m in sch.devices] != ["M0"]:
        raise LayoutError("%s: a device-only schematic has ports D G VDD VSS, or D G S VDD VSS, and one device M0" % name)
    terms = model.Terms()
    device = sch.device("M0")
    if model.off_rail(device) != off:
        raise LayoutError("%s: M0's source is %s, but the ports %s" % (name, device.nets[2], " ".join(sch.ports)))
    if style is None:
        form = form_of(device, terms)
    else:
        form = model.Form(schematic.KINDS[device.model], style, device.nm("w"), fingers, off)
        if not form.legal(terms):
            raise LayoutError("%s: %s is no legal form; its fingers are off the grid, under Act.a or over the band" % (name, form))
    t = Template()
    side = 2 * t.keepout + kit.rule_nm("Cnt_a")
    d = Drawing(layout, name, sites_for(t, terms, [form], side))
    r = d.r
    d.rails()
    d.tap_strips()

    placed, x = [], side
    for piece in form.pieces():
        placed.append(devices.Ringed(d, piece, x))
        x += piece.extent(terms) + terms.ring
    nmos = form.kind == "nmos"
    holes = [hole for ringed in placed for hole in ringed.holes]
    columns = [column for ringed in placed for column in ringed.columns]
    d.ptap_ring(holes if nmos else [])
    d.ntap_ring([] if nmos else holes, columns)

    # a gate pad long enough for M1.d on each PCell, and every drain (and off-rail source) column as a pin
    pad = -(-r.m1_area // r.cnt)
    pad += -pad % kit.grid_nm()
    for ringed in placed:
        if not off:
            sources_to_rails(d, ringed)
        for cell in ringed.pcells:
            contact = devices.gate_contact(d, cell, cell.sources[0][0], nmos_side=nmos)
            x0 = contact.x0 - r.m1_end
            d.wire("G", x0, contact.y0, x0 + pad, contact.y1)
            d.label("G", x0 + pad // 2, (contact.y0 + contact.y1) // 2, db.Region(db.Box(x0, contact.y0, x0 + pad, contact.y1)))
        pins = [("D", ringed.drains)] + ([("S", ringed.sources)] if off else [])
        for net, columns in pins:
            for x_0, x_1 in columns:
                box = db.Box(x_0, ringed.activ.y0, x_1, ringed.activ.y1)
                d.label(net, box.center().x, box.center().y, db.Region(box))

    d.straps()
    return d.finish()
