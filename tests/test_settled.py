# ----------------------------------------------------------------------------
# test_settled.py    delay tables against cells at rest and after a short hold
# ----------------------------------------------------------------------------

import re

import pytest

from conftest import CASES, TOP, built, listed
from uvring import between, characterise, settled, spice

SETTLED = CASES / "settled"
MISS = "uvring:spec:settled_arcs"
HELD_MISS = "uvring:spec:held_arcs"
TYPICAL = "typ_1p20V_25C"
VDD = 1.2


def nor2_arc(pin="A"):
    return [arc for arc in characterise.arcs(["A", "B"], {"Y": "!(A|B)"}) if arc.pin == pin][0]


def header(tmp_path, corner):
    path = tmp_path / "header.spice"
    path.write_text("\n".join(spice.models(corner) + [".param vdd=%g" % corner["vdd"]]) + "\n")
    return path


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def test_each_transient_holds_one_input_edge_from_the_dc_operating_point():
    slews, loads = (0.0186, 0.3294), (0.001, 0.0015, 0.004)
    deck, points = settled.arc_deck("header.spice", "cells.spice", "uvr_nor2_x1", ["A", "B", "Y", "VDD", "VSS"], VDD,
                                    nor2_arc(), {"B": 0}, False, slews, loads)
    assert points == [(n, m) for n in range(2) for m in range(3)]
    assert "uic" not in deck
    assert re.search(r"^va a 0 pwl\(0 1.2 0.1n 1.2 \{0.1n\+tramp\} 0\)$", deck, re.M)
    assert re.search(r"^vb b 0 0$", deck, re.M)
    assert [float(value) for value in re.findall(r"^alterparam tramp=(\S+)n$", deck, re.M)] == pytest.approx(
        [0.031, 0.031, 0.031, 0.549, 0.549, 0.549])
    assert [float(value) for value in re.findall(r"^alter cy c=(\S+)p$", deck, re.M)] == pytest.approx(list(loads) * 2)
    assert len(re.findall(r"^tran ", deck, re.M)) == 6
    assert "meas tran delay trig v(a) val=0.6 fall=1 targ v(y) val=0.6 rise=1" in deck
    assert "meas tran slope trig v(y) val=0.24 rise=1 targ v(y) val=0.96 rise=1" in deck


def test_falling_output_is_timed_on_its_own_edge():
    deck, _ = settled.arc_deck("header.spice", "cells.spice", "uvr_nor2_x1", ["A", "B", "Y", "VDD", "VSS"], VDD,
                               nor2_arc("B"), {"A": 0}, True, (0.0186,), (0.001,))
    assert re.search(r"^vb b 0 pwl\(0 0 0.1n 0 \{0.1n\+tramp\} 1.2\)$", deck, re.M)
    assert "meas tran delay trig v(b) val=0.6 rise=1 targ v(y) val=0.6 fall=1" in deck
    assert "meas tran slope trig v(y) val=0.96 fall=1 targ v(y) val=0.24 fall=1" in deck


def test_after_a_hold_the_input_makes_the_opposite_edge_first_and_the_timed_edge_is_read_after_it():
    """uvr_nor2_x1's A falls after a hold of 1 ns high: A starts low, rises at 0.1 ns, holds 1 ns
    past its ramp and falls; delay, transition and the output's start level are read from the
    timed edge on, and the run stops 0.6 ns past its ramp."""
    deck, points = settled.arc_deck("header.spice", "cells.spice", "uvr_nor2_x1", ["A", "B", "Y", "VDD", "VSS"], VDD,
                                    nor2_arc(), {"B": 0}, False, (0.0186, 0.3294), (0.001,), hold=1)
    assert points == [(0, 0), (1, 0)]
    assert re.search(r"^va a 0 pwl\(0 0 0.1n 0 \{0.1n\+tramp\} 1.2 \{1.1n\+tramp\} 1.2 \{1.1n\+2\*tramp\} 0\)$", deck, re.M)
    for ramp in (0.031, 0.549):
        timed = 0.1 + ramp + 1
        assert "meas tran delay trig v(a) val=0.6 fall=1 td=%gn targ v(y) val=0.6 rise=1 td=%gn" % (timed, timed) in deck
        assert "meas tran slope trig v(y) val=0.24 rise=1 td=%gn targ v(y) val=0.96 rise=1 td=%gn" % (timed, timed) in deck
        assert "meas tran start find v(y) at=%gn" % timed in deck
        assert re.search(r"^tran 1p %gn 0 2p$" % (timed + ramp + settled.SETTLE_NS), deck, re.M)
    assert "let start" not in deck


