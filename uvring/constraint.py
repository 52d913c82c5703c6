# ----------------------------------------------------------------------------
# constraint.py    setup, hold and pulse-width search of a flip-flop
# ----------------------------------------------------------------------------

import math
import re
from pathlib import Path

from uvring import spice

# first bracket: the starting value less and plus SPAN; an end on the wrong side moves the
# bracket outwards by WIDEN times its width, at most WIDENINGS times, then bisection to the
# absolute TOLERANCE within STEPS trials in all
SPAN, WIDEN, WIDENINGS = 25e-12, 2.0, 4
TOLERANCE, STEPS      = 1e-12, 20

# bench timing: the first clock pulse, the preparing data edge and the checked edges lie GAP
# plus both ramps apart, and the output is read AFTER, or the time given, after the last
# clock edge; STEP is the largest time step, and pwl corners closer than SAME_TIME are one
GAP, AFTER, STEP = 0.5e-9, 1.0e-9, 1e-12
SAME_TIME        = 1e-15

# ngspice now and then gives up at the stop time itself, on a last step of about 1e-24 s,
# mostly where the stop lies on the grid of the time step; a stop lies a third of a step off
# that grid, and an aborted trial runs again with its stop later by these shares of the step
OFF_GRID = 1 / 3
RETRIES  = (0.0, 0.25, 0.5)

KINDS  = ("setup", "hold", "pulse width")
STATUS = ("found", "never passes", "always passes", "undecided")

# nets of the bench that the caller's circuit lines must use
DATA, CLOCK, OUTPUT = "d", "clk", "q"

LIBERTY_UNITS = {"1ps": 1e-12, "10ps": 1e-11, "100ps": 1e-10, "1ns": 1e-9}


class ConstraintError(Exception):
    pass


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

class Check:
    """One timing constraint of a flip-flop whose Q takes D at the rising edge of CLK, and the
    value that a trial of it must capture.

    A trial passes when the flip-flop captures the intended value. The setup time is the least
    time from the data edge to the clock edge (50 % points) at which the new value is still
    captured. The hold time is the least time from the clock edge to the data edge at which
    the old value is still captured and the change is not. The pulse width is the least width
    of a clock pulse (50 % points) after which the value that D held before the pulse is
    captured.

    rising names the data edge of a setup or hold check; for a pulse width it names a high
    pulse (CLK rises, then falls) and, where false, a low one."""

    def __init__(self, kind, rising):
        if kind not in KINDS:
            raise ConstraintError("no check of kind '%s'; the kinds are %s" % (kind, ", ".join(KINDS)))
        self.kind, self.rising = kind, rising

    @property
    def intended_high(self):
        """True where a passing trial leaves Q high."""
        if self.kind == "setup":
            return self.rising
        if self.kind == "hold":
            return not self.rising
        return True

    def least(self, clock_ramp):
        """Least value a trial can take: a clock pulse no shorter than its ramp, else none."""
        return clock_ramp if self.kind == "pulse width" else None

    def __str__(self):
        if self.kind == "pulse width":
            return "pulse width %s" % ("high" if self.rising else "low")
        return "%s %s" % (self.kind, "rising" if self.rising else "falling")


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def timing(check, value, data_ramp, clock_ramp, after=AFTER):
    """Edges of one trial, in s: (data start level, data edges, clock start level, clock edges,
    time of reading), each edge a (time of its 50 % point, level) with levels 0 or 1. The
    reading lies after the last clock edge.

    A first clock pulse sets Q to the value that the checked edges must change, so that a
    flip-flop that never captures fails."""
    gap = GAP + data_ramp + clock_ramp
    first = gap
    prepare, start = first + 2 * gap, first + 3 * gap

    # setup and hold
    if check.kind in ("setup", "hold"):
        new = 1 if check.rising else 0
        old = 1 - new
        if check.kind == "setup":
            clock_edge = start + max(value, 0)
            data_start, data = old, [(clock_edge - value, new)]
        else:
            clock_edge = start + max(-value, 0)
            data_start, data = new, [(prepare, old), (clock_edge + value, new)]
        clock = [(first, 1), (first + gap, 0), (clock_edge, 1)]
        return data_start, data, 0, clock, clock_edge + after

    # pulse width
    if check.rising:
        clock = [(first, 1), (first + gap, 0), (start, 1), (start + value, 0)]
    else:
        clock = [(first, 1), (start, 0), (start + value, 1)]
    return 0, [(prepare, 1)], 0, clock, start + value + after


