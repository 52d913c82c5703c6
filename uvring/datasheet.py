# ----------------------------------------------------------------------------
# datasheet.py    one-page datasheet of every cell
# ----------------------------------------------------------------------------

import argparse
import csv
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from uvring import characterise, kit, library, schematic, seu, spice, verilog
from uvring.template import Template

TOP = Path(__file__).resolve().parent.parent
CONFIG = TOP / "signoff" / "uvring.toml"
PAIRS  = TOP / "tech" / "pairs.csv"

# the kit's cells beside which each cell is set; the kit has no tap cell, and its one
# flip-flop without a set has a reset
NEAREST = dict(seu.KIT, uvr_fill1="sg13g2_fill_1", uvr_fill4="sg13g2_fill_4", uvr_dff_x1="sg13g2_dfrbp_1")

# the grid points of the timing table, as (slew index, load index)
POINTS = (("smallest", (0, 0)), ("middle", characterise.MIDDLE_POINT),
          ("largest", (len(characterise.SLEWS) - 1, len(characterise.LOADS))))
TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# the constraints of a flip-flop, in the columns' order, as (timing type, table)
CONSTRAINTS = (("setup_rising", "rise_constraint"), ("setup_rising", "fall_constraint"),
               ("hold_rising", "rise_constraint"), ("hold_rising", "fall_constraint"),
               ("min_pulse_width", "rise_constraint"), ("min_pulse_width", "fall_constraint"))

# A4 in inches, the bands of the page from the top and the gaps below the plot, in inches,
# and the tables' font in points
PAGE = (8.27, 11.69)
MARGIN, HEADER, PICTURE, PLOT, GAP = 0.45, 0.75, 1.6, 2.0, 0.75
FONT = 6.2
LINE = FONT * 1.32 / 72.0

# text lines of tables that the page holds below the picture and the plot, and characters of
# a table's line between the margins, at the advance of matplotlib's monospace font (DejaVu
# Sans Mono, 0.602 em)
PAGE_LINES   = int((PAGE[1] - 2 * MARGIN - HEADER - PICTURE - PLOT - GAP) / LINE)
MONO_ADVANCE = 0.602
PAGE_COLUMNS = int((PAGE[0] - 2 * MARGIN) * 72.0 / (MONO_ADVANCE * FONT))

# drawn in this order, the last on top
PICTURE_LAYERS = [
    ("NWell.drawing",   "#e8e8b0", 0),
    ("pSD.drawing",     "#f4c8c8", 0),
    ("Activ.drawing",   "#00a000", 0),
    ("GatPoly.drawing", "#e00000", 0),
    ("Metal1.drawing",  "#3050ff", 3),
    ("Cont.drawing",    "#000000", 0),
    ("Metal2.drawing",  "#c000c0", 5),
    ("Via1.drawing",    "#600060", 0),
    ("Metal1.text",     "#000000", 1),
]


class DatasheetError(Exception):
    pass


# ----------------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------------

def liberty_cell(library_group, name, path):
    libs = library_group.find("library")
    found = libs[0].find("cell", name) if libs else []
    if not found:
        raise DatasheetError("%s has no cell %s; run make lib" % (path, name))
    return found[0]


def numbers(group, name):
    """The list of numbers of a Liberty index attribute such as index_1 ("0.1, 0.2")."""
    value = group.attributes.get(name)
    if not value:
        raise DatasheetError("table %s has no %s" % (group.kind, name))
    text = value[0] if isinstance(value, list) else value
    return [float(word) for word in text.replace(",", " ").split()]


def timing_of(cell):
    """The output pin and its one timing group, or (pin, None) for a cell without an arc."""
    outputs = [pin for pin in cell.find("pin") if pin.attributes.get("direction") == "output"]
    if not outputs:
        return None, None
    timings = outputs[0].find("timing")
    return outputs[0], (timings[0] if timings else None)


def read_liberties(folder, name):
    """Each corner's Liberty cell group of name, in the locked corners' order."""
    found = {}
    for corner in spice.corners():
        path = Path(folder) / ("uvring_%s.lib" % corner["name"])
        try:
            found[corner["name"]] = liberty_cell(verilog.read_liberty(path), name, path)
        except verilog.VerilogError as error:
            raise DatasheetError(str(error))
    return found


