#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# inputs.py : model inputs from block simulations at one corner
# -----------------------------------------------------------------------------

import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import busnip_model  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

FS_HZ       = 1e9
PATHS       = 4
SOURCE_OHM  = 50.0
LOAD_F      = 100e-15
CODES       = tuple(range(16))
BANK_HZ     = 30e6
SHUNT_HZ    = 1e6
SHUNT_CODE  = 8

# clocked runs, as saved by benches/conductance.spice
GRID_S      = 1e-12
FOLD_START  = 2.5e-9
FOLD_COUNT  = 2

# The two periods of a run must agree, and what the edges leave below zero
# must stay small, or the figure is not a conductance.
SETTLED     = 0.02
UNDERSHOOT  = 0.05
VX_DC_MATCH = 1e-3

WAVE_COLUMNS = ("time", "v(vx)", "v(xbusnip.xcore.bank1)",
                "i(vfb1)", "i(vfb2)", "i(vfb3)", "i(vfb4)")

LOG_FAILURES = (
    re.compile(r"^\s*error", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"meas\w*\b.*\bfail", re.IGNORECASE),
    re.compile(r"ic on non-existent node", re.IGNORECASE),
)


class InputsError(ValueError):
    pass


# -----------------------------------------------------------------------------
# Readers
# -----------------------------------------------------------------------------

def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise InputsError(f"cannot read {path}: {error.strerror}")


def finite(text, path, what):
    try:
        value = float(text)
    except ValueError:
        raise InputsError(f"{path}: {what} '{text}' is not a number")
    if not math.isfinite(value):
        raise InputsError(f"{path}: {what} is {text}")
    return value


def check_log(text, path):
    for line_number, line in enumerate(text.splitlines(), 1):
        for pattern in LOG_FAILURES:
            if pattern.search(line):
                raise InputsError(f"{path} line {line_number}: {line.strip()}")


def read_value(text, name, path):
    values = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise InputsError(f"{path}: expected one '{name} = ' line, found {len(values)}")
    return finite(values[0], path, name)


def read_admittances(text, path):
    """Lines 'admittance KIND CODE FREQ RE IM' as {(kind, code, freq): complex}."""
    table = {}
    for line_number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0] != "admittance":
            continue
        where = f"line {line_number}"
        if len(fields) != 6:
            raise InputsError(f"{path} {where}: expected kind, code, frequency, real and imaginary part")
        code = finite(fields[2], path, f"{where} code")
        if code != int(code):
            raise InputsError(f"{path} {where}: code {fields[2]} is not an integer")
        freq = finite(fields[3], path, f"{where} frequency")
        key = (fields[1], int(code), freq)
        if key in table:
            raise InputsError(f"{path} {where}: {fields[1]} at code {int(code)} and {freq:g} Hz is repeated")
        table[key] = complex(finite(fields[4], path, f"{where} real part"),
                             finite(fields[5], path, f"{where} imaginary part"))
    return table


def lookup(table, kind, code, freq, path):
    if (kind, code, freq) not in table:
        raise InputsError(f"{path}: no admittance of {kind} at code {code} and {freq:g} Hz")
    return table[(kind, code, freq)]


def read_waveform(path, columns=WAVE_COLUMNS):
    """wrdata output with one time column and vector names, as {name: array}."""
    lines = read_text(path).splitlines()
    if not lines:
        raise InputsError(f"{path}: empty")
    names = tuple(lines[0].split())
    if names != tuple(columns):
        raise InputsError(f"{path}: columns {' '.join(names)}, expected {' '.join(columns)}")

    rows = []
    for line_number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(columns):
            raise InputsError(f"{path} line {line_number}: {len(fields)} values for {len(columns)} columns")
        rows.append([finite(field, path, f"line {line_number} value") for field in fields])
    if len(rows) < 2:
        raise InputsError(f"{path}: fewer than two rows")

    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0.0):
        raise InputsError(f"{path}: time does not rise")
    return {name: data[:, index] for index, name in enumerate(columns)}


# -----------------------------------------------------------------------------
# Conductance
# -----------------------------------------------------------------------------

def fold(time, values, start, period, count, step, path):
    """Resample onto a uniform grid from start, as count whole periods of one row each."""
    samples = round(period / step)
    if abs(samples * step - period) > 1e-6 * period:
        raise InputsError(f"{path}: a period of {period:g} s is not a whole number of {step:g} s steps")
    grid = start + step * np.arange(samples * count)
    if time[0] > grid[0] or time[-1] < grid[-1]:
        raise InputsError(f"{path}: covers {time[0]:g} to {time[-1]:g} s, not {grid[0]:g} to {grid[-1]:g} s")
    return np.interp(grid, time, values).reshape(count, samples)


