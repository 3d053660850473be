# -----------------------------------------------------------------------------
# test_inputs.py : inputs.py against synthetic simulator output
# -----------------------------------------------------------------------------

import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import busnip_model  # noqa: E402
import inputs  # noqa: E402

PERIOD = 1e-9
VX_DC = 0.15
STEP_V = 0.01
PEAK_S = 0.2
TOP_S = 200e-12
RAMP_S = 20e-12
HALF_WIDTH_S = TOP_S + RAMP_S


# -----------------------------------------------------------------------------
# Synthetic runs
# -----------------------------------------------------------------------------

def trapezoid(time, centre, peak=PEAK_S, top=TOP_S, ramp=RAMP_S):
    distance = np.abs((time - centre + PERIOD / 2) % PERIOD - PERIOD / 2)
    return peak * np.clip((top / 2 + ramp - distance) / ramp, 0.0, 1.0)


def time_axis(seed, begin=2.4e-9, end=4.5e-9):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2e-12, 1.0e-12, int((end - begin) / 0.2e-12))
    time = begin + np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < end], end)


def injection(time, centre):
    """Edge charge, equal in both runs."""
    spikes = np.zeros_like(time)
    for edge in (centre - HALF_WIDTH_S / 2, centre + HALF_WIDTH_S / 2):
        distance = (time - edge + PERIOD / 2) % PERIOD - PERIOD / 2
        spikes += 5e-3 * np.exp(-(distance / 10e-12) ** 2)
    return spikes


def run(step, seed, centres, conductance=trapezoid, recorded_step=None):
    """Columns of a wrdata file for one run, with the bank step above VX."""
    time = time_axis(seed)
    wave = {"time": time,
            "v(vx)": np.full_like(time, VX_DC),
            "v(xbusnip.xcore.bank1)": np.full_like(time, VX_DC + (recorded_step or step))}
    for index, centre in enumerate(centres):
        into = conductance(time, centre) * step + injection(time, centre)
        wave[f"i(vfb{index + 1})"] = -into
    return wave


CENTRES = [3.35e-9 + index * PERIOD / 4 for index in range(4)]


def write_wave(path, wave):
    names = list(wave)
    with open(path, "w") as handle:
        handle.write(" " + " ".join(f"{name:<17}" for name in names) + "\n")
        for row in zip(*(wave[name] for name in names)):
            handle.write(" " + " ".join(f"{value: .10e}" for value in row) + "\n")


def conductances(plus, minus):
    return inputs.path_conductances(plus, minus, "plus.dat", "minus.dat")


# -----------------------------------------------------------------------------
# Conductance
# -----------------------------------------------------------------------------

def test_known_window_each_path():
    paths = conductances(run(STEP_V, 1, CENTRES), run(-STEP_V, 2, CENTRES))
    assert paths.shape == (4, 1000)
    for siemens in paths:
        peak, width = inputs.window(siemens, inputs.GRID_S)
        assert peak == pytest.approx(PEAK_S, rel=1e-3)
        assert width == pytest.approx(HALF_WIDTH_S, abs=0.5e-12)


def test_edge_charge_cancels():
    paths = conductances(run(STEP_V, 3, CENTRES), run(-STEP_V, 4, CENTRES))
    grid = inputs.FOLD_START + inputs.GRID_S * np.arange(1000)
    assert np.max(np.abs(paths[2] - trapezoid(grid, CENTRES[2]))) < 0.02 * PEAK_S


def test_conductance_follows_recorded_step():
    plus = run(STEP_V, 5, CENTRES, recorded_step=2 * STEP_V)
    minus = run(-STEP_V, 6, CENTRES, recorded_step=-2 * STEP_V)
    peak, _ = inputs.window(conductances(plus, minus)[0], inputs.GRID_S)
    assert peak == pytest.approx(PEAK_S / 2, rel=1e-3)


def test_swapped_runs_fail():
    with pytest.raises(inputs.InputsError, match="not above"):
        conductances(run(-STEP_V, 7, CENTRES), run(STEP_V, 8, CENTRES))


