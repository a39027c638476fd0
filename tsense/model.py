"""Verilog-A model of the sensor: parameters from block simulations, and its agreement with the transistors."""

import argparse
import json
import math
import re
import subprocess
from pathlib import Path

import numpy as np

from tsense.bench import rail, required
from tsense.deck import DeckError, probes_on
from tsense.fit import COLD_C, HOT_C, MATCH_C, FitError, fit_error
from tsense.wrdata import checked_pair, read_table

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "tsense.va"
TOP = Path("cells/tsense.spice")
MODULE = "tsense_va"
CARD = "tsense_model"

TNOM_C = 27.0
AREA_RATIO = 8
KELVIN = 273.15
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# test current into R1, near its own current
R1_TEST_A = 3e-6

SUPPLY_V = (1.08, 1.32)
LOAD_A = 0.5e-6

# the core may carry this much more or less in monitor mode than the model's own current
CORE_SHIFT = 0.01

# A dead sensor draws under 1 uA and a running one about 20 uA or more, at every corner.
ALIVE_IDD_A = 5e-6

BLOCK_COLUMNS = ("q1_a", "iin_a", "iout_a", "vout_v", "idd_a", "r1_ohm", "rout_ohm")
SUPPLY_COLUMNS = ("vout_v",)
LOAD_COLUMNS = ("vout_v",)
OFF_COLUMNS = ("ioff_a",)
MONITOR_COLUMNS = ("vmon_v", "imon_a", "gmon_s", "q1_a", "idd_a")
COMPARE_COLUMNS = ("v(vout)", "v(vout_model)")


class ModelError(Exception):
    pass


# parameter name: (unit printed, scale to that unit, physical range in SI units)
PARAMETERS = {
    "nf": ("", 1.0, (0.95, 1.10)),
    "tnf": ("ppm_per_k", 1e6, (-1e-3, 1e-3)),
    "r1": ("kohm", 1e-3, (5e3, 50e3)),
    "tcr1": ("ppm_per_k", 1e6, (-5e-3, 5e-3)),
    "tcr2": ("ppm_per_k2", 1e6, (-5e-5, 5e-5)),
    "copy": ("", 1.0, (0.5, 0.8)),
    "tccopy": ("ppm_per_k", 1e6, (-1e-3, 1e-3)),
    "gain": ("", 1.0, (1.8, 2.2)),
    "tcgain": ("ppm_per_k", 1e6, (-1e-3, 1e-3)),
    "rout": ("kohm", 1e-3, (25e3, 250e3)),
    "tcrout": ("ppm_per_k", 1e6, (-5e-3, 5e-3)),
    "tc2rout": ("ppm_per_k2", 1e6, (-5e-5, 5e-5)),
    "vos": ("mv", 1e3, (-0.05, 0.05)),
    "tcvos": ("uv_per_k", 1e6, (-2e-4, 2e-4)),
    "psr": ("mv_per_v", 1e3, (-0.02, 0.02)),
    "ro": ("kohm", 1e-3, (100.0, 100e3)),
    "idd": ("ua", 1e6, (5e-6, 100e-6)),
    "tcidd": ("ppm_per_k", 1e6, (-0.02, 0.02)),
    "vnom": ("v", 1.0, (1.0, 1.4)),
    "vthm": ("mv", 1e3, (0.1, 0.7)),
    "tcvthm": ("uv_per_k", 1e6, (-3e-3, -1e-4)),
    "tc2vthm": ("uv_per_k2", 1e6, (-5e-6, 5e-6)),
    "nm": ("", 1.0, (1.0, 2.0)),
    "psrm": ("mv_per_v", 1e3, (-0.05, 0.05)),
    "rom": ("kohm", 1e-3, (1e3, 100e3)),
    "iddm": ("ua", 1e6, (5e-6, 100e-6)),
    "tciddm": ("ppm_per_k", 1e6, (-0.02, 0.02)),
    "ioff": ("ua", 1e6, (1e-13, 1e-6)),
    "tcioff": ("ppm_per_k", 1e6, (0.0, 0.2)),
    "roff": ("kohm", 1e-3, (100.0, 1e6)),
}


