"""Process index from the monitor reading at the calibrated temperature, and the corner curves behind it."""

import argparse
import importlib.util
import json
import math
import shlex
from pathlib import Path

import numpy as np

from tsense.bench import in_run_folder
from tsense.fit import COLD_C, HOT_C, MATCH_C, FitError, fit_error, point_at
from tsense.wrdata import read_printed, read_table

COEFFICIENTS_FILE = Path(__file__).resolve().with_name("monitor_coefficients.py")
REFERENCE_C = 27.0
# the sensor's accuracy, so the calibrated reading spans -22 to 87 degC
ACCURACY_C = 2.0
LOWEST_C = COLD_C - ACCURACY_C
HIGHEST_C = HOT_C + ACCURACY_C
# corner spreads either side of tt that a working monitor can read
PHYSICAL_SPREADS = 3.0
CORNERS = ("ss", "tt", "ff")
# Each curve comes from the sign-off corner below at 1.2 V. The corners slow and fast also
# put the resistors, capacitors and HBT at wcs and bcs, so ss and ff carry the passives' spread too.
SIGNOFF_CORNERS = {"ss": "slow", "tt": "tt", "ff": "fast"}
OP_NAMES = ("vout_t", "vout_m")
LEAST_POINTS = 5


class MonitorError(Exception):
    pass


# corner curves

def curve(coefficients, temp_c):
    constant, linear, square = coefficients
    offset = np.asarray(temp_c, dtype=float) - REFERENCE_C
    return constant + linear * offset + square * offset * offset


def check_coefficients(coefficients, source="the coefficient set"):
    """The three corner curves as tuples of floats, each falling with temperature, ss above tt above ff."""
    try:
        names = set(coefficients)
    except TypeError:
        raise MonitorError(f"{source}: expected a mapping of ss, tt and ff to three numbers") from None
    missing = [corner for corner in CORNERS if corner not in names]
    if missing:
        raise MonitorError(f"{source}: no {', '.join(missing)} curve")
    unknown = sorted(map(str, names - set(CORNERS)))
    if unknown:
        raise MonitorError(f"{source}: unknown corner {unknown[0]!r}")

    checked = {}
    for corner in CORNERS:
        values = coefficients[corner]
        try:
            values = tuple(float(value) for value in values)
        except (TypeError, ValueError):
            raise MonitorError(f"{source}: the {corner} curve {values!r} is not three numbers") from None
        if len(values) != 3 or not all(math.isfinite(value) for value in values):
            raise MonitorError(f"{source}: the {corner} curve {values!r} is not three finite numbers")
        checked[corner] = values

    # The slope is linear in temperature, so its two ends settle its sign.
    ends = np.array([LOWEST_C, HIGHEST_C]) - REFERENCE_C
    for corner, (_, linear, square) in checked.items():
        slopes = linear + 2 * square * ends
        if not np.all(slopes < 0):
            raise MonitorError(f"{source}: the {corner} curve does not fall with temperature "
                               f"from {LOWEST_C:g} to {HIGHEST_C:g} degC")

    grid = np.linspace(LOWEST_C, HIGHEST_C, 1091)
    for upper, lower in (("ss", "tt"), ("tt", "ff")):
        gap = curve(checked[upper], grid) - curve(checked[lower], grid)
        if not np.all(gap > 0):
            where = grid[int(np.argmin(gap))]
            raise MonitorError(f"{source}: the {upper} curve does not lie above the {lower} curve "
                               f"at {where:.4g} degC")
    return checked


def load_coefficients(path=COEFFICIENTS_FILE):
    """COEFFICIENTS of a generated module, checked."""
    path = Path(path)
    if not path.is_file():
        raise MonitorError(f"{path}: no coefficients; make monitor-coefficients writes them")
    try:
        spec = importlib.util.spec_from_file_location("monitor_coefficients", path)
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
    except Exception as error:
        raise MonitorError(f"{path}: cannot load the coefficients ({type(error).__name__}: {error})") from None
    if not hasattr(module, "COEFFICIENTS"):
        raise MonitorError(f"{path}: no COEFFICIENTS")
    return check_coefficients(module.COEFFICIENTS, path)


# index

