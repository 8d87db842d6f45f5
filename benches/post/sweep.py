#!/usr/bin/env python3
"""Best-mode figures of the sweep bench, from the PCE and peak voltage of every mode and point.

The deck prints pce_MODE_POINT and vpeak_MODE_POINT for each point that reached a
steady state. The best mode at a point is the best of the modes found there, which
can only read low when a mode is missing, so the PCE rows stay on the safe side. The
peak voltage needs every mode at 2 mW. A point with no mode at all, or a missing peak,
leaves its figures out and makes the script exit non-zero after printing the rest.
"""

import os
import re
import sys

MODES = ("alls", "nspd", "ndps", "alld")
HYBRIDS = ("nspd", "ndps")
GRID = ("0p50mw", "0p63mw", "0p79mw", "1p00mw", "1p26mw", "1p58mw", "2p00mw")
LINE = re.compile(r"^(pce|vpeak)_([a-z]+)_([0-9p]+mw) = (\S+)\s*$")


class SweepError(Exception):
    pass


def read(text):
    """PCE and peak voltage by (mode, point). A line of ours that does not parse is an error."""
    pce, vpeak = {}, {}
    for line in text.splitlines():
        if not line.startswith(("pce_", "vpeak_")) or " = " not in line:
            continue
        match = LINE.match(line)
        if not match:
            raise SweepError(f"unreadable line: {line!r}")
        kind, mode, point, value = match.groups()
        if mode not in MODES or point not in GRID:
            raise SweepError(f"unknown mode or point: {line!r}")
        try:
            number = float(value)
        except ValueError:
            raise SweepError(f"not a number: {line!r}")
        (pce if kind == "pce" else vpeak)[(mode, point)] = number
    return pce, vpeak


def best(pce, point):
    """Best PCE of the modes found at a point, or None when none was found."""
    values = [pce[(mode, point)] for mode in MODES if (mode, point) in pce]
    if not values:
        return None
    return max(values)


def figures(pce, vpeak):
    """The sweep's figures, and the names it could not give."""
    result, missing = {}, []
    best_at = {point: best(pce, point) for point in GRID}
    for name, point in (("pce_best_0p5mw", "0p50mw"), ("pce_best_1mw", "1p00mw"), ("pce_best_2mw", "2p00mw")):
        if best_at[point] is None:
            missing.append(name)
        else:
            result[name] = best_at[point]
    if any(value is None for value in best_at.values()):
        missing.append("pce_best_min")
    else:
        result["pce_best_min"] = min(best_at.values())

    hybrids = [pce.get((mode, "1p00mw")) for mode in HYBRIDS]
    if best_at["1p00mw"] is None or any(value is None for value in hybrids):
        missing.append("gain_hybrid_pts")
    else:
        result["gain_hybrid_pts"] = best_at["1p00mw"] - max(hybrids)

    peaks = [vpeak.get((mode, "2p00mw")) for mode in MODES]
    if any(value is None for value in peaks):
        missing.append("vpeak_2mw")
    else:
        result["vpeak_2mw"] = max(peaks)
    result["sweep_missing_points"] = sum(1 for mode in MODES for point in GRID if (mode, point) not in pce)
    return result, missing


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "run.log")
    try:
        with open(path) as log:
            pce, vpeak = read(log.read())
    except (OSError, SweepError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    result, missing = figures(pce, vpeak)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    if missing:
        print(f"sweep: no figure for {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