def test_mean_of_paths_in_any_order():
    shuffled = [CENTRES[0], CENTRES[2], CENTRES[3], CENTRES[1]]
    for order in (CENTRES, shuffled, shuffled[::-1]):
        paths = conductances(run(STEP_V, 9, order), run(-STEP_V, 10, order))
        peak, width = inputs.window(inputs.aligned_mean(paths), inputs.GRID_S)
        assert peak == pytest.approx(PEAK_S, rel=1e-3)
        assert width == pytest.approx(HALF_WIDTH_S, abs=0.5e-12)


def test_mean_keeps_unequal_paths():
    # Three windows of 220 ps and one of 260 ps at half peak. Their mean falls
    # to half where the narrow ones are at a third, 226.7 ps across.
    def wide(time, centre):
        return trapezoid(time, centre, top=TOP_S + 40e-12 if centre == CENTRES[1] else TOP_S)
    paths = conductances(run(STEP_V, 11, CENTRES, wide), run(-STEP_V, 12, CENTRES, wide))
    _, width = inputs.window(inputs.aligned_mean(paths), inputs.GRID_S)
    assert width == pytest.approx(680e-12 / 3, abs=0.5e-12)


def test_two_paths_in_one_quarter_fail():
    centres = [CENTRES[0], CENTRES[0], CENTRES[2], CENTRES[3]]
    paths = conductances(run(STEP_V, 13, centres), run(-STEP_V, 14, centres))
    with pytest.raises(inputs.InputsError, match="quarters"):
        inputs.aligned_mean(paths)


def test_unsettled_run_fails():
    def growing(time, centre):
        return trapezoid(time, centre) * np.where(time < 3.5e-9, 0.9, 1.0)
    with pytest.raises(inputs.InputsError, match="next"):
        conductances(run(STEP_V, 15, CENTRES, growing), run(-STEP_V, 16, CENTRES, growing))


def test_deep_undershoot_fails():
    def dipped(time, centre):
        return trapezoid(time, centre) - trapezoid(time, centre + 300e-12, peak=0.1 * PEAK_S)
    with pytest.raises(inputs.InputsError, match="of its peak"):
        conductances(run(STEP_V, 17, CENTRES, dipped), run(-STEP_V, 18, CENTRES, dipped))


def test_short_run_fails():
    plus = run(STEP_V, 19, CENTRES)
    cut = {name: values[plus["time"] < 4.0e-9] for name, values in plus.items()}
    with pytest.raises(inputs.InputsError, match="covers"):
        conductances(cut, run(-STEP_V, 20, CENTRES))


# -----------------------------------------------------------------------------
# Window
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("centre", [100e-12, 500e-12, 990e-12])
def test_window_anywhere_in_period(centre):
    grid = inputs.GRID_S * np.arange(1000)
    peak, width = inputs.window(trapezoid(grid, centre, peak=0.3), inputs.GRID_S)
    assert peak == pytest.approx(0.3)
    assert width == pytest.approx(HALF_WIDTH_S, abs=1e-15)


def test_window_takes_the_larger_of_two():
    grid = inputs.GRID_S * np.arange(1000)
    for first, second in ((0.3, 0.1), (0.1, 0.3)):
        siemens = trapezoid(grid, 200e-12, peak=first) + trapezoid(grid, 700e-12, peak=second, top=100e-12)
        peak, width = inputs.window(siemens, inputs.GRID_S)
        assert peak == pytest.approx(0.3)
        assert width == pytest.approx(HALF_WIDTH_S if first > second else 120e-12, abs=1e-15)


def test_window_that_never_closes_fails():
    with pytest.raises(inputs.InputsError, match="never falls"):
        inputs.window(np.full(1000, 0.2), inputs.GRID_S)


def test_middle_mean_reads_the_plateau():
    grid = inputs.GRID_S * np.arange(1000)
    siemens = trapezoid(grid, 30e-12) + trapezoid(grid, 130e-12, peak=0.05, top=0.0, ramp=10e-12)
    assert inputs.middle_mean(siemens) == pytest.approx(PEAK_S, rel=1e-6)


