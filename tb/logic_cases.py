# -----------------------------------------------------------------------------
# logic_cases.py  Logic bench cases closed around the loopback model
# -----------------------------------------------------------------------------

import json
import os
import sys
import time
import traceback
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import First, RisingEdge, Timer
from cocotb.utils import get_sim_time

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tb"))

import eyes  # noqa: E402
from model import blocks as block_figures  # noqa: E402
from model import eye, loopback, search, trainer  # noqa: E402

# =============================================================================
# Constants
# =============================================================================

STATES = ["RESET", "BIAS", "TRIM", "TRAIN", "MISSION", "IDLE", "SCAN", "RETRAIN", "FAIL"]
RESET, BIAS, TRIM, TRAIN, MISSION, IDLE, SCAN, RETRAIN, FAIL = range(9)

CONTROL   = 0x000
STATUS    = 0x001
CODES     = {"pg1r": 0x002, "pg2r": 0x003, "pg1f": 0x004, "pg2f": 0x005}
THRESHOLD = 0x006
TRIM_REG  = 0x007
PHASE     = 0x008
SCORE     = 0x009
CROSSES   = 0x00A
POINTS    = 0x00B
TIME_LO   = 0x00C
TIME_HI   = 0x00D
MAP       = 0x100

CK2_US      = 0.0005
DECISIONS   = trainer.DECISIONS
TRAIN_LIMIT = 250           # us from reset release to MISSION or FAIL
RESULTS_ENV = "LOGIC_RESULTS"
BLOCKS_ENV  = "LOGIC_BLOCKS"
BLOCKS      = "tests/cases/blocks_ss_hot.json"
FORMAT      = "guavel-logic-results-1"

# The recorded training runs with a sampler offset that TRIM must take out.
MODEL_OFFSET_MV = 17.0
MODEL_DELAY     = 37        # 1/32 UI, the loopback's own delay
MODEL_SEED      = 1
RATIO_MIN       = 90.0      # % of the model search's score


class CaseFailure(Exception):
    """A case that ran and missed its expected outcome."""


def check(condition, reason):
    if not condition:
        raise CaseFailure(reason)


def now_us():
    return get_sim_time("ps") * 1e-6


# =============================================================================
# Results
# =============================================================================

def write_record(path, record):
    """Adds or replaces one case's record in the results file."""
    path = Path(path)
    data = {"format": FORMAT, "cases": []}
    if path.exists():
        data = json.loads(path.read_text())
    data["cases"] = [entry for entry in data["cases"] if entry["name"] != record["name"]] + [record]
    scratch = path.with_suffix(".part")
    scratch.write_text(json.dumps(data, indent=1))
    scratch.replace(path)


def plain(reason):
    """A reason without the words that would void a sign-off log."""
    return reason.replace("Error", "Failure").replace("error:", "error -")


REGISTERED = []            # (module, case) in definition order


def case(function):
    """A cocotb test that records its verdict, reason, CPU and simulated
    time and figures. The case function returns nothing on a pass and
    raises CaseFailure with its reason on a miss."""
    async def run(top):
        path = os.environ[RESULTS_ENV]
        name = function.__name__
        write_record(path, {"name": name, "verdict": None})
        figures = {}
        cpu, sim = time.process_time(), now_us()
        try:
            await function(top, figures)
            verdict, reason = "pass", ""
        except CaseFailure as miss:
            verdict, reason = "fail", str(miss)
        except Exception as problem:            # a crash is a miss with its cause
            where = traceback.extract_tb(problem.__traceback__)[-1]
            verdict = "fail"
            reason = f"{type(problem).__name__} at {Path(where.filename).name}:{where.lineno}: {problem}"
        figures = {key: value.item() if hasattr(value, "item") else value for key, value in figures.items()}
        write_record(path, {"name": name, "verdict": verdict, "reason": plain(reason),
                            "cpu_s": time.process_time() - cpu, "sim_us": now_us() - sim,
                            "figures": figures})
        assert verdict == "pass", reason

    run.__name__ = run.__qualname__ = function.__name__
    run.__doc__ = function.__doc__
    REGISTERED.append((function.__module__, function.__name__))
    return cocotb.test(run)