def thermal_voltage(temps_c):
    return BOLTZMANN * (np.asarray(temps_c, dtype=float) + KELVIN) / CHARGE


# fitting

def line(temps_c, values, name):
    """Value at TNOM_C and slope per K of a least-squares line."""
    delta = np.asarray(temps_c, dtype=float) - TNOM_C
    values = np.asarray(values, dtype=float)
    if delta.size < 3 or np.ptp(delta) <= 0:
        raise ModelError(f"{name}: the sweep needs three or more temperatures")
    slope, value = np.polyfit(delta, values, 1)
    return float(value), float(slope)


def relative_line(temps_c, values, name):
    """Value at TNOM_C and relative slope per K, for a quantity that is never near zero."""
    value, slope = line(temps_c, values, name)
    if not value > 0:
        raise ModelError(f"{name} is {value:g} at {TNOM_C:g} degC; it must be positive")
    return value, slope / value


def exponential(temps_c, values, name):
    """Value at TNOM_C and log slope per K of a least-squares exponential."""
    values = np.asarray(values, dtype=float)
    if np.any(values <= 0):
        raise ModelError(f"{name} is zero or reversed; the sensor does not power down")
    log_value, slope = line(temps_c, np.log(values), name)
    return math.exp(log_value), slope


def quadratic(temps_c, values, name):
    """Value at TNOM_C with its first and second order coefficients per K."""
    delta = np.asarray(temps_c, dtype=float) - TNOM_C
    if delta.size < 4 or np.ptp(delta) <= 0:
        raise ModelError(f"{name}: a quadratic needs four or more temperatures")
    second, first, value = np.polyfit(delta, np.asarray(values, dtype=float), 2)
    return float(value), float(first), float(second)


def resistor(temps_c, ohms, name):
    """R at TNOM_C with its first and second order temperature coefficients."""
    value, first, second = quadratic(temps_c, ohms, name)
    if not value > 0:
        raise ModelError(f"{name} is {value:g} ohm at {TNOM_C:g} degC")
    return value, first / value, second / value


def fit_parameters(blocks, supply, load, off, monitor, vdd):
    """Model parameters from the block sweeps.

    blocks holds arrays over temperature (temp and BLOCK_COLUMNS), supply the output
    against the supply at the corner's temperature (vdd, vout_v), load the output
    against a test current pushed into it (current, vout_v). off holds the same with
    en low: the supply current over temperature (temp, ioff_a) and the output against
    a test current (current, vout_v). monitor holds the runs with pm high, as
    fit_monitor reads them.
    """
    temps = np.asarray(blocks["temp"], dtype=float)
    check_running(temps, blocks["idd_a"], "temperature mode")
    q1 = np.asarray(blocks["q1_a"], dtype=float)
    iin = np.asarray(blocks["iin_a"], dtype=float)
    iout = np.asarray(blocks["iout_a"], dtype=float)
    if np.any(q1 <= 0) or np.any(iin <= 0) or np.any(iout <= 0):
        raise ModelError("a block current is zero or reversed")

    params = {}
    params["r1"], params["tcr1"], params["tcr2"] = resistor(temps, blocks["r1_ohm"], "R1")
    rscale = 1 + params["tcr1"] * (temps - TNOM_C) + params["tcr2"] * (temps - TNOM_C) ** 2
    # Rout from the output stage itself, because its short units give it a coefficient of its own
    params["rout"], params["tcrout"], params["tc2rout"] = resistor(temps, blocks["rout_ohm"], "Rout")
    routscale = 1 + params["tcrout"] * (temps - TNOM_C) + params["tc2rout"] * (temps - TNOM_C) ** 2

    # core: the ideality that makes Q1's current equal delta-VBE over R1
    r1 = params["r1"] * rscale
    ideality = q1 * r1 / (thermal_voltage(temps) * math.log(AREA_RATIO))
    params["nf"], params["tnf"] = relative_line(temps, ideality, "ideality")

    params["copy"], params["tccopy"] = relative_line(temps, iin / q1, "copy ratio")
    params["gain"], params["tcgain"] = relative_line(temps, iout / iin, "mirror gain")

    # follower offset over Rout's own drop
    offset = np.asarray(blocks["vout_v"], dtype=float) - iout * params["rout"] * routscale
    params["vos"], params["tcvos"] = line(temps, offset, "follower offset")

    params["idd"], params["tcidd"] = relative_line(temps, blocks["idd_a"], "supply current")

    params["psr"] = slope_of(supply["vdd"], supply["vout_v"], "supply sweep")
    params["ro"] = slope_of(load["current"], load["vout_v"], "load sweep")
    params["vnom"] = float(vdd)

    # power-down: an exponential off current and a pull-down on vout
    params["ioff"], params["tcioff"] = exponential(off["temp"], off["ioff_a"], "off current")
    params["roff"] = slope_of(off["current"], off["vout_v"], "load sweep with en low")

    params.update(fit_monitor(params, monitor))
    return params


