# -----------------------------------------------------------------------------
# measure.py  Lane bit compare, eye, wake and energy
# -----------------------------------------------------------------------------
"""Figures of a lane run from its optical power and supply currents.

Times are in seconds, optical power in mW (the laser's power node) and
supply currents in A as ngspice writes them. A figure that cannot be measured
raises MeasureError and is never replaced by a default.
"""

import math
from pathlib import Path

import numpy as np

LOCK_RUN        = 32       # correct bits in a row that open the check
MIN_CHECKED     = 127      # least checked bits for a valid eye
CLEARANCE       = 0.10     # share of OMA a bit must clear the mid-level by
SETTLED_RUN     = 3        # equal bits before a bit that counts for P1 and P0
ALIGN_WINDOW    = 127      # bits at the end of the run that set the latency
MAX_LATENCY     = 256      # latencies searched, in bits
MIN_CORRELATION = 0.5      # least correlation of a clear match
SIDE_RATIO      = 0.5      # largest share of it allowed at another latency
PHASE_STEP      = 1e-12    # sampling phase grid, at most


class MeasureError(ValueError):
    """A figure could not be measured."""


# -----------------------------------------------------------------------------
# wrdata files
# -----------------------------------------------------------------------------

def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def read_wrdata(path, names, single_scale=False):
    """Read an ngspice wrdata file into {"time": t, name: values, ...}.

    `names` label the vectors in the order they were written. The default
    layout has a time column before every vector, and single_scale=True reads
    the one-time-column layout of wr_singlescale. A wr_vecnames header is
    accepted as the first line.
    """
    names = list(names)
    if not names:
        raise MeasureError("no vector names given")
    if "time" in names or len(set(names)) != len(names):
        raise MeasureError(f"vector names must be unique and not 'time': {names}")
    width = 1 + len(names) if single_scale else 2 * len(names)

    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [(number, line.split()) for number, line in
             enumerate(path.read_text().splitlines(), start=1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    # header from wr_vecnames
    header = lines[0][1]
    if not any(_is_number(word) for word in header):
        lines = lines[1:]
        if len(header) != width:
            raise MeasureError(f"{path}: header has {len(header)} columns, expected {width} for {names}")
        if not lines:
            raise MeasureError(f"{path}: header and no data")

    if len(lines[0][1]) != width:
        raise MeasureError(f"{path}: {len(lines[0][1])} columns do not hold the vectors {names}")

    rows = np.empty((len(lines), width))
    for row, (number, words) in enumerate(lines):
        if len(words) != width:
            raise MeasureError(f"{path}:{number}: {len(words)} columns, expected {width}")
        try:
            rows[row] = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {' '.join(words)!r}") from None
    if not np.isfinite(rows).all():
        raise MeasureError(f"{path}: non-finite value")
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two time points")

    time = rows[:, 0]
    if not single_scale:
        for column in range(2, width, 2):
            if not np.array_equal(rows[:, column], time):
                raise MeasureError(f"{path}: time column {column + 1} differs from column 1")
        values = rows[:, 1::2]
    else:
        values = rows[:, 1:]

        # a default-layout file read as single scale shows time again
        for column in range(values.shape[1]):
            if np.array_equal(values[:, column], time):
                raise MeasureError(f"{path}: column {column + 2} repeats the time column, "
                                   f"so the file is not in single-scale layout")
    steps = np.diff(time)
    if (steps <= 0).any():
        bad = int(np.argmax(steps <= 0))
        raise MeasureError(f"{path}: time does not increase after t = {time[bad]:.6e}")

    data = {"time": time}
    for column, name in enumerate(names):
        data[name] = values[:, column].copy()
    return data


# -----------------------------------------------------------------------------
# sampling
# -----------------------------------------------------------------------------

def _check_waveform(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise MeasureError("time and values must be 1-D arrays of equal length, two points or more")
    if not (np.isfinite(time).all() and np.isfinite(values).all()):
        raise MeasureError("waveform holds non-finite values")
    if (np.diff(time) <= 0).any():
        raise MeasureError("time does not increase")
    return time, values


def sample(time, values, times):
    """Linear interpolation of a waveform at `times`, all inside the record."""
    time, values = _check_waveform(time, values)
    times = np.asarray(times, dtype=float)
    if times.size and (times.min() < time[0] or times.max() > time[-1]):
        raise MeasureError(f"sample times {times.min():.6e} to {times.max():.6e} leave the record "
                           f"{time[0]:.6e} to {time[-1]:.6e}")
    return np.interp(times, time, values)


def _phase_grid(ui, step):
    count = max(1, math.ceil(ui / step - 1e-9))
    return count, ui / count


def _plateau_centre(values, index, tolerance):
    """Middle of the circular run of near-best values that holds `index`,
    as a column index from 0 up to the length."""
    count = len(values)
    near = values >= values[index] - tolerance
    if near.all():
        return float(index)
    left = 0
    while near[(index - left - 1) % count]:
        left += 1
    right = 0
    while near[(index + right + 1) % count]:
        right += 1
    return (index + (right - left) / 2) % count


def _scan(time, power, starts, offsets):
    return np.interp(starts[:, None] + offsets[None, :], time, power)


# -----------------------------------------------------------------------------
# alignment
# -----------------------------------------------------------------------------

def align(time, power, sent_bits, bit0_time, ui, window=ALIGN_WINDOW,
          max_latency=MAX_LATENCY, phase_step=PHASE_STEP):
    """Latency and sampling phase of the light against the sent bits.

    Bit k is sampled at bit0_time + (k + latency)*ui + phase. The latency is
    found by correlation over the last `window` bits of the run, and the phase
    is the centre of that window's eye. Returns (latency, phase, correlation).
    """
    time, power = _check_waveform(time, power)
    bits = _check_bits(sent_bits)
    count, step = _phase_grid(ui, phase_step)
    offsets = np.arange(count) * step
    level = 2.0 * bits - 1.0

    # correlation at every latency and phase
    scores = np.full((max_latency + 1, count), -np.inf)
    windows = {}
    for latency in range(max_latency + 1):
        last = min(bits.size - 1, math.floor((time[-1] - bit0_time) / ui + 1e-9) - latency - 1)
        first = last - window + 1
        if first < 0 or bit0_time + (first + latency) * ui < time[0]:
            continue
        ks = np.arange(first, last + 1)
        samples = _scan(time, power, bit0_time + (ks + latency) * ui, offsets)
        centred = samples - samples.mean(axis=0)
        expected = level[ks] - level[ks].mean()
        norm = np.sqrt((centred ** 2).sum(axis=0) * (expected ** 2).sum())
        with np.errstate(invalid="ignore", divide="ignore"):
            scores[latency] = np.where(norm > 0, (centred * expected[:, None]).sum(axis=0) / norm, 0.0)
        windows[latency] = ks
    if not windows:
        raise MeasureError(f"record too short for a {window}-bit alignment window")

    best = scores.max()
    if not best >= MIN_CORRELATION:
        raise MeasureError(f"no latency matches the sent bits (best correlation {best:.3f})")

    latency, column = (int(value) for value in np.argwhere(scores >= best - 1e-9)[0])

    # latency shifts under which the sent pattern repeats over the window
    ks = windows[latency]
    repeats = [shift for shift in range(-latency, max_latency - latency + 1)
               if ks[0] - shift >= 0 and ks[-1] - shift < bits.size
               and np.array_equal(bits[ks - shift], bits[ks])]

    # every other latency must score far lower
    delays = np.arange(max_latency + 1)[:, None] * ui + offsets[None, :]
    matches = (latency + np.array(repeats)) * ui + offsets[column]
    distance = np.abs(delays[..., None] - matches).min(axis=-1)
    far = (distance >= 1.5 * ui) & np.isfinite(scores)
    if far.any() and scores[far].max() >= SIDE_RATIO * best:
        other, _ = np.argwhere(far & (scores == scores[far].max()))[0]
        raise MeasureError(f"ambiguous alignment: latency {other} scores "
                           f"{scores[far].max():.3f} against {best:.3f} at {latency}")

    # report the smallest of the repeating latencies
    smaller = [latency + shift for shift in repeats if latency + shift in windows]
    latency = min(smaller)

    # eye centre of the window, on the UI around the correlation peak
    ks = windows[latency]
    centred_offsets = offsets[column] - ui / 2 + offsets
    starts = bit0_time + (ks + latency) * ui
    inside = (starts + centred_offsets[0] >= time[0]) & (starts + centred_offsets[-1] <= time[-1])
    ks, starts = ks[inside], starts[inside]
    samples = _scan(time, power, starts, centred_offsets)
    opening = _opening(samples, bits[ks])
    index = int(np.argmax(opening))
    centre = _plateau_centre(opening, index, 1e-6 * np.ptp(power))

    total = latency * ui + offsets[column] - ui / 2 + centre * step
    latency = math.floor(total / ui + 1e-9)
    phase = total - latency * ui
    return latency, phase, float(best)


def _check_bits(sent_bits):
    bits = np.asarray(sent_bits)
    if bits.ndim != 1 or bits.size == 0:
        raise MeasureError("sent bits must be a non-empty 1-D sequence")
    if not np.isin(bits, (0, 1)).all():
        raise MeasureError("sent bits hold values other than 0 and 1")
    return bits.astype(np.int8)


def _opening(samples, bits):
    ones = samples[bits == 1]
    zeros = samples[bits == 0]
    if not len(ones) or not len(zeros):
        raise MeasureError("eye needs both ones and zeros")
    return ones.min(axis=0) - zeros.max(axis=0)


# -----------------------------------------------------------------------------
# levels, lock and eye
# -----------------------------------------------------------------------------

def settled_levels(samples, bits, prior_bits):
    """P1 and P0: mean of ones (zeros) preceded by SETTLED_RUN equal bits.

    `prior_bits[j]` holds the SETTLED_RUN bits sent before bit j.
    """
    settled = (prior_bits == bits[:, None]).all(axis=1)
    ones = samples[settled & (bits == 1)]
    zeros = samples[settled & (bits == 0)]
    if not len(ones) or not len(zeros):
        raise MeasureError("no settled ones or no settled zeros to set P1 and P0")
    return float(ones.mean()), float(zeros.mean())


def first_lock(correct, run=LOCK_RUN):
    """First index that starts `run` correct bits in a row, or None."""
    correct = np.asarray(correct, dtype=bool)
    if correct.size < run:
        return None
    sums = np.convolve(correct.astype(int), np.ones(run, dtype=int), mode="valid")
    hits = np.flatnonzero(sums == run)
    return int(hits[0]) if hits.size else None


def eye(samples, bits, mid, step, ui):
    """Best inner opening and open width of a phase scan.

    `samples` has one row a bit and one column a phase, `step` apart across
    one UI. Returns (opening, best column, width in UI). The best column is
    the middle of a flat top, so it can be fractional. The width is the
    circular run of phases, around the best one, where every one lies above
    `mid` and every zero below it, with its ends interpolated.
    """
    opening = _opening(samples, bits)
    count = len(opening)
    best = int(np.argmax(opening))
    centre = _plateau_centre(opening, best, 1e-6 * np.ptp(samples))

    margin = np.minimum(samples[bits == 1].min(axis=0) - mid, mid - samples[bits == 0].max(axis=0))
    if margin[best] <= 0:
        return float(opening[best]), centre, 0.0
    if (margin > 0).all():
        return float(opening[best]), centre, 1.0

    right = best
    while margin[(right + 1) % count] > 0:
        right += 1
    left = best
    while margin[(left - 1) % count] > 0:
        left -= 1
    inner, outer = margin[right % count], margin[(right + 1) % count]
    right_edge = right + inner / (inner - outer)
    inner, outer = margin[left % count], margin[(left - 1) % count]
    left_edge = left - inner / (inner - outer)
    return float(opening[best]), centre, float((right_edge - left_edge) * step / ui)


# -----------------------------------------------------------------------------
# supply energy
# -----------------------------------------------------------------------------

def _mean_over(time, values, start, stop):
    inner = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inner], [stop]))
    v = np.concatenate(([np.interp(start, time, values)], values[inner], [np.interp(stop, time, values)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))


def supply_figures(time, supplies, start, stop, ui):
    """Energy per bit in pJ and {pin: {"current_ma", "power_mw"}}.

    `supplies` maps a pin to (volts, current), the current being ngspice's
    i(Vsource): positive into the source's + terminal, so a supply that
    delivers power reads negative and its drawn current is the negative of it.
    """
    time = np.asarray(time, dtype=float)
    if not supplies:
        raise MeasureError("no supply pins given")
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"energy window {start:.6e} to {stop:.6e} leaves the record")
    pins = {}
    energy = 0.0
    for pin, (volts, current) in supplies.items():
        _, current = _check_waveform(time, current)
        drawn = -_mean_over(time, current, start, stop)
        pins[pin] = {"current_ma": drawn * 1e3, "power_mw": volts * drawn * 1e3}
        energy += volts * drawn * ui
    if energy <= 0:
        raise MeasureError(f"supplies deliver no net power ({energy:.3e} J a bit); check the current sign")
    return energy * 1e12, pins