@pytest.mark.parametrize("name, edge", [("uvr_nand2_x1", "fall"), ("uvr_nand2_x2", "fall"), ("uvr_nor2_x1", "rise"),
                                        ("uvr_nor2_x2", "rise"), ("uvr_inv_x1", None), ("uvr_buf_x4", None)])
def test_the_edge_through_a_series_stack_is_read_from_the_schematic(name, edge):
    """The NAND2's NMOS in series carry its fall and the NOR2's PMOS its rise; the inner node of a
    buffer drives gates and is no stack node."""
    assert settled.stacked_edge(name) == edge


def test_series_devices_in_both_bands_fail():
    with pytest.raises(settled.SettledError, match="in series in both bands"):
        settled.stacked_edge("both_stacks", SETTLED / "both_stacks.cdl")


def test_held_runs_time_the_stacked_edge_after_each_hold_the_longest_first():
    class Gate:
        name = "uvr_nor2_x1"
    assert settled.edges_of(Gate, nor2_arc(), (1, 10, 0.3)) == [(False, 10), (False, 1), (False, 0.3)]
    assert settled.edges_of(Gate, nor2_arc(), None) == [(True, None), (False, None)]
    Gate.name = "uvr_nand2_x1"
    nand = characterise.arcs(["A", "B"], {"Y": "!(A&B)"})[1]
    assert settled.edges_of(Gate, nand, (3,)) == [(True, 3)]


# ----------------------------------------------------------------------------
# Reading a run
# ----------------------------------------------------------------------------

def test_points_are_read_from_the_log():
    found = settled.read_points((SETTLED / "good.log").read_text(), [(0, 0), (0, 1)], "run")
    assert found[(0, 1)] == {"delay": 4.793135e-11, "slope": 3.660816e-11, "start": 4.6399944974e-08, "end": 1.1999998364}


@pytest.mark.parametrize("case, points, words", [
    ("failed_measure.log", [(0, 0), (0, 1)], "no delay at point 0 1"),
    ("garbled.log", [(0, 0), (0, 1)], "delay of point 0 1 not understood"),
    ("nan.log", [(0, 0), (0, 1)], "slope of point 0 1 not understood"),
    ("twice.log", [(0, 0), (0, 1)], "point 0 0 printed twice"),
    ("good.log", [(0, 0), (0, 1), (1, 0)], "no delay, slope, start, end at point 1 0"),
    ("good.log", [(0, 0)], "point 0 1 was not asked for"),
])
def test_garbled_or_short_log_fails(case, points, words):
    with pytest.raises(settled.SettledError, match=words):
        settled.read_points((SETTLED / case).read_text(), points, "run")


@pytest.mark.parametrize("start, end, words", [
    (0.0239, 1.1761, None), (0.0241, 1.2, "start"), (0.0, 1.1759, "end"),
])
def test_output_must_start_and_end_within_two_percent_of_its_rails(start, end, words):
    values = {"start": start, "end": end}
    if words is None:
        settled.settled(values, VDD, True, "run")
    else:
        with pytest.raises(settled.SettledError, match="%s of the timed edge" % words):
            settled.settled(values, VDD, True, "run")


def test_rows_compare_each_edge_with_the_table_at_its_grid_point():
    grid = ((0.1, 0.2), (0.001, 0.002, 0.004), [[1, 2, 3], [4, 5, 6]])
    tables = {figure: (grid[0], grid[1], [[value * (k + 1) for value in row] for row in grid[2]])
              for k, figure in enumerate(between.FIGURES)}
    found = {(1, 2): {"delay": 7e-9, "slope": 9e-9, "start": VDD, "end": 0.0}}
    rows = settled.rows_of("uvr_nor2_x1", TYPICAL, nor2_arc(), True, tables, grid[0], grid[1], found, VDD, "run")
    assert [(r.figure, r.slew, r.load, r.simulated, r.table) for r in rows] == [
        ("cell_fall", 0.2, 0.004, pytest.approx(7.0), 12), ("fall_transition", 0.2, 0.004, pytest.approx(9.0), 24)]
    assert {r.arc for r in rows} == {"A to Y"}
    held = settled.rows_of("uvr_nor2_x1", TYPICAL, nor2_arc(), True, tables, grid[0], grid[1], found, VDD, "run", hold=3)
    assert {r.arc for r in held} == {"A to Y after 3 ns"}


