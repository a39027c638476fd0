import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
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


def test_falling_sweep_is_turned_round():
    temps, volts = plots.read_data(CASES / "plots_sweep_falling.dat", "temp", ["v(vout)"], falling=True)
    assert list(temps) == [-20.0, 27.0, 85.0]
    assert list(volts) == pytest.approx([0.308, 0.367, 0.44])


def test_falling_sweep_without_the_option_fails():
    with pytest.raises(plots.PlotError, match="does not rise"):
        plots.read_data(CASES / "plots_sweep_falling.dat", "temp", ["v(vout)"])


def test_mixed_order_fails_even_when_falling_is_allowed():
    with pytest.raises(plots.PlotError, match="does not rise"):
        plots.read_data(CASES / "plots_rin_falling.dat", "frequency", ["zin", "zin_peer"], falling=True)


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


# rejection, noise and the supply step

def psrr_run(folder, case="plots_psrr.dat"):
    for corner in plots.CORNERS:
        (folder / "psrr" / corner).mkdir(parents=True)
        shutil.copy(CASES / case, folder / "psrr" / corner / "psrr.dat")


def test_rejection_is_the_negated_gain(tmp_path):
    psrr_run(tmp_path / "run")
    config = tmp_path / "tsense.toml"
    config.write_text('[[spec]]\nname = "psrr"\nfigure = "psrr.psrr_db"\nmin = 30\n')
    curves, least = plots.load_psrr(plots.Sources(tmp_path / "run"), config)
    frequency, rejection = curves["slow"]
    assert frequency[0] == 1000.0
    assert rejection[0] == pytest.approx(65.6629, abs=1e-4)
    assert least == 30


def test_an_old_psrr_table_fails(tmp_path):
    psrr_run(tmp_path / "run", case="plots_rin.dat")
    with pytest.raises(plots.PlotError, match="no column 'gain_db'"):
        plots.load_psrr(plots.Sources(tmp_path / "run"))


def test_a_limit_needs_its_row(tmp_path):
    config = tmp_path / "tsense.toml"
    config.write_text('[[spec]]\nname = "noise"\nfigure = "noise.noise_estimate_c_rms"\nmax = 0.3\n')
    with pytest.raises(plots.PlotError, match="no row psrr"):
        plots.row_limit(config, "psrr", "min")


def step_run(folder, log="sheet_step.log"):
    where = folder / "datasheet.sim.supply_step/spec/supply_step/tt"
    where.mkdir(parents=True)
    shutil.copy(CASES / "plots_step.dat", where / "supply_step.dat")
    shutil.copy(CASES / log, where / "run.log")


def test_supply_step_is_read(tmp_path):
    (tmp_path / "run").mkdir()
    step_run(tmp_path / "sheet")
    time, rail, vout, levels, starts, slope = plots.load_step(plots.Sources(tmp_path / "run", datasheet=tmp_path / "sheet"))
    assert time[2] == pytest.approx(5.01e-6)
    assert rail[2] - rail[1] == pytest.approx(0.12)
    assert levels == {"up": pytest.approx(0.366785), "down": pytest.approx(0.366732)}
    assert starts == {"up": pytest.approx(5e-6), "down": pytest.approx(105e-6)}
    assert slope == pytest.approx(1.25879e-3)


@pytest.mark.parametrize("edit", [
    lambda rail: [str(2.52 - float(volts)) for volts in rail],
    lambda rail: ["1.2000000000e+00"] * len(rail),
])
def test_a_rail_without_its_two_steps_fails(tmp_path, edit):
    (tmp_path / "run").mkdir()
    step_run(tmp_path / "sheet")
    table = tmp_path / "sheet/datasheet.sim.supply_step/spec/supply_step/tt/supply_step.dat"
    header, *rows = table.read_text().splitlines()
    fields = [row.split() for row in rows]
    rail = edit([field[1] for field in fields])
    table.write_text("\n".join([header] + [f"{field[0]} {volts} {field[2]}" for field, volts in zip(fields, rail)]) + "\n")
    with pytest.raises(plots.PlotError, match="step up once and then down once"):
        plots.load_step(plots.Sources(tmp_path / "run", datasheet=tmp_path / "sheet"))


def test_supply_step_without_its_levels_fails(tmp_path):
    (tmp_path / "run").mkdir()
    step_run(tmp_path / "sheet", log="plots_settle.log")
    with pytest.raises(plots.PlotError, match="0 lines 'up_level_v"):
        plots.load_step(plots.Sources(tmp_path / "run", datasheet=tmp_path / "sheet"))


