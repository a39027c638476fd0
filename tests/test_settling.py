import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from commands import figures, run_module
from tsense.settling import (EVENTS, SettlingError, check_reference, edge_end, ramp_end, ramp_settling,
                             read_reference, read_ramp, settle_time)

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

TARGET = 0.3673
BAND = 0.13e-3
FAST_US = 2.0 * math.log(10.0 / 0.13)
SLOW_US = 58.7
# vout 10 mV short 5 or 10 us after en's edge, then a straight line to the target in 20 or 30 us
SHORT_OFF_US = 5 + 20 * (1 - 0.013)
LONG_OFF_US = 10 + 30 * (1 - 0.013)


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
    assert reference == {"target_v": 0.3673, "slope_v_per_c": 1.3e-3, "core_a": 3.1442e-6}
    check_reference(reference)


def test_dead_reference_core():
    with pytest.raises(SettlingError, match="core is off"):
        check_reference(read_reference(CASES / "startup_op_dead.txt"))


def test_falling_slope():
    with pytest.raises(SettlingError, match="slope"):
        check_reference({"target_v": TARGET, "slope_v_per_c": -1.3e-3, "core_a": 3e-6})


# bad input

BAD_REFERENCES = {
    "absent.txt": "cannot read",
    "startup_op_dead.txt": "core is off",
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
