# -----------------------------------------------------------------------------
# test_tone.py : tone.py against synthetic waveforms
# -----------------------------------------------------------------------------

import cmath
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import tone  # noqa: E402

FS = 1e9
VX_DC = 0.15


# -----------------------------------------------------------------------------
# Synthetic benches
# -----------------------------------------------------------------------------

def source(amp, phase):
    return amp * cmath.exp(1j * math.radians(phase - 90.0))


def resonance(gain, centre, width, turn=0.0):
    """First-order bandpass around centre with -3 dB width `width`."""
    def response(freq):
        return gain * cmath.exp(1j * turn) / (1 + 2j * (freq - centre) / width)
    return response


class Bench:
    def __init__(self, folder, seed=1):
        self.folder = folder
        self.lines = []
        self.rng = np.random.default_rng(seed)
        self.start = self.stop = None

    def group(self, fs, start, stop):
        self.fs = fs
        self.lines.append(f"fs {fs:.10g}")
        self.window(start, stop)

    def window(self, start, stop):
        self.start, self.stop = start, stop
        self.lines.append(f"window {start:.10g} {stop:.10g}")

    def wave(self, name, parts, offset=0.0):
        begin = self.start - 7e-9
        steps = self.rng.uniform(1e-12, 5e-12, int((self.stop - begin) / 1e-12))
        time = begin + np.concatenate(([0.0], np.cumsum(steps)))
        time = np.append(time[time < self.stop], self.stop)
        vx = np.full_like(time, VX_DC + offset)
        for freq, value in parts:
            vx += np.real(value * np.exp(2j * math.pi * freq * time))
        # start-up junk that the window must leave out
        vx[time < self.start - 1e-9] += 0.4
        vref = np.full_like(time, VX_DC)
        with open(os.path.join(self.folder, name), "w") as handle:
            handle.write(" time              v(vx)             v(vref)\n")
            np.savetxt(handle, np.column_stack((time, vx, vref)), fmt="% .10e")

    def run(self, name, ref, tones, parts, offset=0.0):
        self.wave(name, parts, offset)
        words = " ".join(f"{freq:.10g} {amp:.10g} {phase:.10g}" for freq, amp, phase in tones)
        self.lines.append(f"run {name} {ref or '-'} {words}".rstrip())

    def save(self):
        with open(os.path.join(self.folder, "manifest"), "w") as handle:
            handle.write("\n".join(self.lines) + "\n")


def lo_feedthrough(fs):
    return [(fs, 0.004 - 0.002j), (2 * fs, 0.01j), (3 * fs, -0.003)]


def linear_parts(response, tones, fs, image):
    """Tone responses, their mirror images about fs and LO feedthrough."""
    parts = list(lo_feedthrough(fs))
    for freq, amp, phase in tones:
        drive = source(amp, phase)
        parts.append((freq, response(freq) * drive))
        parts.append((2 * fs - freq, image * drive.conjugate()))
    return parts


def filter_bench(folder, response, image=0.0, offsets=(0.0, 0.0, 0.0, 0.0), phases=(0, 120, 240)):
    bench = Bench(folder)
    bench.group(FS, 27e-9, 127e-9)
    plan = [
        ("quiet.dat", None, []),
        ("upper.dat", "quiet.dat", [(FS, 0.02, phases[0]), (FS + 10e6, 0.02, 0), (FS + 200e6, 0.02, 0)]),
        ("lower.dat", "quiet.dat", [(FS, 0.02, phases[1]), (FS - 10e6, 0.02, 0), (FS - 30e6, 0.02, 0)]),
        ("third.dat", "quiet.dat", [(FS, 0.02, phases[2]), (FS + 30e6, 0.02, 0)]),
    ]
    for (name, ref, tones), offset in zip(plan, offsets):
        bench.run(name, ref, tones, linear_parts(response, tones, FS, image), offset)
    bench.save()


def figures(bench, folder):
    return dict(tone.figures(bench, str(folder)))


def db(value):
    return 20 * math.log10(abs(value))


# -----------------------------------------------------------------------------
# Phasor and gain
# -----------------------------------------------------------------------------

def check_filter(result, response, width):
    """Loss, rejection against the peak of three, and bandwidth of a known resonance."""
    peak = max(abs(response(FS + offset)) for offset in (-10e6, 0.0, 10e6))
    assert result["il_db"] == pytest.approx(-db(response(FS)), abs=0.005)
    assert result["rej_db"] == pytest.approx(db(peak / abs(response(FS + 200e6))), abs=0.005)
    assert result["bw_mhz"] == pytest.approx(width / 1e6, abs=0.05)


