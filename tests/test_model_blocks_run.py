# -----------------------------------------------------------------------------
# test_model_blocks_run.py  Block figure measurements on known answers
# -----------------------------------------------------------------------------

import copy
import json
import math

import numpy as np
import pytest

import model_blocks as mb
import model_blocks_measure as mm


def uneven_time(stop, step=0.5e-12, seed=7):
    rng = np.random.default_rng(seed)
    grid = np.arange(0.0, stop - step / 2, step)
    return np.concatenate((grid[:1], grid[1:] + rng.uniform(-0.3, 0.3, grid.size - 1) * step, [stop]))


def ramp(time, start, duration):
    return np.clip((time - start) / duration, 0.0, 1.0)


def trapezoid(time, start, width, height, rise, fall):
    """Half height at start and start + width, linear edges of rise and
    fall from 0 to 100 %."""
    return height * np.minimum(ramp(time, start - rise / 2, rise), 1 - ramp(time, start + width - fall / 2, fall))


# -----------------------------------------------------------------------------
# Norton current
# -----------------------------------------------------------------------------

def test_norton_edge_is_the_held_current_negated_on_an_even_grid():
    time = uneven_time(600e-12)
    sink = -3.8e-3 + 8.2e-3 * ramp(time, 230e-12, 20e-12)
    offsets, found = mm.norton_edge(time, -sink, 200e-12, 20e-12, 300e-12, 1e-12, rising=True)
    assert offsets[0] == pytest.approx(-20e-12)
    assert offsets[-1] == pytest.approx(300e-12)
    assert np.allclose(np.diff(offsets), 1e-12)
    assert found[0] == pytest.approx(-3.8e-3, abs=1e-9)
    assert found[-1] == pytest.approx(4.4e-3, abs=1e-9)
    # half way 40 ps after the crossing
    assert np.interp(40e-12, offsets, found) == pytest.approx(0.3e-3, abs=0.02e-3)


def test_norton_edge_of_a_falling_edge():
    time = uneven_time(600e-12)
    sink = 4.4e-3 - 8.2e-3 * ramp(time, 230e-12, 20e-12)
    _, found = mm.norton_edge(time, -sink, 200e-12, 20e-12, 300e-12, 1e-12, rising=False)
    assert found[0] == pytest.approx(4.4e-3, abs=1e-9)
    assert found[-1] == pytest.approx(-3.8e-3, abs=1e-9)


def test_norton_edge_refuses_a_swapped_sign_or_edge():
    time = uneven_time(600e-12)
    sink = -3.8e-3 + 8.2e-3 * ramp(time, 230e-12, 20e-12)
    with pytest.raises(mm.BlockFigureError):
        mm.norton_edge(time, sink, 200e-12, 20e-12, 300e-12, 1e-12, rising=True)
    with pytest.raises(mm.BlockFigureError):
        mm.norton_edge(time, -sink, 200e-12, 20e-12, 300e-12, 1e-12, rising=False)


def test_norton_edge_refuses_a_small_step():
    time = uneven_time(600e-12)
    sink = 0.3e-3 * ramp(time, 230e-12, 20e-12)
    with pytest.raises(mm.BlockFigureError):
        mm.norton_edge(time, -sink, 200e-12, 20e-12, 300e-12, 1e-12, rising=True)


def test_norton_edge_refuses_a_record_outside_the_run_or_garbled_input():
    time = uneven_time(600e-12)
    sink = -3.8e-3 + 8.2e-3 * ramp(time, 230e-12, 20e-12)
    with pytest.raises(mm.BlockFigureError):
        mm.norton_edge(time, -sink, 400e-12, 20e-12, 300e-12, 1e-12, rising=True)
    with pytest.raises(mm.BlockFigureError):
        mm.norton_edge(time, -sink, 10e-12, 20e-12, 300e-12, 1e-12, rising=True)
    broken = -sink.copy()
    broken[100] = np.nan
    with pytest.raises(mm.BlockFigureError):
        mm.norton_edge(time, broken, 200e-12, 20e-12, 300e-12, 1e-12, rising=True)
    with pytest.raises(mm.BlockFigureError):
        mm.norton_edge(time[::-1], -sink, 200e-12, 20e-12, 300e-12, 1e-12, rising=True)
    with pytest.raises(mm.BlockFigureError):
        mm.norton_edge(time[:-1], -sink, 200e-12, 20e-12, 300e-12, 1e-12, rising=True)


def test_record_is_in_ps_and_ma():
    entry = mm.record(np.array([-2e-12, 0.0, 3e-12]), np.array([-1e-3, 0.5e-3, 4e-3]))
    assert entry == {"t_ps": [-2.0, 0.0, 3.0], "i_ma": [-1.0, 0.5, 4.0]}