# -----------------------------------------------------------------------------
# lane figures
# -----------------------------------------------------------------------------

def lane_figures(time, power, sent_bits, bit0_time, ui, t_request, supplies,
                 phase_step=PHASE_STEP, max_latency=MAX_LATENCY, min_checked=MIN_CHECKED):
    """Bit compare, eye, OMA, wake and energy of one lane run.

    bit0_time is where sent bit 0 would start at the optical output with no
    latency, and t_request the time of the idle-exit request. `supplies`
    maps every chip supply pin to (volts, current on `time`), as in
    supply_figures. The result holds the sign-off figures, the alignment
    (latency_bits, phase_ps), the levels (p1_mw, p0_mw) and, under "pins",
    each supply pin's current and power.
    """
    time, power = _check_waveform(time, power)
    bits = _check_bits(sent_bits)
    if not ui > 0:
        raise MeasureError(f"UI must be positive, got {ui}")
    count, step = _phase_grid(ui, phase_step)

    latency, phase, correlation = align(time, power, bits, bit0_time, ui,
                                        max_latency=max_latency, phase_step=phase_step)

    # bits whose UI around the sampling instant lies in the record
    first = max(SETTLED_RUN, math.ceil((time[0] - bit0_time - phase + ui / 2) / ui - 1e-9) - latency)
    last = min(bits.size - 1, math.floor((time[-1] - bit0_time - phase - ui / 2) / ui + 1e-9) - latency)
    if last - first + 1 < LOCK_RUN:
        raise MeasureError("record holds too few bits to lock")
    ks = np.arange(first, last + 1)
    centres = bit0_time + (ks + latency) * ui + phase
    samples = np.interp(centres, time, power)
    sent = bits[ks]
    prior = np.stack([bits[ks - back] for back in range(1, SETTLED_RUN + 1)], axis=1)

    # levels from the end, then from the checked bits until the lock settles
    tail = slice(max(0, len(ks) - ALIGN_WINDOW), None)
    p1, p0 = settled_levels(samples[tail], sent[tail], prior[tail])
    lock = None
    for _ in range(10):
        oma = p1 - p0
        if oma <= 0:
            raise MeasureError(f"P1 {p1:.4f} mW is not above P0 {p0:.4f} mW")
        mid = (p1 + p0) / 2
        clear = CLEARANCE * oma
        correct = np.where(sent == 1, samples >= mid + clear, samples <= mid - clear)
        found = first_lock(correct)
        if found is None:
            raise MeasureError(f"no {LOCK_RUN} correct bits in a row")
        if found == lock:
            break
        lock = found
        p1, p0 = settled_levels(samples[lock:], sent[lock:], prior[lock:])
    else:
        raise MeasureError("lock point does not settle")

    checked = len(ks) - lock
    if checked < min_checked:
        raise MeasureError(f"only {checked} bits checked, {min_checked} needed")
    t_lock = centres[lock]
    if t_lock < t_request:
        raise MeasureError(f"light locks at {t_lock:.6e} s, before the idle-exit request at {t_request:.6e} s")

    # eye over the checked bits, one UI around the sampling phase
    offsets = np.arange(count) * step - ui / 2
    scan = _scan(time, power, centres[lock:], offsets)
    opening, best, width = eye(scan, sent[lock:], mid, step, ui)

    energy, pins = supply_figures(time, supplies, t_lock - ui / 2, centres[-1] + ui / 2, ui)

    return {
        "bit_errors":     int(np.count_nonzero(~correct[lock:])),
        "bits_checked":   int(checked),
        "eye_height_pct": float(opening / oma * 100),
        "eye_width_ui":   float(width),
        "oma_uw":         float(oma * 1e3),
        "wake_ns":        float((t_lock - t_request) * 1e9),
        "energy_pj_bit":  float(energy),
        "latency_bits":   int(latency),
        "phase_ps":       float(phase * 1e12),
        "eye_phase_ps":   float(((phase - ui / 2 + best * step) % ui) * 1e12),
        "correlation":    float(correlation),
        "lock_bit":       int(ks[lock]),
        "p1_mw":          float(p1),
        "p0_mw":          float(p0),
        "pins":           pins,
    }


