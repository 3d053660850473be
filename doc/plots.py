#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# plots.py : generates the datasheet's plots from the sweep runs
# -----------------------------------------------------------------------------
# Generator of doc/response.png, doc/lo_phases.png, doc/noise_figure.png,
# doc/linearity.png and doc/trim_centres.png. It reads the runs that `make
# sweeps` leaves under build/datasheet, and the filter bench's runs of the
# sign-off run for the trim over the tuning range, and is run by `make plots`.

import glob
import json
import math
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[:0] = [os.path.join(ROOT, "benches"), os.path.join(ROOT, "model")]

import busnip_model  # noqa: E402
import filter as filter_bench  # noqa: E402
import tone  # noqa: E402

RUNS    = os.path.join(ROOT, "build", "datasheet")
FILTER  = os.path.join(ROOT, "build", "signoff", "busnip", "spec", "filter")
DOC     = os.path.join(ROOT, "doc")
CORNERS = ("tt", "ss_cold", "ff_hot")
CODES   = (0, 8, 15)
SIZE    = (6.4, 3.6)
DPI     = 100


class PlotError(Exception):
    pass


def one(pattern):
    found = sorted(glob.glob(os.path.join(RUNS, pattern)))
    if len(found) != 1:
        raise PlotError(f"expected one run folder {pattern} under {RUNS}, found {len(found)}; run make sweeps")
    return found[0]


def results(folder):
    return tone.measure(tone.read_manifest(os.path.join(folder, "manifest")), folder)


def label(axes, xlabel, ylabel=None, columns=1):
    axes.set_xlabel(xlabel)
    if ylabel:
        axes.set_ylabel(ylabel)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=columns)


def save(figure, name):
    figure.tight_layout()
    figure.savefig(os.path.join(DOC, name), dpi=DPI)
    plt.close(figure)
    print(f"wrote doc/{name}")


# -----------------------------------------------------------------------------
# Response at codes 0, 8 and 15
# -----------------------------------------------------------------------------

def response():
    figure, axes = plt.subplots(figsize=SIZE)
    offsets = np.linspace(-150e6, 150e6, 121)
    for code in CODES:
        folder = one(f"codes/spec/codes/tt_code_{code}*")
        inputs = busnip_model.load_inputs(os.path.join(folder, "inputs.json"))
        fs = inputs.fs_hz
        model = 20 * np.log10(np.abs(busnip_model.gain(inputs, code, fs + offsets)))
        line, = axes.plot(offsets / 1e6, model, label=f"TRIM = {code}, model")

        result = results(os.path.join(folder, f"code{code}"))[0]
        points = [(0.0, abs(tone.demodulated(result, fs)))]
        points += [(item.tone.freq - fs, abs(item.gain)) for item in result.tones
                   if not math.isclose(item.tone.freq, fs, rel_tol=tone.FREQ_MATCH)]
        axes.plot([p[0] / 1e6 for p in points], [20 * math.log10(p[1]) for p in points], "o",
                  color=line.get_color(), label=f"TRIM = {code}, extracted core")
    label(axes, "offset from fs = 1 GHz (MHz)", "|V(VX)| / source EMF (dB)")
    save(figure, "response.png")


# -----------------------------------------------------------------------------
# LO phases at the switch gates
# -----------------------------------------------------------------------------

def lo_phases():
    path = os.path.join(one("ports/spec/ports/tt"), "lo.dat")
    data = np.loadtxt(path, skiprows=1)
    time = data[:, 0]
    keep = (time >= 20e-9) & (time <= 22e-9)
    figure, axes = plt.subplots(figsize=SIZE)
    for path_index in range(4):
        axes.plot((time[keep] - 20e-9) * 1e12, data[keep, 1 + path_index], label=f"LO{path_index + 1}")
    label(axes, "time (ps)", "gate voltage (V)", columns=4)
    save(figure, "lo_phases.png")


# -----------------------------------------------------------------------------
# Noise figure of the model
# -----------------------------------------------------------------------------

