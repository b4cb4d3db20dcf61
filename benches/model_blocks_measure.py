# -----------------------------------------------------------------------------
# model_blocks_measure.py  Block figures for the eye model
# -----------------------------------------------------------------------------
"""Inputs are in seconds, amperes, volts and hertz, as ngspice writes them,
and the block figures file holds ps, mA, fC and ohm. Every function raises
BlockFigureError when a figure cannot be measured or a field is out of form;
none returns a default in its place.
"""

import json
import math
from pathlib import Path

import numpy as np

import pulse_timing_measure as tm

FORMAT     = "guavel-blocks-1"
PAIRS      = 16
OFFSETS    = 8
TAPS       = 4
HEIGHTS    = 16
PULSES     = ("pg1r", "pg1f", "pg2r", "pg2f")
CHARGES    = ("sunk_zero", "sunk_one", "sourced_zero", "sourced_one")
MIN_SWING  = 0.5e-3        # least Norton step of a main edge, A
MIN_POINTS = 20            # fewest and most frequencies of the impedance
MAX_POINTS = 250


class BlockFigureError(ValueError):
    """A block figure could not be measured or written."""


# -----------------------------------------------------------------------------
# Main edge
# -----------------------------------------------------------------------------

def norton_edge(time, held, crossing, before, after, step, rising):
    """Norton current of the die from D's crossing, sink positive, on an even
    grid from -before to after.

    held is the current of the source that holds TXP, positive from TXP
    through the source to ground, so the die sinks where it is negative. The
    record must move by at least MIN_SWING the way the edge says, which a
    swapped sign or edge would break.
    """
    time = np.asarray(time, dtype=float)
    held = np.asarray(held, dtype=float)
    if time.shape != held.shape or time.size < 3:
        raise BlockFigureError("time and current must be equal arrays of three or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(held))):
        raise BlockFigureError("the held current is not finite")
    if np.any(np.diff(time) <= 0):
        raise BlockFigureError("the time axis does not rise")
    if not (before > 0 and after > 0 and step > 0):
        raise BlockFigureError("before, after and step must be positive")
    start, stop = crossing - before, crossing + after
    if start < time[0] or stop > time[-1]:
        raise BlockFigureError(f"record {start:.4g} to {stop:.4g} leaves the run {time[0]:.4g} to {time[-1]:.4g}")

    count = int(round((before + after) / step)) + 1
    offsets = np.linspace(-before, after, count)
    sink = -np.interp(crossing + offsets, time, held)
    move = sink[-1] - sink[0]
    if (move if rising else -move) < MIN_SWING:
        direction = "rise" if rising else "fall"
        raise BlockFigureError(f"the Norton current moves {move * 1e3:.3g} mA, where it must {direction} "
                               f"by {MIN_SWING * 1e3:.3g} mA or more")
    return offsets, sink


def record(offsets, current):
    """{"t_ps": [...], "i_ma": [...]} of a Norton record."""
    return {"t_ps": [round(value * 1e12, 6) for value in offsets],
            "i_ma": [round(value * 1e3, 9) for value in current]}


def txp_levels(mean, zero, one, die_ohm, line_ohm):
    """TXP's one and zero levels, V, about its mean: the Norton step from
    the zero to the one level into the die and the line in parallel. A one
    sinks more, so it sits below the mean."""
    if not (die_ohm > 0 and line_ohm > 0):
        raise BlockFigureError("the die and line resistances must be positive")
    if not one > zero:
        raise BlockFigureError(f"the one level {one * 1e3:.4g} mA does not sink more than the zero {zero * 1e3:.4g} mA")
    swing = (one - zero) * die_ohm * line_ohm / (die_ohm + line_ohm)
    return mean - swing / 2, mean + swing / 2


# -----------------------------------------------------------------------------
# Source impedance
# -----------------------------------------------------------------------------

def source_impedance(frequency, states):
    """Impedance of the die at TXP from .ac runs, each with TXP held by a
    source of 1 V AC, as complex ohm.

    states holds (real, imaginary) of the source's current for each static
    data state. The source's current is the negative of the die's
    admittance, and the states' admittances are averaged, because the data
    spends equal time in each.
    """
    frequency = np.asarray(frequency, dtype=float)
    if not MIN_POINTS <= frequency.size <= MAX_POINTS:
        raise BlockFigureError(f"{frequency.size} frequencies, not {MIN_POINTS} to {MAX_POINTS}")
    if not np.all(np.isfinite(frequency)) or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise BlockFigureError("the frequencies must be positive and rising")
    if not states:
        raise BlockFigureError("no data state to average")
    admittance = np.zeros(frequency.size, dtype=complex)
    for real, imaginary in states:
        real, imaginary = np.asarray(real, dtype=float), np.asarray(imaginary, dtype=float)
        if real.shape != frequency.shape or imaginary.shape != frequency.shape:
            raise BlockFigureError("a state's current does not match the frequencies")
        if not (np.all(np.isfinite(real)) and np.all(np.isfinite(imaginary))):
            raise BlockFigureError("a state's current is not finite")
        admittance -= real + 1j * imaginary
    admittance /= len(states)
    if np.any(admittance == 0):
        raise BlockFigureError("the die draws no current at some frequency")
    impedance = 1 / admittance
    if np.any(impedance.real <= 0):
        raise BlockFigureError("the die's resistance is not positive at every frequency")
    return impedance


def read_ac(path, count):
    """Frequency and (real, imaginary) of `count` vectors from an ngspice
    wrdata file of an .ac run written with wr_singlescale."""
    names = [f"{part}{index}" for index in range(count) for part in ("re", "im")]
    try:
        data = tm.read_columns(path, names)
    except tm.TimingError as error:
        raise BlockFigureError(f"AC file: {error}") from None
    return data["time"], [(data[f"re{index}"], data[f"im{index}"]) for index in range(count)]


# -----------------------------------------------------------------------------
# Pulses
# -----------------------------------------------------------------------------

def pulse_edge(time, current, edge, rest, window):
    """20-80 % edge of the first pulse after `edge`, the mean of its leading
    and trailing edges, from the mean over `rest` ahead of it to its peak."""
    base = tm.mean_over(time, current, edge - rest, edge)
    inside = (time >= edge) & (time <= edge + window)
    if np.count_nonzero(inside) < 3:
        raise BlockFigureError(f"too few points after {edge:.4g}")
    peak_index = np.flatnonzero(inside)[np.argmax(current[inside])]
    peak = current[peak_index] - base
    if peak < tm.MIN_PULSE:
        raise BlockFigureError(f"no pulse after {edge:.4g}: peak {peak:.3g} A")
    top = time[peak_index]
    try:
        low_up = tm.crossing(time, current, base + 0.2 * peak, edge, top, rising=True)
        high_up = tm.crossing(time, current, base + 0.8 * peak, low_up, top, rising=True)
        high_down = tm.crossing(time, current, base + 0.8 * peak, top, edge + window, rising=False)
        low_down = tm.crossing(time, current, base + 0.2 * peak, high_down, edge + window, rising=False)
    except tm.TimingError as problem:
        raise BlockFigureError(f"pulse after {edge:.4g}: {problem}") from None
    return ((high_up - low_up) + (low_down - high_down)) / 2


def pulse_charge(time, current, start, rest, window):
    """Charge of a pulse over `window` from `start`, less the mean over
    `rest` ahead of it, C."""
    base = tm.mean_over(time, current, start - rest, start)
    inside = (time >= start) & (time <= start + window)
    if start + window > time[-1] or np.count_nonzero(inside) < 3:
        raise BlockFigureError(f"window {start:.4g} to {start + window:.4g} leaves the record")
    t = time[inside]
    return float(np.trapezoid(current[inside], t) - base * (t[-1] - t[0]))


# -----------------------------------------------------------------------------
# Separable sum
# -----------------------------------------------------------------------------

def separable_sum(pulse, offset, tap_a, tap_b):
    """(start, width) of a full PG2 code from its separate parts, ps."""
    return pulse["offset_start_ps"][offset] + pulse["tap_a_ps"][tap_a], pulse["width_ps"][TAPS * tap_a + tap_b]


def sum_error(checks):
    """Largest start or width difference of full codes against their
    separable sums, ps."""
    if not checks:
        raise BlockFigureError("no full code to check")
    worst = 0.0
    for check in checks:
        try:
            differences = (check["start_ps"] - check["sum_start_ps"], check["width_ps"] - check["sum_width_ps"])
        except (KeyError, TypeError) as problem:
            raise BlockFigureError(f"full code check {check!r} is incomplete: {problem}") from None
        for difference in differences:
            if not math.isfinite(difference):
                raise BlockFigureError(f"full code check {check!r} is not finite")
            worst = max(worst, abs(difference))
    return worst


# -----------------------------------------------------------------------------
# Block figures file
# -----------------------------------------------------------------------------

def _numbers(where, values, count=None, positive=False):
    if isinstance(values, (bool, str)) or not isinstance(values, (list, tuple)):
        raise BlockFigureError(f"{where} is not a list")
    if count is not None and len(values) != count:
        raise BlockFigureError(f"{where} holds {len(values)} values, not {count}")
    if not values:
        raise BlockFigureError(f"{where} is empty")
    for value in values:
        _number(where, value, positive)


def _number(where, value, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BlockFigureError(f"{where} holds {value!r}, not a finite number")
    if positive and not value > 0:
        raise BlockFigureError(f"{where} holds {value!r}, not a positive number")


def _keys(where, table, wanted):
    if not isinstance(table, dict):
        raise BlockFigureError(f"{where} is not a table")
    if set(table) != set(wanted):
        missing = sorted(set(wanted) - set(table))
        extra = sorted(set(table) - set(wanted))
        raise BlockFigureError(f"{where}: missing {missing}, unknown {extra}")


def check_blocks(blocks):
    """Refuse block figures that are not in the interface's form. A note
    on where they came from is the one optional field."""
    wanted = ["format", "corner", "vdd", "temp", "rscale", "cscale", "txp_mean_v", "main", "source_impedance",
              "pulse_edge_ps", *PULSES, "charge_fc", "charge_width_ps", "full_code_check", "cpu_s"]
    _keys("blocks", blocks, wanted + (["note"] if "note" in blocks else []))
    if "note" in blocks and not isinstance(blocks["note"], str):
        raise BlockFigureError("note is not text")
    if blocks["format"] != FORMAT:
        raise BlockFigureError(f"format {blocks['format']!r} is not {FORMAT!r}")
    if not isinstance(blocks["corner"], str) or not blocks["corner"]:
        raise BlockFigureError("corner is not a name")
    for name in ("vdd", "rscale", "cscale", "txp_mean_v", "charge_width_ps"):
        _number(name, blocks[name], positive=True)
    _number("temp", blocks["temp"])
    _number("cpu_s", blocks["cpu_s"])

    _keys("main", blocks["main"], ["rise", "fall"])
    for edge in ("rise", "fall"):
        entry = blocks["main"][edge]
        _keys(f"main.{edge}", entry, ["t_ps", "i_ma"])
        _numbers(f"main.{edge}.t_ps", entry["t_ps"])
        _numbers(f"main.{edge}.i_ma", entry["i_ma"], len(entry["t_ps"]))
        if any(later <= earlier for earlier, later in zip(entry["t_ps"], entry["t_ps"][1:])):
            raise BlockFigureError(f"main.{edge}.t_ps does not rise")
        if not entry["t_ps"][0] <= 0 < entry["t_ps"][-1]:
            raise BlockFigureError(f"main.{edge}.t_ps does not hold D's crossing")

    impedance = blocks["source_impedance"]
    _keys("source_impedance", impedance, ["f_hz", "re_ohm", "im_ohm"])
    _numbers("source_impedance.f_hz", impedance["f_hz"], positive=True)
    count = len(impedance["f_hz"])
    _numbers("source_impedance.re_ohm", impedance["re_ohm"], count, positive=True)
    _numbers("source_impedance.im_ohm", impedance["im_ohm"], count)
    if any(later <= earlier for earlier, later in zip(impedance["f_hz"], impedance["f_hz"][1:])):
        raise BlockFigureError("source_impedance.f_hz does not rise")

    _keys("pulse_edge_ps", blocks["pulse_edge_ps"], PULSES)
    for name in PULSES:
        _number(f"pulse_edge_ps.{name}", blocks["pulse_edge_ps"][name], positive=True)

    for name in ("pg1r", "pg1f"):
        _keys(name, blocks[name], ["start_ps", "width_ps"])
        _numbers(f"{name}.start_ps", blocks[name]["start_ps"], PAIRS)
        _numbers(f"{name}.width_ps", blocks[name]["width_ps"], PAIRS, positive=True)
    for name in ("pg2r", "pg2f"):
        _keys(name, blocks[name], ["offset_start_ps", "tap_a_ps", "width_ps"])
        _numbers(f"{name}.offset_start_ps", blocks[name]["offset_start_ps"], OFFSETS)
        _numbers(f"{name}.tap_a_ps", blocks[name]["tap_a_ps"], TAPS)
        _numbers(f"{name}.width_ps", blocks[name]["width_ps"], PAIRS, positive=True)
        if blocks[name]["tap_a_ps"][0] != 0:
            raise BlockFigureError(f"{name}.tap_a_ps[0] is not 0")

    _keys("charge_fc", blocks["charge_fc"], CHARGES)
    for kind in CHARGES:
        _numbers(f"charge_fc.{kind}", blocks["charge_fc"][kind], HEIGHTS)

    checks = blocks["full_code_check"]
    if not isinstance(checks, list):
        raise BlockFigureError("full_code_check is not a list")
    for index, check in enumerate(checks):
        where = f"full_code_check[{index}]"
        _keys(where, check, ["pulse", "offset", "tap_a", "tap_b", "start_ps", "sum_start_ps", "width_ps",
                             "sum_width_ps"])
        if check["pulse"] not in ("pg2r", "pg2f"):
            raise BlockFigureError(f"{where}.pulse is {check['pulse']!r}")
        for field, top in (("offset", OFFSETS - 1), ("tap_a", TAPS - 1), ("tap_b", TAPS - 1)):
            value = check[field]
            if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= top:
                raise BlockFigureError(f"{where}.{field} = {value!r} is not an integer from 0 to {top}")
        for field in ("start_ps", "sum_start_ps", "width_ps", "sum_width_ps"):
            _number(f"{where}.{field}", check[field])


def write_blocks(path, blocks):
    """Check the block figures and write them as JSON. A file that fails
    the check is never written."""
    check_blocks(blocks)
    text = json.dumps(blocks, indent=1, allow_nan=False) + "\n"
    Path(path).write_text(text)
    return Path(path)
