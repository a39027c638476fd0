"""Drop along the macro's vdd and vss straps, from the resistance of its extraction."""

import argparse
import re
from pathlib import Path

from tsense.bench import in_run_folder, required, run_ngspice

# a running sensor draws 28 to 45 uA in either mode
IDD_UA = (15.0, 80.0)
MODES = {"temperature": "Rpm pm 0 1k", "monitor": "Rpm vdd pm 1k"}
SUPPLIES = ("vdd", "vss")


class DropError(Exception):
    pass


def supply_nodes(netlist_text, cell="tsense"):
    """The nodes of the vdd and vss nets inside the cell: the port itself and the pieces that the
    resistance extraction splits it into (vdd__label14xn6 and so on)."""
    body = re.search(rf"^\.subckt\s+{cell}\s+(.*?)^\.ends", netlist_text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not body:
        raise DropError(f"no subcircuit {cell} in the netlist")
    words = set(re.findall(r"[A-Za-z_][\w.]*", body[1]))
    nodes = {}
    for supply in SUPPLIES:
        pieces = sorted(word for word in words if word.lower().startswith(f"{supply}__"))
        if not pieces:
            raise DropError(f"{cell} has no pieces of {supply}: the drop needs the extraction's "
                            "wire resistance (parasitics = \"rc\")")
        nodes[supply] = pieces
    return nodes


def deck_text(header, netlist, nodes, mode, data):
    saved = " ".join(f"v(x1.{node})" for supply in SUPPLIES for node in nodes[supply])
    return "\n".join([
        f"tsense supply drop, {mode} mode",
        f".include {Path(header).resolve()}",
        f".include {Path(netlist).resolve()}",
        "Vsup vdd 0 {vdd}",
        "Ren vdd en 1k",
        MODES[mode],
        "X1 vdd 0 en pm vout tsense",
        ".control",
        "op",
        "let idd_ua = -i(vsup) * 1e6",
        'echo "idd_ua = $&idd_ua"',
        f"wrdata {data} v(vdd) {saved}",
        ".endc",
        ".end",
        "",
    ])


def read_row(path, count):
    """The one row that wrdata writes for an operating point: pairs of a zero sweep and a value."""
    numbers = [float(word) for word in Path(path).read_text().split()]
    if len(numbers) != 2 * count:
        raise DropError(f"{path}: {len(numbers)} numbers for {count} vectors")
    return numbers[1::2]


def drops_mv(values, nodes):
    """Largest fall below the vdd pin and rise above the vss pin, in mV."""
    pin = values[0]
    vdd = values[1:1 + len(nodes["vdd"])]
    vss = values[1 + len(nodes["vdd"]):]
    return {"vdd": (pin - min(vdd)) * 1e3, "vss": max(vss) * 1e3}


def run_mode(folder, header, netlist, nodes, mode):
    data = f"drop_{mode}.dat"
    deck = Path(folder) / f"drop_{mode}.sp"
    deck.write_text(deck_text(header, netlist, nodes, mode, data))
    log = run_ngspice(deck, DropError)
    found = re.search(r"^idd_ua = (\S+)", log, re.MULTILINE)
    if not found:
        raise DropError(f"{deck}: no idd_ua printed")
    idd = float(found[1])
    if not IDD_UA[0] < idd < IDD_UA[1]:
        raise DropError(f"{mode} mode draws {idd:g} uA, outside {IDD_UA[0]:g} to {IDD_UA[1]:g}; "
                        "the sensor is not running")
    count = 1 + sum(len(nodes[supply]) for supply in SUPPLIES)
    return idd, drops_mv(read_row(Path(folder) / data, count), nodes)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tsense.drop",
                                     description="Drop along the macro's vdd and vss straps.")
    parser.parse_args(argv)
    try:
        folder = in_run_folder(".")
        header = required("SIGNOFF_HEADER", DropError)
        netlist = required("SIGNOFF_NETLIST", DropError)
        nodes = supply_nodes(Path(netlist).read_text())
        worst = {}
        for mode in MODES:
            idd, drops = run_mode(folder, header, netlist, nodes, mode)
            print(f"{mode}_idd_ua = {idd:.6g}")
            for supply, value in drops.items():
                print(f"{mode}_{supply}_drop_mv = {value:.6g}")
                worst[supply] = max(worst.get(supply, 0.0), value)
    except (DropError, OSError, ValueError) as error:
        raise SystemExit(f"tsense.drop: {error}")
    for supply in SUPPLIES:
        print(f"{supply}_drop_mv = {worst[supply]:.6g}")
    print(f"supply_drop_mv = {max(worst.values()):.6g}")


if __name__ == "__main__":
    main()
