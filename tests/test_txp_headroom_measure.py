# -----------------------------------------------------------------------------
# test_txp_headroom_measure.py  TXP headroom measurements on known waveforms
# -----------------------------------------------------------------------------

import numpy as np
import pytest

import txp_headroom_measure as hm


def uneven_time(stop, step=0.5e-12, seed=3):
    rng = np.random.default_rng(seed)
    grid = np.arange(0.0, stop - step / 2, step)
    return np.concatenate((grid[:1], grid[1:] + rng.uniform(-0.3, 0.3, grid.size - 1) * step, [stop]))


def trapezoid_pulse(time, start, width, height, edge):
    """Flat top of `height` for `width`, with linear edges of `edge` outside it."""
    rise = np.clip((time - (start - edge)) / edge, 0.0, 1.0)
    fall = np.clip((start + width + edge - time) / edge, 0.0, 1.0)
    return height * np.minimum(rise, fall)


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
# Bench figures on a synthetic run
# -----------------------------------------------------------------------------

def synthetic_run(fall_amps, rise_amps):
    import txp_headroom as bench

    rising, falling = bench.edges(bench.BITS)
    time = uneven_time(bench.STOP)
    flat = np.zeros_like(time)
    fall, rise = falling[0], rising[-1]

    # TXP crosses its 0.37 V mean 6.67 ps after the falling edge and 8 ps after the rising one
    txp_levels = [(0.0, 0.37), (rising[0], 0.37), (rising[0] + 20e-12, 0.27), (fall, 0.27),
                  (fall + 20e-12, 0.57), (fall + 70e-12, 0.57), (fall + 90e-12, 0.37),
                  (falling[-1], 0.37), (falling[-1] + 20e-12, 0.47), (rise, 0.47),
                  (rise + 20e-12, 0.22), (rise + 70e-12, 0.22), (rise + 90e-12, 0.37), (bench.STOP, 0.37)]
    knots = [moment for moment, _ in txp_levels]
    data = {
        "time": time,
        "vdd": flat + 0.7,
        "txp": np.interp(time, knots, [level for _, level in txp_levels]),
        "tail": 0.25 - trapezoid_pulse(time, rise + 5e-12, 30e-12, 0.08, 10e-12),
        "dac1r": flat + 0.30, "dac2r": flat + 0.31, "dac1f": flat + 0.29, "dac2f": flat + 0.32,
        "in1f": flat + 0.45, "in2f": flat + 0.46,
        "i1f": 60e-6 + trapezoid_pulse(time, fall + 10e-12, 30e-12, fall_amps, 1e-12),
        "i2f": 60e-6 + trapezoid_pulse(time, fall + 100e-12, 30e-12, fall_amps / 2, 1e-12),
        "i1r": trapezoid_pulse(time, rise + 10e-12, 30e-12, rise_amps, 1e-12),
        "i2r": trapezoid_pulse(time, rise + 100e-12, 30e-12, rise_amps / 2, 1e-12),
    }
    return bench, data


def test_bench_figures_take_each_pulse_from_its_own_edge():
    bench, data = synthetic_run(2.5e-3, 1.0e-3)
    figures = bench.figures(data, 15)
    assert figures["charge_code15_fc"] == pytest.approx(77.5, rel=1e-2)
    assert figures["charge_rise_code15_fc"] == pytest.approx(31.0, rel=1e-2)
    assert figures["charge_pg2_code15_fc"] == pytest.approx(38.75, rel=1e-2)
    assert figures["pmos_vsd_code15_mv"] == pytest.approx(130.0, abs=0.1)
    assert figures["txp_low_code15_mv"] == pytest.approx(220.0, abs=0.1)
    assert figures["tail_vds_code15_mv"] == pytest.approx(170.0, abs=0.1)
    assert figures["tail_vds_dac_code15_mv"] == pytest.approx(290.0, abs=0.1)
    assert figures["pg1_fall_start_code15_ps"] == pytest.approx(9.5 - 6.667, abs=0.3)
    assert figures["pg1_rise_start_code15_ps"] == pytest.approx(9.5 - 8.0, abs=0.3)


def test_bench_figures_follow_swapped_pulse_heights():
    bench, data = synthetic_run(1.0e-3, 2.5e-3)
    figures = bench.figures(data, 8)
    assert figures["charge_code8_fc"] == pytest.approx(31.0, rel=1e-2)
    assert figures["charge_rise_code8_fc"] == pytest.approx(77.5, rel=1e-2)
