# -----------------------------------------------------------------------------
# test_sampler_measure.py  Sampler searches and figures on known answers
# -----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

import sampler_measure as sm

CASES = Path(__file__).resolve().parent / "cases"
VDD   = 0.7


def comparator(offset, step=2e-3, zero=64):
    """decide(code) of an ideal sampler with its inputs shorted: high while
    the threshold offset + (code - zero) * step is below zero."""
    return lambda code: offset + (code - zero) * step < 0


def uneven_time(stop, step=0.5e-12, seed=3):
    rng = np.random.default_rng(seed)
    grid = np.arange(0.0, stop, step)
    return np.concatenate((grid[:1], grid[1:] + rng.uniform(-0.3, 0.3, grid.size - 1) * step))


def ramp(time, start, edge, low, high):
    return low + (high - low) * np.clip((time - start) / edge, 0.0, 1.0)


# -----------------------------------------------------------------------------
# Trim search
# -----------------------------------------------------------------------------

def test_trim_finds_the_largest_code_below_zero():
    # -23.4 mV needs 11.7 steps of 2 mV, so code 75 is the last below zero
    code, steps = sm.successive_approximation(comparator(-23.4e-3), 7)
    assert code == 75
    assert [trial for trial, _ in steps] == [64, 96, 80, 72, 76, 74, 75]
    assert len(steps) == 7


def test_trim_moves_the_other_way_for_the_other_sign():
    assert sm.successive_approximation(comparator(23.4e-3), 7)[0] == 52
    assert sm.successive_approximation(comparator(-23.4e-3), 7)[0] == 75


def test_trim_residual_is_under_one_step_and_not_above_zero():
    for offset in np.linspace(-120e-3, 120e-3, 37):
        code, _ = sm.successive_approximation(comparator(offset), 7)
        residual = offset + (code - 64) * 2e-3
        assert -2e-3 - 1e-12 <= residual < 0


def test_trim_halving_the_step_doubles_the_code_distance():
    wide = sm.successive_approximation(comparator(-40e-3, step=2e-3), 7)[0]
    fine = sm.successive_approximation(comparator(-40e-3, step=1e-3), 7)[0]
    assert (wide - 64, fine - 64) == (19, 39)


def test_trim_stops_at_the_rails_beyond_its_range():
    assert sm.successive_approximation(comparator(-300e-3), 7)[0] == 127
    assert sm.successive_approximation(comparator(300e-3), 7)[0] == 0


def test_trim_refuses_a_decision_that_is_not_a_bool():
    with pytest.raises(sm.SamplerError):
        sm.successive_approximation(lambda code: 0.7, 7)
    with pytest.raises(sm.SamplerError):
        sm.successive_approximation(lambda code: None, 7)
    with pytest.raises(sm.SamplerError):
        sm.successive_approximation(comparator(0.0), 0)


# -----------------------------------------------------------------------------
# Threshold search
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("threshold", [3.21e-3, -7.77e-3, 0.0, 9.9e-3])
def test_threshold_is_bracketed_within_the_resolution(threshold):
    seen = []

    def decide(v):
        seen.append(v)
        return v > threshold

    centre, width, count = sm.find_threshold(decide, -10e-3, 10e-3, 0.4e-3)
    assert width <= 0.4e-3
    assert abs(centre - threshold) <= width / 2
    assert count == len(seen)


def test_threshold_brackets_decided_the_right_way():
    decisions = {}

    def decide(v):
        decisions[v] = v > 1.234e-3
        return decisions[v]

    centre, width, _ = sm.find_threshold(decide, -5e-3, 5e-3, 0.4e-3)
    low = min(decisions, key=lambda v: abs(v - (centre - width / 2)))
    high = min(decisions, key=lambda v: abs(v - (centre + width / 2)))
    assert low == pytest.approx(centre - width / 2, abs=1e-12) and decisions[low] is False
    assert high == pytest.approx(centre + width / 2, abs=1e-12) and decisions[high] is True


