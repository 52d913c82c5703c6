# ----------------------------------------------------------------------------
# test_sequential.py    tests of the flip-flop's characterisation and model
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import CASES, CELLS, TOP
from test_dff import transistor_netlist
from uvring import characterise as ch
from uvring import constraint, spice, verilog

CELL    = "uvr_dff_x1"
TYPICAL = "typ_1p20V_25C"
CASE    = CASES / "sequential"

# the kit's sg13g2_dfrbp_1 constraint grid at every corner, in ns
KIT_GRID = (0.0186, 0.51636, 1.263, 2.5074)

# the coarse run: clock slews and loads of the 7 x 7 grid, and one point of the constraint grid
COARSE_SLEWS = (0, 1)
COARSE_LOADS = (0, 1)
COARSE_POINT = (0, 0)


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlist")
    return transistor_netlist(TOP / "cells" / ("%s.cdl" % CELL), folder / ("%s.spice" % CELL))


@pytest.fixture(scope="module")
def cell(netlist):
    return ch.Cell(CELL, netlist)


@pytest.fixture(scope="module")
def kit_library():
    path = ch.kit_liberty(ch.corner_named(TYPICAL))
    return ch.read_library(path), path


# ----------------------------------------------------------------------------
# The cell's entry
# ----------------------------------------------------------------------------

def test_flip_flop_is_in_the_library_with_its_sequential_entry(cell):
    """The flip-flop is in the library's list, and its entry is SEQUENTIAL's, not LOGIC's."""
    assert CELL in CELLS
    assert CELL not in ch.LOGIC and CELL in ch.SEQUENTIAL
    assert cell.sequential and (cell.clock, cell.data) == ("CLK", "D")
    assert cell.arcs == [] and cell.size == 42


def test_flip_flop_without_an_entry_is_refused(monkeypatch, netlist):
    monkeypatch.delitem(ch.SEQUENTIAL, CELL)
    with pytest.raises(ch.CharacteriseError, match="has devices but no Liberty function"):
        ch.Cell(CELL, netlist)


@pytest.mark.parametrize("entry, words", [
    ({"drive": 1, "ff": {"next_state": "D", "clocked_on": "CK"}, "functions": {"Q": "IQ"}}, "must be the cell's inputs"),
    ({"drive": 1, "ff": {"next_state": "D", "clocked_on": "D"}, "functions": {"Q": "IQ"}}, "must be the cell's inputs"),
    ({"drive": 1, "ff": {"next_state": "D", "clocked_on": "CLK"}, "functions": {"Q": "IQN"}}, "one output whose function is IQ"),
])
def test_flip_flop_entry_that_does_not_fit_the_cell_fails(monkeypatch, netlist, entry, words):
    monkeypatch.setitem(ch.SEQUENTIAL, CELL, entry)
    with pytest.raises(ch.CharacteriseError, match=words):
        ch.Cell(CELL, netlist)


def test_flip_flop_without_an_abstract_stops_before_any_run(tmp_path, netlist, monkeypatch):
    """The characteriser reads every cell's LEF for its area before it starts a run."""
    monkeypatch.setattr(spice, "run_ngspice", lambda folder, deck, usage=None: pytest.fail("a run started"))
    with pytest.raises(ch.CharacteriseError, match="cannot read .*uvr_dff_x1.lef"):
        ch.characterise([CELL], tmp_path / "lib", tmp_path / "work", netlist.parent, tmp_path / "lef", 1)


def test_leakage_run_reaches_every_state():
    assert sorted(set(ch.leakage_states())) == sorted((c, d, q) for c in (0, 1) for d in (0, 1) for q in (0, 1))


def test_clock_run_edges_move_the_state_where_measured():
    """The state rises and falls with the clock, and holds at the passive edges."""
    states = [state for _, _, state in ch.CLOCK_EDGES]
    assert ch.CLOCK_EDGES[ch.STATE_RISE][:2] == ("clock", 1) and states[ch.STATE_RISE - 1:ch.STATE_RISE + 1] == [0, 1]
    assert ch.CLOCK_EDGES[ch.STATE_FALL][:2] == ("clock", 1) and states[ch.STATE_FALL - 1:ch.STATE_FALL + 1] == [1, 0]
    for role, edges in ch.PASSIVE.items():
        for edge, k in edges.items():
            assert ch.CLOCK_EDGES[k][:2] == (role, int(edge == "rise")) and states[k - 1] == states[k]


