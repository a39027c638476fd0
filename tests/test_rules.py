import random
from pathlib import Path

import klayout.db as db
import pytest

from commands import figures, run_module
from tsense.rules import RulesError, check

ROOT = Path(__file__).resolve().parents[1]

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
IND = (27, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0)}
METAL1 = METAL["Metal1"]
TOPMETAL2 = (134, 0)

# contacted ptap at the origin, 2 um square
TIE = [(ACTIV, (0, 0, 2, 2)), (PSD, (-0.2, -0.2, 2.2, 2.2)), (CONT, (0.92, 0.92, 1.08, 1.08)),
       (METAL1, (0.8, 0.8, 1.2, 1.2))]


def shifted(shapes, dx):
    return [(layer, (box[0] + dx, box[1], box[2] + dx, box[3])) for layer, box in shapes]


def nplus(left, bottom=0.0, width=2.0, height=2.0):
    return (ACTIV, (left, bottom, left + width, bottom + height))


def write_gds(path, shapes, children=()):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    for name, child_shapes, x in children:
        child = layout.create_cell(name)
        for layer, box in child_shapes:
            child.shapes(layout.layer(*layer)).insert(db.DBox(*box))
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(x, 0)))
    layout.write(str(path))
    return path


def counts_of(tmp_path, shapes, **options):
    counts, _ = check(write_gds(tmp_path / "block.gds", shapes, **options))
    return counts


def run_rules(*arguments):
    return run_module("tsense.rules", *arguments)


def counted(result):
    return figures(result, int, succeeded=False)


# clean block

def test_clean_block(tmp_path):
    shapes = TIE + [nplus(5), (METAL1, (10, 10, 20, 10.5)), (METAL1, (10, 10.8, 20, 11.3))]
    counts = counts_of(tmp_path, shapes)
    assert counts["nplus_areas"] == 1
    assert counts["substrate_ties"] == 1
    assert counts["m1_e_wide_areas"] == 3
    assert all(value == 0 for name, value in counts.items() if name.endswith("_violations"))


# LU.b

# every part of the N+ area counts, so distances are taken to its far side

@pytest.mark.parametrize("reach, expected", [(19.9, 0), (20.1, 1)])
def test_tie_distance_along_x(tmp_path, reach, expected):
    assert counts_of(tmp_path, TIE + [nplus(reach)])["lu_b_violations"] == expected


@pytest.mark.parametrize("offset, expected", [(14.0, 0), (14.3, 1)])
def test_tie_distance_is_euclidean(tmp_path, offset, expected):
    # corner to corner: 19.80 um and 20.22 um
    counts = counts_of(tmp_path, TIE + [nplus(offset, offset)])
    assert counts["lu_b_violations"] == expected


def test_only_the_far_part_is_flagged(tmp_path):
    counts, boxes = check(write_gds(tmp_path / "block.gds", TIE + [nplus(10, width=20)]))
    assert counts["lu_b_violations"] == 1
    assert [tuple(round(value, 3) for value in (box.left, box.bottom, box.right, box.top))
            for box in boxes["lu_b"]] == [(22.0, 0.0, 30.0, 2.0)]


@pytest.mark.parametrize("left_gap, right_gap, expected", [(25, 10, 0), (10, 25, 0), (25, 21, 1), (21, 25, 1)])
@pytest.mark.parametrize("tie_first", [True, False])
def test_nearest_tie_counts(tmp_path, left_gap, right_gap, expected, tie_first):
    # a 1 um wide N+ strip between two ties
    right_tie = shifted(TIE, 2 + left_gap + 1 + right_gap)
    ties = TIE + right_tie if tie_first else right_tie + TIE
    counts = counts_of(tmp_path, ties + [nplus(2 + left_gap, width=1.0)])
    assert counts["substrate_ties"] == 2
    assert counts["lu_b_violations"] == expected


def test_no_tie_at_all(tmp_path):
    counts = counts_of(tmp_path, [nplus(0), (METAL1, (0, 0, 1, 1))])
    assert counts["substrate_ties"] == 0
    assert counts["lu_b_violations"] == 1


def test_tie_needs_a_contact(tmp_path):
    uncontacted = [shape for shape in TIE if shape[0] != CONT]
    counts = counts_of(tmp_path, uncontacted + [nplus(5)])
    assert counts["substrate_ties"] == 0
    assert counts["lu_b_violations"] == 1


def test_pplus_in_nwell_is_no_tie(tmp_path):
    counts = counts_of(tmp_path, TIE + [(NWELL, (-1, -1, 3, 3)), nplus(5)])
    assert counts["substrate_ties"] == 0
    assert counts["lu_b_violations"] == 1


