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
    assert found.status == "always passes"
    assert found.value is None
    assert found.low == RAMP
    assert [passed for _, passed in found.trials] == [True, True]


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


def test_each_trial_runs_in_its_own_folder(tmp_path):
    found = run(tmp_path, "late_data", "setup", True, 20e-12)
    folders = sorted(path.parent.name for path in tmp_path.glob("trial*/run.sp"))
    assert folders == ["trial%02d" % (k + 1) for k in range(len(found.trials))]
    assert (tmp_path / "trial01" / ".spiceinit").read_text().startswith("set num_threads=1\n")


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

def threshold_search(monkeypatch, folder, threshold, start=0.0):
    """The search against a stand-in run that passes from threshold up, without ngspice."""
    monkeypatch.setattr(spice, "run_ngspice", lambda where, deck, usage=None:
                        "constraint: captured %g\n" % (VDD if float(deck) >= threshold else 0.0))
    return constraint.search(repr, constraint.captured(constraint.Check("setup", True), VDD), start, folder)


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


def test_widest_bracket_fits_the_steps():
    """Two ends, every widening and the bisection of the widest bracket fit within STEPS."""
    widest = 2 * constraint.SPAN * constraint.WIDEN ** constraint.WIDENINGS
    bisections = math.ceil(math.log2(widest / constraint.TOLERANCE))
    assert 2 + constraint.WIDENINGS + bisections <= constraint.STEPS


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
