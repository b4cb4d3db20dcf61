# -----------------------------------------------------------------------------
# conftest.py  Bench imports and synthetic optical waveforms
# -----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))


def raised_cosine(fraction):
    return (1 - np.cos(np.pi * np.clip(fraction, 0.0, 1.0))) / 2


def build_optical(levels, start, ui, rise, fall_delay, stop, step=0.5e-12, seed=1):
    """Light that moves to levels[n] during slot n, which starts at start + n*ui.

    Every move is a raised cosine lasting `rise`. Upward moves start at the
    slot boundary and downward moves `fall_delay` later. The time axis is
    uneven (fixed seed) to stand in for ngspice's own steps.
    """
    levels = np.asarray(levels, dtype=float)
    if fall_delay + rise >= ui:
        raise ValueError("moves must settle inside one slot")
    rng = np.random.default_rng(seed)
    grid = np.arange(0.0, stop - step / 2, step)
    time = np.concatenate((grid[:1], grid[1:] + rng.uniform(-0.3, 0.3, grid.size - 1) * step, [stop]))

    slot = np.floor((time - start) / ui).astype(int)
    offset = time - start - slot * ui
    current = levels[np.clip(slot, 0, levels.size - 1)]
    previous = levels[np.clip(slot - 1, 0, levels.size - 1)]
    delay = np.where(current < previous, fall_delay, 0.0)
    power = previous + (current - previous) * raised_cosine((offset - delay) / rise)
    return time, power


def data_levels(bits, p0, p1, first_one_drop=0.0, first_zero_lift=0.0):
    """Slot levels of a bit stream: a one after a zero sits first_one_drop
    below p1, and a zero after a one first_zero_lift above p0."""
    bits = np.asarray(bits)
    previous = np.concatenate(([bits[0]], bits[:-1]))
    return np.where(bits == 1,
                    np.where(previous == 1, p1, p1 - first_one_drop),
                    np.where(previous == 0, p0, p0 + first_zero_lift))


@pytest.fixture
def optical():
    return build_optical


@pytest.fixture
def levels():
    return data_levels
