import math
import os
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from commands import figures, run_module
from tsense.loop import (COLUMNS, LOOPS, SWEEP, LoopError, break_top, check_bias, loop_deck, margin_from_file,
                         phase_margin, probe_control, probe_elements, probe_runs, read_margins, read_probe,
                         split_gate, tian_gain)

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
FREQS = 10 ** np.linspace(0, 9, 361)

# two-pole loop whose second pole sits exactly at the crossing
P1 = 1e3
P2 = 1.3e6
T0 = math.sqrt(1 + (P2 / P1) ** 2) * math.sqrt(2)
MARGIN = 45 + math.degrees(math.atan(P1 / P2))


def two_pole(freqs, t0=T0, p1=P1, p2=P2):
    return t0 / ((1 + 1j * freqs / p1) * (1 + 1j * freqs / p2))


def probe_readings(freqs, t0, p1, p2, share=0.6, r=1e6):
    # the driving node and the gate node share the second pole's admittance
    s = 2j * np.pi * freqs
    g = t0 / r / (1 + s / (2 * np.pi * p1))
    y = (1 / r) * (1 + s / (2 * np.pi * p2))
    y_drive, y_gate = share * y, (1 - share) * y
    total = y_drive + y_gate + g
    return -(g + y_gate) / total, -y_gate * y_drive / total, -1 / total, y_gate / total


def run_loop(*arguments, env=None):
    return run_module("tsense.loop", *arguments, env=env)


# Tian's formula

@pytest.mark.parametrize("share", [0.1, 0.5, 0.9])
def test_tian_recovers_the_loaded_loop(share):
    expected = two_pole(FREQS)
    gain = tian_gain(*probe_readings(FREQS, T0, P1, P2, share=share))
    assert np.allclose(gain, expected, rtol=1e-9)


def test_tian_keeps_the_sign():
    gain = tian_gain(*probe_readings(FREQS, -T0, P1, P2))
    assert np.allclose(gain, -two_pole(FREQS), rtol=1e-9)


def test_voltage_return_alone_would_be_wrong():
    a, _, _, _ = probe_readings(FREQS, T0, P1, P2, share=0.5)
    voltage_only = -a / (1 + a)
    assert abs(voltage_only[0] / T0 - 1) > 0.5


# phase margin

def test_two_pole_margin():
    unity, margin = phase_margin(FREQS, two_pole(FREQS))
    assert margin == pytest.approx(MARGIN, abs=0.02)
    assert unity == pytest.approx(P2, rel=1e-3)


def test_gain_off_by_two_is_caught():
    unity, margin = phase_margin(FREQS, two_pole(FREQS, t0=2 * T0))
    exact = brentq(lambda f: abs(two_pole(f, t0=2 * T0)) - 1, P1, 1e8)
    assert unity == pytest.approx(exact, rel=1e-3)
    assert margin == pytest.approx(180 + math.degrees(np.angle(two_pole(exact, t0=2 * T0))), abs=0.02)
    assert margin < MARGIN - 10


def test_third_pole_goes_negative():
    gain = two_pole(FREQS) / (1 + 1j * FREQS / 2e5)
    exact = brentq(lambda f: abs(two_pole(f) / (1 + 1j * f / 2e5)) - 1, P1, 1e8)
    expected = 180 + math.degrees(np.angle(two_pole(exact) / (1 + 1j * exact / 2e5))) - 360
    unity, margin = phase_margin(FREQS, gain)
    assert margin < 0
    assert margin == pytest.approx(expected, abs=0.05)
    assert unity == pytest.approx(exact, rel=1e-3)


def stepped_loop(first_deg, later_deg):
    # |T| crosses unity near 464 Hz (down), at 10 kHz (up) and at 100 kHz (down)
    log_freq = np.linspace(1, 6, 501)
    log_mag = np.interp(log_freq, [1, 3.5, 4.5, 6], [1, -0.5, 0.5, -1])
    phase = np.where(log_freq < 2, 0.0, np.where(log_freq < 3.5, first_deg, later_deg))
    return 10 ** log_freq, 10 ** log_mag * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first_deg, later_deg, unity, margin",
                         [(-120, -150, 1e4, 30), (-150, -120, 10 ** (8 / 3), 30),
                          (-100, -110, 1e4, 70), (-110, -100, 10 ** (8 / 3), 70)])
def test_worst_crossing_in_either_order(first_deg, later_deg, unity, margin):
    found_unity, found_margin = phase_margin(*stepped_loop(first_deg, later_deg))
    assert found_margin == pytest.approx(margin, abs=1e-9)
    assert found_unity == pytest.approx(unity, rel=1e-9)


