# ----------------------------------------------------------------------------
# cells.py    recipes of the uvring cells
# ----------------------------------------------------------------------------

import klayout.db as db

from uvring import devices, kit, model, schematic
from uvring.layout import Drawing, LayoutError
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

def fill1(layout):
    d = Drawing(layout, "uvr_fill1", 1)
    d.rails()
    d.tap_strips()
    d.ptap_ring([])
    d.straps()
    return d.finish()


# ----------------------------------------------------------------------------
# Devices from the layout model
# ----------------------------------------------------------------------------

KINDS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}


def form_of(device, terms):
    """The layout model's form for a schematic device."""
    if device.model not in KINDS:
        raise LayoutError("device %s is a %s, not one of %s" % (device.name, device.model, ", ".join(sorted(KINDS))))
    return model.pick(KINDS[device.model], device.nm("w"), terms)


def sites_for(t, terms, forms, side):
    """Whole sites that hold each form between two side columns."""
    width = max(2 * side + form.extent(terms) for form in forms)
    return -(-width // t.site)


def sources_to_rails(d, device):
    for placed in device.pcells:
        for x0, x1 in placed.sources:
            if device.kind == "nmos":
                d.box("metal1", x0, 0, x1, placed.activ.y1)
            else:
                d.box("metal1", x0, placed.activ.y0, x1, d.t.height)


# ----------------------------------------------------------------------------
# Inverter, drive x1
# ----------------------------------------------------------------------------

def inv_x1(layout):
    sch = schematic.read("uvr_inv_x1")
    terms = model.Terms()
    forms = [form_of(sch.device("MN0"), terms), form_of(sch.device("MP0"), terms)]
    t = Template()
    side = 2 * t.keepout + kit.rule_nm("Cnt_a")
    d = Drawing(layout, "uvr_inv_x1", sites_for(t, terms, forms, side))
    r = d.r
    d.rails()
    d.tap_strips()

    # both devices from the left side column, sources left, so the drains line up
    n = devices.Ringed(d, forms[0], side)
    p = devices.Ringed(d, forms[1], side)
    if len(n.drains) != 1 or n.drains != p.drains:
        raise LayoutError("uvr_inv_x1: NMOS drains %s and PMOS drains %s are not one column" % (n.drains, p.drains))
    d.ptap_ring(n.holes)
    d.ntap_ring(p.holes)
    sources_to_rails(d, n)
    sources_to_rails(d, p)

    # Y straight up the drain column
    y_track = n.drains[0][0] // t.site
    vertical(d, "Y", y_track, n.pcells[0].activ.y0, p.pcells[0].activ.y1)

    # A two tracks left of Y, to gate contacts above the left source columns
    a_track = y_track - 2
    nmos_contact = devices.gate_contact(d, n.pcells[0], n.sources[0][0], nmos_side=True)
    pmos_contact = devices.gate_contact(d, p.pcells[0], p.sources[0][0], nmos_side=False)
    a_x = vertical(d, "A", a_track, nmos_contact.y0, pmos_contact.y1)
    for contact in (nmos_contact, pmos_contact):
        d.wire("A", a_x, contact.y0, contact.x1 + r.m1_end, contact.y1)

    d.straps()
    d.label("A", track(d, a_track), (t.ngate_y1 + t.ntap_y0) // 2)
    d.label("Y", track(d, y_track), (t.ngate_y1 + t.ntap_y0) // 2)
    return d.finish()


# ----------------------------------------------------------------------------
# One device in its ring, for the area-model test
# ----------------------------------------------------------------------------

def device_only(layout, name, path):
    """Device M0 of the schematic at path, drains and gate pads each labelled D and G."""
    sch = schematic.read(name, path)
    if sch.ports != ["D", "G", "VDD", "VSS"] or [m.name for m in sch.devices] != ["M0"]:
        raise LayoutError("%s: a device-only schematic has ports D G VDD VSS and one device M0" % name)
    terms = model.Terms()
    form = form_of(sch.device("M0"), terms)
    t = Template()
    side = 2 * t.keepout + kit.rule_nm("Cnt_a")
    d = Drawing(layout, name, sites_for(t, terms, [form], side))
    r = d.r
    d.rails()
    d.tap_strips()

    device = devices.Ringed(d, form, side)
    nmos = form.kind == "nmos"
    d.ptap_ring(device.holes if nmos else [])
    d.ntap_ring([] if nmos else device.holes)
    sources_to_rails(d, device)

    # a gate pad long enough for M1.d on each PCell, and every drain column as a pin
    pad = -(-r.m1_area // r.cnt)
    pad += -pad % kit.grid_nm()
    for placed in device.pcells:
        contact = devices.gate_contact(d, placed, placed.sources[0][0], nmos_side=nmos)
        x0 = contact.x0 - r.m1_end
        d.wire("G", x0, contact.y0, x0 + pad, contact.y1)
        d.label("G", x0 + pad // 2, (contact.y0 + contact.y1) // 2, db.Region(db.Box(x0, contact.y0, x0 + pad, contact.y1)))
        for x_0, x_1 in placed.drains:
            box = db.Box(x_0, placed.activ.y0, x_1, placed.activ.y1)
            d.label("D", box.center().x, box.center().y, db.Region(box))

    d.straps()
    return d.finish()


RECIPES = {
    "uvr_fill1":  fill1,
    "uvr_inv_x1": inv_x1,
}
