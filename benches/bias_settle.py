#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# bias_settle.py  Power-up settle time of vbi and vbn
# -----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import MeasureError, read_wrdata  # noqa: E402
from measure import _check_waveform as check_waveform  # noqa: E402

TOLERANCE    = 0.005      # share of the final value
FINAL_SPAN   = 2e-9       # end of the run averaged for the final value
SETTLED_SPAN = 8e-9       # end of the run that must stay within DRIFT
DRIFT        = 0.001      # share of the final value
STATES       = ("idle", "mission")
LINES        = ("vbi", "vbn")


def final_value(time, values, span=FINAL_SPAN, settled_span=SETTLED_SPAN, drift=DRIFT):
    """Mean over the last `span`, after checking that the last
    `settled_span` moves by no more than `drift` of it."""
    time, values = check_waveform(time, values)
    if time[-1] - time[0] < settled_span:
        raise MeasureError(f"run of {time[-1] - time[0]:.3e} s is shorter than the settled span")

    final = float(np.mean(values[time >= time[-1] - span]))
    if final <= 0:
        raise MeasureError(f"final value {final:.6g} V is not positive")
    late = values[time >= time[-1] - settled_span]
    moved = float(late.max() - late.min())
    if moved > drift * final:
        raise MeasureError(f"still moving {moved * 1e3:.3f} mV over the last "
                           f"{settled_span * 1e9:.1f} ns, so the run is not settled")
    return final


def settle_time(time, values, tolerance=TOLERANCE, **final_options):
    """Time after which values stay within tolerance of their final value,
    interpolated at the last entry into the band. Returns (time, final)."""
    final = final_value(time, values, **final_options)
    time = np.asarray(time, dtype=float)
    error = np.abs(np.asarray(values, dtype=float) - final) - tolerance * final
    outside = np.flatnonzero(error > 0)
    if outside.size == 0:
        return float(time[0]), final
    last = outside[-1]
    if last == time.size - 1:
        raise MeasureError("the last point lies outside the band")

    # linear entry between the last point outside and the next
    fraction = error[last] / (error[last] - error[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last])), final


def state_figures(path):
    """Settle time of the later line and both final values of one run."""
    data = read_wrdata(path, LINES)
    figures = {}
    times = []
    for line in LINES:
        moment, final = settle_time(data["time"], data[line])
        times.append(moment)
        figures[f"{line}_mv"] = final * 1e3
    figures["startup_ns"] = max(times) * 1e9
    return figures


def main(folder, state):
    if state not in STATES:
        raise MeasureError(f"state {state!r} is not one of {STATES}")
    figures = state_figures(Path(folder) / f"{state}.txt")
    print(f"startup_ns = {figures['startup_ns']:.4f}")
    for line in LINES:
        print(f"{line}_mv = {figures[f'{line}_mv']:.3f}")


if __name__ == "__main__":
    try:
        if len(sys.argv) != 2:
            raise MeasureError("usage: bias_settle.py idle|mission")
        main(os.environ.get("SIGNOFF_DIR", "."), sys.argv[1])
    except MeasureError as error:
        print(f"bias_settle error: {error}")
        sys.exit(1)
