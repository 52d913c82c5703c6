# ----------------------------------------------------------------------------
# tables.py    reader of the template and hardening tables
# ----------------------------------------------------------------------------

import csv
import sys
from decimal import Decimal, InvalidOperation
from pathlib import Path

from uvring import kit

TOP = Path(__file__).resolve().parent.parent
TEMPLATE = TOP / "tech" / "template.csv"
HARDENING = TOP / "tech" / "hardening.csv"
PAIRS = TOP / "tech" / "pairs.csv"
COLUMNS = ["name", "value", "unit", "reason"]

# ----------------------------------------------------------------------------
# Expected rows and units
# ----------------------------------------------------------------------------

TEMPLATE_ROWS = {
    "site.width":    "um",
    "site.height":   "um",
    "track.pitch":   "um",
    "rail.width":    "um",
    "nmos.band":     "um",
    "nmos.gate_row": "um",
    "well.gap":      "um",
    "pmos.gate_row": "um",
    "pmos.band":     "um",
}

HARDENING_ROWS = {
    "ring.closed":   "-",
    "ring.width":    "um",
    "ring.tie":      "count",
    "ring.own":      "count",
    "G0":            "um",
    "tap.reach":     "um",
    "drain.spacing": "um",
}


class TableError(Exception):
    pass


class Table:
    def __init__(self, path, rows):
        self.path = path
        self.rows = rows

    def value(self, name):
        if name not in self.rows:
            raise TableError("%s: no row %s" % (self.path, name))
        return self.rows[name]["value"]

    def um(self, name):
        return float(self.value(name))

    def nm(self, name):
        return int(self.value(name) * 1000)

    def count(self, name):
        return int(self.value(name))

    def reason(self, name):
        return self.rows[name]["reason"]


# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------

def parse_value(path, line, name, text, unit, grid):
    where = "%s:%d: %s" % (path, line, name)
    if unit == "-":
        if text != "-":
            raise TableError("%s: a rule without a value is written '-', not '%s'" % (where, text))
        return None
    try:
        value = Decimal(text)
    except InvalidOperation:
        raise TableError("%s: value '%s' is not a number" % (where, text))
    if not value.is_finite():
        raise TableError("%s: value '%s' is not a number" % (where, text))
    if unit == "count":
        if value != value.to_integral_value() or value < 1:
            raise TableError("%s: a count must be a whole number of 1 or more, not %s" % (where, text))
        return value
    if value <= 0:
        raise TableError("%s: a length must be above 0 um, not %s" % (where, text))
    if (value * 1000) % grid != 0:
        raise TableError("%s: %s um is off the kit's %d nm grid" % (where, text, grid))
    return value


def read(path, expected):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise TableError("cannot read table %s: %s" % (path, error.strerror or error))
    grid = kit.grid_nm()
    numbered = [(number, line) for number, line in enumerate(text.splitlines(), 1)
                if line.strip() and not line.lstrip().startswith("#")]
    if not numbered:
        raise TableError("%s: the table is empty" % path)
    records = list(csv.reader([line for _, line in numbered]))
    if records[0] != COLUMNS:
        raise TableError("%s:%d: header must be %s" % (path, numbered[0][0], ",".join(COLUMNS)))
    rows = {}
    for (line, _), record in zip(numbered[1:], records[1:]):
        if len(record) != len(COLUMNS):
            raise TableError("%s:%d: %d fields where %d are expected" % (path, line, len(record), len(COLUMNS)))
        name, value, unit, reason = [field.strip() for field in record]
        if name not in expected:
            raise TableError("%s:%d: unknown row %s" % (path, line, name))
        if name in rows:
            raise TableError("%s:%d: row %s is given twice" % (path, line, name))
        if unit != expected[name]:
            raise TableError("%s:%d: %s has unit '%s' where '%s' is expected" % (path, line, name, unit, expected[name]))
        if not reason:
            raise TableError("%s:%d: %s has no reason" % (path, line, name))
        rows[name] = {"value": parse_value(path, line, name, value, unit, grid), "unit": unit, "reason": reason}
    missing = [name for name in expected if name not in rows]
    if missing:
        raise TableError("%s: missing rows %s" % (path, ", ".join(missing)))
    return Table(path, rows)


PAIR_COLUMNS = ["cell", "first", "second", "value", "unit", "reason"]


def pairs(path=PAIRS):
    """The node pairs of each cell whose drains must stand apart: cell -> [(first, second, nm)]."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise TableError("cannot read table %s: %s" % (path, error.strerror or error))
    numbered = [(number, line) for number, line in enumerate(text.splitlines(), 1)
                if line.strip() and not line.lstrip().startswith("#")]
    records = list(csv.reader([line for _, line in numbered]))
    if not records or records[0] != PAIR_COLUMNS:
        raise TableError("%s: header must be %s" % (path, ",".join(PAIR_COLUMNS)))
    found, seen = {}, set()
    for (line, _), record in zip(numbered[1:], records[1:]):
        if len(record) != len(PAIR_COLUMNS):
            raise TableError("%s:%d: %d fields where %d are expected" % (path, line, len(record), len(PAIR_COLUMNS)))
        cell, first, second, value, unit, reason = [field.strip() for field in record]
        if not cell or not first or not second or first == second:
            raise TableError("%s:%d: a pair names a cell and two different nodes" % (path, line))
        key = (cell, frozenset((first, second)))
        if key in seen:
            raise TableError("%s:%d: the pair %s, %s of %s is given twice" % (path, line, first, second, cell))
        seen.add(key)
        if unit != "um":
            raise TableError("%s:%d: a pair's spacing is in um, not '%s'" % (path, line, unit))
        if not reason:
            raise TableError("%s:%d: the pair %s, %s has no reason" % (path, line, first, second))
        distance = parse_value(path, line, "%s %s %s" % (cell, first, second), value, unit, kit.grid_nm())
        found.setdefault(cell, []).append((first, second, int(distance * 1000)))
    return found


def template(path=TEMPLATE):
    return read(path, TEMPLATE_ROWS)


def hardening(path=HARDENING):
    return read(path, HARDENING_ROWS)


def main(argv):
    paths = argv if argv else [TEMPLATE, HARDENING]
    if len(paths) != 2:
        print("usage: python -m uvring.tables [TEMPLATE.csv HARDENING.csv]", file=sys.stderr)
        return 2
    try:
        for table in (template(paths[0]), hardening(paths[1])):
            for name, row in table.rows.items():
                print("%-16s %8s %-6s %s" % (name, row["value"] if row["value"] is not None else "-", row["unit"], row["reason"]))
    except (TableError, kit.KitError) as error:
        print("uvring: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
