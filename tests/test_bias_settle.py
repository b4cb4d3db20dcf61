# -----------------------------------------------------------------------------
# test_bias_settle.py  Bias power-up settle time on known waveforms
# -----------------------------------------------------------------------------

import math

import numpy as np
import pytest

import bias_settle
from measure import MeasureError

FINAL = 0.437
STOP  = 48e-9
STEP  = 10e-12


def rising(tau, delay=0.0, final=FINAL):
    """First-order rise from 0 V that starts at `delay`."""
    time = np.arange(0.0, STOP + STEP / 2, STEP)
    values = final * (1 - np.exp(-np.clip(time - delay, 0.0, None) / tau))
    return time, values


def entry(tau, delay=0.0):
    return delay + tau * math.log(1 / bias_settle.TOLERANCE)


def write(path, time, vbi, vbn):
    rows = np.column_stack((time, vbi, time, vbn))
    np.savetxt(path, rows, fmt="%.9e")


# -----------------------------------------------------------------------------
# settle_time
# -----------------------------------------------------------------------------

def test_first_order_rise():
    time, values = rising(0.4e-9)
    moment, final = bias_settle.settle_time(time, values)
    assert moment == pytest.approx(entry(0.4e-9), abs=STEP)
    assert final == pytest.approx(FINAL, rel=1e-6)


def test_twice_the_time_constant_reads_twice_as_long():
    short, _ = bias_settle.settle_time(*rising(0.3e-9))
    long, _ = bias_settle.settle_time(*rising(0.6e-9))
    assert long / short == pytest.approx(2.0, rel=0.02)


def test_a_late_excursion_sets_the_time():
    time, values = rising(0.2e-9)
    late = (time > 6e-9) & (time < 6.5e-9)
    values = values.copy()
    values[late] += 0.02 * FINAL
    moment, _ = bias_settle.settle_time(time, values)
    assert moment == pytest.approx(6.5e-9, abs=2 * STEP)


def test_a_fall_from_above():
    time = np.arange(0.0, STOP + STEP / 2, STEP)
    values = FINAL * (1 + 0.5 * np.exp(-time / 0.3e-9))
    moment, _ = bias_settle.settle_time(time, values)
    assert moment == pytest.approx(0.3e-9 * math.log(0.5 / bias_settle.TOLERANCE), abs=STEP)


def test_an_unsettled_run_fails():
    time, values = rising(8e-9)
    with pytest.raises(MeasureError, match="not settled"):
        bias_settle.settle_time(time, values)


def test_a_short_run_fails():
    time, values = rising(0.1e-9)
    keep = time < 5e-9
    with pytest.raises(MeasureError, match="shorter"):
        bias_settle.settle_time(time[keep], values[keep])


def test_a_zero_final_value_fails():
    time = np.arange(0.0, STOP, STEP)
    with pytest.raises(MeasureError, match="not positive"):
        bias_settle.settle_time(time, np.zeros_like(time))


def test_non_finite_values_fail():
    time, values = rising(0.2e-9)
    values = values.copy()
    values[100] = np.nan
    with pytest.raises(MeasureError):
        bias_settle.settle_time(time, values)


# -----------------------------------------------------------------------------
# files
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("slow", ["vbi", "vbn"])
def test_the_later_line_sets_a_state(tmp_path, slow):
    time, fast = rising(0.2e-9)
    _, late = rising(0.2e-9, delay=1.5e-9)
    vbi, vbn = (late, fast) if slow == "vbi" else (fast, late)
    write(tmp_path / "run.txt", time, vbi, vbn)
    figures = bias_settle.state_figures(tmp_path / "run.txt")
    assert figures["startup_ns"] == pytest.approx(entry(0.2e-9, 1.5e-9) * 1e9, abs=0.02)


def test_a_state_prints_its_figures(tmp_path, capsys):
    time, fast = rising(0.2e-9)
    _, late = rising(0.3e-9, delay=1e-9, final=0.427)
    write(tmp_path / "mission.txt", time, fast, late)
    bias_settle.main(tmp_path, "mission")
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["startup_ns"]) == pytest.approx(entry(0.3e-9, 1e-9) * 1e9, abs=0.02)
    assert float(lines["vbi_mv"]) == pytest.approx(FINAL * 1e3, rel=1e-4)
    assert float(lines["vbn_mv"]) == pytest.approx(427.0, rel=1e-4)


def test_an_unknown_state_fails(tmp_path):
    with pytest.raises(MeasureError, match="not one of"):
        bias_settle.main(tmp_path, "standby")


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        bias_settle.main(tmp_path, "idle")


def test_a_garbled_file_fails(tmp_path):
    (tmp_path / "idle.txt").write_text("0 0.1 0 0.1\n1e-12 0.1 1e-12 vbn\n")
    with pytest.raises(MeasureError, match="not a number"):
        bias_settle.main(tmp_path, "idle")
