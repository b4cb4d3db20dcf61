# -----------------------------------------------------------------------------
# rtl_words.py  Serial bits of the RTL's 32:8 stage for the lane
# -----------------------------------------------------------------------------
"""The lane's sent bits, taken from the pattern generator and the 32:8 stage
in Icarus with PRBS7 selected from reset. Bit 8k + j is d[j] in CK2 cycle k,
counted from the first cycle that carries the seed's bits."""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SOURCES = (ROOT / "rtl" / "prbs_gen.sv", ROOT / "rtl" / "ser32to8.sv", ROOT / "tb" / "words_tb.sv")
LANES = 8

# The bench's line 0 is the CKW edge that loads the first word. ser32to8 puts
# byte 0 of a word on d one CK2 cycle after that edge.
WORD_LATENCY_CYCLES = 1

LINE = re.compile(r"d (\d+) ([01]{8})")
END = re.compile(r"cycles_printed = (\d+)")
FINISH = re.compile(r"\S+:\d+: \$finish called at \d+ \(\w+\)")


class RtlWordsError(Exception):
    pass


def parse_words(text, cycles):
    """Serial bits of `cycles` CK2 cycles from the bench's printout."""
    if cycles < 1:
        raise RtlWordsError(f"cycle count must be positive, got {cycles}")
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    lines = [line for line in lines if not FINISH.fullmatch(line)]

    ends = [END.fullmatch(line) for line in lines if line.startswith("cycles_printed")]
    if len(ends) != 1 or ends[0] is None:
        raise RtlWordsError("no single well-formed 'cycles_printed' line")
    printed = int(ends[0].group(1))

    rows = [line for line in lines if not line.startswith("cycles_printed")]
    if len(rows) != printed:
        raise RtlWordsError(f"{len(rows)} data lines for {printed} cycles printed")
    needed = cycles + WORD_LATENCY_CYCLES
    if printed < needed:
        raise RtlWordsError(f"{printed} cycles printed, {needed} needed")

    bits = np.zeros(LANES * cycles, dtype=np.uint8)
    for index, row in enumerate(rows[:needed]):
        match = LINE.fullmatch(row)
        if match is None or int(match.group(1)) != index:
            raise RtlWordsError(f"garbled line {index}: {row!r}")
        if index < WORD_LATENCY_CYCLES:
            continue
        cycle = index - WORD_LATENCY_CYCLES
        # printed d[7] first
        bits[LANES * cycle:LANES * (cycle + 1)] = [int(c) for c in reversed(match.group(2))]
    return bits


def rtl_bits(folder, cycles):
    """Run the words bench in `folder` and return 8 * cycles serial bits.
    The bits are also written to bits.txt in the folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RtlWordsError(f"{tool} is not on PATH")
    for source in SOURCES:
        if not source.is_file():
            raise RtlWordsError(f"{source.relative_to(ROOT)} does not exist")

    # compile and run
    image = folder / "words_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-s", "words_tb", "-o", str(image), *map(str, SOURCES)],
                           cwd=folder, capture_output=True, text=True)
    if build.returncode != 0:
        raise RtlWordsError(f"words bench does not compile:\n{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(image), f"+cycles={cycles + WORD_LATENCY_CYCLES}"],
                         cwd=folder, capture_output=True, text=True)
    (folder / "words_tb.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise RtlWordsError(f"words bench exited with {run.returncode}:\n{run.stderr}")

    bits = parse_words(run.stdout, cycles)
    (folder / "bits.txt").write_text("".join(str(bit) for bit in bits) + "\n")
    return bits
