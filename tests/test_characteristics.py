import math
from pathlib import Path

import numpy as np
import pytest

from tsense import characteristics
from tsense.characteristics import TableError, read_values, summary

MAX_ROW = {"name": "supply", "max": 0.5}
MIN_ROW = {"name": "core_loop", "min": 45}


@pytest.mark.parametrize("found", [
    [("tt", 0.2), ("slow", 0.1), ("fast", 0.3)],
    [("fast", 0.3), ("slow", 0.1), ("tt", 0.2)],
])
def test_a_maximum_row_is_worst_at_its_largest(found):
    worst, typical, best = summary(MAX_ROW, found)
    assert worst == ("fast", 0.3)
    assert typical == ("tt", 0.2)
    assert best == ("slow", 0.1)


@pytest.mark.parametrize("found", [
    [("tt", 60.0), ("slow", 59.1), ("fast", 63.5)],
    [("fast", 63.5), ("slow", 59.1), ("tt", 60.0)],
])
def test_a_minimum_row_is_worst_at_its_smallest(found):
    worst, _, best = summary(MIN_ROW, found)
    assert worst == ("slow", 59.1)
    assert best == ("fast", 63.5)


def test_mismatch_rows_take_the_median_as_typical():
    row = {"name": "fit_error_mismatch", "max": 2, "samples": 3}
    _, typical, _ = summary(row, [("slow sample 1", 0.5), ("slow sample 2", 0.3), ("slow sample 3", 0.4)])
    assert typical == ("median", 0.4)


@pytest.mark.parametrize("found", [
    [("tt sample 1", 0.02), ("tt sample 2", 0.25), ("tt sample 3", 0.1)],
    [("tt sample 3", 0.1), ("tt sample 2", 0.25), ("tt sample 1", 0.02)],
])
def test_mismatch_rows_at_tt_take_the_median_as_typical(found):
    row = {"name": "monitor_tt", "max": 0.3, "samples": 3}
    worst, typical, best = summary(row, found)
    assert (worst, typical, best) == (("tt sample 2", 0.25), ("median", 0.1), ("tt sample 1", 0.02))


def test_tt_with_a_condition_is_typical():
    _, typical, _ = summary(MAX_ROW, [("slow temp=27", 0.1), ("tt temp=27", 0.2)])
    assert typical == ("tt temp=27", 0.2)


def test_a_row_without_values_fails():
    with pytest.raises(TableError, match="no value"):
        summary(MAX_ROW, [])


def test_values_are_read(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nsupply,tt temp=27,0.035,degC,schematic\n"
                    "supply,fast temp=27,0.128,degC,schematic\n")
    assert read_values(path) == {"supply": [("tt temp=27", 0.035), ("fast temp=27", 0.128)]}


