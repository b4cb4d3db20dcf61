#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# ck8_mismatch.py  CK8 buffer duty-cycle error over mismatch seeds
# -----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import serializer_measure as sm  # noqa: E402

SEEDS    = 12
SIGMA    = 0.015          # threshold offset of every device, V
CELL     = "ck8_buffer"
PERIOD   = 125e-12
T_STOP   = 1.5e-9
T_SETTLE = 0.5e-9


class BenchError(Exception):
    pass


def with_mismatch(netlist, cell, seed, sigma=SIGMA):
    """The netlist with a delvtrand offset on every device of one subcircuit."""
    rng = np.random.default_rng(seed)
    lines = netlist.split("\n")
    opening = re.compile(rf"^\.subckt\s+{re.escape(cell)}\s", re.IGNORECASE)
    starts = [n for n, line in enumerate(lines) if opening.match(line)]
    if len(starts) != 1:
        raise BenchError(f"netlist holds {len(starts)} definitions of {cell}, expected one")
    count = 0
    for n in range(starts[0] + 1, len(lines)):
        line = lines[n]
        if re.match(r"^\.ends\b", line, re.IGNORECASE):
            break
        if re.match(r"^N\S*\s", line, re.IGNORECASE):
            body = line.split("$")[0].rstrip()
            if "delvtrand" in body.lower():
                raise BenchError(f"{cell} already carries a threshold offset: {line}")
            lines[n] = f"{body} delvtrand={rng.normal(0.0, sigma):.6f}"
            count += 1
    else:
        raise BenchError(f"{cell} has no .ends")
    if count == 0:
        raise BenchError(f"{cell} holds no device")
    return "\n".join(lines)


def deck(header, netlist, capture):
    return "\n".join([
        "CK8 buffer duty cycle with mismatch",
        f".include {header}",
        f".include {netlist}",
        "",
        "* supplies and bias",
        "Vdd vdd 0 {vdd}",
        "Vpd pd 0 0",
        "Iref vdd iref 50u",
        "Xbias iref vbn vbi vdd 0 bias",
        "",
        "* CK8 at CML levels, 50 ohm and 15 ps edges",
        "Vckp sckp 0 pulse({vdd-0.3} {vdd} 0 15p 15p 47.5p 125p)",
        "Vckn sckn 0 pulse({vdd} {vdd-0.3} 0 15p 15p 47.5p 125p)",
        "Rckp sckp ckp 50",
        "Rckn sckn ckn 50",
        "",
        "* buffer into the retimer, data held",
        f"Xdut ckp ckn outp outn pd vbn vdd 0 {CELL}",
        "Vdat dhi 0 {vdd}",
        "Xload dhi 0 0 dhi outp outn dp dn pd vbn vdd 0 cml_mux2",
        "",
        f".tran 1p {T_STOP} 0 1p",
        ".control",
        "run",
        "set wr_singlescale",
        f"wrdata {capture} v(outp) v(outn)",
        ".endc",
        ".end",
    ]) + "\n"


def simulate(folder, name, text, kind=lambda report: BenchError):
    """Runs one deck and returns its log. A failed run raises the error that
    kind(log) names."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    with log.open("w") as out:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    report = log.read_text(errors="replace")
    fatal = [line for line in report.split("\n")
             if line.startswith(("Error", "ERROR")) or "Timestep too small" in line or "aborted" in line]
    if done.returncode != 0 or fatal:
        raise kind(report)(f"ngspice failed (exit {done.returncode}): {fatal[:2]}; see {log}")
    return report


def seed_error(capture):
    """Duty-cycle error of one seed's buffer output, from its wrdata capture."""
    data = sm.read_columns(capture, ["outp", "outn"])
    stop = T_SETTLE + PERIOD * int((data["time"][-1] - T_SETTLE) / PERIOD)
    return sm.duty_error(data["time"], data["outp"] - data["outn"], T_SETTLE, stop)


def worst(errors, seeds=SEEDS):
    """Largest and mean duty-cycle error over every seed."""
    try:
        values = np.asarray(errors, dtype=float)
    except (TypeError, ValueError):
        raise BenchError(f"duty-cycle errors are not all numbers: {errors!r}") from None
    if values.shape != (seeds,):
        raise BenchError(f"expected {seeds} duty-cycle errors, got shape {values.shape}")
    if not np.isfinite(values).all() or (values < 0).any():
        raise BenchError(f"duty-cycle errors must be finite and not negative: {values}")
    return float(values.max()), float(values.mean())


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        sys.exit(f"ck8_mismatch.py runs under signoff, which sets {missing}")
    text = netlist.read_text()
    errors = []
    for seed in range(SEEDS):
        varied = folder / f"cells_seed{seed}.spice"
        varied.write_text(with_mismatch(text, CELL, seed))
        capture = folder / f"seed{seed}.txt"
        simulate(folder, f"seed{seed}", deck(header, varied, capture))
        errors.append(seed_error(capture))
    largest, mean = worst(errors)
    print(f"seeds = {SEEDS}")
    print(f"duty_error_mismatch_ps = {largest * 1e12:.3f}")
    print(f"duty_error_mismatch_mean_ps = {mean * 1e12:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, sm.MeasureError) as failure:
        sys.exit(f"ck8_mismatch bench failed: {failure}")
