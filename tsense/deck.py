"""Runs a bench deck on the netlist that sign-off hands over, with its device probes found in drawn cells.

The deck stays a plain ngspice deck that names devices as the schematics do
(@n.x1.xmon.xmka.nsg13_lv_pmos[vds]). A drawn cell comes back from extraction with
its devices renumbered, so each such probe is mapped onto the extracted devices
that have the schematic device's model, length, bulk, and gate, drain and source
nets, or failing that the nearest of them (a device drawn with its gate or one end
on another net). A multi-finger device maps onto its fingers: currents and conductances are
summed over them, and voltages are read on the first.
"""

import argparse
import re
from pathlib import Path

from tsense.bench import required, run_ngspice
from tsense.netlist import LEAVES, NetlistError, instance, mos_terminals, subcircuits, with_leaves

PROBE = re.compile(r"@([a-z])\.((?:\w+\.)+)(\w+)\[(\w+)\]", re.IGNORECASE)
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)
PARAM = re.compile(r"^\.param\s+(\w+)\s*=", re.IGNORECASE | re.MULTILINE)
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")
ADDITIVE = {"ids", "gm", "gds", "gmbs", "gmb", "cgg", "cgs", "cgd", "cdd", "css"}


class DeckError(Exception):
    pass


class Design:
    """The subcircuits that a deck sees, handed ones first, and the schematics of the leaves."""

    def __init__(self, handed, schematics, top_lines):
        self.handed = handed
        self.schematics = schematics
        self.top = {}
        for line in top_lines:
            if line.strip()[:1].lower() == "x":
                name, _, cell, _ = instance(line)
                self.top[name] = cell

    def cell_at(self, path):
        """The cell of the instance at a path of instance names, from the deck's top level."""
        cell = self.top.get(path[0])
        if cell is None:
            raise DeckError(f"the deck has no instance {path[0]}")
        for name in path[1:]:
            body = self.body(cell)
            found = [instance(line)[2] for line in body if line.split()[0].lower() == name]
            if len(found) != 1:
                raise DeckError(f"{cell} has no instance {name}")
            cell = found[0]
        return cell

    def body(self, cell):
        if cell in self.handed:
            return self.handed[cell][1]
        if cell in self.schematics:
            return self.schematics[cell][1]
        raise DeckError(f"no subcircuit {cell}")

    def fingers(self, cell, device):
        """Names of the handed devices that stand for the schematic's device in cell."""
        body = self.body(cell)
        if any(line.split()[0].lower() == device for line in body):
            return [device]
        if cell not in self.schematics:
            raise DeckError(f"{cell} has no device {device} and no schematic to find it by")
        wanted = [mos_terminals(line) for line in self.schematics[cell][1] if line.split()[0].lower() == device]
        if len(wanted) != 1 or wanted[0] is None:
            raise DeckError(f"the schematic of {cell} has no MOS device {device}")
        _, drain, gate, source, bulk, model, _, length = wanted[0]
        drawn = [found for found in map(mos_terminals, body) if found is not None]
        drawn = [found for found in drawn if (found[5], found[4], found[7]) == (model, bulk, length)]

        # The nets decide, from the closest match down, so that a device drawn with its gate
        # or one end strapped to the wrong net is still found and measured where it is.
        tiers = (lambda d, g, s: g == gate and {d, s} == {drain, source},
                 lambda d, g, s: {d, s} == {drain, source},
                 lambda d, g, s: g == gate and bool({d, s} & {drain, source}) and len({d, s}) == 2)
        for tier in tiers:
            matches = [found for found in drawn if tier(found[1], found[2], found[3])]
            if matches:
                return self.share(cell, wanted[0], matches)
        raise DeckError(f"no device of the drawn {cell} has {device}'s model {model}, l={length}, "
                        f"bulk {bulk}, and its gate {gate} or its drain and source {drain} {source}")


    def share(self, cell, wanted, matches):
        """The fingers of one schematic device among matches that its twins share.

        Twins are schematic devices on exactly the same nets (two sink units side by
        side), and they take the fingers in turn by width, in the order of the netlists.
        """
        name, drain, gate, source, bulk, model, _, length = wanted
        twins = [found for found in map(mos_terminals, self.schematics[cell][1])
                 if found is not None and (found[2], found[4], found[5], found[7]) == (gate, bulk, model, length)
                 and {found[1], found[3]} == {drain, source}]
        if len(twins) < 2:
            return [found[0] for found in matches]
        try:
            widths = [size(twin[6]) for twin in twins]
            finger_widths = [size(found[6]) for found in matches]
        except ValueError as error:
            raise DeckError(f"{cell}: {error}") from None
        if abs(sum(widths) - sum(finger_widths)) > 1e-3 * sum(widths):
            raise DeckError(f"{cell}: the drawn devices on {name}'s nets are {sum(finger_widths):g} um wide, "
                            f"not the {sum(widths):g} um of {', '.join(twin[0] for twin in twins)}")
        index = [twin[0] for twin in twins].index(name)
        start, stop = sum(widths[:index]), sum(widths[:index + 1])
        taken, edge = [], 0.0
        for found, width in zip(matches, finger_widths):
            if start - 1e-6 <= edge and edge + width <= stop + 1e-6:
                taken.append(found[0])
            edge += width
        if not taken:
            raise DeckError(f"{cell}: the drawn fingers on {name}'s nets do not split among its twins")
        return taken


