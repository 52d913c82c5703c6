# ----------------------------------------------------------------------------
# verilog.py    Verilog models with specify delays from Liberty
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

from uvring import characterise, schematic


# timing groups that hold constraints, not delays
CHECKS = ("setup_rising", "hold_rising", "setup_falling", "hold_falling", "recovery_rising", "removal_rising",
          "recovery_falling", "removal_falling", "min_pulse_width", "minimum_period")


class VerilogError(Exception):
    pass


# ----------------------------------------------------------------------------
# Liberty reader
# ----------------------------------------------------------------------------

class Group:
    def __init__(self, kind, args):
        self.kind, self.args = kind, args
        self.attributes, self.groups = {}, []

    def find(self, kind, name=None):
        return [g for g in self.groups if g.kind == kind and (name is None or g.args[:1] == [name])]


def read_liberty(path):
    """Groups and attributes of a Liberty file, without comments and line continuations."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise VerilogError("cannot read %s: %s" % (path, error.strerror))
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S).replace("\\\n", " ")
    tokens = re.findall(r'"[^"]*"|[(){};:,]|[^\s(){};:,"]+', text)
    root, stack, k = Group("file", []), [], 0
    stack.append(root)
    while k < len(tokens):
        token = tokens[k]
        if token == "}":
            stack.pop()
            k += 1
            if not stack:
                raise VerilogError("%s: unbalanced braces" % path)
            continue
        if token == ";":
            k += 1
            continue
        if k + 1 < len(tokens) and tokens[k + 1] == ":":
            end = tokens.index(";", k)
            stack[-1].attributes[token] = " ".join(tokens[k + 2:end]).strip('"')
            k = end + 1
            continue
        if k + 1 < len(tokens) and tokens[k + 1] == "(":
            end = tokens.index(")", k)
            args = [t.strip('"') for t in tokens[k + 2:end] if t != ","]
            if end + 1 < len(tokens) and tokens[end + 1] == "{":
                group = Group(token, args)
                stack[-1].groups.append(group)
                stack.append(group)
                k = end + 2
            else:
                stack[-1].attributes.setdefault(token, args)
                k = end + 1
            continue
        raise VerilogError("%s: '%s' not understood" % (path, token))
    if len(stack) != 1:
        raise VerilogError("%s: unbalanced braces" % path)
    return root


def table_value(group, point):
    values = group.find("values")
    if values:
        rows = values[0].args
    else:
        rows = group.attributes.get("values")
    if not rows:
        raise VerilogError("table %s has no values" % group.kind)
    n, m = point
    return float(rows[n].split(",")[m])


def cell_group(library, cell):
    libs = library.find("library")
    if not libs:
        raise VerilogError("no library group")
    found = libs[0].find("cell", cell)
    if not found:
        raise VerilogError("the Liberty has no cell %s" % cell)
    return found[0]


def timing_arcs(library, cell, point):
    """(input, output, timing_type, rise, fall) of every delay arc of a cell at one table point;
    constraint groups are left out."""
    arcs = []
    for pin in cell_group(library, cell).find("pin"):
        for timing in pin.find("timing"):
            kind = timing.attributes.get("timing_type", "combinational")
            if kind in CHECKS:
                continue
            rise, fall = timing.find("cell_rise"), timing.find("cell_fall")
            if not rise or not fall:
                raise VerilogError("%s pin %s: a timing group without cell_rise and cell_fall" % (cell, pin.args[0]))
            arcs.append((timing.attributes["related_pin"], pin.args[0], kind,
                         table_value(rise[0], point), table_value(fall[0], point)))
    return arcs


def delays(library, cell, point):
    """(input, output, rise, fall) of every delay arc of a cell at one table point."""
    return [(pin, output, rise, fall) for pin, output, _, rise, fall in timing_arcs(library, cell, point)]


def check_table(library, cell, pin, related, kind, table):
    """The one table of a constraint group of a cell."""
    for group in cell_group(library, cell).find("pin", pin):
        for timing in group.find("timing"):
            if timing.attributes.get("timing_type") == kind and timing.attributes.get("related_pin") == related:
                found = timing.find(table)
                if len(found) == 1:
                    return found[0]
    raise VerilogError("%s pin %s: no %s %s related to %s" % (cell, pin, kind, table, related))


def checks(library, cell, data, clock, point, pulse_point):
    """Setup and hold of each data edge at a (data, clock) point of the constraint tables, the
    high and low pulse widths at a clock point, and the transitions of those points."""
    found = {}
    for kind in ("setup", "hold"):
        for edge, table in (("rise", "rise_constraint"), ("fall", "fall_constraint")):
            group = check_table(library, cell, data, clock, kind + "_rising", table)
            found[(kind, edge)] = table_value(group, point)
    for level, table in (("high", "rise_constraint"), ("low", "fall_constraint")):
        group = check_table(library, cell, clock, clock, "min_pulse_width", table)
        found[("width", level)] = table_value(group, (0, pulse_point))
    group = check_table(library, cell, data, clock, "setup_rising", "rise_constraint")
    try:
        found["transitions"] = tuple(float(group.attributes[key][0].split(",")[k]) for key, k in (("index_1", point[0]), ("index_2", point[1])))
    except (KeyError, IndexError, ValueError):
        raise VerilogError("%s pin %s: setup_rising rise_constraint has no index_1 and index_2 to name its point" % (cell, data))
    return found


# ----------------------------------------------------------------------------
# Verilog
# ----------------------------------------------------------------------------

def expression(function):
    return function.replace("!", "~")


def body(output, function):
    match = re.fullmatch(r"(!?)\s*([A-Za-z_]\w*)", function.strip())
    if match:
        return "  %s (%s, %s);" % ("not" if match.group(1) else "buf", output, match.group(2))
    if function.strip() in ("0", "1"):
        return "  assign %s = 1'b%s;" % (output, function.strip())
    return "  assign %s = %s;" % (output, expression(function))


def flip_flop(logic, arcs, found):
    """Body and specify block of a flip-flop: Q takes D at the rising clock, and a timing
    check's violation toggles the notifier, which makes Q unknown."""
    ff = logic["ff"]
    clock, data = ff["clocked_on"], ff["next_state"]
    (output, function), = logic["functions"].items()
    edges = [arc for arc in arcs if arc[2] == "rising_edge" and arc[0] == clock and arc[1] == output]
    if len(edges) != 1 or len(arcs) != 1 or function != "IQ":
        raise VerilogError("a flip-flop needs one rising_edge arc from %s to its output %s, whose function is IQ" % (clock, output))
    _, _, _, rise, fall = edges[0]
    lines = ["  reg IQ;", "  reg notifier;", "",
             "  always @(posedge %s) IQ <= %s;" % (clock, data),
             "  always @(notifier) IQ <= 1'bx;",
             "  buf (%s, IQ);" % output,
             "", "  specify",
             "    (posedge %s => (%s +: %s)) = (%.4f, %.4f);" % (clock, output, data, rise, fall)]
    for edge in ("rise", "fall"):
        lines.append("    $setuphold(posedge %s, %s %s, %.4f, %.4f, notifier);" % (
            clock, "posedge" if edge == "rise" else "negedge", data, found[("setup", edge)], found[("hold", edge)]))
    lines += ["    $width(posedge %s, %.4f, 0, notifier);" % (clock, found[("width", "high")]),
              "    $width(negedge %s, %.4f, 0, notifier);" % (clock, found[("width", "low")]),
              "  endspecify"]
    return lines


