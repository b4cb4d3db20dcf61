#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# serializer.py  Registers, 8:2 tree, CK8 buffer and retimer on PRBS7
# -----------------------------------------------------------------------------

import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import prbs  # noqa: E402
import serializer_measure as sm  # noqa: E402

UI          = 62.5e-12
CK2_PERIOD  = 8 * UI
WORDS       = 9              # 72 bits of PRBS7
T_STOP      = 5.8e-9
T_SETTLED   = 1.0e-9         # margins, duty cycle and power from here on
STEP        = 2e-12          # within 0.2 ps of 1 ps on latency and margins, at half the cost
EDGE        = 20e-12
CK8_EDGE    = 15e-12
CMOS_OHMS   = 25
CML_OHMS    = 50
MAX_LATENCY = 3e-9
CML_SWING   = 0.32
PRBS_SEED   = 0x7F
REGISTER    = "DFFHQNx1_ASAP7_75t_R"

# next stages on D: inputs, then pair device, pair fins, tail fins, load ohms
LOADS = {
    "rep": (("dp", "dn"), ("nmos_slvt", 30, 20, 1280)),
    "red": (("dp", "dn"), ("nmos_lvt", 16, 16, 1600)),
    "fed": (("dn", "dp"), ("nmos_lvt", 16, 16, 1600)),
}

SUPPLIES = ["vdd_reg", "vdd_tree", "vdd_ck8", "vdd_mux", "vdd_bias", "vdd_load"]
PROBES = {
    "dp": "dp", "dn": "dn", "ck2": "ck2", "ckp": "ckp", "ckn": "ckn",
    **{f"d{n}": f"d{n}" for n in range(8)},
    **{f"l{n}": f"xser.l{n}" for n in range(4)},
    **{f"a{n}": f"xser.a{n}" for n in range(4)},
    **{f"b{n}": f"xser.b{n}" for n in range(4, 8)},
    "e0": "xser.e0", "e2": "xser.e2", "f1": "xser.f1", "f3": "xser.f3",
    "k2t": "xser.k2t", "k4p": "xser.k4p",
    "qap": "qap", "qan": "qan", "qbp": "qbp", "qbn": "qbn",
    "a2p": "xmux.a2p", "a2n": "xmux.a2n", "b3p": "xmux.b3p", "b3n": "xmux.b3n",
    "cp": "xmux.cp", "cn": "xmux.cn",
}


class BenchError(Exception):
    pass


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def pulse(low, high, period, edge):
    width = period / 2 - edge
    return f"pulse({low} {high} 0 {edge:.6g} {edge:.6g} {width:.6g} {period:.6g})"


def register_pwl(bits, start):
    """Inverted bits, one a CK2 period, each edge starting at start + n*CK2_PERIOD."""
    level = ["{vdd}", "0"]
    points = [("0", level[bits[0]])]
    for n in range(1, len(bits)):
        if bits[n] != bits[n - 1]:
            edge = start + n * CK2_PERIOD
            points += [(f"{edge * 1e12:.4f}p", level[bits[n - 1]]), (f"{(edge + EDGE) * 1e12:.4f}p", level[bits[n]])]
    return "pwl(" + " ".join(f"{time} {value}" for time, value in points) + ")"


