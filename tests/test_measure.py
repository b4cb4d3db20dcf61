# -----------------------------------------------------------------------------
# test_measure.py  Lane measurement on synthetic light
# -----------------------------------------------------------------------------

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

import measure
import prbs
from measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"

# synthetic lane
UI         = 62.5e-12
P0         = 0.30       # mW
P1         = 1.10       # mW
DROP       = 0.12       # first one after a zero, below P1
LIFT       = 0.05       # first zero after a one, above P0
RISE       = 25e-12
FALL_DELAY = 6e-12      # falling moves start this late
LATENCY    = 40
SKEW       = 20e-12     # slot start after bit0_time + (k + LATENCY)*UI
BIT0       = 1e-9
MID        = (P0 + P1) / 2

# every move is over by RISE + FALL_DELAY, so the flat top runs to the slot end
CENTRE     = (FALL_DELAY + RISE + UI) / 2


def slot_start(bit):
    return BIT0 + SKEW + (bit + LATENCY) * UI


def lane(optical, levels, periods=6, idle=160, wrong=32, errors=(), seed=0x7F):
    """Light of a lane: mid-level idle, wrong bits, then clean PRBS7."""
    bits = prbs.prbs7(127 * periods, seed=seed)
    good = levels(bits, P0, P1, DROP, LIFT)
    bad = levels(1 - bits, P0, P1, DROP, LIFT)
    slots = np.concatenate((np.full(LATENCY, MID), good))
    slots[LATENCY:LATENCY + idle] = MID
    slots[LATENCY + idle:LATENCY + idle + wrong] = bad[idle:idle + wrong]
    for bit in errors:
        slots[LATENCY + bit] = P0 if bits[bit] else P1

    # one held slot after the last bit so its whole UI is recorded
    slots = np.append(slots, slots[-1])
    time, power = optical(slots, BIT0 + SKEW, UI, RISE, FALL_DELAY, BIT0 + SKEW + slots.size * UI)
    return time, power, bits, slot_start(idle)


def supplies(time):
    return {"vdd": (0.70, np.full(time.size, -0.050)), "vddl": (0.72, np.full(time.size, -0.010))}


def crossing(start, end, delay):
    """Time after the slot start where a raised cosine from start to end meets MID."""
    fraction = (MID - start) / (end - start)
    return delay + RISE * math.acos(1 - 2 * fraction) / math.pi


# -----------------------------------------------------------------------------
# known answer
# -----------------------------------------------------------------------------

def test_clean_lane_known_answer(optical, levels):
    time, power, bits, t_request = lane(optical, levels)
    result = measure.lane_figures(time, power, bits, BIT0, UI, t_request, supplies(time))

    assert result["oma_uw"] == pytest.approx((P1 - P0) * 1e3, rel=1e-6)
    assert result["p1_mw"] == pytest.approx(P1, abs=1e-9)
    assert result["p0_mw"] == pytest.approx(P0, abs=1e-9)

    # flat top holds the weak one and the weak zero
    height = ((P1 - DROP) - (P0 + LIFT)) / (P1 - P0) * 100
    assert result["eye_height_pct"] == pytest.approx(height, abs=0.05)

    # open from the latest mid crossing to the earliest one a UI later
    rises = [crossing(P0, P1 - DROP, 0), crossing(P0 + LIFT, P1 - DROP, 0)]
    falls = [crossing(P1, P0 + LIFT, FALL_DELAY), crossing(P1 - DROP, P0 + LIFT, FALL_DELAY)]
    width = (UI + min(rises + falls) - max(rises + falls)) / UI
    assert result["eye_width_ui"] == pytest.approx(width, abs=0.005)

    total = LATENCY * UI + SKEW + CENTRE
    assert result["latency_bits"] == math.floor(total / UI)
    assert result["phase_ps"] == pytest.approx((total % UI) * 1e12, abs=0.6)
    assert result["eye_phase_ps"] == pytest.approx((total % UI) * 1e12, abs=0.6)

    # wake to the centre of the first clean bit
    assert result["bit_errors"] == 0
    assert result["lock_bit"] == 160 + 32
    assert result["bits_checked"] == bits.size - (160 + 32)
    assert result["wake_ns"] == pytest.approx((32 * UI + CENTRE) * 1e9, abs=1e-3)

    assert result["pins"]["vdd"]["current_ma"] == pytest.approx(50.0)
    assert result["pins"]["vddl"]["power_mw"] == pytest.approx(7.2)
    assert result["energy_pj_bit"] == pytest.approx((0.70 * 50 + 0.72 * 10) * 1e-3 * UI * 1e12)


