# -----------------------------------------------------------------------------
# test_txp_headroom.py  TXP headroom bench cases, windows and worst pick
# -----------------------------------------------------------------------------

import numpy as np
import pytest

import txp_headroom as bench
import txp_headroom_measure as hm
from headroom_shapes import trapezoid_pulse, uneven_time


def flat_run(bits, tail=0, txp=0.37):
    time = uneven_time(bench.stop_time(bits, tail))
    flat = np.zeros_like(time)
    data = {name: flat + 0.30 for name in bench.PROBES}
    data.update({"time": time, "vdd": flat + 0.7, "txp": flat + txp, "couple": flat})
    return data


# -----------------------------------------------------------------------------
# Worst pick over runs
# -----------------------------------------------------------------------------

def runs_with(mirror, tail, sums):
    return {name: (sums[name], {"pmos_vsd_mv": mirror[name], "tail_vds_mv": tail[name]}) for name in mirror}


@pytest.mark.parametrize("order", [("code0", "code8", "hsum_fall", "hsum_rise"),
                                   ("hsum_rise", "hsum_fall", "code8", "code0")])
def test_pick_finds_each_run_as_the_worst(order):
    sums = {"code0": 0, "code8": 16, "hsum_fall": 21, "hsum_rise": 21}
    for low in order:
        mirror = {name: 150.0 + 10 * index for index, name in enumerate(order)}
        tail = {name: 160.0 - 10 * index for index, name in enumerate(order)}
        mirror[low] = 90.0
        tail[low] = 80.0
        (mirror_run, mirror_value), (tail_run, tail_value) = bench.pick(runs_with(mirror, tail, sums), 21)
        assert (mirror_run, mirror_value) == (low, 90.0)
        assert (tail_run, tail_value) == (low, 80.0)


def test_pick_takes_mirror_and_tail_from_their_own_runs():
    sums = {"hsum_fall": 21, "hsum_rise": 21}
    runs = runs_with({"hsum_fall": 95.0, "hsum_rise": 130.0}, {"hsum_fall": 140.0, "hsum_rise": 105.0}, sums)
    assert bench.pick(runs, 21) == (("hsum_fall", 95.0), ("hsum_rise", 105.0))
    runs = runs_with({"hsum_fall": 130.0, "hsum_rise": 95.0}, {"hsum_fall": 105.0, "hsum_rise": 140.0}, sums)
    assert bench.pick(runs, 21) == (("hsum_rise", 95.0), ("hsum_fall", 105.0))


def test_pick_leaves_out_sums_over_the_clamp():
    sums = {"code8": 16, "code15": 30, "hsum_fall": 21}
    runs = runs_with({"code8": 140.0, "code15": 60.0, "hsum_fall": 120.0},
                     {"code8": 150.0, "code15": 70.0, "hsum_fall": 125.0}, sums)
    assert bench.pick(runs, 21) == (("hsum_fall", 120.0), ("hsum_fall", 125.0))
    assert bench.pick(runs, 30) == (("code15", 60.0), ("code15", 70.0))


def test_pick_with_nothing_counted_fails():
    runs = runs_with({"code15": 60.0}, {"code15": 70.0}, {"code15": 30})
    with pytest.raises(hm.HeadroomError):
        bench.pick(runs, 21)


# -----------------------------------------------------------------------------
# Clamp cases
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("hsum, codes", [(30, (15, 15)), (21, (6, 15)), (15, (0, 15)), (9, (0, 9)), (0, (0, 0))])
def test_split_puts_the_larger_code_on_pg2(hsum, codes):
    assert bench.split(hsum) == codes


@pytest.mark.parametrize("hsum", [-1, 31])
def test_split_outside_the_codes_fails(hsum):
    with pytest.raises(bench.BenchError):
        bench.split(hsum)


@pytest.mark.parametrize("polarity", ["f", "r"])
def test_sweep_steps_pg2_once_per_phase_in_rising_order(polarity):
    bits = bench.clamp_bits(polarity)
    delays = bench.clamp_delays(polarity, bits)[f"2{polarity}"]
    assert delays == sorted(delays)
    counted = delays[bench.LEAD_PAIRS:-1]
    assert counted == [bench.PERIOD + phase for phase in bench.PHASES]
    windows = bench.clamp_windows(polarity, bits)
    assert sorted(windows) == [round((bench.PERIOD + phase) * 1e12, 3) for phase in bench.PHASES]


