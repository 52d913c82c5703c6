# ----------------------------------------------------------------------------
# constraint.py    setup, hold and pulse-width search of a flip-flop
# ----------------------------------------------------------------------------

import math
import re
from pathlib import Path

from uvring import spice

# first bracket: the starting value less and plus SPAN, or SPAN_SHARE of the slower ramp where
# that is wider; an end on the wrong side moves the bracket outwards by WIDEN times its width,
# at most WIDENINGS times, then bisection to the absolute TOLERANCE within STEPS trials in
# all. A search from a committed value first tries the bracket of one TOLERANCE below it,
# which holds the limit of a cell that has not changed, and searches from the span where that
# bracket does not hold it.
SPAN, SPAN_SHARE       = 25e-12, 0.1
WIDEN, WIDENINGS       = 2.0, 4
TOLERANCE, STEPS       = 1e-12, 22

# bench timing: the edges that prepare a trial, the first clock pulse and the preparing data
# edge, take the ramp PREPARE (or the bench's own where it is faster) and lie GAP apart from
# the end of one ramp to the start of the next, as do the last of them and the checked edges.
# Where the preparing data edge moves the open master (hold, and a high pulse), the checked
# edges follow it by SETTLE instead, in which the master of the slow corner settles. The
# output is read AFTER, or the time given, after the last clock edge, and pwl corners closer
# than SAME_TIME are one.
GAP, SETTLE, AFTER, PREPARE = 0.5e-9, 1.5e-9, 1.0e-9, 31e-12
SAME_TIME                   = 1e-15

# largest transient step of a trial: the slower of its two ramps over STEP_SHARE, within
# STEP_LEAST and STEP_MOST; ngspice's own error control shortens it on the cell's edges, and
# every pwl corner is a breakpoint of the transient
STEP_SHARE, STEP_LEAST, STEP_MOST = 200, 1e-12, 20e-12

# ngspice now and then gives up at the stop time itself, on a last step of about 1e-24 s,
# mostly where the stop lies on the grid of the time step; a stop lies a third of a step off
# that grid, and an aborted trial runs again alone with its stop later by these shares of
# the step
OFF_GRID = 1 / 3
RETRIES  = (0.0, 0.25, 0.5)

KINDS  = ("setup", "hold", "pulse width")
STATUS = ("found", "at the least", "never passes", "always passes", "undecided")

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
    time of reading), each edge a (time of its 50 % point, level, ramp) with levels 0 or 1. The
    reading lies after the last clock edge.

    A first clock pulse sets Q to the value that the checked edges must change, so that a
    flip-flop that never captures fails. It and the data edge that prepares a hold check take
    the faster ramp PREPARE, as only the checked edges are measured. Every checked edge lies at
    or after start, GAP after the end of the preparing data edge's ramp (a setup trial draws no
    such edge but keeps its time), or SETTLE after it where the open master must settle on the
    prepared data."""
    ramp = min(PREPARE, data_ramp, clock_ramp)
    step = GAP + ramp
    first = step
    prepare = first + 2 * step
    settled = check.kind == "hold" or (check.kind == "pulse width" and check.rising)
    start = prepare + ramp / 2 + (SETTLE if settled else GAP) + max(data_ramp, clock_ramp) / 2

    # setup and hold
    if check.kind in ("setup", "hold"):
        new = 1 if check.rising else 0
        old = 1 - new
        if check.kind == "setup":
            clock_edge = start + max(value, 0)
            data_start, data = old, [(clock_edge - value, new, data_ramp)]
        else:
            clock_edge = start + max(-value, 0)
            data_start, data = new, [(prepare, old, ramp), (clock_edge + value, new, data_ramp)]
        clock = [(first, 1, ramp), (first + step, 0, ramp), (clock_edge, 1, clock_ramp)]
        return data_start, data, 0, clock, clock_edge + after

    # pulse width
    if check.rising:
        clock = [(first, 1, ramp), (first + step, 0, ramp), (start, 1, clock_ramp), (start + value, 0, clock_ramp)]
    else:
        clock = [(first, 1, ramp), (start, 0, clock_ramp), (start + value, 1, clock_ramp)]
    return 0, [(prepare, 1, ramp)], 0, clock, start + value + after


def corners(start, edges, vdd):
    """Corners (s, V) of a pwl source of linear edges, each edge (50 % point, level, ramp from
    0 to 100 %); a corner that repeats the one before is dropped, so a pulse as short as its
    ramp is a triangle."""
    points = [(0.0, start * vdd)]
    level = start
    for time, new, ramp in edges:
        if not ramp > 0:
            raise ConstraintError("a ramp of %r s; the bench needs a ramp above zero" % ramp)
        for point in ((time - ramp / 2, level * vdd), (time + ramp / 2, new * vdd)):
            if point[1] != points[-1][1] or abs(point[0] - points[-1][0]) > SAME_TIME:
                points.append(point)
        level = new
    for before, after in zip(points, points[1:]):
        if after[0] <= before[0]:
            raise ConstraintError("edges of the bench overlap at %.4g s; a ramp is longer than the gap between edges" % after[0])
    return points


def pwl(start, edges, vdd):
    """A pwl source text of the edges' corners."""
    return "pwl(%s)" % " ".join("%.12g %.6g" % point for point in corners(start, edges, vdd))