def check_running(temps, idd, mode):
    idd = np.asarray(idd, dtype=float)
    least = int(np.argmin(idd))
    if not idd[least] >= ALIVE_IDD_A:
        raise ModelError(f"the sensor is not running in {mode}: its supply current is {idd[least] * 1e6:.4g} uA "
                         f"at {temps[least]:g} degC, below {ALIVE_IDD_A * 1e6:g} uA")


def fit_monitor(core, monitor):
    """Monitor parameters from the runs with pm high, over the core's fitted parameters.

    monitor holds arrays over temperature (temp and MONITOR_COLUMNS), the reading
    against the supply (vdd, supply_v) and against a test current (current, load_v).
    MNm's slope factor comes from its own current over its conductance at TNOM_C, and
    the threshold's quadratic in temperature takes what the subthreshold term leaves.
    """
    temps = np.asarray(monitor["temp"], dtype=float)
    check_running(temps, monitor["idd_a"], "monitor mode")
    imon = np.asarray(monitor["imon_a"], dtype=float)
    gmon = np.asarray(monitor["gmon_s"], dtype=float)
    if np.any(imon <= 0) or np.any(gmon <= 0):
        raise ModelError("the monitor current or its conductance is zero or reversed; the monitor is not running")

    # the core keeps its current when pm rises
    shift = np.asarray(monitor["q1_a"], dtype=float) / model_iptat(core, temps) - 1
    worst = int(np.argmax(np.abs(shift)))
    if not abs(shift[worst]) <= CORE_SHIFT:
        raise ModelError(f"the core's current in monitor mode is {shift[worst] * 100:+.3g} % from the model's "
                         f"at {temps[worst]:g} degC; the core does not run as in temperature mode")

    params = {}
    params["nm"], _ = line(temps, imon / (gmon * thermal_voltage(temps)), "monitor slope factor")

    # threshold: what is left of the reading after the subthreshold term
    ratio = model_iptat(core, temps) / model_iptat(core, TNOM_C)
    threshold = np.asarray(monitor["vmon_v"], dtype=float) - params["nm"] * thermal_voltage(temps) * np.log(ratio)
    params["vthm"], params["tcvthm"], params["tc2vthm"] = quadratic(temps, threshold, "monitor threshold")

    params["psrm"] = slope_of(monitor["vdd"], monitor["supply_v"], "supply sweep in monitor mode")
    params["rom"] = slope_of(monitor["current"], monitor["load_v"], "load sweep in monitor mode")
    params["iddm"], params["tciddm"] = relative_line(temps, monitor["idd_a"], "supply current in monitor mode")
    return params


def slope_of(x, y, name):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size < 3 or np.ptp(x) <= 0:
        raise ModelError(f"{name}: needs three or more distinct points")
    return float(np.polyfit(x, y, 1)[0])