# -----------------------------------------------------------------------------
# Admittances
# -----------------------------------------------------------------------------

def test_bank_from_admittance():
    farad, leak, series = 24e-12, 3e-5, 0.37
    low = complex(leak, 2 * math.pi * inputs.BANK_HZ * farad)
    high = 1 / (series + 1 / (2j * math.pi * inputs.FS_HZ * farad))
    entry = inputs.bank_entry(8, low, high)
    assert entry["farad"] == pytest.approx(farad, rel=1e-12)
    assert entry["leak_siemens"] == pytest.approx(leak, rel=1e-12)
    assert entry["series_ohm"] == pytest.approx(series, rel=1e-9)


def test_bank_with_negative_capacitance_fails():
    with pytest.raises(inputs.InputsError, match="code 3"):
        inputs.bank_entry(3, complex(1e-5, -1e-3), complex(1e-3, 0.1))


def test_shunt_leaves_out_the_coupling_branch():
    coupling, shunt, bias = 45e-12, 0.7e-12, 58e-6

    def branch(freq, farad, siemens=0.0):
        return complex(siemens, 2 * math.pi * freq * farad)
    farad, siemens = inputs.shunt(branch(1e6, shunt + coupling, bias), branch(1e9, shunt + coupling, bias),
                                  branch(1e6, coupling), branch(1e9, coupling))
    assert farad == pytest.approx(shunt, rel=1e-9)
    assert siemens == pytest.approx(bias, rel=1e-9)


# -----------------------------------------------------------------------------
# Logs and files
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("line", [
    "Error: no such vector i(vfb5)",
    "doAnalyses: TRAN:  Timestep too small; time = 2.5e-09",
    "run simulation(s) aborted",
    "meas tran on1 failed!",
])
def test_log_failures(line):
    with pytest.raises(inputs.InputsError, match="line 2"):
        inputs.check_log(f"Circuit: x\n{line}\nvx_dc_v = 0.15\n", "deck.log")


def test_clean_log_and_its_value():
    text = "Note: Starting dynamic gmin stepping\nvx_dc_v = 0.150642\n"
    inputs.check_log(text, "deck.log")
    assert inputs.read_value(text, "vx_dc_v", "deck.log") == pytest.approx(0.150642)


@pytest.mark.parametrize("text", ["", "vx_dc_v = 0.15\nvx_dc_v = 0.16\n", "vx_dc_v = nan\n", "vx_dc_v = x\n"])
def test_bad_value_fails(text):
    with pytest.raises(inputs.InputsError, match="deck.log"):
        inputs.read_value(text, "vx_dc_v", "deck.log")


@pytest.mark.parametrize("line", [
    "admittance bank 0 30e6 1e-5",
    "admittance bank 0 30e6 1e-5 abc",
    "admittance bank 0 30e6 1e-5 nan",
    "admittance bank 0.5 30e6 1e-5 1e-3",
])
def test_garbled_admittance_fails(line):
    with pytest.raises(inputs.InputsError, match="admittance.log"):
        inputs.read_admittances(line + "\n", "admittance.log")


def test_repeated_and_missing_admittance():
    line = "admittance bank 0 30e6 1e-5 1e-3\n"
    with pytest.raises(inputs.InputsError, match="repeated"):
        inputs.read_admittances(line + line, "admittance.log")
    table = inputs.read_admittances(line, "admittance.log")
    assert table[("bank", 0, 30e6)] == complex(1e-5, 1e-3)
    with pytest.raises(inputs.InputsError, match="code 1"):
        inputs.lookup(table, "bank", 1, 30e6, "admittance.log")


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(inputs.InputsError, match="plus.dat"):
        inputs.read_waveform(tmp_path / "plus.dat")