BAD_LOOPS = {
    "below unity": (lambda f: two_pole(f, t0=0.5), "start above unity"),
    "no crossing": (lambda f: 1e8 / (1 + 1j * f / 100), "no unity-gain crossing"),
    "positive feedback": (lambda f: -two_pole(f), "not negative feedback"),
    "nan": (lambda f: np.where(f > 1e5, np.nan, two_pole(f)), "NaN"),
    "zero": (lambda f: np.where(f > 1e5, 0, two_pole(f)), "zero"),
}


@pytest.mark.parametrize("name", sorted(BAD_LOOPS))
def test_bad_loop_raises(name):
    gain, message = BAD_LOOPS[name]
    with pytest.raises(LoopError, match=message):
        phase_margin(FREQS, gain(FREQS))


def test_bad_frequencies():
    with pytest.raises(LoopError, match="rising"):
        phase_margin(FREQS[::-1], two_pole(FREQS))
    with pytest.raises(LoopError, match="pair up"):
        phase_margin(FREQS[:-1], two_pole(FREQS))
    with pytest.raises(LoopError, match="needs at least 2"):
        phase_margin(FREQS[:1], two_pole(FREQS[:1]))


# probe files

def test_two_pole_file():
    freqs, *_ = read_probe(CASES / "loop_two_pole.dat")
    assert freqs.size == 361
    unity, margin = margin_from_file(CASES / "loop_two_pole.dat")
    assert margin == pytest.approx(MARGIN, abs=0.02)
    assert unity == pytest.approx(P2, rel=1e-3)


def test_two_pole_file_command():
    values = figures(run_loop(CASES / "loop_two_pole.dat"))
    assert set(values) == {"loop_two_pole_pm_deg", "loop_two_pole_unity_khz"}
    assert values["loop_two_pole_pm_deg"] == pytest.approx(MARGIN, abs=0.02)
    assert values["loop_two_pole_unity_khz"] == pytest.approx(P2 / 1e3, rel=1e-3)


BAD_FILES = {
    "absent.dat": "cannot read",
    "loop_empty.dat": "empty",
    "loop_header_only.dat": "header only",
    "loop_no_header.dat": "not the frequency scale",
    "loop_missing_column.dat": "no column 'd_im'",
    "loop_garbled_number.dat": "not a number",
    "loop_garbled_columns.dat": "fields",
    "loop_nan.dat": "NaN",
    "loop_below_unity.dat": "start above unity",
    "loop_no_crossing.dat": "no unity-gain crossing",
}


@pytest.mark.parametrize("name", sorted(BAD_FILES))
def test_bad_file_raises(name):
    with pytest.raises(LoopError, match=BAD_FILES[name]):
        margin_from_file(CASES / name)


@pytest.mark.parametrize("name", sorted(BAD_FILES))
def test_bad_file_fails_the_command(name):
    result = run_loop(CASES / "loop_two_pole.dat", CASES / name)
    assert result.returncode != 0
    assert BAD_FILES[name] in result.stderr
    assert "=" not in result.stdout


def test_bench_needs_signoff():
    env = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = run_loop(env=env)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
    assert "=" not in result.stdout


# the probe in ngspice on a known loop

