#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# tone.py : tone gains from ngspice waveforms
# -----------------------------------------------------------------------------

import math
import os
import sys
from dataclasses import dataclass, field

import numpy as np

SOURCE_OHMS       = 50.0
DEMOD_PHASES      = (0.0, 120.0, 240.0)
PASSBAND_OFFSETS  = (-30e6, -10e6, 0.0, 10e6, 30e6)
PEAK_OFFSETS      = (-10e6, 0.0, 10e6)
REJECT_OFFSET     = 200e6
SELECT_OFFSET     = 200e6
COMPRESSION_DB    = 1.0
POINTS_PER_PERIOD = 20
FREQ_MATCH        = 1e-9


class ToneError(Exception):
    pass


# -----------------------------------------------------------------------------
# Manifest
# -----------------------------------------------------------------------------

@dataclass
class Tone:
    freq: float
    amp: float
    phase: float


@dataclass
class Run:
    file: str
    ref: str | None
    tones: list
    start: float
    stop: float


@dataclass
class Group:
    fs: float
    start: float = math.nan
    stop: float = math.nan
    runs: dict = field(default_factory=dict)


def number(text, what, line_number):
    try:
        value = float(text)
    except ValueError:
        raise ToneError(f"manifest line {line_number}: {what} '{text}' is not a number")
    if not math.isfinite(value):
        raise ToneError(f"manifest line {line_number}: {what} is {text}")
    return value


def whole_periods(freq, span):
    cycles = freq * span
    return abs(cycles - round(cycles)) < 1e-3 and round(cycles) >= 1


