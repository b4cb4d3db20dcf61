# -----------------------------------------------------------------------------
# test_model_search.py  Coordinate search of the pulse codes
# -----------------------------------------------------------------------------

import copy
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import blocks, search  # noqa: E402

SETUP = {"ui": 62.5e-12}


def scored(function):
    """Stands a score function of the codes in for the model's eye."""
    def budget(blocks_figures, codes, setup=None, responses=None):
        value = function(codes)
        return {"eye_height_1e12_pct": value, "eye_width_1e12_ui": 1.0,
                "isi_height_pct": value, "isi_width_ui": 1.0}
    return budget


@pytest.fixture
def stub(monkeypatch):
    def install(function):
        monkeypatch.setattr(search.eye, "budget", scored(function))
    return install


# =============================================================================
# Clamp
# =============================================================================

def test_a_clamped_step_takes_a_code_from_the_other_pulse():
    run = search.Search({}, SETUP)
    codes = copy.deepcopy(search.START)
    codes["pg1r"]["height"], codes["pg2r"]["height"] = 10, 5
    trial = run.moved(codes, "pg1r", "height", 1)
    assert (trial["pg1r"]["height"], trial["pg2r"]["height"]) == (11, 4)
    trial = run.moved(codes, "pg2r", "height", 1)
    assert (trial["pg1r"]["height"], trial["pg2r"]["height"]) == (9, 6)
    assert run.moved(codes, "pg1r", "height", -1)["pg2r"]["height"] == 5


def test_a_clamped_step_with_nothing_to_take_is_refused():
    run = search.Search({}, SETUP)
    codes = copy.deepcopy(search.START)
    codes["pg1f"]["height"], codes["pg2f"]["height"] = 15, 0
    assert run.moved(codes, "pg1f", "height", 1) is None
    assert run.moved(codes, "pg2f", "height", 1) == run.moved(codes, "pg2f", "height", 1)
    assert run.moved(codes, "pg2f", "height", 1)["pg1f"]["height"] == 14


def test_search_walks_along_the_clamp(stub):
    # best split on the clamp, far from the start, and steep off it
    def function(codes):
        total = codes["pg1r"]["height"] + codes["pg2r"]["height"]
        return 100 - 10 * (total - 15) ** 2 - (codes["pg1r"]["height"] - 12) ** 2
    stub(function)
    start = copy.deepcopy(search.START)
    start["pg1r"]["height"], start["pg2r"]["height"] = 6, 9
    codes, trace = search.search({}, SETUP, start=start)
    assert (codes["pg1r"]["height"], codes["pg2r"]["height"]) == (12, 3)
    assert trace["score"] == 100


# =============================================================================
# Offset sweep
# =============================================================================

@pytest.mark.parametrize("start", [0, 3, 7])
def test_a_flat_sweep_keeps_offset_0(stub, start):
    stub(lambda codes: 42.0)
    codes = copy.deepcopy(search.START)
    codes["pg2r"]["offset"] = start
    swept = search.Search({}, SETUP).sweep(codes, "pg2r", "offset", "offset")
    assert swept["pg2r"]["offset"] == 0
    assert codes["pg2r"]["offset"] == start


@pytest.mark.parametrize("best", [(0, 7), (7, 0), (2, 5), (5, 2)])
def test_a_tied_sweep_keeps_the_lower_offset(stub, best):
    stub(lambda codes: 50.0 if codes["pg2f"]["offset"] in best else 40.0 - codes["pg2f"]["offset"])
    swept = search.Search({}, SETUP).sweep(copy.deepcopy(search.START), "pg2f", "offset", "offset")
    assert swept["pg2f"]["offset"] == min(best)


@pytest.mark.parametrize("peak", [1, 6])
def test_the_sweep_finds_a_single_best_offset(stub, peak):
    stub(lambda codes: 30.0 - abs(codes["pg2r"]["offset"] - peak))
    run = search.Search({}, SETUP)
    swept = run.sweep(copy.deepcopy(search.START), "pg2r", "offset", "offset")
    assert swept["pg2r"]["offset"] == peak
    assert [step["codes"]["pg2r"]["offset"] for step in run.trace] == list(range(8))


def test_a_tie_in_the_search_keeps_offset_0(stub):
    # only heights count, so every offset sweep ties and the climbs never move an offset
    stub(lambda codes: 40.0 - abs(codes["pg1r"]["height"] - 9) - abs(codes["pg1f"]["height"] - 7))
    codes, _ = search.search({}, SETUP)
    assert codes["pg2r"]["offset"] == 0 and codes["pg2f"]["offset"] == 0


# =============================================================================
# Order and bookkeeping
# =============================================================================

def test_offset_is_found_before_the_height_can_switch_pg2_off(stub):
    # PG2r helps only at offset 5, and costs a little for every code of height
    def function(codes):
        pulse = codes["pg2r"]
        return 50 + (10 if pulse["offset"] == 5 and pulse["height"] > 0 else 0) - pulse["height"]
    stub(function)
    start = copy.deepcopy(search.START)
    start["pg2r"]["offset"] = 1
    codes, _ = search.search({}, SETUP, start=start)
    assert codes["pg2r"]["offset"] == 5
    assert codes["pg2r"]["height"] == 1


def test_search_is_deterministic_and_counts_each_code_set_once(stub):
    def function(codes):
        return (40 - abs(codes["pg1f"]["tap_b"] - 3) - abs(codes["pg2f"]["tap_a"] - 2)
                - abs(codes["pg2r"]["offset"] - 6) - abs(codes["pg1r"]["height"] - 9) / 2)
    stub(function)
    first_codes, first = search.search({}, SETUP)
    second_codes, second = search.search({}, SETUP)
    assert first_codes == second_codes
    assert first["evaluations"] == second["evaluations"] == len(first["steps"])
    keys = [search.key(step["codes"]) for step in first["steps"]]
    assert len(set(keys)) == len(keys)
    assert first_codes["pg1f"]["tap_b"] == 3 and first_codes["pg2f"]["tap_a"] == 2
    assert first_codes["pg2r"]["offset"] == 6 and first_codes["pg1r"]["height"] == 9


def test_every_code_set_tried_keeps_the_rules(stub):
    stub(lambda codes: sum(entry["height"] + entry["tap_a"] for entry in codes.values()))
    codes, trace = search.search({}, SETUP)
    for step in trace["steps"]:
        tried = blocks.check_codes(step["codes"])
        assert tried["pg1r"]["tap_a"] == 0 and tried["pg1f"]["tap_a"] == 0
    assert codes["pg1r"]["height"] + codes["pg2r"]["height"] == 15


def test_a_shut_eye_is_ranked_by_its_isi_score(monkeypatch):
    def budget(blocks_figures, codes, setup=None, responses=None):
        height = codes["pg1r"]["height"]
        return {"eye_height_1e12_pct": 20.0, "eye_width_1e12_ui": 0.0,
                "isi_height_pct": 40.0 + height, "isi_width_ui": 0.2 + 0.01 * height}
    monkeypatch.setattr(search.eye, "budget", budget)
    codes, trace = search.search({}, SETUP)
    assert trace["score"] == 0.0
    assert codes["pg1r"]["height"] + codes["pg2r"]["height"] == 15
    assert codes["pg1r"]["height"] == 15


def test_score_is_the_smaller_opening():
    assert search.eye.score({"eye_height_1e12_pct": 40.0, "eye_width_1e12_ui": 0.35}) == pytest.approx(35.0)
    assert search.eye.score({"eye_height_1e12_pct": 30.0, "eye_width_1e12_ui": 0.45}) == pytest.approx(30.0)
