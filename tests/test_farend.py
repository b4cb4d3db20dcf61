# -----------------------------------------------------------------------------
# test_farend.py  Trace, laser and receiver of the far end
# -----------------------------------------------------------------------------

import re
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "farend"))
sys.path.insert(0, str(ROOT / "model"))

import channel
import figures
from figures import FigureError

TRACE_SP = ROOT / "farend" / "trace.sp"
BENCH_SP = ROOT / "farend" / "bench.sp"
UI = 62.5e-12

# ladder pulse against the line model
PEAK_SHIFT  = 1e-12
PULSE_ERROR = 0.01


def trace_deck(title, body, trace=TRACE_SP):
    return "\n".join([title, f".include {trace}", body, ".end", ""])


def farend_deck(title, body):
    header = [title, ".param vdd=0.7 rscale=1 cscale=1 wire=1", f".include {figures.FAREND}"]
    return "\n".join(header + [body, ".end", ""])


# =============================================================================
# Trace
# =============================================================================

def test_committed_ladder_is_generated_from_the_constants():
    assert TRACE_SP.read_text() == channel.ladder_netlist()


def test_trace_loss_at_8ghz(tmp_path):
    body = """
Vsource src 0 dc 0 ac 2
Rsource src near 50
Xtrace near far 0 farend_trace
Rload far 0 50
.control
ac lin 1 8e9 8e9
let loss_db = -db(v(far))
print loss_db
.endc"""
    log = figures.run(trace_deck("trace loss", body), tmp_path)
    loss = figures.printed(log, ["loss_db"])["loss_db"]
    assert loss == pytest.approx(3.0, abs=0.1)
    assert loss == pytest.approx(channel.loss_db(8e9), abs=0.05)


def ladder_pulse_agreement(folder, trace_path):
    edge, start = 20e-12, 20e-12
    flat = UI - edge
    body = f"""
Vsource src 0 pulse(0 2 {start} {edge} {edge} {flat} 1)
Rsource src near 50
Xtrace near far 0 farend_trace
Rload far 0 50
.control
tran 0.25p 2.5n 0 0.25p
wrdata {folder / 'pulse.txt'} v(far)
.endc"""
    figures.run(trace_deck("trace pulse", body, trace_path), folder)
    time, spice = figures.columns(folder / "pulse.txt", 1)

    model_time, model = channel.pulse_response(width=flat, edge=edge, start=start)
    keep = model_time <= time[-1]
    return figures.pulse_agreement(time, spice, model_time[keep], model[keep], UI)


def within_pulse_limits(agreement):
    return (abs(agreement["shift"]) <= PEAK_SHIFT and abs(agreement["height"]) <= PULSE_ERROR
            and agreement["deviation"] <= PULSE_ERROR and abs(agreement["tail"]) <= PULSE_ERROR)


def test_trace_pulse_response_matches_model(tmp_path):
    agreement = ladder_pulse_agreement(tmp_path, TRACE_SP)
    assert within_pulse_limits(agreement), agreement


def test_one_section_fewer_misses_the_pulse_limits(tmp_path):
    trace_path = tmp_path / "trace.sp"
    trace_path.write_text(channel.ladder_netlist(channel.ladder_values(sections=channel.SECTIONS - 1)))
    assert not within_pulse_limits(ladder_pulse_agreement(tmp_path, trace_path))


# =============================================================================
# Laser
# =============================================================================

def laser_deck(title, source, analysis):
    body = f"""
Ilaser 0 anode {source}
Nlaser anode 0 light farend_vcsel
.control
{analysis}
.endc"""
    return farend_deck(title, body)


def test_laser_bandwidth_at_4ma(tmp_path):
    analysis = f"ac dec 100 1e8 3e10\nwrdata {tmp_path / 'ac.txt'} mag(v(light))"
    figures.run(laser_deck("laser bandwidth", "dc 4m ac 1", analysis), tmp_path)
    freq, magnitude = figures.columns(tmp_path / "ac.txt", 1)
    assert figures.bandwidth_3db(freq, magnitude) == pytest.approx(9e9, abs=1e9)


