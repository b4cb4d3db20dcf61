# -----------------------------------------------------------------------------
# test_lane.py  Lane deck, netlist check and lane figures
# -----------------------------------------------------------------------------

import re

import numpy as np
import pytest

import lane
import measure
import prbs

UI = lane.UI


# -----------------------------------------------------------------------------
# code bits and the slice's wiring
# -----------------------------------------------------------------------------

CODES = {
    "pg1r": {"tap_a": 1, "tap_b": 2, "height": 8},
    "pg1f": {"tap_a": 2, "tap_b": 1, "height": 1},
    "pg2r": {"offset": 4, "tap_a": 0, "tap_b": 3, "height": 6},
    "pg2f": {"offset": 1, "tap_a": 3, "tap_b": 0, "height": 9},
}


def test_code_bits_lsb_first():
    bits = lane.code_bits(CODES)
    assert [bits[f"pg1r_h{n}"] for n in range(4)] == [0, 0, 0, 1]
    assert [bits[f"pg1f_h{n}"] for n in range(4)] == [1, 0, 0, 0]
    assert [bits[f"pg1r_ta{n}"] for n in range(2)] == [1, 0]
    assert [bits[f"pg1r_tb{n}"] for n in range(2)] == [0, 1]
    assert [bits[f"pg2r_o{n}"] for n in range(3)] == [0, 0, 1]
    assert [bits[f"pg2f_o{n}"] for n in range(3)] == [1, 0, 0]
    assert len(bits) == 38


def _ports(text, name):
    match = re.search(rf"^\.subckt {name} (.*(?:\n\+.*)*)", text, re.MULTILINE)
    return match.group(1).replace("\n+", " ").split()


def test_slice_wires_each_code_bit_to_its_weight():
    top = lane.TOP.read_text()
    circuits = lane.ROOT / "circuits"
    ports = {name: _ports((circuits / f"{name}.sp").read_text(), name) for name in ["pulse_switch", "delayer", "pg_offset"]}
    weights = {"pulse_switch": {f"code{n}": f"h{n}" for n in range(4)},
               "delayer": {f"sel{n}": None for n in range(2)},
               "pg_offset": {f"sel{n}": f"o{n}" for n in range(3)}}
    checked = 0
    for line in top.split("\n"):
        words = line.split()
        if not words or not words[0].startswith("X") or words[-1] not in ports:
            continue
        cell = words[-1]
        for port, node in zip(ports[cell], words[1:-1]):
            if port not in weights[cell]:
                continue
            generator, field = node.rsplit("_", 1)
            bit = port[-1]
            if cell == "delayer":
                assert field in (f"ta{bit}", f"tb{bit}"), line
            else:
                assert field == weights[cell][port], line
            assert generator in lane.GENERATORS
            checked += 1
    assert checked == 4 * 4 + 8 * 2 + 2 * 3


# -----------------------------------------------------------------------------
# netlist check
# -----------------------------------------------------------------------------

def _netlist(path, skip=(), behavioural=()):
    lines = []
    for block in lane.BLOCKS:
        if block in skip:
            continue
        lines.append(f".subckt {block} a b vdd vss")
        if block in behavioural:
            lines.append("Bout b vss V = v(a)")
        else:
            lines.append("Nn1 b a vss vss nmos_lvt l=20n nfin=2")
        lines.append(f".ends {block}")
    lines.append(".subckt DFFHQNx1_ASAP7_75t_R VSS VDD CLK D QN\nMM1 QN D VSS VSS nmos_lvt\n.ends")
    path.write_text("\n".join(lines) + "\n")
    return path


def _deck(folder, netlist, extra=()):
    path = folder / "lane.sp"
    path.write_text("\n".join(["title", *[f".include {name}" for name in extra], f".include {netlist}",
                               f".include {lane.TOP}", f".include {lane.FAREND}", ".end"]) + "\n")
    return path


def test_clean_deck_counts_thirteen_blocks(tmp_path):
    netlist = _netlist(tmp_path / "cells.spice")
    assert lane.check_deck(_deck(tmp_path, netlist), netlist) == 13


def test_deck_with_a_behavioural_block_is_refused(tmp_path):
    netlist = _netlist(tmp_path / "cells.spice")
    stand_in = tmp_path / "delayer.sp"
    stand_in.write_text(".subckt delayer a b vdd vss\nBout b vss V = v(a)\n.ends delayer\n")
    with pytest.raises(lane.LaneError, match="delayer"):
        lane.check_deck(_deck(tmp_path, netlist, [stand_in]), netlist)


