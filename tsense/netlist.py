"""SPICE netlists as the benches read them: subcircuits, instances and the leaf cells."""

import re
from pathlib import Path

LEAVES = ("ptat_core", "ota", "startup", "fvf_mirror", "out_stage", "powerdown", "monitor")


class NetlistError(Exception):
    pass


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def subcircuits(text):
    """{name: (ports, body lines)} of every subcircuit in the text, names in lower case."""
    found = {}
    name = None
    for line in logical_lines(text):
        tokens = line.split()
        if not tokens:
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt" and len(tokens) > 1:
            if name is not None:
                raise NetlistError(f"subcircuit {tokens[1]} starts inside {name}")
            name, ports, body = tokens[1].lower(), [port.lower() for port in tokens[2:]], []
        elif keyword == ".ends":
            if name is None:
                raise NetlistError(".ends outside a subcircuit")
            found[name] = (ports, body)
            name = None
        elif name is not None and not line.lstrip().startswith("*"):
            body.append(line)
    if name is not None:
        raise NetlistError(f"subcircuit {name} has no .ends")
    return found


def instance(line):
    """Name, nodes, cell and parameters of an X line."""
    tokens = line.split()
    plain = [token for token in tokens if "=" not in token]
    return plain[0].lower(), [node.lower() for node in plain[1:-1]], plain[-1].lower(), \
        [token for token in tokens if "=" in token]


def defined_cells(text):
    return set(subcircuits(text))


def with_leaves(netlist, cells="cells", leaves=LEAVES, error=NetlistError):
    """The netlist that sign-off handed over, with the schematic of every leaf it lacks.

    A configuration that lists one cell hands over that cell alone.
    """
    present = defined_cells(netlist)
    missing = [leaf for leaf in leaves if leaf not in present]
    parts = [netlist]
    for leaf in missing:
        path = Path(cells) / f"{leaf}.spice"
        if not path.is_file():
            raise error(f"{leaf} is neither in the handed netlist nor at {path}")
        text = path.read_text()
        if leaf not in defined_cells(text):
            raise error(f"{path} does not define {leaf}")
        parts.append(text)
    return "\n".join(parts), missing


def mos_terminals(line):
    """(name, drain, gate, source, bulk, model, w, l) of a kit MOS instance, or None."""
    tokens = line.split()
    if len(tokens) < 6 or tokens[0][0] not in "xX" or not re.search("mos", tokens[5], re.IGNORECASE):
        return None
    params = {}
    for token in tokens[6:]:
        if "=" in token:
            key, value = token.split("=", 1)
            params[key.lower()] = value.lower()
    return (tokens[0].lower(), *(node.lower() for node in tokens[1:5]), tokens[5].lower(),
            params.get("w"), params.get("l"))
