# -----------------------------------------------------------------------------
# test_edge_measure.py  Edge detector toggle check and delays
# -----------------------------------------------------------------------------

import numpy as np
import pytest

import edge_measure as em
from measure import MeasureError

UI = 62.5e-12
START = 100e-12


def ramp_wave(time, edges, signs, first, edge=10e-12, level=0.3):
    """Differential wave starting at first*level that ramps to sign*level
    over `edge` from each time in `edges`."""
    wave = np.full(time.shape, first * level)
    for t0, sign in zip(edges, signs):
        fraction = np.clip((time - t0) / edge, 0.0, 1.0)
        wave = np.where(time >= t0, wave + (sign * level - wave) * fraction, wave)
    return wave


def data_and_divider(bits, delay_up, delay_down, skip=(), step=0.5e-12):
    """Data from bits and an ideal divider output that toggles `delay_*`
    after each rising edge, except at the rising edges listed in `skip`."""
    stop = START + (len(bits) + 4) * UI
    rng = np.random.default_rng(3)
    time = np.arange(0.0, stop, step)
    time[1:-1] += rng.uniform(-0.2, 0.2, time.size - 2) * step
    bits = np.asarray(bits)
    changes = np.flatnonzero(np.diff(bits)) + 1
    data_edges = START + changes * UI
    data_signs = np.where(bits[changes] == 1, 1, -1)
    data = ramp_wave(time, data_edges, data_signs, 1 if bits[0] else -1)

    # the 10 ps ramp crosses zero halfway, so edges cross 5 ps after they start
    rises = data_edges[data_signs > 0] + 5e-12
    state = -1
    q_edges, q_signs = [], []
    for number, rise in enumerate(rises):
        if number in skip:
            continue
        state = -state
        q_edges.append(rise + (delay_up if state > 0 else delay_down) - 5e-12)
        q_signs.append(state)
    return time, data, ramp_wave(time, q_edges, q_signs, -1), rises


def check(time, data, q):
    return em.toggle_check(time, data, q, START / 2, 0.15, 20e-12, UI / 2)


# -----------------------------------------------------------------------------
# known answers
# -----------------------------------------------------------------------------

def test_clean_divider_has_no_errors_and_exact_delays():
    bits = [0, 1, 0, 1, 1, 1, 0, 0, 0, 1, 0, 0, 1, 1, 0, 1, 0, 0, 0]
    time, data, q, rises = data_and_divider(bits, 12e-12, 12e-12)
    errors, edges, delays = check(time, data, q)
    assert errors == 0
    assert edges == rises.size == 5
    assert np.allclose(delays[+1] + delays[-1], 12e-12, atol=0.2e-12)


def test_unequal_senses_are_kept_apart_in_both_orders():
    bits = [0, 1, 0, 1, 0, 1, 0, 1, 0, 0]
    for up, down in ((9e-12, 15e-12), (15e-12, 9e-12)):
        time, data, q, _ = data_and_divider(bits, up, down)
        errors, _, delays = check(time, data, q)
        assert errors == 0
        assert np.allclose(delays[+1], up, atol=0.2e-12)
        assert np.allclose(delays[-1], down, atol=0.2e-12)


def test_missed_toggle_is_counted():
    bits = [0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0, 0]
    time, data, q, _ = data_and_divider(bits, 12e-12, 12e-12, skip=(2,))
    errors, edges, _ = check(time, data, q)
    assert edges == 5
    assert errors == 1


def test_toggle_on_falling_edges_is_all_errors():
    bits = [0, 1, 1, 0, 0, 1, 1, 0, 0, 1, 1, 0, 0, 0]
    time, data, q, _ = data_and_divider(bits, 12e-12, 12e-12)
    errors, edges, _ = check(time, -data, q)
    assert edges == 3
    assert errors == edges


def test_late_toggle_is_an_error():
    bits = [0, 1, 0, 0, 0, 1, 0, 0, 0, 1, 0, 0, 0]
    time, data, q, _ = data_and_divider(bits, 12e-12, 40e-12)
    errors, edges, delays = check(time, data, q)
    assert edges == 3
    assert errors == 1
    assert len(delays[+1]) == 2 and not delays[-1]


def test_weak_output_is_an_error():
    bits = [0, 1, 0, 1, 0, 1, 0, 0]
    time, data, q, _ = data_and_divider(bits, 12e-12, 12e-12)
    errors, edges, _ = check(time, data, q * 0.3)
    assert errors == edges == 3


def test_glitch_is_an_error():
    bits = [0, 1, 0, 0, 0, 1, 0, 0, 0, 1, 0, 0]
    time, data, q, rises = data_and_divider(bits, 12e-12, 12e-12)
    blip = (time > rises[1] + 40e-12) & (time < rises[1] + 45e-12)
    q = np.where(blip, -q, q)
    errors, _, _ = check(time, data, q)
    assert errors == 1


# -----------------------------------------------------------------------------
# bad input
# -----------------------------------------------------------------------------

def test_missing_or_garbled_input_fails():
    bits = [0, 1, 0, 1, 0, 1, 0, 0]
    time, data, q, _ = data_and_divider(bits, 12e-12, 12e-12)
    with pytest.raises(MeasureError):
        check(time[:0], data[:0], q[:0])
    with pytest.raises(MeasureError):
        check(time, data[:-1], q)
    with pytest.raises(MeasureError):
        check(time, np.where(time > 1e-10, np.nan, data), q)
    with pytest.raises(MeasureError):
        check(time[::-1], data, q)


def test_no_data_edges_fails():
    time = np.linspace(0, 1e-9, 1001)
    with pytest.raises(MeasureError):
        em.toggle_check(time, np.full(time.shape, -0.3), np.full(time.shape, 0.3), 0.1e-9, 0.15, 20e-12, UI / 2)
