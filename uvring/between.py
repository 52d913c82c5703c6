# ----------------------------------------------------------------------------
# between.py    the Liberty's delay tables against the cells between index points
# ----------------------------------------------------------------------------

import argparse
import sys
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from uvring import characterise, kit, schematic, spice, verilog

TOP = Path(__file__).resolve().parent.parent

# bound of a simulated figure against the table's value there, as OpenSTA reads it between
# index points: the larger of a share of that value and a time in ns
SHARE, LEAST_NS = 0.05, 0.002

# the points: shares of the first load step, the middle of every later load step, and the
# middle of the first and the last step of the input transition index, at each load
FIRST_SHARES = (0.2, 0.5)

FIGURES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

Row = namedtuple("Row", "cell corner arc figure slew load simulated table")


class BetweenError(Exception):
    pass


def bound(table):
    return max(SHARE * abs(table), LEAST_NS)


def error(row):
    return row.simulated - row.table


def past(row):
    return abs(error(row)) > bound(row.table)


def share_of_bound(row):
    return abs(error(row)) / bound(row.table)


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def increasing(index, what):
    if len(index) < 2 or any(b <= a for a, b in zip(index, index[1:])):
        raise BetweenError("%s %s does not rise strictly over two or more points" % (what, ", ".join("%g" % x for x in index)))
    return index


def step_of(index, x, what):
    """The step k of the index with index[k] <= x <= index[k + 1]; a value outside fails."""
    if not index[0] <= x <= index[-1]:
        raise BetweenError("%s %g lies outside the index %g to %g" % (what, x, index[0], index[-1]))
    for k in range(len(index) - 1):
        if x <= index[k + 1]:
            return k
    return len(index) - 2


def interpolate(index_1, index_2, values, x, y):
    """The table's value at (x, y) by straight lines between the index points on each axis, as
    OpenSTA reads a table inside its index range."""
    increasing(index_1, "index_1")
    increasing(index_2, "index_2")
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise BetweenError("a table of %d x %d values does not fit its index of %d x %d points" % (
            len(values), len(values[0]) if values else 0, len(index_1), len(index_2)))
    n, m = step_of(index_1, x, "input transition"), step_of(index_2, y, "load")
    u = (x - index_1[n]) / (index_1[n + 1] - index_1[n])
    v = (y - index_2[m]) / (index_2[m + 1] - index_2[m])
    return ((1 - u) * (1 - v) * values[n][m] + u * (1 - v) * values[n + 1][m]
            + (1 - u) * v * values[n][m + 1] + u * v * values[n + 1][m + 1])


def slew_points(index):
    """The middle of the first and of the last step of an input transition index."""
    increasing(index, "input transition index")
    return sorted({round((index[k] + index[k + 1]) / 2, 6) for k in (0, len(index) - 2)})


def load_points(index):
    """FIRST_SHARES of the first step of a load index, and the middle of every later step."""
    increasing(index, "load index")
    first = [index[0] + share * (index[1] - index[0]) for share in FIRST_SHARES]
    later = [(index[k] + index[k + 1]) / 2 for k in range(1, len(index) - 1)]
    return [round(load, 8) for load in first + later]


def numbers(words, what):
    try:
        return tuple(float(word) for word in ",".join(words).split(","))
    except ValueError:
        raise BetweenError("%s not understood: %s" % (what, " ".join(words)))


def read_table(group, templates, where):
    """(index_1, index_2, values) of a table group, its indices from its template where it has none."""
    template = templates.get(group.args[0] if group.args else None)
    axes = []
    for key in ("index_1", "index_2"):
        try:
            axis = characterise.axis(group, key, template)
        except characterise.CharacteriseError as error:
            raise BetweenError("%s: %s" % (where, error))
        if axis is None:
            raise BetweenError("%s %s has no %s" % (where, group.kind, key))
        axes.append(axis)
    rows = group.attributes.get("values")
    if not rows:
        raise BetweenError("%s %s has no values" % (where, group.kind))
    values = [numbers([row], "%s %s values" % (where, group.kind)) for row in rows]
    if len(values) != len(axes[0]) or any(len(row) != len(axes[1]) for row in values):
        raise BetweenError("%s %s: %d rows of %s values for an index of %d x %d points" % (
            where, group.kind, len(values), "/".join(str(len(row)) for row in values), len(axes[0]), len(axes[1])))
    return axes[0], axes[1], values


