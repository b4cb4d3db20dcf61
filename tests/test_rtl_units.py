# -----------------------------------------------------------------------------
# test_rtl_units.py  Icarus unit benches of the logic's leaf modules
# -----------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import pytest

import prbs

ROOT = Path(__file__).resolve().parents[1]
UNITS = ("prbs_gen", "ser32to8", "sampler_capture", "prbs_check", "scan_map", "registers")
PRBS_WORDS = 24


class UnitBenchError(Exception):
    pass


def run_unit(name, folder, plusargs=()):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise UnitBenchError(f"{tool} is not on PATH")

    image = folder / f"{name}.vvp"
    build = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-o", str(image),
         str(ROOT / "rtl" / f"{name}.sv"), str(ROOT / "tb" / "unit" / f"{name}_tb.sv")],
        capture_output=True, text=True)
    if build.returncode != 0:
        raise UnitBenchError(f"{name} does not compile:\n{build.stderr}")

    run = subprocess.run(["vvp", "-n", str(image), *plusargs],
                         cwd=folder, capture_output=True, text=True)
    if run.returncode != 0:
        raise UnitBenchError(f"{name} bench exited with {run.returncode}:\n{run.stderr}")
    return run.stdout


def check_log(name, log):
    lines = log.splitlines()
    misses = [line for line in lines if line.startswith(("MISMATCH", "FAIL"))]
    if misses:
        raise UnitBenchError(f"{name}: " + "\n".join(misses[:20]))
    if f"PASS {name}" not in lines:
        raise UnitBenchError(f"{name}: no PASS line")


def prbs_words(folder):
    bits = prbs.prbs7(32 * PRBS_WORDS, 0x7F)
    words = [sum(int(bit) << i for i, bit in enumerate(bits[32 * k:32 * k + 32]))
             for k in range(PRBS_WORDS)]
    path = folder / "prbs_words.hex"
    path.write_text("".join(f"{word:08x}\n" for word in words))
    return path


# -----------------------------------------------------------------------------
# Log checks
# -----------------------------------------------------------------------------

def test_log_with_pass_line_passes():
    check_log("ser32to8", "checked = 157 mismatches = 0\nPASS ser32to8\n")


@pytest.mark.parametrize("log", [
    "checked = 157 mismatches = 0\n",
    "PASS prbs_gen\n",
    "MISMATCH word 3 byte 1: d = 00, expected 5a\nPASS ser32to8\n",
    "FAIL ser32to8\n",
    "",
])
def test_log_without_clean_pass_fails(log):
    with pytest.raises(UnitBenchError):
        check_log("ser32to8", log)


# -----------------------------------------------------------------------------
# Benches
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name", UNITS)
def test_unit_bench(name, tmp_path):
    plusargs = ()
    if name == "prbs_gen":
        plusargs = (f"+expected={prbs_words(tmp_path)}",)
    check_log(name, run_unit(name, tmp_path, plusargs))


def test_prbs_gen_bench_fails_on_wrong_words(tmp_path):
    path = prbs_words(tmp_path)
    lines = path.read_text().splitlines()
    lines[3] = f"{int(lines[3], 16) ^ 1:08x}"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(UnitBenchError, match="MISMATCH PRBS7 word 3"):
        check_log("prbs_gen", run_unit("prbs_gen", tmp_path, (f"+expected={path}",)))


def test_prbs_gen_bench_fails_without_expected_words(tmp_path):
    with pytest.raises(UnitBenchError):
        check_log("prbs_gen", run_unit("prbs_gen", tmp_path))
