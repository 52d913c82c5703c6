# ----------------------------------------------------------------------------
# test_characterise.py    tests of the characteriser and the Verilog models
# ----------------------------------------------------------------------------

import math
import re

import pytest

from conftest import TOP, built
from uvring import characterise as ch
from uvring import spice
from uvring import verilog

VDD = 1.2


def ramp(t, start, stop, rising):
    """A straight edge between start and stop, in volts."""
    share = min(1.0, max(0.0, (t - start) / (stop - start)))
    return VDD * (share if rising else 1 - share)


def grid(stop, step):
    return [k * step for k in range(int(round(stop / step)) + 1)]


# ----------------------------------------------------------------------------
# Delay and slew on known waveforms
# ----------------------------------------------------------------------------


def test_falling_output_after_a_rising_input():
    """In 1 to 2 ns, out 1.5 to 2.5 ns falling: 50 % at 1.5 and 2.0 ns, 80 to 20 % in 0.6 ns."""
    t = grid(4e-9, 1e-12)
    vin = [ramp(x, 1e-9, 2e-9, True) for x in t]
    vout = [ramp(x, 1.5e-9, 2.5e-9, False) for x in t]
    assert ch.delay(t, vin, vout, VDD, True, False, 0) == pytest.approx(0.5e-9, rel=1e-6)
    assert ch.transition(t, vout, VDD, False, 0) == pytest.approx(0.6e-9, rel=1e-6)


def test_rising_output_after_a_falling_input():
    """In 1 to 2 ns falling, out 1.2 to 3.2 ns rising: 50 % at 1.5 and 2.2 ns, 20 to 80 % in 1.2 ns."""
    t = grid(4e-9, 1e-12)
    vin = [ramp(x, 1e-9, 2e-9, False) for x in t]
    vout = [ramp(x, 1.2e-9, 3.2e-9, True) for x in t]
    assert ch.delay(t, vin, vout, VDD, False, True, 0) == pytest.approx(0.7e-9, rel=1e-6)
    assert ch.transition(t, vout, VDD, True, 0) == pytest.approx(1.2e-9, rel=1e-6)


def test_wrong_edge_is_not_found():
    t = grid(4e-9, 1e-12)
    vout = [ramp(x, 1.5e-9, 2.5e-9, False) for x in t]
    with pytest.raises(ch.CharacteriseError, match="no rising crossing"):
        ch.transition(t, vout, VDD, True, 0)


# ----------------------------------------------------------------------------
# Energy on an ideal capacitor load
# ----------------------------------------------------------------------------


def rc_charge(c, r, stop):
    """Time, output voltage and supply current (ngspice sign) of C charged through R from VDD."""
    t = grid(stop, 0.01e-12)
    current = [-(VDD / r) * math.exp(-x / (r * c)) for x in t]
    vout = [VDD * (1 - math.exp(-x / (r * c))) for x in t]
    return t, vout, current


def test_supply_energy_of_an_rc_charge_is_c_v_squared():
    """C = 10 fF charged through 1 kOhm from VDD: the supply gives C V^2, half of it lost in R."""
    c, r = 10e-15, 1e3
    t, vout, current = rc_charge(c, r, 200e-12)
    supplied = ch.supply_energy(t, current, VDD, 0, t[-1])
    assert supplied == pytest.approx(c * VDD ** 2, rel=1e-3)
    swing = ch.load_swing(t, vout, 0, t[-1], True)
    assert ch.internal_energy(supplied, 0.0, t[-1], c, VDD, swing) == pytest.approx(0, abs=1e-3 * c * VDD ** 2)
    assert ch.internal_energy(supplied, 0.0, t[-1], c, VDD, 0.0) == pytest.approx(c * VDD ** 2, rel=1e-3)