def read_manifest(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ToneError(f"cannot read manifest {path}: {error.strerror}")

    groups = []
    files = set()
    for line_number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        key = words[0]

        if key == "fs":
            if len(words) != 2:
                raise ToneError(f"manifest line {line_number}: expected 'fs HZ'")
            fs = number(words[1], "fs", line_number)
            if fs <= 0:
                raise ToneError(f"manifest line {line_number}: fs must be positive")
            groups.append(Group(fs))

        # A window holds for the runs below it, so that a run started near its steady state can
        # be measured earlier than one started cold.
        elif key == "window":
            if not groups:
                raise ToneError(f"manifest line {line_number}: window before fs")
            if len(words) != 3:
                raise ToneError(f"manifest line {line_number}: expected 'window START STOP'")
            group = groups[-1]
            group.start = number(words[1], "window start", line_number)
            group.stop = number(words[2], "window stop", line_number)
            if group.start < 0 or group.stop <= group.start:
                raise ToneError(f"manifest line {line_number}: window must satisfy 0 <= start < stop")
            if not whole_periods(group.fs, group.stop - group.start):
                raise ToneError(f"manifest line {line_number}: window holds no whole number of fs periods")

        elif key == "run":
            if not groups or math.isnan(groups[-1].start):
                raise ToneError(f"manifest line {line_number}: run before fs and window")
            if len(words) < 3 or (len(words) - 3) % 3:
                raise ToneError(f"manifest line {line_number}: expected 'run FILE REF [FREQ AMP PHASE]...'")
            group = groups[-1]
            file, ref = words[1], words[2]
            if file in files:
                raise ToneError(f"manifest line {line_number}: run {file} is listed twice")
            files.add(file)

            tones = []
            for index in range(3, len(words), 3):
                tone = Tone(number(words[index], "frequency", line_number),
                            number(words[index + 1], "amplitude", line_number),
                            number(words[index + 2], "phase", line_number))
                if tone.freq <= 0 or tone.amp <= 0:
                    raise ToneError(f"manifest line {line_number}: tone needs positive frequency and amplitude")
                if not whole_periods(tone.freq, group.stop - group.start):
                    raise ToneError(f"manifest line {line_number}: window holds no whole number of "
                                    f"periods at {tone.freq:g} Hz")
                tones.append(tone)
            freqs = sorted(tone.freq for tone in tones)
            if any(math.isclose(a, b, rel_tol=FREQ_MATCH) for a, b in zip(freqs, freqs[1:])):
                raise ToneError(f"manifest line {line_number}: two tones share one frequency")

            if ref == "-":
                if tones:
                    raise ToneError(f"manifest line {line_number}: a tone run needs a reference run")
                ref = None
            elif ref not in group.runs:
                raise ToneError(f"manifest line {line_number}: reference {ref} is not an earlier run")
            else:
                reference = group.runs[ref]
                for tone in tones:
                    if not whole_periods(tone.freq, reference.stop - reference.start):
                        raise ToneError(f"manifest line {line_number}: window of reference {ref} holds no "
                                        f"whole number of periods at {tone.freq:g} Hz")
            group.runs[file] = Run(file, ref, tones, group.start, group.stop)

        else:
            raise ToneError(f"manifest line {line_number}: unknown key '{key}'")

    if not groups or not any(group.runs for group in groups):
        raise ToneError(f"manifest {path} lists no runs")
    for group in groups:
        if not group.runs:
            raise ToneError(f"manifest group at fs {group.fs:g} Hz lists no runs")
    return groups


# -----------------------------------------------------------------------------
# Waveforms
# -----------------------------------------------------------------------------

@dataclass
class Wave:
    time: np.ndarray
    vx: np.ndarray
    vref: np.ndarray


def read_wave(path):
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ToneError(f"cannot read waveform {path}: {error.strerror}")

    names = [name.lower() for name in header]
    for needed in ("time", "v(vx)", "v(vref)"):
        if needed not in names:
            raise ToneError(f"waveform {path}: header has no column {needed}")
    if not rows:
        raise ToneError(f"waveform {path} has no data")
    if any(len(row) != len(names) for row in rows):
        raise ToneError(f"waveform {path}: a row has the wrong number of columns")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise ToneError(f"waveform {path}: a value is not a number")
    if not np.all(np.isfinite(data)):
        raise ToneError(f"waveform {path}: a value is not finite")

    time = data[:, names.index("time")]
    if np.any(np.diff(time) < 0):
        raise ToneError(f"waveform {path}: time runs backwards")
    return Wave(time, data[:, names.index("v(vx)")], data[:, names.index("v(vref)")])


def clip(wave, start, stop, path, max_freq):
    # ngspice may end a hair short of tstop in its last printed digit
    slack = 1e-9 * (stop - start)
    if wave.time[0] > start + slack or wave.time[-1] < stop - slack:
        raise ToneError(f"waveform {path} spans {wave.time[0]:.4g} to {wave.time[-1]:.4g} s, "
                        f"short of the window {start:.4g} to {stop:.4g} s")
    inside = (wave.time > start) & (wave.time < stop)
    time = np.concatenate(([start], wave.time[inside], [stop]))
    if np.max(np.diff(time)) * max_freq * POINTS_PER_PERIOD > 1.0:
        raise ToneError(f"waveform {path}: time step too coarse for {max_freq:g} Hz")
    vx = np.interp(time, wave.time, wave.vx)
    vref = np.interp(time, wave.time, wave.vref)
    return time, vx, vref


def trapezoid(values, time):
    return np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(time))


def phasor(time, values, freq):
    """Complex amplitude X of values = Re(X exp(j w t)) over whole periods, t absolute."""
    span = time[-1] - time[0]
    return 2.0 / span * trapezoid(values * np.exp(-2j * math.pi * freq * time), time)


def source_phasor(tone):
    """A sin(w t + p) is Re(A exp(j (p - 90 deg)) exp(j w t))."""
    return tone.amp * np.exp(1j * math.radians(tone.phase - 90.0))


# -----------------------------------------------------------------------------
# Gains
# -----------------------------------------------------------------------------

@dataclass
class Measured:
    tone: Tone
    run: str
    gain: complex


