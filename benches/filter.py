#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# filter.py : trimmed filter on transistors against the model
# -----------------------------------------------------------------------------

import json
import os
import re
import resource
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
FS_HZ          = block_inputs.FS_HZ
LOW_HZ         = 0.3e9
MID_HZ         = 0.65e9
CENTRES_HZ     = (FS_HZ, LOW_HZ, MID_HZ)
LOW_OFFSETS    = (-30e6, 0.0, 30e6)


class BenchError(Exception):
    pass


# -----------------------------------------------------------------------------
# Transistor runs
# -----------------------------------------------------------------------------

def write_deck(folder, code, control, fs_hz=FS_HZ):
    lines = [
        f"BUSNIP filter tones at TRIM = {code}, fs = {fs_hz / 1e9:g} GHz",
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
        *([] if fs_hz == FS_HZ else [f"alterparam fs = {fs_hz:.9g}"]),
        "reset",
        f'.include "{HERE}/{control}"',
        ".endc",
        ".end",
    ]
    path = os.path.join(folder, "deck.cir")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def simulate(folder, code, control, fs_hz):
    os.makedirs(folder, exist_ok=True)
    try:
        block_inputs.run_deck(write_deck(folder, code, control, fs_hz))
    except block_inputs.InputsError as error:
        raise BenchError(f"ngspice at TRIM = {code}: {error}")


def transistor_figures(folder, code, control, bench, fs_hz=FS_HZ):
    simulate(folder, code, control, fs_hz)
    try:
        return dict(tone.figures(bench, folder))
    except tone.ToneError as error:
        raise BenchError(f"{bench} tones at TRIM = {code}: {error}")


# -----------------------------------------------------------------------------
# Model and trim
# -----------------------------------------------------------------------------

def write_gains(path, tables):
    """The model's gains at every centre, in the production trim's file."""
    with open(path, "w") as handle:
        handle.write("centre_hz,code,freq_hz,gain_db\n")
        for centre_hz, rows in tables.items():
            for code, freq, gain in rows:
                handle.write(f"{centre_hz:.1f},{code},{freq:.6f},{gain:.6f}\n")


def trim_codes(path, centres):
    """The production trim, run as it runs on the tester, as {centre_hz: code}."""
    done = subprocess.run([sys.executable, os.path.join(ROOT, "model", "trim.py"), path],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"trim.py: {done.stderr.strip()}")
    codes = {}
    for line in done.stdout.splitlines():
        found = re.fullmatch(r"code = (\d+) at (\S+) MHz", line.strip())
        if not found:
            raise BenchError(f"trim.py printed '{line.strip()}', not 'code = N at F MHz'")
        codes[float(found.group(2)) * 1e6] = int(found.group(1))
    if sorted(codes) != sorted(centres):
        raise BenchError(f"trim.py gave codes at {', '.join(f'{c / 1e6:g}' for c in sorted(codes))} MHz, "
                         f"expected {', '.join(f'{c / 1e6:g}' for c in sorted(centres))}")
    return codes


def model_width(inputs, code, offsets=tone.PASSBAND_OFFSETS):
    """Width of the model's response by the transistors' own fit over the same tones."""
    gains = [abs(busnip_model.gain(inputs, code, inputs.fs_hz + offset)) for offset in offsets]
    try:
        return tone.bandwidth(offsets, gains)
    except tone.ToneError as error:
        raise BenchError(f"model at TRIM = {code}, {inputs.fs_hz / 1e9:g} GHz: {error}")


def between(simulated, codes):
    """The model at the midpoints between trimmed centres, at the code of either side.

    Returns rows (fs_hz, centre_hz, code, width_hz). Either code can apply at
    the midpoint itself, so both are kept.
    """
    centres = sorted(codes)
    rows = []
    for low, high in zip(centres, centres[1:]):
        middle = (low + high) / 2.0
        inputs = busnip_model.at_centre(simulated, middle)
        for centre_hz in (low, high):
            rows.append((middle, centre_hz, codes[centre_hz], model_width(inputs, codes[centre_hz])))
    return rows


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


