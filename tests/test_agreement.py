# -----------------------------------------------------------------------------
# test_agreement.py  Known answers under the agreement and delayer rows
# -----------------------------------------------------------------------------

import math
import re
import shutil
import subprocess
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

import lane
import measure
import model
import prbs

UI      = lane.UI
HISTORY = lane.MODEL_HISTORY
DELAYER = Path(__file__).resolve().parents[1] / "benches/delayer.sp"

# levels above the zero level, by (previous bit, bit)
AFTER = {(1, 1): 1.0, (0, 1): 0.7, (1, 0): 0.1, (0, 0): 0.0}


def record(bits, zero, bit0=0.0, latency=5):
    """Each bit's level held for 0.2 UI around its centre and joined to the
    next by a straight line. Above any zero level the eye is 0.6 high against
    an OMA of 1.0, and 73/105 UI wide about the mid-level zero + 0.5."""
    bits = np.asarray(bits)
    levels = np.array([zero + AFTER[(int(bits[k - 1]), int(bits[k]))] for k in range(1, bits.size)])
    centres = bit0 + (np.arange(1, bits.size) + latency) * UI + UI / 2
    time = np.stack((centres - 0.1 * UI, centres + 0.1 * UI), axis=1).ravel()
    return time, np.repeat(levels, 2)


# -----------------------------------------------------------------------------
# Model error against the transistor eye
# -----------------------------------------------------------------------------

LANE_BITS = prbs.prbs7(200)


@pytest.fixture
def stubbed(monkeypatch):
    """model_comparison with the model's waveform and eye figures stood in
    for, so each model figure is set by the test. Returns the calls made."""
    calls = {}

    def install(height, width):
        def waveform(blocks, codes, bits):
            calls["record"] = np.asarray(bits).copy()
            return np.array([0.0, 1e-9]), np.array([0.0, 1.0])

        def eye_figures(time, power, sent_bits, bit0_time, ui, first, max_latency):
            calls["eye"] = {"bit0": bit0_time, "ui": ui, "first": first, "max_latency": max_latency}
            return {"eye_height_pct": height, "eye_width_ui": width, "oma_uw": 1234.0, "bits": 140}

        monkeypatch.setattr(model, "eye", SimpleNamespace(waveform=waveform), raising=False)
        monkeypatch.setattr(lane.measure, "eye_figures", eye_figures)
        return calls
    return install


def transistor(height, width, lock_bit=30, checked=150):
    return {"eye_height_pct": height, "eye_width_ui": width, "lock_bit": lock_bit, "bits_checked": checked}


@pytest.mark.parametrize("model_eye, lane_eye, height_error, width_error", [
    ((66.0, 0.72), (60.0, 0.64), 10.0, 12.5),
    ((60.0, 0.64), (66.0, 0.72), 100 * 6 / 66, 100 * 0.08 / 0.72),
])
def test_model_error_is_over_the_transistor_figure(stubbed, model_eye, lane_eye, height_error, width_error):
    stubbed(*model_eye)
    comparison = lane.model_comparison({}, {}, LANE_BITS, transistor(*lane_eye))
    assert comparison["model_error_height_pct"] == pytest.approx(height_error, rel=1e-9)
    assert comparison["model_error_width_pct"] == pytest.approx(width_error, rel=1e-9)
    assert comparison["model_eye_height_pct"] == model_eye[0]
    assert comparison["model_eye_width_ui"] == model_eye[1]
    assert comparison["model_oma_uw"] == 1234.0
    assert comparison["model_bits"] == 140


def test_equal_eyes_give_no_error(stubbed):
    stubbed(61.5, 0.66)
    comparison = lane.model_comparison({}, {}, LANE_BITS, transistor(61.5, 0.66))
    assert comparison["model_error_height_pct"] == 0.0
    assert comparison["model_error_width_pct"] == 0.0


