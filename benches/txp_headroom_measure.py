# -----------------------------------------------------------------------------
# txp_headroom_measure.py  Least levels and pulse charge at TXP
# -----------------------------------------------------------------------------

import math
import re

import numpy as np


class HeadroomError(ValueError):
    pass


def _window(time, values, start, stop):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise HeadroomError(f"time and values differ in shape: {time.shape} and {values.shape}")
    if time.size < 2 or np.any(np.diff(time) <= 0):
        raise HeadroomError("time must rise through at least two points")
    if not (np.isfinite(time).all() and np.isfinite(values).all()):
        raise HeadroomError("non-finite sample")
    if not start < stop:
        raise HeadroomError(f"empty window {start:g} to {stop:g}")
    if start < time[0] or stop > time[-1]:
        raise HeadroomError(f"window {start:g} to {stop:g} leaves the run {time[0]:g} to {time[-1]:g}")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return grid, np.interp(grid, time, values)


def least(time, values, start, stop):
    """Smallest value in [start, stop], the ends interpolated."""
    _, window = _window(time, values, start, stop)
    return float(window.min())


def mean(time, values, start, stop):
    """Time average over [start, stop]."""
    grid, window = _window(time, values, start, stop)
    return float(np.trapezoid(window, grid) / (stop - start))


def pulse_charge(time, current, start, stop, rest_start, rest_stop):
    """Charge of a current pulse in [start, stop] above the current's own
    average over [rest_start, rest_stop], which must end before the pulse."""
    if rest_stop > start:
        raise HeadroomError("the rest window must end before the pulse window starts")
    rest = mean(time, current, rest_start, rest_stop)
    grid, window = _window(time, current, start, stop)
    return float(np.trapezoid(window - rest, grid))


def first_crossing(time, values, level, start, stop, rising):
    """Time of the first crossing of `level` in the given direction inside
    [start, stop], interpolated between samples."""
    grid, window = _window(time, values, start, stop)
    above = window > level
    if rising:
        hits = np.flatnonzero(~above[:-1] & above[1:])
    else:
        hits = np.flatnonzero(above[:-1] & ~above[1:])
    if hits.size == 0:
        direction = "rising" if rising else "falling"
        raise HeadroomError(f"no {direction} crossing of {level:g} between {start:g} and {stop:g}")
    index = hits[0]
    fraction = (level - window[index]) / (window[index + 1] - window[index])
    return float(grid[index] + fraction * (grid[index + 1] - grid[index]))


def half_height_width(time, values, rest, start, stop):
    """Width at half height of the first pulse above `rest` in [start, stop],
    from its rising to its falling crossing."""
    _, window = _window(time, values, start, stop)
    peak = float(window.max()) - rest
    if not peak > 0:
        raise HeadroomError(f"no pulse above {rest:g} between {start:g} and {stop:g}")
    level = rest + peak / 2
    rise = first_crossing(time, values, level, start, stop, rising=True)
    fall = first_crossing(time, values, level, rise, stop, rising=False)
    return fall - rise


def at_least(time, values, other, start, stop):
    """Time of the least of `values` in [start, stop] and the value of `other`
    at that time, both interpolated between samples."""
    grid, window = _window(time, values, start, stop)
    _, paired = _window(time, other, start, stop)
    index = int(np.argmin(window))
    return float(grid[index]), float(paired[index])


# -----------------------------------------------------------------------------
# Main sink
# -----------------------------------------------------------------------------

def share(part, whole):
    """`part` in % of `whole`, both positive currents."""
    part, whole = _finite(part, "part"), _finite(whole, "whole")
    if not (part > 0 and whole > 0):
        raise HeadroomError(f"currents must be positive: {part:g} of {whole:g}")
    return 100 * part / whole


def printed(report, name):
    """Value of `name = number` printed exactly once in a simulator log."""
    pattern = re.compile(r"^\s*" + re.escape(name) + r"\s*=\s*(\S+)\s*$", re.MULTILINE)
    found = pattern.findall(report)
    if len(found) != 1:
        raise HeadroomError(f"{name} printed {len(found)} times, not once")
    try:
        return _finite(float(found[0]), name)
    except ValueError:
        raise HeadroomError(f"{name} is not a number: {found[0]!r}") from None


# -----------------------------------------------------------------------------
# Worst case
# -----------------------------------------------------------------------------

def _finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise HeadroomError(f"{what} is not a number: {value!r}")
    if not math.isfinite(value):
        raise HeadroomError(f"{what} is not finite: {value!r}")
    return float(value)


def worst(figures):
    """Label and value of the least of {label: value}."""
    if not figures:
        raise HeadroomError("no figures to pick the worst from")
    values = {label: _finite(value, f"figure {label!r}") for label, value in figures.items()}
    label = min(values, key=values.get)
    return label, values[label]


# -----------------------------------------------------------------------------
# Steady state of the coupling capacitor
# -----------------------------------------------------------------------------

def steady_mean(first, second):
    """TXP mean at which no mean current flows into the far end, and the
    chip's resistance at TXP, from two runs of one pattern and codes started
    at different capacitor levels. Each run is (TXP mean, mean current into
    the far end), and TXP = steady - resistance * current."""
    (first_mean, first_current), (second_mean, second_current) = first, second
    values = [_finite(value, what) for value, what in ((first_mean, "first mean"), (first_current, "first current"),
                                                      (second_mean, "second mean"), (second_current, "second current"))]
    first_mean, first_current, second_mean, second_current = values
    if first_current == second_current:
        raise HeadroomError(f"both runs carry {first_current:g} A into the far end, no slope")
    resistance = -(second_mean - first_mean) / (second_current - first_current)
    if not resistance > 0:
        raise HeadroomError(f"TXP rises with the current it sends out, {resistance:g} ohm")
    return first_mean + resistance * first_current, resistance