def test_behavioural_block_in_the_netlist_is_refused(tmp_path):
    netlist = _netlist(tmp_path / "cells.spice", behavioural=["bias"])
    with pytest.raises(lane.LaneError, match="bias"):
        lane.check_deck(_deck(tmp_path, netlist), netlist)


def test_other_subcircuit_is_refused(tmp_path):
    netlist = _netlist(tmp_path / "cells.spice")
    extra = tmp_path / "helper.sp"
    extra.write_text(".subckt helper a b\nR1 a b 1k\n.ends helper\n")
    with pytest.raises(lane.LaneError, match="helper"):
        lane.check_deck(_deck(tmp_path, netlist, [extra]), netlist)


def test_missing_block_and_missing_file_fail(tmp_path):
    netlist = _netlist(tmp_path / "cells.spice", skip=["pmos_mirror"])
    with pytest.raises(lane.LaneError, match="pmos_mirror"):
        lane.check_deck(_deck(tmp_path, netlist), netlist)
    with pytest.raises(lane.LaneError, match="cannot read"):
        lane.check_deck(_deck(tmp_path, netlist, [tmp_path / "nowhere.sp"]), netlist)


# -----------------------------------------------------------------------------
# sources
# -----------------------------------------------------------------------------

def _crossings(points, mid):
    times = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - mid) * (v1 - mid) < 0:
            times.append((t0 + (mid - v0) * (t1 - t0) / (v1 - v0), v1 > v0))
    return times


def test_ck2_loads_once_then_holds_then_runs_on_the_grid():
    points = lane.held_clock(lane.CK2_PERIOD, lane.EDGE, 0.7, 0.0, load=lane.T_LOAD)
    crossings = _crossings(points, 0.35)
    assert crossings[0] == (pytest.approx(lane.T_LOAD), True)
    later = crossings[1:]
    assert later[0] == (pytest.approx(lane.T_RESTART), False)
    assert all(t >= lane.T_RESTART - 1e-15 for t, _ in later)
    for (t, rising), (t_next, _) in zip(later, later[1:]):
        assert t_next - t == pytest.approx(lane.CK2_PERIOD / 2)
        assert rising == (round(t / lane.CK2_PERIOD, 6) % 1 == 0)


def test_complement_clock_holds_low_and_rises_on_the_half_period():
    true = _crossings(lane.held_clock(lane.CK2_PERIOD / 4, lane.CK8_EDGE, 0.7, 0.4), 0.55)
    complement = _crossings(lane.held_clock(lane.CK2_PERIOD / 4, lane.CK8_EDGE, 0.7, 0.4, true=False), 0.55)
    true = [(t, rising) for t, rising in true if t > lane.T_RAMP]
    complement = [(t, rising) for t, rising in complement if t > lane.T_RAMP]
    assert true[0][0] == pytest.approx(lane.T_RESTART + lane.CK2_PERIOD / 8) and not true[0][1]
    assert [t for t, _ in true] == pytest.approx([t for t, _ in complement])
    assert all(a != b for (_, a), (_, b) in zip(true, complement))


def test_txp_mean_follows_the_net_pulse_charge():
    quiet = {name: dict(entry, height=0) for name, entry in CODES.items()}
    assert lane.txp_mean(quiet, 0.7, 1.0) == pytest.approx(0.7 * (1 - 0.476))
    rising = dict(quiet, pg1r=dict(quiet["pg1r"], height=15))
    falling = dict(quiet, pg1f=dict(quiet["pg1f"], height=15, tap_b=2))
    charge = 2.5e-3 * (6e-12 + 2 * 10e-12) * 32 / 127 / UI
    assert lane.txp_mean(rising, 0.7, 1.0) == pytest.approx(0.7 * 0.524 - 50 * charge)
    assert lane.txp_mean(falling, 0.7, 1.15) == pytest.approx(0.7 * 0.524 + 57.5 * charge)


# -----------------------------------------------------------------------------
# bias check
# -----------------------------------------------------------------------------