def test_threshold_tells_apart_a_factor_of_two_and_a_sign():
    find = lambda t: sm.find_threshold(lambda v: v > t, -20e-3, 20e-3, 0.4e-3)[0]
    assert find(5e-3) == pytest.approx(5e-3, abs=0.2e-3)
    assert find(10e-3) == pytest.approx(10e-3, abs=0.2e-3)
    assert find(-5e-3) == pytest.approx(-5e-3, abs=0.2e-3)


@pytest.mark.parametrize("threshold", [-25e-3, 31e-3])
def test_threshold_outside_the_window_moves_the_window(threshold):
    centre, width, _ = sm.find_threshold(lambda v: v > threshold, -10e-3, 10e-3, 0.4e-3)
    assert abs(centre - threshold) <= width / 2


def test_threshold_far_outside_the_window_fails():
    with pytest.raises(sm.SamplerError):
        sm.find_threshold(lambda v: v > 200e-3, -10e-3, 10e-3, 0.4e-3)
    with pytest.raises(sm.SamplerError):
        sm.find_threshold(lambda v: True, -10e-3, 10e-3, 0.4e-3)
    with pytest.raises(sm.SamplerError):
        sm.find_threshold(lambda v: False, -10e-3, 10e-3, 0.4e-3)


def test_threshold_refuses_an_empty_window_or_resolution():
    with pytest.raises(sm.SamplerError):
        sm.find_threshold(lambda v: v > 0, 5e-3, -5e-3, 0.4e-3)
    with pytest.raises(sm.SamplerError):
        sm.find_threshold(lambda v: v > 0, -5e-3, 5e-3, 0.0)
    with pytest.raises(sm.SamplerError):
        sm.find_threshold(lambda v: v > 0, float("nan"), 5e-3, 0.4e-3)


# -----------------------------------------------------------------------------
# Decisions and simulator output
# -----------------------------------------------------------------------------

def test_decision_from_the_outputs_and_their_buffers():
    assert sm.decision({"oa": 0.14, "ob": 0.69, "da": 0.67, "db": -0.004}, VDD) is True
    assert sm.decision({"oa": 0.69, "ob": 0.14, "da": -0.004, "db": 0.67}, VDD) is False


@pytest.mark.parametrize("levels", [
    {"oa": 0.40, "ob": 0.40, "da": 0.30, "db": 0.30},     # still resolving
    {"oa": 0.14, "ob": 0.69, "da": 0.67, "db": 0.67},     # both buffers high
    {"oa": 0.69, "ob": 0.69, "da": 0.67, "db": 0.00},     # buffer high over a high output
    {"oa": 0.14, "ob": 0.69, "da": 0.67},                 # db missing
])
def test_decision_refuses_an_open_or_inconsistent_state(levels):
    with pytest.raises(sm.SamplerError):
        sm.decision(levels, VDD)


def test_read_values_from_ngspice_pipe_output():
    lines = (CASES / "sampler_print.txt").read_text().splitlines()
    values = sm.read_values(lines, ("oa", "ob", "da", "db", "vin", "points"))
    assert values["oa"] == pytest.approx(0.1382436)
    assert values["db"] == pytest.approx(-4.26339e-3)
    assert values["points"] == 41
    assert sm.decision(values, VDD) is True


@pytest.mark.parametrize("lines", [
    ["oa = 0.1", "ob = 0.6"],                         # da missing
    ["oa = 0.1", "ob = 0.6", "da = 6.7e-01x"],        # garbled number
    ["oa = 0.1", "ob = 0.6", "da = nan"],             # not finite
    ["oa = 0.1", "ob = 0.6", "da = 0.6", "oa = 0.2"], # printed twice
    [],
])
def test_read_values_refuses_missing_or_garbled_output(lines):
    with pytest.raises(sm.SamplerError):
        sm.read_values(lines, ("oa", "ob", "da"))


def test_level_of_a_settled_output():
    assert sm.level(0.69, VDD) is True
    assert sm.level(0.01, VDD) is False
    with pytest.raises(sm.SamplerError):
        sm.level(0.35, VDD)


# -----------------------------------------------------------------------------
# Clock-to-q
# -----------------------------------------------------------------------------