def step_voltage(wave, path):
    """Bank less VX, which must hold one level through the run."""
    step = wave["v(xbusnip.xcore.bank1)"] - wave["v(vx)"]
    level = step.mean()
    if level == 0.0 or np.max(np.abs(step - level)) > 1e-3 * abs(level):
        raise InputsError(f"{path}: the bank does not sit at a steady step from VX")
    return level


def path_conductances(plus, minus, plus_path, minus_path, start=FOLD_START,
                      count=FOLD_COUNT, period=1.0 / FS_HZ, step=GRID_S):
    """One period of each path's conductance from the runs at +step and -step.

    Returns an array of shape (paths, samples). The current into each bank
    node from its source is -i(vfbK), and it flows through the path to VX.
    """
    delta = step_voltage(plus, plus_path) - step_voltage(minus, minus_path)
    if delta <= 0.0:
        raise InputsError(f"{plus_path}: its step is not above that of {minus_path}")

    result = []
    for index in range(PATHS):
        column = f"i(vfb{index + 1})"
        into_plus = fold(plus["time"], -plus[column], start, period, count, step, plus_path)
        into_minus = fold(minus["time"], -minus[column], start, period, count, step, minus_path)
        periods = (into_plus - into_minus) / delta
        siemens = periods.mean(axis=0)

        peak = siemens.max()
        if peak <= 0.0:
            raise InputsError(f"{plus_path}: path {index + 1} never conducts")
        drift = np.max(np.abs(periods - siemens))
        if drift > SETTLED * peak:
            raise InputsError(f"{plus_path}: path {index + 1} changes by {drift / peak:.1%} of its peak "
                              f"from one period to the next")
        if siemens.min() < -UNDERSHOOT * peak:
            raise InputsError(f"{plus_path}: path {index + 1} reads {siemens.min() / peak:.1%} of its peak")
        result.append(siemens)
    return np.array(result)


def centre(siemens):
    """Circular centroid of a periodic window, in samples."""
    count = siemens.size
    angle = np.angle(np.sum(siemens * np.exp(2j * math.pi * np.arange(count) / count)))
    return (angle / (2.0 * math.pi) * count) % count


def aligned_mean(conductances):
    """Mean of the paths, each rolled by whole quarter periods onto the first.

    Every path must fall in its own quarter, in any order.
    """
    paths, count = conductances.shape
    if count % paths:
        raise InputsError(f"{count} samples do not split into {paths} equal phases")
    quarter = count // paths
    first = centre(conductances[0])
    slots = []
    for siemens in conductances:
        offset = (centre(siemens) - first) % count
        slots.append(round(offset / quarter) % paths)
    if sorted(slots) != list(range(paths)):
        raise InputsError(f"the paths conduct in quarters {slots}, not one each")
    rolled = [np.roll(siemens, -slot * quarter) for siemens, slot in zip(conductances, slots)]
    return np.mean(rolled, axis=0)


def half_edges(siemens):
    """Peak index, peak, and the two crossings of half peak in samples from it."""
    try:
        return busnip_model.half_edges(siemens)
    except busnip_model.ModelError as error:
        raise InputsError(str(error))


def window(siemens, step):
    """Peak and width at half peak of a periodic conduction window."""
    _, peak, left, right = half_edges(siemens)
    return peak, (right - left) * step


def middle_mean(siemens):
    """Mean conductance over the middle half of the window at half peak."""
    peak_index, _, left, right = half_edges(siemens)
    middle = peak_index + (left + right) / 2.0
    reach = (right - left) / 4.0
    samples = np.arange(math.ceil(middle - reach), math.floor(middle + reach) + 1)
    return siemens[samples % siemens.size].mean()


# -----------------------------------------------------------------------------
# Admittances
# -----------------------------------------------------------------------------

def bank_entry(code, low, high, low_hz=BANK_HZ):
    """Capacitance and parallel leakage at low_hz, series resistance at fs."""
    farad = low.imag / (2.0 * math.pi * low_hz)
    if farad <= 0.0:
        raise InputsError(f"bank at code {code} reads {farad:g} F")
    if high == 0:
        raise InputsError(f"bank at code {code} has no admittance at fs")
    series = (1.0 / high).real
    if low.real < 0.0 or series < 0.0:
        raise InputsError(f"bank at code {code} reads {low.real:g} S of leakage and {series:g} ohm in series")
    return {"code": code, "farad": farad, "leak_siemens": low.real, "series_ohm": series}


