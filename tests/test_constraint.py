# ----------------------------------------------------------------------------
# test_constraint.py    tests of the setup, hold and pulse-width search
# ----------------------------------------------------------------------------

import math
from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import CASES
from uvring import constraint, spice

VDD  = 1.2
RAMP = 1e-12

# the stand-ins' resistors and capacitors, as their case files give them
LATE_DATA  = (10e3, 10e-15)
LATE_CLOCK = (15e3, 10e-15)
SLOW_SLAVE = (5e3, 10e-15)

# the simulated stand-ins cross within this of their analytic figures
SIMULATION = 0.1e-12


def line_delay(resistance, capacitance, ramp=RAMP):
    """50 % delay of an RC line driven by a linear ramp from 0 to 100 % in ramp seconds, from
    the ramp's 50 % point: ln 2 RC for a step."""
    tau = resistance * capacitance
    share = ramp / tau
    return tau * (math.log(2) + math.log(math.expm1(share) / share)) - ramp / 2


def stand_in(name):
    return [".include %s" % (CASES / "constraint" / ("%s.spice" % name)), "xdut d clk q vdd vss %s" % name]


def run(folder, name, kind, rising, start):
    check = constraint.Check(kind, rising)
    return constraint.search_check(check, stand_in(name), VDD, start, folder, RAMP, RAMP)


def assert_found(found, analytic):
    """The least passing value tried lies at most TOLERANCE above the analytic figure, and the
    last failing one below it."""
    assert found.status == "found" and found.status in constraint.STATUS
    assert found.high - found.low <= constraint.TOLERANCE
    assert analytic - SIMULATION <= found.value <= analytic + constraint.TOLERANCE + SIMULATION
    assert found.low <= analytic + SIMULATION
    assert len(found.trials) <= constraint.STEPS


def assert_widened_once(found, below):
    """Both first ends lay on one side of the figure, so the bracket moved once. Below it, the
    low end fails, the high end fails and moves up to pass; above it, the low end passes and
    moves down to fail, and the old low end becomes the high end without a trial."""
    assert found.widenings == 1
    verdicts = [passed for _, passed in found.trials]
    if below:
        assert verdicts[:3] == [False, False, True]
    else:
        assert verdicts[:2] == [True, False]


# ----------------------------------------------------------------------------
# Stand-ins whose constraints are known
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("rising", [True, False], ids=["rising", "falling"])
@pytest.mark.parametrize("start", [20e-12, 130e-12], ids=["below", "above"])
def test_setup_is_the_data_line_delay(tmp_path, rising, start):
    """Data late by the line's delay must change that long before the clock edge."""
    analytic = line_delay(*LATE_DATA)
    assert not abs(start - analytic) < constraint.SPAN
    found = run(tmp_path, "late_data", "setup", rising, start)
    assert_widened_once(found, start < analytic)
    assert_found(found, analytic)


@pytest.mark.parametrize("rising", [True, False], ids=["rising", "falling"])
@pytest.mark.parametrize("start", [40e-12, 170e-12], ids=["below", "above"])
def test_hold_is_the_clock_line_delay(tmp_path, rising, start):
    """A clock late by the line's delay samples that long after its edge, so the old data must
    stay until then."""
    analytic = line_delay(*LATE_CLOCK)
    assert not abs(start - analytic) < constraint.SPAN
    found = run(tmp_path, "late_clock", "hold", rising, start)
    assert_widened_once(found, start < analytic)
    assert_found(found, analytic)


def test_setup_and_hold_of_a_late_clock_are_opposite(tmp_path):
    found = run(tmp_path, "late_clock", "setup", True, 0.0)
    assert_found(found, -line_delay(*LATE_CLOCK))


def test_high_pulse_is_the_slave_charge(tmp_path):
    """The slave charges through R into C while CLK is high and must pass half the supply:
    ln 2 RC, whatever the ramp, since the switch turns at the 50 % points."""
    resistance, capacitance = SLOW_SLAVE
    found = run(tmp_path, "slow_slave", "pulse width", True, 100e-12)
    assert_widened_once(found, False)
    assert_found(found, math.log(2) * resistance * capacitance)


