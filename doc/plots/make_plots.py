# Generates the datasheet's plots from a sign-off run.

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.ticker import ScalarFormatter  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from tsense.fit import FitError, fit_error  # noqa: E402
from tsense.monitor import COEFFICIENTS_FILE, MonitorError, curve, load_coefficients  # noqa: E402
from tsense.wrdata import read_table  # noqa: E402

SCRIPT = "doc/plots/make_plots.py"
WIDTH_IN, HEIGHT_IN, DPI = 7.0, 4.5, 100
BAND_C = 0.1

CORNERS = ("tt", "slow", "fast")
PROCESS = {"tt": "tt", "slow": "ss", "fast": "ff"}
SUPPLY = {"tt": "1.20 V", "slow": "1.08 V", "fast": "1.32 V"}
TEMPERATURE = {"tt": "27 °C", "slow": "-20 °C", "fast": "85 °C"}
COLOURS = {"tt": "black", "slow": "tab:blue", "fast": "tab:red"}

# benches with an `at` run in folders named after it
ROOM = "_temp_27"


class PlotError(Exception):
    pass


# readers

def read_data(path, scale, columns, falling=False):
    """The scale and the named columns of a wrdata table, with the scale rising.

    With falling, a table whose scale falls from row to row is turned round first,
    for sweeps run from the hot end down.
    """
    arrays = read_table(path, scale, columns, PlotError)
    if len(arrays[0]) < 2:
        raise PlotError(f"{path}: {len(arrays[0])} data row, too few to draw")
    if falling and np.all(np.diff(arrays[0]) < 0):
        arrays = tuple(values[::-1] for values in arrays)
    if np.any(np.diff(arrays[0]) <= 0):
        raise PlotError(f"{path}: the {scale} column does not rise from row to row")
    return arrays


def read_positive(path, scale, columns):
    """As read_data, for data drawn on a log axis."""
    arrays = read_data(path, scale, columns)
    for name, values in zip((scale, *columns), arrays):
        if np.any(values <= 0):
            raise PlotError(f"{path}: {name} reaches {values.min():g}, which a log axis cannot show")
    return arrays


def read_figure(path, name):
    """A figure that ngspice printed as 'name = number' in a run's log."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as fault:
        raise PlotError(f"{path}: cannot read the log ({fault.strerror or fault})") from None
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise PlotError(f"{path}: {len(found)} lines '{name} = ...', expected one")
    try:
        value = float(found[0])
    except ValueError:
        raise PlotError(f"{path}: {name} is {found[0]!r}, not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{path}: {name} is {value}")
    return value


class Sources:
    """Finds each run's files in the run folder, or in a fallback folder when the run lacks one."""

    def __init__(self, run, fallbacks=(), datasheet=ROOT / "build/signoff", model=ROOT / "build/model"):
        self.run = Path(run)
        self.model = Path(model)
        self.fallbacks = [Path(folder) for folder in fallbacks]
        self.datasheet = Path(datasheet)
        self.used = set()
        for folder in [self.run, *self.fallbacks]:
            if not folder.is_dir():
                raise PlotError(f"{folder}: no such run folder")

    def files(self, bench, where, *names):
        """The named files of one run, all taken from the same folder so that they match."""
        relative = Path(bench) / where
        for folder in [self.run, *self.fallbacks]:
            if all((folder / relative / name).exists() for name in names):
                if folder != self.run:
                    print(f"make_plots: note: {relative} from {folder}", file=sys.stderr)
                self.used.add(folder)
                return [folder / relative / name for name in names]
        missing = next(name for name in names if not (self.run / relative / name).exists())
        raise PlotError(f"{self.run / relative / missing}: missing"
                        + (", and no fallback folder holds the whole run" if self.fallbacks else ""))

    def path(self, bench, where, name):
        return self.files(bench, where, name)[0]

    def datasheet_path(self, bench, name):
        folder = self.datasheet / f"datasheet.sim.{bench}" / "spec"
        path = folder / bench / "tt" / name
        if not path.exists():
            raise PlotError(f"{path}: missing (make datasheet runs the {bench} bench)")
        self.used.add(folder)
        return path

    def model_path(self, corner):
        path = self.model / corner / "sweep.dat"
        if not path.exists():
            raise PlotError(f"{path}: missing (make model-sweep writes it)")
        self.used.add(self.model)
        return path

    def samples(self, bench, corner):
        found = {}
        for folder in self.run.glob(f"{bench}/{corner}_sample_*"):
            number = folder.name.rpartition("_")[2]
            if number.isdigit():
                found[int(number)] = folder.name
        if not found:
            raise PlotError(f"{self.run / bench}: no {corner}_sample_* runs")
        gaps = sorted(set(range(1, max(found) + 1)) - set(found))
        if gaps:
            raise PlotError(f"{self.run / bench}: no {corner}_sample_{gaps[0]} among {len(found)} samples")
        return [found[number] for number in sorted(found)]

    def described(self):
        names = []
        for folder in sorted(self.used):
            try:
                names.append(str(folder.resolve().relative_to(ROOT)))
            except ValueError:
                names.append(str(folder.resolve()))
        self.used = set()
        return f"generated by {SCRIPT} from {' and '.join(names)}"


