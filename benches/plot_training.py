#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# plot_training.py  Training trace and margin map of one corner
# -----------------------------------------------------------------------------

import argparse
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

MAP_SIDE = 16
PHASE_UI = 2 / 32       # map step in phase, UI
THR_MV   = 4 * 6.25     # map step in threshold, mV
CLOSED   = 511


class PlotError(Exception):
    pass


def read_training(path):
    """Trace as (cross, score) arrays and the map as a 16 x 16 array of error
    counts, phase index by row, from the training runner's result file."""
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as problem:
        raise PlotError(f"cannot read {path}: {problem}") from None
    trace = data.get("trace")
    if not isinstance(trace, list) or not trace or not all(
            isinstance(entry, list) and len(entry) == 2 for entry in trace):
        raise PlotError(f"{path} holds no training trace")
    crosses, scores = np.array(trace, dtype=float).T
    if (np.diff(crosses) <= 0).any():
        raise PlotError(f"{path}: the trace's crosses do not rise")
    errors = data.get("map")
    if not isinstance(errors, list) or len(errors) != MAP_SIDE * MAP_SIDE:
        raise PlotError(f"{path} holds no map of {MAP_SIDE * MAP_SIDE} points")
    errors = np.array(errors, dtype=float).reshape(MAP_SIDE, MAP_SIDE)
    if (errors < 0).any() or (errors > CLOSED).any():
        raise PlotError(f"{path}: a map count lies outside 0 to {CLOSED}")
    return crosses, scores, errors


def best_so_far(scores):
    return np.maximum.accumulate(scores)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot a corner's training trace and margin map")
    parser.add_argument("result", type=Path, help="training.json of a model bench run")
    parser.add_argument("--run", required=True, help="the run that made the result, for the title")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "plots" / "training_ss_hot.png")
    args = parser.parse_args(argv)
    try:
        crosses, scores, errors = read_training(args.result)
    except PlotError as problem:
        sys.exit(f"plot_training: {problem}")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (trace, scan) = plt.subplots(1, 2, figsize=(7.2, 2.9), dpi=80)
    trace.plot(crosses, scores, ".", color="tab:blue", markersize=4, label="each cross")
    trace.step(crosses, best_so_far(scores), where="post", color="tab:orange", label="best so far")
    trace.set_xlabel("cross", fontsize=8)
    trace.set_ylabel("score, 2H + V (64ths of an arm)", fontsize=8)
    trace.legend(fontsize=7, loc="lower right")
    trace.tick_params(labelsize=7)

    extent = [-8.5 * PHASE_UI, 7.5 * PHASE_UI, -8.5 * THR_MV, 7.5 * THR_MV]
    image = scan.imshow(np.log10(1 + errors.T), origin="lower", extent=extent, aspect="auto", cmap="viridis")
    scan.set_xlabel("phase from the trained centre (UI)", fontsize=8)
    scan.set_ylabel("threshold (mV)", fontsize=8)
    scan.tick_params(labelsize=7)
    bar = figure.colorbar(image, ax=scan)
    bar.set_label("log10(1 + errors in 256)", fontsize=7)
    bar.ax.tick_params(labelsize=7)

    figure.suptitle(args.run, fontsize=8)
    figure.tight_layout()
    args.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.output)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
