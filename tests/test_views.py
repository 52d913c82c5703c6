# ----------------------------------------------------------------------------
# test_views.py    tests of the schematic reader, LEF writer and rails
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import CELLS, TOP, built, unlabelled_inv_x1
from uvring import kit, schematic
from uvring.template import Template


# ----------------------------------------------------------------------------
# Schematic reader
# ----------------------------------------------------------------------------


def test_schematic_reads_sizes():
    sch = schematic.read("uvr_inv_x1")
    assert sch.ports == ["A", "Y", "VDD", "VSS"]
    assert sch.device("MN0").nm("w") < sch.device("MP0").nm("w")


@pytest.mark.parametrize("case, words", [
    ("no_pininfo.cdl",    "has no direction"),
    ("garbled_width.cdl", "is not a number"),
    ("no_ends.cdl",       "has no .ENDS"),
    ("other_cell.cdl",    "where uvr_inv_x1 is expected"),
    ("no_such_file.cdl",  "cannot read schematic"),
    ("unknown_model.cdl", r"unknown_model.cdl:4: MN0 is a sg13_hv_nmos, not one of sg13_lv_nmos, sg13_lv_pmos"),
])
def test_bad_schematic_fails(cases, case, words):
    with pytest.raises(schematic.SchematicError, match=words):
        schematic.read("uvr_inv_x1", cases / "schematic" / case)


@pytest.mark.parametrize("case, device, finger", [
    ("width_least.cdl",    "MN0", 150),
    ("finger_least.cdl",   "MP0", 150),
    ("finger_on_grid.cdl", "MP0", 570),
])
def test_sizes_just_inside_the_limits_read(cases, case, device, finger):
    sch = schematic.read("uvr_inv_x1", cases / "schematic" / case)
    mos = sch.device(device)
    assert schematic.finger_width(device, mos.nm("w"), mos.params.get("ng", 1)) == finger


@pytest.mark.parametrize("case, words", [
    ("width_zero.cdl",         r"MP0: width 0 nm; it must be positive"),
    ("width_negative.cdl",     r"MP0: width -1000 nm; it must be positive"),
    ("width_below_least.cdl",  r"MN0: finger width 140 nm is below the kit's least Activ width \(Act.a, 150 nm\)"),
    ("width_off_grid.cdl",     r"MN0: finger width 745 nm is off the 10 nm finger grid"),
    ("finger_below_least.cdl", r"MP0: finger width 140 nm is below the kit's least Activ width"),
    ("finger_off_grid.cdl",    r"MP0: finger width 565 nm is off the 10 nm finger grid"),
    ("length_short.cdl",       r"MN0 length 120 nm is below the kit's least gate length \(Gat.a, 130 nm\)"),
])
def test_sizes_just_past_the_limits_fail(cases, case, words):
    with pytest.raises(schematic.SchematicError, match=words):
        schematic.read("uvr_inv_x1", cases / "schematic" / case)


@pytest.mark.parametrize("width, fingers, words", [
    (1125, 2, "does not split into 2 equal fingers"),
    (740,  0, "the count must be a whole number"),
    (740,  1.5, "the count must be a whole number"),
])
def test_drawn_finger_split_fails(width, fingers, words):
    with pytest.raises(schematic.SchematicError, match=words):
        schematic.finger_width("pmos of uvr_inv_x1", width, fingers)


# ----------------------------------------------------------------------------
# LEF writer
# ----------------------------------------------------------------------------


def run_lef(tmp_path, gds_folder, cell):
    return subprocess.run([sys.executable, "-m", "uvring.lef", "--gds", str(gds_folder), "--out", str(tmp_path), cell],
                          cwd=TOP, capture_output=True, text=True)


def test_lef_of_a_missing_gds_fails(tmp_path):
    result = run_lef(tmp_path, tmp_path / "none", "uvr_inv_x1")
    assert result.returncode == 1
    assert "no GDS" in result.stderr


