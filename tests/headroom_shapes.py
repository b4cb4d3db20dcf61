# -----------------------------------------------------------------------------
# headroom_shapes.py  Synthetic time axes and pulses for headroom tests
# -----------------------------------------------------------------------------

import numpy as np


def uneven_time(stop, step=0.5e-12, seed=3):
    """Time axis with ngspice-like uneven steps, fixed seed."""
    rng = np.random.default_rng(seed)
    grid = np.arange(0.0, stop - step / 2, step)
    return np.concatenate((grid[:1], grid[1:] + rng.uniform(-0.3, 0.3, grid.size - 1) * step, [stop]))


def trapezoid_pulse(time, start, width, height, edge):
    """Flat top of `height` for `width`, with linear edges of `edge` outside it."""
    rise = np.clip((time - (start - edge)) / edge, 0.0, 1.0)
    fall = np.clip((start + width + edge - time) / edge, 0.0, 1.0)
    return height * np.minimum(rise, fall)
