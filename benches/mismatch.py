#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# mismatch.py  Pulse current and TXP headroom over mismatch seeds
# -----------------------------------------------------------------------------

import math
import os
import re
import resource
import sys
import time as clock
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import ck8_mismatch  # noqa: E402
from ck8_mismatch import BenchError, with_mismatch  # noqa: E402

SEEDS  = 20
SIGMA  = 0.015            # threshold offset of every device, V
VARIED = ("bias", "main_driver", "bleed", "pulse_switch", "pmos_mirror")

# The lane holds four pulse switches and two mirrors, each with offsets of its
# own, so each instance gets a renamed copy of its subcircuit.
SINKING   = ("1r", "2r")
SOURCING  = ("1f", "2f")
COPIES    = {"pulse_switch": SINKING + SOURCING, "pmos_mirror": SOURCING}

# -----------------------------------------------------------------------------
# TXP levels against the idle mean, mV
# -----------------------------------------------------------------------------
# A seed's TXP levels are its own idle mean plus these nominal excursions,
# from the txp_headroom and mirror_pulse benches on these blocks. High is VDD
# less pmos_vsd_min_mv less idle_mean_mv, low is hsum_rise_main_sink_txp_low_mv
# less idle_mean_mv, and one and zero are mirror_pulse's txp_one_mv and
# txp_zero_mv less the TXP of its operating point. The excursions carry the
# ringing and the pulses of the nominal design, and a seed moves them only
# through its mean.

LEVELS = {
    #            high      low       one       zero
    "ss_cold": (179.657, -171.564,  -99.133,  84.038),
    "ff_cold": (170.219, -149.891,  -93.923,  86.707),
}

# inner nodes probed in the driver and the pulse switches
DRIVER_TAIL   = "xdrv.tail"
TERMINATION   = "xdrv.rtp"
DAC_TAIL      = "sd"


class OperatingPointError(BenchError):
    pass


# -----------------------------------------------------------------------------
# Netlist with offsets
# -----------------------------------------------------------------------------

def subcircuit(netlist, cell):
    """The text of one .subckt ... .ends block."""
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b[^\n]*$", netlist,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise BenchError(f"netlist holds no subcircuit {cell}")
    return match.group(0)


def renamed(block, cell, name):
    block = re.sub(rf"^(\.subckt\s+){re.escape(cell)}\b", rf"\g<1>{name}", block, flags=re.IGNORECASE)
    return re.sub(rf"^(\.ends\s+){re.escape(cell)}\b", rf"\g<1>{name}", block, flags=re.IGNORECASE | re.MULTILINE)


def varied_netlist(netlist, seed):
    """The netlist with copies of the switches and mirrors, and offsets of
    SIGMA on every device of the varied cells. Seed None leaves it nominal.
    Each subcircuit draws from a stream of its own."""
    text = netlist
    for cell, suffixes in COPIES.items():
        block = subcircuit(text, cell)
        text += "\n" + "\n".join(renamed(block, cell, f"{cell}_{suffix}") for suffix in suffixes) + "\n"
    if seed is None:
        return text
    names = [cell for cell in VARIED if cell not in COPIES]
    names += [f"{cell}_{suffix}" for cell, suffixes in COPIES.items() for suffix in suffixes]
    for index, name in enumerate(names):
        text = with_mismatch(text, name, [seed, index], SIGMA)
    return text


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------
# Two short decks a seed. The first finds the idle mean with TXP on the chip
# alone, where the coupling capacitor carries no current. The second holds
# TXP at each level in turn, from the seed's mean, and steps through the
# points below in one DC sweep, so that each point starts from the last.
#
# Every figure is a DC point, so it leaves out the pulse's overshoot above
# its settled current (1 to 4 % at code 15 in the nominal mirror_pulse runs),
# and a seed moves TXP's excursions only through its mean. The ringing and
# the pulses' own share of the excursions stay those of the nominal design.

# The pulses turn on once, between zero_off and zero_on, and never off again:
# a sweep that turned them off left that step to gmin stepping, 4 s a seed.
POINTS = {
    #  name       TXP     D       pulses
    "held":     ("mean", "one",  False),
    "one_off":  ("one",  "one",  False),
    "zero_off": ("zero", "zero", False),
    "zero_on":  ("zero", "zero", True),
    "high":     ("high", "zero", True),
    "low":      ("low",  "one",  True),
    "one_on":   ("one",  "one",  True),
}

