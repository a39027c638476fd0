"""Two-point fit of the temperature sweep."""

import argparse
import os

import numpy as np

from tsense.bench import in_run_folder
from tsense.wrdata import checked_pair, read_table

COLD_C = -20.0
HOT_C = 85.0
ROOM_C = 27.0
MATCH_C = 1e-6
DEFAULT_NAME = "tempsweep.dat"


class FitError(Exception):
    pass


def read_sweep(path, column="v(vout)"):
    return tuple(read_table(path, "temp", [column], FitError))


def point_at(temps, target):
    hits = np.flatnonzero(np.abs(temps - target) <= MATCH_C)
    if hits.size == 0:
        raise FitError(f"the sweep has no point at {target:g} degC")
    return hits[0]


def fit_error(temps, volts):
    temps, volts = checked_pair(temps, volts, ("temperatures", "voltages"), 3, "the fit", FitError)
    if np.any(np.diff(np.sort(temps)) <= MATCH_C):
        raise FitError("the sweep repeats a temperature")

    cold = point_at(temps, COLD_C)
    hot = point_at(temps, HOT_C)
    slope = (volts[hot] - volts[cold]) / (temps[hot] - temps[cold])
    if not slope > 0:
        raise FitError(f"slope {slope * 1e3:g} mV/degC; the output must rise with temperature")

    line = volts[cold] + slope * (temps - temps[cold])
    errors = (volts - line) / slope
    return float(np.max(np.abs(errors))), float(slope), errors


def vout_at(temps, volts, temp):
    order = np.argsort(temps)
    return float(np.interp(temp, np.asarray(temps)[order], np.asarray(volts)[order]))


def sweep_path(argument):
    folder = os.environ.get("SIGNOFF_DIR")
    if argument is None and not folder:
        raise FitError(f"no sweep file given and SIGNOFF_DIR is not set to find {DEFAULT_NAME}")
    return in_run_folder(argument or DEFAULT_NAME)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tsense.fit",
                                     description="Two-point fit error of a temperature sweep.")
    parser.add_argument("file", nargs="?", help=f"sweep data, default {DEFAULT_NAME} in SIGNOFF_DIR")
    parser.add_argument("--column", default="v(vout)", help="output vector, default v(vout)")
    arguments = parser.parse_args(argv)

    try:
        path = sweep_path(arguments.file)
        temps, volts = read_sweep(path, arguments.column)
    except FitError as error:
        raise SystemExit(f"tsense.fit: {error}")

    try:
        worst, slope, _ = fit_error(temps, volts)
    except FitError as error:
        raise SystemExit(f"tsense.fit: {path}: {error}")
    vout_room = vout_at(temps, volts, ROOM_C)

    print(f"fit_error_c = {worst:.6g}")
    print(f"slope_mv_per_c = {slope * 1e3:.6g}")
    print(f"vout_27c_v = {vout_room:.6g}")


if __name__ == "__main__":
    main()
