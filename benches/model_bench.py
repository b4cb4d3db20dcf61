#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# model_bench.py  Eye model at 1e-12 from the corner's block figures
# -----------------------------------------------------------------------------

import math
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import lane  # noqa: E402
import model_blocks  # noqa: E402

EYE    = ["eye_height_1e12_pct", "eye_width_1e12_ui"]
ISI    = ["isi_height_pct", "isi_width_ui"]
BUDGET = ["rin_pct", "tia_pct", "sampler_pct", "rj_ui", "dcd_ui"]


class ModelBenchError(Exception):
    pass


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def eye_figures(budget):
    """Eye, ISI and budget terms of the model, in print order: the named
    ones first, then any further numeric term the model gives."""
    if not isinstance(budget, dict):
        raise ModelBenchError(f"the model's budget is a {type(budget).__name__}, not a table")
    missing = [name for name in EYE + ISI + BUDGET if name not in budget]
    if missing:
        raise ModelBenchError(f"the model's budget has no {', '.join(missing)}")
    names = EYE + ISI + BUDGET + sorted(name for name in budget if name not in EYE + ISI + BUDGET
                                        and isinstance(budget[name], (int, float))
                                        and not isinstance(budget[name], bool))
    figures = {}
    for name in names:
        value = budget[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelBenchError(f"the model's {name} is {value!r}, not a finite number")
        figures[name] = float(value)
    return figures


def evaluations(trace):
    """Evaluation count of the search's trace, a table holding it or a list
    of its evaluations."""
    if isinstance(trace, dict):
        count = trace.get("evaluations")
    elif isinstance(trace, (list, tuple)):
        count = len(trace)
    else:
        count = None
    if isinstance(count, (list, tuple)):
        count = len(count)
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise ModelBenchError(f"the search's trace gives no evaluation count: {count!r}")
    return count


def codes_text(codes, corner, source="the model's search"):
    """Codes as TOML in the lane's form."""
    from model import blocks as block_figures

    for name in lane.GENERATORS:
        entry = codes.get(name) if isinstance(codes, dict) else None
        if not isinstance(entry, dict):
            raise ModelBenchError(f"the search gave no codes for {name}")
        for key in (["offset"] if name.startswith("pg2") else []) + ["tap_a", "tap_b", "height"]:
            if key not in entry:
                raise ModelBenchError(f"the search gave no {name}.{key}")
    return f"# Codes from {source} at {corner}\n\n" + block_figures.codes_toml(codes)


def write_codes(path, codes, corner, source="the model's search"):
    """Write the codes, refused unless the lane reads them back unchanged."""
    path = Path(path)
    path.write_text(codes_text(codes, corner, source))
    try:
        found = lane.read_codes(path)
    except lane.LaneError as problem:
        raise ModelBenchError(str(problem)) from None
    if found != {name: dict(codes[name]) for name in lane.GENERATORS}:
        raise ModelBenchError(f"{path} does not read back as the codes found")
    return found


def code_figures(codes):
    return {f"code_{name}_{key}": value for name, entry in codes.items() for key, value in entry.items()}


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}", flush=True)


def run(corner, folder):
    """Block run, whose figures are printed as soon as it ends, then the
    model's load, search and budget. Returns the model's figures in print
    order and writes codes.toml in the folder."""
    folder = Path(folder)
    _, block_figures = model_blocks.run(corner, folder / "blocks")
    print_figures(block_figures)
    try:
        import model.blocks
        import model.eye
        import model.search
    except ImportError as problem:
        raise ModelBenchError(f"the model cannot be imported: {problem}") from None

    before = resource.getrusage(resource.RUSAGE_SELF)
    try:
        loaded = model.blocks.load(folder / "blocks" / "blocks.json")
    except model.blocks.BlockError as problem:
        raise ModelBenchError(f"the model refuses the block figures: {problem}") from None
    codes, trace = model.search.search(loaded)
    budget = model.eye.budget(loaded, codes)
    after = resource.getrusage(resource.RUSAGE_SELF)
    model_cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    found = write_codes(folder / "codes.toml", codes, corner.name)
    figures = eye_figures(budget)
    figures |= code_figures(found)
    figures["search_evaluations"] = evaluations(trace)
    figures["model_cpu_s"] = model_cpu
    figures["cpu_s"] = block_figures["block_cpu_s"] + model_cpu
    return figures


def main():
    try:
        corner = model_blocks.corner_from_environment()
        folder = Path(os.environ.get("SIGNOFF_DIR", ""))
        if not folder.is_dir():
            raise ModelBenchError("SIGNOFF_DIR is not a folder")
        figures = run(corner, folder)
    except (model_blocks.BlockError, ModelBenchError) as failure:
        sys.exit(f"model: {failure}")
    print_figures(figures)


if __name__ == "__main__":
    main()
