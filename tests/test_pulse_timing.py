# -----------------------------------------------------------------------------
# test_pulse_timing.py  Pulse timing bench figures on synthetic slots
# -----------------------------------------------------------------------------

import numpy as np
import pytest

import pulse_timing as pt
import pulse_timing_measure as tm


def ramp(time, centre, duration):
    return np.clip((time - centre) / duration + 0.5, 0.0, 1.0)


def trapezoid(time, start, width, height, edge=6e-12):
    return height * np.minimum(ramp(time, start, edge), 1 - ramp(time, start + width, edge))


def slot_data(tag, edges, rise_pulse, fall_pulse, main_shift=(40e-12, 40e-12)):
    """D crossing at each edge, a main current step main_shift (rising,
    falling) later, a sinking pulse (start, width) after the rising edge and a
    sourced one after the falling edge, both measured from D."""
    time = np.arange(0.0, edges[-1] + pt.PG1_WINDOW + 60e-12, 0.5e-12)
    d = ramp(time, edges[0], 15e-12) - ramp(time, edges[1], 15e-12)
    main = 8e-3 - 8e-3 * (ramp(time, edges[0] + main_shift[0], 10e-12) - ramp(time, edges[1] + main_shift[1], 10e-12))
    rise = trapezoid(time, edges[0] + rise_pulse[0], rise_pulse[1], 1.2e-3)
    fall = 50e-6 + trapezoid(time, edges[1] + fall_pulse[0], fall_pulse[1], 1.2e-3)
    return {
        "time": time,
        f"dp_{tag}": 0.54 + 0.16 * (2 * d - 1),
        f"dn_{tag}": 0.54 - 0.16 * (2 * d - 1),
        f"main_{tag}": main,
        f"p1r_{tag}": rise,
        f"p1f_{tag}": fall,
    }


def test_delays_and_widths_of_a_known_slot():
    edges = pt.edge_times(2, pt.PG1_WINDOW)
    data = slot_data("a1b2", edges, (52e-12, 31e-12), (58e-12, 24e-12))
    slot = pt.Slot("a1b2", pg1=(1, 2))
    rising, falling = pt.slot_pulses(data, slot, edges, pt.PG1_WINDOW)
    assert rising["pg1r"][0] == pytest.approx(52e-12, abs=0.1e-12)
    assert rising["pg1r"][1] == pytest.approx(31e-12, abs=0.1e-12)
    assert falling["pg1f"][0] == pytest.approx(58e-12, abs=0.1e-12)
    assert falling["pg1f"][1] == pytest.approx(24e-12, abs=0.1e-12)
    main = pt.main_delays(data, "a1b2", edges, pt.PG1_WINDOW)
    assert main == pytest.approx([40e-12, 40e-12], abs=0.1e-12)


def test_pulse_after_the_wrong_edge_reads_absent():
    edges = pt.edge_times(2, pt.PG1_WINDOW)
    # the sinking pulse sits after the falling edge, where only sourced pulses belong
    data = slot_data("a0b0", edges, (52e-12 + pt.PG1_WINDOW, 31e-12), (58e-12, 24e-12))
    slot = pt.Slot("a0b0", pg1=(0, 0))
    rising, _ = pt.slot_pulses(data, slot, edges, pt.PG1_WINDOW)
    assert rising["pg1r"][0] is None


def test_inverted_data_fails():
    edges = pt.edge_times(2, pt.PG1_WINDOW)
    data = slot_data("a0b0", edges, (52e-12, 31e-12), (58e-12, 24e-12))
    data["dp_a0b0"], data["dn_a0b0"] = data["dn_a0b0"], data["dp_a0b0"]
    with pytest.raises(tm.TimingError):
        pt.slot_pulses(data, pt.Slot("a0b0", pg1=(0, 0)), edges, pt.PG1_WINDOW)


def test_missing_probe_fails():
    edges = pt.edge_times(2, pt.PG1_WINDOW)
    data = slot_data("a0b0", edges, (52e-12, 31e-12), (58e-12, 24e-12))
    del data["p1f_a0b0"]
    with pytest.raises(KeyError):
        pt.slot_pulses(data, pt.Slot("a0b0", pg1=(0, 0)), edges, pt.PG1_WINDOW)


