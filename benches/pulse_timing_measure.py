# -----------------------------------------------------------------------------
# pulse_timing_measure.py  Edge and pulse timing from bench waveforms
# -----------------------------------------------------------------------------
"""Edge times, pulse start and width, and distinct pulse counts.

Times are in seconds and currents in A, as ngspice writes them. Every
function raises TimingError when a figure cannot be measured; none returns a
default in its place.
"""

from pathlib import Path

import numpy as np

MIN_PULSE = 50e-6          # least pulse peak that counts as a pulse, A
MIN_STEP  = 0.5e-3         # least current step that counts as an edge, A


class TimingError(ValueError):
    """A timing figure could not be measured."""


# -----------------------------------------------------------------------------
# wrdata files
# -----------------------------------------------------------------------------

def read_columns(path, names):
    """Read an ngspice wrdata file written with wr_singlescale into
    {"time": t, name: values}. The file must hold exactly len(names) + 1
    numeric columns and a rising time axis. The benches write no header, so
    a line that is not numeric fails wherever it stands."""
    path = Path(path)
    if not path.is_file():
        raise TimingError(f"no waveform file {path}")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise TimingError(f"{path}:{number} is not numeric") from None
        if len(values) != len(names) + 1:
            raise TimingError(f"{path}:{number} has {len(values)} columns, expected {len(names) + 1}")
        rows.append(values)
    if len(rows) < 3:
        raise TimingError(f"{path} holds {len(rows)} rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise TimingError(f"{path} holds values that are not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise TimingError(f"{path} has a time axis that does not rise")
    columns = {"time": data[:, 0]}
    for index, name in enumerate(names, start=1):
        columns[name] = data[:, index]
    return columns


# -----------------------------------------------------------------------------
# Crossings and edges
# -----------------------------------------------------------------------------

def _window(time, start, stop):
    if not start < stop:
        raise TimingError(f"empty window {start:.4g} to {stop:.4g}")
    if start < time[0] or stop > time[-1]:
        raise TimingError(f"window {start:.4g} to {stop:.4g} leaves the record {time[0]:.4g} to {time[-1]:.4g}")
    return (time >= start) & (time <= stop)


def crossing(time, values, level, start, stop, rising):
    """First time in [start, stop] at which values cross level in the given
    direction, by linear interpolation."""
    inside = np.flatnonzero(_window(time, start, stop))
    if inside.size < 2:
        raise TimingError(f"too few points between {start:.4g} and {stop:.4g}")
    t = time[inside]
    v = values[inside] - level
    if rising:
        found = np.flatnonzero((v[:-1] < 0) & (v[1:] >= 0))
    else:
        found = np.flatnonzero((v[:-1] > 0) & (v[1:] <= 0))
    if found.size == 0:
        direction = "rising" if rising else "falling"
        raise TimingError(f"no {direction} crossing of {level:.4g} between {start:.4g} and {stop:.4g}")
    index = found[0]
    return t[index] + (t[index + 1] - t[index]) * (0 - v[index]) / (v[index + 1] - v[index])


def mean_over(time, values, start, stop):
    inside = _window(time, start, stop)
    if np.count_nonzero(inside) < 2:
        raise TimingError(f"too few points between {start:.4g} and {stop:.4g}")
    return float(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def differential_edge(time, plus, minus, start, stop, rising):
    """Zero crossing of plus - minus."""
    return crossing(time, plus - minus, 0.0, start, stop, rising)


def step_edge(time, current, edge, rest, window, settle):
    """Half-way crossing of a current step after `edge`. The level before is
    the mean over `rest` ahead of the edge, the level after the mean over the
    last `settle` of `window`."""
    before = mean_over(time, current, edge - rest, edge)
    after = mean_over(time, current, edge + window - settle, edge + window)
    if abs(after - before) < MIN_STEP:
        raise TimingError(f"step of {abs(after - before):.3g} A after {edge:.4g} is under {MIN_STEP:.3g} A")
    return crossing(time, current, (before + after) / 2, edge, edge + window, rising=after > before)


# -----------------------------------------------------------------------------
# Pulses
# -----------------------------------------------------------------------------

def pulse(time, current, edge, rest, window):
    """(start, width, peak) of the first current pulse after `edge`, at half
    its own peak above the mean over `rest` ahead of the edge. The pulse must
    end inside the window."""
    base = mean_over(time, current, edge - rest, edge)
    inside = _window(time, edge, edge + window)
    peak = float(np.max(current[inside]) - base)
    if peak < MIN_PULSE:
        raise TimingError(f"no pulse after {edge:.4g}: peak {peak:.3g} A is under {MIN_PULSE:.3g} A")
    start = crossing(time, current, base + peak / 2, edge, edge + window, rising=True)
    end = crossing(time, current, base + peak / 2, start, edge + window, rising=False)
    return start, end - start, peak


def pulse_difference(one, two):
    """Larger of the start and width differences of two (start, width)
    pulses."""
    for pulse_ in (one, two):
        if pulse_ is None or None in pulse_[:2]:
            raise TimingError("a pulse to compare is missing")
    return max(abs(one[0] - two[0]), abs(one[1] - two[1]))


def earliest(starts):
    """Smallest of named starts, none of which may be missing."""
    if not starts:
        raise TimingError("no starts to compare")
    missing = [name for name, start in starts.items() if start is None]
    if missing:
        raise TimingError(f"no start for {', '.join(missing)}")
    return min(starts.values())


def distinct(pulses, tolerance, least_share):
    """Count of codes whose pulse is present and unlike every other.

    pulses maps a code to (start, width, peak). A pulse is present when its
    peak is at least least_share of the largest peak. Two present pulses are
    alike when both their starts and their widths lie within tolerance.
    """
    if not pulses:
        raise TimingError("no pulses to compare")
    largest = max(peak for _, _, peak in pulses.values())
    present = {code: (start, width) for code, (start, width, peak) in pulses.items()
               if peak >= least_share * largest}
    count = 0
    for code, (start, width) in present.items():
        alike = [other for other, (other_start, other_width) in present.items()
                 if other != code and abs(other_start - start) <= tolerance and abs(other_width - width) <= tolerance]
        if not alike:
            count += 1
    return count


def check_clear(pulses, instants, clearance, gap):
    """Fail when a pulse meets another edge's instant or another pulse.

    pulses holds (edge, start, end) and instants (edge, time). The instant
    of a pulse's own edge may fall anywhere; every other must lie at least
    clearance outside the pulse, and pulses must lie at least gap apart.
    """
    for edge, start, end in pulses:
        if not end > start:
            raise TimingError(f"pulse of edge {edge} ends at {end:.4g}, not after its start {start:.4g}")
        for other, instant in instants:
            if other != edge and start - clearance < instant < end + clearance:
                raise TimingError(f"edge {other} at {instant:.4g} falls within {clearance:.3g} of the pulse of "
                                  f"edge {edge}, {start:.4g} to {end:.4g}")
    ordered = sorted(pulses, key=lambda pulse_: pulse_[1])
    for (edge, _, end), (later, start, _) in zip(ordered, ordered[1:]):
        if start < end + gap:
            raise TimingError(f"pulses of edges {edge} and {later} lie closer than {gap:.3g}")