def test_nplus_in_nwell_is_not_checked(tmp_path):
    counts = counts_of(tmp_path, TIE + [nplus(40), (NWELL, (39, -1, 43, 3))])
    assert counts["nplus_areas"] == 0
    assert counts["lu_b_violations"] == 0


@pytest.mark.parametrize("tie_at, expected", [(25.0, 0), (30.0, 1)])
def test_tie_in_a_placed_cell(tmp_path, tie_at, expected):
    # the tie sits 18 um or 23 um from the N+ area once placed, 3 um if the placement were ignored
    counts = counts_of(tmp_path, [nplus(5), (METAL1, (5, 5, 6, 6))], children=[("PTAP", TIE, tie_at)])
    assert counts["lu_b_violations"] == expected


# wide-metal spacing, M1.e and Mn.e

def wide_and_thin(layer, space, width=0.5, run=2.0, thin=0.16):
    return [(layer, (10, 10, 20, 10 + width)), (layer, (12, 10 + width + space, 12 + run, 10 + width + space + thin))]


@pytest.mark.parametrize("space, expected", [(0.21, 1), (0.23, 0)])
def test_metal1_space(tmp_path, space, expected):
    assert counts_of(tmp_path, TIE + wide_and_thin(METAL1, space))["m1_e_violations"] == expected


@pytest.mark.parametrize("width, expected", [(0.29, 0), (0.31, 1)])
def test_metal1_width(tmp_path, width, expected):
    assert counts_of(tmp_path, TIE + wide_and_thin(METAL1, 0.21, width=width))["m1_e_violations"] == expected


@pytest.mark.parametrize("run, expected", [(0.9, 0), (1.1, 1)])
def test_metal1_run(tmp_path, run, expected):
    assert counts_of(tmp_path, TIE + wide_and_thin(METAL1, 0.21, run=run))["m1_e_violations"] == expected


def test_metal1_marker_location(tmp_path):
    _, boxes = check(write_gds(tmp_path / "block.gds", TIE + wide_and_thin(METAL1, 0.21)))
    [box] = boxes["m1_e"]
    assert (box.bottom, box.top) == pytest.approx((10.5, 10.71), abs=1e-6)
    assert box.center().x == pytest.approx(13.0, abs=1e-6)


@pytest.mark.parametrize("wide_first", [True, False])
def test_two_wide_lines_count_once(tmp_path, wide_first):
    lines = [(METAL1, (10, 10, 20, 10.5)), (METAL1, (10, 10.7, 20, 11.2))]
    counts = counts_of(tmp_path, TIE + (lines if wide_first else lines[::-1]))
    assert counts["m1_e_violations"] == 1


@pytest.mark.parametrize("wide_first", [True, False])
def test_thin_beside_wide_counts_once(tmp_path, wide_first):
    lines = wide_and_thin(METAL1, 0.2)
    counts = counts_of(tmp_path, TIE + (lines if wide_first else lines[::-1]))
    assert counts["m1_e_violations"] == 1


@pytest.mark.parametrize("name", ["Metal2", "Metal3", "Metal4", "Metal5"])
def test_upper_metal_space(tmp_path, name):
    counts = counts_of(tmp_path, TIE + wide_and_thin(METAL[name], 0.23, width=0.4, thin=0.2))
    rule = f"m{name[-1]}_e_violations"
    assert counts[rule] == 1
    assert sum(value for key, value in counts.items() if key.endswith("_violations")) == 1


@pytest.mark.parametrize("space, width, expected", [(0.23, 0.4, 1), (0.25, 0.4, 0), (0.23, 0.38, 0)])
def test_metal3_limits(tmp_path, space, width, expected):
    counts = counts_of(tmp_path, TIE + wide_and_thin(METAL["Metal3"], space, width=width, thin=0.2))
    assert counts["m3_e_violations"] == expected


# wide-metal spacing, M1.f and Mn.f

def two_wide(layer, space, width=10.5, run=11.0):
    return [(layer, (10, 10, 22, 10 + width)), (layer, (10, 10 + width + space, 10 + run, 10 + 2 * width + space))]


@pytest.mark.parametrize("name, rule", [("Metal1", "m1_f"), ("Metal4", "m4_f")])
@pytest.mark.parametrize("space, expected", [(0.59, 1), (0.61, 0)])
def test_very_wide_space(tmp_path, name, rule, space, expected):
    counts = counts_of(tmp_path, TIE + two_wide(METAL[name], space))
    assert counts[f"{rule}_violations"] == expected
    assert counts[f"{rule[:-2]}_e_violations"] == 0


