# -----------------------------------------------------------------------------
# drive.py  Norton current at TXP for data edges and pulses
# -----------------------------------------------------------------------------

import numpy as np

PICO = 1e-12

# A pulse's figures give its 20-80 % edge, and its current ramps linearly, so
# the whole ramp is the edge over 0.6.
RAMP_SHARE = 0.6

# Rising edges sink through PG1r and PG2r, falling edges source through PG1f
# and PG2f, in the sink-positive sense of the Norton current.
PULSES = {"rise": ["pg1r", "pg2r"], "fall": ["pg1f", "pg2f"]}
SIGN   = {"pg1r": 1.0, "pg2r": 1.0, "pg1f": -1.0, "pg2f": -1.0}


# =============================================================================
# Main edge
# =============================================================================

def levels(blocks):
    """Norton current (mA) of a settled zero and a settled one."""
    rise, fall = blocks["main"]["rise"]["i_ma"], blocks["main"]["fall"]["i_ma"]
    return (rise[0] + fall[-1]) / 2, (rise[-1] + fall[0]) / 2


def main_edge(blocks, edge, time):
    """Main edge's Norton current in mA at `time` (s) after D's crossing.

    The record is held at its ends and scaled onto the shared levels, so a
    rising and a falling edge in turn come back to where they started.
    """
    record = blocks["main"][edge]
    zero, one = levels(blocks)
    shape = (record["i_ma"] - record["i_ma"][0]) / (record["i_ma"][-1] - record["i_ma"][0])
    share = np.interp(np.asarray(time) / PICO, record["t_ps"], shape)
    if edge == "rise":
        return zero + (one - zero) * share
    return one - (one - zero) * share


def main_delay(blocks, edge):
    """Time (s) at which the main edge crosses halfway, from D's crossing."""
    record = blocks["main"][edge]
    shape = (record["i_ma"] - record["i_ma"][0]) / (record["i_ma"][-1] - record["i_ma"][0])
    past = np.flatnonzero(shape >= 0.5)[0]
    if past == 0:
        return record["t_ps"][0] * PICO
    t = np.interp(0.5, shape[past - 1:past + 1], record["t_ps"][past - 1:past + 1])
    return t * PICO


# =============================================================================
# Pulses
# =============================================================================

def pulse_timing(blocks, name, code):
    """Start and width (s) of a pulse, 50 % points from D's crossing."""
    pair = 4 * code["tap_a"] + code["tap_b"]
    figures = blocks[name]
    if name.startswith("pg1"):
        start = figures["start_ps"][pair]
    else:
        start = figures["offset_start_ps"][code["offset"]] + figures["tap_a_ps"][code["tap_a"]]
    return start * PICO, figures["width_ps"][pair] * PICO


def pulse_current(blocks, name, height, landing):
    """Pulse current in mA, sink positive, for TXP in a "one" or a "zero".
    The charge at the height is scaled from the measured pulse's width."""
    kind = "sunk" if SIGN[name] > 0 else "sourced"
    charge = blocks["charge_fc"][f"{kind}_{landing}"][height]
    return SIGN[name] * charge / blocks["charge_width_ps"]


def _ramp_integral(x):
    """Integral of clip(x, 0, 1) from minus infinity."""
    x = np.asarray(x, dtype=float)
    return np.where(x <= 0, 0.0, np.where(x >= 1, x - 0.5, x * x / 2))


def trapezoid_charge(time, start, width, ramp):
    """Charge (in units of current times s) of a unit trapezoid up to `time`.

    The shape is a rectangle from start to start + width smoothed by a linear
    ramp of `ramp` seconds, so its half-height points lie at start and
    start + width while width >= ramp, and its area is width in every case.
    """
    rise = _ramp_integral((np.asarray(time) - start + ramp / 2) / ramp)
    fall = _ramp_integral((np.asarray(time) - start - width + ramp / 2) / ramp)
    return ramp * (rise - fall)


def trapezoid(time, step, start, width, ramp):
    """Unit trapezoid averaged over each step centred on `time`, so that its
    samples times the step hold its charge exactly."""
    time = np.asarray(time, dtype=float)
    after = trapezoid_charge(time + step / 2, start, width, ramp)
    before = trapezoid_charge(time - step / 2, start, width, ramp)
    return (after - before) / step


def pulse(blocks, name, code, landing, time, step, at=0.0):
    """One pulse's Norton current (mA) on `time` for a data edge at `at`."""
    start, width = pulse_timing(blocks, name, code)
    ramp = blocks["pulse_edge_ps"][name] * PICO / RAMP_SHARE
    height = pulse_current(blocks, name, code["height"], landing)
    return height * trapezoid(time, step, at + start, width, ramp)


# =============================================================================
# Edge drive
# =============================================================================

def edge_drive(blocks, codes, edge, time, step):
    """Norton current (mA) of one data edge at t = 0 with its two pulses.
    A rising edge's own pulses land in a one and a falling edge's in a zero."""
    landing = "one" if edge == "rise" else "zero"
    current = main_edge(blocks, edge, time)
    for name in PULSES[edge]:
        current = current + pulse(blocks, name, codes[name], landing, time, step)
    return current


def mean_current(blocks, codes, ui, rising_rate=0.25):
    """Long-run mean of the Norton current (mA) for data of equal ones and
    zeros with `rising_rate` rising edges a bit, each pulse landing as in a
    step response."""
    zero, one = levels(blocks)
    net = 0.0
    for edge, landing in (("rise", "one"), ("fall", "zero")):
        for name in PULSES[edge]:
            _, width = pulse_timing(blocks, name, codes[name])
            net += pulse_current(blocks, name, codes[name]["height"], landing) * width
    return (zero + one) / 2 + net * rising_rate / ui


def sequence_drive(blocks, codes, bits, ui, time, step):
    """Norton current (mA) of a bit sequence, bit n from n*ui at D.

    The first bit's level holds from the start. Each pulse takes the charge
    of the level that D, delayed by the main edge, holds at its centre.
    """
    bits = np.asarray(bits)
    zero, one = levels(blocks)
    current = np.full(time.shape, one if bits[0] else zero, dtype=float)
    delay = (main_delay(blocks, "rise") + main_delay(blocks, "fall")) / 2

    def level_at(t):
        index = int(np.floor(t / ui))
        return bits[min(max(index, 0), bits.size - 1)]

    for n in range(1, bits.size):
        if bits[n] == bits[n - 1]:
            continue
        edge = "rise" if bits[n] else "fall"
        at = n * ui
        current += main_edge(blocks, edge, time - at) - (zero if edge == "rise" else one)
        for name in PULSES[edge]:
            start, width = pulse_timing(blocks, name, codes[name])
            landing = "one" if level_at(at + start + width / 2 - delay) else "zero"
            current += pulse(blocks, name, codes[name], landing, time, step, at)
    return current
