#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# pulse_timing.py  Main edge and emphasis pulse timing at TXP
# -----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import pulse_timing_measure as tm  # noqa: E402

EDGE        = 15e-12
STEP        = 1e-12
REST        = 60e-12         # quiet window ahead of an edge
HEIGHT      = 8              # DAC code of every pulse, 1.2 mA
TOLERANCE   = 1e-12          # pulses closer than this in start and width are alike
LEAST_SHARE = 0.25           # a pulse under this share of the largest is absent
MAIN_SETTLE = 50e-12         # end of the main edge window that sets its final level

# Data edges come one window apart, so that no pulse overlaps the main edge
# of the next one. A PG2 window grows with its code, and a run lasts no
# longer than its pulses.
FIRST       = 80e-12
PG1_WINDOW  = 180e-12
PG2_BASE    = 150e-12
PG2_STEP    = 35e-12          # window per offset and per A tap, covers ss_hot

PG1_PAIRS = [(a, b) for a in range(4) for b in range(4)]
PG2_CODES = [(offset, 0, 0) for offset in range(8)] + [(7, 3, 0)]


class BenchError(Exception):
    pass


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

class Slot:
    """One copy of the lane from D to TXP: D stage, main path, edge detectors,
    the pulse generators of one code and a TXP load. The far end is costly,
    so most slots end TXP in the far end's matched dummy (pad and 50 ohm), and
    the slots that carry the far end check that choice."""

    def __init__(self, tag, pg1=None, pg2=None, height=HEIGHT, farend=False):
        self.tag, self.pg1, self.pg2 = tag, pg1, pg2
        self.height, self.farend = height, farend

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
                bits = " ".join("hi" if (offset >> bit) & 1 else "lo" for bit in (2, 1, 0))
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
        def bits(value, count):
            return " ".join("hi" if (value >> bit) & 1 else "lo" for bit in reversed(range(count)))
        name = f"{number}{edge}"
        out = [
            f"Xa{name}_{t} {plus} {minus} a{name}p_{t} a{name}n_{t} {bits(a, 2)} pd vbn vdd 0 delayer",
            f"Xb{name}_{t} a{name}p_{t} a{name}n_{t} b{name}p_{t} b{name}n_{t} {bits(b, 2)} pd vbn vdd 0 delayer",
        ]
        switch = (f"Xs{name}_{t} a{name}p_{t} a{name}n_{t} b{name}p_{t} b{name}n_{t} {bits(self.height, 4)} "
                  f"{{out}} vdd pd vbn vbi vdd 0 pulse_switch")
        if edge == "r":
            out += [switch.format(out=f"q{name}_{t}"), f"Vp{name}_{t} txp_{t} q{name}_{t} 0"]
        else:
            out += [switch.format(out=f"m{name}_{t}"),
                    f"Xm{name}_{t} m{name}_{t} q{name}_{t} vbi vdd 0 pmos_mirror",
                    f"Vp{name}_{t} q{name}_{t} txp_{t} 0"]
        return out


def cml_pwl(edges, inverted):
    high, low = "{vdd}", "{vdd-0.32}"
    level = inverted
    points = [(0.0, high if level else low)]
    for time in edges:
        points.append((time - EDGE / 2, high if level else low))
        level = not level
        points.append((time + EDGE / 2, high if level else low))
    return "pwl(" + " ".join(f"{time * 1e12:.3f}p {value}" for time, value in points) + ")"


def deck(title, header, netlist, vdd, slots, edges, window, capture):
    stop = edges[-1] + window + 60e-12   # past the last crossing of D, which lags its source
    lines = [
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
        "* data at CML levels, 50 ohm into each slot's D stage, 15 ps edges",
        f"Vsp sp 0 {cml_pwl(edges, False)}",
        f"Vsn sn 0 {cml_pwl(edges, True)}",
        "",
    ]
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
        ".option rshunt=1e9",
        "",
        "* Gear, because the trapezoidal rule rings on the far end's bond wire.",
        ".options method=gear",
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


