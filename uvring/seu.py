# ----------------------------------------------------------------------------
# seu.py    critical charge of every drain node against the kit
# ----------------------------------------------------------------------------

import argparse
import csv
import itertools
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from uvring import kit, library, schematic, spice

TOP = Path(__file__).resolve().parent.parent

# injected current: a double exponential from 100 ps, rising with 5 ps and falling with
# 50 ps, whose integral is the charge
START_PS, RISE_PS, FALL_PS = 100, 5, 50
STOP_NS, STEP_PS          = 1.0, 1.0

# bracket as shares of C VDD, widened by WIDEN at most WIDENINGS times at each end, then
# bisected to TOLERANCE within STEPS simulations
LOW_SHARE, HIGH_SHARE = 0.25, 8.0
WIDEN, WIDENINGS      = 4.0, 4
TOLERANCE, STEPS      = 0.01, 24

# capacitance a um of device width on a node adds, junction or gate; it scales the
# bracket only, which the search widens where it is wrong
CAP_PER_UM = 1e-15

LOAD = "sg13g2_inv_1"
KIT  = {
    "uvr_inv_x1":     "sg13g2_inv_1",
    "uvr_inv_x2":     "sg13g2_inv_2",
    "uvr_inv_x4":     "sg13g2_inv_4",
    "uvr_inv_x8":     "sg13g2_inv_8",
    "uvr_tiehi":      "sg13g2_tiehi",
    "uvr_buf_x2":     "sg13g2_buf_2",
    "uvr_buf_x4":     "sg13g2_buf_4",
    "uvr_buf_x8":     "sg13g2_buf_8",
    "uvr_buf_x16":    "sg13g2_buf_16",
    "uvr_clkbuf_x16": "sg13g2_buf_16",
    "uvr_clkbuf_x4":  "sg13g2_buf_4",
    "uvr_clkbuf_x8":  "sg13g2_buf_8",
    "uvr_clkinv_x8":  "sg13g2_inv_8",
    "uvr_tielo":      "sg13g2_tielo",
    "uvr_nand2_x1":   "sg13g2_nand2_1",
    "uvr_nand2_x2":   "sg13g2_nand2_2",
    "uvr_nor2_x1":    "sg13g2_nor2_1",
    "uvr_nor2_x2":    "sg13g2_nor2_2",
}
TYPICAL, SLOW = "typ_1p20V_25C", "slow_1p08V_125C"

# the named study's committed record, from which the typical run of every landing takes the
# kit cells' figures
RECORD = TOP / "doc" / "charge_injection.csv"

# check of one critical charge against C VDD / 2 plus the restoring current times the fall
# time constant, which leaves out the charge removed after it: the search's figure lies
# between these multiples of the estimate, so a pulse of twice or half the charge fails
ESTIMATE_LEAST, ESTIMATE_MOST = 1.0, 2.0

# threshold LET estimate: charge a um of ion track deposits in silicon, and the depth
# over which a drain junction collects it
FC_PER_UM_PER_LET = 10.3
DEPTH_UM          = 1.0

RAILS = ("VDD", "VSS")
STATUS = {0: "critical", 1: "never", 2: "always", 3: "undecided"}


class SeuError(Exception):
    pass


# ----------------------------------------------------------------------------
# Extracted netlists
# ----------------------------------------------------------------------------

class Netlist:
    """One cell's extracted subcircuit: ports, MOS (name, drain, gate, source, kind, width um)
    and wiring capacitors (net, net, farads)."""

    def __init__(self, name, path):
        self.name, self.path = name, Path(path)
        try:
            spice.whole_subcircuit(self.path, name)
        except spice.SpiceError as error:
            raise SeuError(str(error))
        self.ports, self.devices, self.caps = [], [], []
        inside = False
        for number, line in enumerate(self.path.read_text().splitlines(), 1):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            head = words[0].lower()
            if head == ".subckt" and words[1] == name:
                self.ports, inside = words[2:], True
            elif head == ".ends":
                inside = False
            elif inside and head[0] in "xm":
                model = next((word for word in words[1:] if word in ("sg13_lv_nmos", "sg13_lv_pmos")), None)
                width = re.search(r"\bw=([0-9.eE+-]+)u\b", line)
                if model is None or width is None:
                    raise SeuError("%s:%d: MOS line not understood: %s" % (self.path, number, line.strip()[:60]))
                self.devices.append((words[0], words[1], words[2], words[3], "n" if model.endswith("nmos") else "p",
                                     float(width.group(1))))
            elif inside and head[0] == "c":
                self.caps.append((words[1], words[2], float(words[3])))
        if not self.devices:
            raise SeuError("%s: %s has no MOS" % (self.path, name))

    def nodes(self):
        """Drain nodes, each with the kinds of junction on it ('n', 'p'), in netlist order."""
        found = {}
        for _, drain, _, source, kind, _ in self.devices:
            for net in (drain, source):
                if net not in RAILS:
                    found.setdefault(net, set()).add(kind)
        return found

    def inputs(self):
        """Ports that reach only gates."""
        touched = {net for _, d, _, s, _, _ in self.devices for net in (d, s)}
        return [port for port in self.ports if port not in RAILS and port not in touched]

    def outputs(self):
        return [port for port in self.ports if port not in RAILS and port not in self.inputs()]

    def capacitance(self, net, load_width_um=0.0):
        """Capacitance scale of a node for the bracket: its wiring, and the device width on it."""
        wiring = sum(c for a, b, c in self.caps if net in (a, b))
        width = sum(w for _, d, g, s, _, w in self.devices for terminal in (d, g, s) if terminal == net)
        return wiring + CAP_PER_UM * (width + load_width_um)


def netlist_of(name, folder):
    return Netlist(name, Path(folder) / ("%s.spice" % name))


def bracket(strike, vdd):
    """First bracket of a strike's search in coulombs, as shares of C VDD."""
    return LOW_SHARE * strike.capacitance * vdd, HIGH_SHARE * strike.capacitance * vdd


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def instance(name, netlist, nets):
    return "%s %s %s" % (name, " ".join(nets[port].lower() for port in netlist.ports), netlist.name)


def circuit(cell, load, state, vdd, includes):
    """Lines that place the cell with every input held as state gives and every output loaded by
    one load cell; the node of a port is its name, an internal node xdut.NET."""
    lines = [".include %s" % path for path in includes]
    nets = {port: port for port in cell.ports}
    nets.update({"VDD": "vdd", "VSS": "vss"})
    lines.append(instance("xdut", cell, nets))
    load_in, load_out = load.inputs()[0], load.outputs()[0]
    for k, output in enumerate(cell.outputs()):
        lines.append(instance("xload%d" % k, load, {load_in: output, load_out: "load%d" % k, "VDD": "vdd", "VSS": "vss"}))
    lines += ["vvdd vdd 0 %g" % vdd, "vvss vss 0 0"]
    lines += ["v%s %s 0 %g" % (pin.lower(), pin.lower(), vdd * bit) for pin, bit in state.items()]
    return lines


def node_ref(cell, net):
    return net.lower() if net in cell.ports else "xdut.%s" % net.lower()


def strike_line(node, junction, charge="q"):
    """An n+ drain pulls charge out of its node, a p+ drain pushes charge in."""
    ends = (node, "0") if junction == "n" else ("0", node)
    return "iseu_%s %s %s exp(0 {%s/%gp} %gp %gp %gp %gp)" % (
        charge, ends[0], ends[1], charge, FALL_PS - RISE_PS, START_PS, RISE_PS, START_PS, FALL_PS)