def inputs_path(folder, fs_hz):
    """inputs.json at 1 GHz, as the sweeps and plots read it, inputs_F.json at F MHz otherwise."""
    name = "inputs.json" if fs_hz == FS_HZ else f"inputs_{block_inputs.centre_label(fs_hz)}.json"
    return os.path.join(folder, name)


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def own_cpu():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("filter.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    if len(argv) not in (1, 3) or len(argv) == 3 and (argv[1] != "--code" or sweep_code(argv[2]) is None):
        print("usage: filter.py [--code N], N a whole number 0 to 15", file=sys.stderr)
        return 2

    figures = []
    cpu = [("start", children_cpu(), own_cpu())]
    try:
        if len(argv) == 3:
            path = inputs_path(folder, FS_HZ)
            block_inputs.measure({FS_HZ: path}, figures)
            sweep(folder, busnip_model.load_inputs(path), sweep_code(argv[2]))
            return 0

        # model inputs at every centre, 1 GHz first
        paths = {fs_hz: inputs_path(folder, fs_hz) for fs_hz in CENTRES_HZ}
        block_inputs.measure(paths, figures)
        cpu.append(("inputs", children_cpu(), own_cpu()))
        simulated = {fs_hz: busnip_model.load_inputs(path) for fs_hz, path in paths.items()}

        # production trim on the model's gains
        gains = os.path.join(folder, "gains.csv")
        write_gains(gains, {fs_hz: busnip_model.trim_gains(simulated[fs_hz]) for fs_hz in sorted(CENTRES_HZ)})
        codes = trim_codes(gains, CENTRES_HZ)
        code, low_code = codes[FS_HZ], codes[LOW_HZ]
        modelled = {fs_hz: model_width(simulated[fs_hz], codes[fs_hz]) for fs_hz in sorted(CENTRES_HZ)}
        low_modelled = model_width(simulated[LOW_HZ], low_code, LOW_OFFSETS)
        middles = between(list(simulated.values()), codes)
        cpu.append(("model", children_cpu(), own_cpu()))
    except (BenchError, block_inputs.InputsError, busnip_model.ModelError, OSError) as error:
        print(f"filter.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"filter: block {name} {value:.6g}", file=sys.stderr)

    try:
        trimmed = transistor_figures(os.path.join(folder, "trimmed"), code, "filter_tones.ctl", "filter")
        cpu.append(("trimmed", children_cpu(), own_cpu()))
        if code == UNTRIMMED_CODE:
            untrimmed = trimmed
        else:
            untrimmed = transistor_figures(os.path.join(folder, "untrimmed"), UNTRIMMED_CODE,
                                           "filter_short.ctl", "width")
        cpu.append(("untrimmed", children_cpu(), own_cpu()))
        low = transistor_figures(os.path.join(folder, "low"), low_code, "filter_low.ctl", "width", LOW_HZ)
        cpu.append(("low", children_cpu(), own_cpu()))
    except BenchError as error:
        print(f"filter.py: {error}", file=sys.stderr)
        return 1

    # trim table, model and transistors
    for fs_hz in sorted(CENTRES_HZ):
        print(f"filter: centre {fs_hz / 1e9:.3f} GHz  code {codes[fs_hz]:2d}  "
              f"model {modelled[fs_hz] / 1e6:.3f} MHz", file=sys.stderr)
    for middle, centre_hz, applied, width in middles:
        print(f"filter: between {middle / 1e9:.3f} GHz  code {applied:2d} of {centre_hz / 1e9:.3f} GHz  "
              f"model {width / 1e6:.3f} MHz", file=sys.stderr)
    for (stage, children, own), (_, children_before, own_before) in zip(cpu[1:], cpu):
        print(f"filter: cpu {stage} {children - children_before + own - own_before:.1f} s", file=sys.stderr)

    with open(os.path.join(folder, "trim.json"), "w") as handle:
        json.dump({
            "corner": simulated[FS_HZ].corner,
            "inputs": {f"{fs_hz:.1f}": os.path.basename(path) for fs_hz, path in paths.items()},
            "codes": {f"{fs_hz:.1f}": codes[fs_hz] for fs_hz in sorted(CENTRES_HZ)},
            "bw_mhz": {f"{FS_HZ:.1f}": trimmed["bw_mhz"], f"{LOW_HZ:.1f}": low["bw_mhz"]},
        }, handle, indent=1)
        handle.write("\n")

    print(f"code = {code}")
    print(f"il_db = {trimmed['il_db']:.4f}")
    print(f"rej_db = {trimmed['rej_db']:.4f}")
    print(f"bw_mhz = {trimmed['bw_mhz']:.4f}")
    print(f"bw_untrimmed_mhz = {untrimmed['bw_mhz']:.4f}")
    print(f"bw_model_mhz = {modelled[FS_HZ] / 1e6:.4f}")
    print(f"bw_model_error_pct = {error_pct(modelled[FS_HZ], trimmed['bw_mhz']):.4f}")
    print(f"vx_offset_mv = {trimmed['vx_offset_mv']:.4f}")
    print(f"vx_offset_mv = {untrimmed['vx_offset_mv']:.4f}")
    print(f"code_300 = {low_code}")
    print(f"code_650 = {codes[MID_HZ]}")
    print(f"bw_model_300_mhz = {modelled[LOW_HZ] / 1e6:.4f}")
    print(f"bw_model_650_mhz = {modelled[MID_HZ] / 1e6:.4f}")
    for _, _, _, width in middles:
        print(f"bw_model_between_mhz = {width / 1e6:.4f}")
    print(f"bw_300_mhz = {low['bw_mhz']:.4f}")
    print(f"bw_300_model_mhz = {low_modelled / 1e6:.4f}")
    print(f"bw_300_model_error_pct = {error_pct(low_modelled, low['bw_mhz']):.4f}")
    print(f"vx_offset_mv = {low['vx_offset_mv']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
