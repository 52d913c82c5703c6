# ----------------------------------------------------------------------------
# test_template.py    tests of the template budget and cell sizes
# ----------------------------------------------------------------------------

import re

import pytest

from conftest import TOP, built
from uvring import kit, tables
from uvring.template import Template, TemplateError

CELLS = ["uvr_inv_x1", "uvr_fill1"]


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
