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
sys.path.insert(0, str(ROOT / "tb"))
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


TRAINING = ["training_us", "retrain_us", "training_crosses", "training_points", "retrain_crosses",
            "retrain_points"]


def training_figures(result):
    """Times, crosses and points of the RTL's training and retraining, as
    its own counters gave them."""
    if not isinstance(result, dict):
        raise ModelBenchError("the training gave no table of results")
    figures = {}
    for name in TRAINING:
        value = result.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise ModelBenchError(f"the training's {name} is {value!r}, not a number")
        figures[name] = value
    return figures


def train(blocks_path, folder):
    """Codes and figures of the logic's training on the model of these block
    figures, the RTL in Icarus closed around the model."""
    import training

    try:
        result = training.train_corner(blocks_path, folder)
    except training.TrainingError as problem:
        raise ModelBenchError(f"training: {problem}") from None
    return result["codes"], training_figures(result) | {"training_cpu_s": result["cpu_s"]}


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
    codes, trained = train(folder / "blocks" / "blocks.json", folder / "training")
    budget = model.eye.budget(loaded, codes)
    searched, trace = model.search.search(loaded)
    reference = model.eye.budget(loaded, searched)
    after = resource.getrusage(resource.RUSAGE_SELF)
    model_cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    found = write_codes(folder / "codes.toml", codes, corner.name, "the logic's training on the model")
    figures = eye_figures(budget)
    figures |= code_figures(found)
    figures |= trained
    figures |= score_figures(budget, reference)
    figures["search_evaluations"] = evaluations(trace)
    figures["model_cpu_s"] = model_cpu
    figures["cpu_s"] = block_figures["block_cpu_s"] + model_cpu + trained["training_cpu_s"]
    return figures


def score_figures(trained, searched):
    """The trained codes' score on the model against the model's own
    search, as a share of the search's."""
    from model import eye

    ours, theirs = eye.score(trained), eye.score(searched)
    if not theirs > 0:
        raise ModelBenchError(f"the model's search scores {theirs:.4g}, so no share can be taken")
    return {"training_score": ours, "search_score": theirs, "training_score_ratio_pct": 100 * ours / theirs}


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
