# ----------------------------------------------------------------------------
# test_block.py    routed test block against its written netlist
# ----------------------------------------------------------------------------

import re

import pytest

from conftest import CASES, CELLS, TOP, built
from uvring import block

WRITTEN = TOP / "tests" / "cases" / "block.v"
RUN = "build/block/%s/uvring/uvring_block/base/%s"
TREE_BUFFERS = ("uvr_clkbuf_x4", "uvr_clkbuf_x8", "uvr_clkbuf_x16")
LEAVES = ("clock_leaf", "clock_left", "clock_right")


@pytest.fixture(scope="module")
def final_text():
    return built(RUN % ("results", "6_final.v")).read_text()


def final_from(tmp_path, text):
    path = tmp_path / "6_final.v"
    path.write_text(text)
    return block.read_netlist(path)


def differences(tmp_path, text, leaves=LEAVES):
    """The final netlist's differences from the written one, the tree builder's buffers allowed."""
    return block.compare(block.read_netlist(WRITTEN), final_from(tmp_path, text), buffers=TREE_BUFFERS, leaves=leaves)


# ----------------------------------------------------------------------------
# Final netlist
# ----------------------------------------------------------------------------

def test_final_netlist_is_the_written_one(tmp_path, final_text):
    assert differences(tmp_path, final_text) == []


def test_leaf_nets_are_those_of_the_flip_flops():
    assert block.leaf_nets(block.read_netlist(WRITTEN)) == LEAVES


def test_block_holds_every_row_cell():
    """Every cell of the library is placed in the routed block; the final Verilog leaves out the
    tap cells, which have no signal pin, so the placed DEF is read."""
    masters = {cell for _, cell, _, _ in block.PLACED.findall(built(RUN % ("results", "6_final.def")).read_text())}
    assert masters == set(CELLS)


@pytest.mark.parametrize("master, name", [("uvr_inv_x1", "tied_1"), ("uvr_dff_x1", "shift_3")])
def test_missing_instance_fails(tmp_path, final_text, master, name):
    text, count = re.subn(r"\n\s*%s %s \([^;]*;" % (master, name), "\n", final_text)
    assert count == 1
    assert differences(tmp_path, text) == ["instance %s (%s) is missing" % (name, master)]


def test_extra_instance_fails(tmp_path, final_text):
    text = final_text.replace("endmodule", " uvr_buf_x4 added_0 (.A(tied_out),\n    .X(mixed_out));\nendmodule")
    assert differences(tmp_path, text) == ["instance added_0 (uvr_buf_x4) was added"]


def test_swapped_master_fails(tmp_path, final_text):
    text, count = re.subn(r"\buvr_inv_x8 inverter_x8_2\b", "uvr_inv_x1 inverter_x8_2", final_text)
    assert count == 1
    assert differences(tmp_path, text) == ["instance inverter_x8_2 is a uvr_inv_x1, not the written uvr_inv_x8"]


def test_rewired_pin_fails(tmp_path, final_text):
    text, count = re.subn(r"(uvr_inv_x1 tied_1 \(\.A\()tied_node_1\)", r"\1tied_node_0)", final_text)
    assert count == 1
    found = differences(tmp_path, text)
    assert len(found) == 1 and found[0].startswith("instance tied_1 is connected")


def test_net_joined_by_an_assign_fails(tmp_path, final_text):
    text = final_text.replace("endmodule", " assign mixed_out = tied_out;\nendmodule")
    assert differences(tmp_path, text) == ["instance assign mixed_out (assign) was added"]


def test_added_fill_is_aside_but_other_added_masters_are_not(tmp_path, final_text):
    text = final_text.replace("endmodule", " uvr_fill1 FILLER_extra ();\n uvr_tiehi TIE_extra (.HI(tied_out));\nendmodule")
    assert differences(tmp_path, text) == ["instance TIE_extra (uvr_tiehi) was added"]


@pytest.mark.parametrize("case, words", [
    ("garbled_final.v", "holds no whole module"),
    ("unparsed_final.v", "statement not understood"),
    ("nosuch_final.v", "cannot read the netlist"),
])
def test_missing_or_garbled_final_netlist_fails(case, words):
    with pytest.raises(block.BlockError, match=words):
        block.read_netlist(CASES / "block" / case)


# ----------------------------------------------------------------------------
# Fillers and tap cells of the platform
# ----------------------------------------------------------------------------

def test_platform_names_both_fillers_and_the_tap_cell():
    from uvring import library
    assert block.platform_cells() == (("uvr_fill4", "uvr_fill1"), library.TAP_CELL)
    assert library.TAP_CELL in CELLS
    assert block.tree_buffers() == TREE_BUFFERS


@pytest.mark.parametrize("case, words", [
    ("platform_no_fill.mk",  "FILL_CELLS is set 0 times"),
    ("platform_two_taps.mk", "TAP_CELL_NAME is set 2 times"),
    ("nosuch.mk",            "cannot read the platform"),
])
def test_platform_without_its_cells_fails(case, words):
    with pytest.raises(block.BlockError, match=words):
        block.platform_cells(CASES / "block" / case)


