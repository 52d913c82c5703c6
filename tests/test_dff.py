# ----------------------------------------------------------------------------
# test_dff.py    write and pulse benches of the hardened flip-flop
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess

import pytest

from conftest import TOP, built
from uvring import spice

BENCH = TOP / "benches" / "dff_write.sp"
PULSE = TOP / "benches" / "dff_pulse.sp"
CASES = TOP / "tests" / "cases" / "bench"


def transistor_netlist(cdl, out):
    """The schematic as ngspice reads it: the kit's MOS are subcircuits."""
    lines = []
    for line in cdl.read_text().splitlines():
        if line.startswith("M"):
            line = "X" + line.replace(" m=1", "")
        lines.append(line.replace("*.PININFO", "*PININFO"))
    out.write_text("\n".join(lines) + "\n")
    return out


def run_bench(folder, cell_file, corner=None, vdd=1.2, share=1.0, bench=BENCH, params=None):
    """The bench as signoff runs it: the cell included, {vdd} set and, with a corner, the kit's
    models; share scales the setups that the write bench takes from the Liberty, and params
    gives other values to the bench's named parameters."""
    lines = bench.read_text().splitlines()
    for name, value in (params or {}).items():
        lines = [".param %s = %s" % (name, value) if line.startswith(".param %s " % name) else line for line in lines]
    if share != 1.0:
        lines = [re.sub(r"(tsetup_(?:rise|fall)) = \{(.*)\}$", lambda m: "%s = {(%s) * %g}" % (m.group(1), m.group(2), share), line)
                 for line in lines]
    deck = [lines[0], ".param vdd=%g" % (corner["vdd"] if corner else vdd)]
    deck += spice.models(corner) if corner else []
    if cell_file is not None:
        deck.append(".include %s" % cell_file)
    deck += lines[1:]
    text = spice.run_ngspice(folder, "\n".join(deck) + "\n")
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def corner(name):
    return next(c for c in spice.corners() if c["name"] == name)


# ----------------------------------------------------------------------------
# The bench's measurement on stand-ins
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case", ["dff_known.sp", "dff_known_late.sp"])
def test_worst_droop_of_a_known_master(tmp_path, case):
    """One master node dips 10 % and another 5 %, in either window: the bench reports the 10 %."""
    figures = run_bench(tmp_path, CASES / case)
    assert figures["master_droop_pct"] == pytest.approx(10.0, abs=0.05)
    assert figures["q_high_pct"] == pytest.approx(100.0, abs=0.01)
    assert figures["q_low_pct"] == pytest.approx(0.0, abs=0.01)


def test_bench_without_the_cell_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        run_bench(tmp_path, None)


def bench_values(bench, params):
    """{vdd: {key: ns}}, as the bench's parameters, named by params {key: name}, choose them by
    the supply."""
    found = {}
    for key, name in params.items():
        line = next(line for line in bench.read_text().splitlines() if line.startswith(".param %s " % name))
        for vdd, value in re.findall(r"abs\(vdd-([0-9.]+)\) < 1e-3 \? ([0-9.]+)n", line):
            found.setdefault(float(vdd), {})[key] = float(value)
    return found


def test_bench_takes_each_corners_setup_from_the_liberty():
    """The setups of a rising and a falling D at the first point of the constraint grid, both
    transitions 0.0186 ns, the bench's 31 ps ramps, in the committed Liberty of each corner,
    rounded up to the whole ps."""
    import math
    from uvring import constraint
    setups = bench_values(BENCH, {"rise": "tsetup_rise", "fall": "tsetup_fall"})
    assert sorted(setups) == sorted(c["vdd"] for c in spice.corners())
    for c in spice.corners():
        path = TOP / "lib" / ("uvring_%s.lib" % c["name"])
        for edge, rising in (("rise", True), ("fall", False)):
            value = constraint.starting_value(path, "uvr_dff_x1", constraint.Check("setup", rising), (0, 0), None)
            assert value is not None, (c["name"], edge)
            assert setups[c["vdd"]][edge] == pytest.approx(math.ceil(value * 1e12 - 1e-6) / 1000, abs=1e-9), (c["name"], edge)


def test_pulse_bench_takes_each_corners_least_widths_from_the_liberty():
    """The least high and low pulses at the first point of the pulse table (clock transition
    0.0186 ns, the bench's 31 ps ramps) in the committed Liberty of each corner."""
    from uvring import constraint
    pulses = bench_values(PULSE, {"high": "thigh", "low": "tlow"})
    assert sorted(pulses) == sorted(c["vdd"] for c in spice.corners())
    for c in spice.corners():
        path = TOP / "lib" / ("uvring_%s.lib" % c["name"])
        for edge, rising in (("high", True), ("low", False)):
            value = constraint.starting_value(path, "uvr_dff_x1", constraint.Check("pulse width", rising), (0, 0), None)
            assert value is not None, (c["name"], edge)
            assert pulses[c["vdd"]][edge] == pytest.approx(value * 1e9, abs=1e-9), (c["name"], edge)


def test_pulse_bench_at_a_supply_of_no_corner_captures_nothing(tmp_path):
    """A supply that no corner has takes pulses of 1 ps, which capture nothing: both figures
    are 1000 and fail their rows."""
    figures = run_bench(tmp_path, built("build/extracted/uvr_dff_x1.spice"), dict(corner("typ_1p20V_25C"), vdd=1.26), bench=PULSE)
    assert figures["high_pushout_pct"] == 1000 and figures["low_pushout_pct"] == 1000


