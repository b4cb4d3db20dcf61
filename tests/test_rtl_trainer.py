# -----------------------------------------------------------------------------
# test_rtl_trainer.py  RTL trainer against the reference trainer
# -----------------------------------------------------------------------------

import copy
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import trainer  # noqa: E402

import prbs  # noqa: E402

BENCH         = ROOT / "tb" / "unit" / "trainer_tb.sv"
TRIM_LAST_ONE = 74          # the bench's decisions are 1 up to this trim code
TRAIN_LIMIT   = 380000      # CK2 cycles of TRAIN's time-out
MISSION       = 4
IDLE          = 5
FAIL          = 8
TRUE          = [int(bit) for bit in prbs.prbs7(trainer.DECISIONS)]
OPEN          = trainer.check_point(TRUE)
CLOSED        = trainer.check_point([1 - bit for bit in TRUE])

REPORT = ("state", "cause", "pg1r", "pg2r", "pg1f", "pg2f", "phase", "thr", "trim",
          "score", "crosses", "points", "cycles", "cycles_run", "map_valid")
STAGES = ("train", "retrain", "scan")


class BenchError(Exception):
    pass


# =============================================================================
# The bench's eye, as its sampler model computes it
# =============================================================================

def region(codes):
    """Centre, left, right, down and up of the open rectangle."""
    pg1r, pg2r, pg1f, pg2f = (codes[name] for name in trainer.PULSES)
    width = 24 - 4 * abs(pg2r["offset"] - 5) - 4 * abs(pg2f["offset"] - 1)
    height = (46 - abs(pg2r["offset"] - 5) - abs(pg2f["offset"] - 1)
              - abs(pg1r["height"] - 12) - abs(pg1r["height"] + pg2r["height"] - 15)
              - abs(pg1f["height"] - 9) - abs(pg1f["height"] + pg2f["height"] - 13)
              - 2 * abs(pg2r["tap_a"] - 1) - 2 * abs(pg2f["tap_a"] - 2)
              - abs(pg1r["tap_b"] - 3) - abs(pg2r["tap_b"] - 1)
              - abs(pg1f["tap_b"] - 1) - abs(pg2f["tap_b"] - 3))
    width, height = max(width, 1), max(height, 1)
    left = width // 2
    down = min(max(height // 2 + 4 * (pg2f["tap_a"] - 1), 0), height - 1)
    return 12 + 5 * pg2r["tap_a"], left, width - 1 - left, down, height - 1 - down


def tie_region(codes):
    """Eye 2: ties, and a step that moves the eye past its half width."""
    half = 9 if codes["pg2r"]["offset"] in (2, 5) else 7
    return 12 - 12 * codes["pg2f"]["tap_a"], half, half, 30, 29


def rectangle(shape):
    def point(codes, phase, thr, trim):
        centre, left, right, down, up = shape(codes)
        skew = (phase - centre + 128) % 256 - 128
        inside = -left <= skew <= right and -down <= thr - trainer.THR_ZERO <= up
        return OPEN if inside else CLOSED
    return point


eye_point = rectangle(region)
tie_point = rectangle(tie_region)


def dark_point(codes, phase, thr, trim):
    return trainer.check_point([1 if trim <= TRIM_LAST_ONE else 0] * trainer.DECISIONS)


# =============================================================================
# Bench run and log
# =============================================================================

def run_bench(folder, *plusargs):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    image = folder / "trainer_tb.vvp"
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources), str(BENCH)],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"the bench does not compile:\n{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(image), *plusargs], cwd=folder, capture_output=True, text=True)
    if run.returncode != 0:
        raise BenchError(f"the bench exited with {run.returncode}:\n{run.stderr}")
    return run.stdout


def numbers(fields, count, line):
    if len(fields) != count:
        raise BenchError(f"expected {count} numbers: {line!r}")
    try:
        return [int(field) for field in fields]
    except ValueError:
        raise BenchError(f"unparsed line: {line!r}") from None


def codes_of(packed):
    return {name: trainer.unpack(value, name) for name, value in zip(trainer.PULSES, packed)}


