# ----------------------------------------------------------------------------
# settled.py    delay tables against cells at rest
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from uvring import between, characterise, kit, schematic, spice

TOP = Path(__file__).resolve().parent.parent

# loads of each arc: the first of the Liberty's index
LOAD_COUNT = 3

# input edge starts here, and the output must lie within SETTLE of its rail SETTLE_NS after
# the ramp; the loads are the index's smallest, whose edges end well inside it
START_NS  = 0.1
SETTLE_NS = 0.6
SETTLE    = 0.02

# transient step and largest step
STEP_PS, MOST_PS = 1, 2

MEASURES = ("delay", "slope", "start", "end")


class SettledError(Exception):
    pass


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def stop_of(slew_ns):
    return START_NS + characterise.ramp_of(slew_ns) + SETTLE_NS


def arc_deck(header, netlist, cell, ports, vdd, arc, side, in_rising, slews, loads):
    """One ngspice run of one input edge of one arc: a transient from the DC operating point
    for each input transition and load, and the order of its points."""
    out_rising = arc.out_rising(in_rising)
    before, after = (0, vdd) if in_rising else (vdd, 0)
    outputs = [port for port in ports if port not in side and port != arc.pin and port not in ("VDD", "VSS")]
    title = "%s %s %s, %s" % (cell, arc.pin, "rises" if in_rising else "falls",
                              ", ".join("%s at %d" % item for item in sorted(side.items())) or "no side input")
    lines = ["* %s" % title,
             ".include %s" % header,
             ".include %s" % netlist,
             ".param tramp=%.12gn" % characterise.ramp_of(slews[0]),
             "xdut %s %s" % (" ".join(port.lower() for port in ports), cell),
             "vvdd vdd 0 %g" % vdd,
             "vvss vss 0 0",
             "v%s %s 0 pwl(0 %g %gn %g {%gn+tramp} %g)" % (arc.pin.lower(), arc.pin.lower(), before, START_NS, before, START_NS, after)]
    lines += ["v%s %s 0 %g" % (port.lower(), port.lower(), vdd * side[port]) for port in side]
    lines += ["c%s %s 0 %gp" % (output.lower(), output.lower(), loads[0]) for output in outputs]
    lines.append(".control")
    edge_in, edge_out = ("rise" if in_rising else "fall"), ("rise" if out_rising else "fall")
    output = arc.output.lower()
    points = []
    for n, slew in enumerate(slews):
        for m, load in enumerate(loads):
            lines += ["alterparam tramp=%.12gn" % characterise.ramp_of(slew), "reset"]
            lines += ["alter c%s c=%gp" % (name.lower(), load) for name in outputs]
            lines += ["tran %dp %.12gn 0 %dp" % (STEP_PS, stop_of(slew), MOST_PS),
                      "meas tran delay trig v(%s) val=%g %s=1 targ v(%s) val=%g %s=1" % (
                          arc.pin.lower(), vdd * characterise.MIDDLE, edge_in, output, vdd * characterise.MIDDLE, edge_out),
                      "meas tran slope trig v(%s) val=%g %s=1 targ v(%s) val=%g %s=1" % (
                          output, vdd * (characterise.LOW if out_rising else characterise.HIGH), edge_out,
                          output, vdd * (characterise.HIGH if out_rising else characterise.LOW), edge_out),
                      "let start = v(%s)[0]" % output,
                      "let end = v(%s)[length(v(%s)) - 1]" % (output, output),
                      'echo "point %d %d"' % (n, m),
                      "print %s" % " ".join(MEASURES)]
            points.append((n, m))
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", points


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

