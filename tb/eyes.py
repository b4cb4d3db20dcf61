# -----------------------------------------------------------------------------
# eyes.py  Analytic loopback eyes with exactly known scores
# -----------------------------------------------------------------------------

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import eye, loopback  # noqa: E402

EMAX_PHASE = 24
EMAX_THR   = 31
ONES       = eye.PRBS7 == 1
RAIL       = 0.3            # V, beyond every threshold and trim


@dataclass(frozen=True)
class Opening:
    """Open columns centre - left to centre + right (modulo 32) and open
    threshold codes 32 - height to 32 + height."""
    centre: int
    left:   int
    right:  int
    height: int

    @property
    def width(self):
        return self.left + self.right + 1

    def check(self):
        if min(self.left, self.right, self.height) < 0 or self.width > EMAX_PHASE - 1:
            raise ValueError(f"{self} is not an opening whose edges the cross can bracket")


def cross_score(opening):
    """The cross's score of an opening: 2H plus V, both in 64ths of their arm."""
    opening.check()
    edge = min(opening.height + 1, EMAX_THR)
    return 2 * opening.width + 2 * edge - 1


def columns_open(opening):
    past_left = (np.arange(loopback.PHASES) - opening.centre + opening.left) % loopback.PHASES
    return past_left < opening.width


# =============================================================================
# Eyes
# =============================================================================

class Rectangle(loopback.Loopback):
    """Every one sits at +A and every zero at -A inside the open columns,
    with A half a threshold code beyond the last open one. Outside them the
    levels swap, so the stream there is inverted PRBS7."""

    def __init__(self, shape, **options):
        options.setdefault("noise", False)
        super().__init__(**options)
        self.shape = shape

    def opening(self, codes):
        found = self.shape(codes)
        found.check()
        return found

    def score(self, codes):
        return cross_score(self.opening(codes))

    def build(self, codes):
        opening = self.opening(codes)
        half = (opening.height + 0.5) * loopback.THR_STEP * 1e-3
        column = np.where(columns_open(opening), half, -half)
        levels = np.where(ONES[:, None], column[None, :], -column[None, :])
        return loopback.Table(levels=levels, sigma=np.zeros(levels.shape), idle_sigma=0.0)


class Ideal(loopback.Loopback):
    """Square bits at +-A at every phase: every point of every code set is open
    inside +-A."""

    def __init__(self, level=0.1, **options):
        options.setdefault("noise", False)
        super().__init__(**options)
        self.level = level

    def build(self, codes):
        levels = np.where(ONES[:, None], self.level, -self.level) * np.ones((1, loopback.PHASES))
        return loopback.Table(levels=levels, sigma=np.zeros(levels.shape), idle_sigma=0.0)


class Closed(loopback.Loopback):
    """Square bits at +-A with one bit in five on the wrong side at every
    phase, as heavy ISI leaves it: no point opens, whatever the codes."""

    def __init__(self, level=0.1, **options):
        options.setdefault("noise", False)
        super().__init__(**options)
        self.level = level

    def build(self, codes):
        bit = np.arange(loopback.PATTERN)[:, None]
        column = np.arange(loopback.PHASES)[None, :]
        wrong = (37 * bit + 11 * column) % 5 == 0
        sign = np.where(ONES[:, None], 1.0, -1.0) * np.where(wrong, -1.0, 1.0)
        return loopback.Table(levels=self.level * sign, sigma=np.zeros(sign.shape), idle_sigma=0.0)


class Flat(loopback.Loopback):
    """The same input for every bit and phase: a dark laser at 0 V with the
    receiver's own noise, or a loopback stuck at either rail."""

    def __init__(self, level, **options):
        super().__init__(**options)
        self.level = level

    def build(self, codes):
        sigma = np.hypot(eye.TIA_RMS, eye.SAMPLER_RMS)
        return loopback.Table(levels=np.full((loopback.PATTERN, loopback.PHASES), self.level),
                              sigma=np.full((loopback.PATTERN, loopback.PHASES), sigma), idle_sigma=sigma)


class Inverted(loopback.Loopback):
    """Another eye with every decision's sense swapped."""

    def __init__(self, source, **options):
        options.setdefault("noise", source.noise)
        super().__init__(**options)
        self.source = source

    def build(self, codes):
        table = self.source.build(codes)
        return loopback.Table(levels=-table.levels, sigma=table.sigma, idle_sigma=table.idle_sigma)


def dark(**options):
    """No light: the receiver is AC-coupled, so the sampler sits at 0 V with
    its own and the TIA's noise."""
    return Flat(0.0, **options)


def stuck(bit, **options):
    options.setdefault("noise", False)
    return Flat(RAIL if bit else -RAIL, **options)


def still(centre=16, left=5, right=5, height=9):
    """The same opening for every code set."""
    opening = Opening(centre, left, right, height)
    return lambda codes: opening
