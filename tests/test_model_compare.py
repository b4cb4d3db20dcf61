# -----------------------------------------------------------------------------
# test_model_compare.py  Two-tap FIR drive of the scheme comparison
# -----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import blocks, compare, drive  # noqa: E402

CASE = ROOT / "tests" / "cases" / "model_blocks.json"
UI = 62.5e-12
STEP = 0.5e-12


@pytest.fixture(scope="module")
def figures():
    return blocks.load(CASE)


def test_fir_tap_adds_its_current_for_one_ui(figures):
    time = np.arange(-100, 1000) * STEP
    for edge, sign in (("rise", 1.0), ("fall", -1.0)):
        main = drive.main_edge(figures, edge, time)
        fir = compare.fir_drive(figures, 1.5, UI)(edge, time, STEP)
        extra = fir - main
        assert extra.sum() * STEP == pytest.approx(sign * 1.5 * UI, rel=1e-3)
        # the tap sits on the bit after the edge and is gone one UI later
        assert extra[np.searchsorted(time, 40e-12 + UI / 2)] == pytest.approx(sign * 1.5, rel=0.02)
        assert abs(extra[-1]) < 1e-9


def test_fir_at_tap_zero_is_the_main_edge(figures):
    time = np.arange(-100, 1000) * STEP
    fir = compare.fir_drive(figures, 0.0, UI)("rise", time, STEP)
    assert fir == pytest.approx(drive.main_edge(figures, "rise", time))
