# ----------------------------------------------------------------------------
# test_tables.py    tests of the template and hardening tables reader
# ----------------------------------------------------------------------------

import subprocess
import sys

import pytest

from conftest import TOP
from uvring import kit, tables

# ----------------------------------------------------------------------------
# Project tables
# ----------------------------------------------------------------------------


def test_project_tables_read():
    assert set(tables.template().rows) == set(tables.TEMPLATE_ROWS)
    assert set(tables.hardening().rows) == set(tables.HARDENING_ROWS)


def test_values_are_exact_nm():
    table = tables.read(TOP / "tests/cases/tables/hardening_ok.csv", tables.HARDENING_ROWS)
    assert table.nm("G0") == 400
    assert table.nm("ring.width") == 300


# ----------------------------------------------------------------------------
# Bad tables
# ----------------------------------------------------------------------------

REFUSED = {
    "missing_row.csv":      "missing rows drain.spacing",
    "unparsed_value.csv":   "is not a number",
    "zero_length.csv":      "must be above 0",
    "off_grid.csv":         "off the kit's 5 nm grid",
    "count_zero.csv":       "whole number of 1 or more",
    "count_fraction.csv":   "whole number of 1 or more",
    "unknown_unit.csv":     "unit 'nm'",
    "unknown_row.csv":      "unknown row ring.depth",
    "twice.csv":            "given twice",
    "no_reason.csv":        "has no reason",
    "short_line.csv":       "2 fields",
    "rule_with_value.csv":  "written '-'",
    "bad_header.csv":       "header must be",
    "empty.csv":            "empty",
    "no_such_file.csv":     "cannot read table",
}


@pytest.mark.parametrize("case", sorted(REFUSED))
def test_bad_table_refused(cases, case):
    with pytest.raises(tables.TableError, match=REFUSED[case]):
        tables.read(cases / "tables" / case, tables.HARDENING_ROWS)


@pytest.mark.parametrize("case", ["hardening_ok.csv", "least_length.csv", "on_grid.csv"])
def test_table_just_inside_accepted(cases, case):
    tables.read(cases / "tables" / case, tables.HARDENING_ROWS)


def test_missing_kit_fails(monkeypatch, cases):
    monkeypatch.setenv("PDK_ROOT", str(cases / "nokit"))
    kit.rules.cache_clear()
    try:
        with pytest.raises(kit.KitError, match="not found under PDK_ROOT"):
            tables.read(cases / "tables" / "hardening_ok.csv", tables.HARDENING_ROWS)
    finally:
        kit.rules.cache_clear()


def run_reader(*paths):
    return subprocess.run([sys.executable, "-m", "uvring.tables", *map(str, paths)], cwd=TOP,
                          capture_output=True, text=True)


def test_command_reads_the_project_tables():
    result = run_reader()
    assert result.returncode == 0, result.stderr
    assert "tap.reach" in result.stdout


def test_command_exits_nonzero_on_a_missing_table(cases):
    result = run_reader(TOP / "tech" / "template.csv", cases / "tables" / "no_such_file.csv")
    assert result.returncode == 1
    assert "cannot read table" in result.stderr


def test_command_exits_nonzero_on_a_garbled_table(cases):
    result = run_reader(TOP / "tech" / "template.csv", cases / "tables" / "unparsed_value.csv")
    assert result.returncode == 1
    assert "is not a number" in result.stderr


# ----------------------------------------------------------------------------
# Pair table
# ----------------------------------------------------------------------------

PAIR_HEADER = "cell,first,second,value,unit,reason\n"


def test_project_pair_table_reads():
    pairs = tables.pairs()["uvr_dff_x1"]
    assert [(first, second) for first, second, _ in pairs] == [("%s%d" % (latch, a), "%s%d" % (latch, b)) for latch in "ms"
                                                               for a in range(1, 5) for b in range(a + 1, 5)]
    assert {least for _, _, least in pairs} == {3000}


@pytest.mark.parametrize("rows, words", [
    ("uvr_dff_x1,m1,m3,3.00,um,same level\nuvr_dff_x1,m3,m1,3.00,um,again\n", "given twice"),
    ("uvr_dff_x1,m1,m1,3.00,um,same node\n", "two different nodes"),
    ("uvr_dff_x1,m1,m3,3.003,um,off grid\n", "off the kit's"),
    ("uvr_dff_x1,m1,m3,3.00,nm,unit\n", "in um"),
    ("uvr_dff_x1,m1,m3,3.00,um\n", "fields where"),
    ("uvr_dff_x1,m1,m3,,um,no value\n", "not a number"),
])
def test_bad_pair_table_fails(tmp_path, rows, words):
    path = tmp_path / "pairs.csv"
    path.write_text(PAIR_HEADER + rows)
    with pytest.raises(tables.TableError, match=words):
        tables.pairs(path)


def test_pair_table_with_another_header_or_none_fails(tmp_path):
    path = tmp_path / "pairs.csv"
    path.write_text("cell,first,second,spacing\nuvr_dff_x1,m1,m3,3.00\n")
    with pytest.raises(tables.TableError, match="header must be"):
        tables.pairs(path)
    with pytest.raises(tables.TableError, match="cannot read table"):
        tables.pairs(tmp_path / "nosuch.csv")