def test_lef_of_a_garbled_gds_fails(tmp_path, cases):
    folder = tmp_path / "gds"
    folder.mkdir()
    (folder / "uvr_inv_x1.gds").write_bytes((cases / "lef" / "garbled_gds.txt").read_bytes())
    result = run_lef(tmp_path, folder, "uvr_inv_x1")
    assert result.returncode == 1
    assert "cannot read" in result.stderr


def test_lef_of_a_cell_without_labels_fails(tmp_path):
    folder = unlabelled_inv_x1(tmp_path / "gds").parent
    result = run_lef(tmp_path, folder, "uvr_inv_x1")
    assert result.returncode == 1
    assert "Metal1 label" in result.stderr


def test_failed_cell_leaves_the_old_site_lef(tmp_path):
    folder = unlabelled_inv_x1(tmp_path / "gds").parent
    shutil.copy(built("build/gds/uvr_fill1.gds"), folder)
    (tmp_path / "uvr_site.lef").write_text("old\n")
    result = subprocess.run([sys.executable, "-m", "uvring.lef", "--gds", str(folder), "--out", str(tmp_path),
                             "uvr_fill1", "uvr_inv_x1"], cwd=TOP, capture_output=True, text=True)
    assert result.returncode == 1
    assert (tmp_path / "uvr_site.lef").read_text() == "old\n"
    assert not (tmp_path / "uvr_fill1.lef").exists()


@pytest.mark.parametrize("cell", CELLS)
def test_lef_names_every_port(cell):
    text = built("build/lef/%s.lef" % cell).read_text()
    for port in schematic.read(cell).ports:
        assert "  PIN %s\n" % port in text


def lef_pins(cell):
    """PIN name to its lines in the built LEF."""
    text = built("build/lef/%s.lef" % cell).read_text()
    return dict(re.findall(r"^  PIN (\S+)\n(.*?)^  END \1$", text, re.M | re.S))


