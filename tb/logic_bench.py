#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# logic_bench.py  Logic bench command: cocotb cases and the reset test
# -----------------------------------------------------------------------------

import importlib
import json
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TB   = ROOT / "tb"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(TB))

import training  # noqa: E402

RESULTS     = "results.json"
FORMAT      = "guavel-logic-results-1"
RESULTS_ENV = "LOGIC_RESULTS"
SEED        = 1
TOPLEVELS   = [
    # label, harness, case module
    ("logic",   "logic_harness",   "logic_cases"),
    ("capture", "capture_harness", "capture_cases"),
]
PRINTED     = {
    "train_recorded": ["training_us", "training_crosses", "training_points", "training_score_ratio_pct"],
    "retrain":        ["retrain_us", "retrain_crosses", "retrain_points"],
}
# Cases that fail and stay in the bench, each with why. A listed case that
# fails is printed as a listed miss and left out of `failures`; one that
# does not finish is a failure like any other.
LISTED_MISSES = {
    "train_recorded": "the trainer's climbs stop short of the model search on the recorded ss_hot figures,"
                      " the shortfall of training_vs_search, design failures sections 13.1 and 13.6",
}


class BenchFailure(Exception):
    """The bench could not run or could not read what it ran."""


# =============================================================================
# Results
# =============================================================================

def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def read_results(path, expected):
    """Records of the expected cases in order. A case with no record, or
    whose record has no verdict, comes back with verdict None."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError:
        raise BenchFailure(f"no results file {path.name}") from None
    except json.JSONDecodeError as problem:
        raise BenchFailure(f"results file {path.name} is garbled: {problem.msg} at line {problem.lineno}") from None
    if not isinstance(data, dict) or data.get("format") != FORMAT or not isinstance(data.get("cases"), list):
        raise BenchFailure(f"results file {path.name} is not of format {FORMAT}")

    found = {}
    for entry in data["cases"]:
        if not isinstance(entry, dict) or not isinstance(entry.get("name"), str):
            raise BenchFailure(f"results file {path.name} holds a record with no name")
        name = entry["name"]
        if name not in expected:
            raise BenchFailure(f"results file {path.name} holds a case the bench did not run: {name}")
        if name in found:
            raise BenchFailure(f"results file {path.name} holds {name} twice")
        verdict = entry.get("verdict")
        if verdict is not None:
            if verdict not in ("pass", "fail") or not isinstance(entry.get("reason"), str):
                raise BenchFailure(f"{name}: verdict {verdict!r} with reason {entry.get('reason')!r}")
            if not _number(entry.get("cpu_s")) or not _number(entry.get("sim_us")):
                raise BenchFailure(f"{name}: CPU or simulated time missing")
            figures = entry.get("figures")
            if not isinstance(figures, dict):
                raise BenchFailure(f"{name}: figures missing")
            for key, value in figures.items():
                if not _number(value):
                    raise BenchFailure(f"{name}: figure {key} is {value!r}, not a number")
        found[name] = entry

    records = []
    for name in expected:
        entry = found.get(name)
        if entry is None or entry.get("verdict") is None:
            records.append({"name": name, "verdict": None,
                            "reason": "started but left no verdict" if entry else "never started"})
        else:
            records.append(entry)
    return records


def listed(entry, misses):
    """A case that failed and is on the list of misses."""
    return entry["verdict"] == "fail" and entry["name"] in misses


def report(records, unknown_outputs, cpu_s, misses=None):
    """Lines to print: figures as name = number, then each miss in words."""
    misses = LISTED_MISSES if misses is None else misses
    failures = sum(1 for entry in records if entry["verdict"] != "pass" and not listed(entry, misses))
    cases = sum(1 for entry in records if entry["verdict"] is not None)
    listed_misses = sum(1 for entry in records if listed(entry, misses))
    lines = [f"failures = {failures}", f"cases = {cases}", f"unknown_outputs = {unknown_outputs}",
             f"cpu_s = {cpu_s:.1f}", f"listed_misses = {listed_misses}"]
    for entry in records:
        name = entry["name"]
        if entry["verdict"] is not None:
            lines.append(f"case_{name}_pass = {int(entry['verdict'] == 'pass')}")
            lines.append(f"case_{name}_cpu_s = {entry['cpu_s']:.2f}")

    for name, keys in PRINTED.items():
        entry = next((entry for entry in records if entry["name"] == name), None)
        if entry is None:
            continue
        figures = entry.get("figures", {})
        for key in keys:
            if key in figures:
                value = figures[key]
                lines.append(f"{key} = {value}" if isinstance(value, int) else f"{key} = {value:.4g}")
        missing = [key for key in keys if key not in figures]
        if missing:
            lines.append(f"Figures of {name} not measured: {', '.join(missing)}")

    for entry in records:
        if entry["verdict"] != "pass":
            reason = entry.get("reason", "").replace("=", ":").replace("Error", "Failure").replace("error:", "error -")
            state = "failed" if entry["verdict"] == "fail" else "did not finish"
            if listed(entry, misses):
                state = f"failed, a listed miss ({misses[entry['name']]})"
            lines.append(f"Case {entry['name']} {state}: {reason}")
        elif entry["name"] in misses:
            lines.append(f"Case {entry['name']} passed and is still on the list of misses")
    return lines


# =============================================================================
# Runs
# =============================================================================

def expected_cases():
    """Every case of every toplevel, by module."""
    cases = importlib.import_module("logic_cases")
    for _, _, module in TOPLEVELS:
        importlib.import_module(module)
    return {module: [name for owner, name in cases.REGISTERED if owner == module] for _, _, module in TOPLEVELS}


def simulate(folder, label, toplevel, module, results):
    """Builds one harness on the RTL and runs its case module."""
    try:
        training.simulate(folder, label, toplevel, module, {RESULTS_ENV: str(results)}, SEED)
    except training.TrainingError as problem:
        raise BenchFailure(str(problem)) from None


def reset_figures(folder):
    from reset_test import run_reset_test

    try:
        found = run_reset_test(folder / "reset")
    except Exception as problem:        # the reset test's own cause, in words
        raise BenchFailure(f"the reset test did not run: {problem}") from None
    value = found.get("unknown_outputs") if isinstance(found, dict) else None
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise BenchFailure(f"the reset test gave unknown_outputs {value!r}")
    return value


def run(folder):
    """Both harnesses and the reset test. Returns the lines to print and
    whether every case that ran left a verdict."""
    folder = Path(folder)
    results = folder / RESULTS
    if results.exists():
        results.unlink()
    expected = expected_cases()
    for label, toplevel, module in TOPLEVELS:
        simulate(folder, label, toplevel, module, results)
    unknown = reset_figures(folder)
    records = read_results(results, [name for _, _, module in TOPLEVELS for name in expected[module]])
    return report(records, unknown, training.cpu_seconds()), all(entry["verdict"] for entry in records)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    if not os.environ.get("SIGNOFF_DIR") or not folder.is_dir():
        sys.exit("logic_bench: SIGNOFF_DIR is not a folder")
    try:
        lines, finished = run(folder.resolve())
    except BenchFailure as problem:
        sys.exit(f"logic_bench: {problem}")
    for line in lines:
        print(line, flush=True)
    if not finished:
        sys.exit("logic_bench: a case that was run left no verdict")


if __name__ == "__main__":
    main()
