# -----------------------------------------------------------------------------
# test_pulse_timing_measure.py  Pulse timing measurements on known waveforms
# -----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

import pulse_timing_measure as tm

CASES = Path(__file__).resolve().parent / "cases"


def uneven_time(stop, step=0.5e-12, seed=5):
    rng = np.random.default_rng(seed)
    grid = np.arange(0.0, stop - step / 2, step)
    return np.concatenate((grid[:1], grid[1:] + rng.uniform(-0.3, 0.3, grid.size - 1) * step, [stop]))


def ramp(time, centre, duration):
    """0 to 1, linear over `duration` centred on `centre`."""
    return np.clip((time - centre) / duration + 0.5, 0.0, 1.0)


def trapezoid(time, start, width, height, edge):
    """Half height at start and at start + width, linear edges of `edge`."""
    return height * np.minimum(ramp(time, start, edge), 1 - ramp(time, start + width, edge))


# -----------------------------------------------------------------------------
# Crossings and edges
# -----------------------------------------------------------------------------

def test_crossing_of_a_ramp_in_each_direction():
    time = uneven_time(400e-12)
    values = 0.7 * ramp(time, 150e-12, 20e-12) - 0.7 * ramp(time, 300e-12, 20e-12)
    assert tm.crossing(time, values, 0.35, 0, 400e-12, rising=True) == pytest.approx(150e-12, abs=0.05e-12)
    assert tm.crossing(time, values, 0.35, 0, 400e-12, rising=False) == pytest.approx(300e-12, abs=0.05e-12)


def test_crossing_without_one_in_the_window_fails():
    time = uneven_time(400e-12)
    values = ramp(time, 150e-12, 20e-12)
    with pytest.raises(tm.TimingError):
        tm.crossing(time, values, 0.5, 0, 400e-12, rising=False)
    with pytest.raises(tm.TimingError):
        tm.crossing(time, values, 0.5, 200e-12, 400e-12, rising=True)


def test_window_outside_the_record_fails():
    time = uneven_time(400e-12)
    with pytest.raises(tm.TimingError):
        tm.crossing(time, time, 1e-10, 100e-12, 500e-12, rising=True)


def test_differential_edge_follows_the_sign():
    time = uneven_time(400e-12)
    plus = 0.38 + 0.32 * ramp(time, 120e-12, 15e-12)
    minus = 0.70 - 0.32 * ramp(time, 120e-12, 15e-12)
    assert tm.differential_edge(time, plus, minus, 50e-12, 300e-12, rising=True) == pytest.approx(120e-12, abs=0.05e-12)
    with pytest.raises(tm.TimingError):
        tm.differential_edge(time, minus, plus, 50e-12, 300e-12, rising=True)


def test_step_edge_at_half_way_whatever_its_size_or_sign():
    time = uneven_time(600e-12)
    for before, after in ((1e-3, 9e-3), (9e-3, 1e-3), (2e-3, 4e-3)):
        current = before + (after - before) * ramp(time, 230e-12, 12e-12)
        found = tm.step_edge(time, current, 200e-12, 60e-12, 240e-12, 50e-12)
        assert found == pytest.approx(230e-12, abs=0.05e-12)


def test_step_edge_finds_the_true_half_way_on_an_offset_ramp():
    time = uneven_time(600e-12)
    # 0 to 8 mA, half-way (4 mA) at 240 ps although the ramp starts at 220 ps
    current = 8e-3 * np.clip((time - 220e-12) / 40e-12, 0.0, 1.0)
    found = tm.step_edge(time, current, 200e-12, 60e-12, 240e-12, 50e-12)
    assert found == pytest.approx(240e-12, abs=0.05e-12)


def test_step_edge_too_small_fails():
    time = uneven_time(600e-12)
    current = 1e-3 + 0.1e-3 * ramp(time, 230e-12, 12e-12)
    with pytest.raises(tm.TimingError):
        tm.step_edge(time, current, 200e-12, 60e-12, 240e-12, 50e-12)


