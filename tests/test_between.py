# ----------------------------------------------------------------------------
# test_between.py    the Liberty's delay tables against the cells between index points
# ----------------------------------------------------------------------------

import re
import subprocess

import pytest

from conftest import CASES, CELLS, TOP, built, listed
from uvring import between, spice

BETWEEN = CASES / "between"
MISS = "liberty:between_points"


def row(simulated, table, cell="uvr_inv_x1"):
    return between.Row(cell, "typ_1p20V_25C", "A to Y", "cell_rise", 0.1, 0.01, simulated, table)


# ----------------------------------------------------------------------------
# Reading a table between its index points
# ----------------------------------------------------------------------------

INDEX_1, INDEX_2 = (0.1, 0.3), (0.001, 0.011, 0.031)
VALUES = ((0.1, 0.2, 0.4), (0.3, 0.4, 0.6))


@pytest.mark.parametrize("x, y, value", [
    (0.1, 0.001, 0.1), (0.3, 0.031, 0.6), (0.1, 0.011, 0.2),    # index points
    (0.2, 0.001, 0.2), (0.1, 0.006, 0.15), (0.2, 0.021, 0.4),   # the middle of a step on one axis and on both
    (0.15, 0.016, 0.3),                                         # a quarter of the first axis' step, a quarter of the second step
])
def test_table_is_read_by_straight_lines_on_each_axis(x, y, value):
    assert between.interpolate(INDEX_1, INDEX_2, VALUES, x, y) == pytest.approx(value)


@pytest.mark.parametrize("x, y, words", [(0.09, 0.01, "input transition 0.09"), (0.31, 0.01, "input transition 0.31"),
                                         (0.2, 0.0009, "load 0.0009"), (0.2, 0.032, "load 0.032")])
def test_point_outside_the_index_fails(x, y, words):
    with pytest.raises(between.BetweenError, match=words):
        between.interpolate(INDEX_1, INDEX_2, VALUES, x, y)


@pytest.mark.parametrize("index_1, index_2, values, words", [
    ((0.3, 0.1), INDEX_2, VALUES, "index_1"),
    (INDEX_1, (0.001, 0.001, 0.031), VALUES, "index_2"),
    (INDEX_1, INDEX_2, VALUES[:1], "does not fit"),
    (INDEX_1, INDEX_2, ((0.1, 0.2), (0.3, 0.4)), "does not fit"),
])
def test_table_that_does_not_fit_its_index_fails(index_1, index_2, values, words):
    with pytest.raises(between.BetweenError, match=words):
        between.interpolate(index_1, index_2, values, 0.2, 0.01)


def test_points_lie_between_the_index_points():
    loads = (0.001, 0.0025, 0.008, 0.0234)
    assert between.load_points(loads) == pytest.approx([0.0013, 0.00175, 0.00525, 0.0157])
    assert between.slew_points((0.0186, 0.0966, 0.174, 2.5074)) == pytest.approx([0.0576, 1.3407])
    with pytest.raises(between.BetweenError, match="does not rise"):
        between.load_points((0.001,))


# ----------------------------------------------------------------------------
# The bound and the worst figure
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("simulated, table, missed", [
    (1.0499, 1.0, False), (1.0501, 1.0, True), (0.9501, 1.0, False), (0.9499, 1.0, True),     # 5 % of the table
    (0.01199, 0.01, False), (0.01201, 0.01, True), (0.00801, 0.01, False), (0.00799, 0.01, True),  # 2 ps
])
def test_bound_is_five_percent_or_two_ps(simulated, table, missed):
    assert between.past(row(simulated, table)) is missed


def test_worst_figure_is_picked_in_either_order():
    small, large = row(0.103, 0.1, "uvr_inv_x2"), row(0.106, 0.1, "uvr_inv_x4")
    assert between.worst([small, large]) is large
    assert between.worst([large, small]) is large
    assert between.worst([]) is None


def test_slowest_side_state_sets_each_figure_in_either_order():
    first = {"cell_rise": 0.2, "cell_fall": 0.1, "rise_transition": 0.3, "fall_transition": 0.05}
    second = {"cell_rise": 0.1, "cell_fall": 0.2, "rise_transition": 0.3, "fall_transition": 0.06}
    expected = {"cell_rise": 0.2, "cell_fall": 0.2, "rise_transition": 0.3, "fall_transition": 0.06}
    assert between.slowest([first, second]) == expected
    assert between.slowest([second, first]) == expected


