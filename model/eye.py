# -----------------------------------------------------------------------------
# eye.py  Step responses, peak distortion and the eye at 1e-12
# -----------------------------------------------------------------------------

import numpy as np
from scipy.signal import fftconvolve

from . import channel, drive, laser, network

UI          = 62.5e-12
STEP        = 0.5e-12
LEAD        = 2             # UI of quiet drive ahead of an edge
FUTURE      = 2             # later edges counted at a sample
CURSOR_ROOM = 500e-12       # past the memory, for the optical cursor's delay
RISING_RATE = 0.25          # rising edges a bit of random data
SETTLED_RUN = 3             # equal bits ahead of a bit that sets OMA, as in the lane

# The trace's skin loss leaves a slow tail, 1.2 % of the step 1 ns after the
# edge and 0.35 % after 2 ns, so the edge history spans 3 ns (48 UI).
MEMORY_TIME = 3e-9

# The drive's fast part ends with the latest pulse. From there the junction
# current moves only through the far end's smooth response, so the rate
# equations take free steps up to TAIL_STEP after FAST_SPAN more.
FAST_SPAN   = 300e-12
TAIL_STEP   = 5e-12

# A far end held linear about the bias left the light after a step up from
# 4 mA 4 % of OMA low against ngspice on farend/farend.sp, so the junction's
# departure from its tangent is fed back until the current settles.
JUNCTION_ROUNDS    = 40
JUNCTION_TOLERANCE = 1e-9    # A

# =============================================================================
# Noise and jitter budget
# =============================================================================
# Each noise source is Gaussian and independent of the others, so at each
# level the sources add in rms and the level closes by Q times that sum.
# RIN's power density scales with the square of the light, so its rms is
# taken at the settled one and zero levels separately. The TIA and sampler
# noise are referred to light through the receiver's gain of 400 mVppd at
# the settled OMA of the tt lane, as farend/receiver.sp holds it. Each term is
# also printed as the closure it would make alone. The width at 1e-12 is the
# span where the worst one less its Q sigma and the worst zero plus its Q
# sigma stay on their sides of the mid-level, less RJ (Q sigma at each
# crossing) and DCD (its full value). Neither RJ nor DCD closes the height,
# because the eye is sampled at its centre.

Q           = 7.03          # 1e-12
RIN_DB_HZ   = -140.0
NOISE_BW    = 12e9          # Hz
RX_OMA_MW   = 1.49847       # settled tt OMA, model bench oma_settled_uw
RX_GAIN     = 0.4 / RX_OMA_MW   # V at the sampler per mW of light
TIA_RMS     = 3e-3          # V at the sampler
SAMPLER_RMS = 1e-3          # V
RJ_RMS      = 0.3e-12       # s
DCD         = 1.5e-12       # s


def prbs7(count, seed=0x7F):
    """PRBS7 (x^7 + x^6 + 1) in serial order, as the lane sends it."""
    bits = np.zeros(max(count, 7), dtype=int)
    for n in range(7):
        bits[n] = (seed >> (6 - n)) & 1
    for n in range(7, count):
        bits[n] = bits[n - 6] ^ bits[n - 7]
    return bits[:count]


PRBS7 = prbs7(127)


# =============================================================================
# Grid and far end
# =============================================================================

def grid_step(ui, step):
    """The largest step at or under `step` that divides the UI."""
    return ui / int(np.ceil(ui / step - 1e-9))


def prepare(blocks, ui=UI, step=STEP, trace=channel.TRACE):
    """Far-end responses and grid shared by every code set at one corner,
    through the package trace by default or another trace's constants."""
    step = grid_step(ui, step)
    loop = network.loop_impulse(blocks, step, trace=trace)
    return {"ui": ui, "step": step, "samples": int(round(ui / step)),
            "impulse": network.impulse_response(blocks, step, trace=trace),
            "dc": network.dc_transfer(blocks, trace), "loop": loop, "loop_dc": float(loop.sum())}


def settled_junction(setup, levels_ma, mean_ma):
    """Junction currents (A) held by settled Norton levels, and the junction
    error (V) about which the coupling capacitor settles when each level
    takes an equal share of the time."""
    linear = laser.BIAS + 1e-3 * setup["dc"] * (np.asarray(levels_ma, dtype=float) - mean_ma)
    current = linear
    for _ in range(JUNCTION_ROUNDS):
        error = network.junction_error(current)
        centre = error.mean()
        moved = linear - setup["loop_dc"] * (error - centre)
        if np.abs(moved - current).max() < JUNCTION_TOLERANCE:
            return moved, centre
        current = moved
    raise RuntimeError("the settled junction currents do not converge")


