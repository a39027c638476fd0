"""The project's command-line modules run as signoff runs them, for the tests."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_module(module, *arguments, signoff_dir=None, env=None):
    """python3 -m MODULE in the project's root; SIGNOFF_DIR is set only when signoff_dir is given."""
    if env is None:
        env = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
        if signoff_dir is not None:
            env["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run([sys.executable, "-m", module, *map(str, arguments)],
                          cwd=ROOT, env=env, capture_output=True, text=True)


def figures(result, kind=float, succeeded=True):
    """The 'name = value' lines that a run printed."""
    if succeeded:
        assert result.returncode == 0, result.stderr
    pairs = [line.split("=") for line in result.stdout.splitlines() if "=" in line]
    return {name.strip(): kind(value) for name, value in pairs}
