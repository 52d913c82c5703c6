# ----------------------------------------------------------------------------
# devices.py    finger-type NMOS and tiled PMOS from kit PCells
# ----------------------------------------------------------------------------

import klayout.db as db

from uvring import kit, model, schematic
from uvring.layout import Box, LayoutError

LIBRARY = "SG13_dev"


class Device:
    """One kit PCell placed in the cell, with its columns and gates in cell coordinates."""

    def __init__(self, drawing, kind, width, fingers, length):
        self.drawing = drawing
        self.kind = kind
        self.fingers = fingers
        schematic.finger_width("%s of %s" % (kind, drawing.name), width, fingers)
        um = lambda nm: "%gu" % (nm / 1000.0)
        params = {"w": um(width), "l": um(length), "ng": str(fingers)}
        self.pcell = drawing.layout.create_cell(kind, LIBRARY, params)
        if self.pcell is None:
            raise LayoutError("kit PCell %s.%s not found; run klayout -zz with KLAYOUT_PATH set to the kit's KLayout folder (%s)"
                              % (LIBRARY, kind, kit.klayout_path()))
        local = lambda name: drawing.layout.find_layer(*kit.layer(name))
        metal = sorted({(s.box.left, s.box.right) for s in self.pcell.shapes(local("Metal1.drawing")).each() if s.is_box()})
        poly = sorted({(s.box.left, s.box.right) for s in self.pcell.shapes(local("GatPoly.drawing")).each() if s.is_box()})
        activ = db.Region(self.pcell.shapes(local("Activ.drawing"))).bbox()
        if len(metal) != fingers + 1 or len(poly) != fingers:
            raise LayoutError("PCell %s with %d fingers drew %d contact columns and %d gates" % (kind, fingers, len(metal), len(poly)))
        self.local_columns = metal
        self.local_gates = poly
        self.local_activ = activ

    def place(self, x, y):
        """Put the Activ's lower left corner at (x, y), the first source on the left."""
        left = self.local_activ.left
        trans = db.Trans(x - left, y - self.local_activ.bottom)
        shift = lambda a, b: (x - left + a, x - left + b)
        self.drawing.cell.insert(db.CellInstArray(self.pcell.cell_index(), trans))
        height = self.local_activ.height()
        self.activ = Box(x, y, x + self.local_activ.width(), y + height)
        columns = [shift(a, b) for a, b in self.local_columns]
        self.sources = [c for k, c in enumerate(columns) if k % 2 == 0]
        self.drains = [c for k, c in enumerate(columns) if k % 2 == 1]
        self.gates = [shift(a, b) for a, b in self.local_gates]
        return self


def pcell(drawing, kind, width, fingers):
    return Device(drawing, kind, width, fingers, kit.rule_nm("Gat_a1" if kind == "nmos" else "Gat_a2"))


# ----------------------------------------------------------------------------
# Devices in their ring holes
# ----------------------------------------------------------------------------

class Ringed:
    """One device of the layout model's form, placed in its ring hole; x is the left edge of the
    hole. Its first source is on the left, or on the right where mirror is set (a single finger
    whose drain faces the left). A split form is drawn by its pieces, each a Ringed of its own."""

    def __init__(self, drawing, form, x, mirror=False):
        terms = model.Terms()
        t = drawing.t
        if form.style == "split":
            raise LayoutError("%s: %s is drawn piece by piece" % (drawing.name, form))
        if mirror and (form.style == "tiled" or form.N % 2 == 0):
            raise LayoutError("%s: %s is the same either way round; only a single finger is mirrored" % (drawing.name, form))
        self.kind = form.kind
        width = form.W // form.N
        y = t.nband_y1 - width if form.kind == "nmos" else t.pband_y0
        self.pcells, self.columns = [], []

        # tiles share one hole; the tap columns between them hang from the top ring and
        # stop at the band, so that one GatPoly bar joins every gate in the gate row
        if form.style == "tiled":
            gap = terms.gap[form.kind]
            pitch = 2 * gap + terms.activ(2) + terms.ring
            for k in range(form.tiles):
                x0 = x + k * pitch
                self.pcells.append(pcell(drawing, form.kind, 2 * width, 2).place(x0 + gap, y))
                if k:
                    self.columns.append((x0 - terms.ring, x0))
            end = gap
        else:
            left, end = form.gaps(terms)
            if mirror:
                left, end = end, left
            self.pcells.append(pcell(drawing, form.kind, form.W, form.N).place(x + left, y))
        self.holes = [(x, x + form.extent(terms))]

        # the drawn Activ and its end gap must fill the model's hole exactly
        drawn = self.pcells[-1].activ.x1 + end - x
        if drawn != form.extent(terms):
            raise LayoutError("%s: %s drawn %d nm long, the model gives %d nm" % (drawing.name, form, drawn, form.extent(terms)))

        # columns by role: an off-rail device with N even has its drain at both ends
        sources, drains = [], []
        for device in self.pcells:
            columns = sorted(device.sources + device.drains)
            roles = form.roles(device.fingers)
            if mirror:
                roles = roles[::-1]
            for role, column in zip(roles, columns):
                (sources if role == "S" else drains).append(column)
        self.sources, self.drains = sorted(sources), sorted(drains)
        self.gates = sorted(g for device in self.pcells for g in device.gates)

    @property
    def activ(self):
        """Activ box of the first PCell; every PCell of a device has the same heights."""
        return self.pcells[0].activ


# ----------------------------------------------------------------------------
# Gate contacts
# ----------------------------------------------------------------------------

def gate_contact(drawing, device, x, nmos_side):
    """GatPoly bar joining the device's gates, contacted at x in the gate row.

    Returns the contact box; its Metal1 pad is the caller's wire."""
    t, r = drawing.t, drawing.r
    if nmos_side:
        y0 = t.nband_y1 + r.m1_space
    else:
        y0 = t.pband_y0 - r.m1_space - r.cnt
    y1 = y0 + r.cnt
    bar_y0, bar_y1 = y0 - r.cnt_poly, y1 + r.cnt_poly
    activ_gap = bar_y0 - device.activ.y1 if nmos_side else device.activ.y0 - bar_y1
    ring_gap = t.ptap_y0 - bar_y1 if nmos_side else bar_y0 - t.ntap_y1
    if min(activ_gap, ring_gap) < r.poly_activ or (y0 - device.activ.y1 if nmos_side else device.activ.y0 - y1) < r.cnt_poly_activ:
        raise LayoutError("%s: gate contact row too tight for GatPoly" % drawing.name)
    edges = [a for gate in device.gates for a in gate] + [x - r.cnt_poly, x + r.cnt + r.cnt_poly]
    drawing.box("poly", min(edges), bar_y0, max(edges), bar_y1)
    for gate_x0, gate_x1 in device.gates:
        if nmos_side:
            drawing.box("poly", gate_x0, device.activ.y1, gate_x1, bar_y1)
        else:
            drawing.box("poly", gate_x0, bar_y0, gate_x1, device.activ.y0)
    drawing.contact(x, y0)
    return Box(x, y0, x + r.cnt, y1)
