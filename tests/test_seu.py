# ----------------------------------------------------------------------------
# test_seu.py    tests of the charge-injection study
# ----------------------------------------------------------------------------

import pytest

from conftest import CASES, TOP, built
from uvring import seu, spice

VDD = 1.2


# ----------------------------------------------------------------------------
# The search on stand-ins whose threshold is known
# ----------------------------------------------------------------------------


def stand_in(folder, case, cell, junction, low, high, output_high=True):
    """The search on a stand-in subcircuit with ports Y VDD VSS, whose Y is both the struck node
    and the output; returns (status, low, high, steps)."""
    lines = [".include %s" % (CASES / "seu" / case), "xdut y vdd vss %s" % cell, "vvdd vdd 0 %g" % VDD, "vvss vss 0 0"]
    deck = seu.search_deck(case, [], lines, "y", junction, "y", output_high, VDD, low, high)
    return seu.read_result(spice.run_ngspice(folder, deck), folder)


def test_threshold_is_found_to_one_percent(tmp_path):
    """10 fF held at VDD through 100 Mohm crosses half the supply at C VDD / 2 = 6 fC."""
    status, low, high, steps = stand_in(tmp_path, "rc_node.spice", "seu_rc", "n", 1e-15, 20e-15)
    assert status == "critical"
    assert high / low <= 1 + seu.TOLERANCE
    assert (low * high) ** 0.5 == pytest.approx(6e-15, rel=0.01)
    assert steps <= seu.STEPS


def test_bracket_below_the_threshold_widens(tmp_path):
    status, low, high, steps = stand_in(tmp_path, "rc_node.spice", "seu_rc", "n", 0.1e-15, 1e-15)
    assert status == "critical"
    assert (low * high) ** 0.5 == pytest.approx(6e-15, rel=0.01)


def test_node_that_never_upsets_gives_no_number(tmp_path):
    status, _, _, steps = stand_in(tmp_path, "held_node.spice", "seu_held", "n", 1e-15, 20e-15)
    assert status == "never"
    assert steps == 2 + seu.WIDENINGS


def test_exposure_the_wrong_way_never_upsets(tmp_path):
    """A p+ strike pushes a node held high further up: no upset, reported as such."""
    status, _, _, _ = stand_in(tmp_path, "rc_node.spice", "seu_rc", "p", 1e-15, 20e-15)
    assert status == "never"


def test_node_below_half_upsets_at_any_charge(tmp_path):
    status, _, _, steps = stand_in(tmp_path, "low_node.spice", "seu_low", "n", 1e-15, 20e-15)
    assert status == "always"
    assert steps == 1 + seu.WIDENINGS


@pytest.mark.parametrize("text, words", [
    ("ngspice-45 done\n", "printed 0 result lines"),
    ("seu: 0 1e-15 2e-15 9\nseu: 0 1e-15 2e-15 9\n", "printed 2 result lines"),
    ("seu: 0 1e-15 abc 9\n", "not understood"),
    ("seu: 7 1e-15 2e-15 9\n", "unknown search status 7"),
])
def test_run_that_prints_no_result_fails(text, words):
    with pytest.raises(seu.SeuError, match=words):
        seu.read_result(text, "run")


def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(seu.SeuError, match="no extracted netlist .*uvr_inv_x1.spice; run signoff extract"):
        seu.netlist_of("uvr_inv_x1", tmp_path)


# ----------------------------------------------------------------------------
# Families, the least charge and the estimate of LET
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("leasts, missed", [
    ({"uvr_inv_x1": 17.5, "uvr_inv_x8": 90.0}, []),
    ({"uvr_inv_x8": 90.0, "uvr_inv_x1": 17.5}, []),
    ({"uvr_inv_x1": 90.0, "uvr_inv_x8": 17.5}, ["uvr_inv_x8"]),
    ({"uvr_inv_x8": 17.5, "uvr_inv_x1": 90.0}, ["uvr_inv_x8"]),
    ({"uvr_inv_x1": 17.5, "uvr_inv_x8": 17.5}, ["uvr_inv_x8"]),
])
def test_family_must_rise_with_drive(leasts, missed):
    members, misses = seu.family_order(leasts)["uvr_inv"]
    assert [name for _, name, _ in members] == ["uvr_inv_x1", "uvr_inv_x8"]
    assert [larger[1] for _, larger in misses] == missed


