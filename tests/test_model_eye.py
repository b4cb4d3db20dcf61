# -----------------------------------------------------------------------------
# test_model_eye.py  Peak distortion, budget and PRBS waveform of the model
# -----------------------------------------------------------------------------

import itertools
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import measure  # noqa: E402
import prbs  # noqa: E402
from model import blocks, channel, eye  # noqa: E402

CASE = ROOT / "tests" / "cases" / "model_blocks.json"
CODES = ROOT / "tests" / "cases" / "codes_tt.toml"


@pytest.fixture(scope="module")
def model():
    figures = blocks.load(CASE)
    codes = blocks.load_codes(CODES)
    setup = eye.prepare(figures)
    responses = eye.step_responses(figures, codes, setup)
    return figures, codes, setup, responses


# =============================================================================
# Worst levels and width
# =============================================================================

def brute_force(edges, rising, falling, oma):
    """Every bit history over the table's edges, the bit at edge 0 sampled."""
    ones, zeros = [], []
    for history in itertools.product((0, 1), repeat=len(edges) + 1):
        level = history[0] * oma + np.zeros(rising.shape[1])
        for row in range(len(edges)):
            if history[row + 1] > history[row]:
                level = level + rising[row]
            elif history[row + 1] < history[row]:
                level = level + falling[row]
        sampled = history[int(np.flatnonzero(edges == 0)[0]) + 1]
        (ones if sampled else zeros).append(level)
    return np.min(ones, axis=0), np.max(zeros, axis=0)


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_worst_levels_match_every_history(seed):
    rng = np.random.default_rng(seed)
    edges = np.arange(-6, 2)
    oma = 1.0
    rising = rng.uniform(0.0, 1.2, (edges.size, 5))
    falling = -rng.uniform(0.0, 1.2, (edges.size, 5))
    one, zero = eye.worst_levels(edges, rising, falling, oma)
    expected_one, expected_zero = brute_force(edges, rising, falling, oma)
    assert one == pytest.approx(expected_one, abs=1e-12)
    assert zero == pytest.approx(expected_zero, abs=1e-12)


def test_worst_levels_of_a_settled_step():
    # a step that settles in one UI leaves the eye wide open
    edges = np.arange(-4, 2)
    rising = np.where(edges[:, None] <= 0, 1.0, 0.0) * np.ones((1, 3))
    one, zero = eye.worst_levels(edges, rising, -rising, 1.0)
    assert one == pytest.approx(np.ones(3))
    assert zero == pytest.approx(np.zeros(3))


def test_open_width_of_a_known_margin():
    phases = np.arange(100)
    assert eye.open_width(30.0 - np.abs(phases - 50.0), 50) == pytest.approx(0.60)
    # the same eye across the end of the UI
    wrapped = 30.0 - np.minimum(np.abs(phases - 95.0), 100 - np.abs(phases - 95.0))
    assert eye.open_width(wrapped, 95) == pytest.approx(0.60)
    assert eye.open_width(np.ones(100), 10) == 1.0
    assert eye.open_width(-np.ones(100), 10) == 0.0


# =============================================================================
# Budget terms
# =============================================================================

def test_budget_terms_of_an_ideal_eye():
    p0, p1 = 0.7, 2.0
    flat = {"one": np.full(125, p1), "zero": np.full(125, p0), "isi_height_pct": 100.0, "isi_width_ui": 1.0}
    figures = eye.eye_at_1e12(flat, p0, p1, 62.5e-12)

    rin = np.sqrt(1e-14 * 12e9)
    gain = 0.4 / eye.RX_OMA_MW
    tia, sampler = 3e-3 / gain, 1e-3 / gain
    sigma0 = np.sqrt((rin * p0) ** 2 + tia ** 2 + sampler ** 2)
    sigma1 = np.sqrt((rin * p1) ** 2 + tia ** 2 + sampler ** 2)
    assert figures["eye_height_1e12_pct"] == pytest.approx(100 - 7.03 * (sigma0 + sigma1) / 1.3 * 100)
    assert figures["noise_pct"] == pytest.approx(7.03 * (sigma0 + sigma1) / 1.3 * 100)
    assert figures["rin_pct"] == pytest.approx(7.03 * rin * 2.7 / 1.3 * 100)
    assert figures["tia_pct"] == pytest.approx(7.03 * 2 * tia / 1.3 * 100)
    assert figures["sampler_pct"] == pytest.approx(7.03 * 2 * sampler / 1.3 * 100)
    assert figures["rj_ui"] == pytest.approx(2 * 7.03 * 0.3 / 62.5)
    assert figures["dcd_ui"] == pytest.approx(1.5 / 62.5)
    assert figures["eye_width_1e12_ui"] == pytest.approx(1 - 2 * 7.03 * 0.3 / 62.5 - 1.5 / 62.5)