def check_ranges(params):
    for name, (_, _, (low, high)) in PARAMETERS.items():
        if name not in params:
            raise ModelError(f"parameter {name} was not taken")
        value = params[name]
        if not (math.isfinite(value) and low <= value <= high):
            raise ModelError(f"{name} = {value:g} lies outside its physical range {low:g} to {high:g}")


def model_iptat(params, temps_c):
    """The model's core current, delta-VBE over R1."""
    delta = np.asarray(temps_c, dtype=float) - TNOM_C
    rscale = 1 + params["tcr1"] * delta + params["tcr2"] * delta ** 2
    dvbe = params["nf"] * (1 + params["tnf"] * delta) * thermal_voltage(temps_c) * math.log(AREA_RATIO)
    return dvbe / (params["r1"] * rscale)


def model_vout(params, temps_c, vdd=None):
    """The model's open-circuit output in temperature mode, as model/tsense.va computes it."""
    delta = np.asarray(temps_c, dtype=float) - TNOM_C
    vdd = params["vnom"] if vdd is None else vdd
    routscale = 1 + params["tcrout"] * delta + params["tc2rout"] * delta ** 2
    iout = (model_iptat(params, temps_c) * params["copy"] * (1 + params["tccopy"] * delta)
            * params["gain"] * (1 + params["tcgain"] * delta))
    return (iout * params["rout"] * routscale + params["vos"] + params["tcvos"] * delta
            + params["psr"] * (vdd - params["vnom"]))


def model_vmon(params, temps_c, vdd=None):
    """The model's open-circuit output in monitor mode, as model/tsense.va computes it."""
    delta = np.asarray(temps_c, dtype=float) - TNOM_C
    vdd = params["vnom"] if vdd is None else vdd
    ratio = model_iptat(params, temps_c) / model_iptat(params, TNOM_C)
    return (params["vthm"] + params["tcvthm"] * delta + params["tc2vthm"] * delta ** 2
            + params["nm"] * thermal_voltage(temps_c) * np.log(ratio) + params["psrm"] * (vdd - params["vnom"]))


def model_idd(params, temps_c, enabled=True, monitor=False):
    """The model's supply current with en high or low, and pm high or low."""
    delta = np.asarray(temps_c, dtype=float) - TNOM_C
    if not enabled:
        return params["ioff"] * np.exp(params["tcioff"] * delta)
    if monitor:
        return params["iddm"] * (1 + params["tciddm"] * delta)
    return params["idd"] * (1 + params["tcidd"] * delta)


def agreement(temps, transistors, model):
    """Worst magnitude of model minus transistors, in degC through the transistors' slope."""
    _, slope, _ = fit_error(temps, transistors)
    difference = np.asarray(model, dtype=float) - np.asarray(transistors, dtype=float)
    if difference.shape != np.shape(temps):
        raise ModelError("the model and the transistors have different sweeps")
    return float(np.max(np.abs(difference)) / slope), slope


def monitor_agreement(temps, transistors, model):
    """Worst magnitude of model minus transistors in monitor mode, in mV, over a sweep from COLD_C to HOT_C."""
    temps, transistors = checked_pair(temps, transistors, ("temperatures", "transistor readings"), 3,
                                      "the monitor comparison", ModelError)
    _, model = checked_pair(temps, model, ("temperatures", "model readings"), 3, "the monitor comparison",
                            ModelError)
    for end in (COLD_C, HOT_C):
        if not np.any(np.abs(temps - end) <= MATCH_C):
            raise ModelError(f"the monitor sweep has no point at {end:g} degC")
    return float(np.max(np.abs(model - transistors))) * 1e3


# decks

def model_card(params):
    values = " ".join(f"{name}={params[name]:.10g}" for name in PARAMETERS)
    return f".model {CARD} {MODULE} area_ratio={AREA_RATIO} tnom={TNOM_C:g} {values}"


