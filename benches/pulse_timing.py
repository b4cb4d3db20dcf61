#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# pulse_timing.py  Main edge and emphasis pulse timing at TXP
# -----------------------------------------------------------------------------

import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import pulse_timing_measure as tm  # noqa: E402

EDGE        = 15e-12
STEP        = 2e-12
REST        = 60e-12         # quiet window ahead of an edge
HEIGHT      = 8              # DAC code of every pulse, 1.2 mA
TOLERANCE   = 1e-12          # pulses closer than this in start and width are alike
LEAST_SHARE = 0.25           # a pulse under this share of the largest is absent
MAIN_SETTLE = 50e-12         # end of the main edge window that sets its final level

# The main edge and the far-end check run one slot a deck, with data edges one
# window apart.
FIRST       = 80e-12
PG1_WINDOW  = 180e-12
LAG         = 20e-12         # D's crossing after its source edge, at most

# Stepped decks. D falls a PG1 window after it rose, or a PG2 window that
# grows with offset and A tap, as in a deck of one code, because a falling
# pulse that follows the rising one closely comes up to 2.4 ps late and 1 ps
# narrow. Only where even the soonest rising PG2 pulse lands after the
# falling main edge does D fall one UI after it rose.
UI          = 62.5e-12
PG2_BASE    = 150e-12
PG2_STEP    = 35e-12
CODE_OHMS   = 1000
CODE_EDGE   = 10e-12
MAIN_CLEAR  = 15e-12         # least distance from a pulse to another edge's main edge
GAP         = 5e-12

# A delayer's tail gates take 200 ps to settle on a new tap, and the PG2
# offset's 230 ps. Each generator takes its next code as its own pulse ends,
# while the other one fires.
PG1_SETTLE  = 200e-12
PG2_SETTLE  = 230e-12
QUIET       = 30e-12         # from the latest end of a falling pulse to the next rising edge

# Latest pulse end after D, 10 ps or more past ss_hot, and soonest PG2 start
# after the main edge, 3 ps or more ahead of ff_cold
PG1_END     = 82e-12
PG1_TAP     = 14e-12
PG2_END     = 115e-12
PG2_OFFSET  = 34.5e-12
PG2_TAP     = 14e-12
PG2_SOONEST = 20e-12
PG2_SOONEST_OFFSET = 17e-12
PG2_SOONEST_TAP    = 5e-12

# Pair a0b0 comes again at step 15, where both dividers hold the other state
PG1_PAIRS = [(a, b) for a in range(4) for b in range(4)]
PG1_STEPS = [(0, 0)] + PG1_PAIRS[1:15] + [(0, 0)] + PG1_PAIRS[15:]
REPEAT    = 15
PG2_CODES = [(offset, 0, 0) for offset in range(8)] + [(7, 3, 0)]


class BenchError(Exception):
    pass


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