# ----------------------------------------------------------------------------
# Constraint grid and starting values
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("slew", [0, len(ch.SLEWS) - 1], ids=["fastest", "slowest"])
def test_clock_run_waits_for_q_only_at_the_edges_that_move_it(slew):
    """An edge that can move Q waits longer at the largest load than at the least; an edge that
    holds Q waits the same at both, and no longer than a moving edge at the least load."""
    process = ch.corner_named(TYPICAL)["process"]
    least, most = ch.FIRST_LOAD, ch.LOADS[-1]
    _, moving_least = ch.clock_period(ch.SLEWS[slew], least, 1, process, True)
    _, moving_most = ch.clock_period(ch.SLEWS[slew], most, 1, process, True)
    _, holding_least = ch.clock_period(ch.SLEWS[slew], least, 1, process, False)
    _, holding_most = ch.clock_period(ch.SLEWS[slew], most, 1, process, False)
    assert moving_most > moving_least >= holding_least == holding_most
    _, starts, stop = ch.clock_edges(ch.SLEWS[slew], most, 1, process, 0.2)
    periods = [b - a for a, b in zip(starts, starts[1:] + [stop])]
    assert [k for k, period in enumerate(periods) if period == pytest.approx(moving_most)] == list(ch.MOVING)


@pytest.mark.parametrize("corner", ["typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"])
def test_constraint_grid_is_the_kit_flip_flops(corner):
    path = ch.kit_liberty(ch.corner_named(corner))
    assert ch.constraint_grid(ch.read_library(path), path) == {"data": KIT_GRID, "clock": KIT_GRID, "pulse": KIT_GRID}


@pytest.mark.parametrize("case, words", [
    ("kit_mixed.lib",    "setup and hold of sg13g2_dfrbp_1 lie on different grids"),
    ("without_cell.lib", "holds no cell sg13g2_dfrbp_1"),
])
def test_kit_grid_not_understood_fails(case, words):
    with pytest.raises(ch.CharacteriseError, match=words):
        ch.constraint_grid(ch.read_library(CASE / case), CASE / case)


@pytest.mark.parametrize("kind, rising, point, value", [
    ("setup",       True,  (0, 0),  0.155),
    ("setup",       False, (2, 1),  0.46),
    ("hold",        True,  (1, 3), -0.06),
    ("hold",        False, (3, 0), -0.55),
    ("pulse width", True,  (0, 2),  2.11),
    ("pulse width", False, (0, 0),  0.25),
])
def test_committed_value_starts_the_search(cell, kit_library, kind, rising, point, value):
    committed = CASE / "committed.lib"
    found = ch.starting_value(cell, constraint.Check(kind, rising), point, ch.read_library(committed), committed, *kit_library)
    assert found == pytest.approx(value * 1e-9, abs=1e-18)


@pytest.mark.parametrize("kind, rising, point, value", [
    ("setup",       True,  (0, 0),  0.112479),
    ("hold",        False, (1, 2), -0.0252571),
    ("pulse width", False, (0, 0),  0.131073),
])
def test_library_without_the_cell_starts_at_the_kit_flip_flops_value(cell, kit_library, kind, rising, point, value):
    missing = CASE / "without_cell.lib"
    found = ch.starting_value(cell, constraint.Check(kind, rising), point, ch.read_library(missing), missing, *kit_library)
    assert found == pytest.approx(value * 1e-9, abs=1e-18)


@pytest.mark.parametrize("case, words", [
    ("garbled.lib",   "setup_rising rise_constraint of uvr_dff_x1 pin D not understood"),
    ("truncated.lib", "unbalanced braces"),
    ("absent.lib",    "cannot read"),
])
def test_garbled_or_missing_committed_library_fails(cell, kit_library, case, words):
    with pytest.raises(ch.CharacteriseError, match=words):
        ch.starting_value(cell, constraint.Check("setup", True), (0, 1), ch.read_library(CASE / case), CASE / case, *kit_library)


# ----------------------------------------------------------------------------
# Searches that find no value
# ----------------------------------------------------------------------------