# -----------------------------------------------------------------------------
# eye of a record that starts with data
# -----------------------------------------------------------------------------

def eye_figures(time, power, sent_bits, bit0_time, ui, first=ALIGN_WINDOW // 4,
                phase_step=PHASE_STEP, max_latency=MAX_LATENCY):
    """Eye height over OMA, eye width and OMA of a record that carries data
    throughout, such as the model's waveform of the lane's bits.

    Every bit from `first` to the last whose UI lies in the record counts,
    with the alignment, settled levels, mid-level and phase scan of
    lane_figures.
    """
    time, power = _check_waveform(time, power)
    bits = _check_bits(sent_bits)
    if not ui > 0:
        raise MeasureError(f"UI must be positive, got {ui}")
    count, step = _phase_grid(ui, phase_step)
    latency, phase, _ = align(time, power, bits, bit0_time, ui,
                              max_latency=max_latency, phase_step=phase_step)

    low = max(first, SETTLED_RUN, math.ceil((time[0] - bit0_time - phase + ui) / ui - 1e-9) - latency)
    high = min(bits.size - 1, math.floor((time[-1] - bit0_time - phase - ui) / ui + 1e-9) - latency)
    if high - low + 1 < LOCK_RUN:
        raise MeasureError(f"record holds {max(0, high - low + 1)} bits, {LOCK_RUN} needed")
    ks = np.arange(low, high + 1)
    centres = bit0_time + (ks + latency) * ui + phase
    prior = np.stack([bits[ks - back] for back in range(1, SETTLED_RUN + 1)], axis=1)
    p1, p0 = settled_levels(np.interp(centres, time, power), bits[ks], prior)
    oma = p1 - p0
    if oma <= 0:
        raise MeasureError(f"P1 {p1:.4f} mW is not above P0 {p0:.4f} mW")

    offsets = np.arange(count) * step - ui / 2
    scan = _scan(time, power, centres, offsets)
    opening, _, width = eye(scan, bits[ks], (p1 + p0) / 2, step, ui)
    return {
        "eye_height_pct": float(opening / oma * 100),
        "eye_width_ui":   float(width),
        "oma_uw":         float(oma * 1e3),
        "bits":           int(ks.size),
    }
