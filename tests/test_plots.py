import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / "doc" / "plots" / "make_plots.py"

spec = importlib.util.spec_from_file_location("make_plots", SCRIPT)
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


# readers

def test_reads_a_table():
    frequency, modified, peer = plots.read_positive(CASES / "plots_rin.dat", "frequency", ["zin", "zin_peer"])
    assert frequency[0] == 100.0
    assert modified[0] == pytest.approx(462.725)
    assert peer[-1] == pytest.approx(27200.0)


@pytest.mark.parametrize("name, message", [
    ("no_such_file.dat", "cannot read"),
    ("empty.dat", "empty file"),
    ("plots_rin_garbled.dat", "not a number"),
    ("plots_rin_falling.dat", "does not rise"),
])
def test_bad_table_fails(name, message):
    with pytest.raises(plots.PlotError, match=message):
        plots.read_data(CASES / name, "frequency", ["zin", "zin_peer"])


def test_missing_column_fails():
    with pytest.raises(plots.PlotError, match="no column 'onoise_spectrum'"):
        plots.read_data(CASES / "plots_rin.dat", "frequency", ["onoise_spectrum"])


def test_zero_on_a_log_axis_fails():
    with pytest.raises(plots.PlotError, match="log axis"):
        plots.read_positive(CASES / "plots_noise_zero.dat", "frequency", ["onoise_spectrum"])


def test_reads_a_figure():
    assert plots.read_figure(CASES / "plots_settle.log", "slope_mv_per_c") == pytest.approx(1.25009)


@pytest.mark.parametrize("name, figure, message", [
    ("no_such_file.log", "slope_mv_per_c", "cannot read"),
    ("plots_settle_garbled.log", "slope_mv_per_c", "not a number"),
    ("plots_settle.log", "shift_c", "0 lines"),
])
def test_bad_figure_fails(name, figure, message):
    with pytest.raises(plots.PlotError, match=message):
        plots.read_figure(CASES / name, figure)


# run folders

def test_files_of_a_run_come_from_one_folder(tmp_path):
    run = tmp_path / "run"
    fallback = tmp_path / "fallback"
    (run / "settle" / "tt").mkdir(parents=True)
    (fallback / "settle" / "tt").mkdir(parents=True)
    (run / "settle" / "tt" / "run.log").write_text("")
    for name in ("settle_above.dat", "settle_below.dat", "run.log"):
        (fallback / "settle" / "tt" / name).write_text("")

    sources = plots.Sources(run, [fallback])
    found = sources.files("settle", "tt", "settle_above.dat", "run.log")
    assert [path.parent for path in found] == [fallback / "settle" / "tt"] * 2

    with pytest.raises(plots.PlotError, match="settle_above.dat: missing"):
        plots.Sources(run).files("settle", "tt", "settle_above.dat", "run.log")


def test_script_fails_on_an_empty_run(tmp_path):
    (tmp_path / "run").mkdir()
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "run"), "--out", str(tmp_path / "out")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "tempsweep/tt/tempsweep.dat: missing" in result.stderr
    assert not (tmp_path / "out").exists()


def test_script_fails_on_a_garbled_file(tmp_path):
    run = tmp_path / "run"
    for corner in ("tt", "slow", "fast"):
        (run / "tempsweep" / corner).mkdir(parents=True)
        shutil.copy(CASES / "ptat_line.dat", run / "tempsweep" / corner / "tempsweep.dat")
    shutil.copy(CASES / "garbled_number.dat", run / "tempsweep" / "slow" / "tempsweep.dat")
    result = subprocess.run([sys.executable, str(SCRIPT), str(run), "--out", str(tmp_path / "out")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "slow/tempsweep.dat" in result.stderr and "not a number" in result.stderr
    assert not (tmp_path / "out").exists()