def test_phasor_known_amplitude_and_phase():
    time = np.linspace(3e-9, 23e-9, 20001)
    values = 0.1 + 0.3 * np.sin(2 * math.pi * 0.65e9 * time + math.radians(40))
    value = tone.phasor(time, values, 0.65e9)
    assert abs(value) == pytest.approx(0.3, rel=1e-5)
    assert math.degrees(cmath.phase(value)) == pytest.approx(40 - 90, abs=0.01)


def test_gain_and_phase_of_one_tone(tmp_path):
    bench = Bench(str(tmp_path))
    bench.group(FS, 27e-9, 127e-9)
    bench.run("quiet.dat", None, [], lo_feedthrough(FS))
    tones = [(FS + 30e6, 0.05, 75)]
    response = lambda freq: 0.5 * cmath.exp(1j * math.radians(30))
    bench.run("tone.dat", "quiet.dat", tones, linear_parts(response, tones, FS, 0.0))
    bench.save()
    groups = tone.read_manifest(os.path.join(tmp_path, "manifest"))
    [result] = tone.measure(groups, str(tmp_path))
    [item] = result.tones
    assert abs(item.gain) == pytest.approx(0.5, rel=1e-4)
    assert math.degrees(cmath.phase(item.gain)) == pytest.approx(30, abs=0.05)


# -----------------------------------------------------------------------------
# filter
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("centre_shift", [-8e6, -3e6, 8e6])
def test_filter_known_resonance(tmp_path, centre_shift):
    # The centre moves so that the peak falls on fs - 10, fs and fs + 10 MHz in turn.
    response = resonance(0.75, FS + centre_shift, 60e6, turn=0.4)
    filter_bench(str(tmp_path), response, image=0.12)
    result = figures("filter", tmp_path)

    check_filter(result, response, 60.0e6)


def test_filter_image_cancels_only_with_three_phases(tmp_path):
    response = resonance(0.75, FS, 60e6)
    filter_bench(str(tmp_path), response, image=0.15)
    groups = tone.read_manifest(os.path.join(tmp_path, "manifest"))
    [result] = tone.measure(groups, str(tmp_path))
    single = [abs(item.gain) for item in tone.at(result, FS)]
    # each phase alone is off by the image, so the test can see it
    assert max(abs(db(gain / 0.75)) for gain in single) > 0.5
    assert abs(tone.demodulated(result, FS)) == pytest.approx(0.75, rel=1e-3)


def test_filter_feedthrough_in_tone_runs_only_cancels(tmp_path):
    response = resonance(0.7, FS, 60e6)
    bench = Bench(str(tmp_path))
    bench.group(FS, 27e-9, 127e-9)
    bench.run("quiet.dat", None, [], [])
    for phase in (0, 120, 240):
        tones = [(FS, 0.02, phase)]
        parts = linear_parts(response, tones, FS, 0.1)
        bench.run(f"p{phase}.dat", "quiet.dat", tones, parts)
    bench.save()
    groups = tone.read_manifest(os.path.join(tmp_path, "manifest"))
    [result] = tone.measure(groups, str(tmp_path))
    assert abs(tone.demodulated(result, FS)) == pytest.approx(0.7, rel=1e-3)


def test_runs_measured_in_their_own_windows(tmp_path):
    # Each run's start-up junk ends just before its own window, so a run read in another's
    # window would be far off.
    response = resonance(0.74, FS + 4e6, 58e6, turn=-0.3)
    bench = Bench(str(tmp_path))
    bench.group(FS, 27e-9, 127e-9)
    bench.run("quiet.dat", None, [], lo_feedthrough(FS))
    passband = [(FS + 10e6, 0.02, 0), (FS + 30e6, 0.02, 0), (FS + 200e6, 0.02, 0)]
    bench.run("upper.dat", "quiet.dat", passband, linear_parts(response, passband, FS, 0.1))
    passband = [(FS - 10e6, 0.02, 0), (FS - 30e6, 0.02, 0)]
    bench.run("lower.dat", "quiet.dat", passband, linear_parts(response, passband, FS, 0.1))
    for phase, start in ((0, 27e-9), (120, 9e-9), (240, 12e-9)):
        bench.window(start, start + 5e-9)
        tones = [(FS, 0.02, phase)]
        bench.run(f"p{phase}.dat", "quiet.dat", tones, linear_parts(response, tones, FS, 0.1))
    bench.save()
    result = figures("filter", tmp_path)

    check_filter(result, response, 58.0e6)


