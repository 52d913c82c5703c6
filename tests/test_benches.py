# ----------------------------------------------------------------------------
# test_benches.py    tests of the filler bench's measurements
# ----------------------------------------------------------------------------

import re
import subprocess

import pytest

from conftest import TOP

BENCH = TOP / "benches" / "fill.sp"


def run_bench(tmp_path, cell_file, vdd="1.2", bench=BENCH):
    """The bench as signoff runs it: the cell included and {vdd} set."""
    lines = bench.read_text().splitlines()
    deck = [lines[0], ".param vdd=%s" % vdd]
    if cell_file is not None:
        deck.append(".include %s" % cell_file)
    deck += lines[1:]
    (tmp_path / "deck.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    return result, {name: float(value) for name, value in figures.items()}


def test_known_rails_measure_exactly(tmp_path, cases):
    result, figures = run_bench(tmp_path, cases / "bench" / "known_rails.sp")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["i_rail_pa"] == pytest.approx(1.0, rel=1e-3)
    assert figures["c_rail_ff"] == pytest.approx(1.0, rel=1e-3)


def test_rail_current_follows_the_supply(tmp_path, cases):
    _, figures = run_bench(tmp_path, cases / "bench" / "known_rails.sp", vdd="2.4")
    assert figures["i_rail_pa"] == pytest.approx(2.0, rel=1e-3)
    assert figures["c_rail_ff"] == pytest.approx(1.0, rel=1e-3)


def test_missing_cell_gives_no_figures(tmp_path):
    result, figures = run_bench(tmp_path, None)
    assert result.returncode != 0
    assert figures == {}
    assert "unknown subckt" in result.stdout + result.stderr


# ----------------------------------------------------------------------------
# Tie-high bench
# ----------------------------------------------------------------------------

TIE = TOP / "benches" / "tiehi.sp"


def test_tie_drop_of_a_known_resistor(tmp_path, cases):
    """1 uA through 1 kOhm from VDD: 1 mV at any supply."""
    result, figures = run_bench(tmp_path, cases / "bench" / "known_tie.sp", bench=TIE)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["hi_drop_mv"] == pytest.approx(1.0, rel=1e-3)
    _, figures = run_bench(tmp_path, cases / "bench" / "known_tie.sp", vdd="1.08", bench=TIE)
    assert figures["hi_drop_mv"] == pytest.approx(1.0, rel=1e-3)


def test_tie_bench_without_the_cell_gives_no_figure(tmp_path):
    result, figures = run_bench(tmp_path, None, bench=TIE)
    assert result.returncode != 0
    assert figures == {}