def test_low_pulse_as_short_as_its_ramp_passes(tmp_path):
    """The ideal master takes D in any low pulse, down to a triangle as wide as its ramp."""
    found = run(tmp_path, "slow_slave", "pulse width", False, 100e-12)
    assert found.status == "at the least"
    assert found.value == found.low == RAMP
    assert found.trials == [(75e-12, True), (RAMP, True)]


def test_data_that_reaches_nothing_never_passes(tmp_path):
    found = run(tmp_path, "open_data", "setup", True, 50e-12)
    assert found.status == "never passes"
    assert found.value is None
    assert len(found.trials) == 2 + constraint.WIDENINGS
    assert found.widenings == constraint.WIDENINGS
    assert not any(passed for _, passed in found.trials)


def test_output_held_high_always_passes(tmp_path):
    found = run(tmp_path, "stuck_high", "setup", True, 50e-12)
    assert found.status == "always passes"
    assert found.value is None
    assert len(found.trials) == 1 + constraint.WIDENINGS
    assert all(passed for _, passed in found.trials)


def test_search_out_of_steps_is_undecided(tmp_path, monkeypatch):
    monkeypatch.setattr(constraint, "STEPS", 8)
    found = run(tmp_path, "late_data", "setup", True, 20e-12)
    assert found.status == "undecided"
    assert found.value is None
    assert len(found.trials) == 8
    assert found.high - found.low > constraint.TOLERANCE


def test_searches_side_by_side_in_a_pool_agree(tmp_path):
    """Searches in a worker pool, as the characteriser runs them, find what one alone finds."""
    alone = run(tmp_path / "alone", "late_data", "setup", True, 20e-12)
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(run, tmp_path / ("pool%d" % k), "late_data", "setup", True, 20e-12) for k in range(2)]
        together = [job.result() for job in jobs]
    assert [found.trials for found in together] == [alone.trials, alone.trials]


def test_each_run_has_its_own_folder_and_the_first_bracket_one_run(tmp_path):
    """Both ends of the first bracket run in one ngspice process, every later trial in its own."""
    found = run(tmp_path, "late_data", "setup", True, 20e-12)
    folders = sorted(path.parent.name for path in tmp_path.glob("run*/run.sp"))
    assert folders == ["run%02d" % (k + 1) for k in range(len(found.trials) - 1)]
    assert (tmp_path / "run01" / "run.sp").read_text().count("\ntran ") == 2
    assert (tmp_path / "run01" / ".spiceinit").read_text().startswith("set num_threads=1\n")


# ----------------------------------------------------------------------------
# Judges
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text, words", [
    ("", "printed 0 captured values"),
    ("ngspice-45 done\n", "printed 0 captured values"),
    ("constraint: captured \n", "printed 0 captured values"),
    ("constraint: captured 1.2\nconstraint: captured 1.2\n", "printed 2 captured values"),
    ("constraint: captured 1.2abc\n", "not understood"),
    ("constraint: captured nan\n", "captured value is nan"),
])
@pytest.mark.parametrize("rising", [True, False], ids=["rising", "falling"])
def test_garbled_or_missing_result_is_no_pass(text, words, rising):
    judge = constraint.captured(constraint.Check("setup", rising), VDD)
    with pytest.raises(constraint.ConstraintError, match=words):
        judge(text, "run")


def test_trial_that_measures_nothing_fails(tmp_path):
    check = constraint.Check("setup", True)
    deck_of = lambda value: constraint.bench(check, value, stand_in("late_data"), VDD, RAMP, RAMP).replace("v(q)", "v(nothing)")
    with pytest.raises(constraint.ConstraintError, match="printed 0 captured values"):
        constraint.search(deck_of, constraint.captured(check, VDD), 50e-12, tmp_path)


def test_aborted_transient_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run_ngspice", lambda folder, deck, usage=None:
                        "doAnalyses: TRAN:  Timestep too small\nsimulation(s) aborted\nconstraint: captured 1.2\n")
    with pytest.raises(constraint.ConstraintError, match="aborted the transient"):
        constraint.search(str, constraint.captured(constraint.Check("setup", True), VDD), 0.0, tmp_path)


