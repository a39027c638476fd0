import shutil
from pathlib import Path

import numpy as np
import pytest

from commands import figures, run_module
from tsense.fit import FitError, fit_error, read_sweep, vout_at

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

SLOPE = 1.19e-3
BOW = 0.5e-3
GRID = np.linspace(-20.0, 85.0, 22)
FINE_GRID = np.linspace(-20.0, 85.0, 43)


def ptat(temps, slope=SLOPE):
    return slope * (np.asarray(temps) + 273.15)


def bowed(temps, slope=SLOPE, bow=BOW):
    shape = 1 - ((np.asarray(temps) - 32.5) / 52.5) ** 2
    return ptat(temps, slope) + bow * shape


def run_fit(*arguments, signoff_dir=None):
    return run_module("tsense.fit", *arguments, signoff_dir=signoff_dir)


# straight line

def test_ptat_line_has_no_error():
    temps, volts = read_sweep(CASES / "ptat_line.dat")
    worst, slope, errors = fit_error(temps, volts)
    assert len(errors) == 22
    assert worst < 1e-6
    assert slope == pytest.approx(SLOPE, rel=1e-7)
    assert vout_at(temps, volts, 27.0) == pytest.approx(1.19e-3 * 300.15, abs=1e-9)


def test_ptat_line_command():
    values = figures(run_fit(CASES / "ptat_line.dat"))
    assert set(values) == {"fit_error_c", "slope_mv_per_c", "vout_27c_v"}
    assert values["fit_error_c"] < 1e-5
    assert values["slope_mv_per_c"] == pytest.approx(1.19, rel=1e-5)
    assert values["vout_27c_v"] == pytest.approx(0.3571785, rel=1e-5)


def test_default_file_in_signoff_dir(tmp_path):
    shutil.copy(CASES / "ptat_line.dat", tmp_path / "tempsweep.dat")
    assert figures(run_fit(signoff_dir=tmp_path))["slope_mv_per_c"] == pytest.approx(1.19, rel=1e-5)

    (tmp_path / "corner").mkdir()
    shutil.copy(CASES / "ptat_bow.dat", tmp_path / "corner" / "sweep.dat")
    assert figures(run_fit("corner/sweep.dat", signoff_dir=tmp_path))["fit_error_c"] > 0.4


def test_no_file_and_no_signoff_dir():
    result = run_fit()
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


# quadratic bow

def test_bow_from_file():
    # The 5 degC grid misses the 32.5 degC peak, so the worst point sits 2.5 degC off it.
    expected = 0.5 / 1.19 * (1 - (2.5 / 52.5) ** 2)
    temps, volts = read_sweep(CASES / "ptat_bow.dat")
    worst, slope, _ = fit_error(temps, volts)
    assert worst == pytest.approx(expected, abs=1e-6)
    assert slope == pytest.approx(SLOPE, rel=1e-7)
    assert figures(run_fit(CASES / "ptat_bow.dat"))["fit_error_c"] == pytest.approx(expected, abs=1e-5)


def test_bow_peak_is_half_millivolt_over_slope():
    worst, _, errors = fit_error(FINE_GRID, bowed(FINE_GRID))
    assert worst == pytest.approx(0.420168, abs=1e-6)
    assert FINE_GRID[np.argmax(np.abs(errors))] == 32.5


def test_gain_off_by_two_is_caught():
    worst, slope, _ = fit_error(FINE_GRID, bowed(FINE_GRID))
    assert worst == pytest.approx(BOW / SLOPE, abs=1e-6)
    assert abs(worst - BOW / (2 * SLOPE)) > 0.2
    assert abs(worst - 2 * BOW / SLOPE) > 0.4
    assert slope == pytest.approx(SLOPE, rel=1e-9)
    assert abs(slope - 2 * SLOPE) > 1e-3


def test_error_follows_the_measured_slope():
    steep, _, _ = fit_error(FINE_GRID, bowed(FINE_GRID, slope=2 * SLOPE))
    assert steep == pytest.approx(BOW / (2 * SLOPE), abs=1e-6)


# falling or flat output

def test_inverted_line_is_rejected():
    with pytest.raises(FitError, match="slope"):
        fit_error(GRID, 0.7 - bowed(GRID))
    with pytest.raises(FitError, match="slope"):
        fit_error(GRID, np.full(GRID.size, 0.36))

    result = run_fit(CASES / "inverted.dat")
    assert result.returncode != 0
    assert "slope" in result.stderr
    assert "=" not in result.stdout


# worst case of either sign

@pytest.mark.parametrize("name", ["two_sided_positive_first.dat", "two_sided_negative_first.dat"])
def test_worst_magnitude_from_file(name):
    temps, volts = read_sweep(CASES / name)
    worst, _, errors = fit_error(temps, volts)
    assert worst == pytest.approx(0.7, abs=1e-6)
    assert errors.max() == pytest.approx(0.3, abs=1e-6)
    assert errors.min() == pytest.approx(-0.7, abs=1e-6)
    assert figures(run_fit(CASES / name))["fit_error_c"] == pytest.approx(0.7, abs=1e-5)


@pytest.mark.parametrize("first, second", [(0.3, -0.7), (-0.7, 0.3)])
def test_worst_magnitude_in_code(first, second):
    volts = ptat(GRID)
    volts[GRID == 0] += first * SLOPE
    volts[GRID == 60] += second * SLOPE
    worst, _, _ = fit_error(GRID, volts)
    assert worst == pytest.approx(0.7, abs=1e-9)


# bad input

BAD_CASES = {
    "absent.dat": "cannot read",
    "empty.dat": "empty",
    "header_only.dat": "header only",
    "no_header.dat": "not the temp scale",
    "garbled_columns.dat": "fields",
    "garbled_number.dat": "not a number",
    "no_cold_end.dat": "-20 degC",
    "no_hot_end.dat": "85 degC",
    "nan.dat": "nan",
    "inf.dat": "inf",
    "two_points.dat": "needs at least 3",
    "inverted.dat": "slope",
}


@pytest.mark.parametrize("name", sorted(BAD_CASES))
def test_bad_sweep_raises(name):
    with pytest.raises(FitError, match=BAD_CASES[name]):
        fit_error(*read_sweep(CASES / name))


@pytest.mark.parametrize("name", sorted(BAD_CASES))
def test_bad_sweep_fails_the_command(name):
    result = run_fit(CASES / name)
    assert result.returncode != 0
    assert BAD_CASES[name] in result.stderr
    assert "=" not in result.stdout


def test_missing_column():
    with pytest.raises(FitError, match="v\\(out\\)"):
        read_sweep(CASES / "ptat_line.dat", column="v(out)")
    assert run_fit("--column", "v(out)", CASES / "ptat_line.dat").returncode != 0


def test_other_column_by_name():
    temps, current = read_sweep(CASES / "ptat_line.dat", column="i(vcore)")
    worst, _, _ = fit_error(temps, current)
    assert worst < 1e-6


def test_nan_in_arrays():
    volts = ptat(GRID)
    volts[5] = np.nan
    with pytest.raises(FitError, match="NaN"):
        fit_error(GRID, volts)
