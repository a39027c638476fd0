import argparse
import tomllib
from pathlib import Path

import pytest

from tsense import attribution
from tsense.attribution import AttributionError, core_group, prepare, without_mismatch
from tsense.characteristics import TableError
from tsense.netlist import LEAVES

ROOT = Path(__file__).resolve().parents[1]

NETLIST = """\
.subckt ptat_core vdd vss vg vk va vb vbn iptat
X1 vdd vg s1 vdd sg13_lv_pmos w=5u l=2u
XQ1 va va vss vss npn13g2 nx=1
X66 vr vr vss vss npn13g2
+ nx=1
X8 vss vss vss rppd l=34u w=1u
.ends ptat_core
.subckt ota vdd vss inp inn out vbn
X0 out inp tail vss sg13_lv_nmos w=4u l=1u mm_ok=1
Rfloat0 tail 0 1e15
.ends ota
"""
CELLS = {"ptat_core", "ota", "tsense"}


def device_lines(text):
    return [line for line in text.splitlines() if line.lower().startswith("x")]


# mm_ok rewrite

def test_a_block_keeps_its_draw_and_the_rest_loses_it():
    text, drawing, fixed = without_mismatch(NETLIST, "ota", CELLS)
    lines = device_lines(text)
    assert lines[:4] == ["X1 vdd vg s1 vdd sg13_lv_pmos w=5u l=2u mm_ok=0", "XQ1 va va vss vss npn13g2 nx=1 mm_ok=0",
                         "X66 vr vr vss vss npn13g2 nx=1 mm_ok=0", "X8 vss vss vss rppd l=34u w=1u mm_ok=0"]
    assert lines[4] == "X0 out inp tail vss sg13_lv_nmos w=4u l=1u mm_ok=1"
    assert (drawing, fixed) == (1, 4)
    assert "Rfloat0 tail 0 1e15" in text.splitlines()


def test_an_old_mm_ok_is_replaced():
    text, _, _ = without_mismatch(NETLIST, "ptat_core", CELLS)
    assert "X0 out inp tail vss sg13_lv_nmos w=4u l=1u mm_ok=0" in text.splitlines()
    assert text.count("mm_ok") == 1


def test_all_and_none():
    text, drawing, fixed = without_mismatch(NETLIST, "all", CELLS)
    assert (drawing, fixed) == (5, 0) and text.count("mm_ok=0") == 0
    text, drawing, fixed = without_mismatch(NETLIST, "none", CELLS)
    assert (drawing, fixed) == (0, 5) and text.count("mm_ok=0") == 5


def test_the_top_level_and_subcircuit_instances():
    deck = "X1 vdd 0 en pm vout tsense\nXCload vout 0 cap_cmim w=36.3u l=36.3u\n.control\nxtest\n.endc\n"
    text, drawing, fixed = without_mismatch(deck, "ptat_core", CELLS)
    assert text.splitlines()[:2] == ["X1 vdd 0 en pm vout tsense", "XCload vout 0 cap_cmim w=36.3u l=36.3u mm_ok=0"]
    assert "xtest" in text.splitlines()
    assert (drawing, fixed) == (0, 1)


def test_an_unknown_device_fails():
    with pytest.raises(AttributionError, match="neither a subcircuit"):
        without_mismatch(".subckt ota a b\nX1 a b c nokit_res\n.ends ota\n", "all", CELLS)


# the core's device groups

