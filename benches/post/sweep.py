#!/usr/bin/env python3
"""Best-mode figures of the sweep bench.

The deck prints one line a task, saying whether it settled, the PCE and peak device
voltage of each task that did, the crossings that it planned and the outcome of the
start from 0 V. We check the log for completeness and the planned crossings against
the grid, then take the best of the settled modes at each grid point and crossing.
A figure that the data cannot give is left out and named on stderr, and a log that is
incomplete or does not parse makes the script exit non-zero with no figure at all.
"""

import math
import os
import re
import sys

MODES = ("alls", "nspd", "ndps", "alld")
GRID_MODES = MODES[:3]
HYBRIDS = ("nspd", "ndps")
GRID = ("0p50mw", "0p63mw", "0p79mw", "1p00mw", "1p26mw", "1p58mw", "2p00mw")
GRID_MW = (0.50, 0.63, 0.79, 1.00, 1.26, 1.58, 2.00)

# Relative agreement of a planned crossing power with ours; the deck prints six digits
POWER_AGREEMENT = 1e-3

TASK = re.compile(r"^sweep task (\d+): (\w+) (\w+) (settled|unsettled)$")
FIGURE = re.compile(r"^(pce|vpeak)_([a-z]+)_(\w+) = (\S+)$")
CROSSING = re.compile(r"^sweep crossing (\d+): (\w+) (\w+) (\S+) mW$")
START = re.compile(r"^start_0p5mw_t90_us = (\S+)$")
STALL = "sweep start: "
TOTALS = ("sweep_runs", "sweep_sim_us")


class SweepError(Exception):
    pass


class Sweep:
    """What one sweep log says: task outcomes, figures, planned crossings and the start."""

    def __init__(self):
        self.settled = {}
        self.pce = {}
        self.vpeak = {}
        self.planned = []
        self.started = None

    def value(self, mode, point):
        """PCE of a point that settled and printed it, or None."""
        return self.pce.get((mode, point)) if self.settled.get((mode, point)) else None


def number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise SweepError(f"not a number: {line!r}")
    if not math.isfinite(value):
        raise SweepError(f"not a finite number: {line!r}")
    return value


def read(text):
    """A Sweep from the deck's log. Every line of ours must parse, and the log must be whole."""
    sweep = Sweep()
    totals = set()
    for line in (raw.strip() for raw in text.splitlines()):
        if line.startswith("sweep task "):
            match = TASK.match(line)
            if not match or match.group(2) not in MODES:
                raise SweepError(f"unreadable task line: {line!r}")
            key = (match.group(2), match.group(3))
            if key in sweep.settled:
                raise SweepError(f"second task line for {key}: {line!r}")
            sweep.settled[key] = match.group(4) == "settled"
        elif line.startswith(("pce_", "vpeak_")) and " = " in line:
            match = FIGURE.match(line)
            if not match or match.group(2) not in MODES:
                raise SweepError(f"unreadable figure line: {line!r}")
            kind, mode, point, text_value = match.groups()
            table = sweep.pce if kind == "pce" else sweep.vpeak
            if (mode, point) in table:
                raise SweepError(f"second figure for {mode} {point}: {line!r}")
            table[(mode, point)] = number(text_value, line)
        elif line.startswith("sweep crossing "):
            match = CROSSING.match(line)
            if not match or match.group(2) not in GRID_MODES or match.group(3) not in GRID_MODES:
                raise SweepError(f"unreadable crossing line: {line!r}")
            if int(match.group(1)) != len(sweep.planned) + 1:
                raise SweepError(f"crossing out of order: {line!r}")
            sweep.planned.append((match.group(2), match.group(3), number(match.group(4), line)))
        elif line.startswith("start_0p5mw_t90_us"):
            match = START.match(line)
            if not match or sweep.started is not None:
                raise SweepError(f"unreadable or second start line: {line!r}")
            number(match.group(1), line)
            sweep.started = True
        elif line.startswith(STALL):
            if sweep.started is not None:
                raise SweepError(f"second start line: {line!r}")
            sweep.started = False
        elif line.split(" = ")[0] in TOTALS:
            number(line.split(" = ", 1)[1], line)
            totals.add(line.split(" = ")[0])
    check(sweep, totals)
    return sweep


def check(sweep, totals):
    """The log holds every planned point once, a figure for each settled one, and its totals."""
    missing = [name for name in TOTALS if name not in totals]
    if missing:
        raise SweepError(f"the log ends before its totals ({', '.join(missing)})")
    if sweep.started is None:
        raise SweepError("the log says nothing of the start from 0 V")
    expected = [(mode, point) for mode in GRID_MODES for point in GRID] + [("alld", "2p00mw")]
    for index, (mode_a, mode_b, _) in enumerate(sweep.planned, start=1):
        expected += [(mode_a, f"cross{index}"), (mode_b, f"cross{index}")]
    absent = [key for key in expected if key not in sweep.settled]
    extra = [key for key in sweep.settled if key not in expected]
    if absent or extra:
        raise SweepError(f"task lines do not follow the plan: missing {absent}, unplanned {extra}")
    for key, settled in sweep.settled.items():
        withheld = key[1] == "0p50mw" and not sweep.started
        printed = key in sweep.pce and key in sweep.vpeak
        if settled and not withheld and not printed:
            raise SweepError(f"no figure for settled point {key}")
        if (not settled or withheld) and (key in sweep.pce or key in sweep.vpeak):
            raise SweepError(f"figure for a point that must not give one: {key}")


