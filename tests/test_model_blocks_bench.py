# -----------------------------------------------------------------------------
# test_model_blocks_bench.py  Model bench figures, codes, training and search
# -----------------------------------------------------------------------------

import math

import pytest

import model_bench as bench

CODES = {
    "pg1r": {"tap_a": 0, "tap_b": 3, "height": 6},
    "pg2r": {"offset": 3, "tap_a": 0, "tap_b": 2, "height": 5},
    "pg1f": {"tap_a": 0, "tap_b": 2, "height": 6},
    "pg2f": {"offset": 3, "tap_a": 1, "tap_b": 2, "height": 4},
}

BUDGET = {
    "eye_height_1e12_pct": 41.5, "eye_width_1e12_ui": 0.52,
    "isi_height_pct": 31.2, "isi_width_ui": 0.21,
    "rin_pct": 9.1, "tia_pct": 6.3, "sampler_pct": 2.1, "rj_ui": 0.067, "dcd_ui": 0.024,
}


def test_eye_figures_in_print_order_with_further_terms_last():
    budget = dict(reversed(list(BUDGET.items()))) | {"noise_sum_pct": 17.5, "label": "tt", "flag": True}
    figures = bench.eye_figures(budget)
    assert list(figures) == list(BUDGET) + ["noise_sum_pct"]
    assert figures["tia_pct"] == 6.3
    assert figures["eye_width_1e12_ui"] == 0.52


@pytest.mark.parametrize("name", list(BUDGET))
def test_eye_figures_refuse_a_missing_term(name):
    budget = dict(BUDGET)
    del budget[name]
    with pytest.raises(bench.ModelBenchError):
        bench.eye_figures(budget)


@pytest.mark.parametrize("value", [math.nan, math.inf, "41.5", None, True])
def test_eye_figures_refuse_a_term_that_is_not_a_finite_number(value):
    with pytest.raises(bench.ModelBenchError):
        bench.eye_figures(BUDGET | {"eye_height_1e12_pct": value})
    with pytest.raises(bench.ModelBenchError):
        bench.eye_figures([BUDGET])


def test_evaluations_from_a_count_or_a_list():
    assert bench.evaluations({"evaluations": 57}) == 57
    assert bench.evaluations({"evaluations": [{}] * 12}) == 12
    assert bench.evaluations([{"score": 1}] * 9) == 9


@pytest.mark.parametrize("trace", [{}, {"evaluations": 0}, {"evaluations": "57"}, [], None, 57])
def test_evaluations_refuse_no_count(trace):
    with pytest.raises(bench.ModelBenchError):
        bench.evaluations(trace)


def test_codes_written_read_back_as_the_lane_reads_them(tmp_path):
    found = bench.write_codes(tmp_path / "codes.toml", CODES, "tt")
    assert found == CODES
    figures = bench.code_figures(found)
    assert figures["code_pg2f_offset"] == 3
    assert figures["code_pg1r_tap_b"] == 3
    assert len(figures) == 14


@pytest.mark.parametrize("spoil", [
    lambda codes: codes.pop("pg2f"),
    lambda codes: codes["pg1r"].pop("height"),
    lambda codes: codes["pg2r"].update(offset=8),
    lambda codes: codes["pg1f"].update(tap_b=-1),
    lambda codes: codes["pg1r"].update(height=6.0),
    lambda codes: codes["pg1r"].update(offset=0),
])
def test_codes_out_of_form_are_refused(tmp_path, spoil):
    codes = {name: dict(entry) for name, entry in CODES.items()}
    spoil(codes)
    with pytest.raises(bench.ModelBenchError):
        bench.write_codes(tmp_path / "codes.toml", codes, "tt")


# -----------------------------------------------------------------------------
# training figures and the score against the search
# -----------------------------------------------------------------------------

TRAINED = {"training_us": 88.5, "retrain_us": 11.25, "training_crosses": 57, "training_points": 610,
           "retrain_crosses": 9, "retrain_points": 92, "codes": {}, "cpu_s": 40.0}


def test_training_figures_in_order_from_the_rtl_counters():
    figures = bench.training_figures(TRAINED)
    assert list(figures) == bench.TRAINING
    assert figures["training_us"] == 88.5 and figures["retrain_crosses"] == 9


@pytest.mark.parametrize("name", bench.TRAINING)
def test_training_figures_refuse_a_missing_or_garbled_figure(name):
    missing = {key: value for key, value in TRAINED.items() if key != name}
    with pytest.raises(bench.ModelBenchError, match=name):
        bench.training_figures(missing)
    for spoil in ("12", None, float("nan"), -1, True):
        with pytest.raises(bench.ModelBenchError, match=name):
            bench.training_figures(TRAINED | {name: spoil})


def test_training_score_is_a_share_of_the_search_in_both_orders():
    low, high = {"eye_height_1e12_pct": 40.0, "eye_width_1e12_ui": 0.45}, {"eye_height_1e12_pct": 50.0, "eye_width_1e12_ui": 0.60}
    assert bench.score_figures(low, high)["training_score_ratio_pct"] == pytest.approx(80.0)
    assert bench.score_figures(high, low)["training_score_ratio_pct"] == pytest.approx(125.0)
    # the score is the smaller opening, width in hundredths of a UI
    narrow = {"eye_height_1e12_pct": 50.0, "eye_width_1e12_ui": 0.30}
    assert bench.score_figures(narrow, high)["training_score"] == pytest.approx(30.0)


def test_training_score_refuses_a_search_that_scores_nothing():
    shut = {"eye_height_1e12_pct": 0.0, "eye_width_1e12_ui": 0.0}
    with pytest.raises(bench.ModelBenchError):
        bench.score_figures(shut, shut)