def reading_range(temp_c, coefficients):
    """Lowest and highest monitor voltage that a working monitor can give at temp_c."""
    typical, slow, fast = (float(curve(coefficients[corner], temp_c)) for corner in ("tt", "ss", "ff"))
    return typical - PHYSICAL_SPREADS * (typical - fast), typical + PHYSICAL_SPREADS * (slow - typical)


def process_index(temp_c, monitor_v, coefficients=None):
    """-1 on the ss curve, 0 on tt, +1 on ff, linear in the reading between tt and each of them."""
    try:
        temp_c = float(temp_c)
        monitor_v = float(monitor_v)
    except (TypeError, ValueError):
        raise MonitorError(f"temperature {temp_c!r} and reading {monitor_v!r} must be numbers") from None
    if not (math.isfinite(temp_c) and math.isfinite(monitor_v)):
        raise MonitorError(f"temperature {temp_c} degC and reading {monitor_v} V must be finite")
    if not LOWEST_C <= temp_c <= HIGHEST_C:
        raise MonitorError(f"temperature {temp_c:.4g} degC is outside {LOWEST_C:g} to {HIGHEST_C:g} degC, "
                           "the range a calibrated reading can give")

    coefficients = load_coefficients() if coefficients is None else check_coefficients(coefficients)
    typical, slow, fast = (float(curve(coefficients[corner], temp_c)) for corner in ("tt", "ss", "ff"))
    if monitor_v >= typical:
        index = (typical - monitor_v) / (slow - typical)
    else:
        index = (typical - monitor_v) / (typical - fast)

    if abs(index) > PHYSICAL_SPREADS:
        lowest, highest = reading_range(temp_c, coefficients)
        raise MonitorError(f"reading {monitor_v:.6g} V at {temp_c:.4g} degC is outside the monitor's physical "
                           f"range there, {lowest:.6g} to {highest:.6g} V")
    return index


# post step of the monitor bench

def read_op(path):
    return read_printed(path, OP_NAMES, MonitorError, "operating point")


def calibrated_temperature(temps, volts, vout):
    """Temperature of vout through the line the firmware draws through the sweep at -20 and 85 degC."""
    try:
        _, slope, _ = fit_error(temps, volts)
        cold = point_at(temps, COLD_C)
    except FitError as error:
        raise MonitorError(f"temperature sweep: {error}") from None
    return COLD_C + (vout - volts[cold]) / slope


def reading(sweep_path, op_path, coefficients_path=COEFFICIENTS_FILE):
    temps, volts = read_table(sweep_path, "temp", ["v(vout)"], MonitorError)
    op = read_op(op_path)
    coefficients = load_coefficients(coefficients_path)

    temp_c = calibrated_temperature(temps, volts, op["vout_t"])
    index = process_index(temp_c, op["vout_m"], coefficients)
    return {"calibrated_c": temp_c, "monitor_v": op["vout_m"], "index": index, "index_magnitude": abs(index)}


# coefficients from the monitor-mode sweeps

def read_monitor_sweep(path, corner):
    temps, volts = read_table(path, "temp", ["v(vout)"], MonitorError)
    if temps.size < LEAST_POINTS:
        raise MonitorError(f"{path}: {temps.size} points; the {corner} fit needs at least {LEAST_POINTS}")
    order = np.argsort(temps)
    temps, volts = temps[order], volts[order]
    if np.any(np.diff(temps) <= MATCH_C):
        raise MonitorError(f"{path}: the sweep repeats a temperature")
    if temps[0] > COLD_C + MATCH_C or temps[-1] < HOT_C - MATCH_C:
        raise MonitorError(f"{path}: the sweep spans {temps[0]:g} to {temps[-1]:g} degC, "
                           f"short of {COLD_C:g} to {HOT_C:g} degC")
    rising = np.flatnonzero(np.diff(volts) >= 0)
    if rising.size:
        at = temps[rising[0] + 1]
        raise MonitorError(f"{path}: the {corner} monitor voltage does not fall with temperature at {at:g} degC")
    return temps, volts


