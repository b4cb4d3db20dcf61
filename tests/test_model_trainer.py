# -----------------------------------------------------------------------------
# test_model_trainer.py  Reference trainer on small synthetic eyes
# -----------------------------------------------------------------------------

import copy
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import blocks, search, trainer  # noqa: E402

import prbs  # noqa: E402

TRUE     = [int(bit) for bit in prbs.prbs7(trainer.DECISIONS)]
INVERTED = [1 - bit for bit in TRUE]
OPEN     = trainer.check_point(TRUE)
CLOSED   = trainer.check_point(INVERTED)


def rectangle(region):
    """Oracle open inside region(codes) = (centre, left, right, down, up)
    around phase `centre` and threshold 32, closed (inverted PRBS7) outside."""
    def point(codes, phase, thr, trim):
        centre, left, right, down, up = region(codes)
        skew = (phase - centre + 128) % 256 - 128
        inside = -left <= skew <= right and -down <= thr - trainer.THR_ZERO <= up
        return OPEN if inside else CLOSED
    return point


def fixed(centre, left, right, down, up):
    return rectangle(lambda codes: (centre, left, right, down, up))


def probes(edge, emax=trainer.EMAX_PHASE):
    """An arm whose edge is `edge`, and the list of offsets it was asked for."""
    asked = []

    def is_open(x):
        assert 0 <= x < emax
        asked.append(x)
        return x < edge
    return is_open, asked


# =============================================================================
# One point
# =============================================================================

def test_clean_prbs7_is_open():
    assert OPEN == trainer.PointResult(0, OPEN.ones, False, False)
    assert OPEN.open
    assert 120 <= OPEN.ones <= 136


def test_three_flipped_bits_count_three():
    stream = list(TRUE)
    for n in (40, 100, 287):
        stream[n] ^= 1
    result = trainer.check_point(stream)
    assert result.errors == 3
    assert not result.open and not result.inverted


def test_numpy_decisions_count_past_255():
    import numpy as np

    stuck = trainer.check_point(np.ones(trainer.DECISIONS, dtype=np.uint8))
    assert stuck.ones == 256 and stuck.errors == trainer.SATURATED
    assert trainer.check_point(np.array(TRUE, dtype=np.uint8)) == OPEN


def test_flush_errors_are_not_counted_but_break_the_lock():
    stream = list(TRUE)
    stream[10] ^= 1
    assert trainer.check_point(stream).errors == 0
    stream = list(TRUE)
    stream[31] ^= 1
    assert trainer.check_point(stream).errors > 3


def test_every_counted_bit_wrong_counts_256():
    stream = TRUE[:trainer.FLUSH] + INVERTED[trainer.FLUSH:]
    result = trainer.check_point(stream)
    assert result.errors == 256
    assert result.inverted
    assert not result.lock_refused


def test_stuck_low_is_refused_and_closed():
    result = trainer.check_point([0] * trainer.DECISIONS)
    assert result == trainer.PointResult(511, 0, True, False)


def test_stuck_high_is_closed():
    # every syndrome of an all-ones stream is 1, so it also reads inverted
    result = trainer.check_point([1] * trainer.DECISIONS)
    assert result == trainer.PointResult(511, 256, False, True)


def test_inverted_prbs7_is_flagged():
    assert CLOSED.inverted
    assert 0 < CLOSED.errors < 511
    assert not CLOSED.lock_refused


@pytest.mark.parametrize("ones, closed", [(63, True), (64, False), (192, False), (193, True)])
def test_ones_limits(ones, closed):
    stream = TRUE[:trainer.FLUSH] + [1] * ones + [0] * (trainer.COUNTED - ones)
    result = trainer.check_point(stream)
    assert result.ones == ones
    assert (result.errors == 511) == closed


@pytest.mark.parametrize("stream", [TRUE[:-1], TRUE + [0], TRUE[:-1] + [2], ["1"] * trainer.DECISIONS, []])
def test_garbled_streams_are_refused(stream):
    with pytest.raises(ValueError):
        trainer.check_point(stream)


# =============================================================================
# Codes and moves
# =============================================================================

def test_constants_agree_with_the_model():
    assert trainer.CODE_TOP == blocks.CODE_TOP
    assert trainer.HSUM_MAX == blocks.HSUM_MAX
    assert trainer.PROBE == search.START


