# ----------------------------------------------------------------------------
# settled.py    delay tables against cells at rest and after a short hold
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

# holds in ns of the input at the level that the timed edge leaves, after the opposite edge
# from the DC operating point, for the arcs through a series stack (--held)
HOLDS_NS = (0.3, 1, 3, 10)


class SettledError(Exception):
    pass


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def stop_of(slew_ns, hold=None):
    ramp = characterise.ramp_of(slew_ns)
    return timed_at(slew_ns, hold) + ramp + SETTLE_NS


def timed_at(slew_ns, hold=None):
    """Start in ns of the timed input edge: the first edge, or the second after the hold."""
    return START_NS if hold is None else START_NS + characterise.ramp_of(slew_ns) + hold


def source(pin, before, after, hold=None):
    """The input's PWL: from the DC operating point at before, one edge to after; with a hold, from
    after, the opposite edge, the hold at before, then the timed edge to after."""
    if hold is None:
        return "v%s %s 0 pwl(0 %g %gn %g {%gn+tramp} %g)" % (pin, pin, before, START_NS, before, START_NS, after)
    return "v%s %s 0 pwl(0 %g %gn %g {%gn+tramp} %g {%gn+tramp} %g {%gn+2*tramp} %g)" % (
        pin, pin, after, START_NS, after, START_NS, before, START_NS + hold, before, START_NS + hold, after)


def arc_deck(header, netlist, cell, ports, vdd, arc, side, in_rising, slews, loads, hold=None, share=1.0):
    """One ngspice run of one input edge of one arc: a transient from the DC operating point
    for each input transition and load, the edge first or after a hold at the level it leaves,
    at a share of the step, and the order of its points."""
    out_rising = arc.out_rising(in_rising)
    before, after = (0, vdd) if in_rising else (vdd, 0)
    outputs = [port for port in ports if port not in side and port != arc.pin and port not in ("VDD", "VSS")]
    title = "%s %s %s%s, %s" % (cell, arc.pin, "rises" if in_rising else "falls",
                                "" if hold is None else " after %g ns" % hold,
                                ", ".join("%s at %d" % item for item in sorted(side.items())) or "no side input")
    lines = ["* %s" % title,
             ".include %s" % header,
             ".include %s" % netlist,
             ".param tramp=%.12gn" % characterise.ramp_of(slews[0]),
             "xdut %s %s" % (" ".join(port.lower() for port in ports), cell),
             "vvdd vdd 0 %g" % vdd,
             "vvss vss 0 0",
             source(arc.pin.lower(), before, after, hold)]
    lines += ["v%s %s 0 %g" % (port.lower(), port.lower(), vdd * side[port]) for port in side]
    lines += ["c%s %s 0 %gp" % (output.lower(), output.lower(), loads[0]) for output in outputs]
    lines.append(".control")
    edge_in, edge_out = ("rise" if in_rising else "fall"), ("rise" if out_rising else "fall")
    output = arc.output.lower()
    points = []
    for n, slew in enumerate(slews):
        timed = timed_at(slew, hold)
        after_first = "" if hold is None else " td=%.12gn" % timed
        for m, load in enumerate(loads):
            lines += ["alterparam tramp=%.12gn" % characterise.ramp_of(slew), "reset"]
            lines += ["alter c%s c=%gp" % (name.lower(), load) for name in outputs]
            lines += ["tran %gp %.12gn 0 %gp" % (STEP_PS * share, stop_of(slew, hold), MOST_PS * share),
                      "meas tran delay trig v(%s) val=%g %s=1%s targ v(%s) val=%g %s=1%s" % (
                          arc.pin.lower(), vdd * characterise.MIDDLE, edge_in, after_first,
                          output, vdd * characterise.MIDDLE, edge_out, after_first),
                      "meas tran slope trig v(%s) val=%g %s=1%s targ v(%s) val=%g %s=1%s" % (
                          output, vdd * (characterise.LOW if out_rising else characterise.HIGH), edge_out, after_first,
                          output, vdd * (characterise.HIGH if out_rising else characterise.LOW), edge_out, after_first)]
            if hold is None:
                lines.append("let start = v(%s)[0]" % output)
            else:
                lines.append("meas tran start find v(%s) at=%.12gn" % (output, timed))
            lines += ["let end = v(%s)[length(v(%s)) - 1]" % (output, output),
                      'echo "point %d %d"' % (n, m),
                      "print %s" % " ".join(MEASURES)]
            points.append((n, m))
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", points


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

