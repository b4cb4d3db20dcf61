# -----------------------------------------------------------------------------
# test_plot_training.py  Reading the training trace and margin map
# -----------------------------------------------------------------------------

import json

import numpy as np
import pytest

import plot_training


def result(tmp_path, **changes):
    errors = [0] * 256
    errors[16 * 3 + 5] = 511          # phase index 3, threshold index 5
    data = {"trace": [[1, 30], [2, 28], [3, 41]], "map": errors} | changes
    path = tmp_path / "training.json"
    path.write_text(json.dumps(data))
    return path


def test_trace_and_map_read_by_phase_row(tmp_path):
    crosses, scores, errors = plot_training.read_training(result(tmp_path))
    assert list(crosses) == [1, 2, 3] and list(scores) == [30, 28, 41]
    assert errors.shape == (16, 16)
    assert errors[3, 5] == 511 and errors[5, 3] == 0


def test_kept_score_never_falls():
    assert list(plot_training.best_so_far(np.array([30, 28, 41, 35]))) == [30, 30, 41, 41]


@pytest.mark.parametrize("changes", [
    {"trace": []},
    {"trace": [[1, 30], [1, 31]]},
    {"trace": [[1, 30, 2]]},
    {"map": [0] * 255},
    {"map": [0] * 255 + [512]},
    {"map": [-1] + [0] * 255},
])
def test_garbled_results_are_refused(tmp_path, changes):
    with pytest.raises(plot_training.PlotError):
        plot_training.read_training(result(tmp_path, **changes))


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(plot_training.PlotError):
        plot_training.read_training(tmp_path / "nowhere.json")
    (tmp_path / "bad.json").write_text("{")
    with pytest.raises(plot_training.PlotError):
        plot_training.read_training(tmp_path / "bad.json")