def test_laser_threshold_and_slope_from_zero_bias(tmp_path):
    analysis = f"op\nprint v(light)\ndc Ilaser 0 8m 0.1m\nwrdata {tmp_path / 'li.txt'} v(light)"
    log = figures.run(laser_deck("laser L-I", "dc 0", analysis), tmp_path)
    assert abs(figures.printed(log, ["v(light)"])["v(light)"]) < 1e-6

    current, light = figures.columns(tmp_path / "li.txt", 1)
    threshold, slope = figures.threshold_and_slope(current, light * 1e-3, 1.5e-3, 6e-3)
    assert threshold == pytest.approx(0.5e-3, abs=0.05e-3)
    assert slope == pytest.approx(0.4, abs=0.02)
    assert np.all(np.diff(light) > 0)


def test_laser_rings_under_after_rise_and_over_after_fall(tmp_path):
    source = "pwl(0 2m 0.5n 2m 0.51n 6m 3.5n 6m 3.51n 2m)"
    analysis = f"tran 0.5p 6.5n 0 0.5p\nwrdata {tmp_path / 'step.txt'} v(light)"
    figures.run(laser_deck("laser steps", source, analysis), tmp_path)
    time, light = figures.columns(tmp_path / "step.txt", 1)
    swing = 0.4 * 4.0

    over, under = figures.ringing(time, light, 0.5e-9, 3.5e-9)
    assert over > 0.05 * swing
    assert under < -0.02 * swing

    under, over = figures.ringing(time, light, 3.5e-9, 6.5e-9)
    assert under < -0.05 * swing
    assert over > 0.02 * swing


def test_laser_stable_for_20ns_from_zero_bias(tmp_path):
    rng = np.random.default_rng(7)
    points = ["0 0", "0.5n 0", "1n 4m"]
    level = 4e-3
    for k, bit in enumerate(rng.integers(0, 2, 300)):
        t = 2e-9 + k * UI
        new = 6e-3 if bit else 2e-3
        points += [f"{t:.6g} {level:.6g}", f"{t + 12e-12:.6g} {new:.6g}"]
        level = new
    source = "pwl(" + " ".join(points) + ")"
    analysis = f"tran 0.5p 20n 0 0.5p\nwrdata {tmp_path / 'run.txt'} v(light)"
    figures.run(laser_deck("laser 20 ns", source, analysis), tmp_path)
    time, light = figures.columns(tmp_path / "run.txt", 1)

    assert time[-1] == pytest.approx(20e-9)
    assert abs(light[0]) < 1e-6
    late = time > 5e-9
    assert light[late].min() > 0.0
    assert light[late].max() < 2 * 0.4 * 5.5


# =============================================================================
# Far end and receiver
# =============================================================================

def test_sinking_at_txp_raises_light_and_rx(tmp_path):
    body = f"""
Vdd vdd 0 0.7
Rtermp vdd txp 50
Rtermn vdd txn 50
Isinkp txp 0 pwl(0 4m 0.3n 4m 0.31n 6m)
Isinkn txn 0 pwl(0 4m 0.3n 4m 0.31n 2m)
Xfar txp pmw rxp rxn 0 farend
Xdummy txn 0 farend_dummy
Rrxp rxp 0 50
Rrxn rxn 0 50
.control
tran 0.5p 1.5n 0 0.5p
wrdata {tmp_path / 'far.txt'} v(txp) v(txn) v(pmw) v(rxp) v(rxn)
.endc"""
    figures.run(farend_deck("far end polarity", body), tmp_path)
    time, txp, txn, light, rxp, rxn = figures.columns(tmp_path / "far.txt", 5)
    before, after = time < 0.3e-9, time > 1.2e-9

    assert txp[before].mean() == pytest.approx(0.5, abs=1e-3)
    assert txn[before].mean() == pytest.approx(0.5, abs=1e-3)
    assert light[before].mean() == pytest.approx(0.4 * 3.5, rel=0.01)

    rise = light[after].mean() - light[before].mean()
    assert rise > 0.3
    difference = rxp - rxn
    assert difference[after].mean() - difference[before].mean() == pytest.approx(0.4 / receiver_oma() * rise, rel=0.05)
    assert txn[after].mean() > txn[before].mean()


