# -----------------------------------------------------------------------------
# test_serializer_measure.py  Serializer bench measurements on known waveforms
# -----------------------------------------------------------------------------

import numpy as np
import pytest

import ck8_mismatch
import prbs
import serializer_measure as sm
from serializer_measure import MeasureError

UI = 62.5e-12
WORD = 8 * UI
RISE = 20e-12


def serial_d(bits, first_slot_start, stop, optical):
    """D as +/-0.3 V levels, one slot a bit from first_slot_start, ones before it."""
    lead = int(np.ceil(first_slot_start / UI)) + 1
    start = first_slot_start - lead * UI
    levels = np.concatenate((np.ones(lead), 2.0 * np.asarray(bits) - 1.0)) * 0.3
    return optical(levels, start, UI, RISE, 0.0, stop)


# ---- bit check -----------------------------------------------------------------

@pytest.fixture
def stream(optical):
    bits = prbs.prbs7(128)
    edges = WORD * (1 + np.arange(16))
    latency = 903e-12
    # a slot's centre lies half a move after its midpoint
    first_slot = edges[0] + latency - UI / 2 - RISE / 2
    time, diff = serial_d(bits, first_slot, edges[-1] + 2.0e-9, optical)
    return bits, edges, latency, time, diff


def test_clean_stream_gives_latency_and_no_errors(stream):
    bits, edges, latency, time, diff = stream
    errors, checked, found = sm.check_bits(time, diff, bits, edges, UI, 0.2e-9, time[-1], 3e-9)
    assert errors == 0
    assert checked == 128
    assert found == pytest.approx(latency, abs=1e-12)


def test_one_flipped_bit_is_counted(stream, optical):
    bits, edges, latency, _, _ = stream
    sent = bits.copy()
    sent[77] ^= 1
    first_slot = edges[0] + latency - UI / 2 - RISE / 2
    time, diff = serial_d(sent, first_slot, edges[-1] + 2.0e-9, optical)
    errors, checked, found = sm.check_bits(time, diff, bits, edges, UI, 0.2e-9, time[-1], 3e-9)
    assert errors == 1
    assert found == pytest.approx(latency, abs=1e-12)


def test_latency_twice_as_long_is_seen(stream, optical):
    bits, edges, latency, _, _ = stream
    first_slot = edges[0] + 2 * latency - UI / 2 - RISE / 2
    time, diff = serial_d(bits, first_slot, edges[-1] + 3.0e-9, optical)
    _, _, found = sm.check_bits(time, diff, bits, edges, UI, 0.2e-9, time[-1], 3e-9)
    assert found == pytest.approx(2 * latency, abs=1e-12)


def test_swapped_bit_pairs_fail(stream, optical):
    bits, edges, latency, _, _ = stream
    swapped = bits.reshape(-1, 2)[:, ::-1].ravel()
    first_slot = edges[0] + latency - UI / 2 - RISE / 2
    time, diff = serial_d(swapped, first_slot, edges[-1] + 2.0e-9, optical)
    try:
        errors, checked, _ = sm.check_bits(time, diff, bits, edges, UI, 0.2e-9, time[-1], 3e-9)
    except MeasureError:
        return
    assert errors > checked // 8


def test_inverted_stream_fails(stream):
    bits, edges, _, time, diff = stream
    with pytest.raises(MeasureError):
        sm.check_bits(time, -diff, bits, edges, UI, 0.2e-9, time[-1], 3e-9)


def test_dead_output_fails(stream):
    bits, edges, _, time, _ = stream
    with pytest.raises(MeasureError):
        sm.check_bits(time, np.full(time.size, 0.3), bits, edges, UI, 0.2e-9, time[-1], 3e-9)


def test_garbled_inputs_fail(stream):
    bits, edges, _, time, diff = stream
    broken = diff.copy()
    broken[500] = np.nan
    with pytest.raises(MeasureError):
        sm.check_bits(time, broken, bits, edges, UI, 0.2e-9, time[-1], 3e-9)
    with pytest.raises(MeasureError):
        sm.check_bits(time, diff, bits[:-3], edges, UI, 0.2e-9, time[-1], 3e-9)
    with pytest.raises(MeasureError):
        sm.check_bits(time[:0], diff[:0], bits, edges, UI, 0.2e-9, 1e-9, 3e-9)


