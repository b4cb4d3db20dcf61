# -----------------------------------------------------------------------------
# test_prbs.py  PRBS7 generator and register sources
# -----------------------------------------------------------------------------

import re

import numpy as np
import pytest

import prbs


# -----------------------------------------------------------------------------
# sequence
# -----------------------------------------------------------------------------

def test_first_bits_from_seed():
    # worked by hand from b[n] = b[n-6] xor b[n-7]
    assert "".join(map(str, prbs.prbs7(21))) == "1111111" "0000001" "0000011"
    assert "".join(map(str, prbs.prbs7(15, seed=0x40))) == "1000000" "1000001" "1"


def test_period_is_127():
    bits = prbs.prbs7(3 * 127)
    assert np.array_equal(bits[:127], bits[127:254])
    assert np.array_equal(bits[:127], bits[254:])
    for period in range(1, 127):
        assert not np.array_equal(bits[:127], np.roll(bits[:127], period))


def test_balance_in_any_period():
    bits = prbs.prbs7(300, seed=0x35)
    for start in (0, 5, 126, 170):
        window = bits[start:start + 127]
        assert np.count_nonzero(window == 1) == 64
        assert np.count_nonzero(window == 0) == 63


def test_every_seed_gives_the_same_cycle():
    reference = "".join(map(str, prbs.prbs7(254)))
    for seed in (0x01, 0x2A, 0x7E):
        head = "".join(map(str, prbs.prbs7(127, seed=seed)))
        assert head in reference


def test_bad_seed_and_count():
    for seed in (0, 128, -1):
        with pytest.raises(ValueError):
            prbs.prbs7(10, seed=seed)
    with pytest.raises(ValueError):
        prbs.prbs7(-1)


# -----------------------------------------------------------------------------
# register inputs
# -----------------------------------------------------------------------------

def test_register_mapping():
    # serial bit 29 = 8*3 + 5 lands on d5, fourth register bit
    bits = np.zeros(64, dtype=int)
    bits[29] = 1
    streams = prbs.register_streams(bits)
    assert streams.shape == (8, 8)
    assert np.argwhere(streams).tolist() == [[5, 3]]

    bits = np.zeros(16, dtype=int)
    bits[[0, 8, 1]] = 1
    streams = prbs.register_streams(bits)
    assert streams[0].tolist() == [1, 1]
    assert streams[1].tolist() == [1, 0]


def test_register_mapping_rejects_bad_streams():
    with pytest.raises(ValueError):
        prbs.register_streams(np.ones(12, dtype=int))
    with pytest.raises(ValueError):
        prbs.register_streams([0, 1, 2, 0, 1, 0, 1, 0])
    with pytest.raises(ValueError):
        prbs.register_streams([])


# -----------------------------------------------------------------------------
# PWL sources
# -----------------------------------------------------------------------------

def _points(text):
    body = text.replace("\n+", " ")
    assert body.startswith("PWL(") and body.endswith(")")
    words = body[4:-1].split()
    times = np.array([float(word.rstrip("p")) * 1e-12 for word in words[0::2]])
    return times, words[1::2]


def test_pwl_text_exact():
    text = prbs.pwl_text([0, 1, 1, 0], 500e-12, 0, 0.7, edge=20e-12, start=100e-12)
    assert text == "PWL(0p 0  600p 0  620p 0.7  1600p 0.7  1620p 0  2100p 0)"


def test_pwl_text_inverted_with_parameter_level():
    text = prbs.pwl_text([0, 1, 1, 0], 500e-12, 0, "{vdd}", edge=20e-12, start=100e-12, invert=True)
    assert text == "PWL(0p {vdd}  600p {vdd}  620p 0  1600p 0  1620p {vdd}  2100p {vdd})"


def test_pwl_levels_at_bit_centres():
    bits = prbs.prbs7(200, seed=0x11)
    bit_time, start, edge = 500e-12, 37e-12, 20e-12
    text = prbs.pwl_text(bits, bit_time, 0.1, 0.6, edge=edge, start=start, pairs_per_line=5)
    assert all(line.startswith("+ ") for line in text.splitlines()[1:])

    times, words = _points(text)
    values = np.array([float(word) for word in words])
    assert (np.diff(times) > 0).all()

    # centre of each bit, and just after its edge has settled
    centres = start + (np.arange(bits.size) + 0.5) * bit_time
    settled = start + np.arange(bits.size) * bit_time + edge + 1e-12
    assert np.allclose(np.interp(centres, times, values), np.where(bits == 1, 0.6, 0.1))
    assert np.allclose(np.interp(settled, times, values), np.where(bits == 1, 0.6, 0.1))

    # midway through an edge the level is halfway
    changes = np.flatnonzero(np.diff(bits)) + 1
    halfway = start + changes * bit_time + edge / 2
    assert np.allclose(np.interp(halfway, times, values), 0.35)


def test_pwl_rejects_bad_input():
    with pytest.raises(ValueError):
        prbs.pwl_text([0, 1], 20e-12, 0, 0.7, edge=20e-12)
    with pytest.raises(ValueError):
        prbs.pwl_text([0, 2], 500e-12, 0, 0.7)
    with pytest.raises(ValueError):
        prbs.pwl_text([], 500e-12, 0, 0.7)
    with pytest.raises(ValueError):
        prbs.pwl_text([0, 1], 500e-12, 0, 0.7, start=-1e-12)


def test_pwl_time_format_keeps_sub_picosecond():
    text = prbs.pwl_text([1, 0], 62.5e-12, 0, 1, edge=20e-12, start=0.25e-12)
    assert re.search(r"\b62\.75p 1\b", text)
    assert re.search(r"\b82\.75p 0\b", text)