def test_bias_check_against_the_last_nanosecond():
    time = np.linspace(0, 12e-9, 12001)
    vbi = 0.44 * (1 - np.exp(-time / 1e-9))
    vbn = 0.30 * (1 - np.exp(-time / 0.5e-9))
    result = lane.bias_check(time, vbi, vbn, 3.75e-9)
    assert result["vbi_error_pct"] == pytest.approx(np.exp(-3.75) * 100, rel=1e-3)
    assert result["vbn_error_pct"] == pytest.approx(np.exp(-7.5) * 100, rel=1e-3)
    assert result["bias_error_pct"] == result["vbi_error_pct"]

    # the worse line wins in either order
    swapped = lane.bias_check(time, vbn, vbi, 3.75e-9)
    assert swapped["bias_error_pct"] == swapped["vbn_error_pct"] == pytest.approx(np.exp(-3.75) * 100, rel=1e-3)


def test_bias_check_refuses_a_dead_line():
    time = np.linspace(0, 12e-9, 1201)
    with pytest.raises(lane.LaneError, match="vbn"):
        lane.bias_check(time, np.full(time.size, 0.4), np.zeros(time.size), 3.75e-9)


# -----------------------------------------------------------------------------
# OMA drift and crossings
# -----------------------------------------------------------------------------

def _light(optical, bits, amplitude, fall_delay=8e-12):
    levels = 0.6 + amplitude * bits
    slots = np.append(levels, levels[-1])
    return optical(slots, 0.0, UI, 20e-12, fall_delay, slots.size * UI)


def _figures(bits, lock=20):
    return {"lock_bit": lock, "bits_checked": bits.size - lock - 2, "latency_bits": 0,
            "phase_ps": UI / 2 * 1e12, "p1_mw": 1.6, "p0_mw": 0.6}


def test_oma_drift_known_answer(optical):
    bits = prbs.prbs7(254)
    amplitude = np.where(np.arange(bits.size) < 127, 1.0, 0.9)
    time, power = _light(optical, bits, amplitude)
    early, late, drift = lane.oma_drift(time, power, bits, _figures(bits, lock=5))
    assert early == pytest.approx(1.0, abs=0.02)
    assert late == pytest.approx(0.9, abs=0.02)
    assert drift == pytest.approx(10.0, abs=0.2)

    # a rise over the run reads the same size
    time, power = _light(optical, bits, 0.9 + 0.1 * (np.arange(bits.size) >= 127))
    assert lane.oma_drift(time, power, bits, _figures(bits, lock=5))[2] == pytest.approx(100 / 9, abs=0.2)


def test_oma_drift_ignores_the_pattern(optical):
    bits = prbs.prbs7(254)
    time, power = _light(optical, bits, np.ones(bits.size), fall_delay=30e-12)
    assert lane.oma_drift(time, power, bits, _figures(bits, lock=5))[2] == pytest.approx(0.0, abs=0.05)


def test_oma_drift_needs_the_repeat(optical):
    bits = prbs.prbs7(150)
    time, power = _light(optical, bits, np.ones(bits.size))
    with pytest.raises(measure.MeasureError, match="repeat"):
        lane.oma_drift(time, power, bits, _figures(bits))


def test_crossing_spread_separates_rising_and_falling_edges(optical):
    bits = prbs.prbs7(254)
    time, power = _light(optical, bits, np.ones(bits.size), fall_delay=8e-12)
    spread = lane.crossing_spread(time, power, bits, _figures(bits))
    assert spread["cross_mean_gap_ps"] == pytest.approx(-8.0, abs=0.3)
    assert spread["cross_rise_pp_ps"] < 0.5 and spread["cross_fall_pp_ps"] < 0.5
    assert spread["cross_pp_ps"] == pytest.approx(8.0, abs=0.5)

    # a late rise instead flips the sign
    time, power = optical(np.append(0.6 + bits, 0.6 + bits[-1]) * -1 + 2.2, 0.0, UI, 20e-12, 5e-12,
                          (bits.size + 1) * UI)
    spread = lane.crossing_spread(time, power, bits, dict(_figures(bits), p1_mw=1.6, p0_mw=0.6))
    assert spread["cross_mean_gap_ps"] == pytest.approx(5.0, abs=0.3)


def test_crossing_spread_refuses_a_flat_record(optical):
    bits = prbs.prbs7(254)
    time = np.linspace(0, bits.size * UI, 20000)
    with pytest.raises(measure.MeasureError, match="no crossing"):
        lane.crossing_spread(time, np.full(time.size, 1.1), bits, _figures(bits))


