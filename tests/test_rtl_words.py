# -----------------------------------------------------------------------------
# test_rtl_words.py  Lane bits from the RTL pattern generator
# -----------------------------------------------------------------------------

import numpy as np
import pytest

import prbs
from rtl_words import RtlWordsError, parse_words, rtl_bits

CYCLES = 40


def dump(rows, printed=None):
    lines = [f"d {index} {row}" for index, row in enumerate(rows)]
    lines.append(f"cycles_printed = {len(rows) if printed is None else printed}")
    lines.append("tb/words_tb.sv:38: $finish called at 24251000 (1fs)")
    return "\n".join(lines) + "\n"


def byte_rows(bits):
    # d[7] printed first
    return [format(int("".join(str(b) for b in reversed(bits[8 * k:8 * k + 8])), 2), "08b")
            for k in range(len(bits) // 8)]


def test_rtl_bits_are_prbs7_from_the_seed(tmp_path):
    bits = rtl_bits(tmp_path, CYCLES)
    assert bits.dtype == np.uint8
    assert np.array_equal(bits, prbs.prbs7(8 * CYCLES, 0x7F))
    assert (tmp_path / "bits.txt").read_text().strip() == "".join(str(b) for b in bits)


def test_parser_on_known_dump():
    bits = prbs.prbs7(8 * 5, 0x7F)
    rows = ["00000000"] + byte_rows(bits)
    assert np.array_equal(parse_words(dump(rows), 5), bits)


def test_parser_reads_d0_first():
    # only d[0] set in the first data cycle
    rows = ["00000000", "00000001", "10000000"]
    assert list(parse_words(dump(rows), 2)) == [1, 0, 0, 0, 0, 0, 0, 0] + [0, 0, 0, 0, 0, 0, 0, 1]


@pytest.mark.parametrize("text", [
    dump(["00000000", "0000x000", "00000000"]),
    dump(["00000000", "000000001", "00000000"]),
    dump(["00000000", "00000000", "00000000"]).replace("d 2 ", "d 3 "),
    dump(["00000000", "00000000", "00000000"]).replace("cycles_printed = 3\n", ""),
    dump(["00000000", "00000000", "00000000"], printed=4),
    "garbage\n",
    "",
])
def test_garbled_dump_fails(text):
    with pytest.raises(RtlWordsError):
        parse_words(text, 2)


def test_short_dump_fails():
    with pytest.raises(RtlWordsError, match="needed"):
        parse_words(dump(["00000000", "11111111"]), 2)