def crossings(sweep):
    """Crossings that the grid brackets, as (interval, mode, mode, power in mW), in the deck's order."""
    first = 0 if sweep.started else 1
    found = []
    for interval in range(first, len(GRID) - 1):
        low, high = GRID[interval], GRID[interval + 1]
        for index_a, mode_a in enumerate(GRID_MODES):
            for mode_b in GRID_MODES[index_a + 1:]:
                mode_c = next(mode for mode in GRID_MODES if mode not in (mode_a, mode_b))
                ends = [sweep.value(mode, point) for mode in (mode_a, mode_b) for point in (low, high)]
                if None in ends:
                    continue
                a_low, a_high, b_low, b_high = ends
                gap_low, gap_high = a_low - b_low, a_high - b_high
                if gap_low * gap_high >= 0:
                    continue
                share = gap_low / (gap_low - gap_high)
                level = a_low + share * (a_high - a_low)
                c_low, c_high = sweep.value(mode_c, low), sweep.value(mode_c, high)
                if c_low is not None and c_high is not None and c_low + share * (c_high - c_low) > level:
                    continue
                log_low, log_high = math.log(GRID_MW[interval]), math.log(GRID_MW[interval + 1])
                found.append((interval, mode_a, mode_b, math.exp(log_low + share * (log_high - log_low))))
    return found


def agree(sweep, found):
    """The deck planned exactly the crossings that we find."""
    if len(found) != len(sweep.planned):
        raise SweepError(f"the deck planned {len(sweep.planned)} crossings, the grid brackets {len(found)}")
    for (_, mode_a, mode_b, power), planned in zip(found, sweep.planned):
        if (mode_a, mode_b) != planned[:2] or abs(planned[2] / power - 1) > POWER_AGREEMENT:
            raise SweepError(f"planned crossing {planned} is not the grid's {mode_a} {mode_b} {power:.6g} mW")


def best(values):
    """Best of the values that exist, or None."""
    present = [value for value in values if value is not None]
    return max(present) if present else None


def figures(sweep):
    """The sweep's figures, and the names that it cannot give."""
    found = crossings(sweep)
    agree(sweep, found)
    result, missing = {}, []

    at_point = {point: best(sweep.value(mode, point) for mode in MODES) for point in GRID}
    if not sweep.started:
        at_point["0p50mw"] = None
    for name, point in (("pce_best_0p5mw", "0p50mw"), ("pce_best_1mw", "1p00mw"), ("pce_best_2mw", "2p00mw")):
        if at_point[point] is None:
            missing.append(name)
        else:
            result[name] = at_point[point]

    # An interval whose best grid mode changes with no crossing placed hides its low point
    at_crossing = [best(sweep.value(mode, f"cross{index}") for mode in pair[1:3])
                   for index, pair in enumerate(found, start=1)]
    unplaced = []
    for interval in range(len(GRID) - 1):
        ends = []
        for point in GRID[interval:interval + 2]:
            values = {mode: sweep.value(mode, point) for mode in GRID_MODES}
            present = {mode: value for mode, value in values.items() if value is not None}
            ends.append(max(present, key=present.get) if present else None)
        if ends[0] != ends[1] and not any(entry[0] == interval for entry in found):
            unplaced.append(interval)
    if None in at_point.values() or None in at_crossing or unplaced:
        missing.append("pce_best_min")
    else:
        result["pce_best_min"] = min(list(at_point.values()) + at_crossing)

    hybrids = [sweep.value(mode, "1p00mw") for mode in HYBRIDS]
    if at_point["1p00mw"] is None or None in hybrids:
        missing.append("gain_hybrid_pts")
    else:
        result["gain_hybrid_pts"] = at_point["1p00mw"] - max(hybrids)

    peaks = [sweep.vpeak.get((mode, "2p00mw")) if sweep.settled.get((mode, "2p00mw")) else None for mode in MODES]
    if None in peaks:
        missing.append("vpeak_2mw")
    else:
        result["vpeak_2mw"] = max(peaks)

    result["unsettled_points"] = sum(1 for settled in sweep.settled.values() if not settled)
    return result, missing


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        with open(path) as log:
            result, missing = figures(read(log.read()))
    except (OSError, SweepError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    if missing:
        print(f"sweep: no figure for {', '.join(missing)}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