def extracted_area(cell, net, folder):
    """Sum of the extracted AD and AS of the terminals on one net, in um2, from an extraction
    written to folder, so that the build's own netlists stay as make wrote them."""
    result = subprocess.run(["signoff", "extract", "signoff/uvring.toml", cell, "--to", str(folder),
                             "--out", str(folder / "log")], cwd=TOP, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    area = 0.0
    for line in (folder / ("%s.spice" % cell)).read_text().splitlines():
        words = line.split()
        if not words or words[0][0] not in "XM":
            continue
        params = dict(word.split("=", 1) for word in words if "=" in word)
        drain, source = words[1], words[3]
        for terminal, key in ((drain, "ad"), (source, "as")):
            if terminal == net:
                area += schematic.number(params[key], cell) * 1e12
    return area


def test_output_carries_its_extracted_diffusion_area(tmp_path):
    pins = lef_pins("uvr_inv_x1")
    match = re.search(r"ANTENNADIFFAREA ([0-9.]+) LAYER Metal1 ;", pins["Y"])
    assert match, "no ANTENNADIFFAREA on Y"
    extracted = extracted_area("uvr_inv_x1", "Y", tmp_path)
    assert extracted > 0.1
    assert float(match.group(1)) == pytest.approx(extracted, rel=0.01)


def test_output_that_reaches_no_diffusion_fails(tmp_path):
    """uvr_inv_x1 with the drain contacts under Y removed, in a copy."""
    layout = db.Layout()
    layout.read(str(built("build/gds/uvr_inv_x1.gds")))
    top = layout.top_cells()[0]
    cont = layout.find_layer(*kit.layer("Cont.drawing"))
    metal = db.Region(top.begin_shapes_rec(layout.find_layer(*kit.layer("Metal1.pin"))))
    y_pin = [p for p in metal.each() if p.bbox().height() > 3000][0]
    for shape in list(top.shapes(cont).each()):
        if y_pin.bbox().contains(shape.bbox().center()):
            top.shapes(cont).erase(shape)
    folder = tmp_path / "gds"
    folder.mkdir()
    layout.write(str(folder / "uvr_inv_x1.gds"))
    result = run_lef(tmp_path, folder, "uvr_inv_x1")
    assert result.returncode == 1
    assert "output Y reaches no diffusion" in result.stderr


def test_inputs_carry_the_antenna_model():
    pins = lef_pins("uvr_inv_x1")
    assert re.search(r"ANTENNAMODEL OXIDE1 ;\s+ANTENNAGATEAREA [0-9.]+ LAYER Metal1 ;", pins["A"])
    assert "ANTENNA" not in pins["VDD"] + pins["VSS"]


# ----------------------------------------------------------------------------
# Rail contacts
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("cell", CELLS)
def test_rail_contacts_sit_on_site_centres(cell):
    """Flipped rows offset by whole sites then meet the same contacts under a shared rail."""
    t = Template()
    layout = db.Layout()
    layout.read(str(built("build/gds/%s.gds" % cell)))
    top = layout.top_cells()[0]
    contacts = db.Region(top.begin_shapes_rec(layout.find_layer(*kit.layer("Cont.drawing"))))
    half = t.rail // 2
    rails = db.Region(db.Box(0, -half, top.bbox().right, half)) + db.Region(db.Box(0, t.height - half, top.bbox().right, t.height + half))
    under = [p.bbox() for p in (contacts & rails).each()]
    assert under, "no contact under the rails"
    for box in under:
        assert (box.center().x - t.site // 2) % t.site == 0, "rail contact at x = %d nm" % box.center().x


def offset_rows(cell_layout):
    """Two cells in a row and the same pair flipped above, one site to the right, sharing VDD."""
    t = Template()
    top_cell = cell_layout.top_cells()[0]
    width = top_cell.bbox_per_layer(cell_layout.find_layer(*kit.layer("prBoundary.boundary"))).width()
    rows = cell_layout.create_cell("rows")
    for k in range(2):
        rows.insert(db.CellInstArray(top_cell.cell_index(), db.Trans(k * width, 0)))
        rows.insert(db.CellInstArray(top_cell.cell_index(), db.Trans(db.Trans.M0, t.site + k * width, 2 * t.height)))
    contacts = db.Region(rows.begin_shapes_rec(cell_layout.find_layer(*kit.layer("Cont.drawing"))))
    return [p.bbox() for p in contacts.merged().each()]


def odd_contacts(boxes):
    cnt = kit.rule_nm("Cnt_a")
    return [box for box in boxes if box.width() != cnt or box.height() != cnt]


@pytest.mark.parametrize("cell", CELLS)
def test_offset_flipped_rows_keep_square_contacts(cell):
    layout = db.Layout()
    layout.read(str(built("build/gds/%s.gds" % cell)))
    assert odd_contacts(offset_rows(layout)) == []


def test_rail_contacts_at_the_old_pitch_merge_in_offset_rows():
    """The earlier plan's 0.34 um pitch from the cell origin, planted in a copy."""
    t = Template()
    layout = db.Layout()
    layout.read(str(built("build/gds/uvr_inv_x1.gds")))
    top = layout.top_cells()[0]
    cont = layout.find_layer(*kit.layer("Cont.drawing"))
    half = t.rail // 2
    for shape in list(top.shapes(cont).each()):
        y = shape.bbox().center().y
        if -half < y < half or t.height - half < y < t.height + half:
            top.shapes(cont).erase(shape)
    pitch, cnt = kit.rule_nm("Cnt_a") + kit.rule_nm("Cnt_b"), kit.rule_nm("Cnt_a")
    x = t.keepout
    while x + cnt <= top.bbox().right - t.keepout:
        for y in (0, t.height):
            top.shapes(cont).insert(db.Box(x, y - cnt // 2, x + cnt, y + cnt // 2))
        x += pitch
    assert odd_contacts(offset_rows(layout)) != []


# ----------------------------------------------------------------------------
# Views in the tools that use them
# ----------------------------------------------------------------------------


def test_lef_loads_in_openroad(tmp_path):
    script = tmp_path / "read.tcl"
    lines = ["read_lef %s" % (kit.root() / "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"),
             "read_lef %s" % built("build/lef/uvr_site.lef")]
    lines += ["read_lef %s" % built("build/lef/%s.lef" % cell) for cell in CELLS]
    lines += ["foreach lib [[ord::get_db] getLibs] { puts \"library [$lib getName] [llength [$lib getMasters]]\" }", "exit"]
    script.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    output = result.stdout + result.stderr
    assert "[WARNING" not in output and "[ERROR" not in output, output
    for cell in CELLS:
        assert "library %s 1" % cell in output


def test_verilog_compiles(tmp_path):
    source = TOP / "verilog" / "uvr_inv_x1.v"
    result = subprocess.run(["iverilog", "-o", str(tmp_path / "model"), str(source)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


def test_model_of_a_cell_with_devices_and_no_function_fails(monkeypatch):
    from uvring import characterise, verilog
    monkeypatch.delitem(characterise.LOGIC, "uvr_inv_x1")
    with pytest.raises(verilog.VerilogError, match="uvr_inv_x1 has no Liberty function"):
        verilog.model("uvr_inv_x1", verilog.read_liberty(TOP / "lib" / "uvring_typ_1p20V_25C.lib"), "lib/uvring_typ_1p20V_25C.lib")


def listed_model_misses():
    """Cells whose missing Verilog model signoff/pending lists, as verilog:model:CELL."""
    rows = [line.split()[0] for line in (TOP / "signoff" / "pending").read_text().splitlines() if line.startswith("verilog:model:")]
    return {row[len("verilog:model:"):] for row in rows}


@pytest.mark.parametrize("power", [False, True], ids=["plain", "power_pins"])
@pytest.mark.parametrize("cell", CELLS)
def test_every_cell_has_a_model_that_compiles(tmp_path, cell, power):
    """Each cell of the library's list has its model verilog/CELL.v, a module of its name that
    Icarus Verilog compiles with and without USE_POWER_PINS. A missing model is a miss that
    fails unless signoff/pending lists verilog:model:CELL, and a listed one that is there fails."""
    source = TOP / "verilog" / ("%s.v" % cell)
    if cell in listed_model_misses():
        assert not source.is_file(), "verilog/%s.v is there; remove verilog:model:%s from signoff/pending" % (cell, cell)
        print("listed miss verilog:model:%s: no verilog/%s.v" % (cell, cell))
        return
    assert source.is_file(), "no model verilog/%s.v" % cell
    assert re.search(r"^module %s \($" % cell, source.read_text(), re.M), "verilog/%s.v holds no module %s" % (cell, cell)
    options = ["-DUSE_POWER_PINS"] if power else []
    result = subprocess.run(["iverilog"] + options + ["-o", str(tmp_path / "model"), str(source)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


def lef_pin(text, port):
    return text[text.index("  PIN %s\n" % port):text.index("  END %s\n" % port)]


@pytest.mark.parametrize("cut", [False, True])
def test_gate_output_pin_follows_its_vias(tmp_path, cut):
    """uvr_nand2_x1's Y is labelled on Metal1 and reaches its other half on Metal2 through Via1:
    the pin holds both metals; with its Via1 cut away, the Metal2 is an obstruction and the pin
    keeps only the labelled Metal1."""
    import klayout.db as db
    from uvring import kit
    folder = tmp_path / "gds"
    folder.mkdir()
    layout = db.Layout()
    layout.read(str(built("build/gds/uvr_nand2_x1.gds")))
    if cut:
        layout.top_cells()[0].shapes(layout.find_layer(*kit.layer("Via1.drawing"))).clear()
    layout.write(str(folder / "uvr_nand2_x1.gds"))
    result = run_lef(tmp_path, folder, "uvr_nand2_x1")
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "uvr_nand2_x1.lef").read_text()
    pin = lef_pin(text, "Y")
    obstruction = text[text.index("  OBS\n"):] if "  OBS\n" in text else ""
    assert ("LAYER Metal2" in pin) != cut
    assert ("LAYER Metal2" in obstruction) == cut