def flip_flop(cell, name):
    """(clock, data, function text) of a cell with an ff group, or None for a cell without one.
    The datasheet reads a rising edge of a clock pin that takes a data pin, without a clear or
    a preset."""
    groups = cell.find("ff")
    if not groups:
        return None
    ff = groups[0]
    clock, data = ff.attributes.get("clocked_on", ""), ff.attributes.get("next_state", "")
    others = sorted(set(ff.attributes) - {"clocked_on", "next_state"})
    if len(groups) != 1 or len(ff.args) != 2 or not re.fullmatch(r"\w+", clock) or not re.fullmatch(r"\w+", data) or others:
        raise DatasheetError("%s: the ff group is not one with two states, a pin as clocked_on, a pin as next_state "
                             "and nothing else%s" % (name, " (it has %s)" % ", ".join(others) if others else ""))
    output, _ = timing_of(cell)
    if output is None:
        raise DatasheetError("%s: a flip-flop without an output pin" % name)
    function = output.attributes.get("function")
    values = {ff.args[0]: data, ff.args[1]: "!" + data}
    if function not in values:
        raise DatasheetError("%s: the function of %s is %s, neither state of the ff group" % (name, output.args[0], function))
    return clock, data, "%s = %s at the rising edge of %s" % (output.args[0], values[function], clock)


def constraint(cell, name, pin, clock, kind, table):
    """The one table of a constraint group of a flip-flop's pin."""
    found = [timing.find(table) for group in cell.find("pin", pin) for timing in group.find("timing")
             if timing.attributes.get("timing_type") == kind and timing.attributes.get("related_pin") == clock]
    if len(found) != 1 or len(found[0]) != 1:
        raise DatasheetError("%s pin %s: %d %s groups related to %s with a %s, one expected"
                             % (name, pin, len(found), kind, clock, table))
    return found[0][0]


def constraint_points(cell, name, clock, data):
    """(label, data transition, clock transition, values in the order of CONSTRAINTS) at the first
    and the last point of the setup table's grid. The pulse widths are read at the same clock
    transition, which their own grid must hold at that index."""
    setup = constraint(cell, name, data, clock, "setup_rising", "rise_constraint")
    slews, clock_slews = numbers(setup, "index_1"), numbers(setup, "index_2")
    if len(slews) != len(clock_slews):
        raise DatasheetError("%s pin %s: the setup_rising grid is %d by %d, a square one expected"
                             % (name, data, len(slews), len(clock_slews)))
    found = []
    for label, k in (("first", 0), ("last", len(slews) - 1)):
        values = []
        for kind, table in CONSTRAINTS:
            group = constraint(cell, name, clock if kind == "min_pulse_width" else data, clock, kind, table)
            if kind == "min_pulse_width":
                if numbers(group, "index_1")[k:k + 1] != [clock_slews[k]]:
                    raise DatasheetError("%s pin %s: the %s grid has no transition %g at index %d"
                                         % (name, clock, kind, clock_slews[k], k))
                point = (0, k)
            else:
                point = (k, k)
            try:
                values.append(verilog.table_value(group, point))
            except (IndexError, ValueError, verilog.VerilogError):
                raise DatasheetError("%s: the %s %s has no value at %s" % (name, kind, table, point))
        found.append((label, slews[k], clock_slews[k], values))
    return found


def kit_sizes(path=None):
    """Width and height in um of every macro of the kit's LEF."""
    path = path or kit.root() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError("cannot read the kit's LEF %s: %s" % (path, error.strerror or error))
    return {name: (float(w), float(h)) for name, w, h in
            re.findall(r"^MACRO (\S+)\s.*?^\s*SIZE ([0-9.]+) BY ([0-9.]+) ;", text, re.M | re.S)}