def test_txp_levels_about_the_mean():
    one, zero = mm.txp_levels(0.367, -4e-3, 4e-3, 44.0, 50.0)
    swing = 8e-3 * 44 * 50 / 94
    assert one == pytest.approx(0.367 - swing / 2)
    assert zero == pytest.approx(0.367 + swing / 2)
    assert one < zero


def test_txp_levels_refuse_swapped_levels_or_a_bad_resistance():
    with pytest.raises(mm.BlockFigureError):
        mm.txp_levels(0.367, 4e-3, -4e-3, 44.0, 50.0)
    with pytest.raises(mm.BlockFigureError):
        mm.txp_levels(0.367, -4e-3, 4e-3, 0.0, 50.0)


# -----------------------------------------------------------------------------
# Source impedance
# -----------------------------------------------------------------------------

def held_current(frequency, ohms, farads):
    """Current of a 1 V AC source holding a resistor and capacitor in
    parallel, positive from the held node through the source."""
    admittance = 1 / ohms + 2j * np.pi * frequency * farads
    return -admittance.real, -admittance.imag


def frequencies():
    return np.logspace(7, 11, 161)


def test_source_impedance_of_a_resistor_and_capacitor():
    frequency = frequencies()
    impedance = mm.source_impedance(frequency, [held_current(frequency, 44.0, 60e-15)])
    expected = 1 / (1 / 44.0 + 2j * np.pi * frequency * 60e-15)
    assert np.allclose(impedance, expected, rtol=1e-9)
    assert impedance[0].real == pytest.approx(44.0, rel=1e-3)
    assert impedance[-1].imag < 0


def test_source_impedance_averages_the_admittance_of_the_states():
    frequency = frequencies()
    states = [held_current(frequency, 40.0, 50e-15), held_current(frequency, 60.0, 70e-15)]
    expected = 1 / ((1 / 40.0 + 1 / 60.0) / 2 + 2j * np.pi * frequency * 60e-15)
    assert np.allclose(mm.source_impedance(frequency, states), expected, rtol=1e-9)
    assert np.allclose(mm.source_impedance(frequency, states[::-1]), expected, rtol=1e-9)


def test_source_impedance_refuses_a_swapped_sign():
    frequency = frequencies()
    real, imaginary = held_current(frequency, 44.0, 60e-15)
    with pytest.raises(mm.BlockFigureError):
        mm.source_impedance(frequency, [(-real, -imaginary)])


def test_source_impedance_refuses_garbled_frequencies_or_currents():
    frequency = frequencies()
    state = held_current(frequency, 44.0, 60e-15)
    with pytest.raises(mm.BlockFigureError):
        mm.source_impedance(frequency[::-1], [state])
    with pytest.raises(mm.BlockFigureError):
        mm.source_impedance(np.logspace(7, 11, 10), [held_current(np.logspace(7, 11, 10), 44.0, 60e-15)])
    with pytest.raises(mm.BlockFigureError):
        mm.source_impedance(frequency, [(state[0][:-1], state[1][:-1])])
    with pytest.raises(mm.BlockFigureError):
        mm.source_impedance(frequency, [])
    broken = state[0].copy()
    broken[3] = np.inf
    with pytest.raises(mm.BlockFigureError):
        mm.source_impedance(frequency, [(broken, state[1])])


def write_ac(path, frequency, states):
    with path.open("w") as out:
        for index, value in enumerate(frequency):
            words = [f"{value:.8e}"] + [f"{part[index]:.8e}" for state in states for part in state]
            out.write(" " + " ".join(words) + " \n")


def test_read_ac_gives_frequency_and_parts(tmp_path):
    frequency = frequencies()
    state = held_current(frequency, 44.0, 60e-15)
    path = tmp_path / "ac.txt"
    write_ac(path, frequency, [state])
    found, states = mm.read_ac(path, 1)
    assert np.allclose(found, frequency)
    assert np.allclose(states[0][0], state[0])
    assert np.allclose(states[0][1], state[1])


def test_read_ac_refuses_missing_garbled_or_short_files(tmp_path):
    with pytest.raises(mm.BlockFigureError):
        mm.read_ac(tmp_path / "none.txt", 1)
    frequency = frequencies()
    path = tmp_path / "ac.txt"
    write_ac(path, frequency, [held_current(frequency, 44.0, 60e-15)])
    with pytest.raises(mm.BlockFigureError):
        mm.read_ac(path, 2)
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(mm.BlockFigureError):
        mm.read_ac(path, 1)
    path.write_text("")
    with pytest.raises(mm.BlockFigureError):
        mm.read_ac(path, 1)


# -----------------------------------------------------------------------------
# Pulses
# -----------------------------------------------------------------------------

def test_pulse_edge_is_sixty_percent_of_a_linear_edge():
    time = uneven_time(400e-12)
    current = 20e-6 + trapezoid(time, 150e-12, 30e-12, 2e-3, 10e-12, 10e-12)
    assert mm.pulse_edge(time, current, 120e-12, 40e-12, 150e-12) == pytest.approx(6e-12, abs=0.1e-12)


