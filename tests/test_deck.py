from pathlib import Path

import pytest

from commands import run_module
from tsense.deck import DeckError, Design, build, map_probes
from tsense.netlist import LEAVES, NetlistError, subcircuits, with_leaves

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
OTA = ".subckt ota vdd vss inp inn out vbn\n.ends ota\n"

# the monitor as extraction writes it: renumbered devices, XMNm in four fingers
DRAWN_MONITOR = """.subckt monitor vdd vdds vss en pm vg vk vt vout
X0 mm mm vss vss sg13_lv_nmos w=5u l=0.13u
X1 vss mm mm vss sg13_lv_nmos w=5u l=0.13u
X2 mm mm vss vss sg13_lv_nmos w=5u l=0.13u
X3 vss mm mm vss sg13_lv_nmos w=5u l=0.13u
X4 s2 vk mg vdds sg13_lv_pmos w=5u l=0.5u
X5 mg vk s2 vdds sg13_lv_pmos w=5u l=0.5u
X6 mg selb cg vss sg13_lv_nmos w=0.15u l=0.13u
X8 vss nb vm vss sg13_lv_nmos w=8u l=2u
X9 vm nb vss vss sg13_lv_nmos w=8u l=2u
.ends monitor
"""
TOP_LINES = ["X1 vdd 0 en pm vout tsense", "XCload vout 0 cap_cmim w=36.3u l=36.3u"]


def design(handed=DRAWN_MONITOR):
    schematics = {}
    for leaf in LEAVES:
        schematics.update(subcircuits((CELLS / f"{leaf}.spice").read_text()))
    schematics.update(subcircuits((CELLS / "tsense.spice").read_text()))
    return Design(subcircuits(handed), schematics, TOP_LINES)


def test_probe_on_a_schematic_cell_is_kept():
    line = "let a = @n.x1.xout.xmkc.nsg13_lv_nmos[ids]"
    assert map_probes(line, design()) == line + "\n"


def test_probe_on_the_hbt_is_kept():
    line = "let q = @q.x1.xcore.xq1.qnpn13g2[ic]"
    assert map_probes(line, design()) == line + "\n"


def test_current_sums_the_fingers():
    text = map_probes("let i = @n.x1.xmon.xmnm.nsg13_lv_nmos[ids] * 1e6", design())
    assert text == ("let i = (@n.x1.xmon.x0.nsg13_lv_nmos[ids] + @n.x1.xmon.x1.nsg13_lv_nmos[ids] + "
                    "@n.x1.xmon.x2.nsg13_lv_nmos[ids] + @n.x1.xmon.x3.nsg13_lv_nmos[ids]) * 1e6\n")


def test_voltage_reads_the_first_finger():
    text = map_probes("let v = abs(@n.x1.xmon.xmka.nsg13_lv_pmos[vds])", design())
    assert text == "let v = abs(@n.x1.xmon.x4.nsg13_lv_pmos[vds])\n"


def test_save_lists_every_finger():
    text = map_probes("save v(vout) @n.x1.xmon.xmka.nsg13_lv_pmos[vds]", design())
    assert text == "save v(vout) @n.x1.xmon.x4.nsg13_lv_pmos[vds] @n.x1.xmon.x5.nsg13_lv_pmos[vds]\n"


def test_one_device_keeps_to_its_nets():
    text = map_probes("let c = @n.x1.xmon.xmcg1.nsg13_lv_nmos[ids]", design())
    assert text == "let c = (@n.x1.xmon.x6.nsg13_lv_nmos[ids])\n"


def test_a_gate_on_another_net_is_still_found():
    # the drawn cascode's gate strapped to vg in place of vk
    handed = DRAWN_MONITOR.replace("X4 s2 vk mg", "X4 s2 vg mg").replace("X5 mg vk s2", "X5 mg vg s2")
    text = map_probes("let v = @n.x1.xmon.xmka.nsg13_lv_pmos[vds]", design(handed))
    assert text == "let v = @n.x1.xmon.x4.nsg13_lv_pmos[vds]\n"


def test_a_source_on_another_net_is_still_found():
    # the drawn clamp's source strapped to vdds in place of cg
    handed = DRAWN_MONITOR.replace("X6 mg selb cg vss", "X6 mg selb vdds vss")
    text = map_probes("let c = @n.x1.xmon.xmcg1.nsg13_lv_nmos[ids]", design(handed))
    assert text == "let c = (@n.x1.xmon.x6.nsg13_lv_nmos[ids])\n"


def test_the_exact_nets_come_first():
    handed = DRAWN_MONITOR.replace(".ends monitor", "X7 mg selb vout vss sg13_lv_nmos w=0.15u l=0.13u\n.ends monitor")
    text = map_probes("let c = @n.x1.xmon.xmcg1.nsg13_lv_nmos[ids]", design(handed))
    assert text == "let c = (@n.x1.xmon.x6.nsg13_lv_nmos[ids])\n"


