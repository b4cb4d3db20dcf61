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


def slot_data(tag, edges, rise_pulse, fall_pulse, main_shift=40e-12):
    """D crossing at each edge, a main current step main_shift later, a
    sinking pulse (start, width) after the rising edge and a sourced one after
    the falling edge, both measured from D."""
    time = np.arange(0.0, edges[-1] + pt.PG1_WINDOW + 60e-12, 0.5e-12)
    d = ramp(time, edges[0], 15e-12) - ramp(time, edges[1], 15e-12)
    main = 8e-3 - 8e-3 * (ramp(time, edges[0] + main_shift, 10e-12) - ramp(time, edges[1] + main_shift, 10e-12))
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


def test_pg2_window_grows_with_offset_and_tap():
    assert pt.pg2_window((7, 3, 0)) > pt.pg2_window((7, 0, 0)) > pt.pg2_window((0, 0, 0))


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