def test_pulse_edge_is_the_mean_of_the_leading_and_trailing_edges():
    time = uneven_time(400e-12)
    current = trapezoid(time, 150e-12, 40e-12, 1.2e-3, 10e-12, 20e-12)
    assert mm.pulse_edge(time, current, 120e-12, 40e-12, 150e-12) == pytest.approx(9e-12, abs=0.1e-12)
    current = trapezoid(time, 150e-12, 40e-12, 1.2e-3, 20e-12, 10e-12)
    assert mm.pulse_edge(time, current, 120e-12, 40e-12, 150e-12) == pytest.approx(9e-12, abs=0.1e-12)


def test_pulse_edge_refuses_no_pulse_or_a_pulse_cut_by_the_window():
    time = uneven_time(400e-12)
    with pytest.raises(mm.BlockFigureError):
        mm.pulse_edge(time, 10e-6 * np.ones_like(time), 120e-12, 40e-12, 150e-12)
    current = trapezoid(time, 150e-12, 40e-12, 1.2e-3, 10e-12, 10e-12)
    with pytest.raises(mm.BlockFigureError):
        mm.pulse_edge(time, current, 120e-12, 40e-12, 60e-12)


def test_pulse_charge_is_height_times_width_above_the_base():
    time = uneven_time(400e-12)
    for base in (0.0, 150e-6, -80e-6):
        current = base + trapezoid(time, 150e-12, 30e-12, 2.5e-3, 6e-12, 8e-12)
        charge = mm.pulse_charge(time, current, 140e-12, 40e-12, 120e-12)
        assert charge == pytest.approx(2.5e-3 * 30e-12, rel=2e-3)


def test_pulse_charge_of_a_negative_spill():
    time = uneven_time(400e-12)
    current = -trapezoid(time, 150e-12, 10e-12, 0.4e-3, 4e-12, 4e-12)
    assert mm.pulse_charge(time, current, 140e-12, 40e-12, 120e-12) == pytest.approx(-4e-15, rel=5e-3)


def test_pulse_charge_refuses_a_window_outside_the_record():
    time = uneven_time(400e-12)
    current = trapezoid(time, 150e-12, 30e-12, 2.5e-3, 6e-12, 8e-12)
    with pytest.raises(mm.BlockFigureError):
        mm.pulse_charge(time, current, 300e-12, 40e-12, 120e-12)


# -----------------------------------------------------------------------------
# Separable sum
# -----------------------------------------------------------------------------

PG2 = {
    "offset_start_ps": [70.0 + 24.0 * offset for offset in range(8)],
    "tap_a_ps": [0.0, 9.0, 18.5, 28.0],
    "width_ps": [13.0 + 10.5 * b + 0.1 * a for a in range(4) for b in range(4)],
}


def test_separable_sum_adds_offset_tap_a_and_width_by_pair():
    start, width = mm.separable_sum(PG2, 5, 2, 1)
    assert start == pytest.approx(70.0 + 24.0 * 5 + 18.5)
    assert width == pytest.approx(13.0 + 10.5 + 0.2)


def check(start, sum_start, width, sum_width):
    return {"pulse": "pg2r", "offset": 5, "tap_a": 2, "tap_b": 1,
            "start_ps": start, "sum_start_ps": sum_start, "width_ps": width, "sum_width_ps": sum_width}


def test_sum_error_is_the_worst_difference_in_either_order():
    starts = check(100.0, 101.5, 20.0, 20.2)
    widths = check(100.0, 100.1, 20.0, 19.3)
    assert mm.sum_error([starts, widths]) == pytest.approx(1.5)
    assert mm.sum_error([widths, starts]) == pytest.approx(1.5)
    assert mm.sum_error([widths]) == pytest.approx(0.7)
    assert mm.sum_error([check(102.5, 100.0, 20.0, 20.0)]) == pytest.approx(2.5)


def test_sum_error_refuses_no_check_or_a_garbled_one():
    with pytest.raises(mm.BlockFigureError):
        mm.sum_error([])
    broken = check(100.0, 100.0, 20.0, 20.0)
    del broken["sum_width_ps"]
    with pytest.raises(mm.BlockFigureError):
        mm.sum_error([broken])
    with pytest.raises(mm.BlockFigureError):
        mm.sum_error([check(math.nan, 100.0, 20.0, 20.0)])


# -----------------------------------------------------------------------------
# Block figures file
# -----------------------------------------------------------------------------

