# -----------------------------------------------------------------------------
# figures.py  Far-end runs and measurements
# -----------------------------------------------------------------------------

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
VCSEL_SOURCE = ROOT / "farend" / "vcsel.va"
VCSEL_OSDI = ROOT / "build" / "osdi" / "vcsel.osdi"
FAREND = ROOT / "farend" / "farend.sp"

# ngspice says these when a run has gone wrong, even with exit code 0
FAILURE = re.compile(r"error|timestep too small|singular matrix|simulation interrupted|no such vector"
                     r"|not available", re.IGNORECASE)
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.()#,]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(?:$|\s)")


class FigureError(RuntimeError):
    pass


# =============================================================================
# Running ngspice
# =============================================================================

def tools():
    """Paths of ngspice and the compiled laser. Anything missing is an error."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise FigureError("ngspice is not on PATH")
    if shutil.which("openvaf") is None:
        raise FigureError("openvaf is not on PATH, so the laser model cannot be built")
    if not VCSEL_OSDI.is_file():
        raise FigureError(f"{VCSEL_OSDI} is missing, run make osdi")
    if VCSEL_OSDI.stat().st_mtime < VCSEL_SOURCE.stat().st_mtime:
        raise FigureError(f"{VCSEL_OSDI} is older than its source, run make osdi")
    return ngspice, VCSEL_OSDI


def run(deck, folder, name="deck"):
    """Run one deck in folder with one thread. Returns the log text."""
    ngspice, osdi = tools()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run([ngspice, "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise FigureError(f"ngspice exited with {done.returncode}: {tail(log)}")
    bad = [line for line in log.splitlines() if FAILURE.search(line)]
    if bad:
        raise FigureError(f"ngspice reported: {bad[0].strip()}")
    return log


def tail(text, lines=5):
    return " | ".join(text.strip().splitlines()[-lines:])


# =============================================================================
# Reading results
# =============================================================================

def printed(log, names):
    """Values printed as "name = number", the last of each. A missing name is an error."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise FigureError(f"not printed: {', '.join(missing)}")
    return {name: found[name.lower()] for name in names}


