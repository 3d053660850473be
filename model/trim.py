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
CENTRED    = ("centre_hz",) + HEADER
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


def read_table(path):
    """Rows of a trim file, (code, freq_hz, gain_db) or with centre_hz first.

    Returns (centred, rows), centred when the file gives a centre on each row."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise TrimError(f"cannot read {path}: {error.strerror}")

    header = tuple(field.strip() for field in lines[0].split(",")) if lines else ()
    if header not in (HEADER, CENTRED):
        raise TrimError(f"{path} line 1: the header '{','.join(HEADER)}' or '{','.join(CENTRED)}' is missing")
    centred = header == CENTRED

    rows, seen = [], {}
    for number, line in enumerate(lines[1:], start=2):
        where = f"{path} line {number}"
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != len(header):
            raise TrimError(f"{where}: {len(fields)} fields, expected {len(header)}")
        try:
            centre_hz = parse_value(fields.pop(0), "centre_hz") if centred else None
            code = parse_code(fields[0])
            freq_hz = parse_value(fields[1], "freq_hz")
            gain_db = parse_value(fields[2], "gain_db")
            check_row(code, freq_hz, gain_db)
            if centred and not centre_hz > 0:
                raise TrimError(f"centre_hz {centre_hz} is not positive")
        except TrimError as error:
            raise TrimError(f"{where}: {error}")
        key = (centre_hz, code, freq_hz)
        if key in seen:
            at = f"centre {mhz(centre_hz)} MHz, " if centred else ""
            raise TrimError(f"{where}: {at}code {code} at {mhz(freq_hz)} MHz repeats line {seen[key]}")
        seen[key] = number
        rows.append(((centre_hz,) if centred else ()) + (code, freq_hz, gain_db))
    return centred, rows


def read_rows(path):
    """Rows (code, freq_hz, gain_db) of a trim file of one centre."""
    centred, rows = read_table(path)
    if centred:
        raise TrimError(f"{path}: gives centres, where one table was expected")
    return rows


def mhz(freq_hz):
    return f"{freq_hz / 1e6:.6g}"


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
            raise TrimError(f"code {code} at {mhz(freq_hz)} MHz is given twice")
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
        raise TrimError(f"code {code}: {mhz(low)}, {mhz(centre)} and {mhz(high)} MHz "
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
# Centres
# -----------------------------------------------------------------------------
# Each centre of the tuning range is trimmed on its own table, and every table
# must hold the same codes, every code measured about its own centre. A table
# that lacks a code or is measured elsewhere fails as a whole, since a code
# picked from the others would leave that centre untrimmed.

def by_centre(rows):
    tables = {}
    for row in rows:
        if len(row) != 4:
            raise TrimError(f"row {tuple(row)!r} does not hold centre_hz, code, freq_hz and gain_db")
        centre_hz = row[0]
        try:
            valid = math.isfinite(centre_hz) and centre_hz > 0
        except TypeError:
            valid = False
        if isinstance(centre_hz, bool) or not valid:
            raise TrimError(f"centre_hz {centre_hz!r} is not a positive number")
        tables.setdefault(float(centre_hz), []).append(tuple(row[1:]))
    if not tables:
        raise TrimError("no centre is given")
    return dict(sorted(tables.items()))


def check_centres(tables):
    held = {centre_hz: set(code for code, _, _ in rows) for centre_hz, rows in tables.items()}
    every = set().union(*held.values())
    for centre_hz, codes in held.items():
        for code in sorted(every - codes):
            others = [mhz(other) for other, their in held.items() if code in their]
            raise TrimError(f"centre {mhz(centre_hz)} MHz lacks code {code}, "
                            f"which {' and '.join(others)} MHz hold")

    for centre_hz, rows in tables.items():
        for code, points in sorted(group(rows).items()):
            if len(points) != 3:
                continue
            middle = sorted(freq for freq, _ in points)[1]
            if abs(middle - centre_hz) > SPACING * centre_hz:
                raise TrimError(f"centre {mhz(centre_hz)} MHz: code {code} is measured about "
                                f"{mhz(middle)} MHz")


def pick_codes(rows, target_mhz=TARGET_MHZ):
    """The code of each centre, from rows (centre_hz, code, freq_hz, gain_db).

    Returns {centre_hz: (code, widths)} in ascending centre."""
    tables = by_centre(rows)
    check_centres(tables)
    picked = {}
    for centre_hz, table in tables.items():
        try:
            picked[centre_hz] = pick_code(table, target_mhz)
        except TrimError as error:
            raise TrimError(f"centre {mhz(centre_hz)} MHz: {error}")
    return picked


def applied_code(codes, fs_hz):
    """The code that the radio applies at fs_hz, that of the nearest trimmed centre.

    codes maps centre_hz to code. Halfway between two centres the lower one's
    code is applied."""
    if not codes:
        raise TrimError("no trimmed centre")
    if not (math.isfinite(fs_hz) and fs_hz > 0):
        raise TrimError(f"fs {fs_hz} is not a positive frequency")
    centres = sorted(codes)
    nearest = min(centres, key=lambda centre_hz: (abs(centre_hz - fs_hz), centre_hz))
    return codes[nearest]


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="trim.py", description="Pick the bandwidth trim code.")
    parser.add_argument("csv", help="rows of code,freq_hz,gain_db, or centre_hz,code,freq_hz,gain_db")
    parser.add_argument("--target-mhz", type=float, default=TARGET_MHZ)
    args = parser.parse_args(argv)

    try:
        centred, rows = read_table(args.csv)
    except TrimError as error:
        print(f"trim.py: error: {error}", file=sys.stderr)
        return 1
    try:
        if centred:
            picked = pick_codes(rows, args.target_mhz)
        else:
            picked = {None: pick_code(rows, args.target_mhz)}
    except TrimError as error:
        print(f"trim.py: error: {args.csv}: {error}", file=sys.stderr)
        return 1

    for centre_hz, (code, widths) in picked.items():
        at = "" if centre_hz is None else f"  centre {mhz(centre_hz):>6} MHz"
        for number in CODES:
            print(f"trim.py:{at} code {number:2d}  width {widths[number]:8.3f} MHz", file=sys.stderr)
    for centre_hz, (code, _) in picked.items():
        print(f"code = {code}" if centre_hz is None else f"code = {code} at {mhz(centre_hz)} MHz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
