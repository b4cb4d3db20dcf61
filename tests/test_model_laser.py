# -----------------------------------------------------------------------------
# test_model_laser.py  Rate equations against the Verilog-A laser
# -----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import eye, laser, network  # noqa: E402

PARAMETER = re.compile(r"^\s*parameter\s+real\s+(\w+)\s*=\s*([-+]?[\d.]+(?:[eE][-+]?\d+)?)\s")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([fpnumkg]?)", text.lower())
    assert match, f"not a SPICE number: {text}"
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def element(path, name):
    """The value word of one element line of a netlist."""
    for line in (ROOT / path).read_text().splitlines():
        words = line.split()
        if words and words[0] == name:
            return words[-1]
    raise AssertionError(f"{name} is not in {path}")


# =============================================================================
# Constants
# =============================================================================

def test_constants_are_the_verilog_a_defaults():
    found = {}
    for line in (ROOT / "farend" / "vcsel.va").read_text().splitlines():
        match = PARAMETER.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    assert len(found) >= 16
    assert found.keys() == laser.VCSEL.keys()
    for name, value in found.items():
        assert laser.VCSEL[name] == value, name


def test_far_end_elements_are_the_netlists():
    pad = element("farend/farend.sp", "Cpad")
    assert pad.startswith("{") and pad.endswith("*cscale}")
    expected = {
        ("farend/farend.sp", "Ccouple"): network.COUPLING,
        ("farend/farend.sp", "Rleak"):   network.LEAK,
        ("farend/farend.sp", "Lbond"):   network.BOND,
        ("farend/farend.sp", "Lbias"):   network.BIAS_TEE,
        ("farend/farend.sp", "Ibias"):   laser.BIAS,
        ("farend/laser.sp", "Rseries"):  network.SERIES,
        ("farend/laser.sp", "Cpar"):     network.PARASITIC,
    }
    assert spice_number(pad[1:].split("*")[0]) == pytest.approx(network.PAD, rel=1e-12)
    for (path, name), value in expected.items():
        assert spice_number(element(path, name)) == pytest.approx(value, rel=1e-12), name


def test_receiver_gain_is_the_netlist():
    text = (ROOT / "farend" / "receiver.sp").read_text()
    oma = float(re.search(r"rx_oma_mw\s*=\s*([\d.]+)", text).group(1))
    vppd = float(re.search(r"rx_vppd\s*=\s*([\d.]+)", text).group(1))
    assert eye.RX_GAIN == pytest.approx(vppd / oma, rel=1e-12)


# =============================================================================
# Steady state
# =============================================================================

def test_threshold_and_slope():
    currents = np.linspace(1e-3, 6e-3, 6)
    light = [laser.power_mw(laser.steady_state(current)[1]) for current in currents]
    slope, offset = np.polyfit(currents, light, 1)
    assert slope * 1e-3 == pytest.approx(0.40, abs=0.005)      # W/A
    assert -offset / slope == pytest.approx(0.5e-3, abs=0.01e-3)


def test_steady_state_holds_under_the_solver():
    time = np.arange(2001) * 0.5e-12
    light = laser.solve(time, np.full(time.size, 3e-3))
    expected = laser.power_mw(laser.steady_state(3e-3)[1])
    assert np.abs(light - expected).max() < 1e-6 * expected


# =============================================================================
# Small signal at 4 mA
# =============================================================================

def hand_worked(current):
    """Relaxation and damping from the linearised equations, the Jacobian
    taken by finite differences of the rates."""
    carriers, photons = laser.steady_state(current)
    matrix = np.empty((2, 2))
    for column, (dn, ds) in enumerate([(carriers * 1e-6, 0.0), (0.0, photons * 1e-6)]):
        high = laser.derivatives(carriers + dn, photons + ds, current)
        low = laser.derivatives(carriers - dn, photons - ds, current)
        matrix[:, column] = (np.array(high) - np.array(low)) / (2 * (dn + ds))
    return np.sqrt(np.linalg.det(matrix)) / (2 * np.pi), -np.trace(matrix), photons


def test_linearised_equations_give_the_stated_frequencies():
    relaxation, damping, photons = hand_worked(laser.BIAS)
    assert laser.small_signal(laser.BIAS)[0] == pytest.approx(relaxation, rel=1e-4)
    assert laser.small_signal(laser.BIAS)[1] == pytest.approx(damping, rel=1e-4)

    # the Verilog-A source states 6.6 GHz, g0*S/tau_p without gain compression
    plain = np.sqrt(laser.VCSEL["g0"] * photons / laser.VCSEL["tau_p"]) / (2 * np.pi)
    assert plain == pytest.approx(6.6e9, rel=0.01)
    assert laser.response_3db(laser.BIAS) == pytest.approx(9.0e9, rel=0.01)

    # K factor about 0.7 ns
    assert damping / relaxation ** 2 == pytest.approx(0.7e-9, rel=0.05)


@pytest.mark.parametrize("frequency", [1e9, 6.4e9, 9e9, 14e9])
def test_solver_follows_the_small_signal_response(frequency):
    relaxation, damping, _ = hand_worked(laser.BIAS)
    w_r, w = 2 * np.pi * relaxation, 2 * np.pi * frequency
    expected = w_r ** 2 / abs(w_r ** 2 - w ** 2 + 1j * w * damping)

    step = 0.25e-12
    time = np.arange(int(3e-9 / step)) * step
    depth = 0.01 * laser.BIAS
    current = laser.BIAS + depth * np.sin(w * time)
    light = laser.solve(time, current)

    # amplitude over the last nanosecond by least squares
    late = time > 2e-9
    basis = np.column_stack([np.sin(w * time[late]), np.cos(w * time[late]), np.ones(late.sum())])
    sine, cosine, _ = np.linalg.lstsq(basis, light[late], rcond=None)[0]
    slope = (laser.power_mw(laser.steady_state(laser.BIAS + 1e-6)[1])
             - laser.power_mw(laser.steady_state(laser.BIAS - 1e-6)[1])) / 2e-6
    measured = np.hypot(sine, cosine) / (slope * depth)
    assert measured == pytest.approx(expected, rel=0.01)


def test_small_step_rings_as_the_second_order_response():
    relaxation, damping, _ = hand_worked(laser.BIAS)
    w_r = 2 * np.pi * relaxation
    ringing = np.sqrt(w_r ** 2 - damping ** 2 / 4)

    step = 0.25e-12
    time = np.arange(int(1e-9 / step)) * step - 0.1e-9
    current = np.where(time < 0, laser.BIAS, laser.BIAS * 1.005)
    light = laser.solve(time, current)
    moved = (light - light[0]) / (light[-1] - light[0])

    t = np.clip(time, 0, None)
    expected = 1 - np.exp(-damping * t / 2) * (np.cos(ringing * t) + damping / (2 * ringing) * np.sin(ringing * t))
    assert np.abs(moved - expected).max() < 0.01
    assert moved.max() == pytest.approx(expected.max(), abs=0.005)


def test_lsoda_matches_a_pure_stiff_method(monkeypatch):
    step = 0.5e-12
    time = np.arange(int(1e-9 / step)) * step
    current = np.where(time < 0.1e-9, 2e-3, 6e-3)
    light = laser.solve(time, current)
    monkeypatch.setattr(laser, "METHOD", "Radau")
    stiff = laser.solve(time, current)
    assert np.abs(light - stiff).max() < 1e-4 * np.ptp(stiff)