def test_pg2_step_grows_with_offset_and_tap():
    steps = pt.plan([(0, 0, 0), (7, 0, 0), (7, 3, 0)], pt.pg2_end, pt.pg2_fall, pt.PG2_SETTLE)
    lengths = [step.end["f"] - step.rise for step in steps]
    assert lengths[2] > lengths[1] > lengths[0]


def test_deck_sets_codes_in_port_order(tmp_path):
    slot = pt.Slot("o6a1b2", pg2=(6, 1, 2))
    text = pt.deck("t", tmp_path / "h", tmp_path / "n", 0.7, [slot], pt.edge_times(2, 200e-12), 200e-12, "out.txt")
    lines = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}
    # sel2 sel1 sel0 = 1 1 0, then A's sel1 sel0 = 0 1 and B's = 1 0
    assert lines["Xo2r_o6a1b2"][5:8] == ["hi", "hi", "lo"]
    assert lines["Xa2r_o6a1b2"][5:7] == ["lo", "hi"]
    assert lines["Xb2r_o6a1b2"][5:7] == ["hi", "lo"]
    # height 8 sets code3 alone
    assert lines["Xs2r_o6a1b2"][5:9] == ["hi", "lo", "lo", "lo"]


# -----------------------------------------------------------------------------
# Starts from the main edge at TXP
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("rise, fall", [(40e-12, 47e-12), (47e-12, 40e-12)])
def test_main_edges_keep_rise_and_fall_apart(rise, fall):
    edges = pt.edge_times(2, pt.PG1_WINDOW)
    data = slot_data("main", edges, (52e-12, 31e-12), (58e-12, 24e-12), main_shift=(rise, fall))
    main, figures = pt.main_edges(data, "main", edges, pt.PG1_WINDOW)
    assert main["r"] == pytest.approx(rise, abs=0.1e-12)
    assert main["f"] == pytest.approx(fall, abs=0.1e-12)
    assert figures["main_rise_delay_ps"] == pytest.approx(rise * 1e12, abs=0.1)
    assert figures["main_fall_delay_ps"] == pytest.approx(fall * 1e12, abs=0.1)
    assert figures["main_delay_ps"] == pytest.approx(43.5, abs=0.1)


@pytest.mark.parametrize("rise, fall", [(40e-12, 47e-12), (47e-12, 40e-12)])
def test_pulse_starts_follow_the_main_edge_of_their_sign(rise, fall):
    edges = pt.edge_times(2, pt.PG1_WINDOW)
    data = slot_data("a1b2", edges, (62e-12, 31e-12), (51e-12, 24e-12), main_shift=(rise, fall))
    main, _ = pt.main_edges(data, "a1b2", edges, pt.PG1_WINDOW)
    rising, falling = pt.slot_pulses(data, pt.Slot("a1b2", pg1=(1, 2)), edges, pt.PG1_WINDOW)
    figures, present = pt.pulse_figures("1", "a1b2", rising | falling, main)
    assert figures["pg1r_delay_ps_a1b2"] == pytest.approx(62, abs=0.1)
    assert figures["pg1f_delay_ps_a1b2"] == pytest.approx(51, abs=0.1)
    assert figures["pg1r_start_ps_a1b2"] == pytest.approx(62 - rise * 1e12, abs=0.1)
    assert figures["pg1f_start_ps_a1b2"] == pytest.approx(51 - fall * 1e12, abs=0.1)
    assert figures["pg1r_width_ps_a1b2"] == pytest.approx(31, abs=0.1)
    assert figures["pg1f_width_ps_a1b2"] == pytest.approx(24, abs=0.1)
    assert present["r"][0] == pytest.approx(62e-12, abs=0.1e-12)
    assert present["f"][0] == pytest.approx(51e-12, abs=0.1e-12)


