# -----------------------------------------------------------------------------
# __main__.py  Model command line
# -----------------------------------------------------------------------------

import argparse
import resource
import sys
from pathlib import Path

import numpy as np

from . import blocks as block_figures
from . import eye, search

ROOT = Path(__file__).resolve().parents[1]

LANE_BITS    = 248          # PRBS7 bits the lane's registers carry
LANE_SEED    = 0x7F
LANE_LATENCY = 120          # the lane's latency search, under one PRBS7 period


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


def print_figures(figures, prefix=""):
    for name, value in figures.items():
        if isinstance(value, (int, float, np.floating, np.integer)):
            print(f"{prefix}{name} = {value:.6g}")


def print_codes(codes):
    for name in block_figures.GENERATORS:
        for field, value in codes[name].items():
            print(f"code_{name}_{field} = {value}")


def prbs_eye(blocks, codes, count=LANE_BITS, ui=eye.UI, step=eye.STEP):
    """The model's light for PRBS7, measured by the lane's own eye code.

    The model has no supply pins, so a nominal pin of 1 mA stands in for the
    energy figure, which is dropped. Every bit from the start counts, so the
    lock comes within the first bits.
    """
    sys.path.insert(0, str(ROOT / "benches"))
    import measure
    import prbs

    bits = prbs.prbs7(count, LANE_SEED)
    time, power = eye.waveform(blocks, codes, bits, ui, step)
    supplies = {"model": (1.0, np.full(time.size, -1e-3))}
    figures = measure.lane_figures(time, power, bits, 0.0, ui, 0.0, supplies, max_latency=LANE_LATENCY)
    return {name: figures[name] for name in
            ["bit_errors", "bits_checked", "eye_height_pct", "eye_width_ui", "oma_uw", "p1_mw", "p0_mw",
             "latency_bits", "eye_phase_ps"]}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model", description="Guavel optical eye model")
    sub = parser.add_subparsers(dest="action", required=True)
    for action, text in (("budget", "eye at 1e-12 for given codes"),
                         ("prbs", "PRBS7 waveform eye measured as the lane measures it"),
                         ("search", "code search, then the eye at the codes found")):
        command = sub.add_parser(action, help=text)
        command.add_argument("blocks", type=Path, help="block figures (JSON)")
        if action != "search":
            command.add_argument("codes", type=Path, help="pulse codes (TOML)")
        else:
            command.add_argument("--codes-out", type=Path, help="write the codes found here")
    args = parser.parse_args(argv)

    try:
        blocks = block_figures.load(args.blocks)
        start = cpu_seconds()
        if args.action == "search":
            codes, trace = search.search(blocks)
            searched = cpu_seconds() - start
            print_codes(codes)
            print(f"search_evaluations = {trace['evaluations']}")
            print(f"search_rounds = {trace['rounds']}")
            print(f"search_settled = {int(trace['settled'])}")
            print(f"search_cpu_s = {searched:.3g}")
            if args.codes_out:
                args.codes_out.write_text(block_figures.codes_toml(codes))
        else:
            codes = block_figures.load_codes(args.codes)
        if args.action == "prbs":
            print_figures(prbs_eye(blocks, codes))
        else:
            print_figures(eye.budget(blocks, codes))
        print(f"model_cpu_s = {cpu_seconds() - start:.3g}")
    except block_figures.BlockError as error:
        sys.exit(f"model: {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