@pytest.mark.parametrize("logs, found, words", [
    (["good.log"], {(0, 0): 4.195367e-11, (0, 1): 4.793135e-11}, None),
    (["aborted_second.log", "one_point.log"], {(0, 0): 4.195367e-11, (0, 1): 5e-11}, None),
    (["aborted_second.log", "one_point_aborted.log", "one_point.log"], {(0, 0): 4.195367e-11, (0, 1): 5e-11}, None),
    (["aborted_second.log", "one_point_aborted.log", "one_point_aborted.log"], None, "point 0 1 at every step tried"),
    (["aborted_last.log"], None, "aborted a transient after the last point"),
])
def test_a_point_that_ngspice_gives_up_is_run_again_alone_at_a_smaller_step(tmp_path, monkeypatch, logs, found, words):
    """A point whose transient ngspice aborted is run again alone at half and then a quarter of
    the step, and the first run that ends gives its figures; a point aborted at every step, or an
    abort that no point line follows, fails."""
    decks = []

    def ngspice(folder, text, usage=None):
        decks.append(text)
        return (SETTLED / logs[len(decks) - 1]).read_text()

    monkeypatch.setattr(settled.spice, "run_ngspice", ngspice)
    cell = type("Gate", (), {"name": "uvr_nor2_x1", "ports": ["A", "B", "Y", "VDD", "VSS"]})
    run = lambda: settled.job("header.spice", "cells.spice", cell, {"vdd": VDD}, nor2_arc(), {"B": 0}, False,
                              (0.0186,), (0.001, 0.0015), tmp_path, 10)
    if words:
        with pytest.raises(settled.SettledError, match=words):
            run()
        return
    assert {point: values["delay"] for point, values in run().items()} == found
    steps = [re.findall(r"^tran (\S+) \S+ 0 (\S+)$", deck, re.M) for deck in decks]
    assert steps == [[("1p", "2p")] * 2, [("0.5p", "1p")], [("0.25p", "0.5p")]][:len(decks)]
    assert all("alter cy c=0.0015p" in deck for deck in decks[1:])


def test_slowest_side_state_is_kept_in_either_order():
    low = between.Row("uvr_nand2_x1", TYPICAL, "A to Y", "cell_rise", 0.1, 0.001, 0.05, 0.05)
    high = low._replace(simulated=0.06)
    other = low._replace(load=0.002, simulated=0.01)
    assert sorted(settled.slowest([low, high, other])) == sorted([high, other])
    assert sorted(settled.slowest([high, low, other])) == sorted([high, other])


# ----------------------------------------------------------------------------
# The command
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("argv, environ, words", [
    ([], {}, "no corner"),
    (["--corner", "nokit_1p20V_25C", "--header", __file__, "--netlist", __file__, "--work", "."], {}, "no corner nokit_1p20V_25C"),
    (["--corner", TYPICAL, "--header", __file__, "--netlist", __file__, "--work", "."], {"SIGNOFF_VDD": "1.08"}, "at 1.2 V, not 1.08 V"),
    (["--corner", TYPICAL, "--header", __file__, "--netlist", __file__, "--work", "."], {"SIGNOFF_VDD": "1,2"}, "supply '1,2' is not understood"),
    (["--corner", TYPICAL, "--header", "absent.spice", "--netlist", __file__, "--work", "."], {}, "no file absent.spice"),
    (["--corner", TYPICAL, "--header", __file__, "--netlist", __file__, "--work", ".", "--lib", str(SETTLED)], {}, "no Liberty"),
])
def test_missing_input_fails_with_a_message(argv, environ, words, capsys):
    assert settled.main(argv, environ) == 1
    assert words in capsys.readouterr().err


def test_bench_takes_the_cells_with_delay_arcs_and_no_clock():
    library = {"uvr_nor2_x1": {("A", "Y"): {}, ("B", "Y"): {}}, "uvr_inv_x1": {("A", "Y"): {}}, "uvr_tiehi": {},
               "uvr_dff_x1": {("CLK", "Q"): {}}}
    assert settled.combinational(library) == ["uvr_inv_x1", "uvr_nor2_x1"]


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def test_bench_and_characteriser_agree_at_one_point(tmp_path):
    """A second simulation: the characteriser's transients of uvr_inv_x1 at its first grid point
    give the bench's delay and transition of both edges within 0.5 % or 0.2 ps."""
    netlist = built("build/extracted/uvr_inv_x1.spice")
    corner = characterise.corner_named(TYPICAL)
    cell = characterise.Cell("uvr_inv_x1", netlist)
    arc = cell.arcs[0]
    ours = characterise.timing_job(cell, corner, arc, arc.sides[0], [0.0186], tmp_path / "characterise", loads=[0.001])[0][0]
    for in_rising in (True, False):
        found = settled.job(header(tmp_path, corner), netlist, cell, corner, arc, {}, in_rising, (0.0186,), (0.001,),
                            tmp_path / ("settled_%d" % in_rising))[(0, 0)]
        edge = "rise" if arc.out_rising(in_rising) else "fall"
        for key, figure in (("delay", "cell_" + edge), ("slope", edge + "_transition")):
            assert found[key] * 1e9 == pytest.approx(ours[figure], rel=0.005, abs=0.0002), figure