@pytest.mark.parametrize("family, leasts, missed", [
    ("uvr_nand2", {"uvr_nand2_x1": 15.9, "uvr_nand2_x2": 27.7}, []),
    ("uvr_nand2", {"uvr_nand2_x2": 27.7, "uvr_nand2_x1": 15.9}, []),
    ("uvr_nand2", {"uvr_nand2_x1": 27.7, "uvr_nand2_x2": 15.9}, ["uvr_nand2_x2"]),
    ("uvr_nand2", {"uvr_nand2_x2": 15.9, "uvr_nand2_x1": 27.7}, ["uvr_nand2_x2"]),
    ("uvr_nor2", {"uvr_nor2_x1": 12.5, "uvr_nor2_x2": 21.9}, []),
    ("uvr_nor2", {"uvr_nor2_x2": 21.9, "uvr_nor2_x1": 12.5}, []),
    ("uvr_nor2", {"uvr_nor2_x1": 21.9, "uvr_nor2_x2": 12.5}, ["uvr_nor2_x2"]),
    ("uvr_nor2", {"uvr_nor2_x2": 12.5, "uvr_nor2_x1": 21.9}, ["uvr_nor2_x2"]),
])
def test_gate_family_must_rise_with_drive(family, leasts, missed):
    """A gate's family, whose name holds a digit, is told from the drive, in both orders."""
    members, misses = seu.family_order(leasts)[family]
    assert [drive for drive, _, _ in members] == [1, 2]
    assert [larger[1] for _, larger in misses] == missed


def test_family_of_one_is_not_judged():
    report = seu.family_order({"uvr_buf_x4": 29.0, "uvr_inv_x1": 17.5, "uvr_inv_x8": 90.0})
    assert report["uvr_buf"][1] is None
    assert report["uvr_inv"][1] == []


def row(cell, node, value, status="critical"):
    strike = seu.Strike(cell, seu.TYPICAL, node, "output", "n", {}, True, 1e-15)
    strike.status = status
    strike.low = strike.high = value * 1e-15 if value else None
    return strike


def test_least_charge_in_either_order():
    rows = [row("uvr_buf_x4", "X", 65.0), row("uvr_buf_x4", "n1", 29.0), row("uvr_buf_x4", "Y", None, "never")]
    for order in (rows, rows[::-1]):
        assert seu.least(order, "uvr_buf_x4", seu.TYPICAL) == pytest.approx(29.0)
    assert seu.least([row("uvr_tiehi", "HI", None, "not exposed")], "uvr_tiehi", seu.TYPICAL) is None


def test_let_estimate_is_charge_over_deposit_and_depth():
    """103 fC over 10.3 fC/um per MeV cm2/mg and the 1 um depth is 10 MeV cm2/mg."""
    assert seu.let_estimate(103.0) == pytest.approx(10.0 / seu.DEPTH_UM)


# ----------------------------------------------------------------------------
# Cells: exposure, the estimate check and the sign-off benches
# ----------------------------------------------------------------------------


@pytest.fixture(scope="module")
def netlists():
    folder = TOP / "build" / "extracted"
    for name in ("uvr_inv_x1", "uvr_tiehi", seu.LOAD):
        built("build/extracted/%s.spice" % name)
    return folder.resolve(), seu.netlist_of(seu.LOAD, folder)


def corner(name=seu.TYPICAL):
    return next(c for c in spice.corners() if c["name"] == name)


def test_tie_cell_has_no_exposed_node(tmp_path, netlists):
    folder, load = netlists
    found = seu.strikes(seu.netlist_of("uvr_tiehi", folder), load, corner(), folder, tmp_path)
    assert {strike.node for strike in found} == {"HI", "n1"}
    assert {strike.junction for strike in found} == {"-"}


def test_inverter_output_is_exposed_once_each_way(tmp_path, netlists):
    folder, load = netlists
    found = seu.strikes(seu.netlist_of("uvr_inv_x1", folder), load, corner(), folder, tmp_path)
    assert sorted((strike.junction, strike.state["A"], strike.output_high) for strike in found) == [("n", 0, True), ("p", 1, False)]


@pytest.fixture(scope="module")
def estimate(tmp_path_factory, netlists):
    """The n+ strike on the output of uvr_inv_x1 held high, searched and estimated."""
    folder, load = netlists
    work = tmp_path_factory.mktemp("estimate")
    cell = seu.netlist_of("uvr_inv_x1", folder)
    strike = [s for s in seu.strikes(cell, load, corner(), folder, work) if s.junction == "n"][0]
    _, _, value = seu.analytic(strike, cell, load, corner(), folder, work / "analytic")
    return cell, load, strike, value, work


def search_ratio(estimate, name, monkeypatch=None, double=False):
    cell, load, strike, value, work = estimate
    if double:
        original = seu.strike_line
        monkeypatch.setattr(seu, "strike_line", lambda node, junction, charge="q": original(node, junction, charge).replace(
            "{%s/" % charge, "{2*%s/" % charge))
    found = seu.search(strike, cell, load, corner(), estimate[0].path.parent, work / name)
    return found.qcrit / value