# -----------------------------------------------------------------------------
# Pulses
# -----------------------------------------------------------------------------

def test_pulse_start_and_width_at_half_height():
    time = uneven_time(600e-12)
    current = 40e-6 + trapezoid(time, 260e-12, 30e-12, 1.2e-3, 8e-12)
    start, width, peak = tm.pulse(time, current, 200e-12, 60e-12, 240e-12)
    assert start == pytest.approx(260e-12, abs=0.05e-12)
    assert width == pytest.approx(30e-12, abs=0.1e-12)
    assert peak == pytest.approx(1.2e-3, rel=1e-3)


def test_pulse_timing_does_not_follow_its_height():
    time = uneven_time(600e-12)
    small = tm.pulse(time, trapezoid(time, 260e-12, 30e-12, 0.6e-3, 8e-12), 200e-12, 60e-12, 240e-12)
    large = tm.pulse(time, trapezoid(time, 260e-12, 30e-12, 1.2e-3, 8e-12), 200e-12, 60e-12, 240e-12)
    assert small[0] == pytest.approx(large[0], abs=0.05e-12)
    assert small[1] == pytest.approx(large[1], abs=0.1e-12)
    assert large[2] == pytest.approx(2 * small[2], rel=1e-3)


def test_pulse_doubled_width_reads_double():
    time = uneven_time(600e-12)
    narrow = tm.pulse(time, trapezoid(time, 260e-12, 20e-12, 1e-3, 5e-12), 200e-12, 60e-12, 240e-12)
    wide = tm.pulse(time, trapezoid(time, 260e-12, 40e-12, 1e-3, 5e-12), 200e-12, 60e-12, 240e-12)
    assert wide[1] == pytest.approx(2 * narrow[1], rel=0.01)


def test_no_pulse_fails():
    time = uneven_time(600e-12)
    current = 40e-6 + trapezoid(time, 260e-12, 30e-12, 20e-6, 8e-12)
    with pytest.raises(tm.TimingError):
        tm.pulse(time, current, 200e-12, 60e-12, 240e-12)


def test_pulse_that_outlasts_the_window_fails():
    time = uneven_time(600e-12)
    current = trapezoid(time, 260e-12, 300e-12, 1e-3, 8e-12)
    with pytest.raises(tm.TimingError):
        tm.pulse(time, current, 200e-12, 60e-12, 240e-12)


def test_pulse_difference_in_both_orders():
    one, two = (100e-12, 30e-12), (103e-12, 29e-12)
    assert tm.pulse_difference(one, two) == pytest.approx(3e-12)
    assert tm.pulse_difference(two, one) == pytest.approx(3e-12)
    one, two = (100e-12, 30e-12), (101e-12, 35e-12)
    assert tm.pulse_difference(two, one) == pytest.approx(5e-12)
    with pytest.raises(tm.TimingError):
        tm.pulse_difference(one, (None, None))


def test_earliest_start_in_both_orders():
    assert tm.earliest({"r": 160e-12, "f": 152e-12}) == pytest.approx(152e-12)
    assert tm.earliest({"r": 152e-12, "f": 160e-12}) == pytest.approx(152e-12)
    with pytest.raises(tm.TimingError):
        tm.earliest({"r": 152e-12, "f": None})
    with pytest.raises(tm.TimingError):
        tm.earliest({})


def test_distinct_counts_a_grid_of_pulses():
    pulses = {(a, b): (10e-12 * a, 10e-12 * (b + 1), 1e-3) for a in range(4) for b in range(4)}
    assert tm.distinct(pulses, 1e-12, 0.25) == 16


