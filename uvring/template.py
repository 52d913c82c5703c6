# ----------------------------------------------------------------------------
# template.py    vertical positions of the cell template
# ----------------------------------------------------------------------------

from uvring import kit, tables


class TemplateError(Exception):
    pass


class Template:
    """Every position of the template in nm, from the tables and the kit's rules."""

    def __init__(self, template=None, hardening=None):
        template = template or tables.template()
        hardening = hardening or tables.hardening()

        self.site = template.nm("site.width")
        self.height = template.nm("site.height")
        self.track = template.nm("track.pitch")
        self.rail = template.nm("rail.width")
        self.ring = hardening.nm("ring.width")
        self.g0 = hardening.nm("G0")
        self.reach = hardening.nm("tap.reach")
        self.nwell_enclosure = kit.rule_nm("NW_e")
        self.nwell_to_ptap = kit.rule_nm("NW_f")
        self.keepout = kit.rule_nm("M1_b") // 2

        # vertical budget, VSS rail centre to VDD rail centre
        self.budget = [
            ("half of the bottom ring Activ", self.ring // 2),
            ("ring to NMOS drain (G0)",       self.g0),
            ("NMOS band",                     template.nm("nmos.band")),
            ("NMOS gate contact row",         template.nm("nmos.gate_row")),
            ("middle ptap ring",              self.ring),
            ("ptap to NWell to ntap",         template.nm("well.gap")),
            ("middle ntap ring",              self.ring),
            ("PMOS gate contact row",         template.nm("pmos.gate_row")),
            ("PMOS band",                     template.nm("pmos.band")),
            ("PMOS drain to ring (G0)",       self.g0),
            ("half of the top ring Activ",    self.ring // 2),
        ]
        edges = [-self.ring // 2]
        for _, step in [("ring", self.ring)] + self.budget[1:-1] + [("ring", self.ring)]:
            edges.append(edges[-1] + step)
        (self.bottom_y0, self.bottom_y1, self.nband_y0, self.nband_y1, self.ngate_y1,
         self.ptap_y1, self.ntap_y0, self.ntap_y1, self.pgate_y1, self.pband_y1,
         self.top_y0, self.top_y1) = edges
        self.ngate_y0 = self.nband_y1
        self.ptap_y0 = self.ngate_y1
        self.pgate_y0 = self.ntap_y1
        self.pband_y0 = self.pgate_y1
        self.nwell_y0 = self.ntap_y0 - self.nwell_enclosure
        self.nwell_y1 = self.top_y1 + self.nwell_enclosure

    def check(self):
        total = sum(step for _, step in self.budget)
        if total != self.height:
            raise TemplateError("budget adds up to %d nm, not the cell height %d nm" % (total, self.height))
        if self.height % self.track:
            raise TemplateError("height %d nm is not a whole number of %d nm tracks" % (self.height, self.track))
        if self.nwell_y0 - self.ptap_y1 < self.nwell_to_ptap:
            raise TemplateError("NWell edge %d nm from the middle ptap ring, NW.f needs %d nm"
                                % (self.nwell_y0 - self.ptap_y1, self.nwell_to_ptap))
        if (self.top_y0 + self.top_y1) // 2 != self.height:
            raise TemplateError("top ring is not centred on the VDD rail")
        return self

    def width_sites(self, width):
        if width % self.site:
            raise TemplateError("width %d nm is not a whole number of %d nm sites" % (width, self.site))
        return width // self.site
