# ----------------------------------------------------------------------------
# test_area_model.py    drawn and extracted devices against the layout model
# ----------------------------------------------------------------------------

import collections
import os
import re
import subprocess

import klayout.db as db
import pytest

from conftest import TOP
from uvring import cells, kit, model, schematic
from uvring.template import Template

CASES = TOP / "tests" / "cases" / "model"
CONFIG = CASES / "devices.toml"
GDS = TOP / "build" / "model" / "gds"
EXTRACTED = TOP / "build" / "model" / "extracted"

# drawn against the model: ring-enclosed area to the nm, extraction to Magic's 4 digits
AREA_TOLERANCE = 0.001
DIFFUSION_TOLERANCE = 0.01


def configured_cells():
    text = CONFIG.read_text()
    listed = re.search(r"^cells\s*=\s*\[(.*?)\]", text, re.M | re.S).group(1)
    return re.findall(r'"(\w+)"', listed) + re.findall(r'^name\s*=\s*"(\w+)"', text, re.M)


def schematic_of(cell):
    path = CASES / ("%s.cdl" % cell)
    return schematic.read(cell, path) if path.is_file() else schematic.read(cell)


def listed_misses():
    keys = set()
    for line in (TOP / "signoff" / "pending").read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("model:case:"):
            keys.add(words[0][len("model:case:"):])
    return keys


class Undrawn:
    """A configured cell that the drivers refused to draw, with their message."""

    def __init__(self, message):
        self.message = message


def draw(group, extra):
    """Build a group of cells in one driver run; where that fails, build each cell alone, so
    that one cell the drivers refuse does not hide the others. Returns the refused cells."""
    tmp = TOP / "build" / "model" / "tmp"
    tmp.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, KLAYOUT_PATH=str(kit.klayout_path()), TMPDIR=str(tmp))

    def run(names):
        command = ["klayout", "-zz", "-r", str(TOP / "uvring" / "build.py"),
                   "-rd", "cells_to_build=%s" % " ".join(names), "-rd", "out=%s" % GDS] + extra
        return subprocess.run(command, cwd=TOP, capture_output=True, text=True, env=env, timeout=600)

    if run(group).returncode == 0:
        return {}
    refused = {}
    for name in group:
        result = run([name])
        if result.returncode:
            refused[name] = Undrawn((result.stdout + result.stderr).strip())
    return refused


@pytest.fixture(scope="module")
def extracted():
    """Every configured cell built by the drivers and extracted by signoff."""
    names = configured_cells()
    recipes = [name for name in names if name in cells.RECIPES]
    cases = [name for name in names if name not in cells.RECIPES]
    refused = draw(recipes, [])
    refused.update(draw(cases, ["-rd", "device_only=%s" % CASES]))
    drawn = [name for name in names if name not in refused]
    command = ["signoff", "extract", str(CONFIG.relative_to(TOP))] + drawn + ["--to", str(EXTRACTED)]
    result = subprocess.run(command, cwd=TOP, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    texts = {name: (EXTRACTED / ("%s.spice" % name)).read_text() for name in drawn}
    return {name: refused.get(name, texts.get(name)) for name in names}


# ----------------------------------------------------------------------------
# Measured from the GDS
# ----------------------------------------------------------------------------


def bands(t):
    return {"nmos": (t.bottom_y1, t.ptap_y0), "pmos": (t.ntap_y1, t.top_y0)}


def measure(cell, folder=GDS):
    """Per band: ring hole lengths (nm), hole heights and the drawn finger count."""
    layout = db.Layout()
    layout.read(str(folder / ("%s.gds" % cell)))
    top = layout.top_cells()[0]
    region = lambda name: db.Region(top.begin_shapes_rec(layout.find_layer(*kit.layer(name)))).merged()
    activ, poly = region("Activ.drawing"), region("GatPoly.drawing")
    mos = activ.interacting(poly)
    taps = activ - mos
    width = top.bbox().right
    result = {}
    for kind, (y0, y1) in bands(Template()).items():
        band = db.Region(db.Box(0, y0, width, y1))
        holes = [p.bbox() for p in (band - taps).each() if not (db.Region(p) & mos).is_empty()]
        channels = (mos & poly & band).count()
        result[kind] = (sorted(h.width() for h in holes), {h.height() for h in holes}, holes, channels)
    return result


# ----------------------------------------------------------------------------
# Read from the extracted netlist
# ----------------------------------------------------------------------------


def extracted_devices(text):
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] not in "XM" or len(words) < 6:
            continue
        params = dict(word.split("=", 1) for word in words if "=" in word)
        rows.append((words[1:5], words[5], {k: schematic.number(v, "extracted") for k, v in params.items()}))
    return rows