def receiver_oma():
    """OMA (mW) at which the receiver netlist gives 400 mVppd into 50 ohm."""
    text = (ROOT / "farend" / "receiver.sp").read_text()
    return float(re.search(r"rx_oma_mw\s*=\s*([\d.]+)", text).group(1))


def test_receiver_swing_and_edge(tmp_path):
    oma = receiver_oma()
    body = f"""
Vlight light 0 pwl(0 1 0.2n 1 0.201n {1 + oma})
Xrx light rxp rxn 0 farend_receiver
Rrxp rxp 0 50
Rrxn rxn 0 50
.control
tran 0.1p 0.5n 0 0.1p
wrdata {tmp_path / 'rx.txt'} v(rxp) v(rxn)
.endc"""
    figures.run(farend_deck("receiver", body), tmp_path)
    time, rxp, rxn = figures.columns(tmp_path / "rx.txt", 2)
    difference = rxp - rxn
    step = time > 0.2e-9
    assert difference[-1] - difference[0] == pytest.approx(0.4, rel=0.01)
    assert figures.rise_time(time[step], difference[step]) == pytest.approx(20e-12, abs=2e-12)
    assert (rxp + rxn)[0] / 2 == pytest.approx((0.7 - 0.15) / 2, abs=1e-3)


def test_bench_figures_of_a_known_line(tmp_path, capsys):
    # 75 ohm LC ladder of 30 sections, 1.5 ps each, in place of the trace
    ladder = {"r": 0.01, "l": 75 * 1.5e-12, "c": 1.5e-12 / 75, "skin_r": [], "skin_l": [],
              "debye_r": [], "debye_c": [], "sections": 30}
    for name in ("farend.sp", "laser.sp", "receiver.sp"):
        shutil.copy(ROOT / "farend" / name, tmp_path / name)
    (tmp_path / "trace.sp").write_text(channel.ladder_netlist(ladder))
    title, rest = BENCH_SP.read_text().split("\n", 1)
    rest = rest.replace("$ROOT/farend/farend.sp", str(tmp_path / "farend.sp"))
    log = figures.run("\n".join([title, ".param vdd=0.7 rscale=1 cscale=1 wire=1", rest]), tmp_path, "bench")

    loss = -20 * np.log10(abs(channel.ladder_s21(8e9, ladder)))
    assert figures.printed(log, ["trace_loss_db"])["trace_loss_db"] == pytest.approx(loss, abs=1e-3)

    # image impedance of a T section, the ladder's Z0
    expected = {}
    for freq in (1e9, 8e9):
        series = ladder["r"] + 2j * np.pi * freq * ladder["l"]
        shunt = 2j * np.pi * freq * ladder["c"]
        expected[freq] = abs(np.sqrt(series / shunt * (1 + series * shunt / 4)))
    assert expected[8e9] == pytest.approx(74.95, abs=0.01)

    capsys.readouterr()
    assert figures.main([str(tmp_path)]) == 0
    printed = figures.printed(capsys.readouterr().out, ["z0_1ghz_ohm", "z0_8ghz_ohm"])
    assert printed["z0_1ghz_ohm"] == pytest.approx(expected[1e9], abs=0.01)
    assert printed["z0_8ghz_ohm"] == pytest.approx(expected[8e9], abs=0.01)


# =============================================================================
# Model of the trace
# =============================================================================

def test_line_is_50_ohm_at_fref_with_the_internal_inductance():
    fref = channel.TRACE["fref"]
    z0 = np.sqrt(channel.series_impedance(fref) / channel.shunt_admittance(fref))
    assert abs(z0) == pytest.approx(50.0, abs=1e-6)
    assert z0.imag < 0

    inductance, capacitance = channel.line_constants()
    internal = channel.conductor_impedance(fref).imag / (2 * np.pi * fref)
    assert internal > 0
    assert inductance + internal < 50.0 ** 2 * capacitance


def test_line_loses_3db_at_fref():
    assert channel.loss_db(channel.TRACE["fref"]) == pytest.approx(3.0, abs=0.005)