def test_judge_without_a_verdict_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run_ngspice", lambda folder, deck, usage=None: "constraint: captured 1.2\n")
    with pytest.raises(constraint.ConstraintError, match="neither a pass nor a fail"):
        constraint.search(str, lambda text, folder: None, 0.0, tmp_path)


def test_unknown_kind_fails():
    with pytest.raises(constraint.ConstraintError, match="no check of kind 'recovery'"):
        constraint.Check("recovery", True)


# ----------------------------------------------------------------------------
# Bounds of the search
# ----------------------------------------------------------------------------

def threshold_search(monkeypatch, folder, threshold, start=0.0, committed=False):
    """The search against a stand-in run that passes from threshold up, without ngspice."""
    monkeypatch.setattr(spice, "run_ngspice", lambda where, deck, usage=None:
                        "constraint: captured %g\n" % (VDD if float(deck) >= threshold else 0.0))
    return constraint.search(repr, constraint.captured(constraint.Check("setup", True), VDD), start, folder, committed=committed)


def test_every_threshold_is_found_within_the_steps(tmp_path, monkeypatch):
    """Thresholds across and beyond the widest bracket: each is found to TOLERANCE within STEPS
    trials, or reported after exactly the widenings."""
    statuses = set()
    for k in range(-300, 301):
        threshold = k * 7.3e-12
        found = threshold_search(monkeypatch, tmp_path, threshold)
        statuses.add(found.status)
        assert found.widenings <= constraint.WIDENINGS
        assert len(found.trials) <= constraint.STEPS
        assert len({value for value, _ in found.trials}) == len(found.trials)
        if found.status == "found":
            assert found.low < threshold <= found.high
            assert found.high - found.low <= constraint.TOLERANCE
        elif found.status == "never passes":
            assert len(found.trials) == 2 + constraint.WIDENINGS
            assert threshold > found.high
        else:
            assert found.status == "always passes"
            assert len(found.trials) == 1 + constraint.WIDENINGS
            assert threshold <= found.low
    assert statuses == {"found", "never passes", "always passes"}


@pytest.mark.parametrize("shift", [0.0, 0.4e-12, -0.4e-12, 1.2e-12, -1.2e-12, 30e-12, -30e-12, 2000e-12, -2000e-12],
                         ids=["same", "within_above", "within_below", "just_above", "just_below", "above", "below", "far_above", "far_below"])
def test_search_from_a_committed_value(tmp_path, monkeypatch, shift):
    """A cell whose limit lies within the tolerance below the committed value takes two trials;
    one whose limit moved searches from the committed value as from any start, and one moved
    past the widest bracket is reported."""
    committed = 137e-12
    threshold = committed - 0.5e-12 + shift
    found = threshold_search(monkeypatch, tmp_path, threshold, committed, True)
    assert len(found.trials) <= constraint.STEPS
    if abs(shift) < 0.5e-12:
        assert found.status == "found" and found.value == committed
        assert [passed for _, passed in found.trials] == [False, True]
    elif abs(shift) < 1000e-12:
        assert found.status == "found" and found.low < threshold <= found.high
        assert found.high - found.low <= constraint.TOLERANCE
    else:
        assert found.status == ("never passes" if shift > 0 else "always passes")


@pytest.mark.parametrize("ramp", [1e-12, 5e-9], ids=["fast", "slower_than_the_grid"])
def test_widest_bracket_fits_the_steps(ramp):
    """The committed bracket's two ends, the first bracket's two, every widening and the
    bisection of the widest bracket fit within STEPS, at a ramp slower than any of the grid's
    (4.18 ns)."""
    widest = 2 * constraint.span(ramp, ramp) * constraint.WIDEN ** constraint.WIDENINGS
    bisections = math.ceil(math.log2(widest / constraint.TOLERANCE))
    assert 2 + 2 + constraint.WIDENINGS + bisections <= constraint.STEPS


@pytest.mark.parametrize("data_ramp, clock_ramp, half", [
    (1e-12, 1e-12, constraint.SPAN),
    (0.9 * constraint.SPAN / constraint.SPAN_SHARE, 1e-12, constraint.SPAN),
    (1e-12, 1.1 * constraint.SPAN / constraint.SPAN_SHARE, 1.1 * constraint.SPAN),
    (1.1 * constraint.SPAN / constraint.SPAN_SHARE, 1e-12, 1.1 * constraint.SPAN),
])
def test_span_follows_the_slower_ramp_above_its_least(data_ramp, clock_ramp, half):
    assert constraint.span(data_ramp, clock_ramp) == pytest.approx(half, rel=1e-12)


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

