#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# lane.py  Whole transmit lane, idle exit and PRBS7, in ngspice
# -----------------------------------------------------------------------------

import os
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import prbs  # noqa: E402

UI = 62.5e-12
CK2_PERIOD = 8 * UI
T_REQUEST = 1.25e-9        # idle-exit request at the PD register's input
T_STOP = 13.5e-9           # leaves 127 checked bits after a 3 ns wake
STEP = 1e-12
EDGE = 20e-12
CK8_EDGE = 15e-12
SOURCE_OHMS = 25
PRBS_SEED = 0x7F

BLOCKS = ["ser8to2", "cml_mux2", "ck8_buffer", "main_replica", "predriver", "main_driver", "bleed",
          "bias", "edge_detector", "delayer", "pg_offset", "pulse_switch", "pmos_mirror"]
GENERATORS = ["pg1r", "pg1f", "pg2r", "pg2f"]
SUPPLIES = ["vdd_logic", "vdd_tree", "vdd_cml", "vdd_drv", "vdd_bias"]
REGISTER = "DFFHQNx1_ASAP7_75t_R"
BUFFER = "BUFx2_ASAP7_75t_R"


class LaneError(Exception):
    pass


# -----------------------------------------------------------------------------
# Codes
# -----------------------------------------------------------------------------

def read_codes(path):
    """Tap A, tap B, height and (PG2 only) coarse offset of each pulse generator, checked for range."""
    try:
        table = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LaneError(f"codes file {path}: {error}") from None
    codes = {}
    for name in GENERATORS:
        entry = table.get(name)
        if not isinstance(entry, dict):
            raise LaneError(f"codes file {path} has no [{name}] table")
        wanted = {"tap_a": 3, "tap_b": 3, "height": 15} | ({"offset": 7} if name.startswith("pg2") else {})
        if set(entry) != set(wanted):
            raise LaneError(f"codes file {path}: [{name}] must hold exactly {', '.join(sorted(wanted))}")
        for key, top in wanted.items():
            value = entry[key]
            if not isinstance(value, int) or isinstance(value, bool) or not 0 <= value <= top:
                raise LaneError(f"codes file {path}: {name}.{key} = {value!r} is not an integer from 0 to {top}")
        codes[name] = entry
    return codes


def code_bits(codes):
    """{slice port: 0 or 1} for every static code bit."""
    bits = {}
    for name, entry in codes.items():
        fields = [("ta", entry["tap_a"], 2), ("tb", entry["tap_b"], 2), ("h", entry["height"], 4)]
        if name.startswith("pg2"):
            fields.insert(0, ("o", entry["offset"], 3))
        for prefix, value, width in fields:
            for bit in range(width):
                bits[f"{name}_{prefix}{bit}"] = (value >> bit) & 1
    return bits


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def slice_ports():
    text = (ROOT / "circuits/top/guavel_tx.sp").read_text()
    start = text.index(".subckt guavel_tx")
    header = []
    for line in text[start:].split("\n"):
        if header and not line.startswith("+"):
            break
        header.append(line.lstrip("+"))
    return " ".join(header).split()[2:]


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {level:.6g}" for time, level in points) + ")"


def clock(name, first, second, period, edge, ohms):
    """A clock at `first` until half a period, crossing mid-swing exactly on every half period."""
    return (f"V{name} {name}_src 0 pulse({first} {second} {period / 2 - edge / 2:.6g} {edge:.6g} {edge:.6g} "
            f"{period / 2 - edge:.6g} {period:.6g})\nR{name} {name}_src {name} {ohms}")