def test_distinct_drops_alike_pulses_in_either_order():
    # with A and B in parallel the pulse runs from min to max, so (a, b) and (b, a) match
    pulses = {(a, b): (10e-12 * min(a, b), 10e-12 * abs(a - b), 1e-3) for a in range(4) for b in range(4)}
    assert tm.distinct(pulses, 1e-12, 0.25) == 4
    reordered = dict(reversed(list(pulses.items())))
    assert tm.distinct(reordered, 1e-12, 0.25) == 4


def test_distinct_leaves_out_small_pulses():
    pulses = {(a, b): (10e-12 * a, 10e-12 * (b + 1), 1e-3 if b else 0.1e-3) for a in range(4) for b in range(4)}
    assert tm.distinct(pulses, 1e-12, 0.25) == 12
    with pytest.raises(tm.TimingError):
        tm.distinct({}, 1e-12, 0.25)


# -----------------------------------------------------------------------------
# wrdata files
# -----------------------------------------------------------------------------

def write(path, text):
    path.write_text(text)
    return path


def test_read_columns(tmp_path):
    path = write(tmp_path / "good.txt", "0 1 2\n1e-12 3 4\n2e-12 5 6\n")
    data = tm.read_columns(path, ["a", "b"])
    assert list(data["time"]) == [0, 1e-12, 2e-12]
    assert list(data["b"]) == [2, 4, 6]


@pytest.mark.parametrize("text", [
    "x 1 2\n1e-12 3 4\n2e-12 5 6\n3e-12 7 8\n",
    "time a b\n0 1 2\n1e-12 3 4\n2e-12 5 6\n",
    "0 1 2\n1e-12 3\n2e-12 5 6\n",
    "0 1 2\n1e-12 3 x\n2e-12 5 6\n",
    "0 1 2\n2e-12 3 4\n1e-12 5 6\n",
    "0 1 2\n1e-12 nan 4\n2e-12 5 6\n",
    "0 1 2\n",
    "",
])
def test_read_columns_refuses_a_bad_file(tmp_path, text):
    path = write(tmp_path / "bad.txt", text)
    with pytest.raises(tm.TimingError):
        tm.read_columns(path, ["a", "b"])


def test_read_columns_without_a_file_fails(tmp_path):
    with pytest.raises(tm.TimingError):
        tm.read_columns(tmp_path / "missing.txt", ["a"])


def test_read_columns_refuses_a_garbled_first_line():
    with pytest.raises(tm.TimingError, match=":1 is not numeric"):
        tm.read_columns(CASES / "wrdata_garbled_first_line.txt", ["dp", "dn"])


# -----------------------------------------------------------------------------
# Clearance of stepped pulses
# -----------------------------------------------------------------------------

def test_clear_pulses_pass_with_their_own_edge_inside():
    pulses = [(0, 100e-12, 130e-12), (1, 290e-12, 320e-12)]
    instants = [(0, 110e-12), (1, 300e-12)]
    tm.check_clear(pulses, instants, 15e-12, 5e-12)


@pytest.mark.parametrize("instant", [95e-12, 120e-12, 140e-12])
def test_another_main_edge_near_a_pulse_fails(instant):
    pulses = [(0, 100e-12, 130e-12), (1, 290e-12, 320e-12)]
    with pytest.raises(tm.TimingError):
        tm.check_clear(pulses, [(0, 110e-12), (1, instant)], 15e-12, 5e-12)


def test_main_edge_just_clear_of_a_pulse_passes():
    pulses = [(0, 100e-12, 130e-12)]
    tm.check_clear(pulses, [(1, 146e-12), (2, 84e-12)], 15e-12, 5e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_overlapping_pulses_fail_in_either_order(order):
    pulses = [(0, 100e-12, 130e-12), (1, 133e-12, 160e-12)][::order]
    with pytest.raises(tm.TimingError):
        tm.check_clear(pulses, [], 15e-12, 5e-12)


def test_pulse_ending_before_its_start_fails():
    with pytest.raises(tm.TimingError):
        tm.check_clear([(0, 130e-12, 100e-12)], [], 15e-12, 5e-12)