def delay_tables(path):
    """For each cell of a Liberty, its delay arcs: {(related pin, pin): {figure: table}}."""
    try:
        library = verilog.read_liberty(path)
    except verilog.VerilogError as error:
        raise BetweenError(str(error))
    groups = library.find("library")
    if not groups:
        raise BetweenError("%s holds no library group" % path)
    unit = groups[0].attributes.get("time_unit", "1ns").replace(" ", "")
    if unit != "1ns":
        raise BetweenError("%s: time_unit %s, where the tables are read in 1ns" % (path, unit))
    templates = {group.args[0]: group for group in groups[0].find("lu_table_template") if group.args}
    cells = {}
    for cell in groups[0].find("cell"):
        arcs = cells.setdefault(cell.args[0], {})
        for pin in cell.find("pin"):
            for timing in pin.find("timing"):
                if timing.attributes.get("timing_type", "combinational") in verilog.CHECKS:
                    continue
                where = "%s: %s %s to %s" % (path, cell.args[0], timing.attributes.get("related_pin"), pin.args[0])
                tables = {}
                for figure in FIGURES:
                    found = timing.find(figure)
                    if len(found) != 1:
                        raise BetweenError("%s has %d %s tables, one expected" % (where, len(found), figure))
                    tables[figure] = read_table(found[0], templates, where)
                arcs[(timing.attributes.get("related_pin"), pin.args[0])] = tables
    return cells


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def axes_of(tables, where):
    """The one input transition and load index of an arc's tables."""
    found = {(table[0], table[1]) for table in tables.values()}
    if len(found) != 1:
        raise BetweenError("%s: the tables of the arc lie on different indices" % where)
    return found.pop()


def slowest(points):
    """Each figure's largest value over the side states' points of one grid point."""
    return {figure: max(point[figure] for point in points) for figure in FIGURES}


def submit(cell, corner, arcs, folder, pool):
    """Start the runs of one cell at one corner: {arc key: (slews, loads, [futures])}."""
    jobs = {}
    for key, tables in arcs.items():
        slews, loads = (f(axis) for f, axis in zip((slew_points, load_points), axes_of(tables, "%s %s" % (cell.name, key))))
        if cell.sequential:
            if key != (cell.clock, cell.outputs[0]):
                raise BetweenError("%s: the Liberty's arc %s to %s is not the clock-to-Q arc" % (cell.name, *key))
            jobs[key] = (slews, loads, [pool.submit(characterise.clock_points, cell, corner, [slew], loads, folder / ("clock_slew%d" % j))
                                        for j, slew in enumerate(slews)])
            continue
        arc = [a for a in cell.arcs if (a.pin, a.output) == key]
        if not arc:
            raise BetweenError("%s: the Liberty's arc %s to %s is not an arc of the cell" % (cell.name, *key))
        futures = [pool.submit(characterise.timing_job, cell, corner, arc[0], side, slews, folder / ("%s_%s_side%d" % (*key, s)), loads=loads)
                   for s, side in enumerate(arc[0].sides)]
        jobs[key] = (slews, loads, futures)
    expected = [(cell.clock, cell.outputs[0])] if cell.sequential else [(a.pin, a.output) for a in cell.arcs]
    missing = [key for key in expected if key not in arcs]
    if missing:
        raise BetweenError("%s: the Liberty has no tables of arcs %s" % (cell.name, ", ".join("%s to %s" % key for key in missing)))
    return jobs