def test_platform_without_tree_buffers_fails():
    with pytest.raises(block.BlockError, match="CTS_BUF_LIST is set 0 times"):
        block.tree_buffers(CASES / "block" / "platform_no_tree_buffers.mk")


def test_routed_block_holds_fillers_of_both_widths():
    masters = {cell for _, cell, _, _ in block.PLACED.findall(built(RUN % ("results", "6_final.def")).read_text())}
    fillers, _ = block.platform_cells()
    assert set(fillers) <= masters


def test_every_row_of_the_routed_block_holds_a_tap_cell():
    _, tap = block.platform_cells()
    assert block.rows_without(built(RUN % ("results", "6_final.def")), tap) == []


@pytest.mark.parametrize("case, rows", [("taps_every_row.def", []), ("taps_missing_row.def", ["ROW_1"])])
def test_rows_without_a_tap_cell(case, rows):
    assert block.rows_without(CASES / "block" / case, "uvr_tap") == rows


@pytest.mark.parametrize("case, words", [
    ("taps_unplaced.def", "2 components placed of the 3 declared"),
    ("nosuch.def",        "cannot read the DEF"),
    ("garbled_final.v",   "holds no ROW"),
])
def test_unplaced_or_missing_def_fails(case, words):
    with pytest.raises(block.BlockError, match=words):
        block.rows_without(CASES / "block" / case, "uvr_tap")


# ----------------------------------------------------------------------------
# Clock tree synthesis
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case, sinks", [("cts_none.log", 0), ("cts_two_nets.log", 16), ("cts_leaves.log", 16)])
def test_sink_count_of_the_log(case, sinks):
    """Only the builder's count of each clock net is summed (CTS-0010, CTS-0011); a net skipped
    with one sink and the later per-net summaries are not."""
    assert block.sink_count(CASES / "block" / case) == sinks


@pytest.mark.parametrize("case, words", [
    ("cts_found_no_sinks.log", "no sink count"),
    ("cts_no_summary.log", "0 lines of CTS-0008"),
    ("cts_nosuch.log", "cannot read the clock tree log"),
])
def test_undecided_or_missing_log_fails(case, words):
    with pytest.raises(block.BlockError, match=words):
        block.sink_count(CASES / "block" / case)


def test_block_sink_count_is_not_zero(capsys):
    sinks = block.sink_count(built(RUN % ("logs", "4_1_cts.log")))
    with capsys.disabled():
        print("\nclock tree synthesis of the test block: %d sinks" % sinks)
    assert sinks > 0


def test_clock_tree_row_has_left_pending():
    """The row block:clock_tree_synthesis stood for a count of 0 sinks, which the block no longer has."""
    rows = [line for line in (TOP / "signoff" / "pending").read_text().splitlines() if line.startswith("block:clock_tree_synthesis")]
    assert rows == []


# ----------------------------------------------------------------------------
# OpenSTA on the routed block
# ----------------------------------------------------------------------------


def run_sta(corner, views=None):
    import os
    import subprocess
    env = dict(os.environ, UVRING_VIEWS=str(views or TOP / "build"), UVRING_CORNER=corner)
    return subprocess.run(["openroad", "-no_init", "-exit", str(TOP / "block" / "sta.tcl")], cwd=TOP,
                          capture_output=True, text=True, env=env, timeout=300)


def test_sta_times_every_leaf_and_a_path():
    """At the typical corner OpenSTA reports a met path to an output, and the clock's arrival at
    each input that the branch buffers drive, through the tree builder's buffers, and at each
    flip-flop's clock pin, as the written netlist gives them."""
    built(RUN % ("results", "6_final.spef"))
    result = run_sta("typ_1p20V_25C")
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr
    assert re.search(r"\(output port clocked by clock\)", result.stdout)
    assert "slack (MET)" in result.stdout and "slack (VIOLATED)" not in result.stdout
    written = WRITTEN.read_text()
    leaves = {name for master, name in re.findall(r"^\s*(uvr_\w+)\s+(\w+)\s+\(\.A\(clock_(?:left|right|leaf)\)", written, re.M)
              if not master.startswith("uvr_clk")}
    assert set(re.findall(r"^leaf (\w+)/A ", result.stdout, re.M)) == leaves and len(leaves) == 9
    assert re.search(r"^spread rise [0-9.]+ fall [0-9.]+ over 9 leaves$", result.stdout, re.M)
    registers = set(re.findall(r"^\s*uvr_dff_x1\s+(\w+)\s+\(\.CLK\(clock_(?:left|right|leaf)\)", written, re.M))
    assert set(re.findall(r"^register (\w+)/CLK ", result.stdout, re.M)) == registers and len(registers) == 6
    assert re.search(r"^spread rise [0-9.]+ fall [0-9.]+ over 6 registers$", result.stdout, re.M)
    inverted = set(re.findall(r"^\s*uvr_\w+\s+(\w+)\s+\(\.A\(clock_inverted\)", written, re.M))
    assert set(re.findall(r"^inverted leaf (\w+)/A ", result.stdout, re.M)) == inverted and len(inverted) == 1