def columns(path, count):
    """wrdata output as (x, y1, y2, ...). Every row must hold 2*count numbers."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path.name} was not written")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise FigureError(f"{path.name} line {number} is not numeric") from None
        if len(values) != 2 * count:
            raise FigureError(f"{path.name} line {number} has {len(values)} numbers, not {2 * count}")
        rows.append(values)
    if len(rows) < 2:
        raise FigureError(f"{path.name} holds fewer than two rows")
    table = np.array(rows)
    return (table[:, 0],) + tuple(table[:, 2 * k + 1] for k in range(count))


def _checked(x, y, least=3):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < least:
        raise FigureError("x and y must be equal 1-D arrays of at least %d points" % least)
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise FigureError("waveform holds NaN or infinity")
    if np.any(np.diff(x) <= 0):
        raise FigureError("x must rise")
    return x, y


# =============================================================================
# Measurements
# =============================================================================

def bandwidth_3db(freq, magnitude):
    """First frequency where |H| falls 3 dB under its lowest-frequency value."""
    freq, magnitude = _checked(freq, magnitude)
    if np.any(magnitude <= 0):
        raise FigureError("magnitude must be positive")
    level = 20 * np.log10(magnitude / magnitude[0])
    below = np.nonzero(level < -10 * np.log10(2))[0]
    if below.size == 0:
        raise FigureError("response never falls 3 dB")
    k = below[0]
    logf = np.interp(-10 * np.log10(2), [level[k], level[k - 1]], np.log10([freq[k], freq[k - 1]]))
    return 10 ** logf


def threshold_and_slope(current, power, low, high):
    """Straight line through the L-I points from low to high: (threshold, slope)."""
    current, power = _checked(current, power)
    inside = (current >= low) & (current <= high)
    if inside.sum() < 3:
        raise FigureError("fewer than three L-I points in the fit range")
    slope, offset = np.polyfit(current[inside], power[inside], 1)
    if slope <= 0:
        raise FigureError("light does not rise with current")
    return -offset / slope, slope


def peak(time, value):
    """Largest value and its time, refined by a parabola through three samples."""
    time, value = _checked(time, value)
    k = int(np.argmax(value))
    if k == 0 or k == time.size - 1:
        raise FigureError("peak lies at the end of the record")
    t3, v3 = time[k - 1:k + 2], value[k - 1:k + 2]
    a, b, c = np.polyfit(t3 - t3[1], v3, 2)
    if a >= 0:
        return time[k], value[k]
    shift = -b / (2 * a)
    return t3[1] + shift, c - b * b / (4 * a)


def ringing(time, value, edge, settle):
    """First extreme after an edge and the opposite extreme after it.

    Returns (first, second) as offsets from the settled level, the mean over
    the last 10 % of the window [edge, settle]. After a rising step a damped
    laser gives first > 0 (overshoot) and second < 0 (undershoot). After a
    falling step the signs swap.
    """
    time, value = _checked(time, value)
    window = (time >= edge) & (time <= settle)
    if window.sum() < 20:
        raise FigureError("too few points between the edge and the settled time")
    t, v = time[window], value[window]
    tail_start = t[0] + 0.9 * (t[-1] - t[0])
    final = v[t >= tail_start].mean()
    start = v[0]
    rising = final > start
    if abs(final - start) < 1e-9:
        raise FigureError("no step between the edge and the settled time")

    offset = v - final
    k1 = int(np.argmax(offset) if rising else np.argmin(offset))
    rest = offset[k1:]
    k2 = int(np.argmin(rest) if rising else np.argmax(rest))
    return offset[k1], rest[k2]


def rise_time(time, value, low=0.1, high=0.9):
    """Time from low to high fraction of a step, first crossings."""
    time, value = _checked(time, value)
    start, final = value[0], value[-1]
    span = final - start
    if abs(span) < 1e-12:
        raise FigureError("no step")
    fraction = (value - start) / span
    return _crossing(time, fraction, high) - _crossing(time, fraction, low)


def _crossing(time, fraction, level):
    above = np.nonzero(fraction >= level)[0]
    if above.size == 0 or above[0] == 0:
        raise FigureError(f"step never crosses {level:g}")
    k = above[0]
    return np.interp(level, [fraction[k - 1], fraction[k]], [time[k - 1], time[k]])


def pulse_agreement(time, pulse, reference_time, reference, ui):
    """How far a pulse lies from a reference pulse, each on its own time axis.

    Returns the peak's shift in time (later is positive), the peak's height
    over the reference's less one, the largest difference over the
    reference's span as a fraction of its peak, and the sum after the
    reference's peak plus one UI over the reference's sum there, less one.
    Each peak is taken on its own samples, because a parabola through
    interpolated samples snaps to the coarser axis.
    """
    time, pulse = _checked(time, pulse)
    reference_time, reference = _checked(reference_time, reference)
    if reference_time[0] < time[0] or reference_time[-1] > time[-1]:
        raise FigureError("the pulse does not span the reference")
    when, height = peak(time, pulse)
    reference_when, reference_height = peak(reference_time, reference)
    if reference_height <= 0:
        raise FigureError("the reference has no positive peak")

    on_reference = np.interp(reference_time, time, pulse)
    after = reference_time > reference_when + ui
    tail = reference[after].sum()
    if after.sum() < 3 or tail <= 0:
        raise FigureError("the reference has no tail after its peak")
    return {
        "shift":     when - reference_when,
        "height":    height / reference_height - 1,
        "deviation": np.max(np.abs(on_reference - reference)) / reference_height,
        "tail":      on_reference[after].sum() / tail - 1,
    }


def characteristic_impedance(z_open, z_short):
    """Z0 of a symmetric line from its input impedance with the far end open
    and shorted, sqrt(Zopen*Zshort). numpy's root has a real part of at least
    zero, the passive one."""
    z_open = np.asarray(z_open, dtype=complex)
    z_short = np.asarray(z_short, dtype=complex)
    if z_open.shape != z_short.shape:
        raise FigureError("open and shorted impedances differ in length")
    if not (np.all(np.isfinite(z_open)) and np.all(np.isfinite(z_short))):
        raise FigureError("impedance holds NaN or infinity")
    if np.any(z_open == 0) or np.any(z_short == 0):
        raise FigureError("an input impedance is zero")
    return np.sqrt(z_open * z_short)


def impedance_table(open_path, short_path, frequencies):
    """|Z0| at each frequency, from wrdata of the real and imaginary input
    impedance with the far end open and with it shorted. Every frequency must
    be a row of both."""
    open_freq, open_real, open_imag = columns(open_path, 2)
    short_freq, short_real, short_imag = columns(short_path, 2)
    if open_freq.shape != short_freq.shape or np.any(open_freq != short_freq):
        raise FigureError("open and shorted runs differ in frequency")
    z0 = characteristic_impedance(open_real + 1j * open_imag, short_real + 1j * short_imag)
    found = {}
    for wanted in frequencies:
        rows = np.nonzero(np.isclose(open_freq, wanted, rtol=1e-6, atol=0))[0]
        if rows.size != 1:
            raise FigureError(f"no single row at {wanted:g} Hz")
        found[wanted] = abs(z0[rows[0]])
    return found


# =============================================================================
# Post script of the farend bench
# =============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="Trace |Z0| from a farend bench run")
    parser.add_argument("folder", nargs="?", type=Path, help="run folder, $SIGNOFF_DIR by default")
    args = parser.parse_args(argv)
    folder = args.folder
    if folder is None:
        if "SIGNOFF_DIR" not in os.environ:
            print("error: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
            return 1
        folder = Path(os.environ["SIGNOFF_DIR"])

    try:
        table = impedance_table(folder / "trace_open.txt", folder / "trace_short.txt", [1e9, 8e9])
    except FigureError as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 1
    print(f"z0_1ghz_ohm = {table[1e9]:.4f}")
    print(f"z0_8ghz_ohm = {table[8e9]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
