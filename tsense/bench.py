"""Pieces shared by the project's signoff post steps and command benches."""

import os
from pathlib import Path


def required(name, error):
    """An environment variable that signoff sets for a command bench."""
    value = os.environ.get(name)
    if not value:
        raise error(f"{name} is not set; run this as a signoff command bench")
    return value


def in_run_folder(path):
    """A relative path taken inside the run's folder, SIGNOFF_DIR, when signoff set one."""
    folder = os.environ.get("SIGNOFF_DIR")
    path = Path(path)
    if folder and not path.is_absolute():
        path = Path(folder) / path
    return path


def rail(suffix="", enable=True):
    """The benches' supply network (10 ohm and 100 nF at the pin), with en held high from its source
    and pm held low, for temperature mode."""
    lines = [f"Vsup{suffix} vsup{suffix} 0 {{vdd}}",
             f"Rsup{suffix} vsup{suffix} vdd{suffix} 10",
             f"Csup{suffix} vdd{suffix} 0 100n"]
    if enable:
        lines.append(f"Ren{suffix} vsup{suffix} en{suffix} 1k")
        lines.append(f"Rpm{suffix} pm{suffix} 0 1k")
    return lines
