# ----------------------------------------------------------------------------
# characterise.py    NLDM timing, power and leakage of the uvring cells
# ----------------------------------------------------------------------------

import argparse
import itertools
import math
import re
import sys
from concurrent.futures import Future, ThreadPoolExecutor, as_completed
from pathlib import Path

from uvring import constraint, kit, schematic, spice

TOP = Path(__file__).resolve().parent.parent

# the grid: input transitions (ns, 20 to 80 %) and loads (pF per unit of drive after the
# first), the kit's 0.0186, 0.0966, 0.174, 0.3294, 0.6408 and 2.5074 ns and its 0.001, 0.0234,
# 0.039, 0.0648 and 0.3 pF among them, with more points where delay and transition bend most,
# at short and long transitions and below 0.0234 pF, so that straight lines between index
# points hold the cell within 5 % or 2 ps (uvring characterisation, section 1)
SLEWS      = (0.0186, 0.032, 0.055, 0.0966, 0.174, 0.3294, 0.6408, 1.0, 1.6, 2.5074)
FIRST_LOAD = 0.001
LOADS      = (0.0015, 0.004, 0.0105, 0.0234, 0.039, 0.0648, 0.14, 0.3)

SETTLE     = 0.02
LOW, HIGH  = 0.2, 0.8
MIDDLE     = 0.5

# transient step: a share of the faster of the input ramp and the output edge expected
STEP_SHARE      = 10
STEP_LEAST_PS   = 2.0
STEP_MOST_PS    = 20.0
REFERENCE_PS    = 0.4

# output transition (ns per pF of load per unit of drive) of the library's cells at the
# fastest input: the least and the most of rise and fall over the cells, from the Liberty
# of commit 7b560fa; the least bounds the step and the most sizes the holds
SLOPES = {
    "tt": (2.9, 4.6),
    "ss": (4.5, 7.0),
    "ff": (1.85, 2.95),
}

# an output edge is never faster than this share of the input transition, as a buffer's
# first stage sharpens a slow input (0.031 at the fast corner for uvr_buf_x4)
SLEW_SHARE = 0.03

# hold after each input ramp: the output settles within 2 % of a rail by 2.1 times
# the most transition after the ramp ends (uvr_buf_x4, every corner)
HOLD_LEAST_NS = 0.25
HOLD_SHARE    = 2.5

# table points (slew index, load index): Verilog specify delays, and pin capacitance and
# the parasitics study at the middle
SPECIFY_POINT     = (3, 4)
CAPACITANCE_POINT = (5, 6)
MIDDLE_POINT      = (5, 6)

# constraint table point (data index, clock index) of the Verilog timing checks: the kit
# grid's fastest transitions, the nearest to the specify delays' input transition
SPECIFY_CONSTRAINT_POINT = (0, 0)

# output functions in Liberty syntax, the drive in multiples of uvr_inv_x1 and, for a gate,
# the devices in series in its stack, which slow the output's settling by that much and give
# each transient the opposite edge after the hold
LOGIC = {
    "uvr_inv_x1":     {"drive": 1,  "functions": {"Y": "!A"}},
    "uvr_inv_x2":     {"drive": 2,  "functions": {"Y": "!A"}},
    "uvr_inv_x4":     {"drive": 4,  "functions": {"Y": "!A"}},
    "uvr_inv_x8":     {"drive": 8,  "functions": {"Y": "!A"}},
    "uvr_tiehi":      {"drive": 1,  "functions": {"HI": "1"}},
    "uvr_buf_x2":     {"drive": 2,  "functions": {"X": "A"}},
    "uvr_buf_x4":     {"drive": 4,  "functions": {"X": "A"}},
    "uvr_buf_x8":     {"drive": 8,  "functions": {"X": "A"}},
    "uvr_buf_x16":    {"drive": 16, "functions": {"X": "A"}},
    "uvr_clkbuf_x16": {"drive": 16, "functions": {"X": "A"}},
    "uvr_clkbuf_x4":  {"drive": 4,  "functions": {"X": "A"}},
    "uvr_clkbuf_x8":  {"drive": 8,  "functions": {"X": "A"}},
    "uvr_clkinv_x8":  {"drive": 8,  "functions": {"Y": "!A"}},
    "uvr_tielo":      {"drive": 1,  "functions": {"LO": "0"}},
    "uvr_nand2_x1":   {"drive": 1,  "functions": {"Y": "!(A&B)"}, "stack": 2},
    "uvr_nand2_x2":   {"drive": 2,  "functions": {"Y": "!(A&B)"}, "stack": 2},
    "uvr_nor2_x1":    {"drive": 1,  "functions": {"Y": "!(A|B)"}, "stack": 2},
    "uvr_nor2_x2":    {"drive": 2,  "functions": {"Y": "!(A|B)"}, "stack": 2},
}

# flip-flops: the ff group, the outputs as functions of its state, and the drive; kept apart
# from LOGIC, whose every cell the layout model must plan
SEQUENTIAL = {
    "uvr_dff_x1": {"drive": 1, "ff": {"next_state": "D", "clocked_on": "CLK"}, "functions": {"Q": "IQ"},
                   "master": ("m1", "m2", "m3", "m4")},
}


class CharacteriseError(Exception):
    pass


def logic_of(name):
    """The cell's entry in LOGIC or SEQUENTIAL, or None."""
    return LOGIC.get(name) or SEQUENTIAL.get(name)


# ----------------------------------------------------------------------------
# Functions and arcs
# ----------------------------------------------------------------------------

def evaluate(function, values):
    """A Liberty function of ! & ^ | (in that precedence) and parentheses, at pin values 0 or 1."""
    tokens = re.findall(r"[A-Za-z_][A-Za-z0-9_]*|[01!&|^()]|\S", function)
    position = [0]

    def peek():
        return tokens[position[0]] if position[0] < len(tokens) else None

    def take():
        position[0] += 1
        return tokens[position[0] - 1]

    def factor():
        token = peek()
        if token is None:
            raise CharacteriseError("function '%s' ends early" % function)
        take()
        if token == "!":
            return 1 - factor()
        if token == "(":
            value = either()
            if peek() != ")":
                raise CharacteriseError("function '%s' has an unclosed parenthesis" % function)
            take()
            return value
        if token in ("0", "1"):
            return int(token)
        if token in values:
            return int(values[token])
        raise CharacteriseError("function '%s': '%s' is neither a pin nor an operator" % (function, token))

    def both():
        value = factor()
        while peek() == "&":
            take()
            value &= factor()
        return value

    def differ():
        value = both()
        while peek() == "^":
            take()
            value ^= both()
        return value

    def either():
        value = differ()
        while peek() == "|":
            take()
            value |= differ()
        return value

    result = either()
    if peek() is not None:
        raise CharacteriseError("function '%s' is not understood at '%s'" % (function, peek()))
    return result


class Arc:
    def __init__(self, pin, output, sense, sides):
        self.pin, self.output, self.sense, self.sides = pin, output, sense, sides

    def out_rising(self, in_rising):
        return in_rising if self.sense == "positive_unate" else not in_rising


def arcs(inputs, functions):
    """Every input to output arc, its sense and the side states that let it through."""
    found = []
    for output, function in functions.items():
        for pin in inputs:
            others = [p for p in inputs if p != pin]
            sides, senses = [], set()
            for bits in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, bits))
                low, high = evaluate(function, dict(side, **{pin: 0})), evaluate(function, dict(side, **{pin: 1}))
                if low != high:
                    sides.append(side)
                    senses.add("positive_unate" if high else "negative_unate")
            if sides:
                sense = senses.pop() if len(senses) == 1 else "non_unate"
                if sense == "non_unate":
                    raise CharacteriseError("arc %s to %s is not unate; the characteriser has no such arc" % (pin, output))
                found.append(Arc(pin, output, sense, sides))
    return found


# ----------------------------------------------------------------------------
# Measurements on waveforms
# ----------------------------------------------------------------------------

def crossing(t, v, level, rising, after):
    """First time after 'after' at which v crosses level in the given direction."""
    for k in range(1, len(t)):
        if t[k] <= after:
            continue
        a, b = v[k - 1], v[k]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            return t[k - 1] + (level - a) * (t[k] - t[k - 1]) / (b - a)
    raise CharacteriseError("no %s crossing of %.4g after %.4g s" % ("rising" if rising else "falling", level, after))


def delay(t, vin, vout, vdd, in_rising, out_rising, after):
    start = crossing(t, vin, MIDDLE * vdd, in_rising, after)
    return crossing(t, vout, MIDDLE * vdd, out_rising, after) - start


def transition(t, v, vdd, rising, after):
    first, second = (LOW, HIGH) if rising else (HIGH, LOW)
    return crossing(t, v, second * vdd, rising, after) - crossing(t, v, first * vdd, rising, after)


def integral(t, y, start, stop):
    total = 0.0
    for k in range(1, len(t)):
        a, b = max(t[k - 1], start), min(t[k], stop)
        if b <= a:
            continue
        span = t[k] - t[k - 1]
        ya = y[k - 1] + (y[k] - y[k - 1]) * (a - t[k - 1]) / span
        yb = y[k - 1] + (y[k] - y[k - 1]) * (b - t[k - 1]) / span
        total += (ya + yb) / 2 * (b - a)
    return total


def supply_energy(t, current, vdd, start, stop):
    """Energy in J delivered by a supply at vdd whose source current (ngspice sign) is given."""
    return vdd * integral(t, [-i for i in current], start, stop)


def internal_energy(supplied, leakage_w, window, load_f, vdd, swing):
    """Supply energy less leakage, and less the energy that the supply put into the load, C VDD
    times the swing in volts by which the supply raised the load."""
    return supplied - leakage_w * window - load_f * vdd * swing