def deck(title, circuit, control):
    """A batch deck: title line, circuit, and a control section that writes tables with their names."""
    return "\n".join([f"* {title}", *circuit, "", ".control", "set wr_singlescale", "set wr_vecnames",
                      *control, ".endc", ".end", ""])


def blocks_deck(header, netlist):
    mnm = "@n.xmon.xmnm.nsg13_lv_nmos"
    return deck("model parameters from the blocks", [
        f".include {header}",
        f".include {netlist}",
        "",
        *rail(enable=False),
        "",
        "* en from the rail's source through 1 kOhm. Ven is 0 V until the power-down runs,",
        "* which set it to the rail's voltage to take en to 0 V.",
        "Ven vsup ensrc dc 0",
        "Ren ensrc en 1k",
        "",
        "* pm from its own source through 1 kOhm, low until the monitor runs",
        "Vpm pmsrc 0 dc 0",
        "Rpm pmsrc pm 1k",
        "",
        "* the blocks wired as the top wires them, with an ammeter at each boundary",
        "Xpd vdd 0 en enb vdds vg vbn iptat vout powerdown",
        "Xcore vdds 0 vg vk va vb vbn iptat ptat_core",
        "Xota vdds 0 vb va vg vbn ota",
        "Xstart vdds 0 vg vbn enb startup",
        "Vin min iptat 0",
        "Xmirror vdds 0 min mout vg vbn fvf_mirror",
        "Vout mout sin 0",
        "Xout vdds 0 sin vt vg vbn enb out_stage",
        "Xmon vdd vdds 0 en pm vg vk vt vout monitor",
        "XCload vout 0 cap_cmim w=36.3u l=36.3u",
        "Iload 0 vout dc 0",
        "",
        "* R1's units on their own",
        f"Ir1 0 r1a dc {R1_TEST_A:g}",
        "XR1a r1a r1b 0 rppd w=1u l=34u",
        "XR1b r1b 0 0 rppd w=1u l=34u",
    ], [
        "save v(vout) v(vsup) i(vsup) i(ven) i(vin) i(vout) v(r1a) v(xout.nr)",
        "save @q.xcore.xq1.qnpn13g2[ic] @q.xcore.xq1.qnpn13g2[ib]",
        f"save {mnm}[ids] {mnm}[gm] {mnm}[gds]",
        "dc temp -20 85 5",
        "let q1_a = @q.xcore.xq1.qnpn13g2[ic] + @q.xcore.xq1.qnpn13g2[ib]",
        "let iin_a = i(vin)",
        "let iout_a = i(vout)",
        "let vout_v = v(vout)",
        "let idd_a = -i(vsup) - i(ven)",
        f"let r1_ohm = v(r1a) / {R1_TEST_A:g}",
        "let rout_ohm = v(xout.nr) / i(vout)",
        f"wrdata blocks.dat {' '.join(BLOCK_COLUMNS)}",
        "",
        "* supply and load at the corner's temperature",
        f"dc vsup {SUPPLY_V[0]} {SUPPLY_V[1]} 0.02",
        "let vout_v = v(vout)",
        "wrdata supply.dat vout_v",
        f"dc iload {-LOAD_A:g} {LOAD_A:g} {LOAD_A / 5:g}",
        "let vout_v = v(vout)",
        "wrdata load.dat vout_v",
        "",
        "* pm high: the reading, MNm's current and conductance over temperature, supply and load",
        "op",
        "let vsup_v = v(vsup)",
        "set supply = $&vsup_v",
        "alter vpm dc = $supply",
        "dc temp -20 85 5",
        "let vmon_v = v(vout)",
        f"let imon_a = {mnm}[ids]",
        f"let gmon_s = {mnm}[gm] + {mnm}[gds]",
        "let q1_a = @q.xcore.xq1.qnpn13g2[ic] + @q.xcore.xq1.qnpn13g2[ib]",
        "let idd_a = -i(vsup) - i(ven)",
        f"wrdata monitor.dat {' '.join(MONITOR_COLUMNS)}",
        f"dc vsup {SUPPLY_V[0]} {SUPPLY_V[1]} 0.02",
        "let vmon_v = v(vout)",
        "wrdata monitor_supply.dat vmon_v",
        f"dc iload {-LOAD_A:g} {LOAD_A:g} {LOAD_A / 5:g}",
        "let vmon_v = v(vout)",
        "wrdata monitor_load.dat vmon_v",
        "",
        "* en low, pm low: supply current over temperature, load at the corner's temperature",
        "* The temperature runs from the hot end down, because at the slow corner a sweep",
        "* that starts at -20 degC with en low does not converge.",
        "alter vpm dc = 0",
        "alter ven dc = $supply",
        "dc temp 85 -20 -5",
        "let ioff_a = -i(vsup) - i(ven)",
        "wrdata off.dat ioff_a",
        f"dc iload {-LOAD_A:g} {LOAD_A:g} {LOAD_A / 5:g}",
        "let vout_v = v(vout)",
        "wrdata off_load.dat vout_v",
    ])


