import json
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tsense import model
from tsense.model import ModelError
from tsense.wrdata import read_table

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

TEMPS = np.arange(-20.0, 85.1, 5.0)
KNOWN = {
    "nf": 1.021, "tnf": 1.6e-4, "r1": 17.6e3, "tcr1": 1.6e-4, "tcr2": 4e-7,
    "copy": 0.6655, "tccopy": 2.5e-5, "gain": 1.998, "tcgain": -3e-6, "rout": 93.1e3,
    "tcrout": 2.2e-5, "tc2rout": 3.1e-7,
    "vos": -5.5e-3, "tcvos": -5e-5, "psr": 3e-4, "ro": 3.3e3,
    "idd": 32e-6, "tcidd": 3.7e-3, "vnom": 1.2,
    "vthm": 0.33, "tcvthm": -8.07e-4, "tc2vthm": -6.1e-7, "nm": 1.32, "psrm": 0.0185, "rom": 14.9e3,
    "iddm": 34e-6, "tciddm": 3.66e-3,
    "ioff": 0.3e-9, "tcioff": 0.046, "roff": 2.9e3,
}
MONITOR_SHARE = 0.667


def blocks_from(params, temps=TEMPS):
    """Block sweeps that the parameters describe exactly."""
    delta = temps - model.TNOM_C
    rscale = 1 + params["tcr1"] * delta + params["tcr2"] * delta ** 2
    r1 = params["r1"] * rscale
    ideality = params["nf"] * (1 + params["tnf"] * delta)
    q1 = ideality * model.thermal_voltage(temps) * math.log(model.AREA_RATIO) / r1
    iin = q1 * params["copy"] * (1 + params["tccopy"] * delta)
    iout = iin * params["gain"] * (1 + params["tcgain"] * delta)
    routscale = 1 + params["tcrout"] * delta + params["tc2rout"] * delta ** 2
    vout = iout * params["rout"] * routscale + params["vos"] + params["tcvos"] * delta
    blocks = {"temp": temps, "q1_a": q1, "iin_a": iin, "iout_a": iout, "vout_v": vout,
              "idd_a": params["idd"] * (1 + params["tcidd"] * delta),
              "r1_ohm": r1, "rout_ohm": params["rout"] * routscale}

    volts = np.linspace(1.08, 1.32, 13)
    supply = {"vdd": volts, "vout_v": 0.36 + params["psr"] * (volts - params["vnom"])}
    current = np.linspace(-0.5e-6, 0.5e-6, 11)
    load = {"current": current, "vout_v": 0.36 + params["ro"] * current}
    off = {"temp": temps, "ioff_a": params["ioff"] * np.exp(params["tcioff"] * delta),
           "current": current, "vout_v": 2e-6 + params["roff"] * current}

    imon = MONITOR_SHARE * q1
    monitor = {"temp": temps, "vmon_v": model.model_vmon(params, temps), "imon_a": imon,
               "gmon_s": imon / (params["nm"] * model.thermal_voltage(temps)), "q1_a": q1,
               "idd_a": params["iddm"] * (1 + params["tciddm"] * delta),
               "vdd": volts, "supply_v": 0.33 + params["psrm"] * (volts - params["vnom"]),
               "current": current, "load_v": 0.33 + params["rom"] * current}
    return blocks, supply, load, off, monitor


def write_table(path, scale, values, columns):
    header = " ".join([scale, *columns])
    rows = np.column_stack([values, *columns.values()])
    path.write_text(header + "\n" + "".join(" ".join(f"{value:.12e}" for value in row) + "\n" for row in rows))


def write_case(folder, params=KNOWN):
    blocks, supply, load, off, monitor = blocks_from(params)
    write_table(folder / "blocks.dat", "temp-sweep", blocks["temp"],
                {name: blocks[name] for name in model.BLOCK_COLUMNS})
    write_table(folder / "supply.dat", "v-sweep", supply["vdd"], {"vout_v": supply["vout_v"]})
    write_table(folder / "load.dat", "i-sweep", load["current"], {"vout_v": load["vout_v"]})
    write_table(folder / "off.dat", "temp-sweep", off["temp"], {"ioff_a": off["ioff_a"]})
    write_table(folder / "off_load.dat", "i-sweep", off["current"], {"vout_v": off["vout_v"]})
    write_table(folder / "monitor.dat", "temp-sweep", monitor["temp"],
                {name: monitor[name] for name in model.MONITOR_COLUMNS})
    write_table(folder / "monitor_supply.dat", "v-sweep", monitor["vdd"], {"vmon_v": monitor["supply_v"]})
    write_table(folder / "monitor_load.dat", "i-sweep", monitor["current"], {"vmon_v": monitor["load_v"]})


