# -----------------------------------------------------------------------------
# test_reset_test.py  Reset bench log reader and one run
# -----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))

from reset_test import ResetTestError, parse_reset_log, run_reset_test  # noqa: E402

GOOD_LOG = """\
unknown d = xxxxxxxx at 250000
unknown_outputs = 3
edges_checked = 17509
reset_tb.sv:96: $finish called at 3508350000 (1fs)
"""

# 3 us after release: two edges a CK2 period and two a CKW period
LEAST_EDGES = 2 * 6000 + 2 * 1500


def test_good_log():
    assert parse_reset_log(GOOD_LOG) == {"unknown_outputs": 3, "edges_checked": 17509}


@pytest.mark.parametrize("log", [
    GOOD_LOG.replace("unknown_outputs = 3", "unknown_outputs = three"),
    GOOD_LOG.replace("edges_checked = 17509", "edges_checked = 17509 of 20000"),
    GOOD_LOG.replace("unknown_outputs = 3", "unknown_outputs = -3"),
    GOOD_LOG + "unknown_outputs = 0\n",
    GOOD_LOG.replace("edges_checked = 17509", "edges_checked = 0"),
])
def test_garbled_log_fails(log):
    with pytest.raises(ResetTestError):
        parse_reset_log(log)


@pytest.mark.parametrize("line", ["unknown_outputs = 3\n", "edges_checked = 17509\n"])
def test_missing_line_fails(line):
    with pytest.raises(ResetTestError):
        parse_reset_log(GOOD_LOG.replace(line, ""))


def test_empty_log_fails():
    with pytest.raises(ResetTestError):
        parse_reset_log("")


def test_reset_run(tmp_path):
    counts = run_reset_test(tmp_path)
    assert counts["edges_checked"] >= LEAST_EDGES
    assert counts["unknown_outputs"] == 0, (tmp_path / "reset_tb.log").read_text()[:2000]