def test_noise_closes_the_width_through_the_slope():
    # a triangular eye, one falling linearly from the centre, zero its mirror
    p0, p1 = 0.0, 1.0
    phases = np.arange(100)
    one = 1.0 - np.abs(phases - 50) / 50
    flat = {"one": one, "zero": 1.0 - one, "isi_height_pct": 100.0, "isi_width_ui": 0.5}
    figures = eye.eye_at_1e12(flat, p0, p1, 62.5e-12)
    sigma1 = np.sqrt((np.sqrt(1.2e-4) * 1.0) ** 2 + 0.012 ** 2 + 0.004 ** 2)
    sigma0 = np.sqrt(0.012 ** 2 + 0.004 ** 2)
    # the one clears 0.5 within 50 * (0.5 - 7.03 sigma1) of the centre
    half = 50 * (0.5 - 7.03 * max(sigma0, sigma1))
    assert figures["eye_width_1e12_ui"] == pytest.approx(2 * half / 100 - figures["rj_ui"] - figures["dcd_ui"],
                                                         abs=0.01)


# =============================================================================
# Junction
# =============================================================================

def test_settled_junction_keeps_the_bias_as_its_mean(model):
    _, _, setup, _ = model
    currents, centre = eye.settled_junction(setup, [1.0, 9.0], 5.0)
    assert currents.mean() == pytest.approx(4e-3, abs=1e-9)
    linear = 4e-3 + 1e-3 * setup["dc"] * np.array([-4.0, 4.0])
    error = eye.network.junction_error(currents)
    assert currents == pytest.approx(linear - setup["loop_dc"] * (error - centre), abs=1e-9)
    # the junction's curvature lifts the low level more than the high one
    assert currents[1] - currents[0] < linear[1] - linear[0]


def test_junction_current_of_a_held_drive_is_its_settled_level(model):
    _, _, setup, _ = model
    drive_ma = np.full(10000, 1.0)
    drive_ma[1000:] = 9.0
    currents, centre = eye.settled_junction(setup, [1.0, 9.0], 5.0)
    junction = eye.junction_current(setup, drive_ma, 5.0, centre)
    assert junction[0] == pytest.approx(currents[0], abs=1e-8)
    assert junction[-1] == pytest.approx(currents[1], rel=0.003)


# =============================================================================
# Step responses and waveform
# =============================================================================

def test_step_responses_settle_at_their_levels(model):
    _, _, setup, responses = model
    oma = responses["p1"] - responses["p0"]
    assert oma == pytest.approx(1.5, rel=0.1)
    assert abs(responses["rise"][-1] - responses["p1"]) < 0.01 * oma
    assert abs(responses["fall"][-1] - responses["p0"]) < 0.01 * oma
    # D's edge to the light's mid-level: main edge, line and laser
    assert 150e-12 < eye.cursor_time(responses) < 250e-12


def test_waveform_rises_for_a_one(model):
    figures, codes, setup, _ = model
    bits = np.array([0] * 8 + [1] * 16)
    time, light = eye.waveform(figures, codes, bits, setup=setup)
    # the main edge starts 20 ps after D and the line takes 76 ps
    before = light[time < 8 * 62.5e-12 + 70e-12]
    assert np.ptp(before) < 1e-4 * 1.5
    assert light[-1] - light[0] == pytest.approx(1.5, rel=0.1)