# data for each plot

def load_temperature(sources):
    return {corner: read_data(sources.path("tempsweep", corner, "tempsweep.dat"), "temp", ["v(vout)"], falling=True)
            for corner in CORNERS}


def fitted(path):
    temps, volts = read_data(path, "temp", ["v(vout)"], falling=True)
    try:
        _, _, errors = fit_error(temps, volts)
    except FitError as error:
        raise PlotError(f"{path}: {error}") from None
    return temps, errors


def load_fit_error(sources):
    samples = [fitted(sources.path("tempsweep", where, "tempsweep.dat"))
               for where in sources.samples("tempsweep", "slow")]
    corners = {corner: fitted(sources.path("tempsweep", corner, "tempsweep.dat")) for corner in CORNERS}
    return samples, corners


def load_supply(sources):
    return {corner: read_data(sources.path("supply", corner + ROOM, "supply.dat"), "v-sweep", ["v(vout)"])
            for corner in CORNERS}


def load_settling(sources):
    above, below, log = sources.files("settle", "tt", "settle_above.dat", "settle_below.dat", "run.log")
    above = read_data(above, "time", ["v(vout)", "v(cap)"])
    below = read_data(below, "time", ["v(vout)", "v(cap)"])
    slope = read_figure(log, "slope_mv_per_c") * 1e-3
    if not slope > 0:
        raise PlotError(f"settle at tt: slope {slope * 1e3:g} mV/degC")
    return above, below, slope


def load_mirror(sources):
    return read_positive(sources.path("mirror_rin", "tt" + ROOM, "rin.dat"), "frequency", ["zin", "zin_peer"])


def load_startup(sources):
    return {(corner, ramp): read_data(sources.path("startup", corner, f"ramp_{ramp}.dat"), "time",
                                      ["v(vsup)", "v(vout)"])
            for corner in ("tt", "slow") for ramp in ("1us", "100us")}


def load_model(sources):
    return {corner: fitted(sources.model_path(corner)) for corner in CORNERS}


def load_monitor(sources, coefficients=COEFFICIENTS_FILE):
    def sweep(where):
        return read_data(sources.path("monitor", where, "monitor_sweep.dat"), "temp", ["v(vout)"], falling=True)

    corners = {corner: sweep(corner) for corner in CORNERS}
    samples = [sweep(where) for where in sources.samples("monitor", "tt")]
    try:
        curves = load_coefficients(coefficients)
    except MonitorError as error:
        raise PlotError(str(error)) from None
    sources.used.add(Path(coefficients))
    return corners, samples, curves