class Slot:
    """One copy of the lane from D to TXP: D stage, main path, edge detectors,
    the pulse generators and a TXP load. The far end's trace reflects every
    edge back onto later pulses, so the pulse decks end TXP in the far end's
    matched dummy (pad and 50 ohm), and the far-end deck checks that choice.

    A generator's code is a fixed (A, B) or (offset, A, B), or, in a stepped
    slot, comes from the step sources through 1 kohm, as the register block
    drives it in the lane."""

    def __init__(self, tag, pg1=None, pg2=None, height=HEIGHT, farend=False, stepped=None):
        self.tag, self.pg1, self.pg2 = tag, pg1, pg2
        self.height, self.farend, self.stepped = height, farend, stepped

    def probes(self):
        names = [f"dp_{self.tag}", f"dn_{self.tag}", f"main_{self.tag}"]
        for generator, code in (("1", self.pg1), ("2", self.pg2)):
            if code is not None:
                names += [f"p{generator}r_{self.tag}", f"p{generator}f_{self.tag}"]
        return names

    def vectors(self):
        vectors = [f"v(dp_{self.tag})", f"v(dn_{self.tag})", f"i(vmain_{self.tag})"]
        for generator, code in (("1", self.pg1), ("2", self.pg2)):
            if code is not None:
                vectors += [f"i(vp{generator}r_{self.tag})", f"i(vp{generator}f_{self.tag})"]
        return vectors

    def initial(self, vdd):
        high, low = f"{vdd:.4g}", f"{vdd - 0.32:.4g}"
        t = self.tag
        return f".ic v(rep_{t})={high} v(ren_{t})={low} v(fep_{t})={high} v(fen_{t})={low}"

    def code_bits(self, generator, field, value, count, edge=None):
        """Nets of one code field, MSB first: hi and lo for a fixed code, the
        step nets for a stepped generator."""
        if generator is not None and generator == self.stepped:
            return [f"k{generator}{edge}{field}{bit}_{self.tag}" for bit in reversed(range(count))]
        return ["hi" if (value >> bit) & 1 else "lo" for bit in reversed(range(count))]

    def lines(self):
        t = self.tag
        out = [
            f"* slot {t}",
            f"Rsp_{t} sp ip_{t} 50",
            f"Rsn_{t} sn in_{t} 50",
            f"Rdp_{t} vdd dn_{t} {{640*rscale}}",
            f"Rdn_{t} vdd dp_{t} {{640*rscale}}",
            f"Nda_{t} dn_{t} ip_{t} dt_{t} 0 nmos_slvt l=20n nfin=60",
            f"Ndb_{t} dp_{t} in_{t} dt_{t} 0 nmos_slvt l=20n nfin=60",
            f"Ndt_{t} dt_{t} vbn 0 0 nmos_lvt l=20n nfin=40",
            f"Xrep_{t} dp_{t} dn_{t} rp_{t} rn_{t} pd vbn vdd 0 main_replica",
            f"Xpre_{t} rp_{t} rn_{t} xp_{t} xn_{t} pd vbn vdd 0 predriver",
            f"Xdrv_{t} xp_{t} xn_{t} txd_{t} txn_{t} vbi vdd 0 main_driver",
            f"Vmain_{t} txd_{t} txp_{t} 0",
            f"Xbld_{t} txp_{t} vbi vdd 0 bleed",
            f"Xred_{t} dp_{t} dn_{t} rep_{t} ren_{t} pd vbn vdd 0 edge_detector",
            f"Xfed_{t} dn_{t} dp_{t} fep_{t} fen_{t} pd vbn vdd 0 edge_detector",
        ]
        for edge in "rf":
            source = f"{edge}e"
            if self.pg1 is not None:
                a, b = self.pg1
                out += self.generator(t, edge, "1", f"{source}p_{t}", f"{source}n_{t}", a, b)
            else:
                out += self.input_copy(t, f"a1{edge}", f"{source}p_{t}", f"{source}n_{t}", 60, 40, 640)
            if self.pg2 is not None:
                offset, a, b = self.pg2
                bits = " ".join(self.code_bits("2", "o", offset, 3, edge))
                out.append(f"Xo2{edge}_{t} {source}p_{t} {source}n_{t} o2{edge}p_{t} o2{edge}n_{t} {bits} pd vbn vdd 0 pg_offset")
                out += self.generator(t, edge, "2", f"o2{edge}p_{t}", f"o2{edge}n_{t}", a, b)
            else:
                out += self.input_copy(t, f"o2{edge}", f"{source}p_{t}", f"{source}n_{t}", 15, 10, 2560)
        if self.farend:
            out += [f"Xfar_{t} txp_{t} pmw_{t} rxp_{t} rxn_{t} 0 farend", f"Xdum_{t} txn_{t} 0 farend_dummy"]
        else:
            out += [f"Xfar_{t} txp_{t} 0 farend_dummy", f"Xdum_{t} txn_{t} 0 farend_dummy"]
        return out + [""]

    @staticmethod
    def input_copy(t, name, plus, minus, pair, tail, ohms):
        """A pair and tail of the given fins and loads, standing in for a
        block's input stage."""
        return [
            f"Rc{name}p_{t} vdd c{name}n_{t} {{{ohms}*rscale}}",
            f"Rc{name}n_{t} vdd c{name}p_{t} {{{ohms}*rscale}}",
            f"Nc{name}a_{t} c{name}n_{t} {plus} c{name}s_{t} 0 nmos_slvt l=20n nfin={pair}",
            f"Nc{name}b_{t} c{name}p_{t} {minus} c{name}s_{t} 0 nmos_slvt l=20n nfin={pair}",
            f"Nc{name}t_{t} c{name}s_{t} vbn 0 0 nmos_lvt l=20n nfin={tail}",
        ]

    def generator(self, t, edge, number, plus, minus, a, b):
        height = " ".join(self.code_bits(None, "h", self.height, 4))
        tap_a = " ".join(self.code_bits(number, "a", a, 2, edge))
        tap_b = " ".join(self.code_bits(number, "b", b, 2, edge))
        name = f"{number}{edge}"
        out = [
            f"Xa{name}_{t} {plus} {minus} a{name}p_{t} a{name}n_{t} {tap_a} pd vbn vdd 0 delayer",
            f"Xb{name}_{t} a{name}p_{t} a{name}n_{t} b{name}p_{t} b{name}n_{t} {tap_b} pd vbn vdd 0 delayer",
        ]
        switch = (f"Xs{name}_{t} a{name}p_{t} a{name}n_{t} b{name}p_{t} b{name}n_{t} {height} "
                  f"{{out}} vdd pd vbn vbi vdd 0 pulse_switch")
        if edge == "r":
            out += [switch.format(out=f"q{name}_{t}"), f"Vp{name}_{t} txp_{t} q{name}_{t} 0"]
        else:
            out += [switch.format(out=f"m{name}_{t}"),
                    f"Xm{name}_{t} m{name}_{t} q{name}_{t} vbi vdd 0 pmos_mirror",
                    f"Vp{name}_{t} q{name}_{t} txp_{t} 0"]
        return out