def test_pulses_as_wide_as_the_reference_push_nothing_out(tmp_path):
    """The bench's measurement against itself: pulses of the reference's 2 ns give the
    reference's clock-to-Q, on the extracted cell at the typical corner."""
    figures = run_bench(tmp_path, built("build/extracted/uvr_dff_x1.spice"), corner("typ_1p20V_25C"), bench=PULSE,
                        params={"thigh": "2n", "tlow": "2n"})
    assert figures["high_pushout_pct"] == pytest.approx(0.0, abs=0.01)
    assert figures["low_pushout_pct"] == pytest.approx(0.0, abs=0.01)


def test_supply_of_no_corner_takes_d_after_the_edge_and_fails(tmp_path):
    netlist = transistor_netlist(TOP / "cells" / "uvr_dff_x1.cdl", tmp_path / "uvr_dff_x1.spice")
    figures = run_bench(tmp_path / "run", netlist, dict(corner("typ_1p20V_25C"), vdd=1.26))
    assert figures["q_low_pct"] > 90.0


def test_extracted_cell_with_d_a_fifth_later_than_its_setup_fails(tmp_path):
    """At four fifths of the Liberty's setups the master is still moving while the slave is
    written, on the extracted cell at the typical corner, so the setup figures are tight within
    a fifth; the sign-off's rows dff_write_* hold the cell at the setups themselves."""
    figures = run_bench(tmp_path, built("build/extracted/uvr_dff_x1.spice"), corner("typ_1p20V_25C"), share=0.8)
    assert figures["master_droop_pct"] > 10.0


# ----------------------------------------------------------------------------
# The schematic
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C"])
def test_schematic_is_written_and_holds_its_master(tmp_path, name):
    netlist = transistor_netlist(TOP / "cells" / "uvr_dff_x1.cdl", tmp_path / "uvr_dff_x1.spice")
    figures = run_bench(tmp_path / "run", netlist, corner(name))
    assert figures["master_droop_pct"] <= 10.0
    assert figures["q_high_pct"] >= 90.0
    assert figures["q_low_pct"] <= 10.0


def test_x1_throughout_is_never_written(tmp_path):
    """The planted fault, on a copy: with every device at x1 the master keeps its first value."""
    copy = tmp_path / "tree"
    (copy / "cells").mkdir(parents=True)
    shutil.copy(TOP / "cells" / "uvr_dff_x1.cdl", copy / "cells")
    patch = subprocess.run(["patch", "-p1", "-i", str(TOP / "tests" / "faults" / "dff_x1_throughout.patch")],
                           cwd=copy, capture_output=True, text=True)
    assert patch.returncode == 0, patch.stdout + patch.stderr
    netlist = transistor_netlist(copy / "cells" / "uvr_dff_x1.cdl", tmp_path / "uvr_dff_x1.spice")
    figures = run_bench(tmp_path / "run", netlist, corner("slow_1p08V_125C"))
    assert figures["q_high_pct"] < 10.0
    assert figures["master_droop_pct"] > 90.0


# ----------------------------------------------------------------------------
# The layout
# ----------------------------------------------------------------------------

FOLDER = TOP / "build" / "dff"


@pytest.fixture(scope="module")
def layout():
    """The flip-flop as make gds builds it for the library."""
    FOLDER.mkdir(parents=True, exist_ok=True)
    return built("build/gds/uvr_dff_x1.gds")


def run_deck(layout, pairs=None):
    options = ["-rd", "pairs=%s" % pairs] if pairs else []
    return subprocess.run(["klayout", "-b", "-r", str(TOP / "decks" / "hardening.drc"), "-rd", "input=%s" % layout,
                           "-rd", "cell=uvr_dff_x1", "-rd", "report=%s" % (FOLDER / "uvr_dff_x1.lyrdb"), "-rd", "figures=0"] + options,
                          cwd=TOP, capture_output=True, text=True, timeout=600)


def test_layout_is_clean_in_the_hardening_deck(layout):
    """Every rule and the spacing of the latch pairs of tech/pairs.csv, all six of each latch at least 3 um apart."""
    result = run_deck(layout)
    assert result.returncode == 0, result.stdout + result.stderr
    rules = dict(re.findall(r"^hardening: rule (\S+) (\d+)$", result.stdout, re.M))
    assert len(rules) == 8 and set(rules.values()) == {"0"}
    pairs = dict(re.findall(r"^hardening: figure pair\.(\w+\.\w+) ([0-9.]+)$", result.stdout, re.M))
    assert sorted(pairs) == ["%s%d.%s%d" % (latch, a, latch, b) for latch in "ms" for a in range(1, 5) for b in range(a + 1, 5)]
    assert min(float(value) for value in pairs.values()) >= 3.0


@pytest.mark.parametrize("case, marked", [("inside", False), ("outside", True), ("swapped", True)])
def test_pair_spacing_just_either_side_of_its_figure(layout, case, marked):
    """m1 and m3 stand 18.661 um apart: a row of 18.655 um holds, one of 18.665 um does not, in
    either order of the pair."""
    result = run_deck(layout, TOP / "tests" / "cases" / "dff" / ("pairs_%s.csv" % case))
    rules = dict(re.findall(r"^hardening: rule (\S+) (\d+)$", result.stdout, re.M))
    assert (rules["pair.spacing"] != "0") == marked, result.stdout + result.stderr
    assert re.search(r"^hardening: figure pair\.m[13]\.m[13] 18\.661$", result.stdout, re.M)
    assert result.returncode == (1 if marked else 0)


@pytest.mark.parametrize("case, words", [("unknown", "names node m9"), ("garbled", "header is not")])
def test_bad_pair_table_stops_the_deck(layout, case, words):
    result = run_deck(layout, TOP / "tests" / "cases" / "dff" / ("pairs_%s.csv" % case))
    assert result.returncode == 2
    assert words in result.stderr
