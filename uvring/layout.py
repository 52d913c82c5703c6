# ----------------------------------------------------------------------------
# layout.py    template drawing of one uvring cell
# ----------------------------------------------------------------------------

import klayout.db as db

from uvring import kit
from uvring.template import Template


class LayoutError(Exception):
    pass


class Rules:
    """Kit rule values used by the drivers, in nm."""

    def __init__(self):
        self.cnt = kit.rule_nm("Cnt_a")
        self.cnt_space = kit.rule_nm("Cnt_b")
        self.cnt_pitch = self.cnt + self.cnt_space
        self.cnt_activ = kit.rule_nm("Cnt_c")
        self.cnt_poly = kit.rule_nm("Cnt_d")
        self.cnt_poly_activ = kit.rule_nm("Cnt_e")
        self.m1_space = kit.rule_nm("M1_b")
        self.m1_end = kit.rule_nm("M1_c1")
        self.m1_area = round(kit.rules()["M1_d"] * 1e6)
        self.poly_activ = kit.rule_nm("Gat_d")
        self.psd_ptap = kit.rule_nm("pSD_c1")
        self.psd_nactiv = kit.rule_nm("pSD_d")
        self.psd_pmos = kit.rule_nm("pSD_c")
        self.psd_ntap = kit.rule_nm("pSD_d1")
        self.wire = self.cnt + 2 * self.m1_end
        self.via = kit.rule_nm("V1_a")
        self.via_m1 = kit.rule_nm("V1_c")
        self.via_m1_end = kit.rule_nm("V1_c1")
        self.m2_width = kit.rule_nm("Mn_a")
        self.m2_via = kit.rule_nm("Mn_c")
        self.m2_area = round(kit.rules()["Mn_d"] * 1e6)
        self.m2_wire = max(self.m2_width, self.via + 2 * self.m2_via)
        self.m2_least = -(-self.m2_area // self.m2_wire)
        self.source_gap = self.psd_ptap + self.psd_nactiv
        self.tile_gap = self.psd_pmos + self.psd_ntap


class Box:
    def __init__(self, x0, y0, x1, y1):
        if x1 <= x0 or y1 <= y0:
            raise LayoutError("empty box (%d, %d; %d, %d)" % (x0, y0, x1, y1))
        self.x0, self.y0, self.x1, self.y1 = x0, y0, x1, y1

    def db(self):
        return db.Box(self.x0, self.y0, self.x1, self.y1)


class Drawing:
    """One cell of the template: rails, rings, wells, straps and labels."""

    LAYERS = {
        "activ":    "Activ.drawing",
        "poly":     "GatPoly.drawing",
        "cont":     "Cont.drawing",
        "metal1":   "Metal1.drawing",
        "m1pin":    "Metal1.pin",
        "m1text":   "Metal1.text",
        "via1":     "Via1.drawing",
        "metal2":   "Metal2.drawing",
        "via2":     "Via2.drawing",
        "metal3":   "Metal3.drawing",
        "psd":      "pSD.drawing",
        "nwell":    "NWell.drawing",
        "boundary": "prBoundary.boundary",
    }

    def __init__(self, layout, name, sites):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.name = name
        self.t = Template().check()
        self.r = Rules()
        self.width = sites * self.t.site
        self.index = {}
        for key, kit_name in self.LAYERS.items():
            layer, datatype = kit.layer(kit_name)
            self.index[key] = layout.layer(layer, datatype)
        self.signal = {}
        self.labels = []

    # ------------------------------------------------------------------------
    # Shapes
    # ------------------------------------------------------------------------

    def box(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self.index[layer]).insert(Box(x0, y0, x1, y1).db())

    def contact(self, x0, y0):
        self.box("cont", x0, y0, x0 + self.r.cnt, y0 + self.r.cnt)

    def wire(self, net, x0, y0, x1, y1):
        """Signal Metal1, kept per net for strap cuts, pins and labels."""
        self.box("metal1", x0, y0, x1, y1)
        self.signal.setdefault(net, db.Region()).insert(db.Box(x0, y0, x1, y1))

    def jumper(self, x, ys):
        """Metal2 at x through Via1 at each y of ys; the Metal1 pads under the vias are the caller's."""
        r = self.r
        half = r.via // 2
        for y in ys:
            self.box("via1", x - half, y - half, x + half, y + half)
        width = r.m2_wire
        self.box("metal2", x - width // 2, min(ys) - half - r.via_m1_end, x + width // 2, max(ys) + half + r.via_m1_end)

    def stub(self, x, y_pad, y_trunk):
        """Via1 at the pad, Metal2 up or down to the trunk and Via2 there; the Metal2 is grown at
        its far end to the least area (Mn.d)."""
        r = self.r
        half = r.via // 2
        width = r.m2_wire
        self.box("via1", x - half, y_pad - half, x + half, y_pad + half)
        self.box("via2", x - half, y_trunk - half, x + half, y_trunk + half)
        y0, y1 = min(y_pad, y_trunk) - half - r.via_m1_end, max(y_pad, y_trunk) + half + r.via_m1_end
        least = r.m2_least
        if y1 - y0 < least:
            if y_trunk >= y_pad:
                y1 = y0 + least
            else:
                y0 = y1 - least
        self.box("metal2", x - width // 2, y0, x + width // 2, y1)

    def trunk(self, xs, y):
        """Metal3 at height y over the Via2 at each x of xs."""
        r = self.r
        half = r.via // 2 + r.via_m1_end
        width = r.m2_wire
        x0, x1 = min(xs) - half, max(xs) + half
        least = r.m2_least
        if x1 - x0 < least:
            x1 = x0 + least
        self.box("metal3", x0, y - width // 2, x1, y + width // 2)

    def label(self, net, x, y, shape=None):
        self.labels.append((net, x, y, shape))

    # ------------------------------------------------------------------------
    # Template
    # ------------------------------------------------------------------------

    def rails(self):
        t, w = self.t, self.width
        half = t.rail // 2
        for y in (0, t.height):
            self.box("metal1", 0, y - half, w, y + half)
        for y0 in (t.bottom_y0, t.top_y0):
            centre = (y0 + y0 + t.ring) // 2
            for site in range(w // t.site):
                x = site * t.site + (t.site - self.r.cnt) // 2
                self.contact(x, centre - self.r.cnt // 2)
        self.label("VSS", w // 2, 0, db.Region(db.Box(0, -half, w, half)))
        self.label("VDD", w // 2, t.height, db.Region(db.Box(0, t.height - half, w, t.height + half)))

    def tap_strips(self):
        t, w = self.t, self.width
        for y0 in (t.bottom_y0, t.ptap_y0, t.ntap_y0, t.top_y0):
            self.box("activ", 0, y0, w, y0 + t.ring)
        self.box("nwell", -t.nwell_enclosure, t.nwell_y0, w + t.nwell_enclosure, t.nwell_y1)
        self.box("boundary", 0, 0, w, t.height)

    def ptap_ring(self, holes):
        """NMOS ring: side segments and a pSD that spares each hole.

        holes: (x0, x1) of each NMOS hole between ring segments."""
        t, r, w = self.t, self.r, self.width
        region = db.Region(db.Box(-r.psd_ptap, t.bottom_y0 - r.psd_ptap, w + r.psd_ptap, t.ptap_y1 + r.psd_ptap))
        edges = [0] + [x for hole in holes for x in hole] + [w] if holes else []
        for x0, x1 in zip(edges[0::2], edges[1::2]):
            if x1 - x0 < t.ring:
                raise LayoutError("%s: ptap segment %d to %d is narrower than the ring" % (self.name, x0, x1))
            self.box("activ", x0, t.bottom_y0, x1, t.ptap_y1)
        for x0, x1 in holes:
            hole = db.Box(x0 + r.psd_ptap, t.bottom_y1 + r.psd_ptap, x1 - r.psd_ptap, t.ptap_y0 - r.psd_ptap)
            region -= db.Region(hole)
        self.cell.shapes(self.index["psd"]).insert(region)

    def ntap_ring(self, holes, hanging=(), short=None):
        """PMOS ring: tap columns from the middle to the top ntap ring between and beside the holes,
        and columns (hanging) from the top ring down to the PMOS band inside a hole.

        A column carries contacts 0.07 um inside each edge that borders a hole,
        or one centred row where it is too narrow for two. short maps the left edge of a
        column between two holes to the height where its contacts and Metal1 stop."""
        short = short or {}
        t, r, w = self.t, self.r, self.width
        for x0, x1 in hanging:
            self.box("activ", x0, t.pband_y0 + r.m1_end - r.cnt_activ, x1, t.top_y1)
            x = (x0 + x1 - r.cnt) // 2
            self.contact_column(x - x % kit.grid_nm())
        if not holes:
            return
        edges = [0] + [x for hole in holes for x in hole] + [w]
        inner = {x for hole in holes for x in hole}
        for x0, x1 in zip(edges[0::2], edges[1::2]):
            if x1 - x0 < t.ring:
                raise LayoutError("%s: ntap column %d to %d is narrower than the ring" % (self.name, x0, x1))
            self.box("activ", x0, t.ntap_y0, x1, t.top_y1)
            xs = []
            if x0 in inner:
                xs.append(x0 + r.cnt_activ)
            if x1 in inner:
                xs.append(x1 - r.cnt_activ - r.cnt)
            if len(xs) == 2 and xs[1] - xs[0] < r.cnt_pitch:
                xs = [(x0 + x1 - r.cnt) // 2]
            for x in xs:
                x -= x % kit.grid_nm()
                if x < t.keepout or x + r.cnt > w - t.keepout:
                    raise LayoutError("%s: ntap contact at x = %d nm inside the Metal1 keep-out" % (self.name, x))
                self.contact_column(x, short.get(x0))

    def contact_column(self, x, top=None):
        """Contacts up the column at x and their Metal1, to the VDD rail or, where top is given,
        only up to top, so that a wire can pass above."""
        t, r = self.t, self.r
        last = (t.top_y0 + t.top_y1 - r.cnt) // 2 - r.cnt_space if top is None else top - r.m1_end
        y = t.pband_y0 + r.m1_end
        while y + r.cnt <= last:
            self.contact(x, y)
            y += r.cnt_pitch
        self.box("metal1", x, t.pband_y0, x + r.cnt, t.height if top is None else top)

    def straps(self):
        """Metal1 over the middle rings, cut where signal Metal1 crosses."""
        t, r, w = self.t, self.r, self.width
        signal = db.Region()
        for region in self.signal.values():
            signal += region
        for y0 in (t.ptap_y0, t.ntap_y0):
            row = db.Region(db.Box(t.keepout, y0, w - t.keepout, y0 + t.ring))

            # a wire that only grazes the row cuts it over the row's whole height
            cuts = db.Region()
            for near in (signal.sized(r.m1_space) & row).merged().each():
                box = near.bbox()
                cuts.insert(db.Box(box.left, y0, box.right, y0 + t.ring))
            pieces = row - cuts
            for piece in pieces.merged().each():
                box = piece.bbox()
                if box.area() < r.m1_area or box.width() < r.cnt:
                    continue
                self.box("metal1", box.left, box.bottom, box.right, box.top)
                count = (box.width() - r.cnt) // r.cnt_pitch + 1
                y = (y0 + y0 + t.ring - r.cnt) // 2
                if count == 1:
                    x = (box.left + box.right - r.cnt) // 2
                    self.contact(x - x % kit.grid_nm(), y)
                    continue
                step = (box.width() - r.cnt) // (count - 1)
                step -= step % kit.grid_nm()
                for k in range(count):
                    self.contact(box.left + k * step, y)

    def finish(self):
        """Flatten the PCells, drop their pin shapes and names, and add the cell's own pins."""
        self.cell.flatten(True)
        for name in ("Metal1.pin", "GatPoly.pin", "TEXT.drawing"):
            layer, datatype = kit.layer(name)
            index = self.layout.find_layer(layer, datatype)
            if index is not None:
                self.cell.shapes(index).clear()
        for net, x, y, shape in self.labels:
            region = shape if shape is not None else self.signal[net]
            self.cell.shapes(self.index["m1text"]).insert(db.Text(net, db.Trans(x, y)))
            self.cell.shapes(self.index["m1pin"]).insert(region.merged())
        self.layout.cleanup()
        return self.cell