# ---- transitions and margins ---------------------------------------------------

def ramp_signal(points):
    time = np.array([t for t, _ in points])
    return time, np.array([v for _, v in points])


def test_transition_band_edges():
    # 0 to 1 V from 100 to 200 ps, back down from 400 to 450 ps
    time, values = ramp_signal([(0, 0), (100e-12, 0), (200e-12, 1), (400e-12, 1), (450e-12, 0), (600e-12, 0)])
    moves = sm.transitions(time, values, 0.0, 1.0)
    assert len(moves) == 2
    assert moves[0] == pytest.approx((120e-12, 180e-12), abs=1e-15)
    assert moves[1] == pytest.approx((410e-12, 440e-12), abs=1e-15)


def test_margin_takes_the_worst_input_in_either_order():
    early = [(90e-12, 110e-12), (590e-12, 610e-12)]
    late = [(130e-12, 150e-12), (560e-12, 580e-12)]
    instants = [300e-12]
    for data in ([early, late], [late, early]):
        setup, hold = sm.sampling_margin(data, instants)
        assert setup == pytest.approx(150e-12)
        assert hold == pytest.approx(260e-12)


def test_margin_sees_a_move_across_the_instant():
    setup, hold = sm.sampling_margin([[(290e-12, 310e-12), (700e-12, 720e-12)]], [305e-12])
    assert setup < 0


def test_margin_of_a_select_window():
    # selected from 200 to 260 ps, moves end at 150 ps and start at 270 ps
    setup, hold = sm.sampling_margin([[(130e-12, 150e-12), (270e-12, 290e-12)]], [200e-12], [260e-12])
    assert setup == pytest.approx(50e-12)
    assert hold == pytest.approx(10e-12)
    setup, hold = sm.sampling_margin([[(130e-12, 150e-12), (250e-12, 265e-12)]], [200e-12], [260e-12])
    assert hold < 0


def test_select_windows_high_and_low():
    rises = np.array([100e-12, 300e-12, 500e-12])
    falls = np.array([200e-12, 400e-12, 600e-12])
    opens, closes = sm.windows(rises, falls, 0.0, 550e-12)
    assert list(opens) == pytest.approx([100e-12, 300e-12])
    assert list(closes) == pytest.approx([200e-12, 400e-12])
    opens, closes = sm.windows(rises, falls, 0.0, 550e-12, high=False)
    assert list(opens) == pytest.approx([200e-12, 400e-12])
    assert list(closes) == pytest.approx([300e-12, 500e-12])
    with pytest.raises(MeasureError):
        sm.windows(rises, falls, 700e-12, 800e-12)


def test_margin_share_in_both_orders():
    assert sm.margin_share(40e-12, 10e-12, 62.5e-12) == pytest.approx(80.0)
    assert sm.margin_share(10e-12, 40e-12, 62.5e-12) == pytest.approx(80.0)
    assert sm.margin_share(-5e-12, 60e-12, 62.5e-12) == pytest.approx(-8.0)
    assert sm.margin_share(60e-12, -5e-12, 62.5e-12) == pytest.approx(-8.0)


def test_margin_of_a_dead_input_fails():
    with pytest.raises(MeasureError):
        sm.sampling_margin([[(90e-12, 110e-12)], []], [300e-12])
    with pytest.raises(MeasureError):
        sm.sampling_margin([[(90e-12, 110e-12)]], [])


# ---- duty cycle and supply -----------------------------------------------------

def clock(high, low, cycles):
    points, t = [], 0.0
    for _ in range(cycles):
        points += [(t, -0.3), (t + 5e-12, 0.3), (t + high, 0.3), (t + high + 5e-12, -0.3)]
        t += high + low
    points.append((t, -0.3))
    return ramp_signal(points)


def test_duty_error_in_both_orders():
    for high, low in ((70e-12, 55e-12), (55e-12, 70e-12)):
        time, diff = clock(high, low, 12)
        assert sm.duty_error(time, diff, 0.0, time[-1]) == pytest.approx(7.5e-12, abs=1e-15)


def test_duty_error_needs_cycles():
    time, diff = clock(62.5e-12, 62.5e-12, 2)
    with pytest.raises(MeasureError):
        sm.duty_error(time, diff, 0.0, time[-1])


