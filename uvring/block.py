# ----------------------------------------------------------------------------
# block.py    checks of the routed test block
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

TOP = Path(__file__).resolve().parent.parent
PLATFORM = TOP / "platform" / "uvring" / "config.mk"

STATEMENT = re.compile(r"^\s*(\\?\S+)\s+(\\?\S+)\s*\((.*)\)\s*$", re.S)
CONNECTION = re.compile(r"\.(\\?[^\s(]+)\s*\(\s*([^()]*?)\s*\)")
KEYWORDS = {"module", "endmodule", "input", "output", "inout", "wire", "reg", "supply0", "supply1"}
ASSIGN = re.compile(r"^\s*assign\s+(\S+)\s*=\s*(\S+)\s*$")

FOUND = re.compile(r"CTS-0008\]\s+TritonCTS found (\d+) clock nets")
SINKS = re.compile(r"CTS-001[01]\]\s+Clock net \"([^\"]+)\"(?: for macros)? has (\d+) sinks")


class BlockError(Exception):
    pass


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def read_netlist(path):
    """Instances of a structural Verilog module: name -> (master, {pin: net}). An assign
    statement, which joins two nets outside any cell, is kept as master "assign"."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BlockError("cannot read the netlist %s: %s" % (path, error.strerror or error))
    text = re.sub(r"//[^\n]*", " ", re.sub(r"/\*.*?\*/", " ", text, flags=re.S))
    if not re.search(r"\bmodule\b", text) or not re.search(r"\bendmodule\b", text):
        raise BlockError("%s holds no whole module" % path)
    body = text[text.index(")", re.search(r"\bmodule\b", text).end()) + 1:text.rindex("endmodule")]
    instances = {}
    for statement in body.split(";"):
        words = statement.split()
        if not words or words[0] in KEYWORDS:
            continue
        if words[0] == "assign":
            match = ASSIGN.match(statement)
            if not match:
                raise BlockError("%s: assign not understood: %s" % (path, " ".join(words)[:80]))
            instances["assign %s" % match.group(1)] = ("assign", {"=": match.group(2)})
            continue
        match = STATEMENT.match(statement)
        if not match:
            raise BlockError("%s: statement not understood: %s" % (path, " ".join(words)[:80]))
        master, name, inside = match.groups()
        pins = dict(CONNECTION.findall(inside))
        if inside.strip() and not pins:
            raise BlockError("%s: connections of %s not understood: %s" % (path, name, inside.strip()[:80]))
        if name in instances:
            raise BlockError("%s: instance %s is declared twice" % (path, name))
        instances[name] = (master, pins)
    if not instances:
        raise BlockError("%s holds no instance" % path)
    return instances


def platform_setting(path, names):
    """The words of each named setting of the platform's config.mk, which must be set once."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BlockError("cannot read the platform %s: %s" % (path, error.strerror or error))
    found = {}
    for name in names:
        match = re.findall(r"^export\s+%s\s*\??=[ \t]*(.*?)\s*$" % name, text, re.M)
        if len(match) != 1 or not match[0].split():
            raise BlockError("%s: %s is set %d times or empty, once expected" % (path, name, len(match)))
        found[name] = match[0].split()
    return found


def platform_cells(path=PLATFORM):
    """The fillers and the tap cell that the platform hands the flow, which it adds to a netlist:
    (fillers, tap)."""
    found = platform_setting(path, ("FILL_CELLS", "TAP_CELL_NAME"))
    if len(found["TAP_CELL_NAME"]) != 1:
        raise BlockError("%s: TAP_CELL_NAME names %d cells, one expected" % (path, len(found["TAP_CELL_NAME"])))
    return tuple(found["FILL_CELLS"]), found["TAP_CELL_NAME"][0]


def tree_buffers(path=PLATFORM):
    """The masters that the platform gives the clock tree builder (CTS_BUF_LIST)."""
    return tuple(platform_setting(path, ("CTS_BUF_LIST",))["CTS_BUF_LIST"])


def leaf_nets(written, clock="CLK"):
    """The nets of the written netlist on a flip-flop's clock pin, which the tree builder rewires."""
    return tuple(sorted({pins[clock] for _, pins in written.values() if clock in pins}))


