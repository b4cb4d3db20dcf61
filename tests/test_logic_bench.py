# -----------------------------------------------------------------------------
# test_logic_bench.py  Results reading and printing of the logic bench
# -----------------------------------------------------------------------------

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))

import logic_bench  # noqa: E402

NAMES = ["train_recorded", "stuck_low", "capture_sweep"]


def record(name, verdict="pass", reason="", cpu_s=1.5, figures=None):
    return {"name": name, "verdict": verdict, "reason": reason, "cpu_s": cpu_s, "sim_us": 10.0,
            "figures": figures or {}}


def good_cases():
    return [record("train_recorded", figures={"training_us": 118.5, "training_crosses": 60,
                                              "training_points": 799, "training_score_ratio_pct": 87.61}),
            record("stuck_low", "fail", "FAIL with cause 6, not 7", cpu_s=0.7),
            record("capture_sweep", cpu_s=7.25)]


def write(tmp_path, cases, form=logic_bench.FORMAT):
    path = tmp_path / "results.json"
    path.write_text(json.dumps({"format": form, "cases": cases}))
    return path


def figures(lines):
    return dict(line.split(" = ") for line in lines if " = " in line)


# =============================================================================
# Reading
# =============================================================================

def test_a_good_results_file_is_read_in_case_order(tmp_path):
    cases = good_cases()
    records = logic_bench.read_results(write(tmp_path, cases[::-1]), NAMES)
    assert [entry["name"] for entry in records] == NAMES
    assert [entry["verdict"] for entry in records] == ["pass", "fail", "pass"]


def test_a_missing_results_file_raises(tmp_path):
    with pytest.raises(logic_bench.BenchFailure, match="no results file"):
        logic_bench.read_results(tmp_path / "results.json", NAMES)


def test_a_garbled_results_file_raises(tmp_path):
    path = tmp_path / "results.json"
    path.write_text('{"format": "guavel-logic-results-1", "cases": [{"name": "stuck_low", ')
    with pytest.raises(logic_bench.BenchFailure, match="garbled"):
        logic_bench.read_results(path, NAMES)


@pytest.mark.parametrize("change, words", [
    ({"verdict": "maybe"}, "verdict"),
    ({"cpu_s": "fast"}, "CPU"),
    ({"figures": {"training_us": None}}, "training_us"),
    ({"name": "unplanned"}, "did not run"),
])
def test_a_garbled_record_raises(tmp_path, change, words):
    cases = good_cases()
    cases[0] |= change
    with pytest.raises(logic_bench.BenchFailure, match=words):
        logic_bench.read_results(write(tmp_path, cases), NAMES)


def test_a_file_of_another_format_raises(tmp_path):
    with pytest.raises(logic_bench.BenchFailure, match="format"):
        logic_bench.read_results(write(tmp_path, good_cases(), form="other"), NAMES)


def test_a_case_twice_raises(tmp_path):
    with pytest.raises(logic_bench.BenchFailure, match="twice"):
        logic_bench.read_results(write(tmp_path, good_cases() + [record("stuck_low")]), NAMES)


def test_a_case_with_no_verdict_comes_back_unfinished(tmp_path):
    cases = good_cases()
    cases[2] = {"name": "capture_sweep", "verdict": None}
    records = logic_bench.read_results(write(tmp_path, cases), NAMES)
    assert records[2]["verdict"] is None and "no verdict" in records[2]["reason"]


def test_a_case_never_started_comes_back_unfinished(tmp_path):
    records = logic_bench.read_results(write(tmp_path, good_cases()[:2]), NAMES)
    assert records[2]["verdict"] is None and "never started" in records[2]["reason"]


# =============================================================================
# Printing
# =============================================================================

