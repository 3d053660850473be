#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# trim.py : production bandwidth trim code
# -----------------------------------------------------------------------------

import argparse
import math
import numbers
import re
import sys

HEADER     = ("code", "freq_hz", "gain_db")
CODES      = range(16)
TARGET_MHZ = 60.0
SPACING    = 1e-9   # relative, for equal frequency steps about the centre
TIE        = 1e-9   # relative, for equal distances from the target


class TrimError(Exception):
    pass


# -----------------------------------------------------------------------------
# Input
# -----------------------------------------------------------------------------

def parse_code(text):
    if not re.fullmatch(r"[+-]?[0-9]+", text):
        try:
            float(text)
        except ValueError:
            raise TrimError(f"code '{text}' is not a number")
        raise TrimError(f"code '{text}' is not an integer")
    code = int(text)
    if code not in CODES:
        raise TrimError(f"code {code} is outside {CODES[0]}..{CODES[-1]}")
    return code


def parse_value(text, name):
    try:
        value = float(text)
    except ValueError:
        raise TrimError(f"{name} '{text}' is not a number")
    if not math.isfinite(value):
        raise TrimError(f"{name} '{text}' is not finite")
    return value


def check_row(code, freq_hz, gain_db):
    if isinstance(code, bool) or not isinstance(code, numbers.Integral):
        raise TrimError(f"code {code!r} is not an integer")
    if code not in CODES:
        raise TrimError(f"code {code} is outside {CODES[0]}..{CODES[-1]}")
    for name, value in (("freq_hz", freq_hz), ("gain_db", gain_db)):
        try:
            finite = math.isfinite(value)
        except TypeError:
            raise TrimError(f"code {code}: {name} {value!r} is not a number")
        if not finite:
            raise TrimError(f"code {code}: {name} {value} is not finite")
    if freq_hz <= 0:
        raise TrimError(f"code {code}: freq_hz {freq_hz} is not positive")


def read_rows(path):
    """Rows (code, freq_hz, gain_db) of a trim file."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise TrimError(f"cannot read {path}: {error.strerror}")

    if not lines or tuple(field.strip() for field in lines[0].split(",")) != HEADER:
        raise TrimError(f"{path} line 1: the header '{','.join(HEADER)}' is missing")

    rows, seen = [], {}
    for number, line in enumerate(lines[1:], start=2):
        where = f"{path} line {number}"
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != len(HEADER):
            raise TrimError(f"{where}: {len(fields)} fields, expected {len(HEADER)}")
        try:
            code = parse_code(fields[0])
            freq_hz = parse_value(fields[1], "freq_hz")
            gain_db = parse_value(fields[2], "gain_db")
            check_row(code, freq_hz, gain_db)
        except TrimError as error:
            raise TrimError(f"{where}: {error}")
        key = (code, freq_hz)
        if key in seen:
            raise TrimError(f"{where}: code {code} at {freq_hz / 1e6:.6g} MHz repeats line {seen[key]}")
        seen[key] = number
        rows.append((code, freq_hz, gain_db))
    return rows


# -----------------------------------------------------------------------------
# Fit and choice
# -----------------------------------------------------------------------------

def fit(points):
    """Parabola c (f - f0)^2 + floor through 1/G^2 at three (freq_hz, gain_db) points.

    Returns (c, f0, floor) with f in Hz."""
    (f1, g1), (f2, g2), (f3, g3) = sorted(points)
    try:
        y1, y2, y3 = (10.0 ** (-gain / 10.0) for gain in (g1, g2, g3))
    except OverflowError:
        raise TrimError("a gain is too small to square")
    x1, x3 = f1 - f2, f3 - f2
    upper, lower = (y3 - y2) / x3, (y1 - y2) / x1
    c = (upper - lower) / (x3 - x1)
    if not c > 0:
        raise TrimError(f"1/G^2 has no minimum (c = {c:.4g})")
    slope = upper - c * x3
    f0 = f2 - slope / (2 * c)
    floor = y2 - slope * slope / (4 * c)
    if not floor > 0:
        raise TrimError(f"1/G^2 has a floor of {floor:.4g}, not above zero")
    return c, f0, floor


def width_hz(c, floor):
    return 2.0 * math.sqrt(floor / c)


def group(rows):
    points, seen = {}, set()
    for row in rows:
        if len(row) != 3:
            raise TrimError(f"row {tuple(row)!r} does not hold code, freq_hz and gain_db")
        code, freq_hz, gain_db = row
        check_row(code, freq_hz, gain_db)
        code = int(code)
        if (code, freq_hz) in seen:
            raise TrimError(f"code {code} at {freq_hz / 1e6:.6g} MHz is given twice")
        seen.add((code, freq_hz))
        points.setdefault(code, []).append((float(freq_hz), float(gain_db)))
    return points


def code_width(code, points):
    if code not in points:
        raise TrimError(f"code {code} is missing")
    count = len(points[code])
    if count != 3:
        raise TrimError(f"code {code} has {count} frequencies, expected 3")
    low, centre, high = sorted(freq for freq, _ in points[code])
    if not low < centre < high or abs((high - centre) - (centre - low)) > SPACING * centre:
        raise TrimError(f"code {code}: {low / 1e6:.6g}, {centre / 1e6:.6g} and {high / 1e6:.6g} MHz "
                        f"are not three frequencies spaced equally about the middle one")
    try:
        c, _, floor = fit(points[code])
    except TrimError as error:
        raise TrimError(f"code {code}: {error}")
    return width_hz(c, floor) / 1e6


def pick_code(rows, target_mhz=TARGET_MHZ):
    """The code whose -3 dB width is nearest target_mhz, the lower code on a tie.

    Returns (code, widths), widths in MHz by code."""
    if not (math.isfinite(target_mhz) and target_mhz > 0):
        raise TrimError(f"target {target_mhz} MHz is not a positive number")
    points = group(rows)
    widths = {code: code_width(code, points) for code in CODES}

    # codes ascend, so a later code must be nearer by more than the tie margin
    best = None
    for code in CODES:
        distance = abs(widths[code] - target_mhz)
        if best is None or distance < best[1] - TIE * max(distance, best[1]):
            best = (code, distance)
    return best[0], widths


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="trim.py", description="Pick the bandwidth trim code.")
    parser.add_argument("csv", help="rows of code,freq_hz,gain_db")
    parser.add_argument("--target-mhz", type=float, default=TARGET_MHZ)
    args = parser.parse_args(argv)

    try:
        rows = read_rows(args.csv)
    except TrimError as error:
        print(f"trim.py: error: {error}", file=sys.stderr)
        return 1
    try:
        code, widths = pick_code(rows, args.target_mhz)
    except TrimError as error:
        print(f"trim.py: error: {args.csv}: {error}", file=sys.stderr)
        return 1

    for number in CODES:
        print(f"trim.py: code {number:2d}  width {widths[number]:8.3f} MHz", file=sys.stderr)
    print(f"code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
