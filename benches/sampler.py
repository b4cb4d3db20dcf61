#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# sampler.py  Sampler offset, trim and clock-to-q over mismatch seeds
# -----------------------------------------------------------------------------

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import ck8_mismatch as mismatch  # noqa: E402
import sampler_measure as sm  # noqa: E402

CELL        = "sampler"
SEEDS       = 20
PLANTED     = 90e-3           # input offset planted on the seed of least offset, both signs
THR_BITS    = 6
TRIM_BITS   = 7
THR_ZERO    = 32              # codes of zero threshold and zero trim
TRIM_ZERO   = 64
CODE_OHMS   = 1000

# Trimmed offsets are bracketed to 0.4 mV, so each is known to 0.2 mV.
# Untrimmed offsets are bracketed to 0.8 mV and the DAC ends to 2 mV.
RESOLUTION           = 0.4e-3
UNTRIMMED_RESOLUTION = 0.8e-3
END_RESOLUTION       = 2e-3
TRIMMED_WINDOW       = (-4e-3, 1.5e-3)

# DAC ends at tt, which set the search windows at other supplies
DESIGN_ENDS = {"thr_low": -225.8e-3, "thr_high": 218.8e-3, "trim_low": -133.1e-3, "trim_high": 130.3e-3}

# An evaluation starts from the operating point with CKS low and samples on
# the first rising edge. It stops once one of the StrongARM's output buffers
# passes 90 % of VDD, about 110 ps in, and fails when neither has by
# DECIDE_BY, ahead of the falling edge at 267.5 ps. A 4 ps step gives
# thresholds within 0.3 mV of a 1 ps step, and a decision taken after a
# cycle of either decision lies within 0.3 mV of the first one (seeds 0 and 1
# at tt, ss_cold and ff_hot).
STEP        = "4p"
FINE_STEP   = "1p"
DECIDE_BY   = 250e-12

# Clock-to-q run: the first cycle decides the other way, 20 mV past the
# threshold, and the input moves to its test level while CKS is low.
OVERDRIVES  = (1e-3, 10e-3)
PRESET      = 20e-3
MOVE_AT     = 300e-12
MOVE_EDGE   = 20e-12
TIMING_STEP = "2p"
TIMING_STOP = 850e-12

OPTIONS = ".option itl1=400"

FATAL = re.compile(r"error|timestep too small|aborted", re.IGNORECASE)


class BenchError(Exception):
    pass


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def pins():
    return ([f"thr{bit}" for bit in reversed(range(THR_BITS))]
            + [f"trim{bit}" for bit in reversed(range(TRIM_BITS))])


def code_levels(thr, trim):
    levels = {f"thr{bit}": (thr >> bit) & 1 for bit in range(THR_BITS)}
    levels.update({f"trim{bit}": (trim >> bit) & 1 for bit in range(TRIM_BITS)})
    return levels


INVERTERS = {**{f"thr{bit}": f"hb{bit}" for bit in range(THR_BITS)},
             **{f"trim{bit}": f"tb{bit}" for bit in range(TRIM_BITS)}}


def precharge_state(vdd):
    """Node levels of the cell with CKS low, its latch and register holding a
    low decision. Given as a nodeset, they let every operating point converge
    directly, where a cold start takes gmin stepping and may leave the latch
    at its metastable point."""
    high, low = vdd, 0.0
    return {"ck": low, "ckb": high, "oa": high, "ob": high, "xa": high, "xb": high,
            "tail": 0.83 * vdd, "da": low, "db": low, "qs": low, "qr": high, "sa": high, "sb": high,
            "m1": low, "m2": high, "m3": low, "s1": high, "s3": high, "vt": 0.786 * vdd}


def dut_lines(tag, drive, vdd):
    """One sampler with its loopback stand-in, code sources and load. The
    code bits are the parameters b_<pin>, which also set the nodeset of each
    pin and of the cell's inverter on it. Without them a quarter of the
    operating points fell back to gmin stepping, at half the CPU time."""
    t = tag
    lines = [
        f"* sampler {t or 'under search'}: one floating source of 50 ohm a side, so the",
        "* cell's own termination sets the common mode",
        f"Vd{t} sp{t} sn{t} {drive}",
        f"Rsp{t} sp{t} inp{t} 50",
        f"Rsn{t} sn{t} inn{t} 50",
        f"Rck{t} sck cks{t} 100",
    ]
    for pin in pins():
        lines += [f"V{pin}{t} s{pin}{t} 0 dc {{vdd*b_{pin}}}", f"R{pin}{t} s{pin}{t} {pin}{t} {CODE_OHMS}"]
    ports = " ".join(f"{pin}{t}" for pin in pins())
    nodeset = [f"v(xs{t}.{net})={value:.4g}" for net, value in precharge_state(vdd).items()]
    nodeset += [f"v({pin}{t})={{vdd*b_{pin}}} v(xs{t}.{inverter})={{vdd*(1-b_{pin})}}"
                for pin, inverter in INVERTERS.items()]
    lines += [
        f"Xs{t} inp{t} inn{t} cks{t} {ports} q{t} vdd 0 {CELL}",
        ".nodeset " + " ".join(nodeset) + f" v(q{t})=0",
        "* register input in the logic",
        f"Nqn{t} qi{t} q{t} 0 0 nmos_lvt l=20n nfin=1",
        f"Nqp{t} qi{t} q{t} vdd vdd pmos_lvt l=20n nfin=1",
        f"Cq{t} q{t} 0 {{1f*cscale}}",
        "",
    ]
    return lines