def test_external_inductance_of_a_lossless_line():
    lossless = dict(channel.TRACE, rdc=0.0, rskin=0.0, tand=0.0, z0=75.0)
    inductance, capacitance = channel.line_constants(lossless)
    assert np.sqrt(inductance / capacitance) == pytest.approx(75.0, rel=1e-9)
    assert 1 / np.sqrt(inductance * capacitance) == pytest.approx(channel.LIGHT / np.sqrt(lossless["er"]), rel=1e-9)


def test_line_constants_refuse_a_conductor_over_z0():
    with pytest.raises(ValueError):
        channel.line_constants(dict(channel.TRACE, rdc=1e6))


def test_lossless_trace_is_a_pure_delay():
    lossless = dict(channel.TRACE, rdc=0.0, rskin=0.0, tand=0.0)
    delay = lossless["length"] * np.sqrt(lossless["er"]) / channel.LIGHT
    freq = np.array([1e9, 8e9, 20e9])
    s21 = channel.s21(freq, lossless)
    assert np.abs(s21) == pytest.approx(1.0, abs=1e-9)
    assert np.angle(s21 * np.exp(2j * np.pi * freq * delay)) == pytest.approx(0.0, abs=1e-9)

    time, response = channel.pulse_response(width=UI, edge=5e-12, start=20e-12, trace=lossless)
    source = channel.trapezoid(time - delay, UI, 5e-12, 20e-12)
    assert np.max(np.abs(response - source)) < 0.01


def test_resistive_trace_at_low_frequency():
    resistive = dict(channel.TRACE, rskin=0.0, tand=0.0, rdc=1000.0)
    expected = 100.0 / (100.0 + 1000.0 * resistive["length"])
    assert abs(channel.s21(1e3, resistive)) == pytest.approx(expected, rel=1e-4)


def test_ladder_follows_the_line():
    freq = np.array([1e9, 8e9, 16e9, 30e9])
    assert 20 * np.log10(np.abs(channel.ladder_s21(freq) / channel.s21(freq))) == pytest.approx(0, abs=0.1)


def test_layout_keeps_every_branch_over_the_trace():
    values = channel.ladder_values()
    arms, shunts = channel.ladder_layout(values)
    n = values["sections"]
    assert len(arms) == n + 1 and len(shunts) == n
    assert max(len(arm["skin"]) for arm in arms) == channel.BRANCHES_PLACE
    assert sum(arm["l"] for arm in arms) == pytest.approx(n * values["l"], rel=1e-12)

    # every branch keeps its corner, and its sum is n sections' worth
    for r, l in zip(values["skin_r"], values["skin_l"]):
        held = [branch for arm in arms for branch in arm["skin"] if np.isclose(branch[0] / branch[1], r / l)]
        assert sum(branch[0] for branch in held) == pytest.approx(n * r, rel=1e-12)
    for r, c in zip(values["debye_r"], values["debye_c"]):
        held = [branch for shunt in shunts for branch in shunt["debye"] if np.isclose(branch[0] * branch[1], r * c)]
        assert sum(branch[1] for branch in held) == pytest.approx(n * c, rel=1e-12)

    # an arm holds branches from the bottom, middle and top of the band
    assert [len(arm["skin"]) for arm in arms[1:5]] == [3, 2, 2, 3]
    assert arms[4]["skin"][0][0] / arms[4]["skin"][0][1] < 2 * np.pi * 2e8
    assert arms[4]["skin"][-1][0] / arms[4]["skin"][-1][1] > 2 * np.pi * 5e10


def test_layout_refuses_more_branches_than_places():
    with pytest.raises(ValueError):
        channel.ladder_layout(channel.ladder_values(sections=2))


def test_pulse_response_refuses_bad_times():
    with pytest.raises(ValueError):
        channel.pulse_response(step=0.0)
    with pytest.raises(ValueError):
        channel.pulse_response(width=-1e-12)


# =============================================================================
# Measurement helpers
# =============================================================================

def known_line(zc, gamma_length):
    return zc / np.tanh(gamma_length), zc * np.tanh(gamma_length)


def test_characteristic_impedance_of_a_known_line():
    zc = np.array([56.0 - 7.5j, 49.9 - 3.5j])
    z_open, z_short = known_line(zc, np.array([0.05 + 0.48j, 0.17 + 3.4j]))
    z0 = figures.characteristic_impedance(z_open, z_short)
    assert z0.real == pytest.approx(zc.real, abs=1e-9)
    assert z0.imag == pytest.approx(zc.imag, abs=1e-9)

    # either end's reactance of the other sign moves Z0 off the line's
    wrong = figures.characteristic_impedance(np.conj(z_open), z_short)
    assert np.max(np.abs(wrong - zc)) > 1.0


