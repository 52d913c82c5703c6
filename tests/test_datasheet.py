# ----------------------------------------------------------------------------
# test_datasheet.py    datasheets read back against their sources
# ----------------------------------------------------------------------------

import os
import re
import shutil

import pytest

from conftest import CASES, CELLS, TOP, built
from uvring import datasheet, seu, spice, verilog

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