# known answer

def test_fit_recovers_every_parameter():
    params = model.fit_parameters(*blocks_from(KNOWN), vdd=1.2)
    for name, value in KNOWN.items():
        assert params[name] == pytest.approx(value, rel=1e-6, abs=1e-12), name


def test_fit_keeps_signs():
    flipped = dict(KNOWN, tnf=-1.6e-4, tcvos=5e-5, vos=5.5e-3, psr=-3e-4, tcgain=3e-6, tcioff=-0.046)
    params = model.fit_parameters(*blocks_from(flipped), vdd=1.2)
    for name in ("tnf", "tcvos", "vos", "psr", "tcgain", "tcioff"):
        assert params[name] == pytest.approx(flipped[name], rel=1e-6), name


def test_fit_sees_a_doubled_current():
    blocks, supply, load, off, monitor = blocks_from(KNOWN)
    blocks["q1_a"] = blocks["q1_a"] * 2
    monitor["q1_a"] = monitor["q1_a"] * 2
    params = model.fit_parameters(blocks, supply, load, off, monitor, vdd=1.2)
    assert params["nf"] == pytest.approx(2 * KNOWN["nf"], rel=1e-6)
    assert params["copy"] == pytest.approx(KNOWN["copy"] / 2, rel=1e-6)
    with pytest.raises(ModelError, match="nf"):
        model.check_ranges(params)


def test_fit_sees_a_doubled_off_current():
    blocks, supply, load, off, monitor = blocks_from(KNOWN)
    off["ioff_a"] = off["ioff_a"] * 2
    params = model.fit_parameters(blocks, supply, load, off, monitor, vdd=1.2)
    assert params["ioff"] == pytest.approx(2 * KNOWN["ioff"], rel=1e-9)
    assert params["tcioff"] == pytest.approx(KNOWN["tcioff"], rel=1e-9)
    assert params["roff"] == pytest.approx(KNOWN["roff"], rel=1e-9)


def test_monitor_fit_recovers_its_parameters():
    blocks, supply, load, off, monitor = blocks_from(KNOWN)
    core = model.fit_parameters(blocks, supply, load, off, monitor, vdd=1.2)
    params = model.fit_monitor(core, monitor)
    assert sorted(params) == ["iddm", "nm", "psrm", "rom", "tc2vthm", "tciddm", "tcvthm", "vthm"]
    for name, value in params.items():
        assert value == pytest.approx(KNOWN[name], rel=1e-6, abs=1e-12), name


def test_monitor_fit_keeps_signs():
    flipped = dict(KNOWN, tc2vthm=6.1e-7, psrm=-0.0185, tciddm=-3.66e-3)
    params = model.fit_parameters(*blocks_from(flipped), vdd=1.2)
    for name in ("tc2vthm", "psrm", "tciddm"):
        assert params[name] == pytest.approx(flipped[name], rel=1e-6), name


def test_monitor_fit_sees_a_rising_threshold():
    params = model.fit_parameters(*blocks_from(dict(KNOWN, tcvthm=8.07e-4)), vdd=1.2)
    assert params["tcvthm"] == pytest.approx(8.07e-4, rel=1e-6)
    with pytest.raises(ModelError, match="tcvthm = 0.000807 lies outside"):
        model.check_ranges(params)


def test_monitor_fit_sees_a_doubled_monitor_current():
    blocks, supply, load, off, monitor = blocks_from(KNOWN)
    monitor["imon_a"] = monitor["imon_a"] * 2
    params = model.fit_parameters(blocks, supply, load, off, monitor, vdd=1.2)
    assert params["nm"] == pytest.approx(2 * KNOWN["nm"], rel=1e-6)
    with pytest.raises(ModelError, match="nm = 2.64 lies outside"):
        model.check_ranges(params)