def hardening_figures(folder, gds, name):
    """The deck's figures of a cell from the summary that make hardening wrote, which must be
    newer than the cell's GDS."""
    path = Path(folder) / name / ("%s.txt" % name)
    if not path.is_file():
        raise DatasheetError("no hardening summary %s; run make hardening" % path)
    if path.stat().st_mtime < Path(gds).stat().st_mtime:
        raise DatasheetError("the hardening summary %s is older than %s; run make hardening" % (path, gds))
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:1] == ["figure"]:
            if len(words) != 3:
                raise DatasheetError("%s: line not understood: %s" % (path, line))
            found[words[1]] = words[2]
    pairs = pair_figures(name)
    missing = [key for key in ("tap.reach.nmos", "tap.reach.pmos", "G0.least", "drain.spacing.least") + pairs if key not in found]
    if missing:
        raise DatasheetError("%s has no figure %s" % (path, ", ".join(missing)))
    if pairs:
        try:
            found["pair.least"] = min((found[key] for key in pairs), key=float)
        except ValueError:
            raise DatasheetError("%s: a pair figure is not a distance: %s" % (path, ", ".join(found[key] for key in pairs)))
    return found


def pair_figures(name, path=PAIRS):
    """The figures of the node pairs that the pair table holds for a cell, as the deck names them."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise DatasheetError("cannot read the pair table %s: %s" % (path, error.strerror or error))
    reader = csv.DictReader(lines)
    if reader.fieldnames != ["cell", "first", "second", "value", "unit", "reason"]:
        raise DatasheetError("%s: header is not cell,first,second,value,unit,reason" % path)
    return tuple("pair.%s.%s" % (row["first"], row["second"]) for row in reader if row["cell"] == name)


def bench_cells(config=CONFIG):
    """The benches of the configuration, apart from the critical-charge ones and the commands that
    judge the whole library, by the library cell that each deck instantiates:
    cell -> [(bench, deck, [spec rows])]."""
    data = tomllib.loads(Path(config).read_text())
    names = set(library.cells(config))
    found = {}
    for bench in data.get("bench", []):
        if bench["name"].startswith("seu_") or ("command" in bench and "deck" not in bench):
            continue
        if "deck" not in bench:
            raise DatasheetError("bench %s has neither a deck nor a command" % bench["name"])
        deck = (TOP / bench["deck"]).read_text().splitlines()
        cells = {line.split()[-1] for line in deck if line[:1] in ("X", "x") and line.split()[-1] in names}
        if len(cells) != 1:
            raise DatasheetError("bench %s instantiates %d library cells, one expected" % (bench["name"], len(cells)))
        rows = [spec for spec in data.get("spec", []) if spec["figure"].split(".")[0] == bench["name"]]
        found.setdefault(cells.pop(), []).append((bench["name"], bench["deck"], rows))
    return found


def run_bench(bench, work):
    """The bench through signoff sim at every corner: {row: {corner: value}} from its values.csv."""
    folder = TOP / "build" / "signoff" / ("uvring.sim.%s" % bench)
    result = subprocess.run(["signoff", "sim", str(CONFIG), bench], cwd=TOP, capture_output=True, text=True, timeout=900)
    Path(work).mkdir(parents=True, exist_ok=True)
    (Path(work) / ("%s.log" % bench)).write_text(result.stdout + result.stderr)
    values = folder / "spec" / "values.csv"
    if result.returncode != 0 or not values.is_file():
        raise DatasheetError("signoff sim of the bench %s failed (exit %d); see %s" % (bench, result.returncode, Path(work) / ("%s.log" % bench)))
    found = {}
    with open(values) as source:
        for row in csv.DictReader(source):
            try:
                found.setdefault(row["row"], {})[row["where"]] = float(row["value"])
            except (KeyError, ValueError):
                raise DatasheetError("%s: row not understood: %s" % (values, row))
    return found


def recorded_cells(record):
    """The cells that the study's record holds strikes of; a record not understood fails."""
    try:
        seu.read_record(record, [])
    except seu.SeuError as error:
        raise DatasheetError(str(error))
    lines = [line for line in Path(record).read_text().splitlines() if not line.startswith("#")]
    return {row["cell"] for row in csv.DictReader(lines)}


# ----------------------------------------------------------------------------
# One cell's figures
# ----------------------------------------------------------------------------