def noise_figure():
    figure, axes = plt.subplots(figsize=SIZE)
    offsets = np.linspace(-60e6, 60e6, 25)
    offsets = offsets[np.abs(offsets) > 1e5]
    for corner in CORNERS:
        folder = one(f"model_{corner}/spec/model/{corner}")
        inputs = busnip_model.load_inputs(os.path.join(folder, "inputs.json"))
        values = [busnip_model.nf_db(inputs, 8, offset) for offset in offsets]
        axes.plot(offsets / 1e6, values, label=corner)
    label(axes, "offset from fs = 1 GHz (MHz)", "spot noise figure (dB)")
    save(figure, "noise_figure.png")


# -----------------------------------------------------------------------------
# Compression and blocker curves
# -----------------------------------------------------------------------------

def linearity():
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    for corner in CORNERS:
        _, _, levels, drops = tone.p1db_curve(results(one(f"curves_{corner}/spec/p1db/{corner}_curve*")))
        left.plot(levels, drops, "o-", label=corner)
        _, _, levels, drops = tone.blocker_curve(results(one(f"curves_{corner}/spec/blocker/{corner}_curve*")))
        right.plot(levels, drops, "o-", label=corner)
    for axes in (left, right):
        axes.axhline(1.0, color="grey", linewidth=0.8)
    label(left, "tone at fs (dBm available)", "gain drop at fs (dB)")
    label(right, "blocker at fs + 200 MHz (dBm available)")
    save(figure, "linearity.png")


# -----------------------------------------------------------------------------
# Bandwidth over the tuning range at the trimmed codes
# -----------------------------------------------------------------------------

def trim_run(folder):
    path = os.path.join(folder, "trim.json")
    try:
        with open(path) as handle:
            run = json.load(handle)
    except (OSError, json.JSONDecodeError) as error:
        raise PlotError(f"cannot read {path}: {error}; run the filter bench")
    simulated = [busnip_model.load_inputs(os.path.join(folder, name)) for name in run["inputs"].values()]
    codes = {float(centre): code for centre, code in run["codes"].items()}
    measured = {float(centre): width for centre, width in run["bw_mhz"].items()}
    return simulated, codes, measured


def trim_centres(folders):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        simulated, codes, measured = trim_run(folders.get(corner, os.path.join(FILTER, corner)))
        centres = sorted(codes)
        grid = np.linspace(centres[0], centres[-1], 29)

        # each code over its own span, joined at the midpoints where the applied code changes
        spans = [(centre, max(centres[0], (low + centre) / 2), min(centres[-1], (centre + high) / 2))
                 for low, centre, high in zip([centres[0]] + centres[:-1], centres, centres[1:] + [centres[-1]])]
        colour = None
        for centre, begin, end in spans:
            points = [begin] + [fs for fs in grid if begin < fs < end] + [end]
            widths = [filter_bench.model_width(busnip_model.at_centre(simulated, fs), codes[centre]) / 1e6
                      for fs in points]
            line, = axes.plot(np.array(points) / 1e9, widths, color=colour,
                              label=f"{corner}, model" if colour is None else None)
            colour = line.get_color()
        for centre, width in sorted(measured.items()):
            axes.plot(centre / 1e9, width, "o", color=colour,
                      label=f"{corner}, extracted leaves" if centre == min(measured) else None)
    for limit in (54.0, 66.0):
        axes.axhline(limit, color="grey", linewidth=0.8)
    axes.set_ylim(52.0, 70.0)
    label(axes, "centre fs (GHz)", "-3 dB bandwidth (MHz)", columns=3)
    save(figure, "trim_centres.png")


def main(argv):
    folders, names = {}, []
    for word in argv[1:]:
        corner, _, folder = word.partition("=")
        if folder and corner in CORNERS:
            folders[corner] = folder
        else:
            names.append(word)
    plots = {"response": response, "lo_phases": lo_phases, "noise_figure": noise_figure,
             "linearity": linearity, "trim_centres": lambda: trim_centres(folders)}
    unknown = [name for name in names if name not in plots]
    if unknown:
        print(f"usage: plots.py [PLOT ...] [CORNER=FILTER_RUN ...], PLOT one of {', '.join(plots)}",
              file=sys.stderr)
        return 2
    try:
        for name in names or plots:
            plots[name]()
    except (PlotError, tone.ToneError, busnip_model.ModelError, filter_bench.BenchError, KeyError,
            OSError) as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