def test_pack_matches_the_register_layout():
    assert trainer.pack({"offset": 3, "tap_a": 0, "tap_b": 2, "height": 4}) == 804
    assert trainer.pack({"tap_a": 0, "tap_b": 2, "height": 6}) == 38
    assert trainer.pack({"offset": 5, "tap_a": 1, "tap_b": 1, "height": 3}) == 1363
    assert trainer.unpack(1363, "pg2r") == {"offset": 5, "tap_a": 1, "tap_b": 1, "height": 3}
    assert trainer.unpack(60, "pg1f") == {"tap_a": 0, "tap_b": 3, "height": 12}


@pytest.mark.parametrize("code", [{"offset": 8, "tap_a": 0, "tap_b": 0, "height": 0},
                                  {"tap_a": 0, "tap_b": 4, "height": 0},
                                  {"tap_a": 0, "tap_b": 0, "height": -1},
                                  {"tap_a": 0, "tap_b": 0}])
def test_pack_refuses_bad_codes(code):
    with pytest.raises((ValueError, KeyError)):
        trainer.pack(code)


def test_pg1_with_a_setup_is_refused():
    codes = copy.deepcopy(trainer.PROBE)
    codes["pg1f"]["tap_a"] = 1
    with pytest.raises(ValueError):
        trainer.pack_codes(codes)
    with pytest.raises(ValueError):
        trainer.train(fixed(14, 5, 5, 10, 10), start=codes)


def test_unpack_refuses_a_pg1_offset_and_wide_values():
    with pytest.raises(ValueError):
        trainer.unpack(0x100, "pg1r")
    with pytest.raises(ValueError):
        trainer.unpack(2048, "pg2r")


def with_heights(first, second, edge="r"):
    codes = copy.deepcopy(trainer.PROBE)
    codes[f"pg1{edge}"]["height"], codes[f"pg2{edge}"]["height"] = first, second
    return codes


def test_height_step_on_the_clamp_takes_from_the_partner():
    trial = trainer.move(with_heights(12, 3), ("pg1r", "height"), 1)
    assert (trial["pg1r"]["height"], trial["pg2r"]["height"]) == (13, 2)
    trial = trainer.move(with_heights(12, 3), ("pg2r", "height"), 1)
    assert (trial["pg1r"]["height"], trial["pg2r"]["height"]) == (11, 4)
    trial = trainer.move(with_heights(12, 3), ("pg2r", "height"), -1)
    assert (trial["pg1r"]["height"], trial["pg2r"]["height"]) == (12, 2)
    trial = trainer.move(with_heights(9, 4, "f"), ("pg1f", "height"), 1)
    assert (trial["pg1f"]["height"], trial["pg2f"]["height"]) == (10, 4)


def test_height_step_with_the_partner_at_zero_is_none():
    assert trainer.move(with_heights(15, 0), ("pg1r", "height"), 1) is None
    assert trainer.move(with_heights(15, 0, "f"), ("pg1f", "height"), 1) is None
    assert trainer.move(with_heights(15, 0), ("pg1r", "height"), -1)["pg1r"]["height"] == 14


def test_steps_off_range_are_none():
    codes = copy.deepcopy(trainer.PROBE)
    codes["pg2f"]["offset"], codes["pg1r"]["tap_b"] = 0, 3
    assert trainer.move(codes, ("pg2f", "offset"), -1) is None
    assert trainer.move(codes, ("pg1r", "tap_b"), 1) is None
    assert trainer.move(codes, ("pg2r", "tap_a"), -1) is None
    assert trainer.move(codes, ("pg2f", "offset"), 1)["pg2f"]["offset"] == 1


# =============================================================================
# Edge tracking
# =============================================================================

def test_bracketed_edge_costs_two_points():
    is_open, asked = probes(10)
    assert trainer.track(10, trainer.EMAX_PHASE, is_open) == 10
    assert asked == [9, 10]


def test_edge_found_from_the_start():
    is_open, asked = probes(10)
    assert trainer.track(1, trainer.EMAX_PHASE, is_open) == 10
    assert asked == [0, 1, 4, 7, 10, 8, 9]