class Sheet:
    """Every figure of one cell's datasheet, read from the files that the build wrote."""

    def __init__(self, name, lib_folder, gds_folder, hardening_folder, record, benches, kits):
        self.name = name
        self.gds = Path(gds_folder) / ("%s.gds" % name)
        if not self.gds.is_file():
            raise DatasheetError("no GDS %s; run make" % self.gds)
        sch = schematic.read(name)
        self.pins = [(port, sch.directions[port]) for port in sch.ports]
        self.devices = [(device.name, schematic.KINDS[device.model], device.nm("w") / 1000.0) for device in sch.devices]
        corners = read_liberties(lib_folder, name)
        typical = corners[seu.TYPICAL]
        self.area = float(typical.attributes["area"])
        self.height = Template().height / 1000.0
        self.width = round(self.area / self.height, 2)
        self.sites = round(self.width / 0.48)
        output, _ = timing_of(typical)
        self.output = output.args[0] if output is not None else None
        self.function = ("%s = %s" % (output.args[0], output.attributes["function"])) if output is not None else "no logic, rails only"
        self.clock = self.data = None
        sequential = flip_flop(typical, name)
        if sequential:
            self.clock, self.data, self.function = sequential
        self.constraints = []
        self.kit = NEAREST.get(name)
        self.kit_size = kits.get(self.kit) if self.kit else None
        if self.kit and not self.kit_size:
            raise DatasheetError("the kit's LEF has no macro %s" % self.kit)
        self.timing, self.plot, self.electrical = [], {}, []
        for corner, cell in corners.items():
            self.read_corner(corner, cell)
        self.hardening = hardening_figures(hardening_folder, self.gds, name) if sch.devices else None
        self.record = Path(record)
        self.recorded = not self.clock or name in recorded_cells(record)
        self.charges = self.read_charges(record) if sch.devices and self.recorded else []
        self.benches = benches.get(name, [])

    def read_corner(self, corner, cell):
        output, timing = timing_of(cell)
        leakage = [float(group.attributes["value"]) for group in cell.find("leakage_power")]
        mean = sum(leakage) / len(leakage) if leakage else None
        inputs = [pin for pin in cell.find("pin") if pin.attributes.get("direction") == "input"]
        capacitance = float(inputs[0].attributes["capacitance"]) if inputs else None
        energy = None
        if (flip_flop(cell, self.name) or (None, None))[:2] != (self.clock, self.data):
            raise DatasheetError("%s at %s: the ff group is not the typical corner's" % (self.name, corner))
        if self.clock:
            if timing is None or timing.attributes.get("timing_type") != "rising_edge" or timing.attributes.get("related_pin") != self.clock:
                raise DatasheetError("%s at %s: the timing group of %s is not a rising_edge related to %s"
                                     % (self.name, corner, output.args[0], self.clock))
            for label, data_slew, clock_slew, values in constraint_points(cell, self.name, self.clock, self.data):
                self.constraints.append((corner, label, data_slew, clock_slew) + tuple(values))
        if timing is not None:
            tables = {key: timing.find(key)[0] for key in TIMING}
            slews, loads = numbers(tables["cell_rise"], "index_1"), numbers(tables["cell_rise"], "index_2")
            for label, (n, m) in POINTS:
                self.timing.append((corner, label, slews[n], loads[m]) + tuple(verilog.table_value(tables[key], (n, m)) for key in TIMING))
            middle = POINTS[1][1][0]
            self.plot[corner] = (loads, [verilog.table_value(tables["cell_rise"], (middle, m)) for m in range(len(loads))],
                                 [verilog.table_value(tables["cell_fall"], (middle, m)) for m in range(len(loads))], slews[middle])
            power = output.find("internal_power")[0]
            energy = sum(verilog.table_value(power.find(key)[0], POINTS[1][1]) for key in ("rise_power", "fall_power"))
        if self.clock:
            pins = {pin.args[0]: pin for pin in inputs}
            if self.clock not in pins or self.data not in pins:
                raise DatasheetError("%s at %s: no input pins %s and %s" % (self.name, corner, self.clock, self.data))
            try:
                clock_power = pins[self.clock].find("internal_power")[0]
                clock_energy = sum(verilog.table_value(clock_power.find(key)[0], (0, POINTS[1][1][0])) for key in ("rise_power", "fall_power"))
                self.electrical.append((corner, float(pins[self.data].attributes["capacitance"]),
                                        float(pins[self.clock].attributes["capacitance"]), mean, energy, clock_energy))
            except (IndexError, KeyError, ValueError, verilog.VerilogError):
                raise DatasheetError("%s at %s: the Liberty lacks the capacitance of %s and %s or the internal power of %s"
                                     % (self.name, corner, self.data, self.clock, self.clock))
            return
        self.electrical.append((corner, capacitance, mean, energy))

    def read_charges(self, record):
        names = [self.name] + ([seu.KIT[self.name]] if self.name in seu.KIT else [])
        try:
            rows, _ = seu.read_record(record, names)
        except seu.SeuError as error:
            raise DatasheetError(str(error))
        found = []
        for row in rows:
            if row.cell != self.name or row.corner != seu.TYPICAL:
                continue
            slow = [other for other in rows if other.cell == self.name and other.corner == seu.SLOW and other.node == row.node
                    and other.junction == row.junction and other.state == row.state]
            partner = seu.kit_match(rows, row)
            found.append((row.node, row.role, row.state_text(), row.junction, row.status, row.qcrit,
                          slow[0].qcrit if slow else None, partner.qcrit if partner else None))
        return found


