# -----------------------------------------------------------------------------
# test_eye_figures.py  Eye of a record that carries data throughout
# -----------------------------------------------------------------------------

import numpy as np
import pytest

import measure
import prbs
from measure import MeasureError

UI      = 62.5e-12
BIT0    = 0.4e-9
LATENCY = 7

# levels by (previous bit, bit)
AFTER = {(1, 1): 1.0, (0, 1): 0.7, (1, 0): 0.1, (0, 0): 0.0}


def record(bits, scale=1.0, after=AFTER):
    """Each bit's level held for 0.2 UI around its centre, joined to the next
    by a straight line over 0.8 UI. The worst one falls from 0.7 to 0.1 and
    crosses the mid-level 0.1 + 0.8/3 UI after its centre; it rises from 0.0
    and crosses 0.9 - 0.8*5/7 UI before it. Every zero stays clear of both,
    so the eye is 0.6 high and 73/105 UI wide."""
    levels = np.array([after[(int(bits[k - 1]), int(bits[k]))] for k in range(1, bits.size)])
    centres = BIT0 + (np.arange(1, bits.size) + LATENCY) * UI + UI / 2
    time = np.stack((centres - 0.1 * UI, centres + 0.1 * UI), axis=1).ravel()
    return time, scale * np.repeat(levels, 2)


# -----------------------------------------------------------------------------
# known answer
# -----------------------------------------------------------------------------

def test_known_eye():
    bits = prbs.prbs7(3 * 127)
    time, power = record(bits)
    figures = measure.eye_figures(time, power, bits, BIT0, UI)
    assert figures["eye_height_pct"] == pytest.approx(60.0, abs=0.05)
    assert figures["eye_width_ui"] == pytest.approx(73 / 105, abs=0.005)
    assert figures["oma_uw"] == pytest.approx(1000.0, abs=0.5)
    assert figures["bits"] > 300


def test_scale_leaves_shares_alone():
    bits = prbs.prbs7(3 * 127)
    time, power = record(bits, scale=2.0)
    figures = measure.eye_figures(time, power, bits, BIT0, UI)
    assert figures["eye_height_pct"] == pytest.approx(60.0, abs=0.05)
    assert figures["oma_uw"] == pytest.approx(2000.0, abs=1.0)


def test_weaker_rising_one_narrows_and_lowers():
    bits = prbs.prbs7(3 * 127)
    time, power = record(bits, after=AFTER | {(0, 1): 0.6})
    figures = measure.eye_figures(time, power, bits, BIT0, UI)

    # 0.6 - 0.1 high; ones cross 0.26 UI after and 0.9 - 0.8*5/6 UI before the centre
    assert figures["eye_height_pct"] == pytest.approx(50.0, abs=0.05)
    assert figures["eye_width_ui"] == pytest.approx(0.26 + 0.9 - 0.8 * 5 / 6, abs=0.005)


# -----------------------------------------------------------------------------
# refusals
# -----------------------------------------------------------------------------

def test_inverted_light_fails():
    bits = prbs.prbs7(3 * 127)
    time, power = record(bits)
    with pytest.raises(MeasureError):
        measure.eye_figures(time, 1.0 - power, bits, BIT0, UI)


def test_garbled_and_short_records_fail():
    bits = prbs.prbs7(3 * 127)
    time, power = record(bits)
    broken = power.copy()
    broken[50] = np.nan
    with pytest.raises(MeasureError):
        measure.eye_figures(time, broken, bits, BIT0, UI)
    with pytest.raises(MeasureError):
        measure.eye_figures(time[:20], power[:20], bits, BIT0, UI)
    with pytest.raises(MeasureError):
        measure.eye_figures(time, power, bits, BIT0, 0.0)