def compare(written, final, added=None, buffers=(), leaves=()):
    """Differences of the final netlist from the written one, the flow's added cells (the
    platform's fillers and tap cell where added is not given) aside. Instances of the clock
    tree builder's buffers are allowed where their chain starts on one of the leaf nets, and a
    written pin on a leaf net may then hang on any net of that chain."""
    if added is None:
        fillers, tap = platform_cells()
        added = fillers + (tap,)
    kept = {name: cell for name, cell in final.items() if cell[0] not in added}
    chains, tree = tree_nets(written, kept, buffers, leaves)
    differences = []
    for name in sorted(set(written) - set(kept)):
        differences.append("instance %s (%s) is missing" % (name, written[name][0]))
    for name in sorted(set(kept) - set(written) - tree):
        differences.append("instance %s (%s) was added" % (name, kept[name][0]))
    for name in sorted(set(written) & set(kept)):
        (master, pins), (final_master, final_pins) = written[name], kept[name]
        if master != final_master:
            differences.append("instance %s is a %s, not the written %s" % (name, final_master, master))
        elif set(pins) != set(final_pins) or any(final_pins[pin] != net and final_pins[pin] not in chains.get(net, ())
                                                 for pin, net in pins.items()):
            differences.append("instance %s is connected %s, not as written %s" % (name, final_pins, pins))
    return differences


def tree_nets(written, kept, buffers, leaves):
    """The nets that the builder's buffers drive from each leaf net, and those buffers. A buffer
    is the builder's where its master is one of buffers, it is not written, and its input
    reaches a leaf net through such buffers alone."""
    candidates = {name: cell for name, cell in kept.items() if name not in written and cell[0] in buffers}
    chains, tree = {}, set()
    for leaf in leaves:
        reached, grown = {leaf}, True
        while grown:
            grown = False
            for name, (_, pins) in candidates.items():
                if name not in tree and pins.get("A") in reached and pins.get("X"):
                    reached.add(pins["X"])
                    tree.add(name)
                    grown = True
        chains[leaf] = reached
    return chains, tree


# ----------------------------------------------------------------------------
# Rows and their tap cells
# ----------------------------------------------------------------------------

ROW = re.compile(r"^\s*ROW\s+(\S+)\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s", re.M)
PLACED = re.compile(r"^\s*-\s+(\S+)\s+(\S+)\b[^;]*?\+\s+(?:PLACED|FIXED)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)", re.M)


def rows_without(path, master):
    """The rows of a placed DEF (by name) that hold no instance of master, in the DEF's order."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BlockError("cannot read the DEF %s: %s" % (path, error.strerror or error))
    rows = ROW.findall(text)
    if not rows:
        raise BlockError("%s holds no ROW" % path)
    section = re.search(r"^COMPONENTS\s+(\d+)\s*;(.*?)^END COMPONENTS", text, re.M | re.S)
    if not section:
        raise BlockError("%s holds no COMPONENTS section" % path)
    placed = PLACED.findall(section.group(2))
    if len(placed) != int(section.group(1)):
        raise BlockError("%s: %d components placed of the %s declared" % (path, len(placed), section.group(1)))
    heights = {int(y) for _, cell, _, y in placed if cell == master}
    return [name for name, _, _, y in rows if int(y) not in heights]


# ----------------------------------------------------------------------------
# Clock tree synthesis log
# ----------------------------------------------------------------------------

def sink_count(path):
    """Clock sinks that clock tree synthesis found, summed over its clock nets."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BlockError("cannot read the clock tree log %s: %s" % (path, error.strerror or error))
    found = FOUND.findall(text)
    if len(found) != 1:
        raise BlockError("%s: %d lines of CTS-0008 (clock nets found), one expected" % (path, len(found)))
    nets = SINKS.findall(text)
    if int(found[0]) and not nets:
        raise BlockError("%s: %s clock nets found, but no sink count (CTS-0010)" % (path, found[0]))
    return sum(int(count) for _, count in nets)


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m uvring.block", description="checks of the routed test block")
    parser.add_argument("--written", default="tests/cases/block.v", help="the netlist written as source")
    parser.add_argument("--final", required=True, help="the flow's final netlist")
    parser.add_argument("--cts", required=True, help="the clock tree synthesis log")
    args = parser.parse_args(argv)
    try:
        written = read_netlist(args.written)
        differences = compare(written, read_netlist(args.final), buffers=tree_buffers(), leaves=leaf_nets(written))
        sinks = sink_count(args.cts)
    except BlockError as error:
        print("uvring: %s" % error, file=sys.stderr)
        return 1
    for line in differences:
        print("uvring: %s" % line, file=sys.stderr)
    print("clock tree synthesis: %d sinks" % sinks)
    return 1 if differences else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
