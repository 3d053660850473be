# -----------------------------------------------------------------------------
# test_montecarlo.py : phase statistics on known and broken sample logs
# -----------------------------------------------------------------------------

import math
import os
import shutil
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(os.path.dirname(HERE), "benches", "montecarlo.py")
CASES = os.path.join(HERE, "cases", "montecarlo")
sys.path.insert(0, os.path.dirname(SCRIPT))

import montecarlo  # noqa: E402

LIMITS = montecarlo.Limits(235.0, 265.0, 0.0)

# Values of the three sample logs, by phase and by boundary:
#   width LO1 240, 244, 248   mean 244, sigma 4
#   width LO2 251, 250, 249   mean 250, sigma 1, falling
#   width LO3 249, 250, 251   mean 250, sigma 1, rising
#   width LO4 250, 250, 250   sigma 0
#   gap 1-2   6, 8, 10        mean 8, sigma 2
#   gap 4-1   1, 2, 6         mean 3, sigma sqrt(7)


def case(name):
    return os.path.join(CASES, name)


def make_runs(folder, corner, logs):
    for sample, log in enumerate(logs, start=1):
        run = folder / f"{corner}_sample_{sample}"
        run.mkdir(parents=True)
        if log is not None:
            shutil.copy(case(log), run / "run.log")
    return folder


def run(folder, corners, samples, *options):
    command = [sys.executable, SCRIPT, str(folder), "--corners", corners, "--samples", str(samples), *options]
    return subprocess.run(command, capture_output=True, text=True)


def table_rows(text):
    rows = {}
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if line.startswith("| width") or line.startswith("| gap"):
            rows.setdefault(cells[0], []).append([float(cell) for cell in cells[1:]])
    return rows


# -----------------------------------------------------------------------------
# Logs
# -----------------------------------------------------------------------------

def test_log_values_in_bench_order():
    values = montecarlo.read_log(case("sample_c.log"))
    assert values == {"width_ps": [248.0, 249.0, 251.0, 250.0], "gap_ps": [10.0, 7.0, 9.0, 6.0]}


@pytest.mark.parametrize("name, says", [
    ("garbled.log", "width_ps '$&width3' is not a number"),
    ("nan.log", "gap_ps 'nan' is not finite"),
    ("short.log", "3 values of gap_ps, 4 expected"),
    ("empty.log", "0 values of width_ps, 4 expected"),
    ("error.log", "ngspice reports 'Error: measure"),
    ("absent.log", "cannot read"),
])
def test_broken_log_fails(name, says):
    with pytest.raises(montecarlo.MonteCarloError) as error:
        montecarlo.read_log(case(name))
    assert says in str(error.value)


def test_limits_of_the_locked_rows():
    assert montecarlo.read_limits() == LIMITS


def test_limits_without_the_rows_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "phase_width_mismatch"\nmin = 235.0\nmax = 265.0\n')
    with pytest.raises(montecarlo.MonteCarloError, match="phase_overlap_mismatch"):
        montecarlo.read_limits(str(path))


# -----------------------------------------------------------------------------
# Statistics
# -----------------------------------------------------------------------------

def test_known_mean_and_sample_sigma():
    summary = montecarlo.summarise([240.0, 244.0, 248.0])
    assert summary.count == 3
    assert summary.mean == pytest.approx(244.0, rel=1e-12)
    assert summary.sigma == pytest.approx(4.0, rel=1e-12)
    assert summary.low == pytest.approx(232.0, rel=1e-12)
    assert summary.high == pytest.approx(256.0, rel=1e-12)


@pytest.mark.parametrize("values", [[251.0, 250.0, 249.0], [249.0, 250.0, 251.0], [250.0, 251.0, 249.0]])
def test_least_and_greatest_in_any_order(values):
    summary = montecarlo.summarise(values)
    assert (summary.least, summary.greatest) == (249.0, 251.0)
    assert summary.sigma == pytest.approx(1.0, rel=1e-12)


def test_one_value_gives_no_sigma():
    with pytest.raises(montecarlo.MonteCarloError):
        montecarlo.summarise([250.0])


def test_corner_summaries_follow_phases_and_boundaries():
    runs = [montecarlo.read_log(case(name)) for name in ("sample_a.log", "sample_b.log", "sample_c.log")]
    widths, gaps = montecarlo.summarise_corner(runs)
    assert [widths[phase].mean for phase in ("LO1", "LO2", "LO3", "LO4")] == pytest.approx([244, 250, 250, 250])
    assert (widths["LO2"].least, widths["LO2"].greatest) == (249.0, 251.0)
    assert (widths["LO3"].least, widths["LO3"].greatest) == (249.0, 251.0)
    assert widths["LO4"].sigma == 0.0
    assert gaps["1-2"].sigma == pytest.approx(2.0, rel=1e-12)
    assert gaps["4-1"].mean == pytest.approx(3.0, rel=1e-12)
    assert gaps["4-1"].sigma == pytest.approx(math.sqrt(7.0), rel=1e-12)
    assert gaps["4-1"].low == pytest.approx(3.0 - 3.0 * math.sqrt(7.0), rel=1e-12)


# -----------------------------------------------------------------------------
# Goal
# -----------------------------------------------------------------------------

def summary(mean, sigma):
    return montecarlo.Summary(64, mean, sigma, mean - 2 * sigma, mean + 2 * sigma)


def goal(widths, gaps):
    return montecarlo.judge(dict(widths), dict(gaps), LIMITS)


WIDTHS = [("LO1", summary(245.0, 2.0)), ("LO2", summary(250.0, 2.0)), ("LO3", summary(255.0, 2.0)), ("LO4", summary(250.0, 1.0))]
GAPS = [("1-2", summary(8.0, 2.0)), ("2-3", summary(8.0, 1.0)), ("3-4", summary(7.0, 2.0)), ("4-1", summary(9.0, 1.0))]