def diffusion_of(device, rows):
    """AD, PD, AS, PS (um2, um) and finger count of one schematic device in the extraction."""
    drain, gate, source = device.nets[:3]
    mine = [r for r in rows if r[1] == device.model and r[0][1] == gate and {r[0][0], r[0][2]} == {drain, source}]
    figures = collections.Counter()
    for nets, _, params in mine:
        for net, area, perimeter in ((nets[0], "ad", "pd"), (nets[2], "as", "ps")):
            role = "d" if net == drain else "s"
            figures["a" + role] += params[area] * 1e12
            figures["p" + role] += params[perimeter] * 1e6
    return {"ad": figures["ad"], "pd": figures["pd"], "as": figures["as"], "ps": figures["ps"]}, len(mine)


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------


def compare(cell, text, terms, folder=GDS):
    """Disagreements of one cell with the model, as lines."""
    sch = schematic_of(cell)
    rows = extracted_devices(text)
    drawn = measure(cell, folder)
    misses = []
    forms = collections.defaultdict(list)
    for device in sch.devices:
        form = model.pick(schematic.KINDS[device.model], device.nm("w"), terms, model.off_rail(device))
        forms[form.kind].append(form)
        figures, count = diffusion_of(device, rows)
        if count != form.N:
            misses.append("%s %s: %d fingers extracted, the model's optimum is %d" % (cell, device.name, count, form.N))
        for key, value in form.figures(terms).items():
            if key != "area" and abs(figures[key] - value) > DIFFUSION_TOLERANCE * value:
                misses.append("%s %s: %s %.4f extracted, the model gives %.4f" % (cell, device.name, key.upper(), figures[key], value))
    for kind, (lengths, heights, holes, channels) in drawn.items():
        expected = sorted(length for form in forms[kind] for length in hole_lengths(form, terms))
        fingers = sum(form.N for form in forms[kind])
        if channels != fingers:
            misses.append("%s %s band: %d fingers drawn, not the model's optimum of %d" % (cell, kind, channels, fingers))
        if lengths != expected:
            misses.append("%s %s band: ring holes %s nm long, the model gives %s" % (cell, kind, lengths, expected))
        if holes and heights != {terms.height[kind]}:
            misses.append("%s %s band: ring holes %s nm high, the model gives %d" % (cell, kind, sorted(heights), terms.height[kind]))
        if len(forms[kind]) == 1 and holes:
            area = sum(h.width() * h.height() for h in holes) / 1e6
            value = forms[kind][0].area(terms)
            if abs(area - value) > AREA_TOLERANCE * value:
                misses.append("%s %s band: ring-enclosed area %.3f um2, the model gives %.3f" % (cell, kind, area, value))
    return misses


def hole_lengths(form, terms):
    """Tiles share one hole, with their tap columns hanging into it from the top ring; the
    single fingers of a split form have a hole each."""
    return form.holes(terms)


def test_every_built_cell_with_devices_is_compared():
    names = set(configured_cells())
    for name in cells.RECIPES:
        if schematic.read(name).devices:
            assert name in names, "%s is not in %s" % (name, CONFIG.relative_to(TOP))


def test_drawn_devices_agree_with_the_model(extracted, capsys):
    terms = model.Terms()
    listed = listed_misses()
    agree, unlisted = 0, []
    report = []
    for cell, text in extracted.items():
        if isinstance(text, Undrawn):
            misses = ["%s: the drivers refused to draw it: %s" % (cell, text.message)]
        else:
            misses = compare(cell, text, terms)
        if not misses:
            agree += 1
        elif cell in listed:
            report += ["listed miss: " + line for line in misses]
        else:
            unlisted += misses
    with capsys.disabled():
        print("\narea model: %d of %d cells and device cases agree with the model" % (agree, len(extracted)))
        for line in report + unlisted:
            print("  " + line)
    assert not unlisted, "\n".join(unlisted)


def test_a_drawn_miss_is_reported(extracted):
    """The comparison itself, given the x2 NMOS extraction under the x1 case's name, finds the misses."""
    terms = model.Terms()
    misses = compare("dev_n_x1", extracted["dev_n_x2"], terms)
    assert any("fingers extracted" in line for line in misses)
    assert any("AS" in line for line in misses)


def test_cell_the_drivers_refuse_leaves_the_others_drawn():
    (GDS / "dev_n_x1.gds").unlink(missing_ok=True)
    refused = draw(["dev_n_x1", "uvr_nosuch"], ["-rd", "device_only=%s" % CASES])
    assert list(refused) == ["uvr_nosuch"]
    assert "uvr_nosuch" in refused["uvr_nosuch"].message
    assert (GDS / "dev_n_x1.gds").is_file()