ABORTED = "simulation(s) aborted"


def aborted(log, where):
    """The points whose transient ngspice gave up, each named by the first point line after the
    abort; an abort with no point line after it fails."""
    lost, pending = set(), False
    for line in log.splitlines():
        if ABORTED in line:
            pending = True
        match = re.fullmatch(r"point (\d+) (\d+)", line.strip())
        if match and pending:
            lost.add((int(match.group(1)), int(match.group(2))))
            pending = False
    if pending:
        raise SettledError("%s: ngspice aborted a transient after the last point it printed" % where)
    return lost


def read_points(log, points, where, skip=()):
    """{(n, m): {measure: value}} of every point that the deck ran, from its log, but those of skip."""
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
    for point in skip:
        found.pop(point, None)
    for point in [point for point in points if point not in skip]:
        missing = [name for name in MEASURES if name not in found.get(point, {})]
        if missing:
            raise SettledError("%s: no %s at point %d %d; a measurement failed (see run.log)" % (where, ", ".join(missing), *point))
    extra = [point for point in found if point not in points]
    if extra:
        raise SettledError("%s: point %d %d was not asked for" % (where, *extra[0]))
    return found


def settled(values, vdd, out_rising, where):
    """The output starts the timed edge at the rail that it leaves and ends at the other."""
    for name, level in (("start", not out_rising), ("end", out_rising)):
        if abs(values[name] - vdd * level) > SETTLE * vdd:
            raise SettledError("%s: output %.3f V at the %s of the timed edge, not within %g %% of %s" % (
                where, values[name], name, 100 * SETTLE, "VDD" if level else "VSS"))


def rows_of(cell, corner, arc, in_rising, tables, slews, loads, found, vdd, where, hold=None):
    """Rows of one input edge against the table values at the same grid points."""
    out_rising = arc.out_rising(in_rising)
    edge = "rise" if out_rising else "fall"
    name = "%s to %s" % (arc.pin, arc.output) + ("" if hold is None else " after %g ns" % hold)
    rows = []
    for (n, m), values in sorted(found.items()):
        settled(values, vdd, out_rising, "%s at %g ns and %g pF" % (where, slews[n], loads[m]))
        for figure, key in (("cell_" + edge, "delay"), (edge + "_transition", "slope")):
            table = tables[figure][2][n][m]
            rows.append(between.Row(cell, corner, name, figure, slews[n], loads[m], values[key] * 1e9, table))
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


def stacked_edge(name, path=None):
    """The output edge that a cell drives through devices in series, 'fall' through an NMOS
    stack and 'rise' through a PMOS one, from its schematic: a device whose drain or source
    is a net that is neither a port nor any device's gate lies in a stack; None where no
    device does."""
    sch = schematic.read(name, path)
    gates = {device.nets[1] for device in sch.devices}
    kinds = {"pmos" if "pmos" in device.model else "nmos" for device in sch.devices
             if any(net not in sch.ports and net not in gates for net in (device.nets[0], device.nets[2]))}
    if len(kinds) > 1:
        raise SettledError("%s has devices in series in both bands" % name)
    return {"nmos": "fall", "pmos": "rise"}[kinds.pop()] if kinds else None


