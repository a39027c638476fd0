import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from commands import figures, run_module
from tsense.settling import (EVENTS, SettlingError, check_reference, edge_end, mode_edge_end, pair_references,
                             ramp_end, ramp_settling, read_reference, read_ramp, settle_time)

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

TARGET = 0.3673
BAND = 0.13e-3
FAST_US = 2.0 * math.log(10.0 / 0.13)
SLOW_US = 58.7
# vout 10 mV short 5 or 10 us after en's edge, then a straight line to the target in 20 or 30 us
SHORT_OFF_US = 5 + 20 * (1 - 0.013)
LONG_OFF_US = 10 + 30 * (1 - 0.013)
# vout steps 36.7 mV between the modes and approaches the new level with a time constant of
# 0.2 us after pm rises and 0.8 us after it falls, against a band of 0.126 mV
RISE_US = 0.2 * math.log(36.7 / 0.126)
FALL_US = 0.8 * math.log(36.7 / 0.126)


def run_settling(*arguments, signoff_dir=None):
    return run_module("tsense.settling", *arguments, signoff_dir=signoff_dir)


def decay(time_us, amplitude, tau_us):
    return TARGET + amplitude * np.exp(-np.asarray(time_us) / tau_us)


# settling of one waveform

@pytest.mark.parametrize("amplitude", [10e-3, -10e-3])
def test_exponential_from_either_side(amplitude):
    time_us = np.linspace(0.0, 100.0, 100001)
    seconds = settle_time(time_us * 1e-6, decay(time_us, amplitude, 2.0), TARGET, BAND, 0.0)
    assert seconds * 1e6 == pytest.approx(FAST_US, abs=1e-3)


def test_time_constant_and_band_both_count():
    time_us = np.linspace(0.0, 100.0, 100001)
    slower = settle_time(time_us * 1e-6, decay(time_us, 10e-3, 4.0), TARGET, BAND, 0.0)
    wider = settle_time(time_us * 1e-6, decay(time_us, 10e-3, 2.0), TARGET, 2 * BAND, 0.0)
    assert slower * 1e6 == pytest.approx(2 * FAST_US, abs=2e-3)
    assert wider * 1e6 == pytest.approx(2.0 * math.log(10.0 / 0.26), abs=1e-3)


def test_counts_from_the_start():
    time_us = np.linspace(0.0, 100.0, 100001)
    vout = np.where(time_us < 5.0, 0.0, decay(time_us - 5.0, 10e-3, 2.0))
    assert settle_time(time_us * 1e-6, vout, TARGET, BAND, 5e-6) * 1e6 == pytest.approx(FAST_US, abs=1e-3)


def test_last_entry_counts():
    time_us = np.arange(0.0, 301.0)
    error = np.interp(time_us, [0, 10, 40, 45, 50, 300], [-5e-3, 0, 0, -0.5e-3, 0, 0])
    seconds = settle_time(time_us * 1e-6, TARGET + error, TARGET, BAND, 0.0)
    assert seconds * 1e6 == pytest.approx(45 + 5 * (0.5 - 0.13) / 0.5, abs=1e-9)


def test_inside_throughout_is_zero():
    time_us = np.arange(0.0, 301.0)
    assert settle_time(time_us * 1e-6, np.full(time_us.size, TARGET + 0.1e-3), TARGET, BAND, 0.0) == 0.0


def test_outside_at_the_end_never_settles():
    time_us = np.arange(0.0, 301.0)
    vout = np.full(time_us.size, TARGET)
    vout[-1] += 0.2e-3
    assert settle_time(time_us * 1e-6, vout, TARGET, BAND, 0.0) is None
    assert settle_time(time_us * 1e-6, np.zeros(time_us.size), TARGET, BAND, 0.0) is None


# supply ramp

def test_ramp_end_is_where_the_supply_arrives():
    time = np.arange(0.0, 301.0) * 1e-6
    supply = np.minimum(time / 100e-6, 1.0) * 1.08
    assert ramp_end(time, supply) == pytest.approx(100e-6, abs=1e-12)


def test_supply_that_drops_again_is_rejected():
    time = np.arange(0.0, 301.0) * 1e-6
    supply = np.minimum(time / 1e-6, 1.0) * 1.2
    supply[150] = 1.1
    with pytest.raises(SettlingError, match="leaves"):
        ramp_end(time, supply)


# en edge

def test_edge_end_is_the_last_rise():
    time = np.array([0.0, 1.0, 1.001, 5.0, 5.001, 9.0, 9.001, 9.002, 9.5, 100.0]) * 1e-6
    enable = np.array([0.0, 0.0, 1.2, 1.2, 0.0, 0.0, 1.2, 1.202, 1.2, 1.2])
    assert edge_end(time, enable) == pytest.approx(9.001e-6, abs=1e-12)


