#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# model_blocks.py  Transistor block figures for the eye model
# -----------------------------------------------------------------------------

import os
import re
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402
import model_blocks_measure as mm  # noqa: E402
import pulse_timing as pt  # noqa: E402
import pulse_timing_measure as tm  # noqa: E402

# ---- main edge --------------------------------------------------------------
MAIN_WINDOW = 400e-12      # D holds each level this long
MAIN_BEFORE = 20e-12       # record ahead of D's crossing
MAIN_AFTER  = 340e-12      # record after it, clear of the next edge
MAIN_GRID   = 1e-12
LINE_OHMS   = 50           # trace seen from TXP

# ---- source impedance -------------------------------------------------------
AC_POINTS   = 40           # a decade
AC_START    = 10e6
AC_STOP     = 100e9

# ---- charge -----------------------------------------------------------------
CHARGE_FIRST   = 100e-12   # a's edge of the first pulse
CHARGE_SPACING = 150e-12
CHARGE_WIDTH   = 30e-12    # b's edge after a's
CHARGE_LEAD    = 5e-12     # window opens this far ahead of a's edge
CHARGE_REST    = 40e-12    # baseline ahead of the window
CHARGE_WINDOW  = 120e-12
CHARGE_STEP    = 4e-12     # Gear, within 0.4 fC of 2 ps steps at tt
CHARGE_EDGE    = 15e-12
CHARGE_KINDS   = ("sunk_one", "sourced_one", "sunk_zero", "sourced_zero")

# ---- PG2 steps --------------------------------------------------------------
# The deck's first falling pulse comes 2 ps early at ss_hot, so the first
# code is run twice and only the second counts.
WARM_UP      = [(0, 0, 0)]
OFFSET_CODES = [(offset, 0, 0) for offset in range(8)]
PAIR_CODES   = [(0, a, b) for a in range(4) for b in range(4) if (a, b) != (0, 0)]
FULL_CODES   = [(1, 2, 3), (3, 3, 1), (5, 1, 2), (7, 3, 3)]
EDGE_PAIR    = (0, 3)      # widest pulse, whose plateau gives the 20-80 % edge
CHECKED      = ("ss", "ff")


class BlockError(Exception):
    pass


@dataclass
class Corner:
    name: str
    process: str
    header: Path
    netlist: Path
    vdd: float
    temp: float
    rscale: float
    cscale: float


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

class HeldSlot(pt.Slot):
    """A lane slot whose TXP is held at its mission mean by a source, the
    bench's load, in place of the far end's dummy. The source's current is
    the die's Norton current at that level, with no reflection from the far
    end in it and nothing to divide out by the source impedance, as a current
    into the dummy would need at every frequency."""

    def __init__(self, tag, level, ac=False, **options):
        super().__init__(tag, **options)
        self.level, self.ac = level, ac

    def probes(self):
        return super().probes() + [f"hold_{self.tag}"]

    def vectors(self):
        return super().vectors() + [f"i(vhold_{self.tag})"]

    def lines(self):
        t = self.tag
        out = super().lines()
        dummy = f"Xfar_{t} txp_{t} 0 farend_dummy"
        if out.count(dummy) != 1:
            raise BlockError(f"slot {t} has no single far-end dummy to replace")
        out[out.index(dummy)] = f"Vhold_{t} txp_{t} 0 dc {self.level:.6g}" + (" ac 1" if self.ac else "")
        return out


