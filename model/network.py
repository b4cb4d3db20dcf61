# -----------------------------------------------------------------------------
# network.py  Far end from TXP's Norton current to the junction
# -----------------------------------------------------------------------------

import numpy as np

from . import channel, laser

# =============================================================================
# Far-end elements
# =============================================================================
# As farend/farend.sp and farend/laser.sp hold them. A test compares them with
# the netlists. The trace is an argument of every function below, by default
# the package trace of channel.TRACE.

PAD       = 150e-15         # F, times cscale
COUPLING  = 100e-9          # F
LEAK      = 1e9             # ohm, across the coupling capacitor
BOND      = 0.5e-9          # H
SERIES    = 37.0            # ohm, laser series resistance
PARASITIC = 1e-12           # F, across the laser's terminals
BIAS_TEE  = 1e-6            # H

# The coupling capacitor and the leak set a corner near 30 kHz, thousands of
# times under the lowest frequency of any window the model runs. Waveforms are
# therefore built with the capacitor shorted, and the drive's own mean is taken
# by the bias point: the junction carries the bias current at that mean.


# =============================================================================
# Impedances
# =============================================================================

def source_impedance(f, blocks):
    """Die side of TXP, interpolated on log frequency and held beyond the
    measured span."""
    table = blocks["source_impedance"]
    f = np.maximum(np.asarray(f, dtype=float), table["f_hz"][0])
    position = np.log(np.minimum(f, table["f_hz"][-1]))
    axis = np.log(table["f_hz"])
    return np.interp(position, axis, table["re_ohm"]) + 1j * np.interp(position, axis, table["im_ohm"])


def laser_impedance(f):
    """Cathode to AC ground: the parasitic capacitor across the series
    resistor and the junction at the bias. The bias tee's inductor feeds
    from an ideal current source, so it carries no signal."""
    w = 2 * np.pi * np.asarray(f, dtype=float)
    branch = SERIES + laser.junction_resistance(laser.BIAS)
    return branch / (1 + 1j * w * PARASITIC * branch)


def junction_share(f):
    """Share of the laser's terminal current that passes the junction."""
    w = 2 * np.pi * np.asarray(f, dtype=float)
    branch = SERIES + laser.junction_resistance(laser.BIAS)
    return 1 / (1 + 1j * w * PARASITIC * branch)


def load_impedance(f, coupled=True):
    """Line end of the trace: coupling capacitor, bond wire and laser."""
    w = 2 * np.pi * np.asarray(f, dtype=float)
    coupling = 0.0
    if coupled:
        coupling = 1 / (1j * w * COUPLING + 1 / LEAK)
    return coupling + 1j * w * BOND + laser_impedance(f)


# =============================================================================
# Transfer
# =============================================================================

def transfer(f, blocks, coupled=True, trace=channel.TRACE):
    """Junction current per unit of TXP's Norton current (sink positive).

    f must be above zero when coupled. A current sunk from TXP pulls the
    laser's cathode down through the line, which raises the junction current,
    so the transfer is positive at low frequency.
    """
    f = np.asarray(f, dtype=float)
    a, b, c, d = channel.abcd_line(np.maximum(f, 1.0), trace)
    load = load_impedance(f, coupled)
    line_in = (a * load + b) / (c * load + d)
    pad = 1j * 2 * np.pi * f * PAD * blocks["cscale"]
    txp = -1 / (1 / source_impedance(f, blocks) + pad + 1 / line_in)
    line_current = txp / line_in
    load_current = line_current / (c * load + d)
    return -load_current * junction_share(f)


def line_end_impedance(f, blocks, trace=channel.TRACE):
    """Looking from the laser's cathode back through the bond wire and the
    trace to TXP, the coupling capacitor shorted."""
    f = np.asarray(f, dtype=float)
    a, b, c, d = channel.abcd_line(np.maximum(f, 1.0), trace)
    pad = 1j * 2 * np.pi * f * PAD * blocks["cscale"]
    txp = 1 / (1 / source_impedance(f, blocks) + pad)
    return 1j * 2 * np.pi * f * BOND + (d * txp + b) / (c * txp + a)


def loop_admittance(f, blocks, trace=channel.TRACE):
    """Junction current per volt of a source in series with the junction,
    the coupling capacitor shorted. The source stands for the junction's
    departure from its tangent at the bias."""
    f = np.asarray(f, dtype=float)
    w = 2 * np.pi * f
    back = line_end_impedance(f, blocks, trace)
    outside = back / (1 + 1j * w * PARASITIC * back)
    return 1 / (SERIES + laser.junction_resistance(laser.BIAS) + outside)


def junction_error(current, laser_constants=laser.VCSEL):
    """Junction voltage less its tangent at the bias, at a diode current (A)."""
    scale = laser_constants["nd"] * laser_constants["vt"]
    bias = laser.BIAS + laser_constants["is"]
    current = np.asarray(current, dtype=float)
    return scale * np.log((current + laser_constants["is"]) / bias) - scale * (current - laser.BIAS) / bias


def _impulse(response, step, duration):
    count = 1 << int(np.ceil(np.log2(duration / step)))
    f = np.fft.rfftfreq(count, step)
    values = np.empty(f.size, dtype=complex)
    values[1:] = response(f[1:])
    values[0] = response(np.array([1.0]))[0].real
    return np.fft.irfft(values, count)


def impulse_response(blocks, step, duration=8e-9, trace=channel.TRACE):
    """Junction current per unit Norton current, sample by sample, for a
    drive held over each step. The sum of the samples is the DC transfer."""
    return _impulse(lambda f: transfer(f, blocks, coupled=False, trace=trace), step, duration)


def loop_impulse(blocks, step, duration=8e-9, trace=channel.TRACE):
    """Junction current per volt of the series source, sample by sample."""
    return _impulse(lambda f: loop_admittance(f, blocks, trace), step, duration)


def dc_transfer(blocks, trace=channel.TRACE):
    return float(transfer(np.array([1.0]), blocks, coupled=False, trace=trace)[0].real)
