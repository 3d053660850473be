#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# montecarlo.py : phase width and gap statistics over mismatch samples
# -----------------------------------------------------------------------------

import argparse
import math
import os
import re
import statistics
import sys
import tomllib
from dataclasses import dataclass

ROOT       = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS     = os.path.join(ROOT, "signoff", "busnip.limits.toml")
WIDTH      = "width_ps"
GAP        = "gap_ps"
PHASES     = ("LO1", "LO2", "LO3", "LO4")
BOUNDARIES = ("1-2", "2-3", "3-4", "4-1")
SIGMAS     = 3
LINE       = re.compile(r"\s*(width_ps|gap_ps)\s*=(.*)")


class MonteCarloError(Exception):
    pass


@dataclass
class Summary:
    count: int
    mean: float
    sigma: float
    least: float
    greatest: float

    @property
    def low(self):
        return self.mean - SIGMAS * self.sigma

    @property
    def high(self):
        return self.mean + SIGMAS * self.sigma


@dataclass
class Limits:
    width_min: float
    width_max: float
    gap_min: float


# -----------------------------------------------------------------------------
# Input
# -----------------------------------------------------------------------------

def read_limits(path=LIMITS):
    """Width and gap limits of the locked mismatch rows."""
    try:
        with open(path, "rb") as handle:
            rows = {row.get("name"): row for row in tomllib.load(handle).get("spec", [])}
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MonteCarloError(f"cannot read the limits in {path}: {error}")
    try:
        return Limits(float(rows["phase_width_mismatch"]["min"]),
                      float(rows["phase_width_mismatch"]["max"]),
                      float(rows["phase_overlap_mismatch"]["min"]))
    except (KeyError, TypeError, ValueError):
        raise MonteCarloError(f"{path} lacks the limits of phase_width_mismatch or phase_overlap_mismatch")


