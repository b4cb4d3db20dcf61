# -----------------------------------------------------------------------------
# test_sampler.py  Sampler bench flow on an ideal comparator
# -----------------------------------------------------------------------------

import re
from pathlib import Path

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


# -----------------------------------------------------------------------------
# Whole bench on ideal samplers
# -----------------------------------------------------------------------------

SEED_OFFSETS = {0: -23.4e-3, 1: 5.3e-3, 2: 41.0e-3, 3: -11.9e-3}


class StubSampler(IdealSampler):
    """An ideal sampler in the bench's place, whose offset is set by the seed
    in its netlist's name (none for the nominal cell)."""

    def __init__(self, folder, name, header, netlist, vdd):
        found = re.search(r"seed(\d+)", Path(netlist).name)
        super().__init__(SEED_OFFSETS[int(found.group(1))] if found else 0.0)

    def close(self):
        pass


@pytest.fixture
def stubbed_run(monkeypatch, tmp_path, capsys):
    """Runs the bench's main on ideal samplers with the seeds it measures cut
    to `seeds`, while SEEDS stays as it is. Returns the printed figures."""
    def run(seeds):
        netlist = tmp_path / "cells.spice"
        netlist.write_text(".subckt sampler\n.ends\n")
        for name, value in (("SIGNOFF_HEADER", tmp_path / "header.spice"), ("SIGNOFF_NETLIST", netlist),
                            ("SIGNOFF_DIR", tmp_path), ("SIGNOFF_VDD", "0.7")):
            monkeypatch.setenv(name, str(value))
        monkeypatch.setattr(bench, "Sampler", StubSampler)
        monkeypatch.setattr(bench, "timing", lambda *args: {"clk_to_q_1mv_ps": 280.0})
        monkeypatch.setattr(bench.mismatch, "with_mismatch", lambda text, cell, seed: f"* seed {seed}\n")
        measure_seeds = bench.measure_seeds
        monkeypatch.setattr(bench, "measure_seeds",
                            lambda folder, header, text, vdd, trim_step, asked:
                            measure_seeds(folder, header, text, vdd, trim_step, seeds))
        bench.main()
        printed = {}
        for line in capsys.readouterr().out.splitlines():
            name, value = line.split(" = ")
            printed.setdefault(name, []).append(float(value))
        return printed
    return run


def test_a_short_run_prints_the_seeds_it_measured(stubbed_run):
    printed = stubbed_run([0, 1, 2])
    assert bench.SEEDS == 20
    assert printed["seeds"] == [3]
    assert printed["offset_untrimmed_mv"] == pytest.approx([-23.4, 5.3, 41.0], abs=0.4)
    assert printed["planted_seed"] == [1]
    assert len(printed["planted_trimmed_mv"]) == 2


def test_a_repeated_seed_counts_once(stubbed_run):
    printed = stubbed_run([3, 0, 3, 1])
    assert printed["seeds"] == [3]
    assert printed["planted_seed"] == [1]


def test_a_run_with_no_seed_fails(stubbed_run):
    with pytest.raises(bench.BenchError):
        stubbed_run([])