def shunt(vx_low, vx_high, coupling_low, coupling_high, high_hz=FS_HZ):
    """VX to ground with the coupling capacitor's branch taken out."""
    high = vx_high - coupling_high
    low = vx_low - coupling_low
    return high.imag / (2.0 * math.pi * high_hz), low.real


# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------

def corner_from(environment):
    names = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not environment.get(name)]
    if missing:
        raise InputsError(f"{', '.join(missing)} not set")
    return (environment["SIGNOFF_CORNER"],
            finite(environment["SIGNOFF_VDD"], "environment", "SIGNOFF_VDD"),
            finite(environment["SIGNOFF_TEMP"], "environment", "SIGNOFF_TEMP"))


def centre_label(fs_hz):
    """The centre in MHz as the decks print it into their file names."""
    return f"{fs_hz / 1e6:g}"


def wave_paths(folder, fs_hz):
    label = centre_label(fs_hz)
    return Path(folder) / f"plus{label}.dat", Path(folder) / f"minus{label}.dat"


def grid_step(fs_hz):
    """GRID_S, or the step nearest it that splits the period into equal phases of whole steps."""
    period = 1.0 / fs_hz
    samples = max(round(period / GRID_S / PATHS), 1) * PATHS
    if abs(samples * GRID_S - period) <= 1e-6 * period:
        return GRID_S
    return period / samples


def inputs_from(folder, corner, vdd, temp, figures=None, fs_hz=FS_HZ):
    """The inputs dict at the centre fs_hz from the logs and waveforms that the decks left in folder."""
    folder = Path(folder)
    conductance_log = folder / "conductance.log"
    admittance_log = folder / "admittance.log"
    plus_path, minus_path = wave_paths(folder, fs_hz)

    # bias level
    conductance_text = read_text(conductance_log)
    admittance_text = read_text(admittance_log)
    check_log(conductance_text, conductance_log)
    check_log(admittance_text, admittance_log)
    vx_dc = read_value(admittance_text, "vx_dc_v", admittance_log)
    vx_forced = read_value(conductance_text, "vx_dc_v", conductance_log)
    if abs(vx_dc - vx_forced) > VX_DC_MATCH:
        raise InputsError(f"VX_DC is {vx_dc:g} V in {admittance_log} and {vx_forced:g} V in {conductance_log}")

    # path conductance
    plus = read_waveform(plus_path)
    minus = read_waveform(minus_path)
    step = grid_step(fs_hz)
    paths = path_conductances(plus, minus, plus_path, minus_path, period=1.0 / fs_hz, step=step)
    mean = np.clip(aligned_mean(paths), 0.0, None)
    time = step * np.arange(mean.size)

    # admittances
    table = read_admittances(admittance_text, admittance_log)
    banks = [bank_entry(code,
                        lookup(table, "bank", code, BANK_HZ, admittance_log),
                        lookup(table, "bank", code, fs_hz, admittance_log))
             for code in CODES]
    coupling_low = lookup(table, "coupling", SHUNT_CODE, SHUNT_HZ, admittance_log)
    coupling_high = lookup(table, "coupling", SHUNT_CODE, fs_hz, admittance_log)
    coupling_f = coupling_high.imag / (2.0 * math.pi * fs_hz)
    if coupling_f <= 0.0:
        raise InputsError(f"{admittance_log}: coupling capacitance reads {coupling_f:g} F")
    vx_shunt_f, vx_shunt_s = shunt(lookup(table, "vx", SHUNT_CODE, SHUNT_HZ, admittance_log),
                                   lookup(table, "vx", SHUNT_CODE, fs_hz, admittance_log),
                                   coupling_low, coupling_high, fs_hz)
    if vx_shunt_f < 0.0 or vx_shunt_s < 0.0:
        raise InputsError(f"{admittance_log}: VX reads {vx_shunt_f:g} F and {vx_shunt_s:g} S to ground")

    inputs = {
        "corner": corner, "vdd_v": vdd, "temp_c": temp,
        "fs_hz": fs_hz, "paths": PATHS,
        "source_ohm": SOURCE_OHM,
        "load_f": LOAD_F,
        "coupling_f": coupling_f,
        "vx_shunt_f": vx_shunt_f,
        "vx_shunt_s": vx_shunt_s,
        "vx_dc_v": vx_dc,
        "conductance": {"time_s": time.tolist(), "siemens": mean.tolist()},
        "banks": banks,
    }

    # block figures
    if figures is not None:
        peak, width = window(mean, step)
        figures.append(("ron_ohm", 1.0 / peak))
        figures.append(("ron_mid_ohm", 1.0 / middle_mean(mean)))
        figures.append(("window_ps", width * 1e12))
        for siemens in paths:
            path_peak, path_width = window(siemens, step)
            figures.append(("path_ron_ohm", 1.0 / path_peak))
            figures.append(("path_window_ps", path_width * 1e12))
        figures.append(("vx_dc_v", vx_dc))
        figures.append(("cbank8_pf", banks[8]["farad"] * 1e12))
        figures.append(("cvx_ff", vx_shunt_f * 1e15))
        figures.append(("gvx_us", vx_shunt_s * 1e6))
        figures.append(("cc_pf", coupling_f * 1e12))
    return inputs


