# -----------------------------------------------------------------------------
# laser.py  VCSEL rate equations, solved by scipy
# -----------------------------------------------------------------------------

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

# =============================================================================
# Constants
# =============================================================================
# The parameter defaults of farend/vcsel.va, by the same names. A test compares
# them with the Verilog-A source.

VCSEL = {
    "tau_n":  2.0e-9,
    "tau_p":  3.0e-12,
    "g0":     1.0e5,
    "n0":     1.66e6,
    "eps":    1.5e-6,
    "beta":   1.0e-4,
    "eta_i":  0.8,
    "eta_o":  0.345,
    "lambda": 850e-9,
    "is":     1.4e-16,
    "nd":     2.0,
    "vt":     0.02585,
    "nref":   1.0e7,
    "sref":   1.0e4,
    "gleak":  1.0e-12,
    "gjunc":  1.0e-9,
}

# OpenVAF's constants.vams defaults to its NIST 1998 set
CHARGE = 1.602176462e-19
PLANCK = 6.62606876e-34
LIGHT  = 2.99792458e8

BIAS = 4e-3                 # A, from the bench's bias tee

# Half of tau_p, and a quarter of the shortest pulse edge. A quarter of this
# step moves the light by under 0.003 % of OMA.
MAX_STEP = 1.5e-12
RTOL     = 1e-6
ATOL     = 1e-9             # of the scaled states, about 10 photons

# LSODA turns to BDF where the equations are stiff. It matches Radau within
# 0.001 % of OMA here and runs ten times faster.
METHOD   = "LSODA"


# =============================================================================
# Junction
# =============================================================================

def junction_resistance(current, laser=VCSEL):
    """Small-signal resistance of the junction at a diode current."""
    return 1.0 / ((current + laser["is"]) / (laser["nd"] * laser["vt"]) + laser["gjunc"])


# =============================================================================
# Rate equations
# =============================================================================

def photon_leak(photons, laser=VCSEL):
    """Photons a second lost through the photon node's leak conductance."""
    return laser["gleak"] * np.sqrt(max(photons, 0.0) / laser["sref"]) / CHARGE


def derivatives(carriers, photons, current, laser=VCSEL):
    """dN/dt and dS/dt for a diode current in A."""
    gain = laser["g0"] * (carriers - laser["n0"]) / (1.0 + laser["eps"] * photons)
    d_carriers = laser["eta_i"] * current / CHARGE - carriers / laser["tau_n"] - gain * photons
    d_photons = (gain * photons - photons / laser["tau_p"] + laser["beta"] * carriers / laser["tau_n"]
                 - photon_leak(photons, laser))
    return d_carriers, d_photons


def jacobian(carriers, photons, laser=VCSEL):
    spread = 1.0 + laser["eps"] * photons
    gain = laser["g0"] * (carriers - laser["n0"]) / spread
    gain_n = laser["g0"] / spread
    gain_s = -gain * laser["eps"] / spread
    leak_s = 0.0
    if photons > 0:
        leak_s = laser["gleak"] / (2 * CHARGE * np.sqrt(photons * laser["sref"]))
    return np.array([
        [-1.0 / laser["tau_n"] - gain_n * photons, -gain - gain_s * photons],
        [gain_n * photons + laser["beta"] / laser["tau_n"],
         gain + gain_s * photons - 1.0 / laser["tau_p"] - leak_s],
    ])


def steady_state(current, laser=VCSEL):
    """Carriers and photons held by a constant diode current."""
    # dS/dt = 0 gives N for any S, and dN/dt = 0 then fixes S
    def carriers_at(photons):
        spread = 1.0 + laser["eps"] * photons
        loss = 1.0 / laser["tau_p"] + photon_leak(photons, laser) / max(photons, 1e-30)
        # S*(g0*(N - n0)/spread - loss) + beta*N/tau_n = 0, linear in N
        slope = laser["g0"] * photons / spread + laser["beta"] / laser["tau_n"]
        return (laser["g0"] * photons * laser["n0"] / spread + loss * photons) / slope

    def residual(photons):
        return derivatives(carriers_at(photons), photons, current, laser)[0]

    pump = laser["eta_i"] * current / CHARGE
    high = max(pump * laser["tau_p"] * 2.0, 1.0)
    photons = brentq(residual, 1e-12, high, xtol=1e-12, rtol=1e-13, maxiter=200)
    return carriers_at(photons), photons


def power_mw(photons, laser=VCSEL):
    """Optical power in mW, as the Verilog-A laser's power node."""
    energy = PLANCK * LIGHT / laser["lambda"]
    return 1e3 * laser["eta_o"] * energy * np.asarray(photons) / laser["tau_p"]


def solve(time, current, laser=VCSEL, state=None, max_step=None, final=False):
    """Light in mW on `time` for a diode current sampled on the same evenly
    spaced grid, from `state` (carriers, photons) or else the steady state
    of the first sample. With final, the last state is returned as well."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 2:
        raise ValueError("time and current must be 1-D arrays of equal length, two points or more")
    step = (time[-1] - time[0]) / (time.size - 1)
    if not np.allclose(np.diff(time), step, rtol=1e-6, atol=0):
        raise ValueError("the current must be sampled evenly")
    if not (current > 0).all():
        raise ValueError("the diode current must stay positive")

    start = time[0]
    last = time.size - 1

    def drive(t):
        position = min(max((t - start) / step, 0.0), last)
        k = min(int(position), last - 1)
        return current[k] + (current[k + 1] - current[k]) * (position - k)

    # scaled states keep the Newton iteration well conditioned
    n_scale, s_scale = laser["nref"], laser["sref"]

    def rates(t, scaled):
        d_n, d_s = derivatives(scaled[0] * n_scale, scaled[1] * s_scale, drive(t), laser)
        return [d_n / n_scale, d_s / s_scale]

    def rates_jacobian(t, scaled):
        matrix = jacobian(scaled[0] * n_scale, scaled[1] * s_scale, laser)
        matrix[0, 1] *= s_scale / n_scale
        matrix[1, 0] *= n_scale / s_scale
        return matrix

    carriers, photons = state if state is not None else steady_state(current[0], laser)
    result = solve_ivp(rates, (time[0], time[-1]), [carriers / n_scale, photons / s_scale],
                       method=METHOD, t_eval=time, jac=rates_jacobian, max_step=max_step or MAX_STEP,
                       rtol=RTOL, atol=ATOL)
    if not result.success:
        raise RuntimeError(f"rate equations failed: {result.message}")
    light = power_mw(result.y[1] * s_scale, laser)
    if final:
        return light, (result.y[0, -1] * n_scale, result.y[1, -1] * s_scale)
    return light


# =============================================================================
# Small signal
# =============================================================================

def small_signal(current, laser=VCSEL):
    """Relaxation frequency (Hz) and damping rate (1/s) of the linearised
    equations at a diode current."""
    carriers, photons = steady_state(current, laser)
    matrix = jacobian(carriers, photons, laser)
    omega_squared = np.linalg.det(matrix)
    damping = -np.trace(matrix)
    return np.sqrt(omega_squared) / (2 * np.pi), damping


def response_3db(current, laser=VCSEL):
    """3 dB frequency of the linearised light response at a diode current."""
    relaxation, damping = small_signal(current, laser)
    omega_r = 2 * np.pi * relaxation

    def level(frequency):
        w = 2 * np.pi * frequency
        return omega_r ** 2 / abs(omega_r ** 2 - w ** 2 + 1j * w * damping) - 1 / np.sqrt(2)

    return brentq(level, relaxation * 0.5, relaxation * 5)
