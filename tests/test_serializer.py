# -----------------------------------------------------------------------------
# test_serializer.py  Retimer margins of the serializer bench
# -----------------------------------------------------------------------------

import numpy as np
import pytest

import serializer as ser
from serializer_measure import MeasureError

PERIOD = 125e-12
FIRST_RISE = 100e-12
HALF = PERIOD / 2
RAMP = 10e-12          # a move runs from 2 to 8 ps of its ramp, between the settled bands
TOGGLES = [1, 0, 1, 1, 0, 1, 0, 0, 1, 1, 1, 0, 1, 0]


def cml_wave(time, starts, level=ser.CML_SWING, first=-1):
    """Differential CML wave that ramps over RAMP from each start, alternating sign."""
    wave = np.full(time.shape, first * level)
    sign = first
    for start in starts:
        sign = -sign
        fraction = np.clip((time - start) / RAMP, 0.0, 1.0)
        wave = np.where(time >= start, wave + (sign * level - wave) * fraction, wave)
    return wave


def retimer_data(a_move, b_move, qa_move, qb_move):
    """CK8 rising at FIRST_RISE + k * PERIOD and falling half a period later,
    a2 and b3 ramping a_move after a fall and b_move after a rise, and qa and
    qb ramping qa_move and qb_move after a fall, wherever TOGGLES is set."""
    time = np.arange(0.0, FIRST_RISE + (len(TOGGLES) + 2) * PERIOD, 0.25e-12)
    rises = FIRST_RISE + PERIOD * np.arange(len(TOGGLES) + 1)
    falls = rises + HALF
    clock_starts = np.sort(np.concatenate((rises, falls))) - RAMP / 2
    clock = cml_wave(time, clock_starts, level=0.3)
    chosen = [k for k, toggle in enumerate(TOGGLES) if toggle]
    waves = {
        "a2": cml_wave(time, falls[chosen] + a_move),
        "b3": cml_wave(time, rises[chosen] + b_move),
        "qa": cml_wave(time, falls[chosen] + qa_move),
        "qb": cml_wave(time, falls[chosen] + qb_move),
    }
    data = {"time": time, "cp": clock / 2, "cn": -clock / 2}
    for name, wave in waves.items():
        data[f"{name}p"], data[f"{name}n"] = wave / 2, -wave / 2
    return data


def margins(data):
    return ser.retimer_margins(data, FIRST_RISE, FIRST_RISE + len(TOGGLES) * PERIOD)


# a2 moving 5 ps after a fall is held 7 ps past it and settled 49.5 ps before the
# rise, and b3 moving 3 ps after a rise is held 5 ps and settled 51.5 ps. The
# first latches hold at a fall, with one input moving 22 ps and one 62 ps after it.
@pytest.mark.parametrize("a_move, b_move, qa_move, qb_move", [
    (5e-12, 3e-12, 20e-12, 60e-12),
    (3e-12, 5e-12, 60e-12, 20e-12),
])
def test_retimer_margins_follow_the_select_phase(a_move, b_move, qa_move, qb_move):
    first, select_a, select_b = margins(retimer_data(a_move, b_move, qa_move, qb_move))
    assert select_a == pytest.approx((HALF - a_move - 8e-12, a_move + 2e-12), abs=0.1e-12)
    assert select_b == pytest.approx((HALF - b_move - 8e-12, b_move + 2e-12), abs=0.1e-12)
    assert first == pytest.approx((PERIOD - 68e-12, 22e-12), abs=0.1e-12)


def test_select_on_the_wrong_phase_shows_as_a_failing_margin():
    # a2 moving just after a rise is selected while it moves
    first, select_a, select_b = margins(retimer_data(a_move=HALF + 3e-12, b_move=3e-12, qa_move=20e-12, qb_move=60e-12))
    assert min(select_a) < 0
    assert min(select_b) > 0


def test_retimer_without_a_move_fails():
    data = retimer_data(a_move=5e-12, b_move=3e-12, qa_move=20e-12, qb_move=60e-12)
    data["b3p"] = np.full(data["time"].shape, 0.16)
    data["b3n"] = -data["b3p"]
    with pytest.raises(MeasureError):
        margins(data)
