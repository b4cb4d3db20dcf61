# -----------------------------------------------------------------------------
# test_edge_toggle.py  Edge toggle bench figures on synthetic detectors
# -----------------------------------------------------------------------------

import numpy as np
import pytest

import edge_toggle as et
import prbs
from measure import MeasureError

BITS = 60
RAMP = 10e-12           # crosses zero half way, 5 ps after it starts


def ramp_wave(time, starts, signs, first, level=0.3):
    wave = np.full(time.shape, first * level)
    for start, sign in zip(starts, signs):
        fraction = np.clip((time - start) / RAMP, 0.0, 1.0)
        wave = np.where(time >= start, wave + (sign * level - wave) * fraction, wave)
    return wave


def divider(time, clock_edges, up, down):
    """Divider output toggling `up` or `down` after each clock edge, by its new sign."""
    starts, signs, state = [], [], -1
    for edge in clock_edges:
        state = -state
        starts.append(edge + (up if state > 0 else down) - RAMP / 2)
        signs.append(state)
    return ramp_wave(time, starts, signs, -1)


def bench_data(red=(12e-12, 14e-12), fed=(17e-12, 20e-12), currents=(1.2e-3, 1.5e-3), idle=(3e-6, 5e-6)):
    """D from PRBS7, RED toggling after D's rising crossings and FED after its
    falling ones, and supply currents stepping from idle at T_WAKE."""
    time = np.arange(0.0, et.T_DATA + (BITS + 4) * et.UI, 0.5e-12)
    bits = prbs.prbs7(BITS, et.PRBS_SEED)
    changes = np.flatnonzero(np.diff(bits)) + 1
    starts = et.T_DATA + changes * et.UI
    signs = np.where(bits[changes] == 1, 1, -1)
    d = ramp_wave(time, starts, signs, 1 if bits[0] else -1, level=0.32)
    crossings = starts + RAMP / 2
    data = {
        "time": time,
        "dp": 0.54 + d / 2,
        "dn": 0.54 - d / 2,
        "rqp": divider(time, crossings[signs > 0], *red) / 2,
        "fqp": divider(time, crossings[signs < 0], *fed) / 2,
        "pd": np.where(time < et.T_WAKE, 0.7, 0.0),
    }
    data["rqn"], data["fqn"] = -data["rqp"], -data["fqp"]
    for pin, mission, standby in zip(et.SUPPLIES, currents, idle):
        data[f"i_{pin}"] = -np.where(time < et.T_WAKE, standby, mission)
    return data


def test_both_detectors_toggle_with_their_own_delays():
    out = et.figures(bench_data())
    assert out["toggle_errors"] == 0
    bits = prbs.prbs7(BITS, et.PRBS_SEED)
    changes = np.flatnonzero(np.diff(bits)) + 1
    assert out["toggle_edges"] == np.count_nonzero(et.T_DATA + changes * et.UI + RAMP / 2 > et.T_CHECK)
    assert out["edge_delay_ps"] == pytest.approx([12, 14, 17, 20], abs=0.1)
    assert out["edge_skew_ps"] == pytest.approx(8, abs=0.1)
    assert out["current_ma"] == pytest.approx([1.2, 1.5], rel=1e-3)
    assert out["idle_current_ua"] == pytest.approx([3, 5], rel=1e-3)


def test_unequal_detectors_in_the_other_order():
    out = et.figures(bench_data(red=(20e-12, 17e-12), fed=(14e-12, 12e-12), currents=(1.5e-3, 1.2e-3)))
    assert out["toggle_errors"] == 0
    assert out["edge_delay_ps"] == pytest.approx([20, 17, 14, 12], abs=0.1)
    assert out["current_ma"] == pytest.approx([1.5, 1.2], rel=1e-3)


def test_fed_toggling_on_rising_edges_is_all_errors():
    data = bench_data()
    rising = bench_data(fed=(12e-12, 14e-12))
    data["fqp"], data["fqn"] = rising["rqp"], rising["rqn"]
    with pytest.raises(et.BenchError):
        et.figures(data)
    clocks = {name: clock for name, clock, _ in et.detectors(data)}
    assert np.array_equal(clocks["fed"], -clocks["red"])


def test_fed_takes_d_swapped_in_the_deck(tmp_path):
    text = et.deck(tmp_path / "h", tmp_path / "n", prbs.prbs7(8, et.PRBS_SEED), "out.txt")
    ports = {line.split()[0]: line.split()[1:3] for line in text.splitlines() if line.startswith("X")}
    assert ports["Xred"] == ["dp", "dn"]
    assert ports["Xfed"] == ["dn", "dp"]


def test_missing_detector_output_fails():
    data = bench_data()
    del data["fqn"]
    with pytest.raises(KeyError):
        et.figures(data)
    data = bench_data()
    data["rqp"][1000] = np.nan
    with pytest.raises(MeasureError):
        et.figures(data)
