# ----------------------------------------------------------------------------
# test_datasheet.py    datasheets read back against their sources
# ----------------------------------------------------------------------------

import os
import re
import shutil

import pytest

from conftest import CASES, CELLS, TOP, built
from uvring import datasheet, schematic, seu, spice, verilog

LIB = TOP / "build" / "lib"


def sheet_of(name, lib=LIB, hardening=TOP / "build" / "hardening", record=seu.RECORD):
    return datasheet.Sheet(name, lib, TOP / "build" / "gds", hardening, record, {}, datasheet.kit_sizes())


def table(text, heading):
    """The rows of the text's table under the numbered heading that holds heading, header first."""
    lines = text.splitlines()
    start = [k for k, line in enumerate(lines) if re.match(r"^\d+\. .*%s" % re.escape(heading), line)]
    assert len(start) == 1, heading
    rules = [k for k in range(start[0], len(lines)) if re.fullmatch(r"=+(  =+)*", lines[k])][1:4]
    widths = [len(rule) for rule in lines[rules[0]].split("  ")]
    rows = []
    for line in lines[rules[0] + 1:rules[2]]:
        if line.startswith("="):
            continue
        cells, at = [], 0
        for width in widths:
            cells.append(line[at:at + width].strip())
            at += width + 2
        rows.append(cells)
    return rows


def timing_mismatches(rows, cell, lib=LIB):
    """Rows of a datasheet's timing table whose cell rise or fall is not the Liberty's at that point."""
    points = dict(datasheet.POINTS)
    found = []
    for corner, label, _, _, rise, fall, *_ in rows[1:]:
        library = verilog.read_liberty(lib / ("uvring_%s.lib" % corner))
        (_, _, lib_rise, lib_fall), = verilog.delays(library, cell, points[label])
        if abs(float(rise) - lib_rise) > 5e-5 or abs(float(fall) - lib_fall) > 5e-5:
            found.append((corner, label))
    return found


# ----------------------------------------------------------------------------
# Figures read back
# ----------------------------------------------------------------------------

def test_timing_reads_back_as_the_liberty_gives_it():
    rows = table(built("build/datasheets/uvr_inv_x1.rst").read_text(), "Timing")
    assert len(rows) == 1 + 3 * len(datasheet.POINTS)
    assert timing_mismatches(rows, "uvr_inv_x1") == []


def test_swapped_rise_and_fall_fail_the_read_back():
    rows = table(built("build/datasheets/uvr_inv_x1.rst").read_text(), "Timing")
    swapped = [rows[0]] + [row[:4] + [row[5], row[4]] + row[6:] for row in rows[1:]]
    assert len(timing_mismatches(swapped, "uvr_inv_x1")) == len(rows) - 1


def test_corner_read_from_the_wrong_file_fails_the_read_back(tmp_path):
    """A Liberty folder whose slow file is the typical one: only the slow rows differ."""
    for corner in spice.corners():
        shutil.copy(LIB / ("uvring_%s.lib" % corner["name"]), tmp_path)
    shutil.copy(LIB / "uvring_typ_1p20V_25C.lib", tmp_path / "uvring_slow_1p08V_125C.lib")
    sheet = sheet_of("uvr_inv_x1", lib=tmp_path)
    rows = table(datasheet.text(sheet, datasheet.tables(sheet, {})), "Timing")
    assert {corner for corner, _ in timing_mismatches(rows, "uvr_inv_x1")} == {"slow_1p08V_125C"}


def test_hardening_reads_back_as_the_deck_wrote_it():
    rows = table(built("build/datasheets/uvr_buf_x4.rst").read_text(), "Hardening")
    summary = built("build/hardening/uvr_buf_x4/uvr_buf_x4.txt").read_text()
    figures = dict(line.split()[1:] for line in summary.splitlines() if line.startswith("figure "))
    assert rows[1] == [figures["tap.reach.nmos"], figures["tap.reach.pmos"], figures["G0.least"], figures["drain.spacing.least"]]


