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
# Width at half height
# -----------------------------------------------------------------------------

def test_width_at_half_height_of_a_known_pulse():
    time = uneven_time(1000e-12)
    values = 60e-6 + trapezoid_pulse(time, 400e-12, 45e-12, 2.0e-3, 10e-12)
    # the linear edges cross half height 5 ps outside the flat top
    assert hm.half_height_width(time, values, 60e-6, 300e-12, 600e-12) == pytest.approx(55e-12, abs=0.1e-12)


def test_width_doubles_and_keeps_to_the_first_pulse():
    time = uneven_time(1200e-12)
    short = trapezoid_pulse(time, 300e-12, 25e-12, 1e-3, 5e-12)
    long = trapezoid_pulse(time, 300e-12, 55e-12, 1e-3, 5e-12)
    assert hm.half_height_width(time, long, 0.0, 200e-12, 500e-12) / hm.half_height_width(
        time, short, 0.0, 200e-12, 500e-12) == pytest.approx(2.0, rel=1e-2)
    both = short + trapezoid_pulse(time, 700e-12, 55e-12, 1e-3, 5e-12)
    assert hm.half_height_width(time, both, 0.0, 200e-12, 1100e-12) == pytest.approx(30e-12, abs=0.1e-12)
    swapped = long + trapezoid_pulse(time, 700e-12, 25e-12, 1e-3, 5e-12)
    assert hm.half_height_width(time, swapped, 0.0, 200e-12, 1100e-12) == pytest.approx(60e-12, abs=0.1e-12)


def test_width_of_a_flat_or_unfinished_pulse_fails():
    time = uneven_time(1000e-12)
    with pytest.raises(hm.HeadroomError):
        hm.half_height_width(time, np.full_like(time, 1e-3), 1e-3, 100e-12, 900e-12)
    cut = trapezoid_pulse(time, 800e-12, 100e-12, 1e-3, 5e-12)
    with pytest.raises(hm.HeadroomError):
        hm.half_height_width(time, cut, 0.0, 700e-12, 880e-12)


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
# Value at the least level, share and printed values
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("deep, shallow", [(300e-12, 700e-12), (700e-12, 300e-12)])
def test_value_is_read_where_the_deeper_dip_lies(deep, shallow):
    time = uneven_time(1000e-12)
    values = 0.34 - trapezoid_pulse(time, deep, 4e-12, 0.12, 6e-12) - trapezoid_pulse(time, shallow, 4e-12, 0.08, 6e-12)
    other = 1e-3 + 4.0 * time
    when, paired = hm.at_least(time, values, other, 0.0, 1000e-12)
    assert deep <= when <= deep + 4e-12
    assert paired == pytest.approx(1e-3 + 4.0 * when, rel=1e-9)


def test_value_at_least_keeps_to_its_window():
    time = uneven_time(1000e-12)
    values = 0.34 - trapezoid_pulse(time, 300e-12, 4e-12, 0.12, 6e-12) - trapezoid_pulse(time, 700e-12, 4e-12, 0.08, 6e-12)
    when, _ = hm.at_least(time, values, values, 500e-12, 1000e-12)
    assert 700e-12 <= when <= 704e-12


def test_value_at_least_of_unequal_waveforms_fails():
    time = uneven_time(1000e-12)
    with pytest.raises(hm.HeadroomError):
        hm.at_least(time, np.zeros_like(time), np.zeros(time.size - 1), 0.0, 1000e-12)


@pytest.mark.parametrize("part, whole, percent", [(7.84e-3, 8.0e-3, 98.0), (8.0e-3, 7.84e-3, 102.0408163)])
def test_share_in_either_order(part, whole, percent):
    assert hm.share(part, whole) == pytest.approx(percent, rel=1e-7)


@pytest.mark.parametrize("part, whole", [(8e-3, 0.0), (-8e-3, 8e-3), (8e-3, -8e-3), (float("nan"), 8e-3), (None, 8e-3)])
def test_share_refuses_what_is_not_a_positive_current(part, whole):
    with pytest.raises(hm.HeadroomError):
        hm.share(part, whole)


def test_printed_value_is_read_once():
    report = "Doing analysis at TEMP = 0\n@n.xdrv.nsp[ids] = 8.135172e-03\n"
    assert hm.printed(report, "@n.xdrv.nsp[ids]") == pytest.approx(8.135172e-3)


@pytest.mark.parametrize("report", ["", "@n.xdrv.nsp[ids] = \n", "@n.xdrv.nsp[ids] = 8e-3x\n",
                                    "@n.xdrv.nsp[ids] = 8e-3\n@n.xdrv.nsp[ids] = 8e-3\n",
                                    "@n.xdrv.nsn[ids] = 8e-3\n", "@n.xdrv.nsp[ids] = inf\n"])
def test_printed_value_missing_or_garbled_fails(report):
    with pytest.raises(hm.HeadroomError):
        hm.printed(report, "@n.xdrv.nsp[ids]")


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
# Steady state from two runs
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("swap", [False, True])
def test_steady_mean_of_a_known_source(swap):
    # 406 mV behind 42 ohm: at 390 mV 381 uA flows out to the far end, at 413 mV 167 uA flows back
    runs = [(0.390, 0.016 / 42), (0.413, -0.007 / 42)]
    steady, ohms = hm.steady_mean(*(runs[::-1] if swap else runs))
    assert steady == pytest.approx(0.406, abs=1e-9)
    assert ohms == pytest.approx(42.0, rel=1e-9)


def test_steady_mean_keeps_the_current_sign():
    assert hm.steady_mean((0.310, 0.5e-3), (0.320, 0.25e-3)) == pytest.approx((0.330, 40.0))
    assert hm.steady_mean((0.350, -0.5e-3), (0.340, -0.25e-3)) == pytest.approx((0.330, 40.0))


@pytest.mark.parametrize("first, second", [((0.39, 1e-4), (0.41, 1e-4)), ((0.39, 1e-4), (0.41, 2e-4)),
                                           ((0.39, float("nan")), (0.41, 2e-4)), ((0.39, None), (0.41, 2e-4))])
def test_steady_mean_refuses_what_has_no_answer(first, second):
    with pytest.raises(hm.HeadroomError):
        hm.steady_mean(first, second)
