# ----------------------------------------------------------------------------
# test_dff.py    write bench of the hardened flip-flop
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess

import pytest

from conftest import TOP
from uvring import spice

BENCH = TOP / "benches" / "dff_write.sp"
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


def run_bench(folder, cell_file, corner=None, vdd=1.2):
    """The bench as signoff runs it: the cell included, {vdd} set and, with a corner, the kit's models."""
    lines = BENCH.read_text().splitlines()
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
    """The flip-flop drawn by its recipe, and its LEF abstract."""
    import os
    from uvring import kit
    (FOLDER / "tmp").mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, KLAYOUT_PATH=str(kit.klayout_path()), TMPDIR=str(FOLDER / "tmp"))
    build = subprocess.run(["klayout", "-zz", "-r", str(TOP / "uvring" / "build.py"), "-rd", "cells_to_build=uvr_dff_x1",
                            "-rd", "out=%s" % (FOLDER / "gds")], cwd=TOP, capture_output=True, text=True, env=env, timeout=600)
    assert build.returncode == 0, build.stdout + build.stderr
    import sys
    lef = subprocess.run([sys.executable, "-m", "uvring.lef", "--gds", str(FOLDER / "gds"), "--out", str(FOLDER / "lef"), "uvr_dff_x1"],
                         cwd=TOP, capture_output=True, text=True, timeout=300)
    assert lef.returncode == 0, lef.stdout + lef.stderr
    return FOLDER / "gds" / "uvr_dff_x1.gds"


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


def test_layout_passes_the_kits_drc_and_lvs(layout):
    """The sign-off's drc, lvs, lef and original checks on the drawn cell, which is not in the
    library's list until its views exist."""
    result = subprocess.run(["signoff", "run", "tests/cases/dff/dff.toml", "--only", "drc,lvs,lef,original"],
                            cwd=TOP, capture_output=True, text=True, timeout=900)
    assert result.stdout.rstrip().splitlines()[-1].startswith("SIGNOFF PARTIAL"), result.stdout + result.stderr
    for check in ("drc", "lvs", "lef", "original"):
        assert re.search(r"^PASS\s+%s\b" % check, result.stdout, re.M), result.stdout