def test_critical_charge_reads_back_as_the_record_gives_it():
    rows = table(built("build/datasheets/uvr_buf_x4.rst").read_text(), "Critical charge")
    recorded, _ = seu.read_record(seu.RECORD, ["uvr_buf_x4"])
    x_n = [row for row in recorded if row.node == "X" and row.junction == "n" and row.corner == seu.TYPICAL][0]
    x_n_slow = [row for row in recorded if row.node == "X" and row.junction == "n" and row.corner == seu.SLOW][0]
    found = [row for row in rows[1:] if row[0] == "X" and row[3] == "n+"][0]
    assert float(found[4]) == pytest.approx(x_n.qcrit, abs=0.005)
    assert float(found[5]) == pytest.approx(x_n_slow.qcrit, abs=0.005)
    assert float(found[6]) == pytest.approx(65.17, abs=0.005)


# ----------------------------------------------------------------------------
# One page
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", CELLS)
def test_every_datasheet_is_one_page(name):
    assert datasheet.page_count(built("build/datasheets/%s.pdf" % name)) == 1


def filler_tables(lines):
    """Tables of one row each that take the given number of the page's lines."""
    rows = [["row %d" % k, "0.0000"] for k in range(lines - 3)]
    return [("Filler", ["Name", "Value"], rows)]


def test_tables_just_inside_the_page_fit_on_one(tmp_path):
    sheet = sheet_of("uvr_inv_x1")
    found = filler_tables(datasheet.PAGE_LINES)
    assert datasheet.line_count(found) == datasheet.PAGE_LINES
    (tmp_path / "work").mkdir()
    datasheet.page(sheet, found, "test", tmp_path / "page.pdf", tmp_path / "work")
    assert datasheet.page_count(tmp_path / "page.pdf") == 1


def test_tables_one_line_past_the_page_fail(tmp_path):
    sheet = sheet_of("uvr_inv_x1")
    with pytest.raises(datasheet.DatasheetError, match="would spill onto a second page"):
        datasheet.page(sheet, filler_tables(datasheet.PAGE_LINES + 1), "test", tmp_path / "page.pdf", tmp_path)
    assert not (tmp_path / "page.pdf").exists()


def wide_table(characters):
    """One table whose line takes the given number of characters."""
    return [("Wide", ["Name", "Value"], [["x" * (characters - 2 - len("0.0000")), "0.0000"]])]


def test_table_just_inside_the_width_fits(tmp_path):
    sheet = sheet_of("uvr_inv_x1")
    found = wide_table(datasheet.PAGE_COLUMNS)
    assert max(len(line) for line in datasheet.aligned(*found[0][1:])[1]) == datasheet.PAGE_COLUMNS
    (tmp_path / "work").mkdir()
    datasheet.page(sheet, found, "test", tmp_path / "page.pdf", tmp_path / "work")
    assert datasheet.page_count(tmp_path / "page.pdf") == 1


def test_table_one_character_past_the_width_fails(tmp_path):
    sheet = sheet_of("uvr_inv_x1")
    with pytest.raises(datasheet.DatasheetError, match="characters, the page holds"):
        datasheet.page(sheet, wide_table(datasheet.PAGE_COLUMNS + 1), "test", tmp_path / "page.pdf", tmp_path)
    assert not (tmp_path / "page.pdf").exists()


# ----------------------------------------------------------------------------
# Missing or stale sources
# ----------------------------------------------------------------------------

def test_cell_missing_from_the_liberty_fails(tmp_path):
    for corner in spice.corners():
        text = (LIB / ("uvring_%s.lib" % corner["name"])).read_text()
        (tmp_path / ("uvring_%s.lib" % corner["name"])).write_text(text.replace("cell (uvr_inv_x1)", "cell (uvr_inv_xx)"))
    with pytest.raises(datasheet.DatasheetError, match="has no cell uvr_inv_x1"):
        sheet_of("uvr_inv_x1", lib=tmp_path)


def test_cell_missing_from_the_hardening_output_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no hardening summary .*uvr_inv_x1.txt; run make hardening"):
        sheet_of("uvr_inv_x1", hardening=tmp_path)


def test_stale_hardening_summary_fails(tmp_path):
    folder = tmp_path / "uvr_inv_x1"
    folder.mkdir()
    shutil.copy(built("build/hardening/uvr_inv_x1/uvr_inv_x1.txt"), folder)
    old = (TOP / "build" / "gds" / "uvr_inv_x1.gds").stat().st_mtime - 60
    os.utime(folder / "uvr_inv_x1.txt", (old, old))
    with pytest.raises(datasheet.DatasheetError, match="is older than .*uvr_inv_x1.gds; run make hardening"):
        sheet_of("uvr_inv_x1", hardening=tmp_path)


