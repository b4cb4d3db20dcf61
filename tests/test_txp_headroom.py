# -----------------------------------------------------------------------------
# test_txp_headroom.py  TXP headroom bench cases, windows and worst pick
# -----------------------------------------------------------------------------

import numpy as np
import pytest

import txp_headroom as bench
import txp_headroom_measure as hm
from headroom_shapes import trapezoid_pulse, uneven_time


def flat_run(bits, txp=0.37):
    time = uneven_time(bench.stop_time(bits))
    flat = np.zeros_like(time)
    data = {name: flat + 0.30 for name in bench.PROBES}
    data.update({"time": time, "vdd": flat + 0.7, "txp": flat + txp, "farend": flat})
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
    case = bench.clamp_case(polarity, 21, 0.37)
    delays = case.delays[f"2{polarity}"]
    assert delays == sorted(delays)
    assert delays[bench.LEAD_PAIRS:-1] == [bench.PERIOD + phase for phase in bench.PHASES]
    assert sorted(bench.clamp_windows(case)) == [round((bench.PERIOD + phase) * 1e12, 3) for phase in bench.PHASES]


def test_sweep_stresses_the_edge_of_its_polarity():
    fall = bench.clamp_bits("f", bench.PHASES)
    rising, falling = bench.edges(fall)
    assert fall[:2] == [1, 0]
    assert len(bench.clamp_delays("f", fall, bench.PHASES)["2f"]) == len(falling)
    assert bench.clamp_bits("r", bench.PHASES) == [1 - bit for bit in fall]
    assert bench.clamp_case("f", 21, 0.37).codes == {"1r": 0, "2r": 0, "1f": 6, "2f": 15}
    assert bench.clamp_case("r", 21, 0.37).codes == {"1r": 6, "2r": 15, "1f": 0, "2f": 0}
    with pytest.raises(bench.BenchError):
        bench.clamp_bits("x", bench.PHASES)


def test_data_source_starts_at_the_first_bit(tmp_path):
    for polarity, high in (("f", True), ("r", False)):
        case = bench.clamp_case(polarity, 21, 0.37)
        text = bench.deck(tmp_path / "h", tmp_path / "c", case, tmp_path / "o")
        source = next(line for line in text.splitlines() if line.startswith("Vdp "))
        after_idle = source.split()[8]
        assert after_idle == ("{vdd}" if high else "{vdd-0.32}")


@pytest.mark.parametrize("hsum, codes", [(0, (0,)), (15, (0,)), (16, (0, 8)), (29, (0, 8)), (30, (0, 8, 15))])
def test_only_the_code_runs_that_count_are_made(hsum, codes):
    assert bench.counted_codes(hsum) == codes


@pytest.mark.parametrize("polarity, start", [("f", 0.394), ("r", 0.386)])
def test_sweep_starts_past_the_settled_state_on_the_stressed_side(polarity, start):
    assert bench.sweep_start(polarity, 0.390) == pytest.approx(start)


@pytest.mark.parametrize("polarity, start, steady", [("f", 407.6, 406.4), ("r", 331.4, 332.7)])
def test_sweep_started_on_the_stressed_side_passes(polarity, start, steady):
    bench.check_start(polarity, {"txp_mean_start_mv": start, "txp_mean_steady_mv": steady})


@pytest.mark.parametrize("polarity, start, steady", [("f", 406.4, 407.6), ("r", 332.7, 331.4),
                                                     ("f", 406.4, float("nan"))])
def test_sweep_that_settles_past_its_start_fails(polarity, start, steady):
    with pytest.raises(bench.BenchError):
        bench.check_start(polarity, {"txp_mean_start_mv": start, "txp_mean_steady_mv": steady})


@pytest.mark.parametrize("polarity, start, steady, beyond", [("f", 406.4, 407.6, 1.2), ("f", 407.6, 406.4, -1.2),
                                                             ("r", 332.7, 331.4, 1.3), ("r", 331.4, 332.7, -1.3)])
def test_distance_past_the_start_counts_towards_the_stressed_side(polarity, start, steady, beyond):
    figures = {"txp_mean_start_mv": start, "txp_mean_steady_mv": steady}
    assert bench.past_start(polarity, figures) == pytest.approx(beyond)


