# -----------------------------------------------------------------------------
# test_sampler.py  Sampler bench flow on an ideal comparator
# -----------------------------------------------------------------------------

import pytest

import sampler as bench

THR_STEP  = 6.85e-3
TRIM_STEP = 2.0e-3


class IdealSampler(bench.Sampler):
    """A sampler with no simulator behind it: its threshold is its offset
    plus each DAC's code from zero times its step, and the input divider is
    one half, as the bench's loopback stand-in gives at tt."""

    def __init__(self, offset):
        self.vdd = 0.7
        self.ratio = 0.5
        self.planted = 0.0
        self.offset = offset
        self.evaluations = 0
        self.points = 0

    def evaluate(self, thr, trim, drive):
        vin = drive * self.ratio
        threshold = self.offset + (thr - bench.THR_ZERO) * THR_STEP + (trim - bench.TRIM_ZERO) * TRIM_STEP
        self.evaluations += 1
        return vin > threshold, vin


# -----------------------------------------------------------------------------
# Offsets of one seed
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("offset", [-23.4e-3, 5.27e-3, 0.0, 101.3e-3, -118.0e-3])
def test_seed_offsets_of_an_ideal_sampler(offset):
    untrimmed, code, trimmed = bench.seed_offsets(IdealSampler(offset), TRIM_STEP)
    assert untrimmed == pytest.approx(offset, abs=bench.UNTRIMMED_RESOLUTION / 2)
    assert trimmed == pytest.approx(offset + (code - 64) * TRIM_STEP, abs=bench.RESOLUTION / 2)
    assert -TRIM_STEP - bench.RESOLUTION / 2 <= trimmed <= bench.RESOLUTION / 2


def test_seed_offsets_keep_the_sign_and_scale():
    positive = bench.seed_offsets(IdealSampler(40e-3), TRIM_STEP)
    negative = bench.seed_offsets(IdealSampler(-40e-3), TRIM_STEP)
    double = bench.seed_offsets(IdealSampler(80e-3), TRIM_STEP)
    assert positive[0] == pytest.approx(40e-3, abs=0.4e-3)
    assert negative[0] == pytest.approx(-40e-3, abs=0.4e-3)
    assert double[0] == pytest.approx(80e-3, abs=0.4e-3)
    assert positive[1] < 64 < negative[1]


def test_seed_offsets_find_an_offset_the_trim_code_misjudges():
    # the trim's real step is 20 % below the step the search window assumes
    sampler = IdealSampler(-90e-3)
    untrimmed, _, _ = bench.seed_offsets(sampler, TRIM_STEP * 1.25)
    assert untrimmed == pytest.approx(-90e-3, abs=0.4e-3)


@pytest.mark.parametrize("planted", [90e-3, -90e-3])
def test_planted_offset_adds_to_the_seed_offset(planted):
    sampler = IdealSampler(-7.15e-3)
    sampler.planted = -planted
    untrimmed, code, trimmed = bench.seed_offsets(sampler, TRIM_STEP)
    assert untrimmed == pytest.approx(planted - 7.15e-3, abs=0.4e-3)
    assert abs(trimmed) <= TRIM_STEP + 0.2e-3
    assert (code > 64) == (planted < 0)


def test_dac_ends_of_an_ideal_sampler():
    ends = bench.dac_ends(IdealSampler(0.0), 0.7)
    half = bench.END_RESOLUTION / 2
    assert ends["thr_low"] == pytest.approx(-32 * THR_STEP, abs=half)
    assert ends["thr_high"] == pytest.approx(31 * THR_STEP, abs=half)
    assert ends["trim_low"] == pytest.approx(-64 * TRIM_STEP, abs=half)
    assert ends["trim_high"] == pytest.approx(63 * TRIM_STEP, abs=half)


# -----------------------------------------------------------------------------
# Planted seed and decks
# -----------------------------------------------------------------------------

def test_quietest_seed_in_either_order():
    results = [(0, -23.4e-3, 78, -0.4e-3), (1, -5.3e-3, 66, -1.4e-3), (2, 7.1e-3, 60, -1.1e-3)]
    assert bench.quietest(results) == 1
    assert bench.quietest(results[::-1]) == 1
    with pytest.raises(bench.BenchError):
        bench.quietest([])


def test_code_levels_put_zero_at_the_msb():
    levels = bench.code_levels(bench.THR_ZERO, bench.TRIM_ZERO)
    assert [pin for pin, bit in levels.items() if bit] == ["thr5", "trim6"]
    levels = bench.code_levels(0, 127)
    assert sum(levels.values()) == 7 and levels["trim0"] == 1 and levels["thr0"] == 0


def test_search_deck_drives_every_code_pin_through_1_kohm(tmp_path):
    deck = bench.search_deck(tmp_path / "header.spice", tmp_path / "cells.spice", 0.7)
    for pin in bench.pins():
        assert f"R{pin} s{pin} {pin} 1000" in deck
    assert "Xs inp inn cks thr5 thr4 thr3 thr2 thr1 thr0 trim6 trim5 trim4 trim3 trim2 trim1 trim0 q vdd 0 sampler" in deck
    assert ".nodeset" in deck and "v(xs.qs)=0 " in deck