def span(data_ramp, clock_ramp):
    """Half the first bracket's width in s, from the trial's two ramps."""
    return max(SPAN, SPAN_SHARE * max(data_ramp, clock_ramp))


def trial_step(data_ramp, clock_ramp):
    """Largest transient step in s of a trial, from its two ramps."""
    if not (data_ramp > 0 and clock_ramp > 0):
        raise ConstraintError("ramps of %r s and %r s; both must be above zero" % (data_ramp, clock_ramp))
    return min(max(max(data_ramp, clock_ramp) / STEP_SHARE, STEP_LEAST), STEP_MOST)


def batch(check, values, circuit, vdd, data_ramp, clock_ramp, models=(), after=AFTER, timed=False, held=()):
    """One deck of trials at the given values, in one ngspice process: the caller's lines place
    the flip-flop on the nets d, clk, q, vdd and vss with its load. The corners of the sources
    are parameters that each trial sets again, so every trial must have corners of the same
    count and levels. Trial k prints a line 'constraint: trial k' after its transient, then the
    voltage of q at its time of reading, where timed the 50 % points of the last rising clock
    edge and of the last crossing of q, and the least and greatest voltage of each held node
    from the 50 % point of the last rising clock edge to the reading."""
    if not values:
        raise ConstraintError("a deck of no trials")
    step = trial_step(data_ramp, clock_ramp)
    trials = []
    for value in values:
        data_start, data, clock_start, clock, reading = timing(check, value, data_ramp, clock_ramp, after)
        rise = max(time for time, level, _ in clock if level == 1)
        trials.append((corners(data_start, data, vdd), corners(clock_start, clock, vdd), reading, rise))
    shapes = {tuple(tuple(volts for _, volts in points) for points in trial[:2]) for trial in trials}
    if len(shapes) != 1:
        raise ConstraintError("trials at %s ps have sources of different corners; they cannot share a run"
                              % ", ".join("%.4g" % (value * 1e12) for value in values))

    def parameters(trial):
        return [("t%s%d" % (net, k), time) for net, points in zip((DATA, CLOCK), trial[:2]) for k, (time, _) in enumerate(points) if k]

    lines = ["* %s trials at %s ps" % (check, " ".join("%.4g" % (value * 1e12) for value in values))] + list(models) + list(circuit)
    lines += [".param %s" % " ".join("%s=%.17g" % pair for pair in parameters(trials[0]))]
    lines += ["vvdd vdd 0 %g" % vdd, "vvss vss 0 0"]
    for net, points in zip((DATA, CLOCK), trials[0][:2]):
        words = ["0 %.6g" % points[0][1]] + ["{t%s%d} %.6g" % (net, k, volts) for k, (_, volts) in enumerate(points) if k]
        lines.append("v%s %s 0 pwl(%s)" % (net, net, " ".join(words)))
    lines.append(".control")
    for k, trial in enumerate(trials):
        if k:
            lines += ["alterparam %s=%.17g" % pair for pair in parameters(trial)] + ["reset"]
        reading = trial[2]
        lines += ["tran %g %.12g 0 %g" % (step, off_grid(reading + AFTER / 10, step), step),
                  "echo \"constraint: trial %d\"" % k,
                  "meas tran captured find v(%s) at=%.6g" % (OUTPUT, reading),
                  "echo \"constraint: captured $&captured\""]
        if timed:
            lines += ["meas tran clocked when v(%s)=%g rise=last" % (CLOCK, vdd / 2),
                      "meas tran switched when v(%s)=%g cross=last" % (OUTPUT, vdd / 2),
                      "echo \"constraint: clock-to-q from $&clocked to $&switched\""]
        for node in held:
            lines += ["meas tran held_least min v(%s) from=%.12g to=%.12g" % (node, trial[3], reading),
                      "meas tran held_most max v(%s) from=%.12g to=%.12g" % (node, trial[3], reading),
                      "echo \"constraint: held %s from $&held_least to $&held_most\"" % node]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def bench(check, value, circuit, vdd, data_ramp, clock_ramp, models=(), after=AFTER, timed=False, held=()):
    """One trial's deck, a batch of one."""
    return batch(check, [value], circuit, vdd, data_ramp, clock_ramp, models, after, timed, held)


