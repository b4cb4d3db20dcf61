# -----------------------------------------------------------------------------
# channel.py  Package trace RLGC, S21, pulse response and ladder
# -----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy as np

LIGHT = 299792458.0

# =============================================================================
# Trace constants
# =============================================================================
# Per metre. The dielectric is a wideband Debye (Djordjevic-Sarkar) material. The
# conductor is a DC resistance in series with a causal skin term that grows as
# sqrt(jf) above skin_onset, where the skin depth falls under half the copper
# thickness, and is a small internal inductance below it.

TRACE = {
    "length":     12e-3,     # m
    "z0":         50.0,      # ohm at fref
    "er":         3.6,       # relative permittivity at fref
    "tand":       0.02,      # loss tangent at fref
    "rdc":        60.0,      # ohm/m, 25 um x 12 um copper
    "rskin":      2782.0,    # ohm/m at fref, set for 3.00 dB there
    "skin_onset": 1e8,       # Hz
    "fref":       8e9,       # Hz
    "debye_low":  1e8,       # Hz, dielectric relaxation band
    "debye_high": 1e12,      # Hz
}

# ladder build
SECTIONS         = 55        # fewest that hold the pulse test, 1.23 ps each
SKIN_DECADE      = 3.0       # skin branches a decade, dealt out over the arms
DEBYE_DECADE     = 3.0       # Debye branches a decade, dealt out over the shunts
BRANCHES_PLACE   = 3         # most branches in one arm or shunt
BRANCH_HIGH      = 3e11      # Hz, top of the skin and Debye branches


# =============================================================================
# Distributed line
# =============================================================================

def _debye(f, trace):
    """Complex permittivity over er, unity at fref in its real part."""
    w1 = 2 * np.pi * trace["debye_low"]
    w2 = 2 * np.pi * trace["debye_high"]
    wr = 2 * np.pi * trace["fref"]
    shape_ref = np.log10((w2 + 1j * wr) / (w1 + 1j * wr))
    spread = trace["tand"] * trace["er"] / -shape_ref.imag
    e_inf = trace["er"] - spread * shape_ref.real
    w = 2 * np.pi * np.asarray(f, dtype=float)
    return (e_inf + spread * np.log10((w2 + 1j * w) / (w1 + 1j * w))) / trace["er"], e_inf, spread


def conductor_impedance(f, trace=TRACE):
    """DC resistance and skin term per metre. The skin term is
    rskin*sqrt(2jf/fref) well above the onset, scaled by
    (2/pi)*atan(sqrt(jf/onset)), which is the part of the sqrt(jw) relaxation
    spectrum above the onset. Its imaginary part is the internal inductance."""
    f = np.asarray(f, dtype=float)
    skin = trace["rskin"] * np.sqrt(2j * f / trace["fref"])
    skin = skin * (2 / np.pi) * np.arctan(np.sqrt(1j * f / trace["skin_onset"]))
    return trace["rdc"] + skin


def line_constants(trace=TRACE):
    """External inductance and reference capacitance per metre.

    The capacitance sets z0 and er for a lossless line. The external inductance
    is then what remains of |Z0| = z0 at fref once the conductor's resistance
    and internal inductance are counted, so it is less than z0/velocity.
    """
    velocity = LIGHT / np.sqrt(trace["er"])
    capacitance = 1.0 / (trace["z0"] * velocity)
    w = 2 * np.pi * trace["fref"]
    conductor = conductor_impedance(trace["fref"], trace)
    series = trace["z0"] ** 2 * w * capacitance * abs(_debye(trace["fref"], trace)[0])
    if series <= abs(conductor.real):
        raise ValueError("the conductor's resistance alone exceeds z0 at fref")
    return (np.sqrt(series ** 2 - conductor.real ** 2) - conductor.imag) / w, capacitance


def series_impedance(f, trace=TRACE):
    """R + jwL per metre, conductor and external inductance."""
    inductance, _ = line_constants(trace)
    f = np.asarray(f, dtype=float)
    return conductor_impedance(f, trace) + 1j * 2 * np.pi * f * inductance


def shunt_admittance(f, trace=TRACE):
    _, capacitance = line_constants(trace)
    w = 2 * np.pi * np.asarray(f, dtype=float)
    return 1j * w * capacitance * _debye(f, trace)[0]


def abcd_line(f, trace=TRACE):
    """ABCD of the whole trace. f must be above zero."""
    z = series_impedance(f, trace)
    y = shunt_admittance(f, trace)
    gamma_l = np.sqrt(z * y) * trace["length"]
    zc = np.sqrt(z / y)
    a = np.cosh(gamma_l)
    b = zc * np.sinh(gamma_l)
    c = np.sinh(gamma_l) / zc
    return a, b, c, a


def s21_from_abcd(a, b, c, d, z0=50.0):
    return 2.0 / (a + b / z0 + c * z0 + d)


