# -----------------------------------------------------------------------------
# test_loopback.py  Sampler decisions of the optical loopback
# -----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import blocks, eye, loopback, search  # noqa: E402

UI    = 62.5e-12
START = 100                 # grid index of the made-up edge
OMA   = 1.6                 # mW
P0    = 0.4                 # mW
KICK  = 0.1                 # of OMA, a rising edge's overshoot for one UI


class Fixed(loopback.Loopback):
    """One table for every code set."""

    def __init__(self, levels, sigma=0.0, idle_sigma=0.0, **options):
        super().__init__(**options)
        self.fixed = loopback.Table(np.asarray(levels, dtype=float),
                                    np.broadcast_to(np.asarray(sigma, dtype=float), (127, 32)).copy(), idle_sigma)

    def build(self, codes):
        return self.fixed


def made_up_responses():
    """Edges 32 grid steps a UI, crossing the mid-level exactly at START. The
    rising edge stays KICK of OMA high to the end of its UI, the falling edge
    does not."""
    time = (np.arange(START + 52 * 32) - START) * UI / 32
    rise = np.full(time.size, P0 + OMA)
    rise[:START] = P0
    rise[START] = P0 + OMA / 2
    rise[START + 1:START + 32] += KICK * OMA
    fall = np.full(time.size, P0)
    fall[:START] = P0 + OMA
    fall[START] = P0 + OMA / 2
    return {"time": time, "rise": rise, "fall": fall, "p0": P0, "p1": P0 + OMA}


# =============================================================================
# Table of the model loopback
# =============================================================================

def test_made_up_step_gives_its_levels_at_every_column(monkeypatch):
    monkeypatch.setattr(loopback.eye, "step_responses", lambda blocks, codes, setup: made_up_responses())
    run = loopback.ModelLoopback(None, setup={"ui": UI, "step": UI / 32, "samples": 32})
    levels = run.levels(search.START)

    bits = eye.PRBS7
    before = np.roll(bits, 1)
    light = np.where(bits == 1, OMA * (1 + KICK * (before == 0)), 0.0)
    expected = eye.RX_GAIN * (light - OMA / 2)
    assert levels.shape == (127, 32)
    assert np.allclose(levels[:, 1:], expected[:, None], atol=1e-12)

    # the boundary column sits on the edge's own mid-level
    boundary = eye.RX_GAIN * (OMA * (bits + before) / 2 - OMA / 2)
    assert np.allclose(levels[:, 0], boundary, atol=1e-12)
    assert levels[0, 5] == pytest.approx(eye.RX_GAIN * OMA * (0.5 + KICK))


def test_made_up_step_noise_follows_the_light(monkeypatch):
    monkeypatch.setattr(loopback.eye, "step_responses", lambda blocks, codes, setup: made_up_responses())
    run = loopback.ModelLoopback(None, setup={"ui": UI, "step": UI / 32, "samples": 32})
    table = run.table(search.START)
    rin = np.sqrt(10 ** (eye.RIN_DB_HZ / 10) * eye.NOISE_BW)
    zero = np.sqrt(3e-3 ** 2 + 1e-3 ** 2 + (eye.RX_GAIN * rin * P0) ** 2)
    one = np.sqrt(3e-3 ** 2 + 1e-3 ** 2 + (eye.RX_GAIN * rin * (P0 + OMA)) ** 2)
    assert table.sigma[7, 10] == pytest.approx(zero)          # bit 7 is the first zero
    assert table.sigma[3, 10] == pytest.approx(one)
    assert table.idle_sigma == pytest.approx(np.sqrt(3e-3 ** 2 + 1e-3 ** 2 + (eye.RX_GAIN * rin * (P0 + OMA / 2)) ** 2))


def test_each_code_set_is_built_once(monkeypatch):
    calls = []

    def responses(blocks, codes, setup):
        calls.append(codes["pg1r"]["height"])
        return made_up_responses()

    monkeypatch.setattr(loopback.eye, "step_responses", responses)
    run = loopback.ModelLoopback(None, setup={"ui": UI, "step": UI / 32, "samples": 32})
    other = {name: dict(entry) for name, entry in search.START.items()}
    other["pg1r"]["height"] = 9
    for codes in (search.START, other, search.START, other):
        run.levels(codes)
    assert calls == [6, 9]