# ----------------------------------------------------------------------------
# Tables, shared by the page and the text
# ----------------------------------------------------------------------------

def shown(value, form="%.4f"):
    return "-" if value is None else form % value


def device_rows(devices):
    """Rows of the cell table for the devices: each by name while they fit on one line of the
    page, else the count of each width, one row a kind."""
    listed = ", ".join("%s %s %.2f um" % (name, kind, w) for name, kind, w in devices) or "none"
    if len("Devices (W)") + 2 + len(listed) <= PAGE_COLUMNS:
        return [["Devices (W)", listed]]
    rows = []
    for kind in sorted({kind for _, kind, _ in devices}):
        widths = [round(w, 2) for _, other, w in devices if other == kind]
        counted = ", ".join("%d x %.2f um" % (widths.count(w), w) for w in sorted(set(widths)))
        rows.append(["%s (count x W)" % kind, "%s, %d in all" % (counted, len(widths))])
    return rows


def shown_path(path):
    path = Path(path).resolve()
    return str(path.relative_to(TOP)) if path.is_relative_to(TOP) else str(path)


def note(title, sentence):
    """A section of one sentence in place of a table."""
    return (title, None, [sentence])


def tables(sheet, bench_values):
    """The sheet's tables as (title, header, rows) of strings, in the page's order; a section
    without a table has no header and its one row is a sentence."""
    found = []
    pins = ", ".join("%s (%s)" % (port, {"I": "input", "O": "output", "B": "supply"}.get(direction, direction))
                     for port, direction in sheet.pins)
    found.append(("Cell", ["Item", "Value"], [["Function", sheet.function], ["Pins", pins]] + device_rows(sheet.devices)))
    kit_row = ["-", "-", "-", "-"]
    if sheet.kit_size:
        w, h = sheet.kit_size
        kit_row = [sheet.kit, "%.2f x %.2f" % (w, h), "%.2f" % (w * h), "%.2f" % (sheet.area / (w * h))]
    found.append(("Size", ["Width x height (um)", "Sites", "Area (um2)", "Kit cell", "Kit size (um)", "Kit area (um2)", "Area ratio"],
                  [["%.2f x %.2f" % (sheet.width, sheet.height), "%d" % sheet.sites, "%.2f" % sheet.area] + kit_row]))
    if sheet.timing:
        arc, slew_column = ((("%s to %s at %s transition" % (sheet.clock, sheet.output, sheet.clock)), "%s slew (ns)" % sheet.clock)
                            if sheet.clock else ("input transition", "Slew (ns)"))
        found.append(("Timing (ns), %s and load at three grid points" % arc,
                      ["Corner", "Point", slew_column, "Load (pF)", "Cell rise", "Cell fall", "Rise tran.", "Fall tran."],
                      [[corner, label, "%.4f" % slew, "%.4f" % load] + ["%.4f" % value for value in values]
                       for corner, label, slew, load, *values in sheet.timing]))
    if sheet.constraints:
        clock, data = sheet.clock, sheet.data
        found.append(("Constraints (ns) of %s and %s at the first and the last point of the constraint grid" % (data, clock),
                      ["Corner", "Point", "%s tran. (ns)" % data, "%s tran. (ns)" % clock, "Setup rise", "Setup fall",
                       "Hold rise", "Hold fall", "%s high" % clock, "%s low" % clock],
                      [[corner, label, "%.4f" % data_slew, "%.4f" % clock_slew] + ["%.4f" % value for value in values]
                       for corner, label, data_slew, clock_slew, *values in sheet.constraints]))
    if sheet.devices and sheet.clock:
        found.append(("Electrical: input capacitance, mean leakage, and rise plus fall internal energy at the middle point, "
                      "of %s and of %s alone" % (sheet.output, sheet.clock),
                      ["Corner", "%s cap. (pF)" % sheet.data, "%s cap. (pF)" % sheet.clock, "Leakage (pW)", "Energy (pJ)",
                       "%s energy (pJ)" % sheet.clock],
                      [[corner, shown(data_cap, "%.5f"), shown(clock_cap, "%.5f"), shown(leakage, "%.2f"), shown(energy, "%.5f"),
                        shown(clock_energy, "%.5f")]
                       for corner, data_cap, clock_cap, leakage, energy, clock_energy in sheet.electrical]))
    elif sheet.devices:
        found.append(("Electrical: input capacitance, mean leakage, and rise plus fall internal energy at the middle point",
                      ["Corner", "Input cap. (pF)", "Leakage (pW)", "Energy (pJ)"],
                      [[corner, shown(capacitance, "%.5f"), shown(leakage, "%.2f"), shown(energy, "%.5f")]
                       for corner, capacitance, leakage, energy in sheet.electrical]))
    if sheet.hardening:
        h = sheet.hardening
        pair = ["Least latch pair spacing (um)"] if "pair.least" in h else []
        found.append(("Hardening (make hardening)", ["NMOS tap reach (um)", "PMOS tap reach (um)", "Least G0 (um)", "Least drain spacing (um)"] + pair,
                      [[h["tap.reach.nmos"], h["tap.reach.pmos"], h["G0.least"], h["drain.spacing.least"]] + ([h["pair.least"]] if pair else [])]))
    if not sheet.recorded:
        found.append(note("Critical charge", "The strikes of %s are not in the charge-injection study's record (%s)."
                          % (sheet.name, shown_path(sheet.record))))
    if sheet.charges:
        kit = "; kit: %s at the typical corner" % seu.KIT[sheet.name] if sheet.name in seu.KIT else ""
        found.append(("Critical charge (fC), the study's record%s" % kit,
                      ["Node", "Role", "State", "Junction", "Typical", "Slow", "Kit"],
                      [[node, role, state, {"n": "n+", "p": "p+"}.get(junction, junction),
                        shown(typ, "%.2f") if status == "critical" else status, shown(slow, "%.2f"), shown(kit_q, "%.2f")]
                       for node, role, state, junction, status, typ, slow, kit_q in sheet.charges]))
    for bench, deck, rows in sheet.benches:
        values = bench_values.get(bench)
        if values is None:
            raise DatasheetError("%s: no figures of the bench %s" % (sheet.name, bench))
        body = []
        for spec in rows:
            if spec["name"] not in values:
                raise DatasheetError("%s: the bench %s gave no row %s" % (sheet.name, bench, spec["name"]))
            limit = " to ".join(x for x in ("%g" % spec["min"] if "min" in spec else "", "%g" % spec["max"] if "max" in spec else "") if x)
            at = values[spec["name"]]
            body.append([spec["name"], spec.get("unit", "")] + ["%.4g" % at[c["name"]] if c["name"] in at else "-" for c in spice.corners()]
                        + [("at least " if "max" not in spec else "at most " if "min" not in spec else "") + limit])
        found.append(("Bench %s (%s)" % (bench, deck),
                      ["Row", "Unit"] + [c["name"] for c in spice.corners()] + ["Limit"], body))
    return found


