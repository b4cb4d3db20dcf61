# -----------------------------------------------------------------------------
# test_ck8_mismatch.py  CK8 duty-cycle figures on known waveforms
# -----------------------------------------------------------------------------

import numpy as np
import pytest

import ck8_mismatch as cm
from serializer_measure import MeasureError

PERIOD = 125e-12
EDGE   = 5e-12


def write_clock(path, high, cycles=12, step=0.5e-12):
    """A wrdata capture of outp and outn around 0.55 V, high for `high` of each period."""
    time = np.arange(0.0, cycles * PERIOD, step)
    phase = time % PERIOD
    diff = np.interp(phase, [0, EDGE, high, high + EDGE, PERIOD], [-0.3, 0.3, 0.3, -0.3, -0.3])
    rows = np.column_stack((time, 0.55 + diff / 2, 0.55 - diff / 2))
    np.savetxt(path, rows)
    return path


# ---- one seed --------------------------------------------------------------------

def test_seed_error_is_half_the_high_and_low_difference(tmp_path):
    # high 64.5 ps and low 60.5 ps, so the error is 2 ps
    long_high = write_clock(tmp_path / "long.txt", 64.5e-12)
    short_high = write_clock(tmp_path / "short.txt", 60.5e-12)
    assert cm.seed_error(long_high) == pytest.approx(2e-12, abs=0.02e-12)
    assert cm.seed_error(short_high) == pytest.approx(2e-12, abs=0.02e-12)


def test_seed_error_of_an_even_clock_is_zero(tmp_path):
    assert cm.seed_error(write_clock(tmp_path / "even.txt", 62.5e-12)) < 0.02e-12


def test_seed_error_refuses_a_missing_or_garbled_capture(tmp_path):
    with pytest.raises(MeasureError):
        cm.seed_error(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0.7 0.4\n1e-12 0.7\n")
    with pytest.raises(MeasureError):
        cm.seed_error(garbled)
    short = write_clock(tmp_path / "short_run.txt", 64.5e-12, cycles=5)
    with pytest.raises(MeasureError):
        cm.seed_error(short)


# ---- worst over seeds ------------------------------------------------------------

def test_worst_takes_the_largest_seed_in_either_order():
    errors = [0.2e-12, 1.3e-12, 0.4e-12] + [0.1e-12] * (cm.SEEDS - 3)
    for ordered in (errors, errors[::-1]):
        largest, mean = cm.worst(ordered)
        assert largest == pytest.approx(1.3e-12)
        assert mean == pytest.approx(sum(errors) / cm.SEEDS)


def test_worst_with_the_largest_seed_first_or_last():
    errors = [0.5e-12] * (cm.SEEDS - 1)
    assert cm.worst([1.1e-12] + errors)[0] == pytest.approx(1.1e-12)
    assert cm.worst(errors + [1.1e-12])[0] == pytest.approx(1.1e-12)


@pytest.mark.parametrize("errors", [
    [],
    [0.3e-12] * (cm.SEEDS - 1),
    [0.3e-12] * (cm.SEEDS + 1),
    [0.3e-12] * (cm.SEEDS - 1) + [float("nan")],
    [0.3e-12] * (cm.SEEDS - 1) + [-0.2e-12],
    [0.3e-12] * (cm.SEEDS - 1) + ["1.1e-12 ps"],
    [0.3e-12] * (cm.SEEDS - 1) + [None],
])
def test_worst_refuses_missing_or_garbled_seeds(errors):
    with pytest.raises(cm.BenchError):
        cm.worst(errors)
