# -----------------------------------------------------------------------------
# edge_measure.py  Edge detector toggle check and delays
# -----------------------------------------------------------------------------
"""Toggle errors and clock-to-output delays of a divider clocked by data.

Times are in seconds and levels in volts, both differential. Every failure to
measure raises MeasureError, and no figure is returned in place of one that
was not found.
"""

import numpy as np

from measure import MeasureError


def _waveform(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise MeasureError("time and values must be 1-D arrays of equal length, two points or more")
    if not (np.isfinite(time).all() and np.isfinite(values).all()):
        raise MeasureError("waveform holds non-finite values")
    if (np.diff(time) <= 0).any():
        raise MeasureError("time does not increase")
    return time, values


def crossings(time, values, direction=0):
    """Zero crossings, rising (+1), falling (-1) or both (0), as (times, signs)."""
    time, values = _waveform(time, values)
    above = values >= 0
    index = np.flatnonzero(above[1:] != above[:-1])
    signs = np.where(above[index + 1], 1, -1)
    if direction:
        keep = signs == direction
        index, signs = index[keep], signs[keep]
    v0, v1 = values[index], values[index + 1]
    times = time[index] - v0 * (time[index + 1] - time[index]) / (v1 - v0)
    return times, signs


def toggle_check(time, data, out, start, min_level, guard, max_delay):
    """Check that `out` toggles once after every rising edge of `data`.

    Each rising data edge after `start` opens a window that closes at the next
    rising edge, or `guard` before the end of the record for the last one. An
    edge is an error unless `out` crosses zero exactly once in its window, within
    `max_delay` of the edge and away from the sign it held at the edge, and
    holds at least `min_level` just before the window closes. Returns (errors, edges, delays), where delays
    maps the output's new sign (+1 or -1) to the delays of the good edges.
    """
    time, data = _waveform(time, data)
    _, out = _waveform(time, out)
    if min_level <= 0 or guard <= 0 or max_delay <= 0:
        raise MeasureError("min_level, guard and max_delay must be positive")
    if not time[0] <= start < time[-1] - guard:
        raise MeasureError(f"start {start:.6e} leaves no room in the record {time[0]:.6e} to {time[-1]:.6e}")

    edges, _ = crossings(time, data, +1)
    edges = edges[edges > start]
    if edges.size < 2:
        raise MeasureError(f"found {edges.size} rising data edges after {start:.6e}, need two or more")
    moves, signs = crossings(time, out)
    closes = np.append(edges[1:], time[-1] - guard)
    if closes[-1] <= edges[-1]:
        closes, edges = closes[:-1], edges[:-1]

    errors = 0
    delays = {+1: [], -1: []}
    for edge, close in zip(edges, closes):
        inside = (moves > edge) & (moves <= close)
        before = np.interp(edge, time, out)
        after = np.interp(close - min(guard, (close - edge) / 4), time, out)
        delay = moves[inside][0] - edge if inside.sum() == 1 else np.inf
        if delay > max_delay or np.sign(after) == np.sign(before) or abs(after) < min_level:
            errors += 1
            continue
        delays[int(signs[inside][0])].append(float(delay))
    return errors, edges.size, delays
