import pytest

from tsense.drop import DropError, deck_text, drops_mv, read_row, supply_nodes

NETLIST = """* tsense, extracted by Magic
.subckt tsense vdd vss en pm vout
Rw0 vdd vdd__label14xn6 0.79
Rw1 vdd__label14xn6 vdd__label14xt2 28.0
Rw2 vss vss__label10xn75 1.5
Rw3 vdds vdds__label0xt55 3.0
X1 vdds__label0xt55 enb vdd__label14xt2 vdd__label14xt2 sg13_lv_pmos w=5u l=0.3u
X2 out in vss__label10xn75 vss__label10xn75 sg13_lv_nmos w=1u l=1u
.ends tsense
"""


def test_supply_nodes_keeps_vdd_apart_from_vdds():
    nodes = supply_nodes(NETLIST)
    assert nodes["vdd"] == ["vdd__label14xn6", "vdd__label14xt2"]
    assert nodes["vss"] == ["vss__label10xn75"]


def test_supply_nodes_needs_wire_resistance():
    capacitance_only = "\n".join(line for line in NETLIST.splitlines() if not line.startswith("Rw"))
    capacitance_only = capacitance_only.replace("__label14xt2", "").replace("__label10xn75", "")
    with pytest.raises(DropError, match="parasitics"):
        supply_nodes(capacitance_only)


def test_supply_nodes_needs_the_cell():
    with pytest.raises(DropError, match="no subcircuit tsense"):
        supply_nodes(NETLIST.replace("tsense", "other"))


def test_drops_from_one_operating_point(tmp_path):
    nodes = supply_nodes(NETLIST)
    data = tmp_path / "drop.dat"
    # pin, two pieces of vdd, one of vss, each after wrdata's zero sweep column
    data.write_text(" 0 1.32 0 1.3199 0 1.3194 0 0.0004\n")
    values = read_row(data, 4)
    drops = drops_mv(values, nodes)
    assert drops["vdd"] == pytest.approx(0.6)
    assert drops["vss"] == pytest.approx(0.4)


def test_read_row_counts_the_vectors(tmp_path):
    data = tmp_path / "drop.dat"
    data.write_text(" 0 1.32 0 1.3199\n")
    with pytest.raises(DropError, match="4 numbers for 3 vectors"):
        read_row(data, 3)


def test_deck_saves_every_piece(tmp_path):
    nodes = supply_nodes(NETLIST)
    text = deck_text(tmp_path / "header.spice", tmp_path / "tsense.spice", nodes, "monitor", "drop.dat")
    assert "Rpm vdd pm 1k" in text
    assert "X1 vdd 0 en pm vout tsense" in text
    assert "wrdata drop.dat v(vdd) v(x1.vdd__label14xn6) v(x1.vdd__label14xt2) v(x1.vss__label10xn75)" in text
