#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# filter.py : trimmed filter on transistors against the model
# -----------------------------------------------------------------------------

import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "model"))

import busnip_model  # noqa: E402
import inputs as block_inputs  # noqa: E402
import tone  # noqa: E402

UNTRIMMED_CODE = 8


class BenchError(Exception):
    pass


# -----------------------------------------------------------------------------
# Transistor runs
# -----------------------------------------------------------------------------

def write_deck(folder, code, control):
    lines = [
        f"BUSNIP filter tones at TRIM = {code}",
        f'.include "{os.environ["SIGNOFF_HEADER"]}"',
        f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
        f'.include "{ROOT}/ip/busnip.spice"',
        f'.include "{HERE}/surroundings.spice"',
        f'.include "{HERE}/plates.spice"',
        # twice the default truncation tolerance, as in the tone decks
        ".options trtol=14",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"alterparam code = {code}",
        "reset",
        f'.include "{HERE}/{control}"',
        ".endc",
        ".end",
    ]
    path = os.path.join(folder, "deck.cir")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def simulate(folder, code, control):
    os.makedirs(folder, exist_ok=True)
    try:
        block_inputs.run_deck(write_deck(folder, code, control))
    except block_inputs.InputsError as error:
        raise BenchError(f"ngspice at TRIM = {code}: {error}")


def transistor_figures(folder, code, control, bench):
    simulate(folder, code, control)
    try:
        return dict(tone.figures(bench, folder))
    except tone.ToneError as error:
        raise BenchError(f"{bench} tones at TRIM = {code}: {error}")


# -----------------------------------------------------------------------------
# Model and trim
# -----------------------------------------------------------------------------

def write_gains(path, rows):
    with open(path, "w") as handle:
        handle.write("code,freq_hz,gain_db\n")
        for code, freq, gain in rows:
            handle.write(f"{code},{freq:.6f},{gain:.6f}\n")


def trim_code(path):
    """The production trim, run as it runs on the tester."""
    done = subprocess.run([sys.executable, os.path.join(ROOT, "model", "trim.py"), path],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"trim.py: {done.stderr.strip()}")
    found = re.fullmatch(r"code = (\d+)", done.stdout.strip())
    if not found:
        raise BenchError(f"trim.py printed '{done.stdout.strip()}', not 'code = N'")
    return int(found.group(1))


def model_width(inputs, code):
    """Width of the model's response by the transistors' own fit over the passband tones."""
    offsets = tone.PASSBAND_OFFSETS
    gains = [abs(busnip_model.gain(inputs, code, inputs.fs_hz + offset)) for offset in offsets]
    try:
        return tone.bandwidth(offsets, gains)
    except tone.ToneError as error:
        raise BenchError(f"model at TRIM = {code}: {error}")


def error_pct(model_hz, transistors_mhz):
    """|model - transistors| / transistors, in percent."""
    return abs(model_hz / 1e6 - transistors_mhz) / transistors_mhz * 100.0


# -----------------------------------------------------------------------------
# Entry
# -----------------------------------------------------------------------------

def sweep_code(text):
    """The code of a sweep point; signoff passes a parameter such as 8.0."""
    try:
        value = float(text)
    except ValueError:
        return None
    return int(value) if value.is_integer() and int(value) in busnip_model.CODES else None


def sweep(folder, inputs, code):
    """One code on transistors against the model, for the datasheet's sweep."""
    measured = transistor_figures(os.path.join(folder, f"code{code}"), code, "filter_short.ctl", "width")
    modelled = model_width(inputs, code)
    print(f"code = {code}")
    print(f"bw_mhz = {measured['bw_mhz']:.4f}")
    print(f"bw_model_mhz = {modelled / 1e6:.4f}")
    print(f"bw_model_error_pct = {error_pct(modelled, measured['bw_mhz']):.4f}")
    print(f"vx_offset_mv = {measured['vx_offset_mv']:.4f}")


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("filter.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    if len(argv) not in (1, 3) or len(argv) == 3 and (argv[1] != "--code" or sweep_code(argv[2]) is None):
        print("usage: filter.py [--code N], N a whole number 0 to 15", file=sys.stderr)
        return 2

    figures = []
    try:
        path = os.path.join(folder, "inputs.json")
        block_inputs.measure(path, figures)
        inputs = busnip_model.load_inputs(path)
        if len(argv) == 3:
            sweep(folder, inputs, sweep_code(argv[2]))
            return 0
        gains = os.path.join(folder, "gains.csv")
        write_gains(gains, busnip_model.trim_gains(inputs))
        code = trim_code(gains)
        modelled = model_width(inputs, code)
    except (BenchError, block_inputs.InputsError, busnip_model.ModelError, OSError) as error:
        print(f"filter.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"filter: block {name} {value:.6g}", file=sys.stderr)

    try:
        trimmed = transistor_figures(os.path.join(folder, "trimmed"), code, "filter_tones.ctl", "filter")
        if code == UNTRIMMED_CODE:
            untrimmed = trimmed
        else:
            untrimmed = transistor_figures(os.path.join(folder, "untrimmed"), UNTRIMMED_CODE,
                                           "filter_short.ctl", "width")
    except BenchError as error:
        print(f"filter.py: {error}", file=sys.stderr)
        return 1

    print(f"code = {code}")
    print(f"il_db = {trimmed['il_db']:.4f}")
    print(f"rej_db = {trimmed['rej_db']:.4f}")
    print(f"bw_mhz = {trimmed['bw_mhz']:.4f}")
    print(f"bw_untrimmed_mhz = {untrimmed['bw_mhz']:.4f}")
    print(f"bw_model_mhz = {modelled / 1e6:.4f}")
    print(f"bw_model_error_pct = {error_pct(modelled, trimmed['bw_mhz']):.4f}")
    print(f"vx_offset_mv = {trimmed['vx_offset_mv']:.4f}")
    print(f"vx_offset_mv = {untrimmed['vx_offset_mv']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
