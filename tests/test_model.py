import json
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tsense import model
from tsense.model import ModelError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

TEMPS = np.arange(-20.0, 85.1, 5.0)
KNOWN = {
    "nf": 1.021, "tnf": 1.6e-4, "r1": 17.6e3, "tcr1": 1.6e-4, "tcr2": 4e-7,
    "copy": 0.6655, "tccopy": 2.5e-5, "gain": 1.998, "tcgain": -3e-6, "rout": 88.05e3,
    "vos": -5.5e-3, "tcvos": -5e-5, "psr": 3e-4, "ro": 3.3e3,
    "idd": 32e-6, "tcidd": 3.7e-3, "vnom": 1.2,
}


def blocks_from(params, temps=TEMPS):
    """Block sweeps that the parameters describe exactly."""
    delta = temps - model.TNOM_C
    rscale = 1 + params["tcr1"] * delta + params["tcr2"] * delta ** 2
    r1 = params["r1"] * rscale
    ideality = params["nf"] * (1 + params["tnf"] * delta)
    q1 = ideality * model.thermal_voltage(temps) * math.log(model.AREA_RATIO) / r1
    iin = q1 * params["copy"] * (1 + params["tccopy"] * delta)
    iout = iin * params["gain"] * (1 + params["tcgain"] * delta)
    vout = iout * params["rout"] * rscale + params["vos"] + params["tcvos"] * delta
    blocks = {"temp": temps, "q1_a": q1, "iin_a": iin, "iout_a": iout, "vout_v": vout,
              "idd_a": params["idd"] * (1 + params["tcidd"] * delta),
              "r1_ohm": r1, "rout_ohm": params["rout"] * rscale}

    volts = np.linspace(1.08, 1.32, 13)
    supply = {"vdd": volts, "vout_v": 0.36 + params["psr"] * (volts - params["vnom"])}
    current = np.linspace(-0.5e-6, 0.5e-6, 11)
    load = {"current": current, "vout_v": 0.36 + params["ro"] * current}
    return blocks, supply, load


def write_table(path, scale, values, columns):
    header = " ".join([scale, *columns])
    rows = np.column_stack([values, *columns.values()])
    path.write_text(header + "\n" + "".join(" ".join(f"{value:.12e}" for value in row) + "\n" for row in rows))


def write_case(folder, params=KNOWN):
    blocks, supply, load = blocks_from(params)
    write_table(folder / "blocks.dat", "temp-sweep", blocks["temp"],
                {name: blocks[name] for name in model.BLOCK_COLUMNS})
    write_table(folder / "supply.dat", "v-sweep", supply["vdd"], {"vout_v": supply["vout_v"]})
    write_table(folder / "load.dat", "i-sweep", load["current"], {"vout_v": load["vout_v"]})


# known answer

def test_fit_recovers_every_parameter():
    params = model.fit_parameters(*blocks_from(KNOWN), vdd=1.2)
    for name, value in KNOWN.items():
        assert params[name] == pytest.approx(value, rel=1e-6, abs=1e-12), name


def test_fit_keeps_signs():
    flipped = dict(KNOWN, tnf=-1.6e-4, tcvos=5e-5, vos=5.5e-3, psr=-3e-4, tcgain=3e-6)
    params = model.fit_parameters(*blocks_from(flipped), vdd=1.2)
    for name in ("tnf", "tcvos", "vos", "psr", "tcgain"):
        assert params[name] == pytest.approx(flipped[name], rel=1e-6), name


def test_fit_sees_a_doubled_current():
    blocks, supply, load = blocks_from(KNOWN)
    blocks["q1_a"] = blocks["q1_a"] * 2
    params = model.fit_parameters(blocks, supply, load, vdd=1.2)
    assert params["nf"] == pytest.approx(2 * KNOWN["nf"], rel=1e-6)
    assert params["copy"] == pytest.approx(KNOWN["copy"] / 2, rel=1e-6)
    with pytest.raises(ModelError, match="nf"):
        model.check_ranges(params)


def test_model_equations_give_back_the_blocks():
    blocks, _, _ = blocks_from(KNOWN)
    assert np.allclose(model.model_vout(KNOWN, TEMPS), blocks["vout_v"], rtol=0, atol=1e-12)


def test_read_blocks_from_files(tmp_path):
    write_case(tmp_path)
    params = model.read_blocks(tmp_path, 1.2)
    assert params["gain"] == pytest.approx(KNOWN["gain"], rel=1e-9)
    assert params["ro"] == pytest.approx(KNOWN["ro"], rel=1e-9)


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
    blocks, supply, load = blocks_from(KNOWN)
    blocks["q1_a"] = np.zeros_like(blocks["q1_a"])
    with pytest.raises(ModelError, match="not running"):
        model.fit_parameters(blocks, supply, load, vdd=1.2)


def test_missing_block_file_fails(tmp_path):
    with pytest.raises(ModelError, match="blocks.dat"):
        model.read_blocks(tmp_path, 1.2)


@pytest.mark.parametrize("case", ["model_garbled", "model_header_only", "model_no_supply"])
def test_bad_block_files_fail(tmp_path, case):
    shutil.copytree(CASES / case, tmp_path / case)
    with pytest.raises(ModelError):
        model.read_blocks(tmp_path / case, 1.2)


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
    temps, volts = model.sweep(tmp_path / "corner", tmp_path / "out", -40, 125, 5)
    assert temps[0] == pytest.approx(-40) and temps[-1] == pytest.approx(125)
    # constants.vams carries older values of k and q, 1 ppm apart from ours
    assert np.allclose(volts, model.model_vout(KNOWN, temps), rtol=1e-5, atol=0)


def test_a_broken_source_does_not_compile(tmp_path):
    source = tmp_path / "broken.va"
    source.write_text(model.SOURCE.read_text().replace("endmodule", ""))
    with pytest.raises(ModelError, match="openvaf failed"):
        model.compile_model(tmp_path, source)


def test_model_compiles_into_a_relative_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "out").mkdir()
    assert model.compile_model(Path("out")).is_file()