def parse(log, expected=("trained", "retrained", "scanned")):
    """Points, crosses, map writes and reports of every stage, in order."""
    stage = "train"
    found = {name: {"points": [], "crosses": [], "map": []} for name in STAGES}
    reports = {}
    for line in log.splitlines():
        fields = line.split()
        if not fields or "$finish called at" in line:
            continue
        kind, rest = fields[0], fields[1:]
        if kind == "point":
            number, phase, thr, trim, *packed, errors, ones = numbers(rest, 10, line)
            found[stage]["points"].append({"phase": phase, "thr": thr, "trim": trim,
                                           "codes": tuple(packed), "errors": errors, "ones": ones})
        elif kind == "cross":
            number, *packed, score = numbers(rest, 6, line)
            found[stage]["crosses"].append({"codes": tuple(packed), "score": score})
        elif kind == "map":
            found[stage]["map"].append(tuple(numbers(rest, 2, line)))
        elif kind == "stage" and rest and rest[0] in STAGES:
            stage = rest[0]
        elif kind in ("trained", "retrained", "scanned"):
            reports[kind] = dict(zip(REPORT, numbers(rest, len(REPORT), line)))
        else:
            raise BenchError(f"unparsed line: {line!r}")
    for name in expected:
        if name not in reports:
            raise BenchError(f"no {name} report in the log")
    return found, reports


def packed(codes):
    return tuple(trainer.pack_codes(codes)[name] for name in trainer.PULSES)


def cross_record(crosses):
    return [(packed(entry["codes"]), entry["score"]) for entry in crosses]


def point_record(points):
    return [(entry["phase"], entry["thr"], entry["trim"], tuple(entry["codes"][name] for name in trainer.PULSES),
             entry["result"].open) for entry in points]


def bench_points(points):
    return [(entry["phase"], entry["thr"], entry["trim"], entry["codes"], entry["errors"] == 0) for entry in points]


# =============================================================================
# One bench run and the reference on the same eye
# =============================================================================

@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return parse(run_bench(tmp_path_factory.mktemp("trainer_tb"), "+more"))


@pytest.fixture(scope="module")
def ties(tmp_path_factory):
    return parse(run_bench(tmp_path_factory.mktemp("trainer_tb_ties"), "+eye=2"), ("trained",))


@pytest.fixture(scope="module")
def reference():
    trimmed = trainer.Run(dark_point)
    trim_code = trainer.trim(trimmed, trainer.PROBE)
    trained = trainer.train(eye_point, trainer.PROBE, trim_code)

    # the bench lowers PG1R's height by one and moves PHASE by 4 in IDLE
    codes = copy.deepcopy(trained.codes)
    codes["pg1r"]["height"] -= 1
    state = copy.deepcopy(trained.state)
    state.pc = (state.pc + 4) % trainer.PHASES
    retrained = trainer.retrain(eye_point, codes, state, trim_code)

    errors, scanned = trainer.scan(eye_point, retrained.codes, retrained.phase, trim_code)
    return {"trim_points": trimmed.points, "trim": trim_code, "trained": trained,
            "retrained": retrained, "map": errors, "scan_points": scanned}


# =============================================================================
# Log parsing
# =============================================================================

GOOD_LOG = "\n".join([
    "point 0 0 32 64 38 804 38 804 0 130",
    "cross 0 38 36 38 804 12",
    "trained " + " ".join(["4"] * len(REPORT)),
    "stage retrain",
    "retrained " + " ".join(["4"] * len(REPORT)),
    "stage scan",
    "map 0 511",
    "scanned " + " ".join(["4"] * len(REPORT)),
    "trainer_tb.sv:233: $finish called at 1 (1fs)",
])


def test_parse_reads_every_kind_of_line():
    found, reports = parse(GOOD_LOG)
    assert found["train"]["points"][0]["codes"] == (38, 804, 38, 804)
    assert found["train"]["crosses"] == [{"codes": (38, 36, 38, 804), "score": 12}]
    assert found["scan"]["map"] == [(0, 511)]
    assert reports["scanned"]["map_valid"] == 4