def test_edge_jumping_out_by_five_is_found_exactly():
    is_open, asked = probes(15)
    assert trainer.track(10, trainer.EMAX_PHASE, is_open) == 15
    assert asked == [9, 10, 13, 16, 14, 15]


def test_edge_jumping_in_by_five_is_found_exactly():
    is_open, asked = probes(5)
    assert trainer.track(10, trainer.EMAX_PHASE, is_open) == 5
    assert asked == [9, 6, 3, 4, 5]


def test_closed_centre_gives_zero():
    is_open, asked = probes(0)
    assert trainer.track(7, trainer.EMAX_PHASE, is_open) == 0
    assert asked == [6, 3, 0]


def test_arm_open_to_emax_never_probes_emax():
    is_open, asked = probes(99, trainer.EMAX_THR)
    assert trainer.track(1, trainer.EMAX_THR, is_open) == trainer.EMAX_THR
    assert max(asked) == trainer.EMAX_THR - 1


# =============================================================================
# Crosses
# =============================================================================

def test_cross_recentres_and_scores():
    run = trainer.Run(fixed(14, 6, 5, 9, 12))
    run.state = trainer.CrossState(pc=8)
    score = trainer.cross(run, trainer.PROBE)
    # phase 8..19 open, threshold 23..44 open
    assert run.state == trainer.CrossState(pc=13, right=7, left=6, up=13, down=10)
    assert score == 2 * 12 + 22
    assert run.state.threshold() == 33
    assert run.crosses == [{"codes": trainer.PROBE, "score": 46}]


def test_cross_follows_a_centre_that_moves():
    centre = {"now": 14}
    run = trainer.Run(rectangle(lambda codes: (centre["now"], 6, 6, 20, 20)))
    run.state = trainer.CrossState(pc=14, right=7, left=7, up=21, down=21)
    assert trainer.cross(run, trainer.PROBE) == 2 * 13 + 41
    assert len(run.points) == 8
    centre["now"] = 19
    assert trainer.cross(run, trainer.PROBE) == 2 * 13 + 41
    assert run.state == trainer.CrossState(pc=19, right=7, left=7, up=21, down=21)
    centre["now"] = 14
    assert trainer.cross(run, trainer.PROBE) == 2 * 13 + 41
    assert run.state.pc == 14
    # each move costs 6 + 5 phase points and the 4 of the bracketed threshold arm
    assert len(run.points) == 8 + 15 + 15


def test_cross_from_a_closed_centre_scores_zero_and_moves_towards_the_eye():
    run = trainer.Run(fixed(11, 4, 4, 20, 20))
    run.state = trainer.CrossState(pc=19, right=5, left=5, up=21, down=21)
    # phases 7..15 open: the right arm finds 0, the left arm the far edge at 13
    assert trainer.cross(run, trainer.PROBE) == 0
    assert run.state == trainer.CrossState(pc=12, right=7, left=6, up=21, down=21)
    assert trainer.cross(run, trainer.PROBE) == 2 * 9 + 41
    assert run.state.pc == 11


def test_score_sums_twice_the_width_and_the_height():
    # width 7 and height 41 in one order, width 21 and height 13 in the other
    run = trainer.Run(fixed(14, 3, 3, 20, 20))
    run.state = trainer.CrossState(pc=14)
    assert trainer.cross(run, trainer.PROBE) == 2 * 7 + 41
    run = trainer.Run(fixed(14, 10, 10, 6, 6))
    run.state = trainer.CrossState(pc=14)
    assert trainer.cross(run, trainer.PROBE) == 2 * 21 + 13


def test_closed_centre_scores_zero():
    run = trainer.Run(fixed(100, 3, 3, 20, 20))
    run.state = trainer.CrossState(pc=14)
    assert trainer.cross(run, trainer.PROBE) == 0


# =============================================================================
# Trim and acquisition
# =============================================================================

@pytest.mark.parametrize("last_one", [0, 1, 37, 64, 74, 126, 127])
def test_trim_finds_the_last_code_with_ones(last_one):
    def point(codes, phase, thr, trim):
        return trainer.check_point([1 if trim <= last_one else 0] * trainer.DECISIONS)
    run = trainer.Run(point)
    assert trainer.trim(run, trainer.PROBE) == last_one
    assert [entry["trim"] for entry in run.points][:2] == [64, 96 if last_one >= 64 else 32]
    assert len(run.points) == 7