def job(header, netlist, cell, corner, arc, side, in_rising, slews, loads, folder, hold=None):
    """Points of one run; a point whose transient ngspice gave up at an input edge is run again
    alone at the characteriser's smaller shares of the step."""
    text, points = arc_deck(header, netlist, cell.name, cell.ports, corner["vdd"], arc, side, in_rising, slews, loads, hold)
    log = spice.run_ngspice(folder, text)
    lost = aborted(log, folder)
    found = read_points(log, points, folder, lost)
    for n, m in sorted(lost):
        again = folder / ("again_%d_%d" % (n, m))
        for share in characterise.RETRIES[1:]:
            text, _ = arc_deck(header, netlist, cell.name, cell.ports, corner["vdd"], arc, side, in_rising,
                               slews[n:n + 1], loads[m:m + 1], hold, share)
            log = spice.run_ngspice(again, text)
            if not aborted(log, again):
                found[(n, m)] = read_points(log, [(0, 0)], again)[(0, 0)]
                break
        else:
            raise SettledError("%s: ngspice aborted the transient of point %d %d at every step tried" % (folder, n, m))
    return found


def edges_of(cell, arc, holds):
    """(input rising, hold) of each transient run of an arc: both input edges from rest, or with
    holds, the edge through the cell's series stack after each hold."""
    if holds is None:
        return [(True, None), (False, None)]
    edge = stacked_edge(cell.name)
    return [(in_rising, hold) for hold in sorted(holds, reverse=True) for in_rising in (True, False)
            if ("rise" if arc.out_rising(in_rising) else "fall") == edge]


def run(library, header, netlist, corner, work, workers, names=None, holds=None):
    """Rows of every combinational arc of a Liberty at one corner, or of the named cells, each
    input edge from rest; with holds, of every cell with a series stack, the edge through it
    after each hold."""
    tables = between.delay_tables(library)
    names = names or combinational(tables)
    if holds is not None:
        names = [name for name in names if stacked_edge(name)]
    if not names:
        raise SettledError("%s holds no combinational cell%s" % (library, "" if holds is None else " with a series stack"))
    absent = [name for name in names if name not in tables]
    if absent:
        raise SettledError("%s holds no cell %s" % (library, ", ".join(absent)))
    cells = [characterise.Cell(name, netlist) for name in names]
    specs, jobs = [], []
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
                    for in_rising, hold in edges_of(cell, arc, holds):
                        folder = Path(work) / cell.name / ("%s_%s_side%d_%s%s" % (
                            arc.pin, arc.output, s, "rise" if in_rising else "fall", "" if hold is None else "_after_%gns" % hold))
                        specs.append((cell, arc, side, in_rising, hold, arc_tables, slews, loads, folder))
        # the longest holds first, then the largest cells, so that no long run starts last
        for cell, arc, side, in_rising, hold, arc_tables, slews, loads, folder in sorted(specs, key=lambda spec: -(spec[4] or 0)):
            jobs.append((cell, arc, in_rising, hold, arc_tables, slews, loads, folder,
                         pool.submit(job, header, netlist, cell, corner, arc, side, in_rising, slews, loads, folder, hold)))
        rows = []
        try:
            for cell, arc, in_rising, hold, arc_tables, slews, loads, folder, future in jobs:
                rows += rows_of(cell.name, corner["name"], arc, in_rising, arc_tables, slews, loads, future.result(),
                                corner["vdd"], folder, hold)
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
                                     description="the Liberty's delay tables against cells at rest, one input edge a transient, "
                                                 "or with --held against the edges through a series stack after holds of %s ns"
                                                 % ", ".join("%g" % hold for hold in HOLDS_NS))
    parser.add_argument("--corner", default=environ.get("SIGNOFF_CORNER"), help="locked corner (SIGNOFF_CORNER)")
    parser.add_argument("--header", default=environ.get("SIGNOFF_HEADER"), help="models of the corner (SIGNOFF_HEADER)")
    parser.add_argument("--netlist", default=environ.get("SIGNOFF_NETLIST"), help="extracted cells (SIGNOFF_NETLIST)")
    parser.add_argument("--lib", default=str(TOP / "lib"), help="folder of uvring_CORNER.lib (the shipped views)")
    parser.add_argument("--work", default=environ.get("SIGNOFF_DIR"), help="folder of the ngspice runs (SIGNOFF_DIR)")
    parser.add_argument("--held", action="store_true", help="the edges through a series stack after each hold, not from rest")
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
                   Path(args.work).resolve() / ("held" if args.held else "settled"), spice.worker_count(environ),
                   holds=HOLDS_NS if args.held else None)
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