CHECKS = [("setup", True), ("setup", False), ("hold", True), ("hold", False), ("pulse width", True), ("pulse width", False)]


@pytest.mark.parametrize("kind, rising", CHECKS)
def test_bench_places_the_edges_by_the_definitions(kind, rising):
    """Setup: clock edge less data edge. Hold: data edge less clock edge. Pulse width: the
    pulse's second edge less its first. The first clock pulse takes the opposite of the
    intended value, and the reading follows every edge."""
    check = constraint.Check(kind, rising)
    least = check.least(RAMP) or -2e-9
    for value in [least, 0.25e-12 + least, 69.3e-12, 1.5e-9] + ([-69.3e-12, -1.5e-9] if kind != "pulse width" else []):
        data_start, data, clock_start, clock, reading = constraint.timing(check, value, RAMP, RAMP)
        data, clock = [edge[:2] for edge in data], [edge[:2] for edge in clock]
        if kind == "setup":
            assert clock[-1][0] - data[-1][0] == pytest.approx(value, abs=1e-18)
        elif kind == "hold":
            assert data[-1][0] - clock[-1][0] == pytest.approx(value, abs=1e-18)
            assert data[0][0] < min(data[-1][0], clock[-1][0]) and data[0][1] != data_start
        else:
            assert clock[-1][0] - clock[-2][0] == pytest.approx(value, abs=1e-18)
            assert clock[-1][1] != clock[-2][1] and clock[-2][1] == (1 if rising else 0)
        assert reading == pytest.approx(clock[-1][0] + constraint.AFTER, abs=1e-18)
        assert data_start != check.intended_high
        constraint.bench(check, value, stand_in("late_data"), VDD, RAMP, RAMP)


@pytest.mark.parametrize("kind, rising", CHECKS)
def test_only_the_checked_edges_take_the_bench_ramps(kind, rising):
    """The first clock pulse and a preparing data edge take PREPARE; the checked edges the
    bench's own ramps, which here are slower and unequal."""
    data_ramp, clock_ramp = 400e-12, 900e-12
    check = constraint.Check(kind, rising)
    _, data, _, clock, _ = constraint.timing(check, 1.1e-9, data_ramp, clock_ramp)
    prepared = clock[:-2 if kind == "pulse width" else -1]
    assert [ramp for _, _, ramp in prepared] == [constraint.PREPARE] * len(prepared)
    assert [ramp for _, _, ramp in clock[len(prepared):]] == [clock_ramp] * (len(clock) - len(prepared))
    if kind == "pulse width":
        assert [ramp for _, _, ramp in data] == [constraint.PREPARE]
    else:
        assert data[-1][2] == data_ramp and all(ramp == constraint.PREPARE for _, _, ramp in data[:-1])


@pytest.mark.parametrize("data_ramp, clock_ramp, step", [
    (1e-12, 1e-12, constraint.STEP_LEAST),
    (0.9 * constraint.STEP_LEAST * constraint.STEP_SHARE, 1e-12, constraint.STEP_LEAST),
    (1e-12, 1.1 * constraint.STEP_LEAST * constraint.STEP_SHARE, 1.1 * constraint.STEP_LEAST),
    (1.1 * constraint.STEP_LEAST * constraint.STEP_SHARE, 1e-12, 1.1 * constraint.STEP_LEAST),
    (0.9 * constraint.STEP_MOST * constraint.STEP_SHARE, 1e-12, 0.9 * constraint.STEP_MOST),
    (1e-12, 1.1 * constraint.STEP_MOST * constraint.STEP_SHARE, constraint.STEP_MOST),
])
def test_step_follows_the_slower_ramp_within_its_bounds(data_ramp, clock_ramp, step):
    assert constraint.trial_step(data_ramp, clock_ramp) == pytest.approx(step, rel=1e-12)


