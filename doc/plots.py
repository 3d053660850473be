#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# plots.py : generates the datasheet's plots from the sweep runs
# -----------------------------------------------------------------------------
# Generator of doc/response.png, doc/lo_phases.png, doc/noise_figure.png and
# doc/linearity.png. It reads the runs that `make sweeps` leaves under
# build/datasheet and is run by `make plots`.

import glob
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
import tone  # noqa: E402

RUNS    = os.path.join(ROOT, "build", "datasheet")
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


def main():
    try:
        response()
        lo_phases()
        noise_figure()
        linearity()
    except (PlotError, tone.ToneError, busnip_model.ModelError, OSError) as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
