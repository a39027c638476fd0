"""Pieces shared by the project's signoff post steps and command benches."""

import os
import re
import subprocess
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


def run_ngspice(deck, error):
    """ngspice in batch on a deck in its own folder, with its log beside it as DECK.log.

    Returns the log's text. Any error line or a non-zero exit raises the caller's error class.
    """
    deck = Path(deck)
    log = deck.with_suffix(".log")
    result = subprocess.run(["ngspice", "-b", "-o", log.name, deck.name], cwd=deck.parent,
                            capture_output=True, text=True)
    text = log.read_text() if log.exists() else ""
    errors = [line.strip() for line in text.splitlines() if re.match(r"\s*error", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        raise error(f"ngspice failed (exit {result.returncode}): "
                    f"{'; '.join(errors) or result.stderr.strip()[-300:]}; see {log}")
    return text