def test_cell_missing_from_the_study_fails():
    with pytest.raises(datasheet.DatasheetError, match="holds no strike of uvr_inv_x1"):
        sheet_of("uvr_inv_x1", record=CASES / "seu" / "record_ok.csv")


def test_benches_are_found_by_the_cell_they_hold():
    found = datasheet.bench_cells()
    assert [(bench, deck) for bench, deck, _ in found["uvr_fill1"]] == [("fill", "benches/fill.sp")]
    assert [bench for bench, _, _ in found["uvr_tielo"]] == ["tielo"]
    assert [bench for bench, _, _ in found["uvr_clkinv_x8"]] == ["clkinv_x8"]
    assert [spec["name"] for spec in found["uvr_tap"][0][2]] == ["tap_rail_current", "tap_rail_capacitance"]
    assert "uvr_inv_x1" not in found
    assert not [bench for benches in found.values() for bench, _, _ in benches if bench == "settled"]


def test_bench_with_neither_deck_nor_command_fails():
    with pytest.raises(datasheet.DatasheetError, match="bench inverter has neither a deck nor a command"):
        datasheet.bench_cells(CASES / "datasheet" / "no_deck.toml")


def test_missing_plotting_package_fails_in_one_line(tmp_path):
    import subprocess
    import sys
    code = ("import sys; sys.modules['matplotlib'] = None; from uvring import datasheet; "
            "sys.exit(datasheet.main(['--out', %r, 'uvr_inv_x1']))" % str(tmp_path))
    result = subprocess.run([sys.executable, "-c", code], cwd=TOP, capture_output=True, text=True, timeout=120)
    assert result.returncode == 1
    assert "matplotlib is not installed" in result.stderr
    assert not list(tmp_path.iterdir())