def test_wake_after_two_nanoseconds_of_wrong_bits(optical, levels):
    wrong = 32                                  # 2 ns at 62.5 ps
    time, power, bits, t_request = lane(optical, levels, idle=300, wrong=wrong)
    result = measure.lane_figures(time, power, bits, BIT0, UI, t_request, supplies(time))
    assert result["wake_ns"] == pytest.approx(2.0, abs=UI * 1e9)
    assert result["wake_ns"] == pytest.approx((wrong * UI + CENTRE) * 1e9, abs=1e-3)
    assert result["bit_errors"] == 0


def test_idle_at_mid_level_never_counts(optical, levels):
    # no wrong bits: the idle sits at mid and must not open the check early
    time, power, bits, t_request = lane(optical, levels, idle=200, wrong=0)
    result = measure.lane_figures(time, power, bits, BIT0, UI, t_request, supplies(time))
    assert result["lock_bit"] == 200
    assert result["wake_ns"] == pytest.approx(CENTRE * 1e9, abs=1e-3)


def test_late_error_is_counted(optical, levels):
    time, power, bits, t_request = lane(optical, levels)
    clean = measure.lane_figures(time, power, bits, BIT0, UI, t_request, supplies(time))

    # a bit late in the run whose three forerunners differ from it, so P1 and P0 keep
    late = next(bit for bit in range(600, bits.size)
                if not (bits[bit - 3:bit] == bits[bit]).all())
    time, power, bits, t_request = lane(optical, levels, errors=[late])
    result = measure.lane_figures(time, power, bits, BIT0, UI, t_request, supplies(time))

    assert result["bit_errors"] == 1
    assert result["wake_ns"] == pytest.approx(clean["wake_ns"], abs=1e-9)
    assert result["bits_checked"] == clean["bits_checked"]
    assert result["oma_uw"] == pytest.approx(clean["oma_uw"], rel=1e-6)

    # the wrong bit sits on the flat top, so only the late edge of the scan stays open
    assert result["eye_height_pct"] < 10
    assert result["eye_width_ui"] == 0.0


def test_error_inside_a_short_run_moves_the_lock(optical, levels):
    # errors 20 and 50 bits after the first clean bit leave runs of 20 and 29
    time, power, bits, t_request = lane(optical, levels, errors=[192 + 20, 192 + 50])
    result = measure.lane_figures(time, power, bits, BIT0, UI, t_request, supplies(time))
    assert result["lock_bit"] == 192 + 51
    assert result["bit_errors"] == 0


def test_other_seed_and_latency_search(optical, levels):
    time, power, bits, t_request = lane(optical, levels, seed=0x2B)
    result = measure.lane_figures(time, power, bits, BIT0, UI, t_request, supplies(time))
    assert result["latency_bits"] == math.floor((LATENCY * UI + SKEW + CENTRE) / UI)
    assert result["bit_errors"] == 0


# -----------------------------------------------------------------------------
# worst and best picks, both orders
# -----------------------------------------------------------------------------

def test_eye_takes_weakest_one_and_strongest_zero():
    bits = np.array([1, 1, 0, 0])
    for ones in ([0.9, 1.0], [1.0, 0.9]):
        for zeros in ([0.1, 0.3], [0.3, 0.1]):
            samples = np.array(ones + zeros)[:, None].repeat(4, axis=1)
            opening, _, _ = measure.eye(samples, bits, 0.5, 1.0, 4.0)
            assert opening == pytest.approx(0.9 - 0.3)


