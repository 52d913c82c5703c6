# ----------------------------------------------------------------------------
# synthesis.py    Yosys mapping of a design onto the library
# ----------------------------------------------------------------------------

import argparse
import json
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

TOP = Path(__file__).resolve().parent.parent
WORK = TOP / "build" / "synthesis"
LIBERTY = TOP / "build" / "lib" / "uvring_typ_1p20V_25C.lib"
TIMEOUT = 600

SEQUENTIAL = re.compile(r"^\$_(FF|DFF|DFFE|SDFF|SDFFE|SDFFCE|DFFSR|DFFSRE|ALDFF|ALDFFE|DLATCH|DLATCHSR|SR)_")
SUMMARY = {"wires", "wire bits", "public wires", "public wire bits", "ports", "port bits", "memories",
           "memory bits", "processes", "cells", "submodules"}
ROW = re.compile(r"^\s*(\d+)\s+(?:(\d+(?:\.\d*)?(?:[eE][-+]?\d+)?|-)\s+)?(\S.*?)\s*$")
CHIP_AREA = re.compile(r"^\s*Chip area for (?:module|top module) '\\?([^']+)':\s*(\S+)\s*$")
VERSION = re.compile(r"^\s*(Yosys \S+.*)$", re.M)

# Marker cells that flatten leaves for the flattened instances are left out of the counts,
# because they have neither area nor logic.
MARKERS = {"$scopeinfo"}


class SynthesisError(Exception):
    pass


class Mapping:
    def __init__(self, top, cells, area, netlist, version):
        self.top, self.cells, self.area, self.netlist, self.version = top, cells, area, netlist, version


# ----------------------------------------------------------------------------
# Yosys runs
# ----------------------------------------------------------------------------

def quoted(path):
    return '"%s"' % Path(path).resolve()


