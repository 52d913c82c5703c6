# ----------------------------------------------------------------------------
# test_template.py    tests of the template budget and cell sizes
# ----------------------------------------------------------------------------

import re

import klayout.db as db
import numpy as np
import pytest

from conftest import CELLS, TOP, built
from uvring import kit, tables
from uvring.template import Template, TemplateError



def kit_site_height():
    text = (kit.root() / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef").read_text()
    match = re.search(r"SITE\s+CoreSite.*?SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", text, re.S)
    assert match, "no CoreSite in the kit's cell LEF"
    return round(float(match.group(2)) * 1000)


def template_of(cases, name):
    return Template(tables.template(cases / "template" / name), tables.hardening())


# ----------------------------------------------------------------------------
# Project template
# ----------------------------------------------------------------------------


def test_budget_adds_up_to_the_height():
    t = Template().check()
    assert sum(step for _, step in t.budget) == t.height


def test_height_is_whole_tracks_above_the_kit_row():
    t = Template()
    assert t.height % t.track == 0
    assert t.height > kit_site_height()


def test_positions_follow_the_budget():
    t = Template().check()
    edges = [t.bottom_y0, t.bottom_y1, t.nband_y0, t.nband_y1, t.ngate_y1, t.ptap_y1,
             t.ntap_y0, t.ntap_y1, t.pgate_y1, t.pband_y1, t.top_y0, t.top_y1]
    assert edges == sorted(edges)
    assert (t.bottom_y0 + t.bottom_y1) == 0
    assert (t.top_y0 + t.top_y1) == 2 * t.height
    assert t.nwell_y0 - t.ptap_y1 >= kit.rule_nm("NW_f")


# ----------------------------------------------------------------------------
# Template cases
# ----------------------------------------------------------------------------


def test_template_case_inside_passes(cases):
    template_of(cases, "template_ok.csv").check()


@pytest.mark.parametrize("case, words", [
    ("budget_over.csv",    "budget adds up to 5465 nm"),
    ("off_track.csv",      "not a whole number of 420 nm tracks"),
    ("well_gap_short.csv", "NW.f needs 240 nm"),
])
def test_template_case_outside_fails(cases, case, words):
    with pytest.raises(TemplateError, match=words):
        template_of(cases, case).check()


def test_width_off_the_site_fails():
    with pytest.raises(TemplateError, match="not a whole number of 480 nm sites"):
        Template().width_sites(2885)


# ----------------------------------------------------------------------------
# Built cells
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("cell", CELLS)
def test_cell_width_is_whole_sites(cell):
    text = built("build/lef/%s.lef" % cell).read_text()
    width, height = map(float, re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", text).groups())
    t = Template()
    assert round(height * 1000) == t.height
    assert t.width_sites(round(width * 1000)) >= 1


# ----------------------------------------------------------------------------
# Worked tap reach of uvr_inv_x1
# ----------------------------------------------------------------------------


def nmos_layers(cell):
    """Source and drain diffusion and the ptap contacts of the NMOS band, from the built GDS."""
    layout = db.Layout()
    layout.read(str(built("build/gds/%s.gds" % cell)))
    top = layout.top_cells()[0]
    region = lambda name: db.Region(top.begin_shapes_rec(layout.find_layer(*kit.layer(name)))).merged()
    activ, poly = region("Activ.drawing"), region("GatPoly.drawing")
    below = db.Region(db.Box(-10**6, -10**6, 10**6, region("NWell.drawing").bbox().bottom))
    mos = activ.interacting(poly)
    taps = (activ - mos) & below
    diffusion = (mos - poly) & below
    contacts = [p.bbox() for p in region("Cont.drawing").inside(taps).each()]
    return diffusion, contacts


def sampled_reach(diffusion, contacts, step):
    """Largest distance from a diffusion point on a grid of step nm to its nearest contact edge."""
    box = diffusion.bbox()
    xs, ys = np.meshgrid(np.arange(box.left, box.right + 1, step), np.arange(box.bottom, box.top + 1, step))
    inside = np.zeros(xs.shape, dtype=bool)
    for polygon in diffusion.each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            b = piece.bbox()
            assert piece.area() == b.area(), "diffusion is not made of rectangles"
            inside |= (xs >= b.left) & (xs <= b.right) & (ys >= b.bottom) & (ys <= b.top)
    nearest = np.full(xs.shape, np.inf)
    for c in contacts:
        dx = np.maximum(np.maximum(c.left - xs, xs - c.right), 0)
        dy = np.maximum(np.maximum(c.bottom - ys, ys - c.top), 0)
        nearest = np.minimum(nearest, np.hypot(dx, dy))
    return nearest[inside].max() / 1000.0


def worked_reach(contacts, track_x):
    """The calculation of the template section on tap reach, from the drawn contact positions."""
    t = Template()
    middle = [c for c in contacts if c.bottom > t.nband_y1]
    bottom = [c for c in contacts if c.top < t.nband_y0]
    left = max(c.right for c in middle if c.right < track_x)
    right = min(c.left for c in middle if c.left > track_x)
    half, mid = (right - left) / 2000.0, (right + left) / 2
    assert any(c.left <= mid <= c.right for c in bottom), "no bottom contact below the crossing"
    y_bottom = max(c.top for c in bottom) / 1000.0
    y_middle = min(c.bottom for c in middle) / 1000.0
    y = (half ** 2 + y_middle ** 2 - y_bottom ** 2) / (2 * (y_middle - y_bottom))
    return y - y_bottom


def documented_reach(row):
    text = (TOP / "doc" / "template.rst").read_text()
    match = re.search(r"^%s\s+([0-9.]+) um" % re.escape(row), text, re.M)
    assert match, "no row '%s' in the template document" % row
    return float(match.group(1))


def test_worked_reach_matches_the_drawn_layout():
    diffusion, contacts = nmos_layers("uvr_inv_x1")
    worked = worked_reach(contacts, Template().site * 2 + Template().site // 2)
    assert documented_reach("NMOS band of uvr_inv_x1, under the output Y") == pytest.approx(worked, abs=0.0005)
    assert sampled_reach(diffusion, contacts, 2) == pytest.approx(worked, abs=0.002)
    assert worked < Template().reach / 1000.0


def test_sampled_reach_of_a_known_layout():
    """One contact 1 um wide at the origin and diffusion to 0.3, 0.4 above its corner: 0.5 um."""
    diffusion = db.Region(db.Box(0, 1000, 300, 1400))
    contacts = [db.Box(-1000, 0, 0, 1000)]
    assert sampled_reach(diffusion, contacts, 10) == pytest.approx(0.5)