def test_light_table_matches_pattern_levels_on_the_model():
    figures = blocks.load(ROOT / "tests" / "cases" / "model_blocks.json")
    setup = eye.prepare(figures)
    responses = eye.step_responses(figures, search.START, setup)
    edges, rising, falling, _ = eye.edge_table(responses, setup)
    oma = responses["p1"] - responses["p0"]
    columns = [int(round(c * setup["samples"] / 32)) for c in range(32)]
    table = loopback.light_table(edges, rising, falling, oma, columns)
    for c in (0, 7, 16, 31):
        one_column = eye.pattern_levels(eye.PRBS7, edges, rising[:, columns[c]], falling[:, columns[c]], oma)
        assert np.allclose(table[:, c], one_column, atol=1e-12)


# =============================================================================
# Positions
# =============================================================================

def test_bit_and_column_of_each_cks_edge():
    bit, column = loopback.positions(3, 2, 40, 7)
    assert list(bit) == [801 // 32, 1057 // 32]
    assert list(column) == [801 % 32, 1057 % 32]


def test_positions_before_the_first_bit_wrap_to_the_pattern_end():
    bit, column = loopback.positions(0, 1, 0, 5)
    assert (bit[0], column[0]) == (126, 27)


def test_decisions_read_the_table_at_each_edge():
    levels = np.full((127, 32), -0.1)
    levels[25, 1] = 0.1
    levels[126, 27] = 0.1
    run = Fixed(levels, noise=False, delay=7)
    assert list(run.decisions(search.START, 40, 32, 64, 0, 3, 2)) == [1, 0]
    run = Fixed(levels, noise=False, delay=5)
    assert list(run.decisions(search.START, 0, 32, 64, 0, 0, 2)) == [1, 0]


def test_decimated_prbs7_stays_prbs7():
    bits = eye.PRBS7.astype(np.uint8)
    levels = np.repeat((bits.astype(float) - 0.5)[:, None] * 0.2, 32, axis=1)
    decided = Fixed(levels, noise=False).decisions(search.START, 16, 32, 64, 0, 11, 288).astype(int)
    assert (decided[7:] == decided[1:-6] ^ decided[:-7]).all()


# =============================================================================
# Threshold, trim, offset and pd
# =============================================================================

@pytest.mark.parametrize("thr, trim, expected", [
    (33, 64, 1),        # 6.25 mV under 10 mV
    (34, 64, 0),        # 12.5 mV over
    (32, 69, 1),        # 9.375 mV
    (32, 70, 0),        # 11.25 mV
    (34, 62, 1),        # 12.5 - 3.75 mV
    (30, 77, 0),        # -12.5 + 24.375 mV
])
def test_threshold_and_trim_signs(thr, trim, expected):
    run = Fixed(np.full((127, 32), 0.010), noise=False)
    assert set(run.decisions(search.START, 0, thr, trim, 0, 0, 16)) == {expected}


def test_offset_adds_to_the_input():
    run = Fixed(np.full((127, 32), 0.010), noise=False, offset_mv=3.0)
    assert set(run.decisions(search.START, 0, 34, 64, 0, 0, 8)) == {1}
    run = Fixed(np.full((127, 32), 0.010), noise=False, offset_mv=-4.0)
    assert set(run.decisions(search.START, 0, 33, 64, 0, 0, 8)) == {0}


def test_pd_holds_the_input_at_zero():
    run = Fixed(np.full((127, 32), 0.2), noise=False, offset_mv=5.0)
    assert set(run.decisions(search.START, 0, 32, 66, 1, 0, 8)) == {1}       # 5 over 3.75 mV
    assert set(run.decisions(search.START, 0, 32, 67, 1, 0, 8)) == {0}       # 5 under 5.625 mV
    assert set(run.decisions(search.START, 0, 32, 67, 0, 0, 8)) == {1}


def test_thr_and_trim_steps():
    assert loopback.thr_mv(32) == 0 and loopback.thr_mv(40) == 50 and loopback.thr_mv(0) == -200
    assert loopback.trim_mv(64) == 0 and loopback.trim_mv(0) == -120 and loopback.trim_mv(127) == pytest.approx(118.125)


# =============================================================================
# Noise
# =============================================================================

def test_noise_has_its_rms():
    sigma = 0.004
    run = Fixed(np.zeros((127, 32)), sigma=sigma, seed=3)
    ones = run.decisions(search.START, 0, 32, 64 + 2, 0, 0, 40000).mean()     # 3.75 mV, 0.9375 sigma
    assert ones == pytest.approx(0.1742, abs=0.01)


def test_idle_noise_is_the_tables_own():
    run = Fixed(np.zeros((127, 32)), sigma=0.0, idle_sigma=0.004, seed=3)
    assert run.decisions(search.START, 0, 32, 66, 1, 0, 40000).mean() == pytest.approx(0.1742, abs=0.01)
    assert run.decisions(search.START, 0, 32, 66, 0, 0, 1000).sum() == 0


def test_a_seed_repeats_its_decisions():
    def run(seed):
        source = Fixed(np.zeros((127, 32)), sigma=0.004, seed=seed)
        return np.concatenate([source.decisions(search.START, p, 32, 64, 0, 100 * p, 288) for p in range(4)])
    assert (run(7) == run(7)).all()
    assert (run(7) != run(8)).any()


def test_noise_off_is_deterministic():
    levels = np.random.default_rng(5).normal(0, 0.01, (127, 32))
    first = Fixed(levels, sigma=0.004, noise=False, seed=1).decisions(search.START, 9, 32, 64, 0, 0, 288)
    second = Fixed(levels, sigma=0.004, noise=False, seed=2).decisions(search.START, 9, 32, 64, 0, 0, 288)
    assert (first == second).all()
    bit, column = loopback.positions(0, 288, 9, 0)
    assert (first == (levels[bit, column] > 0)).all()


def test_a_table_of_the_wrong_shape_is_refused():
    run = Fixed(np.zeros((127, 31)), sigma=0.0)
    run.fixed.sigma = np.zeros((127, 31))
    with pytest.raises(ValueError):
        run.decisions(search.START, 0, 32, 64, 0, 0, 4)


# =============================================================================
# Analytic eyes of the logic bench
# =============================================================================

def analytic():
    sys.path.insert(0, str(ROOT / "tb"))
    import eyes
    from model import trainer
    return eyes, trainer


def result(source, phase, thr, trim=64, codes=search.START):
    _, trainer = analytic()
    return trainer.check_point(source.decisions(codes, phase, thr, trim, 0, 40, 288).tolist())


def test_rectangle_opens_exactly_its_columns_and_codes():
    eyes, _ = analytic()
    source = eyes.Rectangle(eyes.still(centre=16, left=3, right=6, height=4))
    assert [result(source, phase, 32).open for phase in (12, 13, 22, 23)] == [False, True, True, False]
    assert [result(source, 16, thr).open for thr in (36, 37, 28, 27)] == [True, False, True, False]
    assert result(source, 16 + 32 * 3, 32).open          # one UI on, the same column


def test_rectangle_wraps_over_the_ui_end():
    eyes, _ = analytic()
    source = eyes.Rectangle(eyes.still(centre=30, left=2, right=4, height=4))
    assert [result(source, phase, 32).open for phase in (27, 28, 2, 3)] == [False, True, True, False]


def test_rectangle_follows_the_loopback_delay():
    eyes, _ = analytic()
    source = eyes.Rectangle(eyes.still(centre=16, left=3, right=6, height=4), delay=40)
    assert [result(source, phase, 32).open for phase in (52, 53, 62, 63)] == [False, True, True, False]


def test_cross_score_of_an_opening():
    eyes, _ = analytic()
    assert eyes.cross_score(eyes.Opening(16, 3, 6, 4)) == 29            # 2H = 20 plus V = 9
    assert eyes.cross_score(eyes.Opening(16, 1, 2, 20)) == 49           # 2H = 8 plus V = 41
    assert eyes.cross_score(eyes.Opening(16, 5, 5, 40)) == 83           # V held at 2 * EMAX - 1 = 61
    with pytest.raises(ValueError):
        eyes.cross_score(eyes.Opening(16, 12, 12, 4))                   # wider than the phase arm brackets


@pytest.mark.parametrize("name, expected", [
    ("closed", (False, False, False)),
    ("inverted", (False, False, True)),
    ("stuck_low", (True, False, False)),
    ("stuck_high", (False, False, True)),
])
def test_failing_loopbacks(name, expected):
    eyes, _ = analytic()
    source = {"closed": eyes.Closed(), "inverted": eyes.Inverted(eyes.Ideal()),
              "stuck_low": eyes.stuck(0), "stuck_high": eyes.stuck(1)}[name]
    for phase in range(0, 32, 4):
        found = result(source, phase, 32)
        assert (found.lock_refused, found.open, found.inverted) == expected
        assert 64 <= found.ones <= 192 or name.startswith("stuck")
