# -----------------------------------------------------------------------------
# serializer_measure.py  Bit check, timing margins and duty cycle
# -----------------------------------------------------------------------------
"""Figures of the serializer bench from its waveforms.

Times are in seconds and levels in volts. Every failure to measure raises
MeasureError, and no figure is returned in place of one that was not found.
"""

import math
from pathlib import Path

import numpy as np

SETTLED       = 0.8    # share of a swing that counts as settled
MAX_ERROR_SHARE = 0.25  # largest share of wrong bits at an accepted alignment
MIN_CYCLES    = 4      # clock periods needed for a duty cycle


class MeasureError(ValueError):
    """A figure could not be measured."""


# -----------------------------------------------------------------------------
# Waveforms
# -----------------------------------------------------------------------------

def read_columns(path, names):
    """{"time": t, name: values} from an ngspice wrdata file in wr_singlescale layout."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    width = 1 + len(names)
    if any(len(row) != width for row in rows):
        raise MeasureError(f"{path}: rows do not all hold time and the {len(names)} vectors {list(names)}")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number") from None
    time, _ = _waveform(table[:, 0], table[:, 1])
    for column in range(1, width):
        if not np.isfinite(table[:, column]).all():
            raise MeasureError(f"{path}: {names[column - 1]} holds non-finite values")
    return {"time": time, **{name: table[:, column + 1] for column, name in enumerate(names)}}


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


def crossings(time, values, level, direction=0):
    """Times where values cross level, rising (+1), falling (-1) or both (0)."""
    time, values = _waveform(time, values)
    above = values >= level
    index = np.flatnonzero(above[1:] != above[:-1])
    if direction > 0:
        index = index[above[index + 1]]
    elif direction < 0:
        index = index[~above[index + 1]]
    v0, v1 = values[index], values[index + 1]
    fraction = (level - v0) / (v1 - v0)
    return time[index] + fraction * (time[index + 1] - time[index])


def transitions(time, values, low, high):
    """(start, end) of every move between the settled bands of low and high.

    A move starts where the signal leaves the band it came from (SETTLED of
    the swing away from the far level) and ends where it enters the other.
    """
    time, values = _waveform(time, values)
    if not high > low:
        raise MeasureError(f"high level {high} must exceed low level {low}")
    near_low = low + (1 - SETTLED) * (high - low)
    near_high = low + SETTLED * (high - low)
    middle = (low + high) / 2
    moves = []
    for direction in (1, -1):
        start_level, end_level = (near_low, near_high) if direction > 0 else (near_high, near_low)
        starts = crossings(time, values, start_level, direction)
        ends = crossings(time, values, end_level, direction)
        for mid in crossings(time, values, middle, direction):
            before = starts[starts <= mid]
            after = ends[ends >= mid]
            start = before[-1] if before.size else time[0]
            end = after[0] if after.size else time[-1]
            moves.append((start, end, mid))
    moves.sort(key=lambda move: move[2])
    return [(start, end) for start, end, _ in moves]


# -----------------------------------------------------------------------------
# Bit check
# -----------------------------------------------------------------------------

def bit_phase(time, diff, ui, start, stop):
    """Offset of the bit centres from t = 0, modulo ui, from the zero crossings."""
    edges = crossings(time, diff, 0.0)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 8:
        raise MeasureError(f"only {edges.size} data edges between {start:.4g} and {stop:.4g} s")
    angle = 2 * np.pi * (edges % ui) / ui
    mean = np.angle(np.exp(1j * angle).mean())
    return (mean / (2 * np.pi) * ui + ui / 2) % ui


def check_bits(time, diff, sent_bits, word_edges, ui, start, stop, max_latency):
    """Bit errors, bits checked and latency of a serial stream at D.

    sent_bits holds eight bits a word in serial order, and word_edges the
    clock edge that takes each word into the registers. D is sampled at its
    bit centres between start and stop. The latency runs from a word's edge to
    the centre of its first bit, searched in whole bits up to max_latency.
    """
    time, diff = _waveform(time, diff)
    bits = np.asarray(sent_bits)
    edges = np.asarray(word_edges, dtype=float)
    if bits.ndim != 1 or bits.size == 0 or not np.isin(bits, (0, 1)).all():
        raise MeasureError("sent bits must be a non-empty sequence of 0 and 1")
    if bits.size != 8 * edges.size:
        raise MeasureError(f"{bits.size} bits do not fill the {edges.size} words of the clock edges")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"check window {start:.4g} to {stop:.4g} s leaves the record")

    phase = bit_phase(time, diff, ui, start, stop)
    first = math.ceil((start - phase) / ui)
    last = math.floor((stop - phase) / ui)
    centres = phase + np.arange(first, last + 1) * ui
    decided = (np.interp(centres, time, diff) > 0).astype(int)

    # slot of each word's first bit for a latency of zero slots
    base = np.round((edges - phase) / ui).astype(int) - first
    best = None
    for shift in range(0, math.ceil(max_latency / ui) + 1):
        slots = base + shift
        whole = (slots >= 0) & (slots + 7 < decided.size)
        if not whole.any():
            continue
        index = (slots[whole][:, None] + np.arange(8)[None, :]).ravel()
        wanted = bits.reshape(-1, 8)[whole].ravel()
        errors = int((decided[index] != wanted).sum())
        share = errors / wanted.size
        if best is None or share < best[0]:
            best = (share, errors, wanted.size, shift, slots[whole], edges[whole])
    if best is None:
        raise MeasureError("no whole word lies inside the check window")
    share, errors, checked, shift, slots, used = best
    if share > MAX_ERROR_SHARE:
        raise MeasureError(f"no alignment found: the best has {errors} of {checked} bits wrong")
    latency = float(np.mean(centres[slots] - used))
    return errors, checked, latency


# -----------------------------------------------------------------------------
# Timing margins
# -----------------------------------------------------------------------------

def sampling_margin(data, opens, closes=None):
    """Least setup and hold of data moves around sampling windows.

    data is a list of move lists from transitions(). A window runs from
    opens[k] to closes[k], and a latch that samples at one instant has both at
    that instant. Setup runs from the end of the last move before a window to
    its opening, and hold from its closing to the start of the next move. A
    move inside a window counts against the nearer side. Returns (setup, hold).
    """
    opens = np.asarray(opens, dtype=float)
    closes = opens if closes is None else np.asarray(closes, dtype=float)
    if opens.size == 0 or opens.shape != closes.shape:
        raise MeasureError("sampling windows need as many openings as closings, one or more")
    if (closes < opens).any():
        raise MeasureError("a sampling window closes before it opens")
    setup = hold = math.inf
    for moves in data:
        if not moves:
            raise MeasureError("a data input never moves, so its margin is unknown")
        moves = np.asarray(moves, dtype=float)
        middle = moves.mean(axis=1)
        for opening, closing in zip(opens, closes):
            centre = (opening + closing) / 2
            before = moves[middle <= centre]
            after = moves[middle > centre]
            if before.size:
                setup = min(setup, opening - before[-1, 1])
            if after.size:
                hold = min(hold, after[0, 0] - closing)
    if math.isinf(setup) or math.isinf(hold):
        raise MeasureError("no data move on one side of the sampling windows")
    return setup, hold


def margin_share(setup, hold, ui):
    """Setup plus hold in percent of ui, or the failing side alone when either is not positive."""
    if min(setup, hold) > 0:
        return 100 * (setup + hold) / ui
    return 100 * min(setup, hold) / ui


def windows(rises, falls, start, stop, high=True):
    """(opens, closes) of the windows in which a select is high, or low, inside start to stop."""
    first, second = (rises, falls) if high else (falls, rises)
    opens, closes = [], []
    for opening in first[(first >= start) & (first <= stop)]:
        later = second[second > opening]
        if later.size and later[0] <= stop:
            opens.append(opening)
            closes.append(later[0])
    if not opens:
        raise MeasureError(f"no whole select window between {start:.4g} and {stop:.4g} s")
    return np.array(opens), np.array(closes)


# -----------------------------------------------------------------------------
# Clock and supply
# -----------------------------------------------------------------------------

def duty_error(time, diff, start, stop):
    """Half the difference of mean high and low times of a differential clock."""
    rises = crossings(time, diff, 0.0, 1)
    falls = crossings(time, diff, 0.0, -1)
    rises = rises[(rises >= start) & (rises <= stop)]
    falls = falls[(falls >= start) & (falls <= stop)]
    highs = [falls[falls > rise][0] - rise for rise in rises if (falls > rise).any()]
    lows = [rises[rises > fall][0] - fall for fall in falls if (rises > fall).any()]
    if min(len(highs), len(lows)) < MIN_CYCLES:
        raise MeasureError(f"only {min(len(highs), len(lows))} clock cycles between {start:.4g} and {stop:.4g} s")
    return abs(np.mean(highs) - np.mean(lows)) / 2


def mean_current(time, current, start, stop):
    """Mean current drawn from a supply source, ngspice's sign turned to positive."""
    time, current = _waveform(time, current)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s leaves the record")
    grid = np.linspace(start, stop, 20001)
    return -float(np.trapezoid(np.interp(grid, time, current), grid) / (stop - start))
