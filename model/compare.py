# -----------------------------------------------------------------------------
# compare.py  Emphasis schemes against data rate, on the model
# -----------------------------------------------------------------------------

import argparse
import copy
import resource
import sys
from pathlib import Path

import numpy as np

from . import blocks as block_figures
from . import drive, eye, search

# The schemes are set against each other as the eye against data rate in
# section II of "17 Gb/s VCSEL Driver Using Double-Pulse Asymmetric Emphasis
# Technique in 90-nm CMOS for Optical Interconnection", here on the model
# with the slice's own block figures.

RATES     = np.arange(10, 21)       # Gb/s
TAP_TOP   = 2.5                     # mA, the FIR tap at code 15, as a pulse DAC
TAP_CODES = 16
SCHEMES   = ["none", "fir", "pg1", "double"]
LABELS    = {
    "none":   "no emphasis",
    "fir":    "two-tap FIR, post-cursor searched",
    "pg1":    "single zero-setup pulse (PG1), searched",
    "double": "double pulse (PG1 and PG2), searched",
}
STYLES    = {"none": ("grey", "o", ":"), "fir": ("tab:blue", "s", "--"),
             "pg1": ("tab:green", "^", "-."), "double": ("tab:red", "D", "-")}


# =============================================================================
# Two-tap FIR
# =============================================================================

def fir_drive(blocks, tap_ma, ui):
    """Main edge plus a tap of the same shape and opposite sign one UI later,
    so that the bit after each edge carries tap_ma more swing."""
    zero, one = drive.levels(blocks)
    swing = one - zero

    def edge_drive(edge, time, step):
        main = drive.main_edge(blocks, edge, time)
        later = drive.main_edge(blocks, edge, time - ui)
        return main + tap_ma / swing * (main - later)

    return edge_drive


def ranking(figures):
    """The search's score, ties broken on the ISI-only score as it does."""
    return eye.score(figures), min(figures["isi_height_pct"], 100 * figures["isi_width_ui"])


def fir_eye(blocks, setup, tap_code):
    ui = setup["ui"]
    zero, one = drive.levels(blocks)
    tap = TAP_TOP * tap_code / (TAP_CODES - 1)
    end = max(blocks["main"][edge]["t_ps"][-1] for edge in drive.PULSES) * drive.PICO + ui
    responses = eye.step_responses(blocks, None, setup, fir_drive(blocks, tap, ui), (zero + one) / 2, end)
    return eye.budget(blocks, None, setup, responses)


# =============================================================================
# Schemes at one rate
# =============================================================================

def at_rate(blocks, rate):
    """Eye at 1e-12 of every scheme at one data rate, codes searched.

    No emphasis is the main edge alone, the FIR at tap 0. The pulse schemes
    run on the slice as it is, so a pulse generator at height 0 still adds
    the charge that its switch passes at code 0.
    """
    setup = eye.prepare(blocks, ui=1e-9 / rate)
    taps = [fir_eye(blocks, setup, code) for code in range(TAP_CODES)]
    best = max(range(TAP_CODES), key=lambda code: ranking(taps[code]))
    results = {"none": taps[0], "fir": taps[best] | {"tap_code": best}}

    start = copy.deepcopy(search.START)
    for name in ("pg2r", "pg2f"):
        start[name]["height"] = 0
    codes, _ = search.search(blocks, setup, generators=("pg1r", "pg1f"), start=start)
    results["pg1"] = eye.budget(blocks, codes, setup) | {"codes": codes}

    codes, _ = search.search(blocks, setup)
    results["double"] = eye.budget(blocks, codes, setup) | {"codes": codes}
    return results


# =============================================================================
# Plot
# =============================================================================

def plot(rates, table, path, note):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(8.0, 3.4), dpi=100)
    for scheme in SCHEMES:
        colour, marker, line = STYLES[scheme]
        heights = [table[rate][scheme]["eye_height_1e12_pct"] for rate in rates]
        widths = [table[rate][scheme]["eye_width_1e12_ui"] for rate in rates]
        for axis, values in zip(axes, (heights, widths)):
            axis.plot(rates, values, color=colour, marker=marker, markersize=4, linestyle=line,
                      linewidth=1.2, label=LABELS[scheme])
    axes[0].set_ylabel("eye height at 1e-12 (% of OMA)")
    axes[1].set_ylabel("eye width at 1e-12 (UI)")
    for axis in axes:
        axis.set_xlabel("data rate (Gb/s)")
        axis.axvline(16, color="grey", linewidth=0.6)
        axis.grid(True, linewidth=0.3)
        axis.set_xlim(rates[0] - 0.5, rates[-1] + 0.5)
        axis.set_ylim(bottom=0)
    axes[0].legend(fontsize=7, loc="lower left")
    figure.text(0.5, 0.01, note, ha="center", fontsize=7)
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.compare",
                                     description="Eye against data rate for four emphasis schemes, on the model")
    parser.add_argument("blocks", type=Path, help="block figures (JSON) of the corner")
    parser.add_argument("output", type=Path, help="PNG to write")
    parser.add_argument("--run", required=True, help="the block run the figures came from, for the plot's note")
    parser.add_argument("--rates", type=float, nargs="+", default=list(RATES), help="data rates in Gb/s")
    args = parser.parse_args(argv)

    try:
        blocks = block_figures.load(args.blocks)
    except block_figures.BlockError as error:
        sys.exit(f"compare: {error}")

    table = {}
    for rate in args.rates:
        table[rate] = at_rate(blocks, rate)
        for scheme in SCHEMES:
            figures = table[rate][scheme]
            print(f"{rate:5.1f} Gb/s  {scheme:7s} height {figures['eye_height_1e12_pct']:6.2f} %  "
                  f"width {figures['eye_width_1e12_ui']:.3f} UI  {figures.get('codes', figures.get('tap_code', ''))}",
                  flush=True)

    note = (f"Model at {blocks['corner']}, block figures from {args.run}.\n"
            f"Pulse timing held in ps at every rate, codes searched on the model at each rate, "
            f"stated noise and jitter at 1e-12.")
    plot(list(args.rates), table, args.output, note)
    usage = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