def compare_deck(header, netlist, top, osdi, params):
    return deck("Verilog-A model beside the transistor sensor", [
        f".include {header}",
        f".include {netlist}",
        f".include {top}",
        "",
        "* each on its own rail through the rail's source impedance, en held high from it,",
        "* pm from one source into both through 1 kOhm each, low until the monitor runs",
        *rail(enable=False),
        "Ren vsup en 1k",
        "Vpm pmsrc 0 dc 0",
        "Rpm pmsrc pm 1k",
        "X1 vdd 0 en pm vout tsense",
        "XCload vout 0 cap_cmim w=36.3u l=36.3u",
        "",
        *rail("_model", enable=False),
        "Ren_model vsup_model en_model 1k",
        "Rpm_model pmsrc pm_model 1k",
        f"Nmodel vdd_model 0 en_model pm_model vout_model {CARD}",
        "XCload_model vout_model 0 cap_cmim w=36.3u l=36.3u",
        model_card(params),
    ], [
        f"pre_osdi {osdi}",
        "save v(vout) v(vout_model) v(vsup) i(vsup_model)",
        "dc temp -20 85 5",
        f"wrdata compare.dat {' '.join(COMPARE_COLUMNS)}",
        "let model_idd_ua = -i(vsup_model) * 1e6",
        "meas dc model_idd_27c_ua find model_idd_ua at=27",
        "",
        "* pm high",
        "op",
        "let vsup_v = v(vsup)",
        "alter vpm dc = $&vsup_v",
        "dc temp -20 85 5",
        f"wrdata compare_monitor.dat {' '.join(COMPARE_COLUMNS)}",
        "let model_idd_ua = -i(vsup_model) * 1e6",
        "meas dc model_idd_monitor_27c_ua find model_idd_ua at=27",
    ])


def sweep_deck(osdi, params, start, stop, step):
    return deck("Verilog-A model alone over a wide temperature range, en tied high, pm tied low and high", [
        "Vsup vdd 0 {:g}".format(params["vnom"]),
        f"Nmodel vdd 0 vdd 0 vout {CARD}",
        "Cload vout 0 2p",
        f"Nmonitor vdd 0 vdd vdd vout_monitor {CARD}",
        "Cload_monitor vout_monitor 0 2p",
        model_card(params),
    ], [
        f"pre_osdi {osdi}",
        f"dc temp {start:g} {stop:g} {step:g}",
        "wrdata sweep.dat v(vout)",
        "wrdata sweep_monitor.dat v(vout_monitor)",
    ])


# runs

ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|"
                        r"timestep too small|unable to find definition|unknown model type", re.IGNORECASE | re.MULTILINE)