def deck(header, netlist, bits, capture):
    lines = [
        "Serializer front on PRBS7",
        f".include {header}",
        f".include {netlist}",
        "",
        "* supplies, one source a block",
        *[f"V{pin} {pin} 0 {{vdd}}" for pin in SUPPLIES],
        "Vpd pd 0 0",
        "Iref vdd_bias iref 50u",
        "Xbias iref vbn vbi vdd_bias 0 bias",
        "",
        "* clocks sharing one rising edge at t = 0",
        f"Vck2 ck2_src 0 {pulse(0, '{vdd}', CK2_PERIOD, EDGE)}",
        f"Rck2 ck2_src ck2 {CMOS_OHMS}",
        f"Vck4p ck4p_src 0 {pulse(0, '{vdd}', CK2_PERIOD / 2, EDGE)}",
        f"Rck4p ck4p_src ck4p {CMOS_OHMS}",
        f"Vck4n ck4n_src 0 {pulse('{vdd}', 0, CK2_PERIOD / 2, EDGE)}",
        f"Rck4n ck4n_src ck4n {CMOS_OHMS}",
        f"Vck8p ck8p_src 0 {pulse('{vdd-0.3}', '{vdd}', CK2_PERIOD / 4, CK8_EDGE)}",
        f"Rck8p ck8p_src ck8p {CML_OHMS}",
        f"Vck8n ck8n_src 0 {pulse('{vdd}', '{vdd-0.3}', CK2_PERIOD / 4, CK8_EDGE)}",
        f"Rck8n ck8n_src ck8n {CML_OHMS}",
        "",
        "* output registers, fed the inverted bit because the cell's output is QN",
    ]
    for lane, stream in enumerate(prbs.register_streams(bits)):
        source = register_pwl(stream, CK2_PERIOD / 2)
        lines += [
            f"Vdata{lane} data{lane}_src 0 {source}",
            f"Rdata{lane} data{lane}_src data{lane} {CMOS_OHMS}",
            f"Xreg{lane} 0 vdd_reg ck2 data{lane} d{lane} {REGISTER}",
        ]
    lines += [
        "",
        "* tree, clock buffer and retimer",
        "Xser d0 d1 d2 d3 d4 d5 d6 d7 ck2 ck4p ck4n qap qan qbp qbn vdd_tree 0 ser8to2",
        "Xck8 ck8p ck8n ckp ckn pd vbn vdd_ck8 0 ck8_buffer",
        "Xmux qap qan qbp qbn ckp ckn dp dn pd vbn vdd_mux 0 cml_mux2",
        "",
        "* input pairs of the main replica and of both edge detectors, FED on D swapped",
    ]
    for name, ((plus, minus), (pair, fins, tail, load)) in LOADS.items():
        lines += [
            f"Rl{name}p vdd_load o{name}n {{{load}*rscale}}",
            f"Rl{name}n vdd_load o{name}p {{{load}*rscale}}",
            f"Nl{name}p o{name}n {plus} t{name} 0 {pair} l=20n nfin={fins}",
            f"Nl{name}n o{name}p {minus} t{name} 0 {pair} l=20n nfin={fins}",
            f"Nl{name}t t{name} vbn 0 0 nmos_lvt l=20n nfin={tail}",
        ]
    probes = " ".join(f"v({net})" for net in PROBES.values())
    currents = " ".join(f"i(v{pin})" for pin in SUPPLIES)
    lines += [
        "",
        "* The registers' netlist holds 10 micro-ohm wires. The operating point needs",
        "* a shunt on every node, and KLU runs them about 30 times faster than SPARSE.",
        ".option rshunt=1e9 klu",
        f".tran {STEP} {T_STOP} 0 {STEP}",
        ".control",
        "run",
        "set wr_singlescale",
        f"wrdata {capture} {probes} {currents}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(folder, text):
    path = folder / "serializer.sp"
    path.write_text(text)
    log = folder / "serializer.log"
    with log.open("w") as out:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    report = log.read_text(errors="replace")
    fatal = [line for line in report.split("\n")
             if line.startswith(("Error", "ERROR")) or "Timestep too small" in line or "aborted" in line]
    if done.returncode != 0 or fatal:
        raise BenchError(f"ngspice failed (exit {done.returncode}): {fatal[:2]}; see {log}")


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def retimer_margins(data, start, stop):
    """(setup, hold) of the retimer's first latches, which hold a and b as CK8
    falls, and of the select, which passes a2 while CK8 is high and b3 while
    it is low."""
    time = data["time"]
    clock = data["cp"] - data["cn"]

    def cml(pairs):
        return [sm.transitions(time, data[p] - data[n], -CML_SWING, CML_SWING) for p, n in pairs]

    rises = sm.crossings(time, clock, 0.0, 1)
    falls = sm.crossings(time, clock, 0.0, -1)
    return [
        sm.sampling_margin(cml([("qap", "qan"), ("qbp", "qbn")]), falls[(falls >= start) & (falls <= stop)]),
        sm.sampling_margin(cml([("a2p", "a2n")]), *sm.windows(rises, falls, start, stop, high=True)),
        sm.sampling_margin(cml([("b3p", "b3n")]), *sm.windows(rises, falls, start, stop, high=False)),
    ]


def figures(data, bits, vdd):
    time = data["time"]
    out = {}

    # bits at D
    edges = sm.crossings(time, data["ck2"], vdd / 2, 1)
    edges = edges[edges > CK2_PERIOD / 2][:WORDS]
    if edges.size != WORDS:
        raise BenchError(f"found {edges.size} CK2 edges at the registers, expected {WORDS}")
    diff = data["dp"] - data["dn"]
    errors, checked, latency = sm.check_bits(time, diff, bits, edges, UI, T_SETTLED, time[-1], MAX_LATENCY)
    out["bit_errors"] = errors
    out["bits_checked"] = checked
    out["latency_ps"] = latency * 1e12

    # setup plus hold of every latch and select, against the output UI of its stage
    start, stop = T_SETTLED, time[-1] - 2 * CK2_PERIOD

    def cmos(names):
        return [sm.transitions(time, data[name], 0.0, vdd) for name in names]

    def instants(values, level, direction):
        found = sm.crossings(time, values, level, direction)
        return found[(found >= start) & (found <= stop)]

    def select(values, level, high):
        return sm.windows(sm.crossings(time, values, level, 1), sm.crossings(time, values, level, -1), start, stop, high)

    stages = {
        "stage1": (4 * UI, [
            sm.sampling_margin(cmos([f"d{n}" for n in range(8)]), instants(data["k2t"], vdd / 2, -1)),
            sm.sampling_margin(cmos([f"a{n}" for n in range(4)]), *select(data["k2t"], vdd / 2, False)),
            sm.sampling_margin(cmos([f"b{n}" for n in range(4, 8)]), *select(data["k2t"], vdd / 2, True)),
        ]),
        "stage2": (2 * UI, [
            sm.sampling_margin(cmos([f"l{n}" for n in range(4)]), instants(data["k4p"], vdd / 2, -1)),
            sm.sampling_margin(cmos(["e0", "e2"]), *select(data["k4p"], vdd / 2, False)),
            sm.sampling_margin(cmos(["f1", "f3"]), *select(data["k4p"], vdd / 2, True)),
        ]),
        "retimer": (UI, retimer_margins(data, start, stop)),
    }
    for name, (ui, margins) in stages.items():
        out[f"margin_{name}_pct"] = min(sm.margin_share(*margin, ui) for margin in margins)
    out["setup_hold_margin_pct"] = min(out[f"margin_{name}_pct"] for name in stages)

    # clock buffer and supplies over whole CK2 periods
    stop = T_SETTLED + CK2_PERIOD * int((time[-1] - T_SETTLED) / CK2_PERIOD)
    # rounded to 0.01 ps
    out["duty_error_ps"] = round(sm.duty_error(time, data["ckp"] - data["ckn"], T_SETTLED, stop) * 1e12, 2)
    current = {pin: sm.mean_current(time, data[f"i_{pin}"], T_SETTLED, stop) for pin in SUPPLIES}
    out["power_ser8to2_mw"] = current["vdd_tree"] * vdd * 1e3
    out["current_ser8to2_ma"] = current["vdd_tree"] * 1e3
    out["current_ck8_buffer_ma"] = current["vdd_ck8"] * 1e3
    out["current_cml_mux2_ma"] = current["vdd_mux"] * 1e3
    return out


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        sys.exit(f"serializer.py runs under signoff, which sets {missing}")
    bits = prbs.prbs7(8 * WORDS, PRBS_SEED)
    capture = folder / "serializer.txt"
    simulate(folder, deck(header, netlist, bits, capture))
    names = list(PROBES) + [f"i_{pin}" for pin in SUPPLIES]
    data = sm.read_columns(capture, names)
    results = figures(data, bits, vdd)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    results["time_points"] = data["time"].size
    results["cpu_s"] = usage.ru_utime + usage.ru_stime
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, sm.MeasureError) as failure:
        sys.exit(f"serializer bench failed: {failure}")