# =============================================================================
# Bench around the harness
# =============================================================================

def pack_bits(decisions):
    return int.from_bytes(np.packbits(np.asarray(decisions, dtype=np.uint8), bitorder="little").tobytes(), "little")


def number(handle):
    """A signal's value, or None while any bit is unknown."""
    value = handle.value
    return int(value) if value.is_resolvable else None


def vector(handle, count):
    """The first count bits of a vector, index 0 first, as '0', '1' or other."""
    text = str(handle.value)[::-1]
    return text[:count]


class Bench:
    """Point server, monitors and host port of logic_harness.

    Python wakes once a point: it reads the point's settings, fills the
    decision buffer and closes the record of the point before, whose
    results the checker holds until the end of the next point.
    """

    def __init__(self, top, source, tamper=None):
        self.top = top
        self.dut = top.dut
        self.source = source
        self.tamper = tamper
        self.depth = len(top.sampler.decisions)
        self.points = []
        self.crosses = []
        self.states = []
        self.started = False
        self.released_us = None
        self.fault = None

    # -------------------------------------------------------------------------
    # Reset and monitors
    # -------------------------------------------------------------------------

    async def reset(self, bias_ready=1, idle=0):
        top = self.top
        top.rst_n.value = 0
        top.idle.value = idle
        top.bias_ready.value = bias_ready
        await Timer(5100, "ps")
        if not self.started:
            cocotb.start_soon(self.serve())
            cocotb.start_soon(self.watch_crosses())
            cocotb.start_soon(self.watch_states())
            self.started = True
        await Timer(100, "ps")
        top.rst_n.value = 1
        self.released_us = now_us()

    # A monitor that fails stops and leaves its cause for wait_state, so that
    # the case ends as a miss with that cause instead of with no verdict.
    async def serve(self):
        try:
            while True:
                await self.top.sampler.point_flag.value_change
                self.take_point()
        except Exception as problem:
            self.fault = f"point server stopped at point {len(self.points)}: {type(problem).__name__}: {problem}"

    async def watch_crosses(self):
        try:
            while True:
                await RisingEdge(self.dut.u_cross.cross_done)
                first = self.crosses[-1]["last_point"] + 1 if self.crosses else 0
                self.crosses.append({"cross": len(self.crosses) + 1, "score": number(self.dut.u_cross.score),
                                     "codes": self.points[-1]["codes"] if self.points else None,
                                     "state": int(self.top.state.value), "time_us": now_us(),
                                     "first_point": first, "last_point": len(self.points) - 1})
        except Exception as problem:
            self.fault = f"cross monitor stopped at cross {len(self.crosses)}: {type(problem).__name__}: {problem}"

    async def watch_states(self):
        self.states.append((now_us(), int(self.top.state.value)))
        while True:
            await self.top.state.value_change
            self.states.append((now_us(), int(self.top.state.value)))

    def entered(self, state, after=0.0):
        """Simulated time at which the lane first entered a state after a time."""
        for moment, value in self.states:
            if value == state and moment >= after:
                return moment
        return None

    # -------------------------------------------------------------------------
    # Points
    # -------------------------------------------------------------------------

    def codes(self):
        return {name: trainer.unpack(int(getattr(self.top, f"code_{name}").value), name) for name in trainer.PULSES}

    def take_point(self):
        top = self.top
        if self.points and "errors" not in self.points[-1]:
            self.close(self.points[-1])
        point = {"index": len(self.points), "state": int(top.state.value), "codes": self.codes(),
                 "phase": int(top.phase.value), "thr": int(top.thr.value), "trim": int(top.trim.value),
                 "pd": int(top.pd.value), "edge": int(top.sampler.point_edge.value), "time_us": now_us()}
        decisions = self.source.decisions(point["codes"], point["phase"], point["thr"], point["trim"],
                                          point["pd"], point["edge"], self.depth)
        if self.tamper is not None:
            decisions = self.tamper(self, point, decisions)
        point["decisions"] = decisions
        top.sampler.decisions.value = pack_bits(decisions)
        self.points.append(point)

    def close(self, point):
        """Results of a point and the decisions its checker received."""
        check = self.dut.u_check
        for key in ("errors", "ones", "lock_refused", "inverted"):
            point[key] = number(getattr(check, key))
        seen = vector(self.top.sampler.received, DECISIONS)
        point["unknown"] = sum(bit not in "01" for bit in seen)
        point["latency"] = None
        sent = "".join(map(str, point["decisions"][:DECISIONS]))
        for latency in range(5):
            if seen[8:] == sent[8 - latency:DECISIONS - latency]:
                point["latency"] = latency
                break

    def finish(self):
        if self.points and "errors" not in self.points[-1]:
            self.close(self.points[-1])

    # -------------------------------------------------------------------------
    # Host port and states
    # -------------------------------------------------------------------------

    async def access(self, write, addr, data=0):
        top = self.top
        top.host_write.value = int(write)
        top.host_addr.value = addr
        top.host_wdata.value = data
        top.host_go.value = 1 - int(top.host_go.value)
        await top.host_done.value_change
        return int(top.host_rdata.value)

    async def write(self, addr, data):
        await self.access(True, addr, data)

    async def read(self, addr):
        return await self.access(False, addr)

    async def status(self):
        value = await self.read(STATUS)
        return {"state": value & 15, "cause": value >> 4 & 15, "hsum": value >> 8 & 1,
                "trained": value >> 9 & 1, "map_valid": value >> 10 & 1}

    async def read_codes(self):
        return {name: trainer.unpack(await self.read(address), name) for name, address in CODES.items()}

    async def counters(self):
        cycles = await self.read(TIME_LO) | await self.read(TIME_HI) << 16
        return {"us": cycles * CK2_US, "crosses": await self.read(CROSSES), "points": await self.read(POINTS),
                "score": await self.read(SCORE)}

    def state(self):
        return int(self.top.state.value)

    async def wait_state(self, wanted, limit_us):
        wanted = {wanted} if isinstance(wanted, int) else set(wanted)
        deadline = now_us() + limit_us
        while self.state() not in wanted:
            check(self.fault is None, self.fault)
            remaining = deadline - now_us()
            names = " or ".join(STATES[state] for state in sorted(wanted))
            check(remaining > 0, f"still {state_name(self.state())} {limit_us:g} us on, waiting for {names}")
            await First(self.top.state.value_change, Timer(max(int(remaining * 1e6), 1), "ps"))
        return self.state()

    async def train(self, bias_ready=1):
        """Reset, then the whole start-up to MISSION or FAIL."""
        await self.reset(bias_ready=bias_ready)
        state = await self.wait_state((MISSION, FAIL), TRAIN_LIMIT)
        self.finish()
        check(self.fault is None, self.fault)
        garbled = [point["index"] for point in self.points if point["unknown"] or point["latency"] is None]
        check(not garbled, f"{len(garbled)} points reached the checker unknown or not as played, first {garbled[:1]}")
        status = await self.status()
        return {"state": state, "status": status, **await self.counters()}


