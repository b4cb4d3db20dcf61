# -----------------------------------------------------------------------------
# capture_cases.py  Sampler capture sweep over CKS and loopback delay
# -----------------------------------------------------------------------------

import sys
from pathlib import Path

from cocotb.triggers import Timer

sys.path.insert(0, str(Path(__file__).resolve().parent))

import eyes  # noqa: E402
from logic_cases import DECISIONS, case, check, number, pack_bits, vector  # noqa: E402
from model import trainer  # noqa: E402

TCQ_SWEEP = (271, 286)      # ps, the sampler's clock-to-q at its two ends
DELAYS    = range(0, 256, 32)
LATE_TCQ  = 500             # ps, a sampler too slow for the capture's choice


async def point(top, source, phase):
    """One point at a phase: errors, ones, closed, unknown decisions and
    whether the checker received the decisions that were played."""
    top.phase.value = phase
    await Timer(1, "ns")
    unknown = int(top.sampler.unknown.value)
    top.go.value = 1 - int(top.go.value)
    await top.sampler.point_flag.value_change
    sampler = top.sampler
    decisions = source.decisions(trainer.PROBE, phase, 32, 64, 0, int(sampler.point_edge.value), len(sampler.decisions))
    top.sampler.decisions.value = pack_bits(decisions)
    await top.point_done.value_change

    seen = vector(top.sampler.received, DECISIONS)
    sent = "".join(map(str, decisions[:DECISIONS]))
    aligned = any(seen[8:] == sent[8 - latency:DECISIONS - latency] for latency in range(5))
    return {"phase": phase, "errors": number(top.errors), "ones": number(top.ones), "closed": number(top.closed),
            "unknown": int(top.sampler.unknown.value) - unknown, "aligned": aligned}


def bad(result):
    return result["errors"] != 0 or result["closed"] != 0 or result["unknown"] or not result["aligned"]


@case
async def capture_sweep(top, figures):
    top.rst_n.value = 0
    await Timer(5100, "ps")
    top.rst_n.value = 1
    source = eyes.Ideal()
    misses = []
    count = 0

    for tcq in TCQ_SWEEP:
        top.sampler.tcq.value = tcq
        for phase in range(256):
            result = await point(top, source, phase)
            count += 1
            if bad(result):
                misses.append((f"tcq {tcq}", result))

    top.sampler.tcq.value = (TCQ_SWEEP[0] + TCQ_SWEEP[1]) // 2
    for delay in DELAYS:
        source = eyes.Ideal(delay=delay)
        for phase in range(0, 256, 8):
            result = await point(top, source, phase)
            count += 1
            if bad(result):
                misses.append((f"delay {delay}", result))

    # CKS at the CK2 edge and a clock-to-q of 500 ps put the sampler's
    # unknown window on the edge that any capture must use for 280 ps, so
    # this point must show unknown decisions or the harness cannot see them.
    top.sampler.tcq.value = LATE_TCQ
    control = await point(top, eyes.Ideal(), 0)
    figures.update(points=count, missed_points=len(misses), control_unknown=control["unknown"])
    check(control["unknown"] > 0, "a 500 ps clock-to-q at phase 0 gave no unknown decision")
    check(not misses, f"{len(misses)} of {count} points missed, first {misses[0] if misses else ''}")