SUBSTEPS = 20             # sweep steps from one point to the next
SWING    = 0.32           # CML swing of D and of the pulse inputs, V


def probes():
    """Values printed at every point, as (name, expression)."""
    values = [("txp", "v(txp)"), ("vdd", "v(vdd)"), ("into_driver", "i(vdrv)"),
              ("termination", f"@r.{TERMINATION}[i]"), ("tail", f"v({DRIVER_TAIL})")]
    values += [(f"i{name}", f"i(vs{name})") for name in SINKING]
    values += [(f"i{name}", f"i(vm{name})") for name in SOURCING]
    values += [(f"in{name}", f"i(vi{name})") for name in SOURCING]
    values += [(f"sd{name}", f"v(xpg{name}.{DAC_TAIL})") for name in SINKING + SOURCING]
    values += [(f"mout{name}", f"v(m{name}out)") for name in SOURCING]
    return values


def txp_level(point, corner, mean):
    """TXP's held level at a point, V."""
    level = POINTS[point][0]
    if level == "mean":
        return mean
    try:
        offsets = dict(zip(("high", "low", "one", "zero"), LEVELS[corner]))
    except KeyError:
        raise BenchError(f"no TXP levels for corner {corner!r}") from None
    return mean + 1e-3 * offsets[level]


def circuit(header, netlist, title, sources):
    """Deck lines up to the analysis. `sources` drive TXP, D and a."""
    lines = [
        title,
        f".include {header}",
        f".include {netlist}",
        "",
        "* supplies and bias",
        "Vdd vdd 0 {vdd}",
        "Vpd pd 0 0",
        "Iref vdd iref 50u",
        "Xbias iref vbn vbi vdd 0 bias",
        "",
        *sources,
        "",
        "* D through the predriver, which carries no offsets",
        "Rdp dps dp 50",
        "Rdn dns dn 50",
        "Xpre dp dn xp xn pd vbn vdd 0 predriver",
        "Xdrv xp xn txd txn vbi vdd 0 main_driver",
        "Vdrv txp txd 0",
        "Xbld txp vbi vdd 0 bleed",
        "",
        "* a switched to start every pulse, b held low, code 15",
        "Vbp bps 0 {vdd-0.32}",
        "Vbn bns 0 {vdd}",
        "Rap aps ap 50",
        "Ran ans an 50",
        "Rbp bps bp 50",
        "Rbn bns bn 50",
        "Vhi hi 0 {vdd}",
        *(f"Rc{bit} hi c{bit} 1k" for bit in range(4)),
        "",
        "* rising-edge switches sink at TXP",
    ]
    for name in SINKING:
        lines += [f"Xpg{name} ap an bp bn c3 c2 c1 c0 o{name} vdd pd vbn vbi vdd 0 pulse_switch_{name}",
                  f"Vs{name} txp o{name} 0"]
    lines += ["", "* falling-edge switches source through their mirrors"]
    for name in SOURCING:
        lines += [f"Xpg{name} ap an bp bn c3 c2 c1 c0 p{name} vdd pd vbn vbi vdd 0 pulse_switch_{name}",
                  f"Vi{name} m{name}in p{name} 0",
                  f"Xm{name} m{name}in m{name}out vbi vdd 0 pmos_mirror_{name}",
                  f"Vm{name} m{name}out txp 0"]
    return lines


def mean_deck(header, netlist, nodesets=(), dump=None):
    """Idle point: D balanced, pulses off, TXP floating."""
    lines = circuit(header, netlist, "Mismatch idle mean", [
        "* D balanced, pulses off, TXP floating",
        "Vdp dps 0 {vdd-0.16}",
        "Vdn dns 0 {vdd-0.16}",
        "Vap aps 0 {vdd-0.32}",
        "Van ans 0 {vdd}",
    ])
    if nodesets:
        lines += ["", "* a solution near this one as a start", *nodesets]
    lines += ["", ".control", "op"]
    if dump is not None:
        lines += [f"print all > {dump}"]
    for name, expression in probes():
        lines += [f"let value = {expression}", f'echo "{name} = $&value"']
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def pwl(values):
    return "pwl(v(sel), " + ", ".join(f"{index}, {value:.6f}" for index, value in enumerate(values)) + ")"