@pytest.mark.parametrize("data_ramp, clock_ramp", [(0.0, 1e-12), (1e-12, -1e-12)])
def test_step_of_a_ramp_not_above_zero_fails(data_ramp, clock_ramp):
    with pytest.raises(constraint.ConstraintError, match="above zero"):
        constraint.trial_step(data_ramp, clock_ramp)


def test_trials_of_different_corners_share_no_run():
    """A high pulse as short as its ramp has one corner fewer than a longer one."""
    check = constraint.Check("pulse width", True)
    with pytest.raises(constraint.ConstraintError, match="cannot share a run"):
        constraint.batch(check, [RAMP, 50e-12], stand_in("slow_slave"), VDD, RAMP, RAMP)
    deck = constraint.batch(check, [20e-12, 50e-12], stand_in("slow_slave"), VDD, RAMP, RAMP)
    assert deck.count("\nreset\n") == 1 and deck.count("\ntran ") == 2


def test_batch_of_a_pulse_as_short_as_its_ramp_runs_one_trial_a_process(tmp_path):
    check = constraint.Check("pulse width", False)
    deck_of = lambda value: constraint.bench(check, value, stand_in("slow_slave"), VDD, RAMP, RAMP)
    batch_of = lambda values: constraint.batch(check, values, stand_in("slow_slave"), VDD, RAMP, RAMP)
    trials = constraint.Trials(deck_of, tmp_path, batch_of=batch_of)
    texts = trials.run([RAMP, 50e-12])
    assert trials.runs == 2 and [trials.where(value).name for value in (RAMP, 50e-12)] == ["run01", "run02"]
    assert all(constraint.captured(check, VDD)(text, "run") for text in texts)


def test_aborted_batch_runs_again_one_trial_a_process(tmp_path, monkeypatch):
    calls = []

    def run(folder, deck, usage=None):
        calls.append(deck.count("\ntran "))
        if len(calls) == 1:
            return "constraint: trial 0\nconstraint: captured 1.2\ntran simulation(s) aborted\n"
        return "constraint: trial 0\nconstraint: captured 0\n"
    monkeypatch.setattr(spice, "run_ngspice", run)
    check = constraint.Check("setup", True)
    deck_of = lambda value: constraint.bench(check, value, ["* flip-flop"], VDD, RAMP, RAMP)
    batch_of = lambda values: constraint.batch(check, values, ["* flip-flop"], VDD, RAMP, RAMP)
    texts = constraint.Trials(deck_of, tmp_path, batch_of=batch_of).run([10e-12, 20e-12])
    assert calls == [2, 1, 1]
    assert texts == ["constraint: trial 0\nconstraint: captured 0\n"] * 2


@pytest.mark.parametrize("text, words", [
    ("", r"printed trials \[\], 2 expected"),
    ("constraint: trial 0\nconstraint: captured 1.2\n", r"printed trials \['0'\], 2 expected"),
    ("constraint: trial 1\nconstraint: trial 0\n", r"printed trials \['1', '0'\], 2 expected"),
    ("constraint: trial 0\nconstraint: trial 1\nconstraint: trial 2\n", r"printed trials \['0', '1', '2'\], 2 expected"),
])
def test_batch_output_of_missing_or_garbled_trials_fails(text, words):
    with pytest.raises(constraint.ConstraintError, match=words):
        constraint.trial_texts(text, 2, "run01")


def test_batch_output_splits_at_each_trial():
    text = "head\nconstraint: trial 0\nconstraint: captured 1.2\nconstraint: trial 1\nconstraint: captured 0\n"
    assert constraint.trial_texts(text, 2, "run01") == ["constraint: trial 0\nconstraint: captured 1.2\n",
                                                         "constraint: trial 1\nconstraint: captured 0\n"]


def test_pulse_shorter_than_its_ramp_fails():
    with pytest.raises(constraint.ConstraintError, match="overlap"):
        constraint.bench(constraint.Check("pulse width", True), 0.5e-12, stand_in("slow_slave"), VDD, RAMP, RAMP)


# ----------------------------------------------------------------------------
# Starting values
# ----------------------------------------------------------------------------

LIBERTY = CASES / "constraint" / "dff.lib"


