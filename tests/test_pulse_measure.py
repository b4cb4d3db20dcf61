# -----------------------------------------------------------------------------
# test_pulse_measure.py  Pulse charge and height figures on known logs
# -----------------------------------------------------------------------------

import pytest

import pulse_measure as pm


def charge_log(step=4.0, offset=-1.0, changes=None):
    """Log of a charge bench whose charges rise by `step` fC a code, with
    {(kind, code): value} overriding single entries."""
    changes = changes or {}
    lines = ["Circuit: pulse charge", "Transient analysis"]
    for kind in pm.KINDS:
        for code in range(pm.CODES):
            value = changes.get((kind, code), offset + step * code)
            lines.append(f"{pm.charge_name(kind, code)} = {value}")
    lines.append("charge_equal_fc = 0.07")
    return "\n".join(lines) + "\n"


def peak_log(**changes):
    values = {
        "sunk_one_ma": 2.0, "sunk_zero_ma": 2.4,
        "sourced_one_ma": 2.3, "sourced_zero_ma": 2.0,
        "mirror_in_peak_one_ma": 2.4, "mirror_in_peak_zero_ma": 2.5,
        "dac_one_ma": 1.9, "dac_zero_ma": 2.3,
        "mirror_delay_one_ps": 2.9, "mirror_delay_zero_ps": 3.1,
    }
    values.update(changes)
    return "\n".join(f"{name} = {value}" for name, value in values.items()) + "\n"


# -----------------------------------------------------------------------------
# Charge against code
# -----------------------------------------------------------------------------

def test_steady_rise_has_no_nonrising_step_and_its_least_step():
    figures = pm.charge_figures(charge_log(step=4.0))
    assert figures["charge_nonrising_steps"] == 0
    assert figures["charge_step_min_fc"] == pytest.approx(4.0)


def test_least_step_follows_a_halved_step():
    figures = pm.charge_figures(charge_log(step=2.0))
    assert figures["charge_step_min_fc"] == pytest.approx(2.0)


def test_a_dip_counts_once_in_any_case():
    for kind in pm.KINDS:
        log = charge_log(changes={(kind, 8): 20.0})      # 31 expected, under code 7 at 27
        figures = pm.charge_figures(log)
        assert figures["charge_nonrising_steps"] == 1
        assert figures["charge_step_min_fc"] == pytest.approx(20.0 - 27.0)


def test_a_flat_step_does_not_rise():
    log = charge_log(changes={("sourced_zero", 5): 15.0})  # equals code 4
    assert pm.charge_figures(log)["charge_nonrising_steps"] == 1


def test_falling_series_counts_every_step():
    log = charge_log(step=-3.0)
    assert pm.charge_figures(log)["charge_nonrising_steps"] == len(pm.KINDS) * (pm.CODES - 1)


def test_charge_table_keeps_code_order():
    table = pm.charge_table(charge_log(step=4.0, offset=1.0))
    assert table["sunk_one"][0] == pytest.approx(1.0)
    assert table["sunk_one"][15] == pytest.approx(61.0)


def test_missing_code_fails():
    log = charge_log().replace(pm.charge_name("sunk_zero", 11) + " =", "lost =")
    with pytest.raises(pm.PulseMeasureError, match="charge_sunk_zero_c11_fc"):
        pm.charge_figures(log)


def test_garbled_value_fails():
    log = charge_log().replace(f"{pm.charge_name('sourced_one', 3)} = 11.0", f"{pm.charge_name('sourced_one', 3)} = 1l.0")
    with pytest.raises(pm.PulseMeasureError, match="not a number"):
        pm.charge_figures(log)


def test_repeated_value_fails():
    log = charge_log() + f"{pm.charge_name('sunk_one', 0)} = -1.0\n"
    with pytest.raises(pm.PulseMeasureError, match="twice"):
        pm.charge_figures(log)


