# -----------------------------------------------------------------------------
# test_txp_headroom_measure.py  TXP headroom measurements on known waveforms
# -----------------------------------------------------------------------------

import numpy as np
import pytest

import txp_headroom_measure as hm
from headroom_shapes import trapezoid_pulse, uneven_time


# -----------------------------------------------------------------------------
# Pulse charge
# -----------------------------------------------------------------------------

def test_charge_of_a_known_pulse_above_its_rest_level():
    time = uneven_time(600e-12)
    current = 50e-6 + trapezoid_pulse(time, 300e-12, 30e-12, 2.5e-3, 5e-12)
    charge = hm.pulse_charge(time, current, 250e-12, 450e-12, 100e-12, 200e-12)
    # 2.5 mA for 30 ps plus two 5 ps ramps: 87.5 fC
    assert charge == pytest.approx(87.5e-15, rel=2e-3)


def test_charge_keeps_its_sign_for_a_sink():
    time = uneven_time(600e-12)
    current = -trapezoid_pulse(time, 300e-12, 30e-12, 2.5e-3, 5e-12)
    charge = hm.pulse_charge(time, current, 250e-12, 450e-12, 100e-12, 200e-12)
    assert charge == pytest.approx(-87.5e-15, rel=2e-3)


def test_charge_doubles_with_width():
    time = uneven_time(800e-12)
    short = hm.pulse_charge(time, trapezoid_pulse(time, 300e-12, 30e-12, 1e-3, 0.5e-12),
                            250e-12, 500e-12, 100e-12, 200e-12)
    long = hm.pulse_charge(time, trapezoid_pulse(time, 300e-12, 60e-12, 1e-3, 0.5e-12),
                           250e-12, 500e-12, 100e-12, 200e-12)
    assert long / short == pytest.approx(2.0, rel=2e-2)


def test_rest_window_inside_the_pulse_is_refused():
    time = uneven_time(600e-12)
    current = trapezoid_pulse(time, 300e-12, 30e-12, 2.5e-3, 5e-12)
    with pytest.raises(hm.HeadroomError):
        hm.pulse_charge(time, current, 250e-12, 450e-12, 240e-12, 300e-12)


# -----------------------------------------------------------------------------
# Least level
# -----------------------------------------------------------------------------

def test_least_finds_the_lower_of_two_dips_in_either_order():
    time = uneven_time(1000e-12)
    base = np.full_like(time, 0.42)
    first = trapezoid_pulse(time, 300e-12, 20e-12, 0.10, 5e-12)
    second = trapezoid_pulse(time, 700e-12, 20e-12, 0.15, 5e-12)
    assert hm.least(time, base - first - second, 0.0, 1000e-12) == pytest.approx(0.27, abs=1e-9)
    swapped = trapezoid_pulse(time, 300e-12, 20e-12, 0.15, 5e-12) + trapezoid_pulse(time, 700e-12, 20e-12, 0.10, 5e-12)
    assert hm.least(time, base - swapped, 0.0, 1000e-12) == pytest.approx(0.27, abs=1e-9)


def test_least_keeps_to_its_window():
    time = uneven_time(1000e-12)
    values = 0.5 - trapezoid_pulse(time, 300e-12, 20e-12, 0.2, 5e-12)
    assert hm.least(time, values, 500e-12, 1000e-12) == pytest.approx(0.5)