def line_count(found):
    """Text lines that the tables take on the page: a title, a header and the rows of each, and a gap."""
    return sum(2 + (header is not None) + len(rows) for _, header, rows in found)


def picture_band(sheet):
    """Height in inches of the layout picture across the page, at most PICTURE; a wide cell
    leaves the rest of the band to the tables."""
    return min(PICTURE, (PAGE[0] - 2 * MARGIN) * (sheet.height + 0.6) / (sheet.width + 0.6))


def page_lines(sheet):
    """Text lines of tables that the cell's page holds below its picture and the plot."""
    return int((PAGE[1] - 2 * MARGIN - HEADER - picture_band(sheet) - PLOT - GAP) / LINE)


# ----------------------------------------------------------------------------
# Text
# ----------------------------------------------------------------------------

def aligned(header, rows):
    """Column widths, and the header and rows as lines of aligned columns."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    line = lambda cells: "  ".join(str(cell).ljust(w) for cell, w in zip(cells, widths)).rstrip()
    return widths, [line(header)] + [line(row) for row in rows]


def rst_table(header, rows):
    widths, lines = aligned(header, rows)
    rule = "  ".join("=" * w for w in widths)
    return [rule, lines[0], rule] + lines[1:] + [rule]


def text(sheet, found):
    title = "%s datasheet" % sheet.name
    lines = [".. %s.rst    datasheet of %s" % (sheet.name, sheet.name),
             ".. Generated by python -m uvring.datasheet from the built views; rebuild with make datasheets, never edit.",
             "", "=" * len(title), title, "=" * len(title), ""]
    for k, (heading, header, rows) in enumerate(found, 1):
        heading = "%d. %s" % (k, heading)
        lines += [heading, "=" * len(heading), ""]
        if header is None:
            lines += rows + [""]
            continue
        lines += ["The table gives the figures that the build wrote.", ""]
        lines += rst_table(header, rows) + [""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Page
# ----------------------------------------------------------------------------

def picture(gds, name, out, width=1600):
    """PNG of the cell's layout: wells, implants, diffusion, poly, contacts, Metal1, Metal2 and labels."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(gds), 0)
    view.max_hier()
    for key, value in (("background-color", "#ffffff"), ("text-visible", "true"), ("grid-visible", "false"),
                       ("grid-show-ruler", "false")):
        view.set_config(key, value)
    view.clear_layers()
    for layer, colour, pattern in PICTURE_LAYERS:
        node = lay.LayerPropertiesNode()
        node.source_layer, node.source_datatype = kit.layer(layer)
        node.fill_color = node.frame_color = int(colour[1:], 16)
        node.dither_pattern = pattern
        view.insert_layer(view.end_layers(), node)
    cellview = view.cellview(0)
    box = cellview.cell.dbbox().enlarged(0.3, 0.3)
    height = max(1, round(width * box.height() / box.width()))
    view.save_image_with_options(str(out), width, height, 0, 0, 0, box, False)


