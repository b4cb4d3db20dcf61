# -----------------------------------------------------------------------------
# trainer.py  Reference trainer of the logic on a point oracle
# -----------------------------------------------------------------------------
"""The trainer of the logic, step for step, on a point oracle.

An oracle is a callable ``point(codes, phase, thr, trim) -> PointResult``.
Every point and every cross is recorded in order, so that a run can be
compared with the RTL's own, cross by cross.
"""

import copy
from dataclasses import dataclass, field

from .blocks import CODE_TOP, HSUM_MAX
from .search import START as PROBE
from .search import partner

THR_ZERO   = 32             # threshold code of 0 mV
TRIM_ZERO  = 64             # trim code of 0 mV
PHASES     = 256            # phase codes over one CK2 period
EMAX_PHASE = 24
EMAX_THR   = 31
STEP       = 3              # largest tracking step
CAP        = 64             # crosses of one training
ROUNDS     = 2
FLUSH      = 32
COUNTED    = 256
DECISIONS  = FLUSH + COUNTED
SATURATED  = 511
ONES_LOW   = 64
ONES_HIGH  = 192
INVERTED   = 240
ACQUIRE    = tuple(range(0, 32, 4))
TRIM_BITS  = 7

CAUSE_NO_EYE     = 6
CAUSE_STUCK_LOW  = 7
CAUSE_STUCK_HIGH = 8
CAUSE_INVERTED   = 9

PULSES = ("pg1r", "pg2r", "pg1f", "pg2f")

# climbing order, the same as the RTL's coordinate index
COORDINATES = (
    ("pg1r", "height"), ("pg2r", "height"), ("pg1f", "height"), ("pg2f", "height"),
    ("pg2r", "offset"), ("pg2r", "tap_a"), ("pg2f", "offset"), ("pg2f", "tap_a"),
    ("pg1r", "tap_b"), ("pg2r", "tap_b"), ("pg1f", "tap_b"), ("pg2f", "tap_b"),
)


# =============================================================================
# Codes
# =============================================================================

def pack(code):
    """One pulse's code in register form {offset, tap_a, tap_b, height}."""
    fields = {"offset": code.get("offset", 0), "tap_a": code["tap_a"],
              "tap_b": code["tap_b"], "height": code["height"]}
    for key, value in fields.items():
        if not isinstance(value, int) or not 0 <= value <= CODE_TOP[key]:
            raise ValueError(f"{key} {value!r} is outside 0 to {CODE_TOP[key]}")
    return fields["offset"] << 8 | fields["tap_a"] << 6 | fields["tap_b"] << 4 | fields["height"]


def unpack(value, name):
    """Register form back to a code dict; PG1 has no offset."""
    if not isinstance(value, int) or not 0 <= value < 2048:
        raise ValueError(f"code {value!r} is not an 11-bit value")
    code = {"tap_a": value >> 6 & 3, "tap_b": value >> 4 & 3, "height": value & 15}
    if name.startswith("pg2"):
        code = {"offset": value >> 8 & 7, **code}
    elif value >> 8:
        raise ValueError(f"{name} has a non-zero offset in {value:#05x}")
    return code


def pack_codes(codes):
    """Register form of all four pulses. PG1 has neither offset nor tap A."""
    packed = {name: pack(codes[name]) for name in PULSES}
    for name in ("pg1r", "pg1f"):
        if packed[name] >> 6:
            raise ValueError(f"{name} must have offset and tap_a 0, got {codes[name]}")
    return packed


def move(codes, coordinate, direction):
    """Codes with one coordinate stepped by direction, or None off range.

    A height step up that would take the polarity's sum above HSUM_MAX takes
    one code from the other pulse instead, and is None when that pulse is at 0.
    """
    name, key = coordinate
    value = codes[name][key] + direction
    if not 0 <= value <= CODE_TOP[key]:
        return None
    trial = copy.deepcopy(codes)
    trial[name][key] = value
    if key == "height" and value + trial[partner(name)]["height"] > HSUM_MAX:
        if trial[partner(name)]["height"] == 0:
            return None
        trial[partner(name)]["height"] -= 1
    return trial


# =============================================================================
# One point
# =============================================================================

@dataclass(frozen=True)
class PointResult:
    errors:       int
    ones:         int
    lock_refused: bool
    inverted:     bool

    @property
    def open(self):
        return self.errors == 0