def trial(output, output_high, half, charge, fixed):
    """One simulation at charge seu_try; seu_up is 1 where the output crossed half the supply,
    given as a number or an expression."""
    half = half if isinstance(half, str) else "%g" % half
    test = "vecmin(v(%s)) lt %s" % (output, half) if output_high else "vecmax(v(%s)) gt %s" % (output, half)
    return fixed + ["alterparam %s = $&seu_try" % charge, "reset",
                    "tran %gp %gn 0 %gp" % (STEP_PS / 5, STOP_NS, STEP_PS), "let seu_up = %s" % test]


# the vectors a search keeps between its simulations
SEARCH_VECTORS = ("seu_lo", "seu_hi", "seu_status", "seu_steps", "seu_widened", "seu_wrong", "seu_up", "seu_try")


def widened_end(end, wrong, moves, exhausted, step):
    """Lines that simulate one end of the bracket and, while it lies on the wrong side (seu_up
    equal to wrong), move the bracket outwards, at most WIDENINGS times; past that the search
    ends with the status exhausted."""
    return ["let seu_widened = 0", "let seu_wrong = 1",
            "while seu_wrong gt 0",
            "  if seu_status gt 0", "    break", "  end",
            "  let seu_try = %s" % end] + step + [
            "  let seu_steps = seu_steps + 1",
            "  let seu_wrong = seu_up eq %d" % wrong,
            "  if seu_wrong gt 0",
            "    if seu_widened ge %d" % WIDENINGS,
            "      let seu_status = %d" % exhausted,
            "    else"] + ["      " + move for move in moves] + [
            "      let seu_widened = seu_widened + 1",
            "    end",
            "  end",
            "end"]


def search_lines(output, output_high, half, low, high, charge="q", fixed=()):
    """The search as ngspice control lines: both ends of the bracket first, each widened while
    it is on the wrong side, then bisection to TOLERANCE. It leaves seu_status, seu_lo, seu_hi
    and seu_steps."""
    step = ["  " + line for line in trial(output, output_high, half, charge, list(fixed))]
    lines = ["let seu_lo = %g" % low, "let seu_hi = %g" % high, "let seu_status = 0", "let seu_steps = 0"]
    lines += widened_end("seu_lo", 1, ["let seu_hi = seu_lo", "let seu_lo = seu_lo / %g" % WIDEN], 2, step)
    lines += widened_end("seu_hi", 0, ["let seu_lo = seu_hi", "let seu_hi = seu_hi * %g" % WIDEN], 1, step)
    lines += ["while seu_hi / seu_lo gt %g" % (1 + TOLERANCE),
              "  if seu_status gt 0", "    break", "  end",
              "  if seu_steps ge %d" % STEPS, "    let seu_status = 3", "    break", "  end",
              "  let seu_try = sqrt(seu_lo * seu_hi)"] + step
    lines += ["  let seu_steps = seu_steps + 1",
              "  if seu_up gt 0", "    let seu_hi = seu_try", "  else", "    let seu_lo = seu_try", "  end",
              "end"]
    return lines


