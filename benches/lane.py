#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# lane.py  Whole transistor lane, idle exit and PRBS7
# -----------------------------------------------------------------------------

import os
import re
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import measure  # noqa: E402
import prbs  # noqa: E402
import rtl_words  # noqa: E402

# ---- timing -----------------------------------------------------------------
UI         = 62.5e-12
CK2_PERIOD = 8 * UI
T_RAMP     = 100e-12       # supplies and IREF from zero
T_LOAD     = CK2_PERIOD    # one CK2 edge loads IDLE into the PD register
# The static settle runs at the same 2 ps step as the data. A 10 ps settle with
# pacing sines after it was tried at ff_hot and took 43,096 Newton iterations
# with 1,901 rejected points, and one step still reached 2.01 ps.
T_RESTART  = 8.25e-9       # clocks held static until here while the bias settles
T_REQUEST  = 10.25e-9      # idle-exit request, after the bias start-up at every corner
T_STOP     = 21.25e-9      # 159 checked bits after a wake of up to 2 ns
STEP       = 2e-12         # one recorded 1 ps run moved wake, OMA and eye by under 1 ps and 1 %
WAKE_WINDOW = 3e-9         # span after the request over which vbi's move is judged
EDGE       = 20e-12
CK8_EDGE   = 15e-12
SOURCE_OHMS = 25
CODE_OHMS  = 1000
IREF       = 50e-6
IREF_OHMS  = 1e6
PRBS_SEED  = 0x7F

# ---- TXP's mission mean -----------------------------------------------------
BLEED_SHARE  = 0.476       # bleed holds TXP's mean this share of VDD below VDD
BACK_OHMS    = 50          # times rscale
TAIL_OHMS    = 25          # back-termination beside the far end's 50 ohm
DAC_FULL     = 2.5e-3      # pulse current at code 15
WIDTH_TAP0   = 6e-12       # pulse width at tap B 0, tt
WIDTH_STEP   = 10e-12      # width a tap B step, tt
RISING_RATE  = 32 / 127    # rising edges a bit in PRBS7
DRIVER_TAIL  = 8e-3

BLOCKS = ["ser8to2", "cml_mux2", "ck8_buffer", "main_replica", "predriver", "main_driver", "bleed",
          "bias", "edge_detector", "delayer", "pg_offset", "pulse_switch", "pmos_mirror"]
GENERATORS = ["pg1r", "pg1f", "pg2r", "pg2f"]
SUPPLIES = ["vdd_logic", "vdd_tree", "vdd_cml", "vdd_drv", "vdd_bias"]
REGISTER = "DFFHQNx1_ASAP7_75t_R"
TOP = ROOT / "circuits/top/guavel_tx.sp"
FAREND = ROOT / "farend/farend.sp"
BIAS_TOLERANCE_PCT = 0.5
OMA_WINDOW = 32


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
    """{slice port: 0 or 1} for every static code bit, bit 0 the LSB."""
    bits = {}
    for name, entry in codes.items():
        fields = [("ta", entry["tap_a"], 2), ("tb", entry["tap_b"], 2), ("h", entry["height"], 4)]
        if name.startswith("pg2"):
            fields.insert(0, ("o", entry["offset"], 3))
        for prefix, value, width in fields:
            for bit in range(width):
                bits[f"{name}_{prefix}{bit}"] = (value >> bit) & 1
    return bits


def txp_mean(codes, vdd, rscale):
    """TXP's mean in mission for these codes.

    The coupling capacitor blocks DC, so the pulses' net charge (rising sunk
    less falling sourced) returns through the back-termination, which the
    bleed's replica does not see. The charge is estimated from the height and
    tap B codes, and the lane prints the mean it finds against this value.
    """
    def charge(name):
        entry = codes[name]
        return DAC_FULL * entry["height"] / 15 * (WIDTH_TAP0 + WIDTH_STEP * entry["tap_b"])

    net = (charge("pg1r") + charge("pg2r") - charge("pg1f") - charge("pg2f")) * RISING_RATE / UI
    return vdd * (1 - BLEED_SHARE) - BACK_OHMS * rscale * net


# -----------------------------------------------------------------------------
# Netlist check
# -----------------------------------------------------------------------------