def test_probe_in_ngspice(tmp_path):
    # two VCCS stages, one inverting; the gate side loads the second pole
    g1, r1, c1 = 1e-5, 1e6, 1 / (2 * math.pi * 1e6 * 1e3)
    g2, r2, rx = 1e-5, 2e6, 2e6
    c_total = 1 / (2 * math.pi * 1e6 * 1e6)
    c2, cx = 0.6 * c_total, 0.4 * c_total
    deck = "\n".join([
        "known two-pole loop",
        f"G1 p 0 gate 0 {g1}",
        f"R1 p 0 {r1}",
        f"C1 p 0 {c1}",
        f"G2 0 drive p 0 {g2}",
        f"R2 drive 0 {r2}",
        f"C2 drive 0 {c2}",
        f"Rx gate 0 {rx}",
        f"Cx gate 0 {cx}",
        *probe_elements("loop", "gate", "drive"),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        *probe_runs("loop", "drive", 1),
        ".endc",
        ".end",
        "",
    ])
    (tmp_path / "known.sp").write_text(deck)
    env = {name: value for name, value in os.environ.items() if name != "SPICE_USERINIT_DIR"}
    result = subprocess.run(["ngspice", "-b", "known.sp"], cwd=tmp_path, env=env,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    freqs, *readings = read_probe(tmp_path / "loop.dat")
    r_load = r2 * rx / (r2 + rx)
    expected = (g1 * r1 / (1 + 2j * math.pi * freqs * r1 * c1)
                * g2 * r_load / (1 + 2j * math.pi * freqs * r_load * c_total))
    assert abs(expected[0]) == pytest.approx(100, rel=1e-5)
    assert np.allclose(tian_gain(*readings), expected, rtol=1e-5)

    unity, margin = margin_from_file(tmp_path / "loop.dat")
    exact = brentq(lambda f: abs(g1 * r1 / (1 + 2j * math.pi * f * r1 * c1)
                                 * g2 * r_load / (1 + 2j * math.pi * f * r_load * c_total)) - 1, 1e3, 1e8)
    assert unity == pytest.approx(exact, rel=1e-3)
    assert margin == pytest.approx(180 - math.degrees(math.atan(exact / 1e3) + math.atan(exact / 1e6)), abs=0.05)


# netlist surgery

MIRROR = """* test mirror
.subckt fvf_mirror vdd vss in out vg vbn
XM1 n2 n5 vdd vdd sg13_lv_pmos w=10u l=2u ng=2
XM3 in in n2 vdd sg13_lv_pmos w=2.5u l=2u
XM5 n5 vb5 in vss sg13_lv_nmos
+ w=2u l=4u
XM2a n3 N5 vdd vdd sg13_lv_pmos w=10u l=2u ng=2
XM4a out in n3 vdd sg13_lv_pmos w=2.5u l=2u
XCc n5 vdd cap_cmim w=5u l=5u
.ends fvf_mirror
"""


def test_split_gate_moves_only_gates():
    copy = split_gate(MIRROR).splitlines()
    assert copy[0] == ".subckt fvf_mirror_loop vdd vss in out vg vbn n5 n5_gate"
    assert copy[-1] == ".ends fvf_mirror_loop"
    assert "XM1 n2 n5_gate vdd vdd sg13_lv_pmos w=10u l=2u ng=2" in copy
    assert "XM2a n3 n5_gate vdd vdd sg13_lv_pmos w=10u l=2u ng=2" in copy
    assert "XM5 n5 vb5 in vss sg13_lv_nmos w=2u l=4u" in copy
    assert "XCc n5 vdd cap_cmim w=5u l=5u" in copy
    assert sum("n5_gate" in line for line in copy) == 3


def test_split_gate_errors():
    with pytest.raises(LoopError, match="no MOS gate on n7"):
        split_gate(MIRROR, net="n7")
    with pytest.raises(LoopError, match="nothing drives"):
        split_gate(MIRROR.replace("XM5 n5", "XM5 n6").replace("XCc n5", "XCc n6"))
    with pytest.raises(LoopError, match="no subcircuit fvf_mirror"):
        split_gate(MIRROR.replace("fvf_mirror", "other"))
    with pytest.raises(LoopError, match="no .ends"):
        split_gate(MIRROR.replace(".ends fvf_mirror", ""))


def test_split_gate_on_the_cell():
    copy = split_gate((ROOT / "cells" / "fvf_mirror.spice").read_text())
    gates = [line.split()[0] for line in copy.splitlines() if " n5_gate " in line]
    assert sorted(gates) == ["XM1", "XM2a", "XM2b"]


OTA = ".subckt ota vdd vss inp inn out vbn\n.ends ota\n"
CELLS = OTA + "".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in ("fvf_mirror", "out_stage"))
TOP = (ROOT / "cells" / "tsense.spice").read_text()
PROBES = "mirror_drive mirror_gate follower_drive follower_gate"


def test_split_gate_on_the_output_stage():
    copy = split_gate((ROOT / "cells" / "out_stage.spice").read_text(), "out_stage", "nk", "out_stage_loop")
    lines = copy.splitlines()
    assert lines[0] == ".subckt out_stage_loop vdd vss in out vg vbn enb nk nk_gate"
    assert "XMNfc vdd nk_gate nd vss sg13_lv_nmos w=80u l=1u ng=8" in lines
    assert [line.split()[0] for line in lines[1:] if "nk_gate" in line.split()] == ["XMNfc"]
    assert "XMNa nk nd out vss sg13_lv_nmos w=4u l=2u" in lines
    assert "XMKq nk vg vdd vdd sg13_lv_pmos w=5u l=4u" in lines


def test_split_gate_on_a_port_fails():
    with pytest.raises(LoopError, match="out is a port"):
        split_gate((ROOT / "cells" / "out_stage.spice").read_text(), "out_stage", "out")


