# -----------------------------------------------------------------------------
# test_filter_bench.py : the filter command bench's own steps
# -----------------------------------------------------------------------------

import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path[:0] = [os.path.join(os.path.dirname(HERE), "benches"), os.path.join(os.path.dirname(HERE), "model")]

import busnip_model  # noqa: E402
import filter as bench  # noqa: E402

FS = 1e9


def resonance_rows(widths, centre=FS, fs=FS):
    rows = []
    for code, width in enumerate(widths):
        for offset in (-30e6, 0.0, 30e6):
            gain = 0.8 / abs(1 + 2j * (fs + offset - centre) / width)
            rows.append((code, fs + offset, 20 * math.log10(gain)))
    return rows


def test_trim_runs_on_written_gains(tmp_path):
    widths = np.linspace(87e6, 50e6, 16)
    path = str(tmp_path / "gains.csv")
    bench.write_gains(path, {FS: resonance_rows(widths, centre=FS - 6.5e6)})
    assert bench.trim_codes(path, [FS]) == {FS: int(np.argmin(np.abs(widths - 60e6)))}


def test_trim_gives_a_code_at_each_centre(tmp_path):
    # the width at one code falls with fs, so lower centres take lower codes
    tables, expected = {}, {}
    for fs, scale in ((0.3e9, 0.92), (0.65e9, 0.96), (FS, 1.0)):
        widths = scale * np.linspace(87e6, 50e6, 16)
        tables[fs] = resonance_rows(widths, centre=fs - 3e6, fs=fs)
        expected[fs] = int(np.argmin(np.abs(widths - 60e6)))
    path = str(tmp_path / "gains.csv")
    bench.write_gains(path, tables)
    assert bench.trim_codes(path, [FS, 0.3e9, 0.65e9]) == expected
    assert expected[0.3e9] < expected[FS]


def test_trim_failure_stops_the_bench(tmp_path):
    path = str(tmp_path / "gains.csv")
    bench.write_gains(path, {FS: resonance_rows(np.linspace(87e6, 50e6, 16))[:-1]})
    with pytest.raises(bench.BenchError, match="trim.py"):
        bench.trim_codes(path, [FS])


def test_trim_without_a_centre_stops_the_bench(tmp_path):
    path = str(tmp_path / "gains.csv")
    bench.write_gains(path, {FS: resonance_rows(np.linspace(87e6, 50e6, 16))})
    with pytest.raises(bench.BenchError, match="expected 300, 1000"):
        bench.trim_codes(path, [FS, 0.3e9])


def test_model_width_of_the_ideal_filter():
    # switches of 1 micro-ohm over exactly a quarter period, near 60 MHz wide
    steps = 1000
    siemens = np.zeros(steps)
    siemens[-steps // 4:] = 1e6
    data = {
        "corner": "tt", "vdd_v": 1.2, "temp_c": 27.0, "fs_hz": FS, "paths": 4, "source_ohm": 50.0,
        "load_f": 0.0, "coupling_f": 1.0, "vx_shunt_f": 0.0, "vx_shunt_s": 0.0, "vx_dc_v": 0.15,
        "conductance": {"time_s": [n * 1e-12 for n in range(steps)], "siemens": list(siemens)},
        "banks": [{"code": code, "farad": 26.5e-12, "leak_siemens": 0.0, "series_ohm": 0.0}
                  for code in busnip_model.CODES],
    }
    inputs = busnip_model.parse_inputs(data, "ideal")
    width = bench.model_width(inputs, 8)
    assert width == pytest.approx(busnip_model.bandwidth_3db(inputs, 8), rel=0.02)
    assert width == pytest.approx(1 / (math.pi * 4 * 50.0 * 26.5e-12), rel=0.05)


def test_error_in_percent_of_the_transistors():
    assert bench.error_pct(66e6, 60.0) == pytest.approx(10.0)
    assert bench.error_pct(54e6, 60.0) == pytest.approx(10.0)
    assert bench.error_pct(60e6, 66.0) == pytest.approx(100 * 6 / 66)


@pytest.mark.parametrize("text, code", [("8", 8), ("8.0", 8), ("0.0", 0), ("15", 15),
                                        ("16", None), ("-1", None), ("7.5", None), ("eight", None)])
def test_sweep_code(text, code):
    assert bench.sweep_code(text) == code