def _ramps(bits, delay, ramp=10e-12):
    """Light with a linear ramp at every edge, centred `delay(edge, run)`
    after the bit boundary, `run` being the equal bits before the edge."""
    times, levels = [0.0], [0.6 + bits[0]]
    for k in range(1, bits.size):
        if bits[k] == bits[k - 1]:
            continue
        run = 1 + (bits[k - 2] == bits[k - 1]) + (bits[k - 3] == bits[k - 2] == bits[k - 1]) if k >= 3 else 1
        centre = k * UI + delay("rise" if bits[k] else "fall", run)
        times += [centre - ramp / 2, centre + ramp / 2]
        levels += [0.6 + bits[k - 1], 0.6 + bits[k]]
    times.append(bits.size * UI)
    levels.append(0.6 + bits[-1])
    time = np.linspace(0, bits.size * UI, bits.size * 125)
    return time, np.interp(time, times, levels)


def test_crossing_spread_by_run_length():
    bits = prbs.prbs7(254)
    table = {("rise", 1): 3e-12, ("rise", 2): 5e-12, ("rise", 3): 9e-12,
             ("fall", 1): -4e-12, ("fall", 2): -1e-12, ("fall", 3): 2e-12}
    time, power = _ramps(bits, lambda edge, run: table[edge, run])
    spread = lane.crossing_spread(time, power, bits, _figures(bits))
    for (edge, run), value in table.items():
        assert spread[f"cross_{edge}_run{run}_ps"] == pytest.approx(value * 1e12, abs=0.1)
    assert spread["cross_rise_pp_ps"] == pytest.approx(6.0, abs=0.1)
    assert spread["cross_fall_pp_ps"] == pytest.approx(6.0, abs=0.1)
    assert spread["cross_pp_ps"] == pytest.approx(13.0, abs=0.1)


# -----------------------------------------------------------------------------
# sent bits of a finished run
# -----------------------------------------------------------------------------

def test_run_bits_read_back_as_written(tmp_path):
    (tmp_path / "words").mkdir()
    (tmp_path / "words" / "bits.txt").write_text("1110010\n")
    assert list(lane.read_bits(tmp_path)) == [1, 1, 1, 0, 0, 1, 0]


@pytest.mark.parametrize("text", ["", "11102\n", "1 0 1\n"])
def test_run_bits_garbled_or_missing_are_refused(tmp_path, text):
    with pytest.raises(lane.LaneError):
        lane.read_bits(tmp_path)
    (tmp_path / "words").mkdir()
    (tmp_path / "words" / "bits.txt").write_text(text)
    with pytest.raises(lane.LaneError):
        lane.read_bits(tmp_path)


# -----------------------------------------------------------------------------
# bias start-up at the request and vbi's move at wake
# -----------------------------------------------------------------------------

def _edge(time, at, rising, vdd=0.7, width=50e-12):
    ramp = np.clip((time - at) / width + 0.5, 0, 1)
    return vdd * (ramp if rising else 1 - ramp)


def test_startup_state_reads_each_stage_at_the_request():
    time = np.linspace(0, 12e-9, 2401)
    boost_on = _edge(time, 5e-9, rising=False)
    filter_switch = _edge(time, 7e-9, rising=True)
    between = lane.startup_state(time, boost_on, filter_switch, 0.7, 6e-9)
    assert between["startup_boost_released_ns"] == pytest.approx(5.0, abs=1e-3)
    assert between["startup_filter_closed_ns"] == pytest.approx(7.0, abs=1e-3)
    assert between["startup_boost_released"] == 1 and between["startup_filter_closed"] == 0
    after = lane.startup_state(time, boost_on, filter_switch, 0.7, 8e-9)
    assert after["startup_boost_released"] == 1 and after["startup_filter_closed"] == 1
    before = lane.startup_state(time, boost_on, filter_switch, 0.7, 4e-9)
    assert before["startup_boost_released"] == 0 and before["startup_filter_closed"] == 0


def test_startup_state_refuses_swapped_or_unfinished_stages():
    time = np.linspace(0, 12e-9, 2401)
    boost_on = _edge(time, 5e-9, rising=False)
    filter_switch = _edge(time, 7e-9, rising=True)
    with pytest.raises(lane.LaneError, match="boost released"):
        lane.startup_state(time, filter_switch, boost_on, 0.7, 8e-9)
    with pytest.raises(lane.LaneError, match="filter closed"):
        lane.startup_state(time, boost_on, np.zeros(time.size), 0.7, 8e-9)
    with pytest.raises(lane.LaneError, match="first point"):
        lane.startup_state(time, boost_on, np.full(time.size, 0.7), 0.7, 8e-9)