def trial_texts(text, count, where):
    """The output of each trial of a batch: from its line 'constraint: trial k' to the next."""
    marks = list(re.finditer(r"^constraint: trial (\d+)\s*$", text, re.M))
    if [int(mark.group(1)) for mark in marks] != list(range(count)):
        raise ConstraintError("%s: the run printed trials %s, %d expected; see run.log"
                              % (where, [mark.group(1) for mark in marks], count))
    ends = [mark.start() for mark in marks[1:]] + [len(text)]
    return [text[mark.start():end] for mark, end in zip(marks, ends)]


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


def read_held(text, where, nodes):
    """(least, greatest) volts of each held node after the clock edge, from the bench's echo."""
    found = {}
    for node, least, most in re.findall(r"^constraint: held (\S+) from (\S*) to (\S*)\s*$", text, re.M):
        if node in found:
            raise ConstraintError("%s: the trial printed node %s twice; see run.log" % (where, node))
        try:
            found[node] = (float(least), float(most))
        except ValueError:
            raise ConstraintError("%s: levels of %s not understood: from '%s' to '%s'" % (where, node, least, most))
        if not all(math.isfinite(value) for value in found[node]):
            raise ConstraintError("%s: levels of %s from %s to %s" % (where, node, least, most))
    if sorted(found) != sorted(nodes):
        raise ConstraintError("%s: the trial printed the levels of %s, of %s expected; see run.log"
                              % (where, ", ".join(sorted(found)) or "no node", ", ".join(sorted(nodes))))
    return found


def held(judge, vdd, nodes, share):
    """A judge that passes where judge does and each node stays within share of the supply
    from one rail after the clock edge, as the master of a flip-flop must while its slave is
    written."""
    if not (isinstance(share, (int, float)) and 0 < share < 0.5):
        raise ConstraintError("held nodes need a share of the supply above 0 and below 0.5, not %r" % (share,))

    def settled(text, where):
        if not judge(text, where):
            return False
        levels = read_held(text, where, nodes)
        return all(most <= share * vdd or least >= (1 - share) * vdd for least, most in levels.values())
    return settled


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

class Search:
    """One search's course: every trial as (value in s, passed) in order, the widenings of the
    bracket, its status and its last bracket (low fails, high passes), and the reference
    clock-to-q in s of a search judged by push-out. A search that ends 'at the least' found
    that the least value the bench can draw passes; its value is that least."""

    def __init__(self):
        self.status, self.low, self.high = None, None, None
        self.trials, self.widenings = [], 0
        self.reference = None

    @property
    def value(self):
        """The least passing value tried, in s, or None where the search found none; it lies
        at most TOLERANCE above the least passing value, or is the least the bench can draw."""
        return self.high if self.status in ("found", "at the least") else None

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


def deck_step(deck):
    """The largest step in s of a deck's transient, or zero where it has none to move."""
    found = re.findall(r"^tran \S+ \S+ 0 (\S+)$", deck, re.M)
    if len(found) > 1:
        raise ConstraintError("a trial's deck holds %d transients, one expected" % len(found))
    return float(found[0]) if found else 0.0


def aborted(text):
    return "simulation(s) aborted" in text


