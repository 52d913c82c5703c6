# ----------------------------------------------------------------------------
# test_setup.py    tests of the Makefile, build driver, README and CI
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import TOP, built, unlabelled_inv_x1
from uvring import kit

SOURCES = ["Makefile", "uvring", "tech", "cells", "signoff"]
TABLES = ["tech/template.csv", "tech/hardening.csv"]


def copy_of_project(folder):
    for name in SOURCES:
        source = TOP / name
        if source.is_dir():
            shutil.copytree(source, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
        else:
            shutil.copy(source, folder / name)
    return folder


def make(folder, *targets, env=None):
    command = ["make", "--no-print-directory", "PYTHON_EXE=%s" % sys.executable] + list(targets)
    return subprocess.run(command, cwd=folder, capture_output=True, text=True, env=env, timeout=300)


def driver(folder, names, env):
    """The build driver, with a TMPDIR of its own for the kit's PCell library."""
    command = ["klayout", "-zz", "-r", str(TOP / "uvring" / "build.py"),
               "-rd", "cells_to_build=%s" % names, "-rd", "out=%s" % folder]
    tmp = Path(folder).parent / ("tmp-%s" % Path(folder).name)
    tmp.mkdir(exist_ok=True)
    return subprocess.run(command, capture_output=True, text=True, env=dict(env, TMPDIR=str(tmp)), timeout=300)


def kit_env(**changes):
    env = dict(os.environ, KLAYOUT_PATH=str(kit.klayout_path()))
    for key, value in changes.items():
        if value is None:
            env.pop(key, None)
        else:
            env[key] = value
    return env


# ----------------------------------------------------------------------------
# Makefile
# ----------------------------------------------------------------------------


def test_make_plans_a_whole_project(tmp_path):
    result = make(copy_of_project(tmp_path), "-n", "all")
    assert result.returncode == 0, result.stderr
    assert "uvring/build.py" in result.stdout


@pytest.mark.parametrize("table", TABLES)
def test_missing_table_stops_make_with_its_name(tmp_path, table):
    folder = copy_of_project(tmp_path)
    (folder / table).unlink()
    result = make(folder, "-n", "all")
    assert result.returncode != 0
    assert table in result.stderr


@pytest.mark.parametrize("target, variable, value, words", [
    ("kit",  "PDK_ROOT",  "",        "it must name the folder that holds ihp-sg13g2"),
    ("kit",  "PDK_ROOT",  "/nokit",  "no ihp-sg13g2 under PDK_ROOT (/nokit)"),
    ("flow", "FLOW_HOME", "",        "FLOW_HOME is not set; it must name the flow folder of OpenROAD-flow-scripts"),
    ("flow", "FLOW_HOME", "/noflow", "no Makefile under FLOW_HOME (/noflow)"),
])
def test_make_says_what_a_tool_folder_must_name(tmp_path, target, variable, value, words):
    result = make(copy_of_project(tmp_path), target, env=dict(os.environ, **{variable: value}))
    assert result.returncode != 0
    assert words in result.stderr


def test_failed_lef_leaves_make_out_of_date(tmp_path):
    """A cell whose LEF fails must not leave the site LEF, make's target, newer than the GDS."""
    folder = copy_of_project(tmp_path)
    unlabelled_inv_x1(folder / "build" / "gds")
    shutil.copy(built("build/gds/uvr_fill1.gds"), folder / "build" / "gds")

    # sources, then the GDS, then nothing else: only the LEF is out of date
    for path in folder.rglob("*"):
        os.utime(path, (1e9, 1e9))
    for path in (folder / "build" / "gds").iterdir():
        os.utime(path, (1e9 + 10, 1e9 + 10))

    first = make(folder, "lef")
    assert first.returncode != 0
    assert "Metal1 label" in first.stderr
    again = make(folder, "-n", "lef")
    assert "uvring.lef" in again.stdout


# ----------------------------------------------------------------------------
# Build driver
# ----------------------------------------------------------------------------


def test_unknown_cell_lists_the_cells(tmp_path):
    result = driver(tmp_path, "uvr_nosuch", env=kit_env())
    assert result.returncode == 1
    assert "no recipe for cell uvr_nosuch; the cells are uvr_buf_x4, uvr_clkbuf_x16, uvr_fill1, uvr_inv_x1, uvr_inv_x8, uvr_tiehi" in result.stderr


def test_failed_cell_writes_no_gds(tmp_path):
    result = driver(tmp_path, "uvr_fill1 uvr_nosuch", env=kit_env())
    assert result.returncode == 1
    assert list(tmp_path.iterdir()) == []


def test_missing_klayout_path_says_what_to_set(tmp_path):
    home = tmp_path / "home"
    home.mkdir()
    result = driver(tmp_path / "gds", "uvr_inv_x1", env=kit_env(KLAYOUT_PATH=None, HOME=str(home)))
    assert result.returncode == 1
    assert "KLAYOUT_PATH set to the kit's KLayout folder (%s)" % kit.klayout_path() in result.stderr
    assert not (tmp_path / "gds").exists()


# ----------------------------------------------------------------------------
# README and CI name every tool the tests call
# ----------------------------------------------------------------------------


def called_tools():
    tools = set()
    for path in (TOP / "tests").glob("*.py"):
        tools |= set(re.findall(r'(?:subprocess\.run\(|command = )\[\s*"([a-z][\w-]*)"', path.read_text()))
    return tools


def test_tests_call_the_expected_tools():
    assert {"make", "klayout", "ngspice", "openroad", "iverilog", "signoff"} <= called_tools()


@pytest.mark.parametrize("tool", sorted(called_tools()))
def test_readme_and_ci_name_every_tool(tool):
    readme = (TOP / "README.md").read_text()
    tools = readme[readme.index("## 2. Tools"):readme.index("## 3.")]
    assert "`%s`" % tool in tools
    ci = (TOP / ".ci" / "run").read_text()
    checked = re.search(r"for tool in ([\w -]+); do", ci).group(1).split()
    installed = re.findall(r"command -v (\S+) >/dev/null \|\| missing\+=", ci)
    assert tool in checked + installed


# ----------------------------------------------------------------------------
# Cell lists kept in several places agree
# ----------------------------------------------------------------------------


def makefile_list(name):
    for line in (TOP / "Makefile").read_text().splitlines():
        if line.startswith(name + " ") and ":=" in line:
            return line.split(":=", 1)[1].split()
    raise AssertionError("the Makefile has no %s" % name)


def test_signoff_and_makefile_name_the_same_cells():
    text = (TOP / "signoff" / "uvring.toml").read_text()
    listed = re.search(r"^cells\s*=\s*\[(.*?)\]", text, re.M | re.S).group(1)
    assert re.findall(r'"(\w+)"', listed) == makefile_list("CELLS")


def test_characterised_cells_are_the_makefile_logic_cells():
    from uvring import characterise
    assert sorted(characterise.LOGIC) == sorted(makefile_list("LOGIC"))


def test_drive_of_each_characterised_cell_is_its_planned_output_stage():
    from uvring import characterise, model
    for cell, logic in characterise.LOGIC.items():
        assert logic["drive"] == max(drive for _, _, drive in model.PLAN[cell]), cell