def source_runs(steady, ohms, follow=0.6):
    """A run function whose TXP mean moves `follow` of the way from `steady`
    to the capacitor start, with the current that a source of `steady`
    behind `ohms` then sends into the far end. It records every start."""
    starts = []

    def run(case):
        starts.append((case.name, case.cap))
        data = flat_run(case.bits)
        mean = steady + follow * (case.cap - steady)
        data["txp"] = data["txp"] * 0 + mean
        data["farend"] = data["farend"] * 0 + (steady - mean) / ohms
        return data
    return run, starts


@pytest.mark.parametrize("polarity, steady", [("f", 0.406), ("r", 0.333)])
def test_settle_runs_find_the_steady_state_of_a_stiffer_source(polarity, steady):
    run, starts = source_runs(steady, 42.0)
    found, ohms = bench.settle(polarity, 15, 0.374, 57.5, run)
    assert found == pytest.approx(steady, abs=1e-6)
    assert ohms == pytest.approx(42.0, rel=1e-6)
    # the second run starts where the first one's current through 57.5 ohm points
    first_mean = steady + 0.6 * (0.374 - steady)
    assert starts[0] == (f"settle_{polarity}", 0.374)
    assert starts[1][0] == f"settle2_{polarity}"
    assert starts[1][1] == pytest.approx(first_mean + 57.5 * (steady - first_mean) / 42.0)


def test_settle_run_that_does_not_move_fails():
    run, _ = source_runs(0.406, 42.0, follow=0.0)
    with pytest.raises(hm.HeadroomError):
        bench.settle("f", 15, 0.374, 57.5, run)