def read_points(log, points, where):
    """{(n, m): {measure: value}} of every point that the deck ran, from its log."""
    found, current = {}, None
    for line in log.splitlines():
        text = line.strip()
        match = re.fullmatch(r"point (\d+) (\d+)", text)
        if match:
            current = (int(match.group(1)), int(match.group(2)))
            if current in found:
                raise SettledError("%s: point %d %d printed twice" % (where, *current))
            found[current] = {}
            continue
        match = re.fullmatch(r"(?:\w+\.)?(\w+) = (\S+)", text)
        if match and match.group(1) in MEASURES:
            if current is None:
                raise SettledError("%s: %s printed before any point" % (where, match.group(1)))
            try:
                value = float(match.group(2))
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise SettledError("%s: %s of point %d %d not understood: %s" % (where, match.group(1), *current, match.group(2)))
            found[current][match.group(1)] = value
    for point in points:
        missing = [name for name in MEASURES if name not in found.get(point, {})]
        if missing:
            raise SettledError("%s: no %s at point %d %d; a measurement failed (see run.log)" % (where, ", ".join(missing), *point))
    extra = [point for point in found if point not in points]
    if extra:
        raise SettledError("%s: point %d %d was not asked for" % (where, *extra[0]))
    return found


def settled(values, vdd, out_rising, where):
    """The output starts at the rail that the edge leaves and ends at the other."""
    for name, level in (("start", not out_rising), ("end", out_rising)):
        if abs(values[name] - vdd * level) > SETTLE * vdd:
            raise SettledError("%s: output %.3f V at the %s of the transient, not within %g %% of %s" % (
                where, values[name], name, 100 * SETTLE, "VDD" if level else "VSS"))


def rows_of(cell, corner, arc, in_rising, tables, slews, loads, found, vdd, where):
    """Rows of one input edge against the table values at the same grid points."""
    out_rising = arc.out_rising(in_rising)
    edge = "rise" if out_rising else "fall"
    rows = []
    for (n, m), values in sorted(found.items()):
        settled(values, vdd, out_rising, "%s at %g ns and %g pF" % (where, slews[n], loads[m]))
        for figure, key in (("cell_" + edge, "delay"), (edge + "_transition", "slope")):
            table = tables[figure][2][n][m]
            rows.append(between.Row(cell, corner, "%s to %s" % (arc.pin, arc.output), figure, slews[n], loads[m], values[key] * 1e9, table))
    return rows


def slowest(rows):
    """Of rows at the same cell, corner, arc, figure and point, the one of the largest value."""
    picked = {}
    for row in rows:
        key = (row.cell, row.corner, row.arc, row.figure, row.slew, row.load)
        if key not in picked or row.simulated > picked[key].simulated:
            picked[key] = row
    return list(picked.values())


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def combinational(library):
    """Cells of a Liberty's delay tables that have delay arcs, but no clock."""
    return sorted(name for name, arcs in library.items()
                  if arcs and not (characterise.logic_of(name) or {}).get("ff"))


def job(header, netlist, cell, corner, arc, side, in_rising, slews, loads, folder):
    text, points = arc_deck(header, netlist, cell.name, cell.ports, corner["vdd"], arc, side, in_rising, slews, loads)
    log = spice.run_ngspice(folder, text)
    if "simulation(s) aborted" in log:
        raise SettledError("%s: ngspice aborted a transient" % folder)
    return read_points(log, points, folder)