def test_critical_charge_lies_within_its_estimate(estimate):
    """C VDD / 2 plus the restoring current over the fall time constant leaves out what the
    restoring device removes after it, so the search lies between 1 and 2 times the estimate."""
    ratio = search_ratio(estimate, "search")
    assert seu.ESTIMATE_LEAST <= ratio <= seu.ESTIMATE_MOST


def test_pulse_of_twice_the_charge_fails_the_estimate(estimate, monkeypatch):
    ratio = search_ratio(estimate, "double", monkeypatch, double=True)
    assert not seu.ESTIMATE_LEAST <= ratio <= seu.ESTIMATE_MOST


def test_committed_benches_are_the_generated_ones(tmp_path):
    """The benches of the cells that make benches writes them for: the sequential ones have none."""
    from uvring import library
    for name in library.logic_cells():
        built("build/extracted/%s.spice" % name)
    sequential = seu.sequential_cells(library.logic_cells(), TOP / "build" / "extracted")
    assert sequential
    names = [name for name in library.logic_cells() if name not in sequential]
    written = seu.write_benches(names, TOP / "build" / "extracted", tmp_path / "benches", tmp_path / "work")
    assert written
    for path in written:
        committed = TOP / "benches" / path.name
        assert committed.is_file(), "%s is not committed; run make benches" % committed.relative_to(TOP)
        assert committed.read_text() == path.read_text(), committed.name


def test_step_bounds_the_critical_charge(tmp_path, monkeypatch, netlists):
    """The n+ strike on the internal node of uvr_buf_x4 at the slow corner, where the upset must
    pass the second stage: a quarter of the step moves the critical charge by under 1 %."""
    folder, load = netlists
    cell = seu.netlist_of("uvr_buf_x4", built("build/extracted/uvr_buf_x4.spice").parent)
    slow = corner(seu.SLOW)
    found = []
    for k, step in enumerate((seu.STEP_PS, seu.STEP_PS / 4)):
        monkeypatch.setattr(seu, "STEP_PS", step)
        strike = [s for s in seu.strikes(cell, load, slow, folder, tmp_path / str(k)) if s.node == "n1" and s.junction == "n"][0]
        found.append(seu.search(strike, cell, load, slow, folder, tmp_path / str(k) / "search").qcrit)
    assert found[1] == pytest.approx(found[0], rel=0.01)


def test_spec_rows_hold_the_kit_outputs():
    """Each output's spec row has the least critical charge of its kit cell's output in the study's record."""
    import csv
    import tomllib
    rows = [row for row in csv.DictReader(line for line in seu.RECORD.read_text().splitlines() if not line.startswith("#"))]
    specs = [spec for spec in tomllib.loads((TOP / "signoff" / "uvring.toml").read_text())["spec"] if spec["name"].startswith("seu_")]
    ties = ("uvr_tiehi", "uvr_tielo")
    assert {spec["name"] for spec in specs} == {"seu_%s_%s" % (cell, netlist_output(cell)) for cell in seu.KIT if cell not in ties}
    for spec in specs:
        cell = spec["figure"].split(".")[0][len("seu_"):]
        kit = [float(row["qcrit_fc"]) for row in rows if row["cell"] == seu.KIT[cell] and row["role"] == "output"
               and row["corner"] == seu.TYPICAL and row["qcrit_fc"]]
        assert spec["min"] == pytest.approx(min(kit), abs=0.005), spec["name"]
        assert spec["corners"] == [seu.TYPICAL]


def netlist_output(cell):
    return seu.netlist_of(cell, built("build/extracted/%s.spice" % cell).parent).outputs()[0].lower()


def test_families_of_the_library_are_judged():
    """With the second group's inverters and buffers built, the study judges both families over
    four drives each, and neither misses."""
    import csv
    rows = [row for row in csv.DictReader(line for line in built("build/seu/seu.csv").read_text().splitlines()
                                          if not line.startswith("#"))]
    leasts = {}
    for row in rows:
        if row["corner"] == seu.TYPICAL and row["cell"].startswith("uvr_") and row["qcrit_fc"]:
            leasts[row["cell"]] = min(leasts.get(row["cell"], float("inf")), float(row["qcrit_fc"]))
    report = seu.family_order(leasts)
    for family, drives in (("uvr_inv", [1, 2, 4, 8]), ("uvr_buf", [2, 4, 8, 16]), ("uvr_nand2", [1, 2]), ("uvr_nor2", [1, 2])):
        members, misses = report[family]
        assert [drive for drive, _, _ in members] == drives
        assert misses == []