def test_absent_pulse_keeps_its_peak_and_no_start():
    found = {"pg2r": (None, None, 20e-6), "pg2f": (180e-12, 30e-12, 1.1e-3)}
    figures, present = pt.pulse_figures("2", "o7a3b0", found, {"r": 40e-12, "f": 47e-12})
    assert figures["pg2r_peak_ma_o7a3b0"] == pytest.approx(0.02)
    assert "pg2r_start_ps_o7a3b0" not in figures
    assert figures["pg2f_start_ps_o7a3b0"] == pytest.approx(133)
    assert list(present) == ["f"]
    with pytest.raises(tm.TimingError):
        pt.pg2_reach(figures)


@pytest.mark.parametrize("rise, fall", [(161.0, 154.0), (154.0, 161.0)])
def test_pg2_reach_is_the_earlier_start(rise, fall):
    figures = {"pg2r_start_ps_o7a3b0": rise, "pg2f_start_ps_o7a3b0": fall,
               "pg2r_start_ps_o7": 90.0, "pg2f_start_ps_o7": 95.0}
    assert pt.pg2_reach(figures) == pytest.approx(154.0)


# -----------------------------------------------------------------------------
# Stepped decks
# -----------------------------------------------------------------------------

PAIRS = [(0, 0), (3, 3), (1, 2)]


def stepped_data(steps, rise_pulse, fall_pulse, main=40e-12):
    """D crossing 5 ps after each source edge, a main step `main` later and
    the pulses (delay from D, width) that rise_pulse and fall_pulse give for
    each step's code."""
    edges = pt.plan_edges(steps)
    time = np.arange(0.0, steps[-1].end["f"] + 10e-12, 0.5e-12)
    level = np.zeros_like(time)
    current = np.full_like(time, 8e-3)
    rise, fall = np.zeros_like(time), np.full_like(time, 50e-6)
    for index, edge in enumerate(edges):
        sign = 1 if index % 2 == 0 else -1
        level += sign * ramp(time, edge + 5e-12, 15e-12)
        current -= sign * 8e-3 * ramp(time, edge + 5e-12 + main, 10e-12)
    for step in steps:
        delay, width = rise_pulse(step.code)
        rise += trapezoid(time, step.rise + 5e-12 + delay, width, 1.2e-3)
        delay, width = fall_pulse(step.code)
        fall += trapezoid(time, step.fall + 5e-12 + delay, width, 1.2e-3)
    return {
        "time": time,
        "dp_pg1": 0.54 + 0.16 * (2 * level - 1),
        "dn_pg1": 0.54 - 0.16 * (2 * level - 1),
        "main_pg1": current,
        "p1r_pg1": rise,
        "p1f_pg1": fall,
    }


def pg1_rise(code):
    a, b = code
    return 40e-12 + 13e-12 * a, 17e-12 + 14e-12 * b


def pg1_fall_pulse(code):
    a, b = code
    return 47e-12 + 13e-12 * a, 16e-12 + 14e-12 * b


def test_plan_keeps_codes_steady_ahead_of_each_edge():
    steps = pt.plan(PAIRS, pt.pg1_end, pt.pg1_fall, pt.PG1_SETTLE)
    for before, step in zip(steps, steps[1:]):
        assert step.rise - step.change["r"] >= pt.PG1_SETTLE - 1e-15
        assert step.fall - step.change["f"] >= pt.PG1_SETTLE - 1e-15
        assert step.change["r"] == before.end["r"] and step.change["f"] == before.end["f"]
        assert step.rise - before.end["f"] >= pt.QUIET - 1e-15
    for step in steps:
        assert step.fall - step.rise == pytest.approx(pt.pg1_fall(step.code))
        assert step.end["r"] - step.rise == pytest.approx(pt.pg1_end(step.code))
        assert step.fall - step.rise == pytest.approx(pt.PG1_WINDOW)


def test_pg2_falls_one_ui_after_a_late_rising_pulse_only():
    assert pt.pg2_fall((7, 3, 0)) == pytest.approx(pt.UI)
    assert pt.pg2_fall((0, 0, 0)) == pytest.approx(pt.PG2_BASE)
    assert pt.pg2_fall((3, 0, 0)) == pytest.approx(pt.PG2_BASE + 3 * pt.PG2_STEP)