def test_model_record_is_the_history_and_the_checked_bits(stubbed):
    calls = stubbed(60.0, 0.7)
    lane.model_comparison({}, {}, LANE_BITS, transistor(60.0, 0.7, lock_bit=37, checked=120))
    assert np.array_equal(calls["record"], LANE_BITS[37 - HISTORY:37 + 120])
    assert calls["eye"] == {"bit0": 0.0, "ui": UI, "first": HISTORY, "max_latency": lane.MODEL_LATENCY}


def test_model_record_may_start_at_the_first_bit(stubbed):
    calls = stubbed(60.0, 0.7)
    lane.model_comparison({}, {}, LANE_BITS, transistor(60.0, 0.7, lock_bit=HISTORY, checked=100))
    assert np.array_equal(calls["record"], LANE_BITS[:HISTORY + 100])


def test_lock_under_the_history_fails(stubbed):
    stubbed(60.0, 0.7)
    with pytest.raises(lane.LaneError):
        lane.model_comparison({}, {}, LANE_BITS, transistor(60.0, 0.7, lock_bit=HISTORY - 1))


@pytest.mark.parametrize("name", ["eye_height_pct", "eye_width_ui", "lock_bit", "bits_checked"])
def test_missing_transistor_figure_fails(stubbed, name):
    stubbed(60.0, 0.7)
    figures = transistor(60.0, 0.7)
    del figures[name]
    with pytest.raises((KeyError, lane.LaneError)):
        lane.model_comparison({}, {}, LANE_BITS, figures)


def test_zero_transistor_figure_fails(stubbed):
    stubbed(60.0, 0.7)
    with pytest.raises((ZeroDivisionError, lane.LaneError)):
        lane.model_comparison({}, {}, LANE_BITS, transistor(0.0, 0.7))


def test_garbled_transistor_figure_fails(stubbed):
    stubbed(60.0, 0.7)
    with pytest.raises((ValueError, lane.LaneError)):
        lane.model_comparison({}, {}, LANE_BITS, transistor(math.nan, 0.7))


def test_model_error_through_the_eye_measurement(monkeypatch):
    # the model's light is the known eye of the record it is given
    def waveform(blocks, codes, bits):
        return record(bits, zero=0.35)

    monkeypatch.setattr(model, "eye", SimpleNamespace(waveform=waveform), raising=False)
    comparison = lane.model_comparison({}, {}, LANE_BITS, transistor(50.0, 0.6))
    assert comparison["model_eye_height_pct"] == pytest.approx(60.0, abs=0.05)
    assert comparison["model_eye_width_ui"] == pytest.approx(73 / 105, abs=0.005)
    assert comparison["model_error_height_pct"] == pytest.approx(20.0, abs=0.1)
    assert comparison["model_error_width_pct"] == pytest.approx(100 * (73 / 105 / 0.6 - 1), abs=1.0)


# -----------------------------------------------------------------------------
# Eye figures above a zero level that is not 0
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("zero", [0.0, 0.3, 2.0])
def test_eye_figures_on_a_raised_zero_level(zero):
    bits = prbs.prbs7(3 * 127)
    time, power = record(bits, zero, bit0=0.4e-9, latency=7)
    figures = measure.eye_figures(time, power, bits, 0.4e-9, UI)
    assert figures["eye_height_pct"] == pytest.approx(60.0, abs=0.05)
    assert figures["eye_width_ui"] == pytest.approx(73 / 105, abs=0.005)
    assert figures["oma_uw"] == pytest.approx(1000.0, abs=0.5)