@pytest.mark.parametrize("ones, code", [(128, 0), (129, 64)])
def test_trim_takes_a_bit_only_above_half_ones(ones, code):
    def point(codes, phase, thr, trim):
        return trainer.PointResult(511, ones if trim == 64 else 0, False, False)
    assert trainer.trim(trainer.Run(point), trainer.PROBE) == code


def test_acquisition_takes_the_middle_of_the_open_phases():
    def point(codes, phase, thr, trim):
        return OPEN if phase in (12, 16, 20) else CLOSED
    run = trainer.Run(point)
    assert trainer.acquire(run, trainer.PROBE) == (16, 0)
    assert [entry["phase"] for entry in run.points] == list(range(0, 32, 4))
    assert {entry["thr"] for entry in run.points} == {32}


@pytest.mark.parametrize("opened, centre", [
    ((8, 12, 16, 20, 24, 28), 18),          # an even run, between its middle points
    ((0, 4, 24, 28), 30),                   # the run wraps round the UI
    ((0, 4, 28), 0),
    ((4, 16, 20, 24), 20),                  # the longer of two runs
    ((16, 20, 24), 20),
    ((4, 8, 20, 24), 6),                    # equal runs, the earlier
    ((20, 24, 4, 8), 6),                    # the same, listed in the other order
    (tuple(range(0, 32, 4)), 14),
    ((12,), 12),
])
def test_acquisition_centre(opened, centre):
    assert trainer.acquisition_centre(opened) == centre


@pytest.mark.parametrize("stream, cause", [
    ([0] * trainer.DECISIONS, trainer.CAUSE_STUCK_LOW),
    ([1] * trainer.DECISIONS, trainer.CAUSE_STUCK_HIGH),
    (INVERTED, trainer.CAUSE_INVERTED),
    (TRUE[:100] + INVERTED[100:], trainer.CAUSE_NO_EYE),
])
def test_acquisition_causes(stream, cause):
    result = trainer.train(lambda codes, phase, thr, trim: trainer.check_point(stream))
    assert result.cause == cause
    assert len(result.points) == 8
    assert result.crosses == []


def test_no_eye_when_one_point_is_inverted_and_another_stuck():
    def point(codes, phase, thr, trim):
        return CLOSED if phase else trainer.check_point([0] * trainer.DECISIONS)
    assert trainer.train(point).cause == trainer.CAUSE_NO_EYE


def test_zero_score_after_acquisition_is_no_eye():
    calls = []

    def point(codes, phase, thr, trim):
        calls.append(phase)
        return OPEN if len(calls) <= 8 else CLOSED
    result = trainer.train(point)
    assert result.cause == trainer.CAUSE_NO_EYE
    assert result.score == 0


# =============================================================================
# Training
# =============================================================================

def offsets_only(best_r, best_f):
    """Opening wider the nearer each PG2 offset is to its best."""
    def region(codes):
        width = 20 - 2 * abs(codes["pg2r"]["offset"] - best_r) - 2 * abs(codes["pg2f"]["offset"] - best_f)
        return 14, max(width, 1) // 2, max(width, 1) // 2, 25, 25
    return rectangle(region)


def test_offset_sweep_finds_offsets_away_from_the_start():
    result = trainer.train(offsets_only(6, 1))
    assert result.codes["pg2r"]["offset"] == 6
    assert result.codes["pg2f"]["offset"] == 1
    swept = [(entry["codes"]["pg2r"]["offset"], entry["codes"]["pg2f"]["offset"]) for entry in result.crosses[:16]]
    assert swept == [(offset, 3) for offset in range(8)] + [(6, offset) for offset in range(8)]


def test_offset_ties_go_to_the_lowest():
    def region(codes):
        width = 12 if codes["pg2r"]["offset"] in (2, 5) else 8
        return 14, width // 2, width // 2, 25, 25
    result = trainer.train(rectangle(region))
    assert result.crosses[8]["codes"]["pg2r"]["offset"] == 2
    assert result.codes["pg2r"]["offset"] == 2