def state_name(state):
    return STATES[state] if 0 <= state < len(STATES) else f"state {state}"


def packed(codes):
    return {name: trainer.pack(codes[name]) for name in trainer.PULSES}


async def trained(bench, figures=None):
    """Training from reset that must end in MISSION."""
    result = await bench.train()
    if figures is not None:
        figures.update(training_us=result["us"], training_crosses=result["crosses"], training_points=result["points"])
    check(result["state"] == MISSION,
          f"training ended in {state_name(result['state'])} with cause {result['status']['cause']}")
    return result


def still_eye(**options):
    return eyes.Rectangle(eyes.still(), **options)


# =============================================================================
# Shapes of the trainer cases
# =============================================================================

def jumping(codes):
    """Only PG1R's height moves the eye: its right edge by five columns a
    code, best at 9."""
    right = max(0, 20 - 5 * abs(codes["pg1r"]["height"] - 9))
    return eyes.Opening(centre=10, left=2, right=right, height=30)


GOOD_OFFSET = {"pg2r": 6, "pg2f": 1}


def offset_bound(codes):
    """Each PG2 widens the eye by its height at its good offset and narrows
    it by half its height at any other."""
    width = 4
    for name, good in GOOD_OFFSET.items():
        height = codes[name]["height"]
        width += min(height, 7) if codes[name]["offset"] == good else -((height + 1) // 2)
    return eyes.Opening(centre=16, left=width // 2, right=width - width // 2 - 1 + 4, height=30)


def clamp_bound(codes):
    """Wider with PG1R plus PG2R and best with PG1R at 12, so the best split
    (12, 3) lies on HSUM_MAX."""
    first, second = codes["pg1r"]["height"], codes["pg2r"]["height"]
    width = max(1, 2 + first + second - abs(first - 12))
    return eyes.Opening(centre=16, left=width // 2, right=width - width // 2 - 1, height=30)


def mixed(codes):
    """Width from PG1R, PG2F and its tap B, height from PG1F and PG2R's tap
    A, so that either arm can hold the score."""
    left = 1 + codes["pg1r"]["height"] // 2
    right = 1 + min(codes["pg2f"]["height"] + codes["pg2f"]["tap_b"], 12)
    height = 4 + codes["pg1f"]["height"] - 2 * abs(codes["pg2r"]["tap_a"] - 2)
    return eyes.Opening(centre=15, left=left, right=right, height=height)


def best_of(shape, score):
    """Highest analytic score over every code set that keeps HSUM_MAX."""
    best = 0
    for first in range(16):
        for second in range(16 - first):
            codes = {name: dict(entry) for name, entry in trainer.PROBE.items()}
            codes["pg1r"]["height"], codes["pg2r"]["height"] = first, second
            best = max(best, score(codes))
    return best


def cross_misses(bench, source):
    """Crosses whose RTL score differs from the analytic score of their codes."""
    return [(entry["cross"], entry["score"], source.score(entry["codes"])) for entry in bench.crosses
            if entry["score"] != source.score(entry["codes"])]


# =============================================================================
# Cases
# =============================================================================

@case
async def train_recorded(top, figures):
    path = ROOT / os.environ.get(BLOCKS_ENV, BLOCKS)
    check(path.is_file(), f"no block file {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")
    blocks = block_figures.load(path)
    source = loopback.ModelLoopback(blocks, seed=MODEL_SEED, noise=True, offset_mv=MODEL_OFFSET_MV,
                                    delay=MODEL_DELAY)
    bench = Bench(top, source)
    result = await trained(bench, figures)
    codes = await bench.read_codes()

    reached = eye.score(eye.budget(blocks, codes, source.setup))
    _, trace = search.search(blocks, source.setup)
    ratio = 100 * reached / trace["score"] if trace["score"] > 0 else 0.0
    figures.update(training_score_ratio_pct=ratio, trained_model_score=reached, search_model_score=trace["score"],
                   trim=await bench.read(TRIM_REG), eye_builds=len(source.tables),
                   eye_cpu_s=source.build_cpu_s, rtl_score=result["score"])
    folder = Path(os.environ[RESULTS_ENV]).parent
    (folder / "training_trace.json").write_text(json.dumps({
        "blocks": str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else path.name,
        "trace": [[entry["cross"], entry["score"]] for entry in bench.crosses],
        "codes": codes, "model_score": reached, "search_score": trace["score"]}, indent=1))
    check(trace["score"] > 0, "the model's own search finds no eye on these blocks")
    check(ratio >= RATIO_MIN, f"trained codes score {reached:.2f}, {ratio:.1f} % of the search's {trace['score']:.2f}")


async def expect_cause(top, source, cause, bias_ready=1):
    bench = Bench(top, source)
    result = await bench.train(bias_ready=bias_ready)
    status = result["status"]
    check(result["state"] == FAIL, f"ended in {state_name(result['state'])}, not FAIL")
    check(status["cause"] == cause, f"FAIL with cause {status['cause']}, not {cause}")
    return bench


@case
async def dark_laser(top, figures):
    bench = await expect_cause(top, eyes.dark(noise=True, seed=2), 6)
    entry = bench.entered(TRAIN)
    ended = bench.entered(FAIL)
    check(entry is not None and ended is not None, "no TRAIN or FAIL entry seen")
    figures["train_to_fail_us"] = ended - entry
    check(ended - entry < 190, f"FAIL {ended - entry:.1f} us into TRAIN, past its time-out")


@case
async def no_eye(top, figures):
    await expect_cause(top, eyes.Closed(), 6)


@case
async def stuck_low(top, figures):
    await expect_cause(top, eyes.stuck(0), 7)


@case
async def stuck_high(top, figures):
    await expect_cause(top, eyes.stuck(1), 8)


@case
async def inverted(top, figures):
    await expect_cause(top, eyes.Inverted(eyes.Ideal()), 9)


TARGET = 0x88               # map point {phase index 8, threshold index 8}


def invert_target(bench, point, decisions):
    """The target map point is locked on true PRBS7 and then inverted over
    every counted decision. The capture latency comes from the point before,
    which has the same phase."""
    if point["state"] != SCAN:
        return decisions
    index = sum(1 for entry in bench.points if entry["state"] == SCAN)
    if index != TARGET:
        return decisions
    latency = bench.points[-1].get("latency")
    check(latency is not None, "the point before the target has no known capture latency")
    point["tampered_from"] = trainer.FLUSH - latency
    changed = decisions.copy()
    changed[trainer.FLUSH - latency:] ^= 1
    return changed


@case
async def count_256(top, figures):
    bench = Bench(top, still_eye(), tamper=invert_target)
    await trained(bench)
    await bench.write(CONTROL, 1)
    await bench.wait_state(SCAN, 2)
    await bench.wait_state(MISSION, 60)
    bench.finish()
    entry = await bench.read(MAP + TARGET)
    figures["map_entry"] = entry
    check(any("tampered_from" in point for point in bench.points), "the target point was never fed")
    check(entry == 256, f"map entry {TARGET:#04x} reads {entry}, not 256")


@case
async def edge_jump(top, figures):
    source = eyes.Rectangle(jumping)
    bench = Bench(top, source)
    result = await trained(bench, figures)
    codes = await bench.read_codes()
    best = best_of(jumping, lambda codes: eyes.cross_score(jumping(codes)))
    misses = cross_misses(bench, source)
    figures.update(final_score=result["score"], analytic_best=best, pg1r_height=codes["pg1r"]["height"])
    check(not misses, f"{len(misses)} crosses scored off their codes (cross, RTL, analytic): {misses[:4]}")
    check(result["score"] == best and codes["pg1r"]["height"] == 9,
          f"ended at score {result['score']} with pg1r height {codes['pg1r']['height']}, best {best} at 9")


@case
async def pg2_offset(top, figures):
    source = eyes.Rectangle(offset_bound)
    bench = Bench(top, source)
    await trained(bench, figures)
    codes = await bench.read_codes()
    found = {name: codes[name]["offset"] for name in GOOD_OFFSET}
    figures.update({f"{name}_offset": value for name, value in found.items()})
    check(found == GOOD_OFFSET, f"offsets {found}, good ones {GOOD_OFFSET}")


def map_expected(source, codes, centre, trim):
    expected = []
    for i in range(16):
        for j in range(16):
            decided = source.decisions(codes, (centre + 2 * (i - 8)) % 256, 32 + 4 * (j - 8), trim, 0, 0, DECISIONS)
            expected.append(trainer.check_point(decided.tolist()).errors)
    return expected


@case
async def scan_map(top, figures):
    source = still_eye()
    bench = Bench(top, source)
    await trained(bench)
    centre, trim = await bench.read(PHASE), await bench.read(TRIM_REG)
    codes = await bench.read_codes()
    first = len(bench.points)

    await bench.write(CONTROL, 1)
    await bench.wait_state(SCAN, 2)
    await bench.wait_state(MISSION, 60)
    bench.finish()
    visited = [(point["phase"], point["thr"]) for point in bench.points[first:]]
    order = [((centre + 2 * (i - 8)) % 256, 32 + 4 * (j - 8)) for i in range(16) for j in range(16)]
    check(visited == order, f"SCAN visited {len(visited)} points, not the 256 of the map in order")

    await Timer(200, "us")
    status = await bench.status()
    check(status["state"] == MISSION and status["map_valid"],
          f"200 us after the scan: {state_name(status['state'])}, map valid {status['map_valid']}")
    read = [await bench.read(MAP + address) for address in range(256)]
    expected = map_expected(source, codes, centre, trim)
    grid = np.array(expected).reshape(16, 16)
    check(grid[8, 8] == 0 and (grid[0] > 0).all() and (grid[15] > 0).all(),
          "the expected map is not open in the middle and closed at the ends")
    wrong = [address for address in range(256) if read[address] != expected[address]]
    figures.update(map_open=int((grid == 0).sum()), map_wrong=len(wrong))
    check(not wrong, f"{len(wrong)} map entries differ, first at {wrong[0]:#04x}: {read[wrong[0]]}"
                     f" against {expected[wrong[0]]}" if wrong else "")


@case
async def retrain(top, figures):
    bench = Bench(top, still_eye())
    await trained(bench)
    top.idle.value = 1
    await bench.wait_state(IDLE, 2)
    await bench.write(CONTROL, 2)
    await bench.wait_state(RETRAIN, 2)
    top.idle.value = 0
    state = await bench.wait_state((MISSION, FAIL), 40)
    counters = await bench.counters()
    figures.update(retrain_us=counters["us"], retrain_crosses=counters["crosses"], retrain_points=counters["points"])
    check(state == MISSION, f"RETRAIN ended in {state_name(state)}")
    check(counters["crosses"] <= 9, f"{counters['crosses']} crosses in RETRAIN")


@case
async def hsum_clamp(top, figures):
    bench = Bench(top, still_eye())
    await bench.reset(bias_ready=0)
    await bench.wait_state(BIAS, 1)
    steps = [
        # register, written, stored, flag after
        (CODES["pg1r"], 0x01C, 0x01B, 1),      # 12 over PG2R's 4
        (CONTROL, 0x100, None, 0),
        (CODES["pg2r"], 0x5B9, 0x5B4, 1),      # 9 over PG1R's 11
        (CONTROL, 0x100, None, 0),
        (CODES["pg1f"], 0x00B, 0x00B, 0),      # 11 with PG2F's 4, exactly HSUM_MAX
        (CODES["pg2f"], 0x116, 0x114, 1),      # 6 over PG1F's 11
    ]
    for number, (address, written, stored, flag) in enumerate(steps, 1):
        await bench.write(address, written)
        if stored is not None:
            found = await bench.read(address)
            check(found == stored, f"step {number}: {address:#05x} reads {found:#05x}, not {stored:#05x}")
        status = await bench.status()
        check(status["hsum"] == flag, f"step {number}: HSUM flag {status['hsum']}, not {flag}")
    check(bench.state() == BIAS, f"left BIAS for {state_name(bench.state())} during the writes")


@case
async def clamp_split(top, figures):
    source = eyes.Rectangle(clamp_bound)
    bench = Bench(top, source)
    await trained(bench, figures)
    codes = await bench.read_codes()
    split = (codes["pg1r"]["height"], codes["pg2r"]["height"])
    status = await bench.status()
    figures.update(pg1r_height=split[0], pg2r_height=split[1])
    check(split == (12, 3), f"ended at heights {split}, best (12, 3)")
    check(status["hsum"] == 0, "the trainer's moves set the HSUM flag")


WRITTEN = {"pg1r": 0x035, "pg2r": 0x607, "pg1f": 0x018, "pg2f": 0x2E3}
SETTINGS = {THRESHOLD: 40, TRIM_REG: 70, PHASE: 100}
RESET_VALUES = {"pg1r": 0x026, "pg2r": 0x324, "pg1f": 0x026, "pg2f": 0x324}
RESET_SETTINGS = {THRESHOLD: 32, TRIM_REG: 64, PHASE: 0}


async def register_values(bench):
    values = {name: await bench.read(address) for name, address in CODES.items()}
    values |= {address: await bench.read(address) for address in SETTINGS}
    return values


@case
async def codes_idle(top, figures):
    bench = Bench(top, still_eye())
    await trained(bench)
    for name, value in WRITTEN.items():
        await bench.write(CODES[name], value)
    for address, value in SETTINGS.items():
        await bench.write(address, value)
    written = WRITTEN | SETTINGS
    found = await register_values(bench)
    check(found == written, f"written {written}, read {found}")

    top.idle.value = 1
    await bench.wait_state(IDLE, 2)
    await Timer(1, "us")
    top.idle.value = 0
    await bench.wait_state(MISSION, 2)
    found = await register_values(bench)
    check(found == written, f"after IDLE {found}, written {written}")

    await bench.reset(bias_ready=0)
    await bench.wait_state(BIAS, 1)
    found = await register_values(bench)
    check(found == RESET_VALUES | RESET_SETTINGS, f"after rst_n {found}")


@case
async def same_as_python(top, figures):
    source = eyes.Rectangle(mixed)
    bench = Bench(top, source)
    await trained(bench, figures)

    oracle_source = eyes.Rectangle(mixed)

    def point(codes, phase, thr, trim):
        return trainer.check_point(oracle_source.decisions(codes, phase, thr, trim, 0, 0, DECISIONS).tolist())

    def idle_point(codes, phase, thr, trim):
        return trainer.check_point(oracle_source.decisions(codes, phase, thr, trim, 1, 0, DECISIONS).tolist())

    run = trainer.Run(idle_point)
    trim = trainer.trim(run, trainer.PROBE)
    reference = trainer.train(point, trim_code=trim)

    rtl_trim = [point["trim"] for point in bench.points if point["state"] == TRIM]
    python_trim = [entry["trim"] for entry in run.points]
    check(rtl_trim == python_trim, f"TRIM points {rtl_trim}, Python {python_trim}")

    rtl = [(packed(point["codes"]), point["phase"], point["thr"], point["errors"] == 0)
           for point in bench.points if point["state"] == TRAIN]
    python = [(entry["codes"], entry["phase"], entry["thr"], entry["result"].open) for entry in reference.points]
    figures.update(rtl_points=len(rtl), python_points=len(python), rtl_crosses=len(bench.crosses),
                   python_crosses=len(reference.crosses))
    first = next((n for n, (a, b) in enumerate(zip(rtl, python)) if a != b), None)
    check(first is None and len(rtl) == len(python),
          f"points part at {first if first is not None else min(len(rtl), len(python))}"
          f" of {len(rtl)} (RTL) and {len(python)} (Python)")

    crosses = [(packed(entry["codes"]), entry["score"]) for entry in bench.crosses]
    expected = [(packed(entry["codes"]), entry["score"]) for entry in reference.crosses]
    first = next((n for n, (a, b) in enumerate(zip(crosses, expected)) if a != b), None)
    check(first is None and len(crosses) == len(expected),
          f"crosses part at {first if first is not None else min(len(crosses), len(expected))}:"
          f" RTL {crosses[first] if first is not None else len(crosses)},"
          f" Python {expected[first] if first is not None else len(expected)}")
    codes = await bench.read_codes()
    check(packed(codes) == packed(reference.codes), f"trained codes {packed(codes)}, Python {packed(reference.codes)}")


@case
async def bias_timeout(top, figures):
    bench = await expect_cause(top, still_eye(), 1, bias_ready=0)
    entry, ended = bench.entered(BIAS), bench.entered(FAIL)
    check(entry is not None and ended is not None, "no BIAS or FAIL entry seen")
    figures["bias_to_fail_us"] = ended - entry
    check(1.99 <= ended - entry <= 2.01, f"FAIL {ended - entry:.3f} us after BIAS entry, not at its 2 us time-out")