def test_mean_current_sign_and_value():
    time = np.linspace(0, 1e-9, 1001)
    current = -1e-3 - 0.5e-3 * np.sin(2 * np.pi * time / 0.25e-9)
    assert sm.mean_current(time, current, 0.0, 1e-9) == pytest.approx(1e-3, rel=1e-3)
    with pytest.raises(MeasureError):
        sm.mean_current(time, current, 0.0, 2e-9)


# ---- wrdata reading ------------------------------------------------------------

def test_read_columns(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" 0.0 0.1 -1e-3\n 1e-12 0.2 -2e-3\n 2e-12 0.3 -3e-3\n")
    data = sm.read_columns(path, ["dp", "i_vdd"])
    assert data["time"][2] == 2e-12
    assert data["dp"][1] == 0.2
    assert data["i_vdd"][2] == -3e-3


def test_read_columns_refuses_bad_files(tmp_path):
    path = tmp_path / "run.txt"
    with pytest.raises(MeasureError):
        sm.read_columns(path, ["dp"])
    path.write_text(" 0.0 0.1\n 1e-12 0.2 0.5\n")
    with pytest.raises(MeasureError):
        sm.read_columns(path, ["dp"])
    path.write_text(" 0.0 0.1\n 1e-12 nan\n")
    with pytest.raises(MeasureError):
        sm.read_columns(path, ["dp"])
    path.write_text(" 0.0 0.1\n 0.0 0.2\n")
    with pytest.raises(MeasureError):
        sm.read_columns(path, ["dp"])
    path.write_text(" 0.0 0.1\n 1e-12 0.2x\n")
    with pytest.raises(MeasureError):
        sm.read_columns(path, ["dp"])


# ---- mismatch netlist ----------------------------------------------------------


NETLIST = """* cells
.subckt other a b vdd vss
Nx a b vss vss nmos_lvt l=20n nfin=2
.ends other
.subckt ck8_buffer inp inn outp outn pd vbn vdd vss
R1 vdd outp 1k
N1a outn inp s1 vss nmos_slvt l=20n nfin=30 $ pair
N1t s1 vbn vss vss nmos_lvt l=20n nfin=20
.ends ck8_buffer
"""


def test_mismatch_reaches_every_device_of_the_cell_alone():
    varied = ck8_mismatch.with_mismatch(NETLIST, "ck8_buffer", seed=3).split("\n")
    marked = [line for line in varied if "delvtrand" in line]
    assert [line.split()[0] for line in marked] == ["N1a", "N1t"]
    assert "Nx a b vss vss nmos_lvt l=20n nfin=2" in varied
    offsets = [float(line.split("delvtrand=")[1]) for line in marked]
    assert all(abs(value) < 0.1 for value in offsets) and offsets[0] != offsets[1]
    assert varied == ck8_mismatch.with_mismatch(NETLIST, "ck8_buffer", seed=3).split("\n")
    assert varied != ck8_mismatch.with_mismatch(NETLIST, "ck8_buffer", seed=4).split("\n")


def test_mismatch_spread_follows_sigma():
    big = "\n".join([".subckt ck8_buffer a vdd vss"] + [f"N{n} a a vss vss nmos_lvt l=20n nfin=1" for n in range(2000)]
                    + [".ends ck8_buffer"])
    offsets = [float(line.split("delvtrand=")[1]) for line in ck8_mismatch.with_mismatch(big, "ck8_buffer", 1).split("\n")
               if "delvtrand" in line]
    assert np.std(offsets) == pytest.approx(0.015, rel=0.1)


def test_mismatch_refuses_a_missing_or_broken_cell():
    with pytest.raises(ck8_mismatch.BenchError):
        ck8_mismatch.with_mismatch(NETLIST, "missing_cell", seed=1)
    with pytest.raises(ck8_mismatch.BenchError):
        ck8_mismatch.with_mismatch(NETLIST.replace(".ends ck8_buffer", ""), "ck8_buffer", seed=1)
    with pytest.raises(ck8_mismatch.BenchError):
        ck8_mismatch.with_mismatch(NETLIST + NETLIST, "ck8_buffer", seed=1)