@dataclass
class Result:
    fs: float
    runs: dict
    tones: list
    offsets: dict


def measure(groups, folder):
    results = []
    for group in groups:
        max_freq = max([group.fs] + [tone.freq for run in group.runs.values() for tone in run.tones])
        windows = {}
        offsets = {}
        for run in group.runs.values():
            path = os.path.join(folder, run.file)
            time, vx, vref = clip(read_wave(path), run.start, run.stop, path, max_freq)
            windows[run.file] = (time, vx)
            offsets[run.file] = (trapezoid(vx, time) - trapezoid(vref, time)) / (run.stop - run.start)

        tones = []
        for run in group.runs.values():
            for tone in run.tones:
                time, vx = windows[run.file]
                ref_time, ref_vx = windows[run.ref]
                signal = phasor(time, vx, tone.freq) - phasor(ref_time, ref_vx, tone.freq)
                tones.append(Measured(tone, run.file, signal / source_phasor(tone)))
        results.append(Result(group.fs, group.runs, tones, offsets))
    return results


def at(result, freq):
    return [item for item in result.tones if math.isclose(item.tone.freq, freq, rel_tol=FREQ_MATCH)]


def demodulated(result, freq):
    """Mean of V/S over start phases 0, 120 and 240 deg, which cancels feedthrough and image."""
    items = at(result, freq)
    phases = sorted(round(item.tone.phase % 360.0, 6) for item in items)
    if phases != list(DEMOD_PHASES):
        raise ToneError(f"tone at {freq:g} Hz must run once at each of 0, 120 and 240 deg, "
                        f"found {phases}")
    amps = {item.tone.amp for item in items}
    if len(amps) != 1:
        raise ToneError(f"tone at {freq:g} Hz changes amplitude between its start phases")
    return complex(np.mean([item.gain for item in items]))


def single(result, freq):
    items = at(result, freq)
    if len(items) != 1:
        raise ToneError(f"tone at {freq:g} Hz must appear in exactly one run, found {len(items)}")
    return items[0].gain


def db(ratio):
    if not ratio > 0 or not math.isfinite(ratio):
        raise ToneError(f"gain ratio {ratio} has no finite dB value")
    return 20.0 * math.log10(ratio)


def dbm(amp):
    return 10.0 * math.log10(amp * amp / (8.0 * SOURCE_OHMS) / 1e-3)


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def bandwidth(offsets, gains):
    """-3 dB width of a parabola fitted to 1/G^2, exact for a first-order resonance."""
    x = np.asarray(offsets, dtype=float) / 1e6
    y = 1.0 / np.abs(np.asarray(gains)) ** 2
    c, b, a = np.polyfit(x, y, 2)
    if not c > 0:
        raise ToneError("fit of 1/G^2 has no minimum")
    floor = a - b * b / (4.0 * c)
    if not floor > 0:
        raise ToneError("fit of 1/G^2 has a minimum at or below zero")
    return 2.0 * math.sqrt(floor / c) * 1e6


def crossing(levels_dbm, drops_db, what):
    """Level at which the gain first falls COMPRESSION_DB below the smallest level's."""
    for index in range(1, len(levels_dbm)):
        if drops_db[index] >= COMPRESSION_DB:
            low, high = drops_db[index - 1], drops_db[index]
            share = (COMPRESSION_DB - low) / (high - low)
            return levels_dbm[index - 1] + share * (levels_dbm[index] - levels_dbm[index - 1])
    raise ToneError(f"{what} sweep ends at {levels_dbm[-1]:.2f} dBm with {drops_db[-1]:.3f} dB "
                    f"of gain drop, short of {COMPRESSION_DB:g} dB")


def quiet_runs(result):
    return [name for name, run in result.runs.items() if run.ref is None]


def worst_offset(result, runs):
    return max(abs(result.offsets[run]) for run in runs) * 1e3


def only_group(results, bench):
    if len(results) != 1:
        raise ToneError(f"{bench} expects one fs group, found {len(results)}")
    return results[0]


