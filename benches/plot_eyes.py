#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# plot_eyes.py  Optical eyes of lane runs, side by side
# -----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402
import measure  # noqa: E402


def folded(folder):
    """Time within two UI and power of every checked bit of a finished lane
    run, centred on its eye, with the run's figures."""
    bits = lane.read_bits(folder)
    data = measure.read_wrdata(Path(folder) / "lane.txt", [*lane.PROBES, *lane.SUPPLIES, "iref"])
    time, power = data["time"], data["pmw"]
    supplies = {pin: (1.0, data[pin]) for pin in [*lane.SUPPLIES, "iref"]}
    figures = measure.lane_figures(time, power, bits, 0.0, lane.UI, lane.T_REQUEST, supplies, max_latency=120)
    first = figures["lock_bit"] + figures["latency_bits"]
    centre = figures["eye_phase_ps"] * 1e-12
    traces = []
    grid = np.linspace(-lane.UI, lane.UI, 161)
    for k in range(first, first + figures["bits_checked"]):
        middle = k * lane.UI + centre
        if middle + lane.UI > time[-1]:
            break
        traces.append(np.interp(middle + grid, time, power))
    return grid, np.array(traces), figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot optical eyes of finished lane runs")
    parser.add_argument("runs", nargs="+", help="LABEL=FOLDER, a lane run folder holding lane.txt")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "plots" / "eyes_tt.png")
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    panels = []
    for run in args.runs:
        label, _, folder = run.partition("=")
        if not folder:
            sys.exit(f"plot_eyes: {run!r} is not LABEL=FOLDER")
        panels.append((label, *folded(folder)))

    figure, axes = plt.subplots(1, len(panels), figsize=(3.2 * len(panels), 2.8), sharey=True, dpi=80)
    for axis, (label, grid, traces, figures) in zip(np.atleast_1d(axes), panels):
        axis.plot(grid * 1e12, traces.T, color="tab:blue", linewidth=0.4)
        axis.set_title(f"{label}\n{figures['eye_height_pct']:.1f} % OMA, {figures['eye_width_ui']:.3f} UI", fontsize=8)
        axis.set_xlabel("time (ps)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.3)
    np.atleast_1d(axes)[0].set_ylabel("optical power (mW)", fontsize=8)
    figure.tight_layout()
    args.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.output)

    # a 64-colour palette keeps the committed plot small
    from PIL import Image
    Image.open(args.output).convert("RGB").quantize(64).save(args.output, optimize=True)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    try:
        main()
    except (lane.LaneError, measure.MeasureError) as error:
        sys.exit(f"plot_eyes: {error}")