def test_en_low_at_the_end_is_rejected():
    time = np.arange(0.0, 301.0) * 1e-6
    with pytest.raises(SettlingError, match="low at the end"):
        edge_end(time, np.where(time < 100e-6, 1.2, 0.0))


def test_en_that_never_rises_is_rejected():
    time = np.arange(0.0, 301.0) * 1e-6
    with pytest.raises(SettlingError, match="never rises"):
        edge_end(time, np.full(time.size, 1.2))


# pm edge

def test_mode_edge_end_in_either_direction():
    time = np.array([0.0, 1.0, 1.0005, 1.001, 1.002, 20.0]) * 1e-6
    rising = np.array([0.0, 0.0, 0.6, 1.15, 1.195, 1.2])
    assert mode_edge_end(time, rising) == pytest.approx(1.002e-6, abs=1e-12)
    assert mode_edge_end(time, 1.2 - rising) == pytest.approx(1.002e-6, abs=1e-12)


def test_mode_edge_end_is_the_last_edge():
    time = np.array([0.0, 1.0, 1.001, 5.0, 5.001, 5.002, 9.0, 9.001, 9.002, 20.0]) * 1e-6
    select = np.array([1.2, 1.2, 0.0, 0.0, 1.2, 1.2, 1.2, 0.05, 0.0, 0.0])
    assert mode_edge_end(time, select) == pytest.approx(9.002e-6, abs=1e-12)
    assert mode_edge_end(time[:7], select[:7]) == pytest.approx(5.001e-6, abs=1e-12)


@pytest.mark.parametrize("level", [0.0, 1.2])
def test_pm_that_never_changes_is_rejected(level):
    time = np.arange(0.0, 21.0) * 1e-6
    with pytest.raises(SettlingError, match="never changes"):
        mode_edge_end(time, level + 1e-6 * np.sin(np.arange(time.size)))


def test_pm_that_ends_between_its_levels_is_rejected():
    time = np.arange(0.0, 21.0) * 1e-6
    with pytest.raises(SettlingError, match="between its levels"):
        mode_edge_end(time, np.minimum(time / 20e-6, 1.0) * 1.2 - np.where(time > 19.5e-6, 0.3, 0.0))


def test_references_pair_up_with_the_waveforms():
    assert pair_references(["a.txt"], 3) == ["a.txt", "a.txt", "a.txt"]
    assert pair_references(["a.txt", "b.txt"], 2) == ["a.txt", "b.txt"]
    assert pair_references(["b.txt", "a.txt"], 2) == ["b.txt", "a.txt"]
    with pytest.raises(SettlingError, match="3 references for 2 waveforms"):
        pair_references(["a.txt", "b.txt", "c.txt"], 2)


# waveforms from files

def test_fast_ramp_file():
    reference = read_reference(CASES / "startup_op.txt")
    seconds, settled = ramp_settling(CASES / "ramp_fast.dat", reference)
    assert settled
    assert seconds * 1e6 == pytest.approx(FAST_US, abs=5e-3)


def test_slow_ramp_file():
    reference = read_reference(CASES / "startup_op.txt")
    seconds, settled = ramp_settling(CASES / "ramp_slow.dat", reference)
    assert settled
    assert seconds * 1e6 == pytest.approx(SLOW_US, abs=1e-6)


@pytest.mark.parametrize("first, second", [("ramp_fast.dat", "ramp_slow.dat"), ("ramp_slow.dat", "ramp_fast.dat")])
def test_worst_ramp_in_either_order(first, second):
    values = figures(run_settling(CASES / first, CASES / second, "--reference", CASES / "startup_op.txt"))
    assert values["ramp_fast_settle_us"] == pytest.approx(FAST_US, abs=5e-3)
    assert values["ramp_slow_settle_us"] == pytest.approx(SLOW_US, abs=1e-3)
    assert values["settle_us"] == pytest.approx(SLOW_US, abs=1e-3)


def test_dead_output_fails_the_limit():
    values = figures(run_settling(CASES / "ramp_fast.dat", CASES / "ramp_dead.dat",
                                  "--reference", CASES / "startup_op.txt"))
    assert values["ramp_dead_settle_us"] == pytest.approx(301.0, abs=1e-6)
    assert values["settle_us"] == pytest.approx(301.0, abs=1e-6)


