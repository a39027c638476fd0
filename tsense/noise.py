"""Output noise power by device and by block, from the spectra of a .noise run's first plot."""

import argparse
from pathlib import Path

import numpy as np

from tsense.bench import in_run_folder

TOTAL = "onoise_spectrum"
PREFIX = "onoise_"
OTA = "x1.xota"

# the devices' powers must add up to the integrated total
COVERED_PCT = (99.0, 101.0)


class NoiseError(Exception):
    pass


# ngspice binary raw file

def header_value(lines, key, path):
    for line in lines:
        name, _, value = line.partition(":")
        if name.strip().lower() == key:
            return value.strip()
    raise NoiseError(f"{path}: no '{key}' line in the header")


def read_raw(path):
    """The frequencies and the named columns of one real plot in an ngspice binary raw file.

    ngspice repeats some component names within a device (two '_flicker' sources on the
    kit's MOS), so each name maps to a list of columns.
    """
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as fault:
        raise NoiseError(f"{path}: cannot read the raw file ({fault.strerror or fault})") from None

    head, marker, body = data.partition(b"Binary:\n")
    if not marker:
        raise NoiseError(f"{path}: not an ngspice binary raw file (no 'Binary:' line)")
    lines = head.decode("ascii", errors="replace").splitlines()
    if "complex" in header_value(lines, "flags", path).lower():
        raise NoiseError(f"{path}: a complex plot, not noise spectra")
    try:
        count = int(header_value(lines, "no. variables", path))
        points = int(header_value(lines, "no. points", path))
    except ValueError:
        raise NoiseError(f"{path}: the variable or point count is not a number") from None
    if count < 2 or points < 2:
        raise NoiseError(f"{path}: {count} variables and {points} points; a spectrum needs two of each")

    # variable list
    try:
        start = [line.strip().lower() for line in lines].index("variables:") + 1
    except ValueError:
        raise NoiseError(f"{path}: no variable list") from None
    names = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) < 2 or fields[0] != str(len(names)):
            raise NoiseError(f"{path}: variable {len(names)} reads {line.strip()!r}")
        names.append(fields[1].lower())
    if len(names) != count:
        raise NoiseError(f"{path}: {len(names)} variables listed, the header says {count}")
    if not names[0].startswith("frequency"):
        raise NoiseError(f"{path}: the first variable is {names[0]!r}, not frequency")

    # values, point by point
    if len(body) != 8 * count * points:
        raise NoiseError(f"{path}: {len(body)} bytes of values, {count} x {points} doubles need {8 * count * points}")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    bad = ~np.isfinite(table)
    if bad.any():
        point, column = np.argwhere(bad)[0]
        raise NoiseError(f"{path}: {names[column]} is {table[point, column]} at point {point}")

    columns = {}
    for index, name in enumerate(names[1:], 1):
        columns.setdefault(name, []).append(table[:, index])
    return table[:, 0], columns


# integration