def test_clock_to_output_of_known_edges():
    time = uneven_time(600e-12)
    clock = ramp(time, 92.5e-12, 15e-12, 0.0, VDD)            # half VDD at 100 ps
    falling = ramp(time, 170e-12, 20e-12, VDD, 0.0)           # half VDD at 180 ps
    rising = ramp(time, 350e-12, 10e-12, 0.0, VDD)            # half VDD at 355 ps
    assert sm.clock_to_output(time, clock, falling, VDD, 0.0, rising=False) == pytest.approx(80e-12, abs=0.05e-12)
    assert sm.clock_to_output(time, clock, rising, VDD, 0.0, rising=True) == pytest.approx(255e-12, abs=0.05e-12)


def test_clock_to_output_takes_the_first_clock_edge_after_start():
    time = uneven_time(1000e-12)
    clock = ramp(time, 92.5e-12, 15e-12, 0.0, VDD) - ramp(time, 342.5e-12, 15e-12, 0.0, VDD) \
        + ramp(time, 592.5e-12, 15e-12, 0.0, VDD)             # rises at 100 and 600 ps
    output = ramp(time, 640e-12, 20e-12, 0.0, VDD)            # rises at 650 ps
    assert sm.clock_to_output(time, clock, output, VDD, 400e-12, rising=True) == pytest.approx(50e-12, abs=0.05e-12)


def test_clock_to_output_refuses_the_wrong_edge_or_no_edge():
    time = uneven_time(600e-12)
    clock = ramp(time, 92.5e-12, 15e-12, 0.0, VDD)
    falling = ramp(time, 170e-12, 20e-12, VDD, 0.0)
    with pytest.raises(sm.SamplerError):
        sm.clock_to_output(time, clock, falling, VDD, 0.0, rising=True)
    with pytest.raises(sm.SamplerError):
        sm.clock_to_output(time, clock, np.full_like(time, VDD), VDD, 0.0, rising=False)
    with pytest.raises(sm.SamplerError):
        sm.clock_to_output(time[::-1], clock, falling, VDD, 0.0, rising=False)


def test_slowest_picks_the_larger_in_either_order():
    assert sm.slowest([76.2e-12, 81.5e-12]) == pytest.approx(81.5e-12)
    assert sm.slowest([81.5e-12, 76.2e-12]) == pytest.approx(81.5e-12)


@pytest.mark.parametrize("delays", [[], [70e-12, float("nan")], [70e-12, -1e-12], ["70 ps"], [[70e-12]]])
def test_slowest_refuses_missing_or_garbled_delays(delays):
    with pytest.raises(sm.SamplerError):
        sm.slowest(delays)


# -----------------------------------------------------------------------------
# DAC step and captures
# -----------------------------------------------------------------------------

def test_dac_step_from_its_end_codes():
    assert sm.dac_step(-129.2e-3, 126.5e-3, 128) == pytest.approx(2.0134e-3, rel=1e-4)
    assert sm.dac_step(-219.2e-3, 212.4e-3, 64) == pytest.approx(6.851e-3, rel=1e-3)
    with pytest.raises(sm.SamplerError):
        sm.dac_step(126.5e-3, -129.2e-3, 128)
    with pytest.raises(sm.SamplerError):
        sm.dac_step(-1e-3, 1e-3, 1)


def test_read_capture_of_a_wrdata_file(tmp_path):
    path = tmp_path / "timing.txt"
    np.savetxt(path, np.column_stack((np.arange(4) * 1e-12, np.arange(4) * 0.1, np.arange(4) * 0.2)))
    table = sm.read_capture(path, ["cks", "q"])
    assert table["q"][3] == pytest.approx(0.6)
    assert table["cks"][1] == pytest.approx(0.1)


def test_read_capture_refuses_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(sm.SamplerError):
        sm.read_capture(tmp_path / "absent.txt", ["q"])
    short = tmp_path / "short.txt"
    short.write_text("0 0.1\n1e-12\n")
    with pytest.raises(sm.SamplerError):
        sm.read_capture(short, ["q"])
    words = tmp_path / "words.txt"
    words.write_text("0 0.1\n1e-12 high\n")
    with pytest.raises(sm.SamplerError):
        sm.read_capture(words, ["q"])