def pwl(start, edges, ramp, vdd):
    """A pwl source text of linear edges of the given ramp (0 to 100 %) about their 50 % points;
    a corner that repeats the one before is dropped, so a pulse as short as its ramp is a
    triangle."""
    if not ramp > 0:
        raise ConstraintError("a ramp of %r s; the bench needs a ramp above zero" % ramp)
    points = [(0.0, start * vdd)]
    level = start
    for time, new in edges:
        for point in ((time - ramp / 2, level * vdd), (time + ramp / 2, new * vdd)):
            if point[1] != points[-1][1] or abs(point[0] - points[-1][0]) > SAME_TIME:
                points.append(point)
        level = new
    for before, after in zip(points, points[1:]):
        if after[0] <= before[0]:
            raise ConstraintError("edges of the bench overlap at %.4g s; a ramp is longer than the gap between edges" % after[0])
    return "pwl(%s)" % " ".join("%.12g %.6g" % point for point in points)


def bench(check, value, circuit, vdd, data_ramp, clock_ramp, models=(), after=AFTER, timed=False):
    """One trial's deck: the caller's lines place the flip-flop on the nets d, clk, q, vdd and
    vss with its load; it prints the voltage of q at the time of reading and, where timed, the
    50 % points of the last rising clock edge and of the last crossing of q."""
    data_start, data, clock_start, clock, reading = timing(check, value, data_ramp, clock_ramp, after)
    lines = ["* %s trial at %.4g ps" % (check, value * 1e12)] + list(models) + list(circuit)
    lines += ["vvdd vdd 0 %g" % vdd, "vvss vss 0 0",
              "v%s %s 0 %s" % (DATA, DATA, pwl(data_start, data, data_ramp, vdd)),
              "v%s %s 0 %s" % (CLOCK, CLOCK, pwl(clock_start, clock, clock_ramp, vdd))]
    lines += [".control",
              "tran %g %.12g 0 %g" % (STEP, off_grid(reading + AFTER / 10, STEP), STEP),
              "meas tran captured find v(%s) at=%.6g" % (OUTPUT, reading),
              "echo \"constraint: captured $&captured\""]
    if timed:
        lines += ["meas tran clocked when v(%s)=%g rise=last" % (CLOCK, vdd / 2),
                  "meas tran switched when v(%s)=%g cross=last" % (OUTPUT, vdd / 2),
                  "echo \"constraint: clock-to-q from $&clocked to $&switched\""]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Judges
# ----------------------------------------------------------------------------

