# -----------------------------------------------------------------------------
# test_training.py  RTL training runner on the model
# -----------------------------------------------------------------------------

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT / "benches"))

import training  # noqa: E402

BLOCKS = ROOT / "tests" / "cases" / "model_blocks.json"


def good_result():
    return {"codes": {"pg1r": {"tap_a": 0, "tap_b": 2, "height": 7},
                      "pg2r": {"offset": 2, "tap_a": 0, "tap_b": 2, "height": 4},
                      "pg1f": {"tap_a": 0, "tap_b": 2, "height": 6},
                      "pg2f": {"offset": 6, "tap_a": 1, "tap_b": 2, "height": 4}},
            "training_us": 71.9, "retrain_us": 13.5, "training_crosses": 38, "training_points": 482,
            "retrain_crosses": 8, "retrain_points": 92, "trace": [[1, 29], [2, 30]]}


# =============================================================================
# Result file
# =============================================================================

def test_a_good_result_is_read(tmp_path):
    path = tmp_path / "training.json"
    path.write_text(json.dumps(good_result()))
    found = training.read_result(path)
    assert found["training_crosses"] == 38 and found["retrain_us"] == 13.5
    assert found["trace"] == [(1, 29), (2, 30)]


def test_a_missing_result_raises(tmp_path):
    with pytest.raises(training.TrainingError, match="no result"):
        training.read_result(tmp_path / "training.json")


def test_a_garbled_result_raises(tmp_path):
    path = tmp_path / "training.json"
    path.write_text('{"codes": {"pg1r"')
    with pytest.raises(training.TrainingError, match="garbled"):
        training.read_result(path)


@pytest.mark.parametrize("key", ["retrain_us", "training_points", "codes", "trace"])
def test_a_result_without_a_figure_raises(tmp_path, key):
    result = good_result()
    del result[key]
    path = tmp_path / "training.json"
    path.write_text(json.dumps(result))
    with pytest.raises(training.TrainingError, match=key):
        training.read_result(path)


def test_a_result_with_a_reason_raises(tmp_path):
    path = tmp_path / "training.json"
    path.write_text(json.dumps(good_result() | {"reason": "training ended in FAIL with cause 6"}))
    with pytest.raises(training.TrainingError, match="cause 6"):
        training.read_result(path)


def test_a_negative_time_raises(tmp_path):
    path = tmp_path / "training.json"
    path.write_text(json.dumps(good_result() | {"training_us": -1.0}))
    with pytest.raises(training.TrainingError, match="training_us"):
        training.read_result(path)


# =============================================================================
# Runs on the RTL
# =============================================================================

def test_missing_blocks_raise(tmp_path):
    with pytest.raises(training.TrainingError, match="blocks"):
        training.train_corner(tmp_path / "blocks.json", tmp_path / "run")


def test_training_on_the_test_blocks(tmp_path):
    import lane
    from model import blocks

    found = training.train_corner(BLOCKS, tmp_path)
    (tmp_path / "codes.toml").write_text(blocks.codes_toml(found["codes"]))
    assert lane.read_codes(tmp_path / "codes.toml") == found["codes"]

    assert 0 < found["training_us"] < 190
    assert 16 < found["training_crosses"] <= 64
    assert found["training_points"] > 8 * found["training_crosses"]
    assert 0 < found["retrain_us"] < 30 and 1 <= found["retrain_crosses"] <= 9
    assert len(found["trace"]) == found["training_crosses"]
    # 2H + V at most: the phase arm's 47 open codes twice, and 61 threshold codes
    assert all(0 <= score <= 2 * 47 + 61 for _, score in found["trace"])
    assert len(found["map"]) == 256 and all(0 <= count <= 511 for count in found["map"])
    assert 0 in found["map"] and 511 in found["map"]
    assert found["cpu_s"] > 1