def lines_of(header, rows):
    """The lines of a section below its title: the aligned table, or the sentence of a section without one."""
    return rows if header is None else aligned(header, rows)[1]


def check_fits(name, found, lines=PAGE_LINES):
    needed = line_count(found)
    if needed > lines:
        raise DatasheetError("%s: the tables take %d lines, the page holds %d; the datasheet would spill onto a second page"
                             % (name, needed, lines))
    widest = max((len(line) for _, header, rows in found for line in lines_of(header, rows)), default=0)
    if widest > PAGE_COLUMNS:
        raise DatasheetError("%s: a table line takes %d characters, the page holds %d between its margins"
                             % (name, widest, PAGE_COLUMNS))


def page(sheet, found, source, out, work):
    """One A4 page as PDF; tables that would not fit stop it."""
    check_fits(sheet.name, found, page_lines(sheet))
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    width, height = PAGE
    figure = pyplot.figure(figsize=PAGE)
    top = 1 - MARGIN / height
    figure.text(MARGIN / width, top, "%s    %s" % (sheet.name, sheet.function), fontsize=13, weight="bold", va="top")
    figure.text(MARGIN / width, top - 0.28 / height, "uvring radiation-tolerant cell library, IHP SG13G2; every MOS in its own "
                "closed tap ring. Built from commit %s." % source, fontsize=7.5, va="top")

    # layout picture
    png = Path(work) / ("%s.png" % sheet.name)
    picture(sheet.gds, sheet.name, png)
    image = matplotlib.image.imread(str(png))
    band = picture_band(sheet)
    y0 = top - (HEADER + band) / height
    span = (width - 2 * MARGIN) / width
    axes = figure.add_axes([MARGIN / width, y0, span, band / height])
    axes.imshow(image)
    axes.set_axis_off()
    axes.set_title("Layout (build/gds/%s.gds): Activ green, GatPoly red, Cont black, Metal1 blue, Metal2 purple, pSD pink, NWell yellow"
                   % sheet.name, fontsize=6.5)

    # delay against load
    y1 = y0 - (PLOT + GAP / 2) / height
    axes = figure.add_axes([MARGIN / width + 0.06, y1, 0.55, PLOT / height])
    if sheet.plot:
        for corner, (loads, rise, fall, slew) in sheet.plot.items():
            line, = axes.plot(loads, rise, marker="o", markersize=2.5, label="%s rise" % corner)
            axes.plot(loads, fall, marker="s", markersize=2.5, linestyle="--", color=line.get_color(), label="%s fall" % corner)
        axes.set_title(("%s to %s delay against load at %s transition %.4f ns" % (sheet.clock, sheet.output, sheet.clock, slew))
                       if sheet.clock else ("Cell delay against load at input transition %.4f ns" % slew), fontsize=7)
        axes.set_xlabel("Load (pF)", fontsize=7)
        axes.set_ylabel("Delay (ns)", fontsize=7)
        axes.tick_params(labelsize=6)
        axes.grid(True, linewidth=0.3)
        axes.legend(fontsize=5.5, frameon=False)
    else:
        axes.set_axis_off()
        axes.text(0.5, 0.5, "no timing arc", ha="center", va="center", fontsize=8)

    # tables
    y = y1 - GAP / 2 / height
    step = LINE / height
    for heading, header, rows in found:
        figure.text(MARGIN / width, y, heading, fontsize=FONT + 0.6, weight="bold", va="top")
        y -= step
        for line in lines_of(header, rows):
            figure.text(MARGIN / width, y, line, fontsize=FONT, family="sans-serif" if header is None else "monospace", va="top")
            y -= step
        y -= step
    if y < MARGIN / height:
        raise DatasheetError("%s: the tables reach below the page's margin" % sheet.name)
    figure.savefig(str(out), format="pdf")
    pyplot.close(figure)