def code_sources(slot, plan):
    """Step sources of a stepped slot's code bits, each through 1 kohm. The
    rising and falling generators each take a step's code as their pulse of
    the step before ends, over CODE_EDGE."""
    fields = {"1": (("a", 0, 2), ("b", 1, 2)), "2": (("o", 0, 3), ("a", 1, 2), ("b", 2, 2))}[slot.stepped]
    lines = []
    for edge in "rf":
        for field, place, count in fields:
            for bit in reversed(range(count)):
                net = f"k{slot.stepped}{edge}{field}{bit}_{slot.tag}"
                levels = [(step.code[place] >> bit) & 1 for step in plan]
                points = [(0.0, levels[0])]
                for step, before, after in zip(plan[1:], levels, levels[1:]):
                    if after != before:
                        change = step.change[edge]
                        points += [(change, before), (change + CODE_EDGE, after)]
                wave = " ".join(f"{time * 1e12:.3f}p {'{vdd}' if level else '0'}" for time, level in points)
                lines += [f"V{net} {net}_src 0 pwl({wave})", f"R{net} {net}_src {net} {CODE_OHMS}"]
    return lines


def cml_pwl(edges, inverted):
    high, low = "{vdd}", "{vdd-0.32}"
    level = inverted
    points = [(0.0, high if level else low)]
    for time in edges:
        points.append((time - EDGE / 2, high if level else low))
        level = not level
        points.append((time + EDGE / 2, high if level else low))
    return "pwl(" + " ".join(f"{time * 1e12:.3f}p {value}" for time, value in points) + ")"


def preamble(title, header, netlist):
    """Title, includes, supplies, bias, idle control and code levels of a
    slot deck."""
    return [
        title,
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/farend/farend.sp",
        "",
        "* supplies, bias, idle control and code levels",
        "Vdd vdd 0 {vdd}",
        "Vlo lo 0 0",
        "Vhi hi 0 {vdd}",
        "Rpd lo pd 1k",
        "Iref vdd iref 50u",
        "Xbias iref vbn vbi vdd 0 bias",
        "",
    ]