def header(cell, signals, directions):
    """The module line, its ports with VDD and VSS under USE_POWER_PINS, and their directions."""
    ports = ["VDD", "VSS"] + signals
    names = ["    %s%s" % (p, "," if k < len(ports) - 1 else "") for k, p in enumerate(ports)]
    lines = ["", "`timescale 1ns / 1ps", "`celldefine", "module %s (" % cell, "`ifdef USE_POWER_PINS"] + names[:2] + ["`endif"]
    lines += names[2:] + [");", "`ifdef USE_POWER_PINS", "  inout VDD;", "  inout VSS;", "`endif"]
    return lines + ["  %-6s %s;" % ({"I": "input", "O": "output", "B": "inout"}[directions[p]], p) for p in signals]


def power_only(cell, sch):
    """The model of a cell with no devices and no pins but its rails: a filler or a tap cell."""
    signals = [p for p in sch.ports if p not in ("VDD", "VSS")]
    if sch.devices or signals:
        raise VerilogError("%s has no Liberty function in uvring.characterise.LOGIC or SEQUENTIAL" % cell)
    rule = "// " + "-" * 76
    lines = [rule, "// %s.v    model of %s" % (cell, cell), rule,
             "// Generated by uvring.verilog from cells/%s.cdl; rebuild with make, never edit." % cell,
             "// No logic and no specify block: the cell has no devices, and its only pins are its rails."]
    return "\n".join(lines + header(cell, [], sch.directions) + ["endmodule", "`endcelldefine", ""])