def test_files_in_signoff_dir(tmp_path):
    for name in ("startup_op.txt", "ramp_fast.dat", "ramp_slow.dat"):
        shutil.copy(CASES / name, tmp_path / name)
    values = figures(run_settling("ramp_fast.dat", "ramp_slow.dat", signoff_dir=tmp_path))
    assert values["settle_us"] == pytest.approx(SLOW_US, abs=1e-3)


def test_enable_files_count_from_the_last_rise():
    reference = read_reference(CASES / "startup_op.txt")
    short, settled = ramp_settling(CASES / "enable_short.dat", reference, EVENTS["en"])
    assert settled
    assert short * 1e6 == pytest.approx(SHORT_OFF_US, abs=1e-6)
    long, settled = ramp_settling(CASES / "enable_long.dat", reference, EVENTS["en"])
    assert settled
    assert long * 1e6 == pytest.approx(LONG_OFF_US, abs=1e-6)


@pytest.mark.parametrize("first, second", [("enable_short.dat", "enable_long.dat"),
                                           ("enable_long.dat", "enable_short.dat")])
def test_worst_enable_in_either_order(first, second):
    result = run_settling("--start", "en", CASES / first, CASES / second, "--reference", CASES / "startup_op.txt")
    values = figures(result)
    assert values["enable_short_settle_us"] == pytest.approx(SHORT_OFF_US, abs=1e-3)
    assert values["enable_long_settle_us"] == pytest.approx(LONG_OFF_US, abs=1e-3)
    assert values["enable_us"] == pytest.approx(LONG_OFF_US, abs=1e-3)
    assert "settle_us" not in values


@pytest.mark.parametrize("name, reference, expected", [("mode_rise.dat", "mode_rise_op.txt", RISE_US),
                                                       ("mode_fall.dat", "mode_fall_op.txt", FALL_US)])
def test_mode_files_count_from_the_edge(name, reference, expected):
    seconds, settled = ramp_settling(CASES / name, read_reference(CASES / reference), EVENTS["pm"])
    assert settled
    assert seconds * 1e6 == pytest.approx(expected, abs=1e-3)


def test_one_mode_file_with_its_reference():
    values = figures(run_settling("--start", "pm", CASES / "mode_fall.dat", "--reference", CASES / "mode_fall_op.txt"))
    assert values["mode_fall_settle_us"] == pytest.approx(FALL_US, abs=1e-3)
    assert values["mode_change_us"] == pytest.approx(FALL_US, abs=1e-3)


@pytest.mark.parametrize("order", [("rise", "fall"), ("fall", "rise")])
def test_worst_mode_change_in_either_order(order):
    waveforms = [CASES / f"mode_{direction}.dat" for direction in order]
    references = [argument for direction in order for argument in ("--reference", CASES / f"mode_{direction}_op.txt")]
    values = figures(run_settling("--start", "pm", *waveforms, *references))
    assert values["mode_rise_settle_us"] == pytest.approx(RISE_US, abs=1e-3)
    assert values["mode_fall_settle_us"] == pytest.approx(FALL_US, abs=1e-3)
    assert values["mode_change_us"] == pytest.approx(FALL_US, abs=1e-3)
    assert "enable_us" not in values and "settle_us" not in values


@pytest.mark.parametrize("order", [("rise", "fall"), ("fall", "rise")])
def test_references_swapped_against_the_waveforms_never_settle(order):
    # each waveform is then held to the other mode's level, 36.7 mV away
    result = run_settling("--start", "pm", CASES / f"mode_{order[0]}.dat", CASES / f"mode_{order[1]}.dat",
                          "--reference", CASES / f"mode_{order[1]}_op.txt",
                          "--reference", CASES / f"mode_{order[0]}_op.txt")
    values = figures(result)
    assert values["mode_rise_settle_us"] == pytest.approx(13.0 - 1.001 + 1.0, abs=1e-6)
    assert values["mode_fall_settle_us"] == pytest.approx(13.0 - 1.001 + 1.0, abs=1e-6)
    assert result.stdout.count("still outside the band") == 2


def test_files_and_references_in_signoff_dir(tmp_path):
    for name in ("mode_rise.dat", "mode_fall.dat", "mode_rise_op.txt", "mode_fall_op.txt"):
        shutil.copy(CASES / name, tmp_path / name)
    values = figures(run_settling("--start", "pm", "mode_rise.dat", "mode_fall.dat", "--reference", "mode_rise_op.txt",
                                  "--reference", "mode_fall_op.txt", signoff_dir=tmp_path))
    assert values["mode_change_us"] == pytest.approx(FALL_US, abs=1e-3)