@pytest.mark.parametrize("kind, rising, point, value", [
    ("setup", True, (1, 0), 0.070e-9),
    ("setup", False, (0, 1), 0.065e-9),
    ("hold", True, (0, 0), -0.020e-9),
    ("pulse width", True, (1, 1), 0.130e-9),
])
def test_committed_value_starts_the_search(kind, rising, point, value):
    found = constraint.starting_value(LIBERTY, "stand_in_dff", constraint.Check(kind, rising), point, 1.0)
    assert found == pytest.approx(value, abs=1e-18)


@pytest.mark.parametrize("cell, kind, rising", [
    ("uvr_dff_x1", "setup", True),
    ("stand_in_dff", "hold", False),
    ("stand_in_dff", "pulse width", False),
])
def test_arc_not_in_the_library_gives_the_default(cell, kind, rising):
    assert constraint.starting_value(LIBERTY, cell, constraint.Check(kind, rising), (0, 0), 80e-12) == 80e-12


@pytest.mark.parametrize("path, cell, point, words", [
    (LIBERTY, "garbled_dff", (0, 1), "setup_rising rise_constraint of garbled_dff pin D not understood"),
    (LIBERTY, "garbled_dff", (1, 1), "setup_rising rise_constraint of garbled_dff pin D not understood"),
    (LIBERTY, "stand_in_dff", (2, 0), "not understood"),
    (CASES / "constraint" / "absent.lib", "stand_in_dff", (0, 0), "cannot read"),
])
def test_garbled_or_missing_library_fails(path, cell, point, words):
    with pytest.raises(constraint.ConstraintError, match=words):
        constraint.starting_value(path, cell, constraint.Check("setup", True), point, 80e-12)


# ----------------------------------------------------------------------------
# Nodes held after the clock edge
# ----------------------------------------------------------------------------

def held_text(least, most, order=("xdut.m1", "xdut.m2"), captured="1.2"):
    levels = {"xdut.m1": (least, most), "xdut.m2": ("0", "0")}
    return "constraint: captured %s\n" % captured + "".join("constraint: held %s from %s to %s\n" % ((node,) + levels[node]) for node in order)


@pytest.mark.parametrize("least, most, passed", [
    ("0", "0.1199", True),
    ("0", "0.1201", False),
    ("1.0801", "1.2", True),
    ("1.0799", "1.2", False),
    ("0", "1.2", False),
])
@pytest.mark.parametrize("order", [("xdut.m1", "xdut.m2"), ("xdut.m2", "xdut.m1")], ids=["in_order", "swapped"])
def test_held_node_stays_within_the_share_of_one_rail(least, most, passed, order):
    judge = constraint.held(constraint.captured(constraint.Check("setup", True), VDD), VDD, ["xdut.m1", "xdut.m2"], 0.10)
    assert judge(held_text(least, most, order), "run") is passed


def test_held_nodes_of_a_trial_that_does_not_capture_fail():
    judge = constraint.held(constraint.captured(constraint.Check("setup", True), VDD), VDD, ["xdut.m1", "xdut.m2"], 0.10)
    assert judge(held_text("0", "0", captured="0.0"), "run") is False


@pytest.mark.parametrize("text, words", [
    ("constraint: captured 1.2\n", "levels of no node, of xdut.m1, xdut.m2 expected"),
    ("constraint: captured 1.2\nconstraint: held xdut.m1 from 0 to 0\n", "levels of xdut.m1, of xdut.m1, xdut.m2 expected"),
    (held_text("0", "0") + "constraint: held xdut.m3 from 0 to 0\n", "levels of xdut.m1, xdut.m2, xdut.m3, of"),
    (held_text("0", "0") + "constraint: held xdut.m1 from 0 to 0\n", "node xdut.m1 twice"),
    (held_text("0", "abc"), "levels of xdut.m1 not understood"),
    (held_text("nan", "0"), "levels of xdut.m1 from nan to 0"),
])
def test_garbled_or_missing_held_levels_fail(text, words):
    judge = constraint.held(constraint.captured(constraint.Check("hold", False), VDD), VDD, ["xdut.m1", "xdut.m2"], 0.10)
    with pytest.raises(constraint.ConstraintError, match=words):
        judge(text, "run")