def model(cell, library, source):
    sch = schematic.read(cell)
    logic = characterise.logic_of(cell)
    if logic is None:
        return power_only(cell, sch)
    n, m = characterise.SPECIFY_POINT
    slew = characterise.SLEWS[n]
    load = ([characterise.FIRST_LOAD] + [x * logic["drive"] for x in characterise.LOADS])[m]
    signals = [p for p in sch.ports if p not in ("VDD", "VSS")]
    arcs = timing_arcs(library, cell, characterise.SPECIFY_POINT)
    found = None
    if "ff" in logic:
        point = characterise.SPECIFY_CONSTRAINT_POINT
        found = checks(library, cell, logic["ff"]["next_state"], logic["ff"]["clocked_on"], point, point[1])
    rule = "// " + "-" * 76
    lines = [rule, "// %s.v    model of %s" % (cell, cell), rule,
             "// Generated by uvring.verilog from %s; rebuild with make, never edit." % source,
             ("// Specify delays: the typical Liberty at input transition %g ns and load %g pF." % (slew, load)
              if arcs else "// No specify block: the cell has no timing arc.")]
    if found:
        lines.append("// Timing checks: the typical Liberty at data transition %g ns and clock transition %g ns." % found["transitions"])
    lines += header(cell, signals, sch.directions) + [""]
    if found:
        lines += flip_flop(logic, arcs, found)
        lines += ["endmodule", "`endcelldefine", ""]
        return "\n".join(lines)
    for output, function in logic["functions"].items():
        lines.append(body(output, function))
    if arcs:
        lines += ["", "  specify"]
        lines += ["    (%s => %s) = (%.4f, %.4f);" % (pin, output, rise, fall) for pin, output, _, rise, fall in arcs]
        lines += ["  endspecify"]
    lines += ["endmodule", "`endcelldefine", ""]
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m uvring.verilog", description="Verilog models with specify delays")
    parser.add_argument("--lib", default="build/lib/uvring_typ_1p20V_25C.lib", help="the typical Liberty")
    parser.add_argument("--out", default="build/verilog", help="folder for CELL.v")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    try:
        library = read_liberty(args.lib)
        models = {cell: model(cell, library, "lib/%s" % Path(args.lib).name) for cell in args.cells}
    except (VerilogError, schematic.SchematicError, characterise.CharacteriseError) as error:
        print("uvring: %s" % error, file=sys.stderr)
        return 1
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for cell, text in models.items():
        (out / ("%s.v" % cell)).write_text(text)
        print("uvring: wrote %s" % (out / ("%s.v" % cell)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