def _vbi(time, events, final=0.44):
    """vbi at `final` with a square bump of each (start, stop, size)."""
    values = np.full(time.size, final)
    for start, stop, size in events:
        values[(time >= start) & (time < stop)] += size
    return values


def test_wake_bias_move_known_answer_in_both_orders():
    time = np.linspace(0, 16e-9, 16001)
    request = 10e-9
    rise_first = _vbi(time, [(11e-9, 11.5e-9, 2e-3), (12e-9, 12.5e-9, -1e-3)])
    assert lane.wake_bias_move(time, rise_first, request) == pytest.approx(2e-3 / 0.44 * 100, rel=1e-6)
    dip_larger = _vbi(time, [(11e-9, 11.5e-9, 1e-3), (12e-9, 12.5e-9, -3e-3)])
    assert lane.wake_bias_move(time, dip_larger, request) == pytest.approx(3e-3 / 0.44 * 100, rel=1e-6)
    dip_first = _vbi(time, [(11e-9, 11.5e-9, -1e-3), (12e-9, 12.5e-9, 2.5e-3)])
    assert lane.wake_bias_move(time, dip_first, request) == pytest.approx(2.5e-3 / 0.44 * 100, rel=1e-6)
    rise_smaller = _vbi(time, [(11e-9, 11.5e-9, -2e-3), (12e-9, 12.5e-9, 0.5e-3)])
    assert lane.wake_bias_move(time, rise_smaller, request) == pytest.approx(2e-3 / 0.44 * 100, rel=1e-6)


def test_wake_bias_move_counts_from_the_request_over_three_nanoseconds():
    time = np.linspace(0, 16e-9, 16001)
    request = 10e-9

    # vbi offset at the request: the move is from there, not from the final value
    offset = _vbi(time, [(0, 11e-9, 1e-3)])
    assert lane.wake_bias_move(time, offset, request) == pytest.approx(1e-3 / 0.44 * 100, rel=1e-6)

    # a bump before the request or after the window does not count
    outside = _vbi(time, [(8e-9, 9e-9, 5e-3), (13.5e-9, 14e-9, 5e-3), (11e-9, 11.2e-9, 0.5e-3)])
    assert lane.wake_bias_move(time, outside, request) == pytest.approx(0.5e-3 / 0.44 * 100, rel=1e-6)


def test_wake_bias_move_needs_its_window_and_a_live_line():
    time = np.linspace(0, 12e-9, 12001)
    with pytest.raises(lane.LaneError, match="window"):
        lane.wake_bias_move(time, _vbi(time, []), 10e-9)
    with pytest.raises(lane.LaneError, match="vbi ends"):
        lane.wake_bias_move(time, np.zeros(time.size), 5e-9)


# -----------------------------------------------------------------------------
# TXP's settled swing and the tail current
# -----------------------------------------------------------------------------

def _txp(bits, one=0.25, zero=0.45, delay=5 * UI + 20e-12, edge=20e-12, overshoot=0.0, points=40):
    """TXP low in ones, a linear edge centred on each bit boundary after
    `delay`, and after each edge an overshoot of `overshoot` V that decays
    with 30 ps."""
    time = np.arange(bits.size * points) * UI / points
    levels = np.where(bits == 1, one, zero)
    values = np.full(time.size, float(levels[0]))
    for k in range(1, bits.size):
        if bits[k] == bits[k - 1]:
            continue
        at = delay + k * UI
        step = levels[k] - levels[k - 1]
        values += step * np.clip((time - at) / edge + 0.5, 0, 1)
        after = time > at
        values[after] += np.sign(step) * overshoot * np.exp(-(time[after] - at) / 30e-12)
    return time, values


def test_txp_swing_known_answer():
    bits = prbs.prbs7(300)
    time, txp = _txp(bits)
    result = lane.txp_swing(time, txp, bits, {"lock_bit": 20, "bits_checked": 250})
    assert result["txp_one_v"] == pytest.approx(0.25, abs=1e-3)
    assert result["txp_zero_v"] == pytest.approx(0.45, abs=1e-3)
    assert result["txp_swing_mv"] == pytest.approx(200, abs=1)
    assert result["txp_runs"] > 10