def test_supply_step_needs_make_datasheet(tmp_path):
    (tmp_path / "run").mkdir()
    with pytest.raises(plots.PlotError, match="make datasheet runs the supply_step bench"):
        plots.load_step(plots.Sources(tmp_path / "run", datasheet=tmp_path))


# process monitor

def monitor_run(folder, samples=3):
    for corner, curve in (("tt", "tt"), ("slow", "ss"), ("fast", "ff")):
        (folder / "monitor" / corner).mkdir(parents=True)
        shutil.copy(CASES / f"monitor_sweep_{curve}.dat", folder / "monitor" / corner / "monitor_sweep.dat")
    for number in range(1, samples + 1):
        where = folder / "monitor" / f"tt_sample_{number}"
        where.mkdir(parents=True)
        shutil.copy(CASES / "plots_monitor_sample.dat", where / "monitor_sweep.dat")


def test_monitor_sweeps_and_curves_are_read(tmp_path):
    monitor_run(tmp_path / "run", samples=10)
    corners, samples, curves = plots.load_monitor(plots.Sources(tmp_path / "run"), CASES / "monitor_coefficients.py")
    temps, volts = corners["slow"]
    assert temps[0] == -20.0 and temps[-1] == 85.0
    assert volts[0] == pytest.approx(0.419809) and volts[-1] == pytest.approx(0.336964)
    assert corners["fast"][1][0] == pytest.approx(0.320409)
    assert len(samples) == 10 and samples[9][1][0] == pytest.approx(0.36)
    assert curves["ff"] == (0.29, -0.0006, 1e-6)


def test_monitor_curves_are_drawn_in_their_corners_colours(tmp_path):
    monitor_run(tmp_path / "run")
    data = plots.load_monitor(plots.Sources(tmp_path / "run"), CASES / "monitor_coefficients.py")
    figure = plots.draw_monitor(data)
    lines = figure.axes[0].get_lines()
    dashed = {line.get_color(): line for line in lines if line.get_linestyle() == "--" and len(line.get_xdata())}
    # each curve at 27 degC in mV: ss 380, tt 330, ff 290
    for corner, at_27 in (("slow", 380.0), ("tt", 330.0), ("fast", 290.0)):
        line = dashed[plots.COLOURS[corner]]
        assert np.interp(27.0, line.get_xdata(), line.get_ydata()) == pytest.approx(at_27, abs=1e-6)
    solid = [line for line in lines if line.get_label().startswith("slow")]
    assert solid[0].get_ydata()[0] == pytest.approx(419.809)
    assert sum(line.get_color() == "0.7" for line in lines) == 3
    plots.plt.close(figure)


def test_monitor_without_its_mismatch_runs_fails(tmp_path):
    monitor_run(tmp_path / "run", samples=0)
    with pytest.raises(plots.PlotError, match="no tt_sample_\\* runs"):
        plots.load_monitor(plots.Sources(tmp_path / "run"), CASES / "monitor_coefficients.py")


def test_monitor_with_a_gap_in_its_runs_fails(tmp_path):
    monitor_run(tmp_path / "run")
    shutil.rmtree(tmp_path / "run/monitor/tt_sample_2")
    with pytest.raises(plots.PlotError, match="no tt_sample_2 among 2 samples"):
        plots.load_monitor(plots.Sources(tmp_path / "run"), CASES / "monitor_coefficients.py")


def test_a_garbled_monitor_sweep_fails(tmp_path):
    monitor_run(tmp_path / "run")
    shutil.copy(CASES / "monitor_sweep_garbled.dat", tmp_path / "run/monitor/tt_sample_3/monitor_sweep.dat")
    with pytest.raises(plots.PlotError, match="tt_sample_3/monitor_sweep.dat.*not a number"):
        plots.load_monitor(plots.Sources(tmp_path / "run"), CASES / "monitor_coefficients.py")


def test_a_monitor_run_without_a_corner_fails(tmp_path):
    monitor_run(tmp_path / "run")
    (tmp_path / "run/monitor/fast/monitor_sweep.dat").unlink()
    with pytest.raises(plots.PlotError, match="fast/monitor_sweep.dat: missing"):
        plots.load_monitor(plots.Sources(tmp_path / "run"), CASES / "monitor_coefficients.py")


@pytest.mark.parametrize("name, message", [
    ("monitor_coefficients_crossed.py", "does not lie above"),
    ("monitor_coefficients_no_ff.py", "no ff curve"),
    ("no_such_coefficients.py", "no coefficients"),
])
def test_bad_monitor_curves_fail(tmp_path, name, message):
    monitor_run(tmp_path / "run")
    with pytest.raises(plots.PlotError, match=message):
        plots.load_monitor(plots.Sources(tmp_path / "run"), CASES / name)