def test_cell_without_a_bench_into_a_new_folder(tmp_path):
    """A cell that has no bench, asked for alone into a folder that does not exist yet, gets its one page."""
    import subprocess
    import sys
    out = tmp_path / "new"
    result = subprocess.run([sys.executable, "-m", "uvring.datasheet", "--out", str(out), "uvr_nand2_x1"], cwd=TOP,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    assert datasheet.page_count(out / "uvr_nand2_x1.pdf") == 1
    assert (out / "uvr_nand2_x1.rst").read_text() == (TOP / "doc" / "datasheets" / "uvr_nand2_x1.rst").read_text()


# ----------------------------------------------------------------------------
# Flip-flop
# ----------------------------------------------------------------------------

FLIP_FLOP = "uvr_dff_x1"
POINT_INDEX = {"first": 0, "last": -1}


def flip_flop_text():
    return built("build/datasheets/%s.rst" % FLIP_FLOP).read_text()


def constraint_mismatches(rows, lib=LIB):
    """Rows of the constraint table whose setup, hold or pulse widths are not the Liberty's at
    the row's point, read by the Verilog writer's reader."""
    found = []
    for corner, label, _, _, *values in rows[1:]:
        library = verilog.read_liberty(lib / ("uvring_%s.lib" % corner))
        setup = verilog.check_table(library, FLIP_FLOP, "D", "CLK", "setup_rising", "rise_constraint")
        k = POINT_INDEX[label] % len(setup.attributes["index_1"][0].split(","))
        checks = verilog.checks(library, FLIP_FLOP, "D", "CLK", (k, k), k)
        expected = [checks[key] for key in (("setup", "rise"), ("setup", "fall"), ("hold", "rise"), ("hold", "fall"),
                                            ("width", "high"), ("width", "low"))]
        if values != ["%.4f" % wanted for wanted in expected]:
            found.append((corner, label))
    return found


def test_flip_flop_page_has_its_sections():
    text = flip_flop_text()
    headings = re.findall(r"^\d+\. (.*)$", text, re.M)
    assert [heading.split()[0] for heading in headings[:7]] == ["Cell", "Size", "Timing", "Constraints", "Electrical:",
                                                               "Hardening", "Critical"]
    assert [heading for heading in headings if heading.startswith("Bench")] == [
        "Bench %s (%s)" % (bench, deck) for bench, deck, _ in datasheet.bench_cells().get(FLIP_FLOP, [])]


def test_flip_flop_cell_and_size_rows():
    cell = table(flip_flop_text(), "Cell")
    assert cell[1] == ["Function", "Q = D at the rising edge of CLK"]
    assert cell[2] == ["Pins", "CLK (input), D (input), Q (output), VDD (supply), VSS (supply)"]
    assert [row[0] for row in cell[3:]] == ["nmos (count x W)", "pmos (count x W)"]
    counts = []
    for _, value in cell[3:]:
        items = value.split(", ")
        counts.append(sum(int(item.split(" x ")[0]) for item in items[:-1]))
        assert items[-1] == "%d in all" % counts[-1]
    assert sum(counts) == len(schematic.read(FLIP_FLOP).devices)
    size = table(flip_flop_text(), "Size")
    assert size[1][:2] == ["81.60 x 5.46", "170"]
    assert size[1][3:5] == ["sg13g2_dfrbp_1", "13.92 x 3.78"]


def test_flip_flop_timing_reads_back_as_the_liberty_gives_it():
    rows = table(flip_flop_text(), "Timing")
    assert rows[0][2] == "CLK slew (ns)"
    assert len(rows) == 1 + 3 * len(datasheet.POINTS)
    assert timing_mismatches(rows, FLIP_FLOP) == []


def test_flip_flop_constraints_read_back_at_the_first_and_last_point():
    rows = table(flip_flop_text(), "Constraints")
    assert [row[:2] for row in rows[1:]] == [[corner["name"], label] for corner in spice.corners() for label in ("first", "last")]
    assert {tuple(row[2:4]) for row in rows[1:] if row[1] == "first"} == {("0.0186", "0.0186")}
    assert {tuple(row[2:4]) for row in rows[1:] if row[1] == "last"} == {("2.5074", "2.5074")}
    assert constraint_mismatches(rows) == []


def test_swapped_constraint_points_fail_the_read_back():
    rows = table(flip_flop_text(), "Constraints")
    swapped = [rows[0]] + [row[:1] + [{"first": "last", "last": "first"}[row[1]]] + row[2:] for row in rows[1:]]
    assert len(constraint_mismatches(swapped)) == len(rows) - 1


def test_flip_flop_capacitance_of_each_input():
    rows = table(flip_flop_text(), "Electrical")
    assert rows[0][1:3] == ["D cap. (pF)", "CLK cap. (pF)"]
    for corner, data, clock, *_ in rows[1:]:
        cell = datasheet.liberty_cell(verilog.read_liberty(LIB / ("uvring_%s.lib" % corner)), FLIP_FLOP, corner)
        capacitance = {pin: float(cell.find("pin", pin)[0].attributes["capacitance"]) for pin in ("D", "CLK")}
        assert (float(data), float(clock)) == (pytest.approx(capacitance["D"], abs=5e-6), pytest.approx(capacitance["CLK"], abs=5e-6))


def test_flip_flop_least_pair_reads_back_as_the_deck_wrote_it():
    rows = table(flip_flop_text(), "Hardening")
    summary = built("build/hardening/%s/%s.txt" % (FLIP_FLOP, FLIP_FLOP)).read_text()
    pairs = [float(line.split()[2]) for line in summary.splitlines() if line.startswith("figure pair.")]
    assert len(pairs) == len(datasheet.pair_figures(FLIP_FLOP)) > 0
    assert rows[0][4] == "Least latch pair spacing (um)"
    assert float(rows[1][4]) == min(pairs)


def test_flip_flop_not_in_the_record_says_so():
    assert FLIP_FLOP not in datasheet.recorded_cells(seu.RECORD)
    assert "\nThe strikes of uvr_dff_x1 are not in the charge-injection study's record (doc/charge_injection.csv).\n" in flip_flop_text()


def test_flip_flop_in_a_record_gets_its_table():
    sheet = sheet_of(FLIP_FLOP, record=CASES / "datasheet" / "record_dff.csv")
    rows = table(datasheet.text(sheet, datasheet.tables(sheet, {})), "Critical charge")
    assert rows[1] == ["m1", "internal", "CLK=1 D=0", "n+", "250.00", "180.00", "-"]


def summary_case(tmp_path, case, edit=lambda lines: lines):
    folder = tmp_path / FLIP_FLOP
    folder.mkdir()
    lines = (CASES / "datasheet" / case).read_text().splitlines()
    (folder / ("%s.txt" % FLIP_FLOP)).write_text("\n".join(edit(lines)) + "\n")
    return datasheet.hardening_figures(tmp_path, TOP / "build" / "gds" / ("%s.gds" % FLIP_FLOP), FLIP_FLOP)


@pytest.mark.parametrize("case", ["pairs_least_first.txt", "pairs_least_last.txt"])
def test_least_pair_found_wherever_it_stands(tmp_path, case):
    assert summary_case(tmp_path, case)["pair.least"] == "3.120"


def test_summary_without_pair_figures_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="has no figure pair.m1.m2, .*pair.s3.s4"):
        summary_case(tmp_path, "pairs_least_first.txt", lambda lines: [line for line in lines if " pair." not in line])