class LoadSlot(HeldSlot):
    """A held slot for the AC run with the four pulse outputs on TXP. Each
    switch takes equal static inputs at CML levels in place of its delayers,
    so it steers its DAC to dump as between pulses. Fed from the edge
    detectors, a switch could sit half on, because a divider's operating
    point can balance."""

    def __init__(self, tag, level):
        super().__init__(tag, level, ac=True)

    def lines(self):
        t = self.tag
        out = super().lines()[:-1]
        height = " ".join("hi" if (pt.HEIGHT >> bit) & 1 else "lo" for bit in reversed(range(4)))
        for name in ("1r", "2r", "1f", "2f"):
            inputs = [f"s{name}ap_{t}", f"s{name}an_{t}", f"s{name}bp_{t}", f"s{name}bn_{t}"]
            out += [
                f"Rs{name}ap_{t} cmlhi {inputs[0]} 50",
                f"Rs{name}an_{t} cmllo {inputs[1]} 50",
                f"Rs{name}bp_{t} cmlhi {inputs[2]} 50",
                f"Rs{name}bn_{t} cmllo {inputs[3]} 50",
            ]
            switch = f"Xs{name}_{t} {' '.join(inputs)} {height} {{out}} vdd pd vbn vbi vdd 0 pulse_switch"
            if name.endswith("r"):
                out += [switch.format(out=f"q{name}_{t}"), f"Vp{name}_{t} txp_{t} q{name}_{t} 0"]
            else:
                out += [switch.format(out=f"m{name}_{t}"),
                        f"Xm{name}_{t} m{name}_{t} q{name}_{t} vbi vdd 0 pmos_mirror",
                        f"Vp{name}_{t} q{name}_{t} txp_{t} 0"]
        return out + [""]


