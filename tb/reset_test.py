# -----------------------------------------------------------------------------
# reset_test.py  Runs the reset bench and reads its counts
# -----------------------------------------------------------------------------

import re
import resource
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tb" / "reset_tb.sv"
TOP = ROOT / "rtl" / "guavel_logic.sv"

COUNT_LINES = ("unknown_outputs", "edges_checked")


class ResetTestError(Exception):
    pass


def parse_reset_log(text):
    """Counts from the bench's log. Each count line must appear exactly once."""
    counts = {}
    for name in COUNT_LINES:
        found = [line for line in text.splitlines() if line.startswith(name)]
        if len(found) != 1:
            raise ResetTestError(f"expected one '{name}' line, found {len(found)}")
        match = re.fullmatch(rf"{name} = (\d+)", found[0].strip())
        if match is None:
            raise ResetTestError(f"garbled line: {found[0]!r}")
        counts[name] = int(match.group(1))

    if counts["edges_checked"] == 0:
        raise ResetTestError("no clock edge was checked")
    return counts


def _child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_reset_test(folder):
    """Compile every RTL file with the reset bench, run it in `folder` and
    return the unknown outputs, the edges checked and the CPU seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ResetTestError(f"{tool} is not on PATH")
    if not TOP.is_file():
        raise ResetTestError(f"{TOP.relative_to(ROOT)} does not exist")

    sources = sorted((ROOT / "rtl").glob("*.sv"))
    image = folder / "reset_tb.vvp"
    cpu_start = _child_cpu()

    # compile
    build = subprocess.run(
        ["iverilog", "-g2012", "-s", "reset_tb", "-o", str(image), *map(str, sources), str(BENCH)],
        cwd=folder, capture_output=True, text=True)
    (folder / "compile.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise ResetTestError(f"reset bench does not compile:\n{build.stderr}")

    # run
    run = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    (folder / "reset_tb.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise ResetTestError(f"reset bench exited with {run.returncode}:\n{run.stderr}")

    counts = parse_reset_log(run.stdout)
    counts["cpu_s"] = round(_child_cpu() - cpu_start, 3)
    return counts