def test_monitor_fit_takes_the_subthreshold_term_out_of_the_threshold():
    # the reading alone, with the core's PTAT current, bends by nm VT ln(imon / imon(tnom))
    blocks, supply, load, off, monitor = blocks_from(KNOWN)
    flat = dict(KNOWN, nm=1.0)
    monitor["vmon_v"] = model.model_vmon(flat, TEMPS)
    monitor["gmon_s"] = monitor["imon_a"] / model.thermal_voltage(TEMPS)
    params = model.fit_parameters(blocks, supply, load, off, monitor, vdd=1.2)
    assert params["nm"] == pytest.approx(1.0, rel=1e-9)
    for name in ("vthm", "tcvthm", "tc2vthm"):
        assert params[name] == pytest.approx(KNOWN[name], rel=1e-6), name


def test_model_equations_give_back_the_blocks():
    blocks, _, _, off, _ = blocks_from(KNOWN)
    assert np.allclose(model.model_vout(KNOWN, TEMPS), blocks["vout_v"], rtol=0, atol=1e-12)
    assert np.allclose(model.model_idd(KNOWN, TEMPS), blocks["idd_a"], rtol=1e-12, atol=0)
    assert np.allclose(model.model_idd(KNOWN, TEMPS, enabled=False), off["ioff_a"], rtol=1e-12, atol=0)


def test_monitor_equation_at_known_points():
    # at tnom the subthreshold term is zero; 50 K above it the core current has risen by the ratio below
    assert model.model_vmon(KNOWN, [27.0])[0] == pytest.approx(0.33, abs=1e-12)
    assert model.model_vmon(KNOWN, [27.0], vdd=1.3)[0] == pytest.approx(0.33 + 0.1 * 0.0185, abs=1e-12)
    ratio = model.model_iptat(KNOWN, [77.0])[0] / model.model_iptat(KNOWN, [27.0])[0]
    assert ratio == pytest.approx(350.15 / 300.15 * (1 + 50 * 1.6e-4) / (1 + 50 * 1.6e-4 + 2500 * 4e-7), rel=1e-12)
    expected = 0.33 - 50 * 8.07e-4 - 2500 * 6.1e-7 + 1.32 * model.thermal_voltage(77.0) * math.log(ratio)
    assert model.model_vmon(KNOWN, [77.0])[0] == pytest.approx(expected, abs=1e-12)
    assert model.model_idd(KNOWN, [77.0], monitor=True)[0] == pytest.approx(34e-6 * (1 + 50 * 3.66e-3), rel=1e-12)
    assert model.model_idd(KNOWN, [77.0], enabled=False, monitor=True)[0] == pytest.approx(
        0.3e-9 * math.exp(50 * 0.046), rel=1e-12)


def test_read_blocks_from_files(tmp_path):
    write_case(tmp_path)
    params = model.read_blocks(tmp_path, 1.2)
    assert params["gain"] == pytest.approx(KNOWN["gain"], rel=1e-9)
    assert params["ro"] == pytest.approx(KNOWN["ro"], rel=1e-9)
    assert params["ioff"] == pytest.approx(KNOWN["ioff"], rel=1e-9)
    assert params["roff"] == pytest.approx(KNOWN["roff"], rel=1e-9)
    assert params["nm"] == pytest.approx(KNOWN["nm"], rel=1e-9)
    assert params["rom"] == pytest.approx(KNOWN["rom"], rel=1e-9)


# agreement

def test_agreement_takes_the_worse_magnitude_in_both_orders():
    transistors = 1.25e-3 * (TEMPS + 273.15)
    for first, second in ((0.2e-3, -0.5e-3), (-0.5e-3, 0.2e-3)):
        shifted = transistors.copy()
        shifted[3] += first
        shifted[10] += second
        error, slope = model.agreement(TEMPS, transistors, shifted)
        assert slope == pytest.approx(1.25e-3, rel=1e-9)
        assert error == pytest.approx(0.4, rel=1e-9)