def s21(f, trace=TRACE, z0=50.0):
    """S21 of the trace between z0 terminations. f = 0 is taken at 1 Hz."""
    f = np.maximum(np.asarray(f, dtype=float), 1.0)
    return s21_from_abcd(*abcd_line(f, trace), z0=z0)


def loss_db(f, trace=TRACE):
    return -20 * np.log10(np.abs(s21(f, trace)))


# =============================================================================
# Pulse response
# =============================================================================

def trapezoid(t, width, edge, start=0.0, height=1.0):
    """ngspice PULSE shape: rise over edge, width flat, fall over edge."""
    t = np.asarray(t, dtype=float) - start
    rise = np.clip(t / edge, 0.0, 1.0)
    fall = np.clip((t - edge - width) / edge, 0.0, 1.0)
    return height * (rise - fall)


def pulse_response(width=62.5e-12, edge=1e-12, start=20e-12, step=0.1e-12,
                   window=20e-9, trace=TRACE):
    """Load voltage for a 1 V incident pulse, through S21 by inverse FFT.

    The source is sampled at `step` over `window`, which must be long enough for
    the tail to die away because the FFT wraps it round.
    """
    if step <= 0 or window <= 0 or width <= 0 or edge <= 0:
        raise ValueError("pulse_response needs positive times")
    count = int(round(window / step))
    time = np.arange(count) * step
    source = trapezoid(time, width, edge, start)
    freq = np.fft.rfftfreq(count, step)
    response = np.fft.irfft(np.fft.rfft(source) * s21(freq, trace), count)
    return time, response


# =============================================================================
# Lumped ladder
# =============================================================================

def _log_nodes(low, high, per_decade):
    """Midpoints of equal log steps, and the step in ln units."""
    decades = np.log10(high / low)
    count = int(round(decades * per_decade))
    edges = np.logspace(np.log10(low), np.log10(high), count + 1)
    return np.sqrt(edges[:-1] * edges[1:]), np.log(edges[1] / edges[0])


def ladder_values(trace=TRACE, sections=SECTIONS, skin_decade=SKIN_DECADE, debye_decade=DEBYE_DECADE,
                  high=BRANCH_HIGH):
    """Element values of one section, totals over the trace divided by sections.

    The skin term is rskin*sqrt(2/wref)*sqrt(jw) above the onset, and sqrt(jw)
    there is (1/pi) * integral over x of sqrt(x) * (jw/x)/(1 + jw/x) d(ln x)
    from the onset up, one R||L per step of x. The part above `high` is an
    inductance, added in closed form. The Debye term is the integral of
    1/(1 + jw/x) d(ln x), one series R-C per step of x, and its part above
    `high` is a capacitance.
    """
    piece = trace["length"] / sections
    inductance, capacitance = line_constants(trace)
    _, e_inf, spread = _debye(trace["fref"], trace)
    whigh = 2 * np.pi * high

    # skin
    wref = 2 * np.pi * trace["fref"]
    scale = trace["rskin"] * np.sqrt(2.0 / wref) / np.pi * piece
    xs, step = _log_nodes(2 * np.pi * trace["skin_onset"], whigh, skin_decade)
    skin_r = scale * np.sqrt(xs) * step
    skin_l = skin_r / xs
    l_high = 2 * scale / np.sqrt(whigh)

    # dielectric
    d_high = min(whigh, 2 * np.pi * trace["debye_high"])
    per_ln = capacitance * piece / trace["er"] * spread / np.log(10)
    xd, step = _log_nodes(2 * np.pi * trace["debye_low"], d_high, debye_decade)
    debye_c = np.full(xd.size, per_ln * step)
    debye_r = 1.0 / (xd * debye_c)
    c_high = per_ln * np.log(2 * np.pi * trace["debye_high"] / d_high)

    return {
        "r":       trace["rdc"] * piece,
        "l":       inductance * piece + l_high,
        "c":       capacitance * piece / trace["er"] * e_inf + c_high,
        "skin_r":  skin_r,
        "skin_l":  skin_l,
        "debye_r": debye_r,
        "debye_c": debye_c,
        "sections": sections,
    }