# -----------------------------------------------------------------------------
# Simulation
# -----------------------------------------------------------------------------

DECKS = (
    ("conductance", "BUSNIP model inputs: path conductance at CLK2 = 2 fs"),
    ("admittance", "BUSNIP model inputs: bank, coupling and VX admittances"),
)


def write_deck(folder, name, title, header, netlist, centres=(FS_HZ,)):
    """A deck of one block bench, which runs once at each centre, in the order given."""
    path = Path(folder) / f"{name}.cir"
    lines = [
        title,
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT / "ip" / "busnip.spice"}"',
        ".control",
        "set centres = ( " + " ".join(f"{fs_hz:.9g}" for fs_hz in centres) + " )",
        f"let foldstart = {FOLD_START:g}",
        f"let foldcount = {FOLD_COUNT}",
        ".endc",
        f'.include "{ROOT / "benches" / f"{name}.spice"}"',
        ".end",
    ]
    path.write_text("\n".join(lines) + "\n")
    return path


def run_deck(deck):
    """Run a deck in batch in its own folder, its log beside it, and fail on any error in the log."""
    deck = Path(deck)
    log = deck.with_suffix(".log")
    log.unlink(missing_ok=True)
    with open(deck.with_suffix(".out"), "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name, "-o", log.name], cwd=deck.parent,
                                stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise InputsError(f"ngspice exited with {result.returncode} on {deck}, see {log}")
    check_log(read_text(log), log)


def check_centres(centres):
    if not centres:
        raise InputsError("no centre given")
    for fs_hz in centres:
        if not (isinstance(fs_hz, (int, float)) and math.isfinite(fs_hz) and fs_hz > 0.0):
            raise InputsError(f"centre {fs_hz!r} is not a positive frequency")
    labels = [centre_label(fs_hz) for fs_hz in centres]
    if len(set(labels)) != len(labels):
        raise InputsError(f"centres {', '.join(labels)} MHz repeat a file name")
    for fs_hz, label in zip(centres, labels):
        if float(label) * 1e6 != fs_hz:
            raise InputsError(f"centre {fs_hz:.9g} Hz has more digits than a file name of {label} MHz holds")


def measure(out_paths, figures=None):
    """Simulate the blocks at the corner that signoff gives and write the inputs at each centre.

    out_paths maps each centre in Hz to its output file, and the decks run the
    centres in that order. figures, when given, is a list that receives the
    block figures of the first centre as (name, value) pairs in the order they
    are printed. Returns the inputs by centre.
    """
    environment = os.environ
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
               if not environment.get(name)]
    if missing:
        raise InputsError(f"{', '.join(missing)} not set")
    folder = environment["SIGNOFF_DIR"]
    corner, vdd, temp = corner_from(environment)
    centres = list(out_paths)
    check_centres(centres)

    # no output of an earlier run may stand in for this one
    for fs_hz, out_path in out_paths.items():
        Path(out_path).unlink(missing_ok=True)
        for path in wave_paths(folder, fs_hz):
            path.unlink(missing_ok=True)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    for name, title in DECKS:
        run_deck(write_deck(folder, name, title, environment["SIGNOFF_HEADER"],
                            environment["SIGNOFF_NETLIST"], centres))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    collected = [] if figures is None else figures
    results = {}
    for fs_hz in centres:
        results[fs_hz] = inputs_from(folder, corner, vdd, temp, collected if not results else None, fs_hz)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    collected.append(("inputs_cpu_s", cpu))

    for fs_hz, out_path in out_paths.items():
        with open(out_path, "w") as handle:
            json.dump(results[fs_hz], handle, indent=1)
            handle.write("\n")
    return results


def main(argv):
    if len(argv) not in (2, 4) or len(argv) == 4 and argv[2] != "--fs":
        print("usage: inputs.py OUTPUT.json [--fs HZ]", file=sys.stderr)
        return 2
    figures = []
    try:
        fs_hz = finite(argv[3], "command line", "--fs") if len(argv) == 4 else FS_HZ
        measure({fs_hz: argv[1]}, figures)
    except (InputsError, OSError) as error:
        print(f"inputs.py: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