def test_monitor_agreement_takes_the_worse_magnitude_in_both_orders():
    transistors = 0.33 - 0.8e-3 * (TEMPS - 27)
    for first, second in ((0.2e-3, -0.5e-3), (-0.5e-3, 0.2e-3)):
        shifted = transistors.copy()
        shifted[3] += first
        shifted[10] += second
        assert model.monitor_agreement(TEMPS, transistors, shifted) == pytest.approx(0.5, rel=1e-9)
        assert model.monitor_agreement(TEMPS, shifted, transistors) == pytest.approx(0.5, rel=1e-9)


def test_monitor_agreement_needs_the_whole_range():
    transistors = 0.33 - 0.8e-3 * (TEMPS - 27)
    with pytest.raises(ModelError, match="no point at 85 degC"):
        model.monitor_agreement(TEMPS[:-1], transistors[:-1], transistors[:-1])
    with pytest.raises(ModelError, match="no point at -20 degC"):
        model.monitor_agreement(TEMPS[1:], transistors[1:], transistors[1:])


def test_monitor_agreement_refuses_unpaired_sweeps():
    transistors = 0.33 - 0.8e-3 * (TEMPS - 27)
    with pytest.raises(ModelError, match="do not pair up"):
        model.monitor_agreement(TEMPS, transistors, transistors[:-1])
    broken = transistors.copy()
    broken[5] = np.nan
    with pytest.raises(ModelError, match="NaN or inf"):
        model.monitor_agreement(TEMPS, transistors, broken)


def test_agreement_of_equal_outputs_is_zero():
    transistors = 1.25e-3 * (TEMPS + 273.15)
    assert model.agreement(TEMPS, transistors, transistors.copy())[0] == 0


# bad inputs

def test_ranges_catch_a_mirror_gain_of_four():
    with pytest.raises(ModelError, match="gain"):
        model.check_ranges(dict(KNOWN, gain=4.0))


def test_ranges_catch_a_missing_parameter():
    params = dict(KNOWN)
    del params["ro"]
    with pytest.raises(ModelError, match="ro was not taken"):
        model.check_ranges(params)


def test_a_dead_core_fails():
    blocks, supply, load, off, monitor = blocks_from(KNOWN)
    blocks["idd_a"] = np.full_like(blocks["idd_a"], 0.57e-6)
    with pytest.raises(ModelError, match="not running in temperature mode: its supply current is 0.57 uA"):
        model.fit_parameters(blocks, supply, load, off, monitor, vdd=1.2)


def test_a_core_that_dies_in_monitor_mode_fails():
    blocks, supply, load, off, monitor = blocks_from(KNOWN)
    monitor["idd_a"][0] = 0.66e-6
    with pytest.raises(ModelError, match=f"not running in monitor mode: .* at {TEMPS[0]:g} degC, below 5 uA"):
        model.fit_parameters(blocks, supply, load, off, monitor, vdd=1.2)


def test_a_zero_block_current_from_a_running_sensor_fails():
    blocks, supply, load, off, monitor = blocks_from(KNOWN)
    blocks["q1_a"] = np.zeros_like(blocks["q1_a"])
    with pytest.raises(ModelError, match="block current is zero or reversed"):
        model.fit_parameters(blocks, supply, load, off, monitor, vdd=1.2)


@pytest.mark.parametrize("name, value", [("ioff", 30e-6), ("ioff", 0.0), ("tcioff", -0.046), ("roff", 50.0)])
def test_ranges_catch_a_bad_power_down(name, value):
    with pytest.raises(ModelError, match=f"{name} = {value:g} lies outside"):
        model.check_ranges(dict(KNOWN, **{name: value}))


@pytest.mark.parametrize("name", ["ioff", "tcioff", "roff"])
def test_ranges_catch_a_missing_power_down_parameter(name):
    params = dict(KNOWN)
    del params[name]
    with pytest.raises(ModelError, match=f"{name} was not taken"):
        model.check_ranges(params)


@pytest.mark.parametrize("value", [0.0, -1e-12])
def test_an_off_current_of_zero_or_reversed_fails(value):
    blocks, supply, load, off, monitor = blocks_from(KNOWN)
    off["ioff_a"][4] = value
    with pytest.raises(ModelError, match="off current is zero or reversed"):
        model.fit_parameters(blocks, supply, load, off, monitor, vdd=1.2)