def filter_figures(results):
    result = only_group(results, "filter")
    fs = result.fs
    gains = {0.0: abs(demodulated(result, fs))}
    for offset in PASSBAND_OFFSETS + (REJECT_OFFSET,):
        if offset:
            gains[offset] = abs(single(result, fs + offset))
    for offset, gain in sorted(gains.items()):
        note(f"filter: {(fs + offset) / 1e9:.4f} GHz  gain {db(gain):8.3f} dB")

    peak = max(gains[offset] for offset in PEAK_OFFSETS)
    return [
        ("il_db", -db(gains[0.0])),
        ("rej_db", db(peak / gains[REJECT_OFFSET])),
        ("bw_mhz", bandwidth(PASSBAND_OFFSETS, [gains[o] for o in PASSBAND_OFFSETS]) / 1e6),
        ("vx_offset_mv", worst_offset(result, result.offsets)),
    ]


def width_figures(results):
    """-3 dB width from the tone at fs and every single offset tone of the group."""
    result = only_group(results, "width")
    fs = result.fs
    gains = {0.0: abs(demodulated(result, fs))}
    for item in result.tones:
        offset = item.tone.freq - fs
        if not math.isclose(item.tone.freq, fs, rel_tol=FREQ_MATCH):
            gains[offset] = abs(single(result, item.tone.freq))
    if len(gains) < 3:
        raise ToneError(f"width needs fs and at least two offset tones, found {len(gains) - 1}")
    if min(gains) >= 0 or max(gains) <= 0:
        raise ToneError("width needs offset tones on both sides of fs")
    for offset, gain in sorted(gains.items()):
        note(f"width: {(fs + offset) / 1e9:.5f} GHz  gain {db(gain):8.3f} dB")

    offsets = sorted(gains)
    return [
        ("bw_mhz", bandwidth(offsets, [gains[o] for o in offsets]) / 1e6),
        ("vx_offset_mv", worst_offset(result, result.offsets)),
    ]


def tune_figures(results):
    figures = []
    for result in results:
        fs = result.fs
        centre = abs(demodulated(result, fs))
        upper = abs(single(result, fs + SELECT_OFFSET))
        note(f"tune: fs {fs / 1e9:.3f} GHz  gain {db(centre):8.3f} dB  "
             f"at fs + 200 MHz {db(upper):8.3f} dB")
        figures.append(("sel_db", db(centre / upper)))
        figures.append(("il_db", -db(centre)))
    offsets = max(worst_offset(result, result.offsets) for result in results)
    figures.append(("vx_offset_mv", offsets))
    return figures


def same_phase(items, what):
    phases = {round(item.tone.phase % 360.0, 6) for item in items}
    # The image that path mismatch folds onto fs depends on the start phase, so every level
    # keeps one phase and the image cancels in the gain ratio.
    if len(phases) != 1:
        raise ToneError(f"{what} tones at fs must share one start phase")


def p1db_curve(results):
    """Input levels in dBm and the gain drop at each against the smallest level."""
    result = only_group(results, "p1db")
    items = at(result, result.fs)
    if len(items) < 3:
        raise ToneError(f"p1db needs at least 3 levels at fs, found {len(items)}")
    same_phase(items, "p1db")
    items.sort(key=lambda item: item.tone.amp)
    amps = [item.tone.amp for item in items]
    if any(math.isclose(a, b) for a, b in zip(amps, amps[1:])):
        raise ToneError("p1db repeats a level")
    for item in items:
        if len(result.runs[item.run].tones) != 1:
            raise ToneError(f"p1db run {item.run} carries more than the tone at fs")

    levels = [dbm(amp) for amp in amps]
    small = abs(items[0].gain)
    drops = [db(small / abs(item.gain)) for item in items]
    return result, items, levels, drops