@pytest.mark.parametrize("line, group", [
    ("X1 vdd vg s1 vdd sg13_lv_pmos", "sources"),
    ("X3 s2 vg vdd vdd sg13_lv_pmos", "sources"),
    ("X56 vn vg vdd vdd sg13_lv_pmos", "vk_bias"),
    ("X6 s1 vk va vdd sg13_lv_pmos", "cascodes"),
    ("X14 vk vk vdd vdd sg13_lv_pmos", "vk_bias"),
    ("X7 vn vn vss vss sg13_lv_nmos", "vk_bias"),
    ("X34 vk vn vss vss sg13_lv_nmos", "vk_bias"),
    ("X18 vbn vbn vss vss sg13_lv_nmos", "sinks"),
    ("X27 nc vbn vss vss sg13_lv_nmos", "sinks"),
    ("X21 vbn vc vc vss sg13_lv_nmos", "sink_cascodes"),
    ("X2 nc vc iptat vss sg13_lv_nmos", "sink_cascodes"),
    ("XQ1 va va vss vss npn13g2", "q1"),
    ("X66 vr vr vss vss npn13g2", "q2"),
    ("X24 vb net_59_93_10_9 vss rppd", "r1"),
    ("X12 vdd vdd vdd vdd sg13_lv_pmos", None),
    ("X8 vss vss vss rppd", None),
])
def test_core_devices_fall_in_their_groups(line, group):
    tokens = line.split()
    assert core_group(tokens[-1], tokens[1:-1]) == group


def test_a_core_device_outside_every_group_fails():
    with pytest.raises(AttributionError, match="fits no device group"):
        core_group("sg13_lv_nmos", ["x", "vg", "vss", "vss"])


def test_a_group_draws_alone():
    text, drawing, fixed = without_mismatch(NETLIST, "ptat_core:q2", CELLS)
    assert device_lines(text)[2] == "X66 vr vr vss vss npn13g2 nx=1"
    assert (drawing, fixed) == (1, 4)


@pytest.mark.parametrize("chosen", ["all", "none", "ota", "ptat_core", "ptat_core:r1"])
def test_choices_are_checked(chosen):
    assert attribution.check_choice(chosen) == chosen


@pytest.mark.parametrize("chosen", ["tsense", "ota:q1", "ptat_core:q3", ""])
def test_bad_choices_fail(chosen):
    with pytest.raises(argparse.ArgumentTypeError):
        attribution.check_choice(chosen)


def test_the_deck_is_rewritten_in_its_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    netlist = "".join(f".subckt {leaf} a b\nX0 a b b sg13_lv_nmos w=1u l=1u\n.ends {leaf}\n" for leaf in LEAVES)
    (tmp_path / "handed.spice").write_text(netlist)
    (tmp_path / "header.spice").write_text("* header\n.param vdd=1.2\n")
    deck = tmp_path / "tempsweep.sp"
    deck.write_text("test deck\n.include cells/tsense.spice\n.include cells/ota.spice\n"
                    "X1 vdd 0 en pm vout tsense\nXCload vout 0 cap_cmim w=36.3u l=36.3u\n.end\n")
    folder = tmp_path / "run"
    folder.mkdir()
    built, drawing, fixed = prepare("ota", tmp_path / "header.spice", tmp_path / "handed.spice", folder, deck)
    assert (drawing, fixed) == (1, len(LEAVES))
    handed = (folder / "deck_netlist.spice").read_text()
    assert handed.count("mm_ok=0") == len(LEAVES) - 1
    assert (folder / "top_tsense.spice").exists()
    text = built.read_text()
    assert f".include {(folder / 'top_tsense.spice').resolve()}" in text.splitlines()
    assert "XCload vout 0 cap_cmim w=36.3u l=36.3u mm_ok=0" in text.splitlines()


# the configuration and the record

def test_the_configuration_has_a_sampled_row_for_every_bench():
    config = tomllib.loads(attribution.config_text(40))
    benches = {bench["name"]: bench for bench in config["bench"]}
    assert set(benches) == set(attribution.choices())
    assert benches["draw_core_q1"]["command"] == "python3 -m tsense.attribution bench ptat_core:q1"
    rows = {row["name"]: row for row in config["spec"]}
    assert all(rows[name]["samples"] == 40 and rows[name]["corners"] == ["fast"] for name in benches)
    assert "samples" not in rows["draw_none_nominal"]