def test_eye_takes_best_phase():
    bits = np.array([1, 0])
    weak = [0.6, 0.4]
    strong = [0.9, 0.1]
    closed = [0.4, 0.6]
    for columns, best in (([weak, closed, strong, closed], 2), ([strong, closed, weak, closed], 0)):
        samples = np.array(columns).T
        opening, phase, width = measure.eye(samples, bits, 0.5, 1.0, 4.0)
        assert opening == pytest.approx(0.8)
        assert phase == best
        # margin 0.4 falls to -0.1 a column away, so it crosses at 0.8 on each side
        assert width == pytest.approx(1.6 / 4)


def test_eye_width_wraps_across_the_ui():
    bits = np.array([1, 0])
    margin = np.array([0.3, 0.2, -0.1, -0.1, 0.1, 0.2])
    samples = np.stack((0.5 + margin, 0.5 - margin))
    _, phase, width = measure.eye(samples, bits, 0.5, 1.0, 6.0)
    assert phase == 0
    # open from 3.5 (between columns 3 and 4) through the wrap to 5/3 past column 1
    assert width == pytest.approx((6 + 1 + 2 / 3 - (3 + 0.5)) / 6)


def test_eye_flat_top_centre_wraps():
    bits = np.array([1, 0])
    for margin, centre in (([0.3, 0.3, 0.1, -0.1, 0.1, 0.3], 0.0),
                           ([0.3, 0.3, 0.1, -0.1, 0.3, 0.3], 5.5),
                           ([0.1, 0.3, 0.3, 0.3, 0.1, -0.1], 2.0)):
        margin = np.array(margin)
        samples = np.stack((0.5 + margin, 0.5 - margin))
        assert measure.eye(samples, bits, 0.5, 1.0, 6.0)[1] == centre


def test_eye_closed_and_fully_open():
    bits = np.array([1, 0])
    samples = np.array([[0.45, 0.48], [0.5, 0.6]])
    opening, _, width = measure.eye(samples, bits, 0.5, 1.0, 2.0)
    assert opening == pytest.approx(-0.05)
    assert width == 0.0
    samples = np.array([[0.9, 0.8], [0.1, 0.2]])
    assert measure.eye(samples, bits, 0.5, 1.0, 2.0)[2] == 1.0


def test_first_lock_takes_the_earlier_run():
    short, long = [True] * 31, [True] * 40
    assert measure.first_lock(short + [False] + long) == 32
    assert measure.first_lock(long + [False] + short) == 0
    assert measure.first_lock([False] * 5 + [True] * 32) == 5
    assert measure.first_lock(short + [False] + short) is None


def test_alignment_takes_the_stronger_copy(optical, levels):
    time, power, bits, _ = lane(optical, levels, idle=0, wrong=0)
    shifted = np.interp(time - 50 * UI, time, power, left=MID)
    for strong, weak, latency in ((power, shifted, LATENCY), (shifted, power, LATENCY + 50)):
        mixed = strong + 0.2 * (weak - MID)
        found, _, _ = measure.align(time, mixed, bits, BIT0, UI)
        assert found == math.floor((latency * UI + SKEW + CENTRE) / UI)


def test_alignment_refuses_two_equal_copies(optical, levels):
    time, power, bits, _ = lane(optical, levels, idle=0, wrong=0)
    shifted = np.interp(time - 50 * UI, time, power, left=MID)
    with pytest.raises(MeasureError, match="ambiguous"):
        measure.align(time, power + 0.8 * (shifted - MID), bits, BIT0, UI)


# -----------------------------------------------------------------------------
# runs that must fail
# -----------------------------------------------------------------------------

def test_checked_bits_least_count(optical, levels):
    # idle to 127 bits before the end passes, to 126 bits fails
    time, power, bits, t_request = lane(optical, levels, periods=3, idle=3 * 127 - 127, wrong=0)
    result = measure.lane_figures(time, power, bits, BIT0, UI, t_request, supplies(time))
    assert result["bits_checked"] == 127

    time, power, bits, t_request = lane(optical, levels, periods=3, idle=3 * 127 - 126, wrong=0)
    with pytest.raises(MeasureError, match="126 bits checked"):
        measure.lane_figures(time, power, bits, BIT0, UI, t_request, supplies(time))