@pytest.mark.parametrize("text", [
    "",
    "row,where,value,unit,netlist\nsupply,tt,fast,degC,schematic\n",
    "row,where,value,unit,netlist\nsupply,tt,0.1,degC,schematic,extra\n",
])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(TableError):
        read_values(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(TableError, match="cannot read"):
        read_values(tmp_path / "values.csv")


def test_document_needs_its_markers(tmp_path):
    document = tmp_path / "datasheet.md"
    document.write_text("# tsense\n")
    with pytest.raises(TableError, match="markers"):
        characteristics.rewrite(document, "characteristics", ["| a |"], "a run")


def test_document_table_is_replaced(tmp_path):
    document = tmp_path / "datasheet.md"
    begin = characteristics.MARKER.format("rejection")
    end = characteristics.END.format("rejection")
    document.write_text(f"before\n{begin}\nold\n{end}\nafter\n")
    characteristics.rewrite(document, "rejection", ["| new |"], "the run")
    text = document.read_text()
    assert "old" not in text and "| new |" in text and "From the run." in text
    assert text.startswith("before\n") and text.endswith("\nafter\n")


def test_a_figure_printed_twice_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("psrr_db_1khz = -71.5\npsrr_db_1khz = -70\n")
    with pytest.raises(TableError, match="2 lines"):
        characteristics.bench_figures(log, ["psrr_db_1khz"])


def test_a_garbled_figure_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("psrr_db_1khz = loud\n")
    with pytest.raises(TableError, match="loud"):
        characteristics.bench_figures(log, ["psrr_db_1khz"])


def test_model_tables_need_every_corner(tmp_path):
    with pytest.raises(TableError):
        characteristics.model_tables(tmp_path / "runs", tmp_path / "sweeps")


# rejection and noise of the full run

CASES = Path(__file__).resolve().parent / "cases"


def place(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def rejection_run(folder, psrr=None, corners=characteristics.CORNERS):
    for corner in corners:
        place(folder / "psrr" / corner / "run.log", psrr or (CASES / "sheet_psrr.log").read_text())
        place(folder / "noise" / corner / "run.log", (CASES / "sheet_noise.log").read_text())


def test_rejection_is_read_at_every_corner(tmp_path):
    rejection_run(tmp_path)
    lines = characteristics.rejection_table([tmp_path])
    assert "| least rejection from the vdd pin to vout, 1 kHz to 100 MHz | dB | 36.5 | 36.5 | 36.5 |" in lines
    assert "| frequency of the least rejection | MHz | 2.51 | 2.51 | 2.51 |" in lines
    assert "| the same as temperature (estimate) | degC rms | 0.243 | 0.243 | 0.243 |" in lines


def test_rejection_printed_as_gain_fails(tmp_path):
    gains = "psrr_db = -36.5\npsrr_worst_khz = 2511.89\npsrr_db_1khz = -65.7\npsrr_db_1mhz = -39.2\nripple_c_per_20mv = 0.24\n"
    rejection_run(tmp_path, psrr=gains)
    with pytest.raises(TableError, match="least rejection"):
        characteristics.rejection_table([tmp_path])


def test_rejection_takes_a_missing_corner_from_the_fallback(tmp_path):
    run, fallback = tmp_path / "run", tmp_path / "fallback"
    rejection_run(run, corners=("tt", "fast"))
    rejection_run(fallback, psrr=(CASES / "sheet_psrr.log").read_text().replace("36.5023", "35.0"))
    lines = characteristics.rejection_table([run, fallback])
    assert "| least rejection from the vdd pin to vout, 1 kHz to 100 MHz | dB | 36.5 | 35 | 36.5 |" in lines
    with pytest.raises(TableError, match="slow/run.log: missing"):
        characteristics.rejection_table([run])


def test_a_figure_that_is_not_finite_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("noise_estimate_c_rms = nan\n")
    with pytest.raises(TableError, match="nan"):
        characteristics.bench_figures(log, ["noise_estimate_c_rms"])


# branch currents

def currents_run(folder, extracted=None, schematic=None):
    for corner in characteristics.CURRENT_CORNERS:
        place(folder / "datasheet.sim.currents/spec/currents" / corner / "run.log",
              extracted or (CASES / "sheet_currents.log").read_text())
        place(folder / "datasheet.sim.currents.schematic/spec/currents" / f"{corner}_schematic_1.0" / "run.log",
              schematic or (CASES / "sheet_currents_schematic.log").read_text())


def test_budget_lines_are_summed(tmp_path):
    currents_run(tmp_path)
    branches, budget, bias = characteristics.currents_tables(characteristics.read_currents(tmp_path))
    # core: 9.6043 at ptat_core's pin less MPc's 2.0802
    assert budget[2] == "| core | 6 | 7.52 | 7.52 | ptat_core less MPc |"
    assert "| mirror and its bias sources | 8 | 6.43 | 6.43 | MPc, mirror input and bias branches |" in budget
    assert "| whole sensor | 30 | 29.6 | 29.6 | vdd pin |" in budget
    assert "| Q2 and R1, fed by MP2 | uA | 3.11 | 3.11 | every cell on its schematic |" in branches
    assert "| IB1 (XMI1), drawn for 0.5 uA | uA | 0.373 | 0.373 |" in bias
    assert "| source-drain voltage of IB2's cascode XMI2c | mV | 51.7 | 51.7 |" in bias
    # (0.372909 - 0.374824) / 2.07695
    assert "| IB1 less IB2, as a share of the input current | % | -0.0922 | -0.0922 |" in bias


def test_a_budget_line_prefers_the_extracted_run():
    runs = {"extracted": {"core_ua": 10.0, "mirror_in_ua": 2.0}, "schematic": {"mpc_ua": 2.5, "mirror_in_ua": 3.0}}
    assert characteristics.budget_line(runs, {"core_ua": 1, "mpc_ua": -1}) == pytest.approx(7.5)
    assert characteristics.budget_line(runs, {"mpc_ua": 1, "mirror_in_ua": 1}) == pytest.approx(4.5)


def test_blocks_that_miss_the_supply_current_fail(tmp_path):
    currents_run(tmp_path, extracted=(CASES / "sheet_currents.log").read_text().replace("idd_ua = 29.5827", "idd_ua = 59.1654"))
    with pytest.raises(TableError, match="add up"):
        characteristics.currents_tables(characteristics.read_currents(tmp_path))


def test_currents_need_the_schematic_run(tmp_path):
    currents_run(tmp_path)
    (tmp_path / "datasheet.sim.currents.schematic/spec/currents/fast_schematic_1.0/run.log").unlink()
    with pytest.raises(TableError, match="no run.log or command.log"):
        characteristics.read_currents(tmp_path)
    (tmp_path / "datasheet.sim.currents.schematic/spec/currents/fast_schematic_1.0").rmdir()
    with pytest.raises(TableError, match="0 run folders"):
        characteristics.read_currents(tmp_path)


def test_a_missing_branch_fails(tmp_path):
    currents_run(tmp_path, schematic=(CASES / "sheet_currents_schematic.log").read_text().replace("ib2_ua", "ib3_ua"))
    with pytest.raises(TableError, match="0 lines 'ib2_ua"):
        characteristics.read_currents(tmp_path)


# supply change at three temperatures

def supply_run(folder, text=None, temps=("-20.0", "27.0", "85.0")):
    for corner in characteristics.CORNERS:
        for temp in temps:
            place(folder / f"{corner}_temp_{temp}" / "run.log", text or (CASES / "sheet_supply.log").read_text())


def test_supply_change_is_tabled(tmp_path):
    supply_run(tmp_path, temps=("-20.0", "27", "85.0"))
    lines = characteristics.supply_table(tmp_path)
    assert lines[0] == "| Corner | -20 degC | 27 degC | 85 degC |"
    assert lines[3] == "| slow | 0.0864 degC (0.109 mV) | 0.0864 degC (0.109 mV) | 0.0864 degC (0.109 mV) |"


def test_a_supply_change_off_its_slope_fails(tmp_path):
    supply_run(tmp_path, text=(CASES / "sheet_supply.log").read_text().replace("shift_c = 0.0863525", "shift_c = 0.172705"))
    with pytest.raises(TableError, match="slope"):
        characteristics.supply_table(tmp_path)


def test_a_missing_temperature_fails(tmp_path):
    supply_run(tmp_path, temps=("-20.0", "27.0"))
    with pytest.raises(TableError, match="no run of tt at 85 degC"):
        characteristics.supply_table(tmp_path)


def test_a_temperature_run_twice_fails(tmp_path):
    supply_run(tmp_path, temps=("-20.0", "27.0", "27", "85.0"))
    with pytest.raises(TableError, match="second run at 27"):
        characteristics.supply_table(tmp_path)


# supply step

def test_supply_step_is_tabled():
    lines = characteristics.step_table(CASES / "sheet_step.log")
    assert lines[2] == "| up by 120 mV in 10 ns | 1.44 | 1.14 | 5.25 |"
    assert lines[3] == "| down by 120 mV in 10 ns | 1.69 | 1.34 | 5.14 |"


@pytest.mark.parametrize("old, new, message", [
    ("up_peak_c = 1.14381", "up_peak_c = 2.28762", "up step"),
    ("down_peak_mv = 1.68962", "down_peak_mv = -1.68962", "down step"),
    ("down_settle_us = 5.13822", "down_settle_us = -5.13822", "down step"),
    ("step_mv = 119.999", "step_mv = 60", "step of 60 mV"),
    ("up_settle_us = 5.24637", "up_settle_us = soon", "soon"),
    ("down_settle_us = 5.13822\n", "", "0 lines"),
])
def test_a_garbled_supply_step_fails(tmp_path, old, new, message):
    log = tmp_path / "run.log"
    log.write_text((CASES / "sheet_step.log").read_text().replace(old, new))
    with pytest.raises(TableError, match=message):
        characteristics.step_table(log)


# mismatch record

@pytest.mark.parametrize("runs", [
    {"slow sample 1": 0.1, "slow sample 2": 0.3, "slow sample 3": 0.2},
    {"slow sample 3": 0.2, "slow sample 2": 0.3, "slow sample 1": 0.1},
])
def test_mismatch_figures(runs):
    figures = characteristics.mismatch_figures(runs, 3, 0.25)
    assert (figures["worst"], figures["worst_where"]) == (0.3, "slow sample 2")
    assert figures["mean"] == pytest.approx(0.2)
    assert figures["sigma"] == pytest.approx(0.1)
    assert figures["over"] == 1 and figures["failed"] == []


def test_a_failed_mismatch_run_is_listed():
    runs = {"slow sample 1": 0.1, "slow sample 2": "Transient op failed, timestep too small", "slow sample 3": 0.2}
    figures = characteristics.mismatch_figures(runs, 3, 2.0)
    assert figures["failed"] == ["slow sample 2"]
    assert (figures["worst"], figures["mean"]) == (0.2, pytest.approx(0.15))


@pytest.mark.parametrize("runs, samples, message", [
    ({"slow sample 1": 0.1, "slow sample 2": 0.2}, 3, "expected 1 to 3"),
    ({"slow sample 1": 0.1, "slow sample 3": 0.2}, 2, "expected 1 to 2"),
    ({"slow sample 1": 0.1, "slow": 0.2}, 2, "not a mismatch run"),
    ({"slow sample 1": 0.1, "slow sample 2": float("nan")}, 2, "NaN"),
    ({"slow sample 1": 0.1, "slow sample 2": "no convergence"}, 2, "too few"),
    ({}, 2, "expected 1 to 2"),
])
def test_bad_mismatch_runs_fail(runs, samples, message):
    with pytest.raises(TableError, match=message):
        characteristics.mismatch_figures(runs, samples, 2.0)


def test_mismatch_runs_are_read_from_their_folders(tmp_path):
    place(tmp_path / "tempsweep/slow_sample_1/post.log", "fit_error_c = 0.456826\n")
    place(tmp_path / "tempsweep/slow_sample_2/run.log", "Note: x\nError: Transient op failed, timestep too small\n")
    place(tmp_path / "tempsweep/slow/post.log", "fit_error_c = 0.3\n")
    assert characteristics.sample_errors(tmp_path) == {"slow sample 1": 0.456826,
                                                       "slow sample 2": "Transient op failed, timestep too small"}


def test_a_failed_fit_gives_its_own_reason(tmp_path):
    place(tmp_path / "tempsweep/fast_sample_4/run.log", "doAnalyses: iteration limit reached\n")
    place(tmp_path / "tempsweep/fast_sample_4/post.log",
          "tsense.fit: tempsweep.dat: the sweep has no point at -20 degC\n")
    place(tmp_path / "draw_q1/fast_sample_1/command.log", "tsense.attribution: ngspice failed (exit 1)\n")
    assert characteristics.sample_errors(tmp_path) == {
        "fast sample 4": "tempsweep.dat: the sweep has no point at -20 degC"}
    assert characteristics.sample_errors(tmp_path, "draw_q1") == {"fast sample 1": "ngspice failed (exit 1)"}


def test_mismatch_runs_are_split_by_corner():
    runs = {"slow sample 1": 0.1, "fast sample 1": 0.2, "slow sample 2": "no convergence"}
    assert characteristics.by_corner(runs, ["slow", "fast"]) == {
        "slow": {"slow sample 1": 0.1, "slow sample 2": "no convergence"}, "fast": {"fast sample 1": 0.2}}
    with pytest.raises(TableError, match="not a mismatch run at slow"):
        characteristics.by_corner(runs, ["slow"])


def test_corners_are_not_mixed_in_one_set():
    with pytest.raises(TableError, match="mixed"):
        characteristics.mismatch_figures({"slow sample 1": 0.1, "fast sample 2": 0.2}, 2, 2.0)


def two_corners(slow, fast, samples):
    return {corner: characteristics.mismatch_figures(runs, samples, 2.0)
            for corner, runs in (("slow", slow), ("fast", fast))}


def test_mismatch_record_is_read_back(tmp_path):
    slow = {f"slow sample {number}": 0.1 * number for number in range(1, 8)} | {"slow sample 8": "no convergence"}
    fast = {f"fast sample {number}": 0.05 * number for number in range(1, 9)}
    record = tmp_path / "mismatch.md"
    record.write_text(characteristics.record_text(two_corners(slow, fast, 8), "a run of commit abc1234",
                                                  "signoff sim ..."))
    run, lines = characteristics.read_record(record)
    assert run == "a run of commit abc1234"
    assert lines[0] == "| Figure | slow | fast | Unit |"
    assert "| worst fitted error | 0.7 (slow sample 7) | 0.4 (fast sample 8) | degC |" in lines
    assert "| runs without a value | 1 (slow sample 8) | 0 |  |" in lines
    assert "| mean | 0.4 | 0.225 | degC |" in lines
    assert "| slow sample 8 | no convergence |" in record.read_text()


def test_the_record_names_its_generator_first(tmp_path):
    text = characteristics.record_text(two_corners({"slow sample 1": 0.1, "slow sample 2": 0.3},
                                                   {"fast sample 1": 0.2, "fast sample 2": 0.4}, 2), "a run", "x")
    assert text.splitlines()[2] == characteristics.RECORD_NOTE


@pytest.mark.parametrize("old, new", [("| mean | 0.2 | 0.3 |", "| mean | n/a | 0.3 |"),
                                      ("| mean | 0.2 | 0.3 | degC |\n", ""),
                                      ("| mean | 0.2 | 0.3 |", "| mean | 0.2 |"),
                                      ("From a run: ", "")])
def test_a_garbled_mismatch_record_fails(tmp_path, old, new):
    figures = two_corners({"slow sample 1": 0.1, "slow sample 2": 0.3}, {"fast sample 1": 0.2, "fast sample 2": 0.4}, 2)
    record = tmp_path / "mismatch.md"
    text = characteristics.record_text(figures, "a run", "signoff sim ...")
    assert old in text
    record.write_text(text.replace(old, new))
    with pytest.raises(TableError):
        characteristics.read_record(record)


def test_a_missing_mismatch_record_fails(tmp_path):
    with pytest.raises(TableError, match="cannot read"):
        characteristics.read_record(tmp_path / "mismatch.md")


def test_the_record_is_written_and_a_failed_run_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(Path(__file__).resolve().parents[1])
    place(tmp_path / "spec/tempsweep/slow_sample_1/post.log", "fit_error_c = 0.4\n")
    place(tmp_path / "spec/tempsweep/slow_sample_2/post.log", "fit_error_c = 0.6\n")
    place(tmp_path / "spec/tempsweep/slow_sample_3/run.log", "Error: Transient op failed, timestep too small\n")
    for number, value in enumerate((0.2, 0.3, 0.5), 1):
        place(tmp_path / f"spec/tempsweep/fast_sample_{number}/post.log", f"fit_error_c = {value}\n")
    record = tmp_path / "records" / "mismatch.md"
    with pytest.raises(SystemExit, match="1 of 6 mismatch runs gave no value, first slow sample 3"):
        characteristics.main(["mismatch", str(tmp_path / "spec"), "--samples", "3", "--run", "a run",
                              "--record", str(record)])
    text = record.read_text()
    assert "`signoff sim signoff/tsense.toml tempsweep --corner slow,fast --samples 3`" in text
    assert "| worst fitted error | 0.6 (slow sample 2) | 0.5 (fast sample 3) | degC |" in text
    assert "| slow sample 3 | Transient op failed, timestep too small |" in text


def test_a_corner_without_runs_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(Path(__file__).resolve().parents[1])
    for number in (1, 2):
        place(tmp_path / f"spec/tempsweep/slow_sample_{number}/post.log", "fit_error_c = 0.4\n")
    with pytest.raises(SystemExit, match="0 mismatch runs"):
        characteristics.main(["mismatch", str(tmp_path / "spec"), "--samples", "2", "--run", "a run",
                              "--record", str(tmp_path / "mismatch.md")])


def test_the_extracted_leaves_are_named(tmp_path, monkeypatch):
    monkeypatch.chdir(Path(__file__).resolve().parents[1])
    config = tmp_path / "config.toml"
    config.write_text('[[cell]]\nname = "ptat_core"\nlayout = "x.gds"\n\n[[cell]]\nname = "ota"\n')
    assert characteristics.extracted_words(config) == "ptat_core extracted"
    assert characteristics.extracted_words("signoff/tsense.toml") == "every leaf cell extracted"


def test_the_monitor_branch_is_tabled_and_summed(tmp_path):
    currents_run(tmp_path)
    branches, _, _ = characteristics.currents_tables(characteristics.read_currents(tmp_path))
    assert ("| process monitor, off with pm low, at its vdds pin | uA | 0.0104 | 0.0104 "
            "| every leaf extracted |") in branches


def test_a_monitor_counted_twice_fails(tmp_path):
    # a deck whose rest still holds the monitor: 1 uA at the monitor's pin and again in the rest
    text = (CASES / "sheet_currents.log").read_text()
    currents_run(tmp_path, extracted=text.replace("monitor_ua = 0.0103999", "monitor_ua = 1.0103999"))
    with pytest.raises(TableError, match="add up"):
        characteristics.currents_tables(characteristics.read_currents(tmp_path))


def test_currents_without_the_monitor_fail(tmp_path):
    currents_run(tmp_path, extracted=(CASES / "sheet_currents.log").read_text().replace("monitor_ua = 0.0103999\n", ""))
    with pytest.raises(TableError, match="0 lines 'monitor_ua"):
        characteristics.read_currents(tmp_path)


# process monitor

MONITOR_SPECS = characteristics.read_specs(CASES, "sheet_monitor.toml")
# (monitor_v, index) of the mismatch runs 1 to 3
SAMPLES = [(0.320, 0.2), (0.330, -0.1), (0.325, 0.05)]


def monitor_run(folder, samples=SAMPLES, values=None):
    for corner in characteristics.CORNERS:
        place(folder / "monitor" / corner / "post.log", (CASES / f"sheet_monitor_{corner}.log").read_text())
    rows = values or (CASES / "sheet_monitor_values.csv").read_text()
    for number, (reading, index) in enumerate(samples, 1):
        place(folder / "monitor" / f"tt_sample_{number}" / "post.log",
              f"calibrated_c = 27.1\nmonitor_v = {reading:g}\nindex = {index:g}\nindex_magnitude = {abs(index):g}\n")
        rows += f"monitor_tt,tt sample {number},{abs(index):g},,schematic\n"
    place(folder / "values.csv", rows)


def test_monitor_figures_at_each_corner(tmp_path):
    monitor_run(tmp_path)
    lines = characteristics.monitor_tables(tmp_path, MONITOR_SPECS)
    assert lines[0] == "| Figure | Unit | tt | slow | fast |"
    assert "| monitor reading, vout with pm high | mV | 325.6 | 411.0 | 238.0 |" in lines
    assert "| calibrated temperature, from vout with pm low | degC | 26.64 | -20.00 | 85.00 |" in lines
    assert "| process index |  | 0.005 | -0.957 | 0.957 |" in lines
    assert "| headroom of the monitor feed's cascode | mV | 389.6 | 153.8 | 622.4 |" in lines


# the second order reverses the runs, so the least and greatest move to other runs
@pytest.mark.parametrize("samples, first, last", [(SAMPLES, 1, 2), (SAMPLES[::-1], 3, 2)])
def test_monitor_spread_over_the_mismatch_runs(tmp_path, samples, first, last):
    monitor_run(tmp_path, samples=samples)
    lines = characteristics.monitor_tables(tmp_path, MONITOR_SPECS)
    assert "| Over 3 mismatch runs at tt | Unit | Least | Greatest | Standard deviation |" in lines
    # standard deviations: 5 mV, and 0.15 for 0.2, -0.1 and 0.05
    assert f"| monitor reading | mV | 320.0 (tt sample {first}) | 330.0 (tt sample {last}) | 5.00 |" in lines
    assert f"| process index |  | -0.100 (tt sample {last}) | 0.200 (tt sample {first}) | 0.150 |" in lines


@pytest.mark.parametrize("runs, least, greatest", [
    ({"tt sample 1": 0.1, "tt sample 2": -0.3, "tt sample 3": 0.4}, ("tt sample 2", -0.3), ("tt sample 3", 0.4)),
    ({"tt sample 1": 0.4, "tt sample 2": -0.3, "tt sample 3": 0.1}, ("tt sample 2", -0.3), ("tt sample 1", 0.4)),
    ({"tt sample 3": -0.3, "tt sample 2": 0.4, "tt sample 1": 0.1}, ("tt sample 3", -0.3), ("tt sample 2", 0.4)),
])
def test_spread_picks_the_least_and_greatest(runs, least, greatest):
    assert characteristics.spread(runs, 3)[:2] == (least, greatest)
    assert characteristics.spread(runs, 3)[2] == pytest.approx(0.35119, abs=1e-5)


@pytest.mark.parametrize("runs, samples, message", [
    ({"tt sample 1": 0.1, "tt sample 2": "Transient op failed"}, 2,
     "1 of 2 mismatch runs gave no value, first tt sample 2"),
    ({"tt sample 1": 0.1, "tt sample 3": 0.2}, 2, "expected 1 to 2"),
    ({"tt sample 1": 0.1}, 1, "too few"),
    ({}, 40, "expected 1 to 40"),
])
def test_a_spread_without_every_run_fails(runs, samples, message):
    with pytest.raises(TableError, match=message):
        characteristics.spread(runs, samples)


def test_a_failed_monitor_run_fails(tmp_path):
    monitor_run(tmp_path)
    (tmp_path / "monitor/tt_sample_2/post.log").unlink()
    place(tmp_path / "monitor/tt_sample_2/run.log", "Error: no convergence in the monitor sweep\n")
    with pytest.raises(TableError, match="tt sample 2: no convergence"):
        characteristics.monitor_tables(tmp_path, MONITOR_SPECS)


def test_a_missing_monitor_run_fails(tmp_path):
    monitor_run(tmp_path, samples=SAMPLES[:2])
    with pytest.raises(TableError, match="expected 1 to 3"):
        characteristics.monitor_tables(tmp_path, MONITOR_SPECS)


@pytest.mark.parametrize("old, new, message", [
    ("monitor_slow,slow,-0.957101", "monitor_slow,slow,0.957101", "slow/post.log: index"),
    ("monitor_headroom,fast,622.442,mV,schematic\n", "", "no monitor.headroom_mv at fast"),
    ("monitor_fast,fast,0.957236", "monitor_fast,fast,n/a", "not a number"),
])
def test_monitor_figures_that_disagree_with_values_fail(tmp_path, old, new, message):
    text = (CASES / "sheet_monitor_values.csv").read_text()
    assert old in text
    monitor_run(tmp_path, values=text.replace(old, new))
    with pytest.raises(TableError, match=message):
        characteristics.monitor_tables(tmp_path, MONITOR_SPECS)


def test_a_mismatch_index_that_disagrees_with_values_fails(tmp_path):
    monitor_run(tmp_path)
    values = tmp_path / "values.csv"
    values.write_text(values.read_text().replace("monitor_tt,tt sample 2,0.1,", "monitor_tt,tt sample 2,0.2,"))
    with pytest.raises(TableError, match="tt sample 2's index magnitude"):
        characteristics.monitor_tables(tmp_path, MONITOR_SPECS)


@pytest.mark.parametrize("corner, old, new, message", [
    ("fast", "index = 0.957236\n", "", "0 lines 'index"),
    ("tt", "monitor_v = 0.325567", "monitor_v = low", "low"),
    ("slow", "calibrated_c = -20", "calibrated_c = nan", "nan"),
])
def test_a_garbled_monitor_log_fails(tmp_path, corner, old, new, message):
    monitor_run(tmp_path)
    log = tmp_path / "monitor" / corner / "post.log"
    log.write_text(log.read_text().replace(old, new))
    with pytest.raises(TableError, match=message):
        characteristics.monitor_tables(tmp_path, MONITOR_SPECS)


def test_a_monitor_run_without_a_corner_fails(tmp_path):
    monitor_run(tmp_path)
    (tmp_path / "monitor/slow/post.log").unlink()
    with pytest.raises(TableError, match="slow/command.log: cannot read"):
        characteristics.monitor_tables(tmp_path, MONITOR_SPECS)


def test_monitor_tables_need_their_mismatch_row(tmp_path):
    monitor_run(tmp_path)
    specs = [spec for spec in MONITOR_SPECS if spec["name"] != "monitor_tt"]
    with pytest.raises(TableError, match="no row of the configuration judges monitor.index_magnitude"):
        characteristics.monitor_tables(tmp_path, specs)


# the generated corner curves

def test_coefficients_in_readable_units():
    lines, run = characteristics.coefficients_table(CASES / "sheet_monitor_coefficients.py")
    assert run == "make monitor-coefficients on a test run"
    assert lines[2] == "| ss | slow | 0.38 | -0.8 | 1 |"
    assert lines[3] == "| tt | tt | 0.33 | -0.7 | -0.5 |"
    assert lines[4] == "| ff | fast | 0.29 | -0.6 | 2 |"


@pytest.mark.parametrize("name, message", [
    ("sheet_monitor_coefficients_no_run.py", "RUN must name the run"),
    ("monitor_coefficients_garbled.py", "cannot load the coefficients"),
    ("monitor_coefficients_crossed.py", "does not lie above"),
    ("no_such_coefficients.py", "no coefficients"),
])
def test_bad_coefficients_fail(name, message):
    with pytest.raises(TableError, match=message):
        characteristics.coefficients_table(CASES / name)


# modes

def test_modes_carry_each_supply_current():
    values = read_values(CASES / "sheet_monitor_values.csv")
    lines = characteristics.modes_table(values, MONITOR_SPECS)
    assert lines[2] == "| high | low | temperature | PTAT voltage | 29.6 uA |"
    assert lines[3] == "| high | high | process monitor | gate-source voltage of MNm at about 2 uA | 34.3 uA |"
    assert lines[4] == "| low | low or high | power-down | pulled to vss | 0.348 nA, with pm low |"


@pytest.mark.parametrize("old, new, message", [
    ("idd_monitor,tt,34.3402,uA,schematic\n", "", "no idd.idd_monitor_ua at tt"),
    ("idd_budget,tt,29.5829", "idd_budget,tt,31.2", "29.5829 in one row and 31.2 in row idd_budget"),
    ("idd_off,tt,0.347844", "idd_off,tt,-0.347844", "idd_off.idd_off_na at tt is -0.347844"),
    ("idd_off,tt,0.347844", "idd_off,slow,0.347844", "no idd_off.idd_off_na at tt"),
])
def test_a_missing_or_garbled_mode_current_fails(tmp_path, old, new, message):
    path = tmp_path / "values.csv"
    text = (CASES / "sheet_monitor_values.csv").read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(TableError, match=message):
        characteristics.modes_table(read_values(path), MONITOR_SPECS)


def test_a_figure_that_no_row_judges_fails():
    with pytest.raises(TableError, match="no row of the configuration judges idd.idd_standby_ua"):
        characteristics.figure_values({}, MONITOR_SPECS, "idd.idd_standby_ua")


def test_the_datasheet_holds_the_monitor_parts():
    document = Path(__file__).resolve().parents[1] / "doc" / "datasheet.md"
    text = document.read_text()
    for name in ("monitor", "monitor coefficients", "modes"):
        assert "| new |" in characteristics.replaced(text, document, name, ["| new |"], "a run")


# noise by decade

def test_flicker_corner_of_a_known_spectrum():
    from tsense.characteristics import decade_power, flicker_corner
    freqs = 10 ** np.linspace(0, 9, 181)
    flicker, white = 5e-9, 2.5e-13
    density = np.sqrt(flicker / freqs + white)
    assert flicker_corner(freqs, density) == pytest.approx(flicker / white, rel=0.02)
    assert decade_power(freqs, density, 1, 10) == pytest.approx(flicker * math.log(10) + 9 * white, rel=5e-3)


def test_flicker_corner_needs_a_white_part():
    from tsense.characteristics import TableError, flicker_corner
    freqs = 10 ** np.linspace(0, 6, 121)
    with pytest.raises(TableError, match="no flicker corner"):
        flicker_corner(freqs, np.sqrt(5e-9 / freqs))


def test_noise_shares_read_devices_and_blocks(tmp_path):
    from tsense.characteristics import noise_shares
    log = tmp_path / "post.log"
    log.write_text("device x1.xmirror.xm1                        104.6 uV rms   11.936 %\n"
                   "block x1.xota                               102.5 uV rms   11.469 %\n"
                   "ota_share_pct = 11.4693\n")
    assert noise_shares(log) == {"device": {"x1.xmirror.xm1": 11.936}, "block": {"x1.xota": 11.469}}


def test_noise_shares_need_their_lines(tmp_path):
    from tsense.characteristics import noise_shares
    log = tmp_path / "post.log"
    log.write_text("ota_share_pct = 11.4693\n")
    with pytest.raises(TableError, match="no device or block lines"):
        noise_shares(log)