def read_log(path):
    """The four widths and four gaps that one phase bench run printed."""
    try:
        with open(path, errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MonteCarloError(f"cannot read {path}: {error.strerror}")

    values = {WIDTH: [], GAP: []}
    for number, line in enumerate(lines, start=1):
        if line.startswith("Error"):
            raise MonteCarloError(f"{path} line {number}: ngspice reports '{line.strip()}'")
        match = LINE.fullmatch(line)
        if not match:
            continue
        name, text = match.group(1), match.group(2).strip()
        try:
            value = float(text)
        except ValueError:
            raise MonteCarloError(f"{path} line {number}: {name} '{text}' is not a number")
        if not math.isfinite(value):
            raise MonteCarloError(f"{path} line {number}: {name} '{text}' is not finite")
        values[name].append(value)

    for name, expected in ((WIDTH, len(PHASES)), (GAP, len(BOUNDARIES))):
        if len(values[name]) != expected:
            raise MonteCarloError(f"{path}: {len(values[name])} values of {name}, {expected} expected")
    return values


def read_corner(folder, corner, samples):
    """Every sample's widths and gaps at one corner, from the runs in folder."""
    pattern = re.compile(re.escape(corner) + r"_sample_([0-9]+)")
    try:
        found = {int(match.group(1)) for name in os.listdir(folder) if (match := pattern.fullmatch(name))}
    except OSError as error:
        raise MonteCarloError(f"cannot list {folder}: {error.strerror}")

    if missing := sorted(set(range(1, samples + 1)) - found):
        raise MonteCarloError(f"{corner}: sample {missing[0]} of {samples} is missing from {folder}"
                              + f" ({len(missing)} missing)" * (len(missing) > 1))
    if extra := sorted(found - set(range(1, samples + 1))):
        raise MonteCarloError(f"{corner}: sample {extra[0]} in {folder} is beyond the {samples} asked")

    return [read_log(os.path.join(folder, f"{corner}_sample_{sample}", "run.log"))
            for sample in range(1, samples + 1)]


# -----------------------------------------------------------------------------
# Statistics
# -----------------------------------------------------------------------------

def summarise(values):
    if len(values) < 2:
        raise MonteCarloError(f"{len(values)} value gives no sigma")
    return Summary(len(values), statistics.fmean(values), statistics.stdev(values), min(values), max(values))


def summarise_corner(runs):
    """Summaries of each phase's width and each boundary's gap, in bench order."""
    widths = {phase: summarise([run[WIDTH][index] for run in runs]) for index, phase in enumerate(PHASES)}
    gaps = {boundary: summarise([run[GAP][index] for run in runs]) for index, boundary in enumerate(BOUNDARIES)}
    return widths, gaps


def judge(widths, gaps, limits):
    """Whether the three-sigma goal is met, with the figures that miss it."""
    misses = []
    for phase, summary in widths.items():
        if summary.low < limits.width_min:
            misses.append(f"Width {phase} mean - {SIGMAS} sigma {summary.low:.2f} ps is below {limits.width_min:g} ps")
        if summary.high > limits.width_max:
            misses.append(f"Width {phase} mean + {SIGMAS} sigma {summary.high:.2f} ps is above {limits.width_max:g} ps")
    for boundary, summary in gaps.items():
        if summary.low < limits.gap_min:
            misses.append(f"Gap {boundary} mean - {SIGMAS} sigma {summary.low:.2f} ps is below {limits.gap_min:g} ps")
    return not misses, misses


# -----------------------------------------------------------------------------
# Table
# -----------------------------------------------------------------------------

def goal_line(corner, widths, gaps, limits):
    met, misses = judge(widths, gaps, limits)
    if not met:
        return f"Three-sigma goal at {corner}: missed. " + ". ".join(misses) + "."
    low = min(widths, key=lambda phase: widths[phase].low)
    high = max(widths, key=lambda phase: widths[phase].high)
    gap = min(gaps, key=lambda boundary: gaps[boundary].low)
    return (f"Three-sigma goal at {corner}: met. Least width mean - {SIGMAS} sigma {widths[low].low:.2f} ps ({low}), "
            f"greatest width mean + {SIGMAS} sigma {widths[high].high:.2f} ps ({high}), "
            f"least gap mean - {SIGMAS} sigma {gaps[gap].low:.2f} ps ({gap}).")


def corner_table(corner, widths, gaps, limits):
    header = ("Figure (ps)", "Count", "Mean", "Sigma", "Least", "Greatest",
              f"Mean - {SIGMAS} sigma", f"Mean + {SIGMAS} sigma")
    rows = [[f"width {phase}", summary] for phase, summary in widths.items()]
    rows += [[f"gap {boundary}", summary] for boundary, summary in gaps.items()]
    cells = [header] + [(name, str(item.count), f"{item.mean:.2f}", f"{item.sigma:.3f}", f"{item.least:.2f}",
                         f"{item.greatest:.2f}", f"{item.low:.2f}", f"{item.high:.2f}") for name, item in rows]
    sizes = [max(len(row[column]) for row in cells) for column in range(len(header))]

    def line(row):
        return "| " + " | ".join(text.ljust(size) for text, size in zip(row, sizes)) + " |"

    count = next(iter(widths.values())).count
    lines = [f"## {corner}", "", f"Widths and gaps of {count} samples at {corner}.", "", line(cells[0]),
             "|" + "|".join("-" * (size + 2) for size in sizes) + "|"]
    lines += [line(row) for row in cells[1:]]
    lines += ["", goal_line(corner, widths, gaps, limits), ""]
    return "\n".join(lines)


def report(folder, corners, samples, limits):
    """The whole table, read from the phase bench's runs in folder."""
    parts = ["# Phase bench mismatch samples", "",
             f"Runs in {folder}, {samples} fixed-seed samples a corner. "
             f"The goal holds each width's mean - {SIGMAS} sigma at or above {limits.width_min:g} ps and "
             f"its mean + {SIGMAS} sigma at or below {limits.width_max:g} ps, and each gap's mean - {SIGMAS} sigma "
             f"at or above {limits.gap_min:g} ps.", ""]
    summaries = {corner: summarise_corner(read_corner(folder, corner, samples)) for corner in corners}
    for corner, (widths, gaps) in summaries.items():
        parts.append(corner_table(corner, widths, gaps, limits))
    return "\n".join(parts)


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="montecarlo.py", description="Phase width and gap statistics.")
    parser.add_argument("folder", help="the phase bench's run folders, CORNER_sample_N/run.log")
    parser.add_argument("--corners", required=True, help="corners, with commas between them")
    parser.add_argument("--samples", type=int, required=True, help="samples expected at each corner")
    parser.add_argument("--limits", default=LIMITS, help="limits file with the phase mismatch rows")
    parser.add_argument("--table", help="markdown file to write")
    args = parser.parse_args(argv)

    corners = [corner for corner in args.corners.split(",") if corner]
    try:
        if not corners:
            raise MonteCarloError("no corner given")
        if args.samples < 2:
            raise MonteCarloError(f"{args.samples} samples give no sigma")
        text = report(args.folder, corners, args.samples, read_limits(args.limits))
    except MonteCarloError as error:
        print(f"montecarlo.py: {error}", file=sys.stderr)
        return 1

    if args.table:
        with open(args.table, "w") as handle:
            handle.write(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
