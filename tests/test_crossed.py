# -----------------------------------------------------------------------------
# test_crossed.py  Crossed-corner table from signoff sim output
# -----------------------------------------------------------------------------

import tomllib
from pathlib import Path

import pytest

import crossed
from crossed import CrossedError

CASES = Path(__file__).resolve().parent / "cases"
SS_COLD_HIGH = crossed.CROSSINGS[0]
FF_COLD_RC_HIGH = crossed.CROSSINGS[2]

DELAYER_ROWS = [crossed.Row("delayer_step", "delayer", "ps", 0, 16), crossed.Row("delayer_span", "delayer", "ps", 12)]


def run_of(case, crossing=SS_COLD_HIGH, bench="delayer"):
    run = crossed.Run(bench, crossing, Path("unused"))
    text = (CASES / case).read_text()
    run.verdicts = crossed.parse_output(text, crossing.label)
    if not run.verdicts:
        run.error = crossed.run_error(text)
    return run


# ---- reading rows ---------------------------------------------------------------

def test_met_rows_give_pass_and_the_worst_figure():
    run = run_of("crossed_delayer_met.log")
    assert run.verdicts["delayer_step"].status == "met"
    assert run.verdicts["delayer_step"].value == pytest.approx(12.8044)
    assert run.verdicts["delayer_span"].value == pytest.approx(37.7184)
    assert [crossed.cell(run, row) for row in DELAYER_ROWS] == ["pass", "pass"]
    assert crossed.failures([run], DELAYER_ROWS) == []


def test_missed_row_shows_its_figure_and_is_listed():
    run = run_of("crossed_delayer_missed.log")
    assert [crossed.cell(run, row) for row in DELAYER_ROWS] == ["17.25 miss", "pass"]
    listed = crossed.failures([run], DELAYER_ROWS)
    assert len(listed) == 1
    assert listed[0].startswith("``delayer_step`` at ss_cold_vdd_high: 17.25 ps")


def test_report_row_shows_its_figure():
    run = run_of("crossed_serializer.log", FF_COLD_RC_HIGH, "serializer")
    rows = [crossed.Row("serializer_errors", "serializer", "bits", None, 0),
            crossed.Row("serializer_bits", "serializer", "bits", 72),
            crossed.Row("serializer_cpu_report", "serializer", "s")]
    assert [crossed.cell(run, row) for row in rows] == ["pass", "pass", "121.4"]
    assert crossed.failures([run], rows) == []


def test_row_at_another_point_is_refused():
    text = (CASES / "crossed_delayer_met.log").read_text()
    with pytest.raises(CrossedError, match="not at ss_cold$"):
        crossed.parse_output(text, "ss_cold")
    with pytest.raises(CrossedError, match="vdd=0.735, not at ss_cold vdd=0.665"):
        crossed.parse_output(text, "ss_cold vdd=0.665")


def test_garbled_row_line_fails():
    with pytest.raises(CrossedError, match="unread row line"):
        crossed.parse_output((CASES / "crossed_garbled.log").read_text(), SS_COLD_HIGH.label)


def test_row_printed_twice_fails():
    with pytest.raises(CrossedError, match="printed twice"):
        crossed.parse_output((CASES / "crossed_twice.log").read_text(), SS_COLD_HIGH.label)


# ---- runs that give nothing ---------------------------------------------------------

def test_unmeasured_rows_are_failures():
    run = run_of("crossed_not_measured.log")
    assert [crossed.cell(run, row) for row in DELAYER_ROWS] == ["no value", "no value"]
    assert crossed.failures([run], DELAYER_ROWS) == [
        "``delayer_step`` at ss_cold_vdd_high: timestep too small at 1.2e-10",
        "``delayer_span`` at ss_cold_vdd_high: timestep too small at 1.2e-10",
    ]


def test_signoff_error_fills_every_row_with_error():
    run = run_of("crossed_signoff_error.log", bench="swing_ck8_buffer")
    row = crossed.Row("swing_ck8_buffer", "swing_ck8_buffer", "mV", 300)
    assert run.error.startswith("SIGNOFF ERROR: the deck of bench swing_ck8_buffer never uses {cscale}")
    assert crossed.cell(run, row) == "error"
    assert crossed.failures([run], [row]) == [f"``swing_ck8_buffer`` at ss_cold_vdd_high gave no rows: {run.error}"]


def test_row_left_out_of_the_output_is_a_failure():
    run = run_of("crossed_delayer_met.log")
    del run.verdicts["delayer_span"]
    assert crossed.cell(run, DELAYER_ROWS[1]) == "no result"
    assert crossed.failures([run], DELAYER_ROWS) == ["``delayer_span`` at ss_cold_vdd_high was not printed"]


# ---- configuration ---------------------------------------------------------------

def test_rows_come_through_includes_with_their_limits():
    rows = crossed.config_rows(CASES / "crossed_config.toml", root=CASES.parents[1])
    assert [(row.name, row.bench, row.limit, row.unit) for row in rows] == [
        ("delayer_step", "delayer", "0 to 16", "ps"),
        ("serializer_cpu_report", "serializer", "none", "s"),
        ("delayer_span", "delayer", ">= 12", "ps"),
    ]