def p1db_figures(results):
    result, items, levels, drops = p1db_curve(results)
    for level, drop in zip(levels, drops):
        note(f"p1db: {level:7.2f} dBm  drop {drop:7.3f} dB")

    quiet = quiet_runs(result)
    return [
        ("p1db_dbm", crossing(levels, drops, "p1db")),
        ("vx_offset_mv", worst_offset(result, quiet + [items[0].run])),
    ]


def blocker_curve(results):
    """Blocker levels in dBm and the drop of the gain at fs at each, and the run of fs alone."""
    result = only_group(results, "blocker")
    fs = result.fs
    items = at(result, fs)
    same_phase(items, "blocker")
    alone = [item for item in items if len(result.runs[item.run].tones) == 1]
    if len(alone) != 1:
        raise ToneError(f"blocker needs one run with the tone at fs alone, found {len(alone)}")
    small = abs(alone[0].gain)

    sweep = []
    for item in items:
        tones = result.runs[item.run].tones
        if len(tones) == 1:
            continue
        others = [tone for tone in tones if tone is not item.tone]
        if len(others) != 1:
            raise ToneError(f"blocker run {item.run} must carry one blocker beside the tone at fs")
        blocker = others[0]
        reference = result.runs[item.run].ref
        if result.runs[reference].tones != [blocker]:
            raise ToneError(f"blocker run {item.run} must subtract the run of its blocker alone")
        if not math.isclose(item.tone.amp, alone[0].tone.amp):
            raise ToneError(f"blocker run {item.run} changes the level of the tone at fs")
        sweep.append((blocker, abs(item.gain)))
    if len(sweep) < 2:
        raise ToneError(f"blocker needs at least 2 blocker levels, found {len(sweep)}")
    freqs = {blocker.freq for blocker, _ in sweep}
    if len(freqs) != 1:
        raise ToneError("blocker frequency changes across the sweep")

    sweep.sort(key=lambda pair: pair[0].amp)
    levels = [dbm(blocker.amp) for blocker, _ in sweep]
    if any(math.isclose(a, b) for a, b in zip(levels, levels[1:])):
        raise ToneError("blocker repeats a level")
    drops = [db(small / gain) for _, gain in sweep]
    return result, alone[0], levels, drops


def blocker_figures(results):
    result, alone, levels, drops = blocker_curve(results)
    for level, drop in zip(levels, drops):
        note(f"blocker: {level:7.2f} dBm  drop {drop:7.3f} dB")

    # The crossing search starts from the unblocked gain, so a sweep that starts desensitised fails.
    levels = [-math.inf] + levels
    drops = [0.0] + drops
    if drops[1] >= COMPRESSION_DB:
        raise ToneError(f"blocker sweep starts at {levels[1]:.2f} dBm already {drops[1]:.3f} dB down")

    quiet = quiet_runs(result)
    return [
        ("b1db_dbm", crossing(levels, drops, "blocker")),
        ("vx_offset_mv", worst_offset(result, quiet + [alone.run])),
    ]


# -----------------------------------------------------------------------------
# Entry
# -----------------------------------------------------------------------------

BENCHES = {
    "filter": filter_figures,
    "width": width_figures,
    "tune": tune_figures,
    "p1db": p1db_figures,
    "blocker": blocker_figures,
}


def note(text):
    print(text, file=sys.stderr)


def figures(bench, folder):
    if bench not in BENCHES:
        raise ToneError(f"unknown bench '{bench}', expected one of {', '.join(BENCHES)}")
    groups = read_manifest(os.path.join(folder, "manifest"))
    results = measure(groups, folder)
    values = BENCHES[bench](results)
    for name, value in values:
        if not math.isfinite(value):
            raise ToneError(f"{name} is not finite")
    return values


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: tone.py BENCH [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("tone.py: error: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        values = figures(argv[1], folder)
    except ToneError as error:
        print(f"tone.py: error: {error}", file=sys.stderr)
        return 1
    for name, value in values:
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