def run_trial(deck, folder, usage=None):
    """One ngspice transient in its own folder; one aborted at every stop tried fails."""
    step = deck_step(deck)
    for share in RETRIES:
        text = spice.run_ngspice(Path(folder), later(deck, share * step), usage)
        if not aborted(text):
            return text
    raise ConstraintError("%s: ngspice aborted the transient at every stop tried; see run.log" % folder)


def trial(deck, judge, folder, usage=None):
    """One ngspice transient in its own folder, judged: True where it passes."""
    return verdict(judge, run_trial(deck, folder, usage), folder)


def verdict(judge, text, where):
    passed = judge(text, where)
    if passed is not True and passed is not False:
        raise ConstraintError("%s: the judge returned %r, neither a pass nor a fail" % (where, passed))
    return passed


class Trials:
    """The runs of one search, each in its own folder under folder: deck_of gives one trial's
    deck from its value in s, and batch_of, where given, one deck of several trials, which run
    in one ngspice process. A batch that aborts, or whose trials cannot share a run, runs
    again one trial a process. The text of each value's trial is kept."""

    def __init__(self, deck_of, folder, usage=None, batch_of=None):
        self.deck_of, self.folder, self.usage, self.batch_of = deck_of, Path(folder), usage, batch_of
        self.texts, self.folders, self.runs = {}, {}, 0

    def where(self, value):
        """The folder of the run that holds a value's trial."""
        return self.folders[value]

    def run(self, values):
        """The text of each value's trial, running those not yet run."""
        new = list(dict.fromkeys(value for value in values if value not in self.texts))
        if len(new) > 1 and self.batch_of is not None:
            try:
                deck = self.batch_of(new)
            except ConstraintError:
                deck = None
            if deck is not None:
                self.runs += 1
                folder = self.folder / ("run%02d" % self.runs)
                text = spice.run_ngspice(folder, deck, self.usage)
                if not aborted(text):
                    self.texts.update(zip(new, trial_texts(text, len(new), folder)))
                    self.folders.update((value, folder) for value in new)
                    new = []
        for value in new:
            self.runs += 1
            folder = self.folder / ("run%02d" % self.runs)
            self.texts[value], self.folders[value] = run_trial(self.deck_of(value), folder, self.usage), folder
        return [self.texts[value] for value in values]


def first_bracket(start, span, least, committed):
    """The first bracket's (low, high) of a search: one TOLERANCE below a committed start, else
    start less and plus span; a low end below least moves up to it, and a bracket from the
    span then keeps at least twice span."""
    if committed:
        return (start - TOLERANCE if least is None else max(start - TOLERANCE, least)), start
    low, high = start - span, start + span
    if least is not None and low < least:
        low, high = least, max(high, least + 2 * span)
    return low, high


def search(deck_of, judge, start, folder, span=SPAN, least=None, usage=None, batch_of=None, committed=False, trials=None, ahead=()):
    """The least passing value of a constraint, where a larger value passes and a smaller one
    fails: deck_of gives a trial's deck from its value in s, judge(text, folder) its verdict.

    The bracket's low end must fail and its high end pass; an end on the wrong side moves the
    bracket outwards, at most WIDENINGS times. Past that the search stops as 'always passes'
    or 'never passes', and a bracket not narrowed to TOLERANCE within STEPS trials stops as
    'undecided'. The low end never goes below least, where one is given, and a search whose
    trial at least passes ends 'at the least'. A committed start first tries the bracket of
    one TOLERANCE below it. Both ends of a first bracket, and the values ahead, which the
    caller judges itself, run in one process where batch_of is given."""
    result = Search()
    trials = trials or Trials(deck_of, folder, usage, batch_of)

    def passes(value):
        for known, passed in result.trials:
            if known == value:
                return passed
        passed = verdict(judge, trials.run([value])[0], trials.where(value))
        result.trials.append((value, passed))
        return passed

    def floor(low):
        return low if least is None else max(low, least)

    # a committed value: the bracket below it
    if committed:
        low, high = first_bracket(start, span, least, True)
        trials.run(list(ahead) + [low, high])
        if least is not None and low <= least and passes(low):
            return result.end("at the least", least, least)
        low_passes, high_passes = passes(low), passes(high)
        if high_passes and not low_passes:
            return result.end("found", low, high)
        ahead = ()

    low, high = first_bracket(start, span, least, False)
    trials.run(list(ahead) + [low, high])

    # failing end
    while passes(low):
        if least is not None and low <= least:
            return result.end("at the least", least, least)
        if result.widenings >= WIDENINGS:
            return result.end("always passes", low, high)
        low, high = floor(low - WIDEN * (high - low)), low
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


