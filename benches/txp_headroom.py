#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# txp_headroom.py  TXP headroom with driver, bleed, pulses and far end
# -----------------------------------------------------------------------------

import os
import re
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
TAP_B       = 3              # widest pulse, every generator
SKEW        = 0.0            # pulse a-edge after the D edge at the sources
REST        = 160e-12        # rest window ahead of a pattern
PULSE_SPAN  = 150e-12        # pulse window after its edge
TOP_CODE    = 15

# Largest sum of PG1 and PG2 height codes of one polarity, the register
# block's clamp, set at ss_cold with every pulse at tap B 3, where sums of 15
# and 16 leave the mirror 100.7 and 96.5 mV. HEADROOM_HSUM runs another sum
# while choosing it.
HSUM_MAX    = 15

# -----------------------------------------------------------------------------
# Code runs: 0000-1-0000
# -----------------------------------------------------------------------------
# Every pulse at one code, PG2 90 ps after PG1, coupling capacitor at the
# idle operating point. Each run carries PG1 plus PG2 of twice its code, so
# it counts towards the rows only where that sum is within the clamp, and
# only those runs are made. Code 0 always runs and gives the idle mean.

CODES       = (0, 8, 15)
CODE_PG2    = 90e-12
CODE_BITS   = [0] * 4 + [1] + [0] * 4

# -----------------------------------------------------------------------------
# Clamp runs: 1-0-1-0 with PG2 swept
# -----------------------------------------------------------------------------
# One polarity carries PG1 plus PG2 at the clamp, PG2 at the larger code,
# and the other polarity is at code 0, which gives the largest move of TXP's
# mean towards the stressed side. Up to a sum of 15 PG1 is at code 0, so the
# whole sum flows for the whole of PG2 wherever it lands. In 1-0-1-0 data
# the same-polarity edges come every 2 UI, so PG2's landing repeats with its
# start taken modulo 2 UI. The reachable starts (offset 0 to 7, tap A 0 to 3)
# span more than 2 UI at every corner, 24 to 170 ps at ff_cold, and every
# landing is reachable. The phases below step PG2 through the landings on
# and around the stressed bit, from 20 ps ahead of the next same-polarity
# PG1 to 20 ps after it (105 to 145 ps after its own edge). The least
# headroom must fall inside the sweep, not at either end, or the run fails.
# PG2 steps to the next phase every edge pair, in rising order. Every pulse
# is as wide as tap B 3 makes it at the corner (56 ps at ss_cold), because
# at one height a wider pulse holds TXP at its peak longer and moves its
# mean further. At ss_cold a sum of 11 left the mirror 125.4 mV with 30 ps
# pulses and 115.5 mV with these. The leading pairs let TXP settle from the
# start and are not counted, and a closing pair and one more bit take the
# last phase's PG2 and hold the pattern to the end of its window.

PHASES      = tuple(phase * 1e-12 for phase in range(-20, 21, 10))
LEAD_PAIRS  = 2

