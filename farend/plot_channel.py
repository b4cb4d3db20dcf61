#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# plot_channel.py  Trace S21, ngspice ladder against the line model
# -----------------------------------------------------------------------------

import argparse
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "farend"))
sys.path.insert(0, str(ROOT / "model"))

import channel
import figures

DECK = """Trace S21 by AC
.include {trace}
Vsource src 0 dc 0 ac 2
Rsource src near 50
Xtrace near far 0 farend_trace
Rload far 0 50
.control
ac dec 50 1e7 5e10
wrdata {data} mag(v(far))
.endc
.end
"""


def ladder_ac(folder):
    data = Path(folder) / "s21.txt"
    figures.run(DECK.format(trace=ROOT / "farend" / "trace.sp", data=data), folder, "s21")
    return figures.columns(data, 1)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the trace S21")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "plots" / "channel_loss.png")
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    with tempfile.TemporaryDirectory() as folder:
        freq, magnitude = ladder_ac(folder)
    ladder_db = 20 * np.log10(magnitude)
    model_db = 20 * np.log10(np.abs(channel.s21(freq)))
    fref = channel.TRACE["fref"]

    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=120)
    axes.plot(freq / 1e9, model_db, color="black", linewidth=1.2, label="line model (model/channel.py)")
    axes.plot(freq / 1e9, ladder_db, color="tab:red", linewidth=1.0, linestyle="--",
              label=f"{channel.SECTIONS}-section ladder, ngspice AC")
    axes.axvline(fref / 1e9, color="grey", linewidth=0.6)
    axes.annotate(f"{-np.interp(fref, freq, ladder_db):.2f} dB at {fref / 1e9:.0f} GHz",
                  (fref / 1e9, np.interp(fref, freq, ladder_db)), textcoords="offset points",
                  xytext=(6, 8), fontsize=8)
    axes.set_xlim(0, 50)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("|S21| (dB)")
    axes.set_title("12 mm package trace, 50 ohm ends", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()

    args.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.output)
    print(f"trace_loss_db_8ghz_ladder = {-np.interp(fref, freq, ladder_db):.4f}")
    print(f"trace_loss_db_8ghz_model = {channel.loss_db(fref):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