def test_reference_window_without_whole_periods_fails(tmp_path):
    bench = Bench(str(tmp_path))
    bench.group(FS, 27e-9, 32e-9)
    bench.run("quiet.dat", None, [], lo_feedthrough(FS))
    bench.window(27e-9, 127e-9)
    tones = [(FS + 10e6, 0.02, 0)]
    bench.run("upper.dat", "quiet.dat", tones, linear_parts(lambda f: 0.5, tones, FS, 0.0))
    bench.save()
    with pytest.raises(tone.ToneError, match="window of reference quiet.dat holds no whole number"):
        tone.read_manifest(os.path.join(tmp_path, "manifest"))


@pytest.mark.parametrize("offsets, worst", [
    ((-0.004, 0.002, 0.0, 0.001), 4.0),
    ((0.002, -0.001, 0.0035, 0.0), 3.5),
    ((0.0, 0.0, 0.0, -0.006), 6.0),
])
def test_filter_vx_offset_is_the_worst_run(tmp_path, offsets, worst):
    filter_bench(str(tmp_path), resonance(0.75, FS, 60e6), offsets=offsets)
    assert figures("filter", tmp_path)["vx_offset_mv"] == pytest.approx(worst, abs=0.01)


def test_file_in_two_groups_fails(tmp_path):
    bench = Bench(str(tmp_path))
    for fs in (0.3e9, 1e9):
        bench.group(fs, 27e-9, 47e-9)
        bench.run("quiet.dat", None, [], lo_feedthrough(fs))
    bench.save()
    with pytest.raises(tone.ToneError, match="listed twice"):
        tone.read_manifest(os.path.join(tmp_path, "manifest"))


def test_filter_rejects_missing_start_phase(tmp_path):
    filter_bench(str(tmp_path), resonance(0.75, FS, 60e6), phases=(0, 120, 120))
    with pytest.raises(tone.ToneError, match="0, 120 and 240"):
        figures("filter", tmp_path)


def test_bandwidth_fit_is_exact_for_first_order():
    offsets = np.array([-30e6, -10e6, 0.0, 10e6, 30e6])
    response = resonance(0.8, 4e6, 48e6)
    assert tone.bandwidth(offsets, [response(x) for x in offsets]) == pytest.approx(48e6, rel=1e-9)


def test_bandwidth_without_minimum_fails():
    offsets = [-30e6, -10e6, 0.0, 10e6, 30e6]
    with pytest.raises(tone.ToneError, match="no minimum"):
        tone.bandwidth(offsets, [0.7, 0.6, 0.5, 0.6, 0.7])


# -----------------------------------------------------------------------------
# tune
# -----------------------------------------------------------------------------

def test_tune_prints_each_fs_in_order(tmp_path):
    bench = Bench(str(tmp_path))
    expected = []
    for fs, centre_gain, upper_gain in ((0.3e9, 0.72, 0.31), (0.65e9, 0.70, 0.22), (1.0e9, 0.68, 0.19)):
        bench.group(fs, 27e-9, 47e-9)
        response = lambda freq, fs=fs, c=centre_gain, u=upper_gain: c if freq == fs else u * 1j
        quiet = f"quiet{fs / 1e6:.0f}.dat"
        bench.run(quiet, None, [], lo_feedthrough(fs))
        for phase in (0, 120, 240):
            tones = [(fs, 0.02, phase)] + ([(fs + 200e6, 0.02, 0)] if phase == 0 else [])
            bench.run(f"p{phase}_{fs / 1e6:.0f}.dat", quiet, tones, linear_parts(response, tones, fs, 0.08))
        expected += [("sel_db", db(centre_gain / upper_gain)), ("il_db", -db(centre_gain))]
    bench.save()

    values = tone.figures("tune", str(tmp_path))
    assert [name for name, _ in values] == [name for name, _ in expected] + ["vx_offset_mv"]
    for (_, value), (_, want) in zip(values, expected):
        assert value == pytest.approx(want, abs=0.005)


# -----------------------------------------------------------------------------
# p1db and blocker
# -----------------------------------------------------------------------------

def compressing(gain, knee_dbm, slope):
    """Gain falls by `slope` dB per dB above the knee, in available source power."""
    def response(amp):
        over = max(0.0, tone.dbm(amp) - knee_dbm)
        return gain * 10 ** (-slope * over / 20)
    return response


def amplitude(level_dbm):
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (level_dbm / 10))