def size(text):
    """A length such as 8u or 0.5e-6 in um."""
    if text is None:
        raise ValueError("a device has no w")
    text = text.lower()
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text) * 1e6


def map_probes(text, design):
    """The deck's text with every device probe on a drawn cell written on its extracted fingers."""
    lines = []
    for line in text.splitlines():
        is_save = line.strip().lower().startswith("save ")

        def replace(match):
            kind, path, element, parameter = match.groups()
            names = [name.lower() for name in path.rstrip(".").split(".")]
            if len(names) < 2:
                return match.group(0)
            cell = design.cell_at(names[:-1])
            if cell not in design.handed or kind.lower() == "q":
                return match.group(0)
            fingers = design.fingers(cell, names[-1])
            if fingers == [names[-1]]:
                return match.group(0)
            prefix = ".".join(names[:-1])
            probes = [f"@{kind}.{prefix}.{finger}.{element}[{parameter}]" for finger in fingers]
            if is_save:
                return " ".join(probes)
            if parameter.lower() in ADDITIVE:
                return "(" + " + ".join(probes) + ")"
            return probes[0]

        lines.append(PROBE.sub(replace, line))
    return "\n".join(lines) + "\n"


def schematics_of(cells="cells", tops=()):
    """Subcircuits of every leaf schematic in cells and of the given top files."""
    found = {}
    for path in [*(Path(cells) / f"{leaf}.spice" for leaf in LEAVES), *map(Path, tops)]:
        if path.is_file():
            found.update(subcircuits(path.read_text()))
    return found


def probes_on(text, netlist, cells="cells", tops=()):
    """A deck's text, whose instances sit at its top level, with its device probes mapped onto the netlist."""
    try:
        design = Design(subcircuits(netlist), schematics_of(cells, tops), text.splitlines())
    except NetlistError as error:
        raise DeckError(str(error)) from None
    return map_probes(text, design)


def build(deck_path, header, netlist_path, folder, cells="cells"):
    """Write the runnable deck into folder and return its path."""
    deck_path, folder = Path(deck_path), Path(folder)
    try:
        handed_text = Path(netlist_path).read_text()
        combined, _ = with_leaves(handed_text, cells, error=DeckError)
        handed = subcircuits(handed_text)
        schematics = schematics_of(cells)
    except (NetlistError, OSError) as error:
        raise DeckError(str(error)) from None

    # the header's parameters stand over the deck's own defaults, as in a deck that sign-off runs
    given = {match[1].lower() for match in PARAM.finditer(Path(header).read_text())}
    title, *body = deck_path.read_text().splitlines()
    kept = []
    for line in body:
        names = {match[1].lower() for match in PARAM.finditer(line)}
        if names and names <= given:
            continue
        match = INCLUDE.match(line)
        if match and Path(match[1]).stem in LEAVES and Path(match[1]).parent.name == Path(cells).name:
            continue
        if match and not Path(match[1]).is_absolute():
            line = f".include {Path(match[1]).resolve()}"
        kept.append(line)

    top_lines = []
    for line in kept:
        match = INCLUDE.match(line)
        if match:
            top_lines.append(Path(match[1]).read_text())
    try:
        extra = subcircuits("\n".join(top_lines))
    except NetlistError as error:
        raise DeckError(str(error)) from None
    design = Design(handed, {**extra, **schematics}, kept)

    netlist_file = folder / "deck_netlist.spice"
    netlist_file.write_text(combined)
    text = "\n".join([title, f".include {Path(header).resolve()}", f".include {netlist_file.resolve()}", *kept])
    target = folder / deck_path.name
    target.write_text(map_probes(text, design))
    return target


def run(deck):
    """Run ngspice on the deck in its folder and return the figures it printed."""
    text = run_ngspice(deck, DeckError)
    return [line.strip() for line in text.splitlines() if FIGURE.match(line)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tsense.deck",
                                     description="Run a bench deck on the netlist that sign-off hands over.")
    parser.add_argument("deck", help="the bench deck, e.g. benches/leakage.sp")
    parser.add_argument("--cells", default="cells", help="folder of the leaf schematics, default cells")
    arguments = parser.parse_args(argv)
    try:
        folder = required("SIGNOFF_DIR", DeckError)
        header = required("SIGNOFF_HEADER", DeckError)
        netlist = required("SIGNOFF_NETLIST", DeckError)
        deck = build(arguments.deck, header, netlist, folder, arguments.cells)
        figures = run(deck)
    except (DeckError, OSError) as error:
        raise SystemExit(f"tsense.deck: {error}")
    for line in figures:
        print(line)


if __name__ == "__main__":
    main()