def deck(header, netlist, codes, behavioural, vdd, capture):
    bits = prbs.prbs7(8 * (int(T_STOP / CK2_PERIOD) + 2), PRBS_SEED)
    lines = [
        "Guavel lane, idle exit then PRBS7",
        f".include {header}",
        *[f".include {ROOT}/benches/behavioural/{block}.sp" for block in behavioural],
        f".include {netlist}",
        f".include {ROOT}/circuits/top/guavel_tx.sp",
        f".include {ROOT}/farend/farend.sp",
        "",
        "* supplies, one source a pin",
        *[f"V{pin} {pin} 0 {{vdd}}" for pin in SUPPLIES],
        "Viref_src iref_src 0 {vdd}",
        "Iref iref_src iref 50u",
        "",
        "* clocks, 25 ohm and 20 ps edges (CK8 50 ohm and 15 ps), rising edges shared",
        "* at every CK2 period; CK2 starts high because the kit's flip-flops find no",
        "* operating point with their clock low",
        clock("ck2", "{vdd}", "0", CK2_PERIOD, EDGE, SOURCE_OHMS),
        clock("ck4p", "{vdd}", "0", CK2_PERIOD / 2, EDGE, SOURCE_OHMS),
        clock("ck4n", "0", "{vdd}", CK2_PERIOD / 2, EDGE, SOURCE_OHMS),
        clock("ck8p", "{vdd}", "{vdd-0.3}", CK2_PERIOD / 4, CK8_EDGE, 50),
        clock("ck8n", "{vdd-0.3}", "{vdd}", CK2_PERIOD / 4, CK8_EDGE, 50),
        "",
        "* 32:8 output registers, fed inverted because the cell's output is QN",
    ]
    for lane, stream in enumerate(prbs.register_streams(bits)):
        lines += [
            f"Vdata{lane} data{lane}_src 0 " + prbs.pwl_text(stream, CK2_PERIOD, 0, "{vdd}", EDGE, CK2_PERIOD / 2, invert=True),
            f"Rdata{lane} data{lane}_src data{lane} {SOURCE_OHMS}",
            f"Xreg{lane} 0 vdd_logic ck2 data{lane} d{lane} {REGISTER}",
        ]
    lines += [
        "",
        "* PD register, high output holds the slice idle",
        "Vwake wake_src 0 " + pwl([(0, 0), (T_REQUEST, 0), (T_REQUEST + EDGE, vdd)]),
        f"Rwake wake_src wake {SOURCE_OHMS}",
        f"Xpdreg 0 vdd_logic ck2 wake pd_q {REGISTER}",
        f"Xpdbuf 0 vdd_logic pd_q pd {BUFFER}",
        "",
        "* static codes through the kit's buffers",
    ]
    for port, bit in code_bits(codes).items():
        lines += [f"V{port} {port}_src 0 " + ("{vdd}" if bit else "0"), f"X{port} 0 vdd_logic {port}_src {port} {BUFFER}"]
    ports = slice_ports()
    named = {f"d{lane}": f"d{lane}" for lane in range(8)} | {"vdd_tree": "vdd_tree", "vdd_cml": "vdd_cml", "vdd_drv": "vdd_drv",
                                                           "vdd_bias": "vdd_bias", "vss": "0"}
    lines += [
        "",
        "* the slice and its far end",
        "Xslice " + " ".join(named.get(port, port) for port in ports) + " guavel_tx",
        "Xfar txp pmw rxp rxn 0 farend",
        "Xdummy txn 0 farend_dummy",
        "",
        "* The kit's cell netlists hold micro-ohm resistors that the default solver",
        "* cannot pivot, and nodes that only leakage sets in idle",
        ".option klu rshunt=1e9",
        f".tran {STEP} {T_STOP} 0 {STEP}",
        ".control",
        "set numdgt=12",
        "run",
        f"wrdata {capture} v(pmw) " + " ".join(f"i(v{pin})" for pin in SUPPLIES) + " i(viref_src)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", bits


# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------

def simulate(folder, text):
    path = folder / "lane.sp"
    path.write_text(text)
    log = folder / "lane.log"
    with log.open("w") as out:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    report = log.read_text(errors="replace")
    fatal = [line for line in report.split("\n")
             if line.startswith(("Error", "ERROR")) or "Timestep too small" in line or "simulation(s) aborted" in line]
    if done.returncode != 0 or fatal:
        raise LaneError(f"ngspice failed (exit {done.returncode}): {fatal[:2]}; see {log}")


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        sys.exit(f"lane.py runs under signoff, which sets {missing}")
    codes = read_codes(os.environ.get("LANE_CODES", ROOT / "tests/cases/codes_tt.toml"))
    wanted = os.environ.get("LANE_BEHAVIOURAL", "")
    behavioural = BLOCKS if wanted == "all" else [name for name in wanted.split(",") if name]
    if unknown := set(behavioural) - set(BLOCKS):
        raise LaneError(f"LANE_BEHAVIOURAL names no block {sorted(unknown)}")
    capture = folder / "lane.txt"
    text, bits = deck(header, netlist, codes, behavioural, vdd, capture)
    simulate(folder, text)

    names = ["pmw", *SUPPLIES, "iref"]
    data = measure.read_wrdata(capture, names)
    supplies = {pin: (vdd, data[pin]) for pin in [*SUPPLIES, "iref"]}
    # PRBS7 repeats every 127 bits, so a longer latency search would find two matches
    figures = measure.lane_figures(data["time"], data["pmw"], bits, 0.0, UI, T_REQUEST, supplies, max_latency=120)

    if behavioural:
        print(f"behavioural_blocks = {len(behavioural)}")
    for name in ["bit_errors", "bits_checked", "eye_height_pct", "eye_width_ui", "oma_uw", "wake_ns", "energy_pj_bit"]:
        print(f"{name} = {figures[name]:.6g}")
    for pin, values in figures["pins"].items():
        print(f"current_{pin}_ma = {values['current_ma']:.6g}")
    for name in ["latency_bits", "phase_ps", "eye_phase_ps", "p1_mw", "p0_mw"]:
        print(f"{name} = {figures[name]:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (LaneError, measure.MeasureError) as error:
        sys.exit(f"lane: {error}")
