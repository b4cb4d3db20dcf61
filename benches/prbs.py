# -----------------------------------------------------------------------------
# prbs.py  PRBS7 bits and register PWL sources
# -----------------------------------------------------------------------------
"""PRBS7 (x^7 + x^6 + 1) in serial order, split over the eight 2 Gb/s
register inputs, and written as ngspice PWL sources.

The seed is the first seven bits sent, most significant bit first, so the
default seed 0x7F starts the stream with seven ones.
"""

import numpy as np

PERIOD = 127
LANES = 8


def prbs7(count, seed=0x7F):
    """First `count` bits of PRBS7 from `seed`, as a uint8 array."""
    if not 0 < seed < 128:
        raise ValueError(f"PRBS7 seed must be 1 to 127, got {seed}")
    if count < 0:
        raise ValueError(f"bit count must not be negative, got {count}")

    bits = np.zeros(max(count, 7), dtype=np.uint8)
    for n in range(7):
        bits[n] = (seed >> (6 - n)) & 1

    # b[n] = b[n-6] xor b[n-7]
    for n in range(7, count):
        bits[n] = bits[n - 6] ^ bits[n - 7]
    return bits[:count]


def register_streams(bits, lanes=LANES):
    """Serial bits to register inputs: row j holds bits j, j+lanes, ..."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError("bit stream must be a non-empty 1-D sequence")
    if bits.size % lanes:
        raise ValueError(f"{bits.size} bits do not fill {lanes} register inputs evenly")
    if not np.isin(bits, (0, 1)).all():
        raise ValueError("bit stream holds values other than 0 and 1")
    return bits.reshape(-1, lanes).T.astype(np.uint8)


def _number(value):
    if isinstance(value, str):
        return value
    return f"{float(value):.6g}"


def _time(seconds):
    return f"{round(seconds * 1e12, 4):.10g}p"


def pwl_text(bits, bit_time, low, high, edge=20e-12, start=0.0,
             invert=False, pairs_per_line=6):
    """PWL(...) text that holds each bit for `bit_time` seconds.

    Bit n starts at start + n*bit_time, where its edge begins and reaches the
    new level `edge` later. The first bit's level holds from time zero and the
    last bit's to the end of its bit time. Levels can
    be numbers or parameter text such as "{vdd}". Long sources are split over
    "+" continuation lines.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError("bit stream must be a non-empty 1-D sequence")
    if not np.isin(bits, (0, 1)).all():
        raise ValueError("bit stream holds values other than 0 and 1")
    if not 0 < edge < bit_time:
        raise ValueError(f"edge {edge} must be positive and shorter than the bit time {bit_time}")
    if start < 0:
        raise ValueError(f"start time must not be negative, got {start}")

    levels = (_number(high), _number(low)) if invert else (_number(low), _number(high))
    points = [(0.0, levels[bits[0]])]

    # one ramp at every change of level
    for n in range(1, bits.size):
        if bits[n] != bits[n - 1]:
            t_edge = start + n * bit_time
            points.append((t_edge, levels[bits[n - 1]]))
            points.append((t_edge + edge, levels[bits[n]]))

    # hold the last bit to its end
    t_end = start + bits.size * bit_time
    if points[-1][0] < t_end:
        points.append((t_end, levels[bits[-1]]))

    words = [f"{_time(t)} {v}" for t, v in points]
    lines = ["  ".join(words[i:i + pairs_per_line]) for i in range(0, len(words), pairs_per_line)]
    return "PWL(" + "\n+ ".join(lines) + ")"