def test_unsettled_charge_leaves_no_internal_energy():
    """The same charge cut off at one time constant, 63 % of the swing: the supply's energy is
    C VDD times the swing reached, so the internal energy stays zero, where subtracting the
    whole C VDD^2 would give -0.37 C VDD^2."""
    c, r = 10e-15, 1e3
    t, vout, current = rc_charge(c, r, 10e-12)
    supplied = ch.supply_energy(t, current, VDD, 0, t[-1])
    swing = ch.load_swing(t, vout, 0, t[-1], True)
    assert swing == pytest.approx(VDD * (1 - math.exp(-1)), rel=1e-3)
    assert ch.internal_energy(supplied, 0.0, t[-1], c, VDD, swing) == pytest.approx(0, abs=1e-3 * c * VDD ** 2)
    assert ch.internal_energy(supplied, 0.0, t[-1], c, VDD, VDD) == pytest.approx(-math.exp(-1) * c * VDD ** 2, rel=1e-2)


def test_falling_output_puts_no_energy_into_the_load():
    t = grid(1e-9, 1e-12)
    vout = [ramp(x, 0.2e-9, 0.4e-9, False) for x in t]
    assert ch.load_swing(t, vout, 0, t[-1], False) == 0.0


def test_leakage_is_taken_off_over_the_window():
    assert ch.internal_energy(1e-15, 1e-9, 1e-6, 0, VDD, 0.0) == pytest.approx(0, abs=1e-21)


def test_value_past_the_waveform_fails():
    t = grid(1e-9, 1e-12)
    assert ch.value_at(t, t, 0.5e-9) == pytest.approx(0.5e-9)
    assert ch.value_at(t, t, 1e-9 * (1 + 5e-7)) == pytest.approx(1e-9)
    with pytest.raises(ch.CharacteriseError, match="the waveform ends"):
        ch.value_at(t, t, 1e-9 * (1 + 2e-6))


# ----------------------------------------------------------------------------
# Bad inputs
# ----------------------------------------------------------------------------


def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(ch.CharacteriseError, match="no extracted netlist"):
        ch.Cell("uvr_inv_x1", tmp_path / "uvr_inv_x1.spice")