def sweep_deck(header, netlist, corner, mean, vdd, nodesets=()):
    """Every held point in one DC sweep of the point index `sel`. The sweep
    starts at the idle point, which `nodesets` give, and reaches the points
    at every SUBSTEPS steps. Ten steps left some of them to gmin stepping,
    which cost more than the steps saved."""
    high, low, mid = vdd, vdd - SWING, vdd - SWING / 2
    levels, plus, start = [mean], [mid], [low]
    for point, (_, data, pulses) in POINTS.items():
        levels.append(txp_level(point, corner, mean))
        plus.append(high if data == "one" else low)
        start.append(high if pulses else low)
    lines = circuit(header, netlist, "Mismatch held points", [
        "* point index, and TXP, D and a at each point, idle first",
        "Vsel sel 0 0",
        f"Btxp txp 0 V={pwl(levels)}",
        f"Bdp dps 0 V={pwl(plus)}",
        f"Bdn dns 0 V={pwl([high + low - value for value in plus])}",
        f"Bap aps 0 V={pwl(start)}",
        f"Ban ans 0 V={pwl([high + low - value for value in start])}",
    ])
    if nodesets:
        lines += ["", "* the idle solution as a start", *nodesets]
    lines += ["", ".control", f"save all @r.{TERMINATION}[i]", f"dc vsel 0 {len(POINTS)} {1 / SUBSTEPS:.6g}"]
    for name, expression in probes():
        lines += [f"let value = {expression}"]
        for index, point in enumerate(POINTS, start=1):
            lines += [f"let pick = value[{index * SUBSTEPS}]", f'echo "{point}_{name} = $&pick"']
    return "\n".join(lines + [".endc", ".end"]) + "\n"


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


def simulate(folder, name, text):
    """Run one deck and return its log; a lost operating point raises
    OperatingPointError, any other failure BenchError."""
    return ck8_mismatch.simulate(folder, name, text, kind=lambda report: OperatingPointError
                                 if "operating point could not" in report else BenchError)


def read_values(report, names):
    """{name: value} from a log, every name exactly once."""
    wanted = set(names)
    found = {}
    for line in report.splitlines():
        match = LINE.match(line.strip())
        if not match or match.group(1) not in wanted:
            continue
        name, word = match.groups()
        if name in found:
            raise BenchError(f"{name} printed twice")
        try:
            value = float(word)
        except ValueError:
            raise BenchError(f"{name} is not a number: {word!r}") from None
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite: {word!r}")
        found[name] = value
    missing = sorted(wanted - set(found))
    if missing:
        raise BenchError(f"not printed: {', '.join(missing[:4])}" + (" and more" if len(missing) > 4 else ""))
    return found


def read_point(report, point=None):
    """{probe: value} of one point. A held point's values carry its name."""
    prefix = "" if point is None else f"{point}_"
    values = read_values(report, [prefix + name for name, _ in probes()])
    return {name[len(prefix):]: value for name, value in values.items()}


def nodesets(path):
    """.nodeset lines from a `print all` dump, pin-level nodes only."""
    lines = []
    for line in Path(path).read_text().splitlines():
        name, _, word = line.partition("=")
        name = name.strip()
        if not word or "#" in name or "(" in name or "@" in name:
            continue
        lines.append(f".nodeset v({name})={float(word):.6g}")
    if not lines:
        raise BenchError(f"{path} holds no node voltage")
    return lines


def run_seed(header, netlist, folder, corner, seed, retries, start=None):
    """{point: probes} of one netlist, the idle mean first. The idle point
    starts from `start`, the nominal idle solution, and dumps its own, which
    starts the sweep. An idle point that fails from `start` runs again from
    no start, with gmin and source stepping, and counts in `retries`."""
    tag = "nominal" if seed is None else f"seed{seed:02d}"
    dump = folder / f"{tag}_mean.nodes"
    try:
        report = simulate(folder, f"{tag}_mean", mean_deck(header, netlist, start or (), dump.name))
    except OperatingPointError:
        if not start:
            raise
        retries.append(tag)
        report = simulate(folder, f"{tag}_mean_retry", mean_deck(header, netlist, (), dump.name))
    results = {"mean": read_point(report)}
    mean, vdd = results["mean"]["txp"], results["mean"]["vdd"]
    report = simulate(folder, f"{tag}_held", sweep_deck(header, netlist, corner, mean, vdd, nodesets(dump)))
    for point in POINTS:
        results[point] = read_point(report, point)
    return results


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def sink(values):
    """Main driver's sink, the current into its TXP pin plus its back-termination's."""
    return values["into_driver"] + values["termination"]