def check_point(decisions):
    """The checker on one point's 288 decisions.

    The last seven flush decisions load the reference LFSR, which then
    free-runs over the 256 counted decisions.
    """
    decisions = list(decisions)
    if len(decisions) != DECISIONS:
        raise ValueError(f"a point holds {DECISIONS} decisions, got {len(decisions)}")
    if any(isinstance(bit, (str, bool)) or bit not in (0, 1) for bit in decisions):
        raise ValueError("decisions must be 0 or 1")

    # plain integers, because counts of numpy uint8 decisions wrap at 256
    decisions = [int(bit) for bit in decisions]

    reference = decisions[FLUSH - 7:FLUSH]
    lock_refused = not any(reference)
    errors = ones = syndrome = 0
    for n in range(FLUSH, DECISIONS):
        predicted = reference[-6] ^ reference[-7]
        reference.append(predicted)
        bit = decisions[n]
        errors += bit != predicted
        ones += bit
        syndrome += bit ^ decisions[n - 6] ^ decisions[n - 7]

    closed = lock_refused or ones < ONES_LOW or ones > ONES_HIGH
    errors = SATURATED if closed else min(errors, SATURATED)
    return PointResult(errors, ones, lock_refused, syndrome >= INVERTED)


# =============================================================================
# Runs
# =============================================================================

@dataclass
class CrossState:
    pc:    int = 0
    right: int = 1
    left:  int = 1
    up:    int = 1
    down:  int = 1

    def threshold(self):
        return THR_ZERO + ((self.up - self.down) >> 1)


@dataclass
class Run:
    """An oracle with the cross state, the trim and the record of a run."""
    point:   object
    trim:    int = TRIM_ZERO
    state:   CrossState = field(default_factory=CrossState)
    points:  list = field(default_factory=list)
    crosses: list = field(default_factory=list)

    def probe(self, codes, phase, thr, trim=None):
        trim = self.trim if trim is None else trim
        result = self.point(codes, phase % PHASES, thr, trim)
        if not isinstance(result, PointResult):
            raise TypeError(f"the oracle returned {result!r}, not a PointResult")
        self.points.append({"codes": pack_codes(codes), "phase": phase % PHASES, "thr": thr,
                            "trim": trim, "result": result})
        return result

    def is_open(self, codes, phase, thr):
        return self.probe(codes, phase, thr).open


@dataclass
class Result:
    codes:   dict
    score:   int
    cause:   int
    phase:   int
    thr:     int
    trim:    int
    state:   CrossState
    points:  list
    crosses: list


def track(start, emax, is_open):
    """Edge of one arm, tracked from its last position `start`.

    The edge is the first closed offset. Steps of at most STEP continue until
    the edge is bracketed, then a bisection closes on it. EMAX is never probed.
    """
    x = max(start - 1, 0)
    if is_open(x):
        low, probe = x, x + 1
        while probe < emax and is_open(probe):
            low = probe
            probe = min(probe + STEP, emax)
        high = probe
    else:
        high = x
        while True:
            if high == 0:
                return 0
            probe = max(high - STEP, 0)
            if is_open(probe):
                low = probe
                break
            high = probe
    while high - low > 1:
        middle = (low + high) >> 1
        if is_open(middle):
            low = middle
        else:
            high = middle
    return high


def cross(run, codes):
    """Score of one code set from the four arms of a cross."""
    state = run.state
    state.right = track(state.right, EMAX_PHASE, lambda x: run.is_open(codes, state.pc + x, THR_ZERO))
    state.left = track(state.left, EMAX_PHASE, lambda x: run.is_open(codes, state.pc - x, THR_ZERO))

    # A closed centre leaves no near edge on one side, so the width is not
    # measured. Such a cross scores 0 even when the recentred edges are not 0.
    centre_closed = min(state.right, state.left) == 0

    # recentre on the phase arm
    shift = (state.right - state.left) >> 1
    state.pc = (state.pc + shift) % PHASES
    state.right -= shift
    state.left += shift

    state.up = track(state.up, EMAX_THR, lambda x: run.is_open(codes, state.pc, THR_ZERO + x))
    state.down = track(state.down, EMAX_THR, lambda x: run.is_open(codes, state.pc, THR_ZERO - x))

    width = max(state.right + state.left - 1, 0)
    height = max(state.up + state.down - 1, 0)
    # both openings in 64ths of their arms, summed: on the model's ss_hot eye
    # the height was always the smaller share and hid every change of width
    if centre_closed or min(state.up, state.down) == 0:
        score = 0
    else:
        score = 2 * width + height
    run.crosses.append({"codes": copy.deepcopy(codes), "score": score})
    return score


# =============================================================================
# Trim, acquisition, training, retraining and scan
# =============================================================================

def trim(run, codes, phase=0):
    """Successive approximation of the trim code, pd asserted."""
    code = 0
    for bit in range(TRIM_BITS - 1, -1, -1):
        trial = code | 1 << bit
        if run.probe(codes, phase, THR_ZERO, trim=trial).ones > COUNTED // 2:
            code = trial
    run.trim = code
    return code