@pytest.mark.parametrize("levels", [
    (-30, -10, -6, -3, 0, 3),
    (3, 0, -3, -6, -10, -30),
])
def test_p1db_interpolates_the_crossing(tmp_path, levels):
    law = compressing(0.7, -6.0, 0.4)
    bench = Bench(str(tmp_path))
    bench.group(FS, 27e-9, 37e-9)
    bench.run("quiet.dat", None, [], lo_feedthrough(FS))
    for level in levels:
        amp = amplitude(level)
        tones = [(FS, amp, 0)]
        # the image compresses with the tone, so it cancels in the ratio
        parts = linear_parts(lambda f, a=amp: law(a), tones, FS, 0.1 * law(amp))
        bench.run(f"l{level}.dat", "quiet.dat", tones, parts)
    bench.save()
    result = figures("p1db", tmp_path)
    # 0 dB at -6 dBm, 1.2 dB at -3 dBm
    assert result["p1db_dbm"] == pytest.approx(-3.5, abs=0.01)


def test_p1db_short_sweep_fails(tmp_path):
    law = compressing(0.7, -6.0, 0.1)
    bench = Bench(str(tmp_path))
    bench.group(FS, 27e-9, 37e-9)
    bench.run("quiet.dat", None, [], lo_feedthrough(FS))
    for level in (-30, -10, -6, -3, 0):
        amp = amplitude(level)
        tones = [(FS, amp, 0)]
        bench.run(f"l{level}.dat", "quiet.dat", tones, linear_parts(lambda f, a=amp: law(a), tones, FS, 0.0))
    bench.save()
    with pytest.raises(tone.ToneError, match="short of 1 dB"):
        figures("p1db", tmp_path)


def blocker_bench(folder, levels, knee_dbm=0.0, slope=0.5):
    """The tone at fs loses `slope` dB per dB of blocker above the knee."""
    bench = Bench(folder)
    bench.group(FS, 27e-9, 37e-9)
    blocker = FS + 200e6
    small = (FS, 0.05, 0)
    bench.run("quiet.dat", None, [], lo_feedthrough(FS))
    bench.run("tone.dat", "quiet.dat", [small], linear_parts(lambda f: 0.7, [small], FS, 0.07))
    for level in levels:
        amp = amplitude(level)
        gain = 0.7 * 10 ** (-slope * max(0.0, level - knee_dbm) / 20)
        alone = [(blocker, amp, 0)]
        # blocker products that land on fs must go with the subtraction
        spill = [(FS, 0.01 * amp * 1j)]
        bench.run(f"b{level}.dat", "quiet.dat", alone,
                  linear_parts(lambda f: 0.2, alone, FS, 0.0) + spill)
        both = [small, (blocker, amp, 0)]
        bench.run(f"t{level}.dat", f"b{level}.dat", both,
                  linear_parts(lambda f, g=gain: g if f == FS else 0.2, both, FS, 0.1 * gain) + spill)
    bench.save()


@pytest.mark.parametrize("levels", [(-3, 0, 3, 6), (6, 3, 0, -3)])
def test_blocker_interpolates_the_crossing(tmp_path, levels):
    blocker_bench(str(tmp_path), levels)
    # 1.5 dB at 3 dBm, 0 dB at 0 dBm
    assert figures("blocker", tmp_path)["b1db_dbm"] == pytest.approx(2.0, abs=0.01)


def test_blocker_sweep_that_starts_desensitised_fails(tmp_path):
    blocker_bench(str(tmp_path), (3, 6))
    with pytest.raises(tone.ToneError, match="already"):
        figures("blocker", tmp_path)


def test_blocker_short_sweep_fails(tmp_path):
    blocker_bench(str(tmp_path), (-6, -3, 0, 1))
    with pytest.raises(tone.ToneError, match="short of 1 dB"):
        figures("blocker", tmp_path)


# -----------------------------------------------------------------------------
# Bad input
# -----------------------------------------------------------------------------

# -----------------------------------------------------------------------------
# Passband width from three points
# -----------------------------------------------------------------------------

def width_bench(folder, response, offsets=(-31.25e6, 31.25e6)):
    bench = Bench(folder)
    bench.group(FS, 27e-9, 59e-9)
    bench.run("quiet.dat", None, [], linear_parts(response, [], FS, 0.0))
    for index, offset in enumerate(offsets):
        tones = [(FS + offset, 0.02, 0)]
        bench.run(f"offset{index}.dat", "quiet.dat", tones, linear_parts(response, tones, FS, 0.01))
    for phase in (0, 120, 240):
        tones = [(FS, 0.02, phase)]
        bench.run(f"centre{phase}.dat", "quiet.dat", tones, linear_parts(response, tones, FS, 0.01))
    bench.save()