# ----------------------------------------------------------------------------
# The study's record
# ----------------------------------------------------------------------------


def test_record_gives_each_strike_and_spacing():
    found, spacings = seu.read_record(CASES / "seu" / "record_ok.csv", ["sg13g2_inv_1", "sg13g2_tiehi"])
    assert [(row.cell, row.junction, row.state, row.qcrit) for row in found[:2]] == [
        ("sg13g2_inv_1", "n", {"A": 0}, pytest.approx(17.06)), ("sg13g2_inv_1", "p", {"A": 1}, pytest.approx(21.34))]
    assert found[2].status == "not exposed" and found[2].qcrit is None
    assert spacings == {"sg13g2_inv_1": "one net", "sg13g2_tiehi": "not measured"}
    assert seu.least(found, "sg13g2_inv_1", seu.TYPICAL) == pytest.approx(17.06)


@pytest.mark.parametrize("case, cells, words", [
    ("record_ok.csv",         ["sg13g2_inv_1", "sg13g2_inv_8"], "holds no strike of sg13g2_inv_8; run make seu-study"),
    ("record_short_row.csv",  ["sg13g2_inv_1"], "row 2 has fewer fields"),
    ("record_bad_number.csv", ["sg13g2_inv_1"], "row 2 not understood"),
    ("record_bad_status.csv", ["sg13g2_inv_1"], "row 2 not understood: status upset"),
    ("record_bad_header.csv", ["sg13g2_inv_1"], "header is not cell,corner"),
    ("no_record.csv",         ["sg13g2_inv_1"], "no record of the study .*no_record.csv; run make seu-study"),
])
def test_record_missing_a_cell_or_garbled_fails(case, cells, words):
    with pytest.raises(seu.SeuError, match=words):
        seu.read_record(CASES / "seu" / case, cells)


def test_record_holds_the_library_as_built():
    """The study's record must be of the cells as they are drawn now: its typical strikes of the
    library's cells are those of the run of this landing. A cell changed without make seu-study
    fails here."""
    import csv
    path = built("build/seu/seu.csv")
    names = sorted({row["cell"] for row in csv.DictReader(line for line in path.read_text().splitlines() if not line.startswith("#"))})
    fresh, _ = seu.read_record(path, names)
    recorded, _ = seu.read_record(seu.RECORD, names)
    assert seu.record_differences(fresh, recorded) == []


def struck(value, state=0, status="critical", node="Y"):
    strike = seu.Strike("uvr_inv_x1", seu.TYPICAL, node, "output", "n", {"A": state}, True, 1e-15)
    strike.status = status
    strike.low = strike.high = value * 1e-15 if value else None
    return strike


@pytest.mark.parametrize("fresh, recorded, words", [
    ([struck(17.50)], [struck(17.50 / 1.009)], None),
    ([struck(17.50)], [struck(17.50 * 1.009)], None),
    ([struck(17.50)], [struck(17.50 / 1.011)], "17.50 fC, the record says 17.31 fC"),
    ([struck(17.50)], [struck(17.50 * 1.011)], "17.50 fC, the record says 17.69 fC"),
    ([struck(17.50)], [struck(None, status="never")], "critical, the record says never"),
    ([struck(17.50), struck(20.0, 1)], [struck(17.50)], "A=1: only in the run"),
    ([struck(17.50)], [struck(17.50), struck(20.0, 1)], "A=1: only in the record"),
])
def test_record_that_differs_from_the_run_is_named(fresh, recorded, words):
    found = seu.record_differences(fresh, recorded)
    assert found == ([] if words is None else [found[0]]) and (words is None or words in found[0])


@pytest.mark.parametrize("reverse", [False, True])
def test_kit_match_takes_the_same_input_state(reverse):
    """A gate's output struck in one state meets the kit gate's strike in that state, whichever
    order the kit's rows come in; with no such state it meets the kit's first of its role."""
    kit = [seu.Strike("sg13g2_nand2_1", seu.TYPICAL, "Y", "output", "n", state, True, 1e-15)
           for state in ({"A": 0, "B": 0}, {"A": 0, "B": 1})]
    if reverse:
        kit.reverse()
    mine = seu.Strike("uvr_nand2_x1", seu.TYPICAL, "Y", "output", "n", {"A": 0, "B": 1}, True, 1e-15)
    assert seu.kit_match(kit, mine).state == {"A": 0, "B": 1}
    other = seu.Strike("uvr_nand2_x1", seu.TYPICAL, "Y", "output", "n", {"A": 1, "B": 0}, True, 1e-15)
    assert seu.kit_match(kit, other) is kit[0]