def test_a_dead_monitor_fails():
    blocks, supply, load, off, monitor = blocks_from(KNOWN)
    monitor["imon_a"] = np.zeros_like(monitor["imon_a"])
    with pytest.raises(ModelError, match="monitor is not running"):
        model.fit_parameters(blocks, supply, load, off, monitor, vdd=1.2)


@pytest.mark.parametrize("scale, shown", [(0.0, "-100 %"), (1.05, "+5 %"), (0.95, "-5 %")])
def test_a_core_that_moves_in_monitor_mode_fails(scale, shown):
    blocks, supply, load, off, monitor = blocks_from(KNOWN)
    monitor["q1_a"] = monitor["q1_a"] * scale
    with pytest.raises(ModelError, match=f"core's current in monitor mode is {re.escape(shown)}"):
        model.fit_parameters(blocks, supply, load, off, monitor, vdd=1.2)


def test_a_core_inside_its_tolerance_in_monitor_mode_passes():
    blocks, supply, load, off, monitor = blocks_from(KNOWN)
    monitor["q1_a"] = monitor["q1_a"] * 1.005
    assert model.fit_parameters(blocks, supply, load, off, monitor, vdd=1.2)["nm"] == pytest.approx(KNOWN["nm"])


@pytest.mark.parametrize("name", ["vthm", "tcvthm", "tc2vthm", "nm", "psrm", "rom", "iddm", "tciddm"])
def test_ranges_catch_a_missing_monitor_parameter(name):
    params = dict(KNOWN)
    del params[name]
    with pytest.raises(ModelError, match=f"{name} was not taken"):
        model.check_ranges(params)


@pytest.mark.parametrize("name, value", [("vthm", 0.033), ("nm", 0.66), ("rom", 149.0), ("iddm", 340e-6),
                                         ("tc2vthm", 6.1e-5)])
def test_ranges_catch_a_bad_monitor_parameter(name, value):
    with pytest.raises(ModelError, match=f"{name} = {value:g} lies outside"):
        model.check_ranges(dict(KNOWN, **{name: value}))


MONITOR_CASES = {
    "monitor.dat": ("model_monitor_garbled.dat", "not a number"),
    "monitor_supply.dat": ("model_monitor_header_only.dat", "header only"),
    "monitor_load.dat": ("model_monitor_no_column.dat", "no column 'vmon_v'"),
}


@pytest.mark.parametrize("name", sorted(MONITOR_CASES))
def test_bad_monitor_files_fail(tmp_path, name):
    write_case(tmp_path)
    case, message = MONITOR_CASES[name]
    shutil.copy(CASES / case, tmp_path / name)
    with pytest.raises(ModelError, match=f"{name}.*{message}"):
        model.read_blocks(tmp_path, 1.2)


def test_monitor_file_without_the_conductance_fails(tmp_path):
    write_case(tmp_path)
    shutil.copy(CASES / "model_monitor_no_conductance.dat", tmp_path / "monitor.dat")
    with pytest.raises(ModelError, match="monitor.dat: no column 'gmon_s'"):
        model.read_blocks(tmp_path, 1.2)


