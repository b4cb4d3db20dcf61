# -----------------------------------------------------------------------------
# test_model_network.py  Far end from TXP's Norton current to the junction
# -----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import channel, laser, network  # noqa: E402

TRACE_OHMS = channel.TRACE["rdc"] * channel.TRACE["length"]


def resistive(ohms=50.0, cscale=1.0):
    """Block figures with a plain resistor as the die's source impedance."""
    return {"cscale": cscale,
            "source_impedance": {"f_hz": np.array([1e7, 1e11]), "re_ohm": np.array([ohms, ohms]),
                                 "im_ohm": np.zeros(2)}}


def junction_ohms():
    return laser.junction_resistance(laser.BIAS)


def test_junction_resistance_at_the_bias():
    assert junction_ohms() == pytest.approx(2 * 0.02585 / 4e-3, rel=1e-6)


def test_low_frequency_transfer_is_the_current_divider():
    for ohms in (30.0, 80.0):
        expected = ohms / (ohms + TRACE_OHMS + network.SERIES + junction_ohms())
        assert network.dc_transfer(resistive(ohms)) == pytest.approx(expected, rel=1e-4)


def test_sinking_raises_the_laser_current():
    transfer = network.transfer(np.array([1e6, 1e8]), resistive())
    assert (transfer.real > 0.45).all()


def test_coupling_capacitor_blocks_dc_only():
    f = np.logspace(8, 10.5, 20)
    coupled = network.transfer(f, resistive())
    shorted = network.transfer(f, resistive(), coupled=False)
    assert np.abs(coupled / shorted - 1).max() < 1e-3
    assert abs(network.transfer(np.array([10.0]), resistive())[0]) < 1e-3


def test_pad_capacitance_follows_cscale():
    f = np.array([20e9])
    low = abs(network.transfer(f, resistive(cscale=0.85), coupled=False)[0])
    high = abs(network.transfer(f, resistive(cscale=1.15), coupled=False)[0])
    assert low > high


def test_impulse_response_sums_to_the_dc_transfer():
    blocks = resistive()
    response = network.impulse_response(blocks, 0.5e-12)
    assert response.sum() == pytest.approx(network.dc_transfer(blocks), rel=1e-9)
    # nothing arrives before the line's delay of about 76 ps
    assert np.abs(np.cumsum(response)[:100]).max() < 1e-4


def test_source_impedance_is_interpolated_and_held():
    blocks = {"source_impedance": {"f_hz": np.array([1e8, 1e10]), "re_ohm": np.array([40.0, 20.0]),
                                   "im_ohm": np.array([0.0, -10.0])}}
    z = network.source_impedance(np.array([1e6, 1e9, 1e12]), blocks)
    assert z[0] == pytest.approx(40.0)
    assert z[1] == pytest.approx(30.0 - 5.0j)
    assert z[2] == pytest.approx(20.0 - 10.0j)


def test_loop_admittance_at_low_frequency():
    expected = 1 / (network.SERIES + junction_ohms() + 50.0 + TRACE_OHMS)
    assert network.loop_admittance(np.array([1.0]), resistive())[0].real == pytest.approx(expected, rel=1e-4)


def test_junction_error_is_the_departure_from_the_tangent():
    assert network.junction_error(laser.BIAS) == pytest.approx(0.0, abs=1e-15)
    scale = laser.VCSEL["nd"] * laser.VCSEL["vt"]
    expected = scale * (np.log(2.0) - 1.0)
    assert network.junction_error(2 * laser.BIAS) == pytest.approx(expected, rel=1e-6)
    assert (network.junction_error(np.array([1e-3, 2e-3, 6e-3, 8e-3])) < 0).all()


# =============================================================================
# Trace as an argument
# =============================================================================

def longer_trace(length=16e-3):
    return dict(channel.TRACE, length=length)


def test_a_trace_passed_in_moves_the_loss_as_its_constants_do(monkeypatch):
    blocks = resistive()
    f = np.array([8e9])
    passed = network.transfer(f, blocks, coupled=False, trace=longer_trace())
    loop = network.loop_admittance(f, blocks, trace=longer_trace())
    impulse = network.impulse_response(blocks, 0.5e-12, trace=longer_trace())
    dc = network.dc_transfer(blocks, trace=longer_trace())
    assert channel.loss_db(8e9, longer_trace()) == pytest.approx(4.0, abs=0.01)

    today = network.transfer(f, blocks, coupled=False)
    assert abs(passed[0]) < abs(today[0])

    # the same figures from the module's own constants set to 16 mm
    monkeypatch.setitem(channel.TRACE, "length", 16e-3)
    assert passed == pytest.approx(network.transfer(f, blocks, coupled=False), rel=1e-12)
    assert loop == pytest.approx(network.loop_admittance(f, blocks), rel=1e-12)
    assert impulse == pytest.approx(network.impulse_response(blocks, 0.5e-12), rel=1e-9, abs=1e-15)
    assert dc == pytest.approx(network.dc_transfer(blocks), rel=1e-12)


def test_the_trace_resistance_follows_the_length_passed_in():
    ohms = 50.0
    for length in (8e-3, 16e-3):
        trace_ohms = channel.TRACE["rdc"] * length
        expected = ohms / (ohms + trace_ohms + network.SERIES + junction_ohms())
        assert network.dc_transfer(resistive(ohms), trace=longer_trace(length)) == pytest.approx(expected, rel=1e-4)


def test_a_trace_without_its_constants_is_refused():
    garbled = {name: value for name, value in channel.TRACE.items() if name != "rskin"}
    with pytest.raises(KeyError):
        network.transfer(np.array([8e9]), resistive(), trace=garbled)