@pytest.mark.parametrize("damage", ["header", "short", "text", "order", "empty"])
def test_garbled_waveform_fails(tmp_path, damage):
    path = tmp_path / "plus.dat"
    write_wave(path, run(STEP_V, 21, CENTRES))
    lines = path.read_text().splitlines()
    if damage == "header":
        lines[0] = lines[0].replace("i(vfb4)", "i(vfb5)")
    elif damage == "short":
        lines[40] = " ".join(lines[40].split()[:-1])
    elif damage == "text":
        lines[40] = lines[40].replace("e-", "x-", 1)
    elif damage == "order":
        lines[40], lines[41] = lines[41], lines[40]
    else:
        lines = []
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(inputs.InputsError, match="plus.dat"):
        inputs.read_waveform(path)


# -----------------------------------------------------------------------------
# Whole inputs file
# -----------------------------------------------------------------------------

def admittance_log(vx_dc=VX_DC, drop=None):
    lines = [f"vx_dc_v = {vx_dc}"]
    for code in range(16):
        farad = (16 + code) * 0.914e-12
        low = complex(2e-5, 2 * math.pi * 30e6 * farad)
        high = 1 / (0.4 + 1 / (2j * math.pi * 1e9 * farad))
        lines.append(f"admittance bank {code} 30e6 {low.real:.6g} {low.imag:.6g}")
        lines.append(f"admittance bank {code} 1e9 {high.real:.6g} {high.imag:.6g}")
    for freq in (1e6, 1e9):
        omega = 2 * math.pi * freq
        lines.append(f"admittance vx 8 {freq:g} 5.8e-05 {omega * 45.7e-12:.6g}")
        lines.append(f"admittance coupling 8 {freq:g} 0 {omega * 45e-12:.6g}")
    return "\n".join(line for line in lines if line != drop) + "\n"


def simulated_folder(folder, **changes):
    write_wave(folder / "plus1000.dat", run(STEP_V, 22, CENTRES))
    write_wave(folder / "minus1000.dat", run(-STEP_V, 23, CENTRES))
    (folder / "conductance.log").write_text(f"vx_dc_v = {changes.get('forced', VX_DC)}\n")
    (folder / "admittance.log").write_text(admittance_log(drop=changes.get("drop")))
    return folder


def test_inputs_pass_the_model_reader(tmp_path):
    figures = []
    data = inputs.inputs_from(simulated_folder(tmp_path), "tt", 1.2, 27.0, figures)
    model = busnip_model.parse_inputs(json.loads(json.dumps(data)), "inputs.json")

    assert model.siemens.size == 1000
    assert model.siemens.max() == pytest.approx(PEAK_S, rel=1e-3)
    assert model.coupling_f == pytest.approx(45e-12, rel=1e-5)
    assert model.vx_shunt_f == pytest.approx(0.7e-12, rel=1e-3)
    assert model.vx_shunt_s == pytest.approx(5.8e-5)
    assert model.banks[8].farad == pytest.approx(24 * 0.914e-12, rel=1e-5)
    assert model.banks[8].series_ohm == pytest.approx(0.4, rel=1e-4)
    assert model.vx_dc_v == pytest.approx(VX_DC)

    named = dict(figures)
    assert named["ron_ohm"] == pytest.approx(1 / PEAK_S, rel=1e-3)
    assert named["window_ps"] == pytest.approx(HALF_WIDTH_S * 1e12, abs=0.5)
    assert [name for name, _ in figures].count("path_ron_ohm") == 4


def test_inputs_with_disagreeing_bias_fail(tmp_path):
    with pytest.raises(inputs.InputsError, match="VX_DC"):
        inputs.inputs_from(simulated_folder(tmp_path, forced=VX_DC + 0.01), "tt", 1.2, 27.0)


def test_inputs_with_a_missing_code_fail(tmp_path):
    omega = 2 * math.pi * 30e6
    low = complex(2e-5, omega * 21 * 0.914e-12)
    drop = f"admittance bank 5 30e6 {low.real:.6g} {low.imag:.6g}"
    with pytest.raises(inputs.InputsError, match="code 5"):
        inputs.inputs_from(simulated_folder(tmp_path, drop=drop), "tt", 1.2, 27.0)


def test_inputs_with_a_missing_log_fail(tmp_path):
    folder = simulated_folder(tmp_path)
    (folder / "admittance.log").unlink()
    with pytest.raises(inputs.InputsError, match="admittance.log"):
        inputs.inputs_from(folder, "tt", 1.2, 27.0)