def junction_current(setup, drive_ma, mean_ma, centre=None, window=None):
    """Diode current (A) for a Norton drive (mA) held at its first value
    before the record, with the bias current at the drive's mean.

    The far end is linear about the bias, and the junction's departure from
    its tangent there is fed back as a series source through the loop around
    it, until the current settles. Its mean, `centre`, is the level that the
    coupling capacitor settles about, by default the mean over the first
    `window` samples.
    """
    start = drive_ma[0]
    moved = fftconvolve(drive_ma - start, setup["impulse"])[:drive_ma.size]
    linear = laser.BIAS + 1e-3 * (setup["dc"] * (start - mean_ma) + moved)

    current = linear
    for _ in range(JUNCTION_ROUNDS):
        error = network.junction_error(current)
        level = error[:window].mean() if centre is None else centre
        fed = fftconvolve(error - error[0], setup["loop"])[:drive_ma.size]
        updated = linear - (setup["loop_dc"] * (error[0] - level) + fed)
        if np.abs(updated - current).max() < JUNCTION_TOLERANCE:
            return updated
        current = updated
    raise RuntimeError("the junction current does not converge")


def solve_light(time, current, fast_until):
    """Rate equations with a bounded step while the drive moves fast."""
    split = int(np.searchsorted(time, fast_until))
    if split >= time.size - 1:
        return laser.solve(time, current)
    head, state = laser.solve(time[:split + 1], current[:split + 1], final=True)
    tail = laser.solve(time[split:], current[split:], state=state, max_step=TAIL_STEP)
    return np.concatenate((head, tail[1:]))


# =============================================================================
# Step responses
# =============================================================================

def last_pulse_end(blocks, codes):
    ends = [start + width for start, width in
            (drive.pulse_timing(blocks, name, codes[name]) for name in drive.SIGN)]
    main = max(blocks["main"][edge]["t_ps"][-1] for edge in drive.PULSES) * drive.PICO
    return max(ends + [main])


def memory_bits(ui):
    return int(np.ceil(MEMORY_TIME / ui - 1e-9))


def step_responses(blocks, codes, setup, edge_drive=None, mean_ma=None, fast_until=None):
    """Light (mW) after a rising and after a falling edge at t = 0, each from
    its settled level, on a grid from LEAD UI ahead of the edge.

    By default the edges carry the pulses of `codes`; another emphasis can be
    given as edge_drive(edge, time, step) in mA, with its mean and the end of
    its fast part.
    """
    ui, step = setup["ui"], setup["step"]
    stop = int(np.ceil((memory_bits(ui) * ui + CURSOR_ROOM) / step))
    time = np.arange(-LEAD * setup["samples"], stop) * step
    if edge_drive is None:
        edge_drive = lambda edge, t, dt: drive.edge_drive(blocks, codes, edge, t, dt)  # noqa: E731
        mean_ma = drive.mean_current(blocks, codes, ui, RISING_RATE)
        fast_until = last_pulse_end(blocks, codes)
    _, centre = settled_junction(setup, drive.levels(blocks), mean_ma)

    light = {}
    for edge in ("rise", "fall"):
        current = junction_current(setup, edge_drive(edge, time, step), mean_ma, centre)
        light[edge] = solve_light(time, current, fast_until + FAST_SPAN)
    p0, p1 = light["rise"][0], light["fall"][0]
    if not p1 > p0:
        raise ValueError(f"the one level {p1:.4f} mW is not above the zero level {p0:.4f} mW")
    return {"time": time, "rise": light["rise"], "fall": light["fall"], "p0": p0, "p1": p1}


def crossing(time, values, level):
    """First time at which values pass `level` from their start."""
    rising = values[0] < level
    passed = values >= level if rising else values <= level
    k = int(np.argmax(passed))
    if not passed[k] or k == 0:
        raise ValueError("the step response never crosses its mid-level")
    fraction = (level - values[k - 1]) / (values[k] - values[k - 1])
    return float(time[k - 1] + fraction * (time[k] - time[k - 1]))


# =============================================================================
# Peak distortion
# =============================================================================