def page_count(path):
    """Pages of a PDF that matplotlib wrote, from its page objects."""
    return len(re.findall(rb"/Type\s*/Page\b", Path(path).read_bytes()))


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(prog="python -m uvring.datasheet", description="one-page datasheet of every cell")
    parser.add_argument("--lib", default="build/lib", help="folder of the Liberty files")
    parser.add_argument("--gds", default="build/gds", help="folder of CELL.gds")
    parser.add_argument("--hardening", default="build/hardening", help="folder of make hardening's summaries")
    parser.add_argument("--record", default=str(seu.RECORD), help="the charge-injection study's record")
    parser.add_argument("--out", default="build/datasheets", help="folder for CELL.pdf and CELL.rst")
    parser.add_argument("--text-only", action="store_true", help="write CELL.rst alone, without the PDF page")
    parser.add_argument("cells", nargs="*", help="cells (default: every cell of the library)")
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        if not args.text_only:
            try:
                import matplotlib
            except ImportError:
                raise DatasheetError("matplotlib is not installed for %s; make installs it into build/venv, which an older "
                                     "make may have built without it (remove build/venv and run make datasheets)" % sys.executable)
        names = args.cells or library.cells()
        benches = bench_cells()
        wanted = sorted({bench for name in names for bench, _, _ in benches.get(name, [])})
        work = out / "work"
        with ThreadPoolExecutor(max_workers=spice.worker_count()) as pool:
            bench_values = dict(zip(wanted, pool.map(lambda bench: run_bench(bench, work), wanted)))
        kits = kit_sizes()
        sheets = [Sheet(name, args.lib, args.gds, args.hardening, args.record, benches, kits) for name in names]
        source = None if args.text_only else seu.describe_source()
        work.mkdir(parents=True, exist_ok=True)
        for sheet in sheets:
            found = tables(sheet, bench_values)
            (out / ("%s.rst" % sheet.name)).write_text(text(sheet, found))
            if not args.text_only:
                page(sheet, found, source, out / ("%s.pdf" % sheet.name), work)
                if page_count(out / ("%s.pdf" % sheet.name)) != 1:
                    raise DatasheetError("%s.pdf holds %d pages, one expected" % (sheet.name, page_count(out / ("%s.pdf" % sheet.name))))
            print("uvring: wrote %s" % (out / ("%s.%s" % (sheet.name, "rst" if args.text_only else "{pdf,rst}"))))
    except (DatasheetError, seu.SeuError, spice.SpiceError, library.LibraryError, kit.KitError, schematic.SchematicError,
            characterise.CharacteriseError) as error:
        print("uvring: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
