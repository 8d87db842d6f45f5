#!/usr/bin/env python3
"""Dynamic range of the best mode, after the second reference's definition (section 2.2).

The deck prints one line a mode and power. At each power the best mode is the one of
highest PCE, and the range ends where that mode's own peak device voltage reaches
VPEAK_CAP. dr_db spans the input power over which the best-mode PCE stays at or above
80 % of its peak, found by interpolation in log power. The figure is printed only when
the peak and both edges lie inside the swept powers.
"""

import math
import os
import re
import sys

VPEAK_CAP = 1.95
FRACTION = 0.8
LINE = re.compile(r"^range point: mode (\S+) power (\S+) pce (\S+) vpeak (\S+)\s*$")
MODES = {0: "alls", 1: "nspd", 2: "ndps", 3: "alld"}


class RangeError(Exception):
    pass


def read(text):
    """Points as (power in mW, mode, PCE in %, peak voltage)."""
    points = []
    for line in text.splitlines():
        if not line.startswith("range point:"):
            continue
        match = LINE.match(line)
        if not match:
            raise RangeError(f"unreadable line: {line!r}")
        try:
            code, power, pce, vpeak = (float(value) for value in match.groups())
        except ValueError:
            raise RangeError(f"not a number: {line!r}")
        if int(code) not in MODES or code != int(code):
            raise RangeError(f"unknown mode: {line!r}")
        points.append((power * 1e3, MODES[int(code)], pce, vpeak))
    if not points:
        raise RangeError("no range point in the log")
    return points


def best_curve(points):
    """The best mode at each power, in rising power, cut at the cap: (power, pce, vpeak, mode)."""
    powers = sorted({round(point[0], 9) for point in points})
    curve = []
    for power in powers:
        here = [point for point in points if round(point[0], 9) == power]
        top = max(here, key=lambda point: point[2])
        curve.append((power, top[2], top[3], top[1]))
    return curve


def cap_power(curve):
    """Power where the best mode's peak voltage reaches the cap, or None inside the sweep."""
    for (p0, _, v0, _), (p1, _, v1, _) in zip(curve, curve[1:]):
        if v0 < VPEAK_CAP <= v1:
            return interpolate(p0, v0, p1, v1, VPEAK_CAP)
    if curve and curve[0][2] >= VPEAK_CAP:
        raise RangeError("the best mode is at its peak voltage at the lowest power")
    return None


def interpolate(p0, y0, p1, y1, level):
    """Power, interpolated in log power, where a quantity crosses a level."""
    weight = (level - y0) / (y1 - y0)
    return math.exp(math.log(p0) + weight * (math.log(p1) - math.log(p0)))


def dynamic_range(points):
    """dr_db with the peak and both edges, or None when one is not bracketed."""
    curve = best_curve(points)
    cap = cap_power(curve)
    if cap is not None:
        curve = [entry for entry in curve if entry[0] <= cap]
    if len(curve) < 3:
        return None
    index = max(range(len(curve)), key=lambda i: curve[i][1])
    if index == 0 or index == len(curve) - 1:
        return None
    peak = curve[index][1]
    level = FRACTION * peak

    low = None
    for i in range(index, 0, -1):
        if curve[i - 1][1] < level <= curve[i][1]:
            low = interpolate(curve[i - 1][0], curve[i - 1][1], curve[i][0], curve[i][1], level)
            break
    high = None
    for i in range(index, len(curve) - 1):
        if curve[i][1] >= level > curve[i + 1][1]:
            high = interpolate(curve[i][0], curve[i][1], curve[i + 1][0], curve[i + 1][1], level)
            break
    if high is None and cap is not None:
        high = cap
    if low is None or high is None:
        return None
    return {
        "dr_db": 10 * math.log10(high / low),
        "range_peak_pce": peak,
        "range_peak_mw": curve[index][0],
        "range_low_mw": low,
        "range_high_mw": high,
    }


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        with open(path) as log:
            result = dynamic_range(read(log.read()))
    except (OSError, RangeError) as error:
        print(f"range: {error}", file=sys.stderr)
        return 1
    if result is None:
        print("range: the peak or an edge lies outside the swept powers, so no dr_db", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