def test_mode_run_that_ends_too_soon_fails(tmp_path):
    header, *rows = (CASES / "mode_fall.dat").read_text().splitlines()
    kept = [row for row in rows if float(row.split()[0]) <= 10.5e-6]
    (tmp_path / "mode_fall.dat").write_text("\n".join([header, *kept]) + "\n")
    with pytest.raises(SettlingError, match="too soon"):
        ramp_settling(tmp_path / "mode_fall.dat", read_reference(CASES / "mode_fall_op.txt"), EVENTS["pm"])


@pytest.mark.parametrize("waveforms, references", [(1, 2), (2, 3), (3, 2)])
def test_wrong_count_of_references_fails_the_command(waveforms, references):
    names = [CASES / "mode_rise.dat", CASES / "mode_fall.dat", CASES / "mode_rise.dat"][:waveforms]
    arguments = ["--reference", CASES / "mode_rise_op.txt"] * references
    result = run_settling("--start", "pm", *names, *arguments)
    assert result.returncode != 0
    assert f"{references} references for {waveforms} waveforms" in result.stderr
    assert "=" not in result.stdout


BAD_MODES = {
    "absent.dat": "cannot read",
    "enable_short.dat": "no column 'v(pm)'",
    "mode_garbled.dat": "not a number",
    "mode_still.dat": "pm never changes",
}


@pytest.mark.parametrize("name", sorted(BAD_MODES))
def test_bad_mode_file_fails_the_command(name):
    result = run_settling("--start", "pm", CASES / "mode_rise.dat", CASES / name,
                          "--reference", CASES / "mode_rise_op.txt", "--reference", CASES / "mode_fall_op.txt")
    assert result.returncode != 0
    assert BAD_MODES[name] in result.stderr
    assert "=" not in result.stdout


def test_bad_second_reference_fails_the_command():
    result = run_settling("--start", "pm", CASES / "mode_rise.dat", CASES / "mode_fall.dat",
                          "--reference", CASES / "mode_rise_op.txt", "--reference", CASES / "startup_op_no_slope.txt")
    assert result.returncode != 0
    assert "startup_op_no_slope.txt" in result.stderr and "no slope_v_per_c" in result.stderr
    assert "=" not in result.stdout


BAD_ENABLES = {
    "absent.dat": "cannot read",
    "enable_garbled.dat": "not a number",
    "ramp_fast.dat": "no column 'v(en)'",
}


@pytest.mark.parametrize("name", sorted(BAD_ENABLES))
def test_bad_enable_fails_the_command(name):
    result = run_settling("--start", "en", CASES / "enable_short.dat", CASES / name,
                          "--reference", CASES / "startup_op.txt")
    assert result.returncode != 0
    assert BAD_ENABLES[name] in result.stderr
    assert "=" not in result.stdout


# reference operating point

def test_reference_values():
    reference = read_reference(CASES / "startup_op.txt")
    assert reference == {"target_v": 0.3673, "slope_v_per_c": 1.3e-3}
    check_reference(reference)


def test_falling_slope():
    with pytest.raises(SettlingError, match="slope"):
        check_reference({"target_v": TARGET, "slope_v_per_c": -1.3e-3})


# bad input

BAD_REFERENCES = {
    "absent.txt": "cannot read",
    "startup_op_garbled.txt": "name = number",
    "startup_op_no_slope.txt": "no slope_v_per_c",
}

BAD_RAMPS = {
    "absent.dat": "cannot read",
    "empty.dat": "empty",
    "ptat_line.dat": "not the time scale",
    "ramp_garbled.dat": "not a number",
    "ramp_no_supply.dat": "no column 'v(vsup)'",
    "ramp_short.dat": "too soon",
}


@pytest.mark.parametrize("name", sorted(BAD_REFERENCES))
def test_bad_reference_fails_the_command(name):
    result = run_settling(CASES / "ramp_fast.dat", "--reference", CASES / name)
    assert result.returncode != 0
    assert BAD_REFERENCES[name] in result.stderr
    assert "=" not in result.stdout


@pytest.mark.parametrize("name", sorted(BAD_RAMPS))
def test_bad_ramp_fails_the_command(name):
    result = run_settling(CASES / "ramp_fast.dat", CASES / name, "--reference", CASES / "startup_op.txt")
    assert result.returncode != 0
    assert BAD_RAMPS[name] in result.stderr
    assert "=" not in result.stdout


def test_time_must_rise(tmp_path):
    lines = (CASES / "ramp_fast.dat").read_text().splitlines()
    lines[5], lines[6] = lines[6], lines[5]
    (tmp_path / "swapped.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(SettlingError, match="time does not rise"):
        read_ramp(tmp_path / "swapped.dat", ("v(vsup)", "v(vout)"))


def test_no_ramp_given():
    assert run_settling().returncode != 0
