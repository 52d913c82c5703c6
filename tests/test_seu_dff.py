# ----------------------------------------------------------------------------
# test_seu_dff.py    tests of the flip-flop's charge-injection strikes
# ----------------------------------------------------------------------------

import copy
from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import CASES, TOP, built
from uvring import seu, spice

VDD = 1.2

# the searches on the schematic stop at 10 %, which keeps them to a few trials each
COARSE = 0.1


# ----------------------------------------------------------------------------
# The search on stand-ins whose threshold is known
# ----------------------------------------------------------------------------

def stand_in(folder, subckt, capacitance, tolerance=seu.TOLERANCE):
    """The n+ strike on node x of a stand-in with CLK held low and 1 stored; the bracket is
    0.25 to 8 times C VDD of the given capacitance."""
    strike = seu.Sequential(subckt, "stand-in", ("x",), "latch", ("n",), 0, 1, 1, capacitance)
    lines = [".include %s" % (CASES / "seu_dff" / "latch.spice"), "xdut clk d q vdd vss %s" % subckt,
             "vvdd vdd 0 %g" % VDD, "vvss vss 0 0"]
    deck_of = lambda charge: seu.sequential_deck(subckt, [], lines, [("xdut.x", "n")], "q", 0, 1, 1, VDD, charge)
    return seu.search_trials(strike, deck_of, VDD, folder, tolerance)


@pytest.mark.parametrize("capacitance", [0.1e-15, 100e-15], ids=["below", "above"])
def test_latch_threshold_is_found_from_either_side(tmp_path, capacitance):
    """10 fF held at VDD by 100 Mohm keeps a value pulled below half the supply: C VDD / 2 = 6 fC,
    from a bracket of 0.03 to 0.96 fC and one of 30 to 960 fC."""
    strike = stand_in(tmp_path, "seu_latch", capacitance)
    status, low, high = strike.upset
    assert status == "critical"
    assert high / low <= 1 + seu.TOLERANCE
    assert strike.qcrit == pytest.approx(6.0, rel=seu.TOLERANCE)
    assert strike.transient_text() == "with the upset" and strike.transient_fc is None


def test_latch_that_never_upsets_stops_at_the_cap(tmp_path):
    strike = stand_in(tmp_path, "seu_held_latch", 10e-15)
    assert strike.upset[0] == "never"
    assert strike.qcrit is None
    assert strike.status_text() == "no upset up to 1000 fC"
    assert strike.trials == 4


@pytest.mark.parametrize("reads, stored, data, verdict", [
    ((1.2, 1.2, 0.0, 1.2), 1, 1, (False, True)),
    ((1.2, 1.2, 0.9, 1.2), 1, 1, (False, False)),
    ((0.0, 1.2, 0.0, 1.2), 1, 1, (True, True)),
    ((1.2, 0.0, 1.2, 1.2), 1, 1, (True, False)),
    ((1.2, 0.0, 1.2, 1.2), 1, 0, (False, False)),
    ((0.0, 0.0, 0.0, 0.7), 0, 0, (False, True)),
])
def test_upset_is_a_changed_value_at_either_read(reads, stored, data, verdict):
    """An upset where Q differs from the stored value at the first read, or from the held D
    after the full cycle; a crossing where Q passed half the supply before the first read."""
    assert seu.judged(reads, stored, data, VDD) == verdict


@pytest.mark.parametrize("text, words", [
    ("ngspice-45 done\n", "printed 0 result lines"),
    ("seu: 1.2 1.2 0 1.2\nseu: 1.2 1.2 0 1.2\n", "printed 2 result lines"),
    ("seu: 1.2 1.2 0\n", "not understood"),
    ("seu: $&seu_first 1.2 0 1.2\n", "not understood"),
    ("seu: 1.2 nan 0 1.2\n", "not understood"),
    ("Error: simulation(s) aborted\nseu: 1.2 1.2 0 1.2\n", "aborted"),
])
def test_garbled_trial_fails(text, words):
    with pytest.raises(seu.SeuError, match=words):
        seu.read_trial(text, "run")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(seu.SeuError, match="cannot read schematic .*missing.cdl"):
        seu.schematic_netlist("uvr_dff_x1", tmp_path / "uvr_dff_x1.spice", tmp_path / "missing.cdl")
    with pytest.raises(seu.SeuError, match="no extracted netlist .*uvr_dff_x1.spice; run signoff extract"):
        seu.netlist_of("uvr_dff_x1", tmp_path)


@pytest.mark.parametrize("asked, left", [(False, ["uvr_dff_x1", "uvr_dff_x2"]), (True, [])], ids=["typical", "asked"])
def test_typical_run_leaves_the_flip_flops_to_the_study(asked, left):
    assert seu.left_to_study({"uvr_dff_x2": None, "uvr_dff_x1": None}, asked) == left


