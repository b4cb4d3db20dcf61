# -----------------------------------------------------------------------------
# test_mismatch.py  Mismatch bench figures on known DC points
# -----------------------------------------------------------------------------

import os
import stat

import pytest

import mismatch as mm

VDD = 0.665


def point(txp=0.37, sink=7.5e-3, tail=0.2, sunk=(0.0, 0.0), sourced=(0.0, 0.0), into=(0.0, 0.0),
          dac_tail=(0.3, 0.3, 0.3, 0.3), mirror_out=None):
    """Probes of one DC point. The driver's sink is split into the current
    into its pin and its back-termination's, as ngspice gives them."""
    termination = (VDD - txp) / 50
    values = {"txp": txp, "vdd": VDD, "into_driver": sink - termination, "termination": termination,
              "tail": tail}
    for name, current in zip(mm.SINKING, sunk):
        values[f"i{name}"] = current
    for name, current, dac in zip(mm.SOURCING, sourced, into):
        values[f"i{name}"] = current
        values[f"in{name}"] = dac
    for name, level in zip(mm.SINKING + mm.SOURCING, dac_tail):
        values[f"sd{name}"] = level
    for name in mm.SOURCING:
        values[f"mout{name}"] = txp if mirror_out is None else mirror_out[name]
    return values


def seed_points(mean=0.37, sunk_one=(2.0e-3, 2.1e-3), sunk_zero=(2.3e-3, 2.2e-3),
                sourced_one=(1.9e-3, 1.8e-3), sourced_zero=(1.6e-3, 1.7e-3), into_one=(2.0e-3, 2.0e-3),
                high=0.565, low_tail=0.15, low_dac=(0.3, 0.25, 0.4, 0.4), sink_held=7.5e-3, sink_low=7.4e-3):
    """Points of one seed with a standing current of 0.1 mA on every switch
    and 0.05 mA on every mirror, which the pulse heights must leave out."""
    stand, mirror_stand, dac_stand = 0.1e-3, 0.05e-3, 0.01e-3
    on_one = point(mean - 0.1, sunk=[stand + value for value in sunk_one],
                   sourced=[mirror_stand + value for value in sourced_one],
                   into=[dac_stand + value for value in into_one])
    on_zero = point(mean + 0.09, sunk=[stand + value for value in sunk_zero],
                    sourced=[mirror_stand + value for value in sourced_zero], into=(2e-3, 2e-3))
    off = {"sunk": (stand, stand), "sourced": (mirror_stand, mirror_stand), "into": (dac_stand, dac_stand)}
    return {
        "mean": point(mean),
        "held": point(mean, sink=sink_held),
        "low": point(mean - 0.17, sink=sink_low, tail=low_tail, dac_tail=low_dac),
        "high": point(high, mirror_out={"1f": high - 0.01, "2f": high}),
        "one_off": point(mean - 0.1, **off),
        "one_on": on_one,
        "zero_off": point(mean + 0.09, **off),
        "zero_on": on_zero,
    }


# ---- one seed ------------------------------------------------------------------

def test_seed_figures_on_known_points():
    figures = mm.seed_figures(seed_points())
    assert figures["mean_mv"] == pytest.approx(370.0)
    assert figures["pulse_ma"] == pytest.approx(2.3)
    assert figures["mirror_gain_pct"] == pytest.approx(95.0)
    assert figures["mirror_vsd_mv"] == pytest.approx(100.0)
    assert figures["tail_vds_mv"] == pytest.approx(150.0)
    assert figures["main_sink_share_pct"] == pytest.approx(100 * 7.4 / 7.5)


def test_largest_pulse_is_found_sunk_or_sourced_in_a_one_or_a_zero():
    cases = [
        ({"sunk_one": (2.6e-3, 1.0e-3)}, 2.6),
        ({"sunk_one": (1.0e-3, 2.6e-3)}, 2.6),
        ({"sourced_one": (2.7e-3, 1.0e-3), "into_one": (3e-3, 3e-3)}, 2.7),
        ({"sourced_zero": (1.0e-3, 2.8e-3)}, 2.8),
        ({"sunk_zero": (2.9e-3, 1.0e-3)}, 2.9),
    ]
    for change, expected in cases:
        assert mm.seed_figures(seed_points(**change))["pulse_ma"] == pytest.approx(expected)


