# -----------------------------------------------------------------------------
# loopback.py  Sampler decisions of the optical loopback
# -----------------------------------------------------------------------------

import copy
import time
from dataclasses import dataclass

import numpy as np

from . import eye
from .search import key as code_key
from .trainer import THR_ZERO, TRIM_ZERO

PHASES      = 32            # CKS steps a UI
EDGE_STEP   = 256           # CKS steps a CK2 period, one CKS edge a period
PATTERN     = 127           # PRBS7 bits
THR_STEP    = 6.25          # mV a threshold code
TRIM_STEP   = 1.875         # mV a trim code
SEED        = 1


def thr_mv(code):
    return (code - THR_ZERO) * THR_STEP


def trim_mv(code):
    return (code - TRIM_ZERO) * TRIM_STEP


def positions(first_edge, count, phase, delay):
    """PRBS7 bit and column within the UI sampled by CKS edges first_edge
    onwards, all positions in 1/32 UI."""
    edge = first_edge + np.arange(count, dtype=np.int64)
    position = EDGE_STEP * edge + phase - delay
    return (position // PHASES) % PATTERN, position % PHASES


@dataclass
class Table:
    """Sampler input of every PRBS7 bit at every phase, and its noise."""
    levels: np.ndarray      # V, [127, 32]
    sigma: np.ndarray       # V rms, [127, 32]
    idle_sigma: float       # V rms with the laser held at its mean


# =============================================================================
# Decisions
# =============================================================================

class Loopback:
    """Decisions of the sampler on a loopback whose eye depends on the codes.

    A subclass gives build(codes) -> Table. Each code set is built once and
    kept. Every noisy draw comes from one Generator seeded at construction,
    so a run repeats exactly when its requests repeat.
    """

    def __init__(self, seed=SEED, noise=True, offset_mv=0.0, delay=0):
        self.noise = noise
        self.offset_mv = float(offset_mv)
        self.delay = int(delay)
        self.generator = np.random.default_rng(seed)
        self.tables = {}
        self.build_cpu_s = 0.0

    def build(self, codes):
        raise NotImplementedError

    def table(self, codes):
        index = code_key(codes)
        found = self.tables.get(index)
        if found is None:
            start = time.process_time()
            found = self.build(copy.deepcopy(codes))
            self.build_cpu_s += time.process_time() - start
            if found.levels.shape != (PATTERN, PHASES) or found.sigma.shape != (PATTERN, PHASES):
                raise ValueError(f"an eye table must be {PATTERN} x {PHASES}, not {found.levels.shape}")
            self.tables[index] = found
        return found

    def levels(self, codes):
        return self.table(codes).levels

    def decisions(self, codes, phase, thr, trim, pd, first_edge, count):
        """Decisions (0 or 1) of CKS edges first_edge to first_edge + count - 1."""
        if pd:
            signal = np.zeros(count)
            sigma = np.full(count, self.table(codes).idle_sigma)
        else:
            bit, column = positions(first_edge, count, phase, self.delay)
            table = self.table(codes)
            signal = table.levels[bit, column]
            sigma = table.sigma[bit, column]
        level_mv = signal * 1e3 + self.offset_mv
        if self.noise:
            level_mv = level_mv + sigma * 1e3 * self.generator.standard_normal(count)
        return (level_mv > thr_mv(thr) + trim_mv(trim)).astype(np.uint8)


# =============================================================================
# Model loopback
# =============================================================================

def light_table(edges, rising, falling, oma, columns, bits=eye.PRBS7):
    """Light above the zero level of every bit of a repeating pattern at the
    given columns of the edge table, as eye.pattern_levels gives it one
    column at a time."""
    bits = np.asarray(bits, dtype=int)
    count = bits.size
    index = (np.arange(count)[:, None] + np.arange(edges[0] - 1, edges[-1] + 1)[None, :]) % count
    history = bits[index]
    step = np.diff(history, axis=1)
    return (history[:, :1] * oma + (step > 0).astype(float) @ rising[:, columns]
            + (step < 0).astype(float) @ falling[:, columns])


class ModelLoopback(Loopback):
    """The model's optical eye, taken through the receiver to the sampler.

    The input is RX_GAIN times the light less the settled mid-level. Noise
    is the TIA's and the sampler's, and RIN at each bit's own light. With
    pd = 1 the laser sits at its mean, so the input is 0 V.
    """

    def __init__(self, blocks, setup=None, **options):
        super().__init__(**options)
        self.blocks = blocks
        self.setup = setup or eye.prepare(blocks)
        samples = self.setup["samples"]
        self.columns = np.array([int(round(column * samples / PHASES)) for column in range(PHASES)])

    def build(self, codes):
        responses = eye.step_responses(self.blocks, codes, self.setup)
        edges, rising, falling, _ = eye.edge_table(responses, self.setup)
        p0, p1 = responses["p0"], responses["p1"]
        light = light_table(edges, rising, falling, p1 - p0, self.columns)
        levels = eye.RX_GAIN * (light - (p1 - p0) / 2)
        return Table(levels=levels, sigma=self.sigma(p0 + light), idle_sigma=float(self.sigma((p0 + p1) / 2)))

    @staticmethod
    def sigma(light):
        rin = eye.noise_levels(light, light)["rin"][0]
        return np.sqrt(eye.TIA_RMS ** 2 + eye.SAMPLER_RMS ** 2 + (eye.RX_GAIN * rin) ** 2)