def test_peak_distortion_against_a_long_prbs(model):
    """PDA looks at every history, so it may only be a little worse than a
    PRBS7 period of the full waveform, sampled at the same phases."""
    figures, codes, setup, responses = model
    distortion = eye.peak_distortion(responses, setup)

    bits = prbs.prbs7(127 + 40)
    time, light = eye.waveform(figures, codes, bits, setup=setup)
    samples, step = setup["samples"], setup["step"]
    checked = np.arange(20, 127 + 40)
    index = int(round(distortion["cursor_s"] / step)) + checked[:, None] * samples + np.arange(samples)
    scan = light[index]
    sent = bits[checked]
    one, zero = scan[sent == 1].min(axis=0), scan[sent == 0].max(axis=0)
    best = int(np.argmax(one - zero))
    oma = distortion["p1"] - distortion["p0"]
    mid = (distortion["p1"] + distortion["p0"]) / 2
    height = (one - zero)[best] / oma * 100
    width = eye.open_width(np.minimum(one - mid, mid - zero), best)

    assert height - 3.0 < distortion["isi_height_pct"] <= height + 0.5
    assert width - 0.10 < distortion["isi_width_ui"] <= width + 0.01
    assert abs(distortion["best"] - best) <= 12


def test_waveform_measures_as_the_lane_does(model):
    figures, codes, setup, _ = model
    bits = prbs.prbs7(200)
    time, light = eye.waveform(figures, codes, bits, setup=setup)
    supplies = {"model": (1.0, np.full(time.size, -1e-3))}
    result = measure.lane_figures(time, light, bits, 0.0, 62.5e-12, 0.0, supplies, max_latency=120)
    assert result["bit_errors"] == 0
    assert result["latency_bits"] == 3
    budget = eye.budget(figures, codes, setup)
    assert result["oma_uw"] == pytest.approx(budget["oma_uw"], rel=0.08)
    assert result["eye_height_pct"] == pytest.approx(budget["isi_height_pct"], abs=6)


def test_budget_reports_every_term(model):
    figures, codes, setup, _ = model
    result = eye.budget(figures, codes, setup)
    for name in ["eye_height_1e12_pct", "eye_width_1e12_ui", "isi_height_pct", "isi_width_ui", "rin_pct",
                 "tia_pct", "sampler_pct", "noise_pct", "rj_ui", "dcd_ui", "oma_uw"]:
        assert np.isfinite(result[name]), name
    assert result["eye_height_1e12_pct"] == pytest.approx(result["isi_height_pct"] - result["noise_pct"])
    assert result["eye_width_1e12_ui"] < result["isi_width_ui"] - result["rj_ui"] - result["dcd_ui"] + 1e-9


def test_emphasis_off_closes_the_eye(model):
    figures, codes, setup, _ = model
    off = {name: dict(entry, height=0) for name, entry in codes.items()}
    assert eye.budget(figures, off, setup)["isi_height_pct"] < eye.budget(figures, codes, setup)["isi_height_pct"]


def test_prbs7_is_the_lane_pattern():
    assert np.array_equal(eye.prbs7(300), prbs.prbs7(300))
    assert eye.PRBS7.sum() == 64


# =============================================================================
# Trace as an argument
# =============================================================================

def test_a_trace_passed_to_prepare_acts_as_the_module_constants(model, monkeypatch):
    figures = model[0]
    longer = dict(channel.TRACE, length=16e-3)
    passed = eye.prepare(figures, trace=longer)
    default = eye.prepare(figures)
    assert passed["dc"] < default["dc"]

    monkeypatch.setitem(channel.TRACE, "length", 16e-3)
    same = eye.prepare(figures)
    assert passed["dc"] == pytest.approx(same["dc"], rel=1e-12)
    np.testing.assert_allclose(passed["impulse"], same["impulse"], rtol=1e-9, atol=1e-15)
    np.testing.assert_allclose(passed["loop"], same["loop"], rtol=1e-9, atol=1e-15)
