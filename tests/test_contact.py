from pathlib import Path

import pytest

from tsense.contact import ContactError, prepare, record_text, scaled, worst_by_corner

ROOT = Path(__file__).resolve().parents[1]


def test_scaled_marks_every_unit():
    text, count = scaled((ROOT / "cells" / "out_stage.spice").read_text(), 1.3)
    assert count == 80
    assert "XR0 nr r1 vss rppd w=0.5u l=1.95u rzspec=4.55e-05" in text.splitlines()
    assert "XMNr in in nr vss sg13_lv_nmos w=40u l=1u ng=8" in text.splitlines()


def test_prepare_points_at_the_copies(tmp_path):
    config, units = prepare(ROOT / "signoff" / "tsense.toml", tmp_path, 0.7, ROOT / "cells")
    text = config.read_text()
    assert f'schematic = "{tmp_path / "cells"}/{{cell}}.spice"' in text
    assert "[[fault]]" not in text
    assert units > 80
    assert "rzspec=2.45e-05" in (tmp_path / "cells" / "ptat_core.spice").read_text()


def test_prepare_needs_resistors(tmp_path):
    cells = tmp_path / "cells_in"
    cells.mkdir()
    (cells / "ota.spice").write_text(".subckt ota a b\n.ends ota\n")
    with pytest.raises(ContactError, match="no rppd unit"):
        prepare(ROOT / "signoff" / "tsense.toml", tmp_path / "out", 1.3, cells)


def test_worst_by_corner_reads_the_row(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\nfunction_tt,tt,0.5,degC,schematic\n"
                      "fit_error,tt,0.04,degC,schematic\nfit_error,fast,0.03,degC,schematic\n")
    assert worst_by_corner(values) == {"tt": 0.04, "fast": 0.03}


def test_record_says_what_is_missing():
    text = record_text([(1.3, {"tt": 0.134, "slow": 0.107})], "a test run")
    assert "| 130 % | 0.134 | 0.107 | no value |" in text