def test_raised_eye_still_narrows_with_a_weak_rising_one():
    # rising ones at 0.6 cross the mid-level 0.26 UI after and 0.9 - 0.8*5/6 UI before the centre
    bits = prbs.prbs7(3 * 127)
    weak = AFTER | {(0, 1): 0.6}
    levels = np.array([0.3 + weak[(int(bits[k - 1]), int(bits[k]))] for k in range(1, bits.size)])
    time, _ = record(bits, 0.3, bit0=0.4e-9, latency=7)
    figures = measure.eye_figures(time, np.repeat(levels, 2), bits, 0.4e-9, UI)
    assert figures["eye_height_pct"] == pytest.approx(50.0, abs=0.05)
    assert figures["eye_width_ui"] == pytest.approx(0.26 + 0.9 - 0.8 * 5 / 6, abs=0.005)


# -----------------------------------------------------------------------------
# Delayer deck's step and span on known edges
# -----------------------------------------------------------------------------

def delayer_run(folder, rise, fall, missing=None):
    """The delayer deck's own transient and control block on ideal sources:
    every tap's input rises at 0.11 and 0.61 ns and falls at 0.36 and
    0.86 ns, and its output follows after rise[k] or fall[k] ps on the second
    cycle and 5 ps a tap later on the first. `missing` names a tap whose output
    never falls on the second cycle. Returns ngspice's output."""
    text = DELAYER.read_text()
    tran = re.search(r"^\.tran .*$", text, re.M)
    control = re.search(r"^\.control$.*?^\.endc$", text, re.M | re.S)
    assert tran and control, "delayer deck without its .tran line or control block"

    def crossing(time, rising):
        low, high = (-0.3, 0.3) if rising else (0.3, -0.3)
        return [(time - 10e-12, low), (time + 10e-12, high)]

    lines = ["Delayer arithmetic on ideal edges"]
    for tap in range(4):
        for node, delays in (("a", (0.0, 0.0)), ("o", (rise[tap], fall[tap]))):
            late = [delay * 1e-12 for delay in delays]
            points = [(0.0, -0.3)]
            first = 5e-12 * tap if node == "o" else 0.0
            points += crossing(110e-12 + late[0] + first, True)
            points += crossing(360e-12 + late[1] + first, False)
            points += crossing(610e-12 + late[0], True)
            if not (node == "o" and tap == missing):
                points += crossing(860e-12 + late[1], False)
            pwl = " ".join(f"{time:.6g} {value:g}" for time, value in points)
            lines += [f"V{node}{tap}p {node}{tap}p 0 pwl({pwl})", f"V{node}{tap}n {node}{tap}n 0 0"]
    deck = folder / "delayer_edges.sp"
    deck.write_text("\n".join(lines + [tran.group(0), control.group(0), ".end"]) + "\n")

    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice not found"
    run = subprocess.run([ngspice, "-b", deck.name], cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout + run.stderr


def delayer_figures(output):
    steps = [float(value) for value in re.findall(r"^step_ps = (\S+)$", output, re.M)]
    spans = [float(value) for value in re.findall(r"^span_ps = (\S+)$", output, re.M)]
    return steps, spans


@pytest.mark.parametrize("rise, fall, steps, span", [
    ((20, 30, 43, 50), (22, 29, 38, 55), [10, 13, 17], 30),
    ((22, 29, 38, 55), (20, 30, 43, 50), [10, 13, 17], 30),
    ((18, 27, 33, 60), (18, 31, 40, 51), [13, 9, 27], 33),
    ((20, 17, 40, 52), (21, 30, 36, 50), [9, 23, 14], 29),
])
def test_delayer_step_and_span_on_known_edges(tmp_path, rise, fall, steps, span):
    measured_steps, spans = delayer_figures(delayer_run(tmp_path, rise, fall))
    assert measured_steps == pytest.approx(steps, abs=0.01)
    assert spans == pytest.approx([span], abs=0.01)


def test_delayer_missing_edge_is_an_error(tmp_path):
    # ngspice still prints a step and span from the last good fall, so the error line is what marks the run
    output = delayer_run(tmp_path, (20, 30, 43, 50), (22, 29, 38, 55), missing=3)
    assert re.search(r"^Error: measure\s+fall3", output, re.M), output
