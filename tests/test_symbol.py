import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SUBCIRCUIT = "tsense"
SYMBOL = ROOT / "xschem" / "tsense.sym"
RCFILE = ROOT / "xschem" / "xschemrc"
TESTBENCH = ROOT / "tests" / "cases" / "tsense_tb.sch"
NETLIST = ROOT / "cells" / "tsense.spice"
XSCHEM_SECONDS = 120

# testbench wiring, by port
TESTBENCH_NETS = {"vdd": "vdd", "vss": "0", "en": "en", "pm": "pm", "vout": "vout"}
DIRECTIONS = {"vdd": "inout", "vss": "inout", "en": "in", "pm": "in", "vout": "out"}


def logical_lines(text):
    """SPICE lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subckt_ports(path, name=SUBCIRCUIT):
    for line in logical_lines(path.read_text()):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name:
            return [word for word in words[2:] if "=" not in word]
    raise AssertionError(f"no .subckt {name} line in {path}")


def symbol_pins(path):
    """Name, direction and sim_pinnumber of every pin box, in file order."""
    pins = []
    for line in path.read_text().splitlines():
        if line.startswith("B 5 "):
            attributes = dict(re.findall(r"(\w+)=(\S+)", line[line.index("{"):].strip("{}")))
            pins.append((attributes.get("name"), attributes.get("dir"), attributes.get("sim_pinnumber")))
    return pins


def instance_lines(text, name=SUBCIRCUIT):
    lines = []
    for line in logical_lines(text):
        words = [word for word in line.split() if "=" not in word]
        if len(words) > 1 and words[0][0] in "xX" and words[-1].lower() == name:
            lines.append(line)
    return lines


def mismatches(ports, expected, found):
    """One message for every port whose entry in found is not the expected one."""
    problems = [f"{port}: {got} in place of {want}" for port, want, got in zip(ports, expected, found) if got != want]
    if len(found) != len(expected):
        problems.append(f"{len(found)} entries for {len(expected)} ports")
    return problems


def symbol_mismatches(path, ports):
    """Pins out of the .subckt order, by place in the file and by sim_pinnumber."""
    pins = symbol_pins(path)
    by_place = [name for name, _, _ in pins]
    by_number = {int(number): name for name, _, number in pins if number}
    numbered = [by_number.get(index) for index in range(1, len(ports) + 1)]
    problems = [f"place {problem}" for problem in mismatches(ports, ports, by_place)]
    problems += [f"sim_pinnumber {problem}" for problem in mismatches(ports, ports, numbered)]
    return problems


def instance_mismatches(line, ports, nets):
    words = [word for word in line.split() if "=" not in word]
    problems = mismatches(ports, [nets[port] for port in ports], words[1:-1])
    if words[-1].lower() != SUBCIRCUIT:
        problems.append(f"subcircuit {words[-1]} in place of {SUBCIRCUIT}")
    return problems


def instance_line(ports, swap=()):
    nets = [TESTBENCH_NETS[port] for port in ports]
    if swap:
        first, second = (ports.index(port) for port in swap)
        nets[first], nets[second] = nets[second], nets[first]
    return " ".join(["X1", *nets, SUBCIRCUIT])


def netlist_testbench(folder):
    """xschem in batch mode on the testbench, with HOME and every output inside folder."""
    xschem = shutil.which("xschem")
    assert xschem, "xschem is not on PATH"
    home = folder / "home"
    home.mkdir()
    environment = dict(os.environ, HOME=str(home))
    environment.pop("DISPLAY", None)
    command = [xschem, "-q", "-x", "-r", "-n", "-s", "--rcfile", str(RCFILE),
               "-o", str(folder), "-N", "tsense_tb.spice", str(TESTBENCH)]
    result = subprocess.run(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=XSCHEM_SECONDS)
    # xschem 3.4.7 also exits non-zero on ERC findings, such as an undriven input
    assert result.returncode == 0, f"xschem returned {result.returncode}\n{result.stdout}\n{result.stderr}"
    netlist = folder / "tsense_tb.spice"
    assert netlist.is_file(), f"xschem wrote no netlist\n{result.stdout}\n{result.stderr}"
    return netlist.read_text()


# symbol

def test_symbol_pins_follow_subckt():
    ports = subckt_ports(NETLIST)
    assert set(TESTBENCH_NETS) == set(ports)
    assert symbol_mismatches(SYMBOL, ports) == []
    assert {name: direction for name, direction, _ in symbol_pins(SYMBOL)} == DIRECTIONS


# netlist of the testbench

def test_testbench_netlists_one_instance(tmp_path):
    text = netlist_testbench(tmp_path)
    ports = subckt_ports(NETLIST)

    # a symbol that is not found still exits 0, with a comment line in place of the instance
    assert "IS MISSING" not in text, text
    lines = instance_lines(text)
    assert len(lines) == 1, text
    assert instance_mismatches(lines[0], ports, TESTBENCH_NETS) == [], lines[0]

    # the integrator includes the macro's own netlist, so xschem must not write a body
    bodies = [line for line in logical_lines(text) if line.lower().split()[:1] == [".subckt"]]
    assert bodies == [], text


# the comparison itself

def test_right_line_passes():
    ports = subckt_ports(NETLIST)
    assert instance_mismatches(instance_line(ports), ports, TESTBENCH_NETS) == []


@pytest.mark.parametrize("swap", [("en", "pm"), ("vdd", "vss"), ("pm", "vout"), ("vdd", "vout")], ids="-".join)
def test_swapped_nets_are_caught(swap):
    ports = subckt_ports(NETLIST)
    problems = instance_mismatches(instance_line(ports, swap), ports, TESTBENCH_NETS)
    assert {problem.split(":")[0] for problem in problems} == set(swap)


def test_short_line_and_other_subcircuit_are_caught():
    ports = subckt_ports(NETLIST)
    line = instance_line(ports)
    assert instance_mismatches(line.replace(" vout ", " "), ports, TESTBENCH_NETS)
    assert instance_mismatches(line + "2", ports, TESTBENCH_NETS)


def test_swapped_symbol_pins_are_caught(tmp_path):
    ports = subckt_ports(NETLIST)
    text = SYMBOL.read_text()
    swapped = text.replace("name=en ", "name=SWAP ").replace("name=pm ", "name=en ").replace("name=SWAP ", "name=pm ")
    assert swapped != text
    symbol = tmp_path / "tsense.sym"
    symbol.write_text(swapped)

    problems = symbol_mismatches(symbol, ports)
    assert len(problems) == 4
    assert all(problem.split(":")[0].split()[-1] in ("en", "pm") for problem in problems)