def test_no_lock(optical, levels):
    # an error every 20 bits keeps the correlation but never gives 32 in a row
    time, power, bits, t_request = lane(optical, levels, errors=range(170, 762, 20))
    with pytest.raises(MeasureError, match="in a row"):
        measure.lane_figures(time, power, bits, BIT0, UI, t_request, supplies(time))


def test_dark_and_inverted_light(optical, levels):
    time, power, bits, t_request = lane(optical, levels)
    for light in (np.full(time.size, MID), 2 * MID - power):
        with pytest.raises(MeasureError, match="no latency matches"):
            measure.lane_figures(time, light, bits, BIT0, UI, t_request, supplies(time))


def test_lock_before_request(optical, levels):
    time, power, bits, t_request = lane(optical, levels)
    with pytest.raises(MeasureError, match="before the idle-exit request"):
        measure.lane_figures(time, power, bits, BIT0, UI, t_request + 10e-9, supplies(time))


def test_garbled_arrays(optical, levels):
    time, power, bits, t_request = lane(optical, levels)
    run = dict(sent_bits=bits, bit0_time=BIT0, ui=UI, t_request=t_request, supplies=supplies(time))

    broken = power.copy()
    broken[500] = np.nan
    with pytest.raises(MeasureError):
        measure.lane_figures(time, broken, **run)

    backwards = time.copy()
    backwards[[500, 501]] = backwards[[501, 500]]
    with pytest.raises(MeasureError):
        measure.lane_figures(backwards, power, **run)

    with pytest.raises(MeasureError):
        measure.lane_figures(time, power[:-1], **run)

    with pytest.raises(MeasureError):
        measure.lane_figures(time, power, **dict(run, sent_bits=bits * 2))

    with pytest.raises(MeasureError):
        measure.lane_figures(time, power, **dict(run, supplies={}))

    with pytest.raises(MeasureError):
        measure.lane_figures(time, power, **dict(run, supplies={"vdd": (0.7, np.zeros(10))}))


def test_sample_outside_record():
    time = np.array([0.0, 1.0, 2.0])
    assert measure.sample(time, [0.0, 2.0, 4.0], [0.5, 1.5]).tolist() == [1.0, 3.0]
    with pytest.raises(MeasureError):
        measure.sample(time, [0.0, 2.0, 4.0], [2.5])


# -----------------------------------------------------------------------------
# supply energy
# -----------------------------------------------------------------------------

def test_energy_two_pins_with_ngspice_sign():
    time = np.linspace(0, 10e-9, 1001)
    # 50 mA steady, and a ramp from 10 to 30 mA whose mean over 2 to 6 ns is at 4 ns
    steady = np.full(time.size, -0.050)
    ramp = -(0.010 + 0.020 * time / 10e-9)
    energy, pins = measure.supply_figures(time, {"vdd": (0.70, steady), "vddio": (0.80, ramp)},
                                          2e-9, 6e-9, UI)
    assert pins["vdd"]["current_ma"] == pytest.approx(50.0)
    assert pins["vdd"]["power_mw"] == pytest.approx(35.0)
    assert pins["vddio"]["current_ma"] == pytest.approx(18.0)
    assert pins["vddio"]["power_mw"] == pytest.approx(14.4)
    assert energy == pytest.approx((35.0 + 14.4) * 1e-3 * UI * 1e12)


def test_energy_refuses_a_flipped_sign():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError, match="sign"):
        measure.supply_figures(time, {"vdd": (0.7, np.full(time.size, 0.05))}, 1e-9, 9e-9, UI)


def test_energy_window_inside_record():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError):
        measure.supply_figures(time, {"vdd": (0.7, np.full(time.size, -0.05))}, 1e-9, 11e-9, UI)


# -----------------------------------------------------------------------------
# wrdata files
# -----------------------------------------------------------------------------

def write(path, rows):
    path.write_text("".join(" " + "  ".join(row) + " \n" for row in rows))
    return path