@pytest.mark.parametrize("width, run", [(9.9, 11.0), (10.5, 9.9)])
def test_very_wide_limits(tmp_path, width, run):
    assert counts_of(tmp_path, TIE + two_wide(METAL1, 0.59, width=width, run=run))["m1_f_violations"] == 0


# TopMetal2, TM2.bR

def topmetal_pair(space, width=6.0, run=51.0):
    return [(TOPMETAL2, (0, 10, 60, 10 + width)), (TOPMETAL2, (0, 10 + width + space, run, 10 + 2 * width + space))]


@pytest.mark.parametrize("space, run, expected", [(4.9, 51, 1), (5.1, 51, 0), (4.9, 49, 0)])
def test_topmetal2_space(tmp_path, space, run, expected):
    assert counts_of(tmp_path, TIE + topmetal_pair(space, run=run))["tm2_br_violations"] == expected


def test_topmetal2_width(tmp_path):
    counts = counts_of(tmp_path, TIE + topmetal_pair(4.9, width=4.9))
    assert counts["tm2_br_wide_areas"] == 0
    assert counts["tm2_br_violations"] == 0


def test_inductor_is_not_a_wide_line(tmp_path):
    counts = counts_of(tmp_path, TIE + topmetal_pair(4.9) + [(IND, (-1, 9, 61, 35))])
    assert counts["tm2_br_violations"] == 0


# command line

def test_command_clean(tmp_path):
    path = write_gds(tmp_path / "block.gds", TIE + [nplus(5)])
    result = run_rules(path)
    assert result.returncode == 0, result.stderr
    values = counted(result)
    assert values["lu_b_violations"] == 0
    assert values["substrate_ties"] == 1
    assert len([name for name in values if name.endswith("_violations")]) == 12


def test_command_violation(tmp_path):
    path = write_gds(tmp_path / "block.gds", TIE + [nplus(10, width=20)] + wide_and_thin(METAL1, 0.21))
    result = run_rules(path, "--cell", "TOP")
    assert result.returncode == 1, result.stderr
    values = counted(result)
    assert values["lu_b_violations"] == 1
    assert values["m1_e_violations"] == 1
    assert "lu_b violation at x 22.000 to 30.000 um, y 0.000 to 2.000 um" in result.stdout


def test_command_picks_a_named_cell(tmp_path):
    layout = db.Layout()
    for name, shapes in (("CLEAN", TIE), ("DIRTY", TIE + [nplus(30)])):
        cell = layout.create_cell(name)
        for layer, box in shapes:
            cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(tmp_path / "two.gds"))

    assert run_rules(tmp_path / "two.gds").returncode == 2
    assert run_rules(tmp_path / "two.gds", "--cell", "CLEAN").returncode == 0
    assert run_rules(tmp_path / "two.gds", "--cell", "DIRTY").returncode == 1


# unusable input

def garbled(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    return path


def truncated(tmp_path):
    whole = write_gds(tmp_path / "whole.gds", TIE + [nplus(5)]).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[:len(whole) // 2])
    return path


def empty_cell(tmp_path):
    layout = db.Layout()
    layout.create_cell("TOP")
    layout.write(str(tmp_path / "empty.gds"))
    return tmp_path / "empty.gds"


def no_activ(tmp_path):
    return write_gds(tmp_path / "no_activ.gds", [(METAL1, (0, 0, 1, 1))])


def no_metal1(tmp_path):
    return write_gds(tmp_path / "no_metal1.gds", [shape for shape in TIE if shape[0] != METAL1])


BAD_INPUTS = [lambda tmp_path: tmp_path / "missing.gds", garbled, truncated, empty_cell, no_activ, no_metal1]


@pytest.mark.parametrize("make", BAD_INPUTS)
def test_bad_input_raises(tmp_path, make):
    with pytest.raises(RulesError):
        check(make(tmp_path))


@pytest.mark.parametrize("make", BAD_INPUTS)
def test_bad_input_fails_the_command(tmp_path, make):
    result = run_rules(make(tmp_path))
    assert result.returncode == 2
    assert result.stdout == ""
    assert result.stderr.strip()


def test_unknown_cell_fails(tmp_path):
    path = write_gds(tmp_path / "block.gds", TIE)
    with pytest.raises(RulesError, match="no cell NOPE"):
        check(path, "NOPE")
    assert run_rules(path, "--cell", "NOPE").returncode == 2
