import re
from pathlib import Path

import pytest

from tsense.deck import PROBE
from tsense.model import ALIVE_IDD_A

BENCHES = Path(__file__).resolve().parents[1] / "benches"

# The macro's flat extraction renames every device, so these decks can probe nodes only.
MACRO_DECKS = ("tempsweep", "settle", "psrr", "noise", "enable")
GUARDED_DECKS = MACRO_DECKS + ("idd", "idd_off", "startup", "mode_change", "supply", "supply_step", "monitor",
                               "noise_devices", "currents")
GUARD = re.compile(r'^\s*if (\w+) < ([\d.]+)\n\s*echo "Error: the sensor (?:is|was) off', re.MULTILINE)


def deck(name):
    return (BENCHES / f"{name}.sp").read_text()


@pytest.mark.parametrize("name", MACRO_DECKS)
def test_macro_deck_probes_no_device(name):
    assert PROBE.search(deck(name)) is None


@pytest.mark.parametrize("name", GUARDED_DECKS)
def test_dead_core_is_judged_by_the_supply_current(name):
    text = deck(name)
    guards = GUARD.findall(text)
    assert guards, f"{name} prints no error for a sensor that is off"
    for _, threshold in guards:
        assert float(threshold) * 1e-6 == pytest.approx(ALIVE_IDD_A)
    assert "i(vsup)" in text
    assert "Q1 collector" not in text