def read_captured(text, where):
    """Volts of q at the time of reading, from the bench's echo."""
    found = re.findall(r"^constraint: captured (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise ConstraintError("%s: the trial printed %d captured values, one expected; see run.log" % (where, len(found)))
    try:
        volts = float(found[0])
    except ValueError:
        raise ConstraintError("%s: captured value not understood: %s" % (where, found[0]))
    if not math.isfinite(volts):
        raise ConstraintError("%s: captured value is %s" % (where, found[0]))
    return volts


def captured(check, vdd):
    """A judge of the bench's trials: a pass where q lies on the intended side of half the supply."""
    def judge(text, where):
        volts = read_captured(text, where)
        return volts > vdd / 2 if check.intended_high else volts < vdd / 2
    return judge


def read_clock_to_q(text, where):
    """Seconds from the last rising clock edge to the last crossing of q, from a timed bench."""
    found = re.findall(r"^constraint: clock-to-q from (\S*) to (\S*)\s*$", text, re.M)
    if len(found) != 1:
        raise ConstraintError("%s: the trial printed %d clock-to-q lines, one expected; see run.log" % (where, len(found)))
    try:
        clocked, switched = float(found[0][0]), float(found[0][1])
    except ValueError:
        raise ConstraintError("%s: clock-to-q not understood: from '%s' to '%s'; q may never have switched" % (where, found[0][0], found[0][1]))
    if not (math.isfinite(clocked) and math.isfinite(switched)):
        raise ConstraintError("%s: clock-to-q from %s to %s" % (where, found[0][0], found[0][1]))
    return switched - clocked


def pushed_out(check, vdd, reference, share):
    """A judge of timed trials: a pass where q is captured and its clock-to-q is at most
    1 + share times the reference clock-to-q in s."""
    if not reference > 0:
        raise ConstraintError("a reference clock-to-q of %r s; it must be above zero" % reference)
    capture = captured(check, vdd)

    def judge(text, where):
        if not capture(text, where):
            return False
        return read_clock_to_q(text, where) <= (1 + share) * reference
    return judge


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

class Search:
    """One search's course: every trial as (value in s, passed) in order, the widenings of the
    bracket, its status and its last bracket (low fails, high passes), and the reference
    clock-to-q in s of a search judged by push-out."""

    def __init__(self):
        self.status, self.low, self.high = None, None, None
        self.trials, self.widenings = [], 0
        self.reference = None

    @property
    def value(self):
        """The least passing value tried, in s, or None where the search found none; it lies
        at most TOLERANCE above the least passing value."""
        return self.high if self.status == "found" else None

    def end(self, status, low, high):
        self.status, self.low, self.high = status, low, high
        return self


def off_grid(stop, step):
    """The stop moved up to a third of a step off the grid of the step."""
    return (math.floor(stop / step) + OFF_GRID) * step


def later(deck, delay):
    """The deck with the stop of its transient later by delay in s."""
    if not delay:
        return deck
    return re.sub(r"^tran (\S+) (\S+) 0 (\S+)$",
                  lambda match: "tran %s %.12g 0 %s" % (match.group(1), float(match.group(2)) + delay, match.group(3)), deck, flags=re.M)


def run_trial(deck, folder, usage=None):
    """One ngspice transient in its own folder; one aborted at every stop tried fails."""
    for share in RETRIES:
        text = spice.run_ngspice(Path(folder), later(deck, share * STEP), usage)
        if "simulation(s) aborted" not in text:
            return text
    raise ConstraintError("%s: ngspice aborted the transient at every stop tried; see run.log" % folder)


def trial(deck, judge, folder, usage=None):
    """One ngspice transient in its own folder, judged: True where it passes."""
    text = run_trial(deck, folder, usage)
    passed = judge(text, folder)
    if passed is not True and passed is not False:
        raise ConstraintError("%s: the judge returned %r, neither a pass nor a fail" % (folder, passed))
    return passed


def search(deck_of, judge, start, folder, span=SPAN, least=None, usage=None):
    """The least passing value of a constraint, where a larger value passes and a smaller one
    fails: deck_of gives a trial's deck from its value in s, judge(text, folder) its verdict.

    The bracket's low end must fail and its high end pass; an end on the wrong side moves the
    bracket outwards, at most WIDENINGS times. Past that the search stops as 'always passes'
    or 'never passes', and a bracket not narrowed to TOLERANCE within STEPS trials stops as
    'undecided'. The low end never goes below least, where one is given."""
    result, known = Search(), {}

    def passes(value):
        if value not in known:
            number = len(result.trials) + 1
            known[value] = trial(deck_of(value), judge, Path(folder) / ("trial%02d" % number), usage)
            result.trials.append((value, known[value]))
        return known[value]

    low, high = start - span, start + span
    if least is not None and low < least:
        low, high = least, max(high, least + 2 * span)

    # failing end
    while passes(low):
        if result.widenings >= WIDENINGS or (least is not None and low <= least):
            return result.end("always passes", low, high)
        low, high = low - WIDEN * (high - low), low
        if least is not None:
            low = max(low, least)
        result.widenings += 1

    # passing end
    while not passes(high):
        if result.widenings >= WIDENINGS:
            return result.end("never passes", low, high)
        low, high = high, high + WIDEN * (high - low)
        result.widenings += 1

    # bisection
    while high - low > TOLERANCE:
        if len(result.trials) >= STEPS:
            return result.end("undecided", low, high)
        middle = (low + high) / 2
        if passes(middle):
            high = middle
        else:
            low = middle
    return result.end("found", low, high)


def search_check(check, circuit, vdd, start, folder, data_ramp, clock_ramp, models=(), usage=None, after=AFTER):
    """The search of one check on the bench, judged by the value captured on q."""
    deck_of = lambda value: bench(check, value, circuit, vdd, data_ramp, clock_ramp, models, after)
    return search(deck_of, captured(check, vdd), start, folder, least=check.least(clock_ramp), usage=usage)


def search_pushed(check, circuit, vdd, start, folder, data_ramp, clock_ramp, share, reference_value,
                  models=(), usage=None, after=AFTER):
    """The search of a setup or hold check judged by capture and the push-out of clock-to-q,
    and the reference clock-to-q in s: that of the trial at reference_value, far from the
    limit, which must capture. The reference trial runs in the folder's own reference folder."""
    if check.kind == "pulse width":
        raise ConstraintError("%s: push-out judges setup and hold only" % check)
    deck_of = lambda value: bench(check, value, circuit, vdd, data_ramp, clock_ramp, models, after, True)
    where = Path(folder) / "reference"
    text = run_trial(deck_of(reference_value), where, usage)
    if not captured(check, vdd)(text, where):
        raise ConstraintError("%s: the reference trial at %.4g ps does not capture; no clock-to-q to push out"
                              % (where, reference_value * 1e12))
    reference = read_clock_to_q(text, where)
    if (1 + share) * reference >= after:
        raise ConstraintError("%s: a pushed-out clock-to-q of %.4g ps would pass the reading %.4g ps after the clock edge"
                              % (where, (1 + share) * reference * 1e12, after * 1e12))
    found = search(deck_of, pushed_out(check, vdd, reference, share), start, folder, usage=usage)
    found.reference = reference
    return found


# ----------------------------------------------------------------------------
# Starting values
# ----------------------------------------------------------------------------

def liberty_arc(check):
    """(constrained pin role, timing_type, table) of a check in Liberty."""
    table = "rise_constraint" if check.rising else "fall_constraint"
    if check.kind == "setup":
        return "data", "setup_rising", table
    if check.kind == "hold":
        return "data", "hold_rising", table
    return "clock", "min_pulse_width", table


def read_library(path):
    """A Liberty file as groups; one that cannot be read fails."""
    # imported here: verilog imports characterise, which imports this module
    from uvring import verilog

    try:
        return verilog.read_liberty(path)
    except verilog.VerilogError as error:
        raise ConstraintError(str(error))


def starting_value(path, cell, check, point, default, data="D", clock="CLK"):
    """The committed Liberty's value of a check at a table point, in s, or default where the
    library has no such cell or arc. A Liberty that cannot be read or a table not understood
    fails."""
    return library_value(read_library(path), path, cell, check, point, default, data, clock)


def library_value(library, path, cell, check, point, default, data="D", clock="CLK"):
    """starting_value on a Liberty already read from path."""
    # imported here, as in read_library
    from uvring import verilog

    groups = library.find("library")
    if not groups:
        raise ConstraintError("%s holds no library group" % path)
    unit = groups[0].attributes.get("time_unit", "1ns").replace(" ", "")
    if unit not in LIBERTY_UNITS:
        raise ConstraintError("%s: time_unit %s not understood" % (path, unit))
    cells = groups[0].find("cell", cell)
    if not cells:
        return default
    role, timing_type, table = liberty_arc(check)
    pin, related = (data, clock) if role == "data" else (clock, clock)
    for group in cells[0].find("pin", pin):
        for arc in group.find("timing"):
            if arc.attributes.get("timing_type") != timing_type or arc.attributes.get("related_pin") != related:
                continue
            tables = arc.find(table)
            if not tables:
                continue
            try:
                return verilog.table_value(tables[0], point) * LIBERTY_UNITS[unit]
            except (verilog.VerilogError, IndexError, ValueError) as error:
                raise ConstraintError("%s: %s %s of %s pin %s not understood: %s" % (path, timing_type, table, cell, pin, error))
    return default