def test_each_flip_flop_left_out_has_its_pending_row():
    """Every sequential cell of the library, whose strikes the typical run leaves out, stands
    in signoff/pending as seu:CELL."""
    from uvring import characterise, library
    rows = {line.split()[0] for line in (TOP / "signoff" / "pending").read_text().splitlines()
            if line.strip() and not line.startswith("#")}
    sequential = [name for name in library.cells() if name in characterise.SEQUENTIAL]
    assert sequential
    assert [name for name in sequential if "seu:%s" % name not in rows] == []


def test_pairs_need_the_study():
    with pytest.raises(SystemExit) as stop:
        seu.main(["--pairs", "--schematic", "uvr_dff_x1"])
    assert stop.value.code == 2


# ----------------------------------------------------------------------------
# The schematic
# ----------------------------------------------------------------------------

def corner(name=seu.TYPICAL):
    return next(c for c in spice.corners() if c["name"] == name)


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    work = tmp_path_factory.mktemp("seu_dff")
    cell = seu.schematic_netlist("uvr_dff_x1", work / "uvr_dff_x1.spice")
    load = seu.netlist_of(seu.LOAD, built("build/extracted/%s.spice" % seu.LOAD).parent)
    with ThreadPoolExecutor(max_workers=spice.worker_count()) as pool:
        levels = seu.sequential_levels(cell, load, corner(), work / "levels", pool.map)
    return cell, load, levels, work


def single(schematic, node, clock, stored):
    cell, load, levels, _ = schematic
    found = [strike for strike in seu.sequential_strikes(cell, load, corner(), levels)
             if strike.node == node and strike.clock == clock and strike.stored == stored]
    assert len(found) == 1
    return found[0]


@pytest.fixture(scope="module")
def struck(schematic):
    """The strikes the tests judge, searched at once: a master node with CLK high, a slave node
    with CLK low, the clock phase ckb with D at the complement and at the stored value, and Q."""
    cell, load, _, work = schematic
    strikes = {"master": single(schematic, "m1", 1, 1), "slave": single(schematic, "s1", 0, 1),
               "clock": single(schematic, "ckb", 0, 1), "output": single(schematic, "Q", 0, 1)}
    strikes["clock held"] = copy.copy(strikes["clock"])
    strikes["clock held"].data = strikes["clock held"].stored
    with ThreadPoolExecutor(max_workers=spice.worker_count()) as pool:
        jobs = {name: pool.submit(seu.search_sequential, strike, cell, load, corner(), work / name.replace(" ", "_"), COARSE)
                for name, strike in strikes.items()}
        return {name: job.result() for name, job in jobs.items()}


def test_roles_and_latches_of_the_schematic(schematic):
    cell, _, _, _ = schematic
    roles = seu.sequential_roles(cell)
    assert {role: sorted(net for net in roles if roles[net] == role) for role in seu.ROLES} == {
        "clock": ["ck", "ckb"], "data": ["db", "dt"], "latch": ["m1", "m2", "m3", "m4", "s1", "s2", "s3", "s4"], "output": ["Q"]}
    assert seu.latches(cell, roles) == [["m1", "m2", "m3", "m4"], ["s1", "s2", "s3", "s4"]]


def test_every_node_is_struck_in_four_states(schematic):
    cell, load, levels, _ = schematic
    found = seu.sequential_strikes(cell, load, corner(), levels)
    assert len(found) == 4 * len(cell.nodes())
    assert all((strike.data == strike.stored) == (strike.role in ("latch", "output")) for strike in found)
    pairs = seu.pair_strikes(cell, corner(), levels)
    assert len({strike.node for strike in pairs}) == 12 and len(pairs) == 48


@pytest.mark.parametrize("name", ["master", "slave"])
def test_single_strike_on_a_latch_node_never_upsets(struck, name):
    strike = struck[name]
    assert strike.status_text() == "no upset up to 1000 fC"
    assert strike.qcrit is None


def test_clock_phase_upsets_only_with_d_complementary(struck):
    """A clock phase struck with CLK low opens the slave, which takes what the master holds."""
    assert struck["clock"].upset[0] == "critical"
    assert struck["clock"].qcrit < seu.LATCH_CAP_FC
    assert struck["clock held"].upset[0] == "never"
    assert struck["clock held"].qcrit is None


def test_output_strike_is_a_transient(struck):
    strike = struck["output"]
    assert strike.upset[0] == "never"
    assert strike.transient_text() == "transient"
    assert strike.transient_fc is not None and strike.transient_fc < strike.upset[2] * 1e15


def test_strike_before_the_master_follows_d_fails(tmp_path, schematic, monkeypatch):
    """At the slow corner the open master takes 0.5 ns to follow D: a strike 0.3 ns after D
    turns would find its nodes between the rails, and the bench refuses it."""
    cell, load, _, _ = schematic
    monkeypatch.setattr(seu, "STRIKE_NS", 0.8)
    with ThreadPoolExecutor(max_workers=spice.worker_count()) as pool:
        with pytest.raises(seu.SeuError, match="not yet at a rail"):
            seu.sequential_levels(cell, load, corner(seu.SLOW), tmp_path, pool.map)
