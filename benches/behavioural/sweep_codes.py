#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# sweep_codes.py  Pulse-code search on the behavioural lane at tt
# -----------------------------------------------------------------------------

import argparse
import hashlib
import json
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

BLOCKS = ["ser8to2", "cml_mux2", "ck8_buffer", "main_replica", "predriver", "main_driver", "bleed",
          "bias", "edge_detector", "delayer", "pg_offset", "pulse_switch", "pmos_mirror"]
GENERATORS = ["pg1r", "pg2r", "pg1f", "pg2f"]
KEYS = {
    "pg1r": ["tap_a", "tap_b", "height"],
    "pg2r": ["offset", "tap_a", "tap_b", "height"],
    "pg1f": ["tap_a", "tap_b", "height"],
    "pg2f": ["offset", "tap_a", "tap_b", "height"],
}
TOP = {"offset": 7, "tap_a": 3, "tap_b": 3, "height": 15}

START = {
    "pg1r": {"tap_a": 0, "tap_b": 2, "height": 9},
    "pg2r": {"offset": 4, "tap_a": 1, "tap_b": 2, "height": 5},
    "pg1f": {"tap_a": 0, "tap_b": 2, "height": 9},
    "pg2f": {"offset": 4, "tap_a": 1, "tap_b": 2, "height": 5},
}

# ---- pulse timing at tt, ps after the data edge ------------------------------
EDGE_DETECTOR = 8
DELAYER_TAP0  = 6
DELAYER_STEP  = 10
OFFSET_BASE   = 8
OFFSET_STEP   = 25
SWITCH        = 6

# ---- the tt corner as signoff writes it, with a tighter trtol -----------------
# At the default trtol of 7 about one code set in twenty stops with a time step
# too small at the laser (reltol 1e-4 made it worse). With trtol 1 those runs
# finish, and runs that finished before move by 0.01 % of OMA.
CORNER = "tt"
VDD = 0.7
HEADER = """* tt
.include {pdk}/asap7/models/ngspice/7nm_TT.pm
.option seed=1
.temp 25
.param vdd=0.7
.param rscale=1.0
.param cscale=1.0
.param wire=1
.option trtol=1
"""
SPICEINIT = """set num_threads=1
set ng_nomodcheck
osdi {pdk}/asap7/models/osdi/bsimcmg.osdi
osdi {root}/build/osdi/vcsel.osdi
"""

# The kit's extracted register costs minutes a lane run, so the sweep stands it
# in with a behavioural cell of the same ports and delay (clock to QN 48 ps,
# from the kit cell at tt).
KIT_STAND_INS = """
.subckt DFFHQNx1_ASAP7_75t_R VSS VDD CLK D QN
Bclk   phase VSS   V = 0.5 + 0.5*tanh((v(CLK,VSS) - 0.5*v(VDD,VSS))/0.03)
Binit  init  VSS   V = time > 0 ? 0 : 1
Bmst   VSS   mst   I = 1m*((1 - v(phase) + v(init)*v(phase))*tanh((v(D,VSS) - 0.5*v(VDD,VSS))/0.05)
+                          + (1 - v(init))*v(phase)*tanh(3*v(mst)) - v(mst))
Cmst   mst   VSS   1f
Bslv   VSS   slv   I = 1m*((v(phase) + v(init)*(1 - v(phase)))*tanh(3*v(mst))
+                          + (1 - v(init))*(1 - v(phase))*tanh(3*v(slv)) - v(slv))
Cslv   slv   VSS   1f
Bout   drive VSS   V = 0.5*v(VDD,VSS)*(1 - tanh(3*v(slv)))
Rout   drive QN    1k
Cout   QN    VSS   66f
.ends DFFHQNx1_ASAP7_75t_R
"""

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")

# Failures of the eye measurement that mean the eye is closed at a point,
# as opposed to a simulation or set-up fault, which stops the sweep.
CLOSED = ("no latency matches", "ambiguous alignment", "correct bits in a row", "is not above P0",
          "bits checked", "light locks at", "lock point does not settle", "no settled ones",
          "no crossing within half a UI", "holds no window of")