def test_garbled_extraction_is_a_miss():
    terms = model.Terms()
    misses = compare("dev_n_x1", "* nothing\n", terms)
    assert any("0 fingers extracted" in line for line in misses)


@pytest.mark.parametrize("scale, misses", [(1.009, 0), (1.011, 1), (0.989, 1)])
def test_diffusion_just_past_the_tolerance_is_a_miss(extracted, scale, misses):
    terms = model.Terms()
    text = re.sub(r"a([ds])=([0-9.]+)p", lambda m: "a%s=%.6fp" % (m.group(1), float(m.group(2)) * scale), extracted["dev_n_x2"])
    found = compare("dev_n_x2", text, terms)
    assert len([line for line in found if " AD " in line]) == misses
    assert len([line for line in found if " AS " in line]) == misses


@pytest.mark.parametrize("grow, words", [(0, None), (5, "ring holes [1425] nm long")])
def test_hole_just_past_the_model_is_a_miss(extracted, tmp_path, grow, words):
    """The tap Activ beside the x1 NMOS hole cut back by grow nm in a copy of its GDS."""
    layout = db.Layout()
    layout.read(str(GDS / "dev_n_x1.gds"))
    top = layout.top_cells()[0]
    activ = layout.find_layer(*kit.layer("Activ.drawing"))
    hole = measure("dev_n_x1")["nmos"][2][0]
    if grow:
        region = db.Region(top.shapes(activ)) - db.Region(db.Box(hole.right, hole.bottom, hole.right + grow, hole.top))
        top.shapes(activ).clear()
        top.shapes(activ).insert(region)
    layout.write(str(tmp_path / "dev_n_x1.gds"))
    misses = compare("dev_n_x1", extracted["dev_n_x1"], model.Terms(), tmp_path)
    if words is None:
        assert misses == []
    else:
        assert any(words in line for line in misses), misses
        assert any("ring-enclosed area" in line for line in misses), misses


# ----------------------------------------------------------------------------
# Device off the rails
# ----------------------------------------------------------------------------

def test_off_rail_device_takes_g0_on_both_sides():
    terms = model.Terms()
    form = model.pick("nmos", 740, terms, off_rail=True)
    assert form.holes(terms) == [2 * terms.G0 + terms.activ(1)]
    assert model.pick("nmos", 740, terms).holes(terms) == [terms.gap["nmos"] + terms.activ(1) + terms.G0]
    assert (model.pick("pmos", 2240, terms, off_rail=True).style, model.pick("pmos", 2240, terms).style) == ("split", "tiled")


def moved_source_side(tmp_path, shift):
    """dev_n_off_x1 with the tap Activ on its source side moved shift nm into the hole (a
    negative shift widens the hole); returns the copy's folder."""
    layout = db.Layout()
    layout.read(str(GDS / "dev_n_off_x1.gds"))
    top = layout.top_cells()[0]
    activ = layout.find_layer(*kit.layer("Activ.drawing"))
    hole = measure("dev_n_off_x1")["nmos"][2][0]
    region = db.Region(top.shapes(activ))
    if shift > 0:
        region += db.Region(db.Box(hole.left, hole.bottom, hole.left + shift, hole.top))
    else:
        region -= db.Region(db.Box(hole.left + shift, hole.bottom, hole.left, hole.top))
    top.shapes(activ).clear()
    top.shapes(activ).insert(region.merged())
    layout.write(str(tmp_path / "dev_n_off_x1.gds"))
    return tmp_path


def deck_markers(folder, cell):
    report = folder / ("%s.lyrdb" % cell)
    result = subprocess.run(["klayout", "-b", "-r", str(TOP / "decks" / "hardening.drc"), "-rd", "input=%s" % (folder / ("%s.gds" % cell)),
                             "-rd", "cell=%s" % cell, "-rd", "report=%s" % report, "-rd", "figures=0"],
                            cwd=TOP, capture_output=True, text=True, timeout=300)
    assert result.returncode in (0, 1), result.stdout + result.stderr
    return dict(re.findall(r"^hardening: rule (\S+) (\d+)$", result.stdout, re.M))


@pytest.mark.parametrize("shift, g0_markers", [(10, "1"), (-10, "0")])
def test_off_rail_source_just_inside_and_outside_g0(extracted, tmp_path, shift, g0_markers):
    """The source of an off-rail device 10 nm inside G0 is a hole shorter than the model's and a
    G0 marker of the deck; 10 nm outside it is a longer hole that the deck passes."""
    folder = moved_source_side(tmp_path, shift)
    misses = compare("dev_n_off_x1", extracted["dev_n_off_x1"], model.Terms(), folder)
    assert any("ring holes" in line for line in misses), misses
    assert deck_markers(folder, "dev_n_off_x1")["G0"] == g0_markers