def test_sweep_stresses_the_edge_of_its_polarity():
    fall = bench.clamp_bits("f")
    rising, falling = bench.edges(fall)
    assert fall[:2] == [1, 0]
    assert len(bench.clamp_delays("f", fall)["2f"]) == len(falling)
    assert bench.clamp_bits("r") == [1 - bit for bit in fall]
    with pytest.raises(bench.BenchError):
        bench.clamp_bits("x")


def test_data_source_starts_at_the_first_bit(tmp_path):
    for polarity, high in (("f", True), ("r", False)):
        bits = bench.clamp_bits(polarity)
        case = bench.Case("x", bits, {name: 0 for name in bench.GENERATORS},
                          bench.clamp_delays(polarity, bits), 21, polarity=polarity)
        text = bench.deck(tmp_path / "h", tmp_path / "c", case, tmp_path / "o")
        source = next(line for line in text.splitlines() if line.startswith("Vdp "))
        after_idle = source.split()[8]
        assert after_idle == ("{vdd}" if high else "{vdd-0.32}")


def linear_charges(per_code):
    return {name: {code: per_code * code for code in bench.CODES} for name in bench.GENERATORS}


def test_clamp_case_starts_the_capacitor_at_the_net_charge_shift():
    # 21 codes of 5 fC sourced every 125 ps through 57.5 ohm is +48.3 mV
    case = bench.clamp_case("f", 21, linear_charges(5e-15), 0.37, 1.15)
    assert case.codes == {"1r": 0, "2r": 0, "1f": 6, "2f": 15}
    assert case.cap == pytest.approx(0.37 + 0.0483, abs=1e-6)
    case = bench.clamp_case("r", 21, linear_charges(5e-15), 0.37, 1.15)
    assert case.codes == {"1r": 6, "2r": 15, "1f": 0, "2f": 0}
    assert case.cap == pytest.approx(0.37 - 0.0483, abs=1e-6)


def test_clamp_case_counts_the_quiet_polarity_offset():
    charges = linear_charges(5e-15)
    for name in ("1r", "2r"):
        charges[name] = {0: -4e-15, 8: 36e-15, 15: 71e-15}
    case = bench.clamp_case("f", 21, charges, 0.37, 1.0)
    # both quiet rising pulses return -4 fC each: -8 fC more sourced
    assert case.cap == pytest.approx(0.37 + 50 * (105e-15 + 8e-15) / 125e-12, abs=1e-6)


def test_code_runs_count_twice_their_code():
    assert [bench.code_case(code).hsum for code in bench.CODES] == [2 * code for code in bench.CODES]


# -----------------------------------------------------------------------------
# Clamp windows and figures on synthetic runs
# -----------------------------------------------------------------------------

MIDDLE = bench.LEAD_PAIRS + len(bench.PHASES) // 2


def clamp_run(polarity, dips, floor=0.001):
    """A flat run with TXP lifted (polarity f) or the driver tail lowered (r)
    by dips[index] volts 20 ps after stressed edge index + 1, where PG2 of
    edge index lands. A dip of `floor` at the middle phase keeps the least
    inside the sweep."""
    bits = bench.clamp_bits(polarity)
    case = bench.Case("hsum", bits, {name: 0 for name in bench.GENERATORS},
                      bench.clamp_delays(polarity, bits), 21, cap=0.37, polarity=polarity)
    data = flat_run(bits, 1)
    dips = {MIDDLE: floor} | dips
    rising, falling = bench.edges(bits)
    stressed = falling if polarity == "f" else rising
    for index, depth in dips.items():
        bump = trapezoid_pulse(data["time"], stressed[index + 1] + 20e-12, 10e-12, depth, 5e-12)
        if polarity == "f":
            data["txp"] = data["txp"] + bump
        else:
            data["tail"] = data["tail"] - bump
    return case, data


@pytest.mark.parametrize("polarity, kind", [("f", "pmos_vsd"), ("r", "tail_vds")])
def test_each_phase_reads_its_own_window(polarity, kind):
    for number, phase in enumerate(bench.PHASES[1:-1], start=1):
        case, data = clamp_run(polarity, {bench.LEAD_PAIRS + number: 0.05})
        figures = bench.clamp_figures(data, case, 1.0)
        delay = round((bench.PERIOD + phase) * 1e12, 3)
        assert figures[f"{kind}_worst_pg2_ps"] == pytest.approx(delay)
        assert figures[f"{kind}_worst_mv"] == pytest.approx(figures[f"{kind}_mv"])
        others = [value for name, value in figures.items()
                  if name.startswith(f"{kind}_pg2_") and name != f"{kind}_pg2_{delay:g}ps_mv"]
        assert max(others) - figures[f"{kind}_pg2_{delay:g}ps_mv"] == pytest.approx(50.0, abs=0.1)