def test_settle_run_holds_the_middle_phase():
    case = bench.clamp_case("f", 12, 0.39, bench.SETTLE, "settle_f")
    middle = bench.PERIOD + bench.PHASES[len(bench.PHASES) // 2]
    assert set(case.delays["2f"]) == {middle}
    assert case.name == "settle_f" and case.cap == 0.39


def test_code_runs_count_twice_their_code():
    assert [bench.code_case(code).hsum for code in bench.CODES] == [2 * code for code in bench.CODES]


# -----------------------------------------------------------------------------
# Clamp windows and figures on synthetic runs
# -----------------------------------------------------------------------------

MIDDLE = bench.LEAD_PAIRS + len(bench.PHASES) // 2


def clamp_run(polarity, dips, floor=0.001, width=45e-12, other_width=25e-12):
    """A flat run with TXP lifted (polarity f) or the driver tail lowered (r)
    by dips[index] volts 20 ps after stressed edge index + 1, where PG2 of
    edge index lands. A dip of `floor` at the middle phase keeps the least
    inside the sweep. Each PG2 current pulse of the stressed polarity is
    `width` wide, 10 ps after its a toggle, and the other polarity's are
    `other_width` wide."""
    case = bench.clamp_case(polarity, 21, 0.37)
    data = flat_run(case.bits)
    rising, falling = bench.edges(case.bits)
    stressed = falling if polarity == "f" else rising
    for name, edge_times, pulse_width in (("2f", falling, width if polarity == "f" else other_width),
                                          ("2r", rising, width if polarity == "r" else other_width)):
        data[f"i{name}"] = 50e-6 + sum(trapezoid_pulse(data["time"], time + delay + 10e-12, pulse_width, 1.5e-3, 2e-12)
                                       for time, delay in zip(edge_times, case.delays[name]))
    for index, depth in ({MIDDLE: floor} | dips).items():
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


@pytest.mark.parametrize("polarity", ["f", "r"])
def test_window_is_centred_on_the_bit_after_the_landing_edge(polarity):
    case = bench.clamp_case(polarity, 21, 0.37)
    rising, falling = bench.edges(case.bits)
    stressed = falling if polarity == "f" else rising
    windows = bench.clamp_windows(case)
    for number, phase in enumerate(bench.PHASES):
        start, stop = windows[round((bench.PERIOD + phase) * 1e12, 3)]
        landing = stressed[bench.LEAD_PAIRS + number + 1]
        assert start == pytest.approx(landing - 31.25e-12)
        assert stop == pytest.approx(landing + 93.75e-12)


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
    assert bench.clamp_figures(data, case, 1.0)["pmos_vsd_mv"] == pytest.approx(329.0, abs=0.1)
    case, data = clamp_run("f", {bench.LEAD_PAIRS + 1: 0.08})
    assert bench.clamp_figures(data, case, 1.0)["pmos_vsd_mv"] == pytest.approx(250.0, abs=0.1)


def test_swapped_polarity_misses_the_dip():
    case, data = clamp_run("f", {MIDDLE: 0.05})
    data["tail"] = data["tail"] - trapezoid_pulse(data["time"], bench.edges(case.bits)[0][MIDDLE + 1] + 20e-12,
                                                  10e-12, 0.002, 5e-12)
    assert bench.clamp_figures(data, case, 1.0)["pmos_vsd_mv"] == pytest.approx(280.0, abs=0.1)
    swapped = bench.clamp_case("r", 21, 0.37)
    assert bench.clamp_figures(data, swapped, 1.0)["tail_vds_worst_mv"] == pytest.approx(298.0, abs=0.1)


@pytest.mark.parametrize("polarity", ["f", "r"])
@pytest.mark.parametrize("width, other_width", [(57e-12, 33e-12), (33e-12, 57e-12)])
def test_sweep_reads_the_width_of_its_own_pg2(polarity, width, other_width):
    case, data = clamp_run(polarity, {}, width=width, other_width=other_width)
    # linear 2 ps edges cross half height 1 ps outside the flat top
    assert bench.clamp_figures(data, case, 1.0)["pg2_width_ps"] == pytest.approx(1e12 * width + 2.0, abs=0.2)


def test_mean_and_steady_state_over_the_sweep():
    case, data = clamp_run("f", {}, floor=0.0)
    rising, falling = bench.edges(case.bits)
    begin, end = falling[bench.LEAD_PAIRS], falling[bench.LEAD_PAIRS + len(bench.PHASES)]
    inside = (data["time"] > begin) & (data["time"] < end)
    data["txp"] = np.where(inside, 0.40, 0.20) + trapezoid_pulse(data["time"], falling[MIDDLE + 1] + 20e-12,
                                                                 10e-12, 0.001, 5e-12)
    data["farend"] = np.where(data["time"] < begin - 50e-12, 5e-3, -100e-6)
    figures = bench.clamp_figures(data, case, 57.5)
    assert figures["txp_mean_run_mv"] == pytest.approx(400.0, abs=0.5)
    assert figures["txp_mean_start_mv"] == pytest.approx(370.0)
    assert figures["farend_mean_ua"] == pytest.approx(-100.0, abs=1.0)
    # 100 uA flowing back into TXP holds it 5.75 mV over its steady state
    assert figures["txp_mean_steady_mv"] == pytest.approx(400.0 - 5.75, abs=0.2)


# -----------------------------------------------------------------------------
# Code runs on a synthetic waveform
# -----------------------------------------------------------------------------

def code_run(fall_amps, rise_amps, fall_width=30e-12, rise_width=30e-12):
    bits = bench.CODE_BITS
    rising, falling = bench.edges(bits)
    data = flat_run(bits)
    time = data["time"]
    rise, fall = rising[0], falling[0]

    # TXP crosses its 0.37 V mean 8 ps after the rising edge and 10 ps after the falling one
    txp_levels = [(0.0, 0.37), (rise - 100e-12, 0.47), (rise, 0.47), (rise + 20e-12, 0.22), (fall, 0.22),
                  (fall + 20e-12, 0.52), (fall + 60e-12, 0.57), (fall + 70e-12, 0.57), (fall + 90e-12, 0.47), (time[-1], 0.47)]
    data["txp"] = np.interp(time, [moment for moment, _ in txp_levels], [level for _, level in txp_levels])
    data["tail"] = 0.25 - trapezoid_pulse(time, rise + 5e-12, 30e-12, 0.08, 10e-12)
    data.update({"dac1r": time * 0 + 0.30, "dac2r": time * 0 + 0.31, "dac1f": time * 0 + 0.29,
                 "dac2f": time * 0 + 0.32, "in1f": time * 0 + 0.45, "in2f": time * 0 + 0.46})
    data["i1f"] = 60e-6 + trapezoid_pulse(time, fall + 10e-12, fall_width, fall_amps, 1e-12)
    data["i2f"] = 60e-6 + trapezoid_pulse(time, fall + 100e-12, fall_width, fall_amps / 2, 1e-12)
    data["i1r"] = trapezoid_pulse(time, rise + 10e-12, rise_width, rise_amps, 1e-12)
    data["i2r"] = trapezoid_pulse(time, rise + 100e-12, rise_width, rise_amps / 2, 1e-12)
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
    assert figures["pg1_fall_start_ps"] == pytest.approx(9.5 - 10.0, abs=0.3)
    assert figures["pg1_rise_start_ps"] == pytest.approx(9.5 - 8.0, abs=0.3)


def test_code_figures_follow_swapped_pulse_heights():
    figures = bench.code_figures(code_run(1.0e-3, 2.5e-3), 8)
    assert figures["charge_fc"] == pytest.approx(31.0, rel=1e-2)
    assert figures["charge_rise_fc"] == pytest.approx(77.5, rel=1e-2)


@pytest.mark.parametrize("fall_width, rise_width", [(52e-12, 41e-12), (41e-12, 52e-12)])
def test_code_figures_give_each_pulse_its_own_width(fall_width, rise_width):
    figures = bench.code_figures(code_run(2.5e-3, 1.0e-3, fall_width, rise_width), 15)
    assert figures["pg1_fall_width_ps"] == pytest.approx(1e12 * fall_width + 1.0, abs=0.2)
    assert figures["pg2_fall_width_ps"] == pytest.approx(1e12 * fall_width + 1.0, abs=0.2)
    assert figures["pg1_rise_width_ps"] == pytest.approx(1e12 * rise_width + 1.0, abs=0.2)
    assert figures["pg2_rise_width_ps"] == pytest.approx(1e12 * rise_width + 1.0, abs=0.2)


def test_code_zero_gives_no_width():
    assert not any("width" in name for name in bench.code_figures(code_run(0.0, 0.0), 0))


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
    case = bench.clamp_case("f", 21, 0.412)
    text = bench.deck(tmp_path / "header.spice", tmp_path / "cells.spice", case, tmp_path / "out.txt")
    assert ".ic v(xfar.line)=0.412" in text and "v(txp)=" not in text
    assert "Vfar txp txpf 0" in text and "Xfar txpf pmw rxp rxn 0 farend" in text
    assert bench.PROBES["farend"] == "i(vfar)"
    assert "Rc2f3 c2f3 vdd 1000" in text and "Rc2f0 c2f0 vdd 1000" in text
    assert "Rc1f1 c1f1 vdd 1000" in text and "Rc1f0 c1f0 0 1000" in text
    assert "Rc1r3 c1r3 0 1000" in text
    code_deck = bench.deck(tmp_path / "h", tmp_path / "c", bench.code_case(8), tmp_path / "o")
    assert not any(line.startswith(".ic") for line in code_deck.splitlines())


def test_every_pulse_is_as_wide_as_tap_b_3(tmp_path):
    text = bench.deck(tmp_path / "h", tmp_path / "c", bench.clamp_case("f", 21, 0.37), tmp_path / "o")
    lines = text.splitlines()
    assert bench.TAP_B == 3
    assert "Rtap1 tap1 vdd 1000" in lines and "Rtap0 tap0 vdd 1000" in lines
    for name in bench.GENERATORS:
        assert f"Xb{name} a{name}p a{name}n b{name}p b{name}n tap1 tap0 pd vbn vdd 0 delayer" in lines
        assert not any(line.startswith(f"Vb{name}") for line in lines)
        assert any(line.startswith(f"Xpg{name} a{name}p a{name}n b{name}p b{name}n ") for line in lines)


def test_pulse_starts_follow_their_edges():
    assert bench.pulse_toggles([1e-9, 2e-9], [10e-12, 135e-12]) == pytest.approx([1.01e-9, 2.135e-9])


def test_pulse_delays_must_match_the_edges():
    with pytest.raises(bench.BenchError):
        bench.pulse_toggles([1e-9, 2e-9], [0.0])


def test_sweep_with_too_few_edges_fails():
    bits = [1, 0] * (bench.LEAD_PAIRS + len(bench.PHASES) - 1)
    with pytest.raises(bench.BenchError):
        bench.clamp_delays("f", bits, bench.PHASES)


# -----------------------------------------------------------------------------
# Simulator failures
# -----------------------------------------------------------------------------

def fake_ngspice(monkeypatch, text, code=0):
    class Done:
        returncode = code

    def run(command, cwd, stdout, stderr):
        stdout.write(text)
        return Done()

    monkeypatch.setattr(bench.subprocess, "run", run)


@pytest.mark.parametrize("text, code, failure", [
    ("Error: The operating point could not be simulated successfully.\n", 1, bench.OperatingPointError),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-09\n", 1, bench.BenchError),
    ("run simulation(s) aborted\n", 0, bench.BenchError),
    ("No. of Data Rows : 1402\n", 1, bench.BenchError)])
def test_simulator_failures_are_told_apart(monkeypatch, tmp_path, text, code, failure):
    fake_ngspice(monkeypatch, text, code)
    with pytest.raises(failure) as caught:
        bench.simulate(tmp_path, "run", "deck\n")
    if failure is bench.BenchError:
        assert not isinstance(caught.value, bench.OperatingPointError)


def test_clean_simulator_log_passes(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, "No. of Data Rows : 1402\n")
    bench.simulate(tmp_path, "run", "deck\n")


def test_failed_operating_point_is_run_once_more_with_gmin_stepping(monkeypatch, tmp_path):
    decks = []

    def simulate(folder, name, text):
        decks.append(text)
        if len(decks) == 1:
            raise bench.OperatingPointError("no operating point")

    monkeypatch.setattr(bench, "simulate", simulate)
    monkeypatch.setattr(bench.measure, "read_wrdata", lambda *args, **kwargs: {"time": [0.0, 1.0]})
    retries = []
    bench.run_case(tmp_path, tmp_path, tmp_path, bench.code_case(8), retries)
    assert retries == ["code8"]
    assert "gminsteps=0" in decks[0] and "gminsteps" not in decks[1]


def test_second_operating_point_failure_stops_the_bench(monkeypatch, tmp_path):
    def simulate(folder, name, text):
        raise bench.OperatingPointError("no operating point")

    monkeypatch.setattr(bench, "simulate", simulate)
    with pytest.raises(bench.BenchError):
        bench.run_case(tmp_path, tmp_path, tmp_path, bench.code_case(8), [])


@pytest.mark.parametrize("missing", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_RSCALE"])
def test_bench_outside_signoff_fails(monkeypatch, tmp_path, missing):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.setenv("SIGNOFF_RSCALE", "1.15")
    monkeypatch.delenv(missing)
    with pytest.raises(SystemExit) as stopped:
        bench.main()
    assert missing in str(stopped.value)


def test_garbled_resistor_scale_fails(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.setenv("SIGNOFF_RSCALE", "1,15")
    with pytest.raises(SystemExit) as stopped:
        bench.main()
    assert "SIGNOFF_RSCALE" in str(stopped.value)


def test_failed_simulation_ends_the_bench_with_an_error(monkeypatch, tmp_path, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.setenv("SIGNOFF_RSCALE", "1.0")
    fake_ngspice(monkeypatch, "doAnalyses: TRAN:  Timestep too small\n", 1)
    with pytest.raises(SystemExit) as stopped:
        bench.main()
    assert stopped.value.code not in (0, None)
    assert "min_mv" not in capsys.readouterr().out


def report_inputs(hsum):
    results = {f"code{code}": {"pmos_vsd_mv": 150.0 - code, "tail_vds_mv": 140.0 - code} for code in bench.CODES}
    results["hsum_fall"] = {"pmos_vsd_mv": 101.5, "tail_vds_mv": 142.0}
    results["hsum_rise"] = {"pmos_vsd_mv": 163.0, "tail_vds_mv": 128.5, "sink_share_pct": 98.25}
    runs = {name: (2 * int(name[4:]) if name.startswith("code") else hsum, figures)
            for name, figures in results.items()}
    return results, runs


def test_report_gives_the_rows_their_figures_at_the_clamp(capsys):
    results, runs = report_inputs(bench.HSUM_MAX)
    bench.report(results, runs, bench.HSUM_MAX, 0.372, [])
    lines = capsys.readouterr().out.splitlines()
    assert "pmos_vsd_min_mv = 101.5" in lines
    assert "tail_vds_min_mv = 128.5" in lines
    assert "main_sink_share_pct = 98.25" in lines
    assert f"hsum_max = {bench.HSUM_MAX}" in lines
    assert "code15_counted = 0" in lines and "code0_counted = 1" in lines


def test_report_at_another_sum_leaves_the_rows_unread(capsys):
    other = bench.HSUM_MAX + 1
    results, runs = report_inputs(other)
    bench.report(results, runs, other, 0.372, ["code8"])
    text = capsys.readouterr().out
    assert "pmos_vsd_min_mv" not in text and "tail_vds_min_mv" not in text
    assert "main_sink_share_pct" not in text
    assert f"pmos_vsd_min_hsum{other}_mv = 101.5" in text
    assert f"main_sink_share_hsum{other}_pct = 98.25" in text
    assert "op_retries = 1" in text


# -----------------------------------------------------------------------------
# failed runs
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("report, kind", [
    ("Error: The operating point could not be simulated successfully.", "op"),
    ("doAnalyses: TRAN:  Timestep too small; time = 1.00316e-14, timestep = 1.44724e-24: trouble", "op"),
    ("doAnalyses: TRAN:  Timestep too small; time = 2.5e-10, timestep = 1e-22: trouble", "bench"),
    ("Error: unknown subckt: xfar", "bench"),
])
def test_failure_kind_retries_only_a_lost_start(report, kind):
    found = bench.failure_kind(report)
    assert (found is bench.OperatingPointError) == (kind == "op")
    assert issubclass(found, bench.BenchError)


# -----------------------------------------------------------------------------
# Main sink
# -----------------------------------------------------------------------------

def sink_run(low_at, other_at, sink_low, sink_rest=8.1e-3):
    """Rising clamp run whose TXP dips to 0.20 V at `low_at`, where the sink
    reads `sink_low`, and to 0.25 V at `other_at`."""
    case = bench.clamp_case("r", bench.HSUM_MAX, 0.34)
    data = flat_run(case.bits, txp=0.34)
    time = data["time"]
    data["txp"] = (0.34 - trapezoid_pulse(time, low_at, 2e-12, 0.14, 10e-12)
                   - trapezoid_pulse(time, other_at, 2e-12, 0.09, 10e-12))
    data["sink"] = sink_rest - trapezoid_pulse(time, low_at, 2e-12, sink_rest - sink_low, 10e-12)
    return data, case


def first_counted(case):
    return min(start for start, _ in bench.clamp_windows(case).values())


@pytest.mark.parametrize("low, other", [(100e-12, 400e-12), (400e-12, 100e-12)])
def test_sink_is_read_at_txp_lowest_point(low, other):
    start = first_counted(bench.clamp_case("r", bench.HSUM_MAX, 0.34))
    data, case = sink_run(start + low, start + other, 7.9e-3)
    figures = bench.sink_figures(data, case, 8.0e-3)
    assert figures["main_sink_low_ma"] == pytest.approx(7.9, abs=1e-6)
    assert figures["sink_share_pct"] == pytest.approx(98.75, abs=1e-6)
    assert figures["main_sink_txp_low_mv"] == pytest.approx(200.0, abs=1e-6)
    assert figures["main_sink_low_ps"] == pytest.approx(1e12 * (start + low), abs=2.0)


def test_sink_ahead_of_the_counted_edges_is_not_read():
    start = first_counted(bench.clamp_case("r", bench.HSUM_MAX, 0.34))
    data, case = sink_run(start - 100e-12, start + 300e-12, 6.0e-3)
    figures = bench.sink_figures(data, case, 8.0e-3)
    assert figures["main_sink_txp_low_mv"] == pytest.approx(250.0, abs=1e-6)
    assert figures["sink_share_pct"] == pytest.approx(101.25, abs=1e-6)


def test_sink_deck_holds_txp_at_the_mean_with_d_at_one(tmp_path):
    text = bench.sink_deck(tmp_path / "h", tmp_path / "c", 0.3312)
    lines = text.splitlines()
    assert "Vtxp txp 0 0.3312" in lines
    assert "Vdp dp_src 0 {vdd}" in lines and "Vdn dn_src 0 {vdd-0.32}" in lines
    assert "Xdrv xp xn txp txn vbi vdd 0 main_driver" in lines
    assert f"print {bench.SINK}" in lines and bench.PROBES["sink"] == bench.SINK


def test_sink_at_mean_reads_the_printed_current(monkeypatch, tmp_path):
    def simulate(folder, name, text):
        (folder / f"{name}.log").write_text(f"Doing analysis\n{bench.SINK} = 8.125e-03\n")

    monkeypatch.setattr(bench, "simulate", simulate)
    assert bench.sink_at_mean(tmp_path, tmp_path, tmp_path, 0.33) == pytest.approx(8.125e-3)


@pytest.mark.parametrize("log", ["Doing analysis\n", f"{bench.SINK} = nan\n", f"{bench.SINK} = 8e-3\n{bench.SINK} = 8e-3\n"])
def test_sink_at_mean_without_one_clean_value_fails(monkeypatch, tmp_path, log):
    def simulate(folder, name, text):
        (folder / f"{name}.log").write_text(log)

    monkeypatch.setattr(bench, "simulate", simulate)
    with pytest.raises(hm.HeadroomError):
        bench.sink_at_mean(tmp_path, tmp_path, tmp_path, 0.33)
