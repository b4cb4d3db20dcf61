#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# pulse_measure.py  Pulse height and charge figures from bench logs
# -----------------------------------------------------------------------------
"""Figures that the pulse benches derive from the values their decks print.

pulse_switch_charge prints the charge of every code for four cases and
mirror_pulse the code-15 heights. This script reads them back from the run's
log and prints the worst cases. A value that is missing, repeated or not a
number stops it with an error, never with a default.
"""

import math
import os
import re
import sys
from pathlib import Path

CODES = 16
KINDS = ("sunk_one", "sourced_one", "sunk_zero", "sourced_zero")
LEVELS = ("one", "zero")

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class PulseMeasureError(ValueError):
    """A figure could not be derived."""


# -----------------------------------------------------------------------------
# Log values
# -----------------------------------------------------------------------------

def read_values(text, names):
    """Values printed as `name = number`, each exactly once."""
    wanted = set(names)
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match.group(1) not in wanted:
            continue
        name, word = match.groups()
        if name in found:
            raise PulseMeasureError(f"{name} printed twice")
        try:
            value = float(word)
        except ValueError:
            raise PulseMeasureError(f"{name} is not a number: {word!r}") from None
        if not math.isfinite(value):
            raise PulseMeasureError(f"{name} is not finite: {word!r}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise PulseMeasureError(f"not printed: {', '.join(missing[:4])}"
                                + (f" and {len(missing) - 4} more" if len(missing) > 4 else ""))
    return found


def charge_name(kind, code):
    return f"charge_{kind}_c{code:02d}_fc"


# -----------------------------------------------------------------------------
# Charge against code
# -----------------------------------------------------------------------------

def charge_table(text):
    """{kind: [charge of code 0, ..., code 15]} in fC."""
    names = [charge_name(kind, code) for kind in KINDS for code in range(CODES)]
    values = read_values(text, names)
    return {kind: [values[charge_name(kind, code)] for code in range(CODES)] for kind in KINDS}


def nonrising_steps(charges):
    """Code steps, over every case, where the charge does not rise."""
    return sum(1 for series in charges.values()
               for low, high in zip(series, series[1:]) if high <= low)


def least_step(charges):
    """Smallest rise from one code to the next, over every case."""
    return min(high - low for series in charges.values() for low, high in zip(series, series[1:]))


def charge_figures(text):
    charges = charge_table(text)
    return {
        "charge_nonrising_steps": nonrising_steps(charges),
        "charge_step_min_fc": least_step(charges),
    }


# -----------------------------------------------------------------------------
# Code-15 heights
# -----------------------------------------------------------------------------

def peak_figures(text):
    """Worst code-15 figures of mirror_pulse over the two landing levels.

    The mirror's gain compares the sourced pulse with the current that the
    same DAC sinks from the mirror's input in the same level.
    """
    names = [f"{figure}_{level}_{unit}" for figure, unit in
             (("sunk", "ma"), ("sourced", "ma"), ("mirror_in_peak", "ma"), ("dac", "ma"), ("mirror_delay", "ps"))
             for level in LEVELS]
    values = read_values(text, names)
    for level in LEVELS:
        if values[f"mirror_in_peak_{level}_ma"] <= 0:
            raise PulseMeasureError(f"no current into the mirror in the {level}")
    heights = [values[f"{kind}_{level}_ma"] for kind in ("sunk", "sourced") for level in LEVELS]
    gains = [100 * values[f"sourced_{level}_ma"] / values[f"mirror_in_peak_{level}_ma"] for level in LEVELS]
    return {
        "pulse_peak_ma": max(heights),
        "mirror_gain_pct": max(gains),
        "dac_full_scale_ma": max(values[f"dac_{level}_ma"] for level in LEVELS),
        "mirror_delay_ps": max(values[f"mirror_delay_{level}_ps"] for level in LEVELS),
    }


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

FIGURES = {"charge": charge_figures, "peak": peak_figures}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in FIGURES:
        print(f"error: usage: {argv[0]} charge|peak [LOG]")
        return 2
    if len(argv) == 3:
        log = Path(argv[2])
    elif os.environ.get("SIGNOFF_DIR"):
        log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        print("error: SIGNOFF_DIR is not set and no log was given")
        return 2
    try:
        if not log.is_file():
            raise PulseMeasureError(f"{log}: no such file")
        figures = FIGURES[argv[1]](log.read_text(errors="replace"))
    except PulseMeasureError as problem:
        print(f"error: {problem}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