def search_deck(title, models, circuit_lines, node, junction, output, output_high, vdd, low, high):
    lines = ["* %s" % title] + models + [".param q=0"] + circuit_lines + [strike_line(node, junction)]
    lines += [".control"] + search_lines(output, output_high, vdd / 2, low, high)
    lines += ["echo seu: $&seu_status $&seu_lo $&seu_hi $&seu_steps", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_result(text, where):
    """(status, low, high, steps) from the search's echo."""
    found = re.findall(r"^seu: (\S+) (\S+) (\S+) (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise SeuError("%s: the search printed %s result lines, one expected; see run.log" % (where, len(found)))
    try:
        status, low, high, steps = int(float(found[0][0])), float(found[0][1]), float(found[0][2]), int(float(found[0][3]))
    except ValueError:
        raise SeuError("%s: search result not understood: %s" % (where, " ".join(found[0])))
    if status not in STATUS:
        raise SeuError("%s: unknown search status %d" % (where, status))
    return STATUS[status], low, high, steps


def levels_deck(models, circuit_lines, probes, states, vdd):
    """DC levels of the probed nodes in each input state, one op each."""
    lines = ["* levels"] + models + circuit_lines + [".control"]
    for k, state in enumerate(states):
        for pin, bit in state.items():
            lines.append("alter v%s dc=%g" % (pin.lower(), vdd * bit))
        lines.append("op")
        for probe in probes:
            lines += ["let seu_level = v(%s)" % probe, "echo level %d %s $&seu_level" % (k, probe)]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_levels(text, count, probes, where):
    found = {}
    for state, probe, value in re.findall(r"^level (\d+) (\S+) (\S+)\s*$", text, re.M):
        try:
            found[(int(state), probe)] = float(value)
        except ValueError:
            raise SeuError("%s: level of %s not understood: %s" % (where, probe, value))
    missing = [(k, probe) for k in range(count) for probe in probes if (k, probe) not in found]
    if missing:
        raise SeuError("%s: no level printed for %s in state %d" % (where, missing[0][1], missing[0][0]))
    return found


# ----------------------------------------------------------------------------
# Study
# ----------------------------------------------------------------------------

class Strike:
    """One search: a junction on a node, in an input state, at a corner."""

    def __init__(self, cell, corner, node, role, junction, state, output_high, capacitance):
        self.cell, self.corner, self.node, self.role = cell, corner, node, role
        self.junction, self.state, self.output_high, self.capacitance = junction, state, output_high, capacitance
        self.status, self.low, self.high, self.steps = "not exposed", None, None, 0

    @property
    def qcrit(self):
        """Critical charge in fC, or None where the search found none."""
        return (self.low * self.high) ** 0.5 * 1e15 if self.status == "critical" else None

    def state_text(self):
        return " ".join("%s=%d" % item for item in sorted(self.state.items())) or "none"


def states_of(netlist):
    inputs = netlist.inputs()
    return [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]


def strikes(cell, load, corner, extracted, folder, usage=None):
    """Every exposed (node, junction, state) of a cell, from its DC levels; a node that no state
    exposes gives one entry that stays 'not exposed'."""
    vdd = corner["vdd"]
    states = states_of(cell)
    nodes = cell.nodes()
    output = cell.outputs()[0]
    probes = [node_ref(cell, net) for net in nodes] + ([node_ref(cell, output)] if output not in nodes else [])
    includes = [extracted / ("%s.spice" % cell.name), extracted / ("%s.spice" % load.name)]
    lines = circuit(cell, load, states[0], vdd, includes)
    text = spice.run_ngspice(folder / "levels", levels_deck(spice.models(corner), lines, probes, states, vdd), usage)
    levels = read_levels(text, len(states), probes, folder / "levels")
    load_width = sum(w for _, _, g, _, _, w in load.devices if g == load.inputs()[0])
    found = []
    for net, junctions in nodes.items():
        role = "output" if net in cell.ports else "internal"
        capacitance = cell.capacitance(net, load_width if role == "output" else 0.0)
        exposed = []
        for k, state in enumerate(states):
            high = levels[(k, node_ref(cell, net))] > vdd / 2
            out_high = levels[(k, node_ref(cell, output))] > vdd / 2
            for junction in sorted(junctions):
                if (junction == "n") == high:
                    exposed.append(Strike(cell.name, corner["name"], net, role, junction, state, out_high, capacitance))
        found += exposed or [Strike(cell.name, corner["name"], net, role, "-", {}, None, capacitance)]
    return found


def search(strike, cell, load, corner, extracted, folder, usage=None):
    """Run one strike's search and fill in its result."""
    vdd = corner["vdd"]
    includes = [extracted / ("%s.spice" % cell.name), extracted / ("%s.spice" % load.name)]
    lines = circuit(cell, load, strike.state, vdd, includes)
    low, high = bracket(strike, vdd)
    deck = search_deck("%s %s %s %s" % (cell.name, corner["name"], strike.node, strike.junction), spice.models(corner),
                       lines, node_ref(cell, strike.node), strike.junction, node_ref(cell, cell.outputs()[0]),
                       strike.output_high, vdd, low, high)
    text = spice.run_ngspice(folder, deck, usage)
    strike.status, strike.low, strike.high, strike.steps = read_result(text, folder)
    if strike.status == "undecided":
        raise SeuError("%s: the search of %s %s did not reach %g %% within %d simulations" % (
            folder, cell.name, strike.node, 100 * TOLERANCE, STEPS))
    return strike


def study(names, corners_by_cell, extracted, work, pool):
    """Every strike of every cell at its corners, searched in the pool."""
    extracted, work = Path(extracted).resolve(), Path(work)
    load = netlist_of(LOAD, extracted)
    cells = {name: netlist_of(name, extracted) for name in names}
    jobs = []
    for name in names:
        for corner in corners_by_cell[name]:
            folder = work / name / corner["name"]
            for k, strike in enumerate(strikes(cells[name], load, corner, extracted, folder)):
                if strike.junction == "-":
                    jobs.append((strike, None))
                else:
                    jobs.append((strike, pool.submit(search, strike, cells[name], load, corner, extracted, folder / ("strike%d" % k))))
    return [future.result() if future else strike for strike, future in jobs]


# ----------------------------------------------------------------------------
# Drain spacing, kit comparison, families and LET
# ----------------------------------------------------------------------------

def kit_gds():
    return kit.root() / "libs.ref" / "sg13g2_stdcell" / "gds" / "sg13g2_stdcell.gds"


def drain_spacing(name, gds, folder):
    """Least spacing between drains of different nets from the hardening deck, as text: a figure
    in um, 'one net', or why the deck could not judge the cell. Its markers do not matter here:
    the kit's cells have no rings and fail ring.closed."""
    folder.mkdir(parents=True, exist_ok=True)
    summary = folder / ("%s.txt" % name)
    summary.unlink(missing_ok=True)
    command = ["klayout", "-b", "-r", str(TOP / "decks" / "hardening.drc"), "-rd", "input=%s" % gds, "-rd", "cell=%s" % name,
               "-rd", "report=%s" % (folder / ("%s.lyrdb" % name)), "-rd", "summary=%s" % summary, "-rd", "figures=0"]
    result = subprocess.run(command, cwd=TOP, capture_output=True, text=True, timeout=600)
    if result.returncode == 2 and "no ring (no tap Activ)" in result.stderr:
        return "not measured, the deck finds no tap Activ"
    if result.returncode not in (0, 1) or not summary.is_file():
        raise SeuError("hardening deck on %s failed (exit %d): %s" % (name, result.returncode, result.stderr.strip()[-200:]))
    found = re.search(r"^figure drain\.spacing\.least (\S+)$", summary.read_text(), re.M)
    if not found:
        raise SeuError("%s: no drain spacing in the deck's summary" % summary)
    return "one net" if found.group(1) == "none" else "%.3f um" % float(found.group(1))


def least(rows, cell, corner):
    """The least critical charge of a cell at a corner over its nodes, or None where it has no
    exposed node; a node that never upsets does not lower it."""
    values = [row.qcrit for row in rows if row.cell == cell and row.corner == corner and row.qcrit is not None]
    return min(values) if values else None


def family_of(name):
    """Family and drive of a cell: uvr_buf_x4 is ('uvr_buf', 4)."""
    match = re.fullmatch(r"(uvr_[a-z][a-z0-9]*)_x(\d+)", name)
    return (match.group(1), int(match.group(2))) if match else (None, None)


def family_order(leasts):
    """Each family's cells by drive, and the pairs in which a larger drive does not hold more
    charge than the next smaller one; a family of one is not judged.

    leasts maps a cell to its least critical charge."""
    families = {}
    for name, value in leasts.items():
        family, drive = family_of(name)
        if family:
            families.setdefault(family, []).append((drive, name, value))
    report = {}
    for family, members in sorted(families.items()):
        members.sort()
        if len(members) < 2:
            report[family] = (members, None)
            continue
        misses = [(smaller, larger) for smaller, larger in zip(members, members[1:])
                  if smaller[2] is None or larger[2] is None or not larger[2] > smaller[2]]
        report[family] = (members, misses)
    return report


def let_estimate(qcrit_fc):
    """Threshold LET in MeV cm2/mg that deposits the critical charge over the collection depth."""
    return qcrit_fc / (FC_PER_UM_PER_LET * DEPTH_UM)


def kit_match(rows, row):
    """The kit cell's strike of the same role and junction at the same corner, in the same input
    state where the kit cell has it, or None."""
    partner = KIT.get(row.cell)
    found = [other for other in rows
             if other.cell == partner and other.corner == row.corner and other.role == row.role and other.junction == row.junction]
    same = [other for other in found if other.state == row.state]
    return (same or found or [None])[0]


def analytic(strike, cell, load, corner, extracted, folder):
    """C VDD / 2 plus the restoring current times the fall time constant, in fC, for one strike:
    the node's capacitance from a small-signal run at 1 GHz at the held level, and the restoring
    current with the node forced to half the supply. Returns (capacitance F, current A, estimate)."""
    vdd = corner["vdd"]
    extracted = Path(extracted).resolve()
    node = node_ref(cell, strike.node)
    lines = circuit(cell, load, strike.state, vdd, [extracted / ("%s.spice" % cell.name), extracted / ("%s.spice" % load.name)])
    small = ["* capacitance"] + spice.models(corner) + lines + ["iac 0 %s dc 0 ac 1" % node, ".control", "ac lin 1 1g 1g",
             "let seu_c = imag(1 / v(%s)) / (2 * pi * 1e9)" % node, "echo capacitance $&seu_c", "quit", ".endc", ".end"]
    forced = ["* restoring current"] + spice.models(corner) + lines + ["vforce %s 0 %g" % (node, vdd / 2), ".control", "op",
              "let seu_i = abs(i(vforce))", "echo current $&seu_i", "quit", ".endc", ".end"]
    values = []
    for name, deck, word in (("capacitance", small, "capacitance"), ("current", forced, "current")):
        text = spice.run_ngspice(Path(folder) / name, "\n".join(deck) + "\n")
        found = re.findall(r"^%s (\S+)\s*$" % word, text, re.M)
        if len(found) != 1:
            raise SeuError("%s: no %s printed; see run.log" % (Path(folder) / name, word))
        values.append(float(found[0]))
    capacitance, current = values
    return capacitance, current, (capacitance * vdd / 2 + current * FALL_PS * 1e-12) * 1e15


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

COLUMNS = ["cell", "corner", "node", "role", "junction", "state", "status", "qcrit_fc", "kit_cell", "kit_qcrit_fc",
           "ratio", "drain_spacing", "let_estimate"]


def table_rows(rows, spacings):
    """One dictionary per strike, with the kit's strike of the same role beside it."""
    found = []
    for row in rows:
        partner = kit_match(rows, row) if row.cell in KIT else None
        spacing = spacings.get(row.cell)
        found.append({
            "cell": row.cell, "corner": row.corner, "node": row.node, "role": row.role, "junction": row.junction,
            "state": row.state_text(), "status": row.status,
            "qcrit_fc": "%.2f" % row.qcrit if row.qcrit is not None else "",
            "kit_cell": KIT.get(row.cell, ""),
            "kit_qcrit_fc": "%.2f" % partner.qcrit if partner is not None and partner.qcrit is not None else "",
            "ratio": "%.2f" % (row.qcrit / partner.qcrit) if partner is not None and partner.qcrit and row.qcrit else "",
            "drain_spacing": spacing,
            "let_estimate": "%.2f" % let_estimate(row.qcrit) if row.qcrit is not None else "",
        })
    return found


def write_csv(path, found, title="seu.csv    critical charge of every drain node; written by python -m uvring.seu"):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as out:
        out.write("# %s\n" % title)
        writer = csv.DictWriter(out, fieldnames=COLUMNS)
        writer.writeheader()
        writer.writerows(found)


def read_record(path, cells):
    """The strikes of the given cells in the study's record, with their figures, and each cell's
    drain spacing; a missing record, a cell without a row or a row not understood fails."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if not line.startswith("#")]
    except OSError:
        raise SeuError("no record of the study %s; run make seu-study" % path)
    reader = csv.DictReader(lines)
    if reader.fieldnames != COLUMNS:
        raise SeuError("%s: header is not %s" % (path, ",".join(COLUMNS)))
    found, spacings = [], {}
    for number, row in enumerate(reader, 2):
        if None in row or None in row.values():
            raise SeuError("%s: row %d has %s fields, %d expected" % (path, number, "more" if None in row else "fewer", len(COLUMNS)))
        if row["cell"] not in cells:
            continue
        try:
            state = {} if row["state"] == "none" else {pin: int(bit) for pin, bit in (item.split("=") for item in row["state"].split())}
            if row["status"] not in list(STATUS.values()) + ["not exposed"]:
                raise ValueError("status %s" % row["status"])
            strike = Strike(row["cell"], row["corner"], row["node"], row["role"], row["junction"], state, None, None)
            strike.status = row["status"]
            if strike.status == "critical":
                strike.low = strike.high = float(row["qcrit_fc"]) * 1e-15
        except ValueError as error:
            raise SeuError("%s: row %d not understood: %s" % (path, number, error))
        found.append(strike)
        spacings[row["cell"]] = row["drain_spacing"]
    missing = [name for name in cells if name not in spacings]
    if missing:
        raise SeuError("%s holds no strike of %s; run make seu-study" % (path, ", ".join(missing)))
    return found, spacings


def record_differences(fresh, recorded):
    """How the record's typical strikes of the freshly struck cells differ from the fresh ones:
    a strike on one side only, another status, or a critical charge apart by more than the
    search's tolerance. Empty where the record is of the cells as they are drawn."""
    cells = {row.cell for row in fresh}
    key = lambda row: (row.cell, row.node, row.junction, row.state_text())
    new = {key(row): row for row in fresh if row.corner == TYPICAL}
    old = {key(row): row for row in recorded if row.corner == TYPICAL and row.cell in cells}
    found = ["%s %s %s %s: only in the %s" % (k + ("record" if k in old else "run",)) for k in sorted(set(new) ^ set(old))]
    for k in sorted(set(new) & set(old)):
        if new[k].status != old[k].status:
            found.append("%s %s %s %s: %s, the record says %s" % (k + (new[k].status, old[k].status)))
        elif new[k].qcrit is not None and abs(new[k].qcrit - old[k].qcrit) > TOLERANCE * old[k].qcrit:
            found.append("%s %s %s %s: %.2f fC, the record says %.2f fC" % (k + (new[k].qcrit, old[k].qcrit)))
    return found


def describe_source():
    """The commit of the code a study ran on, marked where the tree held uncommitted changes."""
    result = subprocess.run(["git", "describe", "--always", "--dirty=, with uncommitted changes"], cwd=TOP,
                            capture_output=True, text=True)
    if result.returncode != 0 or not result.stdout.strip():
        raise SeuError("cannot name the commit of the study's code: %s" % result.stderr.strip())
    return result.stdout.strip()


def summary(rows, names, out=sys.stdout):
    """Each uvring cell's least critical charge at each corner beside its kit cell's, the family
    orders, and the misses: a return of (cells below their kit cell, family misses)."""
    below = []
    print("%-16s %-18s %10s %10s  %-14s %10s" % ("cell", "corner", "least fC", "", "kit cell", "least fC"), file=out)
    for name in names:
        if name not in KIT:
            continue
        for corner in sorted({row.corner for row in rows if row.cell == name}):
            mine, theirs = least(rows, name, corner), least(rows, KIT[name], corner)
            shown = lambda value: "%.2f" % value if value is not None else "not exposed"
            note = ""
            if mine is not None and theirs is not None and mine < theirs:
                below.append((name, corner, mine, theirs))
                note = "  below the kit"
            print("%-16s %-18s %10s %10s  %-14s %10s%s" % (name, corner, shown(mine), "", KIT[name],
                                                         shown(theirs) if theirs is not None or corner == TYPICAL else "not run", note), file=out)
    orders = family_order({name: least(rows, name, TYPICAL) for name in names if name in KIT})
    misses = []
    for family, (members, missed) in orders.items():
        text = ", ".join("%s %s" % (name, "%.2f fC" % value if value is not None else "not exposed") for _, name, value in members)
        if missed is None:
            print("family %s: %s; a family of one, not judged" % (family, text), file=out)
        else:
            print("family %s: %s; %s" % (family, text, "rises with drive" if not missed else "does not rise with drive"), file=out)
            misses += [(family, smaller, larger) for smaller, larger in missed]
    never = [row for row in rows if row.status == "never"]
    for row in never:
        print("never upsets within the widest bracket: %s %s %s at %s" % (row.cell, row.node, row.junction, row.corner), file=out)
    return below, misses


# ----------------------------------------------------------------------------
# Sign-off benches
# ----------------------------------------------------------------------------

def bench(cell, load, strikes_found, vdd):
    """A deck for the sign-off that searches the critical charge of the cell's output for each
    exposed junction and prints each and the least, in fC. signoff supplies the models and the
    cells, and the supply as {vdd}; the vdd given here, the typical corner's, scales only the
    first bracket."""
    output = cell.outputs()[0]
    node = node_ref(cell, output)
    mine = [strike for strike in strikes_found if strike.node == output and strike.junction != "-"]
    if not mine:
        raise SeuError("%s: no state exposes the output %s, so it has no bench" % (cell.name, output))
    inputs = cell.inputs()
    name = "seu_%s" % cell.name
    charges = []
    for strike in mine:
        charge = "q_%s_%s" % (output.lower(), strike.junction)
        if sum(1 for other in mine if other.junction == strike.junction) > 1:
            charge += "_" + "".join("%s%d" % (pin.lower(), bit) for pin, bit in sorted(strike.state.items()))
        charges.append(charge)
    lines = ["* %s.sp    critical charge of the output of %s" % (name, cell.name),
             "* " + "-" * 76,
             "* Generated by python -m uvring.seu --benches from the extracted netlist; rebuild with make benches, never edit.",
             ".param %s" % " ".join(["%s=0" % charge for charge in charges] + ["level_%s=0" % pin.lower() for pin in inputs])]
    nets = {port: port for port in cell.ports}
    nets.update({"VDD": "vdd", "VSS": "vss"})
    lines.append(instance("xdut", cell, nets))
    lines.append(instance("xload0", load, {load.inputs()[0]: output, load.outputs()[0]: "load0", "VDD": "vdd", "VSS": "vss"}))
    lines += ["vvdd vdd 0 {vdd}", "vvss vss 0 0"]
    lines += ["v%s %s 0 {level_%s*vdd}" % (pin.lower(), pin.lower(), pin.lower()) for pin in inputs]
    lines += [strike_line(node, strike.junction, charge) for strike, charge in zip(mine, charges)]

    # vectors made before the first simulation stay in reach of every later one; a vector
    # first made after a simulation is lost with that simulation's plot
    lines.append(".control")
    lines += ["let seu_%s = 0" % charge for charge in charges] + ["let seu_found_%s = 9" % charge for charge in charges]
    lines += ["let %s = 0" % vector for vector in ("seu_least",) + SEARCH_VECTORS]
    found = []
    for strike, charge in zip(mine, charges):
        fixed = ["alterparam level_%s = %d" % (pin.lower(), strike.state[pin]) for pin in inputs]
        fixed += ["alterparam %s = 0" % other for other in charges if other != charge]
        low, high = bracket(strike, vdd)
        lines += search_lines(node, strike.output_high, "0.5 * vecmax(v(vdd))", low, high, charge, fixed)
        figure = "qcrit_%s_fc" % charge[len("q_"):]
        lines += ["if seu_status eq 0", "  let seu_%s = sqrt(seu_lo * seu_hi) * 1e15" % charge, "  echo %s = $&seu_%s" % (figure, charge),
                  "else", "  echo %s: no critical charge, search status $&seu_status" % figure, "end",
                  "let seu_found_%s = seu_status" % charge]
        found.append(charge)
    condition = " and ".join("seu_found_%s eq 0" % charge for charge in found)
    lines += ["if %s" % condition, "  let seu_least = seu_%s" % found[0]]
    for charge in found[1:]:
        lines += ["  if seu_%s lt seu_least" % charge, "    let seu_least = seu_%s" % charge, "  end"]
    lines += ["  echo qcrit_%s_fc = $&seu_least" % output.lower(), "end", ".endc", ".end"]
    return name, "\n".join(lines) + "\n"


def write_benches(names, extracted, folder, work):
    """benches/seu_CELL.sp of each cell whose output some state exposes, from the typical corner's levels."""
    extracted = Path(extracted).resolve()
    load = netlist_of(LOAD, extracted)
    corner = next(c for c in spice.corners() if c["name"] == TYPICAL)
    written = []
    for name in names:
        cell = netlist_of(name, extracted)
        found = strikes(cell, load, corner, extracted, Path(work) / "benches" / name)
        if not [strike for strike in found if strike.node == cell.outputs()[0] and strike.junction != "-"]:
            continue
        bench_name, text = bench(cell, load, found, corner["vdd"])
        path = Path(folder) / ("%s.sp" % bench_name)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        written.append(path)
    return written


# ----------------------------------------------------------------------------
# Sequential cells
# ----------------------------------------------------------------------------

# ports of a flip-flop whose Q takes D at the rising edge of CLK
CLOCK, DATA = "CLK", "D"

# bench in ns: CLK rises at EDGE to store D and, where the strike finds CLK low, falls at FALL;
# D turns to the complement at TURN where the strike needs it. The strike starts at STRIKE, Q
# is read READ after it and again a PERIOD later, after one full cycle whose edges lie an
# eighth and five eighths into it; every edge ramps over RAMP_PS. At the slow corner the open
# master takes 0.5 ns to follow D and Q is still rising 250 ps after a clock edge, so the
# strike comes 1 ns after TURN and the second read 750 ps after the last edge. The cycle's
# clock phases last 1 ns, above the least pulse widths of the extracted flip-flop, whose
# clock phases are slower than its schematic's.
EDGE_NS, FALL_NS, TURN_NS, STRIKE_NS = 0.1, 0.4, 0.5, 1.5
READ_NS, PERIOD_NS, RAMP_PS          = 1.0, 2.0, 20

# a drain node as the strike starts must lie within this share of the supply from a rail
SETTLED = 0.1

# a single strike on a latch node must not upset up to this charge, so its widening stops there
LATCH_CAP_FC = 1000.0

ROLES = ("clock", "data", "latch", "output")

SEQUENTIAL_COLUMNS = ["cell", "corner", "node", "role", "junction", "clk", "stored", "d", "status", "qcrit_fc",
                      "transient", "transient_fc", "trials"]


def is_sequential(netlist):
    return CLOCK in netlist.ports and DATA in netlist.ports


def schematic_netlist(name, out, path=None):
    """A cell's schematic as ngspice reads it: the kit's MOS as subcircuits, widths in um."""
    try:
        drawn = schematic.read(name, path, sizes=False)
    except schematic.SchematicError as error:
        raise SeuError(str(error))
    lines = ["* %s    schematic of %s as ngspice reads it" % (Path(out).name, name),
             ".subckt %s %s" % (name, " ".join(drawn.ports))]
    for device in drawn.devices:
        if device.params.get("m", 1) != 1 or "w" not in device.params or "l" not in device.params:
            raise SeuError("%s: MOS %s needs w and l and no multiplier" % (name, device.name))
        sizes = "w=%.6gu l=%.6gu" % (device.params["w"] * 1e6, device.params["l"] * 1e6)
        if "ng" in device.params:
            sizes += " ng=%d" % device.params["ng"]
        lines.append("X%s %s %s %s" % (device.name, " ".join(device.nets), device.model, sizes))
    lines.append(".ends %s" % name)
    out = Path(out).resolve()
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return Netlist(name, out)


def sequential_roles(cell):
    """Role of each drain node: 'output' for a port, 'clock' or 'data' for a node that only
    inverters lead to from CLK or D, and 'latch' for the rest."""
    pulls = {}
    for _, drain, gate, source, _, _ in cell.devices:
        for net, other in ((drain, source), (source, drain)):
            if other in RAILS and net not in RAILS:
                pulls.setdefault(net, set()).add(gate)
    nodes = cell.nodes()
    roles = {CLOCK: "clock", DATA: "data"}
    while True:
        found = {net: roles[next(iter(pulls[net]))] for net in nodes
                 if net not in roles and net not in cell.ports and len(pulls.get(net, ())) == 1 and next(iter(pulls[net])) in roles}
        if not found:
            break
        roles.update(found)
    return {net: "output" if net in cell.ports else roles.get(net, "latch") for net in nodes}


def latches(cell, roles):
    """The latch nodes in groups that hold each other through gates, in netlist order."""
    group = {net: [net] for net, role in roles.items() if role == "latch"}
    for _, drain, gate, source, _, _ in cell.devices:
        for net, other in ((drain, source), (source, drain)):
            if gate in group and net in group and other in RAILS and group[gate] is not group[net]:
                joined = group[gate] + group[net]
                for member in joined:
                    group[member] = joined
    order, found = list(group), []
    for net in order:
        if group[net] not in found:
            found.append(group[net])
    return [sorted(members, key=order.index) for members in found]


class Sequential:
    """One strike on a sequential cell at a corner: a node, or a pair of one latch's nodes struck
    with equal charges, with CLK held at clock, stored held and D held at data. upset and
    transient are each search's (status, low C, high C); returns is True where Q, at the least
    charge that crosses half the supply, comes back."""

    def __init__(self, cell, corner, nodes, role, junctions, clock, stored, data, capacitance):
        self.cell, self.corner, self.nodes, self.role, self.junctions = cell, corner, tuple(nodes), role, tuple(junctions)
        self.clock, self.stored, self.data, self.capacitance = clock, stored, data, capacitance
        self.cap = LATCH_CAP_FC * 1e-15 if role == "latch" else None
        self.upset, self.transient, self.returns, self.trials = None, None, None, 0

    @property
    def node(self):
        return "+".join(self.nodes)

    @property
    def qcrit(self):
        """Least charge in fC that changes the stored value, or None where the search found none."""
        return (self.upset[1] * self.upset[2]) ** 0.5 * 1e15 if self.upset and self.upset[0] == "critical" else None

    @property
    def transient_fc(self):
        """Least charge in fC at which Q crosses half the supply and comes back, or None."""
        if not self.transient or self.transient[0] != "critical" or not self.returns:
            return None
        return (self.transient[1] * self.transient[2]) ** 0.5 * 1e15

    def state_text(self):
        return "%s=%d stored=%d %s=%d" % (CLOCK, self.clock, self.stored, DATA, self.data)

    def status_text(self):
        return result_text(self.upset, "upset")

    def transient_text(self):
        if self.transient and self.transient[0] == "critical":
            return "transient" if self.returns else "with the upset"
        return result_text(self.transient, "transient")


def result_text(result, what):
    if result is None:
        return "not searched"
    status, low, high = result
    if status == "never":
        return "no %s up to %.0f fC" % (what, high * 1e15)
    if status == "always":
        return "%s at any charge down to %.3g fC" % (what, low * 1e15)
    return status


def pulse_line(label, node, junction):
    """The strike as strike_line gives it, starting at STRIKE_NS, every pulse of a deck at the
    same charge q."""
    ends = (node, "0") if junction == "n" else ("0", node)
    start = STRIKE_NS * 1000
    return "iseu%s %s %s exp(0 {q/%gp} %gp %gp %gp %gp)" % (label, ends[0], ends[1], FALL_PS - RISE_PS, start, RISE_PS, start, FALL_PS)


def read_times():
    """Times in ns of the two reads of Q."""
    first = STRIKE_NS + READ_NS
    return first, first + PERIOD_NS


def signal(start, edges, vdd):
    """pwl text of a logic signal from the level start, each edge (ns, level) a ramp about its time."""
    points = [(0.0, start)]
    for time, level in edges:
        points += [(time * 1000 - RAMP_PS / 2, points[-1][1]), (time * 1000 + RAMP_PS / 2, level)]
    return "pwl(%s)" % " ".join("%gp %g" % (time, level * vdd) for time, level in points)


def sequential_deck(title, models, circuit_lines, struck, output, clock, stored, data, vdd, charge, probes=()):
    """One trial: the caller's lines place the cell with the nets clk and d and its load and
    supplies; struck is [(node, junction)], each struck with the charge. It prints Q at both
    reads and Q's least and most from the strike to the first read, and each probe's level as
    the strike starts."""
    first, second = read_times()
    clock_edges = [(EDGE_NS, 1)] + ([(FALL_NS, 0)] if clock == 0 else [])
    clock_edges += [(first + PERIOD_NS / 8, 1 - clock), (first + 5 * PERIOD_NS / 8, clock)]
    data_edges = [(TURN_NS, data)] if data != stored else []
    lines = ["* %s" % title] + list(models) + [".param q=%g" % charge] + list(circuit_lines)
    lines += ["v%s %s 0 %s" % (CLOCK.lower(), CLOCK.lower(), signal(0, clock_edges, vdd)),
              "v%s %s 0 %s" % (DATA.lower(), DATA.lower(), signal(stored, data_edges, vdd))]
    lines += [pulse_line(k, node, junction) for k, (node, junction) in enumerate(struck)]
    lines += [".control", "tran %gp %gn 0 %gp" % (STEP_PS / 5, second + 0.01, STEP_PS),
              "meas tran seu_first find v(%s) at=%gn" % (output, first),
              "meas tran seu_second find v(%s) at=%gn" % (output, second),
              "meas tran seu_least min v(%s) from=%gn to=%gn" % (output, STRIKE_NS, first),
              "meas tran seu_most max v(%s) from=%gn to=%gn" % (output, STRIKE_NS, first),
              "echo seu: $&seu_first $&seu_second $&seu_least $&seu_most"]
    for k, probe in enumerate(probes):
        lines += ["meas tran seu_level%d find v(%s) at=%gn" % (k, probe, STRIKE_NS), "echo level %s $&seu_level%d" % (probe, k)]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_trial(text, where):
    """(Q at the first read, Q at the second, Q's least, Q's most) in volts from a trial's echo."""
    if "simulation(s) aborted" in text:
        raise SeuError("%s: ngspice aborted the transient; see run.log" % where)
    found = re.findall(r"^seu: (.*?)\s*$", text, re.M)
    if len(found) != 1:
        raise SeuError("%s: the trial printed %d result lines, one expected; see run.log" % (where, len(found)))
    words = found[0].split()
    try:
        values = [float(word) for word in words]
    except ValueError:
        values = []
    if len(values) != 4 or not all(math.isfinite(value) for value in values):
        raise SeuError("%s: trial result not understood: %s" % (where, found[0]))
    return tuple(values)


def read_probes(text, probes, where):
    found = dict(re.findall(r"^level (\S+) (\S+)\s*$", text, re.M))
    levels = {}
    for probe in probes:
        try:
            levels[probe] = float(found[probe])
        except (KeyError, ValueError):
            raise SeuError("%s: no level of %s understood; see run.log" % (where, probe))
    return levels


def judged(reads, stored, data, vdd):
    """(upset, crossed) of one trial: the stored value changed at the first read, or Q differs
    from the held D after the full cycle; Q crossed half the supply before the first read."""
    first, second, least, most = reads
    half = vdd / 2
    upset = (first > half) != bool(stored) or (second > half) != bool(data)
    crossed = least < half if stored else most > half
    return upset, crossed


def bracket_search(upsets, low, high, cap=None, tolerance=TOLERANCE, steps=STEPS):
    """The search of the combinational decks done trial by trial: upsets(charge) is True where a
    strike of that charge upsets. A cap stops the widening of the high end there, however many
    widenings that takes. Returns (status, low, high) in coulombs."""
    if cap is not None:
        high = min(high, cap)
        low = min(low, high / WIDEN)
    count = 0

    def tried(charge):
        nonlocal count
        count += 1
        return upsets(charge)

    # low end
    widened = 0
    while tried(low):
        if widened >= WIDENINGS:
            return "always", low, high
        low, high = low / WIDEN, low
        widened += 1

    # high end
    widened = 0
    widenings = WIDENINGS if cap is None else max(WIDENINGS, math.ceil(math.log(cap / high, WIDEN) - 1e-9))
    while not tried(high):
        if widened >= widenings or (cap is not None and high >= cap):
            return "never", low, high
        low, high = high, high * WIDEN if cap is None else min(high * WIDEN, cap)
        widened += 1

    # bisection
    while high / low > 1 + tolerance:
        if count >= steps:
            return "undecided", low, high
        middle = (low * high) ** 0.5
        if tried(middle):
            high = middle
        else:
            low = middle
    return "critical", low, high


def search_trials(strike, deck_of, vdd, folder, tolerance=TOLERANCE, steps=STEPS, usage=None):
    """Both searches of one strike from a bracket on its capacitance, each trial an ngspice run
    of deck_of(charge) in its own folder, a charge tried once: the least charge that changes
    the stored value, then the least at which Q crosses half the supply."""
    known = {}

    def verdict(charge):
        if charge not in known:
            where = Path(folder) / ("trial%02d" % (len(known) + 1))
            known[charge] = judged(read_trial(spice.run_ngspice(where, deck_of(charge), usage), where),
                                   strike.stored, strike.data, vdd)
        return known[charge]

    low, high = bracket(strike, vdd)
    strike.upset = bracket_search(lambda charge: verdict(charge)[0], low, high, strike.cap, tolerance, steps)
    strike.transient = bracket_search(lambda charge: verdict(charge)[1], low, high, strike.cap, tolerance, steps)
    if strike.transient[0] == "critical":
        strike.returns = not verdict(strike.transient[2])[0]
    strike.trials = len(known)
    for what, result in (("upset", strike.upset), ("transient", strike.transient)):
        if result[0] == "undecided":
            raise SeuError("%s: the %s search of %s %s did not reach %g %% within %d simulations" % (
                folder, what, strike.cell, strike.node, 100 * tolerance, steps))
    return strike


def sequential_levels(cell, load, corner, folder, mapper=map, usage=None):
    """Each drain node's level as the strike starts, by (CLK held, value stored, D held), from
    runs without a strike, in each of which every node must have settled at a rail and Q must
    hold the stored value and take D in the cycle."""
    vdd = corner["vdd"]
    lines = circuit(cell, load, {}, vdd, [cell.path, load.path])
    probes = [node_ref(cell, net) for net in cell.nodes()]
    output = node_ref(cell, cell.outputs()[0])

    def run(state):
        clock, stored, data = state
        where = Path(folder) / ("clk%d_stored%d_d%d" % state)
        deck = sequential_deck("%s levels" % cell.name, spice.models(corner), lines, [], output, clock, stored, data, vdd, 0, probes)
        text = spice.run_ngspice(where, deck, usage)
        reads = read_trial(text, where)
        if judged(reads, stored, data, vdd)[0]:
            raise SeuError("%s: without a strike %s does not hold %d with %s=%d and take %s=%d in the cycle (Q %.3f V, then %.3f V)" % (
                where, cell.name, stored, CLOCK, clock, DATA, data, reads[0], reads[1]))
        levels = read_probes(text, probes, where)
        for net, probe in zip(cell.nodes(), probes):
            if SETTLED * vdd < levels[probe] < (1 - SETTLED) * vdd:
                raise SeuError("%s: %s is at %.3f V as the strike starts, not yet at a rail; the bench gives the cell too little time" % (
                    where, net, levels[probe]))
        return {net: levels[probe] for net, probe in zip(cell.nodes(), probes)}

    states = list(itertools.product((0, 1), repeat=3))
    return dict(zip(states, mapper(run, states)))


def exposed(cell, corner, levels, struck, role, load_width):
    """The strikes of nodes struck together in the four states, each node with the junction its
    level exposes; D is held at the stored value or, for a clock or data node, at its
    complement, or a latch opened by the strike would pass the value it already holds."""
    nodes = cell.nodes()
    found = []
    for clock, stored in itertools.product((0, 1), repeat=2):
        data = stored if role in ("latch", "output") else 1 - stored
        level = levels[(clock, stored, data)]
        junctions = ["n" if level[net] > corner["vdd"] / 2 else "p" for net in struck]
        if any(junction not in nodes[net] for net, junction in zip(struck, junctions)):
            continue
        capacitance = min(cell.capacitance(net, load_width if net in cell.ports else 0.0) for net in struck)
        found.append(Sequential(cell.name, corner["name"], struck, role, junctions, clock, stored, data, capacitance))
    return found


def sequential_strikes(cell, load, corner, levels):
    """Every drain node of a sequential cell struck alone in each of the four states."""
    roles = sequential_roles(cell)
    load_width = sum(w for _, _, g, _, _, w in load.devices if g == load.inputs()[0])
    return [strike for net in cell.nodes() for strike in exposed(cell, corner, levels, (net,), roles[net], load_width)]


def pair_strikes(cell, corner, levels):
    """Every pair of one latch's nodes struck together with equal charges in each of the four
    states, for the named study only."""
    groups = latches(cell, sequential_roles(cell))
    return [strike for members in groups for pair in itertools.combinations(members, 2)
            for strike in exposed(cell, corner, levels, pair, "latch", 0.0)]


def search_sequential(strike, cell, load, corner, folder, tolerance=TOLERANCE, steps=STEPS, usage=None):
    """Run one strike's searches on the cell and fill in its results."""
    vdd = corner["vdd"]
    lines = circuit(cell, load, {}, vdd, [cell.path, load.path])
    struck = [(node_ref(cell, net), junction) for net, junction in zip(strike.nodes, strike.junctions)]
    deck_of = lambda charge: sequential_deck("%s %s %s %s %s" % (cell.name, corner["name"], strike.node, "+".join(strike.junctions),
                                                                 strike.state_text()), spice.models(corner), lines, struck,
                                             node_ref(cell, cell.outputs()[0]), strike.clock, strike.stored, strike.data, vdd, charge)
    return search_trials(strike, deck_of, vdd, folder, tolerance, steps, usage)


def sequential_study(cells, load, corners, work, pool, pairs=False):
    """Every strike of every sequential cell at its corners and, with pairs, every latch pair's,
    searched in the pool; cells maps a name to its netlist."""
    jobs = []
    for name, cell in cells.items():
        for corner in corners[name]:
            folder = Path(work) / name / corner["name"]
            levels = sequential_levels(cell, load, corner, folder / "levels", pool.map)
            for k, strike in enumerate(sequential_strikes(cell, load, corner, levels)):
                jobs.append(pool.submit(search_sequential, strike, cell, load, corner, folder / ("strike%d" % k)))
            for k, strike in enumerate(pair_strikes(cell, corner, levels) if pairs else []):
                jobs.append(pool.submit(search_sequential, strike, cell, load, corner, folder / ("pair%d" % k)))
    return [job.result() for job in jobs]


def sequential_rows(found):
    rows = []
    for strike in found:
        rows.append({
            "cell": strike.cell, "corner": strike.corner, "node": strike.node, "role": strike.role,
            "junction": "+".join(strike.junctions), "clk": strike.clock, "stored": strike.stored, "d": strike.data,
            "status": strike.status_text(), "qcrit_fc": "%.2f" % strike.qcrit if strike.qcrit is not None else "",
            "transient": strike.transient_text(),
            "transient_fc": "%.2f" % strike.transient_fc if strike.transient_fc is not None else "",
            "trials": strike.trials,
        })
    return rows


def write_sequential(path, found):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as out:
        out.write("# %s    strikes of the sequential cells; written by python -m uvring.seu\n" % path.name)
        writer = csv.DictWriter(out, fieldnames=SEQUENTIAL_COLUMNS)
        writer.writeheader()
        writer.writerows(sequential_rows(found))


def sequential_misses(found):
    """Single strikes on a latch node that change the stored value below the cap."""
    return [strike for strike in found if strike.role == "latch" and len(strike.nodes) == 1 and strike.upset[0] != "never"]


def sequential_summary(found, out=sys.stdout):
    print("%-12s %-16s %-7s %-6s %-5s %-22s %-28s %s" % ("cell", "corner", "node", "role", "junc", "state", "upset", "transient"), file=out)
    for strike in found:
        upset = "%.2f fC" % strike.qcrit if strike.qcrit is not None else strike.status_text()
        transient = "%.2f fC" % strike.transient_fc if strike.transient_fc is not None else strike.transient_text()
        print("%-12s %-16s %-7s %-6s %-5s %-22s %-28s %s" % (strike.cell, strike.corner, strike.node, strike.role,
              "+".join(strike.junctions), strike.state_text(), upset, transient), file=out)


def sequential_cells(names, extracted, schematic_folder=None):
    """The named cells that are sequential, each with its netlist: the extracted one or, given a
    folder, its schematic written there, in which case every named cell must be sequential. A
    cell whose extracted netlist cannot be read is left to the combinational run, which names
    the fault."""
    found = {}
    for name in names:
        if schematic_folder is not None:
            cell = schematic_netlist(name, Path(schematic_folder) / ("%s.spice" % name))
            if not is_sequential(cell):
                raise SeuError("--schematic strikes sequential cells only, and %s has no %s and %s" % (name, CLOCK, DATA))
            found[name] = cell
            continue
        try:
            cell = netlist_of(name, Path(extracted).resolve())
        except SeuError:
            continue
        if is_sequential(cell):
            found[name] = cell
    return found


def left_to_study(sequential, asked):
    """The sequential cells that a run leaves out: every one in the typical run of the whole
    library, as their strikes take longer than CI's share of the stage, and none in the named
    study or where cells are named."""
    return [] if asked else sorted(sequential)


def run_sequential(cells, corners, extracted, work, pairs):
    """The sequential cells' strikes at the corners, written to seu_sequential.csv in work and
    shown; returns the single latch strikes that upset."""
    load = netlist_of(LOAD, Path(extracted).resolve())
    with ThreadPoolExecutor(max_workers=spice.worker_count()) as pool:
        found = sequential_study(cells, load, {name: corners for name in cells}, Path(work).resolve() / "sequential", pool, pairs)
    write_sequential(Path(work) / "seu_sequential.csv", found)
    print("uvring: wrote %s" % (Path(work) / "seu_sequential.csv"))
    sequential_summary(found)
    return sequential_misses(found)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(prog="python -m uvring.seu", description="critical charge of every drain node against the kit")
    parser.add_argument("--extracted", default="build/extracted", help="folder of CELL.spice from signoff extract, the kit's cells too")
    parser.add_argument("--gds", default="build/gds", help="folder of CELL.gds, for the drain spacing")
    parser.add_argument("--work", help="folder of the ngspice and deck runs (default build/seu, or build/seu-study)")
    parser.add_argument("--study", action="store_true",
                        help="the named study: the kit's cells beside the library's and the slow corner too, written to the record")
    parser.add_argument("--record", default=str(RECORD), help="the study's record, which the typical run reads the kit's figures from")
    parser.add_argument("--benches", metavar="FOLDER", help="write the sign-off benches of the cells' outputs to FOLDER instead")
    parser.add_argument("--kit-cells", action="store_true", help="print the kit cells that the study extracts, and stop")
    parser.add_argument("--load-cell", action="store_true", help="print the kit cell that loads every output, and stop")
    parser.add_argument("--schematic", action="store_true",
                        help="strike the named sequential cells on their schematic, for a cell without a layout")
    parser.add_argument("--pairs", action="store_true", help="with --study: strike each pair of a sequential cell's latch nodes too")
    parser.add_argument("cells", nargs="*", help="cells of the library (default: every cell with devices)")
    args = parser.parse_args(argv)
    if args.pairs and not args.study:
        parser.error("--pairs is for the named study only; give --study too")
    if args.kit_cells:
        print(" ".join(sorted(set(KIT.values()) | {LOAD})))
        return 0
    if args.load_cell:
        print(LOAD)
        return 0
    work = Path(args.work or ("build/seu-study" if args.study else "build/seu"))
    try:
        names = args.cells or library.logic_cells()
        sequential = sequential_cells(names, args.extracted, work / "schematic" if args.schematic else None)
        names = [name for name in names if name not in sequential]

        for name in left_to_study(sequential, args.study or args.schematic or bool(args.cells) or bool(args.benches)):
            print("uvring: %s is sequential; its strikes run in the named study (make seu-study) or when named, "
                  "and signoff/pending holds seu:%s" % (name, name))
            del sequential[name]
        if args.benches:
            for name in sequential:
                print("uvring: %s is sequential; its strikes have no sign-off bench" % name)
            for path in write_benches(names, args.extracted, args.benches, work):
                print("uvring: wrote %s" % path)
            return 0
        found = {c["name"]: c for c in spice.corners()}
        needed = [TYPICAL, SLOW] if args.study else [TYPICAL]
        if [name for name in needed if name not in found]:
            raise SeuError("the %s needs the corners %s" % ("study" if args.study else "typical run", " and ".join(needed)))
        below, misses, latch_misses = [], [], []
        if names:
            kits = list(dict.fromkeys(KIT[name] for name in names if name in KIT))
            source = describe_source() if args.study else None

            # the typical run strikes the library's cells and takes the kit's from the record
            recorded, kit_spacings = ([], {}) if args.study else read_record(args.record, kits)
            struck = names + kits if args.study else names
            corners_by_cell = {name: [found[corner] for corner in needed] for name in names}
            corners_by_cell.update({name: [found[TYPICAL]] for name in kits})
            with ThreadPoolExecutor(max_workers=spice.worker_count()) as pool:
                rows = study(struck, corners_by_cell, args.extracted, work, pool)
                gds = {name: Path(args.gds) / ("%s.gds" % name) for name in names}
                gds.update({name: kit_gds() for name in kits if args.study})
                spacings = dict(zip(gds, pool.map(lambda name: drain_spacing(name, gds[name], work / "spacing" / name), gds)))
            spacings.update(kit_spacings)
            table = table_rows(rows + recorded, spacings)
            write_csv(work / "seu.csv", [row for row in table if args.study or row["cell"] in names])
            print("uvring: wrote %s" % (work / "seu.csv"))
            if args.study:
                write_csv(Path(args.record), table, "%s    critical charge of every drain node, the library's and the kit's; "
                          "written by python -m uvring.seu --study (make seu-study) on the code of commit %s, never edited"
                          % (Path(args.record).name, source))
                print("uvring: wrote %s" % args.record)
            below, misses = summary(rows + recorded, names)
        if sequential:
            latch_misses = run_sequential(sequential, [found[name] for name in needed], args.extracted, work, args.pairs)
    except (SeuError, spice.SpiceError, library.LibraryError, kit.KitError) as error:
        print("uvring: %s" % error, file=sys.stderr)
        return 1
    for name, corner, mine, theirs in below:
        print("miss: %s holds %.2f fC at %s, below its kit cell's %.2f fC" % (name, mine, corner, theirs))
    for family, smaller, larger in misses:
        print("miss: in family %s, %s (%s) does not hold more than %s (%s)" % (
            family, larger[1], larger[2], smaller[1], smaller[2]))
    for strike in latch_misses:
        print("miss: %s %s at %s with %s: a single strike on a latch node gives %s, where none may upset up to %.0f fC" % (
            strike.cell, strike.node, strike.corner, strike.state_text(),
            "%.2f fC" % strike.qcrit if strike.qcrit is not None else strike.status_text(), LATCH_CAP_FC))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