def test_a_device_that_is_not_drawn_fails():
    handed = DRAWN_MONITOR.replace("X4 s2 vk mg vdds", "X4 s2 vk mg vdd").replace("X5 mg vk s2 vdds", "X5 mg vk s2 vdd")
    with pytest.raises(DeckError, match="no device of the drawn monitor has xmka"):
        map_probes("let v = @n.x1.xmon.xmka.nsg13_lv_pmos[vds]", design(handed))


def test_unknown_instance_fails():
    with pytest.raises(DeckError, match="tsense has no instance xnokit"):
        map_probes("let v = @n.x1.xnokit.xm1.nsg13_lv_nmos[vds]", design())


def test_build_drops_the_handed_leaves(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("bench title\n.include cells/tsense.spice\n.include cells/monitor.spice\n"
                    ".include cells/ota.spice\nX1 vdd 0 en pm vout tsense\n"
                    ".control\nlet i = @n.x1.xmon.xmnm.nsg13_lv_nmos[ids]\n.endc\n.end\n")
    handed = tmp_path / "handed.spice"
    handed.write_text(DRAWN_MONITOR)
    header = tmp_path / "header.spice"
    header.write_text("* corner\n")
    target = build(deck, header, handed, tmp_path, CELLS)
    lines = target.read_text().splitlines()
    assert lines[0] == "bench title"
    assert lines[1] == f".include {header.resolve()}"
    assert lines[2] == f".include {(tmp_path / 'deck_netlist.spice').resolve()}"
    assert f".include {(CELLS / 'tsense.spice').resolve()}" in lines
    assert not any(line.endswith(("monitor.spice", "ota.spice")) for line in lines)
    assert "@n.x1.xmon.x3.nsg13_lv_nmos[ids]" in target.read_text()
    combined = (tmp_path / "deck_netlist.spice").read_text()
    assert combined.count(".subckt monitor ") == 1
    assert ".subckt ota " in combined


def test_command_needs_signoff(tmp_path):
    result = run_module("tsense.deck", "benches/leakage.sp", env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr


# leaves that sign-off did not hand over

def test_with_leaves_adds_only_the_missing():
    netlist, missing = with_leaves(OTA, CELLS)
    assert set(missing) == set(LEAVES) - {"ota"}
    assert netlist.count(".subckt ota ") == 1
    assert netlist.startswith(OTA)
    assert ".subckt out_stage " in netlist


def test_with_leaves_keeps_a_full_netlist():
    netlist, missing = with_leaves(OTA, CELLS, leaves=("ota",))
    assert missing == []
    assert netlist == OTA


def test_with_leaves_fails_on_a_missing_file(tmp_path):
    with pytest.raises(NetlistError, match="neither in the handed netlist"):
        with_leaves(OTA, tmp_path, leaves=("ota", "startup"))


def test_with_leaves_fails_on_a_wrong_file(tmp_path):
    (tmp_path / "startup.spice").write_text(".subckt other_cell a b\n.ends other_cell\n")
    with pytest.raises(NetlistError, match="does not define startup"):
        with_leaves(OTA, tmp_path, leaves=("ota", "startup"))


def test_header_parameters_stand_over_the_deck(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("bench title\n.param schematic=0\n.param load=2p\nX1 vdd 0 en pm vout tsense\n.end\n")
    handed = tmp_path / "handed.spice"
    handed.write_text(DRAWN_MONITOR)
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.2\n.param schematic=1.0\n")
    lines = build(deck, header, handed, tmp_path, CELLS).read_text().splitlines()
    assert ".param schematic=0" not in lines
    assert ".param load=2p" in lines


def test_twins_share_their_fingers():
    # XMSa and XMSb sit on the same nets, one drawn unit each
    first = map_probes("let a = @n.x1.xmon.xmsa.nsg13_lv_nmos[ids]", design())
    second = map_probes("let b = @n.x1.xmon.xmsb.nsg13_lv_nmos[ids]", design())
    assert first == "let a = (@n.x1.xmon.x8.nsg13_lv_nmos[ids])\n"
    assert second == "let b = (@n.x1.xmon.x9.nsg13_lv_nmos[ids])\n"


def test_twins_need_their_width():
    handed = DRAWN_MONITOR.replace("X9 vm nb vss vss sg13_lv_nmos w=8u l=2u\n", "")
    with pytest.raises(DeckError, match="4 um wide|8 um wide"):
        map_probes("let a = @n.x1.xmon.xmsa.nsg13_lv_nmos[ids]", design(handed))