def stand_in_runs(monkeypatch, reference_volts, trial_volts):
    """ngspice replaced: q at the reading of each trial of a run, and a clock-to-q of 100 ps;
    the reference runs alone in its folder, and every held node stays at 0 V."""
    def run(folder, deck, usage=None):
        nodes = list(dict.fromkeys(re.findall(r"^meas tran held_least min v\((\S+)\)", deck, re.M)))
        text = ""
        for k in range(deck.count("\ntran ")):
            volts = reference_volts if folder.name == "reference" else trial_volts
            text += "constraint: trial %d\nconstraint: captured %g\nconstraint: clock-to-q from 1e-09 to 1.1e-09\n" % (k, volts)
            text += "".join("constraint: held %s from 0 to 0\n" % node for node in nodes)
        return text
    monkeypatch.setattr(spice, "run_ngspice", run)


@pytest.mark.parametrize("kind, rising, reference, trial, words", [
    ("setup",       True,  1.2, 0.0, "the search from 0.1 ns ends 'never passes' after 6 trials"),
    ("hold",        False, 0.0, 0.0, "hold falling reference at .* the reference trial does not capture"),
    ("pulse width", False, 0.0, 0.0, "pulse width low reference at .* the reference trial does not capture"),
    ("pulse width", True,  1.2, 0.0, "the search from 0.1 ns ends 'never passes' after 6 trials"),
])
def test_search_without_a_value_stops_naming_the_check(tmp_path, monkeypatch, cell, kind, rising, reference, trial, words):
    stand_in_runs(monkeypatch, reference, trial)
    corner = ch.corner_named(TYPICAL)
    check = constraint.Check(kind, rising)
    with pytest.raises(ch.CharacteriseError) as error:
        ch.constraint_job(cell, corner, check, (1, 2), 0.51636, 1.263, 0.1e-9, tmp_path)
    assert str(error.value).startswith("uvr_dff_x1: %s " % check)
    assert "at typ_1p20V_25C, data transition 0.51636 ns and clock transition 1.263 ns" in str(error.value)
    assert error.match(words)


# ----------------------------------------------------------------------------
# Push-out judge and reruns
# ----------------------------------------------------------------------------

def timed_text(volts, clocked, switched):
    return "constraint: captured %s\nconstraint: clock-to-q from %s to %s\n" % (volts, clocked, switched)


@pytest.mark.parametrize("volts, switched, passed", [
    ("1.2", "1.1099e-09", True),
    ("1.2", "1.1101e-09", False),
    ("0.0", "1.05e-09",   False),
])
def test_push_out_passes_within_the_share(volts, switched, passed):
    """A reference clock-to-Q of 100 ps and a share of 10 %: 110 ps passes, the capture first."""
    judge = constraint.pushed_out(constraint.Check("setup", True), 1.2, 100e-12, 0.10)
    assert judge(timed_text(volts, "1e-09", switched), "run") is passed


@pytest.mark.parametrize("text, words", [
    (timed_text("1.2", "1e-09", ""),    "q may never have switched"),
    ("constraint: captured 1.2\n",      "printed 0 clock-to-q lines"),
    (timed_text("1.2", "1e-09", "nan"), "clock-to-q from 1e-09 to nan"),
])
def test_garbled_clock_to_q_fails(text, words):
    judge = constraint.pushed_out(constraint.Check("hold", False), 1.2, 100e-12, 0.10)
    with pytest.raises(constraint.ConstraintError, match=words):
        judge(text, "run")


def test_transient_aborted_at_its_stop_runs_again_later(tmp_path, monkeypatch):
    """Two aborts, then a whole run: the stop moves by the shares of the step, and nothing else."""
    decks = []

    def run(folder, deck, usage=None):
        decks.append(deck)
        return "constraint: captured 1.2\n" + ("tran simulation(s) aborted\n" if len(decks) < 3 else "")
    monkeypatch.setattr(spice, "run_ngspice", run)
    deck = constraint.bench(constraint.Check("setup", True), 50e-12, ["* flip-flop"], 1.2, 1e-12, 1e-12)
    constraint.run_trial(deck, tmp_path)
    stops = [float(line.split()[2]) for text in decks for line in text.splitlines() if line.startswith("tran ")]
    step = constraint.trial_step(1e-12, 1e-12)
    assert [(stop - stops[0]) / step for stop in stops] == pytest.approx(list(constraint.RETRIES))
    assert stops[0] / step % 1 == pytest.approx(constraint.OFF_GRID)
    others = [[line for line in text.splitlines() if not line.startswith("tran ")] for text in decks]
    assert others == [others[0]] * 3


