# -----------------------------------------------------------------------------
# test_trim.py : production trim on corner data and garbled files
# -----------------------------------------------------------------------------

import math
import os
import random
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
TRIM = os.path.join(os.path.dirname(HERE), "model", "trim.py")
CASES = os.path.join(HERE, "cases")
sys.path.insert(0, os.path.dirname(TRIM))

import trim  # noqa: E402

FS = 1e9
STEP = 30e6

# Bank capacitance against code, from C(0) = 0.704 to C(15) = 1.257 times
# C(8). The bandwidth scales as 1/C, 87.8 MHz at code 0 to 49.2 MHz at code
# 15 at typical.
BW_CODE8_MHZ = 61.8
CORNERS = {"slow": 0.90, "typical": 1.00, "fast": 1.15}


def capacitance(code):
    return 0.704 + code * (1.257 - 0.704) / 15


def bandwidths(corner):
    return {code: CORNERS[corner] * BW_CODE8_MHZ / capacitance(code) for code in range(16)}


# -----------------------------------------------------------------------------
# Synthetic resonances
# -----------------------------------------------------------------------------

def gain_db(freq, centre, width_mhz, peak_db):
    """First-order resonance G0 / |1 + 2j (f - fc) / B| in dB."""
    return peak_db - 10 * math.log10(1 + (2 * (freq - centre) / (width_mhz * 1e6)) ** 2)


def rows_for(widths, centre=FS, fs=FS):
    rows = []
    for code, width in widths.items():
        peak_db = -2.12 + 0.002 * code
        for freq in (fs - STEP, fs, fs + STEP):
            rows.append((code, freq, gain_db(freq, centre, width, peak_db)))
    return rows


def orders(rows):
    """Rows as made, reversed, shuffled, and with the codes descending."""
    shuffled = list(rows)
    random.Random(7).shuffle(shuffled)
    descending = sorted(rows, key=lambda row: (-row[0], row[1]))
    return {"made": list(rows), "reversed": rows[::-1], "shuffled": shuffled, "descending": descending}


def write_csv(path, rows):
    with open(path, "w") as handle:
        handle.write("code,freq_hz,gain_db\n")
        for code, freq, gain in rows:
            handle.write(f"{code},{freq:.1f},{gain:.12f}\n")
    return str(path)


def run(path, *options):
    return subprocess.run([sys.executable, TRIM, str(path), *options], capture_output=True, text=True)


def naive_code(rows, fs=FS):
    """A trim that takes G(fs) as the peak and looks for a 3 dB drop at fs +/- 30 MHz."""
    gains = {(code, freq): gain for code, freq, gain in rows}
    drops = {}
    for code in range(16):
        sides = (gains[(code, fs - STEP)] + gains[(code, fs + STEP)]) / 2
        drops[code] = gains[(code, fs)] - sides
    return min(range(16), key=lambda code: abs(drops[code] - 10 * math.log10(2)))


# -----------------------------------------------------------------------------
# Fit
# -----------------------------------------------------------------------------

def test_fit_recovers_a_resonance():
    centre, width, peak_db = FS - 6.5e6, 59.66, -2.10
    points = [(freq, gain_db(freq, centre, width, peak_db)) for freq in (FS - STEP, FS, FS + STEP)]
    c, f0, floor = trim.fit(points)
    assert f0 == pytest.approx(centre, rel=1e-9)
    assert floor == pytest.approx(10 ** (-peak_db / 10), rel=1e-9)
    assert trim.width_hz(c, floor) == pytest.approx(width * 1e6, rel=1e-9)


def test_fit_ignores_point_order():
    points = [(freq, gain_db(freq, FS + 4e6, 70.0, -2.0)) for freq in (FS - STEP, FS, FS + STEP)]
    forward = trim.fit(points)
    backward = trim.fit(points[::-1])
    assert backward == pytest.approx(forward, rel=1e-12)


# -----------------------------------------------------------------------------
# Corner data
# -----------------------------------------------------------------------------
# Nearest 60 MHz by hand: slow code 6 (60.12, code 7 57.81), typical code 9
# (59.66, code 8 61.87), fast code 13 (60.06, code 12 61.99).