def test_flat_eye_ends_after_one_round_without_moves():
    result = trainer.train(fixed(14, 5, 5, 10, 10))
    # 16 offset crosses, then every valid step of round one, none better
    assert len(result.crosses) == 16 + 8 + 2 + 2 + 8
    assert result.codes == {**trainer.PROBE, "pg2r": {**trainer.PROBE["pg2r"], "offset": 0},
                            "pg2f": {**trainer.PROBE["pg2f"], "offset": 0}}


def clamp_eye(codes):
    """Best rising heights (12, 3) on the HSUM_MAX clamp."""
    first, second = codes["pg1r"]["height"], codes["pg2r"]["height"]
    height = 40 - abs(first - 12) - abs(first + second - 15)
    return 14, 10, 10, height // 2, height - 1 - height // 2


def test_heights_walk_along_the_clamp():
    result = trainer.train(rectangle(clamp_eye))
    assert (result.codes["pg1r"]["height"], result.codes["pg2r"]["height"]) == (12, 3)
    steps = [(entry["codes"]["pg1r"]["height"], entry["codes"]["pg2r"]["height"]) for entry in result.crosses]
    assert (11, 4) in steps and (12, 3) in steps and (13, 2) in steps
    assert all(first + second <= trainer.HSUM_MAX for first, second in steps)


def rising_eye(codes):
    """Every code step up opens the eye by one threshold code."""
    total = sum(value for name in trainer.PULSES for value in codes[name].values())
    height = min(total + 2, 61)
    return 14, 23, 23, height // 2, height - 1 - height // 2


ZERO = {name: {key: 0 for key in trainer.PROBE[name]} for name in trainer.PULSES}


def test_search_stops_at_exactly_64_crosses():
    result = trainer.train(rectangle(rising_eye), start=ZERO)
    assert len(result.crosses) == trainer.CAP
    uncapped = trainer.train(rectangle(rising_eye), start=ZERO, cap=1000)
    assert len(uncapped.crosses) > trainer.CAP
    assert uncapped.crosses[:trainer.CAP] == result.crosses
    assert uncapped.score > result.score


def test_end_restores_the_cross_of_the_accepted_codes():
    result = trainer.train(rectangle(clamp_eye))
    accepted = [entry for entry in result.crosses if entry["codes"] == result.codes][-1]
    assert accepted["score"] == result.score
    assert result.phase == result.state.pc == 14
    assert result.thr == result.state.threshold()


# =============================================================================
# Retrain and scan
# =============================================================================

def test_retrain_takes_one_height_step():
    codes = with_heights(11, 3)
    state = trainer.CrossState(pc=18, right=11, left=11, up=19, down=19)
    result = trainer.retrain(rectangle(clamp_eye), codes, state)
    assert (result.codes["pg1r"]["height"], result.codes["pg2r"]["height"]) == (12, 3)
    assert len(result.crosses) <= 9
    assert result.crosses[1]["codes"]["pg1r"]["height"] == 12
    # pg1r's +1 won, so its -1 was never crossed
    assert (result.crosses[2]["codes"]["pg1r"]["height"], result.crosses[2]["codes"]["pg2r"]["height"]) == (11, 4)
    assert result.phase == 14


def test_retrain_crosses_nine_at_most():
    result = trainer.retrain(fixed(14, 5, 5, 10, 10), trainer.PROBE, trainer.CrossState(pc=14))
    assert len(result.crosses) == 9
    assert result.codes == trainer.PROBE


def test_scan_walks_the_map_in_address_order():
    errors, points = trainer.scan(fixed(100, 2, 3, 8, 4), trainer.PROBE, 100)
    assert len(points) == 256
    assert [(entry["phase"], entry["thr"]) for entry in points[:3]] == [(84, 0), (84, 4), (84, 8)]
    assert (points[17]["phase"], points[17]["thr"]) == (86, 4)
    assert (points[255]["phase"], points[255]["thr"]) == (114, 60)
    opened = {address for address, count in enumerate(errors) if count == 0}
    # phases 98 to 103 are i = 7 to 9, thresholds 24 to 36 are j = 6 to 9
    assert opened == {16 * i + j for i in (7, 8, 9) for j in (6, 7, 8, 9)}
    assert all(errors[address] > 0 for address in range(256) if address not in opened)