GOOD = [["0.0e+00", "1.0e+00", "0.0e+00", "-2.0e-03"],
        ["1.0e-12", "1.5e+00", "1.0e-12", "-2.5e-03"],
        ["2.5e-12", "1.2e+00", "2.5e-12", "-2.1e-03"]]


def test_wrdata_pairs(tmp_path):
    data = measure.read_wrdata(write(tmp_path / "run.txt", GOOD), ["power", "vdd"])
    assert data["time"].tolist() == [0.0, 1e-12, 2.5e-12]
    assert data["power"].tolist() == [1.0, 1.5, 1.2]
    assert data["vdd"].tolist() == [-2e-3, -2.5e-3, -2.1e-3]


def test_wrdata_single_scale_with_header(tmp_path):
    rows = [["time", "v(p)", "i(vdd)"]] + [[row[0], row[1], row[3]] for row in GOOD]
    path = write(tmp_path / "run.txt", rows)
    data = measure.read_wrdata(path, ["power", "vdd"], single_scale=True)
    assert data["vdd"].tolist() == [-2e-3, -2.5e-3, -2.1e-3]
    with pytest.raises(MeasureError, match="header"):
        measure.read_wrdata(path, ["power", "vdd"])


@pytest.mark.parametrize("rows, message", [
    (GOOD[:2] + [GOOD[2][:3]], "columns"),                                      # short row
    (GOOD[:1] + [["1.0e-12", "1.5e+00", "1.0e-12", "-2.5e-O3"]] + GOOD[2:], "not a number"),
    (GOOD[:1] + [["1.0e-12", "nan", "1.0e-12", "-2.5e-03"]] + GOOD[2:], "non-finite"),
    ([GOOD[0], GOOD[2], GOOD[1]], "does not increase"),
    ([GOOD[0], GOOD[1], GOOD[1]], "does not increase"),
    ([GOOD[0], ["1.0e-12", "1.5e+00", "1.1e-12", "-2.5e-03"], GOOD[2]], "differs"),
    ([row[:2] for row in GOOD], "do not hold"),                                 # missing column
    ([], "empty"),
    (GOOD[:1], "fewer than two"),
])
def test_wrdata_garbled(tmp_path, rows, message):
    path = write(tmp_path / "run.txt", rows)
    with pytest.raises(MeasureError, match=message):
        measure.read_wrdata(path, ["power", "vdd"])


def test_wrdata_missing_file_and_names(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        measure.read_wrdata(tmp_path / "absent.txt", ["power"])
    path = write(tmp_path / "run.txt", GOOD)
    with pytest.raises(MeasureError, match="columns"):
        measure.read_wrdata(path, ["power", "vdd", "vss"])
    with pytest.raises(MeasureError, match="repeats the time"):
        measure.read_wrdata(path, ["power", "vdd", "vss"], single_scale=True)
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, ["time", "vdd"])
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, [])


def test_wrdata_from_ngspice(tmp_path):
    # ngspice must be present: this is the format the lane reads
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice not found"
    shutil.copy(CASES / "measure_wrdata.sp", tmp_path)
    run = subprocess.run([ngspice, "-b", "measure_wrdata.sp"], cwd=tmp_path,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr

    for name, single_scale in (("measure_pairs.txt", False), ("measure_header.txt", False),
                               ("measure_single.txt", True)):
        data = measure.read_wrdata(tmp_path / name, ["a", "supply"], single_scale=single_scale)
        time = data["time"]
        assert time[-1] == pytest.approx(1e-9)
        expected = np.interp(time, [0, 400e-12, 500e-12, 1e-9], [0.2, 0.2, 0.7, 0.7])
        assert np.allclose(data["a"], expected, atol=1e-6)

        # the source delivers power into 1 kohm and reads negative
        assert np.allclose(data["supply"], -data["a"] / 1e3, rtol=1e-6, atol=1e-12)
        energy, pins = measure.supply_figures(time, {"vdd": (0.7, data["supply"])}, 600e-12, 1e-9, UI)
        assert pins["vdd"]["current_ma"] == pytest.approx(0.7, rel=1e-4)
        assert energy == pytest.approx(0.7 * 0.7e-3 * UI * 1e12, rel=1e-4)