def seed_figures(results):
    """Figures of one seed from its points."""
    out = {"mean_mv": 1e3 * results["mean"]["txp"]}
    pulses = []
    for level in ("one", "zero"):
        on, off = results[f"{level}_on"], results[f"{level}_off"]
        for name in SINKING + SOURCING:
            pulses.append(1e3 * (on[f"i{name}"] - off[f"i{name}"]))
    out["pulse_ma"] = max(pulses)
    on, off = results["one_on"], results["one_off"]
    gains = []
    for name in SOURCING:
        into = on[f"in{name}"] - off[f"in{name}"]
        if not into > 0:
            raise BenchError(f"no DAC current into mirror {name}: {into:g} A")
        gains.append(100 * (on[f"i{name}"] - off[f"i{name}"]) / into)
    out["mirror_gain_pct"] = max(gains)
    high, low = results["high"], results["low"]
    out["mirror_vsd_mv"] = 1e3 * min(high["vdd"] - high[f"mout{name}"] for name in SOURCING)
    out["tail_vds_mv"] = 1e3 * min([low["tail"]] + [low[f"sd{name}"] for name in SINKING + SOURCING])
    held = sink(results["held"])
    if not held > 0:
        raise BenchError(f"main driver sinks {held:g} A with TXP at its mean")
    out["main_sink_share_pct"] = 100 * sink(low) / held
    return out


# figures held to a limit: True where the largest seed is the worst
WORST = {
    "pulse_ma":            True,
    "mirror_gain_pct":     True,
    "mirror_vsd_mv":       False,
    "tail_vds_mv":         False,
    "main_sink_share_pct": False,
}


def number(seed, name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchError(f"seed {seed}: {name} is not a number: {value!r}")
    return float(value)


def worst(figures):
    """{figure: (value, seed)} of the worst seed of every figure in WORST,
    over {seed: seed_figures}."""
    if not figures:
        raise BenchError("no seed was measured")
    out = {}
    for name, largest in WORST.items():
        values = {seed: number(seed, name, seed_values.get(name)) for seed, seed_values in figures.items()}
        seed = (max if largest else min)(values, key=values.get)
        out[name] = (values[seed], seed)
    return out


def report(nominal, figures, retries, cpu):
    """Lines to print: the worst seed of every figure with its seed number,
    the nominal figures, the spread of the idle mean, the reruns, the count
    of seeds measured and the CPU time."""
    lines = []
    for name, (value, seed) in worst(figures).items():
        stem, unit = name.rsplit("_", 1)
        lines += [f"{stem}_worst_{unit} = {value:.6g}", f"{stem}_worst_seed = {seed}"]
    for name in list(WORST) + ["mean_mv"]:
        stem, unit = name.rsplit("_", 1)
        lines.append(f"{stem}_nominal_{unit} = {number('nominal', name, nominal.get(name)):.6g}")
    means = [number(seed, "mean_mv", values.get("mean_mv")) for seed, values in figures.items()]
    lines += [f"mean_highest_mv = {max(means):.6g}", f"mean_lowest_mv = {min(means):.6g}"]
    lines += [f"op_retries = {retries}", f"seeds = {len(figures)}", f"cpu_s = {cpu:.1f}"]
    return lines


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        sys.exit(f"mismatch.py runs under signoff, which sets {missing}")
    started = clock.process_time()
    text = netlist.read_text()

    nominal_path = folder / "cells_nominal.spice"
    nominal_path.write_text(varied_netlist(text, None))
    retries = []
    nominal = run_seed(header, nominal_path, folder, corner, None, retries)
    start = nodesets(folder / "nominal_mean.nodes")

    figures = {}
    for seed in range(SEEDS):
        path = folder / f"cells_seed{seed:02d}.spice"
        path.write_text(varied_netlist(text, seed))
        figures[seed] = seed_figures(run_seed(header, path, folder, corner, seed, retries, start))

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = children.ru_utime + children.ru_stime + clock.process_time() - started
    for line in report(seed_figures(nominal), figures, len(retries), cpu):
        print(line)


if __name__ == "__main__":
    try:
        main()
    except BenchError as failure:
        sys.exit(f"mismatch bench failed: {failure}")