def ngspice(folder, deck_name, text):
    folder = Path(folder)
    (folder / deck_name).write_text(text)
    log = folder / Path(deck_name).with_suffix(".log").name
    result = subprocess.run(["ngspice", "-b", "-o", log.name, deck_name], cwd=folder,
                            capture_output=True, text=True)
    output = log.read_text() if log.exists() else ""
    errors = [match.group(0).strip() for match in ERROR_LINE.finditer(output)]
    if result.returncode != 0 or errors:
        detail = "; ".join(errors[:3]) or result.stderr.strip()[-300:]
        raise ModelError(f"ngspice failed on {deck_name} (exit {result.returncode}): {detail}; see {log}")
    return output


def compile_model(folder, source=SOURCE):
    folder = Path(folder).resolve()
    target = folder / "tsense.osdi"
    target.unlink(missing_ok=True)
    try:
        result = subprocess.run(["openvaf", str(source), "-o", str(target)], cwd=folder,
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise ModelError("openvaf is not installed") from None
    if result.returncode != 0 or not target.is_file():
        raise ModelError(f"openvaf failed on {source}: {(result.stderr or result.stdout).strip()[-400:]}")
    return target


def read_blocks(folder, vdd):
    folder = Path(folder)
    temps, *columns = read_table(folder / "blocks.dat", "temp", BLOCK_COLUMNS, ModelError)
    blocks = {"temp": temps, **dict(zip(BLOCK_COLUMNS, columns))}
    volts, vout = read_table(folder / "supply.dat", "v-sweep", SUPPLY_COLUMNS, ModelError)
    current, load = read_table(folder / "load.dat", "i-sweep", LOAD_COLUMNS, ModelError)
    off_temps, ioff = read_table(folder / "off.dat", "temp", OFF_COLUMNS, ModelError)
    off_current, off_load = read_table(folder / "off_load.dat", "i-sweep", LOAD_COLUMNS, ModelError)
    off = {"temp": off_temps, "ioff_a": ioff, "current": off_current, "vout_v": off_load}

    monitor_temps, *columns = read_table(folder / "monitor.dat", "temp", MONITOR_COLUMNS, ModelError)
    monitor = {"temp": monitor_temps, **dict(zip(MONITOR_COLUMNS, columns))}
    monitor["vdd"], monitor["supply_v"] = read_table(folder / "monitor_supply.dat", "v-sweep", ["vmon_v"], ModelError)
    monitor["current"], monitor["load_v"] = read_table(folder / "monitor_load.dat", "i-sweep", ["vmon_v"],
                                                       ModelError)
    return fit_parameters(blocks, {"vdd": volts, "vout_v": vout}, {"current": current, "vout_v": load}, off,
                          monitor, vdd)


def read_compare(folder, name="compare.dat"):
    temps, transistors, model = read_table(Path(folder) / name, "temp", COMPARE_COLUMNS, ModelError)
    return temps, transistors, model


def printed(log, name):
    found = re.search(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
    if not found:
        raise ModelError(f"the compare run printed no {name}")
    try:
        return float(found.group(1))
    except ValueError:
        raise ModelError(f"the compare run printed {name} = {found.group(1)}") from None


def run_bench(folder, header, netlist, vdd, top=TOP):
    folder = Path(folder)
    for name in ("blocks.dat", "supply.dat", "load.dat", "off.dat", "off_load.dat", "monitor.dat",
                 "monitor_supply.dat", "monitor_load.dat", "compare.dat", "compare_monitor.dat",
                 "model_params.json"):
        (folder / name).unlink(missing_ok=True)

    try:
        blocks = probes_on(blocks_deck(header, Path(netlist).resolve()), Path(netlist).read_text())
    except DeckError as error:
        raise ModelError(f"blocks deck: {error}") from None
    ngspice(folder, "blocks.sp", blocks)
    params = read_blocks(folder, vdd)
    check_ranges(params)
    (folder / "model_params.json").write_text(json.dumps(params, indent=1) + "\n")

    osdi = compile_model(folder)
    log = ngspice(folder, "compare.sp", compare_deck(header, Path(netlist).resolve(), Path(top).resolve(),
                                                     osdi.resolve(), params))
    temps, transistors, model = read_compare(folder)
    error, slope = agreement(temps, transistors, model)
    model_fit, _, _ = fit_error(temps, model)
    transistor_fit, _, _ = fit_error(temps, transistors)
    monitor_error = monitor_agreement(*read_compare(folder, "compare_monitor.dat"))
    return {"error_c": error, "monitor_error_mv": monitor_error, "slope_mv_per_c": slope * 1e3,
            "model_fit_error_c": model_fit, "transistor_fit_error_c": transistor_fit,
            "model_idd_27c_ua": printed(log, "model_idd_27c_ua"),
            "model_idd_monitor_27c_ua": printed(log, "model_idd_monitor_27c_ua")}, params


def sweep(corner_folder, out_folder, start=-40.0, stop=125.0, step=0.5):
    """The model alone from start to stop at one corner, with that corner's parameters.

    It returns the temperatures and the output with pm low and with pm high.
    """
    corner_folder = Path(corner_folder)
    try:
        params = json.loads((corner_folder / "model_params.json").read_text())
    except (OSError, ValueError) as error:
        raise ModelError(f"{corner_folder}: no readable model_params.json ({error})") from None
    check_ranges(params)
    out_folder = Path(out_folder)
    out_folder.mkdir(parents=True, exist_ok=True)
    osdi = compile_model(out_folder)
    ngspice(out_folder, "sweep.sp", sweep_deck(osdi.resolve(), params, start, stop, step))
    temps, volts = read_table(out_folder / "sweep.dat", "temp", ["v(vout)"], ModelError)
    monitor_temps, monitor = read_table(out_folder / "sweep_monitor.dat", "temp", ["v(vout_monitor)"], ModelError)
    if not np.array_equal(temps, monitor_temps):
        raise ModelError(f"{out_folder}: the two sweeps have different temperatures")
    return temps, volts, monitor


# command line

def print_parameters(params):
    for name, (unit, scale, _) in PARAMETERS.items():
        label = f"{name}_{unit}" if unit else name
        print(f"{label} = {params[name] * scale:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tsense.model",
                                     description="Verilog-A model of the sensor against the transistors.")
    commands = parser.add_subparsers(dest="command")
    wide = commands.add_parser("sweep", help="the model alone over a wide range, from a bench's parameters")
    wide.add_argument("corners", nargs="+", help="run folders of the model bench, one a corner")
    wide.add_argument("--out", default="build/model", help="output folder, default build/model")
    wide.add_argument("--start", type=float, default=-40.0)
    wide.add_argument("--stop", type=float, default=125.0)
    wide.add_argument("--step", type=float, default=0.5)
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "sweep":
            for corner in arguments.corners:
                name = Path(corner).name
                temps, volts, monitor = sweep(corner, Path(arguments.out) / name,
                                              arguments.start, arguments.stop, arguments.step)
                _, slope, errors = fit_error(temps, volts)
                inside = (temps >= COLD_C - MATCH_C) & (temps <= HOT_C + MATCH_C)
                print(f"{name}: {temps.size} points from {temps[0]:g} to {temps[-1]:g} degC, "
                      f"slope {slope * 1e3:.4g} mV/degC, fitted at -20 and 85 degC; worst error "
                      f"{np.max(np.abs(errors[inside])):.4g} degC from -20 to 85 degC, "
                      f"{np.max(np.abs(errors)):.4g} degC from {temps[0]:g} to {temps[-1]:g} degC; "
                      f"monitor reading {monitor[0] * 1e3:.4g} to {monitor[-1] * 1e3:.4g} mV")
            return

        folder = required("SIGNOFF_DIR", ModelError)
        header = required("SIGNOFF_HEADER", ModelError)
        netlist = required("SIGNOFF_NETLIST", ModelError)
        vdd = float(required("SIGNOFF_VDD", ModelError))
        figures, params = run_bench(folder, header, netlist, vdd)
    except (ModelError, FitError, OSError, ValueError) as error:
        raise SystemExit(f"tsense.model: {error}")

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print_parameters(params)


if __name__ == "__main__":
    main()