@pytest.mark.parametrize("number", [0, len(bench.PHASES) - 1])
@pytest.mark.parametrize("polarity", ["f", "r"])
def test_least_at_the_sweep_end_fails(polarity, number):
    case, data = clamp_run(polarity, {bench.LEAD_PAIRS + number: 0.05})
    with pytest.raises(bench.BenchError):
        bench.clamp_figures(data, case, 1.0)


def test_worst_phase_in_either_order():
    first_index, second_index = bench.LEAD_PAIRS + 1, bench.LEAD_PAIRS + 3
    case, data = clamp_run("f", {first_index: 0.02, second_index: 0.04})
    first = bench.clamp_figures(data, case, 1.0)
    case, data = clamp_run("f", {first_index: 0.04, second_index: 0.02})
    second = bench.clamp_figures(data, case, 1.0)
    assert first["pmos_vsd_worst_mv"] == pytest.approx(330.0 - 40.0, abs=0.1)
    assert second["pmos_vsd_worst_mv"] == pytest.approx(330.0 - 40.0, abs=0.1)
    assert first["pmos_vsd_worst_pg2_ps"] == pytest.approx(1e12 * (bench.PERIOD + bench.PHASES[3]))
    assert second["pmos_vsd_worst_pg2_ps"] == pytest.approx(1e12 * (bench.PERIOD + bench.PHASES[1]))


def test_lead_pairs_are_not_counted():
    case, data = clamp_run("f", {0: 0.08, 1: 0.08})
    figures = bench.clamp_figures(data, case, 1.0)
    assert figures["pmos_vsd_mv"] == pytest.approx(329.0, abs=0.1)
    case, data = clamp_run("f", {bench.LEAD_PAIRS + 1: 0.08})
    assert bench.clamp_figures(data, case, 1.0)["pmos_vsd_mv"] == pytest.approx(250.0, abs=0.1)


def test_swapped_polarity_misses_the_dip():
    case, data = clamp_run("f", {MIDDLE: 0.05})
    data["tail"] = data["tail"] - trapezoid_pulse(data["time"], bench.edges(case.bits)[0][MIDDLE + 1] + 20e-12,
                                                  10e-12, 0.002, 5e-12)
    assert bench.clamp_figures(data, case, 1.0)["pmos_vsd_mv"] == pytest.approx(280.0, abs=0.1)
    case.polarity = "r"
    case.bits = bench.clamp_bits("r")
    swapped = bench.clamp_figures(data, case, 1.0)
    assert swapped["tail_vds_worst_mv"] == pytest.approx(298.0, abs=0.1)


def test_mean_and_steady_state_over_the_sweep():
    case, data = clamp_run("f", {}, floor=0.0)
    rising, falling = bench.edges(case.bits)
    begin, end = falling[bench.LEAD_PAIRS], falling[-1]
    inside = (data["time"] > begin) & (data["time"] < end)
    data["txp"] = np.where(inside, 0.40, 0.20) + trapezoid_pulse(data["time"], falling[MIDDLE + 1] + 20e-12,
                                                                 10e-12, 0.001, 5e-12)
    data["couple"] = np.where(data["time"] < begin - 50e-12, 5e-3, -100e-6)
    figures = bench.clamp_figures(data, case, 1.15)
    assert figures["txp_mean_run_mv"] == pytest.approx(400.0, abs=0.5)
    assert figures["txp_mean_start_mv"] == pytest.approx(370.0)
    assert figures["couple_mean_ua"] == pytest.approx(-100.0, abs=1.0)
    # 100 uA flowing back into TXP holds it 5.75 mV over its steady state
    assert figures["txp_mean_steady_mv"] == pytest.approx(400.0 - 5.75, abs=0.2)


@pytest.mark.parametrize("polarity, run, steady, counted", [
    ("f", 415.0, 407.0, True), ("f", 407.0, 415.0, False),
    ("r", 340.0, 350.0, True), ("r", 350.0, 340.0, False)])
def test_stressed_side_of_the_steady_state(polarity, run, steady, counted):
    figures = {"txp_mean_run_mv": run, "txp_mean_steady_mv": steady}
    assert bench.stressed_side(polarity, figures) is counted


# -----------------------------------------------------------------------------
# Code runs on a synthetic waveform
# -----------------------------------------------------------------------------