def test_goal_met():
    assert goal(WIDTHS, GAPS) == (True, [])


@pytest.mark.parametrize("index, entry, says", [
    (0, ("LO1", summary(241.0, 2.01)), "Width LO1 mean - 3 sigma 234.97 ps is below 235 ps"),
    (2, ("LO3", summary(259.0, 2.01)), "Width LO3 mean + 3 sigma 265.03 ps is above 265 ps"),
])
@pytest.mark.parametrize("reverse", [False, True])
def test_goal_missed_by_a_width(index, entry, says, reverse):
    widths = list(WIDTHS)
    widths[index] = entry
    met, misses = goal(widths[::-1] if reverse else widths, GAPS)
    assert not met
    assert misses == [says]


@pytest.mark.parametrize("reverse", [False, True])
def test_goal_missed_by_a_gap(reverse):
    gaps = list(GAPS)
    gaps[1] = ("2-3", summary(3.0, 1.01))
    met, misses = goal(WIDTHS, gaps[::-1] if reverse else gaps)
    assert not met
    assert misses == ["Gap 2-3 mean - 3 sigma -0.03 ps is below 0 ps"]


@pytest.mark.parametrize("reverse", [False, True])
def test_goal_line_names_the_worst(reverse):
    widths = WIDTHS[::-1] if reverse else WIDTHS
    gaps = GAPS[::-1] if reverse else GAPS
    line = montecarlo.goal_line("tt", dict(widths), dict(gaps), LIMITS)
    assert line == ("Three-sigma goal at tt: met. Least width mean - 3 sigma 239.00 ps (LO1), "
                    "greatest width mean + 3 sigma 261.00 ps (LO3), least gap mean - 3 sigma 1.00 ps (3-4).")


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def test_command_writes_the_table(tmp_path):
    folder = make_runs(tmp_path / "phase", "tt", ["sample_a.log", "sample_b.log", "sample_c.log"])
    table = tmp_path / "table.md"
    result = run(folder, "tt", 3, "--table", str(table))
    assert result.returncode == 0, result.stderr
    assert table.read_text() == result.stdout
    rows = table_rows(result.stdout)
    assert rows["width LO1"] == [[3, 244.0, 4.0, 240.0, 248.0, 232.0, 256.0]]
    assert rows["width LO2"][0][3:5] == [249.0, 251.0]
    assert rows["width LO3"][0][3:5] == [249.0, 251.0]
    assert rows["gap 1-2"] == [[3, 8.0, 2.0, 6.0, 10.0, 2.0, 14.0]]
    assert list(rows) == ["width LO1", "width LO2", "width LO3", "width LO4", "gap 1-2", "gap 2-3", "gap 3-4", "gap 4-1"]
    assert "Three-sigma goal at tt: missed. Width LO1 mean - 3 sigma 232.00 ps is below 235 ps. " \
           "Gap 4-1 mean - 3 sigma -4.94 ps is below 0 ps." in result.stdout


def test_command_judges_each_corner(tmp_path):
    folder = make_runs(tmp_path / "phase", "tt", ["sample_a.log", "sample_b.log", "sample_c.log"])
    make_runs(folder, "ff_hot", ["sample_b.log", "sample_b.log", "sample_b.log"])
    result = run(folder, "tt,ff_hot", 3)
    assert result.returncode == 0, result.stderr
    assert "Three-sigma goal at tt: missed." in result.stdout
    assert "Three-sigma goal at ff_hot: met." in result.stdout
    assert table_rows(result.stdout)["gap 4-1"][1] == [3, 2.0, 0.0, 2.0, 2.0, 2.0, 2.0]


@pytest.mark.parametrize("logs, says", [
    (["sample_a.log", None, "sample_c.log"], "cannot read"),
    (["sample_a.log", "garbled.log", "sample_c.log"], "is not a number"),
    (["sample_a.log", "sample_b.log", "short.log"], "4 expected"),
])
def test_command_fails_on_a_broken_sample(tmp_path, logs, says):
    folder = make_runs(tmp_path / "phase", "tt", logs)
    result = run(folder, "tt", 3)
    assert result.returncode == 1
    assert says in result.stderr
    assert result.stdout == ""


def test_command_fails_on_a_missing_sample(tmp_path):
    folder = make_runs(tmp_path / "phase", "tt", ["sample_a.log", "sample_b.log", "sample_c.log"])
    shutil.rmtree(folder / "tt_sample_2")
    result = run(folder, "tt", 3)
    assert result.returncode == 1
    assert "tt: sample 2 of 3 is missing" in result.stderr


def test_command_fails_on_a_sample_beyond_the_count(tmp_path):
    folder = make_runs(tmp_path / "phase", "tt", ["sample_a.log", "sample_b.log", "sample_c.log"])
    result = run(folder, "tt", 2)
    assert result.returncode == 1
    assert "tt: sample 3 in" in result.stderr


def test_command_fails_on_a_missing_corner(tmp_path):
    folder = make_runs(tmp_path / "phase", "tt", ["sample_a.log", "sample_b.log"])
    result = run(folder, "tt,ss_cold", 2)
    assert result.returncode == 1
    assert "ss_cold: sample 1 of 2 is missing" in result.stderr


@pytest.mark.parametrize("corners, samples", [("tt", 1), ("", 2)])
def test_command_refuses_too_little(tmp_path, corners, samples):
    folder = make_runs(tmp_path / "phase", "tt", ["sample_a.log", "sample_b.log"])
    assert run(folder, corners, samples).returncode == 1