def test_truncated_netlist_fails_naming_it(tmp_path):
    """The extracted uvr_inv_x1 cut to half its length, as a run that stops short leaves it."""
    text = built("build/extracted/uvr_inv_x1.spice").read_text()
    (tmp_path / "uvr_inv_x1.spice").write_text(text[:len(text) // 2])
    with pytest.raises(ch.CharacteriseError, match="%s: subcircuit uvr_inv_x1 has no .ends" % re.escape(str(tmp_path / "uvr_inv_x1.spice"))):
        ch.Cell("uvr_inv_x1", tmp_path / "uvr_inv_x1.spice")


@pytest.mark.parametrize("case, words", [
    ("other_cell.spice", "holds no .subckt uvr_inv_x1"),
    ("twice.spice",      "holds 2 .subckt uvr_inv_x1 lines"),
])
def test_netlist_without_the_cell_once_fails(cases, case, words):
    with pytest.raises(ch.CharacteriseError, match=words):
        ch.Cell("uvr_inv_x1", cases / "characterise" / case)


def test_whole_netlist_is_read():
    cell = ch.Cell("uvr_inv_x1", built("build/extracted/uvr_inv_x1.spice"))
    assert cell.size == 2


def test_cell_without_a_function_fails(monkeypatch):
    monkeypatch.delitem(ch.LOGIC, "uvr_inv_x1")
    with pytest.raises(ch.CharacteriseError, match="no Liberty function"):
        ch.Cell("uvr_inv_x1", built("build/extracted/uvr_inv_x1.spice"))


def test_run_without_measurement_fails():
    with pytest.raises(ch.CharacteriseError, match="no leakage printed for input states 0, 1"):
        ch.read_leakage("ngspice-45 done\n", ["A"], "run")


@pytest.mark.parametrize("text", ["leak_0 = 1.5e-11\nleak_1 = abc\n", "leak_0 = 1.5e-11\nleak_1 1e-11\n"])
def test_garbled_measurement_line_fails(text):
    with pytest.raises(ch.CharacteriseError, match="measurement line not understood"):
        ch.read_leakage(text, ["A"], "run")


def test_missing_and_garbled_waveforms_fail(tmp_path):
    with pytest.raises(ch.CharacteriseError, match="wrote no waveforms"):
        ch.read_waves(tmp_path / "waves.txt", 3, 1)
    (tmp_path / "waves.txt").write_text(" 0.0 0.0 1.2\n 1e-12 0.1 1.1\n 2e-12 O.2 1.0\n")
    with pytest.raises(ch.CharacteriseError, match=":3: line not understood"):
        ch.read_waves(tmp_path / "waves.txt", 3, 1)
    (tmp_path / "waves.txt").write_text(" 0.0 0.0 1.2\n 1e-12 0.1 1.1\n")
    with pytest.raises(ch.CharacteriseError, match="1 transients, 2 expected"):
        ch.read_waves(tmp_path / "waves.txt", 3, 2)


@pytest.mark.parametrize("end, fails", [(10e-9, False), (10e-9 * (1 - 2e-6), True)])
def test_transient_that_stops_short_fails(end, fails):
    waves = [[[0.0, end]]]
    if fails:
        with pytest.raises(ch.CharacteriseError, match="ended at"):
            ch.check_ends(waves, [(0.2, 10.0)], "run")
    else:
        ch.check_ends(waves, [(0.2, 10.0)], "run")


@pytest.mark.parametrize("start, left, words", [
    (0.019 * VDD, VDD, None), (0.021 * VDD, VDD, "not settled to VSS"),
    (0.0, 0.981 * VDD, None), (0.0, 0.979 * VDD, "not settled to VDD"),
])
def test_output_must_start_and_end_within_two_percent_of_its_rails(start, left, words):
    """An inverting arc's input falls at 0.2 ns: its output starts at `start` volts and rises to
    `left` volts, each past or short of 2 % of its rail."""
    arc = ch.arcs(["A"], {"Y": "!A"})[0]
    t = grid(2e-9, 1e-12)
    vin = [ramp(x, 0.2e-9, 0.3e-9, False) for x in t]
    vout = [start + (left - start) * ramp(x, 0.25e-9, 0.35e-9, True) / VDD for x in t]
    zero = [0.0] * len(t)
    if words:
        with pytest.raises(ch.CharacteriseError, match=words):
            ch.measure_edge(t, vin, vout, zero, zero, VDD, arc, False, 1e-15, (0.2e-9, t[-1]), "run")
    else:
        point = ch.measure_edge(t, vin, vout, zero, zero, VDD, arc, False, 1e-15, (0.2e-9, t[-1]), "run")
        assert sorted(point) == ["cap_fall", "cell_rise", "rise_energy", "rise_load", "rise_swing", "rise_transition", "rise_window"]


@pytest.mark.parametrize("in_rising", [True, False])
def test_following_arc_is_timed_on_each_edge_of_its_own(in_rising):
    """A following arc: the output moves with the input, 0.15 ns later at 50 %, in 0.12 ns from
    20 to 80 %, and only a rising output counts its swing."""
    arc = ch.arcs(["A"], {"X": "A"})[0]
    t = grid(2e-9, 1e-12)
    vin = [ramp(x, 0.2e-9, 0.3e-9, in_rising) for x in t]
    vout = [ramp(x, 0.3e-9, 0.5e-9, in_rising) for x in t]
    zero = [0.0] * len(t)
    point = ch.measure_edge(t, vin, vout, zero, zero, VDD, arc, in_rising, 1e-15, (0.2e-9, t[-1]), "run")
    edge = "rise" if in_rising else "fall"
    assert point["cell_" + edge] == pytest.approx(0.15, rel=1e-3)
    assert point[edge + "_transition"] == pytest.approx(0.12, rel=1e-3)
    assert point[edge + "_swing"] == pytest.approx(VDD if in_rising else 0.0, abs=1e-9)
    assert point[edge + "_window"] == pytest.approx(t[-1] - 0.2e-9)


@pytest.mark.parametrize("slew", [0.032, 0.055, 1.0])
def test_each_edge_runs_from_rest_and_stops_where_the_measurement_reads(slew):
    """Each grid point has two transients, the input rising and then falling, each from the DC
    operating point with the input at its first level, with no second edge; each ramp and stop
    stands in the deck to the digits of the edges the measurement takes, also where the ramp of
    a transition has no short decimal form."""
    corner = ch.corner_named("typ_1p20V_25C")
    deck, _, times = ch.timing_deck("cell.spice", "uvr_inv_x1", ["A", "Y", "VDD", "VSS"], corner, "A", {}, [slew],
                                    ch.LOADS, 1)
    assert re.search(r"^va a 0 pwl\(0 \{vbefore\} 0.2n \{vbefore\} \{0.2n\+tramp\} \{vafter\}\)$", deck, re.M)
    assert "uic" not in deck
    levels = re.findall(r"^alterparam vbefore=(\S+)\nalterparam vafter=(\S+)\nreset$", deck, re.M)
    assert levels == [("0", "1.2"), ("1.2", "0")] * len(ch.LOADS)
    stops = [float(value) for value in re.findall(r"^tran \S+ (\S+)n 0 \S+$", deck, re.M)]
    ramps = [float(value) for value in re.findall(r"^alterparam tramp=(\S+)n$", deck, re.M)]
    assert len(times) == 2 * len(ch.LOADS)
    assert all(len(spans) == 1 for spans in times)
    assert stops == pytest.approx([spans[-1][1] for spans in times], rel=1e-10, abs=0)
    assert ramps == pytest.approx([ch.edges(slew, 0.001, 1, "tt")[0]] * len(times), rel=1e-10, abs=0)


def test_a_cell_with_a_series_stack_makes_the_opposite_edge_after_the_hold():
    """Each transient of a two-input gate makes its input's first edge from the DC operating
    point and then the opposite edge at the end of the first window, whose hold it has again
    after its ramp; the stop is the end of the second window."""
    corner = ch.corner_named("typ_1p20V_25C")
    deck, _, times = ch.timing_deck("cell.spice", "uvr_nor2_x1", ["A", "B", "Y", "VDD", "VSS"], corner, "A", {"B": 0},
                                    [0.174], [0.001, 0.3], 1, stack=2)
    assert re.search(r"^va a 0 pwl\(0 \{vbefore\} 0.2n \{vbefore\} \{0.2n\+tramp\} \{vafter\} \{tback\} \{vafter\} "
                     r"\{tback\+tramp\} \{vbefore\}\)$", deck, re.M)
    backs = [float(value) for value in re.findall(r"^alterparam tback=(\S+)n$", deck, re.M)]
    stops = [float(value) for value in re.findall(r"^tran \S+ (\S+)n 0 \S+$", deck, re.M)]
    assert len(times) == 4 and all(len(spans) == 2 for spans in times)
    for spans, back, stop, load in zip(times, backs, stops, (0.001, 0.001, 0.3, 0.3)):
        ramp, first, end = ch.edges(0.174, load, 1, "tt", 2)
        assert spans == [(first, end), (end, 2 * end - first)]
        assert back == pytest.approx(end, rel=1e-10, abs=0)
        assert stop == pytest.approx(2 * end - first, rel=1e-10, abs=0)
        assert back - first - ramp >= ch.HOLD_LEAST_NS


@pytest.mark.parametrize("rest, held, middle", [(0.08, 0.07, 0.075), (0.07, 0.08, 0.075)])
def test_the_table_takes_the_middle_of_the_edge_from_rest_and_after_the_hold(rest, held, middle):
    """Delay and transition are the middle of the two edges whichever is the larger; energy and
    capacitance, and every figure of a cell with no edge after the hold, are those from rest."""
    point = ch.centred({"cell_rise": rest, "rise_transition": 2 * rest, "rise_energy": 1.0, "cap_fall": 2.0},
                       {"cell_rise": held, "rise_transition": 2 * held, "rise_energy": 3.0, "cap_fall": 4.0})
    assert point == {"cell_rise": pytest.approx(middle), "rise_transition": pytest.approx(2 * middle),
                     "rise_energy": 1.0, "cap_fall": 2.0}
    assert ch.centred({"cell_rise": rest}, {}) == {"cell_rise": rest}


def test_slowest_side_state_sets_the_entry_in_either_order():
    fast, slow = [{"cell_rise": 0.10}, {"cell_rise": 0.30}], [{"cell_rise": 0.20}, {"cell_rise": 0.25}]
    for order in ((fast, slow), (slow, fast)):
        tables = {}
        for points in order:
            ch.fold(tables, 2, points)
        assert tables["cell_rise"][2] == [0.20, 0.30]
        assert tables["cell_rise"][0] == [None, None]


# ----------------------------------------------------------------------------
# Functions and arcs
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("function, values, result", [
    ("!A", {"A": 1}, 0),
    ("!A&B", {"A": 0, "B": 1}, 1),
    ("!(A&B)", {"A": 1, "B": 1}, 0),
    ("A|B^C", {"A": 0, "B": 1, "C": 1}, 0),
    ("1", {}, 1),
])
def test_functions_follow_liberty_precedence(function, values, result):
    assert ch.evaluate(function, values) == result


@pytest.mark.parametrize("function", ["A+B", "(A", "A&"])
def test_bad_function_fails(function):
    with pytest.raises(ch.CharacteriseError):
        ch.evaluate(function, {"A": 1, "B": 0})


def test_arc_senses():
    inverting = ch.arcs(["A"], {"Y": "!A"})[0]
    following = ch.arcs(["A"], {"X": "A"})[0]
    assert inverting.sense == "negative_unate" and not inverting.out_rising(True)
    assert following.sense == "positive_unate" and following.out_rising(True)
    nand = ch.arcs(["A", "B"], {"Y": "!(A&B)"})
    assert [(arc.pin, arc.sides) for arc in nand] == [("A", [{"B": 1}]), ("B", [{"A": 1}])]


# ----------------------------------------------------------------------------
# Step bound and Verilog
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("ramp_ns, edge_ns, step", [
    (0.1, 1.0, 10.0),      # a fast input with a slow output: the ramp bounds the step
    (1.0, 0.1, 10.0),      # a slow input with a fast output: the output edge bounds it
    (0.021, 5.0, 2.1),     # just above the least step
    (0.019, 5.0, 2.0),     # just below it
    (5.0, 0.199, 19.9),    # just below the most step
    (5.0, 0.201, 20.0),    # just above it
])
def test_step_follows_the_faster_edge(ramp_ns, edge_ns, step):
    assert ch.step_rule(ramp_ns, edge_ns) == pytest.approx(step)


@pytest.mark.parametrize("ramp_ns, edge_ns", [(0.0, 1.0), (1.0, 0.0), (-1.0, 1.0)])
def test_step_of_no_edge_fails(ramp_ns, edge_ns):
    with pytest.raises(ch.CharacteriseError, match="must both be positive"):
        ch.step_rule(ramp_ns, edge_ns)


def test_expected_edge_follows_the_load_or_the_input():
    """At the smallest load a slow input sets the output edge, at a large load the load does."""
    least = ch.SLOPES["tt"][0]
    assert ch.expected_transition("tt", 2.5, 0.001, 1) == pytest.approx(ch.SLEW_SHARE * 2.5)
    assert ch.expected_transition("tt", 0.0186, 0.3, 1) == pytest.approx(least * 0.3)
    assert ch.expected_transition("tt", 0.0186, 0.3 * 8, 8) == pytest.approx(least * 0.3)
    assert ch.expected_transition("ff", 0.0186, 0.3, 1) < ch.expected_transition("tt", 0.0186, 0.3, 1) < \
        ch.expected_transition("ss", 0.0186, 0.3, 1)


def test_unknown_process_fails():
    with pytest.raises(ch.CharacteriseError, match="no output slope for process 'xx'"):
        ch.expected_transition("xx", 0.1, 0.1, 1)
    with pytest.raises(ch.CharacteriseError, match="no output slope for process 'xx'"):
        ch.hold("xx", 0.1, 1)


def test_hold_grows_with_the_load_and_the_corner():
    assert ch.hold("tt", 0.001, 1) < ch.hold("tt", 0.3, 1)
    assert ch.hold("tt", 0.3 * 16, 16) == pytest.approx(ch.hold("tt", 0.3, 1))
    assert ch.hold("ff", 0.3, 1) < ch.hold("tt", 0.3, 1) < ch.hold("ss", 0.3, 1)


# ----------------------------------------------------------------------------
# Step error against the reference step, and the hold
# ----------------------------------------------------------------------------


def figures(value, exact, energy=1.0, exact_energy=1.0):
    point = {key: value for key in ch.TIMING}
    reference = {key: exact for key in ch.TIMING}
    for item, total in ((point, energy), (reference, exact_energy)):
        item.update({"rise_energy": total * 1e-12, "fall_energy": 0.0, "rise_window": 1e-9, "fall_window": 1e-9,
                     "rise_load": 0.0, "fall_load": 0.0, "rise_swing": 0.0, "fall_swing": 0.0})
    return ch.errors(point, reference, {"rise": 0.0, "fall": 0.0}, VDD)


@pytest.mark.parametrize("value, exact, missed", [
    (0.5049, 0.5, False),   # 0.98 % of a slow edge
    (0.5051, 0.5, True),    # 1.02 %
    (0.0109, 0.010, False), # 0.9 ps on a 10 ps edge, under the 1 ps floor
    (0.0111, 0.010, True),  # 1.1 ps
    (0.4951, 0.5, False),   # below the reference
    (0.4949, 0.5, True),
])
def test_timing_bound_is_one_percent_or_one_ps(value, exact, missed):
    assert bool(ch.misses(figures(value, exact))) == missed


@pytest.mark.parametrize("energy, missed", [(1.0199, False), (1.0201, True), (0.9801, False), (0.9799, True)])
def test_energy_bound_is_two_percent(energy, missed):
    assert ch.misses(figures(0.5, 0.5, energy, 1.0)) == (["energy"] if missed else [])


def test_worst_point_is_picked_in_either_order():
    small, large = (1, 2, figures(0.501, 0.5)), (3, 4, figures(0.504, 0.5))
    for rows in ([small, large], [large, small]):
        picked = ch.worst(rows)
        assert picked["cell_rise"][1:3] == (3, 4)


def test_study_prints_the_worst_point_of_each_figure():
    import io
    rows = [(0, 0, figures(0.0101, 0.010)), (len(ch.SLEWS) - 1, len(ch.LOADS), figures(0.504, 0.5))]
    out = io.StringIO()
    ch.print_step_study([("uvr_inv_x8", "typ_1p20V_25C", rows, {"rule": 10.0, "reference": 50.0, "fixed": 40.0})], out)
    text = out.getvalue()
    assert "2 points, 0 past the bound" in text and "(rule over 2 ps: 0.25)" in text
    assert "cell_rise        worst at 2.5074 ns and 2.4 pF: 0.504 against 0.5, 0.80 of the bound" in text


@pytest.fixture(scope="module")
def check_points(tmp_path_factory):
    """The study's three points of uvr_inv_x8 with the rule and at the reference step, at the
    typical and the fast corner."""
    from concurrent.futures import ThreadPoolExecutor
    folder = tmp_path_factory.mktemp("step")
    cell = ch.Cell("uvr_inv_x8", built("build/extracted/uvr_inv_x8.spice"))
    rows = {}
    with ThreadPoolExecutor(max_workers=spice.worker_count()) as pool:
        for name in ch.STUDY_CORNERS:
            rows[name] = ch.compare_points(cell, ch.corner_named(name), folder / name, ch.CHECK_POINTS, pool)
    return rows


@pytest.mark.parametrize("corner", ch.STUDY_CORNERS)
def test_step_rule_is_within_its_bound(check_points, corner):
    """The fastest point, the slowest input with the smallest load, and the largest point."""
    rows = check_points[corner]
    assert sorted((n, m) for n, m, _ in rows) == sorted(ch.CHECK_POINTS)
    for n, m, found in rows:
        assert not ch.misses(found), (n, m, {key: found[key] for key in ch.misses(found)})


@pytest.mark.parametrize("share, settles", [(ch.HOLD_SHARE, True), (0.6, False)])
def test_hold_lets_the_largest_load_settle(tmp_path, monkeypatch, share, settles):
    """uvr_inv_x1 at the slow corner, the fastest input and the largest load: the output must
    settle within the hold, and a hold cut to 0.6 of the expected edge must fail the settle check."""
    monkeypatch.setattr(ch, "HOLD_SHARE", share)
    cell = ch.Cell("uvr_inv_x1", built("build/extracted/uvr_inv_x1.spice"))
    arc = cell.arcs[0]
    job = lambda: ch.timing_job(cell, ch.corner_named("slow_1p08V_125C"), arc, arc.sides[0], ch.SLEWS[:1], tmp_path,
                                loads=[cell.loads()[-1]])
    if settles:
        assert job()[0][0]["rise_transition"] > 0
    else:
        with pytest.raises(ch.CharacteriseError, match="has not settled"):
            job()


def test_energy_does_not_follow_the_hold(tmp_path, monkeypatch):
    """uvr_buf_x4 at the slow corner, the fastest input and the largest load, where the output
    is least settled at the end of the hold: twice the hold moves rise and fall energy by under 1 %."""
    cell = ch.Cell("uvr_buf_x4", built("build/extracted/uvr_buf_x4.spice"))
    arc = cell.arcs[0]
    corner = ch.corner_named("slow_1p08V_125C")
    leakage = ch.leakage_by_edge(cell, corner, tmp_path / "leakage")
    energies = []
    for share in (ch.HOLD_SHARE, 2 * ch.HOLD_SHARE):
        monkeypatch.setattr(ch, "HOLD_SHARE", share)
        point = ch.timing_job(cell, corner, arc, arc.sides[0], ch.SLEWS[:1], tmp_path / str(share), loads=[cell.loads()[-1]])[0][0]
        energies.append([ch.internal_energy(point[edge + "_energy"], leakage[edge] * 1e-12, point[edge + "_window"],
                                            point[edge + "_load"], corner["vdd"], point[edge + "_swing"]) for edge in ("rise", "fall")])
    for short, long in zip(*energies):
        assert short == pytest.approx(long, rel=0.01)


def test_specify_delays_are_the_stated_table_entries():
    library = verilog.read_liberty(built("build/lib/uvring_typ_1p20V_25C.lib"))
    text = built("build/verilog/uvr_inv_x1.v").read_text()
    found = re.findall(r"\((\w+) => (\w+)\) = \(([0-9.]+), ([0-9.]+)\);", text)
    assert found
    for pin, output, rise, fall in verilog.delays(library, "uvr_inv_x1", ch.SPECIFY_POINT):
        assert (pin, output, "%.4f" % rise, "%.4f" % fall) in found
    n, m = ch.SPECIFY_POINT
    assert "input transition %g ns and load %g pF" % (ch.SLEWS[n], ch.LOADS[m - 1]) in text


def test_garbled_liberty_fails(tmp_path):
    (tmp_path / "bad.lib").write_text("library (x) {\n  cell (uvr_inv_x1) {\n    area : 1;\n")
    with pytest.raises(verilog.VerilogError, match="unbalanced braces"):
        verilog.read_liberty(tmp_path / "bad.lib")
