#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# txp_headroom.py  TXP headroom with driver, bleed, pulses and far end
# -----------------------------------------------------------------------------

import os
import resource
import subprocess
import sys
import time as clock
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import txp_headroom_measure as hm  # noqa: E402

UI          = 62.5e-12
PERIOD      = 2 * UI         # 1-0-1-0 data
EDGE        = 15e-12
CML_OHMS    = 50
CODE_OHMS   = 1000
TERMINATION = 50             # back-termination at rscale 1
START       = 20e-12         # idle until here, the DC point holds TXP's mean
STEP        = 1e-12
WIDTH       = 30e-12         # every pulse
SKEW        = 0.0            # pulse a-edge after the D edge at the sources
REST        = 160e-12        # rest window ahead of a pattern
PULSE_SPAN  = 150e-12        # pulse window after its edge
TOP_CODE    = 15

# Largest sum of PG1 and PG2 height codes of one polarity, the register
# block's clamp. HEADROOM_HSUM runs another sum while choosing it.
HSUM_MAX    = 11

# -----------------------------------------------------------------------------
# Code runs: 0000-1-0000
# -----------------------------------------------------------------------------
# Every pulse at one code, PG2 90 ps after PG1, coupling capacitor at the
# idle operating point. Each run carries PG1 plus PG2 of twice its code, so
# it counts towards the rows only where that sum is within the clamp.

CODES       = (0, 8, 15)
CODE_PG2    = 90e-12
CODE_BITS   = [0] * 4 + [1] + [0] * 4

# -----------------------------------------------------------------------------
# Clamp runs: 1-0-1-0 with PG2 swept
# -----------------------------------------------------------------------------
# One polarity carries PG1 plus PG2 at the clamp, PG2 at the larger code,
# and the other polarity is at code 0, which gives the largest move of TXP's
# mean towards the stressed side. In 1-0-1-0 data the same-polarity edges
# come every 2 UI, so PG2's landing repeats with its start taken modulo 2 UI.
# The reachable starts (offset 0 to 7, tap A 0 to 3) span more than 2 UI at
# every corner, 24 to 170 ps at ff_cold, so the phases below cover every
# reachable code in this data: PG2 starting 10 ps ahead of the next
# same-polarity PG1 to 30 ps after it, 115 to 155 ps after its own edge.
# The least headroom must fall inside the sweep, not at either end, or the
# run fails. PG2 steps to the next phase every edge pair, in rising order,
# so that no two PG2 pulses meet. The lead pairs let TXP settle from the
# idle start and are not counted, and two closing pairs take the last phase's
# PG2 and hold the pattern to the end of its window.

PHASES      = tuple(phase * 1e-12 for phase in range(-10, 31, 10))
LEAD_PAIRS  = 2