def collect(cell, corner, arcs, jobs):
    """Rows of one cell at one corner, from its finished runs."""
    rows = []
    for key, (slews, loads, futures) in jobs.items():
        if cell.sequential:
            grids = [[[point] for point in future.result()] for future in futures]
        else:
            results = [future.result() for future in futures]
            grids = [[[result[j][m] for result in results] for m in range(len(loads))] for j in range(len(slews))]
        for j, slew in enumerate(slews):
            for m, load in enumerate(loads):
                simulated = slowest(grids[j][m])
                for figure in FIGURES:
                    index_1, index_2, values = arcs[key][figure]
                    rows.append(Row(cell.name, corner["name"], "%s to %s" % key, figure, slew, load,
                                    simulated[figure], interpolate(index_1, index_2, values, slew, load)))
    return rows


def run(names, libraries, extracted, work, workers):
    """Rows of every arc of the named cells at each corner whose Liberty libraries names."""
    cells = [characterise.Cell(name, Path(extracted) / ("%s.spice" % name)) for name in names]
    corners = {corner["name"]: corner for corner in spice.corners()}
    tables = {}
    for name, path in libraries.items():
        if name not in corners:
            raise BetweenError("no corner %s in %s" % (name, spice.LIMITS))
        tables[name] = delay_tables(path)
        absent = [cell.name for cell in cells if cell.name not in tables[name]]
        if absent:
            raise BetweenError("%s holds no cell %s" % (path, ", ".join(absent)))
    rows = []
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = []
        try:
            for cell in sorted(cells, key=lambda cell: -cell.size):
                for name in libraries:
                    arcs = tables[name][cell.name]
                    folder = Path(work) / cell.name / name
                    jobs.append((cell, corners[name], arcs, submit(cell, corners[name], arcs, folder, pool)))
            for cell, corner, arcs, found in jobs:
                rows += collect(cell, corner, arcs, found)
        except BaseException:
            characterise.cancel([found for _, _, _, found in jobs])
            raise
    return rows


def worst(rows):
    """The row whose error is the largest share of its bound, or None."""
    picked = None
    for row in rows:
        if picked is None or share_of_bound(row) > share_of_bound(picked):
            picked = row
    return picked


def report(rows, out=sys.stdout):
    bad = [row for row in rows if past(row)]
    for name in sorted({row.cell for row in rows}):
        top = worst([row for row in rows if row.cell == name])
        print("worst of %s: %s %s %s at %g ns and %g pF: cell %.4f ns, table %.4f ns, %.2f of the bound" % (
            name, top.corner, top.arc, top.figure, top.slew, top.load, top.simulated, top.table, share_of_bound(top)), file=out)
    for row in bad:
        print("past: %s %s %s %s at %g ns and %g pF: cell %.4f ns, table %.4f ns (%+.1f %%)" % (
            row.cell, row.corner, row.arc, row.figure, row.slew, row.load, row.simulated, row.table,
            100 * error(row) / row.table), file=out)
    top = worst(rows)
    if top:
        print("worst: %s %s %s %s at %g ns and %g pF: cell %.4f ns, table %.4f ns, %.2f of the bound" % (
            top.cell, top.corner, top.arc, top.figure, top.slew, top.load, top.simulated, top.table, share_of_bound(top)), file=out)
    print("%d of %d figures past %g %% or %g ps" % (len(bad), len(rows), 100 * SHARE, 1000 * LEAST_NS), file=out)
    return bad


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m uvring.between",
                                     description="the Liberty's delay tables against the cells between index points")
    parser.add_argument("--lib", default=str(TOP / "lib"), help="folder of uvring_CORNER.lib (the shipped views)")
    parser.add_argument("--extracted", default="build/extracted", help="folder of CELL.spice from signoff extract")
    parser.add_argument("--work", default="build/between", help="folder of the ngspice runs")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    try:
        libraries = {corner["name"]: Path(args.lib) / ("uvring_%s.lib" % corner["name"]) for corner in spice.corners()}
        rows = run(args.cells, libraries, args.extracted, args.work, spice.worker_count())
    except (BetweenError, characterise.CharacteriseError, spice.SpiceError, kit.KitError, schematic.SchematicError) as failure:
        print("uvring: %s" % failure, file=sys.stderr)
        return 1
    return 1 if report(rows) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
