"""Settling time of the sensor output after the supply ramps up, en rises or pm changes."""

import argparse
from collections.abc import Callable
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tsense.bench import in_run_folder
from tsense.wrdata import read_printed, read_table

BAND_C = 0.1
SUPPLY_TOLERANCE_V = 1e-6
# en rings by a few mV after its edge, so the edge ends once en is within 1% of its level
EDGE_TOLERANCE = 0.01
# Half the 1.0 V rail of the stretch row. A smaller swing on pm is not a logic edge, and
# the solver's residue on a pm held still must not read as one.
PM_SWING_V = 0.5
DEFAULT_REFERENCE = "startup_op.txt"
REFERENCE_NAMES = ("target_v", "slope_v_per_c")


class SettlingError(Exception):
    pass


def read_ramp(path, columns):
    time, *values = read_table(path, "time", columns, SettlingError)
    if len(time) < 3:
        raise SettlingError(f"{path}: {len(time)} data rows, too few for a transient")
    if np.any(np.diff(time) <= 0):
        raise SettlingError(f"{path}: time does not rise from row to row")
    return time, *values


def read_reference(path):
    return read_printed(path, REFERENCE_NAMES, SettlingError, "reference")


def check_reference(reference):
    # The deck that writes the reference has already judged a dead core by its supply current.
    if not reference["slope_v_per_c"] > 0:
        raise SettlingError(f"slope {reference['slope_v_per_c'] * 1e3:g} mV/degC; the output must rise with temperature")


def ramp_end(time, supply):
    final = supply[-1]
    reached = np.flatnonzero(np.abs(supply - final) <= SUPPLY_TOLERANCE_V)
    # the supply must stay at its final value from the first hit on
    first = reached[0]
    if reached.size != supply.size - first:
        raise SettlingError("the supply leaves its final value after reaching it")
    return float(time[first])


def edge_end(time, enable):
    """Time at which en's last rising edge reaches its final level."""
    final = enable[-1]
    if not final >= np.max(enable) / 2:
        raise SettlingError("en is low at the end of the run")
    high = enable >= final / 2
    rises = np.flatnonzero(~high[:-1] & high[1:]) + 1
    if rises.size == 0:
        raise SettlingError("en never rises")
    last = int(rises[-1])
    near = np.flatnonzero(np.abs(enable[last:] - final) <= EDGE_TOLERANCE * final)
    return float(time[last + near[0]])


def mode_edge_end(time, select):
    """Time at which pm's last edge, in either direction, reaches its final level."""
    low, high = float(np.min(select)), float(np.max(select))
    swing = high - low
    if not swing >= PM_SWING_V:
        raise SettlingError(f"pm never changes: it spans {swing * 1e3:.4g} mV, "
                            f"less than the {PM_SWING_V * 1e3:g} mV of a logic edge")
    final = select[-1]
    tolerance = EDGE_TOLERANCE * swing
    if min(high - final, final - low) > tolerance:
        raise SettlingError(f"pm ends at {final:.4g} V, between its levels {low:.4g} and {high:.4g} V")

    above = select >= (low + high) / 2
    crossings = np.flatnonzero(above[:-1] != above[1:]) + 1
    last = int(crossings[-1])
    near = np.flatnonzero(np.abs(select[last:] - final) <= tolerance)
    return float(time[last + near[0]])


@dataclass(frozen=True)
class Event:
    column: str
    start: Callable
    name: str
    figure: str
    # twice the bench's limit, to see that vout stays in the band
    min_after_s: float


EVENTS = {
    "supply": Event("v(vsup)", ramp_end, "the ramp", "settle_us", 200e-6),
    "en": Event("v(en)", edge_end, "en's rising edge", "enable_us", 100e-6),
    "pm": Event("v(pm)", mode_edge_end, "pm's last edge", "mode_change_us", 10e-6),
}


def settle_time(time, vout, target, band, start):
    """Seconds from start until vout enters the band around target for good, or None if it is outside at the end."""
    time = np.asarray(time, dtype=float)
    error = np.asarray(vout, dtype=float) - target
    outside = (np.abs(error) > band) & (time >= start)
    if outside[-1]:
        return None
    if not outside.any():
        return 0.0

    # interpolate the entry between the last sample outside and the next
    last = int(np.flatnonzero(outside)[-1])
    edge = band if error[last] > 0 else -band
    fraction = (error[last] - edge) / (error[last] - error[last + 1])
    entry = time[last] + fraction * (time[last + 1] - time[last])
    return max(0.0, float(entry - start))


def ramp_settling(path, reference, event=EVENTS["supply"]):
    time, driver, vout = read_ramp(path, (event.column, "v(vout)"))
    try:
        start = event.start(time, driver)
    except SettlingError as error:
        raise SettlingError(f"{path}: {error}") from None
    after = time[-1] - start
    if after < event.min_after_s:
        raise SettlingError(f"{path}: the run ends {after * 1e6:.4g} us after {event.name}, "
                            f"too soon to show that vout stays; it needs {event.min_after_s * 1e6:g} us")
    band = BAND_C * reference["slope_v_per_c"]
    settled = settle_time(time, vout, reference["target_v"], band, start)
    if settled is None:
        # a run that never settles fails with a time past its own end
        return after + 1e-6, False
    return settled, True


def pair_references(paths, count):
    """One reference path for each of count waveforms: a single one is shared, otherwise one each in order."""
    if len(paths) == 1:
        return paths * count
    if len(paths) != count:
        raise SettlingError(f"{len(paths)} references for {count} waveforms; "
                            "give one for all of them or one for each, in order")
    return list(paths)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tsense.settling",
                                     description="Settling time of vout after a supply ramp, a rising edge on en "
                                                 "or an edge on pm.")
    parser.add_argument("ramps", nargs="+",
                        help="waveforms with time, v(vout) and the start's column, in SIGNOFF_DIR if set")
    parser.add_argument("--start", choices=sorted(EVENTS), default="supply",
                        help="time from the end of the v(vsup) ramp (default), of en's last rising edge (v(en)) "
                             "or of pm's last edge in either direction (v(pm))")
    parser.add_argument("--reference", action="append",
                        help="target_v and slope_v_per_c lines, once for every waveform or once for each "
                             f"in order, default {DEFAULT_REFERENCE}")
    arguments = parser.parse_args(argv)
    event = EVENTS[arguments.start]

    try:
        paths = pair_references(arguments.reference or [DEFAULT_REFERENCE], len(arguments.ramps))
        references = {}
        for path in dict.fromkeys(paths):
            references[path] = read_reference(in_run_folder(path))
            try:
                check_reference(references[path])
            except SettlingError as error:
                raise SettlingError(f"{path}: {error}") from None
        results = [(Path(ramp).stem, *ramp_settling(in_run_folder(ramp), references[path], event))
                   for ramp, path in zip(arguments.ramps, paths)]
    except SettlingError as error:
        raise SystemExit(f"tsense.settling: {error}")

    for name, seconds, settled in results:
        if not settled:
            print(f"{name}: vout is still outside the band when the run ends")
        print(f"{name}_settle_us = {seconds * 1e6:.6g}")
    print(f"{event.figure} = {max(seconds for _, seconds, _ in results) * 1e6:.6g}")


if __name__ == "__main__":
    main()