@pytest.mark.parametrize("width, centre", [(72.5e6, FS), (55e6, FS), (60e6, FS - 6.5e6)])
def test_width_of_known_resonance(tmp_path, width, centre):
    width_bench(str(tmp_path), resonance(0.8, centre, width, turn=0.3))
    result = figures("width", tmp_path)
    assert result["bw_mhz"] == pytest.approx(width / 1e6, abs=0.05)


def test_width_needs_both_sides(tmp_path, capsys):
    width_bench(str(tmp_path), resonance(0.8, FS, 60e6), offsets=(62.5e6, 31.25e6))
    assert tone.main(["tone.py", "width", str(tmp_path)]) == 1
    assert "both sides" in capsys.readouterr().err


def good_filter(folder):
    filter_bench(str(folder), resonance(0.75, FS, 60e6))


def rewrite(path, change):
    with open(path) as handle:
        text = handle.read()
    with open(path, "w") as handle:
        handle.write(change(text))


def truncate(text):
    lines = text.splitlines(keepends=True)
    return "".join(lines[: len(lines) // 2])


def set_value(text, new):
    lines = text.splitlines(keepends=True)
    lines[1000] = lines[1000].replace(lines[1000].split()[1], new, 1)
    return "".join(lines)


BREAKAGES = {
    "manifest missing": ("manifest", None, "cannot read manifest"),
    "manifest empty": ("manifest", lambda text: "", "lists no runs"),
    "manifest garbled": ("manifest", lambda text: text.replace("window", "widow"), "unknown key"),
    "manifest bad number": ("manifest", lambda text: text.replace("1010000000", "1.01e9x"), "not a number"),
    "manifest nan": ("manifest", lambda text: text.replace("window 2.7e-08", "window nan"), "window start is nan"),
    "manifest cut line": ("manifest", lambda text: text.replace(" 1200000000 0.02 0", " 1200000000"),
                          "expected 'run FILE REF"),
    "manifest unknown ref": ("manifest", lambda text: text.replace("third.dat quiet.dat", "third.dat quite.dat"),
                             "not an earlier run"),
    "manifest odd window": ("manifest", lambda text: text.replace("1.27e-07", "1.2705e-07"), "whole number"),
    "wave missing": ("lower.dat", None, "cannot read waveform"),
    "wave empty": ("lower.dat", lambda text: "", "header has no column"),
    "wave header only": ("lower.dat", lambda text: text.splitlines(keepends=True)[0], "has no data"),
    "wave truncated": ("upper.dat", truncate, "short of the window"),
    "wave garbled": ("third.dat", lambda text: set_value(text, "1.2e-0x"), "not a number"),
    "wave nan": ("third.dat", lambda text: set_value(text, "nan"), "not finite"),
    "wave inf": ("quiet.dat", lambda text: set_value(text, "inf"), "not finite"),
    "wave short row": ("quiet.dat", lambda text: text.replace("\n", "\n1.0\n", 1), "wrong number of columns"),
}


@pytest.mark.parametrize("name", list(BREAKAGES))
def test_bad_input_exits_nonzero(tmp_path, capsys, name):
    good_filter(tmp_path)
    target, change, message = BREAKAGES[name]
    path = os.path.join(tmp_path, target)
    if change is None:
        os.remove(path)
    else:
        rewrite(path, change)
    assert tone.main(["tone.py", "filter", str(tmp_path)]) == 1
    assert message in capsys.readouterr().err


def test_good_input_exits_zero(tmp_path, capsys):
    good_filter(tmp_path)
    assert tone.main(["tone.py", "filter", str(tmp_path)]) == 0
    printed = capsys.readouterr().out.split("\n")
    assert [line.split(" = ")[0] for line in printed if line] == [
        "il_db", "rej_db", "bw_mhz", "vx_offset_mv"]


def test_unknown_bench_and_no_folder(tmp_path, capsys, monkeypatch):
    good_filter(tmp_path)
    assert tone.main(["tone.py", "phase", str(tmp_path)]) == 1
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert tone.main(["tone.py", "filter"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_columns_are_read_by_name(tmp_path):
    good_filter(tmp_path)
    before = figures("filter", tmp_path)
    for name in ("quiet.dat", "upper.dat", "lower.dat", "third.dat"):
        path = os.path.join(tmp_path, name)
        with open(path) as handle:
            rows = [line.split() for line in handle]
        with open(path, "w") as handle:
            handle.writelines(" ".join((row[2], row[0], row[1])) + "\n" for row in rows)
    assert figures("filter", tmp_path) == before
