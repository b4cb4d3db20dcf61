#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# edge_toggle.py  Edge detector toggles and delays on PRBS7
# -----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import edge_measure as em  # noqa: E402
import measure  # noqa: E402
import prbs  # noqa: E402

UI         = 62.5e-12
BITS       = 127             # one PRBS7 period, runs of 1 to 7 bits
PRBS_SEED  = 0x01
T_WAKE     = 0.6e-9          # pd falls here
T_DATA     = 0.25e-9         # first bit, while still idle
T_CHECK    = 1.0e-9          # toggles are checked from here, 400 ps after wake
T_TAIL     = 0.3e-9
STEP       = 0.5e-12
EDGE       = 15e-12
CML_OHMS   = 50
MIN_LEVEL  = 0.15            # least |q| before the next clock edge, volts
GUARD      = 20e-12
MAX_DELAY  = UI / 2          # a later toggle counts as missed

PROBES = ["dp", "dn", "rqp", "rqn", "fqp", "fqn", "pd"]
SUPPLIES = ["vdd_red", "vdd_fed"]


class BenchError(Exception):
    pass


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def deck(header, netlist, bits, capture):
    stop = T_DATA + bits.size * UI + T_TAIL
    high, low = "{vdd}", "{vdd-0.32}"
    lines = [
        "Edge detector toggles on PRBS7",
        f".include {header}",
        f".include {netlist}",
        "",
        "* supplies and reference current",
        "Vdd vdd 0 {vdd}",
        *[f"V{pin} {pin} 0 {{vdd}}" for pin in SUPPLIES],
        "Iref vdd iref 50u",
        "Xbias iref vbn vbi vdd 0 bias",
        "",
        "* idle until T_WAKE, CMOS level through 1 kohm",
        f"Vpd pd_src 0 pwl(0 {{vdd}} {T_WAKE:.6g} {{vdd}} {T_WAKE + 20e-12:.6g} 0)",
        "Rpd pd_src pd 1k",
        "",
        "* data at CML levels, 50 ohm and 15 ps edges",
        f"Vsp sp 0 {prbs.pwl_text(bits, UI, low, high, edge=EDGE, start=T_DATA)}",
        f"Vsn sn 0 {prbs.pwl_text(bits, UI, low, high, edge=EDGE, start=T_DATA, invert=True)}",
        f"Rsp sp ip {CML_OHMS}",
        f"Rsn sn in {CML_OHMS}",
        "",
        "* driver stage as the mux output, 0.5 mA into 640 ohm",
        "Rdp vdd dn {640*rscale}",
        "Rdn vdd dp {640*rscale}",
        "Nda dn ip dt 0 nmos_slvt l=20n nfin=60",
        "Ndb dp in dt 0 nmos_slvt l=20n nfin=60",
        "Ndt dt vbn 0 0 nmos_lvt l=20n nfin=40",
        "",
        "* rising and falling edge detectors on D",
        "Xred dp dn rqp rqn pd vbn vdd_red 0 edge_detector",
        "Xfed dn dp fqp fqn pd vbn vdd_fed 0 edge_detector",
        "",
        "* replica input on D, a 60-fin pair",
        "Rrp vdd rn {640*rscale}",
        "Rrn vdd rp {640*rscale}",
        "Nra rn dp rt 0 nmos_slvt l=20n nfin=60",
        "Nrb rp dn rt 0 nmos_slvt l=20n nfin=60",
        "Nrt rt vbn 0 0 nmos_lvt l=20n nfin=40",
        "",
        "* each detector drives delayer A of PG1 and the offset stage of PG2, as",
        "* four 20-fin input pairs, two for each",
        *load_pairs("rq", 4),
        *load_pairs("fq", 4),
        "",
        f".tran {STEP:.6g} {stop:.6g} 0 {STEP:.6g}",
        ".control",
        "run",
        "set wr_singlescale",
        f"wrdata {capture} " + " ".join(f"v({net})" for net in PROBES)
        + " " + " ".join(f"i(v{pin})" for pin in SUPPLIES),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def load_pairs(net, count):
    lines = []
    for copy in range(count):
        name = f"{net}{copy}"
        lines += [
            f"Rl{name}p vdd l{name}n {{1280*rscale}}",
            f"Rl{name}n vdd l{name}p {{1280*rscale}}",
            f"Nl{name}a l{name}n {net}p t{name} 0 nmos_lvt l=20n nfin=20",
            f"Nl{name}b l{name}p {net}n t{name} 0 nmos_lvt l=20n nfin=20",
            f"Nl{name}t t{name} vbn 0 0 nmos_lvt l=20n nfin=20",
        ]
    return lines


def simulate(folder, text):
    path = folder / "edge_toggle.sp"
    path.write_text(text)
    log = folder / "edge_toggle.log"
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

def detectors(data):
    """(name, clock, output) of each detector, differential. RED is clocked
    by D and FED by D swapped, so FED's rising clock edge is D's falling edge."""
    d = data["dp"] - data["dn"]
    return [
        ("red", d,  data["rqp"] - data["rqn"]),
        ("fed", -d, data["fqp"] - data["fqn"]),
    ]


def figures(data):
    time = data["time"]
    out = {"toggle_errors": 0, "toggle_edges": 0}
    means = []
    spreads = []
    for name, clock, q in detectors(data):
        errors, edges, delays = em.toggle_check(time, clock, q, T_CHECK, MIN_LEVEL, GUARD, MAX_DELAY)
        out["toggle_errors"] += errors
        out["toggle_edges"] += edges
        for sense in (+1, -1):
            if not delays[sense]:
                raise BenchError(f"{name}: no good edge toggled q {'up' if sense > 0 else 'down'}")
            means.append(np.mean(delays[sense]))
            spreads.append(np.ptp(delays[sense]))
    out["edge_delay_ps"] = [m * 1e12 for m in means]
    out["edge_skew_ps"] = (max(means) - min(means)) * 1e12
    out["edge_spread_ps"] = max(spreads) * 1e12

    # supply current of one detector, in mission and in idle
    mission = time > T_CHECK
    idle = (time > T_WAKE - 0.3e-9) & (time < T_WAKE)
    for pin in SUPPLIES:
        current = -data[f"i_{pin}"]
        out.setdefault("current_ma", []).append(np.trapezoid(current[mission], time[mission])
                                                / np.ptp(time[mission]) * 1e3)
        out.setdefault("idle_current_ua", []).append(np.trapezoid(current[idle], time[idle])
                                                     / np.ptp(time[idle]) * 1e6)
    return out


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        sys.exit(f"edge_toggle.py runs under signoff, which sets {missing}")
    bits = prbs.prbs7(BITS, PRBS_SEED)
    capture = folder / "edge_toggle.txt"
    simulate(folder, deck(header, netlist, bits, capture))
    data = measure.read_wrdata(capture, PROBES + [f"i_{pin}" for pin in SUPPLIES], single_scale=True)
    for name, value in figures(data).items():
        for number in np.atleast_1d(value):
            print(f"{name} = {number:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as failure:
        sys.exit(f"edge_toggle bench failed: {failure}")
