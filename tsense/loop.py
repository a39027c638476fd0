"""Phase margins of the core, mirror and follower loops."""

import argparse
import re
from pathlib import Path

import numpy as np

from tsense.bench import rail, required, run_ngspice
from tsense.netlist import logical_lines, with_leaves
from tsense.wrdata import checked_pair, read_table

COLUMNS = ("a_re", "a_im", "b_re", "b_im", "c_re", "c_im", "d_re", "d_im")

# cells cut open for a loop: the net split off its MOS gates, and the loop's name.
# We cut the follower's regulated cascode at MNfc's gate (nk), not at MNa's gate. MNa's
# source is the follower's source, so a cut at its gate leaves a second loop through that
# node closed, and at tt the probe there read a loop gain of -84 at 1 Hz.
SPLITS = {"fvf_mirror": ("n5", "mirror"), "out_stage": ("nk", "follower")}
LOOPS = ("core", *(loop for _, loop in SPLITS.values()))
TOP_PORTS = ("vdd", "vss", "en", "pm", "vout")
SWEEP = "dec 40 1 10g"
NEGATIVE_DEG = 90.0

# bias window of a running sensor
IDD_UA = (10.0, 100.0)
VOUT_V = (0.15, 0.7)


class LoopError(Exception):
    pass


# Tian's double injection

def tian_gain(a, b, c, d):
    """Loop gain from the two runs of a probe placed as in probe_elements().

    a and b are the driving node's voltage and the probe source's current with
    1 V injected, c and d the same with 1 A drawn from the driving node. The
    result is positive at low frequency for negative feedback.
    """
    delta = a * d - b * c
    return (2 * delta - a + d) / (1 + a - d - 2 * delta)


def phase_margin(freqs, gain):
    """Worst phase margin over the unity-gain crossings, with its frequency."""
    freqs, gain = checked_pair(freqs, gain, ("frequencies", "gain"), 2, "a crossing", LoopError, complex)
    if freqs[0] <= 0 or np.any(np.diff(freqs) <= 0):
        raise LoopError("frequencies must be positive and rising")
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise LoopError(f"the loop gain is zero at {freqs[np.argmin(magnitude)]:g} Hz")

    # start above unity with negative feedback
    if magnitude[0] <= 1:
        raise LoopError(f"loop gain {magnitude[0]:.3g} at {freqs[0]:g} Hz; "
                        "the sweep must start above unity")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > NEGATIVE_DEG:
        raise LoopError(f"phase {phase[0]:.1f} deg at {freqs[0]:g} Hz; "
                        "the loop is not negative feedback there")

    # every crossing, in log frequency and log magnitude
    above = magnitude > 1
    edges = np.flatnonzero(above[:-1] != above[1:])
    if edges.size == 0:
        raise LoopError(f"no unity-gain crossing up to {freqs[-1]:g} Hz")
    log_freq = np.log10(freqs)
    log_mag = np.log10(magnitude)
    margins = []
    for k in edges:
        share = -log_mag[k] / (log_mag[k + 1] - log_mag[k])
        unity = 10 ** (log_freq[k] + share * (log_freq[k + 1] - log_freq[k]))
        margins.append((180 + phase[k] + share * (phase[k + 1] - phase[k]), unity))
    margin, unity = min(margins)
    return float(unity), float(margin)


def read_probe(path):
    freqs, *values = read_table(path, "frequency", COLUMNS, LoopError)
    column = dict(zip(COLUMNS, values))
    a, b, c, d = (column[f"{part}_re"] + 1j * column[f"{part}_im"] for part in "abcd")
    return freqs, a, b, c, d


def margin_from_file(path):
    freqs, a, b, c, d = read_probe(path)
    try:
        return phase_margin(freqs, tian_gain(a, b, c, d))
    except LoopError as error:
        raise LoopError(f"{path}: {error}") from None


# netlist surgery

def find_subckt(lines, name):
    start = None
    for number, line in enumerate(lines):
        tokens = line.split()
        if not tokens:
            continue
        keyword = tokens[0].lower()
        if start is None and keyword == ".subckt" and len(tokens) > 1 and tokens[1].lower() == name:
            start = number
        elif start is not None and keyword == ".ends":
            return lines[start].split()[2:], lines[start + 1:number]
    if start is None:
        raise LoopError(f"no subcircuit {name}")
    raise LoopError(f"subcircuit {name} has no .ends")


def instance_parts(tokens):
    # name, nodes, cell; parameters (with '=') follow the cell
    plain = [token for token in tokens if "=" not in token]
    return plain[0], plain[1:-1], plain[-1]