def cursor_time(responses):
    """Optical bit boundary: the mean of the two mid-level crossings."""
    mid = (responses["p0"] + responses["p1"]) / 2
    return (crossing(responses["time"], responses["rise"], mid)
            + crossing(responses["time"], responses["fall"], mid)) / 2


def edge_table(responses, setup):
    """Each edge's share of the sample at every phase: rows for edges from
    the memory back to FUTURE UI ahead, columns for phases across one UI
    from the cursor. Returns (edges, rising, falling, cursor index)."""
    time, samples = responses["time"], setup["samples"]
    cursor = int(round((cursor_time(responses) - time[0]) / setup["step"]))
    edges = np.arange(-memory_bits(setup["ui"]), FUTURE + 1)
    index = cursor + np.arange(samples)[None, :] - edges[:, None] * samples
    if index.max() >= time.size:
        raise ValueError("the response window is too short for the memory")
    index = np.maximum(index, 0)
    rising = responses["rise"][index] - responses["p0"]
    falling = responses["fall"][index] - responses["p1"]
    return edges, rising, falling, cursor


def worst_levels(edges, rising, falling, oma):
    """Lowest one and highest zero at every phase over every bit history,
    as light above the zero level. Edges alternate in sign, so a history is
    a walk over two states, the last bit a one or a zero."""
    results = {}
    for bit, pick in ((1, np.minimum), (0, np.maximum)):
        barred = np.inf if bit == 1 else -np.inf
        # the bit before the memory, settled
        held = {0: np.zeros(rising.shape[1]), 1: np.full(rising.shape[1], oma)}
        for row, edge in enumerate(edges):
            one = pick(held[1], held[0] + rising[row])
            zero = pick(held[0], held[1] + falling[row])
            if edge == 0:
                if bit == 1:
                    zero = np.full_like(zero, barred)
                else:
                    one = np.full_like(one, barred)
            held = {0: zero, 1: one}
        results[bit] = pick(held[0], held[1])
    return results[1], results[0]


def open_width(margin, best):
    """Share of the UI around `best` where the margin stays positive, as the
    lane measures its width, ends interpolated, circular over the UI."""
    count = margin.size
    if margin[best] <= 0:
        return 0.0
    if (margin > 0).all():
        return 1.0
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
    return float((right_edge - left_edge) / count)


def pattern_levels(bits, edges, rising, falling, oma):
    """Light above the zero level at one phase for every bit of a pattern
    that repeats, by superposing each edge's share (one column of the edge
    table)."""
    bits = np.asarray(bits, dtype=int)
    count = bits.size
    levels = np.empty(count)
    for k in range(count):
        history = bits[(k + np.arange(edges[0] - 1, edges[-1] + 1)) % count]
        step = np.diff(history)
        levels[k] = history[0] * oma + rising[step > 0].sum() + falling[step < 0].sum()
    return levels


def lane_levels(edges, rising, falling, oma, phase):
    """P1 and P0 as the lane takes them: the mean of PRBS7's bits that follow
    SETTLED_RUN equal bits, at one phase, above the zero level."""
    bits = PRBS7
    levels = pattern_levels(bits, edges, rising[:, phase], falling[:, phase], oma)
    prior = np.stack([np.roll(bits, back) for back in range(1, SETTLED_RUN + 1)], axis=1)
    settled = (prior == bits[:, None]).all(axis=1)
    return levels[settled & (bits == 1)].mean(), levels[settled & (bits == 0)].mean()


def peak_distortion(responses, setup):
    """Worst one and zero at every phase, and the ISI-only eye.

    OMA is taken as the lane takes it, from PRBS7's bits that follow
    SETTLED_RUN equal bits at the eye's best phase, so that the two eyes
    share a reference.
    """
    settled_oma = responses["p1"] - responses["p0"]
    edges, rising, falling, cursor = edge_table(responses, setup)
    one, zero = worst_levels(edges, rising, falling, settled_oma)
    opening = one - zero
    best = int(np.argmax(opening))
    high, low = lane_levels(edges, rising, falling, settled_oma, best)
    p1, p0 = responses["p0"] + high, responses["p0"] + low
    oma = p1 - p0
    if not oma > 0:
        raise ValueError("the settled one is not above the settled zero")
    mid = (p1 + p0) / 2 - responses["p0"]
    width = open_width(np.minimum(one - mid, mid - zero), best)
    settle = max(abs(responses["rise"][-1] - responses["p1"]), abs(responses["fall"][-1] - responses["p0"]))
    return {
        "one": responses["p0"] + one, "zero": responses["p0"] + zero, "best": best,
        "p1": p1, "p0": p0,
        "cursor_s": responses["time"][cursor], "phase_step_s": setup["step"],
        "isi_height_pct": float(opening[best] / oma * 100), "isi_width_ui": width,
        "settle_pct": float(settle / oma * 100),
    }