# A point that the lane cannot finish or measure for one of these reasons is
# left out and counted, up to a share of the runs. The first is ngspice's time
# step at the laser, the second the lane's energy window when the last bit ends
# a rounding error past the record. Any other failure stops the sweep.
STALLED = ("Timestep too small", "energy window")
STALLED_SHARE = 0.2


class SweepError(Exception):
    pass


# -----------------------------------------------------------------------------
# Codes
# -----------------------------------------------------------------------------

def check_codes(codes):
    """Every generator holds exactly its keys, each an integer in range."""
    if set(codes) != set(GENERATORS):
        raise SweepError(f"codes must name exactly {GENERATORS}, got {sorted(codes)}")
    for name in GENERATORS:
        if set(codes[name]) != set(KEYS[name]):
            raise SweepError(f"[{name}] must hold exactly {KEYS[name]}, got {sorted(codes[name])}")
        for key, value in codes[name].items():
            if not isinstance(value, int) or isinstance(value, bool) or not 0 <= value <= TOP[key]:
                raise SweepError(f"{name}.{key} = {value!r} is not an integer from 0 to {TOP[key]}")
    return codes


def pulse_window(codes, name):
    """Start and end of a pulse in ps after the data edge, from the blocks' tt delays."""
    entry = codes[name]
    start = EDGE_DETECTOR + DELAYER_TAP0 + DELAYER_STEP * entry["tap_a"] + SWITCH
    if "offset" in entry:
        start += OFFSET_BASE + OFFSET_STEP * entry["offset"]
    return start, start + DELAYER_TAP0 + DELAYER_STEP * entry["tap_b"]


def allowed(codes):
    """PG1 keeps zero setup, and on each edge PG2 starts no earlier than PG1 ends."""
    for edge in "rf":
        first, second = codes[f"pg1{edge}"], codes[f"pg2{edge}"]
        if first["tap_a"] != 0:
            return False
        if first["height"] and second["height"]:
            if pulse_window(codes, f"pg2{edge}")[0] < pulse_window(codes, f"pg1{edge}")[1]:
                return False
    return True


def codes_text(codes, comments):
    lines = [f"# {line}".rstrip() for line in comments]
    for name in GENERATORS:
        lines += ["", f"[{name}]"] + [f"{key} = {codes[name][key]}" for key in KEYS[name]]
    return "\n".join(lines) + "\n"


def read_codes(path):
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SweepError(f"codes file {path}: {error}") from None
    return check_codes({name: dict(table.get(name, {})) for name in table})


def copy(codes):
    return {name: dict(entry) for name, entry in codes.items()}


def with_heights(codes, heights):
    result = copy(codes)
    for name, height in heights.items():
        result[name]["height"] = height
    return result


# -----------------------------------------------------------------------------
# Lane output
# -----------------------------------------------------------------------------

def parse_figures(text):
    """{name: value} from the "name = number" lines of a run's output."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise SweepError(f"figure {name} is not a number: {word!r}") from None
        if not math.isfinite(value):
            raise SweepError(f"figure {name} is not finite: {word!r}")
        if name in figures:
            raise SweepError(f"figure {name} printed twice")
        figures[name] = value
    return figures


def score(figures):
    """The smaller of eye height (% of OMA) and eye width (UI, as %)."""
    try:
        height, width = figures["eye_height_pct"], figures["eye_width_ui"]
    except KeyError as missing:
        raise SweepError(f"lane printed no {missing.args[0]}") from None
    return min(height, 100.0 * width)


# -----------------------------------------------------------------------------
# Lane runs
# -----------------------------------------------------------------------------

# The lane script and the modules it imports are copied at the start, so that an
# edit to them mid-sweep cannot mix two lanes in one search. The copy sits in a
# tree of links to the rest of the project, which the lane finds from its own
# path. A change under the links stops the sweep instead.
SCRIPT = "benches/behavioural/lane_behavioural.py"
FROZEN = ["benches/lane.py", "benches/measure.py", "benches/prbs.py"]
LINKED = ["circuits", "farend", "build/osdi", *[f"benches/behavioural/{name}.sp" for name in BLOCKS]]
WATCHED = ["circuits/top/guavel_tx.sp", "farend/farend.sp", "farend/trace.sp", "farend/laser.sp",
           "farend/receiver.sp", "build/osdi/vcsel.osdi", *[f"benches/behavioural/{name}.sp" for name in BLOCKS]]


def freeze(folder, script):
    """A tree under `folder` with copies of the lane and its modules and links to
    the rest, and the path of the lane's copy in it."""
    try:
        copies = {SCRIPT: Path(script).read_bytes()}
        copies |= {name: (ROOT / name).read_bytes() for name in FROZEN if (ROOT / name).exists()}
    except OSError as error:
        raise SweepError(f"cannot copy the lane: {error}") from None
    tree = Path(folder) / "tree"
    if tree.exists():
        shutil.rmtree(tree)
    for name, text in copies.items():
        (tree / name).parent.mkdir(parents=True, exist_ok=True)
        (tree / name).write_bytes(text)
    for name in LINKED:
        if (ROOT / name).exists():
            (tree / name).parent.mkdir(parents=True, exist_ok=True)
            (tree / name).symlink_to(ROOT / name)
    return tree / SCRIPT