def search_check(check, circuit, vdd, start, folder, data_ramp, clock_ramp, models=(), usage=None, after=AFTER, committed=False,
                 nodes=(), share=None):
    """The search of one check on the bench, judged by the value captured on q and, where
    nodes are given, by each node held within share of a rail after the clock edge."""
    deck_of = lambda value: bench(check, value, circuit, vdd, data_ramp, clock_ramp, models, after, held=nodes)
    batch_of = lambda values: batch(check, values, circuit, vdd, data_ramp, clock_ramp, models, after, held=nodes)
    judge = held(captured(check, vdd), vdd, nodes, share) if nodes else captured(check, vdd)
    return search(deck_of, judge, start, folder, span(data_ramp, clock_ramp), check.least(clock_ramp), usage,
                  batch_of, committed)


def reference_clock_to_q(check, text, where, vdd, share, after, nodes=(), held_share=None):
    """The clock-to-q in s of a reference trial, far from the limit, which must capture and,
    where nodes are given, hold each within held_share of a rail after the clock edge; pushed
    out by share it must stay below the reading."""
    capture = held(captured(check, vdd), vdd, nodes, held_share) if nodes else captured(check, vdd)
    if not capture(text, where):
        raise ConstraintError("%s: the reference trial does not capture%s; no clock-to-q to push out"
                              % (where, " and hold its nodes" if nodes else ""))
    reference = read_clock_to_q(text, where)
    if (1 + share) * reference >= after:
        raise ConstraintError("%s: a pushed-out clock-to-q of %.4g ps would pass the reading %.4g ps after the clock edge"
                              % (where, (1 + share) * reference * 1e12, after * 1e12))
    return reference


def reference_trial(check, circuit, vdd, value, folder, data_ramp, clock_ramp, share, models=(), usage=None, after=AFTER, nodes=(),
                    held_share=None):
    """The clock-to-q in s of the reference trial at value, run alone in folder."""
    text = run_trial(bench(check, value, circuit, vdd, data_ramp, clock_ramp, models, after, True, nodes), folder, usage)
    return reference_clock_to_q(check, text, folder, vdd, share, after, nodes, held_share)


def search_pushed(check, circuit, vdd, start, folder, data_ramp, clock_ramp, share, reference_value,
                  models=(), usage=None, after=AFTER, committed=False, nodes=(), reference=None, held_share=None):
    """The search of a check judged by capture and the push-out of clock-to-q by at most share,
    and the reference clock-to-q in s: the one given, or else that of the trial at
    reference_value, far from the limit, which then runs in one process with the first
    bracket's ends. Clock-to-q runs from the last rising clock edge, which captures: a setup's
    or hold's edge, a high pulse's first and a low pulse's last. Where nodes are given, each
    must also stay within held_share of a rail after that edge, in the reference trial too. A
    pulse is never shorter than its ramp."""
    if nodes and held_share is None:
        raise ConstraintError("%s: held nodes need the share of the supply they must stay within" % check)
    deck_of = lambda value: bench(check, value, circuit, vdd, data_ramp, clock_ramp, models, after, True, nodes)
    batch_of = lambda values: batch(check, values, circuit, vdd, data_ramp, clock_ramp, models, after, True, nodes)
    trials = Trials(deck_of, folder, usage, batch_of)
    half, least = span(data_ramp, clock_ramp), check.least(clock_ramp)
    first = list(first_bracket(start, half, least, committed))
    if reference is None:
        text = trials.run([reference_value] + first)[0]
        reference = reference_clock_to_q(check, text, trials.where(reference_value), vdd, share, after, nodes, held_share)
    elif not (reference > 0 and (1 + share) * reference < after):
        raise ConstraintError("%s: a reference clock-to-q of %r s; it must be above zero and pushed out stay below the reading %.4g ps"
                              % (folder, reference, after * 1e12))
    judge = pushed_out(check, vdd, reference, share)
    judge = held(judge, vdd, nodes, held_share) if nodes else judge
    found = search(deck_of, judge, start, folder, half, least, committed=committed, trials=trials)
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