def test_figures_of_a_good_file(tmp_path):
    records = logic_bench.read_results(write(tmp_path, good_cases()), NAMES)
    lines = logic_bench.report(records, 0, 123.45)
    found = figures(lines)
    assert found["failures"] == "1" and found["cases"] == "3" and found["unknown_outputs"] == "0"
    assert found["cpu_s"] == "123.5"
    assert found["case_train_recorded_pass"] == "1" and found["case_stuck_low_pass"] == "0"
    assert found["case_capture_sweep_cpu_s"] == "7.25"
    assert found["training_crosses"] == "60" and found["training_score_ratio_pct"] == "87.61"
    assert lines[:5] == ["failures = 1", "cases = 3", "unknown_outputs = 0", "cpu_s = 123.5",
                         "listed_misses = 0"]


def failed_training(tmp_path, reason="trained codes score 38.96, 81.5 % of the search's 47.81"):
    """Records with train_recorded failed and stuck_low failed."""
    cases = good_cases()
    cases[0].update(verdict="fail", reason=reason)
    return logic_bench.read_results(write(tmp_path, cases), NAMES)


def test_a_listed_case_that_fails_is_a_miss_not_a_failure(tmp_path):
    records = failed_training(tmp_path)
    lines = logic_bench.report(records, 0, 1.0, misses={"train_recorded": "short climbs"})
    found = figures(lines)
    assert found["failures"] == "1" and found["listed_misses"] == "1"
    assert any(line.startswith("Case train_recorded failed, a listed miss (short climbs)") for line in lines)
    # the same failure off the list counts
    found = figures(logic_bench.report(records, 0, 1.0, misses={}))
    assert found["failures"] == "2" and found["listed_misses"] == "0"


def test_a_listed_case_that_does_not_finish_is_a_failure(tmp_path):
    cases = good_cases()
    cases[0] = {"name": "train_recorded", "verdict": None}
    records = logic_bench.read_results(write(tmp_path, cases), NAMES)
    lines = logic_bench.report(records, 0, 1.0, misses={"train_recorded": "short climbs"})
    found = figures(lines)
    assert found["failures"] == "2" and found["listed_misses"] == "0"
    assert any(line.startswith("Case train_recorded did not finish") for line in lines)


def test_a_listed_case_that_passes_is_said(tmp_path):
    records = logic_bench.read_results(write(tmp_path, good_cases()), NAMES)
    lines = logic_bench.report(records, 0, 1.0, misses={"train_recorded": "short climbs"})
    assert figures(lines)["failures"] == "1" and figures(lines)["listed_misses"] == "0"
    assert "Case train_recorded passed and is still on the list of misses" in lines


def test_only_the_case_on_the_list_is_excused(tmp_path):
    found = figures(logic_bench.report(failed_training(tmp_path, "short"), 0, 1.0, misses={"stuck_low": "x"}))
    assert found["failures"] == "1" and found["listed_misses"] == "1"


def test_a_miss_is_listed_in_words(tmp_path):
    cases = good_cases()
    cases[1]["reason"] = "ValueError at eyes.py:12: errors = 5"
    records = logic_bench.read_results(write(tmp_path, cases), NAMES)
    lines = logic_bench.report(records, 0, 1.0)
    listed = [line for line in lines if line.startswith("Case stuck_low failed")]
    assert len(listed) == 1 and " = " not in listed[0]
    assert not any("Error" in line or "error:" in line for line in lines)


def test_an_unfinished_case_counts_as_a_failure_but_not_a_case(tmp_path):
    cases = good_cases()
    cases[2] = {"name": "capture_sweep", "verdict": None}
    lines = logic_bench.report(logic_bench.read_results(write(tmp_path, cases), NAMES), 2, 1.0)
    found = figures(lines)
    assert found["failures"] == "2" and found["cases"] == "2" and found["unknown_outputs"] == "2"
    assert "case_capture_sweep_pass" not in found
    assert any(line.startswith("Case capture_sweep did not finish") for line in lines)


def test_missing_training_figures_are_said_not_printed(tmp_path):
    cases = good_cases()
    cases[0]["figures"] = {"training_us": 118.5}
    lines = logic_bench.report(logic_bench.read_results(write(tmp_path, cases), NAMES), 0, 1.0)
    assert "training_crosses" not in figures(lines)
    assert any(line.startswith("Figures of train_recorded not measured") for line in lines)


def test_main_exits_without_a_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_DIR"):
        logic_bench.main()