def fingerprint(paths):
    digest = hashlib.sha256()
    for path in paths:
        try:
            digest.update(Path(path).read_bytes())
        except OSError as error:
            raise SweepError(f"cannot read {path}: {error}") from None
    return digest.hexdigest()


class Lane:
    def __init__(self, folder, lane_script, log):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.script = Path(lane_script)
        self.log = log
        self.points = 0
        self.closed = 0
        self.stalled = 0
        self.cache = {}
        self.kinds = {}
        self.stored = set()
        self.requested = set()
        pdk = os.environ.get("PDK_ROOT")
        if not pdk:
            raise SweepError("PDK_ROOT is not set")
        if not (ROOT / "build/osdi/vcsel.osdi").is_file():
            raise SweepError("build/osdi/vcsel.osdi is missing, run make osdi")
        (self.folder / ".spiceinit").write_text(SPICEINIT.format(pdk=pdk, root=ROOT))
        self.header = self.folder / "header.spice"
        self.header.write_text(HEADER.format(pdk=pdk))
        self.netlist = self.folder / "cells.spice"
        self.netlist.write_text(KIT_STAND_INS)
        self.script = freeze(self.folder, self.script)
        frozen = [self.script, *sorted((self.script.parents[1]).glob("*.py"))]
        self.watched = frozen + [ROOT / name for name in WATCHED if (ROOT / name).exists()]
        self.watched += [self.header, self.netlist]
        self.fingerprint = fingerprint(self.watched)
        self.store = self.folder / "points.json"
        self.resume()

    # Points already run on the same lane files are kept in points.json, so an
    # interrupted sweep picks up where it stopped.
    def resume(self):
        if not self.store.is_file():
            return
        try:
            stored = json.loads(self.store.read_text())
        except (OSError, ValueError) as error:
            raise SweepError(f"{self.store}: {error}") from None
        if stored.get("fingerprint") != self.fingerprint:
            return
        for entry in stored["points"]:
            key = tuple(tuple(row) for row in entry["key"])
            if entry["kind"] == "score":
                self.cache[key] = (score(entry["figures"]), entry["figures"])
            else:
                self.cache[key] = (None, entry["reason"])
            self.kinds[key] = entry["kind"]
        self.stored = set(self.cache)
        self.points = len(self.cache)
        self.closed = sum(kind == "closed" for kind in self.kinds.values())
        self.stalled = sum(kind == "left_out" for kind in self.kinds.values())

    def keep(self, key, kind, detail):
        entries = []
        if self.store.is_file():
            stored = json.loads(self.store.read_text())
            if stored.get("fingerprint") == self.fingerprint:
                entries = stored["points"]
        entry = {"key": [list(row) for row in key], "kind": kind}
        entry["figures" if kind == "score" else "reason"] = detail
        entries.append(entry)
        self.store.write_text(json.dumps({"fingerprint": self.fingerprint, "points": entries}, indent=1))

    def run(self, codes, fresh=False):
        """(score, figures) of one code set, or (None, reason) when the eye is
        closed or the lane could not finish or measure the run. A fresh run
        ignores the points already known."""
        check_codes(codes)
        key = tuple(tuple(codes[name][k] for k in KEYS[name]) for name in GENERATORS)
        if not fresh:
            self.requested.add(key)
            if key in self.cache:
                return self.cache[key]
        path = self.folder / "codes.toml"
        path.write_text(codes_text(codes, ["sweep point"]))
        environment = dict(os.environ, SIGNOFF_HEADER=str(self.header), SIGNOFF_NETLIST=str(self.netlist),
                           SIGNOFF_DIR=str(self.folder), SIGNOFF_VDD=str(VDD), SIGNOFF_CORNER=CORNER,
                           SIGNOFF_RSCALE="1.0", LANE_CODES=str(path))
        if fingerprint(self.watched) != self.fingerprint:
            raise SweepError("the lane's files changed during the sweep, so its points no longer compare")
        started = time.monotonic()
        done = subprocess.run([sys.executable, str(self.script)], cwd=ROOT, env=environment,
                              capture_output=True, text=True)
        seconds = time.monotonic() - started
        if fingerprint(self.watched) != self.fingerprint:
            raise SweepError("the lane's files changed during the sweep, so its points no longer compare")
        self.points += 1
        if done.returncode != 0:
            reason = (done.stderr.strip().splitlines() or ["no message"])[-1]
            if any(text in reason for text in CLOSED):
                self.closed += 1
                kind = "closed"
            elif any(text in reason for text in STALLED) and self.points > 1:
                self.stalled += 1
                kind = "left_out"
                if self.stalled > max(2, STALLED_SHARE * self.points):
                    raise SweepError(f"{self.stalled} of {self.points} lane runs were left out, the last with: {reason}")
            else:
                raise SweepError(f"lane run failed: {reason}")
            result = (None, reason)
            self.keep(key, kind, reason)
        else:
            figures = parse_figures(done.stdout)
            result = (score(figures), figures)
            kind = "score"
            self.keep(key, kind, figures)
        self.cache[key] = result
        self.kinds[key] = kind
        self.report(codes, result, seconds)
        return result

    def report(self, codes, result, seconds):
        text = " ".join(f"{name}:" + ",".join(str(codes[name][k]) for k in KEYS[name]) for name in GENERATORS)
        value, detail = result
        if value is None:
            line = f"{self.points:4d}  {text}  no eye ({detail})"
        else:
            line = (f"{self.points:4d}  {text}  score {value:7.2f}  height {detail['eye_height_pct']:6.2f} %"
                    f"  width {detail['eye_width_ui']:.3f} UI  errors {detail['bit_errors']:.0f}")
        print(f"{line}  {seconds:.0f} s", file=self.log, flush=True)


