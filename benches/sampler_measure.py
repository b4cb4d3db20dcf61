# -----------------------------------------------------------------------------
# sampler_measure.py  Sampler decisions, trim search and threshold search
# -----------------------------------------------------------------------------
"""Searches and figures of the sampler bench.

Inputs and thresholds are in volts and times in seconds. A decision is True
when the sampler decides high, that is when inp - inn lies above its
threshold. Every failure to measure raises SamplerError.
"""

import math
import re

import numpy as np

SETTLED = 0.1   # share of VDD from a rail that counts as settled


class SamplerError(ValueError):
    """A figure or a decision could not be measured."""


# -----------------------------------------------------------------------------
# Simulator output
# -----------------------------------------------------------------------------

_VALUE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


def read_values(lines, names):
    """{name: value} from ngspice print lines of the form "name = value".
    Every name must appear exactly once with a finite number."""
    found = {}
    for line in lines:
        match = _VALUE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        if name in found:
            raise SamplerError(f"{name} printed twice")
        try:
            value = float(text)
        except ValueError:
            raise SamplerError(f"{name} is not a number: {text!r}") from None
        if not math.isfinite(value):
            raise SamplerError(f"{name} is not finite: {text!r}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SamplerError(f"no value printed for {missing}")
    return found


def decision(outputs, vdd):
    """The decision held by the StrongARM outputs (oa, ob) and their buffers
    (da, db) once an evaluation has stopped. One buffer must be high and the
    other low, with the output under the high buffer below half VDD and the
    other output high, or the decision is not made."""
    for name in ("oa", "ob", "da", "db"):
        if name not in outputs:
            raise SamplerError(f"no level for {name}")
    oa, ob, da, db = (outputs[name] for name in ("oa", "ob", "da", "db"))
    low, high = SETTLED * vdd, (1 - SETTLED) * vdd
    if da > high and db < low and oa < vdd / 2 and ob > high:
        return True
    if db > high and da < low and ob < vdd / 2 and oa > high:
        return False
    raise SamplerError(f"no decision: oa {oa:.3f}, ob {ob:.3f}, da {da:.3f}, db {db:.3f} V "
                       f"at VDD {vdd:.3f} V")


def level(value, vdd):
    """Logic level of a settled output, True for high."""
    if value > (1 - SETTLED) * vdd:
        return True
    if value < SETTLED * vdd:
        return False
    raise SamplerError(f"output {value:.3f} V is between levels at VDD {vdd:.3f} V")


# -----------------------------------------------------------------------------
# Searches
# -----------------------------------------------------------------------------

def successive_approximation(decide, bits):
    """Trim code from a binary search on the decisions, MSB first.

    Each step sets the next bit and keeps it when the sampler still decides
    high with its inputs shorted, because a high decision means the threshold
    is still below zero. The result is the largest code whose threshold lies
    below zero, one decision a step. Returns the code and the (code, decision)
    of every step."""
    if bits < 1:
        raise SamplerError(f"a search needs at least one bit, got {bits}")
    code = 0
    steps = []
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        high = decide(trial)
        if not isinstance(high, (bool, np.bool_)):
            raise SamplerError(f"decision at code {trial} is not a bool: {high!r}")
        steps.append((trial, bool(high)))
        if high:
            code = trial
    return code, steps


def find_threshold(decide, low, high, resolution, widenings=3):
    """Input at which the decisions turn from low to high.

    A bisection inside [low, high] whose ends are checked only when the
    bracket closes on them. An end that decides the wrong way moves the
    window outward by its own width, at most `widenings` times. Returns the
    centre and width of the last bracket, whose low end decided low and high
    end decided high, and the number of decisions taken."""
    if not (math.isfinite(low) and math.isfinite(high) and low < high):
        raise SamplerError(f"empty search window {low!r} to {high!r}")
    if not resolution > 0:
        raise SamplerError(f"resolution must be positive, got {resolution!r}")
    width = high - low
    lo, hi = low, high
    lo_known = hi_known = False
    count = 0
    moves = 0
    while True:
        if lo_known and hi_known and hi - lo <= resolution:
            return (lo + hi) / 2, hi - lo, count
        if hi - lo > resolution:
            point = (lo + hi) / 2
        elif not lo_known:
            point = lo
        else:
            point = hi
        high_decision = decide(point)
        count += 1
        if high_decision:
            if point == lo:
                hi, hi_known = lo, True
                lo, lo_known = lo - width, False
                moves += 1
            else:
                hi, hi_known = point, True
        else:
            if point == hi:
                lo, lo_known = hi, True
                hi, hi_known = hi + width, False
                moves += 1
            else:
                lo, lo_known = point, True
        if moves > widenings:
            raise SamplerError(f"no threshold between {low - widenings * width:.4g} and "
                               f"{high + widenings * width:.4g} V")


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def first_crossing(time, values, level_value, start, rising):
    """Time of the first crossing of level_value after start, interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise SamplerError("time and values must be 1-D arrays of equal length, two points or more")
    if not (np.isfinite(time).all() and np.isfinite(values).all()):
        raise SamplerError("waveform holds non-finite values")
    if (np.diff(time) <= 0).any():
        raise SamplerError("time does not rise")
    after = np.flatnonzero(time >= start)
    if after.size < 2:
        raise SamplerError(f"no samples after {start:g} s")
    first = max(after[0] - 1, 0)
    above = values[first:] > level_value
    if rising:
        hits = np.flatnonzero(~above[:-1] & above[1:])
    else:
        hits = np.flatnonzero(above[:-1] & ~above[1:])
    hits = hits[time[first + hits + 1] >= start]
    if hits.size == 0:
        direction = "rising" if rising else "falling"
        raise SamplerError(f"no {direction} crossing of {level_value:g} after {start:g} s")
    index = first + hits[0]
    v0, v1 = values[index], values[index + 1]
    return float(time[index] + (level_value - v0) / (v1 - v0) * (time[index + 1] - time[index]))


def clock_to_output(time, clock, output, vdd, start, rising):
    """Delay from the first rising clock edge after start to the output's
    next move in the given direction, both at half VDD."""
    edge = first_crossing(time, clock, vdd / 2, start, rising=True)
    return first_crossing(time, output, vdd / 2, edge, rising) - edge


def slowest(delays):
    """Largest of the delays of one figure, which must all be finite and
    positive."""
    try:
        values = np.asarray(delays, dtype=float)
    except (TypeError, ValueError):
        raise SamplerError(f"delays are not all numbers: {delays!r}") from None
    if values.ndim != 1 or values.size == 0:
        raise SamplerError(f"expected a list of delays, got {delays!r}")
    if not np.isfinite(values).all() or (values <= 0).any():
        raise SamplerError(f"delays must be finite and positive: {values}")
    return float(values.max())


def read_capture(path, names):
    """{"time": t, name: values} from an ngspice wrdata file in wr_singlescale
    layout, one time column and one column a name."""
    try:
        text = open(path).read()
    except OSError as failure:
        raise SamplerError(f"{path}: {failure.strerror}") from None
    rows = [line.split() for line in text.splitlines() if line.strip()]
    width = 1 + len(names)
    if len(rows) < 2 or any(len(row) != width for row in rows):
        raise SamplerError(f"{path}: expected {width} columns in each of two rows or more")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise SamplerError(f"{path}: a value is not a number") from None
    if not np.isfinite(table).all():
        raise SamplerError(f"{path}: non-finite value")
    if (np.diff(table[:, 0]) <= 0).any():
        raise SamplerError(f"{path}: time does not rise")
    return {"time": table[:, 0], **{name: table[:, n + 1] for n, name in enumerate(names)}}


def dac_step(low, high, codes):
    """Mean step of a DAC from the thresholds at its end codes."""
    if codes < 2:
        raise SamplerError(f"a DAC needs two codes or more, got {codes}")
    if not (math.isfinite(low) and math.isfinite(high) and high > low):
        raise SamplerError(f"DAC ends {low!r} and {high!r} do not rise")
    return (high - low) / (codes - 1)