def code_run(fall_amps, rise_amps):
    bits = bench.CODE_BITS
    rising, falling = bench.edges(bits)
    data = flat_run(bits)
    time = data["time"]
    fall, rise = falling[0], rising[-1]

    # TXP crosses its 0.37 V mean 6.67 ps after the falling edge and 8 ps after the rising one
    txp_levels = [(0.0, 0.37), (rising[0], 0.37), (rising[0] + 20e-12, 0.27), (fall, 0.27),
                  (fall + 20e-12, 0.57), (fall + 70e-12, 0.57), (fall + 90e-12, 0.37),
                  (falling[-1], 0.37), (falling[-1] + 20e-12, 0.47), (rise, 0.47),
                  (rise + 20e-12, 0.22), (rise + 70e-12, 0.22), (rise + 90e-12, 0.37), (time[-1], 0.37)]
    data["txp"] = np.interp(time, [moment for moment, _ in txp_levels], [level for _, level in txp_levels])
    data["tail"] = 0.25 - trapezoid_pulse(time, rise + 5e-12, 30e-12, 0.08, 10e-12)
    data.update({"dac1r": time * 0 + 0.30, "dac2r": time * 0 + 0.31, "dac1f": time * 0 + 0.29,
                 "dac2f": time * 0 + 0.32, "in1f": time * 0 + 0.45, "in2f": time * 0 + 0.46})
    data["i1f"] = 60e-6 + trapezoid_pulse(time, fall + 10e-12, 30e-12, fall_amps, 1e-12)
    data["i2f"] = 60e-6 + trapezoid_pulse(time, fall + 100e-12, 30e-12, fall_amps / 2, 1e-12)
    data["i1r"] = trapezoid_pulse(time, rise + 10e-12, 30e-12, rise_amps, 1e-12)
    data["i2r"] = trapezoid_pulse(time, rise + 100e-12, 30e-12, rise_amps / 2, 1e-12)
    return data


def test_code_figures_take_each_pulse_from_its_own_edge():
    figures = bench.code_figures(code_run(2.5e-3, 1.0e-3), 15)
    assert figures["charge_fc"] == pytest.approx(77.5, rel=1e-2)
    assert figures["charge_rise_fc"] == pytest.approx(31.0, rel=1e-2)
    assert figures["charge_pg2_fc"] == pytest.approx(38.75, rel=1e-2)
    assert figures["charge_pg2_rise_fc"] == pytest.approx(15.5, rel=1e-2)
    assert figures["pmos_vsd_mv"] == pytest.approx(130.0, abs=0.1)
    assert figures["txp_low_mv"] == pytest.approx(220.0, abs=0.1)
    assert figures["tail_vds_mv"] == pytest.approx(170.0, abs=0.1)
    assert figures["tail_vds_dac_mv"] == pytest.approx(290.0, abs=0.1)
    assert figures["pg1_fall_start_ps"] == pytest.approx(9.5 - 6.667, abs=0.3)
    assert figures["pg1_rise_start_ps"] == pytest.approx(9.5 - 8.0, abs=0.3)


def test_code_figures_follow_swapped_pulse_heights():
    figures = bench.code_figures(code_run(1.0e-3, 2.5e-3), 8)
    assert figures["charge_fc"] == pytest.approx(31.0, rel=1e-2)
    assert figures["charge_rise_fc"] == pytest.approx(77.5, rel=1e-2)


# -----------------------------------------------------------------------------
# Settings and deck
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("text", ["21.5", "twenty", "", "31", "-2"])
def test_garbled_sum_setting_fails(monkeypatch, text):
    monkeypatch.setenv("HEADROOM_HSUM", text)
    with pytest.raises(bench.BenchError):
        bench.hsum_setting()


def test_sum_setting_defaults_to_the_clamp(monkeypatch):
    monkeypatch.delenv("HEADROOM_HSUM", raising=False)
    assert bench.hsum_setting() == bench.HSUM_MAX


def test_deck_holds_the_capacitor_start_and_each_code(tmp_path):
    case = bench.clamp_case("f", 21, linear_charges(5e-15), 0.37, 1.0)
    assert case.polarity == "f"
    text = bench.deck(tmp_path / "header.spice", tmp_path / "cells.spice", case, tmp_path / "out.txt")
    assert ".ic v(txp)=0.412 v(xfar.line)=0.412" in text
    assert "Rc2f3 c2f3 vdd 1000" in text and "Rc2f0 c2f0 vdd 1000" in text
    assert "Rc1f1 c1f1 vdd 1000" in text and "Rc1f0 c1f0 0 1000" in text
    assert "Rc1r3 c1r3 0 1000" in text
    assert ".ic" not in bench.deck(tmp_path / "h", tmp_path / "c", bench.code_case(8), tmp_path / "o")


def test_pulse_delays_must_match_the_edges():
    with pytest.raises(bench.BenchError):
        bench.pulse_toggles([1e-9, 2e-9], [0.0])