def test_mirror_gain_takes_the_larger_mirror_in_either_order():
    for sourced, into in (((1.9e-3, 2.1e-3), (2.0e-3, 2.0e-3)), ((2.1e-3, 1.9e-3), (2.0e-3, 2.0e-3))):
        assert mm.seed_figures(seed_points(sourced_one=sourced, into_one=into))["mirror_gain_pct"] \
            == pytest.approx(105.0)
    # the same currents with the DAC's twice as large halve the gain
    assert mm.seed_figures(seed_points(into_one=(4.0e-3, 4.0e-3)))["mirror_gain_pct"] == pytest.approx(47.5)


def test_least_tail_comes_from_the_main_tail_or_any_dac():
    assert mm.seed_figures(seed_points(low_tail=0.35, low_dac=(0.3, 0.4, 0.12, 0.4)))["tail_vds_mv"] \
        == pytest.approx(120.0)
    assert mm.seed_figures(seed_points(low_tail=0.11, low_dac=(0.3, 0.4, 0.12, 0.4)))["tail_vds_mv"] \
        == pytest.approx(110.0)


def test_sink_share_adds_the_termination_current():
    # a sink of 7.0 mA against 7.5 mA is 93.3 %, and the pin current alone would read otherwise
    figures = mm.seed_figures(seed_points(sink_held=7.5e-3, sink_low=7.0e-3))
    assert figures["main_sink_share_pct"] == pytest.approx(93.333, abs=0.01)
    rising = mm.seed_figures(seed_points(sink_held=7.0e-3, sink_low=7.5e-3))
    assert rising["main_sink_share_pct"] == pytest.approx(107.143, abs=0.01)


def test_a_mirror_without_dac_current_fails():
    with pytest.raises(mm.BenchError):
        mm.seed_figures(seed_points(into_one=(0.0, 2e-3)))


def test_a_missing_point_or_probe_fails():
    points = seed_points()
    del points["zero_on"]
    with pytest.raises(KeyError):
        mm.seed_figures(points)
    points = seed_points()
    del points["low"]["tail"]
    with pytest.raises(KeyError):
        mm.seed_figures(points)


# ---- worst seed ----------------------------------------------------------------

def test_worst_picks_the_largest_pulse_and_the_least_headroom_in_either_order():
    good = mm.seed_figures(seed_points(sunk_zero=(2.1e-3, 2.0e-3), high=0.54, low_tail=0.2, sink_low=7.45e-3))
    bad = mm.seed_figures(seed_points(sunk_zero=(2.45e-3, 2.0e-3), high=0.56, low_tail=0.11, sink_low=7.2e-3))
    for figures, seed_of_bad in (({0: good, 1: bad}, 1), ({0: bad, 1: good}, 0)):
        worst = mm.worst(figures)
        assert worst["pulse_ma"] == (pytest.approx(2.45), seed_of_bad)
        assert worst["mirror_vsd_mv"] == (pytest.approx(105.0), seed_of_bad)
        assert worst["tail_vds_mv"] == (pytest.approx(110.0), seed_of_bad)
        assert worst["main_sink_share_pct"] == (pytest.approx(96.0), seed_of_bad)


def test_worst_gain_is_the_largest():
    small = mm.seed_figures(seed_points(sourced_one=(1.8e-3, 1.8e-3)))
    large = mm.seed_figures(seed_points(sourced_one=(1.8e-3, 2.05e-3)))
    assert mm.worst({3: small, 7: large})["mirror_gain_pct"] == (pytest.approx(102.5), 7)
    assert mm.worst({3: large, 7: small})["mirror_gain_pct"] == (pytest.approx(102.5), 3)


@pytest.mark.parametrize("value", [None, float("nan"), "2.4 mA", True])
def test_worst_refuses_a_garbled_figure(value):
    figures = {seed: mm.seed_figures(seed_points()) for seed in range(3)}
    figures[1]["pulse_ma"] = value
    with pytest.raises(mm.BenchError):
        mm.worst(figures)


def test_worst_of_no_seed_fails():
    with pytest.raises(mm.BenchError):
        mm.worst({})


