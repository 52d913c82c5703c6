# ----------------------------------------------------------------------------
# test_synthesis.py    tests of the Yosys mapping onto the library
# ----------------------------------------------------------------------------

import re
import tempfile
from pathlib import Path

import pytest

from conftest import CASES, built
from uvring import synthesis

TYPICAL = "build/lib/uvring_typ_1p20V_25C.lib"

STAT = """
=== adder4 ===

        +----------Local Count, excluding submodules.
        |        +-Local Area, excluding submodules.
        |        | 
       14        - wires
       14        - wire bits
        5        - ports
       10        - port bits
        3   49.140 cells
        2   32.760   uvr_nand2_x1
        1   16.380   uvr_nor2_x1

   Chip area for module '\\adder4': 49.140000
     of which used for sequential elements: 0.000000 (0.00%)
"""

EMPTY = """
=== inverters16 ===

        +----------Local Count, excluding submodules.
        | 
        3 wires
       19 wire bits
        2 ports
        2 port bits
"""


def equivalent(source, top, netlist, liberty):
    """Prove with Yosys that a mapped netlist, read with the functions of the Liberty cells,
    computes what the source does; a difference fails the Yosys run."""
    synthesis.WORK.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix="equivalence.", dir=synthesis.WORK) as work:
        (Path(work) / "netlist.v").write_text(netlist)
        synthesis.yosys(["read_liberty %s" % synthesis.quoted(liberty),
                         "read_verilog %s" % synthesis.quoted(source),
                         "rename %s gold" % top,
                         "read_verilog netlist.v",
                         "rename %s gate" % top,
                         "miter -equiv -flatten -make_assert gold gate miter",
                         "sat -verify -prove-asserts miter"], work, "equivalence")


# ----------------------------------------------------------------------------
# Mapping of the cases
# ----------------------------------------------------------------------------


def test_adder_maps_onto_the_library():
    liberty = built(TYPICAL)
    mapping = synthesis.synthesise(CASES / "adder4.v", "adder4", liberty)
    assert mapping.cells, "the adder mapped to no cell"
    assert all(name.startswith("uvr_") for name in mapping.cells), mapping.cells
    assert any(name.startswith(("uvr_nand2_", "uvr_nor2_")) for name in mapping.cells), mapping.cells
    assert mapping.area > 0
    equivalent(CASES / "adder4.v", "adder4", mapping.netlist, liberty)


def test_equivalence_check_finds_a_changed_adder():
    liberty = built(TYPICAL)
    mapping = synthesis.synthesise(CASES / "adder4.v", "adder4", liberty)
    changed = re.sub(r"\((\s*)cin(\s*)\)", r"(\1a[0]\2)", mapping.netlist)
    assert changed != mapping.netlist, "the mapped adder has no pin on cin"
    with pytest.raises(synthesis.SynthesisError, match="proof did fail"):
        equivalent(CASES / "adder4.v", "adder4", changed, liberty)


def test_inverter_line_maps_to_a_wire():
    liberty = built(TYPICAL)
    mapping = synthesis.synthesise(CASES / "inverters16.v", "inverters16", liberty)
    assert mapping.cells == {}
    assert mapping.area == 0.0
    assert re.search(r"^\s*assign\s+y\s*=\s*a\s*;", mapping.netlist, re.M), mapping.netlist
    equivalent(CASES / "inverters16.v", "inverters16", mapping.netlist, liberty)


def test_register_maps_onto_the_flip_flop():
    mapping = synthesis.synthesise(CASES / "synthesis" / "register.v", "register", built(TYPICAL))
    assert mapping.cells == {"uvr_dff_x1": 1}
    assert mapping.area == pytest.approx(445.536, abs=1e-3)


def test_register_with_a_reset_is_refused():
    """The library's flip-flop has no reset, so dfflibmap finds no cell for one with a reset."""
    with pytest.raises(synthesis.SynthesisError, match=r"flip-flops or latches \(\$_DFF_PN0_ x1\)"):
        synthesis.synthesise(CASES / "synthesis" / "register_reset.v", "register_reset", built(TYPICAL))


def test_command_line_prints_the_cells(capsys):
    assert synthesis.main([str(CASES / "adder4.v"), "adder4", "--lib", str(built(TYPICAL))]) == 0
    printed = capsys.readouterr().out
    assert re.search(r"^\s+uvr_n(and|or)2_x\d+\s+\d+$", printed, re.M), printed
    assert re.search(r"^\s+chip area\s+\d+\.\d+ um2$", printed, re.M), printed


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------


def test_missing_liberty_is_refused(tmp_path):
    with pytest.raises(synthesis.SynthesisError, match="does not exist"):
        synthesis.synthesise(CASES / "adder4.v", "adder4", tmp_path / "missing.lib")


def test_garbled_liberty_is_refused():
    with pytest.raises(synthesis.SynthesisError, match="Syntax error in liberty file"):
        synthesis.synthesise(CASES / "adder4.v", "adder4", CASES / "synthesis" / "garbled.lib")


def test_missing_design_is_refused(tmp_path):
    with pytest.raises(synthesis.SynthesisError, match="does not exist"):
        synthesis.synthesise(tmp_path / "missing.v", "adder4", built(TYPICAL))


def test_command_line_fails_on_a_missing_liberty(tmp_path, capsys):
    assert synthesis.main([str(CASES / "adder4.v"), "adder4", "--lib", str(tmp_path / "missing.lib")]) == 1
    assert "does not exist" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Statistics parser
# ----------------------------------------------------------------------------


def test_stat_is_read():
    assert synthesis.parse_stat(STAT, "adder4") == ({"uvr_nand2_x1": 2, "uvr_nor2_x1": 1}, 49.14)


def test_stat_without_cells_is_read():
    assert synthesis.parse_stat(EMPTY, "inverters16") == ({}, 0.0)


@pytest.mark.parametrize("text, message", [
    ("Chip area: lots\ncells: some\n", "0 tables"),
    ("=== adder4 ===\n   uvr_nand2_x1 ?.?\n   Chip area for module '\\adder4': ?\n", "chip area of adder4 not understood"),
    ("=== adder4 ===\n   many cells\n", "no table of counts"),
    (STAT.replace("        2   32.760   uvr_nand2_x1\n", ""), "add up to 1 cells, not to the 3"),
    (STAT.replace("   Chip area for module '\\adder4': 49.140000\n", ""), "3 cells but no chip area"),
    (STAT.replace("=== adder4 ===", "=== other ==="), "0 tables of module adder4"),
    (EMPTY + "\n   Chip area for module '\\inverters16': 13.104\n", "chip area but no cell row"),
])
def test_garbled_stat_is_refused(text, message):
    top = "inverters16" if "inverters16" in text else "adder4"
    with pytest.raises(synthesis.SynthesisError, match=re.escape(message)):
        synthesis.parse_stat(text, top)