def is_mos(tokens):
    return (len(tokens) >= 6 and tokens[0][0] in "xXmM"
            and re.search("mos", tokens[5], re.IGNORECASE) is not None)


def split_gate(netlist, cell="fvf_mirror", net="n5", name="fvf_mirror_loop"):
    """Copy of a cell with the MOS gates on a net moved to a net of their own.

    The copy has two extra ports: the net itself (the driving side) and the
    new gate net, so a probe can sit between them.
    """
    ports, body = find_subckt(logical_lines(netlist), cell)
    net = net.lower()
    gate = f"{net}_gate"
    used = {token.lower() for line in body for token in line.split()}
    if gate in used or net in (port.lower() for port in ports):
        raise LoopError(f"{cell}: {net} is a port or {gate} is taken")

    moved = 0
    lines = []
    for line in body:
        tokens = line.split()
        if is_mos(tokens) and tokens[2].lower() == net:
            tokens[2] = gate
            moved += 1
            line = " ".join(tokens)
        lines.append(line)
    if moved == 0:
        raise LoopError(f"{cell}: no MOS gate on {net}")
    if not any(net in (token.lower() for token in line.split()[1:]) for line in lines):
        raise LoopError(f"{cell}: nothing drives {net} once its gates are split off")

    return "\n".join([f".subckt {name} {' '.join(ports)} {net} {gate}", *lines, f".ends {name}"])


def break_top(top, netlist, splits=SPLITS):
    """Copy of the tsense top with the OTA output cut from vg and each split cell swapped for its copy.

    A cell in splits gains the ports NAME_drive and NAME_gate for its loop NAME.
    Returns the text and the name of the vg net.
    """
    ota_ports = [port.lower() for port in find_subckt(logical_lines(netlist), "ota")[0]]
    if "out" not in ota_ports:
        raise LoopError(f"ota has no port out among {' '.join(ota_ports)}")
    out_index = ota_ports.index("out")
    ports, body = find_subckt(logical_lines(top), "tsense")
    if tuple(port.lower() for port in ports) != TOP_PORTS:
        raise LoopError(f"the top's ports are {' '.join(ports)}, not {' '.join(TOP_PORTS)}")

    counts = dict.fromkeys(["ota", *splits], 0)
    lines = []
    gate_net = None
    for line in body:
        tokens = line.split()
        if tokens and tokens[0][0] in "xX":
            name, nodes, cell = instance_parts(tokens)
            params = [token for token in tokens if "=" in token]
            if cell.lower() == "ota":
                gate_net = nodes[out_index]
                nodes[out_index] = "core_drive"
                counts["ota"] += 1
            elif cell.lower() in splits:
                loop = splits[cell.lower()][1]
                nodes += [f"{loop}_drive", f"{loop}_gate"]
                counts[cell.lower()] += 1
                cell = f"{cell.lower()}_loop"
            line = " ".join([name, *nodes, cell, *params])
        lines.append(line)
    if any(count != 1 for count in counts.values()):
        found = ", ".join(f"{count} {cell}" for cell, count in counts.items())
        raise LoopError(f"the top holds {found} instances, not one of each")

    probes = [f"{loop}_{side}" for _, loop in splits.values() for side in ("drive", "gate")]
    header = f".subckt tsense_loop {' '.join(ports)} {gate_net} core_drive {' '.join(probes)}"
    return "\n".join([header, *lines, ".ends tsense_loop"]), gate_net


# decks

def probe_elements(name, gate, drive):
    """A voltage source in series towards the gates and a current sink on the driving node, both idle."""
    return [f"V{name} {gate} {drive} dc 0 ac 0",
            f"I{name} {drive} 0 dc 0 ac 0"]


def probe_runs(name, drive, first):
    """Control lines for the two runs of a probe, writing NAME.dat; first is the number of the first ac plot."""
    voltage, current = f"ac{first}", f"ac{first + 1}"
    return [f"alter @v{name}[acmag] = 1",
            f"alter @i{name}[acmag] = 0",
            f"ac {SWEEP}",
            f"alter @v{name}[acmag] = 0",
            f"alter @i{name}[acmag] = 1",
            f"ac {SWEEP}",
            f"alter @i{name}[acmag] = 0",
            f"let a_re = real({voltage}.v({drive}))",
            f"let a_im = imag({voltage}.v({drive}))",
            f"let b_re = real({voltage}.i(v{name}))",
            f"let b_im = imag({voltage}.i(v{name}))",
            f"let c_re = real({current}.v({drive}))",
            f"let c_im = imag({current}.v({drive}))",
            f"let d_re = real({current}.i(v{name}))",
            f"let d_im = imag({current}.i(v{name}))",
            f"wrdata {name}.dat {' '.join(COLUMNS)}"]