@pytest.mark.parametrize("corner, expected", [("slow", 6), ("typical", 9), ("fast", 13)])
@pytest.mark.parametrize("order", ["made", "reversed", "shuffled", "descending"])
def test_corner_picks(corner, expected, order):
    widths = bandwidths(corner)
    rows = orders(rows_for(widths))[order]
    code, found = trim.pick_code(rows)
    assert code == expected
    assert list(found) == list(range(16))
    for number, width in widths.items():
        assert found[number] == pytest.approx(width, rel=1e-9)


def test_centre_moved_by_shunt_capacitance():
    widths = bandwidths("typical")
    rows = rows_for(widths, centre=FS - 6.5e6)
    for order in orders(rows).values():
        assert trim.pick_code(order)[0] == 9

    # G(fs) below the peak reads as a smaller drop, so the naive trim goes one code high
    assert naive_code(rows) == 10
    assert naive_code(rows_for(widths)) == 9


def test_centre_may_differ_between_codes():
    widths = bandwidths("fast")
    rows = []
    for code, width in widths.items():
        fs = 0.3e9 + code * 1e6
        rows += rows_for({code: width}, centre=fs - 2e6, fs=fs)
    assert trim.pick_code(rows)[0] == 13


def test_target_moves_the_code():
    widths = bandwidths("typical")
    # 50.65 MHz at code 14 and 49.16 MHz at code 15
    assert trim.pick_code(rows_for(widths), target_mhz=50.0)[0] == 14
    assert trim.pick_code(rows_for(widths), target_mhz=80.0)[0] == 2


# -----------------------------------------------------------------------------
# Ties
# -----------------------------------------------------------------------------

def two_codes(low_width, high_width):
    widths = {code: 90.0 for code in range(16)}
    widths[4], widths[11] = low_width, high_width
    return rows_for(widths)


@pytest.mark.parametrize("low_width, high_width", [(58.0, 62.0), (62.0, 58.0)])
def test_tie_takes_the_lower_code(low_width, high_width):
    for rows in orders(two_codes(low_width, high_width)).values():
        assert trim.pick_code(rows)[0] == 4


def test_equal_gains_take_the_lowest_code():
    widths = {code: 60.0 for code in range(16)}
    for rows in orders(rows_for(widths)).values():
        assert trim.pick_code(rows)[0] == 0


@pytest.mark.parametrize("low_width, high_width, expected", [
    (58.0, 62.01, 4), (58.01, 62.0, 4), (62.01, 58.0, 11), (57.99, 62.0, 11),
])
def test_nearer_code_wins_both_ways(low_width, high_width, expected):
    for rows in orders(two_codes(low_width, high_width)).values():
        assert trim.pick_code(rows)[0] == expected


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def test_command_prints_the_code(tmp_path):
    path = write_csv(tmp_path / "typical.csv", orders(rows_for(bandwidths("typical")))["shuffled"])
    result = run(path)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "code = 9\n"
    assert len([line for line in result.stderr.splitlines() if "width" in line]) == 16
    assert "59.66" in result.stderr

    result = run(path, "--target-mhz", "50")
    assert result.returncode == 0, result.stderr
    assert result.stdout == "code = 14\n"


def test_command_reads_a_centre_moved_file(tmp_path):
    path = write_csv(tmp_path / "slow.csv", rows_for(bandwidths("slow"), centre=FS - 6.5e6)[::-1])
    result = run(path)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "code = 6\n"


# -----------------------------------------------------------------------------
# Centres of the tuning range
# -----------------------------------------------------------------------------
# At one code the width falls with fs, here to 0.96 and 0.92 of its 1 GHz
# value at 0.65 and 0.3 GHz. Nearest 60 MHz by hand at typical: 0.3 GHz code 7
# (59.10, code 6 61.45), 0.65 GHz code 8 (59.40, code 7 61.67), 1 GHz code 9.

SCALES = {0.3e9: 0.92, 0.65e9: 0.96, 1e9: 1.0}