def slot_pulses(data, slot, edges, window):
    """[{name: (delay from D, width, peak)}] for each data edge, with delay
    and width None for a pulse under MIN_PULSE. Rising edges of D carry the
    sinking pulses and falling edges the sourced ones."""
    crossings = d_crossings(data, slot.tag, edges)
    time = data["time"]
    out = []
    for index, crossing in enumerate(crossings):
        edge = "r" if index % 2 == 0 else "f"
        found = {}
        for generator, code in (("1", slot.pg1), ("2", slot.pg2)):
            if code is None:
                continue
            current = data[f"p{generator}{edge}_{slot.tag}"]
            base = tm.mean_over(time, current, crossing - REST, crossing)
            inside = (time >= crossing) & (time <= crossing + window)
            peak = float(current[inside].max() - base)
            if peak < tm.MIN_PULSE:
                found[f"pg{generator}{edge}"] = (None, None, peak)
                continue
            start, width, peak = tm.pulse(time, current, crossing, REST, window)
            found[f"pg{generator}{edge}"] = (start - crossing, width, peak)
        out.append(found)
    return out


def run_slot(folder, header, netlist, vdd, slot, edges, window):
    """Simulate one slot on its own. Slots share nothing, and the operating
    point of several in one deck costs far more than that of each alone."""
    capture = folder / f"{slot.tag}.txt"
    text = deck(f"Pulse timing, slot {slot.tag}", header, netlist, vdd, [slot], edges, window, capture)
    simulate(folder, slot.tag, text)
    return tm.read_columns(capture, slot.probes())


def pg2_window(code):
    offset, a, _ = code
    return PG2_BASE + PG2_STEP * (offset + a)


def edge_times(count, window):
    return tuple(FIRST + index * window for index in range(count))


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        sys.exit(f"pulse_timing.py runs under signoff, which sets {missing}")

    figures = {}
    try:
        # main edge alone, at height 0, on the far end
        main_slot = Slot("main", pg1=(0, 0), height=0, farend=True)
        data = run_slot(folder, header, netlist, vdd, main_slot, edge_times(2, PG1_WINDOW), PG1_WINDOW)
        main, found = main_edges(data, "main", edge_times(2, PG1_WINDOW), PG1_WINDOW)
        figures |= found

        # PG1: every pair, and pair a0b0 again on the far end and over two
        # edges of each sign, which take the dividers through both states
        slots = [Slot(f"a{a}b{b}", pg1=(a, b)) for a, b in PG1_PAIRS] + [Slot("far", pg1=(0, 0), farend=True)]
        pulses = {}
        for slot in slots:
            edges = edge_times(2, PG1_WINDOW)
            data = run_slot(folder, header, netlist, vdd, slot, edges, PG1_WINDOW)
            first, second = slot_pulses(data, slot, edges, PG1_WINDOW)
            pulses[slot.tag] = first | second
        slot = Slot("twice", pg1=(0, 0))
        edges = edge_times(4, PG1_WINDOW)
        data = run_slot(folder, header, netlist, vdd, slot, edges, PG1_WINDOW)
        twice = slot_pulses(data, slot, edges, PG1_WINDOW)
        figures["toggle_skew_ps"] = 1e12 * max(
            tm.pulse_difference(twice[index][name][:2], twice[index + 2][name][:2])
            for index, name in ((0, "pg1r"), (1, "pg1f")))
        figures["farend_error_ps"] = 1e12 * max(
            tm.pulse_difference(pulses["a0b0"][name][:2], pulses["far"][name][:2]) for name in ("pg1r", "pg1f"))

        pg1 = {"r": {}, "f": {}}
        for a, b in PG1_PAIRS:
            found, present = pulse_figures("1", f"a{a}b{b}", pulses[f"a{a}b{b}"], main)
            figures |= found
            for edge, timing in present.items():
                pg1[edge][(a, b)] = timing

        counts = {edge: tm.distinct(pg1[edge], TOLERANCE, LEAST_SHARE) if pg1[edge] else 0 for edge in "rf"}
        figures["distinct_pairs_pg1r"] = counts["r"]
        figures["distinct_pairs_pg1f"] = counts["f"]
        figures["distinct_pairs"] = min(counts.values())

        # PG2: every offset at A and B tap 0, and the latest start
        for code in PG2_CODES:
            o, a, b = code
            slot = Slot(f"o{o}a{a}b{b}", pg2=code)
            edges = edge_times(2, pg2_window(code))
            data = run_slot(folder, header, netlist, vdd, slot, edges, pg2_window(code))
            first, second = slot_pulses(data, slot, edges, pg2_window(code))
            found = first | second
            tag = f"o{o}" if (a, b) == (0, 0) else f"o{o}a{a}b{b}"
            figures |= pulse_figures("2", tag, found, main)[0]

        figures["pg2_start_max_ps"] = pg2_reach(figures)
    except (BenchError, tm.TimingError) as failure:
        sys.exit(f"pulse_timing: {failure}")

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