def run(library, header, netlist, corner, work, workers, names=None):
    """Rows of every combinational arc of a Liberty at one corner, or of the named cells, each
    input edge from rest."""
    tables = between.delay_tables(library)
    names = names or combinational(tables)
    if not names:
        raise SettledError("%s holds no combinational cell" % library)
    absent = [name for name in names if name not in tables]
    if absent:
        raise SettledError("%s holds no cell %s" % (library, ", ".join(absent)))
    cells = [characterise.Cell(name, netlist) for name in names]
    jobs = []
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for cell in sorted(cells, key=lambda cell: -cell.size):
            expected = {(arc.pin, arc.output) for arc in cell.arcs}
            if set(tables[cell.name]) != expected:
                raise SettledError("%s: the Liberty's arcs %s are not the cell's %s" % (
                    cell.name, sorted(tables[cell.name]), sorted(expected)))
            for arc in cell.arcs:
                arc_tables = tables[cell.name][(arc.pin, arc.output)]
                slews, loads = between.axes_of(arc_tables, "%s %s to %s" % (cell.name, arc.pin, arc.output))
                if len(loads) < LOAD_COUNT:
                    raise SettledError("%s %s to %s: %d loads, %d needed" % (cell.name, arc.pin, arc.output, len(loads), LOAD_COUNT))
                loads = loads[:LOAD_COUNT]
                for s, side in enumerate(arc.sides):
                    for in_rising in (True, False):
                        folder = Path(work) / cell.name / ("%s_%s_side%d_%s" % (arc.pin, arc.output, s, "rise" if in_rising else "fall"))
                        jobs.append((cell, arc, in_rising, arc_tables, slews, loads, folder,
                                     pool.submit(job, header, netlist, cell, corner, arc, side, in_rising, slews, loads, folder)))
        rows = []
        try:
            for cell, arc, in_rising, arc_tables, slews, loads, folder, future in jobs:
                rows += rows_of(cell.name, corner["name"], arc, in_rising, arc_tables, slews, loads, future.result(),
                                corner["vdd"], folder)
        except BaseException:
            for *_, future in jobs:
                future.cancel()
            raise
    return slowest(rows)


def corner_of(name, vdd):
    corners = {corner["name"]: corner for corner in spice.corners()}
    if name not in corners:
        raise SettledError("no corner %s in %s" % (name, spice.LIMITS))
    if vdd is not None and not re.fullmatch(r"[0-9]+(\.[0-9]*)?", vdd.strip()):
        raise SettledError("supply '%s' is not understood" % vdd)
    if vdd is not None and abs(float(vdd) - corners[name]["vdd"]) > 1e-6:
        raise SettledError("corner %s is at %g V, not %s V" % (name, corners[name]["vdd"], vdd))
    return corners[name]


def main(argv, environ=os.environ):
    parser = argparse.ArgumentParser(prog="python -m uvring.settled",
                                     description="the Liberty's delay tables against cells at rest, one input edge a transient")
    parser.add_argument("--corner", default=environ.get("SIGNOFF_CORNER"), help="locked corner (SIGNOFF_CORNER)")
    parser.add_argument("--header", default=environ.get("SIGNOFF_HEADER"), help="models of the corner (SIGNOFF_HEADER)")
    parser.add_argument("--netlist", default=environ.get("SIGNOFF_NETLIST"), help="extracted cells (SIGNOFF_NETLIST)")
    parser.add_argument("--lib", default=str(TOP / "lib"), help="folder of uvring_CORNER.lib (the shipped views)")
    parser.add_argument("--work", default=environ.get("SIGNOFF_DIR"), help="folder of the ngspice runs (SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        for name in ("corner", "header", "netlist", "work"):
            if not getattr(args, name):
                raise SettledError("no %s: give --%s, or run the bench from signoff" % (name, name))
        for path in (args.header, args.netlist):
            if not Path(path).is_file():
                raise SettledError("no file %s" % path)
        corner = corner_of(args.corner, environ.get("SIGNOFF_VDD"))
        library = Path(args.lib) / ("uvring_%s.lib" % corner["name"])
        if not library.is_file():
            raise SettledError("no Liberty %s" % library)
        rows = run(library, Path(args.header).resolve(), Path(args.netlist).resolve(), corner,
                   Path(args.work).resolve() / "settled", spice.worker_count(environ))
    except (SettledError, between.BetweenError, characterise.CharacteriseError, spice.SpiceError,
            kit.KitError, schematic.SchematicError) as failure:
        print("uvring: %s" % failure, file=sys.stderr)
        return 1
    between.report(rows)
    print("worst_ratio = %.4f" % between.share_of_bound(between.worst(rows)))
    print("points = %d" % len(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