def centred_rows(corner, centres=SCALES, drop=None):
    rows = []
    for centre, scale in centres.items():
        widths = {code: scale * width for code, width in bandwidths(corner).items()}
        rows += [(centre,) + row for row in rows_for(widths, centre=centre - 3e6, fs=centre)
                 if (centre, row[0]) != drop]
    return rows


@pytest.mark.parametrize("centre, expected", [(0.3e9, 7), (0.65e9, 8), (1e9, 9)])
def test_each_centre_on_its_own_table(centre, expected):
    picked = trim.pick_codes(centred_rows("typical", {centre: SCALES[centre]}))
    assert list(picked) == [centre]
    code, widths = picked[centre]
    assert code == expected
    assert widths[8] == pytest.approx(SCALES[centre] * BW_CODE8_MHZ / capacitance(8), rel=1e-9)


@pytest.mark.parametrize("order", ["made", "reversed", "shuffled", "descending"])
def test_centres_in_one_table(order):
    picked = trim.pick_codes(orders(centred_rows("typical"))[order])
    assert {centre: code for centre, (code, _) in picked.items()} == {0.3e9: 7, 0.65e9: 8, 1e9: 9}
    assert list(picked) == sorted(SCALES)


def test_centres_at_the_corners():
    # slow 0.3 GHz: code 4 (60.10, code 5 57.60), fast 0.3 GHz: code 10 (60.95, code 11 58.93)
    for corner, low, high in (("slow", 4, 6), ("fast", 10, 13)):
        picked = trim.pick_codes(centred_rows(corner))
        assert picked[0.3e9][0] == low
        assert picked[1e9][0] == high


def test_a_centre_lacking_a_code_fails():
    with pytest.raises(trim.TrimError, match="centre 650 MHz lacks code 7, which 300 and 1000 MHz hold"):
        trim.pick_codes(centred_rows("typical", drop=(0.65e9, 7)))


def test_every_centre_lacking_a_code_fails():
    rows = [row for row in centred_rows("typical") if row[1] != 15]
    with pytest.raises(trim.TrimError, match="centre 300 MHz: code 15 is missing"):
        trim.pick_codes(rows)


def test_a_centre_with_a_short_code_fails():
    rows = centred_rows("typical")
    rows.remove(next(row for row in rows if row[0] == 0.65e9 and row[1] == 4))
    with pytest.raises(trim.TrimError, match="centre 650 MHz: code 4 has 2 frequencies"):
        trim.pick_codes(rows)


def test_a_table_measured_about_another_centre_fails():
    rows = [row for row in centred_rows("typical") if row[0] != 0.65e9]
    rows += [(0.65e9,) + row for row in rows_for(bandwidths("typical"), fs=0.7e9)]
    with pytest.raises(trim.TrimError, match="centre 650 MHz: code 0 is measured about 700 MHz"):
        trim.pick_codes(rows)


@pytest.mark.parametrize("bad", [(None, 3, 1e9, -2.1), (float("nan"), 3, 1e9, -2.1), (-1e9, 3, 1e9, -2.1),
                                 (True, 3, 1e9, -2.1), (1e9, 3, 1e9)])
def test_garbled_centre_rows_fail(bad):
    with pytest.raises(trim.TrimError):
        trim.pick_codes(centred_rows("typical") + [bad])


def test_no_rows_fail():
    with pytest.raises(trim.TrimError, match="no centre"):
        trim.pick_codes([])


def test_radio_applies_the_nearest_centre():
    codes = {0.3e9: 7, 0.65e9: 8, 1e9: 9}
    assert trim.applied_code(codes, 0.3e9) == 7
    assert trim.applied_code(codes, 0.47e9) == 7
    assert trim.applied_code(codes, 0.48e9) == 8
    assert trim.applied_code(codes, 0.82e9) == 8
    assert trim.applied_code(codes, 0.83e9) == 9
    # halfway, the lower centre's code
    assert trim.applied_code(codes, 0.475e9) == 7
    assert trim.applied_code(codes, 0.825e9) == 8
    with pytest.raises(trim.TrimError):
        trim.applied_code({}, 0.5e9)
    with pytest.raises(trim.TrimError):
        trim.applied_code(codes, float("nan"))