def _deal(count, places, per_place):
    """Branch indices held by each of `places`, per_place at most. A turn of
    the deal spans ceil(count/per_place) places, and place k holds every
    branch j with j = k modulo the turn, so each place samples the whole
    spectrum."""
    if count == 0:
        return [[] for _ in range(places)]
    turn = -(-count // per_place)
    if turn > places:
        raise ValueError("more branches than the ladder has places for")
    return [[j for j in range(count) if j % turn == k % turn] for k in range(places)]


def ladder_layout(values=None, per_place=BRANCHES_PLACE):
    """Arms and shunts in the order of the netlist: arm 0, shunt 0, arm 1, ...,
    shunt n-1, arm n, where arms 0 and n are half arms.

    The skin and Debye branches are dealt out over the arms and the shunts, a
    few to each, and every branch is scaled so that its sum over the trace is
    that of one branch in each section. The trace averages them because a turn
    of the deal (four sections, 5 ps) is short against the wavelengths that
    S21 and the pulse test hold. This leaves about a third of the unknowns of
    a full set of branches in every section.
    """
    values = values or ladder_values()
    n = values["sections"]
    shares = [0.5 if k in (0, n) else 1.0 for k in range(n + 1)]

    skin = _deal(len(values["skin_r"]), n + 1, per_place)
    arms = []
    for k, share in enumerate(shares):
        branches = []
        for j in skin[k]:
            scale = share * n / sum(shares[m] for m in range(n + 1) if j in skin[m])
            branches.append((values["skin_r"][j] * scale, values["skin_l"][j] * scale))
        arms.append({"r": values["r"] * share, "l": values["l"] * share, "skin": branches})

    debye = _deal(len(values["debye_r"]), n, per_place)
    shunts = []
    for k in range(n):
        branches = []
        for j in debye[k]:
            scale = n / sum(j in held for held in debye)
            branches.append((values["debye_r"][j] / scale, values["debye_c"][j] * scale))
        shunts.append({"c": values["c"], "debye": branches})
    return arms, shunts


def ladder_s21(f, values=None, z0=50.0):
    """S21 of the lumped ladder as written to the netlist, by ABCD cascade."""
    arms, shunts = ladder_layout(values)
    w = 2 * np.pi * np.maximum(np.asarray(f, dtype=float), 1.0)
    jw = 1j * w
    one = np.ones_like(w, dtype=complex)
    zero = 0 * one

    steps = []
    for k, arm in enumerate(arms):
        z = arm["r"] + jw * arm["l"]
        for r, l in arm["skin"]:
            z = z + r * jw * l / (r + jw * l)
        steps.append((one, z, zero, one))
        if k < len(shunts):
            y = jw * shunts[k]["c"]
            for r, c in shunts[k]["debye"]:
                y = y + jw * c / (1 + jw * r * c)
            steps.append((one, zero, y, one))

    # far above cut-off the cascade overflows, where S21 is zero anyway
    a, b, c, d = one, zero, zero, one
    with np.errstate(over="ignore", invalid="ignore"):
        for m in steps:
            a, b, c, d = (a * m[0] + b * m[2], a * m[1] + b * m[3],
                          c * m[0] + d * m[2], c * m[1] + d * m[3])
        result = s21_from_abcd(a, b, c, d, z0)
    return np.where(np.isfinite(result), result, 0.0)


def ladder_netlist(values=None, name="farend_trace", command="python3 model/channel.py ladder farend/trace.sp",
                   trace=TRACE):
    arms, shunts = ladder_layout(ladder_values(trace) if values is None else values)
    n = len(shunts)
    rule = "* " + "-" * 77
    lines = [
        f"* Generated by model/channel.py ({command}). Do not edit.",
        rule,
        f"* trace.sp  {trace['length'] * 1e3:g} mm package trace, lumped RLGC ladder",
        rule,
        "",
        f".subckt {name} in out vss",
        "",
    ]
    ends = ["in"] + [f"m{k}" for k in range(n)] + ["out"]
    for k, arm in enumerate(arms):
        lines.append(f"* arm {k}")
        nodes = [ends[k]] + [f"s{k}_{j}" for j in range(1, len(arm["skin"]))]
        if arm["skin"]:
            nodes.append(f"x{k}")
        for j, (r, l) in enumerate(arm["skin"]):
            lines.append(f"Rs{k}_{j}  {nodes[j]}  {nodes[j + 1]}  {r:.6g}")
            lines.append(f"Ls{k}_{j}  {nodes[j]}  {nodes[j + 1]}  {l:.6g}")
        lines.append(f"R{k}  {nodes[-1]}  l{k}  {arm['r']:.6g}")
        lines.append(f"L{k}  l{k}  {ends[k + 1]}  {arm['l']:.6g}")
        if k == n:
            break
        lines.append(f"* shunt {k}")
        lines.append(f"C{k}  m{k}  vss  {shunts[k]['c']:.6g}")
        for j, (r, c) in enumerate(shunts[k]["debye"]):
            lines.append(f"Rd{k}_{j}  m{k}  d{k}_{j}  {r:.6g}")
            lines.append(f"Cd{k}_{j}  d{k}_{j}  vss  {c:.6g}")
        lines.append("")
    lines.append("")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


# =============================================================================
# Command line
# =============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="Package trace model")
    sub = parser.add_subparsers(dest="action", required=True)
    write = sub.add_parser("ladder", help="write the ladder netlist")
    write.add_argument("path", type=Path)
    sub.add_parser("loss", help="print the loss at fref")
    args = parser.parse_args(argv)

    if args.action == "ladder":
        args.path.write_text(ladder_netlist())
    else:
        print(f"loss_db_8ghz = {loss_db(TRACE['fref']):.4f}")
        print(f"ladder_loss_db_8ghz = {-20 * np.log10(abs(ladder_s21(TRACE['fref']))):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