# =============================================================================
# Budget
# =============================================================================

def noise_levels(p0, p1):
    """Noise rms (mW of light) of each source at the zero and one levels."""
    rin = np.sqrt(10 ** (RIN_DB_HZ / 10) * NOISE_BW)
    return {
        "rin":     (rin * p0, rin * p1),
        "tia":     (TIA_RMS / RX_GAIN,) * 2,
        "sampler": (SAMPLER_RMS / RX_GAIN,) * 2,
    }


def eye_at_1e12(distortion, p0, p1, ui):
    oma = p1 - p0
    sources = noise_levels(p0, p1)
    closure = {name: Q * (zero + one) / oma * 100 for name, (zero, one) in sources.items()}
    sigma0 = np.sqrt(sum(zero ** 2 for zero, _ in sources.values()))
    sigma1 = np.sqrt(sum(one ** 2 for _, one in sources.values()))

    one = distortion["one"] - Q * sigma1
    zero = distortion["zero"] + Q * sigma0
    opening = one - zero
    best = int(np.argmax(opening))
    mid = (p0 + p1) / 2
    noisy_width = open_width(np.minimum(one - mid, mid - zero), best)
    rj = 2 * Q * RJ_RMS / ui
    dcd = DCD / ui
    return {
        "eye_height_1e12_pct": float(opening[best] / oma * 100),
        "eye_width_1e12_ui": max(0.0, noisy_width - rj - dcd),
        "isi_height_pct": distortion["isi_height_pct"],
        "isi_width_ui": distortion["isi_width_ui"],
        "rin_pct": closure["rin"],
        "tia_pct": closure["tia"],
        "sampler_pct": closure["sampler"],
        "noise_pct": float(Q * (sigma0 + sigma1) / oma * 100),
        "noise_width_ui": distortion["isi_width_ui"] - noisy_width,
        "rj_ui": rj,
        "dcd_ui": dcd,
    }


def budget(blocks, codes, setup=None, responses=None):
    """Eye at 1e-12 with the ISI terms and every closure term, for the codes
    or for step responses made otherwise."""
    setup = setup or prepare(blocks)
    responses = responses or step_responses(blocks, codes, setup)
    distortion = peak_distortion(responses, setup)
    p0, p1 = distortion["p0"], distortion["p1"]
    result = eye_at_1e12(distortion, p0, p1, setup["ui"])
    result |= {
        "oma_uw": (p1 - p0) * 1e3, "p1_mw": p1, "p0_mw": p0,
        "oma_settled_uw": (responses["p1"] - responses["p0"]) * 1e3,
        "eye_phase_ps": (distortion["cursor_s"] + distortion["best"] * setup["step"]) * 1e12,
        "settle_pct": distortion["settle_pct"],
    }
    return result


def score(figures):
    """The search's score: the smaller opening, width in hundredths of a UI."""
    return min(figures["eye_height_1e12_pct"], 100 * figures["eye_width_1e12_ui"])


# =============================================================================
# Waveform of a bit sequence
# =============================================================================

def waveform(blocks, codes, bits, ui=UI, step=STEP, setup=None, tail=8):
    """Light (mW) of a bit sequence, bit n leaving D at n*ui, through the
    far end and the rate equations over the whole sequence.

    The first bit's level holds before the sequence and the last bit's for
    `tail` UI after it. The bias current sits at the drive's mean over the
    sequence, as if it repeated. Returns (time_s, power_mw).
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size < 2 or not np.isin(bits, (0, 1)).all():
        raise ValueError("bits must be a 1-D sequence of 0 and 1, two or more")
    setup = setup if setup and setup["ui"] == ui else prepare(blocks, ui, step)
    step = setup["step"]
    time = np.arange((bits.size + tail) * setup["samples"]) * step
    current = drive.sequence_drive(blocks, codes, bits, ui, time, step)
    window = bits.size * setup["samples"]
    junction = junction_current(setup, current, current[:window].mean(), window=window)
    return time, laser.solve(time, junction)