def test_pair_figure_that_is_no_distance_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="a pair figure is not a distance"):
        summary_case(tmp_path, "pairs_least_last.txt", lambda lines: [line.replace(" 3.120", " none") for line in lines])


def edited_liberties(folder, old, new):
    for corner in spice.corners():
        text = (LIB / ("uvring_%s.lib" % corner["name"])).read_text()
        assert old in text
        (folder / ("uvring_%s.lib" % corner["name"])).write_text(text.replace(old, new))


@pytest.mark.parametrize("kind", ["setup_rising", "hold_rising", "min_pulse_width"])
def test_flip_flop_without_a_constraint_table_fails(tmp_path, kind):
    edited_liberties(tmp_path, "timing_type : %s;" % kind, "timing_type : %s_gone;" % kind)
    with pytest.raises(datasheet.DatasheetError, match=r"uvr_dff_x1 pin (D|CLK): 0 %s groups related to CLK" % kind):
        sheet_of(FLIP_FLOP, lib=tmp_path)


def test_flip_flop_with_a_clear_fails(tmp_path):
    edited_liberties(tmp_path, 'next_state : "D";', 'next_state : "D";\n      clear : "RN";')
    with pytest.raises(datasheet.DatasheetError, match=r"uvr_dff_x1: the ff group is not .* \(it has clear\)"):
        sheet_of(FLIP_FLOP, lib=tmp_path)


def test_flip_flop_bench_is_found_by_the_cell_it_holds():
    (bench, deck, rows), = datasheet.bench_cells(CASES / "datasheet" / "dff_write.toml")[FLIP_FLOP]
    assert (bench, deck) == ("dff_write", "benches/dff_write.sp")
    assert [spec["name"] for spec in rows] == ["dff_write_master_held", "dff_write_q_high", "dff_write_q_low"]


def device_list(characters):
    """One device whose listed row takes the given number of characters."""
    return [("M" + "x" * (characters - len("Devices (W)") - 2 - len("M nmos 1.00 um")), "nmos", 1.0)]


def test_devices_just_inside_the_width_are_listed():
    assert [row[0] for row in datasheet.device_rows(device_list(datasheet.PAGE_COLUMNS))] == ["Devices (W)"]


def test_devices_one_character_past_the_width_are_counted():
    assert datasheet.device_rows(device_list(datasheet.PAGE_COLUMNS + 1)) == [["nmos (count x W)", "1 x 1.00 um, 1 in all"]]


def test_wide_cell_page_holds_more_lines(tmp_path):
    assert datasheet.page_lines(sheet_of("uvr_inv_x1")) == datasheet.PAGE_LINES
    sheet = sheet_of(FLIP_FLOP)
    lines = datasheet.page_lines(sheet)
    assert lines > datasheet.PAGE_LINES
    (tmp_path / "work").mkdir()
    datasheet.page(sheet, filler_tables(lines), "test", tmp_path / "page.pdf", tmp_path / "work")
    assert datasheet.page_count(tmp_path / "page.pdf") == 1
    with pytest.raises(datasheet.DatasheetError, match="would spill onto a second page"):
        datasheet.page(sheet, filler_tables(lines + 1), "test", tmp_path / "spill.pdf", tmp_path / "work")
