# ----------------------------------------------------------------------------
# seu.py    critical charge of every drain node against the kit
# ----------------------------------------------------------------------------

import argparse
import csv
import itertools
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from uvring import kit, library, spice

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
    parser.add_argument("cells", nargs="*", help="cells of the library (default: every cell with devices)")
    args = parser.parse_args(argv)
    if args.kit_cells:
        print(" ".join(sorted(set(KIT.values()) | {LOAD})))
        return 0
    if args.load_cell:
        print(LOAD)
        return 0
    work = Path(args.work or ("build/seu-study" if args.study else "build/seu"))
    try:
        names = args.cells or library.logic_cells()
        if args.benches:
            for path in write_benches(names, args.extracted, args.benches, work):
                print("uvring: wrote %s" % path)
            return 0
        found = {c["name"]: c for c in spice.corners()}
        needed = [TYPICAL, SLOW] if args.study else [TYPICAL]
        if [name for name in needed if name not in found]:
            raise SeuError("the %s needs the corners %s" % ("study" if args.study else "typical run", " and ".join(needed)))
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
    except (SeuError, spice.SpiceError, library.LibraryError, kit.KitError) as error:
        print("uvring: %s" % error, file=sys.stderr)
        return 1
    for name, corner, mine, theirs in below:
        print("miss: %s holds %.2f fC at %s, below its kit cell's %.2f fC" % (name, mine, corner, theirs))
    for family, smaller, larger in misses:
        print("miss: in family %s, %s (%s) does not hold more than %s (%s)" % (
            family, larger[1], larger[2], smaller[1], smaller[2]))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