def test_characteristic_impedance_refuses_garbled_input():
    with pytest.raises(FigureError):
        figures.characteristic_impedance([50.0, 60.0], [50.0])
    with pytest.raises(FigureError):
        figures.characteristic_impedance([np.nan], [50.0])
    with pytest.raises(FigureError):
        figures.characteristic_impedance([0.0], [50.0])


def write_input_impedance(path, freq, impedance):
    rows = [f" {f:.8e} {z.real:.8e} {f:.8e} {z.imag:.8e}" for f, z in zip(freq, impedance)]
    path.write_text("\n".join(rows) + "\n")


def test_impedance_table_of_a_known_line(tmp_path):
    freq = np.arange(1, 9) * 1e9
    zc = 45.0 - 4.0j * np.sqrt(1e9 / freq)
    z_open, z_short = known_line(zc, (0.02 + 0.4j) * freq / 1e9)
    write_input_impedance(tmp_path / "trace_open.txt", freq, z_open)
    write_input_impedance(tmp_path / "trace_short.txt", freq, z_short)
    table = figures.impedance_table(tmp_path / "trace_open.txt", tmp_path / "trace_short.txt", [1e9, 8e9])
    assert table[1e9] == pytest.approx(abs(zc[0]), abs=1e-6)
    assert table[8e9] == pytest.approx(abs(zc[-1]), abs=1e-6)
    assert table[1e9] > table[8e9]


def test_impedance_table_refuses_missing_or_garbled_runs(tmp_path, monkeypatch, capsys):
    freq = np.arange(1, 9) * 1e9
    z_open, z_short = known_line(np.full(8, 50.0 + 0j), 0.4j * freq / 1e9)
    write_input_impedance(tmp_path / "trace_open.txt", freq, z_open)
    write_input_impedance(tmp_path / "trace_short.txt", freq, z_short)
    short = tmp_path / "trace_short.txt"

    with pytest.raises(FigureError):
        figures.impedance_table(tmp_path / "trace_open.txt", tmp_path / "absent.txt", [8e9])
    with pytest.raises(FigureError):
        figures.impedance_table(tmp_path / "trace_open.txt", short, [16e9])

    write_input_impedance(tmp_path / "shifted.txt", freq * 1.01, z_short)
    with pytest.raises(FigureError):
        figures.impedance_table(tmp_path / "trace_open.txt", tmp_path / "shifted.txt", [8e9])
    (tmp_path / "garbled.txt").write_text(short.read_text().replace("e+09", "GHz", 1))
    with pytest.raises(FigureError):
        figures.impedance_table(tmp_path / "trace_open.txt", tmp_path / "garbled.txt", [8e9])

    # the post script fails on a folder without the runs, or with no folder
    empty = tmp_path / "empty"
    empty.mkdir()
    assert figures.main([str(empty)]) == 1
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert figures.main([]) == 1
    assert "z0_8ghz_ohm" not in capsys.readouterr().out


def gaussian_pulse(time, centre, height=0.8):
    main = np.exp(-((time - centre) / 30e-12) ** 2)
    tail = 0.05 * np.exp(-((time - centre - 400e-12) / 300e-12) ** 2)
    return height * (main + tail)