def test_sta_of_an_unknown_corner_fails():
    result = run_sta("nokit")
    assert result.returncode != 0
    assert "sta.tcl: no %s" % (TOP / "build" / "lib" / "uvring_nokit.lib") in result.stdout + result.stderr


def run_spread(folder, values):
    import subprocess
    script = folder / "spread_test.tcl"
    script.write_text("source %s\nputs [spread {%s}]\n" % (TOP / "block" / "spread.tcl", values))
    return subprocess.run(["tclsh", str(script)], capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("values, spread", [("0.30 0.10 0.25", 0.20), ("0.10 0.25 0.30", 0.20),
                                            ("0.25 0.30 0.10", 0.20), ("0.42", 0.0)])
def test_spread_of_the_leaves_in_any_order(tmp_path, values, spread):
    """The spread that sta.tcl prints is the latest arrival less the earliest, whatever order the leaves come in."""
    result = run_spread(tmp_path, values)
    assert result.returncode == 0, result.stderr
    assert float(result.stdout) == pytest.approx(spread)


def test_spread_of_no_leaves_fails(tmp_path):
    result = run_spread(tmp_path, "")
    assert result.returncode != 0
    assert "no leaves to measure" in result.stderr


# ----------------------------------------------------------------------------
# Final netlist with the clock tree builder's buffers
# ----------------------------------------------------------------------------

def with_tree_buffer(final_text, instance, name="clkbuf_extra_0", master="uvr_clkbuf_x4"):
    """One more buffer before input A of a written instance, from the net that A is on to a new one."""
    net = re.search(r"\b%s\s+\(\.A\(([^)\s]+)\)" % instance, final_text).group(1)
    text, count = re.subn(r"(\b%s\s+\(\.A\()%s\)" % (instance, re.escape(net)), r"\g<1>%s_net)" % name, final_text)
    assert count == 1
    return text.replace("endmodule", " %s %s (.A(%s),\n    .X(%s_net));\nendmodule" % (master, name, net, name))


def test_tree_buffer_on_a_leaf_net_passes(tmp_path, final_text):
    assert differences(tmp_path, with_tree_buffer(final_text, "inverter_x2_0")) == []


def test_tree_buffer_on_a_net_that_is_no_leaf_fails(tmp_path, final_text):
    """The same buffer is an added instance and a rewired pin where its net is not named a leaf."""
    found = differences(tmp_path, with_tree_buffer(final_text, "inverter_x2_0"), leaves=("clock_left", "clock_right"))
    assert "instance clkbuf_extra_0 (uvr_clkbuf_x4) was added" in found
    assert any(line.startswith("instance inverter_x2_0 is connected") for line in found)


def test_other_master_on_a_leaf_net_fails(tmp_path, final_text):
    found = differences(tmp_path, with_tree_buffer(final_text, "inverter_x2_0", master="uvr_buf_x4"))
    assert "instance clkbuf_extra_0 (uvr_buf_x4) was added" in found


def test_missing_instance_fails_beside_tree_buffers(tmp_path, final_text):
    text = with_tree_buffer(final_text, "inverter_x2_0")
    text, count = re.subn(r"\n\s*uvr_inv_x1 tied_1 \([^;]*;", "\n", text)
    assert count == 1
    assert differences(tmp_path, text) == ["instance tied_1 (uvr_inv_x1) is missing"]


@pytest.mark.parametrize("first_declared", ["clkbuf_extra_0", "clkbuf_extra_1"])
def test_chain_of_tree_buffers_passes_in_either_order(tmp_path, final_text, first_declared):
    """Two more buffers in a chain before a flip-flop's clock pin are the builder's whichever is declared first."""
    net = re.search(r"\bshift_3\s+\(\.CLK\(([^)\s]+)\)", final_text).group(1)
    text, count = re.subn(r"(\bshift_3\s+\(\.CLK\()%s\)" % re.escape(net), r"\g<1>clkbuf_extra_1_net)", final_text)
    assert count == 1
    buffers = {"clkbuf_extra_0": " uvr_clkbuf_x8 clkbuf_extra_0 (.A(%s),\n    .X(clkbuf_extra_0_net));\n" % net,
               "clkbuf_extra_1": " uvr_clkbuf_x4 clkbuf_extra_1 (.A(clkbuf_extra_0_net),\n    .X(clkbuf_extra_1_net));\n"}
    order = [first_declared] + [name for name in buffers if name != first_declared]
    text = text.replace("endmodule", "".join(buffers[name] for name in order) + "endmodule")
    assert differences(tmp_path, text) == []
