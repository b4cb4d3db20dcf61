# -----------------------------------------------------------------------------
# test_model_drive.py  Norton drive of edges, pulses and sequences
# -----------------------------------------------------------------------------

import copy
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import blocks, drive  # noqa: E402

PS = 1e-12
STEP = 0.5e-12
CASE = ROOT / "tests" / "cases" / "model_blocks.json"
CODES = ROOT / "tests" / "cases" / "codes_tt.toml"


@pytest.fixture(scope="module")
def figures():
    return blocks.load(CASE)


@pytest.fixture
def codes():
    return copy.deepcopy(blocks.load_codes(CODES))


def grid(start, stop):
    return np.arange(int(round(start / STEP)), int(round(stop / STEP))) * STEP


# =============================================================================
# Trapezoid
# =============================================================================

def test_trapezoid_holds_its_charge_and_half_points():
    time = grid(0, 200 * PS)
    shape = drive.trapezoid(time, STEP, 40 * PS, 25 * PS, 10 * PS)
    assert shape.sum() * STEP == pytest.approx(25 * PS, rel=1e-12)
    assert shape.max() == pytest.approx(1.0)
    peak = int(np.argmax(shape))
    rise = np.interp(0.5, shape[:peak], time[:peak])
    fall = np.interp(0.5, shape[peak:][::-1], time[peak:][::-1])
    assert rise == pytest.approx(40 * PS, abs=0.05 * PS)
    assert fall == pytest.approx(65 * PS, abs=0.05 * PS)


def test_narrow_trapezoid_keeps_its_charge_and_lowers_its_peak():
    time = grid(0, 200 * PS)
    shape = drive.trapezoid(time, STEP, 40 * PS, 4 * PS, 10 * PS)
    assert shape.sum() * STEP == pytest.approx(4 * PS, rel=1e-12)
    assert shape.max() == pytest.approx(0.4, abs=0.01)


def test_edge_is_twenty_to_eighty_percent():
    time = grid(0, 200 * PS)
    shape = drive.trapezoid(time, STEP, 40 * PS, 50 * PS, 6 * PS / drive.RAMP_SHARE)
    low, high = time[np.argmax(shape >= 0.2)], time[np.argmax(shape >= 0.8)]
    assert high - low == pytest.approx(6 * PS, abs=STEP)


# =============================================================================
# Pulse timing and current
# =============================================================================

def test_pg1_takes_tap_a_times_four_plus_tap_b(figures):
    start, width = drive.pulse_timing(figures, "pg1r", {"tap_a": 2, "tap_b": 1, "height": 3})
    assert start == pytest.approx(58.5 * PS)
    assert width == pytest.approx(19.0 * PS)


def test_pg2_start_is_offset_plus_tap_a(figures):
    code = {"offset": 5, "tap_a": 2, "tap_b": 1, "height": 3}
    start, width = drive.pulse_timing(figures, "pg2f", code)
    assert start == pytest.approx((172.0 + 20.0) * PS)
    assert width == pytest.approx(18.0 * PS)


def test_rising_pulses_sink_and_falling_pulses_source(figures):
    assert drive.pulse_current(figures, "pg2r", 15, "one") == pytest.approx(54.8 / 30)
    assert drive.pulse_current(figures, "pg1r", 15, "zero") == pytest.approx(70.0 / 30)
    assert drive.pulse_current(figures, "pg1f", 15, "zero") == pytest.approx(-57.8 / 30)
    assert drive.pulse_current(figures, "pg2f", 8, "one") == pytest.approx(-34.8 / 30)


def test_pulse_charge_scales_with_width(figures):
    code = {"tap_a": 0, "tap_b": 3, "height": 12}
    time = grid(0, 300 * PS)
    current = drive.pulse(figures, "pg1r", code, "zero", time, STEP)
    # 55.7 fC at 30 ps, so 38 ps holds 70.55 fC
    assert current.sum() * STEP / PS == pytest.approx(55.7 * 38 / 30, rel=1e-9)


# =============================================================================
# Edges and sequences
# =============================================================================

def pulse_charges(figures, codes, names, landings):
    total = 0.0
    for name, landing in zip(names, landings):
        _, width = drive.pulse_timing(figures, name, codes[name])
        total += drive.pulse_current(figures, name, codes[name]["height"], landing) * width / PS
    return total


def test_edge_drive_is_main_edge_plus_its_own_pulses(figures, codes):
    time = grid(-50 * PS, 600 * PS)
    zero, one = drive.levels(figures)
    for edge, landing in (("rise", "one"), ("fall", "zero")):
        extra = drive.edge_drive(figures, codes, edge, time, STEP) - drive.main_edge(figures, edge, time)
        names = drive.PULSES[edge]
        assert extra.sum() * STEP / PS == pytest.approx(pulse_charges(figures, codes, names, [landing] * 2))
    rising = drive.edge_drive(figures, codes, "rise", time, STEP)
    assert rising[0] == pytest.approx(zero) and rising[-1] == pytest.approx(one)
    assert one - zero == pytest.approx(7.8)


def test_main_delay_is_the_half_crossing(figures):
    assert drive.main_delay(figures, "rise") == pytest.approx(40.0 * PS, abs=0.01 * PS)
    assert drive.main_delay(figures, "fall") == pytest.approx(42.0 * PS, abs=0.01 * PS)


def test_sequence_pulses_take_the_charge_of_their_landing(figures, codes):
    codes["pg2r"].update(offset=7, tap_a=0)
    codes["pg2f"].update(offset=7, tap_a=0)
    ui = 62.5 * PS
    time = grid(0, 20 * ui)

    # PG2 of the rising edge lands two bits after the one has gone
    bits = [0, 1, 0, 0, 0, 0, 0, 0, 0, 0]
    current = drive.sequence_drive(figures, codes, bits, ui, time, STEP)
    main = sum(drive.main_edge(figures, edge, time - at) for edge, at in (("rise", ui), ("fall", 2 * ui)))
    expected = (pulse_charges(figures, codes, ["pg1r", "pg2r"], ["one", "zero"])
                + pulse_charges(figures, codes, ["pg1f", "pg2f"], ["zero", "zero"]))
    assert (current - main + drive.levels(figures)[1]).sum() * STEP / PS == pytest.approx(expected)

    # and the falling edge's in a one
    bits = [1, 0, 1, 1, 1, 1, 1, 1, 1, 1]
    current = drive.sequence_drive(figures, codes, bits, ui, time, STEP)
    main = sum(drive.main_edge(figures, edge, time - at) for edge, at in (("fall", ui), ("rise", 2 * ui)))
    expected = (pulse_charges(figures, codes, ["pg1f", "pg2f"], ["zero", "one"])
                + pulse_charges(figures, codes, ["pg1r", "pg2r"], ["one", "one"]))
    assert (current - main + drive.levels(figures)[0]).sum() * STEP / PS == pytest.approx(expected)


def test_mean_current_counts_the_net_pulse_charge(figures, codes):
    ui = 62.5 * PS
    zero, one = drive.levels(figures)
    net = (pulse_charges(figures, codes, ["pg1r", "pg2r"], ["one", "one"])
           + pulse_charges(figures, codes, ["pg1f", "pg2f"], ["zero", "zero"]))
    assert drive.mean_current(figures, codes, ui) == pytest.approx((zero + one) / 2 + net * 0.25 / 62.5)