def test_command_prints_a_code_at_each_centre():
    result = run(os.path.join(CASES, "trim_centres.csv"))
    assert result.returncode == 0, result.stderr
    assert result.stdout == "code = 7 at 300 MHz\ncode = 8 at 650 MHz\ncode = 9 at 1000 MHz\n"
    assert len([line for line in result.stderr.splitlines() if "width" in line]) == 48


def test_read_rows_refuses_a_centred_file():
    with pytest.raises(trim.TrimError, match="gives centres"):
        trim.read_rows(os.path.join(CASES, "trim_centres.csv"))


# -----------------------------------------------------------------------------
# Garbled input
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("trim_no_header.csv", "line 1: the header"),
    ("trim_missing_code.csv", "code 1 is missing"),
    ("trim_missing_freq.csv", "code 0 has 2 frequencies"),
    ("trim_repeated.csv", "line 5: code 0 at 1000 MHz repeats line 3"),
    ("trim_text.csv", "line 3: gain_db 'low' is not a number"),
    ("trim_nan.csv", "line 3: gain_db 'nan' is not finite"),
    ("trim_inf.csv", "line 3: freq_hz 'inf' is not finite"),
    ("trim_code_range.csv", "line 2: code 16 is outside 0..15"),
    ("trim_code_fraction.csv", "line 2: code '2.5' is not an integer"),
    ("trim_wrong_fields.csv", "line 3: 4 fields"),
    ("trim_spacing.csv", "not three frequencies spaced equally"),
    ("trim_no_minimum.csv", "code 0: 1/G^2 has no minimum"),
    ("trim_floor.csv", "code 0: 1/G^2 has a floor"),
    ("trim_centre_lacks_code.csv", "centre 650 MHz lacks code 7, which 300 and 1000 MHz hold"),
    ("trim_centre_elsewhere.csv", "centre 650 MHz: code 3 is measured about 660 MHz"),
    ("trim_centre_nan.csv", "line 2: centre_hz 'nan' is not finite"),
    ("trim_centre_negative.csv", "line 2: centre_hz -1000000000.0 is not positive"),
    ("trim_centre_fields.csv", "line 3: 3 fields, expected 4"),
])
def test_garbled_file_fails(name, message):
    result = run(os.path.join(CASES, name))
    assert result.returncode == 1
    assert result.stdout == ""
    assert message in result.stderr


def test_missing_and_empty_files_fail(tmp_path):
    result = run(tmp_path / "none.csv")
    assert result.returncode == 1
    assert "cannot read" in result.stderr

    (tmp_path / "empty.csv").write_text("")
    result = run(tmp_path / "empty.csv")
    assert result.returncode == 1
    assert "header" in result.stderr


def test_last_code_missing_fails(tmp_path):
    rows = [row for row in rows_for(bandwidths("typical")) if row[0] != 15]
    result = run(write_csv(tmp_path / "short.csv", rows))
    assert result.returncode == 1
    assert "code 15 is missing" in result.stderr


def test_fourth_frequency_fails(tmp_path):
    rows = rows_for(bandwidths("typical")) + [(7, FS + 2 * STEP, -9.0)]
    result = run(write_csv(tmp_path / "extra.csv", rows))
    assert result.returncode == 1
    assert "code 7 has 4 frequencies" in result.stderr


@pytest.mark.parametrize("bad", [
    (3, FS, "-2.1"),
    (3, FS, float("nan")),
    (3.0, FS, -2.1),
    (16, FS, -2.1),
    (3, -FS, -2.1),
    (3, FS),
])
def test_garbled_rows_fail_on_import(bad):
    rows = [row for row in rows_for(bandwidths("typical")) if not (row[0] == 3 and row[1] == FS)]
    with pytest.raises(trim.TrimError):
        trim.pick_code(rows + [bad])


def test_repeated_row_fails_on_import():
    rows = rows_for(bandwidths("typical"))
    with pytest.raises(trim.TrimError, match="given twice"):
        trim.pick_code(rows + [rows[4]])