def test_report_counts_the_seeds_measured():
    nominal = mm.seed_figures(seed_points())
    figures = {seed: mm.seed_figures(seed_points()) for seed in range(mm.SEEDS - 1)}
    lines = mm.report(nominal, figures, 0, 1.0)
    assert f"seeds = {mm.SEEDS - 1}" in lines
    assert "pulse_worst_ma = 2.3" in lines
    assert "tail_vds_worst_mv = 150" in lines


# ---- log values ----------------------------------------------------------------

def log_of(values):
    return "\n".join(["Circuit: mismatch", *(f"{name} = {value!r}" for name, value in values.items()),
                      "Note: Simulation executed from .control section"])


def test_read_point_reads_every_probe():
    values = point()
    assert mm.read_point(log_of(values)) == pytest.approx(values)


def test_read_point_refuses_a_missing_repeated_or_garbled_probe():
    values = point()
    text = log_of(values)
    with pytest.raises(mm.BenchError):
        mm.read_point(text.replace("tail = ", "taill = "))
    with pytest.raises(mm.BenchError):
        mm.read_point(text + "\ntail = 0.2")
    with pytest.raises(mm.BenchError):
        mm.read_point(text.replace(f"tail = {values['tail']!r}", "tail = nan"))
    with pytest.raises(mm.BenchError):
        mm.read_point(text.replace(f"tail = {values['tail']!r}", "tail = 0.2V"))
    with pytest.raises(mm.BenchError):
        mm.read_point("")


# ---- ngspice runs --------------------------------------------------------------

def fake_ngspice(folder, monkeypatch, text, code=0):
    """An ngspice on PATH that prints `text` and exits with `code`."""
    tool = folder / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text(f"#!/bin/sh\ncat <<'END'\n{text}\nEND\nexit {code}\n")
    tool.chmod(tool.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tool.parent}{os.pathsep}{os.environ['PATH']}")


def test_a_failed_operating_point_is_told_apart(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "Error: The operating point could not be simulated successfully.", 1)
    with pytest.raises(mm.OperatingPointError):
        mm.simulate(tmp_path, "point", "deck\n")


def test_an_ngspice_error_or_exit_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "Error: unknown subckt: pulse_switch_1r")
    with pytest.raises(mm.BenchError):
        mm.simulate(tmp_path, "point", "deck\n")


def test_a_run_that_exits_non_zero_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, log_of(point()), 1)
    with pytest.raises(mm.BenchError):
        mm.simulate(tmp_path, "point", "deck\n")


def test_a_run_without_its_values_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "Circuit: mismatch\nNote: Simulation executed from .control section")
    with pytest.raises(mm.BenchError):
        mm.read_point(mm.simulate(tmp_path, "point", "deck\n"))


# ---- netlist and levels --------------------------------------------------------

CELLS = """.subckt bias iref vbn vbi vdd vss
Nref rdrn iref vss vss nmos_lvt l=20n nfin=4 $ diode
.ends bias
.subckt main_driver inp inn txp txn vbi vdd vss
Nsp txp inp tail vss nmos_lvt l=20n nfin=640
.ends main_driver
.subckt bleed txp vbi vdd vss
Nsnk0 txp vb vss vss nmos_lvt l=20n nfin=32
.ends bleed
.subckt pulse_switch ap an bp bn code3 code2 code1 code0 out dump pd vbn vbi vdd vss
Nd00 sd g0 vss vss nmos_lvt l=20n nfin=11
.ends pulse_switch
.subckt pmos_mirror in out vbi vdd vss
Nmou00 out in vdd vdd pmos_slvt l=20n nfin=32
.ends pmos_mirror
"""


def offsets(text):
    return [float(line.split("delvtrand=")[1]) for line in text.splitlines() if "delvtrand=" in line]


def test_every_switch_and_mirror_gets_a_copy_with_offsets_of_its_own():
    text = mm.varied_netlist(CELLS, 4)
    for suffix in mm.SINKING + mm.SOURCING:
        assert f".subckt pulse_switch_{suffix} " in text and f".ends pulse_switch_{suffix}" in text
    for suffix in mm.SOURCING:
        assert f".subckt pmos_mirror_{suffix} " in text
    values = offsets(text)
    # the original switch and mirror stay without offsets, and every copy differs
    assert len(values) == 3 + 4 + 2
    assert len(set(values)) == len(values)
    assert offsets(mm.varied_netlist(CELLS, 4)) == values
    assert offsets(mm.varied_netlist(CELLS, 5)) != values