def common(header, netlist, title):
    codes = code_levels(THR_ZERO, TRIM_ZERO)
    return [
        title,
        f".include {header}",
        f".include {netlist}",
        ".param " + " ".join(f"b_{pin}={bit}" for pin, bit in codes.items()),
        "",
        "Vdd vdd 0 {vdd}",
        "* CKS at 2 GHz, 15 ps edges through 100 ohm",
        "Vck sck 0 pulse(0 {vdd} 10p 15p 15p 235p 500p)",
        "",
    ]


def search_deck(header, netlist, vdd):
    lines = common(header, netlist, "Sampler decisions") + dut_lines("", "dc 0", vdd)
    return "\n".join(lines + [OPTIONS, ".end"]) + "\n"


def timing_deck(header, netlist, vdd, cases, capture):
    """Four samplers, each deciding the other way first and then at its test
    input. cases: (tag, preset drive, test drive)."""
    lines = common(header, netlist, "Sampler clock-to-q")
    for tag, preset, test in cases:
        pwl = (f"pwl(0 {preset:.6g} {MOVE_AT:.4g} {preset:.6g} "
               f"{MOVE_AT + MOVE_EDGE:.4g} {test:.6g})")
        lines += dut_lines(tag, pwl, vdd)
    vectors = []
    for tag, _, _ in cases:
        vectors += [f"v(cks{tag})", f"v(xs{tag}.oa)", f"v(xs{tag}.ob)", f"v(q{tag})"]
    lines += [
        OPTIONS,
        f".tran {TIMING_STEP} {TIMING_STOP:.4g}",
        ".control",
        "run",
        "set wr_singlescale",
        f"wrdata {capture} {' '.join(vectors)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# ngspice in pipe mode
# -----------------------------------------------------------------------------

class Spice:
    """An ngspice process that takes commands on its input, so one deck is
    parsed once and searched by altering its sources."""

    DONE = "@@sampler-done@@"

    def __init__(self, folder, name, text):
        self.deck = folder / f"{name}.sp"
        self.deck.write_text(text)
        self.log = (folder / f"{name}.log").open("w")
        self.process = subprocess.Popen(
            ["ngspice", "-p", str(self.deck)], cwd=folder, text=True, bufsize=1,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.command("echo loaded")

    def command(self, text):
        self.log.write(f"> {text}\n")
        self.process.stdin.write(f"{text}\necho {self.DONE}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise BenchError(f"ngspice ended during '{text}', see {self.log.name}")
            if line.strip() == self.DONE:
                return lines
            self.log.write(line)
            lines.append(line)

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait()
        self.log.close()
        if self.process.returncode != 0:
            raise BenchError(f"ngspice exit {self.process.returncode}, see {self.log.name}")


class Sampler:
    """One sampler deck at one corner, with its codes and input as sources."""

    def __init__(self, folder, name, header, netlist, vdd):
        self.spice = Spice(folder, name, search_deck(header, netlist, vdd))
        self.vdd = vdd
        self.planted = 0.0          # input held on the pins, which the sampler sees as -offset
        self.codes = code_levels(THR_ZERO, TRIM_ZERO)
        self.evaluations = 0
        self.points = 0
        self.spice.command("alter vd dc=1e-3\nop\nlet vin = v(inp) - v(inn)")
        self.ratio = sm.read_values(self.spice.command("print vin"), ("vin",))["vin"] / 1e-3
        if not 0.3 < self.ratio < 0.7:
            raise BenchError(f"input divider {self.ratio:.4f}, expected about one half")

    def run(self, thr, trim, drive, step):
        """One evaluation from the operating point. Every run starts from a
        fresh parse, because an operating point that starts from the last
        run's decided state often fails to converge."""
        changes = [f"alterparam b_{pin}={bit}" for pin, bit in code_levels(thr, trim).items()
                   if self.codes.get(pin) != bit]
        if changes:
            self.spice.command("\n".join(changes))
            self.codes = code_levels(thr, trim)
        self.spice.command(f"reset\nalter vd dc={drive:.9g}\ndelete all\n"
                           f"stop when v(xs.da) > {0.9 * self.vdd:.4g}\n"
                           f"stop when v(xs.db) > {0.9 * self.vdd:.4g}")
        return self.spice.command(f"tran {step} {DECIDE_BY:.4g}")

    def evaluate(self, thr, trim, drive):
        """Decision at the given codes and drive, and the input it made."""
        for step in (STEP, FINE_STEP):
            lines = self.run(thr, trim, drive, step)
            if not any(FATAL.search(line) for line in lines):
                break
        else:
            raise BenchError(f"transient failed at {FINE_STEP}, see {self.spice.log.name}")
        self.spice.command("let last = length(time) - 1\nlet points = length(time)\n"
                           "let oa = v(xs.oa)[last]\nlet ob = v(xs.ob)[last]\n"
                           "let da = v(xs.da)[last]\nlet db = v(xs.db)[last]\n"
                           "let vin = v(inp)[0] - v(inn)[0]")
        names = ("oa", "ob", "da", "db", "vin", "points")
        values = sm.read_values(self.spice.command("print " + " ".join(names)), names)
        self.evaluations += 1
        self.points += int(values["points"])
        return sm.decision(values, self.vdd), values["vin"]

    def decide_input(self, thr, trim):
        """decide(v) for a threshold search on the input inp - inn."""
        def decide(target):
            wanted = target + self.planted
            high, vin = self.evaluate(thr, trim, wanted / self.ratio)
            if abs(vin - wanted) > 1e-6:
                raise BenchError(f"input {vin:.6g} V where {wanted:.6g} V was set")
            return high
        return decide

    def threshold(self, thr, trim, window, resolution=RESOLUTION):
        centre, _, _ = sm.find_threshold(self.decide_input(thr, trim), *window, resolution)
        return centre

    def trim(self, thr=THR_ZERO):
        """The trim search of the logic's TRIM state, with the inputs shorted
        or holding a planted offset. The logic waits 32 CKS cycles for the DAC
        after each bit and keeps the bit when at least 32 of the next 64
        decisions are high. The transient holds no noise, so all 64 agree and
        one decision a step stands for them."""
        drive = self.planted / self.ratio
        return sm.successive_approximation(lambda code: self.evaluate(thr, code, drive)[0], TRIM_BITS)

    def close(self):
        self.spice.close()


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def dac_ends(sampler, vdd):
    """Thresholds at the end codes of both DACs, the other DAC at zero. The
    windows are the tt figures scaled with VDD, as the DACs are."""
    codes = {"thr_low": (0, TRIM_ZERO), "thr_high": (2 ** THR_BITS - 1, TRIM_ZERO),
             "trim_low": (THR_ZERO, 0), "trim_high": (THR_ZERO, 2 ** TRIM_BITS - 1)}
    ends = {}
    for name, (thr, trim) in codes.items():
        centre = DESIGN_ENDS[name] * vdd / 0.7
        window = (centre - 0.05 * abs(centre), centre + 0.05 * abs(centre))
        ends[name] = sampler.threshold(thr, trim, window, END_RESOLUTION)
    return ends


def seed_offsets(sampler, trim_step):
    """Untrimmed offset, trim code and trimmed offset of one sampler. The
    untrimmed search is centred where the trim code puts the offset."""
    code, _ = sampler.trim()
    estimate = -(code + 0.5 - TRIM_ZERO) * trim_step
    margin = 3e-3 + 0.15 * abs(estimate)
    untrimmed = sampler.threshold(THR_ZERO, TRIM_ZERO, (estimate - margin, estimate + margin),
                                  UNTRIMMED_RESOLUTION)
    trimmed = sampler.threshold(THR_ZERO, code, TRIMMED_WINDOW)
    return untrimmed, code, trimmed


def measure_seeds(folder, header, text, vdd, trim_step, seeds):
    """Offsets of the cell under each mismatch seed. Returns the rows
    (seed, untrimmed, code, trimmed) and the evaluations and time points."""
    results, evaluations, points = [], 0, 0
    for seed in seeds:
        path = folder / f"cells_seed{seed}.spice"
        path.write_text(mismatch.with_mismatch(text, CELL, seed))
        sampler = Sampler(folder, f"seed{seed}", header, path, vdd)
        results.append((seed, *seed_offsets(sampler, trim_step)))
        sampler.close()
        evaluations += sampler.evaluations
        points += sampler.points
    return results, evaluations, points


def quietest(results):
    """Seed of least untrimmed offset, which takes the planted offsets so that
    each planted run holds about 90 mV. results: (seed, untrimmed, ...)."""
    if not results:
        raise BenchError("no seed results")
    return min(results, key=lambda result: abs(result[1]))[0]


def timing(folder, header, netlist, threshold, vdd, ratio):
    """Decision time and clock-to-q at each overdrive past the threshold, the
    slower of the two polarities."""
    cases = []
    for overdrive in OVERDRIVES:
        for sign, label in ((1, "p"), (-1, "n")):
            tag = f"{label}{round(overdrive * 1e3)}"
            cases.append((tag, (threshold - sign * PRESET) / ratio, (threshold + sign * overdrive) / ratio))
    capture = folder / "timing.txt"
    deck = folder / "timing.sp"
    deck.write_text(timing_deck(header, netlist, vdd, cases, capture))
    log = folder / "timing.log"
    with log.open("w") as out:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    lines = log.read_text(errors="replace").split("\n")
    if done.returncode != 0 or any(FATAL.search(line) for line in lines):
        raise BenchError(f"clock-to-q run failed (exit {done.returncode}), see {log}")
    names = []
    for tag, _, _ in cases:
        names += [f"cks{tag}", f"oa{tag}", f"ob{tag}", f"q{tag}"]
    table = sm.read_capture(capture, names)
    start = MOVE_AT + MOVE_EDGE
    figures = {}
    for overdrive in OVERDRIVES:
        decisions, outputs = [], []
        for sign, label in ((1, "p"), (-1, "n")):
            tag = f"{label}{round(overdrive * 1e3)}"
            falling = table[f"oa{tag}"] if sign > 0 else table[f"ob{tag}"]
            clock = table[f"cks{tag}"]
            decisions.append(sm.clock_to_output(table["time"], clock, falling, vdd, start, rising=False))
            outputs.append(sm.clock_to_output(table["time"], clock, table[f"q{tag}"], vdd, start,
                                              rising=sign > 0))
        millivolts = round(overdrive * 1e3)
        figures[f"decision_{millivolts}mv_ps"] = sm.slowest(decisions) * 1e12
        figures[f"clk_to_q_{millivolts}mv_ps"] = sm.slowest(outputs) * 1e12
    return figures


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        sys.exit(f"sampler.py runs under signoff, which sets {missing}")
    text = netlist.read_text()
    evaluations = points = 0

    # nominal cell
    nominal = Sampler(folder, "nominal", header, netlist, vdd)
    zero = nominal.threshold(THR_ZERO, TRIM_ZERO, (-4e-3, 4e-3))
    ends = dac_ends(nominal, vdd)
    nominal.close()
    evaluations, points = nominal.evaluations, nominal.points
    thr_step = sm.dac_step(ends["thr_low"], ends["thr_high"], 2 ** THR_BITS)
    trim_step = sm.dac_step(ends["trim_low"], ends["trim_high"], 2 ** TRIM_BITS)
    delays = timing(folder, header, netlist, zero, vdd, nominal.ratio)

    # seeds
    results, seed_evaluations, seed_points = measure_seeds(folder, header, text, vdd, trim_step, range(SEEDS))
    evaluations += seed_evaluations
    points += seed_points

    # planted offsets
    base = quietest(results)
    planted = []
    for offset in (PLANTED, -PLANTED):
        sampler = Sampler(folder, f"planted{round(offset * 1e3):+d}", header,
                          folder / f"cells_seed{base}.spice", vdd)
        sampler.planted = -offset
        planted.append((base, *seed_offsets(sampler, trim_step)))
        sampler.close()
        evaluations += sampler.evaluations
        points += sampler.points

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    for name, rows in (("offset", results), ("planted", planted)):
        for seed, untrimmed, code, trimmed in rows:
            print(f"{name}_untrimmed_mv = {untrimmed * 1e3:.2f}")
            print(f"{name}_trimmed_mv = {abs(trimmed) * 1e3:.2f}")
            print(f"{name}_trim_code = {code}")
    # seeds measured, not SEEDS, so that a short run fails the seeds row
    print(f"seeds = {len({seed for seed, *_ in results})}")
    print(f"planted_seed = {base}")
    print(f"nominal_offset_mv = {zero * 1e3:.2f}")
    print(f"thr_reach_down_mv = {-ends['thr_low'] * 1e3:.1f}")
    print(f"thr_reach_up_mv = {ends['thr_high'] * 1e3:.1f}")
    print(f"trim_reach_down_mv = {-ends['trim_low'] * 1e3:.1f}")
    print(f"trim_reach_up_mv = {ends['trim_high'] * 1e3:.1f}")
    print(f"thr_step_mv = {thr_step * 1e3:.3f}")
    print(f"trim_step_mv = {trim_step * 1e3:.3f}")
    for key, value in delays.items():
        print(f"{key} = {value:.1f}")
    print(f"evaluations = {evaluations}")
    print(f"time_points = {points}")
    print(f"cpu_s = {children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, mismatch.BenchError, sm.SamplerError) as failure:
        sys.exit(f"sampler bench failed: {failure}")