@pytest.mark.parametrize("change", [
    lambda log: log.replace("cross 0 38 36 38 804 12", "cross 0 38 36 38 804"),
    lambda log: log.replace("map 0 511", "map 0 x"),
    lambda log: log.replace("stage scan", "stage sweep"),
    lambda log: log + "\nwarning: something",
    lambda log: "\n".join(line for line in log.splitlines() if not line.startswith("scanned")),
    lambda log: "",
])
def test_parse_refuses_garbled_or_short_logs(change):
    with pytest.raises(BenchError):
        parse(change(GOOD_LOG))


def test_reference_eye_has_its_designed_best():
    best = {"pg1r": {"tap_a": 0, "tap_b": 3, "height": 12},
            "pg2r": {"offset": 5, "tap_a": 1, "tap_b": 1, "height": 3},
            "pg1f": {"tap_a": 0, "tap_b": 1, "height": 9},
            "pg2f": {"offset": 1, "tap_a": 2, "tap_b": 3, "height": 4}}
    assert region(best) == (17, 12, 11, 27, 18)
    assert region(trainer.PROBE)[0] == 12
    moved = copy.deepcopy(best)
    moved["pg2r"]["tap_a"] = 2
    assert region(moved)[0] - region(best)[0] == 5


# =============================================================================
# Training from reset
# =============================================================================

def test_training_ends_in_mission_within_the_time_out(bench):
    found, reports = bench
    trained = reports["trained"]
    assert trained["state"] == MISSION and trained["cause"] == 0
    assert trained["crosses"] == len(found["train"]["crosses"])
    assert trained["points"] == len(found["train"]["points"])
    # CK2 cycles: 2,000 of BIAS and at least 289 a point
    assert 2000 + 289 * trained["points"] < trained["cycles"] < TRAIN_LIMIT
    assert 0 <= trained["cycles_run"] - trained["cycles"] <= 3


def test_trim_points_and_code_match(bench, reference):
    found, reports = bench
    assert bench_points(found["train"]["points"][:7]) == point_record(reference["trim_points"])
    assert reports["trained"]["trim"] == reference["trim"] == TRIM_LAST_ONE


def test_training_visits_the_same_code_sets_with_the_same_scores(bench, reference):
    found, _ = bench
    assert [(entry["codes"], entry["score"]) for entry in found["train"]["crosses"]] \
        == cross_record(reference["trained"].crosses)
    assert len(found["train"]["crosses"]) == trainer.CAP


def test_training_probes_the_same_points(bench, reference):
    found, _ = bench
    assert bench_points(found["train"]["points"][7:]) == point_record(reference["trained"].points)


def test_training_ends_on_the_same_codes_and_centre(bench, reference):
    _, reports = bench
    trained, result = reports["trained"], reference["trained"]
    assert (trained["pg1r"], trained["pg2r"], trained["pg1f"], trained["pg2f"]) == packed(result.codes)
    assert (trained["phase"], trained["thr"], trained["score"]) == (result.phase, result.thr, result.score)
    # the best rising heights sit on the clamp, away from the start
    assert (result.codes["pg1r"]["height"], result.codes["pg2r"]["height"]) == (12, 3)
    assert (result.codes["pg2r"]["offset"], result.codes["pg2f"]["offset"]) == (5, 1)


# =============================================================================
# Retraining from IDLE and the scan
# =============================================================================

def test_retraining_matches(bench, reference):
    found, reports = bench
    retrained, result = reports["retrained"], reference["retrained"]
    assert [(entry["codes"], entry["score"]) for entry in found["retrain"]["crosses"]] \
        == cross_record(result.crosses)
    assert bench_points(found["retrain"]["points"]) == point_record(result.points)
    assert (retrained["pg1r"], retrained["pg2r"], retrained["pg1f"], retrained["pg2f"]) == packed(result.codes)
    assert (retrained["phase"], retrained["thr"], retrained["score"]) == (result.phase, result.thr, result.score)
    assert retrained["crosses"] == len(result.crosses) <= 9
    assert retrained["points"] == len(result.points)
    assert retrained["state"] in (MISSION, IDLE) and retrained["cause"] == 0