def test_the_nominal_netlist_carries_no_offset():
    assert offsets(mm.varied_netlist(CELLS, None)) == []


def test_a_missing_cell_fails():
    with pytest.raises(mm.BenchError):
        mm.varied_netlist(CELLS.replace("pmos_mirror", "nmos_mirror"), 0)


def test_txp_levels_follow_the_seed_mean():
    high, low, one, zero = mm.LEVELS["ss_cold"]
    assert mm.txp_level("high", "ss_cold", 0.40) == pytest.approx(0.40 + 1e-3 * high)
    assert mm.txp_level("low", "ss_cold", 0.36) == pytest.approx(0.36 + 1e-3 * low)
    assert mm.txp_level("one_on", "ss_cold", 0.36) == pytest.approx(0.36 + 1e-3 * one)
    assert mm.txp_level("zero_off", "ss_cold", 0.36) == pytest.approx(0.36 + 1e-3 * zero)
    assert mm.txp_level("held", "ss_cold", 0.36) == pytest.approx(0.36)
    assert low < 0 < high and one < 0 < zero


def test_the_sweep_reads_each_point_where_its_levels_are():
    text = mm.sweep_deck("header.spice", "cells.spice", "ff_cold", 0.38, 0.735)
    pairs = {}
    for line in text.splitlines():
        if line.startswith(("Btxp", "Bdp", "Bap")):
            numbers = [float(word) for word in line.split("pwl(v(sel), ")[1].rstrip(")").split(", ")]
            pairs[line.split()[0]] = dict(zip(numbers[0::2], numbers[1::2]))
    high, low, one, zero = (1e-3 * value for value in mm.LEVELS["ff_cold"])
    picks = {line.split('"')[1].split(" =")[0]: index for index, line in
             ((int(previous.split("[")[1].rstrip("]")), line)
              for previous, line in zip(text.splitlines(), text.splitlines()[1:]) if line.startswith("echo"))}
    expected = {"held": (0.38, 0.735, 0.415), "one_off": (0.38 + one, 0.735, 0.415),
                "one_on": (0.38 + one, 0.735, 0.735), "low": (0.38 + low, 0.735, 0.735),
                "high": (0.38 + high, 0.415, 0.735), "zero_on": (0.38 + zero, 0.415, 0.735),
                "zero_off": (0.38 + zero, 0.415, 0.415)}
    step = float(next(line for line in text.splitlines() if line.startswith("dc vsel")).split()[-1])
    for point, (txp, data, pulse) in expected.items():
        index = round(picks[f"{point}_txp"] * step, 9)
        assert pairs["Btxp"][index] == pytest.approx(txp, abs=1e-6)
        assert pairs["Bdp"][index] == pytest.approx(data, abs=1e-6)
        assert pairs["Bap"][index] == pytest.approx(pulse, abs=1e-6)
    # the sweep starts from the idle point, D balanced and pulses off
    assert pairs["Btxp"][0] == pytest.approx(0.38) and pairs["Bdp"][0] == pytest.approx(0.735 - 0.16)


def test_an_unknown_point_fails():
    with pytest.raises(KeyError):
        mm.txp_level("mean", "ss_cold", 0.36)


def test_a_corner_without_levels_fails():
    with pytest.raises(mm.BenchError):
        mm.txp_level("high", "tt", 0.37)


def test_nodesets_refuse_an_empty_dump(tmp_path):
    dump = tmp_path / "point.nodes"
    dump.write_text("xbias.vbi = 3.1e-01\nxdrv.xnsp#dint = 2.0e-01\ni(vdd) = -1e-2\n")
    assert mm.nodesets(dump) == [".nodeset v(xbias.vbi)=0.31"]
    dump.write_text("")
    with pytest.raises(mm.BenchError):
        mm.nodesets(dump)
    with pytest.raises(FileNotFoundError):
        mm.nodesets(tmp_path / "absent.nodes")