def ac_deck(corner, slot, one, capture):
    """Deck of a load slot with D static in a one or a zero: the operating
    point's pulse currents, then the held source's AC current."""
    high, low = "{vdd}", "{vdd-0.32}"
    plus, minus = (high, low) if one else (low, high)
    t = slot.tag
    title = f"Source impedance at TXP, D static in a {'one' if one else 'zero'}"
    lines = pt.preamble(title, corner.header, corner.netlist) + [
        "* static data and switch inputs at CML levels",
        f"Vsp sp 0 {plus}",
        f"Vsn sn 0 {minus}",
        f"Vcmlhi cmlhi 0 {high}",
        f"Vcmllo cmllo 0 {low}",
        "",
        *slot.lines(),
        ".option rshunt=1e9 klu",
        ".control",
        "op",
        "print " + " ".join(f"i(vp{name}_{t})" for name in ("1r", "1f", "2r", "2f")),
        f"ac dec {AC_POINTS} {AC_START:.6g} {AC_STOP:.6g}",
        "set wr_singlescale",
        f"wrdata {capture} i(vhold_{t})",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def charge_deck(corner, one, zero, capture):
    """Every height of the sunk and sourced pulse at once, each height with
    a bias block of its own. Each output is held at TXP's one level and then
    at its zero level, so its current is a Norton current, and the four
    pulses of a height follow one another."""
    high, low = "{vdd}", "{vdd-0.32}"
    lines = [
        "Pulse charge at every height, outputs held at TXP's one and zero",
        f".include {corner.header}",
        f".include {corner.netlist}",
        "",
        "* supplies, idle control and code levels",
        "Vdd vdd 0 {vdd}",
        "Vlo lo 0 0",
        "Vhi hi 0 {vdd}",
        "Rpd lo pd 1k",
    ]

    # TXP moves from its one to its zero after the second pulse's window
    move = CHARGE_FIRST + CHARGE_SPACING - CHARGE_LEAD + CHARGE_WINDOW + CHARGE_EDGE
    level = [(0.0, one), (move, one), (move + CHARGE_EDGE, zero)]
    lines += ["Vtxp txp 0 pwl(" + " ".join(f"{time * 1e12:.3f}p {value:.6g}" for time, value in level) + ")", ""]

    lines.append("* switch inputs, a then b 30 ps later, 15 ps edges")
    for kind in ("sunk", "sourced"):
        first = CHARGE_KINDS.index(f"{kind}_one")
        for name, delay in (("a", 0.0), ("b", CHARGE_WIDTH)):
            for polarity, levels in (("p", (low, high)), ("n", (high, low))):
                points = [(0.0, levels[0])]
                for index in (first, first + 2):
                    edge = CHARGE_FIRST + CHARGE_SPACING * index + delay
                    before, after = levels if index == first else levels[::-1]
                    points += [(edge - CHARGE_EDGE / 2, before), (edge + CHARGE_EDGE / 2, after)]
                wave = " ".join(f"{time * 1e12:.3f}p {value}" for time, value in points)
                lines.append(f"V{kind}{name}{polarity} {kind}{name}{polarity} 0 pwl({wave})")
    lines.append("")

    vectors = []
    for height in range(mm.HEIGHTS):
        h = f"{height:02d}"
        lines += [
            f"* height {height}",
            f"Iref_{h} vdd iref_{h} 50u",
            f"Xbias_{h} iref_{h} vbn_{h} vbi_{h} vdd 0 bias",
        ]
        bits = []
        for bit in reversed(range(4)):
            lines.append(f"Rh{bit}_{h} {'hi' if (height >> bit) & 1 else 'lo'} h{bit}_{h} 1k")
            bits.append(f"h{bit}_{h}")
        for kind in ("sunk", "sourced"):
            k = f"{kind}_{h}"
            inputs = [f"{kind}{name}{polarity}_{h}" for name in "ab" for polarity in "pn"]
            lines += [f"R{net} {net[:-3]} {net} 50" for net in inputs]
            switch = f"Xs{k} {' '.join(inputs)} {' '.join(bits)} {{out}} vdd pd vbn_{h} vbi_{h} vdd 0 pulse_switch"
            if kind == "sunk":
                lines += [switch.format(out=f"q{k}"), f"Vq{k} txp q{k} 0"]
            else:
                lines += [switch.format(out=f"m{k}"), f"Xm{k} m{k} q{k} vbi_{h} vdd 0 pmos_mirror",
                          f"Vq{k} q{k} txp 0"]
            vectors.append(f"i(vq{k})")
        lines.append("")

    stop = CHARGE_FIRST + CHARGE_SPACING * (len(CHARGE_KINDS) - 1) + CHARGE_WINDOW
    lines += [
        ".option rshunt=1e9 klu",
        ".options method=gear",
        f".tran {CHARGE_STEP:.3g} {stop:.5g} 0 {CHARGE_STEP:.3g}",
        ".control",
        "run",
        "set wr_singlescale",
        f"wrdata {capture} " + " ".join(vectors),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", stop


def charge_names():
    return [f"{kind}_{height:02d}" for height in range(mm.HEIGHTS) for kind in ("sunk", "sourced")]


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def run_deck(folder, name, text, probes):
    capture = folder / f"{name}.txt"
    pt.simulate(folder, name, text.replace("{capture}", str(capture)))
    return tm.read_columns(capture, probes)


def main_edge(corner, folder, level):
    """Norton records of a rising and a falling D edge, their delays from D
    and the zero and one levels."""
    slot = HeldSlot("main", level)
    edges = pt.edge_times(2, MAIN_WINDOW)
    stop = edges[-1] + pt.LAG + MAIN_WINDOW
    text = pt.deck("Main edge, TXP held at its mission mean", corner.header, corner.netlist, corner.vdd,
                   [slot], edges, stop, "{capture}")
    data = run_deck(folder, "main", text, slot.probes())
    time, held = data["time"], data["hold_main"]
    crossings = pt.d_crossings(data, "main", edges)

    records, delays, ends = {}, {}, {}
    for crossing, edge, rising in zip(crossings, ("rise", "fall"), (True, False)):
        offsets, sink = mm.norton_edge(time, held, crossing, MAIN_BEFORE, MAIN_AFTER, MAIN_GRID, rising)
        records[edge] = mm.record(offsets, sink)
        delays["r" if rising else "f"] = tm.step_edge(time, -held, crossing, MAIN_BEFORE, MAIN_AFTER,
                                                      pt.MAIN_SETTLE) - crossing
        ends[edge] = (sink[0], sink[-1])
    zero = (ends["rise"][0] + ends["fall"][1]) / 2
    one = (ends["rise"][1] + ends["fall"][0]) / 2
    return records, delays, (zero, one), data["time"].size


def source_impedance(corner, folder, level):
    """Die impedance at TXP, every device on it, the two data states'
    admittances averaged."""
    states, statics = [], []
    for state, one in (("one", True), ("zero", False)):
        slot = LoadSlot("ac", level)
        capture = folder / f"ac_{state}.txt"
        pt.simulate(folder, f"ac_{state}", ac_deck(corner, slot, one, capture))
        log = (folder / f"ac_{state}.log").read_text(errors="replace")
        for name in ("1r", "1f", "2r", "2f"):
            match = re.search(rf"^i\(vp{name}_ac\)\s*=\s*(\S+)", log, re.MULTILINE)
            if not match:
                raise BlockError(f"ac_{state}: no static current of pg{name}")
            statics.append(abs(float(match.group(1))))
        frequency, currents = mm.read_ac(capture, 1)
        states += currents
    if max(statics) > tm.MIN_PULSE:
        raise BlockError(f"a pulse output carries {max(statics) * 1e6:.3g} uA with the data static")
    impedance = mm.source_impedance(frequency, states)
    return frequency, impedance, max(statics)


def pulse_charges(corner, folder, one, zero):
    """{kind: [charge of height 0..15]}, C, and the mean 50 % width of the
    four height-15 pulses."""
    text, _ = charge_deck(corner, one, zero, "{capture}")
    names = charge_names()
    data = run_deck(folder, "charge", text, names)
    time = data["time"]
    charges = {kind: [] for kind in CHARGE_KINDS}
    widths = []
    for index, kind in enumerate(CHARGE_KINDS):
        start = CHARGE_FIRST + CHARGE_SPACING * index - CHARGE_LEAD
        output = kind.split("_")[0]
        for height in range(mm.HEIGHTS):
            current = data[f"{output}_{height:02d}"]
            charges[kind].append(mm.pulse_charge(time, current, start, CHARGE_REST, CHARGE_WINDOW))
        _, width, _ = tm.pulse(time, data[f"{output}_15"], start, CHARGE_REST, CHARGE_WINDOW)
        widths.append(width)
    return charges, float(np.mean(widths)), time.size


def pulse_edge(data, slot, steps, crossings, index, sign):
    step = steps[index]
    crossing = crossings[2 * index + (0 if sign == "r" else 1)]
    rest = min(pt.REST, crossing - step.change[sign])
    current = data[f"p{slot.stepped}{sign}_{slot.tag}"]
    return mm.pulse_edge(data["time"], current, crossing, rest, step.end[sign] - crossing)


def timing(found, index, name):
    delay, width, _ = found[index][name]
    if delay is None:
        raise BlockError(f"{name} has no pulse at step {index}")
    return delay, width


def pg1_figures(corner, folder, level, main):
    """Start and width of PG1r and PG1f at every tap pair, their edges, and
    the larger start or width difference of pair a0b0 between its first step
    and its repeat."""
    steps = pt.plan(pt.PG1_STEPS, pt.pg1_end, pt.pg1_fall, pt.PG1_SETTLE)
    slot = HeldSlot("pg1", level, pg1=(0, 0), stepped="1")
    codes = pt.code_sources(slot, steps)
    text = pt.deck("PG1 tap pairs, codes stepped", corner.header, corner.netlist, corner.vdd, [slot],
                   pt.plan_edges(steps), steps[-1].end["f"] + pt.GAP, "{capture}", codes)
    data = run_deck(folder, "pg1", text, slot.probes())
    found, crossings = pt.stepped_pulses(data, slot, steps)
    pt.check_clear(found, crossings, main, "1")

    figures, edges = {}, {}
    for sign in "rf":
        name = f"pg1{sign}"
        start, width = [None] * mm.PAIRS, [None] * mm.PAIRS
        for index, (a, b) in enumerate(pt.PG1_STEPS):
            if index == pt.REPEAT:
                continue
            start[4 * a + b], width[4 * a + b] = timing(found, index, name)
        figures[name] = {"start_ps": start, "width_ps": width}
        edges[name] = pulse_edge(data, slot, steps, crossings, pt.PG1_STEPS.index(EDGE_PAIR), sign)
    repeat = max(tm.pulse_difference(found[0][name][:2], found[pt.REPEAT][name][:2]) for name in ("pg1r", "pg1f"))
    return figures, edges, repeat, data["time"].size


def pg2_figures(corner, folder, level, main, full):
    """Offset starts, tap A steps and widths of PG2r and PG2f, their edges,
    and the full codes against their separable sums."""
    codes = WARM_UP + OFFSET_CODES + PAIR_CODES + (FULL_CODES if full else [])
    steps = pt.plan(codes, pt.pg2_end, pt.pg2_fall, pt.PG2_SETTLE)

    # TXP is held here too. Into the dummy, a PG2r pulse that lands after D
    # has fallen again came out up to 1.9 ps wider at ff_hot than one landing
    # in a one, an effect of the landing level that the model takes from the
    # charges instead.
    slot = HeldSlot("pg2", level, pg2=(0, 0, 0), stepped="2")
    sources = pt.code_sources(slot, steps)
    text = pt.deck("PG2 offsets and tap pairs, codes stepped", corner.header, corner.netlist, corner.vdd,
                   [slot], pt.plan_edges(steps), steps[-1].end["f"] + pt.GAP, "{capture}", sources)
    data = run_deck(folder, "pg2", text, slot.probes())
    found, crossings = pt.stepped_pulses(data, slot, steps)
    pt.check_clear(found, crossings, main, "2")

    figures, edges, checks = {}, {}, []
    for sign in "rf":
        name = f"pg2{sign}"
        measured = {code: timing(found, index, name) for index, code in enumerate(codes)
                    if index >= len(WARM_UP)}
        base = measured[(0, 0, 0)][0]
        figures[name] = {
            "offset_start_ps": [measured[(offset, 0, 0)][0] for offset in range(8)],
            "tap_a_ps": [measured[(0, a, 0)][0] - base for a in range(4)],
            "width_ps": [measured[(0, a, b)][1] for a in range(4) for b in range(4)],
        }
        edges[name] = pulse_edge(data, slot, steps, crossings, codes.index((0, *EDGE_PAIR)), sign)
        if full:
            for offset, a, b in FULL_CODES:
                start, width = measured[(offset, a, b)]
                checks.append((name, offset, a, b, start, width))
    return figures, edges, checks, data["time"].size


# -----------------------------------------------------------------------------
# Block run
# -----------------------------------------------------------------------------

def zero_codes():
    return {name: {"tap_a": 0, "tap_b": 0, "height": 0} | ({"offset": 0} if name.startswith("pg2") else {})
            for name in lane.GENERATORS}


def ps(value):
    return round(value * 1e12, 6)


def run(corner, folder, codes=None):
    """Run every deck at the corner in `folder`, write blocks.json there and
    return (blocks, figures). TXP is held at the lane's mission mean for
    `codes`, or for no pulses."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    level = lane.txp_mean(codes or zero_codes(), corner.vdd, corner.rscale)
    full = corner.process in CHECKED

    try:
        records, main, (sink_zero, sink_one), main_points = main_edge(corner, folder, level)
        frequency, impedance, static = source_impedance(corner, folder, level)
        txp_one, txp_zero = mm.txp_levels(level, sink_zero, sink_one, float(impedance[0].real), LINE_OHMS)
        charges, charge_width, charge_points = pulse_charges(corner, folder, txp_one, txp_zero)
        pg1, pg1_edges, repeat, pg1_points = pg1_figures(corner, folder, level, main)
        pg2, pg2_edges, raw_checks, pg2_points = pg2_figures(corner, folder, level, main, full)
    except (pt.BenchError, tm.TimingError, mm.BlockFigureError) as failure:
        raise BlockError(str(failure)) from None

    pulses = {name: {field: [ps(value) for value in values] for field, values in table.items()}
              for name, table in (pg1 | pg2).items()}
    checks = []
    for name, offset, a, b, start, width in raw_checks:
        sum_start, sum_width = mm.separable_sum(pulses[name], offset, a, b)
        checks.append({"pulse": name, "offset": offset, "tap_a": a, "tap_b": b,
                       "start_ps": ps(start), "sum_start_ps": round(sum_start, 6),
                       "width_ps": ps(width), "sum_width_ps": round(sum_width, 6)})

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    blocks = {
        "format": mm.FORMAT,
        "note": f"generated by benches/model_blocks.py from transistor schematic runs at {corner.name}",
        "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp,
        "rscale": corner.rscale, "cscale": corner.cscale,
        "txp_mean_v": round(level, 6),
        "main": records,
        "source_impedance": {"f_hz": [float(f"{value:.6g}") for value in frequency],
                             "re_ohm": [round(float(value), 6) for value in impedance.real],
                             "im_ohm": [round(float(value), 6) for value in impedance.imag]},
        "pulse_edge_ps": {name: ps(value) for name, value in (pg1_edges | pg2_edges).items()},
        **{name: pulses[name] for name in mm.PULSES},
        "charge_fc": {kind: [round(value * 1e15, 6) for value in charges[kind]] for kind in mm.CHARGES},
        "charge_width_ps": ps(charge_width),
        "full_code_check": checks,
        "cpu_s": round(cpu, 3),
    }
    try:
        mm.write_blocks(folder / "blocks.json", blocks)
    except mm.BlockFigureError as failure:
        raise BlockError(f"block figures: {failure}") from None

    figures = {
        "txp_mean_v": level,
        "txp_one_v": txp_one,
        "txp_zero_v": txp_zero,
        "main_rise_delay_ps": main["r"] * 1e12,
        "main_fall_delay_ps": main["f"] * 1e12,
        "main_step_ma": (sink_one - sink_zero) * 1e3,
        "source_resistance_ohm": float(impedance[0].real),
        "pulse_static_ua": static * 1e6,
        "charge_width_ps": charge_width * 1e12,
        **{f"pulse_edge_{name}_ps": value for name, value in blocks["pulse_edge_ps"].items()},
        "pg1_repeat_ps": repeat * 1e12,
    }
    if full:
        figures["sum_error_ps"] = mm.sum_error(checks)
    figures["block_time_points"] = main_points + charge_points + pg1_points + pg2_points
    figures["block_cpu_s"] = cpu
    return blocks, figures


def corner_from_environment():
    try:
        return Corner(
            name=os.environ["SIGNOFF_CORNER"],
            process=os.environ["SIGNOFF_PROCESS"],
            header=Path(os.environ["SIGNOFF_HEADER"]),
            netlist=Path(os.environ["SIGNOFF_NETLIST"]),
            vdd=float(os.environ["SIGNOFF_VDD"]),
            temp=float(os.environ["SIGNOFF_TEMP"]),
            rscale=float(os.environ["SIGNOFF_RSCALE"]),
            cscale=float(os.environ["SIGNOFF_CSCALE"]),
        )
    except KeyError as missing:
        raise BlockError(f"runs under signoff, which sets {missing}") from None
    except ValueError as garbled:
        raise BlockError(f"a corner setting is not a number: {garbled}") from None


def main():
    try:
        corner = corner_from_environment()
        folder = Path(os.environ.get("SIGNOFF_DIR", ""))
        if not folder.is_dir():
            raise BlockError("SIGNOFF_DIR is not a folder")
        _, figures = run(corner, folder)
    except BlockError as failure:
        sys.exit(f"model_blocks: {failure}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
