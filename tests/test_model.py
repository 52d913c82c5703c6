# ----------------------------------------------------------------------------
# test_model.py    tests of the layout model
# ----------------------------------------------------------------------------

import subprocess
import sys

import pytest

from conftest import TOP
from uvring import model, tables


@pytest.fixture(scope="module")
def terms():
    return model.Terms()


# ----------------------------------------------------------------------------
# Terms
# ----------------------------------------------------------------------------


def test_terms_follow_the_kit_and_tables(terms):
    assert (terms.d, terms.s, terms.c, terms.L, terms.e) == (110, 110, 160, 130, 70)
    assert terms.pitch == 510
    assert terms.activ(1) == 810 and terms.activ(2) == 1320
    assert (terms.G0, terms.G1) == (400, 1080)
    assert terms.height == {"nmos": 1720, "pmos": 2360}
    assert terms.gap == {"nmos": 210, "pmos": 210}


@pytest.mark.parametrize("table, case", [
    ("hardening", "missing_row.csv"),
    ("hardening", "unparsed_value.csv"),
    ("template",  "no_such_table.csv"),
])
def test_missing_or_garbled_table_fails(cases, table, case):
    with pytest.raises(tables.TableError):
        model.Terms(**{table: getattr(tables, table)(cases / "tables" / case)})


# ----------------------------------------------------------------------------
# Picks at the bands' bounds
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("kind, W, style, fingers", [
    ("nmos", 800,  "finger", 1),
    ("nmos", 820,  "finger", 2),
    ("nmos", 1600, "finger", 2),
    ("nmos", 1620, "finger", 3),
    ("pmos", 1440, "single", 1),
    ("pmos", 1460, "tiled",  2),
    ("pmos", 2880, "tiled",  2),
    ("pmos", 2920, "tiled",  4),
])
def test_width_past_a_bound_adds_a_finger(terms, kind, W, style, fingers):
    form = model.pick(kind, W, terms)
    assert (form.style, form.N) == (style, fingers)


def test_finger_off_the_grid_is_not_legal(terms):
    """11.84 um in 15 fingers is 789.3 nm a finger, so 16 fingers of 740 nm are the pick."""
    assert not model.Form("nmos", "finger", 11840, 15).legal(terms)
    assert model.pick("nmos", 11840, terms).N == 16


@pytest.mark.parametrize("W", [0, -740])
def test_width_not_positive_fails(terms, W):
    with pytest.raises(model.ModelError, match="must be positive"):
        model.pick("nmos", W, terms)


def test_unknown_kind_fails(terms):
    with pytest.raises(model.ModelError, match="neither nmos nor pmos"):
        model.pick("nokit", 740, terms)


def test_no_legal_form_fails(terms):
    with pytest.raises(model.ModelError, match="no legal form"):
        model.optimum([model.Form("nmos", "finger", 1000, 1)], terms)


@pytest.mark.parametrize("kind, W", [("nmos", 5920), ("pmos", 8960), ("pmos", 1120)])
def test_pick_is_the_same_in_both_orders(terms, kind, W):
    forms = model.candidates(kind, W, terms)
    first, second = model.optimum(forms, terms), model.optimum(list(reversed(forms)), terms)
    assert (first.style, first.N) == (second.style, second.N)


def test_least_area_is_the_fewest_legal_fingers(terms):
    for cell, name, kind, W, _ in model.planned_devices():
        legal = [f for f in model.candidates(kind, W, terms) if f.legal(terms)]
        assert model.pick(kind, W, terms).N == min(f.N for f in legal), (cell, name)


# ----------------------------------------------------------------------------
# Analytic devices
# ----------------------------------------------------------------------------


def test_inv_x1_nmos_analytic(terms):
    """One finger of 0.74 um: 0.21 + 0.81 + 0.40 um long, ends of 0.07 + 0.16 + 0.11 um."""
    form = model.pick("nmos", 740, terms)
    figures = form.figures(terms)
    assert form.N == 1
    assert figures["area"] == pytest.approx((0.21 + 0.81 + 0.40) * 1.72)
    assert figures["ad"] == pytest.approx(0.34 * 0.74)
    assert figures["pd"] == pytest.approx(2 * (0.34 + 0.74))
    assert figures["as"] == pytest.approx(0.34 * 0.74)
    assert figures["ps"] == pytest.approx(2 * (0.34 + 0.74))


def test_two_fingers_analytic_tell_drain_from_source(terms):
    """Source, drain, source: the drain is one inner column of 0.38 um, the sources two ends."""
    figures = model.pick("nmos", 1480, terms).figures(terms)
    assert figures["ad"] == pytest.approx(0.38 * 0.74)
    assert figures["pd"] == pytest.approx(2 * (0.38 + 0.74))
    assert figures["as"] == pytest.approx(2 * 0.34 * 0.74)
    assert figures["ps"] == pytest.approx(4 * (0.34 + 0.74))
    assert figures["area"] == pytest.approx((0.21 + 1.32 + 0.21) * 1.72)


def test_tiles_analytic(terms):
    """Two tiles of two 1.12 um fingers and one 0.30 um column between them."""
    form = model.pick("pmos", 4480, terms)
    figures = form.figures(terms)
    assert (form.style, form.tiles) == ("tiled", 2)
    assert figures["area"] == pytest.approx((2 * (0.21 + 1.32 + 0.21) + 0.30) * 2.36)
    assert figures["ad"] == pytest.approx(2 * 0.38 * 1.12)
    assert figures["as"] == pytest.approx(4 * 0.34 * 1.12)


def test_paper_n_star_of_the_x1_devices(terms):
    """Equation 6 with G1 = 1.08, G0 = 0.40 and d + L + s + c = 0.51 um."""
    assert model.n_star("nmos", 740, terms) == pytest.approx(1.03, abs=0.005)
    assert model.n_star("pmos", 1120, terms) == pytest.approx(1.27, abs=0.005)


# ----------------------------------------------------------------------------
# Table of the planned devices
# ----------------------------------------------------------------------------


def test_table_lists_every_planned_device():
    result = subprocess.run([sys.executable, "-m", "uvring.model"], cwd=TOP, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    rows = result.stdout.splitlines()[2:]
    assert len(rows) == sum(len(devices) for devices in model.PLAN.values())
    assert {row.split()[0] for row in rows} == set(model.PLAN)


def test_document_table_is_the_model_output():
    result = subprocess.run([sys.executable, "-m", "uvring.model"], cwd=TOP, capture_output=True, text=True)
    printed = [row.split() for row in result.stdout.splitlines()[2:]]
    text = (TOP / "doc" / "layout_model.rst").read_text()
    documented = [line.split() for line in text.splitlines() if line.startswith("uvr_") and len(line.split()) == 14]
    assert documented == printed