def test_break_top_on_the_cell():
    text, gate_net = break_top(TOP, OTA)
    lines = text.splitlines()
    assert gate_net == "vg"
    assert lines[0] == f".subckt tsense_loop vdd vss en pm vout vg core_drive {PROBES}"
    assert lines[-1] == ".ends tsense_loop"
    assert "Xota vdds vss vb va core_drive vbn ota" in lines
    assert "Xmirror vdds vss iptat mout vg vbn mirror_drive mirror_gate fvf_mirror_loop" in lines
    assert "Xout vdds vss mout vt vg vbn enb follower_drive follower_gate out_stage_loop" in lines
    assert "Xmon vdd vdds vss en pm vg vk vt vout monitor" in lines
    assert "Xcore vdds vss vg vk va vb vbn iptat ptat_core" in lines
    assert "Xpd vdd vss en enb vdds vg vbn iptat vout powerdown" in lines


def test_break_top_needs_one_of_each():
    twice = TOP.replace("Xstart vdds vss vg vbn enb startup", "Xota2 vdds vss vb va vg vbn ota")
    with pytest.raises(LoopError, match="2 ota, 1 fvf_mirror, 1 out_stage"):
        break_top(twice, OTA)
    with pytest.raises(LoopError, match="1 ota, 0 fvf_mirror, 1 out_stage"):
        break_top(TOP.replace("fvf_mirror", "fvf_conventional"), OTA)
    no_output = "\n".join(line for line in TOP.splitlines() if not line.startswith("Xout "))
    with pytest.raises(LoopError, match="1 ota, 1 fvf_mirror, 0 out_stage"):
        break_top(no_output, OTA)


def test_break_top_needs_the_enable_and_monitor_ports():
    old = TOP.replace(".subckt tsense vdd vss en pm vout", ".subckt tsense vdd vss vout")
    with pytest.raises(LoopError, match="ports are vdd vss vout, not vdd vss en pm vout"):
        break_top(old, OTA)
    no_monitor = TOP.replace(".subckt tsense vdd vss en pm vout", ".subckt tsense vdd vss en vout")
    with pytest.raises(LoopError, match="ports are vdd vss en vout, not vdd vss en pm vout"):
        break_top(no_monitor, OTA)
    with pytest.raises(LoopError, match="no subcircuit tsense"):
        break_top(TOP.replace(".subckt tsense ", ".subckt other "), OTA)


def test_loop_deck_wires_every_probe():
    lines = loop_deck("header.spice", "cells.spice", CELLS, TOP).splitlines()
    assert LOOPS == ("core", "mirror", "follower")
    assert "Ren vsup en 1k" in lines
    assert "Rpm pm 0 1k" in lines
    assert f"X1 vdd 0 en pm vout core_gate core_drive {PROBES} tsense_loop" in lines
    for loop in LOOPS:
        assert f"V{loop} {loop}_gate {loop}_drive dc 0 ac 0" in lines
        assert f"I{loop} {loop}_drive 0 dc 0 ac 0" in lines
        assert f"wrdata {loop}.dat {' '.join(COLUMNS)}" in lines
    assert sum(line.startswith(".subckt ") for line in lines) == 3
    assert any(line.startswith(".subckt out_stage_loop ") for line in lines)
    assert any(line.startswith(".subckt fvf_mirror_loop ") for line in lines)


def test_probe_control_numbers_the_plots():
    lines = probe_control(LOOPS)
    assert lines.count(f"ac {SWEEP}") == 6
    assert "let a_re = real(ac5.v(follower_drive))" in lines
    assert "let d_im = imag(ac6.i(vfollower))" in lines
    assert "let c_re = real(ac4.v(mirror_drive))" in lines
    assert "let b_re = real(ac1.i(vcore))" in lines


# three known loops in one deck, read back in the bench's order

KNOWN_LOOPS = {"core": (1e-5, 1e3), "mirror": (2e-5, 3e3), "follower": (-5e-6, 1e4)}


def known_loop_gain(freqs, g1, pole):
    r1, c1 = 1e6, 1 / (2 * math.pi * 1e6 * pole)
    g2, r_load, c_load = 1e-5, 1e6, 1 / (2 * math.pi * 1e6 * 1e6)
    return (g1 * r1 / (1 + 2j * math.pi * freqs * r1 * c1)
            * g2 * r_load / (1 + 2j * math.pi * freqs * r_load * c_load))