def value_at(t, v, at):
    """v at time at, between the samples on either side; the last sample stands for a time
    within the rounding of the stop time (as check_ends allows)."""
    for k in range(1, len(t)):
        if t[k] >= at:
            return v[k - 1] + (v[k] - v[k - 1]) * (at - t[k - 1]) / (t[k] - t[k - 1])
    if len(t) and at <= t[-1] * (1 + 1e-6):
        return v[-1]
    raise CharacteriseError("no sample at %.4g s; the waveform ends at %.4g s" % (at, t[-1]))


def load_swing(t, v, start, end, out_rising):
    """Volts by which the supply raised the load in a window: the whole rise of a rising
    output, settled or not, and nothing for a falling one."""
    if not out_rising:
        return 0.0
    return value_at(t, v, end) - value_at(t, v, start)


# ----------------------------------------------------------------------------
# ngspice runs
# ----------------------------------------------------------------------------

def slopes(process):
    if process not in SLOPES:
        raise CharacteriseError("no output slope for process '%s'; known: %s" % (process, ", ".join(sorted(SLOPES))))
    return SLOPES[process]


def expected_transition(process, slew_ns, load_pf, drive):
    """The fastest output edge in ns that the library's cells give at one grid point."""
    return max(slopes(process)[0] * load_pf / drive, SLEW_SHARE * slew_ns)


def step_rule(ramp_ns, edge_ns):
    """Largest transient step in ps, a share of the faster of the input ramp and the output edge."""
    if ramp_ns <= 0 or edge_ns <= 0:
        raise CharacteriseError("ramp %g ns and output edge %g ns must both be positive" % (ramp_ns, edge_ns))
    return min(STEP_MOST_PS, max(STEP_LEAST_PS, 1000 * min(ramp_ns, edge_ns) / STEP_SHARE))


def hold(process, load_pf, drive):
    """Time in ns from the end of an input ramp to the next edge, for the output to settle."""
    return HOLD_LEAST_NS + HOLD_SHARE * slopes(process)[1] * load_pf / drive


def edges(slew_ns, load_pf, drive, process, stack=1):
    """Ramp, start of the input's edge, and stop time in ns, for one grid point."""
    ramp = ramp_of(slew_ns)
    after = math.ceil(100 * hold(process, load_pf, drive / stack)) / 100
    first = 0.2
    return ramp, first, first + ramp + after


def windows(slew_ns, load_pf, drive, process, stack=1):
    """(start, end) in ns of each input edge of one transient at one grid point: the edge from
    the DC operating point and, for a cell with a series stack, the opposite edge after the hold."""
    ramp, first, stop = edges(slew_ns, load_pf, drive, process, stack)
    spans = [(first, stop)]
    if stack > 1:
        spans.append((stop, stop + stop - first))
    return spans


def point_step(process, slew_ns, load_pf, drive):
    ramp = ramp_of(slew_ns)
    return step_rule(ramp, expected_transition(process, slew_ns, load_pf, drive))


def timing_deck(netlist, cell, ports, corner, pin, side, slews_ns, loads_pf, drive, step_ps=None, share=1.0, stack=1):
    """One ngspice run of every load at each of the given input slews.

    Each grid point gets two transients, the input rising and then falling, each from the DC
    operating point with the input at its first level, and edges and a step of its own or the
    fixed step_ps. For a cell with a series stack, each transient then makes the opposite edge
    at the end of the hold, in which the output has settled. Returns the deck, the outputs and
    the windows of each transient."""
    vdd = corner["vdd"]
    process = corner["process"]
    ramp, first, stop = edges(slews_ns[0], loads_pf[0], drive, process, stack)
    lines = ["* %s %s arc from %s, slews %s ns" % (cell, corner["name"], pin, " ".join("%g" % s for s in slews_ns))]
    lines += spice.models(corner)
    lines += [".param tramp=%.12gn tback=%.12gn vbefore=0 vafter=%g" % (ramp, stop, vdd),
              ".include %s" % netlist,
              "xdut %s %s" % (" ".join(port.lower() for port in ports), cell),
              "vvdd vdd 0 %g" % vdd, "vvss vss 0 0"]
    back = " {tback} {vafter} {tback+tramp} {vbefore}" if stack > 1 else ""
    for port in ports:
        if port == pin:
            lines.append("v%s %s 0 pwl(0 {vbefore} %gn {vbefore} {%gn+tramp} {vafter}%s)" % (port.lower(), port.lower(), first, first, back))
        elif port in side:
            lines.append("v%s %s 0 %g" % (port.lower(), port.lower(), vdd * side[port]))
    outputs = [port for port in ports if port not in side and port != pin and port not in ("VDD", "VSS")]
    for output in outputs:
        lines.append("cload_%s %s 0 %gp" % (output.lower(), output.lower(), loads_pf[0]))
    lines += [".control", "set appendwrite", "set wr_singlescale"]
    vectors = " ".join(["v(%s)" % pin.lower()] + ["v(%s)" % o.lower() for o in outputs] + ["i(vvdd)", "i(v%s)" % pin.lower()])
    times = []
    for slew in slews_ns:
        for load in loads_pf:
            ramp, first, _ = edges(slew, load, drive, process, stack)
            spans = windows(slew, load, drive, process, stack)
            step = (step_ps or point_step(process, slew, load, drive)) * share
            for before, after in ((0, vdd), (vdd, 0)):
                times.append(spans)
                lines += ["alterparam tramp=%.12gn" % ramp, "alterparam tback=%.12gn" % spans[0][1],
                          "alterparam vbefore=%g" % before, "alterparam vafter=%g" % after, "reset"]
                for output in outputs:
                    lines.append("alter cload_%s c=%gp" % (output.lower(), load))
                lines.append("tran %gp %.12gn 0 %gp" % (step, spans[-1][1], step))
                lines.append("wrdata waves.txt %s" % vectors)
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", outputs, times


def leakage_deck(netlist, cell, ports, inputs, corner):
    vdd = corner["vdd"]
    lines = ["* %s %s leakage" % (cell, corner["name"])] + spice.models(corner)
    lines += [".include %s" % netlist,
              "xdut %s %s" % (" ".join(port.lower() for port in ports), cell),
              "vvdd vdd 0 %g" % vdd, "vvss vss 0 0"]
    lines += ["v%s %s 0 0" % (pin.lower(), pin.lower()) for pin in inputs]
    lines += [".control"]
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        for pin, bit in zip(inputs, bits):
            lines.append("alter v%s dc=%g" % (pin.lower(), vdd * bit))
        lines += ["op", "let leak = -i(vvdd)", 'echo "leak_%s = $&leak"' % "".join(map(str, bits))]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_waves(path, columns, runs):
    """The waveforms of each transient that wrdata appended: a list of column lists."""
    if not path.is_file():
        raise CharacteriseError("%s: ngspice wrote no waveforms" % path)
    waves, current = [], None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise CharacteriseError("%s:%d: line not understood: %s" % (path, number, line.strip()[:60]))
        if len(values) != columns:
            raise CharacteriseError("%s:%d: %d columns, %d expected" % (path, number, len(values), columns))
        if current is None or values[0] == 0.0:
            current = [[] for _ in range(columns)]
            waves.append(current)
        for column, value in zip(current, values):
            column.append(value)
    if len(waves) != runs:
        raise CharacteriseError("%s: %d transients, %d expected" % (path, len(waves), runs))
    return waves