def test_pulse_agreement_of_known_pulses():
    reference_time = np.arange(0, 2e-9, 0.1e-12)
    time = np.arange(0, 2e-9, 0.25e-12)
    reference = gaussian_pulse(reference_time, 150e-12)

    later = figures.pulse_agreement(time, gaussian_pulse(time, 152e-12), reference_time, reference, UI)
    assert later["shift"] == pytest.approx(2e-12, abs=0.02e-12)
    earlier = figures.pulse_agreement(time, gaussian_pulse(time, 148e-12), reference_time, reference, UI)
    assert earlier["shift"] == pytest.approx(-2e-12, abs=0.02e-12)

    taller = figures.pulse_agreement(time, gaussian_pulse(time, 150e-12, 0.816), reference_time, reference, UI)
    assert taller["shift"] == pytest.approx(0.0, abs=0.01e-12)
    assert taller["height"] == pytest.approx(0.02, abs=1e-4)
    assert taller["deviation"] == pytest.approx(0.02, abs=1e-4)
    assert taller["tail"] == pytest.approx(0.02, abs=1e-4)

    shorter = figures.pulse_agreement(time, gaussian_pulse(time, 150e-12, 0.784), reference_time, reference, UI)
    assert shorter["height"] == pytest.approx(-0.02, abs=1e-4)
    assert shorter["deviation"] == pytest.approx(0.02, abs=1e-4)
    assert shorter["tail"] == pytest.approx(-0.02, abs=1e-4)

    # a bump far down the tail counts in the deviation
    bump = gaussian_pulse(time, 150e-12) + 0.012 * 0.8 * np.exp(-((time - 1.2e-9) / 20e-12) ** 2)
    bumped = figures.pulse_agreement(time, bump, reference_time, reference, UI)
    assert bumped["deviation"] == pytest.approx(0.012, rel=0.01)
    assert bumped["height"] == pytest.approx(0.0, abs=1e-6)

    # a pulse on the reference's own axis agrees exactly
    same = figures.pulse_agreement(reference_time, reference, reference_time, reference, UI)
    assert max(abs(value) for value in same.values()) < 1e-12


def test_pulse_agreement_refuses_garbled_input():
    reference_time = np.arange(0, 2e-9, 0.1e-12)
    reference = gaussian_pulse(reference_time, 150e-12)
    with pytest.raises(FigureError):
        figures.pulse_agreement(reference_time[:1000], reference[:1000], reference_time, reference, UI)
    with pytest.raises(FigureError):
        figures.pulse_agreement(reference_time, np.full_like(reference, np.nan), reference_time, reference, UI)
    with pytest.raises(FigureError):
        figures.pulse_agreement(reference_time, reference, reference_time, -reference, UI)
    with pytest.raises(FigureError):
        figures.pulse_agreement(reference_time, reference, reference_time, reference, 2e-9)


def test_bandwidth_of_a_known_pole_and_resonance():
    freq = np.logspace(8, 11, 3001)
    pole = 5e9
    assert figures.bandwidth_3db(freq, np.abs(1 / (1 + 1j * freq / pole))) == pytest.approx(pole, rel=1e-3)

    # second order, zeta 0.3: f3dB = 1.454 fr
    fr, zeta = 6e9, 0.3
    x = freq / fr
    resonance = np.abs(1 / (1 - x * x + 2j * zeta * x))
    assert figures.bandwidth_3db(freq, resonance) == pytest.approx(1.454 * fr, rel=2e-3)


def test_bandwidth_refuses_flat_or_garbled_input():
    freq = np.logspace(8, 10, 50)
    with pytest.raises(FigureError):
        figures.bandwidth_3db(freq, np.ones(50))
    with pytest.raises(FigureError):
        figures.bandwidth_3db(freq[::-1], np.ones(50))
    with pytest.raises(FigureError):
        figures.bandwidth_3db(freq, np.full(50, np.nan))


def test_threshold_and_slope_of_a_known_line():
    current = np.linspace(0, 8e-3, 81)
    power = np.where(current > 1e-3, 0.3 * (current - 1e-3), 1e-6 * current)
    threshold, slope = figures.threshold_and_slope(current, power, 2e-3, 6e-3)
    assert threshold == pytest.approx(1e-3, rel=1e-6)
    assert slope == pytest.approx(0.3, rel=1e-6)
    with pytest.raises(FigureError):
        figures.threshold_and_slope(current, -power, 2e-3, 6e-3)
    with pytest.raises(FigureError):
        figures.threshold_and_slope(current, power, 9e-3, 10e-3)


def test_peak_of_a_known_pulse():
    time = np.arange(0, 400e-12, 1e-12)
    centre = 123.4e-12
    value = 0.7 * np.exp(-((time - centre) / 30e-12) ** 2)
    when, height = figures.peak(time, value)
    assert when == pytest.approx(centre, abs=0.05e-12)
    assert height == pytest.approx(0.7, rel=1e-4)
    with pytest.raises(FigureError):
        figures.peak(time, time)


