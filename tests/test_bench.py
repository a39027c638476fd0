from pathlib import Path

import numpy as np
import pytest

from tsense.bench import in_run_folder, rail, required
from tsense.wrdata import checked_pair


class CaseError(Exception):
    pass


# environment of a command bench

def test_required_returns_the_value(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    assert required("SIGNOFF_VDD", CaseError) == "1.08"


@pytest.mark.parametrize("value", [None, ""])
def test_required_fails_when_unset_or_empty(monkeypatch, value):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    if value is not None:
        monkeypatch.setenv("SIGNOFF_VDD", value)
    with pytest.raises(CaseError, match="SIGNOFF_VDD is not set"):
        required("SIGNOFF_VDD", CaseError)


def test_relative_path_goes_into_the_run_folder(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert in_run_folder("ramp.dat") == tmp_path / "ramp.dat"
    assert in_run_folder("/data/ramp.dat") == Path("/data/ramp.dat")


def test_path_stays_without_a_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert in_run_folder("ramp.dat") == Path("ramp.dat")


# supply network

def test_rail_with_en_high_and_pm_low():
    assert rail() == ["Vsup vsup 0 {vdd}", "Rsup vsup vdd 10", "Csup vdd 0 100n", "Ren vsup en 1k", "Rpm pm 0 1k"]


def test_rail_of_a_second_sensor_without_en():
    assert rail("_model", enable=False) == [
        "Vsup_model vsup_model 0 {vdd}", "Rsup_model vsup_model vdd_model 10", "Csup_model vdd_model 0 100n"]


# paired arrays

def test_pair_comes_back_as_arrays():
    scale, values = checked_pair([1, 2, 3], [1 + 1j, 2, 3], ("frequencies", "gain"), 2, "a crossing",
                                 CaseError, complex)
    assert scale.dtype == float and values.dtype == complex
    assert list(scale) == [1.0, 2.0, 3.0]


@pytest.mark.parametrize("scale, values, message", [
    ([1, 2, 3], [1, 2], "do not pair up"),
    ([1, 2], [1, 2], "needs at least 3"),
    ([1, 2, np.nan], [1, 2, 3], "NaN or inf"),
    ([1, 2, 3], [1, np.inf, 3], "NaN or inf"),
])
def test_bad_pair_fails(scale, values, message):
    with pytest.raises(CaseError, match=message):
        checked_pair(scale, values, ("temperatures", "voltages"), 3, "the fit", CaseError)
