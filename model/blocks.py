# -----------------------------------------------------------------------------
# blocks.py  Block figures and pulse codes, strictly checked
# -----------------------------------------------------------------------------

import json
import math
import tomllib
from pathlib import Path

import numpy as np

FORMAT     = "guavel-blocks-1"
GENERATORS = ["pg1r", "pg2r", "pg1f", "pg2f"]
EDGES      = ["rise", "fall"]
LANDINGS   = ["sunk_zero", "sunk_one", "sourced_zero", "sourced_one"]
HEIGHTS    = 16
PAIRS      = 16             # (tap A, tap B) index 4*a + b
OFFSETS    = 8
TAPS       = 4
HSUM_MAX   = 15
CODE_TOP   = {"offset": 7, "tap_a": 3, "tap_b": 3, "height": 15}
CHECK_KEYS = ["pulse", "offset", "tap_a", "tap_b", "start_ps", "sum_start_ps", "width_ps", "sum_width_ps"]


class BlockError(ValueError):
    """Block figures or codes that the model cannot use."""


# =============================================================================
# Field checks
# =============================================================================

def _table(value, where, keys):
    if not isinstance(value, dict):
        raise BlockError(f"{where} must be a table")
    missing = [key for key in keys if key not in value]
    if missing:
        raise BlockError(f"{where} lacks {', '.join(missing)}")
    unknown = [key for key in value if key not in keys]
    if unknown:
        raise BlockError(f"{where} holds unknown {', '.join(map(str, unknown))}")
    return value


def _number(value, where, positive=False, least=None):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise BlockError(f"{where} must be a number, not {value!r}")
    if not math.isfinite(value):
        raise BlockError(f"{where} is not finite")
    if positive and not value > 0:
        raise BlockError(f"{where} must be above zero, not {value}")
    if least is not None and value < least:
        raise BlockError(f"{where} must be at least {least}, not {value}")
    return float(value)


def _array(value, where, length=None, least=2, positive=False, rising=False):
    if not isinstance(value, list):
        raise BlockError(f"{where} must be a list")
    if length is not None and len(value) != length:
        raise BlockError(f"{where} holds {len(value)} values, not {length}")
    if len(value) < least:
        raise BlockError(f"{where} holds {len(value)} values, fewer than {least}")
    numbers = np.array([_number(item, f"{where}[{k}]", positive=positive) for k, item in enumerate(value)])
    if rising and (np.diff(numbers) <= 0).any():
        raise BlockError(f"{where} must rise")
    return numbers


def _record(value, where, x_name, y_name):
    _table(value, where, [x_name, y_name])
    x = _array(value[x_name], f"{where}.{x_name}", rising=True)
    y = _array(value[y_name], f"{where}.{y_name}", length=len(x))
    return x, y


# =============================================================================
# Block figures
# =============================================================================

# "note" is an optional line of text that says where the figures came from
TOP_KEYS = ["format", "corner", "vdd", "temp", "rscale", "cscale", "txp_mean_v", "main",
            "source_impedance", "pulse_edge_ps", "pg1r", "pg1f", "pg2r", "pg2f", "charge_fc",
            "charge_width_ps", "full_code_check", "cpu_s"]