def test_txp_swing_takes_the_last_bit_of_long_runs():
    # an overshoot lifts the first bits of a run; the last of four has settled
    bits = prbs.prbs7(300)
    time, txp = _txp(bits, overshoot=0.05)
    assert lane.txp_swing(time, txp, bits, {"lock_bit": 20, "bits_checked": 250})["txp_swing_mv"] == \
        pytest.approx(200, abs=1)

    # the swing follows the levels, not a fixed scale
    time, txp = _txp(bits, one=0.35, zero=0.45)
    assert lane.txp_swing(time, txp, bits, {"lock_bit": 20, "bits_checked": 250})["txp_swing_mv"] == \
        pytest.approx(100, abs=1)


def test_txp_swing_refuses_inverted_or_runless_records():
    bits = prbs.prbs7(300)
    time, txp = _txp(bits, one=0.45, zero=0.25)
    with pytest.raises(measure.MeasureError):
        lane.txp_swing(time, txp, bits, {"lock_bit": 20, "bits_checked": 250})
    time, txp = _txp(bits)
    runs = [k for k in range(3, 300) if len(set(bits[k - 3:k + 1])) == 1]
    start = next(k for k in range(20, 280) if not any(k <= r < k + 8 for r in runs))
    with pytest.raises(measure.MeasureError, match="no run"):
        lane.txp_swing(time, txp, bits, {"lock_bit": start, "bits_checked": 5})
    with pytest.raises(measure.MeasureError):
        lane.txp_swing(time, np.where(time > 5e-9, np.nan, txp), bits, {"lock_bit": 20, "bits_checked": 250})


def test_tail_swing_sums_the_pair_over_the_window():
    time = np.linspace(0, 10e-9, 1001)
    result = lane.tail_swing(time, [np.full(time.size, 3e-3), np.full(time.size, 5e-3)], 2e-9, 10e-9)
    assert result["tail_ma"] == pytest.approx(8.0)
    assert result["tail_swing_mv"] == pytest.approx(200.0)

    # half the window at 6 mA, half at 8 mA
    stepped = np.where(time < 6e-9, 6e-3, 8e-3)
    assert lane.tail_swing(time, [stepped], 2e-9, 10e-9)["tail_ma"] == pytest.approx(7.0, abs=0.01)


def test_tail_swing_refuses_no_or_dead_current():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(lane.LaneError):
        lane.tail_swing(time, [], 2e-9, 10e-9)
    with pytest.raises(lane.LaneError):
        lane.tail_swing(time, [np.zeros(time.size)], 2e-9, 10e-9)


def _driver(path, body):
    path.write_text(".subckt main_driver inp inn txp txn vbi vdd vss\n" + body + "\n.ends main_driver\n")
    return path


def test_pair_devices_found_by_their_drains(tmp_path):
    netlist = _driver(tmp_path / "cells.spice", "\n".join([
        "Rtp vdd txp 50", "Rtn vdd txn 50",
        "Ncp txp vb cp vss nmos_slvt l=20n nfin=64",
        "Ncn txn vb cn vss nmos_slvt l=20n nfin=64",
        "Nsp cp inp tail vss nmos_lvt l=20n nfin=64",
        "Nsn cn inn tail vss nmos_lvt l=20n nfin=64",
        "Ntail tail vbi vss vss nmos_lvt l=20n nfin=64"]))
    path, names = lane.pair_devices(netlist)
    assert path == "xslice.xdrv" and names == ["ncp", "ncn"]
    assert lane.pair_vectors((path, names)) == ["@n.xslice.xdrv.ncp[ids]", "@n.xslice.xdrv.ncn[ids]"]
    assert lane.pair_vectors(None) == []


def test_pair_devices_refuse_a_driver_without_a_pair(tmp_path):
    with pytest.raises(lane.LaneError, match="no device"):
        lane.pair_devices(_driver(tmp_path / "a.spice", "Rtp vdd txp 50\nRtn vdd txn 50"))
    other = tmp_path / "b.spice"
    other.write_text(".subckt bias iref vbn vbi vdd vss\n.ends bias\n")
    with pytest.raises(lane.LaneError, match="no main_driver"):
        lane.pair_devices(other)
    with pytest.raises(lane.LaneError, match="cannot read"):
        lane.pair_devices(tmp_path / "nowhere.spice")


def test_pair_devices_of_the_project_netlist():
    path, names = lane.pair_devices(lane.ROOT / "circuits/main_driver.sp")
    assert path == "xslice.xdrv" and names and all(name.startswith("n") for name in names)