def blocks():
    grid = [-20.0 + step for step in range(0, 361)]
    rise = [-3.8 if t < 40 else 4.3 for t in grid]
    return {
        "format": "guavel-blocks-1",
        "corner": "tt", "vdd": 0.7, "temp": 25.0, "rscale": 1.0, "cscale": 1.0,
        "txp_mean_v": 0.3668,
        "main": {"rise": {"t_ps": grid, "i_ma": rise}, "fall": {"t_ps": grid, "i_ma": [-value for value in rise]}},
        "source_impedance": {"f_hz": [1e7, 1e9, 1e11], "re_ohm": [44.0, 43.2, 24.3], "im_ohm": [-0.05, -1.1, -15.2]},
        "pulse_edge_ps": {"pg1r": 3.7, "pg1f": 6.0, "pg2r": 4.2, "pg2f": 5.4},
        "pg1r": {"start_ps": [40.0 + 10 * (pair // 4) for pair in range(16)],
                 "width_ps": [13.0 + 10 * (pair % 4) for pair in range(16)]},
        "pg1f": {"start_ps": [45.0 + 10 * (pair // 4) for pair in range(16)],
                 "width_ps": [12.0 + 10 * (pair % 4) for pair in range(16)]},
        "pg2r": copy.deepcopy(PG2),
        "pg2f": copy.deepcopy(PG2),
        "charge_fc": {kind: [-1.0 + 4.5 * height for height in range(16)] for kind in mm.CHARGES},
        "charge_width_ps": 29.35,
        "full_code_check": [check(209.0, 208.5, 23.7, 23.7)],
        "cpu_s": 320.5,
    }


def test_written_blocks_load_as_json_unchanged(tmp_path):
    path = mm.write_blocks(tmp_path / "blocks.json", blocks())
    loaded = json.loads(path.read_text())
    assert loaded == blocks()
    mm.check_blocks(loaded)


def test_blocks_at_tt_may_hold_no_full_code(tmp_path):
    table = blocks()
    table["full_code_check"] = []
    mm.write_blocks(tmp_path / "blocks.json", table)


@pytest.mark.parametrize("spoil", [
    lambda table: table.pop("charge_width_ps"),
    lambda table: table.update(extra=1),
    lambda table: table.update(format="guavel-blocks-0"),
    lambda table: table["pg1r"]["start_ps"].pop(),
    lambda table: table["pg2f"]["offset_start_ps"].append(300.0),
    lambda table: table["pg2r"]["tap_a_ps"].__setitem__(0, 0.5),
    lambda table: table["pg2r"]["width_ps"].__setitem__(3, -1.0),
    lambda table: table["charge_fc"]["sunk_one"].__setitem__(7, math.nan),
    lambda table: table["charge_fc"].pop("sourced_zero"),
    lambda table: table["main"]["fall"]["i_ma"].pop(),
    lambda table: table["main"]["rise"]["t_ps"].reverse(),
    lambda table: table["source_impedance"]["re_ohm"].__setitem__(1, -3.0),
    lambda table: table["source_impedance"]["f_hz"].reverse(),
    lambda table: table["pulse_edge_ps"].update(pg2f="5.4"),
    lambda table: table["full_code_check"][0].update(pulse="pg1r"),
    lambda table: table["full_code_check"][0].update(offset=8),
    lambda table: table["full_code_check"][0].pop("sum_start_ps"),
    lambda table: table.update(vdd=True),
])
def test_garbled_blocks_are_refused_and_not_written(tmp_path, spoil):
    table = blocks()
    spoil(table)
    path = tmp_path / "blocks.json"
    with pytest.raises(mm.BlockFigureError):
        mm.write_blocks(path, table)
    assert not path.exists()


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def test_held_slot_holds_txp_in_place_of_the_dummy():
    lines = mb.HeldSlot("main", 0.3668).lines()
    assert "Vhold_main txp_main 0 dc 0.3668" in lines
    assert not any(line.startswith("Xfar_main") for line in lines)
    assert "Xdum_main txn_main 0 farend_dummy" in lines
    assert mb.HeldSlot("main", 0.3668).vectors()[-1] == "i(vhold_main)"


def test_charge_deck_holds_every_output_with_sink_and_source_positive():
    corner = mb.Corner("tt", "tt", "header.spice", "cells.spice", 0.7, 25.0, 1.0, 1.0)
    text, stop = mb.charge_deck(corner, 0.27, 0.46, "capture.txt")
    lines = text.splitlines()
    for height in range(16):
        assert f"Vqsunk_{height:02d} txp qsunk_{height:02d} 0" in lines
        assert f"Vqsourced_{height:02d} qsourced_{height:02d} txp 0" in lines
    written = next(line for line in lines if line.startswith("wrdata"))
    assert written.split()[2:] == [f"i(vq{name})" for name in mb.charge_names()]
    assert "Vtxp txp 0 pwl(0.000p 0.27 380.000p 0.27 395.000p 0.46)" in lines
    assert stop > 100e-12 + 3 * 150e-12 + 115e-12
