#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# lane_behavioural.py  Lane of behavioural blocks for code searches
# -----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402
import measure  # noqa: E402

BLOCKS = [ROOT / f"benches/behavioural/{block}.sp" for block in lane.BLOCKS]


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        rscale = float(os.environ.get("SIGNOFF_RSCALE", "1"))
        codes_path = Path(os.environ["LANE_CODES"])
    except KeyError as missing:
        sys.exit(f"lane_behavioural.py needs {missing}")

    # the signed lane's deck and start, with every block behavioural
    path, bits, txp_start = lane.lane_run(header, netlist, folder, vdd, rscale, codes_path, includes=BLOCKS)
    cost = lane.run_ngspice(folder, path)
    figures = lane.lane_figures(folder, bits, vdd, txp_start)

    print(f"behavioural_blocks = {len(BLOCKS)}")
    lane.print_figures(figures | cost)


if __name__ == "__main__":
    try:
        main()
    except (lane.LaneError, measure.MeasureError) as error:
        sys.exit(f"lane_behavioural: {error}")