def fit_corners(sweeps):
    """Quadratic in (T - 27 degC) of each corner's sweep, with its worst residual in V."""
    temps = {corner: sweeps[corner][0] for corner in CORNERS}
    for corner in ("ss", "ff"):
        if temps[corner].shape != temps["tt"].shape or np.any(np.abs(temps[corner] - temps["tt"]) > MATCH_C):
            raise MonitorError(f"the {corner} and tt sweeps are not on the same temperatures")
    for upper, lower in (("ss", "tt"), ("tt", "ff")):
        high, low = sweeps[upper][1], sweeps[lower][1]
        below = np.flatnonzero(high <= low)
        if below.size:
            first = below[0]
            raise MonitorError(f"at {temps['tt'][first]:g} degC the {upper} sweep ({high[first]:.6g} V) "
                               f"does not lie above the {lower} sweep ({low[first]:.6g} V)")

    fitted = {}
    for corner in CORNERS:
        corner_temps, volts = sweeps[corner]
        square, linear, constant = np.polyfit(corner_temps - REFERENCE_C, volts, 2)
        coefficients = (float(constant), float(linear), float(square))
        residual = float(np.max(np.abs(curve(coefficients, corner_temps) - volts)))
        fitted[corner] = (coefficients, residual)
    return fitted


def module_text(fitted, run, command):
    shown = " \\\n#     ".join(command)
    lines = ["# Generated by make monitor-coefficients, which runs",
             f"#   {shown}",
             f"# on the run: {run}. Do not edit.",
             '"""Monitor voltage against temperature at the three process corners, at 1.2 V."""',
             "",
             f"RUN = {json.dumps(run)}",
             "",
             "# Each curve is v(vout) in V = c0 + c1 (T - 27) + c2 (T - 27)**2, with T in degC, fitted to the",
             "# monitor bench's sweep from -20 to 85 degC at the sign-off corner given beside it. The slow and",
             "# fast corners also put the resistors, capacitors and HBT at wcs and bcs.",
             "COEFFICIENTS = {"]
    for corner in CORNERS:
        coefficients, residual = fitted[corner]
        values = ", ".join(repr(value) for value in coefficients)
        lines.append(f'    "{corner}": ({values}),  # {SIGNOFF_CORNERS[corner]}, '
                     f"worst residual {residual * 1e3:.3g} mV")
    lines.append("}")
    return "\n".join(lines) + "\n"


def write_coefficients(paths, out, run, command):
    if not run.strip() or "\n" in run:
        raise MonitorError(f"the run name {run!r} must be one line of text")
    sweeps = {corner: read_monitor_sweep(paths[corner], corner) for corner in CORNERS}
    fitted = fit_corners(sweeps)
    check_coefficients({corner: fitted[corner][0] for corner in CORNERS}, "the fitted curves")
    out = Path(out)
    try:
        out.write_text(module_text(fitted, run, command))
    except OSError as error:
        raise MonitorError(f"{out}: cannot write the coefficients ({error.strerror or error})") from None
    return fitted


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tsense.monitor",
                                     description="Process index of the monitor reading, and its corner curves.")
    commands = parser.add_subparsers(dest="command", required=True)
    post = commands.add_parser("reading", help="the monitor bench's post step")
    post.add_argument("sweep", help="temperature-mode sweep, in SIGNOFF_DIR if set")
    post.add_argument("op", help="vout_t and vout_m lines, in SIGNOFF_DIR if set")
    post.add_argument("--coefficients", default=COEFFICIENTS_FILE, help="generated coefficient module")
    generate = commands.add_parser("coefficients", help="fit the corner curves and write their module")
    for corner in CORNERS:
        generate.add_argument(f"--{corner}", required=True,
                              help=f"monitor_sweep.dat of the {SIGNOFF_CORNERS[corner]} corner at 1.2 V")
    generate.add_argument("--run", required=True, help="the run the sweeps come from, written into the module")
    generate.add_argument("--out", default=COEFFICIENTS_FILE, help="module to write")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "reading":
            figures = reading(in_run_folder(arguments.sweep), in_run_folder(arguments.op), arguments.coefficients)
        else:
            paths = {corner: getattr(arguments, corner) for corner in CORNERS}
            command = ["python3 -m tsense.monitor coefficients"]
            command += [shlex.join([f"--{corner}", str(paths[corner])]) for corner in CORNERS]
            command.append(shlex.join(["--out", str(arguments.out)]))
            fitted = write_coefficients(paths, arguments.out, arguments.run, command)
    except MonitorError as error:
        raise SystemExit(f"tsense.monitor: {error}")

    if arguments.command == "reading":
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        return
    for corner in CORNERS:
        print(f"{corner}_residual_mv = {fitted[corner][1] * 1e3:.4g}")
    print(f"wrote {arguments.out}")


if __name__ == "__main__":
    main()