# ----------------------------------------------------------------------------
# Liberty and Verilog of a whole result
# ----------------------------------------------------------------------------

def whole_result(grid):
    """A result on every grid point, each entry a distinct number that names its place."""
    slews, loads = range(len(ch.SLEWS)), range(len(ch.LOADS) + 1)
    tables = {key: [[offset + 0.01 * n + 0.001 * m for m in loads] for n in slews]
              for offset, key in enumerate(("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power"), 1)}
    constraints = {(kind, rising): [[offset + 0.1 * n + 0.01 * m for m in range(len(grid["clock"]))] for n in range(len(grid["data"]))]
                   for offset, (kind, rising) in enumerate(ch.CONSTRAINTS, 1)}
    constraints.update({(kind, rising): [[offset + 0.1 * k for k in range(len(grid["pulse"]))]]
                        for offset, (kind, rising) in enumerate(ch.PULSES, 5)})
    passive = {pin: {"rise": [0.02 + 0.001 * n for n in slews], "fall": [0.03 + 0.001 * n for n in slews]} for pin in ("CLK", "D")}
    return {"sequential": True, "grid": grid, "tables": tables, "constraints": constraints, "passive": passive,
            "leakage": {"%d%d%d" % (c, d, q): 2000.0 + 100 * c + 10 * d + q for c in (0, 1) for d in (0, 1) for q in (0, 1)},
            "capacitance": {"CLK": (0.0037, 0.0038, 0.0036, 0.0039), "D": (0.0225, 0.0226, 0.0224, 0.0227)}}


@pytest.fixture(scope="module")
def written(tmp_path_factory, cell):
    """The typical Liberty of the flip-flop alone, from a whole result, and its groups."""
    path = ch.kit_liberty(ch.corner_named(TYPICAL))
    result = whole_result(ch.constraint_grid(ch.read_library(path), path))
    folder = tmp_path_factory.mktemp("lef")
    (folder / ("%s.lef" % CELL)).write_text("MACRO %s\n  SIZE 10.08 BY 3.78 ;\nEND %s\n" % (CELL, CELL))
    text = ch.liberty(ch.corner_named(TYPICAL), [cell], {CELL: result}, folder)
    out = folder / "uvring_typ_1p20V_25C.lib"
    out.write_text(text)
    return result, out, verilog.read_liberty(out)


def cell_group(library):
    return library.find("library")[0].find("cell", CELL)[0]


def only(groups):
    assert len(groups) == 1
    return groups[0]


def test_liberty_holds_the_ff_group_and_the_clock(written):
    _, _, library = written
    group = cell_group(library)
    ff = only(group.find("ff"))
    assert ff.args == ["IQ", "IQN"]
    assert (ff.attributes["next_state"], ff.attributes["clocked_on"]) == ("D", "CLK")
    assert only(group.find("pin", "CLK")).attributes["clock"] == "true"
    assert only(group.find("pin", "Q")).attributes["function"] == "IQ"
    whens = sorted(leakage.attributes["when"] for leakage in group.find("leakage_power"))
    assert len(whens) == 8 and "CLK&!D&Q" in whens and "!CLK&!D&!Q" in whens


def test_liberty_holds_each_timing_type(written):
    _, _, library = written
    group = cell_group(library)
    kinds = {(pin.args[0], timing.attributes["timing_type"], timing.attributes["related_pin"]):
             sorted(table.kind for table in timing.groups)
             for pin in group.find("pin") for timing in pin.find("timing")}
    assert kinds == {
        ("CLK", "min_pulse_width", "CLK"): ["fall_constraint", "rise_constraint"],
        ("D", "setup_rising", "CLK"):      ["fall_constraint", "rise_constraint"],
        ("D", "hold_rising", "CLK"):       ["fall_constraint", "rise_constraint"],
        ("Q", "rising_edge", "CLK"):       ["cell_fall", "cell_rise", "fall_transition", "rise_transition"],
    }
    power = only(only(group.find("pin", "Q")).find("internal_power"))
    assert power.attributes["related_pin"] == "CLK" and len(power.find("rise_power")) == len(power.find("fall_power")) == 1


