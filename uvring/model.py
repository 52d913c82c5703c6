# ----------------------------------------------------------------------------
# model.py    finger-type and tiled layout model of a ringed device
# ----------------------------------------------------------------------------

import argparse
import math
import sys

from uvring import kit, schematic, tables
from uvring.template import Template, TemplateError

KINDS = ("nmos", "pmos")
RAILS = ("VDD", "VSS")


class ModelError(Exception):
    pass


class Terms:
    """The paper's terms for SG13G2 and the template, in nm."""

    def __init__(self, template=None, hardening=None):
        template = template or tables.template()
        hardening = hardening or tables.hardening()
        t = Template(template, hardening)

        # device, from the kit's PCells
        self.d     = kit.rule_nm("Cnt_f")
        self.s     = kit.rule_nm("Cnt_f")
        self.c     = kit.rule_nm("Cnt_a")
        self.L     = kit.rule_nm("Gat_a")
        self.e     = kit.rule_nm("Cnt_c")
        self.least = kit.rule_nm("Act_a")
        self.grid  = schematic.FINGER_GRID
        self.pitch = self.d + self.L + self.s + self.c

        # rings, from the tables
        self.G0   = hardening.nm("G0")
        self.ring = hardening.nm("ring.width")
        self.G1   = 2 * self.ring + template.nm("well.gap")

        # bands: finger bound, ring-enclosed height and the gap beside an end source
        self.bound  = {"nmos": template.nm("nmos.band"), "pmos": template.nm("pmos.band")}
        self.height = {"nmos": t.ptap_y0 - t.bottom_y1, "pmos": t.top_y0 - t.ntap_y1}
        self.gap    = {"nmos": kit.rule_nm("pSD_c1") + kit.rule_nm("pSD_d"),
                       "pmos": kit.rule_nm("pSD_c") + kit.rule_nm("pSD_d1")}

    def activ(self, fingers):
        """Activ length of one PCell of that many fingers: end diffusions, contacts and pitches."""
        return 2 * self.e + self.c + fingers * self.pitch

    def columns(self, fingers):
        """Diffusion lengths of the PCell's columns, source first: (role, length)."""
        end = self.e + self.c + self.d
        inner = self.d + self.c + self.s
        return [("S" if k % 2 == 0 else "D", end if k in (0, fingers) else inner) for k in range(fingers + 1)]