def acquisition_centre(opened):
    """Middle phase of the longest run of open acquisition points, taken as a
    ring one UI round, the earliest run on a tie.

    The lowest open point can sit on the eye's edge, and a cross centred on
    a closed point never moves, so the cross starts in the middle instead.
    """
    flags = [phase in opened for phase in ACQUIRE]
    count, spacing = len(ACQUIRE), ACQUIRE[1] - ACQUIRE[0]
    if all(flags):
        start, length = 0, count
    else:
        start, length = 0, 0
        for first in range(count):
            if flags[first] and not flags[first - 1]:
                run = 0
                while flags[(first + run) % count]:
                    run += 1
                if run > length:
                    start, length = first, run
    return (spacing * start + spacing // 2 * (length - 1)) % (spacing * count)


def acquire(run, codes):
    """Middle of the open acquisition points, or a cause."""
    results = [(phase, run.probe(codes, phase, THR_ZERO)) for phase in ACQUIRE]
    opened = [phase for phase, result in results if result.open]
    if opened:
        return acquisition_centre(opened), 0
    results = [result for _, result in results]
    if all(result.lock_refused or result.ones < ONES_LOW for result in results):
        return None, CAUSE_STUCK_LOW
    if all(result.ones > ONES_HIGH for result in results):
        return None, CAUSE_STUCK_HIGH
    if all(result.inverted for result in results):
        return None, CAUSE_INVERTED
    return None, CAUSE_NO_EYE


def _finish(run, codes, best, snapshot, cause=0):
    if snapshot is not None:
        run.state = snapshot
    if cause == 0 and not best:
        cause = CAUSE_NO_EYE
    return Result(codes=codes, score=best or 0, cause=cause, phase=run.state.pc,
                  thr=run.state.threshold(), trim=run.trim, state=run.state,
                  points=run.points, crosses=run.crosses)


def train(point, start=None, trim_code=TRIM_ZERO, cap=CAP):
    """Acquisition, PG2's offsets, then up to two rounds of climbs."""
    run = Run(point, trim=trim_code)
    codes = copy.deepcopy(start or PROBE)
    pack_codes(codes)

    phase, cause = acquire(run, codes)
    if cause:
        return _finish(run, codes, 0, None, cause)
    run.state = CrossState(pc=phase)

    # PG2 offsets at the start height
    best, snapshot = None, None
    for name in ("pg2r", "pg2f"):
        winner, best = None, None
        for offset in range(CODE_TOP["offset"] + 1):
            trial = copy.deepcopy(codes)
            trial[name]["offset"] = offset
            score = cross(run, trial)
            if best is None or score > best:
                winner, best, snapshot = trial, score, copy.deepcopy(run.state)
            else:
                run.state = copy.deepcopy(snapshot)
        codes = winner

    # climbs
    for _ in range(ROUNDS):
        moved_any = False
        for coordinate in COORDINATES:
            moved = False
            for direction in (1, -1):
                while True:
                    trial = move(codes, coordinate, direction)
                    if trial is None:
                        break
                    if len(run.crosses) == cap:
                        return _finish(run, codes, best, snapshot)
                    score = cross(run, trial)
                    if score > best:
                        codes, best, moved = trial, score, True
                        snapshot = copy.deepcopy(run.state)
                    else:
                        run.state = copy.deepcopy(snapshot)
                        break
                if moved:
                    break
            moved_any |= moved
        if not moved_any:
            break
    return _finish(run, codes, best, snapshot)


def retrain(point, codes, state, trim_code=TRIM_ZERO):
    """One cross at the current codes, then one height step on each pulse."""
    run = Run(point, trim=trim_code, state=copy.deepcopy(state))
    codes = copy.deepcopy(codes)
    pack_codes(codes)
    best = cross(run, codes)
    snapshot = copy.deepcopy(run.state)
    for coordinate in COORDINATES[:4]:
        for direction in (1, -1):
            trial = move(codes, coordinate, direction)
            if trial is None:
                continue
            score = cross(run, trial)
            if score > best:
                codes, best = trial, score
                snapshot = copy.deepcopy(run.state)
                break
            run.state = copy.deepcopy(snapshot)
    run.state = snapshot
    return Result(codes=codes, score=best, cause=0, phase=run.state.pc, thr=run.state.threshold(),
                  trim=run.trim, state=run.state, points=run.points, crosses=run.crosses)


def scan(point, codes, centre, trim_code=TRIM_ZERO):
    """Error counts of the 16 x 16 map around the centre phase, by address."""
    run = Run(point, trim=trim_code)
    errors = []
    for i in range(16):
        for j in range(16):
            phase = centre + 2 * (i - 8)
            thr = THR_ZERO + 4 * (j - 8)
            errors.append(run.probe(codes, phase, thr).errors)
    return errors, run.points