def _includes(path, seen):
    path = Path(path).resolve()
    if path in seen:
        return
    seen.add(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise LaneError(f"cannot read {path}: {error}") from None
    yield path, text
    for match in re.finditer(r"^\s*\.(?:include|inc|lib)\s+(\S+)", text, re.IGNORECASE | re.MULTILINE):
        name = match.group(1).strip("'\"")
        target = Path(name) if Path(name).is_absolute() else path.parent / name
        yield from _includes(target, seen)


def _subcircuits(text):
    """{name: body lines} of every subcircuit defined in a netlist text."""
    found = {}
    current = None
    for line in text.split("\n"):
        words = line.split()
        if not words:
            continue
        key = words[0].lower()
        if key == ".subckt" and len(words) > 1:
            current = words[1].lower()
            if current in found:
                raise LaneError(f"subcircuit {current} is defined twice in one file")
            found[current] = []
        elif key == ".ends":
            current = None
        elif current is not None:
            found[current].append(line)
    return found


def check_deck(deck_path, netlist):
    """Count of transistor leaves, after refusing any subcircuit that is not
    the kit's, the signed netlist's, the slice top or the far end's."""
    netlist = Path(netlist).resolve()
    origin = {}
    bodies = {}
    for path, text in _includes(deck_path, set()):
        for name, body in _subcircuits(text).items():
            if name in origin:
                raise LaneError(f"subcircuit {name} is defined in {origin[name]} and again in {path}")
            origin[name] = path
            bodies[name] = body

    for name, path in origin.items():
        if path == netlist:
            continue
        if path == TOP.resolve() and name == "guavel_tx":
            continue
        if path.parent == FAREND.parent.resolve() and name.startswith("farend"):
            continue
        raise LaneError(f"subcircuit {name} from {path} is not from the signed netlist")

    # the top only joins blocks
    for line in bodies.get("guavel_tx", []):
        word = line.split()[0]
        if not word.startswith(("*", "+", "X", "x")):
            raise LaneError(f"the slice top holds a device of its own: {line.strip()}")

    # no behavioural element anywhere in the slice's cells
    for name, path in origin.items():
        if path != netlist:
            continue
        for line in bodies[name]:
            if line.split()[0][0] in "BbEeGgFfHhAa":
                raise LaneError(f"subcircuit {name} holds a behavioural element: {line.strip()}")

    used = {line.split()[-1].lower() for line in bodies.get("guavel_tx", []) if line.split()[0][0] in "Xx"}
    count = 0
    for block in BLOCKS:
        if origin.get(block) != netlist:
            raise LaneError(f"block {block} is not in the signed netlist")
        devices = [line for line in bodies[block] if line.split()[0][0] in "Nn"]
        subcells = [line for line in bodies[block] if line.split()[0][0] in "Xx"]
        if not devices and not subcells:
            raise LaneError(f"block {block} holds no transistor")
        count += block in used
    return count


# -----------------------------------------------------------------------------
# Far end at its DC state
# -----------------------------------------------------------------------------

def farend_state(header, folder, txp, txn):
    """.ic lines and element initial conditions of the far end, from an
    operating point of the far end alone with TXP held at its mission mean."""
    path = folder / "farend_op.sp"
    path.write_text("\n".join([
        "Far end at TXP's mission mean",
        f".include {header}",
        f".include {FAREND}",
        f"Vtxp txp 0 {txp:.6g}",
        "Xfar txp pmw rxp rxn 0 farend",
        ".control",
        "set numdgt=10",
        "op",
        "print all",
        ".endc",
        ".end",
    ]) + "\n")
    log = folder / "farend_op.log"
    with log.open("w") as out:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    values = {}
    for match in re.finditer(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE):
        values[match.group(1).lower()] = float(match.group(2))
    if done.returncode != 0 or "xfar.bond" not in values or "l.xfar.lbias#branch" not in values:
        raise LaneError(f"far-end operating point failed (exit {done.returncode}); see {log}")

    nodes = {name: value for name, value in values.items()
             if "#" not in name and name != "txp" and not name.startswith(("v.", "l.", "i."))}
    couple = values["xfar.line"] - values["xfar.bond"]
    settings = {
        "@c.xfar.ccouple[ic]": couple,
        "@l.xfar.lbias[ic]": values["l.xfar.lbias#branch"],
        "@c.xdummy.ccouple[ic]": txn,
    }
    return nodes, settings


# -----------------------------------------------------------------------------
# Sources
# -----------------------------------------------------------------------------

def slice_ports():
    text = TOP.read_text()
    start = text.index(".subckt guavel_tx")
    header = []
    for line in text[start:].split("\n"):
        if header and not line.startswith("+"):
            break
        header.append(line.lstrip("+"))
    return " ".join(header).split()[2:]


def pwl(points):
    words = [f"{time * 1e12:.6g}p {level}" for time, level in points]
    return "pwl(" + "\n+ ".join(" ".join(words[i:i + 6]) for i in range(0, len(words), 6)) + ")"


def ramped(level):
    return pwl([(0, 0), (T_RAMP, level)])


def held_clock(period, edge, high, low, true=True, load=None):
    """Points of a clock held at its first-half level until T_RESTART, then free.

    The free clock is at `high` (true) or `low` (complement) in the first half
    of every period and crosses mid-swing exactly on every half period. A
    `load` time gives one rising edge there from a low start.
    """
    first, second = (high, low) if true else (low, high)
    if load is None:
        points = [(0, 0), (T_RAMP, first)]
    else:
        points = [(0, 0), (load - edge / 2, 0), (load + edge / 2, first)]
    level = first
    half = period / 2
    boundary = round(T_RESTART / half)
    while boundary * half < T_STOP:
        time = boundary * half
        after = first if boundary % 2 == 0 else second
        if after != level:
            points += [(time - edge / 2, level), (time + edge / 2, after)]
            level = after
        boundary += 1
    return points


def sent_bits(folder):
    """The bits that the registers' sources carry, in serial order, from the
    RTL's pattern generator and 32:8 stage run in Icarus in `folder`. They
    must be PRBS7 from the lane's seed, which the bit compare expects."""
    count = int(T_STOP / CK2_PERIOD) + 2
    try:
        bits = rtl_words.rtl_bits(folder, count)
    except rtl_words.RtlWordsError as problem:
        raise LaneError(f"RTL words: {problem}") from None
    if not np.array_equal(bits, prbs.prbs7(8 * count, PRBS_SEED)):
        raise LaneError(f"the RTL's words in {folder} are not PRBS7 from seed {PRBS_SEED:#x}")
    return bits


def read_bits(folder):
    """Sent bits of a finished run, as its words run wrote them."""
    path = Path(folder) / "words" / "bits.txt"
    try:
        text = path.read_text().strip()
    except OSError as error:
        raise LaneError(f"cannot read the run's bits: {error}") from None
    if not text or set(text) - {"0", "1"}:
        raise LaneError(f"{path} holds no bit string")
    return np.array([int(bit) for bit in text], dtype=np.uint8)


def deck(header, netlist, codes, capture, farend, bits, includes=(), pair=None):
    nodes, settings = farend
    lines = [
        "Guavel lane, idle exit then PRBS7",
        f".include {header}",
        *[f".include {path}" for path in includes],
        f".include {netlist}",
        f".include {TOP}",
        f".include {FAREND}",
        "",
        "* supplies and IREF ramped from zero, IREF behind 1 Mohm",
        *[f"V{pin} {pin} 0 {ramped('{vdd}')}" for pin in SUPPLIES],
        f"Viref_src iref_src 0 {ramped('{vdd}')}",
        f"Iref iref_src iref {ramped(f'{IREF:.6g}')}",
        f"Riref iref_src iref {IREF_OHMS:.6g}",
        "",
        "* clocks held while the bias settles, CK2 loading IDLE once; 25 ohm and",
        "* 20 ps edges (CK8 50 ohm and 15 ps), rising edges on one grid",
        f"Vck2 ck2_src 0 {pwl(held_clock(CK2_PERIOD, EDGE, '{vdd}', 0, load=T_LOAD))}",
        f"Rck2 ck2_src ck2 {SOURCE_OHMS}",
        f"Vck4p ck4p_src 0 {pwl(held_clock(CK2_PERIOD / 2, EDGE, '{vdd}', 0))}",
        f"Rck4p ck4p_src ck4p {SOURCE_OHMS}",
        f"Vck4n ck4n_src 0 {pwl(held_clock(CK2_PERIOD / 2, EDGE, '{vdd}', 0, true=False))}",
        f"Rck4n ck4n_src ck4n {SOURCE_OHMS}",
        f"Vck8p ck8p_src 0 {pwl(held_clock(CK2_PERIOD / 4, CK8_EDGE, '{vdd}', '{vdd-0.3}'))}",
        "Rck8p ck8p_src ck8p 50",
        f"Vck8n ck8n_src 0 {pwl(held_clock(CK2_PERIOD / 4, CK8_EDGE, '{vdd}', '{vdd-0.3}', true=False))}",
        "Rck8n ck8n_src ck8n 50",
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
        "* PD register, QN high holds the slice idle",
        "Vwake wake_src 0 " + pwl([(0, 0), (T_REQUEST, 0), (T_REQUEST + EDGE, "{vdd}")]),
        f"Rwake wake_src wake {SOURCE_OHMS}",
        f"Xpdreg 0 vdd_logic ck2 wake pd {REGISTER}",
        "",
        "* static codes from the register block, through 1 kohm",
    ]
    for port, bit in code_bits(codes).items():
        lines += [f"V{port} {port}_src 0 " + (ramped("{vdd}") if bit else "0"), f"R{port} {port}_src {port} {CODE_OHMS}"]
    named = {f"d{lane}": f"d{lane}" for lane in range(8)} | {"vss": "0"}
    lines += [
        "",
        "* the slice and its far end, started at the far end's DC state",
        "Xslice " + " ".join(named.get(port, port) for port in slice_ports()) + " guavel_tx",
        "Xfar txp pmw rxp rxn 0 farend",
        "Xdummy txn 0 farend_dummy",
        *[f".ic v({name})={value:.9g}" for name, value in sorted(nodes.items())],
        "",
        "* The kit's cell netlists hold micro-ohm resistors that the default solver",
        "* cannot pivot, and nodes that only leakage sets in idle",
        ".option klu rshunt=1e9",
        f".tran {STEP} {T_STOP} 0 {STEP} uic",
        ".control",
        "set numdgt=12",
        "save all " + " ".join(pair_vectors(pair)),
        *[f"alter {name} = {value:.9g}" for name, value in settings.items()],
        "run",
        "rusage all",
        f"wrdata {capture} " + " ".join(f"v({name})" for name in PROBES) + " "
        + " ".join(f"i(v{pin})" for pin in SUPPLIES) + " i(viref_src) " + " ".join(transistor_vectors(pair)),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", bits


PROBES = ["pmw", "txp", "xslice.vbi", "xslice.vbn", "xslice.dp", "xslice.dn"]
BIAS_PROBES = ["xslice.xbias.bon", "xslice.xbias.foff"]      # transistor bias only


# -----------------------------------------------------------------------------
# Main driver's pair
# -----------------------------------------------------------------------------

def pair_devices(netlist):
    """Instance path and names of the main driver's devices that drain at TXP
    or TXN, found by the ports the slice ties to txp and txn, so that a new
    netlist of the driver is read without naming its devices here."""
    top = _subcircuits(TOP.read_text()).get("guavel_tx")
    if top is None:
        raise LaneError(f"{TOP} defines no guavel_tx")
    drivers = [line.split() for line in top if line.split()[0][0] in "Xx" and line.split()[-1].lower() == "main_driver"]
    if len(drivers) != 1:
        raise LaneError(f"the slice holds {len(drivers)} main drivers, not one")
    instance, nets = drivers[0][0].lower(), [net.lower() for net in drivers[0][1:-1]]

    try:
        text = Path(netlist).read_text(errors="replace")
    except OSError as error:
        raise LaneError(f"cannot read {netlist}: {error}") from None
    body = _subcircuits(text).get("main_driver")
    header = re.search(r"^\s*\.subckt\s+main_driver\s+(.*(?:\n\+.*)*)", text, re.IGNORECASE | re.MULTILINE)
    if body is None or header is None:
        raise LaneError(f"{netlist} defines no main_driver")
    ports = [port.lower() for port in header.group(1).replace("\n+", " ").split() if "=" not in port]
    if len(ports) != len(nets):
        raise LaneError(f"main_driver has {len(ports)} ports, the slice ties {len(nets)}")
    outputs = {port for port, net in zip(ports, nets) if net in ("txp", "txn")}
    if len(outputs) != 2:
        raise LaneError("the slice ties no two main_driver ports to txp and txn")

    names = [words[0].lower() for words in (line.split() for line in body)
             if words[0][0] in "Nn" and len(words) > 5 and words[1].lower() in outputs]
    if not names:
        raise LaneError("main_driver holds no device that drains at txp or txn")
    return f"xslice.{instance}", names


def pair_vectors(pair):
    """ngspice vectors of the drain currents of the pair devices."""
    if pair is None:
        return []
    path, names = pair
    return [f"@{name[0]}.{path}.{name}[ids]" for name in names]


def transistor_vectors(pair):
    """Vectors written after the supplies in a transistor lane, none otherwise."""
    if pair is None:
        return []
    return [f"v({name})" for name in BIAS_PROBES] + pair_vectors(pair)


# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------

COST = {
    "time_points":       r"Transient timepoints\s*=\s*(\d+)",
    "rejected_points":   r"Rejected timepoints\s*=\s*(\d+)",
    "newton_iterations": r"Transient iterations\s*=\s*(\d+)",
}


def run_ngspice(folder, path):
    """Cost of one ngspice run of the deck at `path`, which must finish cleanly."""
    log = folder / "lane.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with log.open("w") as out:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    report = log.read_text(errors="replace")
    fatal = [line for line in report.split("\n")
             if line.startswith(("Error", "ERROR")) or "Timestep too small" in line or "simulation(s) aborted" in line]
    if done.returncode != 0 or fatal:
        raise LaneError(f"ngspice failed (exit {done.returncode}): {fatal[:2]}; see {log}")
    cost = {}
    for name, pattern in COST.items():
        match = re.search(pattern, report)
        if not match:
            raise LaneError(f"ngspice's log has no {name}; see {log}")
        cost[name] = int(match.group(1))
    cost["cpu_s"] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return cost


# -----------------------------------------------------------------------------
# Figures beyond the bit compare
# -----------------------------------------------------------------------------

def bias_check(time, vbi, vbn, t_request):
    """Each bias line at the request against its mean over the last nanosecond."""
    result = {}
    for name, values in (("vbi", vbi), ("vbn", vbn)):
        final = measure._mean_over(time, values, time[-1] - 1e-9, time[-1])
        if not final > 0:
            raise LaneError(f"{name} ends at {final:.4g} V")
        at = float(np.interp(t_request, time, values))
        result[f"{name}_request_v"] = at
        result[f"{name}_final_v"] = final
        result[f"{name}_error_pct"] = abs(at / final - 1) * 100
    result["bias_error_pct"] = max(result["vbi_error_pct"], result["vbn_error_pct"])
    return result


def startup_state(time, boost_on, filter_switch, vdd, t_request):
    """Bias start-up at the request: whether the boost is released (its
    amplifier off) and the vbi filter closed, and when each happened. Both
    must have happened by the end of the run."""
    result = {}
    for name, values, done_high in (("boost_released", boost_on, False), ("filter_closed", filter_switch, True)):
        values = np.asarray(values, dtype=float)
        done = values > vdd / 2 if done_high else values < vdd / 2
        if not done[-1]:
            raise LaneError(f"the bias start-up never reached {name.replace('_', ' ')}")
        first = int(np.flatnonzero(~done)[-1]) + 1 if not done.all() else 0
        if first == 0:
            raise LaneError(f"the bias start-up shows {name.replace('_', ' ')} from the first point")
        t0, t1, v0, v1 = time[first - 1], time[first], values[first - 1], values[first]
        at = t0 + (vdd / 2 - v0) * (t1 - t0) / (v1 - v0)
        result[f"startup_{name}_ns"] = at * 1e9
        result[f"startup_{name}"] = int(at <= t_request)
    return result


def wake_bias_move(time, vbi, t_request, window=WAKE_WINDOW):
    """Largest move of vbi from its value at the request over the window
    after it, as a share of its mean over the last nanosecond."""
    if t_request < time[0] or t_request + window > time[-1] - 1e-9:
        raise LaneError("the run does not hold the wake window and a last nanosecond after it")
    final = measure._mean_over(time, vbi, time[-1] - 1e-9, time[-1])
    if not final > 0:
        raise LaneError(f"vbi ends at {final:.4g} V")
    inside = (time > t_request) & (time < t_request + window)
    at = float(np.interp(t_request, time, vbi))
    span = np.concatenate(([at], vbi[inside], [np.interp(t_request + window, time, vbi)]))
    return float(np.max(np.abs(span - at)) / final * 100)


def txp_swing(time, txp, bits, figures, run=4):
    """TXP's settled one-to-zero swing over the checked bits, zeros less ones.

    Each level is the mean of TXP over the middle half of the last bit of
    every run of `run` or more equal bits. TXP is aligned to the bits on its
    own, a one pulling it low, and the last bit of a run ends at TXP's
    mid-level crossing into the next bit."""
    time, txp = np.asarray(time, dtype=float), np.asarray(txp, dtype=float)
    bits = np.asarray(bits)
    latency, phase, _ = measure.align(time, -txp, bits, 0.0, UI, max_latency=120)

    # mid-level crossings over the checked bits
    first = figures["lock_bit"] + run - 1
    last = figures["lock_bit"] + figures["bits_checked"] - 2
    begin, finish = (first - run + latency) * UI + phase, (last + 2 + latency) * UI + phase
    inside = (time >= begin) & (time <= min(finish, time[-1]))
    t, v = time[inside], txp[inside]
    if t.size < 2:
        raise measure.MeasureError("TXP holds no record over the checked bits")
    mid = measure._mean_over(time, txp, t[0], t[-1])
    swaps = np.flatnonzero(np.sign(v[1:] - mid) != np.sign(v[:-1] - mid))
    crossings = t[swaps] + (mid - v[swaps]) * (t[swaps + 1] - t[swaps]) / (v[swaps + 1] - v[swaps])

    levels = {0: [], 1: []}
    for k in range(first, last + 1):
        if bits[k + 1] == bits[k] or np.any(bits[k - run + 1:k] != bits[k]):
            continue
        sample = (k + latency) * UI + phase
        later = crossings[crossings > sample - UI / 2]
        if later.size == 0 or later[0] > sample + 1.5 * UI:
            raise measure.MeasureError(f"TXP does not cross its mid-level after bit {k}")
        end = later[0]
        levels[int(bits[k])].append(measure._mean_over(time, txp, end - 0.75 * UI, end - 0.25 * UI))
    if not levels[0] or not levels[1]:
        raise measure.MeasureError(f"the checked bits hold no run of {run} ones and of {run} zeros")
    one, zero = float(np.mean(levels[1])), float(np.mean(levels[0]))
    if not zero > one:
        raise measure.MeasureError(f"TXP sits at {one:.4g} V in ones and {zero:.4g} V in zeros")
    return {"txp_one_v": one, "txp_zero_v": zero, "txp_swing_mv": (zero - one) * 1e3,
            "txp_runs": len(levels[0]) + len(levels[1])}


def tail_swing(time, currents, start, stop):
    """Mean of the pair's summed drain currents over [start, stop], and that
    current into the back-termination beside the far end."""
    if not currents:
        raise LaneError("no pair current was recorded")
    total = np.sum(currents, axis=0)
    tail = measure._mean_over(time, total, start, stop)
    if not tail > 0:
        raise LaneError(f"the main pair carries {tail:.4g} A")
    return {"tail_ma": tail * 1e3, "tail_swing_mv": tail * TAIL_OHMS * 1e3}


def oma_drift(time, power, bits, figures, window=OMA_WINDOW):
    """OMA of the first `window` checked bits and of the same pattern one
    PRBS7 period later, at the end of the run, and their difference as a share
    of the first. Equal patterns carry equal ISI, so only a change of level
    after wake shows."""
    first = figures["lock_bit"]
    later = first + prbs.PERIOD
    if figures["bits_checked"] < prbs.PERIOD + window:
        raise measure.MeasureError(f"{figures['bits_checked']} checked bits hold no window of {window} "
                                   f"and its repeat {prbs.PERIOD} bits later")
    phase = figures["phase_ps"] * 1e-12
    bits = np.asarray(bits)
    result = []
    for start in (first, later):
        ks = np.arange(start, start + window)
        samples = np.interp((ks + figures["latency_bits"]) * UI + phase, time, power)
        sent = bits[ks]
        if not sent.any() or sent.all():
            raise measure.MeasureError("an OMA window holds only one level")
        result.append(float(samples[sent == 1].mean() - samples[sent == 0].mean()))
    early, late = result
    if not early > 0:
        raise measure.MeasureError(f"OMA of the first {window} bits is {early:.4g} mW")
    return early, late, abs(late / early - 1) * 100


def crossing_spread(time, power, bits, figures):
    """Spread of the optical mid-level crossings after lock, in ps, against
    the bit boundaries of the sampling phase: peak to peak for rising and for
    falling edges, the gap between their means, and the mean offset of each
    edge after a run of 1, 2 and 3 or more equal bits."""
    mid = (figures["p1_mw"] + figures["p0_mw"]) / 2
    phase = figures["phase_ps"] * 1e-12
    first = figures["lock_bit"] + 3
    last = figures["lock_bit"] + figures["bits_checked"] - 1
    offsets = {"rise": [], "fall": []}
    runs = {"rise": [], "fall": []}
    bits = np.asarray(bits)
    for k in range(first, last + 1):
        if bits[k] == bits[k - 1]:
            continue
        boundary = (k + figures["latency_bits"]) * UI + phase - UI / 2
        inside = (time >= boundary - UI / 2) & (time <= boundary + UI / 2)
        t, p = time[inside], power[inside] - mid
        changes = np.flatnonzero(np.sign(p[1:]) != np.sign(p[:-1]))
        if changes.size == 0:
            raise measure.MeasureError(f"no crossing within half a UI of the edge before bit {k}")
        j = changes[np.argmin(np.abs(t[changes] - boundary))]
        crossing = t[j] - p[j] * (t[j + 1] - t[j]) / (p[j + 1] - p[j])
        edge = "rise" if bits[k] else "fall"
        offsets[edge].append((crossing - boundary) * 1e12)
        run = 1 + (bits[k - 2] == bits[k - 1]) + (bits[k - 3] == bits[k - 2] == bits[k - 1])
        runs[edge].append(run)
    if not offsets["rise"] or not offsets["fall"]:
        raise measure.MeasureError("the checked bits hold no rising or no falling edge")
    rise, fall = np.array(offsets["rise"]), np.array(offsets["fall"])
    both = np.concatenate((rise, fall))
    result = {
        "cross_rise_pp_ps": float(np.ptp(rise)),
        "cross_fall_pp_ps": float(np.ptp(fall)),
        "cross_mean_gap_ps": float(rise.mean() - fall.mean()),
        "cross_pp_ps": float(np.ptp(both)),
    }
    for edge, values in (("rise", rise), ("fall", fall)):
        lengths = np.array(runs[edge])
        for run in (1, 2, 3):
            chosen = values[lengths == run]
            if chosen.size == 0:
                raise measure.MeasureError(f"no {edge} edge after a run of {run} in the checked bits")
            result[f"cross_{edge}_run{run}_ps"] = float(chosen.mean())
    return result


def lane_run(header, netlist, folder, vdd, rscale, codes_path, includes=(), pair=None):
    """Deck text, sent bits and TXP's start for one lane run, with the far end
    at its DC state and the deck written to the run folder."""
    codes = read_codes(codes_path)
    txp_start = txp_mean(codes, vdd, rscale)
    txn_start = vdd - BACK_OHMS * rscale * DRIVER_TAIL / 2
    farend = farend_state(header, folder, txp_start, txn_start)
    bits = sent_bits(folder / "words")
    text, bits = deck(header, netlist, codes, folder / "lane.txt", farend, bits, includes, pair)
    path = folder / "lane.sp"
    path.write_text(text)
    return path, bits, txp_start


def lane_figures(folder, bits, vdd, txp_start, pair=None):
    """Every figure of a finished run, in print order. The start-up state,
    vbi's move at wake and TXP's swing against the tail are measured when the
    pair devices of a transistor lane are given."""
    extra = [*BIAS_PROBES, *pair_vectors(pair)] if pair is not None else []
    data = measure.read_wrdata(folder / "lane.txt", [*PROBES, *SUPPLIES, "iref", *extra])
    time = data["time"]
    supplies = {pin: (vdd, data[pin]) for pin in [*SUPPLIES, "iref"]}
    # PRBS7 repeats every 127 bits, so a longer latency search would find two matches
    figures = measure.lane_figures(time, data["pmw"], bits, 0.0, UI, T_REQUEST, supplies, max_latency=120)
    early, late, drift = oma_drift(time, data["pmw"], bits, figures)
    start = (figures["lock_bit"] + figures["latency_bits"]) * UI
    mean = measure._mean_over(time, data["txp"], start, time[-1])

    result = {name: figures[name] for name in
              ["bit_errors", "bits_checked", "eye_height_pct", "eye_width_ui", "oma_uw", "wake_ns", "energy_pj_bit"]}
    result |= {"oma_first_uw": early * 1e3, "oma_last_uw": late * 1e3, "oma_drift_pct": drift}
    result |= bias_check(time, data["xslice.vbi"], data["xslice.vbn"], T_REQUEST)
    if pair is not None:
        result |= startup_state(time, data["xslice.xbias.bon"], data["xslice.xbias.foff"], vdd, T_REQUEST)
        result |= {"wake_bias_move_pct": wake_bias_move(time, data["xslice.vbi"], T_REQUEST)}
    result |= {"txp_start_v": txp_start, "txp_mean_v": mean, "txp_shift_mv": (mean - txp_start) * 1e3}
    if pair is not None:
        result |= txp_swing(time, data["txp"], bits, figures)
        result |= tail_swing(time, [data[name] for name in pair_vectors(pair)], start, time[-1])
    result |= crossing_spread(time, data["pmw"], bits, figures)
    result |= {f"current_{pin}_ma": values["current_ma"] for pin, values in figures["pins"].items()}
    result |= {name: figures[name] for name in ["lock_bit", "latency_bits", "phase_ps", "eye_phase_ps", "p1_mw", "p0_mw"]}
    return result


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


# -----------------------------------------------------------------------------
# Model codes and the model's eye
# -----------------------------------------------------------------------------

MODEL_HISTORY = 16          # bits ahead of the first checked bit in the model's record
MODEL_LATENCY = 120         # under one PRBS7 period, as in the bit compare


def model_codes(corner, folder, fixed=None):
    """Block figures at the corner, measured in the run folder, and the codes
    that the logic's training finds on their model, written to the run
    folder. With `fixed` set, those codes are used instead."""
    import model_bench
    import model_blocks
    from model import blocks as block_figures

    try:
        _, block_run = model_blocks.run(corner, folder / "blocks")
        blocks = block_figures.load(folder / "blocks" / "blocks.json")
        if fixed is None:
            codes, trained = model_bench.train(folder / "blocks" / "blocks.json", folder / "training")
            source = "the logic's training on the model"
        else:
            codes, trained, source = read_codes(fixed), {}, str(fixed)
        path = folder / "codes.toml"
        model_bench.write_codes(path, codes, corner.name, source)
    except (model_blocks.BlockError, block_figures.BlockError, model_bench.ModelBenchError) as failure:
        raise LaneError(f"model codes: {failure}") from None
    return blocks, path, {"block_cpu_s": block_run["block_cpu_s"]} | trained


def relative_error(value, reference):
    """|value - reference| as a share of reference, in %."""
    if not (np.isfinite(value) and np.isfinite(reference) and reference > 0):
        raise LaneError(f"no relative error of {value!r} against {reference!r}")
    return abs(value / reference - 1) * 100


def model_comparison(blocks, codes, bits, figures):
    """The model's eye over the lane's checked bits against the transistor
    eye, each error as a share of the transistor figure."""
    from model import eye

    first = figures["lock_bit"] - MODEL_HISTORY
    if first < 0:
        raise LaneError(f"lock at bit {figures['lock_bit']} leaves no {MODEL_HISTORY}-bit history")
    record = np.asarray(bits[first:figures["lock_bit"] + figures["bits_checked"]])
    time, power = eye.waveform(blocks, codes, record)
    model = measure.eye_figures(time, power, record, 0.0, UI, first=MODEL_HISTORY, max_latency=MODEL_LATENCY)
    return {
        "model_eye_height_pct": model["eye_height_pct"],
        "model_eye_width_ui": model["eye_width_ui"],
        "model_oma_uw": model["oma_uw"],
        "model_bits": model["bits"],
        "model_error_height_pct": relative_error(model["eye_height_pct"], figures["eye_height_pct"]),
        "model_error_width_pct": relative_error(model["eye_width_ui"], figures["eye_width_ui"]),
    }


def main():
    import model_blocks

    try:
        corner = model_blocks.corner_from_environment()
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        sys.exit(f"lane.py runs under signoff, which sets {missing}")
    except model_blocks.BlockError as failure:
        sys.exit(f"lane: {failure}")

    # codes from the model at this corner, unless LANE_CODES names a file
    fixed = os.environ.get("LANE_CODES")
    blocks, codes_path, search_figures = model_codes(corner, folder, Path(fixed) if fixed else None)
    codes = read_codes(codes_path)

    pair = pair_devices(corner.netlist)
    path, bits, txp_start = lane_run(corner.header, corner.netlist, folder, corner.vdd, corner.rscale, codes_path,
                                     pair=pair)
    leaves = check_deck(path, corner.netlist)
    cost = run_ngspice(folder, path)
    figures = lane_figures(folder, bits, corner.vdd, txp_start, pair)
    comparison = model_comparison(blocks, codes, bits, figures)

    print(f"transistor_blocks = {leaves}")
    for name, entry in codes.items():
        for key, value in entry.items():
            print(f"code_{name}_{key} = {value}")
    print_figures(figures | comparison | search_figures | cost)


if __name__ == "__main__":
    try:
        main()
    except (LaneError, measure.MeasureError) as error:
        sys.exit(f"lane: {error}")