def test_constraint_tables_lie_on_the_kit_grid(written):
    result, _, library = written
    top = library.find("library")[0]
    template = only(top.find("lu_table_template", "constraint_4x4"))
    assert (template.attributes["variable_1"], template.attributes["variable_2"]) == ("constrained_pin_transition", "related_pin_transition")
    assert only(top.find("lu_table_template", "pulse_4")).attributes["variable_1"] == "constrained_pin_transition"
    for kind, rising in ch.CONSTRAINTS:
        table = verilog.check_table(library, CELL, "D", "CLK", kind + "_rising", "rise_constraint" if rising else "fall_constraint")
        assert [float(x) for x in table.attributes["index_1"][0].split(",")] == list(KIT_GRID)
        assert [float(x) for x in table.attributes["index_2"][0].split(",")] == list(KIT_GRID)
        for n in range(4):
            for m in range(4):
                assert verilog.table_value(table, (n, m)) == pytest.approx(result["constraints"][(kind, rising)][n][m])
    for kind, rising in ch.PULSES:
        table = verilog.check_table(library, CELL, "CLK", "CLK", "min_pulse_width", "rise_constraint" if rising else "fall_constraint")
        assert [verilog.table_value(table, (0, k)) for k in range(4)] == pytest.approx(result["constraints"][(kind, rising)][0])


def test_delay_arcs_leave_the_constraints_out(written):
    result, _, library = written
    n, m = ch.SPECIFY_POINT
    assert verilog.delays(library, CELL, ch.SPECIFY_POINT) == [
        ("CLK", "Q", pytest.approx(result["tables"]["cell_rise"][n][m]), pytest.approx(result["tables"]["cell_fall"][n][m]))]


def test_entry_not_measured_is_refused(cell, tmp_path):
    path = ch.kit_liberty(ch.corner_named(TYPICAL))
    result = whole_result(ch.constraint_grid(ch.read_library(path), path))
    result["constraints"][("hold", False)][2][3] = None
    (tmp_path / ("%s.lef" % CELL)).write_text("MACRO %s\n  SIZE 10.08 BY 3.78 ;\nEND %s\n" % (CELL, CELL))
    with pytest.raises(ch.CharacteriseError, match="uvr_dff_x1 hold falling is incomplete"):
        ch.liberty(ch.corner_named(TYPICAL), [cell], {CELL: result}, tmp_path)


def test_model_takes_its_figures_from_the_liberty(written):
    result, _, library = written
    text = verilog.model(CELL, library, "lib/uvring_typ_1p20V_25C.lib")
    n, m = ch.SPECIFY_POINT
    tables, checks = result["tables"], result["constraints"]
    assert "    (posedge CLK => (Q +: D)) = (%.4f, %.4f);" % (tables["cell_rise"][n][m], tables["cell_fall"][n][m]) in text
    d, c = ch.SPECIFY_CONSTRAINT_POINT
    for rising, edge in ((True, "posedge"), (False, "negedge")):
        assert "    $setuphold(posedge CLK, %s D, %.4f, %.4f, notifier);" % (
            edge, checks[("setup", rising)][d][c], checks[("hold", rising)][d][c]) in text
    assert "    $width(posedge CLK, %.4f, 0, notifier);" % checks[("pulse width", True)][0][c] in text
    assert "    $width(negedge CLK, %.4f, 0, notifier);" % checks[("pulse width", False)][0][c] in text
    assert "data transition %g ns and clock transition %g ns" % (KIT_GRID[d], KIT_GRID[c]) in text


def tool(name):
    if shutil.which(name) is None:
        pytest.fail("%s must be on the PATH" % name)
    return name