def validate(data):
    """Checked block figures, with every list as a numpy array."""
    _table({key: value for key, value in data.items() if key != "note"} if isinstance(data, dict) else data,
           "block figures", TOP_KEYS)
    if "note" in data and not isinstance(data["note"], str):
        raise BlockError("note must be text")
    if data["format"] != FORMAT:
        raise BlockError(f"format is {data['format']!r}, not {FORMAT!r}")
    if not isinstance(data["corner"], str) or not data["corner"]:
        raise BlockError("corner must be a name")

    figures = {"format": FORMAT, "corner": data["corner"]}
    for key in ["vdd", "rscale", "cscale"]:
        figures[key] = _number(data[key], key, positive=True)
    figures["temp"] = _number(data["temp"], "temp")
    figures["txp_mean_v"] = _number(data["txp_mean_v"], "txp_mean_v")
    figures["cpu_s"] = _number(data["cpu_s"], "cpu_s", least=0)

    # main edge
    main = _table(data["main"], "main", EDGES)
    figures["main"] = {}
    for edge in EDGES:
        t, i = _record(main[edge], f"main.{edge}", "t_ps", "i_ma")
        figures["main"][edge] = {"t_ps": t, "i_ma": i}
    rise, fall = figures["main"]["rise"]["i_ma"], figures["main"]["fall"]["i_ma"]
    if not rise[-1] > rise[0] or not fall[-1] < fall[0]:
        raise BlockError("the main edge must sink more current in a one than in a zero")

    # source impedance
    source = _table(data["source_impedance"], "source_impedance", ["f_hz", "re_ohm", "im_ohm"])
    f = _array(source["f_hz"], "source_impedance.f_hz", rising=True)
    re = _array(source["re_ohm"], "source_impedance.re_ohm", length=len(f))
    im = _array(source["im_ohm"], "source_impedance.im_ohm", length=len(f))
    if not f[0] > 0:
        raise BlockError("source_impedance.f_hz must be above zero")
    if (re <= 0).any():
        raise BlockError("source_impedance.re_ohm must be above zero")
    figures["source_impedance"] = {"f_hz": f, "re_ohm": re, "im_ohm": im}

    # pulse timing
    edges = _table(data["pulse_edge_ps"], "pulse_edge_ps", GENERATORS)
    figures["pulse_edge_ps"] = {name: _number(edges[name], f"pulse_edge_ps.{name}", positive=True)
                                for name in GENERATORS}
    for name in ["pg1r", "pg1f"]:
        entry = _table(data[name], name, ["start_ps", "width_ps"])
        figures[name] = {
            "start_ps": _array(entry["start_ps"], f"{name}.start_ps", length=PAIRS),
            "width_ps": _array(entry["width_ps"], f"{name}.width_ps", length=PAIRS, positive=True),
        }
    for name in ["pg2r", "pg2f"]:
        entry = _table(data[name], name, ["offset_start_ps", "tap_a_ps", "width_ps"])
        figures[name] = {
            "offset_start_ps": _array(entry["offset_start_ps"], f"{name}.offset_start_ps", length=OFFSETS),
            "tap_a_ps": _array(entry["tap_a_ps"], f"{name}.tap_a_ps", length=TAPS),
            "width_ps": _array(entry["width_ps"], f"{name}.width_ps", length=PAIRS, positive=True),
        }
        if figures[name]["tap_a_ps"][0] != 0:
            raise BlockError(f"{name}.tap_a_ps[0] must be 0, the start at tap A 0")

    # charge
    charge = _table(data["charge_fc"], "charge_fc", LANDINGS)
    figures["charge_fc"] = {landing: _array(charge[landing], f"charge_fc.{landing}", length=HEIGHTS)
                            for landing in LANDINGS}
    figures["charge_width_ps"] = _number(data["charge_width_ps"], "charge_width_ps", positive=True)

    # R25 sample, empty at tt
    if not isinstance(data["full_code_check"], list):
        raise BlockError("full_code_check must be a list")
    checks = []
    for k, entry in enumerate(data["full_code_check"]):
        where = f"full_code_check[{k}]"
        _table(entry, where, CHECK_KEYS)
        if entry["pulse"] not in ["pg2r", "pg2f", "pg1r", "pg1f"]:
            raise BlockError(f"{where}.pulse is {entry['pulse']!r}")
        check = {"pulse": entry["pulse"]}
        for key in CHECK_KEYS[1:4]:
            check[key] = _code(entry[key], f"{where}.{key}", CODE_TOP[key])
        for key in CHECK_KEYS[4:]:
            check[key] = _number(entry[key], f"{where}.{key}")
        checks.append(check)
    figures["full_code_check"] = checks
    return figures


def load(path):
    """Block figures from a JSON file, checked field by field."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise BlockError(f"{path}: {error}") from None
    except json.JSONDecodeError as error:
        raise BlockError(f"{path}: not JSON ({error})") from None
    try:
        return validate(data)
    except BlockError as error:
        raise BlockError(f"{path}: {error}") from None


# =============================================================================
# Codes
# =============================================================================

def _code(value, where, top):
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value <= top:
        raise BlockError(f"{where} = {value!r} is not an integer from 0 to {top}")
    return value


def check_codes(codes, clamp=True):
    """Codes as a plain dict, range checked. With clamp, one polarity's PG1
    plus PG2 height must not pass HSUM_MAX, as the register block holds it."""
    _table(codes, "codes", GENERATORS)
    checked = {}
    for name in GENERATORS:
        keys = ["tap_a", "tap_b", "height"] + (["offset"] if name.startswith("pg2") else [])
        entry = _table(codes[name], f"codes.{name}", keys)
        checked[name] = {key: _code(entry[key], f"codes.{name}.{key}", CODE_TOP[key]) for key in keys}
    if clamp:
        for edge in "rf":
            total = checked[f"pg1{edge}"]["height"] + checked[f"pg2{edge}"]["height"]
            if total > HSUM_MAX:
                raise BlockError(f"pg1{edge} and pg2{edge} heights sum to {total}, over HSUM_MAX = {HSUM_MAX}")
    return checked


def load_codes(path, clamp=True):
    path = Path(path)
    try:
        codes = tomllib.loads(path.read_text())
    except OSError as error:
        raise BlockError(f"{path}: {error}") from None
    except tomllib.TOMLDecodeError as error:
        raise BlockError(f"{path}: {error}") from None
    try:
        return check_codes(codes, clamp)
    except BlockError as error:
        raise BlockError(f"{path}: {error}") from None


def codes_toml(codes):
    """Codes in the form of tests/cases/codes_tt.toml."""
    lines = []
    for name in GENERATORS:
        lines.append(f"[{name}]")
        for key in ["offset", "tap_a", "tap_b", "height"]:
            if key in codes[name]:
                lines.append(f"{key} = {codes[name][key]}")
        lines.append("")
    return "\n".join(lines)