# -----------------------------------------------------------------------------
# Search
# -----------------------------------------------------------------------------

ORDER = ([(name, "height") for name in GENERATORS]
         + [("pg2r", "offset"), ("pg2f", "offset")]
         + [("pg2r", "tap_a"), ("pg2f", "tap_a")]
         + [(name, "tap_b") for name in GENERATORS])


def better(new, old):
    return new is not None and (old is None or new > old)


def step_sizes(key):
    """Full scan of taps and offsets, halving steps of 4, 2 and 1 on heights."""
    return [4, 2, 1] if TOP[key] > 7 else None


def search(lane, start, passes, budget):
    """Coordinate search in ORDER, keeping a change only when the score rises."""
    best = copy(check_codes(start))
    if not allowed(best):
        raise SweepError("the starting codes break the PG1 and PG2 rules")
    best_score, detail = lane.run(best)
    if best_score is None:
        raise SweepError(f"the starting codes give no eye: {detail}")

    def attempt(name, key, value):
        nonlocal best, best_score
        if not 0 <= value <= TOP[key] or value == best[name][key] or len(lane.requested) >= budget:
            return False
        trial = copy(best)
        trial[name][key] = value
        if not allowed(trial):
            return False
        trial_score, _ = lane.run(trial)
        if better(trial_score, best_score):
            best, best_score = trial, trial_score
            return True
        return False

    done = 0
    for _ in range(passes):
        done += 1
        before = copy(best)
        for name, key in ORDER:
            steps = step_sizes(key)
            if steps is None:
                current = best[name][key]
                for value in range(TOP[key] + 1):
                    if value != current:
                        attempt(name, key, value)
                continue
            for step in steps:
                moved = True
                while moved:
                    here = best[name][key]
                    moved = attempt(name, key, here + step) or attempt(name, key, here - step)
        if best == before or len(lane.requested) >= budget:
            break
    return best, best_score, done, len(lane.requested) >= budget


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Pulse-code search on the behavioural lane at tt")
    parser.add_argument("--passes", type=int, default=3)
    parser.add_argument("--budget", type=int, default=250, help="most lane runs in the search")
    parser.add_argument("--folder", default=str(ROOT / "build/sweep_codes"))
    parser.add_argument("--lane", default=str(ROOT / SCRIPT))
    parser.add_argument("--out", default=str(ROOT / "build/sweep_codes"))
    parser.add_argument("--note", action="append", default=[], help="a line for the header of codes_tt.toml")
    args = parser.parse_args()

    lane = Lane(args.folder, args.lane, sys.stdout)
    best, best_score, passes, stopped = search(lane, START, args.passes, args.budget)
    searched = set(lane.requested)
    earlier = len(searched & lane.stored)
    closed = sum(lane.kinds[key] == "closed" for key in searched)
    left_out = sum(lane.kinds[key] == "left_out" for key in searched)
    if stopped:
        ending = f"The search stopped at its budget of {args.budget} code sets, in pass {passes}."
    else:
        ending = f"The search ended when pass {passes} changed nothing."

    # the three code files and their eyes
    off = with_heights(best, {name: 0 for name in GENERATORS})
    first_only = with_heights(best, {"pg2r": 0, "pg2f": 0})
    eyes = {}
    for label, codes in (("off", off), ("pg1", first_only), ("tt", best)):
        value, figures = lane.run(codes, fresh=True)
        if value is None and any(text in figures for text in STALLED):
            raise SweepError(f"the lane run for codes_{label} failed: {figures}")
        eyes[label] = (value, figures)

    command = shlex.join(["python3", "benches/behavioural/sweep_codes.py", *sys.argv[1:]])
    made = [f"generated by benches/behavioural/sweep_codes.py, run as: {command}",
            f"Lane: {SCRIPT} at {CORNER}, the signed lane's deck with all 13 blocks behavioural, with",
            "behavioural stand-ins for the kit's register and buffer cells. Behavioural model figures.",
            "Score: the smaller of eye height in % of OMA and eye width in UI times 100."]
    describe = {
        "tt": [f"Search: {len(searched)} code sets, {earlier} of them run earlier on the same files and kept in",
               f"the sweep folder's points.json. {closed} gave a closed eye and {left_out} were left out because the",
               "lane could not finish or measure them. Coordinate search from PG1 tap B 2, height 9 and",
               "PG2 offset 4, tap A 1, tap B 2, height 5. Heights first (steps of 4, 2 and 1), then PG2's",
               "coarse offset and tap A, then every tap B (each scanned in full), in passes that repeat",
               f"until one changes nothing. {ending} PG1 keeps tap A = 0. PG2 must start",
               "no earlier than PG1 ends on the same edge, by the blocks' tt delays (edge detector 8 ps,",
               "delayer 6 ps + 10 ps a tap, offset 8 ps + 25 ps a step, switch 6 ps).", *args.note],
        "off": ["Every height 0, so emphasis is off. Taps and offsets as in codes_tt."],
        "pg1": ["PG1r and PG1f as in codes_tt, PG2 heights 0."],
    }
    out = Path(args.out)
    for label, codes in (("tt", best), ("off", off), ("pg1", first_only)):
        value, figures = eyes[label]
        if value is None:
            result = [f"Result: eye closed ({figures})."]
        else:
            result = [f"Result: score {value:.2f}, eye height {figures['eye_height_pct']:.2f} % of OMA, "
                      f"eye width {figures['eye_width_ui']:.3f} UI, {figures['bit_errors']:.0f} errors "
                      f"in {figures['bits_checked']:.0f} bits."]
        (out / f"codes_{label}.toml").write_text(codes_text(codes, made + describe[label] + result))
        print(f"codes_{label}: " + result[0])


if __name__ == "__main__":
    try:
        main()
    except SweepError as error:
        sys.exit(f"sweep_codes: {error}")
