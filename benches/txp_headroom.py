#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# txp_headroom.py  TXP headroom with driver, bleed, pulses and far end
# -----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import txp_headroom_measure as hm  # noqa: E402

UI          = 62.5e-12
EDGE        = 15e-12
CML_OHMS    = 50
CODE_OHMS   = 1000
START       = 400e-12        # idle until here, the DC point holds TXP's mean
STEP        = 1e-12
WIDTH       = 30e-12         # every pulse
PG2_DELAY   = 90e-12         # PG2 start after PG1 start
SKEW        = 0.0            # pulse a-edge after the D edge at the sources
CODES       = (0, 8, 15)
REST        = 160e-12        # rest window ahead of a pattern
PULSE_SPAN  = 150e-12        # pulse window after its edge

# 0000000-1-0, then 1111111-0-1
BITS = [0] * 8 + [1] + [0] * 8 + [1] * 8 + [0] + [1] * 6
STOP = START + (len(BITS) + 2) * UI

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
}


class BenchError(Exception):
    pass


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


def pulse_toggles(edge_times, delay):
    """a toggles at every pulse start and b at every pulse end, so a XOR b is
    the pulse."""
    a = [time + SKEW + delay for time in edge_times]
    b = [time + WIDTH for time in a]
    return a, b


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def differential(name, plus, minus, toggles, idle_until=None):
    return [
        f"V{name}p {name}p_src 0 {cml_pwl(toggles, False, idle_until)}",
        f"V{name}n {name}n_src 0 {cml_pwl(toggles, True, idle_until)}",
        f"R{name}p {name}p_src {plus} {CML_OHMS}",
        f"R{name}n {name}n_src {minus} {CML_OHMS}",
    ]


def deck(header, netlist, code, capture):
    rising, falling = edges(BITS)
    bits = [(code >> bit) & 1 for bit in range(4)]
    lines = [
        f"TXP headroom, code {code}",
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
        "* code pins through 1 kohm",
        *[f"Rcode{bit} code{bit} {'vdd' if bits[bit] else '0'} {CODE_OHMS}" for bit in range(4)],
        "",
        "* D at CML levels, balanced until START",
        *differential("d", "dp", "dn", data_toggles(BITS), idle_until=START),
        "",
        "* main path from the predriver on",
        "Xpre dp dn xp xn pd vbn vdd 0 predriver",
        "Xdrv xp xn txp txn vbi vdd 0 main_driver",
        "Xbld txp vbi vdd 0 bleed",
        "",
        "* rising-edge pulses sink at TXP",
    ]
    for name, delay in (("1r", 0.0), ("2r", PG2_DELAY)):
        a, b = pulse_toggles(rising, delay)
        lines += differential(f"a{name}", f"a{name}p", f"a{name}n", a)
        lines += differential(f"b{name}", f"b{name}p", f"b{name}n", b)
        lines += [
            f"Xpg{name} a{name}p a{name}n b{name}p b{name}n code3 code2 code1 code0 o{name} vdd pd vbn vbi vdd 0 pulse_switch",
            f"Vs{name} txp o{name} 0",
        ]
    lines += ["", "* falling-edge pulses source into TXP through the mirrors"]
    for index, (name, delay) in enumerate((("1f", 0.0), ("2f", PG2_DELAY)), start=1):
        a, b = pulse_toggles(falling, delay)
        lines += differential(f"a{name}", f"a{name}p", f"a{name}n", a)
        lines += differential(f"b{name}", f"b{name}p", f"b{name}n", b)
        lines += [
            f"Xpg{name} a{name}p a{name}n b{name}p b{name}n code3 code2 code1 code0 m{index}in vdd pd vbn vbi vdd 0 pulse_switch",
            f"Xm{name} m{index}in m{index}out vbi vdd 0 pmos_mirror",
            f"Vm{name} m{index}out txp 0",
        ]
    lines += [
        "",
        "* far end on TXP, matched load on TXN",
        "Xfar txp pmw rxp rxn 0 farend",
        "Xdum txn 0 farend_dummy",
        "",
        "* Gear integration, because the trapezoidal rule rings on the far end's",
        "* bond wire at some steps and lifts TXP's peak by several millivolts.",
        ".options method=gear",
        f".tran {STEP:.3g} {STOP:.4g} 0 {STEP:.3g}",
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
        raise BenchError(f"ngspice failed (exit {done.returncode}): {fatal[:2]}; see {log}")


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def figures(data, code):
    time = data["time"]
    rising, falling = edges(BITS)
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

    # Pulse charge above a rest level taken in the settled run ahead of each
    # pattern, because the isolated bit leaves no quiet time near the edge.
    fall, fall_rest = falling[0], rising[0]
    rise, rise_rest = rising[-1], falling[-1]
    for name, current, edge, rest, span in (
            ("charge_fc", "i1f", fall, fall_rest, PULSE_SPAN),
            ("charge_pg2_fc", "i2f", fall, fall_rest, PG2_DELAY + PULSE_SPAN),
            ("charge_rise_fc", "i1r", rise, rise_rest, PULSE_SPAN),
            ("charge_pg2_rise_fc", "i2r", rise, rise_rest, PG2_DELAY + PULSE_SPAN)):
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

    labelled = {}
    for name, value in out.items():
        stem, unit = name.rsplit("_", 1)
        labelled[f"{stem}_code{code}_{unit}"] = value
    return labelled


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        sys.exit(f"txp_headroom.py runs under signoff, which sets {missing}")
    results = {}
    try:
        for code in CODES:
            capture = folder / f"txp_code{code}.txt"
            simulate(folder, f"txp_code{code}", deck(header, netlist, code, capture))
            data = measure.read_wrdata(capture, list(PROBES), single_scale=True)
            results[code] = figures(data, code)
    except (BenchError, measure.MeasureError, hm.HeadroomError) as failure:
        sys.exit(f"txp_headroom: {failure}")

    for code in CODES:
        for name, value in results[code].items():
            print(f"{name} = {value:.6g}")
    print(f"pmos_vsd_min_mv = {min(results[code][f'pmos_vsd_code{code}_mv'] for code in CODES):.6g}")
    print(f"tail_vds_min_mv = {min(results[code][f'tail_vds_code{code}_mv'] for code in CODES):.6g}")


if __name__ == "__main__":
    main()