def test_nor2_rise_from_rest_holds_the_table(tmp_path):
    """uvr_nor2_x2 from A falling with B low, at rest, at 0.174 ns and 0.001 pF: the built typical
    table holds its delay and transition within 5 % or 2 ps; past it is the listed miss of the
    bench settled while signoff/pending lists it, and a listed row with nothing past fails."""
    netlist = built("build/extracted/uvr_nor2_x2.spice")
    library = built("build/lib/uvring_%s.lib" % TYPICAL)
    corner = characterise.corner_named(TYPICAL)
    cell = characterise.Cell("uvr_nor2_x2", netlist)
    arc = nor2_arc()
    tables = between.delay_tables(library)["uvr_nor2_x2"][("A", "Y")]
    n = tables["cell_rise"][0].index(0.174)
    found = settled.job(header(tmp_path, corner), netlist, cell, corner, arc, {"B": 0}, False,
                        (0.174,), (tables["cell_rise"][1][0],), tmp_path)
    rows = settled.rows_of(cell.name, TYPICAL, arc, False, {figure: (t[0][n:n + 1], t[1][:1], [t[2][n][:1]])
                                                            for figure, t in tables.items()},
                           (0.174,), (tables["cell_rise"][1][0],), found, corner["vdd"], "run")
    bad = [r for r in rows if between.past(r)]
    if listed(MISS):
        assert bad, "nothing is past the bound; remove %s from signoff/pending" % MISS
    else:
        assert not bad, bad



def test_bench_and_characteriser_agree_on_the_middle_of_rest_and_hold(tmp_path):
    """A second simulation: uvr_nor2_x2's A to Y rise at 0.174 ns and 0.001 pF, the typical corner.
    The characteriser's delay and transition lie within 0.5 % or 0.2 ps of the middle of the
    bench's edge from rest and its edge after the characteriser's hold, and that hold moves the
    edge by more than 3 %, which taking either edge alone would miss."""
    netlist = built("build/extracted/uvr_nor2_x2.spice")
    corner = characterise.corner_named(TYPICAL)
    cell = characterise.Cell("uvr_nor2_x2", netlist)
    arc = nor2_arc()
    ours = characterise.timing_job(cell, corner, arc, {"B": 0}, [0.174], tmp_path / "characterise", loads=[0.001])[0][0]
    ramp, first, end = characterise.edges(0.174, 0.001, cell.drive, corner["process"], cell.stack)
    edges = [settled.job(header(tmp_path, corner), netlist, cell, corner, arc, {"B": 0}, False, (0.174,), (0.001,),
                         tmp_path / str(hold), hold)[(0, 0)] for hold in (None, end - first - ramp)]
    for key, figure in (("delay", "cell_rise"), ("slope", "rise_transition")):
        rest, held = (edge[key] * 1e9 for edge in edges)
        assert abs(held - rest) > 0.03 * rest, figure
        assert ours[figure] == pytest.approx((rest + held) / 2, rel=0.005, abs=0.0002), figure


@pytest.mark.parametrize("name, pin, side, in_rising", [("uvr_nor2_x2", "A", {"B": 0}, False),
                                                        ("uvr_nand2_x2", "B", {"A": 1}, True)])
def test_stacked_edge_after_a_short_hold_holds_the_table(tmp_path, name, pin, side, in_rising):
    """The edge through the stack at 0.3294 ns and 0.001 pF, the typical corner, 0.3 ns after the
    opposite edge: the built table holds its delay and transition within 5 % or 2 ps; past it is
    the listed miss of the bench held while signoff/pending lists it, and a listed row with
    nothing past fails."""
    netlist = built("build/extracted/%s.spice" % name)
    library = built("build/lib/uvring_%s.lib" % TYPICAL)
    corner = characterise.corner_named(TYPICAL)
    cell = characterise.Cell(name, netlist)
    arc = [arc for arc in cell.arcs if arc.pin == pin][0]
    tables = between.delay_tables(library)[name][(pin, "Y")]
    n, load = tables["cell_rise"][0].index(0.3294), tables["cell_rise"][1][0]
    found = settled.job(header(tmp_path, corner), netlist, cell, corner, arc, side, in_rising, (0.3294,), (load,), tmp_path, 0.3)
    rows = settled.rows_of(name, TYPICAL, arc, in_rising, {figure: (t[0][n:n + 1], t[1][:1], [t[2][n][:1]])
                                                           for figure, t in tables.items()},
                           (0.3294,), (load,), found, corner["vdd"], "run", 0.3)
    bad = [r for r in rows if between.past(r)]
    if listed(HELD_MISS):
        assert bad, "nothing is past the bound; remove %s from signoff/pending" % HELD_MISS
    else:
        assert not bad, bad