def test_code_sources_step_each_bit_at_its_generator_change():
    steps = pt.plan([(1, 2), (2, 1)], pt.pg1_end, pt.pg1_fall, pt.PG1_SETTLE)
    slot = pt.Slot("pg1", pg1=(0, 0), stepped="1")
    lines = {line.split()[0]: line for line in pt.code_sources(slot, steps)}
    # A goes 01 to 10 and B 10 to 01, on the rising generator as its pulse ends
    change = f"{steps[1].change['r'] * 1e12:.3f}p"
    assert lines["Vk1ra1_pg1"].startswith("Vk1ra1_pg1 k1ra1_pg1_src 0 pwl(0.000p 0 " + change + " 0 ")
    assert lines["Vk1ra0_pg1"].startswith("Vk1ra0_pg1 k1ra0_pg1_src 0 pwl(0.000p {vdd} " + change + " {vdd} ")
    assert lines["Vk1rb1_pg1"].startswith("Vk1rb1_pg1 k1rb1_pg1_src 0 pwl(0.000p {vdd} " + change)
    assert f"{steps[1].change['f'] * 1e12:.3f}p" in lines["Vk1fa1_pg1"]
    assert lines["Rk1ra1_pg1"].split()[1:] == ["k1ra1_pg1_src", "k1ra1_pg1", str(pt.CODE_OHMS)]
    text = pt.deck("t", "h", "n", 0.7, [slot], pt.plan_edges(steps), 1e-9, "out.txt", pt.code_sources(slot, steps))
    delayer = [line.split() for line in text.splitlines() if line.startswith("Xa1r_pg1")][0]
    assert delayer[5:7] == ["k1ra1_pg1", "k1ra0_pg1"]


def test_stepped_pulses_of_known_steps():
    steps = pt.plan(PAIRS, pt.pg1_end, pt.pg1_fall, pt.PG1_SETTLE)
    data = stepped_data(steps, pg1_rise, pg1_fall_pulse)
    slot = pt.Slot("pg1", pg1=(0, 0), stepped="1")
    found, crossings = pt.stepped_pulses(data, slot, steps)
    for step, pulses in zip(steps, found):
        assert pulses["pg1r"][0] == pytest.approx(pg1_rise(step.code)[0], abs=0.1e-12)
        assert pulses["pg1r"][1] == pytest.approx(pg1_rise(step.code)[1], abs=0.1e-12)
        assert pulses["pg1f"][0] == pytest.approx(pg1_fall_pulse(step.code)[0], abs=0.1e-12)
        assert pulses["pg1f"][1] == pytest.approx(pg1_fall_pulse(step.code)[1], abs=0.1e-12)
    pt.check_clear(found, crossings, {"r": 40e-12, "f": 40e-12}, "1")


def test_rising_pulse_on_the_falling_main_edge_fails():
    steps = pt.plan(PAIRS, pt.pg1_end, pt.pg1_fall, pt.PG1_SETTLE)
    data = stepped_data(steps, pg1_rise, pg1_fall_pulse)
    found, crossings = pt.stepped_pulses(data, pt.Slot("pg1", pg1=(0, 0), stepped="1"), steps)
    # a falling main edge 90 ps ahead of its D crossing lands on the rising pulse of a3b3
    with pytest.raises(tm.TimingError):
        pt.check_clear(found, crossings, {"r": 40e-12, "f": -90e-12}, "1")


def test_rising_pulse_that_outlasts_its_window_fails():
    steps = pt.plan(PAIRS, pt.pg1_end, pt.pg1_fall, pt.PG1_SETTLE)
    data = stepped_data(steps, lambda code: (40e-12, 160e-12 if code == (3, 3) else 17e-12), pg1_fall_pulse)
    with pytest.raises(tm.TimingError):
        pt.stepped_pulses(data, pt.Slot("pg1", pg1=(0, 0), stepped="1"), steps)


def test_stepped_pulse_missing_its_probe_fails():
    steps = pt.plan(PAIRS, pt.pg1_end, pt.pg1_fall, pt.PG1_SETTLE)
    data = stepped_data(steps, pg1_rise, pg1_fall_pulse)
    del data["p1r_pg1"]
    with pytest.raises(KeyError):
        pt.stepped_pulses(data, pt.Slot("pg1", pg1=(0, 0), stepped="1"), steps)