def test_three_probes_in_ngspice(tmp_path):
    elements = []
    for loop, (g1, pole) in KNOWN_LOOPS.items():
        c1 = 1 / (2 * math.pi * 1e6 * pole)
        elements += [f"G1{loop} p{loop} 0 {loop}_gate 0 {g1}",
                     f"R1{loop} p{loop} 0 1e6",
                     f"C1{loop} p{loop} 0 {c1}",
                     f"G2{loop} 0 {loop}_drive p{loop} 0 1e-5",
                     f"R2{loop} {loop}_drive 0 2e6",
                     f"C2{loop} {loop}_drive 0 {0.6 / (2 * math.pi * 1e12)}",
                     f"Rx{loop} {loop}_gate 0 2e6",
                     f"Cx{loop} {loop}_gate 0 {0.4 / (2 * math.pi * 1e12)}",
                     *probe_elements(loop, f"{loop}_gate", f"{loop}_drive")]
    deck = "\n".join(["three known loops", *elements, ".control", "set wr_singlescale", "set wr_vecnames",
                      "op", *probe_control(LOOPS), ".endc", ".end", ""])
    (tmp_path / "known.sp").write_text(deck)
    env = {name: value for name, value in os.environ.items() if name != "SPICE_USERINIT_DIR"}
    result = subprocess.run(["ngspice", "-b", "known.sp"], cwd=tmp_path, env=env,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    for loop, (g1, pole) in KNOWN_LOOPS.items():
        freqs, *readings = read_probe(tmp_path / f"{loop}.dat")
        expected = known_loop_gain(freqs, g1, pole)
        assert np.allclose(tian_gain(*readings), expected, rtol=1e-5), loop

    # the follower's loop has the wrong sign, so only the other two give margins
    margins = read_margins(tmp_path, ("core", "mirror"))
    for loop in ("core", "mirror"):
        g1, pole = KNOWN_LOOPS[loop]
        exact = brentq(lambda f: abs(known_loop_gain(f, g1, pole)) - 1, 1e3, 1e8)
        unity, margin = margins[loop]
        assert unity == pytest.approx(exact, rel=1e-3)
        assert margin == pytest.approx(180 - math.degrees(math.atan(exact / pole) + math.atan(exact / 1e6)), abs=0.05)
    with pytest.raises(LoopError, match="follower.dat: phase 180.0 deg at 1 Hz; the loop is not negative feedback"):
        read_margins(tmp_path)


# bench output

def copy_cases(folder, **names):
    for loop in LOOPS:
        source = CASES / names.get(loop, "loop_two_pole.dat")
        (folder / f"{loop}.dat").write_text(source.read_text())


def test_read_margins_takes_every_loop(tmp_path):
    copy_cases(tmp_path)
    margins = read_margins(tmp_path)
    assert list(margins) == list(LOOPS)
    for unity, margin in margins.values():
        assert margin == pytest.approx(MARGIN, abs=0.02)
        assert unity == pytest.approx(P2, rel=1e-3)


@pytest.mark.parametrize("case, message", [("loop_garbled_number.dat", "not a number"),
                                           ("loop_missing_column.dat", "no column"),
                                           ("loop_below_unity.dat", "start above unity")])
def test_read_margins_fails_on_a_bad_follower(tmp_path, case, message):
    copy_cases(tmp_path, follower=case)
    with pytest.raises(LoopError, match=f"follower.dat.*{message}"):
        read_margins(tmp_path)


def test_read_margins_fails_without_the_follower(tmp_path):
    copy_cases(tmp_path)
    (tmp_path / "follower.dat").unlink()
    with pytest.raises(LoopError, match="follower.dat: cannot read"):
        read_margins(tmp_path)


RUNNING = "idd_ua = 29.5727\nvout_v = 0.366732\n"


def test_bias_of_a_running_sensor():
    assert check_bias("noise\n" + RUNNING, "loop.log") == {"idd_ua": 29.5727, "vout_v": 0.366732}


@pytest.mark.parametrize("text, message", [
    ("idd_ua = 0.0123\nvout_v = 0.002\n", "idd_ua = 0.0123, outside 10 to 100"),
    ("idd_ua = 29.5\nvout_v = 0.002\n", "vout_v = 0.002, outside 0.15 to 0.7"),
    ("idd_ua = 29.5\n", "no vout_v printed"),
    ("idd_ua = nonsense\nvout_v = 0.36\n", "no idd_ua printed"),
    ("", "no idd_ua printed"),
])
def test_bias_of_a_dead_sensor_fails(text, message):
    with pytest.raises(LoopError, match=message):
        check_bias(text, "loop.log")

