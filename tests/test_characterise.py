# ----------------------------------------------------------------------------
# test_characterise.py    tests of the characteriser and the Verilog models
# ----------------------------------------------------------------------------

import math
import re

import pytest

from conftest import TOP, built
from uvring import characterise as ch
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


def test_supply_energy_of_an_rc_charge_is_c_v_squared():
    """C = 10 fF charged through 1 kOhm from VDD: the supply gives C V^2, half of it lost in R."""
    c, r = 10e-15, 1e3
    t = grid(200e-12, 0.01e-12)
    current = [-(VDD / r) * math.exp(-x / (r * c)) for x in t]
    supplied = ch.supply_energy(t, current, VDD, 0, t[-1])
    assert supplied == pytest.approx(c * VDD ** 2, rel=1e-3)
    assert ch.internal_energy(supplied, 0.0, t[-1], c, VDD, True) == pytest.approx(0, abs=1e-3 * c * VDD ** 2)
    assert ch.internal_energy(supplied, 0.0, t[-1], c, VDD, False) == pytest.approx(c * VDD ** 2, rel=1e-3)


def test_leakage_is_taken_off_over_the_window():
    assert ch.internal_energy(1e-15, 1e-9, 1e-6, 0, VDD, False) == pytest.approx(0, abs=1e-21)


# ----------------------------------------------------------------------------
# Bad inputs
# ----------------------------------------------------------------------------


def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(ch.CharacteriseError, match="no extracted netlist"):
        ch.Cell("uvr_inv_x1", tmp_path / "uvr_inv_x1.spice")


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
            ch.check_ends(waves, [(0.2, 5.0, 10.0)], "run")
    else:
        ch.check_ends(waves, [(0.2, 5.0, 10.0)], "run")


@pytest.mark.parametrize("left, fails", [(0.019 * VDD, False), (0.021 * VDD, True)])
def test_output_must_settle_within_two_percent(left, fails):
    """An inverting arc whose output falls to `left` volts, short of VSS, before the input falls."""
    arc = ch.arcs(["A"], {"Y": "!A"})[0]
    t = grid(4e-9, 1e-12)
    vin = [ramp(x, 0.2e-9, 0.3e-9, True) if x < 2e-9 else ramp(x, 2e-9, 2.1e-9, False) for x in t]
    vout = [max(left, ramp(x, 0.25e-9, 0.35e-9, False)) if x <= 2e-9 else ramp(x, 2.05e-9, 2.15e-9, True) for x in t]
    zero = [0.0] * len(t)
    times = (0.2e-9, 2e-9, t[-1])
    if fails:
        with pytest.raises(ch.CharacteriseError, match="has not settled to VSS"):
            ch.measure_point(t, vin, vout, zero, zero, VDD, arc, 1e-15, times, "run")
    else:
        point = ch.measure_point(t, vin, vout, zero, zero, VDD, arc, 1e-15, times, "run")
        assert point["cell_fall"] > 0 and point["cell_rise"] > 0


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


def test_step_is_within_its_bound(tmp_path):
    """The fastest grid point again at a fifth of the step: every figure within 2 % or 0.2 ps."""
    figures = ch.step_study("uvr_inv_x1", TOP / "build" / "extracted", tmp_path)
    for key, (first, second, difference) in figures.items():
        assert abs(difference) <= 0.02 or abs(first - second) <= 0.0002, key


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
