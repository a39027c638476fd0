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