@pytest.mark.parametrize("fs, samples", [(1e9, 1000), (0.3e9, 3332), (0.65e9, 1540), (0.475e9, 2104)])
def test_grid_splits_each_period_into_equal_phases(fs, samples):
    step = inputs.grid_step(fs)
    assert round(1 / fs / step) == samples
    assert samples % inputs.PATHS == 0
    assert abs(samples * step - 1 / fs) < 1e-6 / fs
    if fs == 1e9:
        assert step == inputs.GRID_S


def test_deck_lists_its_centres(tmp_path):
    deck = inputs.write_deck(tmp_path, "conductance", "title", "header.spice", "cells.spice", [1e9, 0.3e9])
    lines = deck.read_text().splitlines()
    assert "set centres = ( 1e+09 300000000 )" in lines
    assert lines.index(".control") < lines.index(".endc") < len(lines) - 2


@pytest.mark.parametrize("centres, message", [
    ([], "no centre"), ([1e9, 1e9], "repeat a file name"), ([0.3e9, -1e9], "not a positive"),
    ([1.23456789e9], "more digits"),
])
def test_bad_centres_fail(centres, message):
    with pytest.raises(inputs.InputsError, match=message):
        inputs.check_centres(centres)


def test_inputs_at_another_centre_read_their_own_runs(tmp_path):
    folder = simulated_folder(tmp_path)
    with pytest.raises(inputs.InputsError, match="plus650.dat"):
        inputs.inputs_from(folder, "tt", 1.2, 27.0, None, 0.65e9)


def test_main_without_signoff_fails(tmp_path, monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert inputs.main(["inputs.py", str(tmp_path / "inputs.json")]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "SIGNOFF_DIR" in captured.err
    assert not (tmp_path / "inputs.json").exists()


# -----------------------------------------------------------------------------
# Whole measurement, simulator replaced
# -----------------------------------------------------------------------------

def signoff_environment(monkeypatch, folder):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(folder / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(folder / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_cold")
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")


def fake_ngspice(log_line=None):
    """Leaves what each deck would leave in its folder."""
    def ngspice(command, cwd, stdout, stderr):
        folder = Path(cwd)
        log = folder / command[4]
        if command[2] == "conductance.cir":
            write_wave(folder / "plus1000.dat", run(STEP_V, 24, CENTRES))
            write_wave(folder / "minus1000.dat", run(-STEP_V, 25, CENTRES))
            log.write_text(f"vx_dc_v = {VX_DC}\n" + (log_line + "\n" if log_line else ""))
        else:
            log.write_text(admittance_log())
        return subprocess.CompletedProcess(command, 0)
    return ngspice


def test_measure_writes_the_inputs(tmp_path, monkeypatch, capsys):
    signoff_environment(monkeypatch, tmp_path)
    monkeypatch.setattr(inputs.subprocess, "run", fake_ngspice())
    out_path = tmp_path / "inputs.json"
    assert inputs.main(["inputs.py", str(out_path)]) == 0

    model = busnip_model.load_inputs(out_path)
    assert (model.corner, model.vdd_v, model.temp_c) == ("ss_cold", 1.08, -40.0)
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("ron_ohm = ")
    assert lines[-1].startswith("inputs_cpu_s = ")
    assert all(" = " in line for line in lines)
    deck = (tmp_path / "conductance.cir").read_text().splitlines()
    assert deck[1] == f'.include "{tmp_path / "header.spice"}"'
    assert deck[2] == f'.include "{tmp_path / "cells.spice"}"'
    assert deck[-1] == ".end"


def test_measure_fails_on_a_simulator_error(tmp_path, monkeypatch, capsys):
    signoff_environment(monkeypatch, tmp_path)
    monkeypatch.setattr(inputs.subprocess, "run", fake_ngspice("Error: singular matrix"))
    out_path = tmp_path / "inputs.json"
    out_path.write_text("{}")
    assert inputs.main(["inputs.py", str(out_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "conductance.log" in captured.err
    assert not out_path.exists()