def read_leakage(text, inputs, where):
    found = {}
    for line in text.splitlines():
        if line.startswith("leak_"):
            match = re.fullmatch(r"leak_([01]*) = ([-+0-9.eE]+)", line.strip())
            if not match:
                raise CharacteriseError("%s: measurement line not understood: %s" % (where, line.strip()))
            found[match.group(1)] = float(match.group(2))
    states = ["".join(map(str, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]
    missing = [state for state in states if state not in found]
    if missing:
        raise CharacteriseError("%s: no leakage printed for input states %s" % (where, ", ".join(missing)))
    return found


# ----------------------------------------------------------------------------
# One cell at one corner
# ----------------------------------------------------------------------------

class Cell:
    def __init__(self, name, netlist):
        self.name = name
        sch = schematic.read(name)
        self.ports = sch.ports
        self.directions = sch.directions
        self.has_devices = bool(sch.devices)
        self.inputs = [p for p in sch.ports if sch.directions[p] == "I"]
        self.outputs = [p for p in sch.ports if sch.directions[p] == "O"]
        self.logic = logic_of(name)
        if self.has_devices and self.logic is None:
            raise CharacteriseError("%s has devices but no Liberty function in uvring.characterise.LOGIC or SEQUENTIAL" % name)
        self.netlist = Path(netlist).resolve()
        if self.has_devices:
            try:
                spice.whole_subcircuit(self.netlist, name)
            except spice.SpiceError as error:
                raise CharacteriseError(str(error))
        self.drive = self.logic["drive"] if self.logic else 1
        self.stack = self.logic.get("stack", 1) if self.logic else 1
        self.size = sum(1 for line in self.netlist.read_text().splitlines() if line.startswith(("X", "x", "M", "m"))) if self.has_devices else 0
        self.sequential = bool(self.logic) and "ff" in self.logic
        self.clock, self.data = flip_flop_pins(name, self.logic, self.inputs, self.outputs) if self.sequential else (None, None)
        self.arcs = arcs(self.inputs, self.logic["functions"]) if self.logic and not self.sequential else []

    def loads(self):
        return [FIRST_LOAD] + [load * self.drive for load in LOADS]


# ngspice now and then gives up at an edge of the input ("timestep too small") for one
# step and not for another, so an aborted run is repeated at these shares of the step;
# at half the step every edge of the input lies on the step's grid
RETRIES = (1.0, 0.5, 0.25)


def timing_job(cell, corner, arc, side, slews, folder, step_ps=None, loads=None, netlist=None, usage=None):
    """Points of the given input transitions (ns), each a list over the loads (pF, the cell's
    index unless given), from one ngspice run."""
    loads = loads or cell.loads()
    for share in RETRIES:
        deck, outputs, times = timing_deck(netlist or cell.netlist, cell.name, cell.ports, corner, arc.pin, side,
                                           slews, loads, cell.drive, step_ps, share, cell.stack)
        log = spice.run_ngspice(folder, deck, usage)
        if "simulation(s) aborted" not in log:
            break
    else:
        raise CharacteriseError("%s: ngspice aborted a transient at every step tried" % folder)
    columns = 3 + len(outputs) + 1
    waves = read_waves(folder / "waves.txt", columns, len(times))
    check_ends(waves, [(spans[0][0], spans[-1][1]) for spans in times], folder)
    vdd = corner["vdd"]
    k = outputs.index(arc.output)
    points = []
    for n, load in enumerate(loads * len(slews)):
        point, held = {}, {}
        for in_rising, wave, spans in zip((True, False), waves[2 * n:2 * n + 2], times[2 * n:2 * n + 2]):
            t, vin, vout, ivdd, iin = wave[0], wave[1], wave[2 + k], wave[2 + len(outputs)], wave[3 + len(outputs)]
            for rising, (start, stop), found in zip((in_rising, not in_rising), spans, (point, held)):
                found.update(measure_edge(t, vin, vout, ivdd, iin, vdd, arc, rising, load * 1e-12, (start * 1e-9, stop * 1e-9), folder))
        points.append(centred(point, held))
    return [points[j * len(loads):(j + 1) * len(loads)] for j in range(len(slews))]


def centred(rest, held):
    """Figures of one grid point: with edges after the hold, each delay and transition the middle
    of the edge from rest and the same edge after the hold, the two ends of the spread that the
    charge of a stack's inner node gives (uvring characterisation, section 1); energy and
    capacitance those of the edge from rest."""
    point = dict(rest)
    for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        if key in held:
            point[key] = (rest[key] + held[key]) / 2
    return point


def check_ends(waves, times, where):
    """Every transient reached its stop time (ns); one that ngspice gave up stops short."""
    for wave, (_, stop) in zip(waves, times):
        if wave[0][-1] < stop * 1e-9 * (1 - 1e-6):
            raise CharacteriseError("%s: a transient ended at %.4g s before its stop at %.4g s" % (where, wave[0][-1], stop * 1e-9))


def measure_edge(t, vin, vout, ivdd, iin, vdd, arc, in_rising, load_f, times, where):
    """Figures of one input edge in a transient of its own, whose output must start settled at
    one rail and end settled at the other."""
    start, stop = times
    out_rising = arc.out_rising(in_rising)
    for at, level in ((start, not out_rising), (stop, out_rising)):
        value = vout[max(k for k in range(len(t)) if t[k] <= at)]
        if abs(value - vdd * level) > SETTLE * vdd:
            raise CharacteriseError("%s: output %.3f V at %.3g s has not settled to %s" % (where, value, at, "VDD" if level else "VSS"))
    edge = "rise" if out_rising else "fall"
    point = {"cell_" + edge: delay(t, vin, vout, vdd, in_rising, out_rising, start) * 1e9,
             edge + "_transition": transition(t, vout, vdd, out_rising, start) * 1e9,
             edge + "_energy": supply_energy(t, ivdd, vdd, start, stop),
             edge + "_window": stop - start,
             edge + "_load": load_f,
             edge + "_swing": load_swing(t, vout, start, stop, out_rising)}
    charge = integral(t, [-i for i in iin], start, stop)
    point["cap_" + ("rise" if in_rising else "fall")] = abs(charge) / vdd * 1e12
    return point


def fold(tables, n, points):
    """Enter one slew's points of one side state; the slowest side state sets each entry."""
    for m, point in enumerate(points):
        for key, value in point.items():
            grid = tables.setdefault(key, [[None] * len(points) for _ in SLEWS])
            grid[n][m] = value if grid[n][m] is None else max(grid[n][m], value)


def submit_corner(cell, corner, folder, pool, usage=None):
    """Start the runs of one cell at one corner: one for each side state of each arc, holding every
    slew, and one for the leakage."""
    if cell.sequential:
        return submit_sequential(cell, corner, folder, pool, usage)
    jobs = {"leakage": None, "timing": []}
    if not cell.logic:
        return jobs
    for a, arc in enumerate(cell.arcs):
        for s, side in enumerate(arc.sides):
            jobs["timing"].append((a, pool.submit(timing_job, cell, corner, arc, side, SLEWS,
                                                  folder / ("arc%d_side%d" % (a, s)), usage=usage)))
    jobs["leakage"] = pool.submit(spice.run_ngspice, folder / "leakage",
                                  leakage_deck(cell.netlist, cell.name, cell.ports, cell.inputs, corner), usage)
    return jobs


def collect_corner(cell, corner, folder, jobs):
    """Tables, capacitance and leakage of one cell at one corner, from its finished runs."""
    if cell.sequential:
        return collect_sequential(cell, corner, folder, jobs)
    result = {"arcs": [], "capacitance": {}, "leakage": {}}
    if not cell.logic:
        return result
    leakage = read_leakage(jobs["leakage"].result(), cell.inputs, folder / "leakage")
    result["leakage"] = {state: current * corner["vdd"] * 1e12 for state, current in leakage.items()}
    for a, arc in enumerate(cell.arcs):
        tables = {}
        for _, future in [job for job in jobs["timing"] if job[0] == a]:
            for n, points in enumerate(future.result()):
                fold(tables, n, points)
        vdd = corner["vdd"]
        for edge in ("rise", "fall"):
            out_rising = edge == "rise"
            tables[edge + "_power"] = [[internal_energy(tables[edge + "_energy"][n][m], leakage_after(result["leakage"], cell.inputs, arc, out_rising) * 1e-12,
                                                        tables[edge + "_window"][n][m], tables[edge + "_load"][n][m], vdd,
                                                        tables[edge + "_swing"][n][m]) * 1e12
                                        for m in range(len(cell.loads()))] for n in range(len(SLEWS))]
        result["arcs"].append((arc, tables))
        n, m = CAPACITANCE_POINT
        caps = (tables["cap_rise"], tables["cap_fall"])
        every = [value for grid in caps for row in grid for value in row]
        result["capacitance"][arc.pin] = (caps[0][n][m], caps[1][n][m], min(every), max(every))
    return result


def leakage_after(leakage, inputs, arc, out_rising):
    """Leakage in pW of the input state after the edge of the first side state."""
    in_high = out_rising if arc.sense == "positive_unate" else not out_rising
    state = dict(arc.sides[0], **{arc.pin: int(in_high)})
    return leakage["".join(str(state[p]) for p in inputs)]


# ----------------------------------------------------------------------------
# Flip-flops
# ----------------------------------------------------------------------------

# push-out of clock-to-Q that defines setup, hold and pulse widths, and the share of the
# supply from its rail within which each node of the master must stay while the slave is
# written, for setup and pulse width (see constraint_job); the write bench holds the master to
# 10 %, and HELD lies a point inside it, as in the bench the master stood 11.0 % from its rail
# at a setup found with 10 % and a 5 ps step, and the slave's write alone moves it 8.2 % at the
# fast corner. The reference trial's data edge lies REFERENCE_NS and both ramps from the clock
# edge, where the master of the slow corner has settled, and its pulse is REFERENCE_NS and its
# ramp wide.
PUSHOUT, HELD = 0.10, 0.09
REFERENCE_NS  = 2.0

# the kit's flip-flop, whose grid the constraint tables take and whose values start a search
# where the committed Liberty has none
KIT_FLIP_FLOP = "sg13g2_dfrbp_1"
KIT_LIBERTY   = "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_%s.lib"
COMMITTED     = TOP / "lib" / "uvring_%s.lib"

# checks of the constraint tables: setup and hold on the data pin, each data edge
CONSTRAINTS = (("setup", True), ("setup", False), ("hold", True), ("hold", False))
PULSES      = (("pulse width", True), ("pulse width", False))

# the clock run's edges, one a period: the pin that moves, its new level and the state after
CLOCK_EDGES = (
    ("clock", 1, 0),
    ("clock", 0, 0),
    ("data",  1, 0),
    ("clock", 1, 1),
    ("clock", 0, 1),
    ("clock", 1, 1),
    ("clock", 0, 1),
    ("data",  0, 1),
    ("clock", 1, 0),
)

# edges of the clock run that are measured: the state rising and falling with the clock, and
# each pin's edges with the state held (the data's with the clock low); the edges that can
# move Q, the first clock edge too, from whatever state the cell starts in
STATE_RISE, STATE_FALL = 3, 8
MOVING                 = (0, STATE_RISE, STATE_FALL)
PASSIVE = {"clock": {"rise": 5, "fall": 4}, "data": {"rise": 2, "fall": 7}}

# time in ns added to each period of the clock run, beyond an inverter's hold, for the
# flip-flop's own delay before Q moves: the kit's sg13g2_dfrbp_1 takes 0.77 ns from the
# clock's 50 % point at the slow corner, the slowest clock and the least load
CLOCK_LEAD_NS = 1.0

# least step in ps of the clock run, above the step rule's at the fast clock slews: the rule's
# 2 ps there costs 2.5 times the processor time and moves clock-to-Q and Q's transition by
# less than 0.4 ps against this step
CLOCK_STEP_LEAST_PS = 5.0

# leakage run: the clock and data levels held in turn, each state of clock, data and the
# flip-flop's state reached at least once; the current is averaged over each hold's end. At
# the slow corner a hold of 2 ns left the nodes settling, 21.6 nW against 12.3 nW at 10 ns
# and 40 ns with CLK and D low and Q high.
LEAKAGE_LEVELS    = ((1, 0), (0, 0), (0, 1), (1, 1), (1, 0), (0, 0), (0, 1), (0, 0), (1, 0), (1, 1))
LEAKAGE_HOLD_NS   = 10.0
LEAKAGE_WINDOW_NS = 0.5
LEAKAGE_STEP_PS   = 10.0


def flip_flop_pins(name, logic, inputs, outputs):
    """The clock and data pins of a flip-flop entry, which must name the cell's two inputs; its
    one output is the state, as the benches read it."""
    ff = logic["ff"]
    clock, data = ff.get("clocked_on"), ff.get("next_state")
    if clock == data or sorted([str(clock), str(data)]) != sorted(inputs):
        raise CharacteriseError("%s: the ff group's clocked_on %s and next_state %s must be the cell's inputs %s"
                                % (name, clock, data, ", ".join(inputs)))
    functions = [logic["functions"].get(output) for output in outputs]
    if functions != ["IQ"]:
        raise CharacteriseError("%s: a flip-flop needs one output whose function is IQ; outputs %s have %s"
                                % (name, ", ".join(outputs) or "none", ", ".join(map(str, functions)) or "none"))
    return clock, data


def ramp_of(slew_ns):
    """Ramp in ns, 0 to 100 %, of a 20 to 80 % transition."""
    return round(slew_ns / (HIGH - LOW), 6)


# ----------------------------------------------------------------------------
# Flip-flops: constraint grid and starting values
# ----------------------------------------------------------------------------

def kit_liberty(corner):
    return kit.root() / (KIT_LIBERTY % corner["name"])


def axis(group, key, template):
    """Values of index_1 or index_2 of a table, else of its template, in ns."""
    words = group.attributes.get(key) or (template.attributes.get(key) if template else None)
    if not words:
        return None
    try:
        return tuple(float(word) for word in ",".join(words).split(","))
    except ValueError:
        raise CharacteriseError("%s of %s %s not understood: %s" % (key, group.kind, group.args, words))


def constraint_grid(library, path):
    """The constraint grid of the kit's sg13g2_dfrbp_1 in a Liberty read from path: its
    CONSTRAINT_4x4 template, whose index_1 is the data (constrained pin) transition and index_2
    the clock (related pin) transition, both 0.0186, 0.51636, 1.263 and 2.5074 ns at
    typ_1p20V_25C, slow_1p08V_125C and fast_1p32V_m40C, and its mpw_CONSTRAINT_4x4 template of
    the clock transition, the same four values. Setup and hold tables must share one grid, as
    must the pulse widths."""
    top = library.find("library")
    cells = top[0].find("cell", KIT_FLIP_FLOP) if top else []
    if not cells:
        raise CharacteriseError("%s holds no cell %s, whose constraint grid the flip-flops take" % (path, KIT_FLIP_FLOP))
    templates = {group.args[0]: group for group in top[0].find("lu_table_template") if group.args}
    expected = ("constrained_pin_transition", "related_pin_transition")

    def indices(pin, timing_type, count):
        groups = [timing for found in cells[0].find("pin", pin) for timing in found.find("timing")
                  if timing.attributes.get("timing_type") == timing_type and timing.attributes.get("related_pin") == "CLK"]
        if len(groups) != 1:
            raise CharacteriseError("%s: %s pin %s has %d %s groups, one expected" % (path, KIT_FLIP_FLOP, pin, len(groups), timing_type))
        found = set()
        for name in ("rise_constraint", "fall_constraint"):
            tables = groups[0].find(name)
            if len(tables) != 1:
                raise CharacteriseError("%s: %s %s of pin %s has %d %s tables, one expected" % (path, KIT_FLIP_FLOP, timing_type, pin, len(tables), name))
            template = templates.get(tables[0].args[0] if tables[0].args else None)
            variables = tuple(template.attributes.get("variable_%d" % (k + 1)) for k in range(count)) if template else None
            if variables != expected[:count]:
                raise CharacteriseError("%s: %s %s %s has variables %s, %s expected" % (
                    path, KIT_FLIP_FLOP, timing_type, name, variables, ", ".join(expected[:count])))
            axes = tuple(axis(tables[0], "index_%d" % (k + 1), template) for k in range(count))
            if None in axes:
                raise CharacteriseError("%s: %s %s %s has no index values" % (path, KIT_FLIP_FLOP, timing_type, name))
            found.add(axes)
        if len(found) != 1:
            raise CharacteriseError("%s: the rise and fall tables of %s %s lie on different grids" % (path, KIT_FLIP_FLOP, timing_type))
        return found.pop()

    setup, hold = indices("D", "setup_rising", 2), indices("D", "hold_rising", 2)
    if setup != hold:
        raise CharacteriseError("%s: setup and hold of %s lie on different grids" % (path, KIT_FLIP_FLOP))
    return {"data": setup[0], "clock": setup[1], "pulse": indices("CLK", "min_pulse_width", 1)[0]}


def read_library(path):
    try:
        return constraint.read_library(path)
    except constraint.ConstraintError as error:
        raise CharacteriseError(str(error))


def starting_value(cell, check, point, committed, committed_path, kit_library, kit_path):
    """Start of a search in s: the committed Liberty's value at the point where it holds the
    cell and arc, else the default, the kit's sg13g2_dfrbp_1 value at the same corner and
    point. A pulse width's point is (0, clock index)."""
    return search_start(cell, check, point, committed, committed_path, kit_library, kit_path)[0]


def search_start(cell, check, point, committed, committed_path, kit_library, kit_path):
    """starting_value, and True where it is the committed Liberty's."""
    try:
        default = constraint.library_value(kit_library, kit_path, KIT_FLIP_FLOP, check, point, None)
        if default is None:
            raise CharacteriseError("%s: %s has no %s at point %s, the default start" % (kit_path, KIT_FLIP_FLOP, check, point))
        value = constraint.library_value(committed, committed_path, cell.name, check, point, None, cell.data, cell.clock)
    except constraint.ConstraintError as error:
        raise CharacteriseError(str(error))
    return (default, False) if value is None else (value, True)


# ----------------------------------------------------------------------------
# Flip-flops: runs
# ----------------------------------------------------------------------------

def instance(cell):
    """The flip-flop on the nets clk, d, q, vdd and vss, as every flip-flop deck places it."""
    nets = {cell.clock: constraint.CLOCK, cell.data: constraint.DATA, cell.outputs[0]: constraint.OUTPUT, "VDD": "vdd", "VSS": "vss"}
    others = [port for port in cell.ports if port not in nets]
    if others:
        raise CharacteriseError("%s: ports %s have no net in the flip-flop's benches" % (cell.name, ", ".join(others)))
    return ["xdut %s %s" % (" ".join(nets[port] for port in cell.ports), cell.name)]


def clock_period(slew_ns, load_pf, drive, process, moves=True):
    """Ramp and period in ns of an edge of the clock run at one grid point: an edge that can
    move Q waits for Q to settle at that load, and one that holds Q only for the cell's own
    nodes, as a load that Q does not drive."""
    ramp = ramp_of(slew_ns)
    settle = hold(process, load_pf, drive) if moves else HOLD_LEAST_NS
    return ramp, ramp + math.ceil(100 * settle) / 100 + CLOCK_LEAD_NS


def clock_edges(slew_ns, load_pf, drive, process, first):
    """Ramp and start in ns of each edge of the clock run at one grid point, and its stop."""
    starts, time = [], first
    for k in range(len(CLOCK_EDGES)):
        ramp, period = clock_period(slew_ns, load_pf, drive, process, k in MOVING)
        starts.append(time)
        time += period
    return ramp, starts, time


def clock_deck(cell, corner, slews_ns, loads_pf, share=1.0):
    """One ngspice run of the clock run at every load of each slew, the clock and data ramps
    alike. The step follows the rule at each load, no finer than CLOCK_STEP_LEAST_PS, or that
    share of it."""
    vdd, process = corner["vdd"], corner["process"]
    first = 0.2
    ramp, starts, _ = clock_edges(slews_ns[0], loads_pf[0], cell.drive, process, first)
    lines = ["* %s %s clock run, slews %s ns" % (cell.name, corner["name"], " ".join("%g" % s for s in slews_ns))]
    lines += spice.models(corner)
    lines += [".param tramp=%.12gn %s" % (ramp, " ".join("tedge%d=%.12gn" % (k, start) for k, start in enumerate(starts))),
              ".include %s" % cell.netlist] + instance(cell)
    lines += ["vvdd vdd 0 %g" % vdd, "vvss vss 0 0"]
    for role, net in (("clock", constraint.CLOCK), ("data", constraint.DATA)):
        level, points = 0, ["0 0"]
        for k, (pin, new, _) in enumerate(CLOCK_EDGES):
            if pin == role:
                points += ["{tedge%d} %g" % (k, level * vdd), "{tedge%d+tramp} %g" % (k, new * vdd)]
                level = new
        lines.append("v%s %s 0 pwl(%s)" % (net, net, " ".join(points)))
    lines.append("cload %s 0 %gp" % (constraint.OUTPUT, loads_pf[0]))
    lines += [".control", "set appendwrite", "set wr_singlescale"]
    vectors = "v(%s) v(%s) v(%s) i(vvdd) i(v%s) i(v%s)" % (constraint.CLOCK, constraint.DATA, constraint.OUTPUT, constraint.CLOCK, constraint.DATA)
    times = []
    for slew in slews_ns:
        for load in loads_pf:
            ramp, starts, end = clock_edges(slew, load, cell.drive, process, first)
            step = max(point_step(process, slew, load, cell.drive), CLOCK_STEP_LEAST_PS) * share
            stop = constraint.off_grid(end, step / 1000)
            times.append((starts, stop))
            lines += ["alterparam tramp=%.12gn" % ramp] + ["alterparam tedge%d=%.12gn" % (k, start) for k, start in enumerate(starts)]
            lines += ["reset", "alter cload c=%gp" % load, "tran %gp %.12gn 0 %gp" % (step, stop, step), "wrdata waves.txt %s" % vectors]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", times


def measure_clock_point(t, columns, vdd, load_f, times, where):
    """Clock-to-Q, output transitions, and each edge's supply energy, window and pin charge."""
    vclock, _, vq, ivdd, iclock, idata = columns
    starts, stop = [value * 1e-9 for value in times[0]], times[1] * 1e-9
    ends = starts[1:] + [stop]
    for (_, _, level), end in zip(CLOCK_EDGES, ends):
        value = vq[max(k for k in range(len(t)) if t[k] <= end)]
        if abs(value - vdd * level) > SETTLE * vdd:
            raise CharacteriseError("%s: output %.3f V at %.3g s has not settled to %s" % (where, value, end, "VDD" if level else "VSS"))
    point = {"load": load_f, "energy": [], "window": [], "charge": []}
    for k, (start, end) in enumerate(zip(starts, ends)):
        pin = CLOCK_EDGES[k][0]
        current = iclock if pin == "clock" else idata
        point["energy"].append(supply_energy(t, ivdd, vdd, start, end))
        point["window"].append(end - start)
        point["charge"].append(abs(integral(t, [-i for i in current], start, end)))
    for k, edge in ((STATE_RISE, "rise"), (STATE_FALL, "fall")):
        out_rising = edge == "rise"
        point["cell_" + edge] = delay(t, vclock, vq, vdd, True, out_rising, starts[k]) * 1e9
        point[edge + "_transition"] = transition(t, vq, vdd, out_rising, starts[k]) * 1e9
        point[edge + "_swing"] = load_swing(t, vq, starts[k], ends[k], out_rising)
    return point


def clock_job(cell, corner, slew_indices, load_indices, folder, usage=None):
    """Points of the given slews, each a dict over the given load indices, from one ngspice run."""
    points = clock_points(cell, corner, [SLEWS[n] for n in slew_indices], [cell.loads()[m] for m in load_indices], folder, usage)
    return dict(zip([(n, m) for n in slew_indices for m in load_indices], points))


def clock_points(cell, corner, slews, loads, folder, usage=None):
    """Points of the clock run at each clock transition (ns) and load (pF), the loads of the
    first transition first, from one ngspice run."""
    for share in RETRIES:
        deck, times = clock_deck(cell, corner, slews, loads, share)
        log = spice.run_ngspice(folder, deck, usage)
        if "simulation(s) aborted" not in log:
            break
    else:
        raise CharacteriseError("%s: ngspice aborted a transient at every step tried" % folder)
    waves = read_waves(folder / "waves.txt", 7, len(times))
    check_ends(waves, [(0, stop) for _, stop in times], folder)
    return [measure_clock_point(wave[0], wave[1:], corner["vdd"], load * 1e-12, point_times, folder)
            for wave, load, point_times in zip(waves, loads * len(slews), times)]


def leakage_states(levels=LEAKAGE_LEVELS):
    """(clock, data, state) of each hold of the leakage run, the state taking the data at each
    rising clock."""
    states, clock, state = [], 0, None
    for new_clock, data in levels:
        if new_clock and not clock:
            state = data
        clock = new_clock
        states.append((clock, data, state))
    return states


def sequential_leakage_deck(cell, corner):
    """Clock and data held at each level in turn; prints the leakage of each state once."""
    vdd = corner["vdd"]
    ramp = ramp_of(SLEWS[0])
    first = 0.2
    lines = ["* %s %s leakage" % (cell.name, corner["name"])] + spice.models(corner)
    lines += [".include %s" % cell.netlist] + instance(cell) + ["vvdd vdd 0 %g" % vdd, "vvss vss 0 0"]
    for k, net in enumerate((constraint.CLOCK, constraint.DATA)):
        level, points = 0, ["0 0"]
        for hold_index, levels in enumerate(LEAKAGE_LEVELS):
            if levels[k] != level:
                at = first + hold_index * LEAKAGE_HOLD_NS
                points += ["%gn %g" % (at, level * vdd), "%gn %g" % (at + ramp, levels[k] * vdd)]
                level = levels[k]
        lines.append("v%s %s 0 pwl(%s)" % (net, net, " ".join(points)))
    stop = constraint.off_grid(first + len(LEAKAGE_LEVELS) * LEAKAGE_HOLD_NS, LEAKAGE_STEP_PS / 1000)
    lines += [".control", "tran %g %.12g 0 %g" % (LEAKAGE_STEP_PS * 1e-12, stop * 1e-9, LEAKAGE_STEP_PS * 1e-12)]
    seen = set()
    for hold_index, state in enumerate(leakage_states()):
        if state in seen:
            continue
        seen.add(state)
        name = "".join(map(str, state))
        end = first + (hold_index + 1) * LEAKAGE_HOLD_NS
        lines += ["meas tran average_%s avg i(vvdd) from=%gn to=%gn" % (name, end - LEAKAGE_WINDOW_NS, end),
                  "let leak = -average_%s" % name, 'echo "leak_%s = $&leak"' % name]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def leakage_job(cell, corner, folder, usage=None):
    """The leakage run's log; its stop moves as a constraint trial's does where ngspice aborts."""
    deck = sequential_leakage_deck(cell, corner)
    for share in constraint.RETRIES:
        log = spice.run_ngspice(folder, constraint.later(deck, share * LEAKAGE_STEP_PS * 1e-12), usage)
        if "simulation(s) aborted" not in log:
            return log
    raise CharacteriseError("%s: ngspice aborted the leakage run at every stop tried; see run.log" % folder)


def bench_of(cell, corner, check, data_slew, clock_slew):
    """The circuit, ramps in s, reading time, models and held nodes of a flip-flop's trials of
    a check; a hold check holds no node (see constraint_job)."""
    data_ramp, clock_ramp = ramp_of(data_slew) * 1e-9, ramp_of(clock_slew) * 1e-9
    circuit = [".include %s" % cell.netlist] + instance(cell) + ["cload %s 0 %gp" % (constraint.OUTPUT, FIRST_LOAD)]
    nodes = [] if check.kind == "hold" else ["xdut.%s" % node for node in cell.logic.get("master", ())]
    return circuit, data_ramp, clock_ramp, constraint.AFTER + clock_ramp / 2, spice.models(corner), nodes


def reference_job(cell, corner, check, data_slew, clock_slew, folder, usage=None):
    """The reference clock-to-Q in s of a check at one clock transition, at the data transition
    given: for setup and hold the data edge REFERENCE_NS and both ramps from the clock edge, and
    for a pulse width a pulse REFERENCE_NS and its ramp wide."""
    circuit, data_ramp, clock_ramp, after, models, nodes = bench_of(cell, corner, check, data_slew, clock_slew)
    if check.kind == "pulse width":
        value = REFERENCE_NS * 1e-9 + clock_ramp
    else:
        value = REFERENCE_NS * 1e-9 + data_ramp + clock_ramp
    try:
        return constraint.reference_trial(check, circuit, corner["vdd"], value, folder, data_ramp, clock_ramp, PUSHOUT,
                                          models, usage, after, nodes, HELD)
    except (constraint.ConstraintError, spice.SpiceError) as error:
        raise CharacteriseError("%s: %s reference at %s, data transition %g ns and clock transition %g ns: %s"
                                % (cell.name, check, corner["name"], data_slew, clock_slew, error))


def constraint_job(cell, corner, check, point, data_slew, clock_slew, start, folder, usage=None, committed=False, reference=None):
    """One check's search at one grid point; one that finds no value stops the characterisation.

    Every check is defined by the push-out of clock-to-Q. A trial passes where Q takes the
    intended value and its clock-to-Q, from the 50 % point of the rising clock edge that
    captures to the last 50 % crossing of Q, is at most 1 + PUSHOUT times the reference. The
    reference is the clock-to-Q of the same bench at the same clock transition, far from the
    limit: with the data edge REFERENCE_NS and both ramps before the clock edge for setup, or
    after it for hold, and a pulse REFERENCE_NS and its ramp wide for a pulse width, at the
    reference's own data transition: the first of the grid where the characteriser shares one
    reference among the points of a clock transition, or this point's where none is given. The
    setup time is then the least time from the data edge to the clock edge, the hold time the
    least time from the clock edge to the data edge, and a pulse width the least width of the
    pulse (50 % points, never below its ramp), at which a trial passes. In the setup and pulse
    width checks, a trial of a cell whose entry names its master's nodes passes only where each
    of them stays within HELD of the supply from one rail, from the 50 % point of the last
    rising clock edge to the reading, as the master must while the slave is written; the
    reference trial must hold them too. A hold check does not ask it: the master may be moved
    by D's late edge and still capture, as the sign-off's arcs check takes it. Q bears the
    least load of the grid, and Q is read uvring.constraint.AFTER plus half the clock ramp
    after the last clock edge, the end of its ramp."""
    circuit, data_ramp, clock_ramp, after, models, nodes = bench_of(cell, corner, check, data_slew, clock_slew)
    where = "%s: %s at %s, data transition %g ns and clock transition %g ns (point %d, %d)" % (
        cell.name, check, corner["name"], data_slew, clock_slew, point[0], point[1])
    try:
        if reference is None:
            reference = reference_job(cell, corner, check, data_slew, clock_slew, Path(folder) / "reference", usage)
        elif isinstance(reference, Future):
            reference = reference.result()
        found = constraint.search_pushed(check, circuit, corner["vdd"], start, folder, data_ramp, clock_ramp,
                                         PUSHOUT, None, models, usage, after, committed, nodes, reference, HELD)
    except (constraint.ConstraintError, spice.SpiceError) as error:
        raise CharacteriseError("%s: %s" % (where, error))
    if found.value is None:
        raise CharacteriseError("%s: the search from %.4g ns ends '%s' after %d trials, last bracket %.4g to %.4g ns; see %s"
                                % (where, start * 1e9, found.status, len(found.trials), found.low * 1e9, found.high * 1e9, folder))
    return found


# ----------------------------------------------------------------------------
# Flip-flops: one cell at one corner
# ----------------------------------------------------------------------------

def submit_sequential(cell, corner, folder, pool, usage=None, slews=None, loads=None, points=None, pulses=None, committed=None):
    """Start the runs of a flip-flop at one corner: one clock run for each slew holding every
    load, the leakage run, and a search for each check at each point of the constraint grid,
    started from the committed Liberty lib/uvring_CORNER.lib or the one given. slews and loads
    index the grid of SLEWS and loads, points (data, clock) and pulses (clock) the kit's constraint grid;
    each is every index unless given, for a coarse run."""
    kit_path = kit_liberty(corner)
    kit_library = read_library(kit_path)
    grid = constraint_grid(kit_library, kit_path)
    committed_path = Path(committed or str(COMMITTED) % corner["name"])
    committed = read_library(committed_path)
    slews = list(range(len(SLEWS))) if slews is None else list(slews)
    loads = list(range(len(cell.loads()))) if loads is None else list(loads)
    points = [(n, m) for n in range(len(grid["data"])) for m in range(len(grid["clock"]))] if points is None else list(points)
    pulses = list(range(len(grid["pulse"]))) if pulses is None else list(pulses)
    jobs = {"grid": grid, "slews": slews, "loads": loads, "clock": [], "searches": {}}
    for n in slews:
        jobs["clock"].append(pool.submit(clock_job, cell, corner, [n], loads, folder / ("clock_slew%d" % n), usage))
    jobs["leakage"] = pool.submit(leakage_job, cell, corner, folder / "leakage", usage)
    references = {}
    clocks = [(kind, rising, m, grid["clock"][m]) for kind, rising in CONSTRAINTS for m in sorted({point[1] for point in points})]
    clocks += [(kind, rising, k, grid["pulse"][k]) for kind, rising in PULSES for k in pulses]
    for kind, rising, m, clock_slew in clocks:
        name = "reference_%s_%s_%d" % (kind.replace(" ", "_"), "rising" if rising else "falling", m)
        references[(kind, rising, m)] = pool.submit(reference_job, cell, corner, constraint.Check(kind, rising), grid["data"][0],
                                                    clock_slew, folder / name, usage)
    jobs["references"] = references
    searches = [(kind, rising, point, grid["data"][point[0]], grid["clock"][point[1]]) for kind, rising in CONSTRAINTS for point in points]
    searches += [(kind, rising, (0, k), grid["data"][0], grid["pulse"][k]) for kind, rising in PULSES for k in pulses]
    for kind, rising, point, data_slew, clock_slew in searches:
        check = constraint.Check(kind, rising)
        start, known = search_start(cell, check, point, committed, committed_path, kit_library, kit_path)
        name = "%s_%s_%d_%d" % (kind.replace(" ", "_"), "rising" if rising else "falling", point[0], point[1])
        jobs["searches"][(kind, rising, point)] = pool.submit(constraint_job, cell, corner, check, point, data_slew, clock_slew,
                                                              start, folder / name, usage, known, references.get((kind, rising, point[1])))
    return jobs


def futures(jobs):
    """Every future in a nest of job lists, tuples and dicts."""
    if isinstance(jobs, Future):
        return [jobs]
    if isinstance(jobs, dict):
        jobs = list(jobs.values())
    if isinstance(jobs, (list, tuple)):
        return [future for item in jobs for future in futures(item)]
    return []


def cancel(jobs):
    """Cancel every run not yet started."""
    for future in futures(jobs):
        future.cancel()


def collect_sequential(cell, corner, folder, jobs):
    """Tables, capacitance, constraints and leakage of a flip-flop at one corner; an entry not
    run is None."""
    vdd = corner["vdd"]
    grid = jobs["grid"]
    pins = [cell.clock, cell.data]
    leakage = read_leakage(jobs["leakage"].result(), pins + ["IQ"], folder / "leakage")
    leakage = {state: current * vdd * 1e12 for state, current in leakage.items()}
    points = {}
    for future in jobs["clock"]:
        points.update(future.result())

    def leaking(k):
        """Leakage in W of the state after edge k."""
        levels = {"clock": 0, "data": 0}
        for pin, level, _ in CLOCK_EDGES[:k + 1]:
            levels[pin] = level
        return leakage["%d%d%d" % (levels["clock"], levels["data"], CLOCK_EDGES[k][2])] * 1e-12

    def internal(point, k, swing):
        return internal_energy(point["energy"][k], leaking(k), point["window"][k], point["load"], vdd, swing) * 1e12

    rows, columns = range(len(SLEWS)), range(len(cell.loads()))
    tables = {key: [[None for _ in columns] for _ in rows]
              for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")}
    for (n, m), point in points.items():
        for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            tables[key][n][m] = point[key]
        tables["rise_power"][n][m] = internal(point, STATE_RISE, point["rise_swing"])
        tables["fall_power"][n][m] = internal(point, STATE_FALL, point["fall_swing"])

    passive = {pin: {edge: [None for _ in rows] for edge in ("rise", "fall")} for pin in pins}
    charges = {pin: {edge: {} for edge in ("rise", "fall")} for pin in pins}
    for (n, m), point in points.items():
        for role, pin in (("clock", cell.clock), ("data", cell.data)):
            for edge, k in PASSIVE[role].items():
                charges[pin][edge][(n, m)] = point["charge"][k] / vdd * 1e12
                if m == 0:
                    passive[pin][edge][n] = internal(point, k, 0.0)
    capacitance = {}
    for pin in pins:
        every = [value for edge in ("rise", "fall") for value in charges[pin][edge].values()]
        rise, fall = (charges[pin][edge].get(CAPACITANCE_POINT) for edge in ("rise", "fall"))
        capacitance[pin] = (rise, fall, min(every) if every else None, max(every) if every else None)

    # a failed search stops the rest as soon as it ends, not after the searches before it
    constraints = {(kind, rising): [[None for _ in grid["clock"]] for _ in grid["data"]] for kind, rising in CONSTRAINTS}
    constraints.update({(kind, rising): [[None for _ in grid["pulse"]]] for kind, rising in PULSES})
    for future in as_completed(jobs["searches"].values()):
        if future.exception() is not None:
            cancel(jobs)
            future.result()
    searches = {}
    for (kind, rising, (n, m)), future in jobs["searches"].items():
        found = future.result()
        searches[(kind, rising, (n, m))] = found
        constraints[(kind, rising)][n][m] = found.value * 1e9
    return {"sequential": True, "grid": grid, "leakage": leakage, "tables": tables, "passive": passive,
            "capacitance": capacitance, "constraints": constraints, "searches": searches}


# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------

def cell_area(name, lef_folder):
    path = Path(lef_folder) / ("%s.lef" % name)
    try:
        match = re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", path.read_text())
    except OSError as error:
        raise CharacteriseError("cannot read %s: %s" % (path, error.strerror))
    if not match:
        raise CharacteriseError("%s has no SIZE" % path)
    return float(match.group(1)) * float(match.group(2))


def numbers(values):
    return ", ".join("%.6g" % v for v in values)


def table(name, template, rows, loads, indent):
    pad = " " * indent
    lines = ["%s%s (%s) {" % (pad, name, template),
             '%s  index_1 ("%s");' % (pad, numbers(SLEWS)),
             '%s  index_2 ("%s");' % (pad, numbers(loads)),
             "%s  values ( \\" % pad]
    lines += ['%s    "%s"%s \\' % (pad, numbers(row), "," if k < len(rows) - 1 else "") for k, row in enumerate(rows)]
    lines += ["%s  );" % pad, "%s}" % pad]
    return lines


def liberty(corner, cells, results, lef_folder):
    name = "uvring_%s" % corner["name"]
    vdd = corner["vdd"]
    lines = ["/* %s    uvring cells at %s */" % (name + ".lib", corner["name"]),
             "/* Generated by uvring.characterise from the extracted netlists; rebuild with make, never edit. */",
             "library (%s) {" % name,
             "  delay_model : table_lookup;",
             "  capacitive_load_unit (1,pf);",
             '  current_unit : "1uA";',
             '  leakage_power_unit : "1pW";',
             '  pulling_resistance_unit : "1kohm";',
             '  time_unit : "1ns";',
             '  voltage_unit : "1V";',
             "  default_cell_leakage_power : 0;",
             "  default_fanout_load : 1;",
             "  default_inout_pin_cap : 0.006;",
             "  default_input_pin_cap : 0.006;",
             "  default_leakage_power_density : 0;",
             "  default_max_transition : %g;" % SLEWS[-1],
             "  default_output_pin_cap : 0;",
             "  input_threshold_pct_fall : 50;",
             "  input_threshold_pct_rise : 50;",
             "  nom_process : 1;",
             "  nom_temperature : %g;" % corner["temp"],
             "  nom_voltage : %g;" % vdd,
             "  output_threshold_pct_fall : 50;",
             "  output_threshold_pct_rise : 50;",
             "  slew_derate_from_library : 1;",
             "  slew_lower_threshold_pct_fall : 20;",
             "  slew_lower_threshold_pct_rise : 20;",
             "  slew_upper_threshold_pct_fall : 80;",
             "  slew_upper_threshold_pct_rise : 80;",
             "  voltage_map (VDD, %g);" % vdd,
             "  voltage_map (VSS, 0);",
             "  operating_conditions (%s) {" % name,
             "    process : 1;",
             "    temperature : %g;" % corner["temp"],
             "    voltage : %g;" % vdd,
             "  }",
             "  default_operating_conditions : %s;" % name]
    templates = sorted({cell.drive for cell in cells if cell.logic})
    for drive in templates:
        loads = [FIRST_LOAD] + [load * drive for load in LOADS]
        for kind, variable in (("lu_table_template", "input_net_transition"), ("power_lut_template", "input_transition_time")):
            lines += ["  %s (%s_x%d) {" % (kind, "delay" if kind.startswith("lu") else "energy", drive),
                      "    variable_1 : %s;" % variable,
                      "    variable_2 : total_output_net_capacitance;",
                      '    index_1 ("%s");' % numbers(SLEWS),
                      '    index_2 ("%s");' % numbers(loads),
                      "  }"]
    lines += sequential_templates([results[cell.name] for cell in cells if cell.sequential])
    for cell in cells:
        lines += liberty_cell(cell, results[cell.name], cell_area(cell.name, lef_folder))
    lines += ["}", ""]
    return "\n".join(lines)


def sequential_templates(results):
    """Templates of the flip-flops' constraint, pulse-width and pin power tables, on the one
    grid that every flip-flop at the corner shares."""
    if not results:
        return []
    grids = {tuple(tuple(result["grid"][key]) for key in ("data", "clock", "pulse")) for result in results}
    if len(grids) != 1:
        raise CharacteriseError("the flip-flops at one corner lie on different constraint grids")
    data, clock, pulse = grids.pop()
    return ["  lu_table_template (constraint_%dx%d) {" % (len(data), len(clock)),
            "    variable_1 : constrained_pin_transition;",
            "    variable_2 : related_pin_transition;",
            '    index_1 ("%s");' % numbers(data),
            '    index_2 ("%s");' % numbers(clock),
            "  }",
            "  lu_table_template (pulse_%d) {" % len(pulse),
            "    variable_1 : constrained_pin_transition;",
            '    index_1 ("%s");' % numbers(pulse),
            "  }",
            "  power_lut_template (passive_%d) {" % len(SLEWS),
            "    variable_1 : input_transition_time;",
            '    index_1 ("%s");' % numbers(SLEWS),
            "  }"]


def complete(rows, what):
    """Rows of a table with every entry measured."""
    if any(value is None for row in rows for value in row):
        raise CharacteriseError("%s is incomplete; every grid point must be run for the Liberty" % what)
    return rows


def grid_table(name, template, indices, rows, indent):
    pad = " " * indent
    lines = ["%s%s (%s) {" % (pad, name, template)]
    lines += ['%s  index_%d ("%s");' % (pad, k + 1, numbers(index)) for k, index in enumerate(indices)]
    lines += ["%s  values ( \\" % pad]
    lines += ['%s    "%s"%s \\' % (pad, numbers(row), "," if k < len(rows) - 1 else "") for k, row in enumerate(rows)]
    lines += ["%s  );" % pad, "%s}" % pad]
    return lines


def output_pin(pin, function, loads):
    """An output pin's group, open for the caller's timing and power."""
    return ["    pin (%s) {" % pin,
            '      direction : "output";',
            '      function : "%s";' % function,
            '      related_power_pin : "VDD";',
            '      related_ground_pin : "VSS";',
            "      min_capacitance : %g;" % loads[0],
            "      max_capacitance : %g;" % loads[-1]]


def input_pin(pin, capacitance, role=None):
    """An input pin's group, open for the caller's timing; role marks a flip-flop's clock or data pin."""
    rise, fall, least, most = capacitance
    lines = ["    pin (%s) {" % pin, '      direction : "input";']
    lines += {"clock": ["      clock : true;"], "data": ['      nextstate_type : "data";'], None: []}[role]
    lines += ['      related_power_pin : "VDD";',
              '      related_ground_pin : "VSS";',
              "      max_transition : %g;" % SLEWS[-1],
              "      capacitance : %.6g;" % ((rise + fall) / 2),
              "      rise_capacitance : %.6g;" % rise,
              "      fall_capacitance : %.6g;" % fall,
              "      rise_capacitance_range (%.6g, %.6g);" % (least, most),
              "      fall_capacitance_range (%.6g, %.6g);" % (least, most)]
    return lines


def passive_power(name, passive, indent):
    lines = [" " * indent + "internal_power () {"]
    for edge in ("rise", "fall"):
        lines += grid_table(edge + "_power", "passive_%d" % len(SLEWS), [SLEWS], [complete([passive[edge]], name)[0]], indent + 2)
    return lines + [" " * indent + "}"]


def liberty_flip_flop(cell, result, area):
    """A flip-flop's cell group: the ff group, the clock's pulse widths, the data's setup and
    hold on the rising clock, clock-to-Q and internal power, and leakage by state."""
    name, grid = cell.name, result["grid"]
    for pin in (cell.clock, cell.data):
        if None in result["capacitance"][pin]:
            raise CharacteriseError("%s pin %s capacitance is incomplete; every grid point must be run for the Liberty" % (name, pin))
    output = cell.outputs[0]
    lines = ["  cell (%s) {" % name, "    area : %.4f;" % area]
    values = result["leakage"]
    lines.append("    cell_leakage_power : %.6g;" % (sum(values.values()) / len(values)))
    for state, value in sorted(values.items()):
        when = "&".join(("" if bit == "1" else "!") + pin for pin, bit in zip((cell.clock, cell.data, output), state))
        lines += ["    leakage_power () {", "      value : %.6g;" % value, '      when : "%s";' % when, "    }"]
    for supply, kind in (("VDD", "primary_power"), ("VSS", "primary_ground")):
        lines += ["    pg_pin (%s) {" % supply, '      voltage_name : "%s";' % supply, "      pg_type : %s;" % kind, "    }"]
    ff = cell.logic["ff"]
    lines += ["    ff (IQ, IQN) {", '      clocked_on : "%s";' % ff["clocked_on"], '      next_state : "%s";' % ff["next_state"], "    }"]

    # clock
    pulse = "pulse_%d" % len(grid["pulse"])
    lines += input_pin(cell.clock, result["capacitance"][cell.clock], "clock")
    lines += ["      timing () {", '        related_pin : "%s";' % cell.clock, "        timing_type : min_pulse_width;"]
    for table_name, rising in (("rise_constraint", True), ("fall_constraint", False)):
        rows = complete(result["constraints"][("pulse width", rising)], "%s pulse width %s" % (name, "high" if rising else "low"))
        lines += grid_table(table_name, pulse, [grid["pulse"]], rows, 8)
    lines += ["      }"] + passive_power("%s pin %s power" % (name, cell.clock), result["passive"][cell.clock], 6) + ["    }"]

    # data
    constraint_template = "constraint_%dx%d" % (len(grid["data"]), len(grid["clock"]))
    lines += input_pin(cell.data, result["capacitance"][cell.data], "data")
    for kind in ("setup", "hold"):
        lines += ["      timing () {", '        related_pin : "%s";' % cell.clock, "        timing_type : %s_rising;" % kind]
        for table_name, rising in (("rise_constraint", True), ("fall_constraint", False)):
            rows = complete(result["constraints"][(kind, rising)], "%s %s %s" % (name, kind, "rising" if rising else "falling"))
            lines += grid_table(table_name, constraint_template, [grid["data"], grid["clock"]], rows, 8)
        lines += ["      }"]
    lines += passive_power("%s pin %s power" % (name, cell.data), result["passive"][cell.data], 6) + ["    }"]

    # output
    loads = cell.loads()
    delay_template, energy_template = "delay_x%d" % cell.drive, "energy_x%d" % cell.drive
    lines += output_pin(output, cell.logic["functions"][output], loads)
    lines += ["      timing () {",
              '        related_pin : "%s";' % cell.clock,
              "        timing_sense : non_unate;",
              "        timing_type : rising_edge;"]
    tables = result["tables"]
    for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        lines += table(key, delay_template, complete(tables[key], "%s %s" % (name, key)), loads, 8)
    lines += ["      }", "      internal_power () {", '        related_pin : "%s";' % cell.clock]
    for key in ("rise_power", "fall_power"):
        lines += table(key, energy_template, complete(tables[key], "%s %s" % (name, key)), loads, 8)
    lines += ["      }", "    }", "  }"]
    return lines


def liberty_cell(cell, result, area):
    if cell.sequential:
        return liberty_flip_flop(cell, result, area)
    lines = ["  cell (%s) {" % cell.name, "    area : %.4f;" % area]
    if result["leakage"]:
        values = result["leakage"]
        lines.append("    cell_leakage_power : %.6g;" % (sum(values.values()) / len(values)))
        for state, value in sorted(values.items()):
            when = "&".join(("" if bit == "1" else "!") + pin for pin, bit in zip(cell.inputs, state))
            lines += ["    leakage_power () {", "      value : %.6g;" % value]
            lines += ['      when : "%s";' % when] if when else []
            lines += ["    }"]
    for supply, kind in (("VDD", "primary_power"), ("VSS", "primary_ground")):
        lines += ["    pg_pin (%s) {" % supply, '      voltage_name : "%s";' % supply, "      pg_type : %s;" % kind, "    }"]
    for pin in cell.inputs:
        lines += input_pin(pin, result["capacitance"][pin]) + ["    }"]
    for output in cell.outputs:
        loads = cell.loads()
        lines += output_pin(output, cell.logic["functions"][output], loads)
        for arc, tables in result["arcs"]:
            if arc.output != output:
                continue
            delay_template, energy_template = "delay_x%d" % cell.drive, "energy_x%d" % cell.drive
            lines += ["      timing () {",
                      '        related_pin : "%s";' % arc.pin,
                      "        timing_sense : %s;" % arc.sense,
                      "        timing_type : combinational;"]
            for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                lines += table(key, delay_template, tables[key], loads, 8)
            lines += ["      }",
                      "      internal_power () {",
                      '        related_pin : "%s";' % arc.pin]
            lines += table("rise_power", energy_template, tables["rise_power"], loads, 8)
            lines += table("fall_power", energy_template, tables["fall_power"], loads, 8)
            lines += ["      }"]
        lines.append("    }")
    lines.append("  }")
    return lines


# ----------------------------------------------------------------------------
# Library
# ----------------------------------------------------------------------------

def characterise(names, out, work, extracted, lef_folder, workers):
    cells = [Cell(name, Path(extracted) / ("%s.spice" % name)) for name in names]
    found = spice.corners()
    libraries = {}

    # every abstract is read before the runs, which take hours for a flip-flop
    for cell in cells:
        cell_area(cell.name, lef_folder)

    # the largest cells start first, so that no long run is left alone at the end
    order = sorted(((cell, corner) for cell in cells for corner in found), key=lambda pair: -pair[0].size)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {}
        try:
            for cell, corner in order:
                jobs[(cell.name, corner["name"])] = submit_corner(cell, corner, Path(work) / cell.name / corner["name"], pool)
            for corner in found:
                results = {cell.name: collect_corner(cell, corner, Path(work) / cell.name / corner["name"],
                                                     jobs[(cell.name, corner["name"])]) for cell in cells}
                libraries["uvring_%s.lib" % corner["name"]] = liberty(corner, cells, results, lef_folder)
        except BaseException:
            cancel(jobs)
            raise
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for file_name, text in libraries.items():
        (out / file_name).write_text(text)
        print("uvring: wrote %s" % (out / file_name))


# ----------------------------------------------------------------------------
# Step and parasitics study
# ----------------------------------------------------------------------------

TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# bound of the step's error against the reference step: timing within 1 % or 1 ps,
# whichever is larger, and the sum of rise and fall internal energy within 2 %
TIMING_SHARE, TIMING_LEAST_NS = 0.01, 0.001
ENERGY_SHARE = 0.02

STUDY_CORNERS = ("typ_1p20V_25C", "fast_1p32V_m40C")

# points run again on every landing: the fastest, the slowest input with the smallest
# load, and the largest
CHECK_POINTS = ((0, 0), (len(SLEWS) - 1, 0), (len(SLEWS) - 1, len(LOADS)))

FIGURES = TIMING + ("energy",)


def energy(point, leakage_pw, vdd):
    """Rise plus fall internal energy of one grid point in pJ, with leakage in pW by output edge."""
    total = 0.0
    for edge in ("rise", "fall"):
        total += internal_energy(point[edge + "_energy"], leakage_pw[edge] * 1e-12, point[edge + "_window"],
                                 point[edge + "_load"], vdd, point[edge + "_swing"])
    return total * 1e12


def errors(point, reference, leakage_pw, vdd):
    """Each figure of a point against the reference run: (value, reference, error, bound)."""
    found = {}
    for key in TIMING:
        value, exact = point[key], reference[key]
        found[key] = (value, exact, abs(value - exact), max(TIMING_SHARE * abs(exact), TIMING_LEAST_NS))
    value, exact = energy(point, leakage_pw, vdd), energy(reference, leakage_pw, vdd)
    found["energy"] = (value, exact, abs(value - exact), ENERGY_SHARE * abs(exact))
    return found


def misses(found):
    """The figures whose error is past the bound."""
    return [key for key, (_, _, error, bound) in found.items() if error > bound]


def worst(rows):
    """For each figure, the row (n, m, errors) whose error is the largest share of its bound."""
    picked = {}
    for n, m, found in rows:
        for key, (value, exact, error, bound) in found.items():
            share = error / bound
            if key not in picked or share > picked[key][0]:
                picked[key] = (share, n, m, value, exact)
    return picked


def corner_named(name):
    for corner in spice.corners():
        if corner["name"] == name:
            return corner
    raise CharacteriseError("no corner %s in %s" % (name, spice.LIMITS))


def leakage_by_edge(cell, corner, folder, usage=None):
    """Leakage in pW after a rising and after a falling output of the first arc."""
    text = spice.run_ngspice(folder, leakage_deck(cell.netlist, cell.name, cell.ports, cell.inputs, corner), usage)
    leakage = {state: current * corner["vdd"] * 1e12 for state, current in read_leakage(text, cell.inputs, folder).items()}
    arc = cell.arcs[0]
    return {"rise": leakage_after(leakage, cell.inputs, arc, True), "fall": leakage_after(leakage, cell.inputs, arc, False)}


def compare_points(cell, corner, folder, points, pool, usage=None):
    """Grid points with the step rule and with the reference step: rows (n, m, errors).

    usage, if given, maps "rule" and "reference" to lists that gather each run's processor time."""
    usage = usage or {"rule": None, "reference": None}
    arc = cell.arcs[0]
    leakage = leakage_by_edge(cell, corner, folder / "leakage")
    loads = cell.loads()
    slews = sorted({n for n, _ in points})
    jobs = {}
    for n in slews:
        wanted = [loads[m] for k, m in points if k == n]
        for name, step in (("rule", None), ("reference", REFERENCE_PS)):
            jobs[(n, name)] = pool.submit(timing_job, cell, corner, arc, arc.sides[0], [SLEWS[n]], folder / ("%s_slew%d" % (name, n)),
                                          step_ps=step, loads=wanted, usage=usage[name])
    rows = []
    for n in slews:
        wanted = [m for k, m in points if k == n]
        ruled, exact = jobs[(n, "rule")].result()[0], jobs[(n, "reference")].result()[0]
        rows += [(n, m, errors(ruled[j], exact[j], leakage, corner["vdd"])) for j, m in enumerate(wanted)]
    return rows


def step_study(names, extracted, work, pool):
    """Every grid point of each cell at the study's corners, with the rule, at the reference step and at a fixed 2 ps."""
    report = []
    for name in names:
        cell = Cell(name, Path(extracted) / ("%s.spice" % name))
        for corner_name in STUDY_CORNERS:
            corner = corner_named(corner_name)
            folder = Path(work) / "study" / "step" / name / corner_name
            usage = {"rule": [], "reference": [], "fixed": []}
            every = [(n, m) for n in range(len(SLEWS)) for m in range(len(cell.loads()))]
            fixed = [pool.submit(timing_job, cell, corner, cell.arcs[0], cell.arcs[0].sides[0], [SLEWS[n]], folder / ("fixed_slew%d" % n),
                                 step_ps=STEP_LEAST_PS, usage=usage["fixed"]) for n in range(len(SLEWS))]
            rows = compare_points(cell, corner, folder, every, pool, usage)
            for future in fixed:
                future.result()
            report.append((name, corner_name, rows, {key: sum(value) for key, value in usage.items()}))
    return report


def print_step_study(report, out=sys.stdout):
    for name, corner_name, rows, cpu in report:
        print("%s at %s: %d points, %d past the bound; processor time %.0f s with the rule, %.0f s at %g ps, "
              "%.0f s at %g ps (rule over %g ps: %.2f)" % (
                  name, corner_name, len(rows), sum(1 for _, _, found in rows if misses(found)),
                  cpu["rule"], cpu["reference"], REFERENCE_PS, cpu["fixed"], STEP_LEAST_PS, STEP_LEAST_PS,
                  cpu["rule"] / cpu["fixed"]), file=out)
        loads = [FIRST_LOAD] + [load * LOGIC[name]["drive"] for load in LOADS]
        for key, (share, n, m, value, exact) in worst(rows).items():
            print("  %-16s worst at %g ns and %g pF: %.6g against %.6g, %.2f of the bound" % (
                key, SLEWS[n], loads[m], value, exact, share), file=out)


def parasitics_study(name, extracted, rc_netlist, work):
    """One grid point on the default extraction and on the one with wire resistance."""
    cell = Cell(name, Path(extracted) / ("%s.spice" % name))
    if not Path(rc_netlist).is_file():
        raise CharacteriseError("no extraction with wire resistance %s" % rc_netlist)
    corner = spice.corners()[0]
    n, m = MIDDLE_POINT
    arc = cell.arcs[0]
    load = [cell.loads()[m]]
    folder = Path(work) / "study" / "rc"
    first = timing_job(cell, corner, arc, arc.sides[0], [SLEWS[n]], folder / "first", loads=load)[0][0]
    second = timing_job(cell, corner, arc, arc.sides[0], [SLEWS[n]], folder / "second", loads=load,
                        netlist=Path(rc_netlist).resolve())[0][0]
    return {key: (first[key], second[key], (second[key] - first[key]) / first[key]) for key in TIMING}


def print_study(title, figures):
    for key, (first, second, difference) in figures.items():
        print("%s %-16s %.5f ns  %.5f ns  %+.3f %%" % (title, key, first, second, 100 * difference))


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m uvring.characterise", description="Liberty of the uvring cells")
    parser.add_argument("--out", default="build/lib", help="folder for uvring_CORNER.lib")
    parser.add_argument("--work", default="build/characterise", help="folder of the ngspice runs")
    parser.add_argument("--extracted", default="build/extracted", help="folder of CELL.spice from signoff extract")
    parser.add_argument("--lef", default="build/lef", help="folder of CELL.lef, for the areas")
    parser.add_argument("--step-study", action="store_true",
                        help="run the whole-grid step study of the given cells instead")
    parser.add_argument("--rc-study", metavar="RC_NETLIST",
                        help="run the parasitics study of the first cell instead, against this extraction")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    try:
        count = spice.worker_count()
        if args.rc_study:
            print_study("rc  ", parasitics_study(args.cells[0], args.extracted, args.rc_study, args.work))
            return 0
        if args.step_study:
            with ThreadPoolExecutor(max_workers=count) as pool:
                report = step_study(args.cells, args.extracted, args.work, pool)
            print_step_study(report)
            with open(Path(args.work) / "study" / "step.txt", "w") as out:
                print_step_study(report, out)
            return 1 if any(misses(found) for _, _, rows, _ in report for _, _, found in rows) else 0
        characterise(args.cells, args.out, args.work, args.extracted, args.lef, count)
    except (CharacteriseError, spice.SpiceError, kit.KitError, schematic.SchematicError) as error:
        print("uvring: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