def test_not_a_number_fails():
    log = charge_log().replace(f"{pm.charge_name('sunk_one', 2)} = 7.0", f"{pm.charge_name('sunk_one', 2)} = nan")
    with pytest.raises(pm.PulseMeasureError, match="not finite"):
        pm.charge_figures(log)


# -----------------------------------------------------------------------------
# Code-15 heights
# -----------------------------------------------------------------------------

def test_peak_is_the_largest_height_in_either_order():
    assert pm.peak_figures(peak_log(sunk_zero_ma=2.4, sourced_one_ma=2.3))["pulse_peak_ma"] == pytest.approx(2.4)
    assert pm.peak_figures(peak_log(sunk_zero_ma=2.3, sourced_one_ma=2.45))["pulse_peak_ma"] == pytest.approx(2.45)
    assert pm.peak_figures(peak_log(sunk_one_ma=2.6))["pulse_peak_ma"] == pytest.approx(2.6)
    assert pm.peak_figures(peak_log(sourced_zero_ma=2.7))["pulse_peak_ma"] == pytest.approx(2.7)


def test_gain_compares_each_level_with_its_own_input():
    # one: 2.3 / 2.4, zero: 2.0 / 2.5
    assert pm.peak_figures(peak_log())["mirror_gain_pct"] == pytest.approx(100 * 2.3 / 2.4)
    swapped = peak_log(sourced_one_ma=2.0, sourced_zero_ma=2.3, mirror_in_peak_one_ma=2.5, mirror_in_peak_zero_ma=2.4)
    assert pm.peak_figures(swapped)["mirror_gain_pct"] == pytest.approx(100 * 2.3 / 2.4)


def test_gain_over_unity_shows():
    figures = pm.peak_figures(peak_log(sourced_one_ma=3.0, mirror_in_peak_one_ma=2.4))
    assert figures["mirror_gain_pct"] == pytest.approx(125.0)


def test_full_scale_and_delay_are_the_larger_level():
    figures = pm.peak_figures(peak_log(dac_one_ma=2.45, dac_zero_ma=2.3, mirror_delay_one_ps=3.4, mirror_delay_zero_ps=3.1))
    assert figures["dac_full_scale_ma"] == pytest.approx(2.45)
    assert figures["mirror_delay_ps"] == pytest.approx(3.4)
    figures = pm.peak_figures(peak_log(dac_one_ma=2.3, dac_zero_ma=2.45, mirror_delay_one_ps=3.1, mirror_delay_zero_ps=3.4))
    assert figures["dac_full_scale_ma"] == pytest.approx(2.45)
    assert figures["mirror_delay_ps"] == pytest.approx(3.4)


def test_no_mirror_input_fails():
    with pytest.raises(pm.PulseMeasureError, match="no current"):
        pm.peak_figures(peak_log(mirror_in_peak_zero_ma=0.0))


def test_missing_height_fails():
    log = "\n".join(line for line in peak_log().splitlines() if not line.startswith("sourced_zero_ma"))
    with pytest.raises(pm.PulseMeasureError, match="sourced_zero_ma"):
        pm.peak_figures(log)


# -----------------------------------------------------------------------------
# Command
# -----------------------------------------------------------------------------

def test_command_prints_figures(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(charge_log(step=4.0))
    assert pm.main(["pulse_measure.py", "charge", str(log)]) == 0
    out = capsys.readouterr().out
    assert "charge_nonrising_steps = 0" in out
    assert "charge_step_min_fc = 4" in out


def test_command_fails_on_a_missing_log(tmp_path, capsys):
    assert pm.main(["pulse_measure.py", "peak", str(tmp_path / "absent.log")]) == 1
    assert capsys.readouterr().out.startswith("error:")


def test_command_fails_on_an_empty_log(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text("")
    assert pm.main(["pulse_measure.py", "charge", str(log)]) == 1
    assert "error:" in capsys.readouterr().out


def test_command_refuses_an_unknown_figure(tmp_path, capsys):
    assert pm.main(["pulse_measure.py", "swing", str(tmp_path / "run.log")]) == 2