def test_bench_measures_each_held_node_from_the_last_rising_clock_edge():
    check = constraint.Check("pulse width", True)
    deck = constraint.bench(check, 300e-12, stand_in("slow_slave"), VDD, RAMP, RAMP, held=["xdut.m1"])
    _, _, _, clock, reading = constraint.timing(check, 300e-12, RAMP, RAMP)
    rise = [time for time, level, _ in clock if level == 1][-1]
    assert "meas tran held_least min v(xdut.m1) from=%.12g to=%.12g" % (rise, reading) in deck
    assert "meas tran held_most max v(xdut.m1) from=%.12g to=%.12g" % (rise, reading) in deck


# ----------------------------------------------------------------------------
# A reference clock-to-q given to the search
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("reference, fails", [(0.0, True), (0.999e-9 / 1.1, False), (1.001e-9 / 1.1, True)],
                         ids=["zero", "just_inside", "just_past"])
def test_given_reference_must_stay_below_the_reading_pushed_out(tmp_path, monkeypatch, reference, fails):
    """A reference whose pushed-out clock-to-q reaches the reading 1 ns after the clock edge fails."""
    monkeypatch.setattr(spice, "run_ngspice", lambda folder, deck, usage=None: "".join(
        "constraint: trial %d\nconstraint: captured 1.2\nconstraint: clock-to-q from 1e-09 to 1.05e-09\n" % k
        for k in range(deck.count("\ntran "))))
    check = constraint.Check("setup", True)
    run = lambda: constraint.search_pushed(check, ["* flip-flop"], VDD, 50e-12, tmp_path, RAMP, RAMP, 0.10, None,
                                           after=1e-9, committed=True, reference=reference)
    if fails:
        with pytest.raises(constraint.ConstraintError, match="must be above zero and pushed out stay below the reading"):
            run()
    else:
        assert run().reference == reference


def test_pushed_out_high_pulse_is_the_slave_charge(tmp_path):
    """After a wide pulse the slave crosses half the supply ln 2 RC after the clock edge, and a
    pulse shorter than that leaves it below half: the reference clock-to-q and the least pulse
    that pushes it out by at most a tenth are both ln 2 RC."""
    resistance, capacitance = SLOW_SLAVE
    analytic = math.log(2) * resistance * capacitance
    check = constraint.Check("pulse width", True)
    found = constraint.search_pushed(check, stand_in("slow_slave"), VDD, 100e-12, tmp_path, RAMP, RAMP, 0.10, 2e-9)
    assert found.reference == pytest.approx(analytic, abs=SIMULATION)
    assert_found(found, analytic)


def test_pushed_out_low_pulse_as_short_as_its_ramp_passes(tmp_path):
    """The ideal master takes D in any low pulse, and the slave then charges as after a wide
    one: the least is the ramp, and the bracket never goes below it."""
    check = constraint.Check("pulse width", False)
    found = constraint.search_pushed(check, stand_in("slow_slave"), VDD, 10e-12, tmp_path, RAMP, RAMP, 0.10, 2e-9)
    assert found.status == "at the least" and found.value == RAMP
    assert min(value for value, _ in found.trials) == RAMP


@pytest.mark.parametrize("start, committed, bracket", [
    (100e-12, False, (75e-12, 125e-12)), (10e-12, False, (RAMP, RAMP + 50e-12)),
    (100e-12, True, (99e-12, 100e-12)), (1e-12, True, (RAMP, 1e-12)),
])
def test_first_bracket_never_lies_below_the_least(start, committed, bracket):
    assert constraint.first_bracket(start, 25e-12, RAMP, committed) == pytest.approx(bracket, abs=1e-18)


@pytest.mark.parametrize("share", [None, 0.0, 0.5])
def test_held_share_outside_its_range_fails(share):
    with pytest.raises(constraint.ConstraintError, match="share of the supply above 0 and below 0.5"):
        constraint.held(constraint.captured(constraint.Check("setup", True), VDD), VDD, ["xdut.m1"], share)


def test_search_of_held_nodes_without_their_share_fails(tmp_path):
    with pytest.raises(constraint.ConstraintError, match="held nodes need the share"):
        constraint.search_pushed(constraint.Check("setup", True), ["* flip-flop"], VDD, 50e-12, tmp_path, RAMP, RAMP, 0.10, 1e-9,
                                 nodes=["xdut.m1"])