def place(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def fake_run(folder, samples=3, none=(0.0458, 0.0458, 0.0458), failed=()):
    """Run folders as signoff sim leaves them: the all-blocks spread is 0.02, each part's 0.01."""
    for bench in attribution.choices():
        for number in range(1, samples + 1):
            log = folder / bench / f"fast_sample_{number}" / "command.log"
            if (bench, number) in failed:
                place(log, "tsense.attribution: ngspice failed (exit 1): timestep too small\n")
                continue
            scale = 0.02 if bench == "draw_all" else 0.01
            fitted = none[number - 1] if bench == "draw_none" else 0.05 + scale * (number - 2)
            devices = {"draw_none": 0, "draw_ptat_core": 10}.get(bench, 1 if bench.startswith("draw_core_") else 5)
            place(log, f"devices_drawing = {devices}\nfit_error_c = {fitted}\nmid_error_c = {scale * (number - 2)}\n")
    place(folder / "draw_none" / "fast" / "command.log", "devices_drawing = 0\nfit_error_c = 0.0454\n")


def test_the_record_gives_each_share(tmp_path):
    fake_run(tmp_path)
    record = tmp_path / "blocks.md"
    problems = attribution.write_record(tmp_path, 3, "a run of commit abc1234", "signoff sim ...", record)
    assert problems == []
    text = record.read_text()
    assert text.splitlines()[2] == attribution.NOTE
    assert "From a run of commit abc1234: `signoff sim ...`. The benches run" in text
    assert "| every block | 5 | 0 | 0.02 | 0.07 (fast sample 3) | 100 % | 100 % |" in text
    assert "| ota | 5 | 0 | 0.01 | 0.06 (fast sample 3) | 25 % | 25 % |" in text
    assert f"| sum of the {len(LEAVES)} above |  |  |  |  | {25 * len(LEAVES)} % | {25 * len(LEAVES)} % |" in text
    assert "| Q1 | 1 | 0 | 0.01 |" in text
    assert "The core's other 2 kit devices are dummies" in text
    assert "the 3 runs gave 0.0458 degC, one value at every seed" in text
    assert "The plain models of the fast corner give 0.0454 degC" in text


def test_failed_runs_are_listed_and_fail(tmp_path):
    fake_run(tmp_path, failed={("draw_ota", 2)})
    record = tmp_path / "blocks.md"
    problems = attribution.write_record(tmp_path, 3, "a run", "signoff sim ...", record)
    assert problems == ["draw_ota: 1 of 3 runs gave no value"]
    text = record.read_text()
    assert "| ota | 5 | 1 | 0.0141 |" in text
    assert "| draw_ota | fast sample 2 | ngspice failed (exit 1): timestep too small |" in text


def test_a_draw_left_by_mm_ok_fails(tmp_path):
    fake_run(tmp_path, none=(0.0458, 0.0461, 0.0458))
    problems = attribution.write_record(tmp_path, 3, "a run", "signoff sim ...", tmp_path / "blocks.md")
    assert problems == ["draw_none: mm_ok=0 everywhere still gave 0.0458 to 0.0461 degC"]
    assert "which differ, so some device still drew mismatch" in (tmp_path / "blocks.md").read_text()


def test_a_missing_run_fails(tmp_path):
    fake_run(tmp_path, samples=2)
    with pytest.raises(TableError, match="expected 1 to 3"):
        attribution.write_record(tmp_path, 3, "a run", "signoff sim ...", tmp_path / "blocks.md")


def test_a_failed_run_without_mismatch_is_counted(tmp_path):
    fake_run(tmp_path, failed={("draw_none", 3)})
    problems = attribution.write_record(tmp_path, 3, "a run", "signoff sim ...", tmp_path / "blocks.md")
    assert problems == ["draw_none: 1 of 3 runs gave no value"]
    assert "with 1 of them without a value (fast sample 3)" in (tmp_path / "blocks.md").read_text()
