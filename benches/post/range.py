#!/usr/bin/env python3
"""Dynamic range of the best mode, after the second reference's definition (section 2.2).

The deck steps the best mode up from 0.05 mW in 2 dB steps until its own peak device
voltage reaches VPEAK_CAP, then halves the bracket of each 80 % edge BISECTIONS times
in log power. We take the peak of the steps, find on each side of it the last point
inside the range and the first outside, and interpolate the edge between the two in
log power. dr_db is printed only when the peak and both edges are bracketed inside the
swept powers, and a log that is incomplete or does not parse fails with no figure.
"""

import math
import os
import re
import sys

VPEAK_CAP = 1.95
FRACTION = 0.8
BISECTIONS = 3
STEP_DB = 2.0
MODES = ("alls", "nspd", "ndps", "alld")

TASK = re.compile(r"^range task (\d+): (\w+) (\S+) mW (settled|unsettled)$")
POINT = re.compile(r"^range point (\d+): (step|edge) (\S+) mW (?:(\w+) pce (\S+) vpeak (\S+)|none)$")
TOTALS = ("range_runs", "range_sim_us")


class RangeError(Exception):
    pass


class Point:
    def __init__(self, kind, power, mode=None, pce=None, vpeak=None):
        self.kind = kind
        self.power = power
        self.mode = mode
        self.pce = pce
        self.vpeak = vpeak

    @property
    def settled(self):
        return self.mode is not None

    def inside(self, level):
        return self.settled and self.pce >= level and self.vpeak < VPEAK_CAP


def number(text, line):
    try:
        value = float(text)
    except ValueError:
        raise RangeError(f"not a number: {line!r}")
    if not math.isfinite(value):
        raise RangeError(f"not a finite number: {line!r}")
    return value


def read(text):
    """Points in the deck's order, and the outcome of each task."""
    points, tasks, totals = [], [], set()
    for line in (raw.strip() for raw in text.splitlines()):
        if line.startswith("range task "):
            match = TASK.match(line)
            if not match or match.group(2) not in MODES:
                raise RangeError(f"unreadable task line: {line!r}")
            tasks.append(match.group(4) == "settled")
        elif line.startswith("range point "):
            match = POINT.match(line)
            if not match or int(match.group(1)) != len(points):
                raise RangeError(f"unreadable or out-of-order point line: {line!r}")
            kind, power = match.group(2), number(match.group(3), line)
            if match.group(4) is None:
                points.append(Point(kind, power))
            elif match.group(4) not in MODES:
                raise RangeError(f"unknown mode: {line!r}")
            else:
                points.append(Point(kind, power, match.group(4), number(match.group(5), line),
                                    number(match.group(6), line)))
        elif line.split(" = ")[0] in TOTALS:
            number(line.split(" = ", 1)[1], line)
            totals.add(line.split(" = ")[0])
    missing = [name for name in TOTALS if name not in totals]
    if missing:
        raise RangeError(f"the log ends before its totals ({', '.join(missing)})")
    if not points or points[0].kind != "step":
        raise RangeError("the log has no step")
    steps = [point for point in points if point.kind == "step"]
    if points[:len(steps)] != steps:
        raise RangeError("a step follows an edge point")
    return points, tasks


def interpolate(p0, y0, p1, y1, level):
    """Power, interpolated in log power, where a quantity crosses a level."""
    weight = (level - y0) / (y1 - y0)
    return math.exp(math.log(p0) + weight * (math.log(p1) - math.log(p0)))


def edge(inner, outer, level):
    """The edge between a point inside the range and one outside it."""
    candidates = []
    if outer.pce < level <= inner.pce:
        candidates.append(interpolate(inner.power, inner.pce, outer.power, outer.pce, level))
    if inner.vpeak < VPEAK_CAP <= outer.vpeak:
        candidates.append(interpolate(inner.power, inner.vpeak, outer.power, outer.vpeak, VPEAK_CAP))
    return min(candidates, key=lambda power: abs(math.log(power / inner.power)))


def bracket(ordered, start, direction, level):
    """From the peak outward, the last point inside and the first outside, or None."""
    index = start
    while 0 <= index + direction < len(ordered):
        following = ordered[index + direction]
        if not following.settled:
            return None
        if not following.inside(level):
            return ordered[index], following
        index += direction
    return None


def dynamic_range(points):
    """dr_db with the peak and both edges, and the reason when it cannot be given."""
    steps = [point for point in points if point.kind == "step"]
    settled = [index for index, point in enumerate(steps) if point.settled]
    if not settled:
        return None, "no step settled"
    peak_index = max(settled, key=lambda index: steps[index].pce)
    peak = steps[peak_index]
    if peak_index in (0, len(steps) - 1):
        return None, f"the peak lies at an end of the steps ({peak.power:.4g} mW)"
    if any(point.settled and point.pce > peak.pce for point in points):
        return None, "an edge point lies above the peak of the steps"
    level = FRACTION * peak.pce

    ordered = sorted(points, key=lambda point: point.power)
    start = ordered.index(peak)
    widest = 10 ** (STEP_DB / 2 ** BISECTIONS / 10) * (1 + 1e-3)
    edges = []
    for side, direction in (("lower", -1), ("upper", 1)):
        found = bracket(ordered, start, direction, level)
        if found is None:
            return None, f"the {side} edge is not bracketed inside the swept powers"
        inner, outer = found
        if max(inner.power, outer.power) / min(inner.power, outer.power) > widest:
            return None, f"the {side} edge is bracketed by {inner.power:.4g} and {outer.power:.4g} mW only"
        edges.append(edge(inner, outer, level))
    low, high = edges
    return {
        "dr_db": 10 * math.log10(high / low),
        "range_peak_pce": peak.pce,
        "range_peak_mw": peak.power,
        "range_low_mw": low,
        "range_high_mw": high,
    }, None


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        with open(path) as log:
            points, tasks = read(log.read())
    except (OSError, RangeError) as error:
        print(f"range: {error}", file=sys.stderr)
        return 1
    result, reason = dynamic_range(points)
    for name, value in (result or {}).items():
        print(f"{name} = {value:.6g}")
    print(f"range_unsettled_points = {tasks.count(False)}")
    if reason:
        print(f"range: no dr_db, {reason}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