def yosys(commands, work, name):
    """Run Yosys on a script of commands in the folder work; returns its log."""
    script = Path(work) / ("%s.ys" % name)
    log = Path(work) / ("%s.log" % name)
    script.write_text("\n".join(commands) + "\n")

    # Yosys runs with TMPDIR in the work folder to convert the Liberty afresh every time. Its shared
    # cache of converted Liberty files is keyed by path and trusted to the second, and would map a
    # Liberty rewritten in place from the old conversion.
    environment = dict(os.environ, TMPDIR=str(Path(work).resolve()))
    try:
        run = subprocess.run(["yosys", "-q", "-l", str(log), "-s", str(script)], cwd=work, env=environment,
                             capture_output=True, text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        raise SynthesisError("yosys is not on PATH")
    except subprocess.TimeoutExpired:
        raise SynthesisError("yosys did not finish %s within %d s" % (name, TIMEOUT))
    text = log.read_text() if log.is_file() else ""
    if run.returncode != 0:
        errors = [line.strip() for line in (text + run.stdout + run.stderr).splitlines() if "ERROR" in line or "Assertion" in line]
        tail = list(dict.fromkeys(errors)) or (run.stderr or run.stdout or text).strip().splitlines()[-5:]
        raise SynthesisError("yosys failed in its %s run (exit status %d): %s" % (name, run.returncode, " | ".join(tail).strip()))
    return text


def sequential_cells(path):
    """Flip-flop and latch cells of Yosys's own library in a stat -json report: type -> count."""
    try:
        report = json.loads(Path(path).read_text())
        types = report["design"]["num_cells_by_type"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SynthesisError("cannot read the statistics %s after synth: %s" % (path, error))
    return {name: count for name, count in types.items() if SEQUENTIAL.match(name)}


def synthesise(verilog, top, liberty=LIBERTY):
    """Map the module top of a Verilog file onto the cells of a Liberty file; returns a Mapping
    with the count of each cell type, the chip area and the netlist that Yosys wrote."""
    verilog, liberty = Path(verilog), Path(liberty)
    if not verilog.is_file():
        raise SynthesisError("the design %s does not exist" % verilog)
    if not liberty.is_file():
        raise SynthesisError("the Liberty file %s does not exist" % liberty)
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", top):
        raise SynthesisError("%r is not a module name" % top)

    WORK.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix="%s." % top, dir=WORK) as work:
        work = Path(work)

        # generic synthesis
        yosys(["read_liberty -lib %s" % quoted(liberty),
               "read_verilog %s" % quoted(verilog),
               "synth -top %s -flatten" % top,
               "write_rtlil generic.il",
               "tee -q -o generic.json stat -json"], work, "generic")
        flops = sequential_cells(work / "generic.json")

        # mapping
        commands = ["read_liberty -lib %s" % quoted(liberty), "read_rtlil generic.il"]
        if flops:
            commands.append("dfflibmap -liberty %s" % quoted(liberty))
        commands += ["abc -liberty %s" % quoted(liberty),
                     "opt_clean",
                     "tee -q -o stat.txt stat -liberty %s" % quoted(liberty),
                     "write_verilog -noattr netlist.v"]
        try:
            log = yosys(commands, work, "mapping")
        except SynthesisError as error:
            if not flops:
                raise
            raise SynthesisError("%s holds flip-flops or latches (%s), which dfflibmap maps only onto sequential cells "
                                 "of %s; %s" % (top, ", ".join("%s x%d" % (name, flops[name]) for name in sorted(flops)),
                                                liberty.name, error))
        try:
            statistics, netlist = (work / "stat.txt").read_text(), (work / "netlist.v").read_text()
        except OSError as error:
            raise SynthesisError("yosys left no statistics or netlist of %s: %s" % (top, error))
        cells, area = parse_stat(statistics, top)

    version = VERSION.search(log)
    cells = {name: count for name, count in cells.items() if name not in MARKERS}
    unmapped = sorted(name for name in cells if name.startswith("$"))
    if unmapped:
        raise SynthesisError("%s: cells not mapped onto %s: %s" % (top, liberty.name, ", ".join(
            "%s x%d" % (name, cells[name]) for name in unmapped)))
    return Mapping(top, cells, area, netlist, version.group(1).strip() if version else None)


# ----------------------------------------------------------------------------
# Statistics
# ----------------------------------------------------------------------------

def parse_stat(text, top):
    """Cell counts by type and chip area of the module top in the text of stat -liberty:
    ({type: count}, area). A module without cells, which stat prints without a cell row and
    without a chip area, gives ({}, 0.0)."""
    lines = text.splitlines()
    headers = [k for k, line in enumerate(lines) if line.strip() == "=== %s ===" % top]
    if len(headers) != 1:
        raise SynthesisError("the statistics hold %d tables of module %s, one expected" % (len(headers), top))

    rows, area, total = [], None, None
    for line in lines[headers[0] + 1:]:
        if line.strip().startswith("==="):
            break
        match = CHIP_AREA.match(line)
        if match:
            if match.group(1) != top:
                raise SynthesisError("the statistics give the chip area of %s, not of %s" % (match.group(1), top))
            try:
                area = float(match.group(2))
            except ValueError:
                raise SynthesisError("chip area of %s not understood: %s" % (top, line.strip()))
            continue
        match = ROW.match(line)
        if match:
            rows.append((int(match.group(1)), match.group(2), match.group(3)))

    labels = [label for _, _, label in rows]
    if "ports" not in labels:
        raise SynthesisError("the statistics of module %s hold no table of counts" % top)
    cells = {}
    if "cells" in labels:
        start = labels.index("cells")
        total = rows[start][0]
        for count, _, label in rows[start + 1:]:
            if label in SUMMARY:
                continue
            if len(label.split()) != 1 or label in cells:
                raise SynthesisError("cell row of module %s not understood: %s" % (top, label))
            cells[label] = count
    if total is None:
        if area is not None:
            raise SynthesisError("the statistics of module %s give a chip area but no cell row" % top)
        return {}, 0.0
    if sum(cells.values()) != total:
        raise SynthesisError("the cell types of module %s add up to %d cells, not to the %d that stat counts"
                             % (top, sum(cells.values()), total))
    if total and area is None:
        raise SynthesisError("the statistics of module %s give %d cells but no chip area" % (top, total))
    return cells, area


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(prog="python -m uvring.synthesis", description="Yosys mapping of a design onto the library")
    parser.add_argument("verilog", help="the design in Verilog")
    parser.add_argument("top", help="its top module")
    parser.add_argument("--lib", default=str(LIBERTY), help="the Liberty file (default: the built typical corner)")
    args = parser.parse_args(argv)
    try:
        mapping = synthesise(args.verilog, args.top, args.lib)
    except SynthesisError as error:
        print("uvring: %s" % error, file=sys.stderr)
        return 1
    print("%s on %s (%s)" % (mapping.top, args.lib, mapping.version or "Yosys of unknown version"))
    width = max([len(name) for name in mapping.cells] + [10])
    for name in sorted(mapping.cells):
        print("  %-*s %6d" % (width, name, mapping.cells[name]))
    print("  %-*s %6d" % (width, "cells", sum(mapping.cells.values())))
    print("  %-*s %13.3f um2" % (width, "chip area", mapping.area))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
