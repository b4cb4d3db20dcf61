# -----------------------------------------------------------------------------
# test_tables.py  Sizing tables refuse to run without the kit
# -----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "sizing" / "tables.py"


def run(environment, folder):
    done = subprocess.run([sys.executable, str(SCRIPT), "--corner", "tt"], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=60)
    return done.returncode, done.stderr


def test_unset_pdk_root_fails_plainly(tmp_path):
    environment = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
    code, message = run(environment, tmp_path)
    assert code != 0
    assert "PDK_ROOT is not set" in message


def test_pdk_root_without_the_kit_fails(tmp_path):
    (tmp_path / "nokit").mkdir()
    code, message = run(os.environ | {"PDK_ROOT": str(tmp_path / "nokit")}, tmp_path)
    assert code != 0
    assert "no ASAP7 models" in message
