# -----------------------------------------------------------------------------
# search.py  Coordinate search of the pulse codes on the model
# -----------------------------------------------------------------------------

import copy

from . import blocks as block_figures
from . import eye

HSUM_MAX     = block_figures.HSUM_MAX
PROBE_HEIGHT = 4            # PG2's height while its offset is swept
PASSES       = 4            # rounds of heights, then setups and widths, at most

START = {
    "pg1r": {"tap_a": 0, "tap_b": 2, "height": 6},
    "pg2r": {"offset": 3, "tap_a": 0, "tap_b": 2, "height": PROBE_HEIGHT},
    "pg1f": {"tap_a": 0, "tap_b": 2, "height": 6},
    "pg2f": {"offset": 3, "tap_a": 0, "tap_b": 2, "height": PROBE_HEIGHT},
}
ALL = ("pg1r", "pg2r", "pg1f", "pg2f")


def partner(name):
    """The other pulse of the same polarity."""
    return {"pg1r": "pg2r", "pg2r": "pg1r", "pg1f": "pg2f", "pg2f": "pg1f"}[name]


def key(codes):
    return tuple((name, tuple(sorted(codes[name].items()))) for name in ALL)


class Search:
    """Scores code sets on the model, each distinct set once, and keeps the
    trace of every evaluation in order."""

    def __init__(self, blocks, setup):
        self.blocks = blocks
        self.setup = setup
        self.scores = {}
        self.trace = []

    def score(self, codes, step):
        """The eye's score, then its ISI-only score, which ranks code sets
        whose eye is shut at 1e-12 and would otherwise tie."""
        found = self.scores.get(key(codes))
        if found is None:
            figures = eye.budget(self.blocks, codes, self.setup)
            found = (eye.score(figures), min(figures["isi_height_pct"], 100 * figures["isi_width_ui"]))
            self.scores[key(codes)] = found
            self.trace.append({"step": step, "codes": copy.deepcopy(codes), "score": found[0],
                               "eye_height_1e12_pct": figures["eye_height_1e12_pct"],
                               "eye_width_1e12_ui": figures["eye_width_1e12_ui"]})
        return found

    # -------------------------------------------------------------------------
    # moves
    # -------------------------------------------------------------------------

    def moved(self, codes, name, field, change):
        """Codes with one field stepped, or None off its range. A height step
        that would break HSUM_MAX takes the code from the other pulse of the
        polarity instead, or is None when that pulse has none to give."""
        value = codes[name][field] + change
        if not 0 <= value <= block_figures.CODE_TOP[field]:
            return None
        trial = copy.deepcopy(codes)
        trial[name][field] = value
        if field == "height":
            other = partner(name)
            if trial[name]["height"] + trial[other]["height"] > HSUM_MAX:
                if trial[other]["height"] == 0:
                    return None
                trial[other]["height"] -= 1
        return trial

    def climb(self, codes, name, field, step):
        """Steps one field up or down while the score rises."""
        best = self.score(codes, step)
        changed = False
        for change in (1, -1):
            while True:
                trial = self.moved(codes, name, field, change)
                if trial is None:
                    break
                value = self.score(trial, step)
                if value <= best:
                    break
                codes, best, changed = trial, value, True
            if changed:
                break
        return codes, changed

    def sweep(self, codes, name, field, step):
        """Every value of one field, the best kept, ties to the lowest."""
        best_codes, best = codes, None
        for value in range(block_figures.CODE_TOP[field] + 1):
            trial = copy.deepcopy(codes)
            trial[name][field] = value
            result = self.score(trial, step)
            if best is None or result > best:
                best_codes, best = trial, result
        return best_codes


def search(blocks, setup=None, generators=ALL, start=None, passes=PASSES):
    """Codes found by the coordinate search, and its trace.

    PG2's coarse offset is swept first with its height held at PROBE_HEIGHT,
    so that a PG2 that misses the ringing is not switched off by the height
    search. Heights follow, then setups (PG2's offset and tap A) and widths
    (tap B), until a round changes nothing. PG1 keeps tap A at 0.
    Generators left out keep their start codes.
    """
    setup = setup or eye.prepare(blocks)
    codes = copy.deepcopy(start or START)
    block_figures.check_codes(codes)
    run = Search(blocks, setup)

    for name in [name for name in ("pg2r", "pg2f") if name in generators]:
        codes[name]["height"] = max(codes[name]["height"], 1)
        codes = run.sweep(codes, name, "offset", "offset")

    heights = [(name, "height") for name in ALL if name in generators]
    timing = ([(name, field) for name in ("pg2r", "pg2f") if name in generators for field in ("offset", "tap_a")]
              + [(name, "tap_b") for name in ALL if name in generators])
    rounds, changed = 0, True
    while changed and rounds < passes:
        rounds += 1
        changed = False
        for group, coordinates in (("height", heights), ("timing", timing)):
            for name, field in coordinates:
                codes, moved = run.climb(codes, name, field, f"{group} {rounds}")
                changed |= moved

    return codes, {"evaluations": len(run.trace), "rounds": rounds, "settled": not changed,
                   "score": run.scores[key(codes)][0], "steps": run.trace}