# Two short settle runs at the middle phase come first. The first starts the
# coupling capacitor at the idle mean and the second at the steady state
# that the first run's current into the far end gives through the
# back-termination. The chip's output conductance makes TXP's source 40 to
# 43 ohm at ss_cold, not 57.5, so that estimate lands 6 mV past the steady
# state, and the two runs' means and currents are taken to the point of no
# current instead. The sweep starts the capacitor there, MEAN_MARGIN further
# towards the stressed side. The settle runs hold one phase and the sweep
# five, and with a 2 mV margin the mirror sweep at ss_cold settled 1.23 mV
# past its start, so a sweep that ends past its start runs once more from its
# own steady state, and fails if it ends past its start again. The current
# is taken where the far end meets TXP, because the bond-wire current misses
# the trace's 1.6 pF, which charges as TXP's mean settles.
SETTLE      = (PHASES[len(PHASES) // 2],)
SETTLE_LEAD = 1
MEAN_MARGIN = 4e-3

# The main sink is the channel current of the pair device on TXP's side,
# which leaves out the device's own charging currents. Its reference is the
# same device in an operating point with D held at one and TXP held at the
# rising clamp run's mean.
SINK = "@n.xdrv.nsp[ids]"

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
    "farend": "i(vfar)",
    "sink": SINK,
}

GENERATORS = ("1r", "2r", "1f", "2f")


class BenchError(Exception):
    pass


class Case:
    """One transient: data bits, a height code per generator, PG2's start
    after PG1 for every edge, and the TXP mean that the coupling capacitor
    starts at (None for the idle operating point). A clamp run adds its
    stressed polarity, its PG2 phases and its uncounted lead pairs."""

    def __init__(self, name, bits, codes, delays, hsum, cap=None, polarity=None, phases=None, lead=None):
        self.name, self.bits, self.codes = name, list(bits), dict(codes)
        self.delays, self.hsum, self.cap = delays, hsum, cap
        self.polarity, self.phases, self.lead = polarity, phases, lead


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
    """Pulse starts, one for each edge, where a toggles. `delays` holds one
    start after the edge for each edge."""
    if len(delays) != len(edge_times):
        raise BenchError(f"{len(delays)} pulse delays for {len(edge_times)} edges")
    return [time + SKEW + delay for time, delay in zip(edge_times, delays)]


# -----------------------------------------------------------------------------
# Cases
# -----------------------------------------------------------------------------

def counted_codes(hsum):
    """Codes of the code runs that count at this sum."""
    return tuple(code for code in CODES if 2 * code <= hsum)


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


def clamp_bits(polarity, phases, lead=LEAD_PAIRS, closing=1):
    """1-0-1-0 whose stressed edge leads every pair, and one more bit that
    holds the pattern to the end of the last window. Polarity 'f' stresses
    the falling edges and 'r' the rising ones."""
    if polarity not in ("f", "r"):
        raise BenchError(f"polarity {polarity!r} is neither 'f' nor 'r'")
    bits = [1, 0] * (lead + len(phases) + closing) + [1]
    return bits if polarity == "f" else [1 - bit for bit in bits]


def clamp_delays(polarity, bits, phases, lead=LEAD_PAIRS):
    """PG2 starts per edge: the leading pairs at the first phase, then one edge
    at each phase, and the closing pairs at the last phase."""
    rising, falling = edges(bits)
    stressed = falling if polarity == "f" else rising
    other = rising if polarity == "f" else falling
    closing = len(stressed) - lead - len(phases)
    if closing < 0:
        raise BenchError(f"{len(stressed)} stressed edges for {lead} lead pairs and {len(phases)} phases")
    starts = ([PERIOD + phases[0]] * lead + [PERIOD + phase for phase in phases]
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


def clamp_case(polarity, hsum, cap, phases=PHASES, name=None):
    """Clamp run of one polarity with the coupling capacitor started at TXP
    mean `cap`. A named run is a settle run, which ends with its mean and
    needs no closing pair for a window."""
    lead = LEAD_PAIRS if name is None else SETTLE_LEAD
    bits = clamp_bits(polarity, phases, lead, closing=int(name is None))
    name = name or f"hsum_{'fall' if polarity == 'f' else 'rise'}"
    return Case(name, bits, clamp_codes(polarity, hsum), clamp_delays(polarity, bits, phases, lead), hsum,
                cap=cap, polarity=polarity, phases=phases, lead=lead)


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
        "* pd from the source through 25 ohm; held by the ideal source alone, the",
        "* transient lost its first step at ss_cold",
        "Vpd pd_src 0 0",
        "Rpd pd_src pd 25",
        "Iref vdd iref 50u",
        "Xbias iref vbn vbi vdd 0 bias",
        "",
        "* height codes and delayer B taps through 1 kohm",
        f"Rtap1 tap1 {'vdd' if TAP_B >> 1 & 1 else '0'} {CODE_OHMS}",
        f"Rtap0 tap0 {'vdd' if TAP_B & 1 else '0'} {CODE_OHMS}",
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
        "* Each pulse generator's b input is a delayer at tap B 3 on its own a",
        "* input, so every pulse is as wide as the widest that tap B gives at",
        "* this corner. The pulse starts where a toggles.",
        "",
        "* rising-edge pulses sink at TXP",
    ]
    for name in ("1r", "2r"):
        codes = " ".join(f"c{name}{bit}" for bit in (3, 2, 1, 0))
        lines += differential(f"a{name}", f"a{name}p", f"a{name}n", pulse_toggles(rising, case.delays[name]))
        lines += [
            f"Xb{name} a{name}p a{name}n b{name}p b{name}n tap1 tap0 pd vbn vdd 0 delayer",
            f"Xpg{name} a{name}p a{name}n b{name}p b{name}n {codes} o{name} vdd pd vbn vbi vdd 0 pulse_switch",
            f"Vs{name} txp o{name} 0",
        ]
    lines += ["", "* falling-edge pulses source into TXP through the mirrors"]
    for index, name in enumerate(("1f", "2f"), start=1):
        codes = " ".join(f"c{name}{bit}" for bit in (3, 2, 1, 0))
        lines += differential(f"a{name}", f"a{name}p", f"a{name}n", pulse_toggles(falling, case.delays[name]))
        lines += [
            f"Xb{name} a{name}p a{name}n b{name}p b{name}n tap1 tap0 pd vbn vdd 0 delayer",
            f"Xpg{name} a{name}p a{name}n b{name}p b{name}n {codes} m{index}in vdd pd vbn vbi vdd 0 pulse_switch",
            f"Xm{name} m{index}in m{index}out vbi vdd 0 pmos_mirror",
            f"Vm{name} m{index}out txp 0",
        ]
    lines += [
        "",
        "* far end on TXP, matched load on TXN",
        "Vfar txp txpf 0",
        "Xfar txpf pmw rxp rxn 0 farend",
        "Xdum txn 0 farend_dummy",
    ]
    if case.cap is not None:
        lines += [
            "",
            "* The coupling capacitor starts at the steady state of the run's data",
            "* and codes. A device ic= needs uic, which these models do not survive,",
            "* so the capacitor's line end is held at that mean during the operating",
            "* point and released. TXP follows it through the trace's resistance;",
            "* holding TXP too left the first step unsolvable at ff_cold.",
            f".ic v(xfar.line)={case.cap:.6g}",
        ]
    lines += [
        "",
        "* Gear integration, because the trapezoidal rule rings on the far end's",
        "* bond wire at some steps and lifts TXP's peak by several millivolts.",
        "* Gmin stepping fails here and costs 2,000 iterations before source",
        "* stepping, so it is left out unless source stepping alone fails. No",
        "* shunt on every node: 1 Gohm to ground, on the laser's own nodes too,",
        "* stopped the first time step at ss_hot and ff_hot on the laser junction",
        "* and the trace, and every deck of the bench starts without it.",
        ".options method=gear" + ("" if gmin_stepping else " gminsteps=0"),
        f".tran {STEP:.3g} {stop_time(case.bits):.7g} 0 {STEP:.3g}",
        ".control",
        f"save all {SINK}",
        "run",
        "set wr_singlescale",
        f"wrdata {capture} {' '.join(PROBES.values())}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def sink_deck(header, netlist, mean):
    """Operating point of the main path with D at one and TXP held at `mean`."""
    return "\n".join([
        "Main sink with TXP held at the run's mean",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/farend/farend.sp",
        "",
        "Vdd vdd 0 {vdd}",
        "Vpd pd 0 0",
        "Iref vdd iref 50u",
        "Xbias iref vbn vbi vdd 0 bias",
        "",
        "* D at one through 50 ohm",
        "Vdp dp_src 0 {vdd}",
        "Vdn dn_src 0 {vdd-0.32}",
        f"Rdp dp_src dp {CML_OHMS}",
        f"Rdn dn_src dn {CML_OHMS}",
        "",
        "Xpre dp dn xp xn pd vbn vdd 0 predriver",
        "Xdrv xp xn txp txn vbi vdd 0 main_driver",
        f"Vtxp txp 0 {mean:.6g}",
        "Xdum txn 0 farend_dummy",
        "",
        ".options rshunt=1e9",
        ".control",
        f"save all {SINK}",
        "op",
        f"print {SINK}",
        ".endc",
        ".end",
    ]) + "\n"


def sink_at_mean(header, netlist, folder, mean):
    """Main sink in A with TXP held at `mean`."""
    simulate(folder, "txp_sink_mean", sink_deck(header, netlist, mean))
    report = (folder / "txp_sink_mean.log").read_text(errors="replace")
    return hm.printed(report, SINK)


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
        raise failure_kind(report)(f"ngspice failed (exit {done.returncode}): {fatal[:2]}; see {log}")


class OperatingPointError(BenchError):
    pass


def failure_kind(report):
    """OperatingPointError for a failed operating point or a first step that
    collapses, which leaves the start as unusable, else BenchError."""
    first = re.search(r"Timestep too small; time = (\S+),", report)
    if "operating point could not" in report or (first and float(first.group(1)) < STEP):
        return OperatingPointError
    return BenchError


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

    # pulse widths at half height, the currents at TXP
    if code:
        for name, current, edge, rest, delay in (("pg1_fall_width_ps", "i1f", fall, fall_rest, 0.0),
                                                 ("pg2_fall_width_ps", "i2f", fall, fall_rest, CODE_PG2),
                                                 ("pg1_rise_width_ps", "i1r", rise, rise_rest, 0.0),
                                                 ("pg2_rise_width_ps", "i2r", rise, rise_rest, CODE_PG2)):
            level = hm.mean(time, data[current], rest - REST, rest - 20e-12)
            begin = edge + delay
            out[name] = 1e12 * hm.half_height_width(time, data[current], level, begin, begin + PULSE_SPAN)
    return out


def clamp_windows(case):
    """{PG2 start in ps: (start, stop)} over the counted edges. A stressed
    edge's PG2 lands on the next stressed edge, so its window is the 2 UI
    centred on the bit that follows that edge, where TXP is at its stressed
    level."""
    rising, falling = edges(case.bits)
    stressed = falling if case.polarity == "f" else rising
    delays = case.delays[f"2{case.polarity}"]
    windows = {}
    for index in range(case.lead, case.lead + len(case.phases)):
        start = stressed[index + 1] - UI / 2
        windows[round(delays[index] * 1e12, 3)] = (start, start + PERIOD)
    return windows


def pg2_width(data, case):
    """Width at half height of the stressed polarity's PG2 at TXP, from the
    first counted edge. The window runs from 20 ps ahead of the pulse's a
    toggle for 2 UI, where no other pulse of that generator lands."""
    rising, falling = edges(case.bits)
    stressed = falling if case.polarity == "f" else rising
    current = data[f"i2{case.polarity}"]
    begin = stressed[case.lead] + SKEW + case.delays[f"2{case.polarity}"][case.lead] - 20e-12
    rest = hm.least(data["time"], current, begin, begin + PERIOD)
    return hm.half_height_width(data["time"], current, rest, begin, begin + PERIOD)


def mean_figures(data, case, ohms):
    """TXP's mean over whole periods after the leading pairs, the mean current
    into the far end, and the steady state that this current implies through
    `ohms` at TXP, since the current would move the capacitor over
    microseconds."""
    time = data["time"]
    rising, falling = edges(case.bits)
    stressed = falling if case.polarity == "f" else rising
    begin = stressed[case.lead]
    end = begin + len(case.phases) * PERIOD
    run_mean = hm.mean(time, data["txp"], begin, end)
    farend = hm.mean(time, data["farend"], begin, end)
    return {
        "txp_mean_start_mv": 1e3 * case.cap,
        "txp_mean_run_mv": 1e3 * run_mean,
        "farend_mean_ua": 1e6 * farend,
        "txp_mean_steady_mv": 1e3 * (run_mean + ohms * farend),
    }


def clamp_figures(data, case, ohms):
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
    out["pg2_width_ps"] = 1e12 * pg2_width(data, case)
    out.update(mean_figures(data, case, ohms))
    return out


def sink_figures(data, case, at_mean):
    """Main sink at TXP's lowest point after the first counted edge, against
    `at_mean`, the same device's current with TXP held at the run's mean."""
    time = data["time"]
    first = min(start for start, _ in clamp_windows(case).values())
    when, low = hm.at_least(time, data["txp"], data["sink"], first, time[-1])
    return {
        "main_sink_low_ma": 1e3 * low,
        "main_sink_mean_ma": 1e3 * at_mean,
        "main_sink_txp_low_mv": 1e3 * hm.least(time, data["txp"], first, time[-1]),
        "main_sink_low_ps": 1e12 * when,
        "sink_share_pct": hm.share(low, at_mean),
    }


def sweep_start(polarity, steady):
    """TXP mean to start the sweep from: the steady state, moved MEAN_MARGIN
    towards the stressed side (up for the mirror, down for the tails)."""
    toward = 1 if polarity == "f" else -1
    return steady + toward * MEAN_MARGIN


def past_start(polarity, figures):
    """How far (mV) a sweep's own steady state lies past its capacitor start
    on the stressed side; zero or less is a sound start."""
    toward = 1 if polarity == "f" else -1
    return toward * (figures["txp_mean_steady_mv"] - figures["txp_mean_start_mv"])


def check_start(polarity, figures):
    """Fail a sweep whose own steady state lies past its capacitor start on
    the stressed side, since its headroom would then read high."""
    beyond = past_start(polarity, figures)
    if not beyond <= 0:
        raise BenchError(f"sweep of polarity {polarity} settles {beyond:.2f} mV past its start on the stressed side")


def settle(polarity, hsum, idle_mean, ohms, run):
    """Steady TXP mean and the chip's resistance at TXP from two settle runs,
    the first from the idle mean and the second from the first's estimate
    through `ohms`. `run` simulates a case and returns its data."""
    first = clamp_case(polarity, hsum, idle_mean, SETTLE, f"settle_{polarity}")
    found = mean_figures(run(first), first, ohms)
    second = clamp_case(polarity, hsum, 1e-3 * found["txp_mean_steady_mv"], SETTLE, f"settle2_{polarity}")
    again = mean_figures(run(second), second, ohms)
    return hm.steady_mean(*((1e-3 * figures["txp_mean_run_mv"], 1e-6 * figures["farend_mean_ua"])
                            for figures in (found, again)))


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
    for code in counted_codes(hsum):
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
    print(f"main_sink_share{suffix}_pct = {results['hsum_rise']['sink_share_pct']:.6g}")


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

        # code runs that count
        for code in counted_codes(hsum):
            case = code_case(code)
            data = run_case(header, netlist, folder, case, retries)
            results[case.name] = code_figures(data, code)
            runs[case.name] = (case.hsum, results[case.name])
            if code == 0:
                idle_mean = float(data["txp"][0])

        # clamp runs, each after its settle runs
        def run(case):
            return run_case(header, netlist, folder, case, retries)

        for polarity in ("f", "r"):
            steady, ohms = settle(polarity, hsum, idle_mean, TERMINATION * rscale, run)
            case = clamp_case(polarity, hsum, sweep_start(polarity, steady))
            data = run(case)
            figures = clamp_figures(data, case, ohms)

            # The sweep's five landings can settle further than the settle
            # runs' one, so a sweep that ends past its start runs once more
            # from its own steady state.
            if not past_start(polarity, figures) <= 0:
                restart = 1e-3 * figures["txp_mean_steady_mv"]
                case = clamp_case(polarity, hsum, sweep_start(polarity, restart))
                data = run(case)
                figures = clamp_figures(data, case, ohms)
            check_start(polarity, figures)
            if polarity == "r":
                at_mean = sink_at_mean(header, netlist, folder, 1e-3 * figures["txp_mean_run_mv"])
                figures.update(sink_figures(data, case, at_mean))
            figures["txp_mean_settle_mv"] = 1e3 * steady
            figures["txp_source_ohms"] = ohms
            results[case.name] = figures
            runs[case.name] = (case.hsum, figures)

        report(results, runs, hsum, idle_mean, retries)
    except (BenchError, measure.MeasureError, hm.HeadroomError) as failure:
        sys.exit(f"txp_headroom: {failure}")

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {children.ru_utime + children.ru_stime + clock.process_time() - started:.1f}")


if __name__ == "__main__":
    main()