def row_limit(config, name, bound):
    """A row's limit from a configuration, so that a plot draws the bar that sign-off holds."""
    try:
        rows = tomllib.loads(Path(config).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as fault:
        raise PlotError(f"{config}: {fault}") from None
    found = [row[bound] for row in rows if row.get("name") == name and bound in row]
    if len(found) != 1:
        raise PlotError(f"{config}: no row {name} with a {bound} limit")
    return found[0]


def load_psrr(sources, config=ROOT / "signoff/tsense.toml"):
    curves = {}
    for corner in CORNERS:
        frequency, gain = read_data(sources.path("psrr", corner, "psrr.dat"), "frequency", ["gain_db"])
        curves[corner] = (frequency, -gain)
    return curves, row_limit(config, "psrr", "min")


def load_noise(sources):
    return {corner: read_positive(sources.path("noise", corner, "noise.dat"), "frequency", ["onoise_spectrum"])
            for corner in CORNERS}


def load_step(sources):
    table = sources.datasheet_path("supply_step", "supply_step.dat")
    log = sources.datasheet_path("supply_step", "run.log")
    time, rail, vout = read_data(table, "time", ["v(vdd)", "v(vout)"])
    slope = read_figure(log, "slope_mv_per_c") * 1e-3
    if not slope > 0:
        raise PlotError(f"{log}: slope {slope * 1e3:g} mV/degC")
    levels = {direction: read_figure(log, f"{direction}_level_v") for direction in ("up", "down")}

    # edges at the middle of the rail's swing
    middle = 0.5 * (rail.min() + rail.max())
    rising = np.flatnonzero((rail[:-1] < middle) & (rail[1:] >= middle))
    falling = np.flatnonzero((rail[:-1] >= middle) & (rail[1:] < middle))
    if len(rising) != 1 or len(falling) != 1 or falling[0] < rising[0]:
        raise PlotError(f"{table}: the rail does not step up once and then down once")
    starts = {"up": time[rising[0]], "down": time[falling[0]]}
    return time, rail, vout, levels, starts, slope


# drawing

def axes(rows=1, columns=1, **options):
    figure, ax = plt.subplots(rows, columns, figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI, **options)
    for each in np.ravel(ax):
        each.grid(True, which="major", color="0.85", linewidth=0.6)
    return figure, ax


def plain(ax):
    formatter = ScalarFormatter(useOffset=False)
    ax.yaxis.set_major_formatter(formatter)


def label(corner, *details):
    details = [PROCESS[corner] if corner != "tt" else None, *details]
    details = [detail for detail in details if detail]
    return f"{corner} ({', '.join(details)})" if details else corner


def corner_curves(draw, curves, scale=1.0, temperature=False, **style):
    """One curve a corner, in the corner's colour and named after its process and supply."""
    for corner, (x, y) in curves.items():
        details = (SUPPLY[corner], TEMPERATURE[corner]) if temperature else (SUPPLY[corner],)
        draw(x, y * scale, color=COLOURS[corner], label=label(corner, *details), **style)


def finished(figure, ax, xlabel, ylabel, **legend):
    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    ax.legend(**legend)
    return figure


def draw_temperature(data):
    figure, ax = axes()
    corner_curves(ax.plot, data, scale=1e3)
    return finished(figure, ax, "Temperature (°C)", "Output voltage (mV)")


def draw_fit_error(data):
    samples, corners = data
    figure, ax = axes()
    for number, (temps, errors) in enumerate(samples):
        name = f"slow, {len(samples)} mismatch runs" if number == 0 else None
        # Antialiased, these lines alone double the file's size.
        ax.plot(temps, errors, color="#a6c8e4", linewidth=0.8, antialiased=False, label=name)
    corner_curves(ax.plot, corners, linewidth=2.0)
    ax.axhline(0.0, color="0.5", linewidth=0.6)
    return finished(figure, ax, "Temperature (°C), fitted at -20 and 85 °C", "Error after two-point fit (°C)",
                    fontsize="small")


def draw_monitor(data):
    corners, samples, curves = data
    figure, ax = axes()
    for number, (temps, volts) in enumerate(samples):
        name = f"tt, {len(samples)} mismatch runs" if number == 0 else None
        # not antialiased, as in the fit-error plot, to keep the file small
        ax.plot(temps, volts * 1e3, color="0.7", linewidth=0.8, antialiased=False, label=name)
    corner_curves(ax.plot, corners, scale=1e3, linewidth=2.0)

    start = min(temps[0] for temps, _ in corners.values())
    end = max(temps[-1] for temps, _ in corners.values())
    grid = np.linspace(start, end, 106)
    for corner in CORNERS:
        ax.plot(grid, curve(curves[PROCESS[corner]], grid) * 1e3, color=COLOURS[corner], linewidth=0.8,
                linestyle="--")
    ax.plot([], [], color="0.4", linewidth=0.8, linestyle="--", label="ss, tt and ff curves at 1.2 V")
    return finished(figure, ax, "Temperature (°C)", "Monitor voltage, vout with pm high (mV)", fontsize="small")


def draw_supply(data):
    figure, ax = axes()
    for corner, (supply, volts) in data.items():
        ax.plot(supply, volts * 1e3, color=COLOURS[corner], marker=".", label=label(corner))
    plain(ax)
    return finished(figure, ax, "Supply at the source, before 10 Ω (V)", "Output voltage at 27 °C (mV)")


def draw_settling(data):
    above, below, slope = data
    final = 0.5 * (above[1][-1] + below[1][-1])
    figure, (top, bottom) = axes(2, 1, sharex=True, height_ratios=(1, 1.3))
    for (time, vout, cap), colour, name in ((above, "tab:red", "held 0.3 V above"),
                                            (below, "tab:blue", "held 0.3 V below")):
        top.plot(time * 1e6, cap, color=colour, linewidth=0.8, linestyle="--")
        top.plot(time * 1e6, vout, color=colour, label=name)
        bottom.plot(time * 1e6, (vout - final) / slope, color=colour)
    top.plot([], [], color="0.4", linestyle="--", linewidth=0.8, label="sampling capacitor")
    top.set_ylabel("Voltage (V)")
    top.legend(fontsize="small", loc="upper right")
    bottom.axhspan(-BAND_C, BAND_C, color="tab:green", alpha=0.2, label=f"±{BAND_C:g} °C")
    bottom.set_ylim(-5 * BAND_C, 5 * BAND_C)
    bottom.set_xlim(0.9, above[0][-1] * 1e6)
    bottom.set_xlabel("Time (µs), load switch closing at 1 µs")
    bottom.set_ylabel("Output error (°C)")
    bottom.legend(fontsize="small", loc="upper right")
    return figure


def draw_mirror(data):
    frequency, modified, peer = data
    figure, ax = axes()
    ax.loglog(frequency, modified, color="black", label="modified FVF mirror")
    ax.loglog(frequency, peer, color="tab:orange", label="conventional peer")
    return finished(figure, ax, "Frequency (Hz)", "Input resistance |Z| (Ω)")


def draw_startup(data):
    figure, panels = axes(1, 2, sharey=True)
    for ax, ramp, span_us in zip(panels, ("1us", "100us"), (20, 120)):
        for corner, style in (("tt", "-"), ("slow", "--")):
            time, supply, vout = data[(corner, ramp)]
            ax.plot(time * 1e6, supply, color="0.6", linestyle=style, linewidth=1.0)
            ax.plot(time * 1e6, vout, color=COLOURS[corner], linestyle=style,
                    label=label(corner, SUPPLY[corner], TEMPERATURE[corner]))
        ax.set_xlim(0, span_us)
        ax.set_xlabel("Time (µs)")
        ax.set_title(f"{ramp.replace('us', ' µs')} supply ramp", fontsize="medium")
    panels[0].plot([], [], color="0.6", label="supply at the source")
    panels[0].set_ylabel("Voltage (V)")
    panels[0].legend(fontsize="small", loc="center right")
    return figure


def draw_model(data):
    figure, ax = axes()
    corner_curves(ax.plot, data)
    ax.axvspan(-20, 85, color="0.93", zorder=0, label="specified range")
    ax.axhline(0.0, color="0.5", linewidth=0.6)
    return finished(figure, ax, "Temperature (°C), fitted at -20 and 85 °C", "Model's error after two-point fit (°C)",
                    fontsize="small")


def draw_psrr(data):
    curves, least = data
    figure, ax = axes()
    corner_curves(ax.semilogx, curves, temperature=True)
    ax.axhline(least, color="tab:green", linestyle="--", linewidth=1.0, label=f"psrr row, at least {least:g} dB")
    return finished(figure, ax, "Ripple frequency at the vdd pin (Hz)", "Rejection from the vdd pin to vout (dB)",
                    fontsize="small")


def draw_noise(data):
    figure, ax = axes()
    corner_curves(ax.loglog, data, temperature=True)
    return finished(figure, ax, "Frequency (Hz)", "Output noise density, 2 pF load (V/√Hz)", fontsize="small")


def draw_step(data):
    time, rail, vout, levels, starts, slope = data
    figure, panels = axes(2, 2, sharex="col", sharey="row", height_ratios=(1, 1.5))
    for column, direction in enumerate(("up", "down")):
        top, bottom = panels[0][column], panels[1][column]
        start_us = starts[direction] * 1e6
        inside = (time * 1e6 >= start_us - 1) & (time * 1e6 <= start_us + 15)
        shown = time[inside] * 1e6 - start_us
        top.plot(shown, rail[inside], color="0.4")
        bottom.plot(shown, (vout[inside] - levels[direction]) / slope, color="black")
        bottom.axhspan(-BAND_C, BAND_C, color="tab:green", alpha=0.2, label=f"±{BAND_C:g} °C")
        bottom.set_xlabel(f"Time after the {direction} step (µs)")
        top.set_title(f"Rail stepping {direction} by 120 mV in 10 ns", fontsize="medium")
    panels[0][0].set_ylabel("vdd pin (V)")
    panels[1][0].set_ylabel("Output deviation (°C)")
    panels[1][0].legend(fontsize="small", loc="upper right")
    return figure


PLOTS = (
    ("vout_temperature", load_temperature, draw_temperature),
    ("fit_error", load_fit_error, draw_fit_error),
    ("vout_supply", load_supply, draw_supply),
    ("settling", load_settling, draw_settling),
    ("mirror_rin", load_mirror, draw_mirror),
    ("startup", load_startup, draw_startup),
    ("model_sweep", load_model, draw_model),
    ("psrr", load_psrr, draw_psrr),
    ("noise", load_noise, draw_noise),
    ("supply_step", load_step, draw_step),
    ("monitor_temperature", load_monitor, draw_monitor),
)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=SCRIPT, description="The datasheet's plots from a sign-off run.")
    parser.add_argument("run", nargs="?", default=ROOT / "build/signoff/tsense/spec",
                        help="the run's spec folder, default build/signoff/tsense/spec")
    parser.add_argument("--fallback", action="append", default=[], metavar="FOLDER",
                        help="a spec folder, such as one that signoff sim left, for files the run lacks")
    parser.add_argument("--datasheet", default=ROOT / "build/signoff", metavar="FOLDER",
                        help="the folder holding the runs of make datasheet's own decks, default build/signoff")
    parser.add_argument("--model", default=ROOT / "build/model", metavar="FOLDER",
                        help="the folder holding the model's sweeps, one folder a corner, default build/model")
    parser.add_argument("--out", default=ROOT / "doc/plots", help="folder for the PNG files, default doc/plots")
    arguments = parser.parse_args(argv)

    # every file is read before the first plot is written
    try:
        sources = Sources(arguments.run, arguments.fallback, arguments.datasheet, arguments.model)
        loaded = []
        for name, load, draw in PLOTS:
            data = load(sources)
            loaded.append((name, draw, data, sources.described()))
    except PlotError as error:
        raise SystemExit(f"make_plots: {error}")

    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    for name, draw, data, description in loaded:
        figure = draw(data)
        figure.tight_layout()
        target = out / f"{name}.png"
        figure.savefig(target, dpi=DPI, metadata={"Description": description}, pil_kwargs={"optimize": True})
        plt.close(figure)
        print(target)


if __name__ == "__main__":
    main()