def deck(title, header, netlist, vdd, slots, edges, stop, capture, codes=()):
    lines = preamble(title, header, netlist) + [
        "* data at CML levels, 50 ohm into each slot's D stage, 15 ps edges",
        f"Vsp sp 0 {cml_pwl(edges, False)}",
        f"Vsn sn 0 {cml_pwl(edges, True)}",
        "",
    ]
    if codes:
        lines += ["* stepped codes", *codes, ""]
    for slot in slots:
        lines += slot.lines()
    vectors = [vector for slot in slots for vector in slot.vectors()]
    lines += [
        "* The operating point can leave a divider balanced, and a balanced RED",
        "* sends A and B through their first swing together, with no pulse between",
        "* them. Its outputs are set, and FED's follow its master after the start.",
        *[slot.initial(vdd) for slot in slots],
        "",
        "* Leakage-set nodes in the selectors and decoders stop the operating",
        "* point without a shunt on every node. 1 Gohm at 0.7 V is 0.7 nA.",
        "* KLU finds it in a third of SPARSE's iterations.",
        ".option rshunt=1e9 klu",
        "",
        "* Trapezoidal at 2 ps, against Gear at 1 ps, moves delays and widths",
        "* by 0.1 ps or less at ss_hot and ff_cold, at 57 % of the iterations.",
        "* On the far end it gives Gear's main edge within 0.05 ps, and the",
        "* bond wire does not ring at this step.",
        ".options method=trap",
        f".tran {STEP:.3g} {stop:.5g} 0 {STEP:.3g}",
        ".control",
        "run",
        "set wr_singlescale",
        f"wrdata {capture} " + " ".join(vectors),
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
        raise BenchError(f"ngspice failed in {name} (exit {done.returncode}): {fatal[:2]}; see {log}")


# -----------------------------------------------------------------------------
# Step plans
# -----------------------------------------------------------------------------

class Step:
    """One code of a stepped deck. D rises at `rise` and falls at `fall`.
    change and end map "r" and "f" to the times at which that generator
    takes the step's code and at which its pulse must be over."""

    def __init__(self, code, change, rise, fall, end):
        self.code, self.change, self.rise, self.fall, self.end = code, change, rise, fall, end


def pg1_end(code):
    a, b = code
    return PG1_END + PG1_TAP * (a + b)


def pg1_fall(code):
    return PG1_WINDOW


def pg2_end(code):
    offset, a, b = code
    return PG2_END + PG2_OFFSET * offset + PG2_TAP * (a + b)


def pg2_fall(code):
    offset, a, _ = code
    soonest = PG2_SOONEST + PG2_SOONEST_OFFSET * offset + PG2_SOONEST_TAP * a
    if UI + MAIN_CLEAR + GAP <= soonest:
        return UI
    return PG2_BASE + PG2_STEP * (offset + a)


def plan(codes, latest, fall, settle):
    """Steps for the codes in order. Each generator takes the next code as
    its own pulse ends. D rises QUIET after the falling pulse's latest end,
    and no sooner than `settle` after either code change, and falls `fall`
    after that."""
    steps, change, over = [], {"r": -settle, "f": -settle}, 0.0
    for code in codes:
        rise = max(FIRST, over + QUIET, change["r"] + settle, change["f"] + settle - fall(code))
        down = rise + fall(code)
        end = {"r": rise + latest(code), "f": down + latest(code)}
        steps.append(Step(code, change, rise, down, end))
        change, over = end, end["f"]
    return steps


def plan_edges(steps):
    return tuple(time for step in steps for time in (step.rise, step.fall))


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def d_crossings(data, tag, edges):
    """D's zero crossings in a slot, rising and falling in turn."""
    plus, minus = data[f"dp_{tag}"], data[f"dn_{tag}"]
    return [tm.differential_edge(data["time"], plus, minus, edge - 20e-12, edge + 60e-12, rising=index % 2 == 0)
            for index, edge in enumerate(edges)]


def main_delays(data, tag, edges, window):
    crossings = d_crossings(data, tag, edges)
    return [tm.step_edge(data["time"], data[f"main_{tag}"], crossing, REST, window, MAIN_SETTLE) - crossing
            for crossing in crossings]


def main_edges(data, tag, edges, window):
    """Main edge delays from D to TXP, {"r": rise, "f": fall}, and their
    figures. The first edge of a slot is a rising edge of D."""
    rise, fall = main_delays(data, tag, edges, window)
    figures = {
        "main_rise_delay_ps": rise * 1e12,
        "main_fall_delay_ps": fall * 1e12,
        "main_delay_ps":      (rise + fall) / 2 * 1e12,
    }
    return {"r": rise, "f": fall}, figures


def pulse_figures(generator, tag, found, main):
    """Figures of one slot's pulses from slot_pulses, with each start taken
    from the main edge of the same sign at TXP. Also returns
    {edge: (delay, width, peak)} of the pulses that are present."""
    figures, present = {}, {}
    for edge in "rf":
        delay, width, peak = found[f"pg{generator}{edge}"]
        figures[f"pg{generator}{edge}_peak_ma_{tag}"] = peak * 1e3
        if delay is None:
            continue
        figures[f"pg{generator}{edge}_delay_ps_{tag}"] = delay * 1e12
        figures[f"pg{generator}{edge}_start_ps_{tag}"] = (delay - main[edge]) * 1e12
        figures[f"pg{generator}{edge}_width_ps_{tag}"] = width * 1e12
        present[edge] = (delay, width, peak)
    return figures, present


def pg2_reach(figures):
    """Earlier of the rising and falling PG2 starts at offset 7 and tap A 3,
    from the main edge at TXP. A missing start fails."""
    return tm.earliest({edge: figures.get(f"pg2{edge}_start_ps_o7a3b0") for edge in "rf"})


def edge_pulse(time, current, crossing, window, rest=REST):
    """(delay from D, width, peak) of the first pulse after a crossing, with
    delay and width None for a pulse under MIN_PULSE."""
    base = tm.mean_over(time, current, crossing - rest, crossing)
    inside = (time >= crossing) & (time <= crossing + window)
    peak = float(current[inside].max() - base)
    if peak < tm.MIN_PULSE:
        return None, None, peak
    start, width, peak = tm.pulse(time, current, crossing, rest, window)
    return start - crossing, width, peak


def slot_pulses(data, slot, edges, window):
    """[{name: (delay from D, width, peak)}] for each data edge, with delay
    and width None for a pulse under MIN_PULSE. Rising edges of D carry the
    sinking pulses and falling edges the sourced ones."""
    crossings = d_crossings(data, slot.tag, edges)
    out = []
    for index, crossing in enumerate(crossings):
        edge = "r" if index % 2 == 0 else "f"
        found = {}
        for generator, code in (("1", slot.pg1), ("2", slot.pg2)):
            if code is not None:
                current = data[f"p{generator}{edge}_{slot.tag}"]
                found[f"pg{generator}{edge}"] = edge_pulse(data["time"], current, crossing, window)
        out.append(found)
    return out


def stepped_pulses(data, slot, steps):
    """[{name: (delay from D, width, peak)}] for each step of a stepped slot,
    each pulse looked for from its D crossing to the step's end, and the D
    crossings in time order."""
    crossings = d_crossings(data, slot.tag, plan_edges(steps))
    generator = slot.stepped
    out = []
    for index, step in enumerate(steps):
        found = {}
        for sign, crossing in zip("rf", crossings[2 * index:2 * index + 2]):
            current = data[f"p{generator}{sign}_{slot.tag}"]
            rest = min(REST, crossing - step.change[sign])
            found[f"pg{generator}{sign}"] = edge_pulse(data["time"], current, crossing, step.end[sign] - crossing, rest)
        out.append(found)
    return out, crossings


def check_clear(found, crossings, main, generator):
    """Fail when a pulse of a stepped slot meets another edge's main edge or
    another pulse, as it never does in a slot of its own."""
    pulses, instants = [], []
    for index, crossing in enumerate(crossings):
        sign = "r" if index % 2 == 0 else "f"
        delay, width, _ = found[index // 2][f"pg{generator}{sign}"]
        instants.append((index, crossing + main[sign]))
        if delay is not None:
            pulses.append((index, crossing + delay, crossing + delay + width))
    tm.check_clear(pulses, instants, MAIN_CLEAR, GAP)


def run_slot(folder, header, netlist, vdd, slot, edges, stop, steps=()):
    """Simulate one slot on its own. Slots share nothing, and the operating
    point of several in one deck costs far more than that of each alone."""
    capture = folder / f"{slot.tag}.txt"
    codes = code_sources(slot, steps) if steps else ()
    text = deck(f"Pulse timing, slot {slot.tag}", header, netlist, vdd, [slot], edges, stop, capture, codes)
    simulate(folder, slot.tag, text)
    return tm.read_columns(capture, slot.probes())


def edge_times(count, window):
    return tuple(FIRST + index * window for index in range(count))


def slot_stop(edges, window):
    return edges[-1] + LAG + window


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        sys.exit(f"pulse_timing.py runs under signoff, which sets {missing}")

    figures = {}
    points = 0
    try:
        # main edge alone, at height 0, on the far end
        edges = edge_times(2, PG1_WINDOW)
        slot = Slot("main", pg1=(0, 0), height=0, farend=True)
        data = run_slot(folder, header, netlist, vdd, slot, edges, slot_stop(edges, PG1_WINDOW))
        points += data["time"].size
        main, found = main_edges(data, "main", edges, PG1_WINDOW)
        figures |= found

        # pair a0b0 on the far end, up to the falling pulse's latest end
        slot = Slot("far", pg1=(0, 0), farend=True)
        window = pg1_end((0, 0))
        data = run_slot(folder, header, netlist, vdd, slot, edges, slot_stop(edges, window))
        points += data["time"].size
        first, second = slot_pulses(data, slot, edges, window)
        far = first | second

        # PG1: every pair in one deck, stepped
        steps = plan(PG1_STEPS, pg1_end, pg1_fall, PG1_SETTLE)
        slot = Slot("pg1", pg1=(0, 0), stepped="1")
        data = run_slot(folder, header, netlist, vdd, slot, plan_edges(steps), steps[-1].end["f"] + GAP, steps)
        points += data["time"].size
        found, crossings = stepped_pulses(data, slot, steps)
        check_clear(found, crossings, main, "1")
        figures["toggle_skew_ps"] = 1e12 * max(
            tm.pulse_difference(found[0][name][:2], found[REPEAT][name][:2]) for name in ("pg1r", "pg1f"))
        figures["farend_error_ps"] = 1e12 * max(
            tm.pulse_difference(found[0][name][:2], far[name][:2]) for name in ("pg1r", "pg1f"))

        pg1 = {"r": {}, "f": {}}
        for index, (a, b) in enumerate(PG1_STEPS):
            if index == REPEAT:
                continue
            pulses, present = pulse_figures("1", f"a{a}b{b}", found[index], main)
            figures |= pulses
            for edge, timing in present.items():
                pg1[edge][(a, b)] = timing

        counts = {edge: tm.distinct(pg1[edge], TOLERANCE, LEAST_SHARE) if pg1[edge] else 0 for edge in "rf"}
        figures["distinct_pairs_pg1r"] = counts["r"]
        figures["distinct_pairs_pg1f"] = counts["f"]
        figures["distinct_pairs"] = min(counts.values())

        # PG2: every offset at A and B tap 0, and the latest start, stepped
        steps = plan(PG2_CODES, pg2_end, pg2_fall, PG2_SETTLE)
        slot = Slot("pg2", pg2=(0, 0, 0), stepped="2")
        data = run_slot(folder, header, netlist, vdd, slot, plan_edges(steps), steps[-1].end["f"] + GAP, steps)
        points += data["time"].size
        found, crossings = stepped_pulses(data, slot, steps)
        check_clear(found, crossings, main, "2")
        for (o, a, b), pulses in zip(PG2_CODES, found):
            tag = f"o{o}" if (a, b) == (0, 0) else f"o{o}a{a}b{b}"
            figures |= pulse_figures("2", tag, pulses, main)[0]

        figures["pg2_start_max_ps"] = pg2_reach(figures)
    except (BenchError, tm.TimingError) as failure:
        sys.exit(f"pulse_timing: {failure}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["time_points"] = points
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