class Form:
    """One way to draw a device of total width W: finger-type, one PMOS finger, PMOS tiles, or
    PMOS single fingers in parallel, each in a hole of its own (split). A finger-type PMOS is
    drawn only by the tiled study: its plain fingers miss tap.reach, so candidates() never
    offers it.

    A device off the rails (a series device with neither diffusion on VDD or VSS) has drains
    at both ends, each beside a G0 gap; with N even its end columns are the drain."""

    STYLES = ("finger", "single", "tiled", "split")

    def __init__(self, kind, style, W, fingers, off_rail=False):
        if kind not in KINDS:
            raise ModelError("kind %s is neither nmos nor pmos" % kind)
        if style not in self.STYLES or (kind == "nmos" and style != "finger"):
            raise ModelError("%s has no %s form" % (kind, style))
        if W <= 0:
            raise ModelError("total width %d nm; it must be positive" % W)
        if fingers < 1 or (style == "single" and fingers != 1) or (style == "tiled" and fingers % 2):
            raise ModelError("%s %s form with %d fingers" % (kind, style, fingers))
        if off_rail and style == "tiled":
            raise ModelError("a %s off the rails has no tiled form; its centre drain misses tap.reach" % kind)
        if style == "split" and (not off_rail or fingers < 2):
            raise ModelError("a split form is a device off the rails in two or more holes")
        self.kind, self.style, self.W, self.N, self.off_rail = kind, style, W, fingers, off_rail

    def __repr__(self):
        return "Form(%s, %s, W=%d, N=%d%s)" % (self.kind, self.style, self.W, self.N, ", off rail" if self.off_rail else "")

    @property
    def tiles(self):
        return self.N // 2 if self.style == "tiled" else 0

    @property
    def w(self):
        return self.W / self.N

    def legal(self, terms):
        if self.W % self.N:
            return False
        w = self.W // self.N
        return w % terms.grid == 0 and terms.least <= w <= terms.bound[self.kind]

    def pcells(self):
        """Finger count of each PCell, left to right."""
        if self.style == "tiled":
            return [2] * self.tiles
        return [1] * self.N if self.style == "split" else [self.N]

    def pieces(self):
        """The forms drawn each in a hole of its own: the single fingers of a split form, or itself."""
        if self.style != "split":
            return [self]
        return [Form(self.kind, "single", self.W // self.N, 1, off_rail=True) for _ in range(self.N)]

    def gaps(self, terms):
        """Gaps between the ring and the left and right end columns, first source on the left."""
        gap = terms.gap[self.kind]
        if self.off_rail:
            return terms.G0, terms.G0
        return gap, terms.G0 if self.N % 2 else gap

    def holes(self, terms):
        """Ring-enclosed length of each hole: gaps, end diffusions and, between tiles, the tap columns."""
        if self.style == "tiled":
            gap = terms.gap[self.kind]
            return [self.tiles * (2 * gap + terms.activ(2)) + (self.tiles - 1) * terms.ring]
        if self.style == "split":
            return [length for piece in self.pieces() for length in piece.holes(terms)]
        left, right = self.gaps(terms)
        return [left + terms.activ(self.N) + right]

    def extent(self, terms):
        """Length from the first hole's left edge to the last one's right edge."""
        holes = self.holes(terms)
        return sum(holes) + (len(holes) - 1) * terms.ring

    def area(self, terms):
        return sum(self.holes(terms)) * terms.height[self.kind] / 1e6

    def roles(self, fingers):
        """Roles of a PCell's columns: source first, or the drain at both ends where the device
        is off the rails with an even finger count."""
        flip = self.off_rail and fingers % 2 == 0
        return [("D" if (k % 2 == 0) == flip else "S") for k in range(fingers + 1)]

    def diffusion(self, terms, role):
        """Area (um2) and perimeter (um) of the drain or source columns, gate edges counted."""
        w = self.W / self.N / 1000.0
        lengths = [length / 1000.0 for count in self.pcells()
                   for r, (_, length) in zip(self.roles(count), terms.columns(count)) if r == role]
        return w * sum(lengths), sum(2 * (length + w) for length in lengths)

    def figures(self, terms):
        ad, pd = self.diffusion(terms, "D")
        source, ps = self.diffusion(terms, "S")
        return {"area": self.area(terms), "ad": ad, "pd": pd, "as": source, "ps": ps}


# ----------------------------------------------------------------------------
# Optimum
# ----------------------------------------------------------------------------

def candidates(kind, W, terms, off_rail=False):
    """Every form of the kind whose fingers are no narrower than the kit's least width. A PMOS
    off the rails is one finger or single fingers in holes of their own, never tiles."""
    if W <= 0:
        raise ModelError("total width %d nm; it must be positive" % W)
    most = max(1, W // terms.least)
    if kind == "nmos":
        return [Form(kind, "finger", W, n, off_rail) for n in range(1, most + 1)]
    if off_rail:
        return [Form(kind, "single", W, 1, True)] + [Form(kind, "split", W, n, True) for n in range(2, most + 1)]
    return [Form(kind, "single", W, 1)] + [Form(kind, "tiled", W, 2 * t) for t in range(1, most // 2 + 1)]


def optimum(forms, terms):
    """The legal form of least ring-enclosed area; fewer fingers, then the style's order, break ties."""
    legal = [form for form in forms if form.legal(terms)]
    if not legal:
        raise ModelError("no legal form among %d candidates" % len(forms))
    return min(legal, key=lambda f: (f.area(terms), f.N, Form.STYLES.index(f.style)))


def pick(kind, W, terms=None, off_rail=False):
    terms = terms or Terms()
    return optimum(candidates(kind, W, terms, off_rail), terms)


def off_rail(device):
    """A device with neither its drain nor its source on a rail."""
    drain, _, source = device.nets[:3]
    return drain not in RAILS and source not in RAILS


def n_star(kind, W, terms):
    """The paper's unconstrained optimum finger count, equation 6."""
    return math.sqrt(terms.G1 * W / ((terms.G0 + terms.G1) * terms.pitch))


# ----------------------------------------------------------------------------
# Planned devices
# ----------------------------------------------------------------------------

# drive of each device in multiples of uvr_inv_x1; clock cells until their bench sizes the PMOS
PLAN = {
    "uvr_inv_x1":     [("MN0", "nmos", 1), ("MP0", "pmos", 1)],
    "uvr_tiehi":      [("MN0", "nmos", 1), ("MP0", "pmos", 1)],
    "uvr_inv_x8":     [("MN0", "nmos", 8), ("MP0", "pmos", 8)],
    "uvr_buf_x4":     [("MN0", "nmos", 1), ("MP0", "pmos", 1), ("MN1", "nmos", 4), ("MP1", "pmos", 4)],
    "uvr_clkbuf_x16": [("MN0", "nmos", 4), ("MP0", "pmos", 4), ("MN1", "nmos", 16), ("MP1", "pmos", 16)],
    "uvr_inv_x2":     [("MN0", "nmos", 2), ("MP0", "pmos", 2)],
    "uvr_inv_x4":     [("MN0", "nmos", 4), ("MP0", "pmos", 4)],
    "uvr_buf_x2":     [("MN0", "nmos", 1), ("MP0", "pmos", 1), ("MN1", "nmos", 2), ("MP1", "pmos", 2)],
    "uvr_buf_x8":     [("MN0", "nmos", 2), ("MP0", "pmos", 2), ("MN1", "nmos", 8), ("MP1", "pmos", 8)],
    "uvr_buf_x16":    [("MN0", "nmos", 4), ("MP0", "pmos", 4), ("MN1", "nmos", 16), ("MP1", "pmos", 16)],
    "uvr_clkbuf_x4":  [("MN0", "nmos", 1), ("MP0", "pmos", 1), ("MN1", "nmos", 4), ("MP1", "pmos", 4)],
    "uvr_clkbuf_x8":  [("MN0", "nmos", 2), ("MP0", "pmos", 2), ("MN1", "nmos", 8), ("MP1", "pmos", 8)],
    "uvr_clkinv_x8":  [("MN0", "nmos", 8), ("MP0", "pmos", 8)],
    "uvr_tielo":      [("MN0", "nmos", 1), ("MP0", "pmos", 1)],
    "uvr_nand2_x1":   [("MN0", "nmos", 1), ("MN1", "nmos", 1), ("MP0", "pmos", 1), ("MP1", "pmos", 1)],
    "uvr_nand2_x2":   [("MN0", "nmos", 2), ("MN1", "nmos", 2), ("MP0", "pmos", 2), ("MP1", "pmos", 2)],
    "uvr_nor2_x1":    [("MN0", "nmos", 1), ("MN1", "nmos", 1), ("MP0", "pmos", 1), ("MP1", "pmos", 1)],
    "uvr_nor2_x2":    [("MN0", "nmos", 2), ("MN1", "nmos", 2), ("MP0", "pmos", 2), ("MP1", "pmos", 2)],
}


def planned_devices():
    """(cell, device, kind, W in nm, off the rails) of every planned cell; a built cell's widths and
    connections come from its schematic."""
    x1 = schematic.read("uvr_inv_x1")
    unit = {"nmos": x1.device("MN0").nm("w"), "pmos": x1.device("MP0").nm("w")}
    rows = []
    for cell, devices in PLAN.items():
        built = (schematic.TOP / "cells" / ("%s.cdl" % cell)).is_file()
        sch = schematic.read(cell) if built else None
        for name, kind, drive in devices:
            W = sch.device(name).nm("w") if built else drive * unit[kind]
            rows.append((cell, name, kind, W, off_rail(sch.device(name)) if built else False))
    return rows


def table(terms=None):
    terms = terms or Terms()
    head = "%-15s %-4s %-4s %7s %6s %5s %-6s %4s %5s %8s %7s %7s %7s %7s" % (
        "cell", "dev", "kind", "W um", "bound", "N*", "style", "N", "w um", "area um2", "AD um2", "PD um", "AS um2", "PS um")
    lines = [head, "-" * len(head)]
    for cell, name, kind, W, beside in planned_devices():
        form = pick(kind, W, terms, beside)
        f = form.figures(terms)
        lines.append("%-15s %-4s %-4s %7.2f %6.2f %5.2f %-6s %4d %5.2f %8.3f %7.4f %7.3f %7.4f %7.3f" % (
            cell, name, kind, W / 1000.0, terms.bound[kind] / 1000.0, n_star(kind, W, terms), form.style,
            form.N, form.w / 1000.0, f["area"], f["ad"], f["pd"], f["as"], f["ps"]))
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m uvring.model", description="layout model of every planned device")
    parser.parse_args(argv)
    try:
        print(table())
    except (ModelError, kit.KitError, tables.TableError, TemplateError, schematic.SchematicError) as error:
        print("uvring: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