def test_report_names_each_figure_past_the_bound():
    rows = [row(0.104, 0.1), row(0.112, 0.1, "uvr_inv_x2")]
    import io
    out = io.StringIO()
    bad = between.report(rows, out)
    assert bad == [rows[1]]
    assert "past: uvr_inv_x2 typ_1p20V_25C A to Y cell_rise at 0.1 ns and 0.01 pF: cell 0.1120 ns, table 0.1000 ns (+12.0 %)" in out.getvalue()
    assert "1 of 2 figures past 5 % or 2 ps" in out.getvalue()


# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------

def test_tables_are_read_with_their_own_index_or_their_templates():
    arcs = between.delay_tables(BETWEEN / "small.lib")["uvr_inv_x1"]
    tables = arcs[("A", "Y")]
    assert tables["cell_rise"] == (INDEX_1, INDEX_2, [VALUES[0], VALUES[1]])
    assert tables["cell_fall"][:2] == ((0.1, 0.5), (0.001, 0.021, 0.031))
    with pytest.raises(between.BetweenError, match="different indices"):
        between.axes_of(tables, "uvr_inv_x1")


@pytest.mark.parametrize("case, words", [
    ("garbled_values.lib", "cell_rise values not understood"),
    ("garbled_index.lib", "index_1 of cell_fall .* not understood"),
    ("short_row.lib", "rise_transition: 2 rows of 3/2 values"),
    ("no_index.lib", "cell_rise has no index_2"),
    ("no_table.lib", "0 fall_transition tables"),
    ("picoseconds.lib", "time_unit 1ps"),
    ("unbalanced.lib", "unbalanced braces"),
    ("absent.lib", "cannot read"),
])
def test_garbled_or_missing_liberty_fails(case, words):
    with pytest.raises(between.BetweenError, match=words):
        between.delay_tables(BETWEEN / case)


def test_table_value_is_the_one_opensta_reads(tmp_path):
    """OpenSTA's own reading of the shipped typical table of uvr_inv_x1 at a point inside a
    step of both axes is the one that interpolate gives."""
    library = TOP / "lib" / "uvring_typ_1p20V_25C.lib"
    script = tmp_path / "dcalc.tcl"
    script.write_text("read_liberty %s\nread_verilog %s\nlink_design top\nset_input_transition 0.05 [get_ports a]\n"
                      "set_load 0.0041 [get_ports y]\nreport_dcalc -from u1/A -to u1/Y -digits 6\nexit\n"
                      % (library, BETWEEN / "one_inverter.v"))
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                            cwd=tmp_path, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    parts = re.split(r"^A (\^|v) -> Y (\^|v)$", result.stdout, flags=re.M)
    read = {}
    for in_edge, out_edge, text in zip(parts[1::3], parts[2::3], parts[3::3]):
        edge = "rise" if out_edge == "^" else "fall"
        values = [float(value) for value in re.findall(r"^Table value = (\S+)$", text, re.M)]
        assert len(values) == 2, text
        read["cell_" + edge], read[edge + "_transition"] = values
    tables = between.delay_tables(library)["uvr_inv_x1"][("A", "Y")]
    assert sorted(read) == sorted(between.FIGURES)
    for figure, value in read.items():
        assert between.interpolate(*tables[figure], 0.05, 0.0041) == pytest.approx(value, abs=1e-6), figure


# ----------------------------------------------------------------------------
# The bench: every arc of every cell at the three corners
# ----------------------------------------------------------------------------

def test_shipped_tables_hold_between_index_points(tmp_path):
    """Every delay and transition of every arc, with the Liberty's own ramp and an ideal load,
    lies within 5 % or 2 ps of the shipped table between index points at each corner; a
    figure past it is a miss that fails unless signoff/pending lists liberty:between_points,
    and a listed row under which nothing is past fails too."""
    for cell in CELLS:
        built("build/extracted/%s.spice" % cell)
    libraries = {corner["name"]: TOP / "lib" / ("uvring_%s.lib" % corner["name"]) for corner in spice.corners()}
    rows = between.run(CELLS, libraries, TOP / "build" / "extracted", tmp_path, spice.worker_count())
    assert {r.corner for r in rows} == set(libraries)
    bad = [r for r in rows if between.past(r)]
    if listed(MISS):
        assert bad, "nothing is past the bound; remove %s from signoff/pending" % MISS
        print("listed miss %s: %d of %d figures past" % (MISS, len(bad), len(rows)))
    else:
        assert not bad, "\n".join("%s %s %s %s at %g ns and %g pF: cell %.4f ns, table %.4f ns" % (
            r.cell, r.corner, r.arc, r.figure, r.slew, r.load, r.simulated, r.table) for r in bad[:40])