def test_missing_include_fails(tmp_path):
    with pytest.raises(CrossedError, match="crossed_config_rows.toml"):
        crossed.config_rows(CASES / "crossed_config.toml", root=tmp_path)


def test_garbled_configuration_fails(tmp_path):
    (tmp_path / "bad.toml").write_text("[[spec]\nname = 1\n")
    with pytest.raises(CrossedError, match="bad.toml"):
        crossed.config_rows(tmp_path / "bad.toml", root=tmp_path)


def test_headings_match_the_corners_that_run():
    """Each column's heading against the corner and --at change that the run uses."""
    root = crossed.ROOT
    corners = {}
    for path in (root / crossed.CONFIG, root / "signoff/guavel.limits.toml"):
        for entry in tomllib.loads(path.read_text()).get("corner", []):
            corners[entry["name"]] = entry
    for crossing in crossed.CROSSINGS:
        corner = dict(corners[crossing.corner])
        for change in crossing.at:
            name, value = change.split("=")
            corner[name] = float(value)
        spread = round(100 * (corner["params"]["rscale"] - 1))
        assert corner["params"]["cscale"] == corner["params"]["rscale"]
        assert crossing.heading == (f"{corner['process']} {corner['temp']} C", f"{corner['vdd']:.3f} V", f"RC {spread:+d} %")


def test_crossings_are_the_six_asked_for():
    wanted = {("ss", 0, 0.735, 15), ("ff", 85, 0.665, -15), ("ff", 0, 0.735, 15), ("ff", 85, 0.735, 15),
              ("ss", 0, 0.665, -15), ("ss", 85, 0.665, -15)}
    found = set()
    for crossing in crossed.CROSSINGS:
        process, temp, _ = crossing.heading[0].split()
        found.add((process, int(temp), float(crossing.heading[1].split()[0]), int(crossing.heading[2].split()[1])))
    assert found == wanted


# ---- table ----------------------------------------------------------------------

def test_table_names_the_tree_and_keeps_rows_whole():
    runs = [run_of("crossed_delayer_missed.log")]
    text = crossed.render(runs, DELAYER_ROWS, [SS_COLD_HIGH], [("delayer", ("delayer",))], "805cbe4", ["benches/measure.py"])
    assert "commit 805cbe4 with uncommitted changes to ``benches/measure.py``" in text
    table = text.split("\n\n")[2].splitlines()
    assert table[1].split() == ["Block", "Row", "Limit", "ss", "0", "C"]
    assert table[5].split() == ["delayer", "delayer_step", "0", "to", "16", "ps", "17.25", "miss"]
    assert table[6].split() == ["delayer", "delayer_span", ">=", "12", "ps", "pass"]
    assert "- ``delayer_step`` at ss_cold_vdd_high: 17.25 ps" in text
    report = crossed.render([run_of("crossed_serializer.log", FF_COLD_RC_HIGH, "serializer")],
                            [crossed.Row("serializer_cpu_report", "serializer", "s")], [FF_COLD_RC_HIGH],
                            [("serializer", ("ser8to2",))], "805cbe4", [])
    assert report.split("\n\n")[2].splitlines()[5].split() == ["ser8to2", "serializer_cpu_report", "report", "(s)", "121.4"]
    assert "working tree of commit 805cbe4." in report


def test_tree_without_git_fails(tmp_path):
    with pytest.raises(CrossedError, match="gives no commit"):
        crossed.tree_state(tmp_path)


# ---- rereading earlier runs -------------------------------------------------------

def test_tree_file_keeps_commit_and_changes(tmp_path):
    crossed.write_tree(tmp_path / "tree.txt", "805cbe4", ["benches/measure.py", "circuits/bias.sp"])
    assert crossed.read_tree(tmp_path / "tree.txt") == ("805cbe4", ["benches/measure.py", "circuits/bias.sp"])


def test_garbled_or_missing_tree_file_fails(tmp_path):
    (tmp_path / "tree.txt").write_text("commit 805cbe4\nchanged\n")
    with pytest.raises(CrossedError, match="unread line"):
        crossed.read_tree(tmp_path / "tree.txt")
    (tmp_path / "tree.txt").write_text("changed benches/measure.py\n")
    with pytest.raises(CrossedError, match="names no commit"):
        crossed.read_tree(tmp_path / "tree.txt")
    with pytest.raises(CrossedError, match="missing"):
        crossed.read_tree(tmp_path / "none.txt")


def test_reread_takes_the_log_and_fails_without_one(tmp_path):
    folder = tmp_path / "delayer" / SS_COLD_HIGH.name
    folder.mkdir(parents=True)
    run = crossed.Run("delayer", SS_COLD_HIGH, folder)
    with pytest.raises(CrossedError, match="never run there"):
        crossed.reread(run)
    (folder / "sim.log").write_text((CASES / "crossed_delayer_missed.log").read_text())
    assert crossed.cell(crossed.reread(run), DELAYER_ROWS[0]) == "17.25 miss"