def damped_step(time, edge, start, final, period=150e-12, decay=100e-12):
    t = np.clip(time - edge, 0, None)
    return np.where(time < edge, start, final + (start - final) * np.exp(-t / decay) * np.cos(2 * np.pi * t / period))


def test_ringing_signs_of_known_steps():
    time = np.arange(0, 3e-9, 0.5e-12)
    first, second = figures.ringing(time, damped_step(time, 0.5e-9, 1.0, 2.0), 0.5e-9, 3e-9)
    assert first > 0.3 and second < -0.1
    first, second = figures.ringing(time, damped_step(time, 0.5e-9, 2.0, 1.0), 0.5e-9, 3e-9)
    assert first < -0.3 and second > 0.1

    # an overdamped step has no second extreme of the other sign
    plain = np.where(time < 0.5e-9, 1.0, 2.0 - np.exp(-np.clip(time - 0.5e-9, 0, None) / 50e-12))
    first, second = figures.ringing(time, plain, 0.5e-9, 3e-9)
    assert first == pytest.approx(0.0, abs=1e-9) and second == pytest.approx(0.0, abs=1e-9)


def test_ringing_refuses_a_flat_or_short_record():
    time = np.arange(0, 3e-9, 0.5e-12)
    with pytest.raises(FigureError):
        figures.ringing(time, np.ones_like(time), 0.5e-9, 3e-9)
    with pytest.raises(FigureError):
        figures.ringing(time, damped_step(time, 0.5e-9, 1.0, 2.0), 0.5e-9, 0.505e-9)


def test_rise_time_of_a_known_exponential():
    time = np.arange(0, 300e-12, 0.05e-12)
    tau = 9.1e-12
    value = 1 - np.exp(-time / tau)
    value = value / value[-1]
    assert figures.rise_time(time, value) == pytest.approx(np.log(9) * tau, rel=1e-3)
    with pytest.raises(FigureError):
        figures.rise_time(time, np.zeros_like(time))


def test_printed_reads_figures_and_refuses_missing_ones():
    log = "junk line\nloss_db = 3.0012e+00\nv(light) = 1.5e-3\nvcsel_bw  =  8.99e+09 at= 1e9\n"
    assert figures.printed(log, ["loss_db", "v(light)", "vcsel_bw"]) == {
        "loss_db": 3.0012, "v(light)": 1.5e-3, "vcsel_bw": 8.99e9}
    with pytest.raises(FigureError):
        figures.printed(log, ["slope_w_a"])
    with pytest.raises(FigureError):
        figures.printed("loss_db = nan\n", ["loss_db"])


def test_columns_refuses_garbled_or_missing_data(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" 0.0 1.0 0.0 2.0\n 1.0 3.0 1.0 4.0\n")
    x, first, second = figures.columns(good, 2)
    assert list(x) == [0.0, 1.0] and list(first) == [1.0, 3.0] and list(second) == [2.0, 4.0]

    bad = tmp_path / "bad.txt"
    bad.write_text(" 0.0 1.0\n 1.0 nan-ish\n")
    with pytest.raises(FigureError):
        figures.columns(bad, 1)
    short = tmp_path / "short.txt"
    short.write_text(" 0.0 1.0 0.0\n 1.0 2.0 1.0\n")
    with pytest.raises(FigureError):
        figures.columns(short, 2)
    with pytest.raises(FigureError):
        figures.columns(tmp_path / "absent.txt", 1)


def test_run_fails_on_a_broken_deck(tmp_path):
    with pytest.raises(FigureError):
        figures.run("broken\nR1 a 0 1k\n.control\nop\nprint v(nowhere)\n.endc\n.end\n", tmp_path)


def test_tools_fail_without_the_compiled_laser(monkeypatch, tmp_path):
    monkeypatch.setattr(figures, "VCSEL_OSDI", tmp_path / "vcsel.osdi")
    with pytest.raises(FigureError):
        figures.tools()
    monkeypatch.setattr(figures.shutil, "which", lambda name: None)
    with pytest.raises(FigureError):
        figures.tools()