def band_power(freqs, density):
    """Integral of density squared over frequency, exact for a power law between the points.

    density is in V/sqrt(Hz) and the result in V^2, as ngspice integrates its own total.
    """
    freqs = np.asarray(freqs, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if freqs.ndim != 1 or freqs.shape != power.shape or freqs.size < 2:
        raise NoiseError("a spectrum needs at least two frequencies, each with one value")
    if freqs[0] <= 0 or np.any(np.diff(freqs) <= 0):
        raise NoiseError("frequencies must be positive and rising")

    f1, f2 = freqs[:-1], freqs[1:]
    p1, p2 = power[:-1], power[1:]
    trapezoid = 0.5 * (p1 + p2) * (f2 - f1)
    both = (p1 > 0) & (p2 > 0)
    with np.errstate(divide="ignore", invalid="ignore"):
        exponent = np.where(both, np.log(p2 / p1) / np.log(f2 / f1), 0.0)
        power_law = np.where(np.abs(exponent + 1) < 1e-9,
                             p1 * f1 * np.log(f2 / f1),
                             p1 / (exponent + 1) * (f2 * (f2 / f1) ** exponent - f1))
    return float(np.sum(np.where(both, power_law, trapezoid)))


# devices and blocks

def device_spectra(columns):
    """Each noise source's own spectrum, without the component spectra that ngspice lists after it.

    A component is named after its source with a suffix (onoise_n.x1.xm1.nsg13_lv_nmos_flicker),
    and the source's own spectrum already holds it.
    """
    sources = {name for name in columns if name.startswith(PREFIX) and name != TOTAL}
    own = {}
    for name in sorted(sources):
        cuts = [index for index, letter in enumerate(name) if letter == "_" and index > len(PREFIX)]
        if any(name[:index] in sources for index in cuts):
            continue
        if len(columns[name]) != 1:
            raise NoiseError(f"{name} is listed {len(columns[name])} times")
        own[name[len(PREFIX):]] = columns[name][0]
    if not own:
        raise NoiseError("no device spectra in the plot; the run needs its pts_per_summary argument")
    return own


def device_of(source):
    """The instance that a noise source belongs to: n.x1.xota.xm1.nsg13_lv_nmos is x1.xota.xm1.

    A source inside a kit subcircuit is named by its instance path and its own name inside,
    so the device is the path. A source at the top level is its own device.
    """
    parts = source.split(".")
    if len(parts) == 1:
        return source
    if len(parts) == 2:
        return parts[1]
    return ".".join(parts[1:-1])


def block_of(device):
    """x1.xota.xm1 sits in x1.xota; a top-level device sits in 'top'."""
    return device.rpartition(".")[0] or "top"


def noise_shares(freqs, columns):
    """Total power, and the power of every device and block, in V^2."""
    if TOTAL not in columns:
        raise NoiseError(f"no {TOTAL} in the plot")
    total = band_power(freqs, columns[TOTAL][0])
    if total <= 0:
        raise NoiseError(f"the integrated output noise is {total:g} V^2")

    devices = {}
    for source, density in device_spectra(columns).items():
        device = device_of(source)
        devices[device] = devices.get(device, 0.0) + band_power(freqs, density)
    blocks = {}
    for device, power in devices.items():
        blocks[block_of(device)] = blocks.get(block_of(device), 0.0) + power
    return total, devices, blocks


def share_under(devices, path, total):
    """Percentage of the total carried by the devices under an instance path."""
    inside = [power for device, power in devices.items() if device.startswith(path + ".")]
    if not inside:
        raise NoiseError(f"no device under {path}")
    return 100 * sum(inside) / total


def summary(total, devices, blocks, ota=OTA):
    covered = 100 * sum(devices.values()) / total
    if not COVERED_PCT[0] <= covered <= COVERED_PCT[1]:
        raise NoiseError(f"the devices add up to {covered:.2f}% of the total, not 100%")
    lines = []
    for kind, powers in (("device", devices), ("block", blocks)):
        for name, power in sorted(powers.items(), key=lambda item: -item[1]):
            lines.append(f"{kind} {name:32} {np.sqrt(power) * 1e6:10.4g} uV rms {100 * power / total:8.3f} %")
    figures = {"noise_uv_rms": np.sqrt(total) * 1e6,
               "covered_pct": covered,
               "ota_share_pct": share_under(devices, ota, total)}
    return lines, figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tsense.noise",
                                     description="Output noise power by device and by block, from the "
                                     "first plot of a .noise run written as an ngspice binary raw file.")
    parser.add_argument("raw", nargs="?", default="noise_devices.raw",
                        help="raw file, default noise_devices.raw in SIGNOFF_DIR")
    parser.add_argument("--ota", default=OTA, help=f"the OTA's instance path, default {OTA}")
    arguments = parser.parse_args(argv)

    try:
        freqs, columns = read_raw(in_run_folder(arguments.raw))
        lines, figures = summary(*noise_shares(freqs, columns), ota=arguments.ota.lower())
    except NoiseError as error:
        raise SystemExit(f"tsense.noise: {error}")

    for line in lines:
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