def test_mean_of_a_square_wave():
    time = uneven_time(1000e-12, step=0.25e-12)
    values = np.where((time // 100e-12) % 2 == 0, 1.0, 0.0)
    assert hm.mean(time, values, 0.0, 1000e-12) == pytest.approx(0.5, abs=2e-3)


# -----------------------------------------------------------------------------
# Crossings
# -----------------------------------------------------------------------------

def test_first_crossing_in_each_direction():
    time = uneven_time(1000e-12)
    values = trapezoid_pulse(time, 400e-12, 100e-12, 1.0, 20e-12)
    up = hm.first_crossing(time, values, 0.5, 0.0, 1000e-12, rising=True)
    down = hm.first_crossing(time, values, 0.5, 0.0, 1000e-12, rising=False)
    assert up == pytest.approx(390e-12, abs=0.1e-12)
    assert down == pytest.approx(510e-12, abs=0.1e-12)


def test_missing_crossing_fails():
    time = uneven_time(1000e-12)
    with pytest.raises(hm.HeadroomError):
        hm.first_crossing(time, np.zeros_like(time), 0.5, 0.0, 1000e-12, rising=True)


# -----------------------------------------------------------------------------
# Bad input
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("start, stop", [(500e-12, 400e-12), (-10e-12, 400e-12), (0.0, 2e-9)])
def test_window_outside_the_run_fails(start, stop):
    time = uneven_time(1000e-12)
    with pytest.raises(hm.HeadroomError):
        hm.least(time, np.zeros_like(time), start, stop)


def test_garbled_waveforms_fail():
    time = uneven_time(1000e-12)
    values = np.zeros_like(time)
    with pytest.raises(hm.HeadroomError):
        hm.least(time, values[:-1], 0.0, 500e-12)
    garbled = values.copy()
    garbled[100] = np.nan
    with pytest.raises(hm.HeadroomError):
        hm.least(time, garbled, 0.0, 500e-12)
    with pytest.raises(hm.HeadroomError):
        hm.least(time[::-1], values, 0.0, 500e-12)
    with pytest.raises(hm.HeadroomError):
        hm.least(time[:1], values[:1], 0.0, 500e-12)


# -----------------------------------------------------------------------------
# Worst case
# -----------------------------------------------------------------------------

def test_worst_takes_the_least_in_either_order():
    assert hm.worst({"a": 112.0, "b": 97.5}) == ("b", 97.5)
    assert hm.worst({"a": 97.5, "b": 112.0}) == ("a", 97.5)


def test_worst_keeps_negative_headroom():
    assert hm.worst({"a": 5.0, "b": -3.0, "c": 0.0}) == ("b", -3.0)


@pytest.mark.parametrize("figures", [{}, {"a": float("nan")}, {"a": 1.0, "b": None}, {"a": "97"}])
def test_worst_refuses_bad_figures(figures):
    with pytest.raises(hm.HeadroomError):
        hm.worst(figures)


# -----------------------------------------------------------------------------
# Charge at a code
# -----------------------------------------------------------------------------

def test_charge_between_codes_is_linear():
    table = {0: -4e-15, 8: 40e-15, 15: 75e-15}
    assert hm.at_code(table, 8) == pytest.approx(40e-15)
    assert hm.at_code(table, 4) == pytest.approx(18e-15)
    assert hm.at_code(table, 12) == pytest.approx(60e-15)


@pytest.mark.parametrize("table, code", [({0: 0.0, 15: 1.0}, 16), ({0: 0.0, 15: 1.0}, -1),
                                         ({8: 1.0}, 8), ({0: 0.0, 15: float("inf")}, 3)])
def test_charge_outside_the_table_fails(table, code):
    with pytest.raises(hm.HeadroomError):
        hm.at_code(table, code)


# -----------------------------------------------------------------------------
# Mean shift through the back-termination
# -----------------------------------------------------------------------------

def test_net_sourced_charge_lifts_the_mean():
    # 100 fC net sourced every 125 ps is 0.8 mA, 46 mV through 57.5 ohm
    assert hm.mean_shift(0.0, 100e-15, 125e-12, 57.5) == pytest.approx(0.046)


def test_net_sunk_charge_lowers_the_mean_in_proportion():
    low = hm.mean_shift(150e-15, 50e-15, 125e-12, 50.0)
    assert low == pytest.approx(-0.040)
    assert hm.mean_shift(150e-15, 50e-15, 250e-12, 50.0) == pytest.approx(low / 2)
    assert hm.mean_shift(50e-15, 150e-15, 125e-12, 50.0) == pytest.approx(-low)


@pytest.mark.parametrize("args", [(1e-15, 0.0, 0.0, 50.0), (1e-15, 0.0, 125e-12, -50.0),
                                  (float("nan"), 0.0, 125e-12, 50.0), ("1e-15", 0.0, 125e-12, 50.0)])
def test_mean_shift_refuses_bad_input(args):
    with pytest.raises(hm.HeadroomError):
        hm.mean_shift(*args)