def test_scan_map_matches(bench, reference):
    found, reports = bench
    scanned = reports["scanned"]
    assert [address for address, _ in found["scan"]["map"]] == list(range(256))
    assert [errors == 0 for _, errors in found["scan"]["map"]] == [errors == 0 for errors in reference["map"]]
    assert bench_points(found["scan"]["points"]) == point_record(reference["scan_points"])
    assert scanned["map_valid"] == 1 and scanned["state"] == MISSION
    # the scan leaves PHASE and THRESHOLD where the retrain put them
    assert (scanned["phase"], scanned["thr"]) == (reports["retrained"]["phase"], reports["retrained"]["thr"])
    assert scanned["points"] == reports["retrained"]["points"]


# =============================================================================
# Ties and a closed centre
# =============================================================================

def test_ties_and_a_closed_centre_match(ties):
    found, reports = ties
    trained = reports["trained"]
    result = trainer.train(tie_point, trainer.PROBE, TRIM_LAST_ONE)
    assert [(entry["codes"], entry["score"]) for entry in found["train"]["crosses"]] \
        == cross_record(result.crosses)
    assert bench_points(found["train"]["points"][7:]) == point_record(result.points)
    assert (trained["pg1r"], trained["pg2r"], trained["pg1f"], trained["pg2f"]) == packed(result.codes)
    assert (trained["state"], trained["phase"], trained["thr"], trained["score"]) \
        == (MISSION, result.phase, result.thr, result.score)


def test_tie_eye_takes_the_lowest_offset_and_refuses_equal_steps(ties):
    found, reports = ties
    crosses = found["train"]["crosses"]
    assert [entry["score"] for entry in crosses[:8]] == [90, 90, 98, 90, 90, 98, 90, 90]
    assert all(entry["codes"][1] >> 8 == 2 for entry in crosses[8:16])
    # pg2f tap A 1 moves the eye past the centre, so that cross scores 0; the
    # next starts from the accepted cross again and scores the accepted 98
    moved = [index for index, entry in enumerate(crosses) if entry["codes"][3] >> 6 & 3 == 1]
    assert [crosses[index]["score"] for index in moved] == [0]
    assert crosses[moved[0] + 1]["score"] == 98
    trained = reports["trained"]
    assert (trained["pg1r"], trained["pg2r"], trained["pg1f"], trained["pg2f"]) == (38, 548, 38, 36)
    assert len(crosses) == 16 + 21


# =============================================================================
# Loopbacks that never open, and a bias that never comes up
# =============================================================================

STUCK_LOW  = trainer.check_point([0] * trainer.DECISIONS)
STUCK_HIGH = trainer.check_point([1] * trainer.DECISIONS)
FAILURES = {
    3: (lambda codes, phase, thr, trim: STUCK_LOW, trainer.CAUSE_STUCK_LOW),
    4: (lambda codes, phase, thr, trim: STUCK_HIGH, trainer.CAUSE_STUCK_HIGH),
    5: (lambda codes, phase, thr, trim: CLOSED, trainer.CAUSE_INVERTED),
    6: (lambda codes, phase, thr, trim: STUCK_LOW if phase & 16 else CLOSED, trainer.CAUSE_NO_EYE),
}


@pytest.mark.parametrize("eye", sorted(FAILURES))
def test_closed_loopback_fails_with_its_cause(eye, tmp_path):
    point, cause = FAILURES[eye]
    found, reports = parse(run_bench(tmp_path, f"+eye={eye}"), ("trained",))
    trained = reports["trained"]
    result = trainer.train(point, trainer.PROBE, TRIM_LAST_ONE)
    assert result.cause == cause
    assert (trained["state"], trained["cause"]) == (FAIL, cause)
    assert trained["points"] == 7 + 8 == len(found["train"]["points"])
    assert bench_points(found["train"]["points"][7:]) == point_record(result.points)
    assert found["train"]["crosses"] == []


def test_bias_time_out_fails_after_2_us(tmp_path):
    _, reports = parse(run_bench(tmp_path, "+no_bias"), ("trained",))
    trained = reports["trained"]
    assert (trained["state"], trained["cause"]) == (FAIL, 1)
    # one cycle of RESET, then 4,000 of BIAS
    assert trained["cycles"] == 4001