def probe_control(loops):
    """Control lines for the runs of every probe, in order; each loop's nets are NAME_drive and NAME_gate."""
    return [line for number, loop in enumerate(loops) for line in probe_runs(loop, f"{loop}_drive", 2 * number + 1)]


def loop_deck(header, netlist_path, netlist, top):
    copies = [split_gate(netlist, cell, net, f"{cell}_loop") for cell, (net, _) in SPLITS.items()]
    sensor, _ = break_top(top, netlist)
    probes = " ".join(f"{loop}_{side}" for _, loop in SPLITS.values() for side in ("drive", "gate"))
    lines = [
        "* loop gain of the core, mirror and follower loops",
        f".include {header}",
        f".include {netlist_path}",
        "",
        *[line for copy in copies for line in (copy, "")],
        sensor,
        "",
        *rail(),
        f"X1 vdd 0 en pm vout core_gate core_drive {probes} tsense_loop",
        "XCload vout 0 cap_cmim w=36.3u l=36.3u",
        "",
        *[line for loop in LOOPS for line in probe_elements(loop, f"{loop}_gate", f"{loop}_drive")],
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        "let idd_ua = -i(vsup) * 1e6",
        "let vout_v = v(vout)",
        'echo "idd_ua = $&idd_ua"',
        'echo "vout_v = $&vout_v"',
        *probe_control(LOOPS),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# bench

def figures_in(log):
    values = {}
    for line in log.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                values[match[1]] = float(match[2])
            except ValueError:
                pass
    return values


def run_bench(folder, header, netlist_path, top_path, cells="cells"):
    folder = Path(folder)
    netlist, _ = with_leaves(Path(netlist_path).read_text(), cells, error=LoopError)
    top = Path(top_path).read_text()
    combined = folder / "loop_netlist.spice"
    combined.write_text(netlist)
    deck = folder / "loop.sp"
    deck.write_text(loop_deck(header, combined.resolve(), netlist, top))
    for name in LOOPS:
        (folder / f"{name}.dat").unlink(missing_ok=True)

    log = deck.with_suffix(".log")
    text = run_ngspice(deck, LoopError)

    # a core that never started still gives an ac answer, so check the bias first
    values = check_bias(text, log)
    return read_margins(folder), values


def check_bias(text, log):
    values = figures_in(text)
    for name, (low, high) in (("idd_ua", IDD_UA), ("vout_v", VOUT_V)):
        if name not in values:
            raise LoopError(f"{log}: no {name} printed")
        if not low < values[name] < high:
            raise LoopError(f"{name} = {values[name]:g}, outside {low:g} to {high:g}; the sensor is not running")
    return values


def read_margins(folder, loops=LOOPS):
    return {name: margin_from_file(Path(folder) / f"{name}.dat") for name in loops}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tsense.loop",
                                     description="Phase margins of the core, mirror and follower loops.")
    parser.add_argument("files", nargs="*",
                        help="probe data to read; without them, simulate in SIGNOFF_DIR")
    parser.add_argument("--top", default="cells/tsense.spice", help="top cell, default cells/tsense.spice")
    parser.add_argument("--cells", default="cells", help="folder of the leaf schematics, default cells")
    arguments = parser.parse_args(argv)

    try:
        if arguments.files:
            results = {Path(path).stem: margin_from_file(path) for path in arguments.files}
            for name, (unity, margin) in results.items():
                print(f"{name}_pm_deg = {margin:.6g}")
                print(f"{name}_unity_khz = {unity / 1e3:.6g}")
            return

        folder = required("SIGNOFF_DIR", LoopError)
        header = required("SIGNOFF_HEADER", LoopError)
        netlist = required("SIGNOFF_NETLIST", LoopError)
        results, values = run_bench(folder, header, netlist, arguments.top, arguments.cells)
    except (LoopError, OSError) as error:
        raise SystemExit(f"tsense.loop: {error}")

    for name in LOOPS:
        unity, margin = results[name]
        print(f"{name}_pm_deg = {margin:.6g}")
        print(f"{name}_unity_khz = {unity / 1e3:.6g}")
    print(f"idd_ua = {values['idd_ua']:.6g}")
    print(f"vout_v = {values['vout_v']:.6g}")


if __name__ == "__main__":
    main()