def test_liberty_loads_in_opensta_with_each_arc(tmp_path, written):
    _, path, _ = written
    script = tmp_path / "read.tcl"
    script.write_text("read_liberty %s\nreport_lib_cell uvring_typ_1p20V_25C/%s\nexit\n" % (path, CELL))
    result = subprocess.run([tool("sta"), "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    assert result.returncode == 0 and "Warning" not in output and "Error" not in output, output
    for arc in ("width", "setup", "hold", "Reg Clk to Q"):
        assert "\n  %s\n" % arc in output, output


def test_yosys_maps_a_rising_edge_register_onto_the_cell(tmp_path, written):
    _, path, _ = written
    (tmp_path / "register.v").write_text("module register (input clock, input data, output reg state);\n"
                                         "  always @(posedge clock) state <= data;\nendmodule\n")
    result = subprocess.run([tool("yosys"), "-p", "read_verilog %s; synth -top register; dfflibmap -liberty %s; stat"
                             % (tmp_path / "register.v", path)], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    assert "mapped 1 $_DFF_P_ cells to \\%s cells" % CELL in result.stdout, result.stdout


def test_model_of_a_liberty_without_clock_to_q_fails():
    with pytest.raises(verilog.VerilogError, match="one rising_edge arc from CLK to its output Q"):
        verilog.model(CELL, verilog.read_liberty(CASE / "committed.lib"), "committed.lib")


BENCH = """`timescale 1ns / 1ps
module bench;
  reg CLK = 0, D = 0;
  wire Q;
  uvr_dff_x1 dut (.CLK(CLK), .D(D), .Q(Q));

  task compare(input value, input [8 * 48 - 1:0] what);
    if (Q !== value) $display("FAIL %0s: Q=%b at %0t", what, Q, $time);
    else $display("pass %0s", what);
  endtask

  initial begin
    D = 1;
    #10 CLK = 1;
    #%(before)s compare(1'bx, "Q waits for the clock-to-Q delay");
    #5 compare(1'b1, "Q takes D at the rising edge");
    D = 0;
    #5 compare(1'b1, "Q holds while the clock is high");
    CLK = 0;
    #5 compare(1'b1, "Q holds at the falling edge");
    #5 CLK = 1;
    #5 compare(1'b0, "Q takes the new D at the next rising edge");
    CLK = 0;
    #2 D = 1;
    #5 compare(1'b0, "Q holds while D moves and the clock is low");
    $display("done");
    $finish;
  end
endmodule
"""


@pytest.mark.parametrize("delays", [False, True], ids=["behaviour", "specify"])
def test_model_compiles_and_takes_d_at_the_rising_edge(tmp_path, written, delays):
    """Without -gspecify Q follows at once; with it, Q is unknown until the rise delay."""
    result, _, library = written
    (tmp_path / "model.v").write_text(verilog.model(CELL, library, "lib/uvring_typ_1p20V_25C.lib"))
    rise = result["tables"]["cell_rise"][ch.SPECIFY_POINT[0]][ch.SPECIFY_POINT[1]]
    bench = BENCH.replace("%(before)s", "%g" % (rise / 2))
    if not delays:
        bench = bench.replace('compare(1\'bx, "Q waits for the clock-to-Q delay")', 'compare(1\'b1, "Q follows at once")')
    (tmp_path / "bench.v").write_text(bench)
    options = ["-g2012"] + (["-gspecify"] if delays else [])
    built = subprocess.run([tool("iverilog")] + options + ["-o", str(tmp_path / "bench"), str(tmp_path / "model.v"), str(tmp_path / "bench.v")],
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    ran = subprocess.run([tool("vvp"), "-n", str(tmp_path / "bench")], capture_output=True, text=True)
    assert ran.returncode == 0, ran.stderr
    assert "FAIL" not in ran.stdout, ran.stdout
    assert ran.stdout.count("pass ") == 6 and "done" in ran.stdout, ran.stdout


# ----------------------------------------------------------------------------
# A coarse run on the schematic
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def coarse(tmp_path_factory, cell):
    """Clock-to-Q on 2 x 2 points of the 7 x 7 grid, the four setup and hold checks at the
    constraint grid's first point and both pulse widths at its first clock transition, at the
    typical corner, started from the committed-style case."""
    folder = tmp_path_factory.mktemp("coarse")
    corner = ch.corner_named(TYPICAL)
    usage = []
    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=spice.worker_count()) as pool:
        jobs = ch.submit_sequential(cell, corner, folder, pool, usage, slews=COARSE_SLEWS, loads=COARSE_LOADS,
                                    points=[COARSE_POINT], pulses=[COARSE_POINT[1]], committed=CASE / "committed.lib")
        result = ch.collect_sequential(cell, corner, folder, jobs)
    print("coarse run: %.0f s, %d ngspice runs, %.0f s of processor time" % (time.monotonic() - started, len(usage), sum(usage)))
    tables, checks = result["tables"], result["constraints"]
    print("clock-to-Q at %g ns and %g pF: rise %.4f ns, fall %.4f ns" % (
        ch.SLEWS[0], ch.FIRST_LOAD, tables["cell_rise"][0][0], tables["cell_fall"][0][0]))
    n, m = COARSE_POINT
    for kind, rising in ch.CONSTRAINTS + ch.PULSES:
        value = checks[(kind, rising)][0][m] if kind == "pulse width" else checks[(kind, rising)][n][m]
        print("%s at %g ns: %.4f ns" % (constraint.Check(kind, rising), KIT_GRID[m], value))
    return result, folder, usage


def test_clock_to_q_is_positive_and_below_a_nanosecond(coarse):
    result, _, _ = coarse
    tables = result["tables"]
    for n in COARSE_SLEWS:
        for m in COARSE_LOADS:
            for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                assert 0 < tables[key][n][m] < 1.0, (key, n, m)
            for key in ("rise_power", "fall_power"):
                assert tables[key][n][m] > 0, (key, n, m)
        for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            assert tables[key][n][COARSE_LOADS[1]] > tables[key][n][COARSE_LOADS[0]]
    for key in ("cell_rise", "cell_fall"):
        assert tables[key][COARSE_SLEWS[1]][0] > tables[key][COARSE_SLEWS[0]][0]
    assert tables["cell_rise"][2][0] is None


def test_setup_and_hold_are_found_and_span_a_positive_window(coarse):
    result, _, _ = coarse
    n, m = COARSE_POINT
    for rising in (True, False):
        setup, hold = result["constraints"][("setup", rising)][n][m], result["constraints"][("hold", rising)][n][m]
        assert setup + hold > 0, (rising, setup, hold)
        assert -1.0 < setup < 1.0 and -1.0 < hold < 1.0
    for key, found in result["searches"].items():
        assert found.status == "found" and found.high - found.low <= constraint.TOLERANCE, key
        assert len(found.trials) <= constraint.STEPS


def test_searches_start_from_the_committed_case(cell, coarse, kit_library):
    """The first two trials are the committed value less the tolerance and the committed
    value, the bracket lying above the least pulse."""
    result, _, _ = coarse
    committed = CASE / "committed.lib"
    library = ch.read_library(committed)
    for (kind, rising, point), found in result["searches"].items():
        start, known = ch.search_start(cell, constraint.Check(kind, rising), point, library, committed, *kit_library)
        assert known
        if kind == "pulse width":
            assert start - constraint.TOLERANCE > ch.ramp_of(KIT_GRID[point[1]]) * 1e-9
        assert found.trials[0][0] == pytest.approx(start - constraint.TOLERANCE, abs=1e-18)
        assert found.trials[1][0] == pytest.approx(start, abs=1e-18)


def test_every_check_pushes_clock_to_q_out_by_the_stated_share(coarse):
    result, _, _ = coarse
    for (kind, rising, point), found in result["searches"].items():
        assert 0 < found.reference < 1e-9, (kind, rising)
        assert (1 + ch.PUSHOUT) * found.reference < constraint.AFTER


def test_pulse_widths_and_leakage_are_positive(coarse):
    result, _, _ = coarse
    for kind, rising in ch.PULSES:
        assert result["constraints"][(kind, rising)][0][COARSE_POINT[1]] > 0
    assert sorted(result["leakage"]) == sorted("%d%d%d" % (c, d, q) for c in (0, 1) for d in (0, 1) for q in (0, 1))
    assert all(0 < value < 1e5 for value in result["leakage"].values())


def test_each_run_has_its_own_folder_and_one_thread(coarse):
    _, folder, usage = coarse
    decks = sorted(folder.rglob("run.sp"))
    assert len({deck.parent for deck in decks}) == len(decks) <= len(usage)
    for deck in decks:
        assert (deck.parent / ".spiceinit").read_text().startswith("set num_threads=1\n")