@pytest.mark.parametrize("name", ["monitor.dat", "monitor_supply.dat", "monitor_load.dat"])
def test_missing_monitor_file_fails(tmp_path, name):
    write_case(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(ModelError, match=f"{name}: cannot read"):
        model.read_blocks(tmp_path, 1.2)


BAD_OFF_FILES = {
    "off.dat": ("temp-sweep ioff_a\n-20 3e-11\n-15 zero\n", "not a number"),
    "off_load.dat": ("i-sweep vout_v\n", "header only"),
}


@pytest.mark.parametrize("name", sorted(BAD_OFF_FILES))
def test_bad_power_down_files_fail(tmp_path, name):
    write_case(tmp_path)
    text, message = BAD_OFF_FILES[name]
    (tmp_path / name).write_text(text)
    with pytest.raises(ModelError, match=f"{name}.*{message}"):
        model.read_blocks(tmp_path, 1.2)


@pytest.mark.parametrize("name", ["off.dat", "off_load.dat"])
def test_missing_power_down_file_fails(tmp_path, name):
    write_case(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(ModelError, match=f"{name}: cannot read"):
        model.read_blocks(tmp_path, 1.2)


def test_missing_block_file_fails(tmp_path):
    with pytest.raises(ModelError, match="blocks.dat"):
        model.read_blocks(tmp_path, 1.2)


@pytest.mark.parametrize("case", ["model_garbled", "model_header_only", "model_no_supply"])
def test_bad_block_files_fail(tmp_path, case):
    shutil.copytree(CASES / case, tmp_path / case)
    with pytest.raises(ModelError):
        model.read_blocks(tmp_path / case, 1.2)


def test_printed_figures_are_read_or_fail():
    log = "model_idd_27c_ua = 29.62\nmodel_idd_monitor_27c_ua = failed\n"
    assert model.printed(log, "model_idd_27c_ua") == pytest.approx(29.62)
    with pytest.raises(ModelError, match="printed model_idd_monitor_27c_ua = failed"):
        model.printed(log, "model_idd_monitor_27c_ua")
    with pytest.raises(ModelError, match="printed no model_idd_off_ua"):
        model.printed(log, "model_idd_off_ua")


def test_sweep_without_parameters_fails(tmp_path):
    with pytest.raises(ModelError, match="model_params.json"):
        model.sweep(tmp_path, tmp_path / "out")


def test_bench_outside_signoff_fails():
    env = {"PATH": "/usr/bin:/bin:/usr/local/bin"}
    result = subprocess.run([sys.executable, "-m", "tsense.model"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr


# the compiled model against its equations

def test_compiled_model_follows_its_equations(tmp_path):
    (tmp_path / "corner").mkdir()
    (tmp_path / "corner" / "model_params.json").write_text(json.dumps(KNOWN))
    temps, volts, monitor = model.sweep(tmp_path / "corner", tmp_path / "out", -40, 125, 5)
    assert temps[0] == pytest.approx(-40) and temps[-1] == pytest.approx(125)
    # constants.vams carries older values of k and q, 1 ppm apart from ours
    assert np.allclose(volts, model.model_vout(KNOWN, temps), rtol=1e-5, atol=0)
    assert np.allclose(monitor, model.model_vmon(KNOWN, temps), rtol=1e-5, atol=0)
    assert monitor[0] > 0.33 > monitor[-1]


def test_a_broken_source_does_not_compile(tmp_path):
    source = tmp_path / "broken.va"
    source.write_text(model.SOURCE.read_text().replace("endmodule", ""))
    with pytest.raises(ModelError, match="openvaf failed"):
        model.compile_model(tmp_path, source)


def test_model_compiles_into_a_relative_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "out").mkdir()
    assert model.compile_model(Path("out")).is_file()


# the compiled model with en high, low and at half the supply

def run_states(folder, vdd, en, load_a, pm=0.0):
    """The model's output and supply current from -40 to 125 degC with en, pm and vdd held."""
    folder = Path(folder)
    folder.mkdir(exist_ok=True)
    osdi = model.compile_model(folder)
    deck = "\n".join([
        "* model states",
        f"Vsup vdd 0 {vdd:g}",
        f"Ven en 0 {en:g}",
        f"Vpm pm 0 {pm:g}",
        f"Iload 0 vout dc {load_a:g}",
        f"Nmodel vdd 0 en pm vout {model.CARD}",
        model.model_card(KNOWN),
        ".control",
        f"pre_osdi {osdi.resolve()}",
        "set wr_singlescale",
        "set wr_vecnames",
        "dc temp -40 125 5",
        "let idd_a = -i(vsup)",
        "wrdata states.dat v(vout) idd_a",
        ".endc",
        ".end",
        "",
    ])
    model.ngspice(folder, "states.sp", deck)
    return read_table(folder / "states.dat", "temp", ["v(vout)", "idd_a"], ModelError)


def test_compiled_model_with_en_high_is_unchanged(tmp_path):
    temps, vout, idd = run_states(tmp_path / "high", 1.2, 1.2, 0)
    assert np.allclose(vout, model.model_vout(KNOWN, temps), rtol=1e-5, atol=0)
    assert np.allclose(idd, model.model_idd(KNOWN, temps), rtol=1e-9, atol=0)

    # just above the enable's step counts as high
    _, edge, edge_idd = run_states(tmp_path / "edge", 1.2, 0.6 + 0.05 + 1e-3, 0)
    assert np.array_equal(edge, vout) and np.array_equal(edge_idd, idd)


def test_compiled_model_with_en_low_draws_the_off_current(tmp_path):
    temps, vout, idd = run_states(tmp_path / "low", 1.2, 0, 1e-7)
    assert np.allclose(idd, model.model_idd(KNOWN, temps, enabled=False), rtol=1e-7, atol=0)
    assert idd[np.isclose(temps, 30)][0] == pytest.approx(0.3e-9 * math.exp(3 * 0.046), rel=1e-7)
    assert np.allclose(vout, KNOWN["roff"] * 1e-7, rtol=1e-9, atol=0)
    assert np.max(vout) < 1e-3


@pytest.mark.parametrize("vdd", [1.2, 1.0])
def test_compiled_model_switches_at_half_the_supply(tmp_path, vdd):
    temps, vout, idd = run_states(tmp_path / "half", vdd, vdd / 2, 0)
    both = (model.model_idd(KNOWN, temps) + model.model_idd(KNOWN, temps, enabled=False)) / 2
    assert np.allclose(idd, both, rtol=1e-7, atol=0)
    divided = model.model_vout(KNOWN, temps, vdd) * KNOWN["roff"] / (KNOWN["roff"] + KNOWN["ro"])
    assert np.allclose(vout, divided, rtol=1e-5, atol=0)


def test_model_source_has_no_events():
    source = re.sub(r"//.*", "", model.SOURCE.read_text())
    events = r"\b(transition|slew|cross|above|timer|absdelay|last_crossing|initial_step|final_step)\b|@"
    assert re.search(events, source) is None


# the compiled model with pm high

@pytest.mark.parametrize("vdd", [1.2, 1.08])
def test_compiled_model_with_pm_high_gives_the_monitor_reading(tmp_path, vdd):
    temps, vout, idd = run_states(tmp_path / "monitor", vdd, vdd, 0, pm=vdd)
    assert np.allclose(vout, model.model_vmon(KNOWN, temps, vdd), rtol=1e-5, atol=0)
    assert np.allclose(idd, model.model_idd(KNOWN, temps, monitor=True), rtol=1e-9, atol=0)

    # just above the mode's step counts as high
    _, edge, edge_idd = run_states(tmp_path / "edge", vdd, vdd, 0, pm=vdd / 2 + 0.05 + 1e-3)
    assert np.array_equal(edge, vout) and np.array_equal(edge_idd, idd)


def test_compiled_model_drives_the_reading_through_its_own_resistance(tmp_path):
    temps, vout, _ = run_states(tmp_path / "loaded", 1.2, 1.2, 1e-7, pm=1.2)
    assert np.allclose(vout, model.model_vmon(KNOWN, temps) + KNOWN["rom"] * 1e-7, rtol=1e-5, atol=0)


def test_compiled_model_with_en_low_ignores_pm(tmp_path):
    temps, vout, idd = run_states(tmp_path / "off", 1.2, 0, 1e-7, pm=1.2)
    assert np.allclose(idd, model.model_idd(KNOWN, temps, enabled=False), rtol=1e-7, atol=0)
    assert np.allclose(vout, KNOWN["roff"] * 1e-7, rtol=1e-9, atol=0)


def test_compiled_model_switches_mode_at_half_the_supply(tmp_path):
    temps, vout, idd = run_states(tmp_path / "half", 1.2, 1.2, 0, pm=0.6)
    both = (model.model_idd(KNOWN, temps) + model.model_idd(KNOWN, temps, monitor=True)) / 2
    assert np.allclose(idd, both, rtol=1e-7, atol=0)
    blended = ((model.model_vout(KNOWN, temps) / KNOWN["ro"] + model.model_vmon(KNOWN, temps) / KNOWN["rom"])
               / (1 / KNOWN["ro"] + 1 / KNOWN["rom"]))
    assert np.allclose(vout, blended, rtol=1e-5, atol=0)