# Overlapping pulses deliver less charge than the code runs give them, so the
# mean from those charges lies as much as 30 mV off at ss_cold. A short settle run at the
# middle phase therefore comes first, and the sweep starts the coupling
# capacitor at the steady state that the settle run's coupling current
# implies, MEAN_MARGIN further towards the stressed side.
SETTLE      = (PHASES[len(PHASES) // 2],) * 2
MEAN_MARGIN = 1e-3

PROBES = {
    "txp": "v(txp)",
    "tail": "v(xdrv.tail)",
    "dac1r": "v(xpg1r.sd)",
    "dac2r": "v(xpg2r.sd)",
    "dac1f": "v(xpg1f.sd)",
    "dac2f": "v(xpg2f.sd)",
    "in1f": "v(m1in)",
    "in2f": "v(m2in)",
    "i1r": "i(vs1r)",
    "i2r": "i(vs2r)",
    "i1f": "i(vm1f)",
    "i2f": "i(vm2f)",
    "vdd": "v(vdd)",
    "couple": "i(l.xfar.lbond)",
}

GENERATORS = ("1r", "2r", "1f", "2f")


class BenchError(Exception):
    pass


class Case:
    """One transient: data bits, a height code per generator, PG2's start
    after PG1 for every edge, and the TXP mean that the coupling capacitor
    starts at (None for the idle operating point). A clamp run adds its
    stressed polarity and its PG2 phases."""

    def __init__(self, name, bits, codes, delays, hsum, cap=None, polarity=None, phases=None):
        self.name, self.bits, self.codes = name, list(bits), dict(codes)
        self.delays, self.hsum, self.cap = delays, hsum, cap
        self.polarity, self.phases = polarity, phases


# -----------------------------------------------------------------------------
# Stimulus
# -----------------------------------------------------------------------------

def edges(bits):
    """Bit-boundary times of rising and falling edges of D."""
    rising, falling = [], []
    for index in range(1, len(bits)):
        time = START + index * UI
        if bits[index] > bits[index - 1]:
            rising.append(time)
        elif bits[index] < bits[index - 1]:
            falling.append(time)
    return rising, falling


def stop_time(bits):
    """End of a run, half a step off the step grid, because a stop on the
    grid can leave a last step of 1e-21 s that fails to converge."""
    return START + len(bits) * UI + STEP / 2


def cml_pwl(toggles, start_high, idle_until=None):
    """CML source that starts high or low and toggles at the given times,
    high at VDD and low at VDD - 0.32 V. With idle_until it holds the
    mid-level until then."""
    high, low, mid = "{vdd}", "{vdd-0.32}", "{vdd-0.16}"
    level = start_high
    points = []
    if idle_until is not None:
        points += [(0.0, mid), (idle_until, mid), (idle_until + EDGE, high if level else low)]
    else:
        points += [(0.0, high if level else low)]
    for time in toggles:
        points += [(time, high if level else low)]
        level = not level
        points += [(time + EDGE, high if level else low)]
    return "pwl(" + " ".join(f"{time * 1e12:.3f}p {value}" for time, value in points) + ")"


def data_toggles(bits):
    toggles = []
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            toggles.append(START + index * UI)
    return toggles


def pulse_toggles(edge_times, delays):
    """a toggles at every pulse start and b at every pulse end, so a XOR b is
    the pulse. `delays` holds one start after the edge for each edge."""
    if len(delays) != len(edge_times):
        raise BenchError(f"{len(delays)} pulse delays for {len(edge_times)} edges")
    a = [time + SKEW + delay for time, delay in zip(edge_times, delays)]
    b = [time + WIDTH for time in a]
    return a, b


# -----------------------------------------------------------------------------
# Cases
# -----------------------------------------------------------------------------

def code_case(code):
    rising, falling = edges(CODE_BITS)
    delays = {"1r": [0.0] * len(rising), "2r": [CODE_PG2] * len(rising),
              "1f": [0.0] * len(falling), "2f": [CODE_PG2] * len(falling)}
    return Case(f"code{code}", CODE_BITS, {name: code for name in GENERATORS}, delays, 2 * code)


def split(hsum):
    """PG1 and PG2 codes of the stressed polarity, PG2 the larger."""
    if not 0 <= hsum <= 2 * TOP_CODE:
        raise BenchError(f"height sum {hsum} outside 0 to {2 * TOP_CODE}")
    second = min(TOP_CODE, hsum)
    return hsum - second, second


def clamp_bits(polarity, phases, closing=2):
    """1-0-1-0 whose stressed edge leads every pair. Polarity 'f' stresses
    the falling edges and 'r' the rising ones."""
    if polarity not in ("f", "r"):
        raise BenchError(f"polarity {polarity!r} is neither 'f' nor 'r'")
    bits = [1, 0] * (LEAD_PAIRS + len(phases) + closing)
    return bits if polarity == "f" else [1 - bit for bit in bits]


def clamp_delays(polarity, bits, phases):
    """PG2 starts per edge: the lead pairs at the first phase, then one edge
    at each phase, and the closing pairs at the last phase."""
    rising, falling = edges(bits)
    stressed = falling if polarity == "f" else rising
    other = rising if polarity == "f" else falling
    closing = len(stressed) - LEAD_PAIRS - len(phases)
    if closing < 1:
        raise BenchError(f"{len(stressed)} stressed edges leave no closing pair after {len(phases)} phases")
    starts = ([PERIOD + phases[0]] * LEAD_PAIRS + [PERIOD + phase for phase in phases]
              + [PERIOD + phases[-1]] * closing)
    other_delays = [CODE_PG2] * len(other)
    if polarity == "f":
        return {"1r": [0.0] * len(rising), "2r": other_delays,
                "1f": [0.0] * len(falling), "2f": starts}
    return {"1r": [0.0] * len(rising), "2r": starts,
            "1f": [0.0] * len(falling), "2f": other_delays}


def clamp_codes(polarity, hsum):
    """Height codes of a clamp run, the other polarity at code 0."""
    codes = {generator: 0 for generator in GENERATORS}
    codes[f"1{polarity}"], codes[f"2{polarity}"] = split(hsum)
    return codes


def estimated_mean(polarity, hsum, charges, idle_mean, rscale):
    """TXP's mean in 1-0-1-0 data at the clamp codes, from the code runs'
    pulse charges: their net returns through the back-termination."""
    codes = clamp_codes(polarity, hsum)
    sunk = hm.at_code(charges["1r"], codes["1r"]) + hm.at_code(charges["2r"], codes["2r"])
    sourced = hm.at_code(charges["1f"], codes["1f"]) + hm.at_code(charges["2f"], codes["2f"])
    return idle_mean + hm.mean_shift(sunk, sourced, PERIOD, TERMINATION * rscale)


def clamp_case(polarity, hsum, cap, phases=PHASES, name=None):
    """Clamp run of one polarity with the coupling capacitor started at TXP
    mean `cap`. The settle run needs no closing pair beyond its mean."""
    bits = clamp_bits(polarity, phases, 2 if name is None else 1)
    name = name or f"hsum_{'fall' if polarity == 'f' else 'rise'}"
    return Case(name, bits, clamp_codes(polarity, hsum), clamp_delays(polarity, bits, phases), hsum,
                cap=cap, polarity=polarity, phases=phases)


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def differential(name, plus, minus, toggles, idle_until=None, start_high=False):
    return [
        f"V{name}p {name}p_src 0 {cml_pwl(toggles, start_high, idle_until)}",
        f"V{name}n {name}n_src 0 {cml_pwl(toggles, not start_high, idle_until)}",
        f"R{name}p {name}p_src {plus} {CML_OHMS}",
        f"R{name}n {name}n_src {minus} {CML_OHMS}",
    ]


def deck(header, netlist, case, capture, gmin_stepping=False):
    rising, falling = edges(case.bits)
    lines = [
        f"TXP headroom, {case.name}",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/farend/farend.sp",
        "",
        "* supplies and bias",
        "Vdd vdd 0 {vdd}",
        "Vpd pd 0 0",
        "Iref vdd iref 50u",
        "Xbias iref vbn vbi vdd 0 bias",
        "",
        "* height codes through 1 kohm",
    ]
    for name in GENERATORS:
        code = case.codes[name]
        if not 0 <= code <= TOP_CODE:
            raise BenchError(f"{case.name}: code {code} of PG{name} outside 0 to {TOP_CODE}")
        lines += [f"Rc{name}{bit} c{name}{bit} {'vdd' if (code >> bit) & 1 else '0'} {CODE_OHMS}"
                  for bit in range(4)]
    lines += [
        "",
        "* D at CML levels, balanced until START",
        *differential("d", "dp", "dn", data_toggles(case.bits), idle_until=START, start_high=bool(case.bits[0])),
        "",
        "* main path from the predriver on",
        "Xpre dp dn xp xn pd vbn vdd 0 predriver",
        "Xdrv xp xn txp txn vbi vdd 0 main_driver",
        "Xbld txp vbi vdd 0 bleed",
        "",
        "* rising-edge pulses sink at TXP",
    ]
    for name in ("1r", "2r"):
        a, b = pulse_toggles(rising, case.delays[name])
        codes = " ".join(f"c{name}{bit}" for bit in (3, 2, 1, 0))
        lines += differential(f"a{name}", f"a{name}p", f"a{name}n", a)
        lines += differential(f"b{name}", f"b{name}p", f"b{name}n", b)
        lines += [
            f"Xpg{name} a{name}p a{name}n b{name}p b{name}n {codes} o{name} vdd pd vbn vbi vdd 0 pulse_switch",
            f"Vs{name} txp o{name} 0",
        ]
    lines += ["", "* falling-edge pulses source into TXP through the mirrors"]
    for index, name in enumerate(("1f", "2f"), start=1):
        a, b = pulse_toggles(falling, case.delays[name])
        codes = " ".join(f"c{name}{bit}" for bit in (3, 2, 1, 0))
        lines += differential(f"a{name}", f"a{name}p", f"a{name}n", a)
        lines += differential(f"b{name}", f"b{name}p", f"b{name}n", b)
        lines += [
            f"Xpg{name} a{name}p a{name}n b{name}p b{name}n {codes} m{index}in vdd pd vbn vbi vdd 0 pulse_switch",
            f"Xm{name} m{index}in m{index}out vbi vdd 0 pmos_mirror",
            f"Vm{name} m{index}out txp 0",
        ]
    lines += [
        "",
        "* far end on TXP, matched load on TXN",
        "Xfar txp pmw rxp rxn 0 farend",
        "Xdum txn 0 farend_dummy",
    ]
    if case.cap is not None:
        lines += [
            "",
            "* The coupling capacitor starts at the steady state of the run's data",
            "* and codes. A device ic= needs uic, which these models do not survive,",
            "* so both ends of the trace are held at that mean during the operating",
            "* point and released, which leaves the trace without current.",
            f".ic v(txp)={case.cap:.6g} v(xfar.line)={case.cap:.6g}",
        ]
    lines += [
        "",
        "* Gear integration, because the trapezoidal rule rings on the far end's",
        "* bond wire at some steps and lifts TXP's peak by several millivolts.",
        "* Gmin stepping fails here and costs 2,000 iterations before source",
        "* stepping, so it is left out unless source stepping alone fails. With",
        "* TXP held by .ic, source stepping alone lost IREF's node at ss_cold until",
        "* every node got 1 Gohm to ground, which moves vbi by 0.1 mV.",
        ".options method=gear rshunt=1e9" + ("" if gmin_stepping else " gminsteps=0"),
        f".tran {STEP:.3g} {stop_time(case.bits):.7g} 0 {STEP:.3g}",
        ".control",
        "run",
        "set wr_singlescale",
        f"wrdata {capture} {' '.join(PROBES.values())}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    with log.open("w") as out:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    report = log.read_text(errors="replace")
    fatal = [line for line in report.split("\n")
             if line.startswith(("Error", "ERROR")) or "Timestep too small" in line or "aborted" in line]
    if done.returncode != 0 or fatal:
        failure = OperatingPointError if "operating point could not" in report else BenchError
        raise failure(f"ngspice failed (exit {done.returncode}): {fatal[:2]}; see {log}")


class OperatingPointError(BenchError):
    pass


def run_case(header, netlist, folder, case, retries):
    """Run one case, once more with gmin stepping if its operating point
    fails, and count that in `retries`."""
    capture = folder / f"txp_{case.name}.txt"
    try:
        simulate(folder, f"txp_{case.name}", deck(header, netlist, case, capture))
    except OperatingPointError:
        retries.append(case.name)
        simulate(folder, f"txp_{case.name}_gmin", deck(header, netlist, case, capture, gmin_stepping=True))
    return measure.read_wrdata(capture, list(PROBES), single_scale=True)


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def headroom(data, start, stop):
    """Least mirror source-drain and least tail drain voltage in a window."""
    time = data["time"]
    mirror = hm.least(time, data["vdd"] - data["txp"], start, stop)
    tail = min(hm.least(time, data[name], start, stop) for name in ("tail", "dac1r", "dac2r", "dac1f", "dac2f"))
    return 1e3 * mirror, 1e3 * tail


def code_figures(data, code):
    time = data["time"]
    rising, falling = edges(CODE_BITS)
    begin, end = START, time[-1]
    out = {}
    out["pmos_vsd_mv"] = 1e3 * hm.least(time, data["vdd"] - data["txp"], begin, end)
    out["txp_high_mv"] = -1e3 * hm.least(time, -data["txp"], begin, end)
    out["txp_low_mv"] = 1e3 * hm.least(time, data["txp"], begin, end)
    out["tail_vds_driver_mv"] = 1e3 * hm.least(time, data["tail"], begin, end)
    out["tail_vds_dac_mv"] = 1e3 * min(hm.least(time, data[name], begin, end)
                                       for name in ("dac1r", "dac2r", "dac1f", "dac2f"))
    out["tail_vds_mv"] = min(out["tail_vds_driver_mv"], out["tail_vds_dac_mv"])
    out["mirror_in_low_mv"] = 1e3 * min(hm.least(time, data[name], begin, end) for name in ("in1f", "in2f"))

    # Pulse charge above a rest level taken in the settled run ahead of the
    # isolated bit, because the bit leaves no quiet time near its edges.
    fall, fall_rest = falling[0], rising[0]
    rise, rise_rest = rising[0], rising[0]
    for name, current, edge, rest, span in (
            ("charge_fc", "i1f", fall, fall_rest, PULSE_SPAN),
            ("charge_pg2_fc", "i2f", fall, fall_rest, CODE_PG2 + PULSE_SPAN),
            ("charge_rise_fc", "i1r", rise, rise_rest, PULSE_SPAN),
            ("charge_pg2_rise_fc", "i2r", rise, rise_rest, CODE_PG2 + PULSE_SPAN)):
        out[name] = 1e15 * hm.pulse_charge(time, data[current], edge, edge + span, rest - REST, rest - 20e-12)

    # PG1 start against the main edge, both at half height at TXP
    if code:
        mean = data["txp"][0]
        for name, current, edge, rest, txp_rising in (("pg1_fall_start_ps", "i1f", fall, fall_rest, True),
                                                     ("pg1_rise_start_ps", "i1r", rise, rise_rest, False)):
            pulse = data[current] - hm.mean(time, data[current], rest - REST, rest - 20e-12)
            peak = -hm.least(time, -pulse, edge, edge + PULSE_SPAN)
            start = hm.first_crossing(time, pulse, peak / 2, edge, edge + PULSE_SPAN, rising=True)
            main = hm.first_crossing(time, data["txp"], mean, edge, edge + PULSE_SPAN, rising=txp_rising)
            out[name] = 1e12 * (start - main)
    return out


def clamp_windows(case):
    """{PG2 start in ps: (start, stop)} over the counted edges. A stressed
    edge's PG2 lands on the next stressed edge, so its window runs over the
    2 UI that begin just before that edge."""
    rising, falling = edges(case.bits)
    stressed = falling if case.polarity == "f" else rising
    delays = case.delays[f"2{case.polarity}"]
    windows = {}
    for index in range(LEAD_PAIRS, LEAD_PAIRS + len(case.phases)):
        start = stressed[index + 1] + min(case.phases) - 10e-12
        windows[round(delays[index] * 1e12, 3)] = (start, start + PERIOD)
    return windows


def mean_figures(data, case, rscale):
    """TXP's mean over whole periods after the lead pairs, and the steady
    state that the mean coupling current implies, since that current would
    move the capacitor over microseconds."""
    time = data["time"]
    rising, falling = edges(case.bits)
    stressed = falling if case.polarity == "f" else rising
    begin, end = stressed[LEAD_PAIRS], stressed[LEAD_PAIRS + len(case.phases)]
    run_mean = hm.mean(time, data["txp"], begin, end)
    couple = hm.mean(time, data["couple"], begin, end)
    return {
        "txp_mean_start_mv": 1e3 * case.cap,
        "txp_mean_run_mv": 1e3 * run_mean,
        "couple_mean_ua": 1e6 * couple,
        "txp_mean_steady_mv": 1e3 * (run_mean + TERMINATION * rscale * couple),
    }


def clamp_figures(data, case, rscale):
    """Headroom of a clamp run from its first counted edge on and at each
    PG2 start, with TXP's mean."""
    time = data["time"]
    windows = clamp_windows(case)
    first = min(start for start, _ in windows.values())
    out = {}
    out["pmos_vsd_mv"], out["tail_vds_mv"] = headroom(data, first, time[-1])

    stressed = 0 if case.polarity == "f" else 1
    kind = "pmos_vsd" if case.polarity == "f" else "tail_vds"
    points = {delay: headroom(data, start, stop)[stressed] for delay, (start, stop) in windows.items()}
    for delay, value in points.items():
        out[f"{kind}_pg2_{delay:g}ps_mv"] = value
    worst_delay, worst_value = hm.worst(points)
    if worst_delay in (min(points), max(points)):
        raise BenchError(f"{case.name}: least headroom at the sweep's end, PG2 at {worst_delay:g} ps")
    out[f"{kind}_worst_pg2_ps"] = worst_delay
    out[f"{kind}_worst_mv"] = worst_value
    out.update(mean_figures(data, case, rscale))
    return out


def sweep_start(polarity, settle):
    """TXP mean to start the sweep from: the settle run's steady state, moved
    MEAN_MARGIN towards the stressed side (up for the mirror, down for the
    tails)."""
    toward = 1 if polarity == "f" else -1
    return 1e-3 * settle["txp_mean_steady_mv"] + toward * MEAN_MARGIN


def pick(runs, hsum):
    """Least mirror and least tail headroom, each with its run, over the runs
    whose PG1 plus PG2 sum the clamp allows."""
    mirror, tail = {}, {}
    for name, (run_sum, figures) in runs.items():
        if run_sum > hsum:
            continue
        mirror[name] = figures["pmos_vsd_mv"]
        tail[name] = figures["tail_vds_mv"]
    return hm.worst(mirror), hm.worst(tail)


def report(results, runs, hsum, idle_mean, retries):
    """Print every figure, then the rows' least headroom, which a run at a
    sum other than HSUM_MAX gives under other names so that no row reads it."""
    (_, mirror), (_, tail) = pick(runs, hsum)
    for code in CODES:
        for name, value in results[f"code{code}"].items():
            stem, unit = name.rsplit("_", 1)
            print(f"{stem}_code{code}_{unit} = {value:.6g}")
    for run in ("hsum_fall", "hsum_rise"):
        for name, value in results[run].items():
            print(f"{run}_{name} = {value:.6g}")
    for name, (run_sum, _) in runs.items():
        print(f"{name}_counted = {int(run_sum <= hsum)}")
    print(f"hsum = {hsum}")
    print(f"hsum_max = {HSUM_MAX}")
    print(f"idle_mean_mv = {1e3 * idle_mean:.6g}")
    print(f"op_retries = {len(retries)}")
    suffix = "" if hsum == HSUM_MAX else f"_hsum{hsum}"
    print(f"pmos_vsd_min{suffix}_mv = {mirror:.6g}")
    print(f"tail_vds_min{suffix}_mv = {tail:.6g}")


def hsum_setting():
    text = os.environ.get("HEADROOM_HSUM", str(HSUM_MAX))
    try:
        hsum = int(text)
    except ValueError:
        raise BenchError(f"HEADROOM_HSUM is not a whole number: {text!r}") from None
    split(hsum)
    return hsum


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        rscale = float(os.environ["SIGNOFF_RSCALE"])
    except KeyError as missing:
        sys.exit(f"txp_headroom.py runs under signoff, which sets {missing}")
    except ValueError as garbled:
        sys.exit(f"txp_headroom.py: SIGNOFF_RSCALE is not a number: {garbled}")

    started = clock.process_time()
    results, runs, retries = {}, {}, []
    try:
        hsum = hsum_setting()

        # code runs
        charges = {name: {} for name in GENERATORS}
        for code in CODES:
            case = code_case(code)
            data = run_case(header, netlist, folder, case, retries)
            figures = code_figures(data, code)
            results[case.name] = figures
            runs[case.name] = (case.hsum, figures)
            for name, key in (("1f", "charge_fc"), ("2f", "charge_pg2_fc"),
                              ("1r", "charge_rise_fc"), ("2r", "charge_pg2_rise_fc")):
                charges[name][code] = 1e-15 * figures[key]
            if code == 0:
                idle_mean = float(data["txp"][0])

        # clamp runs, each after its settle run
        for polarity in ("f", "r"):
            estimate = estimated_mean(polarity, hsum, charges, idle_mean, rscale)
            settle = clamp_case(polarity, hsum, estimate, SETTLE, f"settle_{polarity}")
            data = run_case(header, netlist, folder, settle, retries)
            settled = mean_figures(data, settle, rscale)
            case = clamp_case(polarity, hsum, sweep_start(polarity, settled))
            figures = clamp_figures(run_case(header, netlist, folder, case, retries), case, rscale)
            figures["txp_mean_estimate_mv"] = 1e3 * estimate
            figures["txp_mean_settle_mv"] = settled["txp_mean_steady_mv"]
            results[case.name] = figures
            runs[case.name] = (case.hsum, figures)

        report(results, runs, hsum, idle_mean, retries)
    except (BenchError, measure.MeasureError, hm.HeadroomError) as failure:
        sys.exit(f"txp_headroom: {failure}")

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {children.ru_utime + children.ru_stime + clock.process_time() - started:.1f}")


if __name__ == "__main__":
    main()
